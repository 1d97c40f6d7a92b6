package require fileutil

namespace eval netlist {}

# CARDS
# One card a line, continuations joined, comments dropped, lower case as ngspice reads names
proc netlist::cards {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set text [fileutil::cat $path]
    set cards {}
    foreach line [split $text \n] {
        regsub {\s+\$.*$} $line {} line
        regsub {\s*;.*$} $line {} line
        regsub -all {\s*=\s*} $line {=} line
        set line [string tolower [string trim $line]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $cards] == 0} {
                error "$path: a continuation with no card before it"
            }
            lset cards end "[lindex $cards end] [string trim [string range $line 1 end]]"
            continue
        }
        lappend cards $line
    }
    return $cards
}

# INSTANCES
# dict cell -> dict instance -> {nets model}, with the deck's own level under the empty name. Only
# subcircuit calls are kept, since every kit device of the IP is one.
proc netlist::instances {paths} {
    set cells [dict create {} [dict create]]
    foreach path $paths {
        set cell {}
        foreach card [cards $path] {
            set words [regexp -all -inline {\S+} $card]
            switch -glob -- [lindex $words 0] {
                .subckt {
                    if {$cell ne ""} {
                        error "$path: .subckt [lindex $words 1] inside $cell"
                    }
                    set cell [lindex $words 1]
                    if {$cell eq ""} {
                        error "$path: a .subckt with no name"
                    }
                    dict set cells $cell [dict create]
                }
                .ends {
                    if {$cell eq ""} {
                        error "$path: .ends outside a subcircuit"
                    }
                    set cell {}
                }
                x* {
                    set first [lsearch -glob $words *=*]
                    if {$first < 0} {
                        set first [llength $words]
                    }
                    set nodes [lrange $words 1 [expr {$first - 1}]]
                    foreach parameter [lrange $words $first end] {
                        if {![regexp {^[a-z_][a-z0-9_]*=[^=]+$} $parameter]} {
                            error "$path: garbled parameter '$parameter' in '$card'"
                        }
                    }
                    if {[llength $nodes] < 2} {
                        error "$path: '$card' names no nets and model"
                    }
                    dict set cells $cell [lindex $words 0] [list [lrange $nodes 0 end-1] [lindex $nodes end]]
                }
            }
        }
        if {$cell ne ""} {
            error "$path: subcircuit $cell has no .ends"
        }
    }
    return $cells
}

# PORTS
# dict cell -> its ports in order
proc netlist::ports {paths} {
    set ports [dict create]
    foreach path $paths {
        foreach card [cards $path] {
            set words [regexp -all -inline {\S+} $card]
            if {[lindex $words 0] ne ".subckt"} {
                continue
            }
            set nets {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend nets $word
            }
            dict set ports [lindex $words 1] $nets
        }
    }
    return $ports
}

# The device at a dotted instance path from the deck's level: {cell-path model nets}
proc netlist::resolve {cells path} {
    set parts [split [string tolower $path] .]
    set cell {}
    set walked {}
    foreach part [lrange $parts 0 end-1] {
        if {![dict exists $cells $cell $part]} {
            error "no instance $part in [expr {$cell eq "" ? "the deck" : $cell}] on the way to $path"
        }
        set cell [lindex [dict get $cells $cell $part] 1]
        if {![dict exists $cells $cell]} {
            error "$path: subcircuit $cell is not defined"
        }
        lappend walked $part
    }
    set device [lindex $parts end]
    if {![dict exists $cells $cell $device]} {
        error "no instance $device in [expr {$cell eq "" ? "the deck" : $cell}]"
    }
    lassign [dict get $cells $cell $device] nets model
    return [list [join $walked .] $model $nets]
}

# MOS BY NETS
# Names of the MOS of one type inside subckt, in the dict of netlist::instances, with the given gate,
# drain and source nets in either order. Parallel pieces all match; fewer than least or more than
# most is an error.
proc netlist::find_mos {cells subckt type gate channel least most} {
    set subckt [string tolower $subckt]
    set type [string tolower $type]
    set gate [string tolower $gate]
    set channel [lsort [string tolower $channel]]
    if {[llength $channel] != 2} {
        error "channel must name two nets, not '$channel'"
    }
    if {$subckt eq "" || ![dict exists $cells $subckt]} {
        error "no subcircuit $subckt"
    }
    set found {}
    dict for {instance device} [dict get $cells $subckt] {
        lassign $device nets model
        if {$model ne $type} {
            continue
        }
        if {[llength $nets] != 4} {
            error "$subckt: $type $instance with [llength $nets] nodes"
        }
        lassign $nets drain gateNet source
        if {$gateNet eq $gate && [lsort [list $drain $source]] eq $channel} {
            lappend found $instance
        }
    }
    set count [llength $found]
    if {$count < $least || $count > $most} {
        error "$count $type in $subckt with gate $gate and channel [join $channel /], $least to $most expected"
    }
    return $found
}

# METERED TOP
# The subckt top of path again, with a 0 V source in every supply net of each block instance, so
# that a run reads each block's own supply current. Returns {text meters}, meters a list of
# {instance net source}, the source named as ngspice names it inside xdut.
proc netlist::metered {path top blocks supplies} {
    set text ""
    set meters {}
    set inside 0
    set found 0
    foreach card [cards $path] {
        set words [regexp -all -inline {\S+} $card]
        switch -glob -- [lindex $words 0] {
            .subckt {
                set inside [expr {[lindex $words 1] eq $top}]
                set found [expr {$found || $inside}]
            }
            .ends {
                if {$inside} {
                    foreach meter $meters {
                        lassign $meter instance net source
                        append text "vmeter_${instance}_$net $net ${net}_$instance 0\n"
                    }
                    append text $card\n
                }
                set inside 0
                continue
            }
            x* {
                set first [lsearch -glob $words *=*]
                set last [expr {($first < 0 ? [llength $words] : $first) - 1}]
                if {$inside && [lindex $words $last] in $blocks} {
                    set instance [lindex $words 0]
                    for {set k 1} {$k < $last} {incr k} {
                        set net [lindex $words $k]
                        if {$net ni $supplies} {
                            continue
                        }
                        lset words $k ${net}_$instance
                        if {"$instance $net v.xdut.vmeter_${instance}_$net" ni $meters} {
                            lappend meters [list $instance $net v.xdut.vmeter_${instance}_$net]
                        }
                    }
                    set card [join $words]
                }
            }
        }
        if {$inside} {
            append text $card\n
        }
    }
    if {!$found} {
        error "$path: no subcircuit $top"
    }
    return [list $text $meters]
}
