namespace eval netlist {}

# CARDS
# The cards of one subcircuit, continuation lines joined, comments and case dropped.
proc netlist::subckt_cards {path subckt} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set cards {}
    foreach line [split [string tolower $text] \n] {
        regsub {[$;].*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $cards] == 0} {
                error "$path: continuation line with nothing to continue"
            }
            lset cards end "[lindex $cards end] [string range $line 1 end]"
            continue
        }
        lappend cards $line
    }

    set subckt [string tolower $subckt]
    set inside 0
    set found 0
    set body {}
    foreach card $cards {
        set first [lindex $card 0]
        if {$first eq ".subckt"} {
            if {$inside} {
                error "$path: .subckt inside $subckt"
            }
            if {[lindex $card 1] eq $subckt} {
                if {$found} {
                    error "$path: $subckt defined twice"
                }
                set inside 1
                set found 1
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {$inside} {
            lappend body $card
        }
    }
    if {!$found} {
        error "$path: no subcircuit $subckt"
    }
    if {$inside} {
        error "$path: $subckt has no .ends"
    }
    return $body
}

# MOS BY NETS
# Names of the MOS of one type inside subckt with the given gate, drain and source nets in either
# order. Parallel pieces all match; fewer than least or more than most is an error.
proc netlist::find_mos {path subckt type gate channel least most} {
    set type [string tolower $type]
    set gate [string tolower $gate]
    set channel [lsort [string tolower $channel]]
    if {[llength $channel] != 2} {
        error "channel must name two nets, not '$channel'"
    }

    set found {}
    foreach card [subckt_cards $path $subckt] {
        regsub -all {\s*=\s*} $card {=} card
        if {[string index $card 0] ne "x"} {
            continue
        }
        set first [lsearch -glob $card *=*]
        if {$first < 0} {
            set first [llength $card]
        }
        set model [lindex $card [expr {$first - 1}]]
        if {$model ne $type} {
            continue
        }
        set nodes [lrange $card 1 [expr {$first - 2}]]
        if {[llength $nodes] != 4} {
            error "$path: $type card with [llength $nodes] nodes: $card"
        }
        foreach parameter [lrange $card $first end] {
            if {![regexp {^[a-z_][a-z0-9_]*=[^=]+$} $parameter]} {
                error "$path: garbled parameter '$parameter': $card"
            }
        }
        lassign $nodes drain gateNet source
        if {$gateNet eq $gate && [lsort [list $drain $source]] eq $channel} {
            lappend found [lindex $card 0]
        }
    }

    set count [llength $found]
    if {$count < $least || $count > $most} {
        error "$path: $count $type in $subckt with gate $gate and channel [join $channel /], $least to $most expected"
    }
    return $found
}

# SIMULATOR OUTPUT
# Every 'name = number' line of an ngspice log, as a dict; a name in wanted that is missing fails.
proc netlist::log_figures {path wanted} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "$path: garbled figure '$line'"
            }
            dict set figures $name $value
        }
    }
    foreach name $wanted {
        if {![dict exists $figures $name]} {
            error "$path: no figure $name"
        }
    }
    return $figures
}
