set root [pwd]
source [file join $root benches netlist.tcl]
source [file join $root benches deck.tcl]

# LOOP BREAKS
# loop, cell, instance in comet_mixer, MOS type, gate net, drain and source nets, most pieces
# (the schematic's finger count), first frequency of the sweep and points a decade
set breaks {
    signal  if_amp xif   sg13_hv_nmos drive       {out vss}                10 1e3  40
    current if_amp xif   sg13_hv_nmos sense       {vi_mirror vi_tail}      2 1e3  40
    ctat    bias   xbias sg13_hv_nmos ctat_follow {ctat_gate ctat_base}    2 1e-3 20
    rail    rail   xrail sg13_hv_nmos feedback    {mirror tail}            2 10   20
}
set pass {rail xrail sg13_hv_pmos gate {vcc vdd} 48}

# The loop of positive feedback, in the same columns: the PTAT core, broken at its unit PMOS
set positives {
    ptat    bias   xbias sg13_hv_pmos ptat_gate   {core_drain1 vdd}        4 1e-3 20
}

# The rail's loop is run at both ends of its load range (pass device current, A).
set railLoads {light 1.4e-3 heavy 3.5e-3}

# Sum of an operating-point value over every piece of one device
proc device_sum {instance type pieces value} {
    set terms [lmap piece $pieces {string cat "@n.xdut.$instance.[string tolower $piece].n$type\[$value\]"}]
    return [join $terms " + "]
}

# The deck's nets on comet_mixer's ports
set topNets {vdd 0 rf lop lon if_out}

# NODE OF A BLOCK'S NET
# A block's port is no node of its own in ngspice (xdut.xbias.vdd would be a new, floating one), so
# a port is followed out through comet_mixer to the net it meets there or at the deck.
proc chain_node {ports cells instance net} {
    global topNets
    lassign [dict get $cells comet_mixer $instance] nets model
    set index [lsearch -exact [dict get $ports $model] $net]
    if {$index < 0} {
        return xdut.$instance.$net
    }
    set outer [lindex $nets $index]
    set index [lsearch -exact [dict get $ports comet_mixer] $outer]
    if {$index < 0} {
        return xdut.$outer
    }
    return [lindex $topNets $index]
}

# NETLIST OF THE BREAKS
proc break_elements {loop gate drain source} {
    return "e$loop ${loop}_copy 0 $gate 0 1
c$loop ${loop}_copy ${loop}_ac 1e12
r$loop ${loop}_ac 0 1
g${loop}_cancel $drain $source ${loop}_ac 0 0
g${loop}_test $drain $source ${loop}_test 0 0
v${loop}_test ${loop}_test 0 dc 0 ac 0
"
}

# SWEEP OF ONE LOOP
# The gate term is cancelled with gm from the operating point; gm is read again after the sweep and
# what is left of the gate term is taken out of the result, because a loop gain near 1e5 (the CTAT
# loop) needs a cancellation finer than the operating point repeats. The loop gain is left in
# NAME_loop and NAME_db, taken so that a negative feedback loop reads positive at DC.
proc loop_sweep {loop gm gate start points prefix} {
    set name $prefix$loop
    return "
alter @g${loop}_cancel\[gain\] = 0
alter @g${loop}_test\[gain\] = 0
op
let ${name}_gm = $gm
if ${name}_gm lt 1u
  echo \"error: $name: the broken device carries no current\"
  quit 1
end
let ${name}_gm_cancel = -${name}_gm
alter @g${loop}_cancel\[gain\] = ${name}_gm_cancel
alter @g${loop}_test\[gain\] = ${name}_gm
set ${name}_gm_used = \"\$&${name}_gm\"
alter v${loop}_test ac = 1
ac dec $points $start 10g
let gm_used = \$${name}_gm_used
let gm_sweep = $gm
let gm_left = gm_sweep - gm_used
let ${name}_gm_shift = abs(gm_left/gm_used)
if ${name}_gm_shift gt 1e-4
  echo \"error: $name: the break is not clean, the sweep moved the operating point\"
  quit 1
end
let measured = -v($gate)
let ${name}_loop = gm_sweep*measured/(gm_used - gm_left*measured)
let ${name}_db = db(${name}_loop)
let ${name}_dc_db = ${name}_db\[0\]
"
}

proc loop_reset {loop} {
    return "alter v${loop}_test ac = 0
alter @g${loop}_cancel\[gain\] = 0
alter @g${loop}_test\[gain\] = 0
"
}

# MARGIN OF A NEGATIVE FEEDBACK LOOP
proc loop_control {loop gm gate start points prefix} {
    set name $prefix$loop
    return "[loop_sweep $loop $gm $gate $start $points $prefix]
let ${name}_deg = 180/pi*cph(${name}_loop)
let ${name}_cross_hz = -1
let ${name}_cross_deg = 1e30
meas ac ${name}_cross_hz when ${name}_db=0 fall=1
meas ac ${name}_cross_deg find ${name}_deg when ${name}_db=0 fall=1
if ${name}_dc_db lt 20
  echo \"error: $name: loop gain below 20 dB at the start of the sweep\"
  quit 1
end
if ${name}_cross_hz le 0
  echo \"error: $name: no 0 dB crossing\"
  quit 1
end
if ${name}_cross_deg gt 1e29
  echo \"error: $name: no phase at the crossing\"
  quit 1
end

* The open loop may start from 180 degrees (a slightly negative conductance at the CTAT gate at
* 3.6 V), so the phase at the crossing is brought into -360 to 0 degrees before the margin is taken.
while ${name}_cross_deg gt 0
  let ${name}_cross_deg = ${name}_cross_deg - 360
end
while ${name}_cross_deg le -360
  let ${name}_cross_deg = ${name}_cross_deg + 360
end
let ${name}_margin_deg = 180 + ${name}_cross_deg
print ${name}_dc_db ${name}_gm_shift ${name}_cross_hz ${name}_margin_deg
set ${name}_margin = \"\$&${name}_margin_deg\"
[loop_reset $loop]"
}

# PEAK OF A POSITIVE FEEDBACK LOOP
# The PTAT core's two mirrors close a loop of positive feedback whose gain stays below 1 where the
# core holds its current; the bench prints the largest gain over the sweep and where it lies.
proc peak_control {loop gm gate start points} {
    set name $loop
    return "[loop_sweep $loop $gm $gate $start $points {}]
let ${name}_peak_db = 1e30
let ${name}_peak_hz = -1
meas ac ${name}_peak_db max ${name}_db
meas ac ${name}_peak_hz max_at ${name}_db
if ${name}_peak_db gt 1e29
  echo \"error: $name: no largest loop gain\"
  quit 1
end
if ${name}_peak_hz lt 0
  echo \"error: $name: no frequency of the largest loop gain\"
  quit 1
end
print ${name}_dc_db ${name}_gm_shift ${name}_peak_db ${name}_peak_hz
[loop_reset $loop]"
}

# RAIL LOAD
# iload sinks a DC current from vcc (a negative value feeds one in), set so that the pass device
# carries the wanted current; two corrections settle it within 0.1%.
proc load_control {name target passCurrent} {
    return "
alter @iload\[dc\] = 0
op
let pass_now = $passCurrent
let load_now = $target - pass_now
alter @iload\[dc\] = load_now
set load_$name = \"\$&load_now\"
op
let pass_now = $passCurrent
let load_now = \$load_$name + $target - pass_now
alter @iload\[dc\] = load_now
set load_$name = \"\$&load_now\"
op
let pass_${name}_ma = 1e3*($passCurrent)
let load_${name}_ma = 1e3*\$load_$name
let vcc_${name}_v = v(xdut.vcc)
if abs(pass_${name}_ma - [expr {1e3*$target}]) gt [expr {1e3*$target*0.001}]
  echo \"error: the pass device carries \$&pass_${name}_ma mA, not [expr {1e3*$target}] mA\"
  quit 1
end
print pass_${name}_ma load_${name}_ma vcc_${name}_v
"
}

proc run_bench {} {
    global env root breaks positives pass railLoads topNets
    set dir $env(SIGNOFF_DIR)
    set netlist $env(SIGNOFF_NETLIST)

    # DEVICES BY THEIR NETS
    set chain [list $netlist [file join $root cells comet_mixer.spice]]
    set ports [netlist::ports $chain]
    set cells [netlist::instances $chain]
    set elements ""
    set gms [dict create]
    foreach {loop cell instance type gate channel most start points} [concat $breaks $positives] {
        set pieces [netlist::find_mos $cells $cell $type $gate $channel 1 $most]
        puts "$loop loop: broken at [join $pieces {, }] in $cell (gate $gate)"
        dict set gms $loop [device_sum $instance $type $pieces gm]
        set nodes [lmap net [list $gate {*}$channel] {chain_node $ports $cells $instance $net}]
        append elements [break_elements $loop {*}$nodes]
    }
    lassign $pass cell instance type gate channel most
    set pieces [netlist::find_mos $cells $cell $type $gate $channel 1 $most]
    puts "rail pass device: [join $pieces {, }]"
    set passCurrent [device_sum $instance $type $pieces ids]

    # CONTROL
    set control ""
    set margins {}
    foreach {loop cell instance type gate channel most start points} $breaks {
        set arguments [list $loop [dict get $gms $loop] xdut.$instance.$gate $start $points]
        if {$loop ne "rail"} {
            append control [loop_control {*}$arguments ""]
            lappend margins ${loop}_margin
            continue
        }
        foreach {load target} $railLoads {
            append control [load_control $load $target $passCurrent]
            append control [loop_control {*}$arguments ${load}_]
            lappend margins ${load}_rail_margin
        }
    }
    foreach {loop cell instance type gate channel most start points} $positives {
        append control [peak_control $loop [dict get $gms $loop] xdut.$instance.$gate $start $points]
    }
    # Each sweep leaves its figures in a plot of its own, so the margins meet as variables.
    append control "\nlet phase_margin_deg = \$[lindex $margins 0]\n"
    foreach margin [lrange $margins 1 end] {
        append control "if \$$margin lt phase_margin_deg\n  let phase_margin_deg = \$$margin\nend\n"
    }
    append control "print phase_margin_deg\n"

    set deck "* loop gain of every feedback loop, broken inside the whole chain
.include $env(SIGNOFF_HEADER)
.include $netlist
.include [file join $root cells comet_mixer.spice]

vdd vdd 0 {vdd}
xdut $topNets comet_mixer
.include [file join $root benches ports.inc]
.param rf_on=0 lo_on=0

* VCC LOAD
iload xdut.vcc 0 dc 0

* LOOP BREAKS
* Each loop is broken at the gate term of one device: a high-passed copy of its gate voltage
* cancels that term and a test source of the same gm takes its place, so the operating point is
* untouched and the gate voltage that comes back is the loop gain. The copy's corner sits at
* 0.16 pHz, because a loop gain near 1e5 closes again through a 1 F, 1 ohm high-pass.
$elements
.control
set num_threads=1
$control
.endc
.end
"
    set log [deck::run $dir loop $deck]

    # FIGURES
    set names {}
    foreach {loop cell instance type gate channel most start points} $breaks {
        if {$loop ne "rail"} {
            lappend names ${loop}_dc_db ${loop}_cross_hz ${loop}_margin_deg
        }
    }
    foreach {load target} $railLoads {
        lappend names ${load}_rail_dc_db ${load}_rail_cross_hz ${load}_rail_margin_deg vcc_${load}_v pass_${load}_ma load_${load}_ma
    }
    foreach {loop cell instance type gate channel most start points} $positives {
        lappend names ${loop}_dc_db ${loop}_peak_db ${loop}_peak_hz
    }
    lappend names phase_margin_deg
    set figures [deck::figures $log $names]
    foreach name $names {
        puts [format "%s = %.6g" $name [dict get $figures $name]]
    }
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "error: $name is not set; the bench runs under signoff"
        exit 1
    }
}
set started [clock seconds]
if {[catch run_bench message]} {
    puts stderr "error: $message"
    exit 1
}
puts "loop bench took [expr {[clock seconds] - $started}] s of one core"
