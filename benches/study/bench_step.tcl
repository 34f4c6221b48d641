#!/usr/bin/env tclsh
# Figures and run time of one clocked deck at each largest time step tmax, one parallel run per value
# usage: bench_step.tcl NETLIST CORNER DECK TMAX...

set repo [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $repo lib]
package require skew

# Columns of each deck as {label figure index decimals}. The bias deck prints
# its figure once for code 000, then once for code 111.
set columns {
    phase {
        {range_deg range_deg 0 4} {range_rise_deg range_rise_deg 0 4}
        {step_min_lsb step_min_lsb 0 4} {step_max_lsb step_max_lsb 0 4}
        {step_min_rise_lsb step_min_rise_lsb 0 4} {step_max_rise_lsb step_max_rise_lsb 0 4}
        {fft_error_deg fft_error_deg 0 4}
    }
    mc {{shift111_deg shift111_deg 0 4} {shift111_rise_deg shift111_rise_deg 0 4}}
    supply {{sensitivity_ps_per_mv sensitivity_ps_per_mv 0 4} {worst_code worst_code 0 0} {worst_rising worst_rising 0 0}}
    bias {{x2_frac_running_000 x2_frac_running 0 5} {x2_frac_running_111 x2_frac_running 1 5}}
}

# SPICE number with an optional scale suffix, in seconds
proc step_seconds {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1}
    if {![regexp -nocase {^([0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)$} $text -> mantissa suffix]
            || ![string is double -strict $mantissa] || $mantissa <= 0} {
        skew::usage_error "tmax \"$text\" is not a positive time"
    }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

proc load_average {} {
    return [lindex [skew::read_text /proc/loadavg "the load average"] 0]
}

proc sample_load {} {
    lappend ::loads [load_average]
    set ::sampler [after 5000 sample_load]
}

# The runner starts every job at once, so each run's wall time is read from
# its start and end as the runner sees them.
proc note_start {command operation} {
    dict set ::began [lindex $command 1] [clock milliseconds]
}

proc note_end {name element operation} {
    foreach folder [dict keys $::skew::spice::finished] {
        if {![dict exists $::ended $folder]} {
            dict set ::ended $folder [clock milliseconds]
        }
    }
}

proc main {argv} {
    global repo columns

    # arguments
    lassign $argv netlist corner deck
    set steps [lrange $argv 3 end]
    if {$netlist eq "" || $corner eq "" || $deck eq "" || [llength $steps] == 0} {
        skew::usage_error "usage: bench_step.tcl NETLIST CORNER DECK TMAX..."
    }
    if {![dict exists $columns $deck]} {
        skew::usage_error "deck \"$deck\" is not one of [join [dict keys $columns] {, }]"
    }
    set seconds {}
    foreach step $steps {
        set value [step_seconds $step]
        foreach other [dict values $seconds] {
            if {abs($value - $other) <= 1e-9 * $value} {
                skew::usage_error "tmax $step is given twice"
            }
        }
        dict set seconds $step $value
    }
    set tail [file tail $netlist]
    if {![string match phase_shifter*.spice $tail]} {
        skew::usage_error "$netlist is not a phase_shifter netlist written by skew size"
    }
    if {![file readable $netlist]} {
        skew::usage_error "cannot read the netlist $netlist"
    }

    set ::env(SKEW_BUILD) [file join $repo build study bench_step]
    set library [skew::kit::library sky130A]
    set values [skew::kit::corner $corner]
    set vdd [dict get $values vdd]
    set cells [skew::bench::with_allowance [skew::read_text $netlist "the netlist"] 10e-15 3]
    set bench [file join [file dirname $netlist] [string map {phase_shifter phase_bench} $tail]]
    set parameters [skew::read_text $bench "the bench parameters"]

    # deck copies, one folder per tmax
    set text [skew::read_text [file join $repo benches $deck.sp] "the bench $deck.sp"]
    set include [skew::read_text [file join $repo benches clocked.inc] "benches/clocked.inc"]
    set pattern {^let tmax = \S+$}
    if {[regexp -all -line $pattern $text] != 1} {
        skew::run_error "benches/$deck.sp has no single line \"let tmax = ...\""
    }
    set jobs {}
    foreach step $steps {
        set folder [skew::build_dir decks tmax$step]
        regsub -line $pattern $text "let tmax = $step" changed
        set copy [skew::write_atomic [file join $folder $deck.sp] $changed]
        skew::write_atomic [file join $folder clocked.inc] $include

        # the harness's job for the deck, on the copy
        set job [skew::bench::job $deck $deck-$corner-tmax$step $library $values $vdd $cells $parameters]
        set files [skew::bench::files $copy $library $values $vdd $cells $parameters]
        if {[regexp -all -line "^let tmax = [string map {. \\.} $step]\$" [lindex $files 1]] != 1} {
            skew::run_error "the run deck of tmax $step does not carry its own step"
        }
        lset job 1 $files
        lappend jobs $job
    }

    # runs, all at once
    set ::began {}
    set ::ended {}
    set ::loads [list [load_average]]
    trace add execution ::skew::spice::start enter note_start
    trace add variable ::skew::spice::finished write note_end
    set ::sampler [after 5000 sample_load]
    set started [clock milliseconds]
    set results [skew::spice::run_jobs $jobs [llength $jobs]]
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    after cancel $::sampler
    lappend ::loads [load_average]
    trace remove execution ::skew::spice::start enter note_start
    trace remove variable ::skew::spice::finished write note_end

    # figures and times by tmax
    set rows {}
    set cpu 1
    foreach step $steps result $results {
        set folder [dict get $result folder]
        set figures [dict get $result figures]
        set row {}
        foreach column [dict get $columns $deck] {
            lassign $column label figure index decimals
            set value [lindex [dict get $figures $figure] $index]
            if {![string is double -strict $value]} {
                skew::run_error "tmax $step gave no value $index of $figure (see [dict get $result log])"
            }
            dict set row $label $value
        }
        set log [skew::read_text [dict get $result log] "the ngspice log"]
        if {[regexp -line {^\s*Total CPU time \(seconds\) = (\S+)} $log -> time] && [string is double -strict $time]} {
            dict set row time $time
        } else {
            if {![dict exists $::began $folder] || ![dict exists $::ended $folder]} {
                skew::run_error "no start or end time of the run in $folder"
            }
            dict set row time [expr {([dict get $::ended $folder] - [dict get $::began $folder]) / 1000.0}]
            set cpu 0
        }
        dict set rows $step [dict create row $row failed [dict get $result failed] folder $folder]
    }

    # table, smallest tmax first
    set order [dict keys [lsort -real -stride 2 -index 1 $seconds]]
    set reference [dict get $rows [lindex $order 0] row]
    set labels [lmap column [dict get $columns $deck] {lindex $column 0}]
    set places [lmap column [dict get $columns $deck] {lindex $column 3}]
    set widths [lmap label $labels {expr {max(10, [string length $label])}}]
    set header [format "%-7s %8s" tmax [expr {$cpu ? "cpu_s" : "wall_s"}]]
    foreach label $labels width $widths {
        append header [format " %${width}s" $label]
    }
    append header " |"
    foreach label $labels width $widths {
        append header [format " %${width}s" d_$label]
    }
    puts "netlist $netlist, corner $corner, deck $deck, reference tmax [lindex $order 0]"
    puts $header
    foreach step $order {
        set row [dict get $rows $step row]
        set line [format "%-7s %8.1f" $step [dict get $row time]]
        foreach label $labels width $widths decimals $places {
            append line [format " %${width}.${decimals}f" [dict get $row $label]]
        }
        append line " |"
        foreach label $labels width $widths decimals $places {
            append line [format " %+${width}.${decimals}f" [expr {[dict get $row $label] - [dict get $reference $label]}]]
        }
        puts $line
    }
    puts "d_ against tmax [lindex $order 0]; one ngspice thread a run, [llength $jobs] runs at once, $wall s in all"
    if {!$cpu} {
        puts "the logs carry no CPU time, so the times are the wall time of each run from its start to its end"
    }
    set loads $::loads
    set mean [expr {[tcl::mathop::+ {*}$loads] / double([llength $loads])}]
    puts [format "1-minute load on %d cores: %.2f at the start, %.2f at the end, mean %.2f and largest %.2f over %d samples" \
        [llength [regexp -all -inline -line {^processor\s*:} [skew::read_text /proc/cpuinfo "the CPU list"]]] \
        [lindex $loads 0] [lindex $loads end] $mean [tcl::mathfunc::max {*}$loads] [llength $loads]]
    foreach step $order {
        set failed [dict get $rows $step failed]
        if {[llength $failed] > 0} {
            puts "tmax $step failed measures [join $failed {, }], so its figures are not to be read"
        }
    }
    puts "runs in [file join build study bench_step run], deck copies in [file join build study bench_step decks]"
}

if {[catch {main $argv} message options]} {
    switch -- [lindex [dict get $options -errorcode] 1] {
        USAGE {
            puts stderr "bench_step.tcl: $message"
            exit 2
        }
        RUN {
            puts stderr "bench_step.tcl: $message"
            exit 1
        }
        default {
            puts stderr "bench_step.tcl: internal error: [lindex [split $message \n] 0]"
            exit 1
        }
    }
}
