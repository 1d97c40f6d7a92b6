source layout/draw.tcl

# RESISTOR SEGMENTS
# name, net at the first top head, net at the last head, type, w, segment l, segments. The long rppd
# are drawn as equal straight segments in series, joined head to head, which LVS merges again.
set resistors {
    ptat     core_emitter vss          rppd 1   21.1   1
    ctat     ctat_base    vss          rppd 1   40.32  6
    ref      vref         vss          rppd 1   37.8   4
    qb       qb_replica   qb_mid       rppd 1   46.25  2
    lb       lb_replica   lb_diode     rppd 1   35.4   2
    cascode  ptat_gate    ptat_cascode rppd 0.5 38.5   2
    stack    stack_gate   stack_base   rppd 0.5 24     2
    cb1      cb_emitter   cb_x         rsil 2   12.4   4
    cb2      cb_x         cb_diode     rsil 2   3.55   4
    cbe      cb_low       vss          rsil 2   7.4    4
}
set extblocks {}
foreach {name top end type w length count} $resistors {
    if {$type eq "rppd"} {
        lappend extblocks extblock_bias_$name [expr {$w / 2.0 + 0.2}] [expr {$length / 2.0 + 0.61}]
    }
}
open_block bias $extblocks

# CHANNELS
# Every terminal rises on Metal3 (rings on Metal1, MIM plates on Metal5 and TopMetal1) to a Metal4
# track of its net in the channel beside its row. A net used in more than one channel, and every
# port, also gets a Metal5 spine left of the block, which joins its tracks.
set trackPitch 1.0
set channels {}
set portNets {vdd vss vcb vqb vlob ilo iinj iif irail vref}

proc channel {base pins} {
    global channels trackPitch
    set nets {}
    foreach pin $pins {
        set net [lindex $pin 0]
        if {$net ni $nets} {
            lappend nets $net
        }
    }
    lappend channels [list $base $nets $pins]
    expr {$base + [llength $nets] * $trackPitch + 0.5}
}

proc riser {layer x y1 y2} {
    if {$y1 eq "" || abs($y1 - $y2) < 0.01} {
        return
    }
    switch $layer {
        1 {vwire metal1 $x $y1 $y2 0.6}
        3 {vwire metal3 $x $y1 $y2 0.4}
        5 {vwire metal5 $x $y1 $y2 1.0}
        6 {vwire metal6 $x $y1 $y2 2.0}
    }
}

proc draw_channels {} {
    global channels trackPitch portNets
    set uses [dict create]
    foreach channel $channels {
        foreach net [lindex $channel 1] {
            dict incr uses $net
        }
    }
    set spineX [dict create]
    set next -3.0
    dict for {net count} $uses {
        if {$count > 1 || $net in $portNets} {
            dict set spineX $net $next
            set next [expr {$next - $trackPitch}]
        }
    }
    set spans [dict create]
    foreach channel $channels {
        lassign $channel base nets pins
        foreach net $nets {
            set y [expr {$base + 0.5 + [lsearch $nets $net] * $trackPitch}]
            set xs {}
            foreach pin $pins {
                lassign $pin pinNet x pinY layer
                if {$pinNet ne $net} {
                    continue
                }
                lappend xs $x
                riser $layer $x $pinY $y
                if {$layer == 6} {
                    via $x $y 4 6
                } elseif {$layer == 5} {
                    via $x $y 4 5
                } else {
                    via $x $y $layer 4
                }
            }
            if {[dict exists $spineX $net]} {
                set x [dict get $spineX $net]
                lappend xs $x
                via $x $y 4 5
                dict lappend spans $net $y
            }
            hwire metal4 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
        }
    }
    dict for {net ys} $spans {
        set x [dict get $spineX $net]
        vwire metal5 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.35}] [expr {[tcl::mathfunc::max {*}$ys] + 0.35}]
    }
    return [list $spineX $spans]
}

# MOS ROWS
# A row entry is name, type, finger w, l, fingers, drain, gate, source. The kit's generator joins the
# gates of a device on a Metal2 strap above it; drains and sources drop to the channel below the
# row and the gate rises to the channel above it. The drain and source vias cover 70% of each
# finger, because at full length their Metal2 comes 0.15 um from the gate strap (M2.b). A narrow
# finger gets no such vias at all, since even its own Metal2 is too near its gate, and is
# contacted on Metal1 below the diffusion.
set cells [dict create]
set centres [dict create]

proc mos_cell {type width length fingers} {
    global cells
    set cover [expr {$width < 1.5 ? 0 : 70}]
    set key [list $type $width $length $fingers]
    if {![dict exists $cells $key]} {
        dict set cells $key [device $type w $width l $length nf $fingers conn_gates 1 botc 0 viasrc $cover viadrn $cover]
    }
    dict get $cells $key
}

# Drain and source of each finger edge, left to right
proc columns {drain source fingers} {
    set nets {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend nets [expr {$k % 2 ? $source : $drain}]
    }
    return $nets
}

# Returns the row's top and its device extents; wells 1 draws each device in an n-well of its own,
# with its tap ring on the source, and tapLeft draws an n-well tap strip under the row from there.
proc mos_row {x base devices {wells 0} {sdExtra {}} {tapLeft {}}} {
    global trackPitch centres
    set gap [expr {$wells ? 10.0 : 2.0}]
    set sdNets {}
    set widest 0
    foreach {name type width length fingers drain gate source} $devices {
        foreach net [concat [columns $drain $source $fingers] [expr {$wells ? $source : {}}]] {
            if {$net ni $sdNets} {
                lappend sdNets $net
            }
        }
        set widest [expr {max($widest, $width)}]
    }
    foreach pin $sdExtra {
        if {[lindex $pin 0] ni $sdNets} {
            lappend sdNets [lindex $pin 0]
        }
    }
    set channelTop [expr {$base + [llength $sdNets] * $trackPitch}]
    set y [expr {$channelTop + ($wells ? 4.0 : 3.0) + $widest / 2.0 + 0.095}]
    set sdPins $sdExtra
    set gatePins {}
    set left [expr {$x - 1.0}]
    foreach {name type width length fingers drain gate source} $devices {
        set pitch [expr {$length + 0.38}]
        set span [expr {$fingers * $pitch}]
        set centre [expr {$x + $span / 2.0}]
        place [mos_cell $type $width $length $fingers] $centre $y
        dict lappend centres $name $centre $y
        set sdY [expr {$y - 0.095 - ($width < 1.5 ? 0.35 : 0.0)}]
        set k 0
        foreach net [columns $drain $source $fingers] {
            set column [expr {$x + $k * $pitch}]
            via $column $sdY [expr {$width < 1.5 ? 1 : 2}] 3
            lappend sdPins [list $net $column $sdY 3]
            incr k
        }
        set gateX [expr {$x + $pitch / 2.0}]
        set gateY [expr {$y + $width / 2.0 + 0.125}]
        via $gateX $gateY 2 3
        lappend gatePins [list $gate $gateX $gateY 3]
        if {$wells} {
            set low [expr {$y - 0.095 - $width / 2.0 - 2.0}]
            set high [expr {$gateY + 1.8}]
            set ringLeft [expr {$x - 2.6}]
            set ringRight [expr {$x + $span + 2.6}]
            well_ring $ringLeft $low $ringRight $high 0.6
            lappend sdPins [list $source [expr {$ringLeft + 0.4}] [expr {$low + 0.4}] 1]
        }
        set x [expr {$x + $span + $gap}]
    }
    if {$tapLeft ne ""} {
        tap n $tapLeft [expr {$channelTop + 0.4}] [expr {$x - $gap + 1.0}] [expr {$channelTop + 1.2}]
    }
    channel $base $sdPins
    set gateBase [expr {$y + $widest / 2.0 + ($wells ? 3.5 : 1.5)}]
    set top [channel $gateBase $gatePins]
    list $top $left [expr {$x - $gap + 1.0}] [expr {$y - $widest / 2.0 - 1.0}] [expr {$gateBase - 0.5}]
}

# HBT CORE
# Nine columns of eight rows, the unit in the middle column of every row, so the eight units sit
# symmetrically about the array's centre; a ring of dummies and a substrate ring round it.
set arrayX 10.0
set arrayY 10.0
set rowPitch 9.0
proc column_x {c} {
    global arrayX hbtPitch
    expr {$arrayX + $c * $hbtPitch}
}
proc row_y {r} {
    global arrayY rowPitch
    expr {$arrayY + $r * $rowPitch}
}
set coreRing [hbt_ring [column_x 0] [row_y 0] [column_x 10] [row_y 9]]
set ringLow [expr {[lindex $coreRing 1] + 0.4}]
set ringHigh [expr {[lindex $coreRing 3] - 0.4}]

for {set c 0} {$c <= 10} {incr c} {
    dummy_hbt [column_x $c] [row_y 0] $ringLow
    dummy_hbt [column_x $c] [row_y 9] $ringHigh
}
set unitX [column_x 5]
set diodeX [expr {$unitX + 1.6}]
set units {}
set ratios {}
for {set r 1} {$r <= 8} {incr r} {
    set y [row_y $r]
    dummy_hbt [column_x 0] $y $ringLow
    dummy_hbt [column_x 10] $y $ringLow
    for {set c 1} {$c <= 9} {incr c} {
        hbt [column_x $c] $y
        if {$c == 5} {
            lappend units [column_x $c] $y
        } else {
            lappend ratios [column_x $c] $y
        }
    }
    bases [column_x 1] [column_x 9] $y
    foreach {first last} {1 4 6 9} {
        emitters [column_x $first] [column_x $last] $y
        collectors [column_x $first] [column_x $last] $y
    }
    emitters $unitX $unitX $y
    collectors $unitX $diodeX $y
    vwire metal1 $diodeX [expr {$y + $baseY - 0.1}] [expr {$y + $collectorY}] 0.4
    via $diodeX [expr {$y + $collectorY}] 1 3
}
centroid Qcore1 $units
centroid Qcore2 $ratios

# Risers through the rows: ratio emitters and collectors in the gaps of each half, unit
# emitters and the diode line on the middle column
set coreRisers [list vss $unitX 0 core_base $diodeX $collectorY]
foreach {a b} {2 3 7 8} {
    set gapX [expr {([column_x $a] + [column_x $b]) / 2.0}]
    lappend coreRisers core_emitter [expr {$gapX - 0.8}] 0 core_collector [expr {$gapX + 0.8}] $collectorY
}
set channelPins {}
foreach {net x offset} $coreRisers {
    for {set r 1} {$r <= 8} {incr r} {
        via $x [expr {[row_y $r] + $offset}] 2 3
    }
    lappend channelPins [list $net $x [expr {[row_y 1] + $offset}] 3]
}
lappend channelPins [list vss [expr {[lindex $coreRing 0] + 0.4}] $ringHigh 1]

# RESISTORS
# Segments stand side by side with their lower heads on one line; each resistor's ends rise from
# its top heads, or from the lower head through a short jog when it has one segment.
set resistorX [expr {[lindex $coreRing 2] + 5.0}]
set resistorLow [expr {[row_y 9] - 48.0}]
set x $resistorX
foreach {name top end type w length count} $resistors {
    set pitch [expr {$type eq "rsil" ? 3.5 : ($w < 1 ? 2.0 : 2.5)}]
    set head [expr {$type eq "rsil" ? 0.2 : 0.24}]
    set cell [device $type w $w l $length bar 0 guard 0]
    set middle [expr {$resistorLow + $head + $length / 2.0}]
    set high [expr {$resistorLow + 2 * $head + $length}]
    for {set k 0} {$k < $count} {incr k} {
        set segmentX [expr {$x + $k * $pitch}]
        place $cell $segmentX $middle
        if {$type eq "rppd"} {
            place extblock_bias_$name $segmentX $middle
        }
        if {$k > 0} {
            set joinY [expr {$k % 2 ? $resistorLow : $high}]
            hwire metal2 [expr {$segmentX - $pitch}] $segmentX $joinY 0.3
        }
    }
    via $x $high 2 3
    lappend channelPins [list $top $x $high 3]
    set lastX [expr {$x + ($count - 1) * $pitch}]
    if {$count % 2} {
        hwire metal2 $lastX [expr {$lastX + 1.0}] $resistorLow 0.3
        via [expr {$lastX + 1.0}] $resistorLow 2 3
        lappend channelPins [list $end [expr {$lastX + 1.0}] $resistorLow 3]
    } else {
        via $lastX $high 2 3
        lappend channelPins [list $end $lastX $high 3]
    }
    set x [expr {$lastX + $pitch + 1.0}]
}
set cursor [channel [expr {[lindex $coreRing 3] + 2.0}] $channelPins]

# SINGLE HBTS
# Collector, emitter and base of each rise to the channel above; a dummy at each end of the row
set singles {
    dummy   {}          {}         {}
    Qstack  stack_base  stack_base vss
    Qctat   ctat_collector ctat_base vss
    Qlb     lb_diode    lb_diode   vss
    Qqbquad qb_mid      qb_mid     qb_low
    Qqbq7   qb_low      qb_low     vss
    Qcb5    vcb         vcb        cb_emitter
    Qcb6    cb_diode    cb_diode   cb_low
    dummy   {}          {}         {}
}
set singleY [expr {$cursor + 8.0}]
set count [expr {[llength $singles] / 4}]
set singleRing [hbt_ring [column_x 0] $singleY [column_x [expr {$count - 1}]] $singleY]
set channelPins {}
set c 0
foreach {name collector base emitter} $singles {
    set x [column_x $c]
    incr c
    if {$name eq "dummy"} {
        dummy_hbt $x $singleY [expr {[lindex $singleRing 1] + 0.4}]
        continue
    }
    hbt $x $singleY
    emitters $x $x $singleY
    via $x [expr {$singleY + $collectorY}] 2 3
    via [expr {$x - 0.9}] $singleY 2 3
    hwire metal1 $x [expr {$x + 1.6}] [expr {$singleY + $baseY}] 0.24
    via [expr {$x + 1.6}] [expr {$singleY + $baseY}] 1 3
    lappend channelPins [list $collector $x [expr {$singleY + $collectorY}] 3] \
                        [list $emitter [expr {$x - 0.9}] $singleY 3] \
                        [list $base [expr {$x + 1.6}] [expr {$singleY + $baseY}] 3]
}
lappend channelPins [list vss [expr {[lindex $singleRing 0] + 0.4}] [expr {[lindex $singleRing 3] - 0.4}] 1]
set cursor [channel [expr {[lindex $singleRing 3] + 2.0}] $channelPins]

# NMOS ROWS
# The mirror on nmos_gate between dummies, then the cascodes, the CTAT follower and the start-up
set rowX 10.0
set nmosMirror {
    dummy  sg13_hv_nmos 2   2 2  vss         vss         vss
    XNkill sg13_hv_nmos 2   2 2  kick        nmos_gate   vss
    XNref  sg13_hv_nmos 2   2 2  nmos_gate   nmos_gate   vss
    XNqbrep sg13_hv_nmos 2  2 2  qb_follow   nmos_gate   vss
    XNlbrep sg13_hv_nmos 2  2 2  lb_follow   nmos_gate   vss
    XNinj  sg13_hv_nmos 2.5 2 2  inj_drain   nmos_gate   vss
    dummy  sg13_hv_nmos 2   2 2  vss         vss         vss
}
set nmosOther {
    XNcore2  sg13_hv_nmos 2    1 2  ptat_cascode npn_cascode core_collector
    XNstack  sg13_hv_nmos 2    1 2  npn_cascode  npn_cascode stack_gate
    XNctatc  sg13_hv_nmos 2    1 2  ctat_follow  npn_cascode ctat_collector
    XNfollow sg13_hv_nmos 2    1 2  ctat_gate    ctat_follow ctat_base
    XNinjc   sg13_hv_nmos 2    1 2  iinj         npn_cascode inj_drain
    XNstart  sg13_hv_nmos 0.45 2 1  ptat_gate    kick        vss
}
foreach row [list $nmosMirror $nmosOther] {
    set base [expr {$cursor + 1.0}]
    lassign [mos_row $rowX $base $row 0 [list [list vss [expr {$rowX - 3.6}] "" 1]]] top left right low high
    ring p [expr {$rowX - 4.0}] [expr {$low - 1.5}] [expr {$right + 2.0}] [expr {$high + 0.5}]
    vwire metal1 [expr {$rowX - 3.6}] [expr {$base - 1.5}] [expr {$low - 1.1}] 1.4
    set cursor $top
}

# PMOS MIRROR ROWS
# One n-well on vdd, with a tap strip under every row, since no p+ may lie more than 20 um from a
# well tap (LU.a). The unit PMOS XPcore1 and XPcore2 are split in halves placed 1 2 2 1, so both
# centroids fall on the middle of the four. Dummies end every row.
set pmosRows {
    {
        dummy    sg13_hv_pmos 2 2 2   vdd         vdd       vdd
        XPstack  sg13_hv_pmos 2 2 4   stack_drain ptat_gate vdd
        XPctat   sg13_hv_pmos 2 2 4   ctat_drain  ptat_gate vdd
        XPnref   sg13_hv_pmos 2 2 4   nref_drain  ptat_gate vdd
        XPrefp   sg13_hv_pmos 2 2 4   ref_drain   ptat_gate vdd
        XPcore1a sg13_hv_pmos 2 2 2   core_drain1 ptat_gate vdd
        XPcore2a sg13_hv_pmos 2 2 2   core_drain2 ptat_gate vdd
        XPcore2b sg13_hv_pmos 2 2 2   core_drain2 ptat_gate vdd
        XPcore1b sg13_hv_pmos 2 2 2   core_drain1 ptat_gate vdd
        XPqbr    sg13_hv_pmos 2 2 4   qb_drain    ptat_gate vdd
        XPlbr    sg13_hv_pmos 2 2 4   lb_drain    ptat_gate vdd
        XPrail   sg13_hv_pmos 2 2 4   rail_drain  ptat_gate vdd
        XPqbp    sg13_hv_pmos 2 2 2   qb_drain    ptat_gate vdd
        dummy    sg13_hv_pmos 2 2 2   vdd         vdd       vdd
    }
    {
        dummy    sg13_hv_pmos 2 2 2   vdd         vdd       vdd
        XPlo     sg13_hv_pmos 2 2 8   lo_drain    ptat_gate vdd
        XPif     sg13_hv_pmos 2 2 8   if_drain    ptat_gate vdd
        XPlbp    sg13_hv_pmos 2 2 8   lb_drain    ptat_gate vdd
        XPqbpull sg13_hv_pmos 2 2 17  vqb         ptat_gate vdd
        XPlbpull sg13_hv_pmos 2 2 18  vlob        ptat_gate vdd
        dummy    sg13_hv_pmos 2 2 2   vdd         vdd       vdd
    }
    {
        dummy    sg13_hv_pmos 2 2 2   vdd         vdd       vdd
        XPcb     sg13_hv_pmos 2 2 30  cb_drain    ptat_gate vdd
        XPcb     sg13_hv_pmos 2 2 30  cb_drain    ptat_gate vdd
        dummy    sg13_hv_pmos 2 2 2   vdd         vdd       vdd
    }
    {
        dummy    sg13_hv_pmos 2 2 2   vdd            vdd       vdd
        XPqbd    sg13_hv_pmos 2 2 30  qb_diode_drain ptat_gate vdd
        dummy    sg13_hv_pmos 2 2 2   vdd            vdd       vdd
        XPweak   sg13_hv_pmos 0.45 60 1  kick        vss       vdd
    }
    {
        dummy     sg13_hv_pmos 2 2 2   vdd           vdd       vdd
        XPctatref sg13_hv_pmos 2 2 8   ctat_drainref ctat_gate vdd
        XPrefc    sg13_hv_pmos 2 2 16  ref_drain     ctat_gate vdd
        XPqbc     sg13_hv_pmos 2 2 8   qb_drain      ctat_gate vdd
        XPlbc     sg13_hv_pmos 2 2 32  lb_drain      ctat_gate vdd
        dummy     sg13_hv_pmos 2 2 2   vdd           vdd       vdd
    }
    {
        dummy     sg13_hv_pmos 2 1 2   vdd         vdd          vdd
        XPcore1c  sg13_hv_pmos 2 1 4   core_base   ptat_cascode core_drain1
        XPcore2c  sg13_hv_pmos 2 1 4   ptat_gate   ptat_cascode core_drain2
        XPstackc  sg13_hv_pmos 2 1 4   npn_cascode ptat_cascode stack_drain
        XPctatc   sg13_hv_pmos 2 1 4   ctat_follow ptat_cascode ctat_drain
        XPctatrefc sg13_hv_pmos 2 1 8  ctat_gate   ptat_cascode ctat_drainref
        XPnrefc   sg13_hv_pmos 2 1 4   nmos_gate   ptat_cascode nref_drain
        XPrefk    sg13_hv_pmos 2 1 16  vref        ptat_cascode ref_drain
        XPqbk     sg13_hv_pmos 2 1 12  qb_replica  ptat_cascode qb_drain
        XPlbk     sg13_hv_pmos 2 1 34  lb_replica  ptat_cascode lb_drain
        XPloc     sg13_hv_pmos 2 1 8   ilo         ptat_cascode lo_drain
        XPifc     sg13_hv_pmos 2 1 8   iif         ptat_cascode if_drain
        XPrailc   sg13_hv_pmos 2 1 4   irail       ptat_cascode rail_drain
        dummy     sg13_hv_pmos 2 1 2   vdd         vdd          vdd
    }
    {
        dummy     sg13_hv_pmos 2 1 2   vdd          vdd          vdd
        XPcbc     sg13_hv_pmos 2 1 60  vcb          ptat_cascode cb_drain
        XPqbdc    sg13_hv_pmos 2 1 30  qb_mid       ptat_cascode qb_diode_drain
        dummy     sg13_hv_pmos 2 1 2   vdd          vdd          vdd
    }
}
set wellLow [expr {$cursor + 2.0}]
set cursor [expr {$wellLow + 1.5}]
set wellRight 0
set ringX [expr {$rowX - 4.6}]
foreach row $pmosRows {
    lassign [mos_row $rowX $cursor $row 0 [list [list vdd [expr {$ringX + 0.4}] "" 1]] $ringX] top left right
    set wellRight [expr {max($wellRight, $right + 3.0)}]
    set cursor $top
}
centroid Pcore1 [concat [dict get $centres XPcore1a] [dict get $centres XPcore1b]]
centroid Pcore2 [concat [dict get $centres XPcore2a] [dict get $centres XPcore2b]]
set wellHigh [expr {$cursor + 1.0}]
well_ring $ringX $wellLow $wellRight $wellHigh 0.6

# FOLLOWERS
# Each follower PMOS and its replica in an n-well of its own, the tap ring on its source
set followers {
    XPqbrep sg13_hv_pmos 4 1 4   qb_follow qb_follow qb_replica
    XPqbout sg13_hv_pmos 4 1 16  vss       qb_follow vqb
    XPlbrep sg13_hv_pmos 4 1 4   lb_follow lb_follow lb_replica
    XPlbout sg13_hv_pmos 4 1 16  vss       lb_follow vlob
}
set cursor [lindex [mos_row $rowX [expr {$wellHigh + 3.0}] $followers 1] 0]

# MIM CAPACITORS
# Top plates (TopMetal1) and bottom plates (Metal5) drop to the channel below them
set mims {
    ptat 10 ptat_gate   vdd
    ctat 20 ctat_follow vss
}
set capBase [expr {$cursor + 1.0}]
set capLow [expr {$capBase + 4 * $trackPitch + 4.0}]
set x [expr {$rowX + 2.0}]
set channelPins {}
foreach {name size top bottom} $mims {
    set half [expr {$size / 2.0}]
    set capX [expr {$x + $half + 0.6}]
    set capY [expr {$capLow + $half + 0.6}]
    place [device cap_cmim w $size l $size] $capX $capY
    lappend channelPins [list $top $capX $capY 6]
    set plateX [expr {$capX + $half - 0.5}]
    lappend channelPins [list $bottom $plateX [expr {$capLow + 0.6}] 5]
    set x [expr {$x + $size + 6.0}]
}
channel $capBase $channelPins

# SPINES AND PORTS
lassign [draw_channels] spineX spans
set ports {}
foreach net $portNets {
    lappend ports $net metal5 [dict get $spineX $net] [tcl::mathfunc::max {*}[dict get $spans $net]]
}
ports $ports
close_block bias
