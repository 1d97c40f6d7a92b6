set root [pwd]
source [file join $root model fit.tcl]
source [file join $root benches deck.tcl]

set rfLevels {-30 -20 -16 -12}
set loLevels {-24}
set loNominal -12
set rfSmall -30
set sweepLevels {}
for {set level -40} {$level <= -2} {incr level} {
    lappend sweepLevels $level
}
set fitTone -30
set compareTone -20
set toneSpacing 20e6
set envelopeCorner 1e8
set ifFrequency 1e8
set rfFrequency 5.8e9
set loFrequency 5.7e9
set collectorCurrent {@q.xdut.xcore.xq1.qnpn13g2[ic] + @q.xdut.xcore.xq4.qnpn13g2[ic] - @q.xdut.xcore.xq2.qnpn13g2[ic] - @q.xdut.xcore.xq3.qnpn13g2[ic]}
set collectorSaves {.save @q.xdut.xcore.xq1.qnpn13g2[ic] @q.xdut.xcore.xq2.qnpn13g2[ic]
.save @q.xdut.xcore.xq3.qnpn13g2[ic] @q.xdut.xcore.xq4.qnpn13g2[ic]}

# DECKS
# The whole chain on transistors, under the conversion bench's ports
proc chain_deck {title body} {
    global env root
    return "* $title
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include [file join $root cells comet_mixer.spice]
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
xdut vdd 0 rf lop lon if_out comet_mixer
.include [file join $root benches ports.inc]

$body
.end
"
}

# The Verilog-A model alone, under the same ports. Its decks run at reltol=1e-6, because at 1e-4
# the 1.28 V output level leaves 0.1 dB of scatter on the small-signal gain that the P1dB is taken from.
proc model_deck {title card body} {
    global root osdi
    set control "pre_osdi $osdi\n"
    return "* $title
.option method=gear reltol=1e-6
.model comet $card
ndut rf lop lon if_out comet
.include [file join $root benches ports.inc]

[string map [list PRE_OSDI $control] $body]
.end
"
}

# One ngspice run in the corner's folder (deck::start and deck::finish), started in the background
# by launch. CONTROL_SETUP in a deck stands for its one thread and the wrdata format that the
# readers expect.
proc launch {name text} {
    global dir
    set setup "set num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=9"
    deck::start $dir $name [string map [list CONTROL_SETUP $setup] $text]
}

proc simulate {name text} {
    deck::finish [launch $name $text]
}

# Transient window of one run, the last whole IF periods cut exactly: dict with time and each named
# vector. ngspice saves its first point up to a step after the start time, which at 4 ps steps is
# 0.02 of an RF period, so every run starts saving 0.1 ns ahead of its window.
proc window {name vectors periods} {
    global dir ifFrequency
    set columns [fit::read_columns [file join $dir $name.txt] [list time {*}$vectors] 100]
    set times [dict get $columns time]
    set stop [lindex $times end]
    set start [expr {$stop - $periods/$ifFrequency}]
    if {[lindex $times 0] > $start} {
        error "$name.txt starts at [lindex $times 0] s, after its window's start at $start s"
    }
    set cut [dict create]
    foreach vector $vectors {
        lassign [fit::slice $times [dict get $columns $vector] $start $stop] sliceTimes sliceValues
        dict set cut $vector $sliceValues
    }
    dict set cut time $sliceTimes
    return $cut
}

proc fourier_of {columns vector frequency} {
    return [fit::amplitude [dict get $columns time] [dict get $columns $vector] $frequency]
}

# A drive that did not take repeats the run before, 4 dB or more off its step. The input's own
# nonlinearity moves the RF pin by some tenths of a dB at large levels, so a step may miss by 1 dB.
proc expect_steps {what levels amplitudes} {
    foreach level0 [lrange $levels 0 end-1] level1 [lrange $levels 1 end] \
            amplitude0 [lrange $amplitudes 0 end-1] amplitude1 [lrange $amplitudes 1 end] {
        set miss [expr {20*log10($amplitude1/$amplitude0) - ($level1 - $level0)}]
        if {abs($miss) > 1} {
            error "$what from $level0 to $level1 dB misses its step by [format %.2f $miss] dB"
        }
    }
}

proc say {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc run_bench {} {
    global env root dir osdi rfLevels loLevels loNominal rfSmall sweepLevels fitTone compareTone
    global toneSpacing envelopeCorner ifFrequency rfFrequency loFrequency collectorCurrent collectorSaves

    # TWO TONES
    # The longest deck, and it needs nothing from the others, so it runs beside them from the start.
    # Both runs read if_out and settle for 25 ns, then run 1 ns past the 50 ns window for the level's
    # drift to be taken out. At -30 dBm the products lie 50 to 60 dB under the tones, a fraction of a
    # millivolt on the output level, so that run takes reltol 1e-5. Steps of 4 ps move the intercepts
    # by 0.02 dB against 2 ps.
    set control ""
    foreach level [list $fitTone $compareTone] tolerance {1e-5 1e-4} {
        append control "alterparam ptone=$level\nreset\noption reltol=$tolerance\ntran 1p 76n 25n 4p\n"
        append control "let idiff = $collectorCurrent\nlet vcollector = v(xdut.ifp) - v(xdut.ifn)\n"
        append control "wrdata tones_[expr {abs($level)}].txt v(rf) v(if_out) idiff vcollector\n"
    }
    set twoTone [launch two_tone [chain_deck "transistor chain, two tones at 5.80 and 5.82 GHz" ".include [file join $root benches two_tone.inc]
.param ptone=$fitTone
.save v(rf) v(if_out) v(xdut.ifp) v(xdut.ifn)
$collectorSaves

.control
CONTROL_SETUP
$control.endc"]]

    # RF PORT
    simulate rf_port [chain_deck "rf port at 5.8 GHz, LO ports terminated" {.param rf_on=0 lo_on=0 rf_ac=1

.control
CONTROL_SETUP
ac lin 1 5.8g 5.8g
let share = mag(v(rf)/v(rfs))
wrdata rf_port.txt share
.endc}]
    set share [lindex [dict get [fit::read_columns [file join $dir rf_port.txt] {frequency share} 1] share] 0]
    set rin [fit::port_resistance $share 1.0]

    # IF PATH, SMALL SIGNAL
    simulate if_ac [chain_deck "IF path, differential current at the quad collectors to if_out" {.param rf_on=0 lo_on=0
iqp xdut.ifp 0 dc 0 ac 0.5
iqn xdut.ifn 0 dc 0 ac 0.5 180

.control
CONTROL_SETUP
ac dec 20 1meg 3g
let real_part = real(v(if_out))
let imaginary_part = imag(v(if_out))
wrdata if_ac.txt real_part imaginary_part
ac lin 3 100meg 140meg
let collector = mag(v(xdut.ifp) - v(xdut.ifn))
wrdata collector_ac.txt collector
.endc}]
    set columns [fit::read_columns [file join $dir if_ac.txt] {frequency real_part imaginary_part} 20]
    lassign [fit::pole_fit [dict get $columns frequency] [dict get $columns real_part] \
        [dict get $columns imaginary_part] $ifFrequency] zt fp
    set ifGain [expr {abs($zt)/sqrt(1 + ($ifFrequency/$fp)**2)}]
    set columns [fit::read_columns [file join $dir collector_ac.txt] {frequency collector} 3]
    lassign [dict get $columns frequency] lowerFrequency upperFrequency
    if {abs($lowerFrequency - 100e6) > 1 || abs($upperFrequency - 120e6) > 1} {
        error "collector_ac.txt holds $lowerFrequency and $upperFrequency Hz, not 100 and 120 MHz"
    }
    lassign [dict get $columns collector] collectorLower collectorUpper

    # IF PATH, LARGE SWING
    # Drives give linear swings of 0.3 to 1.5 V at if_out, across the amplifier's limit.
    set drives [lmap swing {0.3 0.6 0.9 1.2 1.5} {expr {$swing/$ifGain}}]
    set control ""
    foreach drive $drives index {1 2 3 4 5} {
        append control "alterparam idrive=$drive\nreset\nrun\nwrdata if_swing_$index.txt v(if_out)\n"
    }
    simulate if_swing [chain_deck "IF path, large 100 MHz swings from the quad collectors" ".param rf_on=0 lo_on=0 idrive=0
iqp xdut.ifp 0 dc 0 sin(0 {idrive/2} 100meg)
iqn xdut.ifn 0 dc 0 sin(0 {-idrive/2} 100meg)

* Two IF periods after 20 ns of settling
.tran 10p 40n 19.9n 20p
.save v(if_out)

.control
CONTROL_SETUP
$control.endc"]
    set swings {}
    foreach index {1 2 3 4 5} {
        lappend swings [fourier_of [window if_swing_$index {v(if_out)} 2] v(if_out) $ifFrequency]
    }
    # Past the limit the swing may even fall as the output level moves, so only the two smallest
    # drives, both linear, show that each drive took.
    expect_steps "the IF drive" {0 6.0206} [lrange $swings 0 1]
    lassign [fit::limit_fit $drives $swings $ifGain] vsat nout

    # ONE TONE
    # The -30 dBm run takes the conversion bench's window, one IF period after 30 ns of settling, and
    # serves both the comparison and the fit. It keeps steps of 2 ps: the fit takes g5 and the limit
    # from gains a few hundredths of a dB apart, and at 4 ps the fitted IIP3 moved by 1.2 dB at tt.
    # The other levels settle for 15 ns, which holds the IF current within 0.1% of its value after
    # 30 ns, and take steps of 4 ps, as the two-tone runs do, which halves their time.
    set control ""
    set runs [list [list rf $rfSmall $loNominal 29.9n 40n 2p]]
    foreach level [lrange $rfLevels 1 end] {
        lappend runs [list rf $level $loNominal 14.9n 25n 4p]
    }
    foreach level $loLevels {
        lappend runs [list lo $rfSmall $level 14.9n 25n 4p]
    }
    foreach run $runs {
        lassign $run kind rfLevel loLevel saving stop step
        append control "alterparam prf=$rfLevel\nalterparam plo=$loLevel\nreset\ntran 1p $stop $saving $step\n"
        append control "let idiff = $collectorCurrent\n"
        append control "wrdata ${kind}_[expr {abs($kind eq "rf" ? $rfLevel : $loLevel)}].txt v(rf) v(lop) v(lon) v(if_out) idiff\n"
    }
    simulate levels [chain_deck "quad IF current at RF and LO levels" ".param prf=$rfSmall plo=$loNominal
.save v(rf) v(lop) v(lon) v(if_out)
$collectorSaves

.control
CONTROL_SETUP
$control.endc"]

    set vectors {v(rf) v(lop) v(lon) v(if_out) idiff}
    set rfPin {}
    set rfCurrent {}
    foreach level $rfLevels {
        set columns [window rf_[expr {abs($level)}] $vectors 1]
        lappend rfPin [fourier_of $columns v(rf) $rfFrequency]
        lappend rfCurrent [fourier_of $columns idiff $ifFrequency]
        if {$level == $rfSmall} {
            set nominal $columns
        }
    }
    expect_steps "the RF pin" $rfLevels $rfPin

    set loPin {}
    set loCurrent {}
    foreach level [list {*}$loLevels $loNominal] {
        set columns [expr {$level == $loNominal ? $nominal : [window lo_[expr {abs($level)}] $vectors 1]}]
        set drive [lmap p [dict get $columns v(lop)] n [dict get $columns v(lon)] {expr {$p - $n}}]
        lappend loPin [fit::amplitude [dict get $columns time] $drive $loFrequency]
        lappend loCurrent [fourier_of $columns idiff $ifFrequency]
    }
    expect_steps "the LO pins" [list {*}$loLevels $loNominal] $loPin

    deck::finish $twoTone

    set transistor [dict create]
    set collectors [dict create]
    set collectorTones [dict create]
    foreach level [list $fitTone $compareTone] {
        set columns [fit::read_columns [file join $dir tones_[expr {abs($level)}].txt] {time v(rf) v(if_out) idiff vcollector} 1000]
        set times [dict get $columns time]
        dict set transistor $level [fit::two_tone_intercepts $times [dict get $columns v(if_out)] $level]
        dict set collectors $level [fit::two_tone_intercepts $times [dict get $columns idiff] $level]
        lassign [fit::periodic_window $times [dict get $columns vcollector] 50e-9] windowTimes values
        dict set collectorTones $level [list [fit::amplitude $windowTimes $values 100e6] [fit::amplitude $windowTimes $values 120e6]]
        if {$level != $fitTone} {
            continue
        }
        lassign [fit::periodic_window $times [dict get $columns v(rf)] 50e-9] windowTimes values
        set toneAmplitude [expr {([fit::amplitude $windowTimes $values 5.80e9] + [fit::amplitude $windowTimes $values 5.82e9])/2}]
        lassign [fit::periodic_window $times [dict get $columns idiff] 50e-9] windowTimes values
        foreach name {lower upper product upperProduct} frequency {100e6 120e6 80e6 140e6} {
            lassign [fit::fourier $windowTimes $values $frequency] $name ${name}Phase
        }
        set products [list [expr {$product/$lower}] [fit::product_phase $lowerPhase $upperPhase $productPhase] \
            [expr {$upperProduct/$upper}] [fit::product_phase $upperPhase $lowerPhase $upperProductPhase]]
    }

    # IF AMPLIFIER ALONE
    # Two IF tones of currents into the quad collectors, LO and RF off, sized for the collector
    # voltages that each two-tone run made there, so that the amplifier's own products can be set
    # against the chain's at the same swing.
    set control ""
    foreach level [list $fitTone $compareTone] {
        lassign [dict get $collectorTones $level] lowerVolts upperVolts
        append control [format "alterparam ilower=%.6g\nalterparam iupper=%.6g\nreset\ntran 1p 76n 25n 20p\n" \
            [expr {$lowerVolts/$collectorLower}] [expr {$upperVolts/$collectorUpper}]]
        append control "wrdata if_tones_[expr {abs($level)}].txt v(if_out)\n"
    }
    simulate if_tones [chain_deck "IF amplifier alone, two IF tones into the quad collectors" ".param rf_on=0 lo_on=0 ilower=0 iupper=0
iqp1 xdut.ifp 0 dc 0 sin(0 {ilower/2} 100meg)
iqn1 xdut.ifn 0 dc 0 sin(0 {-ilower/2} 100meg)
iqp2 xdut.ifp 0 dc 0 sin(0 {iupper/2} 120meg)
iqn2 xdut.ifn 0 dc 0 sin(0 {-iupper/2} 120meg)
.save v(if_out)

.control
CONTROL_SETUP
option reltol=1e-6
$control.endc"]
    set amplifier [dict create]
    foreach level [list $fitTone $compareTone] {
        set columns [fit::read_columns [file join $dir if_tones_[expr {abs($level)}].txt] {time v(if_out)} 1000]
        dict set amplifier $level [fit::two_tone_intercepts [dict get $columns time] [dict get $columns v(if_out)] $level]
    }

    # FIT
    set rlo [fit::port_resistance [expr {[lindex $loPin end]/2}] [fit::source_amplitude $loNominal]]
    lassign [fit::fundamental_fit $loPin $loCurrent] scale vsw
    set switching [fit::tanh_fundamental [expr {[lindex $loPin end]/$vsw}]]
    set rfFundamental [lmap current $rfCurrent {expr {2*$current/$switching}}]
    set stage [fit::stage_fit $rfPin $rfFundamental $toneAmplitude $products $toneSpacing $envelopeCorner 5.80e9]
    dict with stage {}
    set vout [fit::mean [dict get $nominal time] [dict get $nominal v(if_out)]]

    set parameters [list rin $rin rlo $rlo gm $g1 g3 $g3 g5 $g5 ge $ge gq $gq fenv $envelopeCorner isat $isat nin $nin \
        vsw $vsw zt $zt fp $fp vsat $vsat nout $nout vout $vout]
    set text ""
    foreach {name value} $parameters {
        append text [format "%s %.6g\n" $name $value]
    }
    fileutil::writeFile [file join $dir model_params.txt] $text
    set card "comet_mixer"
    foreach {name value} $parameters {
        append card [format " %s=%.6g" $name $value]
    }

    # MODEL LEVEL SWEEP
    set control ""
    foreach level $sweepLevels {
        append control "alterparam prf=$level\nreset\nrun\nwrdata sweep_[expr {abs($level)}].txt v(rf) v(if_out)\n"
    }
    simulate sweep [model_deck "model chain, RF level sweep" $card ".param prf=-40
.tran 1p 40n 29.9n 2p

.control
PRE_OSDI
CONTROL_SETUP
$control.endc"]

    set gains {}
    foreach level $sweepLevels {
        set columns [window sweep_[expr {abs($level)}] {v(rf) v(if_out)} 1]
        lappend gains [expr {20*log10([fourier_of $columns v(if_out) $ifFrequency]/[fourier_of $columns v(rf) $rfFrequency])}]
    }
    set chainGains {}
    foreach {run saved} [list rf_30 $vectors rf_16 $vectors] {
        set columns [window $run $saved 1]
        lappend chainGains [expr {20*log10([fourier_of $columns v(if_out) $ifFrequency]/[fourier_of $columns v(rf) $rfFrequency])}]
    }
    set p1db [fit::p1db $sweepLevels $gains]

    # MODEL TWO TONES
    # The transistor runs' tones, window and guard, on the model
    set control ""
    foreach level [list $fitTone $compareTone] {
        append control "alterparam ptone=$level\nreset\nrun\nwrdata model_tones_[expr {abs($level)}].txt v(if_out)\n"
    }
    simulate model_tones [model_deck "model chain, two tones at 5.80 and 5.82 GHz" $card ".include [file join $root benches two_tone.inc]
.param ptone=$compareTone
.tran 1p 76n 25n 4p

.control
PRE_OSDI
CONTROL_SETUP
$control.endc"]
    set model [dict create]
    foreach level [list $fitTone $compareTone] {
        set columns [fit::read_columns [file join $dir model_tones_[expr {abs($level)}].txt] {time v(if_out)} 1000]
        dict set model $level [fit::two_tone_intercepts [dict get $columns time] [dict get $columns v(if_out)] $level]
    }

    # OUTPUT
    set text "# pin_dbm gain_db\n"
    foreach level $sweepLevels gain $gains {
        append text [format "%d %.4f\n" $level $gain]
    }
    fileutil::writeFile [file join $dir model_sweep.txt] $text
    set text "# pin_dbm gain_db\n"
    foreach level {-30 -16} gain $chainGains {
        append text [format "%d %.4f\n" $level $gain]
    }
    fileutil::writeFile [file join $dir chain_points.txt] $text

    puts "Fitted at $env(SIGNOFF_CORNER) from transistor runs of the chain (mixer_core extracted):"
    foreach {name value} $parameters {
        say $name $value
    }
    foreach term $unfixed {
        puts "$term: not fixed by the runs, left at its neutral value"
    }
    puts [format "Two tones of %d dBm at the quad collectors: products %.4g and %.4g of their tones, at %.1f and %.1f deg" \
        $fitTone [lindex $products 0] [lindex $products 2] [expr {[lindex $products 1]*180/acos(-1)}] \
        [expr {[lindex $products 3]*180/acos(-1)}]]
    set modelSmall [lindex $gains [lsearch -exact $sweepLevels -30]]
    set modelLarge [lindex $gains [lsearch -exact $sweepLevels -16]]
    say gain_transistor_db [lindex $chainGains 0]
    say gain_model_db $modelSmall
    say gain_error_db [expr {$modelSmall - [lindex $chainGains 0]}]
    puts "Gain at -16 dBm, a check of the compression the model predicts:"
    say gain_transistor_16_db [lindex $chainGains 1]
    say gain_model_16_db $modelLarge

    set fit [expr {abs($fitTone)}]
    set compare [expr {abs($compareTone)}]
    foreach {who figures} [list transistor $transistor model $model collectors $collectors] {
        puts "Two tones, $who, lower (80 MHz) and upper (140 MHz) product:"
        foreach key {iip3 iip3_upper} side {lower upper} amplitude {product upper_product} {
            set small [dict get $figures $fitTone $key]
            set large [dict get $figures $compareTone $key]
            say iip3_${side}_${who}_${fit}_dbm $small
            say iip3_${side}_${who}_${compare}_dbm $large
            say slope_${side}_${who}_db_per_db [expr {20*log10([dict get $figures $compareTone $amplitude]/[dict get $figures $fitTone $amplitude])/($compareTone - $fitTone)}]
        }
    }
    puts "IF amplifier alone at the collectors' two-tone swing, against the chain at if_out:"
    set margins {}
    foreach level [list $fitTone $compareTone] {
        foreach amplitude {product upper_product} tone {lower upper} side {lower upper} {
            set own [dict get $amplifier $level $amplitude]
            set margin [expr {20*log10([dict get $transistor $level $amplitude]/$own)}]
            lappend margins $margin
            say if_amp_${side}_[expr {abs($level)}]_dbc [expr {20*log10($own/[dict get $amplifier $level $tone])}]
            say if_amp_margin_${side}_[expr {abs($level)}]_db $margin
        }
    }
    foreach amplitude {product upper_product} side {lower upper} tone {lower upper} {
        set rise [expr {20*log10([dict get $amplifier $compareTone $amplitude]/[dict get $amplifier $fitTone $amplitude])}]
        set swing [expr {20*log10([dict get $amplifier $compareTone $tone]/[dict get $amplifier $fitTone $tone])}]
        say if_amp_slope_${side}_db_per_db [expr {$rise/$swing}]
    }
    say if_amp_margin_db [tcl::mathfunc::min {*}$margins]

    puts "Rows: the worse product at $fitTone dBm a tone; the model's error on each product at $compareTone dBm:"
    say iip3_transistor_dbm [expr {min([dict get $transistor $fitTone iip3], [dict get $transistor $fitTone iip3_upper])}]
    say iip2_transistor_dbm [dict get $transistor $compareTone iip2]
    puts "From the Verilog-A model alone:"
    say p1db_dbm $p1db
    say iip3_dbm [expr {min([dict get $model $fitTone iip3], [dict get $model $fitTone iip3_upper])}]
    say iip3_error_lower_db [expr {[dict get $model $compareTone iip3] - [dict get $transistor $compareTone iip3]}]
    say iip3_error_upper_db [expr {[dict get $model $compareTone iip3_upper] - [dict get $transistor $compareTone iip3_upper]}]
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "error: $name is not set; the bench runs under signoff"
        exit 1
    }
}
set dir $env(SIGNOFF_DIR)
set osdi [file join $root build model comet_mixer.osdi]
if {![file readable $osdi]} {
    puts stderr "error: no compiled model $osdi; make model builds it"
    exit 1
}
set started [clock seconds]
if {[catch run_bench message]} {
    deck::stop_all
    puts stderr "error: $message"
    exit 1
}
puts [format "model bench took %.1f minutes, two ngspice runs at a time at most, against the 30 minutes that CI aims at" [expr {([clock seconds] - $started)/60.0}]]
