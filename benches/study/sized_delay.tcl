#!/usr/bin/env tclsh
# Delay of every code of a sized netlist at one corner, with the wiring allowance on a copy
# usage: sized_delay.tcl NETLIST CORNER [SETTLE_NS]

set repo [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $repo lib]
package require skew
source [file join $repo benches study sized_run.tcl]

lassign $argv netlist corner settle
if {$settle eq ""} {
    set settle 60
}
set ::env(SKEW_BUILD) [expr {[info exists ::env(RUN_DIR)] ? $::env(RUN_DIR) : [file join $repo build study sized]}]
set library [skew::kit::library sky130A]
set values [skew::kit::corner $corner]

set text [sized_netlist $netlist]
set first [expr {int(($settle - 1.0) / 0.8) + 1}]
set name [file rootname [file tail $netlist]]
puts [format "%-8s %-5s %9s %9s %9s %8s %8s %8s %8s %8s" corner code rise_ps fall_ps mean_ps y_min y_max x2_min x2_max I_mA]
for {set code 0} {$code < 8} {incr code} {
    set figures [sized_code $repo $library $values $text $name-$corner-$code $code $first]
    set rise [dict get $figures rise]
    set fall [dict get $figures fall]
    puts [format "%-8s %-5s %9.1f %9.1f %9.1f %8.3f %8.3f %8.3f %8.3f %8.3f" $corner $code [expr {$rise * 1e12}] \
        [expr {$fall * 1e12}] [expr {($rise + $fall) / 2 * 1e12}] [dict get $figures y_min] [dict get $figures y_max] \
        [dict get $figures x2_min] [dict get $figures x2_max] [expr {[dict get $figures current] * 1e3}]]
}
