# Structural review of the project's own netlists and decks

namespace eval review {
    variable kitDevices {npn13G2 rsil rppd rhigh cap_cmim cap_rfcmim cparasitic sg13_hv_nmos sg13_hv_pmos}
}

# SPICE LINES
proc review::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc review::read_lines {path} {
    set text [read_text $path]
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end [string cat [lindex $lines end] " " [string range $line 1 end]]
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc review::strip_comment {line} {
    regsub {\s+\$\s.*$} $line {} line
    regsub {\s*;.*$} $line {} line
    return [string trim $line]
}

# Subcircuits of a file: dict name -> list of {instance nodes master params comment labelled}
proc review::subcircuits {path} {
    return [dict map {name body} [subcircuit_bodies $path] {dict get $body devices}]
}

# Subcircuits of a file: dict name -> {ports {...} devices {...}}
proc review::subcircuit_bodies {path} {
    set cells [dict create]
    set current ""
    set labelled 0
    foreach raw [read_lines $path] {
        set line [string trim $raw]
        if {$line eq ""} {
            set labelled 0
            continue
        }
        if {[string index $line 0] eq "*"} {
            set labelled 1
            continue
        }
        set comment [expr {[regexp {\s\$\s+(\S.*)$} $line -> note] ? $note : ""}]
        set words [split [regsub -all {\s+} [strip_comment $line] " "] " "]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set current [lindex $words 1]
            dict set cells $current [dict create ports [lrange $words 2 end] devices {}]
            set labelled 0
            continue
        }
        if {$first eq ".ends"} {
            set current ""
            continue
        }
        if {$current eq "" || [string index $first 0] eq "."} {
            continue
        }
        set nodes {}
        set params {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] > 0} {
                lappend params $word
            } else {
                lappend nodes $word
            }
        }
        set master [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        set body [dict get $cells $current]
        dict lappend body devices [list [lindex $words 0] $nodes $master $params $comment $labelled]
        dict set cells $current $body
    }
    return $cells
}

# Faults of one cell file; an empty list is a clean file
proc review::cell_faults {path {projectCells {}}} {
    variable kitDevices
    set faults {}
    set cells [subcircuits $path]
    if {[dict size $cells] == 0} {
        lappend faults "$path: no subcircuit"
    }
    dict for {cell devices} $cells {
        foreach device $devices {
            lassign $device name nodes master params comment labelled
            set where "$path: $cell/$name"
            if {[string tolower [string index $name 0]] ne "x"} {
                lappend faults "$where: primitive element, not a kit device"
                continue
            }
            if {$master ni $kitDevices && $master ni $projectCells} {
                lappend faults "$where: $master is neither a kit device nor a project cell"
            }
            if {$master in $projectCells} {
                foreach param $params {
                    if {[string match -nocase m=* $param]} {
                        lappend faults "$where: m= on a project cell"
                    }
                }
                continue
            }
            if {$comment eq "" && !$labelled} {
                lappend faults "$where: no reason for its size"
            }
            if {[string match sg13_hv_* $master]} {
                foreach key {as ad ps pd} {
                    if {![regexp -nocase "(^| )$key=" [join $params " "]]} {
                        lappend faults "$where: no $key"
                    }
                }
            }
        }
    }
    return $faults
}

# Every npn13G2 below a top instance: list of {path collector emitter}, nets named as ngspice names them
proc review::npn_nets {files top instance ports} {
    set cells [dict create]
    foreach path $files {
        set cells [dict merge $cells [subcircuit_bodies $path]]
    }
    if {![dict exists $cells $top]} {
        error "no subcircuit $top"
    }
    return [npn_walk $cells $top $instance $ports]
}

proc review::npn_walk {cells cell instance nets} {
    set body [dict get $cells $cell]
    set formal [dict get $body ports]
    if {[llength $formal] != [llength $nets]} {
        error "$instance: $cell has [llength $formal] ports, given [llength $nets]"
    }
    set map [dict create]
    foreach port $formal net $nets {
        dict set map [string tolower $port] $net
    }
    set found {}
    foreach device [dict get $body devices] {
        lassign $device name nodes master
        set path [string tolower "$instance.$name"]
        set actual {}
        foreach node $nodes {
            set node [string tolower $node]
            if {[dict exists $map $node]} {
                lappend actual [dict get $map $node]
            } elseif {$node in {0 gnd}} {
                lappend actual 0
            } else {
                lappend actual "$instance.$node"
            }
        }
        if {$master eq "npn13G2"} {
            lappend found [list $path [lindex $actual 0] [lindex $actual 2]]
        } elseif {[dict exists $cells $master]} {
            lappend found {*}[npn_walk $cells $master $path $actual]
        }
    }
    return $found
}

# Whether a deck takes the peak of v(collector) - v(emitter), or of v(collector) over a grounded emitter
proc review::deck_probes {text collector emitter} {
    set text [string tolower [regsub -all {\s+} $text ""]]
    if {$emitter eq "0"} {
        set probe "vecmax(v($collector))"
    } else {
        set probe "vecmax(v($collector)-v($emitter))"
    }
    return [expr {[string first $probe $text] >= 0}]
}

# Discrete-time operators in a Verilog-A file; OpenVAF compiles them and gets them wrong
proc review::discrete_operators {path} {
    set text [read_text $path]
    regsub -all {//[^\n]*} $text {} text
    regsub -all {/\*.*?\*/} $text {} text
    set found {}
    foreach operator {cross above timer transition idtmod absdelay slew last_crossing} {
        if {[regexp "\\m$operator\\s*\\(" $text]} {
            lappend found $operator
        }
    }
    return $found
}
