set root [pwd]
source [file join $root model fit.tcl]

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    puts stderr "error: SIGNOFF_DIR is not set; the script runs under signoff"
    exit 1
}
set level -20
if {[catch {
    set columns [fit::read_columns [file join $env(SIGNOFF_DIR) two_tone.txt] {time v(if_out)} 1000]
    set figures [fit::two_tone_intercepts [dict get $columns time] [dict get $columns v(if_out)] $level]
} message]} {
    puts stderr "error: $message"
    exit 1
}
foreach {name key} {iip3_dbm iip3 iip3_upper_dbm iip3_upper iip2_dbm iip2} {
    puts [format "%s = %.4g" $name [dict get $figures $key]]
}
