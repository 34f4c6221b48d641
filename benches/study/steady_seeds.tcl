#!/usr/bin/env tclsh
# mc bench seeds started from the recorded steady state, against the same seed after 400 periods
# usage: steady_seeds.tcl NETLIST BENCH_PARAMETERS CORNER:SEED... (runs in build/study/steady_seeds)

set repo [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $repo lib]
package require skew

lassign $argv netlist bench
set samples [lrange $argv 2 end]
if {[llength $samples] == 0} {
    puts stderr "usage: steady_seeds.tcl NETLIST BENCH_PARAMETERS CORNER:SEED..."
    exit 2
}
set cells [skew::read_text $netlist "the netlist"]
set parameters [skew::read_text $bench "the bench parameters"]
if {![regexp {steady_periods=\d+} $parameters] || ![regexp {steady_corners=[1-9]} $parameters]} {
    puts stderr "$bench holds no recorded steady state"
    exit 1
}
set ::env(SKEW_BUILD) [file join $repo build study steady_seeds]
set library [skew::kit::library sky130A]
set counts {8 16 24 32 400}

set jobs {}
set keys {}
foreach sample $samples {
    lassign [split $sample :] corner seed
    set values [skew::kit::corner $corner]
    dict set values process [dict get $values process]_mm
    foreach count $counts {
        regsub {steady_periods=\d+} $parameters "steady_periods=$count" text
        lappend jobs [skew::bench::job mc $corner-seed$seed-$count $library $values [dict get $values vdd] $cells \
            "[string trimright $text]\n.option seed=$seed\n"]
        lappend keys [list $corner $seed $count]
    }
}
set results [skew::spice::run_jobs $jobs [skew::spice::cores]]

set table [dict create]
foreach key $keys result $results {
    dict set table {*}$key $result
}
puts [format "%-8s %5s %6s %12s %12s %10s %s" corner seed count shift111 rise x2_drift "difference from 400"]
dict for {corner seeds} $table {
    dict for {seed runs} $seeds {
        set reference [dict get $runs 400 figures]
        foreach count $counts {
            set run [dict get $runs $count]
            set figures [dict get $run figures]
            set failed [dict get $run failed]
            puts [format "%-8s %5s %6s %12.4f %12.4f %10.3f %+.4f / %+.4f%s" $corner $seed $count \
                [dict get $figures shift111_deg] [dict get $figures shift111_rise_deg] [dict get $figures x2_drift_max_mv] \
                [expr {[dict get $figures shift111_deg] - [dict get $reference shift111_deg]}] \
                [expr {[dict get $figures shift111_rise_deg] - [dict get $reference shift111_rise_deg]}] \
                [expr {[llength $failed] ? "  failed: [join $failed {, }]" : ""}]]
        }
    }
}
puts "runs in build/study/steady_seeds/run"
