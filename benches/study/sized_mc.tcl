#!/usr/bin/env tclsh
# Code-111 shift of a sized netlist for one tt_mm seed, with the wiring allowance on a copy
# usage: sized_mc.tcl NETLIST SEED

set repo [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $repo lib]
package require skew

lassign $argv netlist seed
set ::env(SKEW_BUILD) [expr {[info exists ::env(RUN_DIR)] ? $::env(RUN_DIR) : [file join $repo build study mcprobe]}]
set library [skew::kit::library sky130A]
set sampled [skew::kit::corner tt]
dict set sampled process tt_mm

set text [skew::read_text $netlist "the netlist"]
set allowance {}
foreach node {a x1 x2 y bank0 bank1 bank2 clk_out} {
    lappend allowance "callow_$node $node VSS 10f"
}
set text [string map [list ".ends phase_shifter" "[join $allowance \n]\n.ends phase_shifter"] $text]

# 52 ns of settling, then 8 cycles
set delays {}
foreach code {0 7} {
    set sources {}
    for {set bit 0} {$bit < 3} {incr bit} {
        lappend sources "vcode$bit code$bit 0 [expr {($code >> $bit) & 1 ? 1.8 : 0}]"
    }
    set deck [string map [list @TEMP@ 27 @VDD@ 1.8 @CODES@ "[join $sources \n]\n.option seed=$seed" \
        @CODE_PORTS@ "code0 code1 code2" @STOP@ 60.2n @FIRST@ 65 @FROM@ 52.2n] \
        [skew::read_text [file join $repo benches study sized_delay.sp] "the deck"]]
    set wanted {}
    for {set k 0} {$k < 8} {incr k} {
        lappend wanted rise_$k fall_$k
    }
    set figures [skew::spice::run s$seed-$code [list deck.sp $deck corner.lib [skew::kit::section $library $sampled] \
        netlist.spice $text .spiceinit [skew::kit::spinit $library]] $wanted]
    set rise 0.0
    set fall 0.0
    for {set k 0} {$k < 8} {incr k} {
        set rise [expr {$rise + [dict get $figures rise_$k] / 8}]
        set fall [expr {$fall + [dict get $figures fall_$k] / 8}]
    }
    lappend delays $rise $fall
}
lassign $delays rise_0 fall_0 rise_7 fall_7
puts [format "seed %d shift111 mean %.3f deg, rise %.3f deg" $seed \
    [expr {($rise_7 - $rise_0 + $fall_7 - $fall_0) / 2 * 1.25e9 * 360}] [expr {($rise_7 - $rise_0) * 1.25e9 * 360}]]
