set root [pwd]
source [file join $root benches netlist.tcl]
source [file join $root benches deck.tcl]

set blocks {bias rail lo_buffer mixer_core if_amp}

proc run_bench {} {
    global env root blocks
    set dir $env(SIGNOFF_DIR)

    # METERED TOP
    set top [file join $root cells comet_mixer.spice]
    lassign [netlist::metered $top comet_mixer $blocks {vdd vcc}] text meters
    set cells [netlist::instances [list $top]]
    fileutil::writeFile [file join $dir comet_mixer_metered.spice] $text

    set saves ""
    set control ""
    foreach meter $meters {
        lassign $meter instance net source
        append saves ".save i($source)\n"
        append control "let current_${instance}_${net}_ma = 1e3*mean(i($source))\n"
    }
    set names [lmap meter $meters {format current_%s_%s_ma {*}[lrange $meter 0 1]}]

    set deck "* supply power, LO on, RF off, each block's share
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include [file join $dir comet_mixer_metered.spice]

vdd vdd 0 {vdd}
xdut vdd 0 rf lop lon if_out comet_mixer

* PORTS, RF terminated
.include [file join $root benches ports.inc]
.param rf_on=0

* 57 LO cycles after 10 ns of settling
.tran 1p 20n 10n 2p
.save v(vdd) i(vdd)
$saves
.control
set num_threads=1
run
linearize
let supply_v = mean(v(vdd))
let power_mw = -1e3*mean(v(vdd)*i(vdd))
$control
print supply_v power_mw [join $names]
.endc
.end
"
    set log [deck::run $dir power $deck]
    set figures [deck::figures $log [list supply_v power_mw {*}$names]]
    set supply [dict get $figures supply_v]

    # SHARES
    # Blocks on vcc draw their current from vdd through the rail's pass device, so their share is
    # counted at vdd; the rail keeps what it draws beyond its output.
    set shares [dict create]
    set output 0.0
    foreach meter $meters {
        lassign $meter instance net
        set current [dict get $figures current_${instance}_${net}_ma]
        set cell [lindex [dict get $cells comet_mixer $instance] 1]
        if {$cell eq "rail" && $net eq "vcc"} {
            set output [expr {$output - $current}]
            continue
        }
        if {![dict exists $shares $cell]} {
            dict set shares $cell 0.0
        }
        dict set shares $cell [expr {[dict get $shares $cell] + $supply*$current}]
    }
    dict set shares rail [expr {[dict get $shares rail] - $supply*$output}]
    set sum 0.0
    foreach cell $blocks {
        if {![dict exists $shares $cell]} {
            error "no supply meter on $cell"
        }
        set sum [expr {$sum + [dict get $shares $cell]}]
        puts [format "share_%s_mw = %.4g" $cell [dict get $shares $cell]]
    }
    puts [format "vcc_load_ma = %.4g" $output]
    set power [dict get $figures power_mw]
    if {abs($sum - $power) > 0.01*$power} {
        error [format "the shares sum to %.3f mW, the supply gives %.3f mW" $sum $power]
    }
    puts [format "power_mw = %.6g" $power]
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "error: $name is not set; the bench runs under signoff"
        exit 1
    }
}
if {[catch run_bench message]} {
    puts stderr "error: $message"
    exit 1
}
