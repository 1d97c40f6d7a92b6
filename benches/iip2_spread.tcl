# Worst and sigma of the two-tone bench's IIP2 over the mismatch samples of one run folder
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model fit.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh benches/iip2_spread.tcl RUN_FOLDER"
    exit 1
}
set logs [lsort [glob -nocomplain [file join [lindex $argv 0] spec two_tone * post.log]]]
if {[catch {
    set values [fit::logged_figures $logs iip2_dbm]
    lassign [fit::worst_and_sigma $values] worst sigma
} message]} {
    puts stderr "error: $message"
    exit 1
}
puts [format "iip2_dbm over %d samples: worst %.2f dBm, sigma %.2f dB" [llength $values] $worst $sigma]
