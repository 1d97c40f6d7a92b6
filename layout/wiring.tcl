# Extracted wiring capacitance of some nets of a block, in fF, from the sign-off's netlist
# (signoff extract signoff/mixer_core.toml NAME writes build/extracted/NAME.spice).
# Usage: tclsh layout/wiring.tcl build/extracted/NAME.spice NET ...

source [file join [file dirname [info script]] .. benches netlist.tcl]

lassign $argv path
set nets [lrange $argv 1 end]
if {$path eq "" || ![llength $nets]} {
    puts stderr "usage: tclsh layout/wiring.tcl NETLIST NET ..."
    exit 2
}

array set total {}
array set ground {}
set capacitors 0
foreach card [netlist::cards $path] {
    if {![regexp {^cw\S*\s+(\S+)\s+(\S+)\s+(\S+)} $card -> first second value]} {
        continue
    }
    if {![string is double -strict $value]} {
        puts stderr "unread capacitor: $card"
        exit 1
    }
    incr capacitors
    foreach {net other} [list $first $second $second $first] {
        set total($net) [expr {[info exists total($net)] ? $total($net) + $value : $value}]
        if {$other eq "vss"} {
            set ground($net) [expr {[info exists ground($net)] ? $ground($net) + $value : $value}]
        }
    }
}
if {!$capacitors} {
    puts stderr "no wiring capacitor in $path"
    exit 1
}

puts "| net | extracted, total | extracted, to vss |"
puts "|---|---|---|"
foreach net $nets {
    set all [expr {[info exists total($net)] ? $total($net) : 0.0}]
    set low [expr {[info exists ground($net)] ? $ground($net) : 0.0}]
    puts [format "| %s | %.1f fF | %.1f fF |" $net [expr {$all * 1e15}] [expr {$low * 1e15}]]
}
