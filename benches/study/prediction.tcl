#!/usr/bin/env tclsh
# Predicted against simulated range, mean and rising edge, for the designs of the sizing study
# usage: prediction.tcl [TABLES]  (TABLES holds NAME_CORNER.txt from sized_delay.tcl)

set repo [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $repo lib]
package require skew

set tables [lindex $argv 0]
if {$tables eq ""} {
    set tables [file join $repo build study sized_tables]
}
set contexts [skew::size::contexts [skew::kit::library sky130A] [skew::kit::corners] [dict create freq 1.25e9 wiring 10e-15]]

set second {sizing 8 gain 2 cde 40 gates 1 input 4 output 2 rf_segments 8 neutral 0 bits {1 2 4}}
set first {input 3 sizing 6 gain 6 output 4 cde 56 rf_segments 3 gates 2 neutral 1 bits {1 2 4}}
set designs [list second_cut $second first_choice $first \
    choice {input 3 sizing 7 gain 6 output 4 cde 64 rf_segments 2 gates 1 neutral 0 bits {2 4 8}}]
foreach {name change} {sz4 {sizing 4} g3 {gain 3} cde24 {cde 24} bank2 {bits {2 4 8}} buf {input 2 output 4}
        gates2 {gates 2} neu2 {neutral 2} sz12 {sizing 12} g1 {gain 1}} {
    lappend designs var_$name [dict merge $second $change]
}
foreach {name change} {c1 {neutral 0} c2 {gates 1} c3 {gain 4} c4 {gain 3} c5 {cde 40} c6 {bits {2 4 8}}
        c7 {rf_segments 8} c8 {sizing 3}} {
    lappend designs cal_$name [dict merge $first $change]
}

puts [format "%-16s %-8s %17s %17s" design corner "mean pred/sim" "rise pred/sim"]
foreach {name candidate} $designs {
    foreach corner {tt ss_hot ff_cold} {
        set path [file join $tables ${name}_$corner.txt]
        if {![file exists $path]} {
            continue
        }
        set rows [lrange [split [string trim [skew::read_text $path "a delay table"]] \n] 1 end]
        set rise [expr {([lindex $rows 7 2] - [lindex $rows 0 2]) * 0.45}]
        set mean [expr {([lindex $rows 7 4] - [lindex $rows 0 4]) * 0.45}]
        set figures [skew::predict::corner_figures [dict get $contexts $corner] $candidate]
        puts [format "%-16s %-8s %8.1f/%-8.1f %8.1f/%-8.1f %+5.0f%% %+5.0f%%" $name $corner \
            [dict get $figures mean range] $mean [dict get $figures rise range] $rise \
            [expr {100 * ([dict get $figures mean range] / $mean - 1)}] [expr {100 * ([dict get $figures rise range] / $rise - 1)}]]
    }
}
