# Drawing procedures shared by the block scripts (layout/NAME.tcl). Each block script sources this
# file, calls open_block, draws in its own coordinates and ends with close_block.

set pdk [file join $env(PDK_ROOT) ihp-sg13g2]

# EXTBLOCK
# Magic writes rppd without its EXTBlock (111/0), so that layer comes from a small GDS library
# written here and read like the kit's cells.
proc gds_record {type data} {
    binary format Sa* [expr {[string length $data] + 4}] $type$data
}

proc gds_string {text} {
    if {[string length $text] % 2} {
        append text \0
    }
    return $text
}

proc write_extblock {path cells} {
    set stamp [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
    set units [binary format H32 3E4189374BC6A7EF3944B82FA09B5A51]
    set data [gds_record \x00\x02 [binary format S 600]]
    append data [gds_record \x01\x02 $stamp]
    append data [gds_record \x02\x06 [gds_string extblock]]
    append data [gds_record \x03\x05 $units]
    foreach {name halfWidth halfHeight} $cells {
        set x [expr {round($halfWidth * 1000)}]
        set y [expr {round($halfHeight * 1000)}]
        append data [gds_record \x05\x02 $stamp]
        append data [gds_record \x06\x06 [gds_string $name]]
        append data [gds_record \x08\x00 ""]
        append data [gds_record \x0d\x02 [binary format S 111]]
        append data [gds_record \x0e\x02 [binary format S 0]]
        append data [gds_record \x10\x03 [binary format I10 [list -$x -$y $x -$y $x $y -$x $y -$x -$y]]]
        append data [gds_record \x11\x00 ""]
        append data [gds_record \x07\x00 ""]
    }
    append data [gds_record \x04\x00 ""]
    set handle [open $path wb]
    puts -nonewline $handle $data
    close $handle
}

# BLOCK
# The kit's npn13G2 cell passes the DRC deck where Magic's generator does not, so it is read
# untouched and placed as Nx=1 units. extblocks lists name, half width and half height (um) of
# each EXTBlock cover that the block's rppd resistors need; the names start with the block's.
proc open_block {name extblocks} {
    global pdk output
    set output build/gds/$name.gds
    file delete $output
    file mkdir [file dirname $output]
    set extblock build/gds/extblock_$name.gds
    write_extblock $extblock $extblocks
    gds readonly true
    gds read [file join $pdk libs.ref sg13g2_pr gds sg13g2_pr.gds]
    gds read $extblock
    load $name -silent
    snap internal
}

proc close_block {name} {
    global output
    select top cell
    puts "$name: [box width] x [box height] um"
    gds write $output
    quit -noprompt
}

# DRAWING
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc hwire {layer x1 x2 y {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Stacked vias from metal $from up to metal $to, centred on x y
proc via {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        set upper [expr {$level + 1}]
        if {$level == 5} {
            rect metal5 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
            rect metal6 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
            rect via5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        } else {
            rect metal$level [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
            rect metal$upper [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
            rect via$level [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        }
    }
}

proc place {cell x y} {
    box $x $y $x $y
    getcell $cell child 0 0 parent $x $y
}

proc device {type args} {
    magic::gencell_makecell sg13g2::$type {*}$args
}

# Substrate (p) or well (n) tap strip
proc tap {kind x1 y1 x2 y2} {
    rect ${kind}sd $x1 $y1 $x2 $y2
    rect ${kind}sc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect metal1 [expr {$x1 + 0.03}] [expr {$y1 + 0.03}] [expr {$x2 - 0.03}] [expr {$y2 - 0.03}]
}

proc ring {kind x1 y1 x2 y2 {width 0.8}} {
    tap $kind $x1 $y1 $x2 [expr {$y1 + $width}]
    tap $kind $x1 [expr {$y2 - $width}] $x2 $y2
    tap $kind $x1 $y1 [expr {$x1 + $width}] $y2
    tap $kind [expr {$x2 - $width}] $y1 $x2 $y2
}

# n-well tap ring with the well drawn margin um beyond it
proc well_ring {x1 y1 x2 y2 margin} {
    rect nwell [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    ring n $x1 $y1 $x2 $y2
}

proc pin {name layer x y} {
    box $x $y $x $y
    label $name c $layer
}

# Ports labelled on metal in the top cell, numbered in the schematic's order: name layer x y ...
proc ports {list} {
    set index 0
    foreach {name layer x y} $list {
        pin $name $layer $x $y
        port make [incr index]
    }
}

# HBT UNITS
# The kit's npn13G2 cell, placed at its emitter's centre, has its collector bar above the
# emitter and its base bar below it; hbt ties the collector bar up to a Metal2 strap.
set hbtPitch 6.3
set collectorY 1.95
set baseY -1.14

proc hbt {x y} {
    global collectorY
    place npn13G2 $x $y
    rect metal1 [expr {$x - 0.45}] [expr {$y + 1.01}] [expr {$x + 0.45}] [expr {$y + 2.3}]
    via $x [expr {$y + $collectorY}] 1 2
}

# A dummy unit has collector, base and emitter shorted on Metal1 and tied to vss below it
proc dummy_hbt {x y tieY} {
    place npn13G2 $x $y
    rect metal1 [expr {$x - 0.975}] [expr {$y - 1.26}] [expr {$x + 0.975}] [expr {$y + 1.26}]
    vwire metal1 $x $y $tieY 0.6
}

# Substrate tap ring round an array of units whose outer centres span x1 to x2 and rows y1 to y2;
# returns the ring's box
proc hbt_ring {x1 y1 x2 y2} {
    set box [list [expr {$x1 - 5.65}] [expr {$y1 - 5.63}] [expr {$x2 + 5.65}] [expr {$y2 + 6.08}]]
    ring p {*}$box
    return $box
}

# Emitter strap on Metal2 through a group of units
proc emitters {x1 x2 y} {
    hwire metal2 [expr {$x1 - 0.9}] [expr {$x2 + 0.9}] $y 1.2
}

proc bases {x1 x2 y} {
    global baseY
    rect metal1 [expr {$x1 - 0.975}] [expr {$y + $baseY - 0.12}] [expr {$x2 + 0.975}] [expr {$y + $baseY + 0.12}]
}

proc collectors {x1 x2 y} {
    global collectorY
    hwire metal2 [expr {$x1 - 0.35}] [expr {$x2 + 0.35}] [expr {$y + $collectorY}] 0.7
}

# MATCHING
# One line a matched device: the mean of its units' centres, in um
proc centroid {name points} {
    set sumX 0.0
    set sumY 0.0
    foreach {x y} $points {
        set sumX [expr {$sumX + $x}]
        set sumY [expr {$sumY + $y}]
    }
    set count [expr {[llength $points] / 2}]
    puts [format "centroid %s %.3f %.3f" $name [expr {$sumX / $count}] [expr {$sumY / $count}]]
}
