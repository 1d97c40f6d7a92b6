# PLOTS
package require fileutil
source [file join $root doc plots.tcl]

set scratch [file join [fileutil::tempdir] plots-tests-[pid]]
file delete -force $scratch
file mkdir $scratch

proc scratch_file {name text} {
    global scratch
    set path [file join $scratch $name]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc refused {body pattern} {
    if {![catch {uplevel 1 $body} message]} {
        error "accepted: $body"
    }
    if {![string match $pattern $message]} {
        error "refused with '$message', expected $pattern"
    }
}

set limits [scratch_file limits.toml {kind = "models"

# Corners
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow_cold"
vdd = 3.0
temp = -40

[[spec]]
name = "gain"
at = {vdd = [3.0, 3.6], temp = [-40, 125]}
}]
set corners [plots::read_corners $limits]

# CORNERS
test "plots: corners come from the limits file in its order" {
    expect {$corners eq {tt {temp 27 vdd 3.3} slow_cold {temp -40 vdd 3.0}}} "got: $corners"
}

test "plots: a corner without a supply is refused" {
    set path [scratch_file no_vdd.toml "\[\[corner\]\]\nname = \"tt\"\ntemp = 27\n\n\[\[spec\]\]\nname = \"gain\"\n"]
    refused {plots::read_corners $path} "*has no vdd*"
    refused {plots::read_corners [file join $scratch none.toml]} "cannot read*"
}

# POINTS
test "plots: a where and a run folder name give the same point" {
    set fromWhere [plots::where_point "slow_cold temp=125 vdd=3.6" $corners]
    set fromFolder [plots::folder_point slow_cold_temp_125_vdd_3.6 $corners]
    expect {$fromWhere eq {slow_cold 125 3.6}} "where: $fromWhere"
    expect {$fromFolder eq {slow_cold 125 3.6}} "folder: $fromFolder"
    expect {[plots::where_point tt $corners] eq {tt 27 3.3}} "bare where"
    expect {[plots::folder_point slow_cold $corners] eq {slow_cold -40 3.0}} "bare folder"
}

test "plots: unknown corners and keys are refused" {
    refused {plots::where_point "ff temp=27" $corners} "*unknown corner*"
    refused {plots::where_point "tt sample 9" $corners} "*cannot read*"
    refused {plots::where_point "tt temp=hot" $corners} "*not a number*"
    refused {plots::folder_point tt_temp_27_vdd $corners} "*cannot read*"
    refused {plots::folder_point tt_seed_1 $corners} "*unknown key*"
    refused {plots::folder_point fast_hot_temp_27_vdd_3.6 $corners} "*no known corner*"
}

test "plots: a folder name goes to the longest corner name, in either order" {
    foreach order {{ss ss_bcs} {ss_bcs ss}} {
        set both [dict create]
        foreach name $order {
            dict set both $name {temp 27 vdd 3.3}
        }
        set point [plots::folder_point ss_bcs_temp_125_vdd_3.0 $both]
        expect {$point eq {ss_bcs 125 3.0}} "order $order: $point"
    }
}

# GAIN
set values [scratch_file build/full/spec/values.csv [join {
    row,where,value,unit,netlist
    "gain,tt temp=125 vdd=3.6,18.7,dB,schematic"
    "s11,tt temp=125 vdd=3.6,-14.4,dB,schematic"
    "gain,tt temp=-40 vdd=3.6,19.7,dB,schematic"
    "gain_peak,tt temp=-40 vdd=3.0,25.0,dB,schematic"
    "gain,tt temp=125 vdd=3.0,18.8,dB,schematic"
    "gain,slow_cold temp=125 vdd=3.0,18.4,dB,schematic"
    "gain,tt temp=-40 vdd=3.0,19.8,dB,schematic"
    "gain,slow_cold,19.4,dB,schematic"
    {if_level_sigma,"tt, sigma of 10 samples",11.2,mV,schematic}
} \n]\n]

test "plots: gain rows become one line a corner and supply" {
    set series [plots::gain_series [plots::read_values $values] $corners]
    set expected {
        {tt 3.0 {{-40.0 19.8} {125.0 18.8}}}
        {tt 3.6 {{-40.0 19.7} {125.0 18.7}}}
        {slow_cold 3.0 {{-40.0 19.4} {125.0 18.4}}}
    }
    expect {$series eq [lmap line $expected {set line}]} "got: $series"
}

test "plots: a quoted where field keeps its comma" {
    set rows [plots::read_values $values]
    set sigma [lsearch -inline -index 0 $rows if_level_sigma]
    expect {[lindex $sigma 1] eq "tt, sigma of 10 samples" && [lindex $sigma 2] == 11.2} "got: $sigma"
}

test "plots: gain rows name their run folders" {
    set folders [plots::gain_folders [plots::read_values $values]]
    set expected {slow_cold slow_cold_temp_125_vdd_3.0 tt_temp_-40_vdd_3.0 tt_temp_-40_vdd_3.6 tt_temp_125_vdd_3.0 tt_temp_125_vdd_3.6}
    expect {$folders eq $expected} "got: $folders"
}

test "plots: two gains at one point are refused" {
    set path [scratch_file twice.csv "row,where,value,unit,netlist\ngain,slow_cold,19.4,dB,schematic\ngain,slow_cold temp=-40 vdd=3.0,19.1,dB,schematic\n"]
    refused {plots::gain_series [plots::read_values $path] $corners} "two gain figures*"
}

test "plots: a missing or garbled values.csv fails" {
    refused {plots::read_values [file join $scratch none.csv]} "cannot read*"
    set path [scratch_file header.csv "row,where,value\ngain,tt,19.4\n"]
    refused {plots::read_values $path} "*header*"
    set path [scratch_file short.csv "row,where,value,unit,netlist\ngain,tt,19.4,dB\n"]
    refused {plots::read_values $path} "*4 fields*"
    set path [scratch_file quote.csv "row,where,value,unit,netlist\nif_level_sigma,\"tt, sigma,11.2,mV,schematic\n"]
    refused {plots::read_values $path} "*open quote*"
    set path [scratch_file nan.csv "row,where,value,unit,netlist\ngain,tt,nan,dB,schematic\n"]
    refused {plots::read_values $path} "*not a number*"
    set path [scratch_file empty.csv "row,where,value,unit,netlist\n"]
    refused {plots::read_values $path} "*no rows*"
    set path [scratch_file nogain.csv "row,where,value,unit,netlist\ns11,tt,-14.8,dB,schematic\n"]
    refused {plots::gain_series [plots::read_values $path] $corners} "no gain rows"
}

# CURVES
test "plots: an s11 curve from wrdata keeps frequency first" {
    set path [scratch_file curve.txt " 5.0000000000e+09 -1.5314570935e+01 \n 5.0500000000e+09 -1.5305337888e+01 \n"]
    set rows [plots::read_curve $path {frequency s11}]
    expect {$rows eq {{5.0000000000e+09 -1.5314570935e+01} {5.0500000000e+09 -1.5305337888e+01}}} "got: $rows"
}

test "plots: a header of the column names is read once" {
    set path [scratch_file sweep.txt "pin_dbm gain_db\n-30 19.4\n-16 19.2\n"]
    expect {[plots::read_curve $path {pin_dbm gain_db}] eq {{-30 19.4} {-16 19.2}}} "sweep"
    set path [scratch_file twice.txt "pin_dbm gain_db\n-30 19.4\npin_dbm gain_db\n-16 19.2\n"]
    refused {plots::read_curve $path {pin_dbm gain_db}} "*not a number*"
    set path [scratch_file swapped.txt "gain_db pin_dbm\n19.4 -30\n19.2 -16\n"]
    refused {plots::read_curve $path {pin_dbm gain_db}} "*not a number*"
}

test "plots: a missing or garbled curve fails" {
    refused {plots::read_curve [file join $scratch none.txt] {frequency s11}} "cannot read*"
    set path [scratch_file three.txt "5e9 -15 0\n6e9 -14 0\n"]
    refused {plots::read_curve $path {frequency s11}} "*3 columns*"
    set path [scratch_file backward.txt "6e9 -14\n5e9 -15\n"]
    refused {plots::read_curve $path {frequency s11}} "*does not follow*"
    set path [scratch_file repeated.txt "5e9 -15\n5e9 -14\n"]
    refused {plots::read_curve $path {frequency s11}} "*does not follow*"
    set path [scratch_file single.txt "5e9 -15\n"]
    refused {plots::read_curve $path {frequency s11}} "*1 data lines*"
    set path [scratch_file text.txt "5e9 -15\n6e9 error\n"]
    refused {plots::read_curve $path {frequency s11}} "*not a number*"
    set path [scratch_file empty.txt ""]
    refused {plots::read_columns $path {pin_dbm gain_db} 1} "*0 data lines*"
}

# RUN FOLDERS
set extracted "* The cells of bench s11\n* mixer_core, extracted by Magic\n.subckt mixer_core a b\n.ends mixer_core\n\n* bias\n.subckt bias a b\n.ends bias\n"
foreach name {tt_temp_27_vdd_3.6 tt_temp_27_vdd_12.0 slow_cold_temp_-40_vdd_3.6 slow_cold_temp_125_vdd_3.6} {
    scratch_file build/full/spec/s11/$name/cells.spice $extracted
}

test "plots: the lowest supply is kept, whichever folder sorts first" {
    set folders [plots::bench_folders [file join $scratch build full spec s11] $corners 1]
    set points [dict keys $folders]
    expect {$points eq {{tt 27 3.6} {slow_cold -40 3.6} {slow_cold 125 3.6}}} "got: $points"
    foreach name {a_temp_27_vdd_3.0 a_temp_27_vdd_3.6} {
        scratch_file low/$name/cells.spice ""
    }
    set folders [plots::bench_folders [file join $scratch low] {a {temp 27 vdd 3.3}} 1]
    expect {[dict keys $folders] eq {{a 27 3.0}}} "got: [dict keys $folders]"
}

test "plots: the run label names the command and the netlist" {
    set run [file join $scratch build full]
    scratch_file build/full/report.json "{\n \"version\": \"1.6c\",\n \"name\": \"mixer\",\n \"checks\": {\"lock\": {\"name\": \"files\"}}\n}\n"
    set label [plots::run_label $run conversion]
    expect {$label eq "build/full (signoff run signoff/mixer.toml), conversion bench"} "got: $label"
    set folders [glob -directory [file join $run spec s11] *]
    set netlist [plots::netlist_label $folders]
    expect {$netlist eq "mixer_core extracted; bias schematic"} "got: $netlist"
}

test "plots: runs of different netlists on one plot are refused" {
    set folder [file join $scratch build full spec s11 tt_temp_27_vdd_12.0]
    scratch_file build/full/spec/s11/tt_temp_27_vdd_12.0/cells.spice "* mixer_core\n.subckt mixer_core a b\n.ends\n"
    refused {plots::netlist_label [glob -directory [file join $scratch build full spec s11] *]} "*different netlists*"
    file delete [file join $folder cells.spice]
    refused {plots::netlist_label [list $folder]} "cannot read*"
}

test "plots: the gain plot gets the known series" {
    foreach name [plots::gain_folders [plots::read_values $values]] {
        scratch_file build/full/spec/conversion/$name/cells.spice $extracted
    }
    set script [plots::gain_script [file join $scratch build full] $corners out.png]
    expect {[string first "\$gain0 << EOD\n-40.0 19.8\n125.0 18.8\nEOD\n" $script] >= 0} "tt 3.0 V block missing"
    expect {[string first "\$gain2 << EOD\n-40.0 19.4\n125.0 18.4\nEOD\n" $script] >= 0} "slow_cold block missing"
    expect {[string first "mixer_core extracted; bias schematic" $script] >= 0} "no netlist in the title"
}

test "plots: one missing input writes no plot at all" {
    set out [file join $scratch out]
    file mkdir $out
    refused {plots::main [list --out $out [file join $scratch build full] gain s11]} "cannot read*s11_curve.txt"
    refused {plots::main [list --out $out [file join $scratch build full] compression]} "no run folder*model"
    expect {[llength [glob -nocomplain -directory $out *]] == 0} "wrote [glob -nocomplain -directory $out *]"
}

file delete -force $scratch
