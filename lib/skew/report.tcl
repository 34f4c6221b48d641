# skew size: the report and the JSON record

namespace eval skew::size {
    # the study's bound on the prediction at tt
    variable prediction_bound 25.0
}

# W/L of a stage as units x finger
proc skew::size::stage_size {stage count} {
    variable leaves
    variable length
    set leaf [dict get $leaves $stage]
    return [format "%d x %.1f/%.2f and %d x %.1f/%.2f um" $count [dict get $leaf nmos] $length \
        $count [dict get $leaf pmos] $length]
}

proc skew::size::report {request contexts search} {
    variable settling_budget
    set chosen [dict get $search chosen]
    set candidate [dict get $chosen candidate]
    set bits [dict get $request bits]
    set freq [dict get $request freq]
    set lines {}
    lappend lines [format "skew size -topology %s: %.4g GHz, %g deg at ff_cold, %d bits, %g V, wiring %g fF on every node" \
        [dict get $request topology] [expr {$freq / 1e9}] [dict get $request range] $bits [dict get $request vdd] \
        [expr {[dict get $request wiring] * 1e15}]]
    lappend lines [format "searched %d cores, evaluated %d candidates in full" [dict get $search screened] [dict get $search evaluated]]
    lappend lines ""
    lappend lines [format "%-18s %6s  %-38s %s" stage units "NMOS and PMOS, W/L" "drain junction per unit at tt"]
    set tt_context [dict get $contexts tt]
    set tt_stages [skew::predict::stage_figures $tt_context [dict get $tt_context vdd] [dict get $tt_context vdd]]
    foreach {stage label} {input "input inverter" sizing "sizing inverter" gain "gain inverter" output "output inverter"} {
        lappend lines [format "%-18s %6d  %-38s %.2f fF" $label [dict get $candidate $stage] \
            [stage_size $stage [dict get $candidate $stage]] [expr {[dict get $tt_stages $stage cdb] * 1e15}]]
    }
    set tt [dict get $contexts tt units]
    lappend lines [format "%-18s %6d  %.1f kOhm at tt" "Rf segments" [dict get $candidate rf_segments] \
        [expr {[dict get $candidate rf_segments] * [dict get $tt r_segment] / 1e3}]]
    lappend lines [format "%-18s %6d  %.0f fF at tt" "Cde units" [dict get $candidate cde] \
        [expr {[dict get $candidate cde] * [dict get $tt c_mim] * 1e15}]]
    foreach units [dict get $candidate bits] bit [lseq $bits] {
        lappend lines [format "%-18s %6d  %d switches" "bank [expr {1 << $bit}]x (code$bit)" $units \
            [expr {$units * [dict get $candidate gates]}]]
    }
    lappend lines [format "%-18s %6d" "neutralising units" [dict get $candidate neutral]]
    lappend lines ""

    set header [format "%-5s" code]
    foreach corner {tt ss_hot ff_cold} {
        append header [format " %16s" "$corner mean/rise"]
    }
    lappend lines "predicted phase from code 0, deg"
    lappend lines $header
    set codes [expr {1 << $bits}]
    for {set code 0} {$code < $codes} {incr code} {
        set line [format "%-5s" [code_name $code $bits]]
        foreach corner {tt ss_hot ff_cold} {
            set figures [dict get $chosen corners $corner]
            append line [format " %16s" [format "%.1f / %.1f" \
                [expr {[lindex [dict get $figures mean phases] $code] - [lindex [dict get $figures mean phases] 0]}] \
                [expr {[lindex [dict get $figures rise phases] $code] - [lindex [dict get $figures rise phases] 0]}]]]
        }
        lappend lines $line
    }
    lappend lines ""
    lappend lines [format "%-26s %16s %16s %16s" figure tt ss_hot ff_cold]
    foreach {label key format} {
        "range, mean/rise, deg" range "%.1f / %.1f"
        "smallest step, LSB" step_min "%.2f / %.2f"
        "largest step, LSB" step_max "%.2f / %.2f"
    } {
        set line [format "%-26s" $label]
        foreach corner {tt ss_hot ff_cold} {
            set figures [dict get $chosen corners $corner]
            append line [format " %16s" [format $format [dict get $figures mean $key] [dict get $figures rise $key]]]
        }
        lappend lines $line
    }
    foreach {label script} {
        "code 000 delay, rise, ps" {format %.0f [expr {[lindex [dict get $figures rise delays] 0] * 1e12}]}
        "supply current, mA" {format %.3f [expr {[dict get $figures current] * 1e3}]}
        "sensitivity, ps/mV" {format "%.3f (%s %s)" [dict get $figures sensitivity value] [code_name [dict get $figures sensitivity code] $bits] [dict get $figures sensitivity edge]}
        "y over/under rail, V" {format "%.2f / %.2f" [dict get $figures excursion over] [dict get $figures excursion under]}
        "y reach before next edge" {format %.2f [dict get $figures y_reach]}
        "limiting stage, rise/fall" {format "%s / %s" [dict get $figures limit] [dict get $figures limit_fall]}
        "x2 during the stall, V" {format "%.2f to %.2f" {*}[dict get $figures x2]}
        "gain stage |Av|, trip" {format "%.1f, %.3f V" [dict get $figures av] [dict get $figures trip]}
        "eq. 11 form, to tt" {format %.2f [expr {[dict get $figures eq11] / [dict get $chosen corners tt eq11]}]}
        "range, mean, to tt" {format %.2f [expr {[dict get $figures mean range] / [dict get $chosen corners tt mean range]}]}
    } {
        set line [format "%-26s" $label]
        foreach corner {tt ss_hot ff_cold} {
            set figures [dict get $chosen corners $corner]
            append line [format " %16s" [eval $script]]
        }
        lappend lines $line
    }
    if {[dict exists $chosen sigma]} {
        lappend lines [format "%-26s %16s %16s" "sigma code 111, mean/rise" \
            [format "%.2f / %.2f" [dict get $chosen sigma tt mean] [dict get $chosen sigma tt rise]] \
            [format "%.2f / %.2f" [dict get $chosen sigma ss_hot mean] [dict get $chosen sigma ss_hot rise]]]
    }
    lappend lines [format "settling 5 Rf (Cde + bank) at ss_hot: %.1f ns against %.0f ns" \
        [expr {[dict get $chosen settling] * 1e9}] [expr {$settling_budget * 1e9}]]
    lappend lines [format "range target at ff_cold: %.1f deg (%g plus %.1f deg for mismatch)" \
        [dict get $chosen target] [dict get $request range] [dict get $chosen margin]]
    lappend lines "eq. 11 form: (Vtrip - VTn) / (VDD - VTn)^2 of the gain stage, the paper's large-gain temperature dependence"
    lappend lines "the y rows are judged on the phase bench; the predicted excursion is an estimate that has read below it"
    lappend lines ""

    set predicted [expr {[dict exists $chosen predicted_rows] ? [dict get $chosen predicted_rows] : [dict get $chosen rows]}]
    lappend lines {*}[row_table $predicted predicted]
    lappend lines ""
    if {[dict exists $search confirmed]} {
        lappend lines {*}[confirm_report $request $search]
        lappend lines ""
        set alone [lsort -unique [lmap row [dict get $chosen rows] {
            expr {[lindex $row 5] eq "predicted" ? "[lindex $row 0] [lindex $row 1]" : [continue]}
        }]]
        lappend lines "resting on prediction alone, because the benches do not give them: [join $alone {, }]"
    } else {
        lappend lines "not simulated (-predict-only): every row rests on prediction alone, and fft_agreement,\
            which the predictor has no model for, is not judged"
    }
    set missed [dict get $chosen missed]
    if {[llength $missed] == 0} {
        lappend lines "every row is met"
    } else {
        lappend lines "written, marked as missing:"
        foreach row [missed_rows $chosen] {
            lappend lines "  [miss_text $row]"
        }
    }
    return [join $lines \n]
}

# Rows grouped by name and by what they rest on, in the order they came,
# each group at its worst corner, as {name corner value limit sense basis}
proc skew::size::worst_groups {rows} {
    set groups [dict create]
    foreach row $rows {
        dict lappend groups [lindex $row 0] $row
    }
    set worst {}
    dict for {name members} $groups {
        foreach basis {simulated predicted} {
            set subset [lmap row $members {expr {[lindex $row 5] eq $basis ? $row : [continue]}}]
            if {[llength $subset] > 0} {
                lassign [dict get [worst_rows $subset] $name] slack corner value limit sense
                lappend worst [list $name $corner $value $limit $sense $basis]
            }
        }
    }
    return $worst
}

# Each row at its worst corner, with its margin and what it rests on
proc skew::size::row_table {rows label} {
    set lines {}
    lappend lines [format "%-20s %-11s %12s %12s %8s  %-9s  %s" row corner $label limit margin from state]
    foreach row [worst_groups $rows] {
        lassign $row name corner value limit sense basis
        set slack [slack $row]
        lappend lines [format "%-20s %-11s %12s %12s %7.0f%%  %-9s  %s" $name $corner [row_value $name $value] \
            "[expr {$sense eq "min" ? ">=" : "<="}] [row_value $name $limit]" [expr {100 * $slack}] $basis \
            [expr {$slack >= 0 ? "met" : "MISSED"}]]
    }
    return $lines
}

# The scale and unit of a row's figure as printed
proc skew::size::row_unit {name} {
    switch -glob -- $name {
        phase_range* - range_target* - mc_sigma* - fft_agreement {return {1.0 deg}}
        step_* {return {1.0 LSB}}
        supply_current {return {1e3 mA}}
        supply_sensitivity {return {1.0 ps/mV}}
        y_over_rail - y_under_rail {return {1.0 V}}
        settling {return {1e9 ns}}
        y_reach {return {1.0 share}}
        measured {return {1.0 ""}}
    }
    error "no unit for the row $name"
}

proc skew::size::row_value {name value} {
    if {$name eq "measured"} {
        return [expr {$value >= 1 ? "measured" : "failed"}]
    }
    return [format %.4g [expr {$value * [lindex [row_unit $name] 0]}]]
}

# A missed row, and how far it is from its limit
proc skew::size::miss_text {row} {
    lassign $row name corner value limit sense basis
    if {$name eq "measured"} {
        return "$corner: a measure of the phase bench failed (a late or missing edge, or x2 still settling)"
    }
    return [format "%s %s, %s: %s against %s %s, %.1f%% short" $name $corner $basis [row_value $name $value] \
        [expr {$sense eq "min" ? ">=" : "<="}] [row_value $name $limit] [expr {-100 * [slack $row]}]]
}

# Every row with its figure, its limit and what it rests on
proc skew::size::json_rows {rows} {
    set objects {}
    foreach row $rows {
        lassign $row name corner value limit sense basis
        lassign [row_unit $name] scale unit
        lappend objects [json::write object row [json::write string $name] corner [json::write string $corner] \
            value [format %.6g [expr {$value * $scale}]] limit [format %.6g [expr {$limit * $scale}]] \
            unit [json::write string $unit] sense [json::write string $sense] \
            rests_on [json::write string $basis] met [expr {[slack $row] >= 0 ? "true" : "false"}]]
    }
    return [json::write array {*}$objects]
}

proc skew::size::json_candidate {figures bits} {
    set candidate [dict get $figures candidate]
    set counts [list]
    foreach name {input sizing gain output cde rf_segments gates neutral} {
        lappend counts $name [dict get $candidate $name]
    }
    lappend counts bits [json::write array {*}[dict get $candidate bits]]
    set corners {}
    dict for {corner values} [dict get $figures corners] {
        set edges {}
        foreach edge {mean rise fall} {
            lappend edges $edge [json::write object \
                delays_ps [json::write array {*}[lmap delay [dict get $values $edge delays] {format %.2f [expr {$delay * 1e12}]}]] \
                phases_deg [json::write array {*}[lmap phase [dict get $values $edge phases] {format %.3f $phase}]] \
                range_deg [format %.3f [dict get $values $edge range]] \
                steps_lsb [json::write array {*}[lmap step [dict get $values $edge steps] {format %.4f $step}]] \
                step_min_lsb [format %.4f [dict get $values $edge step_min]] \
                step_max_lsb [format %.4f [dict get $values $edge step_max]]]
        }
        lappend corners $corner [json::write object {*}$edges \
            current_ma [format %.4f [expr {[dict get $values current] * 1e3}]] \
            sensitivity_ps_per_mv [format %.4f [dict get $values sensitivity value]] \
            sensitivity_code [json::write string [code_name [dict get $values sensitivity code] $bits]] \
            sensitivity_edge [json::write string [dict get $values sensitivity edge]] \
            sensitivity_codes [json_changes [dict get $values sensitivity codes] $bits] \
            y_over_rail_v [format %.4f [dict get $values excursion over]] \
            y_under_rail_v [format %.4f [dict get $values excursion under]] \
            y_reach [format %.4f [dict get $values y_reach]] \
            limiting_stage_rise [json::write string [dict get $values limit]] \
            limiting_stage_fall [json::write string [dict get $values limit_fall]] \
            x2_stall_v [json::write array {*}[lmap value [dict get $values x2] {format %.4f $value}]] \
            gain_av [format %.3f [dict get $values av]] \
            trip_v [format %.4f [dict get $values trip]] \
            eq11_form_per_v [format %.5f [dict get $values eq11]]]
    }
    set members [list counts [json::write object {*}$counts] corners [json::write object {*}$corners] \
        settling_ns [format %.3f [expr {[dict get $figures settling] * 1e9}]] \
        range_target_deg [format %.3f [dict get $figures target]] \
        worst_margin [format %.4f [dict get $figures worst]] \
        missed [json::write array {*}[lmap name [missed_names $figures] {json::write string $name}]] \
        rows [json_rows [dict get $figures rows]]]
    if {[dict exists $figures simulated]} {
        set missed {}
        foreach row [dict get $figures predicted_rows] {
            if {[slack $row] < 0 && "[lindex $row 0] [lindex $row 1]" ni $missed} {
                lappend missed "[lindex $row 0] [lindex $row 1]"
            }
        }
        lappend members predicted_missed [json::write array {*}[lmap name $missed {json::write string $name}]]
        lappend members simulated [json_simulated [dict get $figures simulated] $bits]
        set errors {}
        foreach pair [prediction_errors $figures tt] code [lrange [lseq [expr {1 << $bits}]] 1 end] {
            lappend errors [code_name $code $bits] [json::write object mean [format %.2f [lindex $pair 0]] \
                rise [format %.2f [lindex $pair 1]]]
        }
        lappend members tt_prediction_error_pct [json::write object {*}$errors]
    }
    if {[dict exists $figures sigma]} {
        set sigma {}
        foreach corner {tt ss_hot} {
            set terms {}
            dict for {stage polarities} [dict get $figures sigma $corner terms] {
                dict for {polarity values} $polarities {
                    lappend terms [json::write object stage [json::write string $stage] \
                        device [json::write string $polarity] \
                        kprime_step [format %.6g [dict get $values step]] \
                        mean_deg [format %.5f [dict get $values mean]] rise_deg [format %.5f [dict get $values rise]]]
                }
            }
            lappend sigma $corner [json::write object mean_deg [format %.4f [dict get $figures sigma $corner mean]] \
                rise_deg [format %.4f [dict get $figures sigma $corner rise]] terms [json::write array {*}$terms]]
        }
        lappend members sigma_111 [json::write object {*}$sigma]
    }
    return [json::write object {*}$members]
}

proc skew::size::json_changes {codes bits} {
    set members {}
    dict for {code values} $codes {
        lappend members [code_name $code $bits] [json::write object rise [format %.4f [lindex $values 0]] \
            fall [format %.4f [lindex $values 1]]]
    }
    return [json::write object {*}$members]
}

# What the rows of a candidate rest on, as a whole
proc skew::size::rests_on {rows} {
    set bases [lsort -unique [lmap row $rows {lindex $row 5}]]
    switch -- $bases {
        predicted {return prediction}
        simulated {return simulation}
        {predicted simulated} {return "simulation and prediction"}
    }
    error "rows resting on \"$bases\""
}

# How the benches settle for the written netlist
proc skew::size::settling_text {freq settling steady} {
    lassign [skew::bench::counts $freq $settling] cold short
    if {$steady eq ""} {
        set record [file tail $::skew::bench::steady_record]
        if {![file exists $::skew::bench::steady_record]} {
            set record "benches/$record is missing"
        } else {
            set record "benches/$record is of another netlist"
        }
        return "benches: no steady state is recorded for this netlist ($record), so every run settles\
            for $cold periods from its operating point (make steady records one)"
    }
    set names [join [lmap corner [dict get $steady corners] {dict get $corner name}] {, }]
    return "benches: runs at $names start from the steady state after [dict get $steady periods] periods\
        ([dict get $steady source]) and settle for $short periods; runs elsewhere\
        settle for $cold periods"
}

proc skew::size::to_json {request contexts search command {steady {}}} {
    variable settling_budget
    variable range_sigmas
    set bits [dict get $request bits]
    set units {}
    dict for {corner context} $contexts {
        set values [dict get $context units]
        lappend units $corner [json::write object \
            switch_ohm [format %.6g [dict get $values r_switch]] segment_ohm [format %.6g [dict get $values r_segment]] \
            mim_f [format %.6g [dict get $values c_mim]] switch_a_f [format %.6g [dict get $values c_switch_a]] \
            switch_b_f [format %.6g [dict get $values c_switch_b]] segment_body_f [format %.6g [dict get $values c_segment]] \
            run [json::write string [dict get $values run]]]
    }
    set chosen [dict get $search chosen]
    return [json::write object \
        command [json::write string $command] \
        topology [json::write string [dict get $request topology]] \
        freq_hz [format %.6g [dict get $request freq]] \
        range_deg [format %g [dict get $request range]] \
        bits $bits \
        vdd_v [format %g [dict get $request vdd]] \
        wiring_f [format %.6g [dict get $request wiring]] \
        settling_budget_ns [format %g [expr {$settling_budget * 1e9}]] \
        bench_steady [expr {$steady eq "" ? "null" : [json::write object \
            periods [dict get $steady periods] source [json::write string [dict get $steady source]] \
            corners [json::write array {*}[lmap corner [dict get $steady corners] {json::write string [dict get $corner name]}]] \
            settle_periods [lindex [skew::bench::counts [dict get $request freq] [dict get $chosen settling]] 1]]}] \
        range_margin_sigmas [format %g $range_sigmas] \
        units [json::write object {*}$units] \
        chosen [json_candidate $chosen $bits] \
        meets_every_row [expr {[llength [dict get $chosen missed]] == 0 ? "true" : "false"}] \
        rests_on [json::write string [rests_on [dict get $chosen rows]]] \
        confirmed [json::write array {*}[lmap figures [expr {[dict exists $search confirmed] ? [dict get $search confirmed] : {}}] {json_candidate $figures $bits}]] \
        ranked [json::write array {*}[lmap figures [dict get $search ranked] {json_candidate $figures $bits}]]]\n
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
        set missed [missed_names $figures]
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
