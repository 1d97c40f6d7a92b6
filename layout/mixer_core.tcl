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
# Each is two w=1 halves in parallel, interleaved R1 R2 R2 R1 between dummies, with the tops on x_in
set r1Length 12.4
set r2Length 3.55
set r1 [device rsil w 1 l $r1Length bar 0 guard 0]
set r2 [device rsil w 1 l $r2Length bar 0 guard 0]
set rTop $xinY
set r1Low [expr {$rTop - $r1Length - 0.4}]
set r2Low [expr {$rTop - $r2Length - 0.4}]
foreach {x cell} [list 60.0 $r1 62.0 $r1 64.0 $r2 66.0 $r2 68.0 $r1 70.0 $r1] {
    set length [expr {$cell eq $r1 ? $r1Length : $r2Length}]
    place $cell $x [expr {$rTop - $length / 2.0 - 0.2}]
}
foreach x {60.0 70.0} {
    vwire metal1 $x $r1Low $rTop 0.96
    vwire metal1 $x [expr {$r1Low - 2.0}] $r1Low 0.6
}
hwire metal3 57.0 62.0 $rTop 0.6
via 62.0 $rTop 2 3
hwire metal2 62.0 68.0 $rTop 0.3

hwire metal2 62.0 68.0 $r1Low 0.3
hwire metal2 64.0 66.0 $r2Low 0.3

# INPUT ROW
# Dummy, Q5 x4, Q6 x4, Q7 x4 and dummy, all in one orientation
proc inputUnit {i} {
    global inputX hbtPitch
    expr {$inputX + $i * $hbtPitch}
}
set inputRing [list [expr {[inputUnit 0] - 5.65}] [expr {$inputY - 5.63}] \
                   [expr {[inputUnit 13] + 5.65}] [expr {$inputY + 6.08}]]
ring p {*}$inputRing
set tieLow [expr {[lindex $inputRing 1] + 0.4}]

dummy_hbt [inputUnit 0] $inputY $tieLow
dummy_hbt [inputUnit 13] $inputY $tieLow
for {set i 1} {$i <= 12} {incr i} {
    hbt [inputUnit $i] $inputY
}
set q5Left [inputUnit 1];  set q5Right [inputUnit 4]
set q6Left [inputUnit 5];  set q6Right [inputUnit 8]
set q7Left [inputUnit 9];  set q7Right [inputUnit 12]
emitters $q5Left $q5Right $inputY
emitters $q6Left $q6Right $inputY
emitters $q7Left $q7Right $inputY
bases $q5Left $q5Right $inputY
bases $q6Left $q7Right $inputY

# Collector straps reach into the gaps beside the group, where a and b drop to the quad
set gapLeft [expr {($q5Right + $q6Left) / 2.0}]
set gapRight [expr {($q6Right + $q7Left) / 2.0}]
collectors $q5Left $gapLeft $inputY
collectors $q6Left $q6Right $inputY
collectors $gapRight $q7Right $inputY

# The Q6 and Q7 base line meets the Q6 collector strap beside the first unit
set diodeX [expr {$q6Left + 1.6}]
vwire metal1 $diodeX [expr {$inputY + $baseY - 0.1}] [expr {$inputY + $collectorY}] 0.4
via $diodeX [expr {$inputY + $collectorY}] 1 2

# R1 to the Q5 emitters, R2 to the Q6 collectors and bases
via 68.0 $r1Low 2 3
hwire metal3 68.0 [expr {$q5Left - 0.6}] $r1Low 0.6
via [expr {$q5Left - 0.6}] $r1Low 2 3
vwire metal2 [expr {$q5Left - 0.6}] $r1Low $inputY 0.6
via 65.0 $r2Low 2 4
set q6cY [expr {$inputY + 4.6}]
vwire metal4 65.0 $r2Low $q6cY 0.6
hwire metal4 65.0 [expr {$q6Left + 0.6}] $q6cY 0.6
via [expr {$q6Left + 0.6}] $q6cY 2 4
vwire metal2 [expr {$q6Left + 0.6}] [expr {$inputY + $collectorY}] $q6cY 0.6

# R1 and R2 dummies to the ring
# R1 reaches below the ring, so the tie turns up into its lower left corner.
set dummyTieY [expr {$r1Low - 2.0}]
set ringCornerX [expr {[lindex $inputRing 0] + 0.4}]
hwire metal1 59.7 $ringCornerX $dummyTieY 0.6
vwire metal1 $ringCornerX [expr {$dummyTieY - 0.3}] [expr {[lindex $inputRing 1] + 0.8}] 0.8

# SWITCHING QUAD
# Q1 Q3 over Q4 Q2, two units each, a dummy at each row end. Each switching pair has its
# centroid on the centre line. A runs from Q1 to Q2 and B from Q3 to Q4, and they cross there.
proc quadUnit {j} {
    global centre hbtPitch
    expr {$centre + ($j - 2.5) * $hbtPitch}
}
set quadRing [list [expr {[quadUnit 0] - 5.65}] [expr {$quadLow - 5.63}] \
                  [expr {[quadUnit 5] + 5.65}] [expr {$quadHigh + 6.08}]]
ring p {*}$quadRing
foreach y [list $quadLow $quadHigh] {
    dummy_hbt [quadUnit 0] $y [expr {[lindex $quadRing 1] + 0.4}]
    dummy_hbt [quadUnit 5] $y [expr {[lindex $quadRing 1] + 0.4}]
    for {set j 1} {$j <= 4} {incr j} {
        hbt [quadUnit $j] $y
    }
    bases [quadUnit 1] [quadUnit 4] $y
    collectors [quadUnit 1] [quadUnit 2] $y
    collectors [quadUnit 3] [quadUnit 4] $y
}

# Emitter straps end where A and B leave them for the crossing
set middle [expr {($quadLow + $quadHigh) / 2.0}]
emitters [quadUnit 1] [expr {$centre - 2.1}] $quadHigh     ;# Q1, A
emitters [expr {$centre + 2.1}] [quadUnit 4] $quadHigh     ;# Q3, B
emitters [quadUnit 1] [quadUnit 2] $quadLow                ;# Q4, B
emitters [quadUnit 3] [quadUnit 4] $quadLow                ;# Q2, A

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

# Base feeds at the centre of each row, so the four bases see equal lengths of lop_q and lon_q
set lopY 80.2
set lonY 56.0
via $centre [expr {$quadHigh + $baseY}] 1 3
vwire metal3 $centre [expr {$quadHigh + $baseY}] $lopY
via $centre $lopY 3 4
via $centre [expr {$quadLow + $baseY}] 1 3
vwire metal3 $centre $lonY [expr {$quadLow + $baseY}]
via $centre $lonY 3 4

# Q1 and Q4 collectors rise to ifp on the left, Q3 and Q2 to ifn on the right
set ifpY 83.5
set ifnY 82.0
foreach {x top} [list [expr {$centre - 6.3}] $ifpY [expr {$centre + 6.3}] $ifnY] {
    via $x [expr {$quadLow + $collectorY}] 2 3
    via $x [expr {$quadHigh + $collectorY}] 2 3
    vwire metal3 $x [expr {$quadLow + $collectorY}] $top
    via $x $top 3 4
}

# A and B down to the input row, Q5 and Q7 collectors, and on to the injection row
set dropY 53.0
set injectionY 32.0
foreach {x strap bus} [list [expr {[quadUnit 1] - 0.6}] $gapLeft 4.5 [expr {[quadUnit 4] + 0.6}] $gapRight 5.5] {
    via $x $quadHigh 2 3
    vwire metal3 $x $dropY $quadHigh
    via $x $dropY 3 4
    hwire metal4 $x $strap $dropY
    via $strap $dropY 3 4
    vwire metal3 $strap [expr {$injectionY + $bus}] $dropY
    via $strap [expr {$inputY + $collectorY}] 2 3
    via $strap [expr {$injectionY + $bus}] 3 4
}

# Quad and input rings share vss
foreach x [list [expr {[lindex $quadRing 0] + 0.4}] [expr {[lindex $quadRing 2] - 0.4}]] {
    vwire metal1 $x [expr {[lindex $inputRing 3] - 0.4}] [expr {[lindex $quadRing 1] + 0.4}] 0.8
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
rect nwell [expr {$injectionLeft - 4.2}] [expr {$injectionY - 4.8}] \
           [expr {$injectionRight + 4.2}] [expr {$injectionY + 4.8}]
ring n [expr {$injectionLeft - 3.8}] [expr {$injectionY - 4.4}] \
       [expr {$injectionRight + 3.8}] [expr {$injectionY + 4.4}]
hwire metal4 [expr {$injectionLeft - 3.75}] [expr {$injectionRight + 3.75}] $vddY 0.6
hwire metal4 [expr {$injectionLeft - 1.5}] [expr {$injectionRight + 1.5}] $iinjY 0.6
hwire metal4 [expr {$injectionLeft + 3.45}] [expr {$injectionRight - 10.85}] [expr {$injectionY + 4.5}] 0.6
hwire metal4 [expr {$injectionLeft + 8.45}] [expr {$injectionRight - 5.85}] [expr {$injectionY + 5.5}] 0.6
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
foreach y [list $ifpY $ifnY] {
    hwire metal4 [expr {$centre - 6.65}] [expr {$centre + 6.65}] $y 0.6
}

# QUAD BASE BIAS
# Rbp and Rbn side by side between dummies, vqb at the bottom, the 1 pF to its right
set biasResistor [device rppd w 0.5 l 4 bar 0 guard 0]
set biasX [expr {[lindex $quadRing 2] + 2.65}]
set biasLow [expr {$middle - 2.28}]
set biasHigh [expr {$middle + 2.28}]
set lonX [expr {[lindex $quadRing 2] + 0.95}]
foreach {k role} {0 dummy 1 p 2 n 3 dummy} {
    set x [expr {$biasX + 2.0 * $k}]
    place $biasResistor $x $middle
    place extblock_bias $x $middle
    if {$role eq "dummy"} {
        vwire metal1 $x [expr {$biasLow - 1.8}] $biasHigh 0.86
        vwire metal2 $x $biasLow $biasHigh 0.4
    }
}
hwire metal1 [expr {[lindex $quadRing 2] - 0.4}] [expr {$biasX + 6.0}] [expr {$biasLow - 1.8}] 0.6
hwire metal2 [expr {$biasX + 2.0}] [expr {$biasX + 4.0}] $biasLow 0.3

# lop_q from the top row feed, lon_q from the bottom row feed
hwire metal4 $centre [expr {$biasX + 2.0}] $lopY 0.6
via [expr {$biasX + 2.0}] $lopY 2 4
vwire metal2 [expr {$biasX + 2.0}] $biasHigh $lopY 0.4
hwire metal4 $centre $lonX $lonY 0.6
via $lonX $lonY 3 4
vwire metal3 $lonX $lonY [expr {$biasHigh + 2.2}]
hwire metal3 $lonX [expr {$biasX + 4.0}] [expr {$biasHigh + 2.2}]
via [expr {$biasX + 4.0}] [expr {$biasHigh + 2.2}] 2 3
vwire metal2 [expr {$biasX + 4.0}] $biasHigh [expr {$biasHigh + 2.2}] 0.4

set quadBypass [device cap_cmim w 26 l 26]
set bypassX [expr {$biasX + 6.0 + 3.5 + 13.6}]
place $quadBypass $bypassX $middle
set vqbX [expr {$biasX + 7.5}]
via [expr {$biasX + 3.0}] $biasLow 2 3
hwire metal3 [expr {$biasX + 3.0}] $vqbX $biasLow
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

# Q6 AND Q7 EMITTER RESISTORS
# Re6 and Re7 as a pair between dummies, below the right end of the input row
set emitterLength 7.4
set emitterResistor [device rsil w 2 l $emitterLength bar 0 guard 0]
set emitterX 154.0
set emitterY 33.0
set emitterHalf [expr {$emitterLength / 2.0 + 0.2}]
foreach {k role} {-1 dummy 0 q6e 1 q7e 2 dummy} {
    set x [expr {$emitterX + 2.5 * $k}]
    place $emitterResistor $x $emitterY
    if {$role eq "dummy"} {
        vwire metal1 $x [expr {$emitterY - $emitterHalf}] [expr {$emitterY + $emitterHalf}] 1.96
    }
}
hwire metal1 [expr {$emitterX - 2.5}] [expr {$emitterX + 6.5}] [expr {$emitterY - $emitterHalf}] 0.3
vwire metal1 [expr {$emitterX + 6.5}] [expr {$emitterY - $emitterHalf - 0.15}] [expr {[lindex $inputRing 1] + 0.4}] 0.6

set q6eX [expr {$q6Right + 0.6}]
via $q6eX $inputY 2 3
vwire metal3 $q6eX 39.8 $inputY
via $q6eX 39.8 3 4
hwire metal4 $q6eX $emitterX 39.8 0.6
via $emitterX 39.8 2 4
vwire metal2 $emitterX [expr {$emitterY + $emitterHalf}] 39.8 0.6
set q7eX [expr {$emitterX + 2.5}]
via $q7eX $inputY 2 3
vwire metal3 $q7eX [expr {$emitterY + $emitterHalf}] $inputY
via $q7eX [expr {$emitterY + $emitterHalf}] 2 3

# PORTS
# Labelled on metal in the top cell, numbered in the schematic's order
set ports [list \
    vcc   metal2 $centre $loadHigh \
    vdd   metal4 [expr {$injectionLeft - 2.5}] $vddY \
    vss   metal1 [expr {[lindex $inputRing 0] + 0.4}] $inputY \
    rf    metal5 -1.0 40.0 \
    lop_q metal4 [expr {$biasX - 1.0}] $lopY \
    lon_q metal4 [expr {$lonX - 1.0}] $lonY \
    vcb   metal2 [expr {$feedX - 2.3}] 32.72 \
    vqb   metal6 $vqbX $biasLow \
    iinj  metal4 [expr {$injectionLeft - 1.0}] $iinjY \
    ifp   metal4 [expr {$centre - 6.3}] $ifpY \
    ifn   metal4 [expr {$centre + 6.3}] $ifnY]
ports $ports
close_block mixer_core
