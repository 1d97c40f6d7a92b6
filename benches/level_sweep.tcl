set root [pwd]
source [file join $root model fit.tcl]

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    puts stderr "error: SIGNOFF_DIR is not set; the script runs under signoff"
    exit 1
}
set levels {-20 -18 -16 -14 -12 -11 -10 -9 -8 -7 -6 -5 -4}
if {[catch {
    set gains {}
    foreach level $levels {
        set columns [fit::read_columns [file join $env(SIGNOFF_DIR) sweep_$level] {time v(rf) v(if_out)} 100]
        set times [dict get $columns time]
        set output [fit::amplitude $times [dict get $columns v(if_out)] 1e8]
        set input [fit::amplitude $times [dict get $columns v(rf)] 5.8e9]
        lappend gains [expr {20*log10($output/$input)}]
    }
    set p1db [fit::p1db $levels $gains]
} message]} {
    puts stderr "error: $message"
    exit 1
}
foreach level $levels gain $gains {
    puts [format "gain_%d_dbm_db = %.4f" [expr {abs($level)}] $gain]
}
puts [format "p1db_transistor_dbm = %.2f" $p1db]
