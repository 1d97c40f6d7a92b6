source layout/draw.tcl
open_block if_amp {extblock_half 1.2 3.485 extblock_sense 0.7 10.21 extblock_filter 0.45 10.11 extblock_zero 0.7 2.11}

# ROWS
# Each row is a strip of devices between two bands of Metal3 buses: gates and resistor tops go up
# to the band above on Metal2, drains, sources and resistor bottoms go down to the band below. A
# row of two lines has the upper line upside down over the shared gate band. A net with more than
# one bus gets a Metal4 trunk in the channel right of the rows, and each of its buses runs out to
# that trunk, so nets cross only on different metals.
set busPitch 1.0
set trunkPitch 1.2
set nextY 0.0
set buses {}                                       ;# net y x1 x2 of every bus
set unitCentres [dict create]

proc mosPitch {l} {
    expr {$l + 0.38}
}

# One element placed at x y, upside down if flip is set (MOS only), its gate drop moved by shift.
# Returns its terminals towards the gate band and towards the source and drain band, each
# {x y net level}, where level is the metal they start on.
proc element {spec x y {flip 0} {shift 0.0}} {
    lassign $spec kind
    set sign [expr {$flip ? -1 : 1}]
    set gate {}
    set sd {}
    switch $kind {
        nmos - pmos {
            lassign $spec kind w l nf nets
            lassign $nets drain gateNet source
            # Gate contacts on one side only, joined on Metal1, so the source and drain columns
            # leave from the other
            set cell [device sg13_hv_$kind w $w l $l nf $nf botc 0 conn_gates 1 viagate 0]
            if {$flip} {
                box $x $y $x $y
                getcell $cell v child 0 0 parent $x $y
            } else {
                place $cell $x $y
            }
            set gateY [expr {$y + $sign * ($w / 2.0 + 0.125)}]
            set gateX [expr {$x + $shift}]
            vwire metal1 $gateX $gateY [expr {$gateY + $sign * 0.6}] 0.3
            lappend gate [list $gateX [expr {$gateY + $sign * 0.5}] $gateNet 1]
            for {set i 0} {$i <= $nf} {incr i} {
                set column [expr {$x + ($i - $nf / 2.0) * [mosPitch $l]}]
                lappend sd [list $column $y [expr {$i % 2 ? $source : $drain}] 2]
            }
        }
        res {
            lassign $spec kind w l nets cover
            lassign $nets top bottom
            set cell [device rppd w $w l $l bar 0 guard 0]
            place $cell $x $y
            place $cover $x $y
            set end [expr {$l / 2.0 + 0.28}]
            lappend gate [list $x [expr {$y + $end}] $top 2]
            lappend sd [list $x [expr {$y - $end}] $bottom 2]
        }
        cap {
            lassign $spec kind w l nets
            lassign $nets top bottom
            set cell [device cap_cmim w $w l $l]
            place $cell $x $y
            lappend gate [list $x $y $top 6]
            lappend sd [list $x [expr {$y - $l / 2.0}] $bottom 5]
        }
    }
    list $gate $sd
}

# Net towards the gate band, and nets towards the source and drain band
proc terminalNets {spec} {
    lassign $spec kind
    if {$kind in {nmos pmos}} {
        lassign [lindex $spec 4] drain gate source
        return [list $gate [list $drain $source]]
    }
    lassign [lindex $spec 3] top bottom
    return [list $top [list $bottom]]
}

proc halfWidth {spec} {
    lassign $spec kind w l nf
    switch $kind {
        nmos - pmos {expr {$nf * [mosPitch $l] / 2.0 + 0.8}}
        res {expr {$w / 2.0 + 0.7}}
        cap {expr {$w / 2.0 + 1.6}}
    }
}

proc extent {spec} {
    lassign $spec kind w l
    switch $kind {
        nmos - pmos {list [expr {-$w / 2.0 - 0.8}] [expr {$w / 2.0 + 1.3}]}
        res {list [expr {-$l / 2.0 - 1.0}] [expr {$l / 2.0 + 1.0}]}
        cap {list [expr {-$l / 2.0 - 1.6}] [expr {$l / 2.0 + 1.6}]}
    }
}

# Nets that need a bus, those named in order first; a name starting with _ is a link between
# neighbours
proc busNets {nets {order {}}} {
    set unique {}
    foreach net [concat [lmap net $order {expr {$net in $nets ? $net : [continue]}}] $nets] {
        if {[string index $net 0] ne "_" && $net ni $unique} {
            lappend unique $net
        }
    }
    return $unique
}

# A row: its tie (p ring on vss, n ring on vdd, w for a well of its own, or none), its elements
# {label spec} left to right, an optional order of the source and drain buses, nearest first, and
# an optional second line of MOS above, upside down, that shares the gate band. Rows are drawn once
# all are known, each ending at the channel.
set plan {}
proc row {tie elements {order {}} {flipped {}}} {
    global plan
    lappend plan [list $tie $elements $order $flipped]
}

proc rowWidth {elements} {
    set width 0.0
    foreach {label spec} $elements {
        set width [expr {$width + 2.0 * [halfWidth $spec] + 1.0}]
    }
    return $width
}

proc drawRow {tie elements order flipped} {
    global nextY rowEdge buses busPitch unitCentres

    set low 0.0
    set high 0.0
    foreach {label spec} [concat $elements $flipped] {
        lassign [extent $spec] bottom top
        set low [expr {min($low, $bottom)}]
        set high [expr {max($high, $top)}]
    }
    set width [rowWidth $elements]

    # Nets of the bands, known before anything is drawn
    set gateNets {}
    set lowNets {}
    set topNets {}
    foreach {label spec} $elements {
        lassign [terminalNets $spec] gate drains
        lappend gateNets $gate
        lappend lowNets {*}$drains
    }
    foreach {label spec} $flipped {
        lassign [terminalNets $spec] gate drains
        lappend gateNets $gate
        lappend topNets {*}$drains
    }
    set tieNet [lindex $tie 1]
    set lowNets [busNets [concat $tieNet $lowNets] [concat $tieNet $order]]
    set gateNets [busNets $gateNets]
    set topNets [busNets $topNets $order]

    # Lower band, tie, first line, gate band, second line and its band
    set busY [dict create]
    set y [expr {$nextY + 0.5}]
    foreach net [lreverse $lowNets] {
        dict set busY low,$net $y
        set y [expr {$y + $busPitch}]
    }
    set ringLow [expr {$y + 0.5}]
    set lineY1 [expr {$ringLow + 1.8 - $low}]
    set lineY2 {}
    if {$flipped eq ""} {
        set ringHigh [expr {$lineY1 + $high + 0.3}]
        set y [expr {$ringHigh + 1.8}]
    } else {
        set y [expr {$lineY1 + $high + 1.0}]
    }
    foreach net $gateNets {
        dict set busY gate,$net $y
        set y [expr {$y + $busPitch}]
    }
    if {$flipped ne ""} {
        set lineY2 [expr {$y - $busPitch + 1.0 + $high}]
        set ringHigh [expr {$lineY2 - $low + 1.0}]
        set y [expr {$ringHigh + 1.8}]
        foreach net $topNets {
            dict set busY top,$net $y
            set y [expr {$y + $busPitch}]
        }
    }
    set nextY [expr {$y + 2.0}]

    set left [expr {$rowEdge - $width - 1.5}]
    set ringLeft [expr {$left - 2.5}]
    set ringRight $rowEdge

    # Devices and their drops to the buses
    set links [dict create]
    set reach [dict create]
    set pads [dict create]
    # In a row of two lines the gate drops of the two lines pass each other 0.8 um apart.
    set shift [expr {$flipped eq "" ? 0.0 : -0.4}]
    foreach {line list lineY band} [list 1 $elements $lineY1 low 2 $flipped $lineY2 top] {
        set x $left
        foreach {label spec} $list {
            set half [halfWidth $spec]
            set x [expr {$x + $half}]
            lassign [element $spec $x $lineY [expr {$line == 2}] $shift] gate sd
            dict lappend unitCentres $label $x $lineY
            foreach {side terminals} [list gate $gate $band $sd] {
                foreach terminal $terminals {
                    lassign $terminal tx ty net level
                    if {[string index $net 0] eq "_"} {
                        dict lappend links $net $tx $ty
                        continue
                    }
                    set by [dict get $busY $side,$net]
                    switch $level {
                        1 {
                            set start [expr {$ty + ($by > $ty ? 0.2 : -0.2)}]
                            via $tx $start 1 2
                            vwire metal2 $tx $start $by 0.3
                            via $tx $by 2 3
                        }
                        2 {
                            vwire metal2 $tx $ty $by 0.3
                            via $tx $by 2 3
                        }
                        5 {
                            vwire metal5 $tx $ty $by 1.0
                            via $tx $by 3 5
                        }
                        6 {
                            vwire metal6 $tx $ty $by 2.0
                            via $tx $by 3 6
                        }
                    }
                    dict lappend reach $side,$net $tx
                    if {$level in {1 2}} {
                        dict lappend pads $by $tx
                    }
                }
            }
            set x [expr {$x + $half + 1.0}]
        }
        set shift [expr {-$shift}]
    }

    # Neighbouring pads on one bus closer than Metal2 spacing allows are merged into one
    dict for {by xs} $pads {
        set xs [lsort -real $xs]
        foreach x1 [lrange $xs 0 end-1] x2 [lrange $xs 1 end] {
            if {$x2 - $x1 < 1.0} {
                hwire metal2 $x1 $x2 $by 0.7
                hwire metal3 $x1 $x2 $by 0.7
            }
        }
    }

    # Series links between neighbouring resistors, on Metal1 across their contacts
    dict for {net points} $links {
        lassign $points x1 y1 x2 y2
        hwire metal1 $x1 $x2 $y1 0.29
        hwire metal2 $x1 $x2 $y1 0.3
    }

    # Ties, joined to their bus at the right-hand side
    # A well of its own gets a tight n-well and one tap strip, because every wire over that well
    # couples to its net.
    set kind [lindex $tie 0]
    if {$kind eq "w"} {
        set stripLeft [expr {$left + $width}]
        set wellLow [expr {$lineY1 + $low + 0.05}]
        set wellHigh [expr {$lineY1 + $high - 0.7}]
        rect nwell [expr {$left - 0.1}] $wellLow [expr {$stripLeft + 1.4}] $wellHigh
        tap n $stripLeft [expr {$wellLow + 0.4}] [expr {$stripLeft + 1.0}] [expr {$wellHigh - 0.4}]
        set tieX [expr {$stripLeft + 0.5}]
        set tieY [dict get $busY low,$tieNet]
        vwire metal1 $tieX $tieY [expr {$wellLow + 0.8}] 0.6
        via $tieX $tieY 1 3
        dict lappend reach low,$tieNet $tieX
    } elseif {$tieNet ne ""} {
        if {$kind eq "n"} {
            rect nwell [expr {$ringLeft - 0.4}] [expr {$ringLow - 0.4}] [expr {$ringRight + 0.4}] [expr {$ringHigh + 1.2}]
        }
        ring $kind $ringLeft $ringLow $ringRight [expr {$ringHigh + 0.8}]
        set tieX [expr {$ringRight - 0.4}]
        set tieY [dict get $busY low,$tieNet]
        vwire metal1 $tieX $tieY [expr {$ringLow + 0.4}] 0.74
        via $tieX $tieY 1 3
        dict lappend reach low,$tieNet $tieX
    }

    dict for {key xs} $reach {
        lassign [split $key ,] side net
        lappend buses [list $net [dict get $busY $key] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
}

# FLOORPLAN
# Rows from the bottom: MIMs, filter and sense resistors, bias, tails and degeneration, level
# shifts, then the signal path from the pairs up through the fold to the output stage at the top.
# Dummies at the row ends are shorted to vss (NMOS, resistors) or to vdd (PMOS).
proc pattern {spec nets order} {
    set elements {}
    foreach label $order {
        lappend elements $label [list {*}$spec [dict get $nets $label]]
    }
    return $elements
}

# MIMs
# XCF is drawn as two halves, since one MIM may not exceed 5625 um2.
row {} {XCF1 {cap 64 50 {vref_filtered vss}}}
row {} {XCF2 {cap 64 50 {vref_filtered vss}}}
row {} {
    XCPF {cap 25 25 {pfold vdd}}
    XCPB {cap 25 25 {pbias vdd}}
}
row {} {
    XCPS {cap 25 25 {pshift vdd}}
    XCL {cap 26 26 {vi_zero sense}}
}

# Sense string, level loop zero and vref filter
# The 100 kohm filter is ten 19 um segments in series, the sense string four 19.2 um units.
set sense {res 1 19.2}
set filter {res 0.5 19}
set elements [list dummy [list {*}$sense {vss vss} extblock_sense]]
foreach {label nets} {XRS1 {sense _s2} XRS2 {_s3 _s2} XRS3 {_s3 _s4} XRS4 {vss _s4} XRL {vi_gate vi_zero}} {
    lappend elements $label [list {*}$sense $nets extblock_sense]
}
for {set i 0} {$i < 10} {incr i} {
    set top [expr {$i == 0 ? "vref" : ($i % 2 ? "_f[expr {$i + 1}]" : "_f$i")}]
    set bottom [expr {$i % 2 ? "_f$i" : "_f[expr {$i + 1}]"}]
    if {$i == 9} {
        set top vref_filtered
    }
    lappend elements XRF$i [list {*}$filter [list $top $bottom] extblock_filter]
}
lappend elements dummy [list {*}$sense {vss vss} extblock_sense]
row {p vss} $elements

# NMOS bias, with the level loop pair XMA XMB XMB XMA
set elements {}
foreach {label spec} {
    dummy {nmos 4 1 1 {vss vss vss}}
    XMNB {nmos 4 1 1 {iif iif vss}}
    XMVT {nmos 4 1 1 {vi_tail iif vss}}
    XMNS {nmos 4 1 1 {pshift iif vss}}
    XMNF {nmos 6 1 2 {pfold iif vss}}
    XMNX {nmos 13 1 1 {flat flat vss}}
    XMNP {nmos 5.5 1 2 {pbias flat vss}}
    XMNC {nmos 4 1 2 {pcascode flat vss}}
    dummy {nmos 5 1 1 {vss vss vss}}
    XMA {nmos 5 1 1 {vi_gate vref_filtered vi_tail}}
    XMB {nmos 5 1 1 {vi_mirror sense vi_tail}}
    XMB {nmos 5 1 1 {vi_mirror sense vi_tail}}
    XMA {nmos 5 1 1 {vi_gate vref_filtered vi_tail}}
    dummy {nmos 5 1 1 {vss vss vss}}
} {
    lappend elements $label $spec
}
row {p vss} $elements

# PMOS bias, with XMPA and XMPM side by side
row {n vdd} {
    dummy {pmos 4 1 1 {vdd vdd vdd}}
    XMPF {pmos 6 1 1 {pfold pfold vdd}}
    XMPX {pmos 5 1 2 {flat vi_gate vdd}}
    XMVI {pmos 5 1 2 {sense vi_gate vdd}}
    XMPB {pmos 5 0.45 2 {pbias pbias vdd}}
    XMPC {pmos 0.5 0.45 1 {pcascode pcascode vdd}}
    XMPS {pmos 8 2 1 {pshift pshift vdd}}
    dummy {pmos 4 1 1 {vdd vdd vdd}}
    XMPA {pmos 4 1 1 {vi_gate vi_mirror vdd}}
    XMPM {pmos 4 1 1 {vi_mirror vi_mirror vdd}}
    dummy {pmos 4 1 1 {vdd vdd vdd}}
}

# Tails
# Four 22.5 um fingers each, ABCD DCBA, so that all four centroids meet
row {p vss} [pattern {nmos 22.5 1 2} {dummy {vss vss vss} XMT1A {tail1a iif vss} XMT1B {tail1b iif vss} \
    XMT2A {tail2a iif vss} XMT2B {tail2b iif vss}} \
    {dummy XMT1A XMT2A XMT1B XMT2B XMT2B XMT1B XMT2A XMT1A dummy}]

# Degeneration
# XR1 and XR2 are each two 5.75 um halves in series, placed XR1 XR2 XR2 XR1 between dummies.
set half {res 2 5.75}
set elements {}
foreach {label nets} {dummy {vss vss} XR1 {tail1a r1_middle} XR2 {tail2a _r2} XR2 {tail2b _r2} XR1 {tail1b r1_middle} dummy {vss vss}} {
    lappend elements $label [list {*}$half $nets extblock_half]
}
row {p vss} $elements

# Level shifts
# Each follower in its own well on its source, XMFR at the bottom, the sources above it and XMFO
# right below the pairs. The followers have no dummies, since their wells add to shift_out and
# shift_ref, and shift_out sets the peaking near the crossing.
set follower {pmos 10 1 2}
row {w shift_ref} [pattern $follower {XMFR {vss vref_filtered shift_ref}} {XMFR XMFR XMFR}]
row {n vdd} [pattern {pmos 12 2 2} {dummy {vdd vdd vdd} XMSO {shift_out pshift vdd} XMSR {shift_ref pshift vdd}} \
    {dummy XMSR XMSO XMSO XMSR dummy}] {shift_out}
row {w shift_out} [pattern $follower {XMFO {vss out shift_out}} {XMFO XMFO XMFO}] {shift_out}

# Pairs
# Two lines sharing one gate band, the lower M1A M1B M2A M2B and the upper upside down in the
# reverse order, so that all four centroids meet
set pair {nmos 10 0.45 2}
set pairNets {dummy {vss vss vss} M1A {fold_drive inp tail1a} M1B {fold_mirror inn tail1b}
    M2A {fold_mirror shift_out tail2a} M2B {fold_drive shift_ref tail2b}}
set pairOrder {fold_drive tail1a tail2a vss fold_mirror tail1b tail2b}
row {p vss} [pattern $pair $pairNets {dummy M1A M1B M2A M2B dummy}] $pairOrder \
    [pattern $pair $pairNets {dummy M2B M2A M1B M1A dummy}]

# Fold and cascodes
row {n vdd} [pattern {pmos 13.5 1 4} {dummy {vdd vdd vdd} XMF1 {fold_mirror pfold vdd} XMF2 {fold_drive pfold vdd}} \
    {dummy XMF1 XMF2 XMF2 XMF1 dummy}] {fold_mirror vdd fold_drive}
row {n vdd} [pattern {pmos 10 0.45 2} {dummy {vdd vdd vdd} XMC1 {mirror pcascode fold_mirror} XMC2 {drive pcascode fold_drive}} \
    {dummy XMC1 XMC2 XMC2 XMC1 dummy}] {fold_mirror mirror vdd drive fold_drive}

# Mirror
row {p vss} [pattern {nmos 10 1 1} {dummy {vss vss vss} XMD {mirror mirror vss} XMX {drive mirror vss}} \
    {dummy XMD XMX XMX XMD dummy}]

# Output stage, with the compensation beside it
set elements [pattern {nmos 20 0.45 2} {dummy {vss vss vss} XMO {out drive vss}} {dummy XMO XMO XMO XMO XMO dummy}]
lappend elements XRZ {res 1 3 {drive zero} extblock_zero} XCC {cap 15 15 {zero out}}
row {p vss} $elements
row {n vdd} [pattern {pmos 30 0.45 2} {dummy {vdd vdd vdd} XMS {out pbias vdd}} \
    [list dummy {*}[lrepeat 10 XMS] dummy]]

set rowEdge [expr {[tcl::mathfunc::max {*}[lmap entry $plan {rowWidth [lindex $entry 1]}]] + 6.0}]
foreach entry $plan {
    drawRow {*}$entry
}

# TRUNKS
# One Metal4 trunk a net that has buses in more than one place. The loop's own nets lie nearest
# the rows, shift_out first, because its capacitance sets the peaking near the crossing. The two
# sides of the loop (the ends of each degeneration resistor, the two fold nodes) are kept apart,
# since coupling between them bypasses the degeneration or adds peaking.
set nearNets {shift_out tail1a tail2a fold_drive drive vss tail1b tail2b fold_mirror mirror vdd out shift_ref}
set trunkX [dict create]
set count [dict create]
foreach bus $buses {
    dict incr count [lindex $bus 0]
}
set x [expr {$rowEdge + 2.0}]
set others [lsort -unique [lmap bus $buses {lindex $bus 0}]]
foreach net [concat $nearNets $others] {
    if {[dict exists $count $net] && [dict get $count $net] > 1 && ![dict exists $trunkX $net]} {
        dict set trunkX $net $x
        set x [expr {$x + $trunkPitch}]
    }
}
set spans [dict create]
foreach bus $buses {
    lassign $bus net y x1 x2
    if {[dict exists $trunkX $net]} {
        set x2 [dict get $trunkX $net]
        via $x2 $y 3 4
        dict lappend spans $net $y
    }
    hwire metal3 $x1 $x2 $y
}
dict for {net ys} $spans {
    vwire metal4 [dict get $trunkX $net] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# Label point of a net: its trunk, or else the middle of its one bus
proc portAt {net} {
    global trunkX spans buses
    if {[dict exists $trunkX $net]} {
        set ys [dict get $spans $net]
        return [list $net metal4 [dict get $trunkX $net] [lindex $ys 0]]
    }
    foreach bus $buses {
        lassign $bus name y x1 x2
        if {$name eq $net} {
            return [list $net metal3 [expr {($x1 + $x2) / 2.0}] $y]
        }
    }
}

# CENTROIDS
foreach name {M1A M1B M2A M2B XMT1A XMT1B XMT2A XMT2B XMF1 XMF2 XMC1 XMC2 XMD XMX XMSO XMSR XMA XMB} {
    centroid $name [dict get $unitCentres $name]
}

# PORTS
set ports {}
foreach net {vdd vss inp inn out iif vref} {
    lappend ports {*}[portAt $net]
}
ports $ports
close_block if_amp
