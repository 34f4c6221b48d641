# skew size: the best candidates through the phase bench

namespace eval skew::size {
    # candidates simulated, and ngspice runs at once
    variable confirm_count 3
    variable jobs_max 8
}

# The phase bench at the three corners and the supply bench at ss_hot, for
# each of the best candidates. The choice is the best of them by the
# simulated rows.
proc skew::size::confirm {library corners request search command} {
    variable confirm_count
    variable jobs_max
    set bits [dict get $request bits]
    set candidates [confirm_pick [dict get $search ranked] $confirm_count]
    set points [points $corners]

    set jobs {}
    foreach figures $candidates {
        set candidate [dict get $figures candidate]
        set prefix size-confirm-[run_name $candidate [dict get $request wiring]]
        set cells [skew::bench::with_allowance [netlist $request $candidate $command] [dict get $request wiring] $bits]
        set parameters [skew::bench::parameters [dict get $request freq] [dict get $figures settling] $command]
        foreach point $points {
            lassign $point name bench corner vdd
            lappend jobs [skew::bench::job $bench $prefix-$name $library [dict get $corners $corner] $vdd \
                $cells $parameters]
        }
    }
    set results [skew::spice::run_jobs $jobs [expr {min($jobs_max, [skew::spice::cores])}]]

    set confirmed {}
    set index 0
    foreach figures $candidates {
        set runs [dict create]
        foreach point $points {
            lassign $point name bench
            dict set runs $name [skew::bench::${bench}_result [lindex $results $index]]
            incr index
        }
        lappend confirmed [simulated $request $figures $runs]
    }
    set ranked [rank $confirmed]
    return [dict merge $search [dict create chosen [lindex $ranked 0] confirmed $ranked]]
}

# The candidates to simulate: the best of each limiting stage of the rising
# edge at tt, then the rest in rank order. The predictor reads the range of a
# sizing-limited design far too high (the top codes by 30% to 60% at tt with
# the drain junctions in), so a ranked list led by such designs must still
# send the best gain-limited one to the bench, and the other way round.
proc skew::size::confirm_pick {ranked count} {
    set chosen {}
    set stages {}
    set index 0
    foreach figures $ranked {
        set stage [dict get $figures corners tt limit]
        if {$stage ni $stages} {
            lappend stages $stage
            lappend chosen $index
        }
        incr index
    }
    set chosen [lrange $chosen 0 $count-1]
    for {set index 0} {$index < [llength $ranked] && [llength $chosen] < $count} {incr index} {
        if {$index ni $chosen} {
            lappend chosen $index
        }
    }
    return [lmap index [lsort -integer $chosen] {lindex $ranked $index}]
}

# The run folders are named by the design and the allowance, so that a later
# run of another candidate or tag never replaces the runs that an earlier
# choice cites. The netlist in each folder names the command that ran it.
proc skew::size::run_name {candidate wiring} {
    dict with candidate {}
    return [format "input%d_sizing%d_gain%d_output%d_cde%d_rf%d_bank%s_gates%d_neutral%d_wiring%gf" \
        $input $sizing $gain $output $cde $rf_segments [join $bits -] $gates $neutral [expr {$wiring * 1e15}]]
}

# {run bench corner vdd} of each bench run
proc skew::size::points {corners} {
    set points {}
    foreach corner {tt ss_hot ff_cold} {
        lappend points [list $corner phase $corner [dict get $corners $corner vdd]]
    }
    lappend points [list ss_hot_supply supply ss_hot [dict get $corners ss_hot vdd]]
    return $points
}

# A candidate's predicted figures with the simulated ones beside them, and
# its rows judged on the bench's figure wherever the bench gives one and on
# the predicted one everywhere else (settling, the sigma rows, y reach and
# the supply sensitivity at tt and ff_cold).
proc skew::size::simulated {request figures runs} {
    variable limits
    set freq [dict get $request freq]
    set sim [dict create]
    dict for {name run} $runs {
        dict set sim runs $name [dict create folder [dict get $run folder] failed [dict get $run failed]]
    }
    set rows {}
    foreach corner {tt ss_hot ff_cold} {
        set run [dict get $runs $corner]
        set values [dict get $run figures]
        set entry [dict create folder [dict get $run folder] failed [dict get $run failed] \
            fall [dict create delays [dict values [dict get $run fall]]]]
        foreach {edge suffix delays} [list mean "" [skew::predict::mean_delays $run] rise _rise [dict get $run rise]] {
            dict set entry $edge [dict merge [skew::predict::steps $delays $freq] [dict create delays [dict values $delays] \
                range [dict get $values range${suffix}_deg] step_min [dict get $values step_min${suffix}_lsb] \
                step_max [dict get $values step_max${suffix}_lsb]]]
        }
        dict set entry current [expr {[dict get $values idd_max_ma] * 1e-3}]
        dict set entry fft_error [dict get $values fft_error_deg]
        dict set entry duty [list [dict get $values duty_min_pct] [dict get $values duty_max_pct]]
        dict set entry excursion [dict create over [dict get $values y_over_rail_v] under [dict get $values y_under_rail_v]]
        dict set entry x2_drift [dict get $values x2_drift_max_mv]
        dict set sim corners $corner $entry

        lappend rows {*}[phase_rows $corner $entry [dict get $figures range] [dict get $figures target] simulated]
        lappend rows [list fft_agreement $corner [dict get $entry fft_error] [dict get $limits fft_agreement] max simulated]
        lappend rows {*}[rail_rows $corner $entry simulated]
    }

    set supply [dict get $runs ss_hot_supply]
    set sensitivity [dict get $supply sensitivity]
    dict set sensitivity folders [list [dict get $supply folder]]
    dict set sim sensitivity $sensitivity
    lappend rows [list supply_sensitivity ss_hot [dict get $sensitivity value] [dict get $limits supply_sensitivity] max simulated]
    dict for {name run} $runs {
        if {[llength [dict get $run failed]] > 0} {
            lappend rows [list measured $name 0 1 min simulated]
        }
    }

    set covered [lmap row $rows {lrange $row 0 1}]
    foreach row [dict get $figures rows] {
        if {[lrange $row 0 1] ni $covered} {
            lappend rows $row
        }
    }
    set figures [dict merge $figures [dict create simulated $sim predicted_rows [dict get $figures rows]]]
    dict set figures rows $rows
    return [judge $figures]
}
