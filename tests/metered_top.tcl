# METERED TOP
set top [file join $root tests cases metered_top.spice]

test "metered top: a meter on each supply net of each block" {
    lassign [netlist::metered $top chip {first second} {vdd vcc}] text meters
    expect {$meters eq {{xone vdd v.xdut.vmeter_xone_vdd} {xone vcc v.xdut.vmeter_xone_vcc} {xtwo vcc v.xdut.vmeter_xtwo_vcc} {xtwo vdd v.xdut.vmeter_xtwo_vdd}}} "got: $meters"
    expect {[string first "xone vdd_xone vss in mid vcc_xone first\n" $text] >= 0} "first block not rewired: $text"
    expect {[string first "xtwo vcc_xtwo vdd_xtwo vss mid out second\n" $text] >= 0} "second block not rewired: $text"
    expect {[string first "vmeter_xtwo_vdd vdd vdd_xtwo 0\n" $text] >= 0} "no meter on the second block's vdd"
    expect {[string first "xwire mid vss cparasitic c=10f\n" $text] >= 0} "the wire load moved"
    expect {[string first ".subckt first" $text] < 0} "another subcircuit came along"
    expect {[string match ".subckt chip vdd vss in out\n*.ends chip\n" $text]} "not one subcircuit: $text"
}

test "metered top: a missing top or file fails" {
    expect {[catch {netlist::metered $top nochip {first second} {vdd vcc}}]} "a missing top passed"
    expect {[catch {netlist::metered [file join $root tests cases none.spice] chip {first} {vdd}}]} "a missing file passed"
}
