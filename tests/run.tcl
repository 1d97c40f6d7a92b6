#!/usr/bin/env tclsh
# Tests of the project's own netlists, decks and planted faults

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests checks.tcl]

set passed 0
set failed 0

proc test {name body} {
    global passed failed
    if {[catch {uplevel 1 $body} message]} {
        incr failed
        puts "FAIL $name: $message"
    } else {
        incr passed
        puts "ok   $name"
    }
}

proc expect {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error $message
    }
}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

set projectCells {mixer_core lo_buffer bias rail if_amp comet_mixer}
set cellFiles [lmap cell $projectCells {file join $root cells $cell.spice}]

# CELLS
foreach path $cellFiles {
    test "cell [file tail $path] uses kit devices with reasons" {
        set faults [review::cell_faults $path $projectCells]
        expect {[llength $faults] == 0} [join $faults "; "]
    }
}

test "checker flags an ideal resistor" {
    set faults [review::cell_faults [file join $root tests cases ideal_resistor.spice] $projectCells]
    expect {[llength [lsearch -all -glob $faults "*primitive element*"]] == 1} "got: $faults"
}

test "checker flags m= on a project cell and a MOS without areas" {
    set faults [review::cell_faults [file join $root tests cases multiplied_cell.spice] $projectCells]
    expect {[llength [lsearch -all -glob $faults "*m= on a project cell*"]] == 1} "got: $faults"
    expect {[llength [lsearch -all -glob $faults "*no as*"]] == 1} "got: $faults"
    expect {[llength [lsearch -all -glob $faults "*no reason*"]] == 1} "got: $faults"
}

test "checker refuses a missing cell file" {
    expect {[catch {review::cell_faults [file join $root tests cases no_such_cell.spice]}]} "a missing file passed"
}

# BENCHES
foreach path [glob -nocomplain [file join $root benches *.sp]] {
    test "bench [file tail $path] runs one thread and loads no models" {
        set text [slurp $path]
        expect {[regexp {set num_threads=1} $text]} "no set num_threads=1"
        expect {![regexp -nocase -line {^\s*\.(lib|temp)\s} $text]} "holds its own .lib or .temp"
    }
}

test "vce bench probes every npn13G2 of the chain" {
    set text [slurp [file join $root benches vce.sp]]
    set devices [review::npn_nets $cellFiles comet_mixer xdut {vdd 0 rf lop lon if_out}]
    expect {[llength $devices] >= 10} "found only [llength $devices] devices"
    set missing {}
    foreach device $devices {
        lassign $device path collector emitter
        if {![review::deck_probes $text $collector $emitter]} {
            lappend missing $path
        }
    }
    expect {[llength $missing] == 0} "not probed: [join $missing {, }]"
}

test "probe finder resolves nets through the hierarchy" {
    set devices [review::npn_nets [list [file join $root tests cases two_level.spice]] top xdut {supply 0 in}]
    expect {$devices eq {{xdut.xa.xq1 supply xdut.xa.e} {xdut.xa.xq2 xdut.xa.e 0}}} "got: $devices"
}

# MODEL
source [file join $root model fit.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance*abs($expected)}]
}

test "model uses continuous-time operators only" {
    set found [review::discrete_operators [file join $root model comet_mixer.va]]
    expect {[llength $found] == 0} "found: $found"
}

test "operator check flags cross and transition" {
    set found [review::discrete_operators [file join $cases discrete_model.va]]
    expect {$found eq {cross transition}} "got: $found"
}

test "fourier gives back a tone beside another, unevenly sampled" {
    set times {}
    set values {}
    set t 0.0
    set k 0
    while {$t < 10e-9} {
        lappend times $t
        lappend values [expr {0.3 + 2e-3*cos(2*acos(-1)*1e8*$t - 0.7) + 0.05*sin(2*acos(-1)*5.8e9*$t)}]
        set t [expr {$t + ($k % 3 == 0 ? 0.7e-12 : 1.9e-12)}]
        incr k
    }
    lappend times 10e-9
    lappend values [expr {0.3 + 2e-3*cos(2*acos(-1)*1e8*10e-9 - 0.7)}]
    lassign [fit::fourier $times $values 1e8] amplitude phase
    expect {[near $amplitude 2e-3 1e-4]} "amplitude $amplitude"
    expect {abs($phase + 0.7) < 1e-3} "phase $phase"
    expect {[near [fit::amplitude $times $values 5.8e9] 0.05 1e-4]} "RF amplitude"
    expect {[near [fit::mean $times $values] 0.3 1e-4]} "mean"
}

test "fourier refuses a window of part periods" {
    set times {0 1e-9 2e-9 3e-9 4e-9 5e-9}
    set values {0 1 0 -1 0 1}
    expect {[catch {fit::fourier $times $values 1e8}]} "half a period passed"
}

test "tanh fundamental runs from x to 4/pi" {
    expect {[near [fit::tanh_fundamental 1e-4] 1e-4 1e-4]} "small drive"
    expect {[near [fit::tanh_fundamental 1e4] [expr {4/acos(-1)}] 1e-3]} "large drive"
}

test "switching fit gives back scale and knee" {
    set drives {0.0228 0.0455 0.0908 0.181}
    set currents [lmap drive $drives {expr {4e-5*[fit::tanh_fundamental [expr {$drive/0.027}]]}}]
    lassign [fit::fundamental_fit $drives $currents] scale knee
    expect {[near $scale 4e-5 1e-4]} "scale $scale"
    expect {[near $knee 0.027 1e-4]} "knee $knee"
    lassign [fit::fundamental_fit [lreverse $drives] [lreverse $currents]] scale knee
    expect {[near $knee 0.027 1e-4]} "reversed order: knee $knee"
}

test "switching fit refuses drives that do not fix the knee" {
    expect {[catch {fit::fundamental_fit {0.1 0.2 0.4} {1 2 4}}]} "a straight line passed"
    expect {[catch {fit::fundamental_fit {0.1 0.1} {1 1}}]} "equal drives passed"
    expect {[catch {fit::fundamental_fit {0.1 0.2} {1 -1}}]} "a negative amplitude passed"
}

test "limit fit gives back the output limit and its sharpness" {
    set drives [lmap swing {0.3 0.6 0.9 1.2 1.5} {expr {$swing/830.0}}]
    foreach {limit sharpness} {1.05 3.0 0.85 11.0 1.3 1.0} {
        set swings [lmap drive $drives {fit::limiter_fundamental [expr {830.0*$drive}] $limit $sharpness}]
        lassign [fit::limit_fit $drives $swings 830.0] fitted fittedSharpness
        expect {[near $fitted $limit 1e-3]} "limit $fitted against $limit"
        expect {[near $fittedSharpness $sharpness 1e-2]} "sharpness $fittedSharpness against $sharpness"
    }
    expect {[catch {fit::limit_fit [lrange $drives 0 1] {0.3 0.6} 830.0}]} "two swings passed"
}

test "limiter runs from linear to its limit" {
    expect {[near [fit::limiter_fundamental 1e-3 1.0 2.0] 1e-3 1e-6]} "small swing"
    expect {[near [fit::limiter_fundamental 1e3 1.0 50.0] [expr {4/acos(-1)}] 1e-2]} "hard clip"
}

test "higher-order fit gives back gm, the fifth order and the limit in either order" {
    set amplitudes {0.0103 0.0327 0.0516 0.0810 0.126}
    foreach {g1 c3 c5 s sharpness} {0.0112 -12.0 4000.0 0 2 0.0112 -12.0 -300.0 9.0 4.0 0.012 5.0 0.0 9.0 4.0} {
        set currents [lmap a $amplitudes {fit::stage_fundamental $a $g1 $c3 $c5 $s $sharpness}]
        foreach order {increasing decreasing} {
            if {$order eq "decreasing"} {
                set amplitudes [lreverse $amplitudes]
                set currents [lreverse $currents]
            }
            lassign [fit::higher_order_fit $amplitudes $currents $c3] gm fifth limit fitted unfixed
            expect {[near $gm $g1 1e-4]} "$order: gm $gm against $g1"
            expect {abs($fifth - $c5) <= 2e-2*abs($c5) + 20} "$order: c5 $fifth against $c5"
            expect {abs($limit - $s) <= 2e-2*$s + 1e-9} "$order: s $limit against $s"
            expect {$s == 0 || [near $fitted $sharpness 5e-2]} "$order: sharpness $fitted against $sharpness"
            expect {($s == 0) == ("isat" in $unfixed)} "$order: unfixed '$unfixed' with s $s"
        }
        set amplitudes [lsort -real $amplitudes]
    }
}

test "higher-order fit leaves terms that the runs do not fix neutral" {
    set amplitudes {0.01 0.02 0.03 0.04}
    set currents [lmap a $amplitudes {expr {0.011*$a}}]
    lassign [fit::higher_order_fit $amplitudes $currents 0.0] gm fifth limit fitted unfixed
    expect {$fifth == 0 && $limit == 0} "c5 $fifth and s $limit from a straight line"
    expect {$unfixed eq {g5 isat}} "unfixed '$unfixed'"
    expect {[near $gm 0.011 1e-9]} "gm $gm"
}

test "higher-order fit refuses too few or bad points" {
    expect {[catch {fit::higher_order_fit {0.01 0.02} {1e-4 2e-4} -10}]} "two points passed"
    expect {[catch {fit::higher_order_fit {0.01 0.02 0.04} {1e-4 bad 4e-4} -10}]} "a word passed"
    expect {[catch {fit::higher_order_fit {0.01 0.02 0.04} {1e-4 2e-4 4e-4} x}]} "a word for c3 passed"
}

test "two-tone stage gives the polynomial's products" {
    # a 2-D grid over both tones' phases gives the products of the polynomial directly
    set count 32
    set amplitude 0.03
    lassign {-13.0 2500.0} c3 c5
    set lower 0.0
    set product 0.0
    for {set i 0} {$i < $count} {incr i} {
        for {set k 0} {$k < $count} {incr k} {
            set a [expr {2*acos(-1)*$i/$count}]
            set b [expr {2*acos(-1)*$k/$count}]
            set v [expr {$amplitude*(cos($a) + cos($b))}]
            set y [expr {$v + $c3*$v**3 + $c5*$v**5}]
            set lower [expr {$lower + $y*cos($a)}]
            set product [expr {$product + $y*cos(2*$a - $b)}]
        }
    }
    set lower [expr {2*$lower/$count**2}]
    set product [expr {2*$product/$count**2}]
    lassign [fit::two_tone_stage $amplitude $c3 $c5 0 0 20e6 1e8 5.80e9] tone upper third upperThird
    expect {[near [lindex $tone 0] $lower 1e-9]} "tone [lindex $tone 0] against $lower"
    expect {[near [lindex $third 0] $product 1e-9]} "product [lindex $third 0] against $product"
    expect {[near [lindex $upperThird 0] $product 1e-9]} "upper product [lindex $upperThird 0] against $product"
    expect {[lindex $third 1] == 0} "a quadrature part without an envelope term"
}

test "two-tone stage puts the envelope term in quadrature with the sign of a time-domain run" {
    # complex amplitudes from a sampled run of v + c3 v^3 + c5 v^5 + ce v d(envelope)/dt at 5.80
    # and 5.82 GHz, the envelope v^2 through two poles at 100 MHz
    lassign [fit::two_tone_stage 0.03 -13.7 2500.0 3e-8 0 20e6 1e8 5.80e9] tone upper third upperThird
    expect {abs([lindex $third 0] + 6.874e-5) < 0.05*6.874e-5} "product in phase [lindex $third 0]"
    expect {abs([lindex $third 1] + 4.627e-5) < 0.05*4.627e-5} "product in quadrature [lindex $third 1]"
    expect {abs([lindex $tone 1] + 4.846e-5) < 0.1*4.846e-5} "lower tone in quadrature [lindex $tone 1]"
    expect {abs([lindex $upper 1] - 4.189e-5) < 0.1*4.189e-5} "upper tone in quadrature [lindex $upper 1]"
    expect {[lindex $upperThird 1] > 0} "upper product in quadrature [lindex $upperThird 1], not of the other sign"
}

test "two-tone stage gives the charge term's products from d(v^3)/dt" {
    # a 2-D grid over both tones' phases, d/dt taken through each tone's own frequency
    set count 32
    set amplitude 0.02
    set cq 2e-12
    set twoPi [expr {2*acos(-1)}]
    lassign [list [expr {$twoPi*5.80e9}] [expr {$twoPi*5.82e9}]] w1 w2
    lassign {0.0 0.0 0.0 0.0} lowerRe lowerIm upperRe upperIm
    for {set i 0} {$i < $count} {incr i} {
        for {set k 0} {$k < $count} {incr k} {
            set a [expr {$twoPi*$i/$count}]
            set b [expr {$twoPi*$k/$count}]
            set v [expr {$amplitude*(cos($a) + cos($b))}]
            set y [expr {$cq*3*$v*$v*$amplitude*(-$w1*sin($a) - $w2*sin($b))}]
            set lowerRe [expr {$lowerRe + $y*cos(2*$a - $b)}]
            set lowerIm [expr {$lowerIm - $y*sin(2*$a - $b)}]
            set upperRe [expr {$upperRe + $y*cos(2*$b - $a)}]
            set upperIm [expr {$upperIm - $y*sin(2*$b - $a)}]
        }
    }
    set scale [expr {2.0/$count**2}]
    lassign [fit::two_tone_stage $amplitude 0 0 0 $cq 20e6 1e8 5.80e9] tone upper third upperThird
    expect {abs([lindex $third 0] - $scale*$lowerRe) < 1e-12 && [near [lindex $third 1] [expr {$scale*$lowerIm}] 1e-6]} \
        "lower product $third against [expr {$scale*$lowerRe}] [expr {$scale*$lowerIm}]"
    expect {abs([lindex $upperThird 0] - $scale*$upperRe) < 1e-12 && [near [lindex $upperThird 1] [expr {$scale*$upperIm}] 1e-6]} \
        "upper product $upperThird against [expr {$scale*$upperRe}] [expr {$scale*$upperIm}]"
    expect {[lindex $third 1] > 0 && [lindex $upperThird 1] > [lindex $third 1]} "one sign, the upper larger by 5.84/5.78"
}

# Ratio and phase of both products of a two-tone stage, as the bench reads them
proc stage_products {amplitude c3 c5 ce cq} {
    lassign [fit::two_tone_stage $amplitude $c3 $c5 $ce $cq 20e6 1e8 5.80e9] lower upper product upperProduct
    set phases [lmap z [list $lower $upper $product $upperProduct] {expr {atan2([lindex $z 1], [lindex $z 0])}}]
    lassign $phases lowerPhase upperPhase productPhase upperProductPhase
    set size [lmap z [list $lower $upper $product $upperProduct] {expr {hypot([lindex $z 0], [lindex $z 1])}}]
    lassign $size lowerSize upperSize productSize upperProductSize
    return [list [expr {$productSize/$lowerSize}] [fit::product_phase $lowerPhase $upperPhase $productPhase] \
        [expr {$upperProductSize/$upperSize}] [fit::product_phase $upperPhase $lowerPhase $upperProductPhase]]
}

test "third-order fit gives back c3, the envelope and the charge terms of either sign" {
    foreach {c3 c5 ce cq} {-12.4 5000.0 -8e-8 3e-10 6.0 0.0 3e-8 -2e-10 -20.0 -800.0 -5e-8 -4e-10} {
        set products [stage_products 0.0103 $c3 $c5 $ce $cq]
        lassign [fit::third_order_fit 0.0103 {*}$products $c5 20e6 1e8 5.80e9] third envelope charge unfixed
        expect {[near $third $c3 1e-6]} "c3 $third against $c3"
        expect {[near $envelope $ce 1e-6]} "ce $envelope against $ce"
        expect {[near $charge $cq 1e-6]} "cq $charge against $cq"
        expect {$unfixed eq ""} "unfixed '$unfixed'"
    }
}

test "third-order fit leaves a term that moves no product neutral" {
    set products [stage_products 0.0103 -12.4 0.0 0.0 3e-10]
    lassign [fit::third_order_fit 0.0103 {*}$products 0.0 20e6 1e8 5.80e9] third envelope charge unfixed
    expect {$envelope == 0 && $unfixed eq "ge"} "ce $envelope, unfixed '$unfixed'"
    expect {[near $charge 3e-10 1e-6] && [near $third -12.4 1e-6]} "cq $charge, c3 $third"
    set products [stage_products 0.0103 -12.4 0.0 -8e-8 0.0]
    lassign [fit::third_order_fit 0.0103 {*}$products 0.0 20e6 1e8 5.80e9] third envelope charge unfixed
    expect {$charge == 0 && $unfixed eq "gq"} "cq $charge, unfixed '$unfixed'"
    expect {[near $envelope -8e-8 1e-6]} "ce $envelope"
}

test "third-order fit refuses a missing or garbled product" {
    expect {[catch {fit::third_order_fit 0.01 0 3.0 1e-3 3.0 0 20e6 1e8 5.8e9}]} "a zero lower ratio passed"
    expect {[catch {fit::third_order_fit 0.01 1e-3 3.0 0 3.0 0 20e6 1e8 5.8e9}]} "a zero upper ratio passed"
    expect {[catch {fit::third_order_fit 0.01 1.5 3.0 1e-3 3.0 0 20e6 1e8 5.8e9}]} "a ratio above one passed"
    expect {[catch {fit::third_order_fit 0.01 1e-3 nan 1e-3 3.0 0 20e6 1e8 5.8e9}]} "a nan phase passed"
    expect {[catch {fit::third_order_fit 0.01 1e-3 3.0 1e-3 x 0 20e6 1e8 5.8e9}]} "a word for a phase passed"
    expect {[catch {fit::third_order_fit -0.01 1e-3 3.0 1e-3 3.0 0 20e6 1e8 5.8e9}]} "a negative amplitude passed"
}

test "stage fit gives back every term from one and two tones" {
    set amplitudes {0.0103 0.0327 0.0516 0.0810}
    lassign {0.0112 -12.4 5000.0 -8e-8 3e-10} g1 c3 c5 ce cq
    set currents [lmap a $amplitudes {fit::stage_fundamental $a $g1 $c3 $c5 0 2}]
    set products [stage_products 0.0103 $c3 $c5 $ce $cq]
    set stage [fit::stage_fit $amplitudes $currents 0.0103 $products 20e6 1e8 5.80e9]
    expect {[near [dict get $stage g1] $g1 1e-4]} "g1 [dict get $stage g1]"
    expect {[near [dict get $stage g3] [expr {$g1*$c3}] 1e-2]} "g3 [dict get $stage g3]"
    expect {[near [dict get $stage g5] [expr {$g1*$c5}] 2e-2]} "g5 [dict get $stage g5]"
    expect {[near [dict get $stage ge] [expr {$g1*$ce}] 1e-2]} "ge [dict get $stage ge]"
    expect {[near [dict get $stage gq] [expr {$g1*$cq}] 1e-2]} "gq [dict get $stage gq]"
    expect {[dict get $stage isat] == 0 && [dict get $stage unfixed] eq "isat"} "isat [dict get $stage isat], unfixed [dict get $stage unfixed]"
    expect {[catch {fit::stage_fit $amplitudes $currents 0.0103 [lrange $products 0 2] 20e6 1e8 5.80e9}]} "three figures passed"
}

test "pole fit gives back the transimpedance, its sign and the pole" {
    set frequencies {}
    set reals {}
    set imaginaries {}
    for {set k 0} {$k <= 70} {incr k} {
        set f [expr {1e6*10**($k/20.0)}]
        set x [expr {$f/4e8}]
        lappend frequencies $f
        lappend reals [expr {-830.0/(1 + $x*$x)}]
        lappend imaginaries [expr {830.0*$x/(1 + $x*$x)}]
    }
    lassign [fit::pole_fit $frequencies $reals $imaginaries 1e8] zt fp
    expect {[near $zt -830.0 1e-4]} "zt $zt"
    expect {[near $fp 4e8 1e-3]} "fp $fp"
    lassign [fit::pole_fit [lreverse $frequencies] [lreverse $reals] [lreverse $imaginaries] 1e8] zt fp
    expect {[near $fp 4e8 1e-3]} "reversed order: fp $fp"
    expect {[catch {fit::pole_fit {1e6 1e7 1e8 1e9} {1 1 1 1} {0 0 0 0} 1e8}]} "a flat response passed"
    expect {[catch {fit::pole_fit $frequencies $reals $imaginaries 1e11}]} "an IF outside the sweep passed"
}

test "p1db interpolates the 1 dB point in either order" {
    set powers {-40 -30 -20 -14 -10 -6}
    set gains {19.4 19.4 19.3 19.0 18.0 16.0}
    expect {[near [fit::p1db $powers $gains] -11.6 1e-9]} "ascending: [fit::p1db $powers $gains]"
    expect {[near [fit::p1db [lreverse $powers] [lreverse $gains]] -11.6 1e-9]} "descending"
    expect {[catch {fit::p1db {-40 -30} {19 18.5}}]} "no 1 dB drop passed"
}

test "intercepts of the second and third order" {
    expect {[near [fit::intercept -20 0.3 3e-3 3] 0.0 1e-9]} "third order: [fit::intercept -20 0.3 3e-3 3]"
    expect {[near [fit::intercept -20 0.3 3e-3 2] 20.0 1e-9]} "second order: [fit::intercept -20 0.3 3e-3 2]"
    expect {[catch {fit::intercept -20 0.3 0 3}]} "a zero product passed"
    expect {[catch {fit::intercept -20 bad 3e-3 3}]} "a word passed"
    expect {[catch {fit::intercept -20 0.3 3e-3 4}]} "a fourth order passed"
}

test "product phase wraps and tells compression from expansion" {
    expect {abs([fit::product_phase 0.3 0.5 [expr {0.1 + acos(-1)}]] - acos(-1)) < 1e-9} "compressing product"
    expect {abs([fit::product_phase 3.0 -3.0 9.0]) < 1e-9} "expanding product, wrapped"
}

# A two-tone window on the IF grid with a drifting level and 1 ns of guard
proc two_tone_run {lower product beat drift} {
    set times {}
    set values {}
    set twoPi [expr {2*acos(-1)}]
    for {set k 0} {$k <= 25500} {incr k} {
        set t [expr {25e-9 + $k*2e-12}]
        lappend times $t
        lappend values [expr {1.3 + $drift*($t - 25e-9)/50e-9 + $lower*cos($twoPi*100e6*$t + 0.4)
            + $lower*cos($twoPi*120e6*$t) + $product*cos($twoPi*80e6*$t + 1.0)
            + 2*$product*cos($twoPi*140e6*$t) + $beat*cos($twoPi*20e6*$t + 2.0) + 0.01*cos($twoPi*5.8e9*$t)}]
    }
    return [list $times $values]
}

test "two-tone intercepts take out a drifting level" {
    lassign [two_tone_run 0.3 3e-3 3e-2 2e-3] times values
    set figures [fit::two_tone_intercepts $times $values -20]
    expect {abs([dict get $figures iip3]) < 0.01} "iip3 [dict get $figures iip3]"
    expect {abs([dict get $figures iip3_upper] - (-20 + 10*log10(0.3/6e-3))) < 0.01} "upper [dict get $figures iip3_upper]"
    expect {abs([dict get $figures iip2] - 0.0) < 0.01} "iip2 [dict get $figures iip2]"
}

test "two-tone intercepts refuse a run without its guard or with a hole" {
    lassign [two_tone_run 0.3 3e-3 3e-2 0] times values
    expect {[catch {fit::two_tone_intercepts [lrange $times 0 25000] [lrange $values 0 25000] -20}]} "no guard passed"
    expect {[catch {fit::two_tone_intercepts $times [lrange $values 0 end-1] -20}]} "a short column passed"
    expect {[catch {fit::two_tone_intercepts [lrange $times 0 1000] [lrange $values 0 1000] -20}]} "a short run passed"
}

test "periodic window interpolates its ends onto the period" {
    set times {0.0 0.3 0.7 1.0 1.03 1.05}
    set values {0.0 0.3 0.7 1.0 1.03 1.05}
    lassign [fit::periodic_window $times $values 1.0] windowTimes windowValues
    expect {[lindex $windowTimes 0] == 0.0 && [lindex $windowTimes end] == 1.0} "times $windowTimes"
    expect {abs([lindex $windowValues end] - [lindex $windowValues 0]) < 1e-12} "a ramp left $windowValues"
}

test "logged figures read one number a log" {
    set good [file join $cases two_tone_good.log]
    expect {[fit::logged_figures [list $good $good] iip2_dbm] eq {18.66 18.66}} "got [fit::logged_figures [list $good] iip2_dbm]"
    expect {[fit::logged_figures [list $good] iip3_dbm] eq {1.876}} "iip3 read [fit::logged_figures [list $good] iip3_dbm]"
    foreach fixture {two_tone_garbled.log two_tone_truncated.log no_such.log} {
        expect {[catch {fit::logged_figures [list $good [file join $cases $fixture]] iip2_dbm}]} "$fixture was read"
    }
    expect {[catch {fit::logged_figures {} iip2_dbm}]} "no logs passed"
}

test "worst and sigma in either order" {
    foreach values {{18.0 20.0 22.0} {22.0 20.0 18.0}} {
        lassign [fit::worst_and_sigma $values] worst sigma
        expect {$worst == 18.0} "worst $worst of $values"
        expect {[near $sigma 2.0 1e-12]} "sigma $sigma of $values"
    }
    expect {[catch {fit::worst_and_sigma {18.0}}]} "one value passed"
    expect {[catch {fit::worst_and_sigma {18.0 x}}]} "a word passed"
}

test "port resistance of a matched pin is 50 ohm" {
    expect {[near [fit::port_resistance 0.5 1.0] 50.0 1e-12]} "matched pin"
    expect {[near [fit::source_amplitude -30] 0.02 1e-9]} "EMF at -30 dBm"
    expect {[catch {fit::port_resistance 1.2 1.0}]} "a pin above the EMF passed"
}

test "run output reads when whole" {
    set columns [fit::read_columns [file join $cases run_good.txt] {time v(rf) idiff} 3]
    expect {[dict get $columns idiff] eq {2.000000000e-04 2.100000000e-04 2.200000000e-04}} "got $columns"
}

foreach {fixture reason} {
    no_such_run.txt "a missing run"
    run_empty.txt "an empty run"
    run_garbled.txt "a nan in a run"
    run_short_row.txt "a short row"
    run_other_columns.txt "other columns"
} {
    test "run output refuses $reason" {
        expect {[catch {fit::read_columns [file join $cases $fixture] {time v(rf) idiff} 3}]} "$fixture was read"
    }
}
test "run output refuses too few rows" {
    expect {[catch {fit::read_columns [file join $cases run_good.txt] {time v(rf) idiff} 4}]} "three rows passed for four"
}

# PLANTED FAULTS
foreach patch [glob -nocomplain [file join $root tests faults *.patch]] {
    test "fault [file tail $patch] says what it is and applies" {
        set first [lindex [split [slurp $patch] \n] 0]
        expect {[string match -nocase "*deliberate test bug*" $first]} "first line: $first"
        set refused [catch {exec git -C $root apply --check $patch} message]
        expect {!$refused} $message
    }
}

source [file join $root tests plots.tcl]
source [file join $root tests noise_contributors.tcl]
source [file join $root tests loop_devices.tcl]
source [file join $root tests metered_top.tcl]
source [file join $root tests deck_runs.tcl]
source [file join $root tests fingers.tcl]

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
