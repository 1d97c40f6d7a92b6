# LOOP BENCH DEVICES
source [file join $root benches netlist.tcl]
source [file join $root benches deck.tcl]

set devices [file join $root tests cases loop_devices.spice]

test "loop devices: one device with drain and source swapped" {
    set found [netlist::find_mos [netlist::instances [list $devices]] amp sg13_hv_nmos neg {fold_neg tail} 1 4]
    expect {$found eq {x0}} "got: $found"
}

test "loop devices: two parallel pieces, one on a continuation line" {
    set found [netlist::find_mos [netlist::instances [list $devices]] amp sg13_hv_nmos level {level_drive level_tail} 1 2]
    expect {$found eq {x3 x7}} "got: $found"
}

test "loop devices: names and nets in either case" {
    set found [netlist::find_mos [netlist::instances [list $devices]] AMP SG13_HV_NMOS Level {LEVEL_TAIL level_drive} 1 2]
    expect {$found eq {x3 x7}} "got: $found"
}

test "loop devices: no match fails" {
    expect {[catch {netlist::find_mos [netlist::instances [list $devices]] amp sg13_hv_nmos pos {fold_neg tail} 1 4}]} "a wrong gate passed"
    expect {[catch {netlist::find_mos [netlist::instances [list $devices]] amp sg13_hv_pmos neg {fold_neg tail} 1 4}]} "a wrong type passed"
}

test "loop devices: more pieces than expected fails" {
    set refused [catch {netlist::find_mos [netlist::instances [list $devices]] amp sg13_hv_nmos level {level_drive level_tail} 1 1} message]
    expect {$refused && [string match "*2 sg13_hv_nmos*" $message]} "got: $message"
}

test "loop devices: missing file or subcircuit fails" {
    expect {[catch {netlist::find_mos [netlist::instances [list [file join $root tests cases no_such.spice]]] amp sg13_hv_nmos neg {fold_neg tail} 1 4}]} "a missing file passed"
    expect {[catch {netlist::find_mos [netlist::instances [list $devices]] if_amp sg13_hv_nmos neg {fold_neg tail} 1 4}]} "a missing subcircuit passed"
}

test "loop devices: garbled card fails" {
    set refused [catch {netlist::find_mos [netlist::instances [list [file join $root tests cases loop_garbled.spice]]] amp sg13_hv_nmos neg {fold_neg tail} 1 4} message]
    expect {$refused && [string match "*2 nodes*" $message]} "got: $message"
}

test "loop figures: known answer, meas lines left out" {
    set figures [deck::figures [file join $root tests cases loop_log.txt] {signal_margin_deg phase_margin_deg}]
    expect {[dict get $figures signal_cross_hz] == 1.588421e8} "got: $figures"
    expect {[dict get $figures phase_margin_deg] == 57.8178} "got: $figures"
    expect {![dict exists $figures meas_line]} "got: $figures"
}

test "loop figures: a missing or garbled figure fails" {
    expect {[catch {deck::figures [file join $root tests cases loop_log.txt] {ctat_margin_deg}}]} "a missing figure passed"
    expect {[catch {deck::figures [file join $root tests cases loop_log_nan.txt] {phase_margin_deg}}]} "a nan passed"
    expect {[catch {deck::figures [file join $root tests cases no_such_log.txt] {}}]} "a missing log passed"
}

test "loop devices: ports of each subcircuit in order" {
    set ports [netlist::ports [list $devices]]
    expect {[dict get $ports amp] eq {vdd vss inp inn out}} "got: $ports"
    expect {[dict get $ports other] eq {vdd vss}} "got: $ports"
}
