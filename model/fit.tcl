namespace eval fit {}

# RUN OUTPUT
# Columns of a wrdata file written with wr_singlescale and wr_vecnames: dict name -> values
proc fit::read_columns {path names {least 8}} {
    if {![file readable $path]} {
        error "no run output $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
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

    # coarse grid on a log scale, then golden section around its best point
    set low [expr {log([tcl::mathfunc::min {*}$drives]/100.0)}]
    set high [expr {log([tcl::mathfunc::max {*}$drives]*100.0)}]
    set steps 200
    set best {}
    for {set k 0} {$k <= $steps} {incr k} {
        set logKnee [expr {$low + ($high - $low)*$k/$steps}]
        set error [lindex [fundamental_residual $drives $amplitudes [expr {exp($logKnee)}]] 0]
        if {$best eq "" || $error < [lindex $best 1]} {
            set best [list $k $error]
        }
    }
    set k [lindex $best 0]
    if {$k == 0 || $k == $steps} {
        error "fundamental_fit: the knee lies outside the drives' range, so the data do not fix it"
    }
    set a [expr {$low + ($high - $low)*($k - 1)/$steps}]
    set b [expr {$low + ($high - $low)*($k + 1)/$steps}]
    set ratio [expr {(sqrt(5) - 1)/2}]
    for {set iteration 0} {$iteration < 80} {incr iteration} {
        set c [expr {$b - $ratio*($b - $a)}]
        set d [expr {$a + $ratio*($b - $a)}]
        if {[lindex [fundamental_residual $drives $amplitudes [expr {exp($c)}]] 0] <
            [lindex [fundamental_residual $drives $amplitudes [expr {exp($d)}]] 0]} {
            set b $d
        } else {
            set a $c
        }
    }
    set knee [expr {exp(($a + $b)/2)}]
    set scale [lindex [fundamental_residual $drives $amplitudes $knee] 1]
    return [list $scale $knee]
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
# Fundamental amplitude of i(v) = g1 limit(v + c3 v^3, 1/s, sharpness) at v = amplitude cos(theta);
# s = 0 is the stage without a current limit.
proc fit::stage_fundamental {amplitude g1 c3 s sharpness} {
    set count 64
    set sum 0.0
    for {set k 0} {$k < $count} {incr k} {
        set c [expr {cos(2*acos(-1)*($k + 0.5)/$count)}]
        set v [expr {$amplitude*$c}]
        set x [expr {$v + $c3*$v*$v*$v}]
        if {$s > 0} {
            set x [limit $x [expr {1.0/$s}] $sharpness]
        }
        set sum [expr {$sum + $x*$c}]
    }
    return [expr {2*$g1*$sum/$count}]
}

# Fits fundamentals(amplitudes) with the stage above; returns {g1 c3 s sharpness}. g1 meets the
# smallest amplitude exactly, and the shape takes relative least squares over the rest, so that a
# stage that dips and recovers at large signal cannot pull the small-signal gain along. c3 is kept
# above -1/(12 A^2), A the largest amplitude, so that v + c3 v^3 rises to twice the fitted range and
# the model's level sweep never runs over its fold.
proc fit::transconductance_fit {amplitudes fundamentals} {
    require_pairs transconductance_fit amplitude $amplitudes current $fundamentals 5
    set largest [tcl::mathfunc::max {*}$amplitudes]

    # scaled unknowns: u = c3 A^2, w = s A, log of the sharpness
    set floor [expr {-1.0/12}]
    set best {}
    for {set i 0} {$i <= 20} {incr i} {
        set u [expr {$floor + (1.0 - $floor)*$i/20}]
        for {set j 0} {$j <= 20} {incr j} {
            set w [expr {$j == 0 ? 0.0 : 10**(-1 + 2.0*($j - 1)/19)}]
            foreach sharpness {1 2 4 8 16} {
                set error [lindex [stage_residual $amplitudes $fundamentals $largest $u $w [expr {log($sharpness)}]] 0]
                if {$best eq "" || $error < [lindex $best 3]} {
                    set best [list $u $w [expr {log($sharpness)}] $error]
                }
            }
        }
    }
    lassign $best u w logSharpness
    lassign [nelder_mead [list fit::stage_residual $amplitudes $fundamentals $largest] \
        [list $u [expr {max($w, 0.01)}] $logSharpness] {0.05 0.1 0.3} 600] u w logSharpness
    lassign [stage_residual $amplitudes $fundamentals $largest $u $w $logSharpness] error g1
    return [list $g1 [expr {$u/($largest*$largest)}] [expr {$w/$largest}] [expr {exp($logSharpness)}]]
}

# Relative squared error and g1 for the scaled unknowns; out of bounds costs more than any fit.
proc fit::stage_residual {amplitudes fundamentals largest u w logSharpness} {
    if {$u < -1.0/12 || $w < 0 || $logSharpness < 0 || $logSharpness > log(50.0)} {
        return [list 1e30 0]
    }
    set c3 [expr {$u/($largest*$largest)}]
    set s [expr {$w/$largest}]
    set shape {}
    foreach amplitude $amplitudes current $fundamentals {
        lappend shape [expr {[stage_fundamental $amplitude 1.0 $c3 $s [expr {exp($logSharpness)}]]/$current}]
    }
    set smallest [lindex [lsort -real -indices $amplitudes] 0]
    set g1 [expr {1.0/[lindex $shape $smallest]}]
    set error 0.0
    foreach value $shape {
        set error [expr {$error + ($g1*$value - 1)**2}]
    }
    return [list $error $g1]
}

# Minimum of the first value that command returns over its trailing arguments, from a start
# point and step sizes, in a fixed count of iterations
proc fit::nelder_mead {command start steps {iterations 400}} {
    set dimension [llength $start]
    set points [list $start]
    for {set k 0} {$k < $dimension} {incr k} {
        set point $start
        lset point $k [expr {[lindex $start $k] + [lindex $steps $k]}]
        lappend points $point
    }
    set values [lmap point $points {lindex [{*}$command {*}$point] 0}]
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        set order [lsort -real -indices $values]
        set points [lmap k $order {lindex $points $k}]
        set values [lmap k $order {lindex $values $k}]

        # centroid of all but the worst
        set centroid {}
        for {set k 0} {$k < $dimension} {incr k} {
            set sum 0.0
            foreach point [lrange $points 0 end-1] {
                set sum [expr {$sum + [lindex $point $k]}]
            }
            lappend centroid [expr {$sum/$dimension}]
        }
        set worst [lindex $points end]
        set reflected [lmap c $centroid x $worst {expr {2*$c - $x}}]
        set reflectedValue [lindex [{*}$command {*}$reflected] 0]
        if {$reflectedValue < [lindex $values 0]} {
            set expanded [lmap c $centroid x $worst {expr {3*$c - 2*$x}}]
            set expandedValue [lindex [{*}$command {*}$expanded] 0]
            if {$expandedValue < $reflectedValue} {
                lset points end $expanded
                lset values end $expandedValue
            } else {
                lset points end $reflected
                lset values end $reflectedValue
            }
        } elseif {$reflectedValue < [lindex $values end-1]} {
            lset points end $reflected
            lset values end $reflectedValue
        } else {
            set contracted [lmap c $centroid x $worst {expr {0.5*($c + $x)}}]
            set contractedValue [lindex [{*}$command {*}$contracted] 0]
            if {$contractedValue < [lindex $values end]} {
                lset points end $contracted
                lset values end $contractedValue
            } else {
                set best [lindex $points 0]
                for {set k 1} {$k <= $dimension} {incr k} {
                    set point [lmap b $best x [lindex $points $k] {expr {0.5*($b + $x)}}]
                    lset points $k $point
                    lset values $k [lindex [{*}$command {*}$point] 0]
                }
            }
        }
    }
    set k [lindex [lsort -real -indices $values] 0]
    return [lindex $points $k]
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
    lassign [nelder_mead [list fit::limit_residual $drives $swings $gain $largest] \
        [list $ratio $logSharpness] {0.05 0.2}] ratio logSharpness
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

# Input intercept of two tones of power dbm each, from the fundamentals {low high} and the
# third-order products {below above}; the worse side is returned.
proc fit::iip3 {dbm fundamentals products} {
    if {[llength $fundamentals] != 2 || [llength $products] != 2} {
        error "iip3: two fundamentals and two products needed"
    }
    set intercepts {}
    foreach fundamental $fundamentals product $products {
        if {![string is double -strict $fundamental] || ![string is double -strict $product] || $fundamental <= 0 || $product <= 0} {
            error "iip3: tone '$fundamental' or product '$product' is not a positive amplitude"
        }
        lappend intercepts [expr {$dbm + 10*log10($fundamental/$product)}]
    }
    return [tcl::mathfunc::min {*}$intercepts]
}
