source layout/draw.tcl
open_block lo_buffer {lo_buffer_extblock_load 1.2 2.11}

# FLOORPLAN
# The lop side is drawn on the left and the lon side on the right as mirror images about the
# centre line. The pair, its loads, the terminations and the tail are stacked on that line.
set centre 58.0
set pairY 65.5                                     ;# HBT row
set loadY 74.7
set termY 55.0
set tailY 45.0
set capOffset 42.6                                 ;# centre line to the MIM columns
set inputCapY 38.6
set couplingCapY 68.0

proc mirror {side offset} {
    global centre
    expr {$centre + $side * $offset}
}

# LO PAIR
# Dummy, QA, QB, QB, QA, dummy; each device's two units are placed symmetrically about the centre
proc pairUnit {k} {
    global centre hbtPitch
    expr {$centre + ($k - 2.5) * $hbtPitch}
}
set pairRing [hbt_ring [pairUnit 0] $pairY [pairUnit 5] $pairY]
dummy_hbt [pairUnit 0] $pairY [expr {[lindex $pairRing 1] + 0.4}]
dummy_hbt [pairUnit 5] $pairY [expr {[lindex $pairRing 1] + 0.4}]
for {set k 1} {$k <= 4} {incr k} {
    hbt [pairUnit $k] $pairY
}
emitters [pairUnit 1] [pairUnit 4] $pairY
centroid QA [list [pairUnit 1] $pairY [pairUnit 4] $pairY]
centroid QB [list [pairUnit 2] $pairY [pairUnit 3] $pairY]

# Base buses below the row, each as long as the row and fed from its own side
set lipBusY [expr {$pairY - 2.4}]                  ;# QA bases, Metal3
set linBusY [expr {$pairY - 3.6}]                  ;# QB bases, Metal4
set feedJoinY [expr {$pairY - 3.0}]
set feedOffset 25.0
foreach k {1 4} {
    vwire metal1 [pairUnit $k] $lipBusY [expr {$pairY + $baseY}]
    via [pairUnit $k] $lipBusY 1 3
}
foreach k {2 3} {
    vwire metal1 [pairUnit $k] $linBusY [expr {$pairY + $baseY}]
    via [pairUnit $k] $linBusY 1 4
}
hwire metal3 [mirror -1 $feedOffset] [expr {[pairUnit 4] + 0.35}] $lipBusY 0.6
hwire metal4 [expr {[pairUnit 1] - 0.35}] [mirror 1 $feedOffset] $linBusY 0.6

# Collector buses above the row, mirrored in the same way
set loncBusY [expr {$pairY + 3.6}]                 ;# QA collectors, Metal3
set lopcBusY [expr {$pairY + 4.8}]                 ;# QB collectors, Metal4
set couplingJoinY [expr {$pairY + 4.2}]
set couplingOffset 28.5
foreach k {1 4} {
    via [pairUnit $k] [expr {$pairY + $collectorY}] 2 3
    vwire metal3 [pairUnit $k] [expr {$pairY + $collectorY}] $loncBusY
}
foreach k {2 3} {
    via [pairUnit $k] [expr {$pairY + $collectorY}] 2 4
    vwire metal4 [pairUnit $k] [expr {$pairY + $collectorY}] $lopcBusY
}
hwire metal3 [expr {[pairUnit 1] - 0.35}] [mirror 1 $couplingOffset] $loncBusY 0.6
hwire metal4 [mirror -1 $couplingOffset] [expr {[pairUnit 4] + 0.35}] $lopcBusY 0.6

# LOADS
# RLA and RLB as w=2 halves in parallel, RLA RLB RLB RLA between dummies, vcc along the top
set loadPitch 3.5
set loadContact 1.78
set loadLow [expr {$loadY - $loadContact}]
set loadHigh [expr {$loadY + $loadContact}]
set load [device rppd w 2 l 3 bar 0 guard 0]
set rlaPoints {}
set rlbPoints {}
foreach {k role} {0 dummy 1 a 2 b 3 b 4 a 5 dummy} {
    set x [expr {$centre + ($k - 2.5) * $loadPitch}]
    place $load $x $loadY
    place lo_buffer_extblock_load $x $loadY
    switch $role {
        dummy {
            vwire metal1 $x [expr {[lindex $pairRing 3] - 0.4}] [expr {$loadHigh + 0.15}] 1.96
        }
        a {
            lappend rlaPoints $x $loadY
            via $x $loadLow 2 3
            vwire metal3 $x $loncBusY $loadLow
        }
        b {
            lappend rlbPoints $x $loadY
            via $x $loadLow 2 4
            vwire metal4 $x $lopcBusY $loadLow
        }
    }
}
hwire metal2 [expr {$centre - 1.5 * $loadPitch}] [expr {$centre + 1.5 * $loadPitch}] $loadHigh 0.3
centroid RLA $rlaPoints
centroid RLB $rlbPoints

# TERMINATIONS
# RTP and RTN between dummies, their lower ends joined on Metal1 under the tail drop
set termPitch 2.5
set termLength 6.4
set termContact [expr {$termLength / 2.0 + 0.2}]
set termLow [expr {$termY - $termContact}]
set termHigh [expr {$termY + $termContact}]
set termination [device rsil w 1 l $termLength bar 0 guard 0]
foreach k {-1.5 -0.5 0.5 1.5} {
    place $termination [expr {$centre + $k * $termPitch}] $termY
}
foreach side {-1 1} {
    set x [mirror $side [expr {1.5 * $termPitch}]]
    vwire metal1 $x [expr {$tailY + 4.2}] [expr {[lindex $pairRing 1] + 0.4}] 0.96
}
set rtpX [mirror -1 [expr {0.5 * $termPitch}]]
set rtnX [mirror 1 [expr {0.5 * $termPitch}]]
via $rtpX $termHigh 2 3
vwire metal3 $rtpX $termHigh $lipBusY
via $rtnX $termHigh 2 4
vwire metal4 $rtnX $termHigh $linBusY
hwire metal1 $rtpX $rtnX $termLow 0.3

# TAIL
# MND in the middle of MNT's 30 fingers, split into mirrored halves of 15, dummies at the row ends.
# MND is only 2 um wide against MNT's 5 um fingers, so it sits higher to meet their gate line.
set fingerPitch 1.38
set gateY [expr {$tailY + 2.72}]
set drainY [expr {$tailY + 1.2}]
set sourceY [expr {$tailY - 1.2}]
set tailRing [list [mirror -1 27.6] [expr {$tailY - 4.6}] [mirror 1 27.6] [expr {$tailY + 4.6}]]
ring p {*}$tailRing

set mirrorHalf [device sg13_hv_nmos w 5 l 1 nf 15]
set mirrorDummy [device sg13_hv_nmos w 5 l 1 nf 1]
set diode [device sg13_hv_nmos w 2 l 1 nf 1 botc 0]

# A gate pad reaches the stripe beside it on Metal2
proc gateToStripe {x stripe} {
    global gateY
    rect metal2 [expr {min($x, $stripe) - 0.1}] [expr {$gateY - 0.4}] [expr {max($x, $stripe) + 0.1}] [expr {$gateY + 0.145}]
}

foreach side {-1 1} {
    set x [mirror $side 12.34]
    place $mirrorHalf $x $tailY
    for {set j 0} {$j <= 15} {incr j} {
        set stripe [expr {$x + ($j - 7.5) * $fingerPitch}]
        # even stripes are drains on the left half, sources on the right half
        if {($j % 2 == 0) == ($side < 0)} {
            via $stripe $drainY 2 3
        } else {
            via $stripe $sourceY 2 3
        }
    }
    for {set j 0} {$j < 15} {incr j} {
        via [expr {$x + ($j - 7) * $fingerPitch}] $gateY 2 3
    }

    set x [mirror $side 24.68]
    place $mirrorDummy $x $tailY
    foreach stripe [list [expr {$x - 0.69}] [expr {$x + 0.69}]] {
        via $stripe $sourceY 2 3
    }
    gateToStripe [expr {$x - 0.3}] [expr {$x - 0.69}]
}

place $diode $centre [expr {$tailY + 1.5}]
gateToStripe [expr {$centre - 0.3}] [expr {$centre - 0.69}]
via $centre $gateY 2 3
vwire metal2 [expr {$centre + 0.69}] $sourceY [expr {$tailY + 1.5}] 0.3
via [expr {$centre + 0.69}] $sourceY 2 3

hwire metal3 [mirror -1 22.69] [mirror 1 22.69] $drainY 0.6
hwire metal3 [mirror -1 27.2] [mirror 1 22.34] $gateY 0.6
hwire metal3 [mirror -1 27.2] [mirror 1 27.2] $sourceY 0.6
foreach side {-1 1} {
    via [mirror $side 27.2] $sourceY 1 3
}

# Tail from the emitter strap, down between RTP and RTN
set tailTurn [expr {$tailY + 5.5}]
vwire metal2 $centre $tailTurn $pairY 0.6
via $centre $tailTurn 2 4
vwire metal4 $centre $drainY $tailTurn
via $centre $drainY 3 4

# VLOB
# 2 pF under the tail, its bottom plate on the tail ring
set vlobCap [device cap_cmim w 37 l 37]
set vlobCapY 19.1
place $vlobCap $centre $vlobCapY
set vlobX $rtnX
set vlobViaY [expr {$tailY - 5.4}]
via $vlobX $termLow 2 4
vwire metal4 $vlobX $vlobViaY $termLow
via $vlobX $vlobViaY 4 6
rect metal6 [expr {$vlobX - 1.0}] [expr {$vlobCapY + 17.0}] [expr {$vlobX + 1.0}] [expr {$vlobViaY + 0.9}]
set plateVssX [mirror -1 10.0]
via $plateVssX [expr {[lindex $tailRing 1] + 0.4}] 1 5
rect metal5 [expr {$plateVssX - 0.35}] [expr {$vlobCapY + 18.4}] [expr {$plateVssX + 0.35}] [expr {[lindex $tailRing 1] + 0.75}]

# INPUT AND COUPLING MIMS
# The input MIMs have their bottom plate (Metal5) on the pin and their top plate (TopMetal1) on
# the base bus. The coupling MIMs have their bottom plate on the collector bus.
set coupling [device cap_cmim w 26 l 26]
foreach side {-1 1} {
    set capX [mirror $side $capOffset]
    set outer [expr {$capX + $side * 14.6}]
    place $coupling $capX $inputCapY
    place $coupling $capX $couplingCapY

    # pin tabs at the outer edge
    rect metal5 [expr {$capX + $side * 13.3}] [expr {$inputCapY - 2.0}] $outer [expr {$inputCapY + 2.0}]
    rect metal6 [expr {$capX + $side * 11.0}] [expr {$couplingCapY - 2.0}] $outer [expr {$couplingCapY + 2.0}]

    # top plate to the base bus
    set feedX [mirror $side $feedOffset]
    rect metal6 [expr {$capX - $side * 10.0}] [expr {$inputCapY + 11.4}] [expr {$feedX + $side * 1.0}] [expr {$inputCapY + 13.4}]
    vwire metal6 $feedX [expr {$inputCapY + 11.4}] $feedJoinY 2.0
    if {$side < 0} {
        via $feedX $feedJoinY 3 6
        vwire metal3 $feedX $feedJoinY $lipBusY 0.6
    } else {
        via $feedX $feedJoinY 4 6
        vwire metal4 $feedX $linBusY $feedJoinY 0.6
    }

    # collector bus to the bottom plate
    set joinX [mirror $side $couplingOffset]
    if {$side < 0} {
        vwire metal4 $joinX $couplingJoinY $lopcBusY 0.6
        via $joinX $couplingJoinY 4 5
    } else {
        vwire metal3 $joinX $loncBusY $couplingJoinY 0.6
        via $joinX $couplingJoinY 3 5
    }
    rect metal5 [expr {$joinX - 0.35}] [expr {$couplingJoinY - 0.35}] [expr {$capX - $side * 13.3}] [expr {$couplingJoinY + 0.35}]
}

# PORTS
set ports [list \
    vcc   metal2 $centre $loadHigh \
    vss   metal1 [expr {[lindex $pairRing 0] + 0.4}] $pairY \
    lop   metal5 [expr {[mirror -1 $capOffset] - 14.0}] $inputCapY \
    lon   metal5 [expr {[mirror 1 $capOffset] + 14.0}] $inputCapY \
    vlob  metal4 $vlobX [expr {$tailY + 3.8}] \
    ilo   metal3 [mirror -1 26.0] $gateY \
    lop_q metal6 [expr {[mirror -1 $capOffset] - 14.0}] $couplingCapY \
    lon_q metal6 [expr {[mirror 1 $capOffset] + 14.0}] $couplingCapY]
ports $ports
close_block lo_buffer
