package require fileutil
package require math::optimize
package require math::statistics

namespace eval fit {}

# RUN OUTPUT
# Columns of a wrdata file written with wr_singlescale and wr_vecnames: dict name -> values
proc fit::read_columns {path names {least 8}} {
    if {![file readable $path]} {
        error "no run output $path"
    }
    set text [fileutil::cat $path]
    set lines [lsearch -all -inline -not -regexp [split $text \n] {^\s*$}]
    if {[llength $lines] == 0} {
        error "$path is empty"
    }
    set header [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
    if {$header ne [string tolower $names]} {
        error "$path: columns '$header', expected '$names'"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $names]} {
            error "$path: line $row holds [llength $words] fields, expected [llength $names]"
        }
        foreach name $names word $words {
            if {![string is double -strict $word] || [string match -nocase *nan* $word] || [string match -nocase *inf* $word]} {
                error "$path: line $row: '$word' is not a number"
            }
            dict lappend columns $name $word
        }
    }
    if {$row - 1 < $least} {
        error "$path holds [expr {$row - 1}] rows, fewer than $least"
    }
    return $columns
}

# FOURIER
# Amplitude and phase at one frequency over the whole window, trapezoidal in time so
# that the simulator's uneven steps need no resampling.
proc fit::fourier {times values frequency} {
    set count [llength $times]
    if {$count < 3 || $count != [llength $values]} {
        error "fourier: [llength $times] times against [llength $values] values"
    }
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    if {$span <= 0} {
        error "fourier: empty window"
    }
    set cycles [expr {$span*$frequency}]
    if {$cycles < 0.98 || abs($cycles - round($cycles)) > 0.02} {
        error "fourier: the window holds [format %.3f $cycles] periods of $frequency Hz, not a whole number"
    }
    set omega [expr {2*acos(-1)*$frequency}]
    set real 0.0
    set imaginary 0.0
    set lastTime [lindex $times 0]
    set lastValue [lindex $values 0]
    set lastCos [expr {$lastValue*cos($omega*$lastTime)}]
    set lastSin [expr {$lastValue*sin($omega*$lastTime)}]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set step [expr {$time - $lastTime}]
        if {$step <= 0} {
            error "fourier: time does not rise at $time"
        }
        set nextCos [expr {$value*cos($omega*$time)}]
        set nextSin [expr {$value*sin($omega*$time)}]
        set real [expr {$real + 0.5*$step*($lastCos + $nextCos)}]
        set imaginary [expr {$imaginary + 0.5*$step*($lastSin + $nextSin)}]
        set lastTime $time
        set lastCos $nextCos
        set lastSin $nextSin
    }
    set real [expr {2*$real/$span}]
    set imaginary [expr {2*$imaginary/$span}]
    return [list [expr {hypot($real, $imaginary)}] [expr {atan2(-$imaginary, $real)}]]
}

proc fit::amplitude {times values frequency} {
    return [lindex [fourier $times $values $frequency] 0]
}

proc fit::mean {times values} {
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        error "mean: [llength $times] times against [llength $values] values"
    }
    set sum 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set sum [expr {$sum + 0.5*($t1 - $t0)*($v0 + $v1)}]
    }
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    if {$span <= 0} {
        error "mean: empty window"
    }
    return [expr {$sum/$span}]
}

# Value at time by straight-line interpolation between the samples around it
proc fit::value_at {times values time} {
    set k [lsearch -real -sorted -bisect $times $time]
    if {$k < 0 || $k >= [llength $times] - 1} {
        return [lindex $values [expr {max(0, min($k, [llength $times] - 1))}]]
    }
    set t0 [lindex $times $k]
    set t1 [lindex $times $k+1]
    set v0 [lindex $values $k]
    return [expr {$v0 + ([lindex $values $k+1] - $v0)*($time - $t0)/($t1 - $t0)}]
}

# Samples from start to stop, both ends interpolated: {times values}
proc fit::slice {times values start stop} {
    set first [expr {[lsearch -real -sorted -bisect $times $start] + 1}]
    set last [lsearch -real -sorted -bisect $times $stop]
    set sliceTimes [list $start]
    set sliceValues [list [value_at $times $values $start]]
    foreach time [lrange $times $first $last] value [lrange $values $first $last] {
        if {$time > $start && $time < $stop} {
            lappend sliceTimes $time
            lappend sliceValues $value
        }
    }
    lappend sliceTimes $stop
    lappend sliceValues [value_at $times $values $stop]
    return [list $sliceTimes $sliceValues]
}

# One period of a run that repeats with period, from its first sample, with the drift of a level
# that still settles taken out: {times values}. The run goes on for a short guard past the period,
# and the drift is the change of the mean over the guard from the start to one period later.
proc fit::periodic_window {times values period} {
    if {[llength $times] < 3 || [llength $times] != [llength $values]} {
        error "periodic_window: [llength $times] times against [llength $values] values"
    }
    set start [lindex $times 0]
    set guard [expr {[lindex $times end] - $start - $period}]
    if {$guard <= 0 || $guard > 0.1*$period} {
        error "periodic_window: the run spans [format %.4g [expr {$period + $guard}]] s, not one period of $period s and a short guard"
    }
    set early [mean {*}[slice $times $values $start [expr {$start + $guard}]]]
    set late [mean {*}[slice $times $values [expr {$start + $period}] [expr {$start + $period + $guard}]]]
    set rate [expr {($late - $early)/$period}]
    lassign [slice $times $values $start [expr {$start + $period}]] windowTimes windowValues
    return [list $windowTimes [lmap time $windowTimes value $windowValues {expr {$value - $rate*($time - $start)}}]]
}

# PORTS
# EMF amplitude of a 50 ohm source of available power dbm, as in the port block
proc fit::source_amplitude {dbm} {
    return [expr {sqrt(8*50*1e-3*10**($dbm/10.0))}]
}

# The resistance to ground that gives a pin the same share of a 50 ohm source's EMF
proc fit::port_resistance {pin source} {
    if {![string is double -strict $pin] || ![string is double -strict $source] || $pin <= 0 || $pin >= $source} {
        error "port_resistance: pin amplitude '$pin' against EMF '$source'"
    }
    return [expr {50.0*$pin/($source - $pin)}]
}

# Paired inputs of a fit: equal counts, at least least of them, every value a positive number
proc fit::require_pairs {who xname xs yname ys least} {
    set count [llength $xs]
    if {$count < $least || $count != [llength $ys]} {
        error "$who: $count ${xname}s against [llength $ys] ${yname}s, at least $least needed"
    }
    foreach x $xs y $ys {
        if {![string is double -strict $x] || ![string is double -strict $y] || $x <= 0 || $y <= 0} {
            error "$who: $xname '$x' or $yname '$y' is not a positive number"
        }
    }
}

# SWITCHING
# Fundamental of tanh(x cos theta), x for small x and 4/pi for large
proc fit::tanh_fundamental {x} {
    set count 256
    set sum 0.0
    for {set k 0} {$k < $count} {incr k} {
        set theta [expr {2*acos(-1)*($k + 0.5)/$count}]
        set sum [expr {$sum + tanh($x*cos($theta))*cos($theta)}]
    }
    return [expr {2*$sum/$count}]
}

# Fits amplitudes = scale F(drives/knee), F the tanh fundamental, by relative least squares;
# returns {scale knee}, the knee being the quad's switching voltage.
proc fit::fundamental_fit {drives amplitudes} {
    require_pairs fundamental_fit drive $drives amplitude $amplitudes 2
    if {[tcl::mathfunc::min {*}$drives] == [tcl::mathfunc::max {*}$drives]} {
        error "fundamental_fit: every drive is the same"
    }

    # coarse grid on a log scale, then tcllib's bounded minimiser around its best point
    set low [expr {log([tcl::mathfunc::min {*}$drives]/100.0)}]
    set high [expr {log([tcl::mathfunc::max {*}$drives]*100.0)}]
    set steps 200
    set best {}
    for {set k 0} {$k <= $steps} {incr k} {
        set logKnee [expr {$low + ($high - $low)*$k/$steps}]
        set error [fundamental_error $drives $amplitudes $logKnee]
        if {$best eq "" || $error < [lindex $best 1]} {
            set best [list $k $error]
        }
    }
    set k [lindex $best 0]
    if {$k == 0 || $k == $steps} {
        error "fundamental_fit: the knee lies outside the drives' range, so the data do not fix it"
    }
    lassign [math::optimize::min_bound_1d [list fit::fundamental_error $drives $amplitudes] \
        [expr {$low + ($high - $low)*($k - 1)/$steps}] [expr {$low + ($high - $low)*($k + 1)/$steps}] \
        -guess [expr {$low + ($high - $low)*$k/$steps}] -relerror 1e-9 -maxiter 200] logKnee
    set knee [expr {exp($logKnee)}]
    set scale [lindex [fundamental_residual $drives $amplitudes $knee] 1]
    return [list $scale $knee]
}

proc fit::fundamental_error {drives amplitudes logKnee} {
    return [lindex [fundamental_residual $drives $amplitudes [expr {exp($logKnee)}]] 0]
}

# Relative squared error and the best scale for one knee
proc fit::fundamental_residual {drives amplitudes knee} {
    set shape {}
    foreach drive $drives amplitude $amplitudes {
        lappend shape [expr {[tanh_fundamental [expr {$drive/$knee}]]/$amplitude}]
    }
    set numerator 0.0
    set denominator 0.0
    foreach value $shape {
        set numerator [expr {$numerator + $value}]
        set denominator [expr {$denominator + $value*$value}]
    }
    set scale [expr {$numerator/$denominator}]
    set error 0.0
    foreach value $shape {
        set error [expr {$error + ($scale*$value - 1)**2}]
    }
    return [list $error $scale]
}

# INPUT STAGE
# For one tone the stage current over g1 is limit(v + c3 v^3 + c5 v^5), and s = 0 leaves it without
# a current limit. The envelope term ce v d(envelope)/dt, the envelope being v^2 through two poles
# at fenv, acts only on an envelope that changes, such as the beat of two tones.
proc fit::stage_fundamental {amplitude g1 c3 c5 s sharpness} {
    set count 64
    set sum 0.0
    for {set k 0} {$k < $count} {incr k} {
        set c [expr {cos(2*acos(-1)*($k + 0.5)/$count)}]
        set v [expr {$amplitude*$c}]
        set x [expr {$v + $c3*$v**3 + $c5*$v**5}]
        if {$s > 0} {
            set x [limit $x [expr {1.0/$s}] $sharpness]
        }
        set sum [expr {$sum + $x*$c}]
    }
    return [expr {2*$g1*$sum/$count}]
}

# Two tones of amplitude each, spacing Hz apart, the lower at lowerTone Hz, through the stage
# without its limit: complex amplitudes {re im} over g1 of the lower tone, the upper tone, the lower
# third-order product and the upper one. The charge term cq d(v^3)/dt puts both products in
# quadrature with one sign, the envelope term with opposite signs.
proc fit::two_tone_stage {amplitude c3 c5 ce cq spacing fenv lowerTone} {
    set a2 [expr {$amplitude*$amplitude}]
    set twoPi [expr {2*acos(-1)}]
    lassign [envelope_share $amplitude $spacing $fenv] shareRe shareIm
    set polynomial [expr {1 + 2.25*$c3*$a2 + 6.25*$c5*$a2*$a2}]
    set product [expr {0.75*$c3*$a2 + 3.125*$c5*$a2*$a2}]
    set stages {}
    foreach {sign share frequency} [list 1 2.25 $lowerTone -1 2.25 [expr {$lowerTone + $spacing}] \
            1 0.75 [expr {$lowerTone - $spacing}] -1 0.75 [expr {$lowerTone + 2*$spacing}]] {
        set real [expr {$share == 2.25 ? $polynomial : $product}]
        set charge [expr {$cq*$share*$a2*$twoPi*$frequency}]
        lappend stages [list [expr {$amplitude*($real + $ce*$shareRe)}] \
            [expr {$amplitude*($sign*$ce*$shareIm + $charge)}]]
    }
    return $stages
}

# Share of a unit envelope term in the lower tone and the lower product, over the amplitude:
# (A^2 omega/2)(-j) conj(H), with H = 1/(1 + j f/fenv)^2 at the beat; the upper side takes its conjugate.
proc fit::envelope_share {amplitude spacing fenv} {
    set x [expr {$spacing/$fenv}]
    set denominator [expr {(1 + $x*$x)**2}]
    set hRe [expr {(1 - $x*$x)/$denominator}]
    set hIm [expr {-2*$x/$denominator}]
    set k [expr {0.5*$amplitude*$amplitude*2*acos(-1)*$spacing}]
    return [list [expr {-$k*$hIm}] [expr {-$k*$hRe}]]
}

# c3, the envelope term ce and the charge term cq from both third-order products of two tones, c5
# held. Each ratio is the product's amplitude over its near tone's, each phase against 2 phase(near
# tone) - phase(far tone). The in-phase parts set c3, the quadrature parts ce and cq. A term that
# moves neither product by 1% is not fixed by the runs: it stays 0 and is named in unfixed.
# Returns {c3 ce cq unfixed}.
proc fit::third_order_fit {amplitude lowerRatio lowerPhase upperRatio upperPhase c5 spacing fenv lowerTone} {
    foreach {name value} [list amplitude $amplitude "lower ratio" $lowerRatio "upper ratio" $upperRatio \
            spacing $spacing fenv $fenv "lower tone" $lowerTone] {
        if {![string is double -strict $value] || $value <= 0} {
            error "third_order_fit: $name '$value' is not a positive number"
        }
    }
    foreach {name ratio phase} [list lower $lowerRatio $lowerPhase upper $upperRatio $upperPhase] {
        if {![string is double -strict $phase] || [string match -nocase *nan* $phase] || $ratio >= 1} {
            error "third_order_fit: a $name product of ratio $ratio and phase '$phase' is no third-order product"
        }
    }
    set a2 [expr {$amplitude*$amplitude}]
    set twoPi [expr {2*acos(-1)}]
    lassign [envelope_share $amplitude $spacing $fenv] shareRe shareIm
    set lowerCharge [expr {0.75*$a2*$twoPi*($lowerTone - $spacing)}]
    set upperCharge [expr {0.75*$a2*$twoPi*($lowerTone + 2*$spacing)}]
    set terms {ce cq}
    # The tones' own phases move a little with the terms, so the targets are found again each pass.
    lassign {0.0 0.0 0.0} c3 ce cq
    for {set pass 0} {$pass < 20} {incr pass} {
        lassign [two_tone_stage $amplitude $c3 $c5 $ce $cq $spacing $fenv $lowerTone] lower upper
        set lowerAngle [expr {atan2([lindex $lower 1], [lindex $lower 0])}]
        set upperAngle [expr {atan2([lindex $upper 1], [lindex $upper 0])}]
        set lowerSize [expr {$lowerRatio*hypot([lindex $lower 0], [lindex $lower 1])/$amplitude}]
        set upperSize [expr {$upperRatio*hypot([lindex $upper 0], [lindex $upper 1])/$amplitude}]
        set lowerTarget [expr {$lowerPhase + 2*$lowerAngle - $upperAngle}]
        set upperTarget [expr {$upperPhase + 2*$upperAngle - $lowerAngle}]
        set lowerIm [expr {$lowerSize*sin($lowerTarget)}]
        set upperIm [expr {$upperSize*sin($upperTarget)}]

        # lower: ce shareIm + cq lowerCharge, upper: -ce shareIm + cq upperCharge
        if {$terms eq {ce cq}} {
            set determinant [expr {$shareIm*($upperCharge + $lowerCharge)}]
            set ce [expr {($lowerIm*$upperCharge - $upperIm*$lowerCharge)/$determinant}]
            set cq [expr {($lowerIm + $upperIm)/($upperCharge + $lowerCharge)}]
        } elseif {$terms eq "cq"} {
            set ce 0.0
            set cq [expr {($lowerIm*$lowerCharge + $upperIm*$upperCharge)/($lowerCharge**2 + $upperCharge**2)}]
        } elseif {$terms eq "ce"} {
            set cq 0.0
            set ce [expr {($lowerIm - $upperIm)/(2*$shareIm)}]
        } else {
            lassign {0.0 0.0} ce cq
        }
        set real [expr {0.5*($lowerSize*cos($lowerTarget) + $upperSize*cos($upperTarget))}]
        set c3 [expr {($real - 3.125*$c5*$a2*$a2 - $ce*$shareRe)/(0.75*$a2)}]

        # drop a term too small to be fixed, once the others have settled
        if {$pass == 10} {
            set smallest [expr {min($lowerSize, $upperSize)}]
            set kept {}
            if {hypot($ce*$shareRe, $ce*$shareIm) >= 0.01*$smallest} {
                lappend kept ce
            }
            if {abs($cq)*min($lowerCharge, $upperCharge) >= 0.01*$smallest} {
                lappend kept cq
            }
            set terms $kept
        }
    }
    set unfixed {}
    foreach term {ce cq} name {ge gq} {
        if {$term ni $terms} {
            lappend unfixed $name
        }
    }
    return [list $c3 $ce $cq $unfixed]
}

# g1, c5 and the current limit from one tone at several amplitudes, c3 held. g1 meets the smallest
# amplitude exactly, and the rest take relative least squares. Returns {g1 c5 s sharpness unfixed}:
# a term that the runs do not fix stays neutral (c5 0, s 0) and is named in unfixed. c5 is not
# fixed if it moves no fundamental by 0.1% or its fit runs to a bound, and the limit is not fixed if
# it moves no fundamental by 0.1% or leaves more than half of the error that c5 alone leaves.
proc fit::higher_order_fit {amplitudes fundamentals c3} {
    require_pairs higher_order_fit amplitude $amplitudes current $fundamentals 3
    if {![string is double -strict $c3]} {
        error "higher_order_fit: c3 '$c3' is not a number"
    }
    set largest [tcl::mathfunc::max {*}$amplitudes]
    set unfixed {}

    # fifth order alone, scaled as u = c5 A^4
    set bound 2.0
    lassign [math::optimize::min_bound_1d [list fit::fifth_order_error $amplitudes $fundamentals $c3 $largest] \
        -$bound $bound -relerror 1e-9 -abserror 1e-12 -maxiter 200] u plainError
    set c5 [expr {$u/$largest**4}]
    set moved [expr {abs([stage_fundamental $largest 1 $c3 $c5 0 1]/[stage_fundamental $largest 1 $c3 0 0 1] - 1)}]
    if {abs($u) > 0.99*$bound || $moved < 1e-3} {
        lappend unfixed g5
        set u 0.0
        set c5 0.0
        set plainError [stage_error $amplitudes $fundamentals $c3 $largest $u 0 0]
    }

    # current limit with the fifth order, scaled as w = s A
    set s 0.0
    set sharpness 2.0
    # from a few limits, since the limit and the fifth order can trade against each other
    set result {}
    foreach start {0.3 1.0 3.0} {
        set trial [math::optimize::nelderMead [list fit::stage_error $amplitudes $fundamentals $c3 $largest] \
            [list $u $start [expr {log(4.0)}]] -scale [list 0.05 [expr {$start/2}] 0.5] -ftol 1e-12 -maxiter 600]
        if {$result eq "" || [dict get $trial y] < [dict get $result y]} {
            set result $trial
        }
    }
    lassign [dict get $result x] limitedU w logSharpness
    set limitedC5 [expr {[lsearch $unfixed g5] >= 0 ? 0.0 : $limitedU/$largest**4}]
    set limitedS [expr {$w/$largest}]
    set moved [expr {abs([stage_fundamental $largest 1 $c3 $limitedC5 $limitedS [expr {exp($logSharpness)}]]/[stage_fundamental $largest 1 $c3 $limitedC5 0 1] - 1)}]
    if {$w > 0 && $moved >= 1e-3 && [dict get $result y] < 0.5*$plainError} {
        set c5 $limitedC5
        set s $limitedS
        set sharpness [expr {exp($logSharpness)}]
    } else {
        lappend unfixed isat
    }

    set smallest [lindex $amplitudes [lindex [lsort -real -indices $amplitudes] 0]]
    set current [lindex $fundamentals [lindex [lsort -real -indices $amplitudes] 0]]
    set g1 [expr {$current/[stage_fundamental $smallest 1 $c3 $c5 $s $sharpness]}]
    return [list $g1 $c5 $s $sharpness $unfixed]
}

# Relative squared error of the stage for the scaled unknowns, g1 meeting the smallest amplitude;
# out of bounds costs more than any fit.
proc fit::stage_error {amplitudes fundamentals c3 largest u w logSharpness} {
    if {$w < 0 || $logSharpness < 0 || $logSharpness > log(50.0)} {
        return 1e30
    }
    set c5 [expr {$u/$largest**4}]
    set s [expr {$w/$largest}]
    set shape {}
    foreach amplitude $amplitudes current $fundamentals {
        lappend shape [expr {[stage_fundamental $amplitude 1.0 $c3 $c5 $s [expr {exp($logSharpness)}]]/$current}]
    }
    set g1 [expr {1.0/[lindex $shape [lindex [lsort -real -indices $amplitudes] 0]]}]
    set error 0.0
    foreach value $shape {
        set error [expr {$error + ($g1*$value - 1)**2}]
    }
    return $error
}

proc fit::fifth_order_error {amplitudes fundamentals c3 largest u} {
    return [stage_error $amplitudes $fundamentals $c3 $largest $u 0 0]
}

# The stage from one tone at several amplitudes and two tones at one: g3, the envelope and charge
# terms from both two-tone products, g1, the fifth order and the limit from the one tone, in turn
# until they agree. products is {lowerRatio lowerPhase upperRatio upperPhase}. Returns a dict: g1
# g3 g5 ge gq isat (0 for none) nin, and unfixed, the terms left neutral.
proc fit::stage_fit {amplitudes fundamentals toneAmplitude products spacing fenv lowerTone} {
    if {[llength $products] != 4} {
        error "stage_fit: '$products' is not a ratio and a phase for each product"
    }
    set c5 0.0
    for {set pass 0} {$pass < 8} {incr pass} {
        lassign [third_order_fit $toneAmplitude {*}$products $c5 $spacing $fenv $lowerTone] c3 ce cq quiet
        lassign [higher_order_fit $amplitudes $fundamentals $c3] g1 c5 s sharpness unfixed
    }
    return [dict create g1 $g1 g3 [expr {$g1*$c3}] g5 [expr {$g1*$c5}] ge [expr {$g1*$ce}] \
        gq [expr {$g1*$cq}] isat [expr {$s > 0 ? $g1/$s : 0.0}] nin $sharpness unfixed [concat $quiet $unfixed]]
}

# IF PATH
# One pole for a transimpedance from its real and imaginary parts: fp where the magnitude first
# falls 3 dB below its value at the lowest frequency, and z0 so that z0/sqrt(1 + (f/fp)^2) meets
# the magnitude at the IF. z0 takes the sign of the real part at the lowest frequency.
proc fit::pole_fit {frequencies reals imaginaries intermediate} {
    set count [llength $frequencies]
    if {$count < 3 || $count != [llength $reals] || $count != [llength $imaginaries]} {
        error "pole_fit: [llength $frequencies] frequencies, [llength $reals] and [llength $imaginaries] parts"
    }
    set order [lsort -real -indices $frequencies]
    set frequencies [lmap k $order {lindex $frequencies $k}]
    set magnitudes [lmap k $order {expr {hypot([lindex $reals $k], [lindex $imaginaries $k])}}]
    if {[tcl::mathfunc::min {*}$magnitudes] <= 0} {
        error "pole_fit: no response at some frequency"
    }
    set sign [expr {[lindex $reals [lindex $order 0]] < 0 ? -1 : 1}]
    set corner [expr {[lindex $magnitudes 0]/sqrt(2)}]
    set fp ""
    for {set k 1} {$k < $count} {incr k} {
        if {[lindex $magnitudes $k] <= $corner} {
            set fp [log_interpolate {*}[lrange $magnitudes $k-1 $k] {*}[lrange $frequencies $k-1 $k] $corner]
            break
        }
    }
    if {$fp eq ""} {
        error "pole_fit: the magnitude never falls 3 dB up to [lindex $frequencies end] Hz"
    }
    set below [lsearch -real -sorted -bisect $frequencies $intermediate]
    if {$below < 0 || $below >= $count - 1} {
        error "pole_fit: the IF $intermediate Hz lies outside the sweep"
    }
    set atIf [log_interpolate {*}[lrange $frequencies $below $below+1] {*}[lrange $magnitudes $below $below+1] $intermediate]
    return [list [expr {$sign*$atIf*sqrt(1 + ($intermediate/$fp)**2)}] $fp]
}

# y at x on the straight line through (x0, y0) and (x1, y1) in log-log
proc fit::log_interpolate {x0 x1 y0 y1 x} {
    set fraction [expr {(log($x) - log($x0))/(log($x1) - log($x0))}]
    return [expr {exp(log($y0) + $fraction*(log($y1) - log($y0)))}]
}

# LIMITS
# x/(1 + (x/limit)^(2 sharpness))^(1/(2 sharpness)): sharpness 1 is soft, and a large one is a hard clip
proc fit::limit {x limit sharpness} {
    return [expr {$x/(1 + ($x*$x/($limit*$limit))**$sharpness)**(0.5/$sharpness)}]
}

proc fit::limiter_fundamental {amplitude limit sharpness} {
    set count 64
    set sum 0.0
    for {set k 0} {$k < $count} {incr k} {
        set c [expr {cos(2*acos(-1)*($k + 0.5)/$count)}]
        set sum [expr {$sum + [limit [expr {$amplitude*$c}] $limit $sharpness]*$c}]
    }
    return [expr {2*$sum/$count}]
}

# Fits swings(drives) with the output limit behind a linear gain, by relative least squares;
# returns {limit sharpness}.
proc fit::limit_fit {drives swings gain} {
    if {![string is double -strict $gain] || $gain <= 0} {
        error "limit_fit: gain '$gain' is not a positive number"
    }
    require_pairs limit_fit drive $drives swing $swings 3
    set largest [expr {$gain*[tcl::mathfunc::max {*}$drives]}]

    # scaled unknowns: limit over the largest linear swing, log of the sharpness
    set best {}
    for {set i 0} {$i <= 40} {incr i} {
        set ratio [expr {10**(-1 + 2.0*$i/40)}]
        for {set j 0} {$j <= 20} {incr j} {
            set logSharpness [expr {log(0.5) + log(40.0)*$j/20}]
            set error [limit_residual $drives $swings $gain $largest $ratio $logSharpness]
            if {$best eq "" || $error < [lindex $best 2]} {
                set best [list $ratio $logSharpness $error]
            }
        }
    }
    lassign $best ratio logSharpness
    if {$ratio <= 0.1 || $ratio >= 10} {
        error "limit_fit: the limit lies outside the swings, so the data do not fix it"
    }
    set result [math::optimize::nelderMead [list fit::limit_residual $drives $swings $gain $largest] \
        [list $ratio $logSharpness] -scale {0.05 0.2} -ftol 1e-12 -maxiter 400]
    lassign [dict get $result x] ratio logSharpness
    return [list [expr {$ratio*$largest}] [expr {exp($logSharpness)}]]
}

proc fit::limit_residual {drives swings gain largest ratio logSharpness} {
    if {$ratio <= 0 || $logSharpness < log(0.25) || $logSharpness > log(100.0)} {
        return 1e30
    }
    set error 0.0
    foreach drive $drives swing $swings {
        set model [limiter_fundamental [expr {$gain*$drive}] [expr {$ratio*$largest}] [expr {exp($logSharpness)}]]
        set error [expr {$error + ($model/$swing - 1)**2}]
    }
    return $error
}

# FIGURES
# Input power where the gain has fallen 1 dB below its value at the lowest power, interpolated
proc fit::p1db {powers gains} {
    set count [llength $powers]
    if {$count < 2 || $count != [llength $gains]} {
        error "p1db: [llength $powers] powers against [llength $gains] gains"
    }
    set order [lsort -real -indices $powers]
    set powers [lmap k $order {lindex $powers $k}]
    set gains [lmap k $order {lindex $gains $k}]
    set target [expr {[lindex $gains 0] - 1}]
    for {set k 1} {$k < $count} {incr k} {
        set g0 [lindex $gains [expr {$k - 1}]]
        set g1 [lindex $gains $k]
        if {$g1 <= $target} {
            set p0 [lindex $powers [expr {$k - 1}]]
            set p1 [lindex $powers $k]
            return [expr {$p0 + ($p1 - $p0)*($g0 - $target)/($g0 - $g1)}]
        }
    }
    error "p1db: the gain never falls 1 dB up to [lindex $powers end] dBm"
}

# Input intercept of order (2 or 3) from two tones of power dbm each: a tone's amplitude and its product's
proc fit::intercept {dbm tone product order} {
    if {![string is double -strict $tone] || ![string is double -strict $product] || $tone <= 0 || $product <= 0} {
        error "intercept: tone '$tone' or product '$product' is not a positive amplitude"
    }
    if {$order ni {2 3}} {
        error "intercept: order '$order' is not 2 or 3"
    }
    return [expr {$dbm + 20*log10($tone/$product)/($order - 1)}]
}

# Intercepts at the IF from the 50 ns window of a two-tone run and its 1 ns guard, tones of power
# dbm each: dict with iip3 (80 MHz product against the 100 MHz tone), iip3_upper (140 against
# 120 MHz) and iip2 (20 MHz beat against the 100 MHz tone), and the amplitudes lower, upper,
# product and upper_product
proc fit::two_tone_intercepts {times values dbm} {
    lassign [periodic_window $times $values 50e-9] times values
    foreach name {lower upper product upperProduct beat} frequency {100e6 120e6 80e6 140e6 20e6} {
        set $name [amplitude $times $values $frequency]
    }
    return [dict create iip3 [intercept $dbm $lower $product 3] \
        iip3_upper [intercept $dbm $upper $upperProduct 3] iip2 [intercept $dbm $lower $beat 2] \
        lower $lower upper $upper product $product upper_product $upperProduct]
}

# Phase of a third-order product against 2 phase(near tone) - phase(far tone), within -pi to pi.
# Near pi the product compresses, near 0 it expands.
proc fit::product_phase {near far product} {
    set angle [expr {$product - 2*$near + $far}]
    return [expr {atan2(sin($angle), cos($angle))}]
}

# SAMPLES
# The figure name = number from each log, one a log
proc fit::logged_figures {logs name} {
    if {[llength $logs] == 0} {
        error "logged_figures: no logs"
    }
    set values {}
    foreach log $logs {
        if {![file readable $log]} {
            error "no log $log"
        }
        set handle [open $log]
        set text [read $handle]
        close $handle
        set found [regexp -all -inline -line "^[string map {. \\.} $name] = (\\S+)\$" $text]
        set value [lindex $found 1]
        if {[llength $found] != 2 || ![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$log: not one number for $name"
        }
        lappend values $value
    }
    return $values
}

# The least value and the sample standard deviation, of two values at least
proc fit::worst_and_sigma {values} {
    if {[llength $values] < 2} {
        error "worst_and_sigma: [llength $values] values, at least 2 needed"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "worst_and_sigma: '$value' is not a number"
        }
    }
    return [list [tcl::mathfunc::min {*}$values] [math::statistics::stdev $values]]
}
