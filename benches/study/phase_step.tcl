#!/usr/bin/env tclsh
# Figures and run time of benches/phase.sp at each largest time step tmax, one parallel run per value
# usage: phase_step.tcl NETLIST CORNER TMAX...

set repo [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $repo lib]
package require skew

# SPICE number with an optional scale suffix, in seconds
proc step_seconds {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1}
    if {![regexp -nocase {^([0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)$} $text -> mantissa suffix]
            || ![string is double -strict $mantissa] || $mantissa <= 0} {
        skew::usage_error "tmax \"$text\" is not a positive time"
    }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

lassign $argv netlist corner
set steps [lrange $argv 2 end]
if {$netlist eq "" || $corner eq "" || [llength $steps] == 0} {
    puts stderr "usage: phase_step.tcl NETLIST CORNER TMAX..."
    exit 2
}
if {[llength [lsort -unique $steps]] != [llength $steps]} {
    puts stderr "a tmax is given twice"
    exit 2
}

set ::env(SKEW_BUILD) [file join $repo build study phase_step]
set library [skew::kit::library sky130A]
set values [skew::kit::corner $corner]
set cells [skew::bench::with_allowance [skew::read_text $netlist "the netlist"] 10e-15 3]

# bench parameters written by skew size beside the netlist
set tail [file tail $netlist]
if {![string match phase_shifter* $tail]} {
    puts stderr "$netlist is not a phase_shifter netlist written by skew size"
    exit 2
}
set bench [file join [file dirname $netlist] [string map {phase_shifter phase_bench} $tail]]
set parameters [skew::read_text $bench "the bench parameters"]

# deck copies, one per tmax
set deck [skew::read_text [file join $repo benches phase.sp] "the bench phase.sp"]
if {[regexp -all -line {^let tmax = \S+$} $deck] != 1} {
    puts stderr "benches/phase.sp has no single line \"let tmax = ...\""
    exit 1
}
set jobs {}
set seconds {}
foreach step $steps {
    dict set seconds $step [step_seconds $step]
    set name phase-$corner-tmax$step
    regsub -line {^let tmax = \S+$} $deck "let tmax = $step" copy
    set path [skew::write_atomic [skew::build_dir deck $name.sp] $copy]
    set files [skew::bench::files $path $library $values [dict get $values vdd] $cells $parameters]
    lappend jobs [list $name $files [skew::bench::phase_wanted] 1]
}

# runs, all at once up to four
set started [clock seconds]
set results [skew::spice::run_jobs $jobs [expr {min([llength $jobs], 4)}]]
set wall [expr {[clock seconds] - $started}]

# table, smallest tmax first
set order [dict keys [lsort -real -stride 2 -index 1 $seconds]]
set figures {}
set failed {}
set folders {}
foreach step $steps result $results {
    dict set figures $step [dict get $result figures]
    dict set failed $step [dict get $result failed]
    dict set folders $step [dict get $result folder]
}
set compared {range_rise_deg step_min_lsb step_max_lsb step_min_rise_lsb step_max_rise_lsb}
set reference [dict get $figures [lindex $order 0]]

puts "netlist $netlist, corner $corner, reference tmax [lindex $order 0]"
set figure_names {range_deg range_rise_deg step_min_lsb step_max_lsb step_min_rise_lsb step_max_rise_lsb fft_error_deg}
set widths {9 14 12 12 17 17 13}
set header [format "%-6s %6s" tmax job_s]
foreach name $figure_names width $widths {
    append header [format " %${width}s" $name]
}
append header " |"
foreach name {d_range_rise d_step_min d_step_max d_step_min_rise d_step_max_rise} {
    append header [format " %15s" $name]
}
puts $header
foreach step $order {
    set row [dict get $figures $step]
    set folder [dict get $folders $step]
    set line [format "%-6s %6d" $step [expr {[file mtime [file join $folder ngspice.log]]
        - [file mtime [file join $folder deck.sp]]}]]
    foreach name $figure_names width $widths {
        append line [format " %${width}.4f" [dict get $row $name]]
    }
    append line " |"
    foreach name $compared {
        append line [format " %+15.4f" [expr {[dict get $row $name] - [dict get $reference $name]}]]
    }
    puts $line
}
puts "range in deg, steps in LSB, d_ against the reference tmax"
puts "job_s: the log carries no CPU time, so each run is the wall time from its deck.sp to the last"
puts "write of its ngspice.log, in whole seconds, one ngspice thread per run; all runs took $wall s"
foreach step $order {
    if {[llength [dict get $failed $step]] > 0} {
        puts "tmax $step: failed measures [join [dict get $failed $step] {, }]"
    }
}
