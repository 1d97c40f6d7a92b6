# NOISE CONTRIBUTORS
source [file join $root benches noise_contributors.tcl]

proc case {name} {
    global root
    return [file join $root tests cases $name]
}

test "noise contributors: known answer over two states" {
    set states {}
    foreach state {a b} {
        lappend states [contributors::device_psd [contributors::read_raw [case noise_state_$state.txt]]]
    }
    set top [contributors::largest [contributors::average $states] 5]
    set devices [lmap pair $top {lindex $pair 0}]
    expect {$devices eq {xamp.xm1 xamp.xr1 rload xcore.xq7}} "got: $top"

    # 1 and 7 nV give 5 nV in power; a mean of amplitudes would give 4, a sum 7.07
    set expected {5.0 4.0 2.0 2.0}
    foreach pair $top value $expected {
        expect {abs([lindex $pair 1] - $value) < 1e-6} "[lindex $pair 0]: [lindex $pair 1] nV, not $value"
    }
}

test "noise contributors: sources are not counted as devices" {
    set psd [contributors::device_psd [contributors::read_raw [case noise_state_a.txt]]]
    expect {[lsort [dict keys $psd]] eq {rload xamp.xm1 xamp.xr1 xcore.xq7}} "got: [dict keys $psd]"
}

test "noise contributors: ranking does not depend on order" {
    foreach psd [list [dict create small 1e-18 large 9e-18 middle 4e-18] \
                      [dict create large 9e-18 middle 4e-18 small 1e-18]] {
        set top [contributors::largest $psd 2]
        expect {$top eq {{large 3.0} {middle 2.0}}} "got: $top"
    }
}

test "noise contributors: devices are named by nets, parts summed" {
    set cells [netlist::instances [list [case noise_deck.sp] [case noise_cells.spice]]]
    set psd [dict create xamp.xm1 4e-18 xamp.xm1b 5e-18 xamp.xr1 1e-18 xcore.xq7 4e-18 rload 2e-18]
    set top [contributors::largest [contributors::by_nets $psd $cells] 4]
    set expected {{{xamp sg13_hv_nmos out in vss vss} 3.0} {{xcore npn13g2 c b vss vss} 2.0}
        {rload 1.4142135623730951} {{xamp rppd in out vss} 1.0}}
    foreach pair $top want $expected {
        expect {[lindex $pair 0] eq [lindex $want 0] && abs([lindex $pair 1] - [lindex $want 1]) < 1e-6} "got: $top"
    }
}

test "noise contributors: a device missing from the netlist fails" {
    set cells [netlist::instances [list [case noise_deck.sp] [case noise_cells.spice]]]
    set refused [catch {contributors::by_nets [dict create xamp.xm9 1e-18] $cells} message]
    expect {$refused} "passed"
    expect {[string match "*no instance xm9 in amp*" $message]} "wrong error: $message"
}

test "netlist reader joins continuations and refuses a broken card" {
    set cells [netlist::instances [list [case noise_cells.spice]]]
    expect {[dict get $cells amp xm1] eq {{out in vss vss} sg13_hv_nmos}} "got: [dict get $cells amp]"
    set folder [file join $root build tests netlist]
    file delete -force $folder
    file mkdir $folder
    foreach {name text} {
        no_ends ".subckt amp a b\nxr1 a b rppd w=1u\n"
        no_nets ".subckt amp a b\nxr1 w=1u\n.ends\n"
        stray_ends ".ends amp\n"
    } {
        set path [file join $folder $name.spice]
        set handle [open $path w]
        puts -nonewline $handle [subst -nocommands -novariables $text]
        close $handle
        expect {[catch {netlist::instances [list $path]}]} "$name passed"
    }
    file delete -force $folder
}

# A fresh run folder under build/tests holding both states' raw files
proc states_folder {name} {
    global root
    set folder [file join $root build tests $name]
    file delete -force $folder
    file mkdir $folder
    foreach state {a b} {
        file copy [case noise_state_$state.txt] [file join $folder noise_state_$state.raw]
    }
    return $folder
}

test "noise contributors: bench entry prints the ranked devices" {
    set folder [states_folder noise_contributors]
    file copy [case noise_deck.sp] [file join $folder run.sp]
    set output [exec env SIGNOFF_DIR=$folder SIGNOFF_NETLIST=[case noise_cells.spice] \
        tclsh [file join $root benches noise_contributors.tcl]]
    file delete -force $folder
    set first [lindex [split $output \n] 0]
    expect {$first eq "contributor_1_nv = 5 (xamp sg13_hv_nmos out in vss vss)"} "got: $output"
    expect {[llength [split $output \n]] == 4} "got: $output"
}

foreach {name file pattern} {
    "a missing file" noise_no_such_state.txt "*cannot read*"
    "a truncated file" noise_truncated.txt "*values*"
    "a garbled value" noise_garbled.txt "*garbled value*"
    "a lost device total" noise_lost_device.txt "*onoise_spectrum*"
} {
    test "noise contributors: $name fails" {
        set refused [catch {contributors::device_psd [contributors::read_raw [case $file]]} message]
        expect {$refused} "passed"
        expect {[string match $pattern $message]} "wrong error: $message"
    }
}

test "noise contributors: states with different devices fail" {
    set refused [catch {contributors::average [list [dict create a 1e-18 b 1e-18] [dict create a 1e-18 c 1e-18]]} message]
    expect {$refused} "passed"
}

test "noise contributors: the bench entry fails without its files" {
    set refused [catch {exec env SIGNOFF_DIR=[file join $root build no_such_folder] \
        SIGNOFF_NETLIST=[case noise_cells.spice] tclsh [file join $root benches noise_contributors.tcl]} message]
    expect {$refused} "exited 0"
    expect {[string match "*error: cannot read*" $message]} "got: $message"
}

test "noise contributors: the bench entry fails without the run's deck" {
    set folder [states_folder noise_no_deck]
    set refused [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_NETLIST=[case noise_cells.spice] \
        tclsh [file join $root benches noise_contributors.tcl]} message]
    file delete -force $folder
    expect {$refused} "exited 0"
    expect {[string match "*0 decks*" $message]} "got: $message"
}
