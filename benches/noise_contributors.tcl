#!/usr/bin/env tclsh
package require fileutil

source [file join [file dirname [info script]] netlist.tcl]

namespace eval contributors {
    # Devices summed against the total: a sum further off than this means a vector was lost
    variable tolerance 0.01
}

# ASCII RAW FILE
# One point only: returns a dict of vector name to value, in the file's order.
proc contributors::read_raw {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set lines [split [fileutil::cat $path] \n]

    set count -1
    set points -1
    set names {}
    set values {}
    set section header
    foreach line $lines {
        switch -- $section {
            header {
                if {[regexp {^No\. Variables:\s*(\d+)\s*$} $line -> count]} {
                    continue
                }
                if {[regexp {^No\. Points:\s*(\d+)\s*$} $line -> points]} {
                    continue
                }
                if {[regexp {^Flags:} $line] && ![string match *real* $line]} {
                    error "$path: not a real-valued plot ($line)"
                }
                if {$line eq "Variables:"} {
                    set section variables
                }
            }
            variables {
                if {$line eq "Values:"} {
                    set section values
                    continue
                }
                set fields [split [string trim $line \t] \t]
                if {[llength $fields] != 3 || ![string is integer -strict [lindex $fields 0]]
                        || [lindex $fields 0] != [llength $names]} {
                    error "$path: garbled variable line '$line'"
                }
                lappend names [lindex $fields 1]
            }
            values {
                if {[string trim $line] eq ""} {
                    continue
                }
                set fields [split [string trim $line] \t]
                if {[llength $values] == 0 && [llength $fields] == 2} {
                    set fields [lrange $fields 1 end]
                }
                set value [lindex $fields 0]
                if {[llength $fields] != 1 || ![string is double -strict $value]} {
                    error "$path: garbled value line '$line'"
                }
                lappend values $value
            }
        }
    }

    if {$section ne "values"} {
        error "$path: no Values section"
    }
    if {$points != 1} {
        error "$path: $points points, one expected"
    }
    if {$count != [llength $names] || $count != [llength $values]} {
        error "$path: $count variables declared, [llength $names] named, [llength $values] values"
    }
    set vectors [dict create]
    foreach name $names value $values {
        dict set vectors $name $value
    }
    return $vectors
}

# DEVICE TOTALS
# ngspice writes each device's total as onoise_<type>.<path>.<model> and its sources as that
# name with a suffix, so a vector whose name extends another name with "_" is a source and skipped.
proc contributors::device_psd {vectors} {
    variable tolerance
    if {![dict exists $vectors onoise_spectrum]} {
        error "no onoise_spectrum"
    }
    set total [expr {[dict get $vectors onoise_spectrum] ** 2}]

    set psd [dict create]
    set sum 0.0
    dict for {name density} $vectors {
        if {![string match onoise_* $name] || $name eq "onoise_spectrum"} {
            continue
        }
        set source 0
        set start 0
        while {[set cut [string first _ $name $start]] >= 0} {
            if {[dict exists $vectors [string range $name 0 [expr {$cut - 1}]]]} {
                set source 1
                break
            }
            set start [expr {$cut + 1}]
        }
        if {$source} {
            continue
        }
        set device [device_name [string range $name 7 end]]
        set power [expr {$density ** 2}]
        set sum [expr {$sum + $power}]
        if {[dict exists $psd $device]} {
            set power [expr {$power + [dict get $psd $device]}]
        }
        dict set psd $device $power
    }

    if {[dict size $psd] == 0} {
        error "no device totals"
    }
    if {$total <= 0 || abs($sum - $total) > $tolerance * $total} {
        error "device totals give [format %.4g [expr {sqrt($sum)}]] V/rtHz, onoise_spectrum [format %.4g [expr {sqrt($total)}]]"
    }
    return $psd
}

# n.xiff.xr2n.nr1 is the device xiff.xr2n; a top-level element keeps its own name
proc contributors::device_name {vector} {
    set parts [split $vector .]
    if {[llength $parts] >= 3 && [string length [lindex $parts 0]] == 1} {
        return [join [lrange $parts 1 end-1] .]
    }
    return $vector
}

# FROZEN STATES
# Mean of the power densities over the states, as the noise figure takes them
proc contributors::average {states} {
    if {[llength $states] == 0} {
        error "no states"
    }
    set first [lindex $states 0]
    set mean [dict create]
    dict for {device psd} $first {
        set sum 0.0
        foreach state $states {
            if {![dict exists $state $device]} {
                error "$device is missing from a state"
            }
            set sum [expr {$sum + [dict get $state $device]}]
        }
        dict set mean $device [expr {$sum / [llength $states]}]
    }
    foreach state $states {
        if {[dict size $state] != [dict size $first]} {
            error "the states list different devices"
        }
    }
    return $mean
}

# NAMES BY NETS
# Extraction renumbers devices and splits them into parallel parts, so a device inside a cell is
# named by its instance, model and nets, and parts on the same nets are summed. The deck's own
# elements keep their names.
proc contributors::by_nets {psd cells} {
    set named [dict create]
    set labels [dict create]
    dict for {device power} $psd {
        if {[string first . $device] < 0} {
            set key $device
            set label $device
        } else {
            lassign [netlist::resolve $cells $device] instance model nets
            set key [list $instance $model [lsort $nets]]
            set label "$instance $model [join $nets]"
        }
        if {![dict exists $labels $key]} {
            dict set labels $key $label
        }
        set label [dict get $labels $key]
        dict set named $label [expr {[dict exists $named $label] ? [dict get $named $label] + $power : $power}]
    }
    return $named
}

# RANKING
# The largest first, as {device nV/rtHz}. lsort is stable, so equal densities stay in name order.
proc contributors::largest {psd count} {
    set pairs {}
    foreach device [lsort [dict keys $psd]] {
        lappend pairs [list $device [expr {1e9 * sqrt([dict get $psd $device])}]]
    }
    return [lrange [lsort -real -decreasing -index 1 $pairs] 0 [expr {$count - 1}]]
}

# BENCH
# Run by the noise bench after ngspice, in the project's root, with the run folder in SIGNOFF_DIR and
# the simulated cells in SIGNOFF_NETLIST. The run folder holds the one deck that ngspice ran.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set failed [catch {
        foreach name {SIGNOFF_DIR SIGNOFF_NETLIST} {
            if {![info exists env($name)]} {
                error "$name is not set"
            }
        }
        set states {}
        foreach state {a b} {
            set path [file join $env(SIGNOFF_DIR) noise_state_$state.raw]
            lappend states [contributors::device_psd [contributors::read_raw $path]]
        }
        set decks [glob -nocomplain -directory $env(SIGNOFF_DIR) *.sp]
        if {[llength $decks] != 1} {
            error "[llength $decks] decks in $env(SIGNOFF_DIR), one expected"
        }
        set cells [netlist::instances [list {*}$decks $env(SIGNOFF_NETLIST)]]
        set top [contributors::largest [contributors::by_nets [contributors::average $states] $cells] 5]
    } message]
    if {$failed} {
        puts stderr "error: $message"
        exit 1
    }
    set rank 0
    foreach pair $top {
        lassign $pair device density
        incr rank
        puts [format "contributor_%d_nv = %.4g (%s)" $rank $density $device]
    }
}
