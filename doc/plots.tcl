#!/usr/bin/env tclsh
package require csv

namespace eval plots {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable colors {black blue red dark-green dark-orange purple}
    variable points {7 5 9 11 13}
}

# INPUT FILES
proc plots::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Plain decimals only: ngspice can print nan or inf, which gnuplot would skip in silence.
proc plots::require_number {value where} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$where: '$value' is not a number"
    }
    return $value
}

# Corners of a limits file: dict name -> {temp T vdd V}, in the file's order
proc plots::read_corners {path} {
    set corners [dict create]
    set current {}
    set inCorner 0
    set number 0
    set lines [split [read_text $path] \n]
    lappend lines {[end]}
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inCorner} {
                foreach key {name temp vdd} {
                    if {![dict exists $current $key]} {
                        error "$path: a corner ending before line $number has no $key"
                    }
                }
                dict set corners [dict get $current name] \
                    [dict create temp [dict get $current temp] vdd [dict get $current vdd]]
            }
            set inCorner [expr {$line eq {[[corner]]}}]
            set current {}
            continue
        }
        if {!$inCorner || ![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        switch -- $key {
            name {
                if {![regexp {^"([^"]+)"$} $value -> value]} {
                    error "$path:$number: corner name $value is not a quoted string"
                }
                dict set current name $value
            }
            temp - vdd {
                dict set current $key [require_number $value "$path:$number"]
            }
        }
    }
    if {[dict size $corners] == 0} {
        error "$path: no \[\[corner\]\]"
    }
    return $corners
}

# Rows of values.csv: list of {row where value unit netlist}
proc plots::read_values {path} {
    set lines [split [string trimright [read_text $path] \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: header is '[lindex $lines 0]'"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        # A sigma row quotes its where field, which holds a comma.
        if {![csv::iscomplete $line]} {
            error "$path:$number: open quote in '$line'"
        }
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$path:$number: [llength $fields] fields in '$line'"
        }
        lassign $fields row where value unit netlist
        require_number $value "$path:$number"
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        error "$path: no rows"
    }
    return $rows
}

# Columns of numbers, an optional header line of their names, # for comments
proc plots::read_columns {path names {minimum 2}} {
    set rows {}
    set number 0
    set headerAllowed 1
    foreach line [split [read_text $path] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        if {$headerAllowed && $words eq $names} {
            set headerAllowed 0
            continue
        }
        set headerAllowed 0
        if {[llength $words] != [llength $names]} {
            error "$path:$number: [llength $words] columns, expected [llength $names] ($names)"
        }
        foreach word $words {
            require_number $word "$path:$number"
        }
        lappend rows $words
    }
    if {[llength $rows] < $minimum} {
        error "$path: [llength $rows] data lines, at least $minimum needed"
    }
    return $rows
}

# A curve must run forward in its first column, or gnuplot draws it folded
proc plots::read_curve {path names} {
    set rows [read_columns $path $names 2]
    set previous {}
    foreach row $rows {
        set x [lindex $row 0]
        if {$previous ne "" && $x <= $previous} {
            error "$path: [lindex $names 0] $x does not follow $previous"
        }
        set previous $x
    }
    return $rows
}

# POINTS
# A point is {corner temp vdd}; a bare corner stands at its own temp and vdd.
proc plots::own_point {corner corners} {
    if {![dict exists $corners $corner]} {
        error "unknown corner '$corner'"
    }
    return [list $corner [dict get $corners $corner temp] [dict get $corners $corner vdd]]
}

proc plots::where_point {where corners} {
    set words [regexp -all -inline {\S+} $where]
    lassign [own_point [lindex $words 0] $corners] corner temp vdd
    foreach word [lrange $words 1 end] {
        if {![regexp {^(temp|vdd)=(.+)$} $word -> key value]} {
            error "'$where': cannot read '$word'"
        }
        set $key [require_number $value "'$where'"]
    }
    return [list $corner $temp $vdd]
}

# Run folder names: tt, or fast_hot_temp_-40_vdd_3.0
proc plots::folder_point {name corners} {
    set corner ""
    foreach known [dict keys $corners] {
        if {($name eq $known || [string match ${known}_* $name])
                && [string length $known] > [string length $corner]} {
            set corner $known
        }
    }
    if {$corner eq ""} {
        error "run folder '$name' names no known corner"
    }
    lassign [own_point $corner $corners] corner temp vdd
    set rest [string range $name [string length $corner] end]
    if {$rest eq ""} {
        return [list $corner $temp $vdd]
    }
    set parts [split [string range $rest 1 end] _]
    if {[llength $parts] % 2} {
        error "run folder '$name': cannot read '$rest'"
    }
    foreach {key value} $parts {
        if {$key ni {temp vdd}} {
            error "run folder '$name': unknown key '$key'"
        }
        set $key [require_number $value "run folder '$name'"]
    }
    return [list $corner $temp $vdd]
}

proc plots::point_label {point} {
    lassign $point corner temp vdd
    return "$corner $temp C $vdd V"
}

# SERIES
# Gain rows as lines of one corner and supply: list of {corner vdd {{temp gain} ...}}
proc plots::gain_series {rows corners} {
    set found [dict create]
    foreach row $rows {
        lassign $row name where value
        if {$name ne "gain"} {
            continue
        }
        lassign [where_point $where $corners] corner temp vdd
        set key [list $corner [expr {double($vdd)}]]
        set temp [expr {double($temp)}]
        if {[dict exists $found $key $temp] && [dict get $found $key $temp] != $value} {
            error "two gain figures at [point_label [list $corner $temp $vdd]]"
        }
        dict set found $key $temp $value
    }
    if {[dict size $found] == 0} {
        error "no gain rows"
    }
    set series {}
    foreach corner [dict keys $corners] {
        set keys [lsort -real -index 1 [lsearch -all -inline -index 0 -exact [dict keys $found] $corner]]
        foreach key $keys {
            set line {}
            foreach temp [lsort -real [dict keys [dict get $found $key]]] {
                lappend line [list $temp [dict get $found $key $temp]]
            }
            lappend series [list $corner [lindex $key 1] $line]
        }
    }
    return $series
}

# Run folders of the gain rows: "fast_hot temp=-40 vdd=3.0" ran in fast_hot_temp_-40_vdd_3.0
proc plots::gain_folders {rows} {
    set names {}
    foreach row $rows {
        lassign $row name where
        if {$name eq "gain"} {
            lappend names [string map {" " _ = _} $where]
        }
    }
    return [lsort -unique $names]
}

# The points of one bench's run folders: dict point -> folder, at the lowest supply if asked
proc plots::bench_folders {benchDir corners {lowestSupply 0}} {
    if {![file isdirectory $benchDir]} {
        error "no run folder $benchDir"
    }
    set found [dict create]
    foreach folder [lsort [glob -nocomplain -type d -directory $benchDir *]] {
        dict set found [folder_point [file tail $folder] $corners] $folder
    }
    if {[dict size $found] == 0} {
        error "no runs in $benchDir"
    }
    if {$lowestSupply} {
        set lowest [lindex [lsort -real [lmap point [dict keys $found] {lindex $point 2}]] 0]
        set found [dict filter $found script {point folder} {expr {[lindex $point 2] == $lowest}}]
    }
    set ordered [dict create]
    foreach corner [dict keys $corners] {
        set points [lsearch -all -inline -index 0 -exact [dict keys $found] $corner]
        foreach point [lsort -real -index 1 [lsort -real -index 2 $points]] {
            dict set ordered $point [dict get $found $point]
        }
    }
    return $ordered
}

# RUN LABELS
proc plots::display_path {path} {
    set parts [file split [file normalize $path]]
    set index [lsearch -exact $parts build]
    if {$index >= 0} {
        return [file join {*}[lrange $parts $index end]]
    }
    return $path
}

proc plots::run_label {run bench} {
    set report [file join $run report.json]
    if {[file exists $report]} {
        if {![regexp {\n "name": "([^"]+)"} [read_text $report] -> name]} {
            error "$report: no top-level name"
        }
        set command "signoff run signoff/$name.toml"
    } else {
        set command "signoff sim"
    }
    return "[display_path $run] ($command), $bench bench"
}

# The netlist of one run folder: which blocks ran extracted and which as schematics
proc plots::netlist_label {folders} {
    set labels {}
    foreach folder $folders {
        set extracted {}
        set schematic {}
        set previous ""
        foreach line [split [read_text [file join $folder cells.spice]] \n] {
            if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> cell]} {
                if {[string match "* extracted *" $previous]} {
                    lappend extracted $cell
                } else {
                    lappend schematic $cell
                }
            }
            set previous $line
        }
        if {[llength $extracted] + [llength $schematic] == 0} {
            error "$folder/cells.spice: no subcircuit"
        }
        set label {}
        if {[llength $extracted]} {
            lappend label "[join $extracted {, }] extracted"
        }
        if {[llength $schematic]} {
            lappend label "[join $schematic {, }] schematic"
        }
        lappend labels [join $label "; "]
    }
    set labels [lsort -unique $labels]
    if {[llength $labels] != 1} {
        error "the runs of one plot used different netlists: [join $labels { | }]"
    }
    return [lindex $labels 0]
}

# GNUPLOT
proc plots::style {index list} {
    return [lindex $list [expr {$index % [llength $list]}]]
}

proc plots::datablock {name rows} {
    set text "\$$name << EOD\n"
    foreach row $rows {
        append text [join $row " "] \n
    }
    return [append text "EOD\n"]
}

proc plots::header {output title xlabel ylabel} {
    return [join [list \
        "set terminal png size 640,400 noenhanced font ',9'" \
        "set output '$output'" \
        "set title \"[string map [list \" ' \n \\n] $title]\"" \
        "set xlabel '$xlabel'" \
        "set ylabel '$ylabel'" \
        "set grid" \
        "set key outside right top" \
        ""] \n]
}

proc plots::gain_script {run corners output} {
    variable colors
    variable points
    set rows [read_values [file join $run spec values.csv]]
    set series [gain_series $rows $corners]

    set folders [lmap name [gain_folders $rows] {file join $run spec conversion $name}]
    set title "Conversion gain, RF 5.8 GHz to IF 100 MHz\n[run_label $run conversion]\n[netlist_label $folders]"
    set script [header $output $title "temperature (C)" "conversion gain (dB)"]
    append script "set xrange \[-50:135\]\n"

    set supplies [lsort -unique -real [lmap line $series {lindex $line 1}]]
    set plots {}
    set index 0
    foreach line $series {
        lassign $line corner vdd data
        append script [datablock gain$index $data]
        set color [style [lsearch -exact [dict keys $corners] $corner] $colors]
        set which [lsearch -exact -real $supplies $vdd]
        lappend plots "\$gain$index using 1:2 with linespoints lc rgb '$color' pt [style $which $points]\
            title '$corner [format %.1f $vdd] V'"
        incr index
    }
    return [append script "plot [join $plots {, }]\n"]
}

proc plots::s11_script {run corners output} {
    variable colors
    variable points
    set folders [bench_folders [file join $run spec s11] $corners 1]

    set supply [lindex [dict keys $folders] 0 2]
    set title "S11 at the rf pin, 50 ohm, vdd [format %.1f $supply] V\n[run_label $run s11]\n[netlist_label [dict values $folders]]"
    set script [header $output $title "frequency (GHz)" "S11 (dB)"]
    append script "set autoscale xfix\n"

    set temperatures [lsort -unique -real [lmap point [dict keys $folders] {lindex $point 1}]]
    set plots {}
    set index 0
    dict for {point folder} $folders {
        lassign $point corner temp
        append script [datablock s11_$index [read_curve [file join $folder s11_curve.txt] {frequency s11}]]
        set color [style [lsearch -exact [dict keys $corners] $corner] $colors]
        set which [lsearch -exact -real $temperatures $temp]
        lappend plots "\$s11_$index using (\$1/1e9):2 with linespoints pi 6 lc rgb '$color'\
            pt [style $which $points] title '$corner [format %g $temp] C'"
        incr index
    }
    return [append script "plot [join $plots {, }]\n"]
}

proc plots::compression_script {run corners output} {
    variable colors
    set folders [bench_folders [file join $run spec model] $corners]

    set chain "transistor chain"
    set netlisted 1
    foreach folder [dict values $folders] {
        if {![file exists [file join $folder cells.spice]]} {
            set netlisted 0
        }
    }
    if {$netlisted} {
        append chain " ([netlist_label [dict values $folders]])"
    }
    set title "Conversion gain against RF input power\n[run_label $run model]\nlines: Verilog-A model; points: $chain"
    set script [header $output $title "RF input power (dBm)" "conversion gain (dB)"]
    append script "set autoscale xfix\n"

    set plots {}
    set index 0
    dict for {point folder} $folders {
        set name [expr {[file tail $folder] eq [lindex $point 0] ? [lindex $point 0] : [point_label $point]}]
        append script [datablock model$index [read_curve [file join $folder model_sweep.txt] {pin_dbm gain_db}]]
        append script [datablock chain$index [read_columns [file join $folder chain_points.txt] {pin_dbm gain_db} 1]]
        set color [style $index $colors]
        lappend plots "\$model$index using 1:2 with lines lc rgb '$color' title '$name model'"
        lappend plots "\$chain$index using 1:2 with points lc rgb '$color' pt 7 title '$name chain'"
        incr index
    }
    return [append script "plot [join $plots {, }]\n"]
}

# A PNG is renamed into place only after gnuplot finished it.
proc plots::render {script output} {
    set partial $output.part
    set script [string map [list "set output '$output'" "set output '$partial'"] $script]
    if {[catch {exec gnuplot << $script > /dev/null} message]} {
        file delete -force $partial
        error "gnuplot failed for $output: $message"
    }
    if {![file exists $partial] || [file size $partial] == 0} {
        error "gnuplot wrote no $output"
    }
    file rename -force $partial $output
}

# MAIN
proc plots::main {arguments} {
    variable root
    set outDir [file join $root doc]
    if {[lindex $arguments 0] eq "--out"} {
        set outDir [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] < 1} {
        error "usage: tclsh doc/plots.tcl ?--out FOLDER? RUN_FOLDER ?gain? ?s11? ?compression?"
    }
    set run [lindex $arguments 0]
    set kinds [lrange $arguments 1 end]
    if {[llength $kinds] == 0} {
        set kinds {gain s11 compression}
    }
    if {![file isdirectory [file join $run spec]]} {
        error "$run holds no spec folder of a sign-off run"
    }
    if {![file isdirectory $outDir] || ![file writable $outDir]} {
        error "cannot write into $outDir"
    }
    set corners [read_corners [file join $root signoff mixer.limits.toml]]
    set files {gain gain_temperature.png s11 s11_frequency.png compression compression.png}

    # Every script is built before any PNG is written, so one bad input leaves every plot as it was.
    set scripts {}
    foreach kind $kinds {
        if {![dict exists $files $kind]} {
            error "unknown plot '$kind'"
        }
        set output [file join $outDir [dict get $files $kind]]
        lappend scripts $output [${kind}_script $run $corners $output]
    }
    foreach {output script} $scripts {
        render $script $output
        puts "wrote $output"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
