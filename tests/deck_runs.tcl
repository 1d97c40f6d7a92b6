# DECK RUNS
source [file join $root benches deck.tcl]

set deckScratch [file join [fileutil::tempdir] deck-tests-[pid]]
file mkdir $deckScratch

proc divider_deck {volts} {
    return "* divider\nv1 a 0 $volts\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nlet half = v(b)\nprint half\n.endc\n.end\n"
}

test "deck runs: two started at once finish with their own figures" {
    set first [deck::start $deckScratch first [divider_deck 2]]
    set second [deck::start $deckScratch second [divider_deck 6]]
    set secondLog [deck::finish $second]
    set firstLog [deck::finish $first]
    set one [dict get [deck::figures $firstLog half] half]
    set three [dict get [deck::figures $secondLog half] half]
    expect {abs($one - 1) < 1e-9 && abs($three - 3) < 1e-9} "got $one and $three"
    expect {[llength $deck::running] == 0} "still running: $deck::running"
}

test "deck runs: a deck with a missing include fails at finish" {
    set run [deck::start $deckScratch broken "* broken\n.include no_such_file.spice\n.control\nop\n.endc\n.end\n"]
    expect {[catch {deck::finish $run}]} "a broken deck passed"
}

test "deck runs: stop_all ends a run that was started" {
    set run [deck::start $deckScratch long "* long\nv1 a 0 sin(0 1 1g)\nr1 a 0 1k\n.tran 1p 1m\n.end\n"]
    set process [lindex [pid [lindex $run 2]] 0]
    deck::stop_all
    after 200
    expect {[llength $deck::running] == 0} "still listed: $deck::running"
    expect {![file exists /proc/$process] || [string match *Z* [lindex [split [slurp /proc/$process/stat]] 2]]} "ngspice $process still runs"
}

file delete -force $deckScratch
