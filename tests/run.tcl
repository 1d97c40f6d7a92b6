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

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
