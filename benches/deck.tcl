package require fileutil

namespace eval deck {}

# TEXT OF A FILE
proc deck::text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    return [fileutil::cat $path]
}

# ONE NGSPICE RUN
# Writes NAME.sp in dir and runs it from there, so that its wrdata files land beside it, into
# NAME.log, and its messages into NAME.err: ngspice writes its notes unbuffered, so in one file they
# could land inside a printed figure's line. A non-zero exit or any error line in either file fails
# the run. ngspice only warns of a parameter that a compiled model lacks and runs without
# it, so a model compiled before its source last changed would pass in silence: that warning fails
# it as well. Returns the log's path.
proc deck::run {dir name text} {
    return [finish [start $dir $name $text]]
}

# A run started in the background, which finish waits for and judges. A bench that fails first
# stops what it started with stop_all.
set deck::running {}

proc deck::start {dir name text} {
    variable running
    fileutil::writeFile [file join $dir $name.sp] $text
    set here [pwd]
    cd $dir
    # Open for writing, since its output goes to the log; close then waits for it.
    set failed [catch {open "|[list ngspice -b $name.sp > $name.log 2> $name.err]" w} channel]
    cd $here
    if {$failed} {
        error "ngspice did not start on $name.sp: $channel"
    }
    lappend running $channel
    return [list $dir $name $channel]
}

proc deck::finish {run} {
    variable running
    lassign $run dir name channel
    set log [file join $dir $name.log]
    set messages [file join $dir $name.err]
    set failed [catch {close $channel} message]
    set running [lsearch -all -inline -not -exact $running $channel]
    if {$failed} {
        error "ngspice failed on $name.sp (see $log and $messages): $message"
    }
    foreach line [split "[text $log]\n[text $messages]" \n] {
        if {[regexp -nocase {error|too small|interrupted|aborted} $line]} {
            error "$name.sp: $line"
        }
        if {[regexp -nocase {unrecognized parameter} $line]} {
            error "$name.sp: $line (make model rebuilds build/model/comet_mixer.osdi)"
        }
    }
    return $log
}

proc deck::stop_all {} {
    variable running
    foreach channel $running {
        foreach process [pid $channel] {
            catch {exec kill $process}
        }
        catch {close $channel}
    }
    set running {}
}

# SIMULATOR OUTPUT
# Every 'name = number' line of an ngspice log, as a dict; a name in wanted that is missing fails.
proc deck::figures {path wanted} {
    set text [text $path]

    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "$path: garbled figure '$line'"
            }
            dict set figures $name $value
        }
    }
    foreach name $wanted {
        if {![dict exists $figures $name]} {
            error "$path: no figure $name"
        }
    }
    return $figures
}
