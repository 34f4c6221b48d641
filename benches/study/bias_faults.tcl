#!/usr/bin/env tclsh
# The bias and gain benches on a sized netlist and on copies with the faults that their rows guard
# usage: bias_faults.tcl NETLIST

set repo [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $repo lib]
package require skew

# Rf opened: the first segment from y is left out
proc fault_rf_open {netlist} {
    set count [regsub -all -line {^xrf0 .*\n} $netlist "* xrf0 left out: Rf open\n" netlist]
    if {$count != 1} {
        skew::run_error "the netlist has no single xrf0 line"
    }
    return $netlist
}

# Gain PMOS at a quarter width. The junctions shrink with it: AD and AS by
# four, and PD and PS by twice the width taken away.
proc fault_gain_pmos_quarter {netlist} {
    set pattern {(\.subckt gain_inverter [^\n]*\n(?:[^\n]*\n)*?XMP [^\n]*?) w=2 l=0.15 ad=(\S+) as=(\S+) pd=(\S+) ps=(\S+)}
    if {![regexp $pattern $netlist whole head ad as pd ps]} {
        skew::run_error "the netlist has no gain_inverter PMOS of w=2 with its junctions"
    }
    set line [format "%s w=0.5 l=0.15 ad=%.6g as=%.6g pd=%.6g ps=%.6g" $head \
        [expr {$ad / 4}] [expr {$as / 4}] [expr {$pd - 3.0}] [expr {$ps - 3.0}]]
    return [string map [list $whole $line] $netlist]
}

lassign $argv netlist
if {$netlist eq "" || [llength $argv] != 1} {
    puts stderr "usage: bias_faults.tcl NETLIST"
    exit 2
}
set tail [file tail $netlist]
if {![string match phase_shifter*.spice $tail]} {
    puts stderr "$netlist is not a phase_shifter netlist written by skew size"
    exit 2
}
set bench [file join [file dirname $netlist] [string map {phase_shifter phase_bench} $tail]]
set parameters [skew::read_text $bench "the bench parameters"]
set nominal [skew::read_text $netlist "the netlist"]
set designs [dict create nominal $nominal rf_open [fault_rf_open $nominal] \
    gain_pmos_quarter [fault_gain_pmos_quarter $nominal]]

set ::env(SKEW_BUILD) [file join $repo build study bias_faults]
set library [skew::kit::library sky130A]
set corners {tt ss_hot ff_cold}
set jobs {}
set keys {}
dict for {design cells} $designs {
    foreach corner $corners {
        set values [skew::kit::corner $corner]
        foreach deck {bias gain} {
            lappend jobs [skew::bench::job $deck $deck-$design-$corner $library $values [dict get $values vdd] \
                $cells $parameters]
            lappend keys [list $design $corner $deck]
        }
    }
}
set results [skew::spice::run_jobs $jobs [skew::spice::cores]]

set table [dict create]
foreach key $keys result $results {
    dict set table {*}$key $result
}
puts [format "%-18s %-8s %-22s %-22s %-8s %-10s %s" design corner "x2 stopped 000/111" "x2 running 000/111" Av \
    "x2 (ohm)" "failed measures"]
dict for {design values} $table {
    foreach corner $corners {
        set bias [dict get $values $corner bias]
        set gain [dict get $values $corner gain]
        set figures [dict get $bias figures]
        set failed [concat [dict get $bias failed] [dict get $gain failed]]
        puts [format "%-18s %-8s %-22s %-22s %-8.3f %-10.4g %s" $design $corner \
            [join [lmap value [dict get $figures x2_frac_stopped] {format %.4f $value}] " / "] \
            [join [lmap value [dict get $figures x2_frac_running] {format %.4f $value}] " / "] \
            [dict get $gain figures av] [dict get $gain figures x2_ohm] \
            [expr {[llength $failed] ? [join $failed {, }] : "none"}]]
    }
}
puts "runs in [file join build study bias_faults run]"
