#!/usr/bin/env tclsh
# Solver study: tclsh benches/study/solver.tcl FOLDER
# FOLDER is a phase run of signoff (build/signoff/phase_shifter/spec/phase/tt),
# whose deck is copied with codes 000 and 001 only, once for each variant, and
# run one after another in build/study/solver.

set repo [file normalize [file join [file dirname [info script]] .. ..]]

set variants {
    default {klu 0 threads 2}
    klu_two_threads {klu 1 threads 2}
    klu {klu 1 threads 1}
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The deck with two codes, and with or without KLU and one thread
proc variant {deck klu threads} {
    set count 0
    incr count [regsub -line {^let codes = 8$} $deck {let codes = 2} deck]
    incr count [regsub -line {^\.option klu$} $deck [expr {$klu ? ".option klu" : "* no klu"}] deck]
    incr count [regsub -line {^set num_threads=1$} $deck "set num_threads=$threads" deck]
    if {$count != 3} {
        error "the deck does not have the three lines that the study changes"
    }
    return $deck
}

if {[llength $argv] != 1} {
    puts stderr "usage: solver.tcl FOLDER"
    exit 2
}
set source [file normalize [lindex $argv 0]]
foreach file {run.sp cells.spice} {
    if {![file readable [file join $source $file]]} {
        puts stderr "solver.tcl: no $file in $source"
        exit 1
    }
}
set deck [read_file [file join $source run.sp]]
set study [file join $repo build study solver]
file delete -force $study

foreach {name settings} $variants {
    dict with settings {}
    set folder [file join $study $name]
    file mkdir $folder
    write_file [file join $folder run.sp] [variant $deck $klu $threads]
    file copy [file join $source cells.spice] $folder
    set here [pwd]
    cd $folder
    set code [catch {exec /usr/bin/time -f "%e %U" ngspice -b run.sp > run.log 2> time.txt}]
    cd $here
    set times [lindex [split [string trim [read_file [file join $folder time.txt]]] \n] end]
    set log [read_file [file join $folder run.log]]
    set delays {}
    foreach figure {delay_rise_0_ps delay_fall_0_ps delay_rise_1_ps delay_fall_1_ps} {
        if {![regexp -line "^$figure = (\\S+)" $log -> value]} {
            puts stderr "solver.tcl: $name printed no $figure (see $folder)"
            exit 1
        }
        lappend delays $value
    }
    lassign $times wall user
    puts [format "%-16s %7.1f s wall %7.1f s CPU  delays %s ps (%s)" $name $wall $user [join $delays " "] \
        [string range $folder [string length $repo/] end]]
}
