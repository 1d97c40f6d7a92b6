source layout/draw.tcl
open_block mixer_core {extblock_load 0.7 4.36 extblock_feed 0.7 2.61 extblock_bias 0.45 2.61}

# FLOORPLAN
# The input stage and the quad share one centre line, and the DC block sits at the rf edge.
set inputX 84.0                                    ;# first unit of the input row
set inputY 44.0
set centre [expr {$inputX + 6.5 * $hbtPitch}]      ;# quad centre line, x
set quadLow 64.0                                   ;# Q4 Q2 row
set quadHigh 73.0                                  ;# Q1 Q3 row

# DC BLOCK
# Bottom plate (Metal5) on the pin side, top plate (TopMetal1) is x_in
set dcBlock [device cap_cmim w 52 l 52]
place $dcBlock 26.6 40.0
rect metal5 -2.0 33.0 1.0 47.0

set xinY 49.0
rect metal6 40.0 [expr {$xinY - 2.5}] 58.0 [expr {$xinY + 2.5}]
via 57.0 $xinY 3 6

# R1 AND R2
# R1 as four w=0.5 quarters, one a Q5 unit, and R2 as two w=1 halves in parallel, interleaved
# R1 R1 R2 R2 R1 R1 between dummies, with the tops on x_in
set r1Length 12.6
set r2Length 3.55
set r1 [device rsil w 0.5 l $r1Length bar 0 guard 0]
set r2 [device rsil w 1 l $r2Length bar 0 guard 0]
set rTop $xinY
set r1Low [expr {$rTop - $r1Length - 0.4}]
set r2Low [expr {$rTop - $r2Length - 0.4}]
set r1Quarters {60.0 62.0 68.0 70.0}
foreach {x cell} [list 58.0 $r1 60.0 $r1 62.0 $r1 64.0 $r2 66.0 $r2 68.0 $r1 70.0 $r1 72.0 $r1] {
    set length [expr {$cell eq $r1 ? $r1Length : $r2Length}]
    place $cell $x [expr {$rTop - $length / 2.0 - 0.2}]
}
foreach x {58.0 72.0} {
    vwire metal1 $x $r1Low $rTop 0.46
    vwire metal2 $x $r1Low $rTop 0.4
    vwire metal1 $x [expr {$r1Low - 2.0}] $r1Low 0.46
}
hwire metal3 57.0 60.0 $rTop 0.6
via 60.0 $rTop 2 3
hwire metal2 60.0 70.0 $rTop 0.3
hwire metal2 64.0 66.0 $r2Low 0.3

# INPUT ROW
# Dummy, Q5 x4, Q6 and Q7 interleaved Q6 Q7 Q7 Q6 Q6 Q7 Q7 Q6, dummy, all in one orientation.
# Every unit has its own emitter resistor below the row.
proc inputUnit {i} {
    global inputX hbtPitch
    expr {$inputX + $i * $hbtPitch}
}
set inputRing [hbt_ring [inputUnit 0] $inputY [inputUnit 13] $inputY]
set tieLow [expr {[lindex $inputRing 1] + 0.4}]

set inputRoles {dummy q5 q5 q5 q5 q6 q7 q7 q6 q6 q7 q7 q6 dummy}
foreach role {q5 q6 q7} {
    set units($role) {}
}
for {set i 0} {$i <= 13} {incr i} {
    set role [lindex $inputRoles $i]
    if {$role eq "dummy"} {
        dummy_hbt [inputUnit $i] $inputY $tieLow
    } else {
        hbt [inputUnit $i] $inputY
        lappend units($role) [inputUnit $i]
    }
}
set q5Left [inputUnit 1];  set q5Right [inputUnit 4]
set mirrorLeft [inputUnit 5];  set mirrorRight [inputUnit 12]
bases $q5Left $q5Right $inputY
bases $mirrorLeft $mirrorRight $inputY

# Collectors: Q5 on a Metal2 strap, Q7 on a Metal4 strap at the same height, Q6 on Metal3 above
set gapLeft [expr {($q5Right + $mirrorLeft) / 2.0}]
set bDrop [expr {$mirrorRight + 0.5 * $hbtPitch}]
set collectorRow [expr {$inputY + $collectorY}]
set q6cY [expr {$inputY + 2.9}]
collectors $q5Left $gapLeft $inputY
foreach x $units(q7) {
    via $x $collectorRow 2 4
}
hwire metal4 [expr {[lindex $units(q7) 0] - 0.35}] $bDrop $collectorRow 0.6
foreach x $units(q6) {
    vwire metal2 $x $collectorRow $q6cY 0.7
    via $x $q6cY 2 3
}
hwire metal3 $mirrorLeft $mirrorRight $q6cY

# The Q6 and Q7 base line meets the Q6 collector strap beside the first unit, where R2 lands
set diodeX [expr {$mirrorLeft + 1.6}]
set r2Y [expr {$inputY + 4.6}]
vwire metal1 $diodeX [expr {$inputY + $baseY - 0.1}] $q6cY 0.4
via $diodeX $q6cY 1 3
vwire metal3 $diodeX $q6cY $r2Y
via $diodeX $r2Y 3 4
via 65.0 $r2Low 2 4
vwire metal4 65.0 $r2Low $r2Y 0.6
hwire metal4 65.0 $diodeX $r2Y 0.6

# R1 quarters to the Q5 emitters, each on a Metal4 track of its own
foreach x $r1Quarters unit $units(q5) track {35.0 33.8 32.6 31.4} suffix {a b c d} {
    vwire metal2 $x $track $r1Low 0.6
    via $x $track 2 4
    hwire metal4 $x $unit $track 0.6
    via $unit $track 2 4
    vwire metal2 $unit $track $inputY 0.6
    pin q5e$suffix metal2 $unit [expr {$inputY - 2.0}]
}

# R1 and R2 dummies to the ring
# R1 reaches below the ring, so the tie turns up into its lower left corner.
set dummyTieY [expr {$r1Low - 2.0}]
set ringCornerX [expr {[lindex $inputRing 0] + 0.4}]
hwire metal1 57.77 $ringCornerX $dummyTieY 0.6
hwire metal1 57.77 72.23 $dummyTieY 0.6
vwire metal1 $ringCornerX [expr {$dummyTieY - 0.3}] [expr {[lindex $inputRing 1] + 0.8}] 0.8

# Q6 AND Q7 EMITTER RESISTORS
# One quarter of Re below each unit, dummies at the ends, bottoms on vss
set emitterLength 7.5
set emitterResistor [device rsil w 0.5 l $emitterLength bar 0 guard 0]
set emitterTop 36.5
set emitterY [expr {$emitterTop - $emitterLength / 2.0 - 0.2}]
set emitterLow [expr {$emitterTop - $emitterLength - 0.4}]
foreach x [concat $gapLeft $units(q6) $units(q7) $bDrop] {
    place $emitterResistor $x $emitterY
}
foreach x [list $gapLeft $bDrop] {
    vwire metal1 $x $emitterLow $emitterTop 0.46
    vwire metal2 $x $emitterLow $emitterTop 0.4
}
foreach device {q6 q7} {
    foreach x $units($device) suffix {a b c d} {
        vwire metal2 $x $emitterTop $inputY 0.6
        hwire metal2 [expr {$x - 0.3}] [expr {$x + 0.3}] $emitterLow 0.6
        pin ${device}e$suffix metal2 $x [expr {$inputY - 2.0}]
    }
}
set emitterTie [expr {$bDrop + 1.75}]
hwire metal1 $gapLeft $emitterTie $emitterLow 0.3
vwire metal1 $emitterTie [expr {$emitterLow - 0.15}] [expr {[lindex $inputRing 1] + 0.4}] 0.6

# SWITCHING QUAD
# Top row Q1 Q2 Q3 Q4, bottom row Q4 Q3 Q2 Q1, a dummy at each row end, so that every device's
# two units lie on opposite diagonals and its centroid is the array's centre. The emitters group
# by half rows (A top left and bottom right), the collectors by column (ifp outside, ifn inside),
# and the bases form a checkerboard.
proc quadUnit {j} {
    global centre hbtPitch
    expr {$centre + ($j - 2.5) * $hbtPitch}
}
set quadRing [hbt_ring [quadUnit 0] $quadLow [quadUnit 5] $quadHigh]
set quadRows [list $quadHigh {q1 q2 q3 q4} $quadLow {q4 q3 q2 q1}]
foreach {y devices} $quadRows {
    dummy_hbt [quadUnit 0] $y [expr {[lindex $quadRing 1] + 0.4}]
    dummy_hbt [quadUnit 5] $y [expr {[lindex $quadRing 1] + 0.4}]
    for {set j 1} {$j <= 4} {incr j} {
        hbt [quadUnit $j] $y
        lappend units([lindex $devices [expr {$j - 1}]]) [quadUnit $j] $y
    }
}

# Emitter straps end where A and B leave them for the crossing
set middle [expr {($quadLow + $quadHigh) / 2.0}]
emitters [quadUnit 1] [expr {$centre - 2.1}] $quadHigh     ;# Q1 Q2, A
emitters [expr {$centre + 2.1}] [quadUnit 4] $quadHigh     ;# Q3 Q4, B
emitters [quadUnit 1] [quadUnit 2] $quadLow                ;# Q4 Q3, B
emitters [quadUnit 3] [quadUnit 4] $quadLow                ;# Q2 Q1, A

# A and B cross at the centre as mirror images
foreach {net side level} [list a -1 -0.5 b 1 0.5] {
    set upper [expr {$centre + $side * 1.2}]
    set lower [expr {$centre - $side * 2.4}]
    set turn [expr {$middle + $level}]
    via $upper $quadHigh 2 3
    vwire metal3 $upper $turn $quadHigh
    via $upper $turn 3 4
    hwire metal4 $upper $lower $turn
    via $lower $turn 3 4
    vwire metal3 $lower $quadLow $turn
    via $lower $quadLow 2 3
}

# BASE FEEDS
# lop_q enters from the right and lon_q from the left as mirror images. Each row has a near and a
# far base bus, lop_q near in both rows; its trunk stands out by the difference, so that both
# nets reach every base over the same length.
set nearBus -2.2
set farBus -3.0
set busStep [expr {$nearBus - $farBus}]
set lonX [expr {[lindex $quadRing 0] - 1.2}]
set lopX [expr {[lindex $quadRing 2] + 1.2 + $busStep}]
foreach y [list $quadHigh $quadLow] {
    foreach {net trunk level columns} [list lop $lopX $nearBus {1 3} lon $lonX $farBus {2 4}] {
        if {$y == $quadLow} {
            set columns [lmap j $columns {expr {5 - $j}}]
        }
        set busY [expr {$y + $level}]
        set far [quadUnit [tcl::mathfunc::[expr {$net eq "lop" ? "min" : "max"}] {*}$columns]]
        hwire metal2 $far $trunk $busY 0.4
        via $trunk $busY 2 3
        foreach j $columns {
            set x [quadUnit $j]
            vwire metal1 $x [expr {$y + $baseY}] $busY 0.4
            via $x $busY 1 2
        }
    }
}
foreach trunk [list $lopX $lonX] {
    vwire metal3 $trunk [expr {$quadLow + $farBus}] [expr {$middle + 2.48}]
}

# Collectors rise by column: Q1 and Q4 outside to ifp, Q2 and Q3 at the centre to ifn
set ifpY 83.5
set ifnY 82.0
set ifpLeft [expr {[quadUnit 1] + 0.9}]
set ifpRight [expr {[quadUnit 4] - 0.9}]
foreach y [list $quadLow $quadHigh] {
    collectors [quadUnit 1] $ifpLeft $y
    collectors $ifpRight [quadUnit 4] $y
    collectors [quadUnit 2] [quadUnit 3] $y
}
foreach {x top} [list $ifpLeft $ifpY $centre $ifnY $ifpRight $ifpY] {
    via $x [expr {$quadLow + $collectorY}] 2 3
    via $x [expr {$quadHigh + $collectorY}] 2 3
    vwire metal3 $x [expr {$quadLow + $collectorY}] $top
    via $x $top 3 4
}

# A and B down to the input row, the Q5 and Q7 collectors, and on to the injection row
set dropY 53.0
set injectionY 16.0
foreach {x strap bus strapLevel} [list [expr {[quadUnit 1] - 0.6}] $gapLeft 4.5 2 [expr {[quadUnit 4] + 0.6}] $bDrop 5.5 4] {
    via $x $quadHigh 2 3
    vwire metal3 $x $dropY $quadHigh
    via $x $dropY 3 4
    hwire metal4 $x $strap $dropY
    via $strap $dropY 3 4
    vwire metal3 $strap [expr {$injectionY + $bus}] $dropY
    if {$strapLevel == 2} {
        via $strap $collectorRow 2 3
    } else {
        via $strap $collectorRow 3 4
    }
    via $strap [expr {$injectionY + $bus}] 3 4
}

# Quad and input rings share vss
foreach x [list [expr {[lindex $quadRing 0] + 0.4}] [expr {[lindex $quadRing 2] - 0.4}]] {
    vwire metal1 $x [expr {[lindex $inputRing 3] - 0.4}] [expr {[lindex $quadRing 1] + 0.4}] 0.8
}

# MATCHED DEVICES
foreach device {q1 q2 q3 q4} {
    centroid [string toupper $device] $units($device)
}
foreach device {q6 q7} {
    centroid [string toupper $device] [concat {*}[lmap x $units($device) {list $x $inputY}]]
}

# CURRENT INJECTION
# Dummy, A, B, B, diode, A, A, B, dummy puts the diode in the middle with A and B centred on it
set pmos [device sg13_hv_pmos w 4 l 2]
set injectionPitch 5.0
set order {dummy a b b diode a a b dummy}
set injectionLeft [expr {$centre - 4 * $injectionPitch}]
set injectionRight [expr {$centre + 4 * $injectionPitch}]
set vddY [expr {$injectionY - 4.5}]
set iinjY [expr {$injectionY - 5.5}]
well_ring [expr {$injectionLeft - 3.8}] [expr {$injectionY - 4.4}] \
          [expr {$injectionRight + 3.8}] [expr {$injectionY + 4.4}] 0.4
hwire metal4 [expr {$injectionLeft - 3.75}] [expr {$injectionRight + 3.75}] $vddY 0.6
hwire metal4 [expr {$injectionLeft - 1.5}] [expr {$injectionRight + 1.5}] $iinjY 0.6
hwire metal4 [expr {$injectionLeft + 3.45}] [expr {$injectionRight - 10.85}] [expr {$injectionY + 4.5}] 0.6
hwire metal4 [expr {$injectionLeft + 8.45}] [expr {$bDrop + 0.35}] [expr {$injectionY + 5.5}] 0.6
foreach x [list [expr {$injectionLeft - 3.4}] [expr {$injectionRight + 3.4}]] {
    via $x [expr {$vddY + 0.35}] 1 4
}

for {set k 0} {$k < 9} {incr k} {
    set x [expr {$injectionLeft + $k * $injectionPitch}]
    set role [lindex $order $k]
    place $pmos $x $injectionY
    set drain [expr {$x - 1.19}]
    set source [expr {$x + 1.19}]

    via $source [expr {$injectionY - 1.2}] 2 3
    vwire metal3 $source $vddY [expr {$injectionY - 1.2}]
    via $source $vddY 3 4

    set gateBus [expr {$role eq "dummy" ? $vddY : $iinjY}]
    via $x [expr {$injectionY - 2.22}] 2 3
    vwire metal3 $x $gateBus [expr {$injectionY - 2.22}]
    via $x $gateBus 3 4

    switch $role {
        a - b {
            set bus [expr {$injectionY + ($role eq "a" ? 4.5 : 5.5)}]
            via $drain [expr {$injectionY + 1.2}] 2 3
            vwire metal3 $drain [expr {$injectionY + 1.2}] $bus
            via $drain $bus 3 4
        }
        default {
            via $drain [expr {$injectionY - 1.2}] 2 3
            vwire metal3 $drain $gateBus [expr {$injectionY - 1.2}]
            via $drain $gateBus 3 4
        }
    }
}

# LOADS
# RLp and RLn as w=1 halves in parallel, RLp RLn RLn RLp between dummies over the quad
set load [device rppd w 1 l 7.5 bar 0 guard 0]
set loadLow 85.0
set loadHigh [expr {$loadLow + 8.06}]
set loadY [expr {$loadLow + 4.03}]
foreach {k role} {0 dummy 1 p 2 n 3 n 4 p 5 dummy} {
    set x [expr {$centre + ($k - 2.5) * 2.5}]
    place $load $x $loadY
    place extblock_load $x $loadY
    switch $role {
        dummy {
            vwire metal1 $x $loadLow $loadHigh 0.96
            vwire metal1 $x [expr {[lindex $quadRing 3] - 0.4}] $loadLow 0.6
        }
        p {
            via $x $loadLow 2 3
            vwire metal3 $x $ifpY $loadLow
            via $x $ifpY 3 4
        }
        n {
            via $x $loadLow 2 3
            vwire metal3 $x $ifnY $loadLow
            via $x $ifnY 3 4
        }
    }
}
hwire metal2 [expr {$centre - 3.75}] [expr {$centre + 3.75}] $loadHigh 0.3
hwire metal4 [expr {$ifpLeft - 0.35}] [expr {$ifpRight + 0.35}] $ifpY 0.6
hwire metal4 [expr {$centre - 1.6}] [expr {$centre + 1.6}] $ifnY 0.6

# QUAD BASE BIAS
# Rbp beside the lop_q trunk and Rbn beside the lon_q trunk as mirror images, each between
# dummies; vqb joins their bottoms below the quad and runs on to the 1 pF at the right
set biasResistor [device rppd w 0.5 l 4 bar 0 guard 0]
set biasLow [expr {$middle - 2.28}]
set biasHigh [expr {$middle + 2.28}]
set vqbY [expr {[lindex $quadRing 1] - 1.4}]
foreach {trunk side} [list $lopX 1 $lonX -1] {
    foreach {k role} {1.5 dummy 3.5 feed 5.5 dummy} {
        set x [expr {$trunk + $side * $k}]
        place $biasResistor $x $middle
        place extblock_bias $x $middle
        if {$role eq "dummy"} {
            vwire metal1 $x [expr {$biasLow - 1.8}] $biasHigh 0.86
            vwire metal2 $x $biasLow $biasHigh 0.4
        } else {
            via $x $biasHigh 2 3
            hwire metal3 $trunk $x $biasHigh
            via $x $biasLow 2 3
            vwire metal3 $x $vqbY $biasLow
            via $x $vqbY 3 5
            set biasFeed($side) $x
        }
    }
    set ringSide [lindex $quadRing [expr {$side > 0 ? 2 : 0}]]
    hwire metal1 [expr {$ringSide - $side * 0.4}] [expr {$trunk + $side * 5.5}] [expr {$biasLow - 1.8}] 0.6
}
hwire metal5 $biasFeed(-1) $biasFeed(1) $vqbY 0.7
set biasX [expr {$lopX + 1.5}]

set quadBypass [device cap_cmim w 26 l 26]
set bypassX [expr {$biasX + 6.0 + 3.5 + 13.6}]
place $quadBypass $bypassX $middle
set vqbX [expr {$biasX + 7.5}]
hwire metal3 $biasFeed(1) $vqbX $biasLow
via $vqbX $biasLow 3 6
hwire metal6 $vqbX [expr {$bypassX - 10.0}] $biasLow 2.0
set bypassVss [expr {$bypassX - 13.6 - 1.0}]
set ringVssY [expr {[lindex $quadRing 1] + 0.4}]
via $bypassVss $ringVssY 1 5
rect metal5 $bypassVss [expr {$ringVssY - 0.35}] [expr {$bypassX - 13.0}] [expr {$ringVssY + 0.35}]
hwire metal1 [expr {[lindex $quadRing 2] - 0.4}] $bypassVss $ringVssY 0.8

# Q5 BASE
# 2 pF bypass beside Q5, fed from vcb through Rb
set baseBypass [device cap_cmim w 37 l 37]
set baseBypassX 77.1
set baseBypassY 19.1
place $baseBypass $baseBypassX $baseBypassY
set q5bX [expr {([inputUnit 2] + [inputUnit 3]) / 2.0}]
set q5bY [expr {$inputY - 2.7}]
vwire metal1 $q5bX $q5bY [expr {$inputY + $baseY}] 0.4
via $q5bX $q5bY 1 3
vwire metal3 $q5bX 29.5 $q5bY
via $q5bX 29.5 3 6
rect metal6 [expr {$baseBypassX + 10.0}] 28.0 [expr {$q5bX + 0.9}] 31.0

set plateVss [expr {[lindex $inputRing 1] + 0.4}]
via 94.0 $plateVss 1 5
rect metal5 93.65 [expr {$baseBypassY + 18.0}] 94.35 $plateVss

set feed [device rppd w 1 l 4 bar 0 guard 0]
set feedX [expr {$q5bX - 2.0}]
place $feed $feedX 35.0
place extblock_feed $feedX 35.0
via $feedX 37.28 2 3
hwire metal3 $feedX $q5bX 37.28
hwire metal2 $feedX [expr {$feedX - 2.5}] 32.72 0.4

# PORTS
# Labelled on metal in the top cell, numbered in the schematic's order
set ports [list \
    vcc   metal2 $centre $loadHigh \
    vdd   metal4 [expr {$injectionLeft - 2.5}] $vddY \
    vss   metal1 [expr {[lindex $inputRing 0] + 0.4}] $inputY \
    rf    metal5 -1.0 40.0 \
    lop_q metal3 $lopX [expr {$middle + $nearBus}] \
    lon_q metal3 $lonX [expr {$middle + $farBus}] \
    vcb   metal2 [expr {$feedX - 2.3}] 32.72 \
    vqb   metal6 $vqbX $biasLow \
    iinj  metal4 [expr {$injectionLeft - 1.0}] $iinjY \
    ifp   metal4 [expr {$centre - 3.75}] $ifpY \
    ifn   metal4 $centre $ifnY]
ports $ports
close_block mixer_core
