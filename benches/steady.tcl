#!/usr/bin/env tclsh
# make steady: the benches' steady state of a sized netlist, into benches/steady.json
# usage: tclsh benches/steady.tcl ?-periods N? ?-start RECORD? ?-extracted NETLIST -plan TILE_PLAN? NETLIST

set repo [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $repo lib]
package require skew

namespace eval steady {
    variable periods 1600
    variable output [file join $::repo benches steady.json]
    variable figures {range_deg range_rise_deg step_min_lsb step_max_lsb step_min_rise_lsb step_max_rise_lsb
        fft_error_deg y_under_rail_v x2_drift_max_mv}
}

# The command line that the netlist names, from its header
proc steady::command {netlist path} {
    if {![regexp -line {^\* command: (.+)$} $netlist -> command]} {
        skew::run_error "$path has no command line in its header; it is not a netlist that skew size wrote"
    }
    return $command
}

# The state at the end of each code's run, as a list per code of the
# fractions of the steady nodes, from the figures of one phase run
proc steady::state {figures folder} {
    set state {}
    for {set code 0} {$code < $::skew::bench::codes} {incr code} {
        set values {}
        foreach node $::skew::bench::steady_nodes {
            set name state_${node}_$code
            if {![dict exists $figures $name] || ![skew::characterise::finite [dict get $figures $name]]} {
                skew::run_error "the run gives no $name (see $folder)"
            }
            lappend values [dict get $figures $name]
        }
        lappend state $values
    }
    return $state
}

# The netlist's own summary of its counts, from its header
proc steady::summary {netlist path} {
    if {![regexp -line {^\* (input \d+, sizing .+)$} $netlist -> summary]} {
        skew::run_error "$path has no summary of its counts in its header"
    }
    return $summary
}

proc steady::to_json {generated netlist command periods corners extracted start plan} {
    set objects {}
    foreach corner $corners {
        lappend objects [json::write object \
            corner [json::write string [dict get $corner name]] \
            temp_c [format %g [dict get $corner temp]] \
            vdd_v [format %g [dict get $corner vdd]] \
            run [json::write string [dict get $corner run]] \
            state [json::write array {*}[lmap values [dict get $corner state] {
                json::write array {*}[lmap value $values {format %.8g $value}]
            }]] \
            figures [json::write object {*}[concat {*}[lmap {name value} [dict get $corner figures] {
                list $name [format %.6g $value]
            }]]]]
    }
    return [json::write object \
        generated_by [json::write string $generated] \
        netlist_md5 [json::write string [skew::bench::netlist_md5 $netlist]] \
        command [json::write string $command] \
        summary [json::write string [summary $netlist netlist]] \
        periods $periods \
        start [json::write string $start] \
        simulated [json::write string $extracted] \
        tile_plan_md5 [json::write string $plan] \
        codes $::skew::bench::codes \
        nodes [json::write array {*}[lmap node $::skew::bench::steady_nodes {json::write string $node}]] \
        corners [json::write array {*}$objects]]\n
}

proc steady::main {arguments} {
    variable periods
    variable output
    variable figures
    set words $arguments
    set usage "usage: steady.tcl ?-periods N? ?-start RECORD? ?-extracted NETLIST -plan TILE_PLAN? NETLIST, with N a whole number of 8 or more"
    set options [dict create -periods $periods -start "" -extracted "" -plan ""]
    while {[string match -* [lindex $arguments 0]]} {
        set option [lindex $arguments 0]
        if {![dict exists $options $option] || [llength $arguments] < 2} {
            skew::usage_error $usage
        }
        dict set options $option [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    set periods [dict get $options -periods]
    if {[llength $arguments] != 1 || ![string is integer -strict $periods] || $periods < 8} {
        skew::usage_error $usage
    }
    set path [lindex $arguments 0]
    set netlist [skew::read_text $path "the netlist"]
    set command [command $netlist $path]
    summary $netlist $path

    # The runs simulate the extracted block where one is given, which the
    # layout matched to NETLIST, and start from a record of NETLIST where one
    # is given; the record then stays keyed to NETLIST, as skew size reads it.
    set simulated $netlist
    set extracted "the netlist itself"
    set plan ""
    if {([dict get $options -extracted] eq "") != ([dict get $options -plan] eq "")} {
        skew::usage_error "-extracted and -plan go together: the tile plan names the layout that was extracted"
    }
    if {[dict get $options -extracted] ne ""} {
        set plan [skew::bench::netlist_md5 [skew::read_text [dict get $options -plan] "the tile plan"]]
        set extracted [dict get $options -extracted]
        set simulated [skew::read_text $extracted "the extracted netlist"]
        if {![regexp -line {^\.subckt phase_shifter } $simulated]} {
            skew::run_error "$extracted holds no subcircuit phase_shifter"
        }
        set extracted "$extracted (md5 [skew::bench::netlist_md5 $simulated])"
    }
    set from {}
    set start "the operating point"
    if {[dict get $options -start] ne ""} {
        set from [skew::bench::steady [dict get $options -start] $netlist]
        if {$from eq ""} {
            skew::run_error "[dict get $options -start] is no steady-state record of $path"
        }
        set start "the state of [dict get $from source]"
    }

    set library [skew::kit::library sky130A]
    set period [expr {1.0 / $::skew::bench::freq}]
    set parameters [skew::bench::parameter_text $period $periods $periods "tclsh benches/steady.tcl $words" $from]
    set jobs {}
    set names {}
    dict for {name corner} [skew::kit::corners] {
        lappend jobs [skew::bench::phase_job steady-$name $library $corner [dict get $corner vdd] $simulated $parameters]
        lappend names $name
    }
    set results [skew::spice::run_jobs $jobs [skew::spice::cores]]

    set corners {}
    foreach name $names result $results {
        set folder [dict get $result folder]
        if {[llength [dict get $result failed]] > 0} {
            skew::run_error "the run at $name failed [join [dict get $result failed] {, }] (see $folder)"
        }
        set corner [skew::kit::corner $name]
        set shown [string range [file normalize $folder] [string length $::repo/] end]
        lappend corners [dict create name $name temp [dict get $corner temp] vdd [dict get $corner vdd] run $shown \
            state [state [dict get $result figures] $folder] \
            figures [concat {*}[lmap figure $figures {list $figure [dict get $result figures $figure]}]]]
        puts [format "%s: range %.3f / %.3f deg, steps %.4f to %.4f / %.4f to %.4f LSB, x2 drift %.3f mV (%s)" $name \
            {*}[lmap figure {range_deg range_rise_deg step_min_lsb step_max_lsb step_min_rise_lsb step_max_rise_lsb x2_drift_max_mv} {
                dict get $result figures $figure
            }] $shown]
    }
    skew::write_atomic $output [to_json "tclsh benches/steady.tcl $words" $netlist $command $periods $corners $extracted $start $plan]
    puts "steady state after $periods periods -> [string range $output [string length $::repo/] end]"
}

# the tests source this file for its procedures
if {[file normalize $::argv0] ne [file normalize [info script]]} {
    return
}
if {[catch {steady::main $argv} message options]} {
    puts stderr "steady.tcl: $message"
    exit [expr {[lindex [dict get $options -errorcode] 1] eq "USAGE" ? 2 : 1}]
}
