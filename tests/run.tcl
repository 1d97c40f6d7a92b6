#!/usr/bin/env tclsh
# Tests of the project's own netlists, decks and planted faults

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests checks.tcl]

set passed 0
set failed 0

proc test {name body} {
    global passed failed
    if {[catch {uplevel 1 $body} message]} {
        incr failed
        puts "FAIL $name: $message"
    } else {
        incr passed
        puts "ok   $name"
    }
}

proc expect {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error $message
    }
}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

set projectCells {mixer_core lo_buffer bias rail if_amp comet_mixer}
set cellFiles [lmap cell $projectCells {file join $root cells $cell.spice}]

# CELLS
foreach path $cellFiles {
    test "cell [file tail $path] uses kit devices with reasons" {
        set faults [review::cell_faults $path $projectCells]
        expect {[llength $faults] == 0} [join $faults "; "]
    }
}

test "checker flags an ideal resistor" {
    set faults [review::cell_faults [file join $root tests cases ideal_resistor.spice] $projectCells]
    expect {[llength [lsearch -all -glob $faults "*primitive element*"]] == 1} "got: $faults"
}

test "checker flags m= on a project cell and a MOS without areas" {
    set faults [review::cell_faults [file join $root tests cases multiplied_cell.spice] $projectCells]
    expect {[llength [lsearch -all -glob $faults "*m= on a project cell*"]] == 1} "got: $faults"
    expect {[llength [lsearch -all -glob $faults "*no as*"]] == 1} "got: $faults"
    expect {[llength [lsearch -all -glob $faults "*no reason*"]] == 1} "got: $faults"
}

test "checker refuses a missing cell file" {
    expect {[catch {review::cell_faults [file join $root tests cases no_such_cell.spice]}]} "a missing file passed"
}

# BENCHES
foreach path [glob -nocomplain [file join $root benches *.sp]] {
    test "bench [file tail $path] runs one thread and loads no models" {
        set text [slurp $path]
        expect {[regexp {set num_threads=1} $text]} "no set num_threads=1"
        expect {![regexp -nocase -line {^\s*\.(lib|temp)\s} $text]} "holds its own .lib or .temp"
    }
}

test "vce bench probes every npn13G2 of the chain" {
    set text [slurp [file join $root benches vce.sp]]
    set devices [review::npn_nets $cellFiles comet_mixer xdut {vdd 0 rf lop lon if_out}]
    expect {[llength $devices] >= 10} "found only [llength $devices] devices"
    set missing {}
    foreach device $devices {
        lassign $device path collector emitter
        if {![review::deck_probes $text $collector $emitter]} {
            lappend missing $path
        }
    }
    expect {[llength $missing] == 0} "not probed: [join $missing {, }]"
}

test "probe finder resolves nets through the hierarchy" {
    set devices [review::npn_nets [list [file join $root tests cases two_level.spice]] top xdut {supply 0 in}]
    expect {$devices eq {{xdut.xa.xq1 supply xdut.xa.e} {xdut.xa.xq2 xdut.xa.e 0}}} "got: $devices"
}

# MODEL
source [file join $root model fit.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance*abs($expected)}]
}

test "model uses continuous-time operators only" {
    set found [review::discrete_operators [file join $root model comet_mixer.va]]
    expect {[llength $found] == 0} "found: $found"
}

test "operator check flags cross and transition" {
    set found [review::discrete_operators [file join $cases discrete_model.va]]
    expect {$found eq {cross transition}} "got: $found"
}

test "fourier gives back a tone beside another, unevenly sampled" {
    set times {}
    set values {}
    set t 0.0
    set k 0
    while {$t < 10e-9} {
        lappend times $t
        lappend values [expr {0.3 + 2e-3*cos(2*acos(-1)*1e8*$t - 0.7) + 0.05*sin(2*acos(-1)*5.8e9*$t)}]
        set t [expr {$t + ($k % 3 == 0 ? 0.7e-12 : 1.9e-12)}]
        incr k
    }
    lappend times 10e-9
    lappend values [expr {0.3 + 2e-3*cos(2*acos(-1)*1e8*10e-9 - 0.7)}]
    lassign [fit::fourier $times $values 1e8] amplitude phase
    expect {[near $amplitude 2e-3 1e-4]} "amplitude $amplitude"
    expect {abs($phase + 0.7) < 1e-3} "phase $phase"
    expect {[near [fit::amplitude $times $values 5.8e9] 0.05 1e-4]} "RF amplitude"
    expect {[near [fit::mean $times $values] 0.3 1e-4]} "mean"
}

test "fourier refuses a window of part periods" {
    set times {0 1e-9 2e-9 3e-9 4e-9 5e-9}
    set values {0 1 0 -1 0 1}
    expect {[catch {fit::fourier $times $values 1e8}]} "half a period passed"
}

test "tanh fundamental runs from x to 4/pi" {
    expect {[near [fit::tanh_fundamental 1e-4] 1e-4 1e-4]} "small drive"
    expect {[near [fit::tanh_fundamental 1e4] [expr {4/acos(-1)}] 1e-3]} "large drive"
}

test "switching fit gives back scale and knee" {
    set drives {0.0228 0.0455 0.0908 0.181}
    set currents [lmap drive $drives {expr {4e-5*[fit::tanh_fundamental [expr {$drive/0.027}]]}}]
    lassign [fit::fundamental_fit $drives $currents] scale knee
    expect {[near $scale 4e-5 1e-4]} "scale $scale"
    expect {[near $knee 0.027 1e-4]} "knee $knee"
    lassign [fit::fundamental_fit [lreverse $drives] [lreverse $currents]] scale knee
    expect {[near $knee 0.027 1e-4]} "reversed order: knee $knee"
}

test "switching fit refuses drives that do not fix the knee" {
    expect {[catch {fit::fundamental_fit {0.1 0.2 0.4} {1 2 4}}]} "a straight line passed"
    expect {[catch {fit::fundamental_fit {0.1 0.1} {1 1}}]} "equal drives passed"
    expect {[catch {fit::fundamental_fit {0.1 0.2} {1 -1}}]} "a negative amplitude passed"
}

test "limit fit gives back the output limit and its sharpness" {
    set drives [lmap swing {0.3 0.6 0.9 1.2 1.5} {expr {$swing/830.0}}]
    foreach {limit sharpness} {1.05 3.0 0.85 11.0 1.3 1.0} {
        set swings [lmap drive $drives {fit::limiter_fundamental [expr {830.0*$drive}] $limit $sharpness}]
        lassign [fit::limit_fit $drives $swings 830.0] fitted fittedSharpness
        expect {[near $fitted $limit 1e-3]} "limit $fitted against $limit"
        expect {[near $fittedSharpness $sharpness 1e-2]} "sharpness $fittedSharpness against $sharpness"
    }
    expect {[catch {fit::limit_fit [lrange $drives 0 1] {0.3 0.6} 830.0}]} "two swings passed"
}

test "limiter runs from linear to its limit" {
    expect {[near [fit::limiter_fundamental 1e-3 1.0 2.0] 1e-3 1e-6]} "small swing"
    expect {[near [fit::limiter_fundamental 1e3 1.0 50.0] [expr {4/acos(-1)}] 1e-2]} "hard clip"
}

test "stage fit gives back gm, the third-order term and the limit" {
    set amplitudes {0.0033 0.021 0.033 0.052 0.081 0.126}
    foreach {g1 c3 s sharpness} {0.0175 3.0 12.0 4.0 0.0175 -4.0 8.0 2.0 0.012 25.0 10.0 8.0} {
        set currents [lmap a $amplitudes {fit::stage_fundamental $a $g1 $c3 $s $sharpness}]
        lassign [fit::transconductance_fit $amplitudes $currents] gm third limit fitted
        expect {[near $gm $g1 1e-3]} "gm $gm against $g1"
        expect {[near $third $c3 2e-2]} "c3 $third against $c3"
        expect {[near $limit $s 2e-2]} "s $limit against $s"
        expect {[near $fitted $sharpness 5e-2]} "sharpness $fitted against $sharpness"
    }
}

test "stage fit refuses too few or bad points" {
    expect {[catch {fit::transconductance_fit {0.01 0.02 0.04 0.08} {1e-4 2e-4 4e-4 8e-4}}]} "four points passed"
    expect {[catch {fit::transconductance_fit {0.01 0.02 0.04 0.08 0.1} {1e-4 2e-4 bad 4e-4 5e-4}}]} "a word passed"
}

test "pole fit gives back the transimpedance, its sign and the pole" {
    set frequencies {}
    set reals {}
    set imaginaries {}
    for {set k 0} {$k <= 70} {incr k} {
        set f [expr {1e6*10**($k/20.0)}]
        set x [expr {$f/4e8}]
        lappend frequencies $f
        lappend reals [expr {-830.0/(1 + $x*$x)}]
        lappend imaginaries [expr {830.0*$x/(1 + $x*$x)}]
    }
    lassign [fit::pole_fit $frequencies $reals $imaginaries 1e8] zt fp
    expect {[near $zt -830.0 1e-4]} "zt $zt"
    expect {[near $fp 4e8 1e-3]} "fp $fp"
    lassign [fit::pole_fit [lreverse $frequencies] [lreverse $reals] [lreverse $imaginaries] 1e8] zt fp
    expect {[near $fp 4e8 1e-3]} "reversed order: fp $fp"
    expect {[catch {fit::pole_fit {1e6 1e7 1e8 1e9} {1 1 1 1} {0 0 0 0} 1e8}]} "a flat response passed"
    expect {[catch {fit::pole_fit $frequencies $reals $imaginaries 1e11}]} "an IF outside the sweep passed"
}

test "p1db interpolates the 1 dB point in either order" {
    set powers {-40 -30 -20 -14 -10 -6}
    set gains {19.4 19.4 19.3 19.0 18.0 16.0}
    expect {[near [fit::p1db $powers $gains] -11.6 1e-9]} "ascending: [fit::p1db $powers $gains]"
    expect {[near [fit::p1db [lreverse $powers] [lreverse $gains]] -11.6 1e-9]} "descending"
    expect {[catch {fit::p1db {-40 -30} {19 18.5}}]} "no 1 dB drop passed"
}

test "iip3 takes the worse side in either order" {
    set low [fit::iip3 -25 {0.1 0.1} {1e-4 4e-4}]
    set high [fit::iip3 -25 {0.1 0.1} {4e-4 1e-4}]
    expect {[near $low [expr {-25 + 10*log10(250.0)}] 1e-9]} "got $low"
    expect {$low == $high} "$low against $high"
    expect {[catch {fit::iip3 -25 {0.1 0.1} {0 1e-4}}]} "a zero product passed"
}

test "port resistance of a matched pin is 50 ohm" {
    expect {[near [fit::port_resistance 0.5 1.0] 50.0 1e-12]} "matched pin"
    expect {[near [fit::source_amplitude -30] 0.02 1e-9]} "EMF at -30 dBm"
    expect {[catch {fit::port_resistance 1.2 1.0}]} "a pin above the EMF passed"
}

test "run output reads when whole" {
    set columns [fit::read_columns [file join $cases run_good.txt] {time v(rf) idiff} 3]
    expect {[dict get $columns idiff] eq {2.000000000e-04 2.100000000e-04 2.200000000e-04}} "got $columns"
}

foreach {fixture reason} {
    no_such_run.txt "a missing run"
    run_empty.txt "an empty run"
    run_garbled.txt "a nan in a run"
    run_short_row.txt "a short row"
    run_other_columns.txt "other columns"
} {
    test "run output refuses $reason" {
        expect {[catch {fit::read_columns [file join $cases $fixture] {time v(rf) idiff} 3}]} "$fixture was read"
    }
}
test "run output refuses too few rows" {
    expect {[catch {fit::read_columns [file join $cases run_good.txt] {time v(rf) idiff} 4}]} "three rows passed for four"
}

# PLANTED FAULTS
foreach patch [glob -nocomplain [file join $root tests faults *.patch]] {
    test "fault [file tail $patch] says what it is and applies" {
        set first [lindex [split [slurp $patch] \n] 0]
        expect {[string match -nocase "*deliberate test bug*" $first]} "first line: $first"
        set refused [catch {exec git -C $root apply --check $patch} message]
        expect {!$refused} $message
    }
}

source [file join $root tests plots.tcl]
source [file join $root tests noise_contributors.tcl]
source [file join $root tests loop_devices.tcl]

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
