# Joins the fingers of each MOS in a netlist that the sign-off extracted, and drops MOS and HBT
# dummies whose terminals are all on one net. Magic writes every finger as a MOS of its own, which made each chain
# run six to nine times slower; the joined device keeps the layout's junction areas and perimeters.
# A coupling capacitor under THRESHOLD farads, if one is given, is moved to ground at both of its ends,
# which keeps each net's total.
# Usage: tclsh layout/fingers.tcl EXTRACTED JOINED ?THRESHOLD?

package require fileutil

lassign $argv source target threshold
if {$source eq "" || $target eq "" || ($threshold ne "" && ![string is double -strict $threshold])} {
    puts stderr "usage: tclsh layout/fingers.tcl EXTRACTED JOINED ?THRESHOLD?"
    exit 2
}

proc value {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[tgkmunpf])?$} $text -> number suffix]} {
        error "unread value '$text'"
    }
    if {![string is double -strict $number]} {
        error "unread value '$text'"
    }
    set factor [expr {$suffix eq "" ? 1.0 : [dict get $scale [string tolower $suffix]]}]
    expr {$number * $factor}
}

set lines [split [fileutil::cat $source] \n]

# FINGERS
# A finger joins the device with the same model, gate, bulk, length, finger width and pair of
# drain and source, in either order.
set output {}
set devices [dict create]
set fingers 0
set dropped 0
set grounded 0
foreach line $lines {
    set fields [regexp -all -inline {\S+} $line]
    if {$threshold ne "" && [regexp -nocase {^cw} [lindex $fields 0]]} {
        lassign $fields name first second text
        set coupling [expr {$first ni {vss 0} && $second ni {vss 0}}]
        if {$coupling && [value $text] < $threshold} {
            lappend output [list text "${name}a $first vss $text"] [list text "${name}b $second vss $text"]
            incr grounded
            continue
        }
    }
    set model [string tolower [lindex $fields 5]]
    set instance [string match -nocase x* [lindex $fields 0]]
    lassign $fields name drain gate source bulk
    set shorted [expr {$drain eq $gate && $gate eq $source && $source eq $bulk}]
    if {$instance && $shorted && [regexp {^(sg13_hv_[np]mos|npn13g2)$} $model]} {
        incr dropped
        continue
    }
    if {!$instance || ![regexp {^sg13_hv_[np]mos$} $model]} {
        lappend output [list text $line]
        continue
    }
    set parameters [dict create]
    foreach pair [lrange $fields 6 end] {
        if {![regexp {^([^=]+)=(.+)$} $pair -> key text]} {
            error "unread parameter '$pair' in: $line"
        }
        dict set parameters [string tolower $key] $text
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $parameters $key]} {
            error "no $key in: $line"
        }
    }
    set ends [lsort [list $drain $source]]
    set key [list $model $gate $bulk $ends [dict get $parameters l] [dict get $parameters w]]
    if {![dict exists $devices $key]} {
        dict set devices $key [dict create name $name drain $drain source $source parameters $parameters \
            w 0.0 ad 0.0 as 0.0 pd 0.0 ps 0.0 count 0]
        lappend output [list device $key]
    }
    set device [dict get $devices $key]
    set flipped [expr {$drain ne [dict get $device drain]}]
    foreach {sum own other} {w w w ad ad as as as ad pd pd ps ps ps pd} {
        set field [expr {$flipped ? $other : $own}]
        dict set device $sum [expr {[dict get $device $sum] + [value [dict get $parameters $field]]}]
    }
    dict incr device count
    dict set devices $key $device
    incr fingers
}

# JOINED NETLIST
set joined {}
foreach entry $output {
    lassign $entry kind line
    if {$kind eq "device"} {
        set device [dict get $devices $line]
        set parameters [dict get $device parameters]
        set extra {}
        dict for {key text} $parameters {
            if {$key ni {w l ad as pd ps ng}} {
                append extra " $key=$text"
            }
        }
        lappend joined [format "%s %s %s %s %s %s ad=%.6g as=%.6g pd=%.6g ps=%.6g w=%.6g l=%s ng=%d%s" \
            [dict get $device name] [dict get $device drain] [lindex $line 1] [dict get $device source] \
            [lindex $line 2] [lindex $line 0] [dict get $device ad] [dict get $device as] \
            [dict get $device pd] [dict get $device ps] [dict get $device w] [dict get $parameters l] \
            [dict get $device count] $extra]
    } else {
        lappend joined $line
    }
}
fileutil::writeFile $target "[join $joined \n]\n"
puts "$target: $fingers fingers joined into [dict size $devices] MOS, $dropped shorted dummies dropped, $grounded couplings grounded"
