# skew size: the best candidates through the phase bench

namespace eval skew::size {
    # candidates simulated, and ngspice runs at once
    variable confirm_count 3
    variable jobs_max 8

    # the study's bound on the prediction at tt
    variable prediction_bound 25.0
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
    set results [skew::spice::run_jobs $jobs [expr {min($jobs_max, [cores])}]]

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

proc skew::size::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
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

# The failed measures of every run of a candidate, with the run's folder
proc skew::size::failed_runs {figures} {
    set failed {}
    dict for {name run} [dict get $figures simulated runs] {
        if {[llength [dict get $run failed]] > 0} {
            lappend failed "$name: [join [dict get $run failed] {, }] (see [dict get $run folder])"
        }
    }
    return $failed
}

proc skew::size::confirm_report {request search} {
    set bits [dict get $request bits]
    set chosen [dict get $search chosen]
    set lines {}
    lappend lines "simulated: benches/phase.sp at tt, ss_hot and ff_cold and benches/supply.sp at ss_hot,\
        with the wiring allowance on a copy of each netlist"
    lappend lines [format "%-4s %-70s %8s  %s" "" candidate margin missed]
    foreach figures [dict get $search confirmed] {
        set candidate [dict get $figures candidate]
        set missed [lmap row [worst_groups [dict get $figures missed]] {lrange $row 0 1}]
        lappend lines [format "%-4s %-70s %7.0f%%  %s" [expr {$figures eq $chosen ? "*" : ""}] [summary $candidate] \
            [expr {100 * [dict get $figures worst]}] [expr {[llength $missed] ? [join $missed {, }] : "none"}]]
    }
    set runs [dict get $chosen simulated runs]
    lappend lines "runs of the choice: [join [lmap name [dict keys $runs] {dict get $runs $name folder}] {, }]"
    lappend lines ""

    lappend lines "phase from code 0, deg, predicted / simulated"
    set header [format "%-5s" code]
    foreach corner {tt ss_hot ff_cold} {
        foreach edge {mean rise} {
            append header [format " %13s" "$corner $edge"]
        }
    }
    lappend lines $header
    set codes [expr {1 << $bits}]
    for {set code 0} {$code < $codes} {incr code} {
        set line [format "%-5s" [code_name $code $bits]]
        foreach corner {tt ss_hot ff_cold} {
            foreach edge {mean rise} {
                set predicted [dict get $chosen corners $corner $edge phases]
                set simulated [dict get $chosen simulated corners $corner $edge phases]
                append line [format " %13s" [format "%.1f / %.1f" \
                    [expr {[lindex $predicted $code] - [lindex $predicted 0]}] \
                    [expr {[lindex $simulated $code] - [lindex $simulated 0]}]]]
            }
        }
        lappend lines $line
    }
    lappend lines ""

    lappend lines "prediction error at tt, % of the simulated phase from code 000"
    lappend lines [format "%-5s %8s %8s" code mean rise]
    set errors [prediction_errors $chosen tt]
    for {set code 1} {$code < $codes} {incr code} {
        lappend lines [format "%-5s %8.1f %8.1f" [code_name $code $bits] {*}[lindex $errors [expr {$code - 1}]]]
    }
    set outside [prediction_outside $errors $bits]
    lappend lines "outside 25%: [expr {[llength $outside] ? [join $outside {, }] : "none"}]"
    lappend lines ""

    lappend lines [format "%-30s %16s %16s %16s" "predicted / simulated" tt ss_hot ff_cold]
    foreach {label key scale format} {
        "range, mean, deg" {mean range} 1 %.1f
        "range, rise, deg" {rise range} 1 %.1f
        "smallest step, mean, LSB" {mean step_min} 1 %.2f
        "largest step, mean, LSB" {mean step_max} 1 %.2f
        "smallest step, rise, LSB" {rise step_min} 1 %.2f
        "largest step, rise, LSB" {rise step_max} 1 %.2f
        "supply current, mA" current 1e3 %.3f
        "y over rail, V" {excursion over} 1 %.2f
        "y under rail, V" {excursion under} 1 %.2f
    } {
        set line [format "%-30s" $label]
        foreach corner {tt ss_hot ff_cold} {
            append line [format " %16s" "[format $format [expr {[dict get $chosen corners $corner {*}$key] * $scale}]] /\
                [format $format [expr {[dict get $chosen simulated corners $corner {*}$key] * $scale}]]"]
        }
        lappend lines $line
    }
    foreach {label script} {
        "FFT against crossings, deg" {format %.2f [dict get $entry fft_error]}
        "duty cycle, %" {format "%.1f to %.1f" {*}[dict get $entry duty]}
        "x2 drift between windows, mV" {format %.2f [dict get $entry x2_drift]}
    } {
        set line [format "%-30s" "$label, sim"]
        foreach corner {tt ss_hot ff_cold} {
            set entry [dict get $chosen simulated corners $corner]
            append line [format " %16s" [eval $script]]
        }
        lappend lines $line
    }
    set predicted [dict get $chosen corners ss_hot sensitivity]
    set simulated [dict get $chosen simulated sensitivity]
    lappend lines [format "ss_hot sensitivity, ps/mV: predicted %.3f (%s %s), simulated %.3f (%s %s)" \
        [dict get $predicted value] [code_name [dict get $predicted code] $bits] [dict get $predicted edge] \
        [dict get $simulated value] [code_name [dict get $simulated code] $bits] [dict get $simulated edge]]
    lappend lines ""
    lappend lines {*}[row_table [dict get $chosen rows] figure]
    foreach text [failed_runs $chosen] {
        lappend lines "failed measures, $text"
    }
    return $lines
}

# The counts of a candidate in one line
proc skew::size::summary {candidate} {
    dict with candidate {}
    return [format "input %d, sizing %d, gain %d, output %d, Cde %d, Rf %d, bank %s x%d, neutral %d" \
        $input $sizing $gain $output $cde $rf_segments [join $bits /] $gates $neutral]
}

proc skew::size::json_simulated {sim bits} {
    set corners {}
    dict for {corner values} [dict get $sim corners] {
        set edges {}
        foreach edge {mean rise} {
            lappend edges $edge [json::write object \
                delays_ps [json::write array {*}[lmap delay [dict get $values $edge delays] {format %.2f [expr {$delay * 1e12}]}]] \
                phases_deg [json::write array {*}[lmap phase [dict get $values $edge phases] {format %.3f $phase}]] \
                range_deg [format %.3f [dict get $values $edge range]] \
                step_min_lsb [format %.4f [dict get $values $edge step_min]] \
                step_max_lsb [format %.4f [dict get $values $edge step_max]]]
        }
        lappend edges fall [json::write object \
            delays_ps [json::write array {*}[lmap delay [dict get $values fall delays] {format %.2f [expr {$delay * 1e12}]}]]]
        lappend corners $corner [json::write object {*}$edges \
            current_ma [format %.4f [expr {[dict get $values current] * 1e3}]] \
            fft_error_deg [format %.3f [dict get $values fft_error]] \
            duty_pct [json::write array {*}[lmap value [dict get $values duty] {format %.2f $value}]] \
            y_over_rail_v [format %.4f [dict get $values excursion over]] \
            y_under_rail_v [format %.4f [dict get $values excursion under]] \
            x2_drift_mv [format %.3f [dict get $values x2_drift]] \
            run [json::write string [dict get $values folder]] \
            failed_measures [json::write array {*}[lmap name [dict get $values failed] {json::write string $name}]]]
    }
    set sensitivity [dict get $sim sensitivity]
    return [json::write object corners [json::write object {*}$corners] \
        sensitivity_ps_per_mv [format %.4f [dict get $sensitivity value]] \
        sensitivity_code [json::write string [code_name [dict get $sensitivity code] $bits]] \
        sensitivity_edge [json::write string [dict get $sensitivity edge]] \
        sensitivity_codes [json_changes [dict get $sensitivity codes] $bits] \
        sensitivity_runs [json::write array {*}[lmap folder [dict get $sensitivity folders] {json::write string $folder}]]]
}

# (predicted - simulated) / simulated of each code's phase from code 000, in
# percent, as {mean rise} for codes 1 and up
proc skew::size::prediction_errors {figures corner} {
    set errors {}
    set count [llength [dict get $figures corners $corner mean phases]]
    for {set code 1} {$code < $count} {incr code} {
        set pair {}
        foreach edge {mean rise} {
            set predicted [dict get $figures corners $corner $edge phases]
            set simulated [dict get $figures simulated corners $corner $edge phases]
            set shift [expr {[lindex $simulated $code] - [lindex $simulated 0]}]
            lappend pair [expr {100.0 * ([lindex $predicted $code] - [lindex $predicted 0] - $shift) / $shift}]
        }
        lappend errors $pair
    }
    return $errors
}

# The codes and edges whose error is beyond the bound, as "001 mean -30.7"
proc skew::size::prediction_outside {errors bits} {
    variable prediction_bound
    set outside {}
    set code 1
    foreach pair $errors {
        foreach edge {mean rise} error $pair {
            if {abs($error) > $prediction_bound} {
                lappend outside [format "%s %s %+.1f%%" [code_name $code $bits] $edge $error]
            }
        }
        incr code
    }
    return $outside
}
