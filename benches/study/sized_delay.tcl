#!/usr/bin/env tclsh
# Delay of every code of a sized netlist at one corner, with the wiring allowance on a copy
# usage: sized_delay.tcl NETLIST CORNER [SETTLE_NS]

set repo [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $repo lib]
package require skew

lassign $argv netlist corner settle
if {$settle eq ""} {
    set settle 60
}
set ::env(SKEW_BUILD) [expr {[info exists ::env(RUN_DIR)] ? $::env(RUN_DIR) : [file join $repo build study sized]}]
set library [skew::kit::library sky130A]
set values [skew::kit::corner $corner]
set vdd [dict get $values vdd]

# allowance on every internal node and the output, in a copy
set text [skew::read_text $netlist "the netlist"]
set allowance {}
foreach node {a x1 x2 y bank0 bank1 bank2 clk_out} {
    lappend allowance "callow_$node $node VSS 10f"
}
set text [string map [list ".ends phase_shifter" "[join $allowance \n]\n.ends phase_shifter"] $text]

set first [expr {int(($settle - 1.0) / 0.8) + 1}]
set stop [expr {1.0 + ($first + 9) * 0.8}]
set from [expr {1.0 + ($first - 1) * 0.8}]
set name [file rootname [file tail $netlist]]
puts [format "%-8s %-5s %9s %9s %9s %8s %8s %8s %8s %8s" corner code rise_ps fall_ps mean_ps y_min y_max x2_min x2_max I_mA]
for {set code 0} {$code < 8} {incr code} {
    set sources {}
    for {set bit 0} {$bit < 3} {incr bit} {
        lappend sources "vcode$bit code$bit 0 [expr {($code >> $bit) & 1 ? $vdd : 0}]"
    }
    set deck [string map [list @TEMP@ [dict get $values temp] @VDD@ $vdd @CODES@ [join $sources \n] \
        @CODE_PORTS@ "code0 code1 code2" @STOP@ ${stop}n @FIRST@ $first @FROM@ ${from}n] \
        [skew::read_text [file join $repo benches study sized_delay.sp] "the deck"]]
    set wanted {y_min y_max x2_min x2_max current}
    for {set k 0} {$k < 8} {incr k} {
        lappend wanted rise_$k fall_$k
    }
    set figures [skew::spice::run $name-$corner-$code [list deck.sp $deck corner.lib [skew::kit::section $library $values] \
        netlist.spice $text .spiceinit [skew::kit::spinit $library]] $wanted]
    set rise 0.0
    set fall 0.0
    for {set k 0} {$k < 8} {incr k} {
        set rise [expr {$rise + [dict get $figures rise_$k] / 8}]
        set fall [expr {$fall + [dict get $figures fall_$k] / 8}]
    }
    puts [format "%-8s %-5s %9.1f %9.1f %9.1f %8.3f %8.3f %8.3f %8.3f %8.3f" $corner $code [expr {$rise * 1e12}] \
        [expr {$fall * 1e12}] [expr {($rise + $fall) / 2 * 1e12}] [dict get $figures y_min] [dict get $figures y_max] \
        [dict get $figures x2_min] [dict get $figures x2_max] [expr {[dict get $figures current] * 1e3}]]
}
