source layout/draw.tcl
open_block rail {rail_extblock_divider 0.7 63.56}

# FLOORPLAN
# The amplifier rows, the pass device and the Miller MIM share one centre line. The divider stands
# to the left with its taps beside the input row, and the decoupling MIMs to the right of vcc.
set centre 56.0
set pitch 5.0                                      ;# MOS unit pitch in every row
set tailY 10.0
set inputY 24.0
set loadY 38.0
set passY 52.0
set millerY 79.0

proc unit {k count} {
    global centre pitch
    expr {$centre + ($k - ($count - 1) / 2.0) * $pitch}
}

# Stub from a device terminal on Metal2 down or up a Metal3 line to a Metal4 bus
proc stub {x y busY} {
    via $x $y 2 3
    vwire metal3 $x $y $busY
    via $x $busY 3 4
}

# A tap ring's Metal4 supply bus at busY, tied to the ring at both inner edges; returns their x
proc ringBus {ringBox busY} {
    set left [expr {[lindex $ringBox 0] + 0.4}]
    set right [expr {[lindex $ringBox 2] - 0.4}]
    hwire metal4 $left $right $busY 0.6
    foreach x [list $left $right] {
        via $x $busY 1 4
    }
    return [list $left $right]
}

# A dummy MOS has drain, gate and source shorted on Metal1, run to its ring at x
proc dummyMos {x y halfWidth halfHeight ringX} {
    rect metal1 [expr {$x - $halfWidth}] [expr {$y - $halfHeight}] [expr {$x + $halfWidth}] [expr {$y + $halfHeight}]
    hwire metal1 $ringX $x $y 0.6
}

# BUSES
set vssY [expr {$tailY - 4.5}]
set irailY [expr {$tailY - 5.5}]
set tailBusY [expr {$tailY + 4.5}]
set feedbackY 18.5
set vrefY 17.5
set mirrorY [expr {$inputY + 4.5}]
set gateBusY [expr {$inputY + 5.5}]
set vddY [expr {$loadY + 3.6}]

# NMOS RING
set nmosRing [list [expr {$centre - 17.0}] [expr {$tailY - 7.5}] [expr {$centre + 17.0}] [expr {$inputY + 4.8}]]
ring p {*}$nmosRing
lassign [ringBus $nmosRing $vssY] nmosLeft nmosRight

# TAIL MIRROR
# Dummy, MTAIL, MBIAS, MTAIL, dummy, each a w=4 unit
set mirrorUnit [device sg13_hv_nmos w 4 l 2 nf 1]
foreach k {0 1 2 3 4} role {dummy tail bias tail dummy} {
    set x [unit $k 5]
    place $mirrorUnit $x $tailY
    if {$role eq "dummy"} {
        dummyMos $x $tailY 1.34 2.33 [expr {$k == 0 ? $nmosLeft : $nmosRight}]
        continue
    }
    stub [expr {$x + 1.19}] [expr {$tailY - 1.2}] $vssY
    stub $x [expr {$tailY - 2.22}] $irailY
    if {$role eq "tail"} {
        stub [expr {$x - 1.19}] [expr {$tailY + 1.2}] $tailBusY
    } else {
        stub [expr {$x - 1.19}] [expr {$tailY - 1.2}] $irailY
    }
}
hwire metal4 [expr {[unit 1 5] - 1.54}] [expr {[unit 3 5] + 0.35}] $irailY 0.6

# INPUT PAIR
# Dummy, A, B, B, A, dummy with MINPUT1 as A and MINPUT2 as B, each device as two w=5 halves
set inputUnit [device sg13_hv_nmos w 5 l 2 nf 1]
set points(MINPUT1) {}
set points(MINPUT2) {}
foreach k {0 1 2 3 4 5} role {dummy a b b a dummy} {
    set x [unit $k 6]
    place $inputUnit $x $inputY
    if {$role eq "dummy"} {
        dummyMos $x $inputY 1.34 2.83 [expr {$k == 0 ? $nmosLeft : $nmosRight}]
        continue
    }
    set device [expr {$role eq "a" ? "MINPUT1" : "MINPUT2"}]
    lappend points($device) $x $inputY
    stub [expr {$x + 1.19}] [expr {$inputY - 1.2}] $tailBusY
    stub $x [expr {$inputY - 2.72}] [expr {$role eq "a" ? $feedbackY : $vrefY}]
    stub [expr {$x - 1.19}] [expr {$inputY + 1.2}] [expr {$role eq "a" ? $mirrorY : $gateBusY}]
}
hwire metal4 [expr {[unit 1 5] - 1.54}] [expr {[unit 4 6] + 1.54}] $tailBusY 0.6
hwire metal4 [expr {[unit 0 6] - 2.0}] [expr {[unit 4 6] + 0.35}] $vrefY 0.6
hwire metal4 [expr {[unit 1 6] - 1.54}] [expr {[unit 4 6] + 0.35}] $mirrorY 0.6

# LOAD MIRROR
# Dummy, MLOAD1, MLOAD2, MLOAD2, MLOAD1, dummy as w=2 halves, above the pair they load
set loadRing [list [expr {$centre - 17.0}] [expr {$loadY - 4.0}] [expr {$centre + 17.0}] [expr {$loadY + 4.0}]]
well_ring {*}$loadRing 0.4
lassign [ringBus $loadRing $vddY] loadLeft loadRight

set loadUnit [device sg13_hv_pmos w 2 l 2 nf 1]
set points(MLOAD1) {}
set points(MLOAD2) {}
foreach k {0 1 2 3 4 5} role {dummy a b b a dummy} {
    set x [unit $k 6]
    place $loadUnit $x $loadY
    if {$role eq "dummy"} {
        dummyMos $x $loadY 1.34 1.37 [expr {$k == 0 ? $loadLeft : $loadRight}]
        continue
    }
    lappend points([expr {$role eq "a" ? "MLOAD1" : "MLOAD2"}]) $x $loadY
    stub [expr {$x + 1.19}] $loadY $vddY
    stub $x [expr {$loadY - 1.22}] $mirrorY
    stub [expr {$x - 1.19}] $loadY [expr {$role eq "a" ? $mirrorY : $gateBusY}]
}

# PASS DEVICE
# 48 fingers of 5 um in one row: drains (even stripes) on a Metal3 strap above the centre line and
# sources (odd stripes) on one below it. The gate contacts are joined on Metal1 at both ends.
set fingerPitch 0.83
set stripes 49
set passRing [list [expr {$centre - 23.5}] [expr {$passY - 5.5}] [expr {$centre + 23.5}] [expr {$passY + 5.5}]]
well_ring {*}$passRing 0.4
place [device sg13_hv_pmos w 5 l 0.45 nf 48] $centre $passY

set firstStripe [expr {$centre - 19.92}]
set lastStripe [expr {$centre + 19.92}]
set drainY [expr {$passY + 1.6}]
set sourceY [expr {$passY - 1.6}]
for {set j 0} {$j < $stripes} {incr j} {
    set x [expr {$firstStripe + $j * $fingerPitch}]
    if {$j % 2 == 0} {
        via $x [expr {$passY + 1.2}] 2 3
        if {$j % 8 == 0} {
            via $x $drainY 3 5
        }
    } else {
        via $x [expr {$passY - 1.2}] 2 3
    }
}
rect metal3 [expr {$firstStripe - 0.35}] [expr {$passY + 0.85}] [expr {$lastStripe + 0.35}] [expr {$passY + 2.3}]
rect metal3 [expr {$firstStripe - 0.35}] [expr {$passY - 2.3}] [expr {[lindex $passRing 2] - 0.4}] [expr {$passY - 0.85}]
via [expr {[lindex $passRing 2] - 0.4}] $sourceY 1 3

# vdd enters on a Metal4 strap over the source strap, joined to the load row's bus
for {set j 1} {$j < $stripes} {incr j 4} {
    via [expr {$firstStripe + $j * $fingerPitch}] $sourceY 3 4
}
rect metal4 [expr {$firstStripe - 0.35}] [expr {$passY - 2.3}] [expr {[lindex $passRing 2] - 0.4}] [expr {$passY - 0.85}]
vwire metal4 $loadRight $vddY $sourceY 1.0

foreach y [list [expr {$passY - 2.72}] [expr {$passY + 2.72}]] {
    rect metal1 [expr {$centre - 20.65}] [expr {$y - 0.105}] [expr {$centre + 20.65}] [expr {$y + 0.105}]
}
# The PCell's Metal2 gate pads are below the minimum area, so each is lengthened outwards.
for {set j 0} {$j < 48} {incr j} {
    set x [expr {$centre - 19.505 + $j * $fingerPitch}]
    rect metal2 [expr {$x - 0.115}] [expr {$passY + 2.575}] [expr {$x + 0.115}] [expr {$passY + 3.21}]
    rect metal2 [expr {$x - 0.115}] [expr {$passY - 3.21}] [expr {$x + 0.115}] [expr {$passY - 2.575}]
}
foreach side {-1 1} {
    vwire metal1 [expr {$centre + $side * 20.5}] [expr {$passY - 2.825}] [expr {$passY + 2.825}] 0.3
}

# Gate net from the amplifier up the left side to the pass gates and the Miller top plate
set gateX [expr {$centre - 21.8}]
set gateTap [expr {$passY - 1.0}]
hwire metal1 $gateX [expr {$centre - 20.5}] $gateTap 0.4
via $gateX $gateTap 1 6
vwire metal3 $gateX $gateBusY $gateTap
via $gateX $gateBusY 3 4
hwire metal4 $gateX [expr {[unit 3 6] - 0.84}] $gateBusY 0.6

# Pass wells and load wells on vdd
foreach x [list $loadLeft $loadRight] {
    vwire metal1 $x [expr {[lindex $loadRing 3] - 0.4}] [expr {[lindex $passRing 1] + 0.4}] 0.8
}

# MILLER MIM
# Bottom plate (Metal5) on vcc from the drain strap, top plate (TopMetal1) on the gate net
place [device cap_cmim w 36.5 l 36.5] $centre $millerY
set vccStrap [list [expr {$firstStripe - 0.35}] [expr {$passY + 0.9}] [expr {$centre + 22.6}] [expr {$passY + 4.5}]]
rect metal5 {*}$vccStrap
rect metal5 [expr {$centre - 1.0}] $drainY [expr {$centre + 1.0}] [expr {$millerY - 18.0}]
vwire metal6 $gateX [expr {$gateTap - 0.9}] $millerY 2.0
hwire metal6 [expr {$gateX - 1.0}] [expr {$centre - 16.0}] $millerY 2.0

# DIVIDER
# Dummy, RTOP, RBOTTOM, RBOTTOM, RTOP, dummy as straight halves. The two halves of each resistor
# meet at their top ends, and vcc, feedback and vss leave at the bottom beside the input row.
set dividerPitch 3.0
set halfLength 125.9
set contactY 21.0
set dividerY [expr {$contactY + $halfLength / 2.0 + 0.24}]
set topContactY [expr {$dividerY + $halfLength / 2.0 + 0.24}]
set tapY 12.4
set divider [device rppd w 1 l $halfLength bar 0 guard 0]
tap p 1.5 [expr {$tapY - 0.4}] [expr {[lindex $nmosRing 0] + 0.8}] [expr {$tapY + 0.4}]
set points(RTOP) {}
set points(RBOTTOM) {}
foreach k {0 1 2 3 4 5} role {dummy top1 bottom1 bottom2 top2 dummy} {
    set x [expr {3.0 + $k * $dividerPitch}]
    place $divider $x $dividerY
    place rail_extblock_divider $x $dividerY
    switch $role {
        dummy {
            vwire metal1 $x $tapY $topContactY 0.96
        }
        top1 {
            via $x $contactY 2 5
            vwire metal5 $x $contactY $drainY 1.0
            via $x $topContactY 2 3
        }
        bottom1 {
            stub $x $contactY $feedbackY
        }
        bottom2 {
            vwire metal1 $x $tapY $contactY 0.4
        }
        top2 {
            stub $x $contactY $feedbackY
            via $x $topContactY 2 3
        }
    }
    if {$role ne "dummy"} {
        lappend points([expr {[string match top* $role] ? "RTOP" : "RBOTTOM"}]) $x $dividerY
    }
}
hwire metal3 [expr {3.0 + $dividerPitch}] [expr {3.0 + 4 * $dividerPitch}] $topContactY 0.6
hwire metal2 [expr {3.0 + 2 * $dividerPitch}] [expr {3.0 + 3 * $dividerPitch}] $topContactY 0.37
hwire metal4 [expr {3.0 + 2 * $dividerPitch - 0.35}] [expr {[unit 4 6] + 0.35}] $feedbackY 0.6
hwire metal5 [expr {3.0 + $dividerPitch - 0.5}] [lindex $vccStrap 0] $drainY 1.4

# DECOUPLING MIMS
# Eight 80 by 40 um halves in two columns, bottom plates (Metal5) joined on vss and top plates
# (TopMetal1) on vcc, fed from the drain strap by a wide TopMetal1 strap
set columnPitch 83.0
set rowPitch 43.0
set arrayLeft [expr {[lindex $passRing 2] + 9.0}]
set decouple [device cap_cmim w 80 l 40]
set arrayX [expr {$arrayLeft + 40.6}]
set arrayY 20.6
for {set i 0} {$i < 2} {incr i} {
    for {set j 0} {$j < 4} {incr j} {
        place $decouple [expr {$arrayX + $i * $columnPitch}] [expr {$arrayY + $j * $rowPitch}]
    }
}
set arrayRight [expr {$arrayX + $columnPitch + 40.6}]
set arrayTop [expr {$arrayY + 3 * $rowPitch + 20.6}]
set rowTop [expr {$arrayY + 3 * $rowPitch}]
rect metal5 $arrayLeft 0.0 $arrayRight $arrayTop
foreach x [list $arrayX [expr {$arrayX + $columnPitch}]] {
    vwire metal6 $x $arrayY $rowTop 6.0
}
foreach y [list [expr {$arrayY + $rowPitch}] [expr {$arrayY + 2 * $rowPitch}]] {
    hwire metal6 $arrayX [expr {$arrayX + $columnPitch}] $y 6.0
}
set vccX [expr {$centre + 22.0}]
via $vccX $drainY 5 6
hwire metal6 [expr {$vccX - 0.9}] [expr {$arrayLeft + 3.0}] $drainY 3.0

set ringVssY [expr {[lindex $nmosRing 1] + 0.4}]
set plateVss [expr {$arrayLeft - 2.0}]
hwire metal1 $nmosRight $plateVss $ringVssY 0.8
via $plateVss $ringVssY 1 5
rect metal5 [expr {$plateVss - 0.35}] [expr {$ringVssY - 0.35}] [expr {$arrayLeft + 1.0}] [expr {$ringVssY + 0.35}]

# MATCHED DEVICES
foreach device {MINPUT1 MINPUT2 MLOAD1 MLOAD2 RTOP RBOTTOM} {
    centroid $device $points($device)
}

# PORTS
set ports [list \
    vdd   metal4 $centre $sourceY \
    vss   metal1 $nmosLeft $inputY \
    vref  metal4 [expr {[unit 0 6] - 1.5}] $vrefY \
    irail metal4 [unit 2 5] $irailY \
    vcc   metal5 $centre $drainY]
ports $ports
close_block rail
