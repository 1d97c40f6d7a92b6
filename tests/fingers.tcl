# JOINED FINGERS
package require fileutil
set fingerScratch [file join [fileutil::tempdir] fingers-tests-[pid]]
file mkdir $fingerScratch

proc join_fingers {name args} {
    global root fingerScratch
    set target [file join $fingerScratch $name]
    exec tclsh [file join $root layout fingers.tcl] [file join $root tests cases $name] $target {*}$args
    return [slurp $target]
}

test "fingers: three fingers, one turned round, become one MOS" {
    set lines [split [join_fingers fingers.spice] \n]
    set nmos [lsearch -all -inline -glob $lines "X* sg13_hv_nmos *"]
    expect {[llength $nmos] == 1} "got: $nmos"
    set fields [lindex $nmos 0]
    expect {[lrange $fields 0 5] eq {X0 out in vss vss sg13_hv_nmos}} "got: $fields"
    foreach {key value} {ad 7e-12 as 7e-12 pd 1.8e-05 ps 2e-05 w 6e-06 ng 3} {
        set found [lsearch -inline -glob $fields $key=*]
        expect {abs([string range $found [string length $key=] end] - $value) <= 1e-3 * $value} \
            "$key: $found, not $value"
    }
}

test "fingers: shorted dummies go, other lines stay" {
    set text [join_fingers fingers.spice]
    expect {![string match "*X4 *" $text] && ![string match "*X5 *" $text]} "a dummy stayed"
    foreach kept {"X3 out vdd vdd vdd sg13_hv_pmos" "X6 out in vss vss npn13g2" "Cw0 out vss" ".ends block"} {
        expect {[string first $kept $text] >= 0} "lost: $kept"
    }
}

test "fingers: a small coupling goes to ground at both ends, a large one stays" {
    set text [join_fingers fingers.spice 1e-15]
    foreach kept {"Cw1a in vss 5e-16" "Cw1b out vss 5e-16" "Cw2 in out 2e-15" "Cw0 out vss 1.5e-15"} {
        expect {[string first $kept $text] >= 0} "lost: $kept"
    }
    expect {[string first "Cw1 in out" $text] < 0} "the small coupling stayed"
}

test "fingers: an unread value fails" {
    expect {[catch {join_fingers fingers_garbled.spice}]} "a garbled netlist was joined"
}

file delete -force $fingerScratch
