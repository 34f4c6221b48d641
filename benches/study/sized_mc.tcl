#!/usr/bin/env tclsh
# Code-111 shift of a sized netlist for one tt_mm seed, with the wiring allowance on a copy
# usage: sized_mc.tcl NETLIST SEED

set repo [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $repo lib]
package require skew
source [file join $repo benches study sized_run.tcl]

lassign $argv netlist seed
set ::env(SKEW_BUILD) [expr {[info exists ::env(RUN_DIR)] ? $::env(RUN_DIR) : [file join $repo build study mcprobe]}]
set library [skew::kit::library sky130A]
set sampled [skew::kit::corner tt]
dict set sampled process tt_mm

set text [sized_netlist $netlist]

# 52 ns of settling, then 8 cycles
set delays {}
foreach code {0 7} {
    set figures [sized_code $repo $library $sampled $text s$seed-$code $code 65 ".option seed=$seed"]
    lappend delays [dict get $figures rise] [dict get $figures fall]
}
lassign $delays rise_0 fall_0 rise_7 fall_7
puts [format "seed %d shift111 mean %.3f deg, rise %.3f deg" $seed \
    [expr {($rise_7 - $rise_0 + $fall_7 - $fall_0) / 2 * 1.25e9 * 360}] [expr {($rise_7 - $rise_0) * 1.25e9 * 360}]]
