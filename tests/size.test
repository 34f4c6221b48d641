# skew size

set ::size_cases [file join $::project tests cases]
set ::skew_program [file join $::project bin skew]
source [file join $::size_cases size_context.tcl]

set ::size_request {-freq 1.25e9 -range 45 -bits 3 -vdd 1.8 -topology miller}
set ::second_cut {sizing=8 gain=2 cde=40 gates=1 input=4 output=2 rf_segments=8 neutral=0 bit0=1 bit1=2 bit2=4}
set ::second_candidate {sizing 8 gain 2 cde 40 gates 1 input 4 output 2 rf_segments 8 neutral 0 bits {1 2 4}}

# a build folder holding the recorded characterisations
proc size_build {} {
    set build [tcltest::makeDirectory size_build_[incr ::size_runs]]
    file copy [file join $::size_cases size_char] [file join $build char]
    file delete [file join $build char README]
    return $build
}

proc size_run {build args} {
    lassign [run_child [list SKEW_BUILD $build] [info nameofexecutable] $::skew_program size {*}$args] code output
    regsub {\n?child process exited abnormally$} $output "" output
    return [list $code $output $build]
}

proc size_outputs {build} {
    set count 0
    foreach folder {size netlist} {
        incr count [llength [glob -nocomplain -directory [file join $build $folder] *]]
    }
    return $count
}

# exit code, line count, whether the line holds the text, and outputs written
proc size_failure {result text} {
    lassign $result code output build
    return [list $code [llength [split [string trim $output] \n]] [string match *$text* $output] [size_outputs $build]]
}

proc size_bad {text args} {
    return [size_failure [size_run [size_build] {*}$args] $text]
}

# bad arguments: exit 2, one line naming the argument, nothing written
test size-args-1 {unknown option} -body {
    size_bad {-frequency} {*}$::size_request -frequency 1e9
} -result {2 1 1 0}

test size-args-2 {option without a value} -body {
    size_bad {"topology" requires an argument} -freq 1.25e9 -range 45 -bits 3 -vdd 1.8 -topology
} -result {2 1 1 0}

test size-args-3 {frequency not a number} -body {
    size_bad {-freq must be a positive number} -freq fast -range 45 -bits 3 -vdd 1.8 -topology miller
} -result {2 1 1 0}

test size-args-4 {zero and negative frequency, range and supply} -body {
    list [size_bad {-freq must be a positive number} -freq 0 -range 45 -bits 3 -vdd 1.8 -topology miller] \
        [size_bad {-range must be a positive number} -freq 1.25e9 -range -45 -bits 3 -vdd 1.8 -topology miller] \
        [size_bad {-vdd must be a positive number} -freq 1.25e9 -range 45 -bits 3 -vdd 0 -topology miller]
} -result {{2 1 1 0} {2 1 1 0} {2 1 1 0}}

test size-args-5 {bits just outside 1 to 6, and not whole} -body {
    list [size_bad {-bits must be a whole number from 1 to 6} -freq 1.25e9 -range 45 -bits 0 -vdd 1.8 -topology miller] \
        [size_bad {-bits must be a whole number from 1 to 6} -freq 1.25e9 -range 45 -bits 7 -vdd 1.8 -topology miller] \
        [size_bad {-bits must be a whole number from 1 to 6} -freq 1.25e9 -range 45 -bits 2.5 -vdd 1.8 -topology miller]
} -result {{2 1 1 0} {2 1 1 0} {2 1 1 0}}

test size-args-6 {unknown topology, and the one not built yet} -body {
    list [size_bad {-topology ladder is not a topology} -freq 1.25e9 -range 45 -bits 3 -vdd 1.8 -topology ladder] \
        [size_bad {-topology direct is not built yet} -freq 1.25e9 -range 45 -bits 3 -vdd 1.8 -topology direct]
} -result {{2 1 1 0} {2 1 1 0}}

test size-args-7 {made-up kit} -body {
    size_bad {-kit nokit is not a kit} {*}$::size_request -kit nokit
} -result {2 1 1 0}

test size-args-8 {a supply that is not the specification's typical one} -body {
    size_bad {-vdd 1.5 is not the typical supply} -freq 1.25e9 -range 45 -bits 3 -vdd 1.5 -topology miller
} -result {2 1 1 0}

test size-args-9 {garbled and incomplete counts} -body {
    list [size_bad {-counts: "sizing=eight"} {*}$::size_request -counts "sizing=eight"] \
        [size_bad {-counts has no bit2} {*}$::size_request -counts [lrange $::second_cut 0 end-1]]
} -result {{2 1 1 0} {2 1 1 0}}

test size-args-10 {negative wiring allowance} -body {
    size_bad {-wiring must be a capacitance} {*}$::size_request -wiring -1
} -result {2 1 1 0}

# failed runs: exit 1, one line, nothing written
test size-run-1 {a missing characterisation names make char} -body {
    set build [size_build]
    file delete [file join $build char ss_hot pfet_01v8_0.15.json]
    size_failure [size_run $build {*}$::size_request] {Run make char}
} -result {1 1 1 0}

test size-run-2 {a characterisation without mismatch names make char} -body {
    set build [size_build]
    set path [file join $build char tt nfet_01v8_0.15.json]
    set text [skew::read_text $path json]
    regsub {"pelgrom_vt_v_um"[^,]*,} $text "" text
    skew::write_atomic $path $text
    size_failure [size_run $build {*}$::size_request -counts $::second_cut] {Run make char}
} -result {1 1 1 0}

test size-run-3 {a range that no candidate reaches is refused and leaves earlier outputs alone} -body {
    set build [size_build]
    file mkdir [file join $build size] [file join $build netlist]
    skew::write_atomic [file join $build size miller.json] "earlier\n"
    skew::write_atomic [file join $build netlist phase_shifter.spice] "earlier\n"
    lassign [size_run $build -freq 1.25e9 -range 400 -bits 3 -vdd 1.8 -topology miller] code output
    list $code [llength [split [string trim $output] \n]] [string match {*-range 400 deg is out of reach*} $output] \
        [skew::read_text [file join $build size miller.json] json] \
        [skew::read_text [file join $build netlist phase_shifter.spice] netlist]
} -result [list 2 1 1 "earlier\n" "earlier\n"]

# The plan's second cut misses its settling budget, among other rows, and is
# still written, marked as missing them.
test size-run-4 {a candidate that misses rows is written and marked} -body {
    set build [size_build]
    lassign [size_run $build {*}$::size_request -counts $::second_cut -tag second -predict-only] code output
    set values [json::json2dict [skew::read_text [file join $build size miller-second.json] json]]
    list $code [string match {*written, marked as missing:*settling ss_hot*} $output] \
        [dict get $values meets_every_row] [expr {"settling ss_hot" in [dict get $values chosen missed]}] \
        [file exists [file join $build netlist phase_shifter-second.spice]]
} -result {0 1 false 1 1}

# the netlist's own subcircuit, one instance line each
proc size_block_lines {path} {
    set lines {}
    set inside 0
    foreach line [split [skew::read_text $path netlist] \n] {
        if {[string match ".subckt phase_shifter *" $line]} {
            set inside 1
        } elseif {[string match ".ends phase_shifter*" $line]} {
            set inside 0
        } elseif {$inside && ![string match "\\**" $line] && [string trim $line] ne ""} {
            lappend lines $line
        }
    }
    return $lines
}

test size-netlist-1 {the written netlist repeats leaves, with no m=, no allowance and no ideal element} -body {
    set build [size_build]
    size_run $build {*}$::size_request -counts $::second_cut -predict-only
    set path [file join $build netlist phase_shifter.spice]
    set counts {}
    set other {}
    foreach line [size_block_lines $path] {
        set words [regexp -inline -all {\S+} $line]
        if {[string index [lindex $words 0] 0] eq "x"} {
            dict incr counts [lindex $words end]
        } else {
            lappend other $line
        }
    }
    list [regexp -nocase {\mm\s*=} [skew::read_text $path netlist]] [regexp {callow|10f} [skew::read_text $path netlist]] \
        $other [lsort -stride 2 $counts] [string match "* generated by *" [lindex [split [skew::read_text $path netlist] \n] 0]]
} -result {0 0 {} {buffer_inverter 6 feedback_resistor 8 gain_inverter 2 mim_unit 47 sizing_inverter 8 transmission_gate 7} 1}

test size-netlist-2 {the netlist toggles clk_out at every code in a 40-cycle transient at tt} -body {
    set build [size_build]
    size_run $build {*}$::size_request -counts $::second_cut -predict-only
    set library [skew::kit::library sky130A]
    set folder [file join $build toggle]
    file mkdir $folder
    file copy [file join $::size_cases size_toggle.sp] [file join $folder deck.sp]
    file copy [file join $build netlist phase_shifter.spice] [file join $folder netlist.spice]
    skew::write_atomic [file join $folder corner.lib] [skew::kit::section $library [skew::kit::corner tt]]
    skew::write_atomic [file join $folder .spiceinit] [skew::kit::spinit $library]
    set here [pwd]
    cd $folder
    catch {exec env OMP_NUM_THREADS=1 ngspice -b deck.sp 2>@1} log
    cd $here
    if {![file exists [file join $folder outputs.txt]]} {
        error "ngspice wrote no outputs: [string range $log end-400 end]"
    }
    set edges {0 0 0 0 0 0 0 0}
    set previous {}
    foreach line [split [skew::read_text [file join $folder outputs.txt] "the outputs"] \n] {
        set words [regexp -inline -all {\S+} $line]
        if {[llength $words] != 9 || [lindex $words 0] < 16.1e-9} {
            continue
        }
        set values [lrange $words 1 end]
        if {$previous ne ""} {
            foreach code {0 1 2 3 4 5 6 7} before $previous now $values {
                if {$before < 0.9 && $now >= 0.9} {
                    lset edges $code [expr {[lindex $edges $code] + 1}]
                }
            }
        }
        set previous $values
    }
    set edges
} -result {20 20 20 20 20 20 20 20}

# the predictor on the recorded tt context
proc size_figures {candidate} {
    return [skew::predict::corner_figures $::size_context $candidate]
}

test size-limit-1 {a weak gain inverter behind a strong sizing inverter is gain-limited} -body {
    dict get [size_figures [dict replace $::second_candidate sizing 12 gain 1]] limit
} -result gain

test size-limit-2 {a weak sizing inverter before a strong gain inverter is sizing-limited} -body {
    dict get [size_figures [dict replace $::second_candidate sizing 1 gain 6 bits {2 4 8}]] limit
} -result sizing

test size-pick-1 {the largest supply change over codes and edges, either order} -body {
    set high {rise {0 1.0e-10 1 2.0e-10} fall {0 1.0e-10 1 1.5e-10}}
    set low {rise {0 0.9e-10 1 1.9e-10} fall {0 0.9e-10 1 1.3e-10}}
    set first [skew::predict::largest_change $high $low 0.1]
    set second [skew::predict::largest_change $low $high 0.1]
    list [format %.3f [dict get $first value]] [dict get $first code] [dict get $first edge] \
        [format %.3f [dict get $second value]] [dict get $second code] [dict get $second edge]
} -result {0.200 1 fall 0.200 1 fall}

test size-pick-2 {the largest supply change on a rising edge at code 0} -body {
    set high {rise {0 1.5e-10 1 2.0e-10} fall {0 1.0e-10 1 1.5e-10}}
    set low {rise {0 1.0e-10 1 1.9e-10} fall {0 0.9e-10 1 1.4e-10}}
    set worst [skew::predict::largest_change $high $low 0.1]
    list [format %.3f [dict get $worst value]] [dict get $worst code] [dict get $worst edge]
} -result {0.500 0 rise}

test size-pick-3 {a row's worst corner, in both orders} -body {
    set rows {{step_min tt 0.8 0.5 min} {step_min ss_hot 0.6 0.5 min} {step_max tt 1.2 1.5 max} {step_max ff_cold 1.4 1.5 max}}
    list [lmap name {step_min step_max} {lindex [dict get [skew::size::worst_rows $rows] $name] 1}] \
        [lmap name {step_min step_max} {lindex [dict get [skew::size::worst_rows [lreverse $rows]] $name] 1}]
} -result {{ss_hot ff_cold} {ss_hot ff_cold}}

proc size_entry {name missed worst worst_rest excursion} {
    return [dict create candidate $name missed $missed worst $worst worst_rest $worst_rest excursion $excursion]
}

test size-pick-4 {full passes rank by their worst margin, in both orders} -body {
    set narrow [size_entry narrow {} 0.05 0.05 0.1]
    set wide [size_entry wide {} 0.20 0.20 0.1]
    list [dict get [lindex [skew::size::rank [list $narrow $wide]] 0] candidate] \
        [dict get [lindex [skew::size::rank [list $wide $narrow]] 0] candidate]
} -result {wide wide}

test size-pick-5 {candidates that miss only a y row rank by the least excursion, after every full pass} -body {
    set y_row {{y_under_rail ff_cold 0.5 0.3 max}}
    set high [size_entry high $y_row -0.6 0.30 0.5]
    set low [size_entry low $y_row -0.2 0.05 0.4]
    set full [size_entry full {} 0.01 0.01 0.1]
    list [lmap entry [skew::size::rank [list $high $low $full]] {dict get $entry candidate}] \
        [lmap entry [skew::size::rank [list $full $low $high]] {dict get $entry candidate}]
} -result {{full low high} {full low high}}

# The hand calculation below follows the predictor's equations for the
# rising edge of code 111 against code 000, written out for the plan's second
# cut with a switch of negligible resistance, so that no shielding enters.
proc size_hand_shift {context} {
    set ln2 [expr {log(2)}]
    set vdd 1.8
    set n [dict get $context devices n]
    set p [dict get $context devices p]
    set units [dict get $context units]
    set wiring [dict get $context wiring]
    set cmim [dict get $units c_mim]
    set cgs_unit [expr {[dict get $n cgs] * 1.0 + [dict get $p cgs] * 2.0}]
    set cgd_unit [expr {[dict get $n cgd] * 1.0 + [dict get $p cgd] * 2.0}]

    # eq. 5 integrated from vdd/2 to vdd for one PMOS finger
    set lambda_p [dict get $p lambda]
    set saturated_p [expr {[dict get $p kprime] / 2 * 2.0 / 0.15 * ($vdd - [dict get $p vt]) ** 2}]
    set req_p [expr {(($vdd - $vdd / 2) / $lambda_p - (log(1 + $lambda_p * $vdd) - log(1 + $lambda_p * $vdd / 2)) / $lambda_p ** 2)
        / ($vdd / 2) / $saturated_p}]

    # trip point of the output inverter by bisection
    set low 0.3
    set high 1.5
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2}]
        set down [expr {[dict get $n kprime] / 2 / 0.15 * ($middle - [dict get $n vt]) ** 2 * (1 + [dict get $n lambda] * $middle)}]
        set up [expr {[dict get $p kprime] / 2 * 2 / 0.15 * ($vdd - $middle - [dict get $p vt]) ** 2 * (1 + $lambda_p * ($vdd - $middle))}]
        if {$down > $up} {set high $middle} else {set low $middle}
    }
    set trip $middle

    set c_x1 [expr {2 * 8 * $cgd_unit + $wiring}]
    set c_out [expr {10e-15 + $wiring + 2 * 2 * $cgd_unit}]
    set cde [expr {40 * $cmim}]
    set cgd_gain [expr {2 * $cgd_unit}]
    set shared_x2 [expr {2 * $cgs_unit + 7 * [dict get $units c_switch_a] + $wiring + 4 * [dict get $units c_segment]}]
    set shared_y [expr {2 * ($cgs_unit + 2 * $cgd_unit) + $wiring + 4 * [dict get $units c_segment]}]
    set off 0.0
    foreach count {1 2 4} {
        set a [expr {$count * $cmim}]
        set b [expr {$wiring + $count * [dict get $units c_switch_b]}]
        set off [expr {$off + $a * $b / ($a + $b)}]
    }

    set times {}
    foreach {c_x2 c_y bank} [list $shared_x2 [expr {$shared_y + $off}] 0.0 \
            [expr {$shared_x2 + 3 * $wiring + 7 * [dict get $units c_switch_b]}] $shared_y [expr {7 * $cmim}]] {
        set coupled [expr {$bank + $cgd_gain}]
        set swing [expr {$vdd * $cde / ($cde + $c_x2 + $coupled)}]
        set gate [expr {$vdd / 2 + $swing / 2}]
        set c_ramp [expr {$c_y + $coupled}]
        set c_kick [expr {$c_x1 + $cde * ($c_x2 + $coupled) / ($cde + $c_x2 + $coupled)}]
        set current [expr {2 * [dict get $n kprime] / 2 / 0.15 * ($gate - [dict get $n vt]) ** 2 * (1 + [dict get $n lambda] * 0.75 * $vdd)}]
        set step [expr {$ln2 * $req_p / 8 * $c_kick}]
        set feed_through [expr {$coupled * 0.8 * $swing / ($step * log(9) / $ln2)}]
        set kick [expr {$step * (1 + (log(10) / $ln2 - 1) * min(1.0, $feed_through / $current))}]
        set gain_slope [expr {$current / $c_ramp}]

        # the sizing PMOS with x1 halfway, in its triode region at 1.8 V
        set overdrive [expr {$vdd - [dict get $p vt]}]
        set feed [expr {8 * [dict get $p kprime] * 2 / 0.15 * ($overdrive - $vdd / 4) * $vdd / 2 * (1 + $lambda_p * $vdd / 2)}]
        set sizing_slope [expr {$feed / $coupled}]
        set slope [expr {(1 / $gain_slope ** 4 + 1 / $sizing_slope ** 4) ** -0.25}]
        set bump [expr {max(0.0, $swing * $coupled / $c_ramp - $slope * $kick)}]
        set peak [expr {min($gate + [dict get $p vt], $vdd + $bump)}]
        set ramp [expr {($peak - $trip) / $slope}]
        set output [expr {$ln2 * $req_p / 2 * $c_out + 0.4 * 0.8 * $vdd / $slope}]
        lappend times [expr {$kick + 0.4 * 2 * 0 + $ramp + $output}]
    }
    return [expr {([lindex $times 1] - [lindex $times 0]) * 1.25e9 * 360}]
}

test size-hand-1 {the predicted code-111 shift of the rising edge at tt against a hand calculation} -body {
    set context [dict set ::size_context units r_switch 1e-3]
    set hand [size_hand_shift $context]
    set predicted [dict get [skew::predict::shift $context $::second_candidate] rise]
    list [expr {abs($predicted / $hand - 1) < 0.05}] [expr {$hand > 20}]
} -result {1 1}

# Pelgrom: a stage of N unit fingers spreads its drain current by
# A / sqrt(N W L). The parts of the rising edge's shift that go as one over
# the gain NMOS current (the ramp at y, the output inverter's share of it and
# the wait for the kick where the bank's feed is below that current) move by
# that share.
test size-hand-2 {the predicted sigma against a hand calculation from the Pelgrom coefficients} -body {
    set context [dict set ::size_context units r_switch 1e-3]
    set pelgrom {n {id 0.013} p {id 0.0085}}
    set sigma [skew::predict::sigma $context $::second_candidate $pelgrom]
    set terms [dict get $sigma terms]
    set sum 0.0
    dict for {stage polarities} $terms {
        dict for {polarity values} $polarities {
            set sum [expr {$sum + [dict get $values rise] ** 2}]
        }
    }

    # the gain NMOS term by hand
    set n [dict get $context devices n]
    set spread [expr {0.013 / sqrt(2 * 1.0 * 0.15)}]
    set result [skew::predict::delays $context $::second_candidate]
    set slope_7 [dict get $result stall 7 rise slope]
    set slope_0 [dict get $result stall 0 rise slope]
    set waits 0.0
    foreach code {7 0} sign {1 -1} {
        if {[dict get $result stall $code rise fed]} {
            set waits [expr {$waits + $sign * [dict get $result stall $code rise wait]}]
        }
    }
    set share [expr {([dict get $result stall 7 rise ramp] - [dict get $result stall 0 rise ramp]
        + 0.4 * 0.8 * 1.8 * (1 / $slope_7 - 1 / $slope_0) + $waits) * 1.25e9 * 360}]
    set hand [expr {-$share * $spread}]
    list [format %.6g [dict get $terms gain n step]] [format %.6g [expr {$spread * [dict get $n kprime]}]] \
        [expr {abs(sqrt($sum) / [dict get $sigma rise] - 1) < 1e-9}] \
        [expr {abs([dict get $terms gain n rise] / $hand - 1) < 0.25}]
} -result [list [format %.6g [expr {0.013 / sqrt(0.3) * 4.52868e-05}]] [format %.6g [expr {0.013 / sqrt(0.3) * 4.52868e-05}]] 1 1]

# The confirmation step on made-up bench results. Every run passes every
# row unless told otherwise; the sensitivity runs move every delay by
# change ps over 100 mV.
proc size_bench_run {name {changes {}} {delay_shift 0}} {
    set figures [dict create range_deg 60 step_min_lsb 0.8 step_max_lsb 1.2 range_rise_deg 60 \
        step_min_rise_lsb 0.8 step_max_rise_lsb 1.2 fft_error_deg 0.5 idd_max_ma 1.0 duty_min_pct 50 \
        duty_max_pct 51 y_over_rail_v 0.1 y_under_rail_v 0.1 x2_drift_max_mv 0.2]
    set failed {}
    foreach {key value} $changes {
        if {$key eq "failed"} {
            set failed $value
        } else {
            dict set figures $key $value
        }
    }
    set rise {}
    set fall {}
    for {set code 0} {$code < 8} {incr code} {
        dict set rise $code [expr {(200 + 20 * $code + $delay_shift) * 1e-12}]
        dict set fall $code [expr {(210 + 20 * $code + $delay_shift) * 1e-12}]
    }
    return [dict create figures $figures failed $failed folder run/$name rise $rise fall $fall]
}

proc size_simulated {name {ss_hot {}} {change 40} {failed_at ""}} {
    set runs [dict create]
    foreach corner {tt ss_hot ff_cold} {
        set changes [expr {$corner eq "ss_hot" ? $ss_hot : {}}]
        if {$corner eq $failed_at} {
            lappend changes failed out_rise
        }
        dict set runs $corner [size_bench_run $name-$corner $changes]
    }
    dict set runs ss_hot_high [size_bench_run $name-high {} [expr {$change / 2.0}]]
    dict set runs ss_hot_low [size_bench_run $name-low {} [expr {-$change / 2.0}]]
    set predicted [dict create candidate $name target 46.9 rows {{settling ss_hot 6e-8 7.5e-8 max} {mc_sigma tt 0.5 1.5 max}}]
    return [skew::size::simulated {bits 3 freq 1.25e9} $predicted $runs]
}

test size-confirm-1 {simulated rows: a step over its limit is missed and ranks last, in both orders} -body {
    set over [size_simulated over {step_max_lsb 1.52}]
    set inside [size_simulated inside {step_max_lsb 1.45}]
    list [skew::size::missed_names $over] [skew::size::missed_names $inside] \
        [lmap entry [skew::size::rank [list $over $inside]] {dict get $entry candidate}] \
        [lmap entry [skew::size::rank [list $inside $over]] {dict get $entry candidate}]
} -result {{{step_max ss_hot}} {} {inside over} {inside over}}

# 40 ps over 100 mV is 0.4 ps/mV, 45 ps is 0.45 ps/mV
test size-confirm-2 {the simulated sensitivity, and full passes ranked by it, in both orders} -body {
    set low [size_simulated low {} 40]
    set high [size_simulated high {} 45]
    list [format %.3f [dict get $low simulated sensitivity value]] [format %.3f [dict get $high simulated sensitivity value]] \
        [lmap entry [skew::size::rank [list $high $low]] {dict get $entry candidate}] \
        [lmap entry [skew::size::rank [list $low $high]] {dict get $entry candidate}]
} -result {0.400 0.450 {low high} {low high}}

test size-confirm-3 {a failed measure misses the corner's rows, and the sensitivity over its limit is missed} -body {
    set failed [size_simulated failed {} 40 ff_cold]
    set steep [size_simulated steep {} 51]
    list [skew::size::missed_names $failed] [skew::size::failed_runs $failed] [skew::size::missed_names $steep]
} -result {{{measured ff_cold}} {{ff_cold: out_rise (see run/failed-ff_cold)}} {{supply_sensitivity ss_hot}}}

test size-confirm-4 {the FFT read over its limit is missed} -body {
    skew::size::missed_names [size_simulated fft {fft_error_deg 1.01}]
} -result {{fft_agreement ss_hot}}

test size-confirm-5 {a bench run that fails stops the sizer with the run's folder, and writes nothing} -body {
    set build [size_build]
    lassign [run_child [list SKEW_BUILD $build PATH [file join $::size_cases fake_ngspice_phase]:$::env(PATH) \
        SKEW_REAL_NGSPICE [auto_execok ngspice] SKEW_FAKE_LOG [file join $::size_cases phase_recorded.out] \
        SKEW_FAKE_FAIL size-confirm-broken-0-ss_hot_low] \
        [info nameofexecutable] $::skew_program size {*}$::size_request -counts $::second_cut -tag broken] code output
    regsub {\n?child process exited abnormally$} $output "" output
    list $code [llength [split [string trim $output] \n]] [string match "*ngspice exited with 3*" $output] \
        [string match "*[file join $build run size-confirm-broken-0-ss_hot_low]*" $output] [size_outputs $build]
} -result {1 1 1 1 0}

test size-confirm-6 {recorded bench figures reach the report beside the predicted ones} -body {
    set build [size_build]
    lassign [run_child [list SKEW_BUILD $build PATH [file join $::size_cases fake_ngspice_phase]:$::env(PATH) \
        SKEW_REAL_NGSPICE [auto_execok ngspice] SKEW_FAKE_LOG [file join $::size_cases phase_recorded.out] \
        SKEW_FAKE_FAIL none] \
        [info nameofexecutable] $::skew_program size {*}$::size_request -counts $::second_cut -tag recorded] code output
    set values [json::json2dict [skew::read_text [file join $build size miller-recorded.json] json]]
    list $code [dict get $values rests_on] [dict get $values chosen simulated corners tt mean range_deg] \
        [dict get $values chosen simulated corners tt rise range_deg] [string match "*phase from code 0, deg, predicted / simulated*" $output] \
        [file exists [file join $build netlist phase_bench-recorded.spice]]
} -result {0 simulation 70.875 63.000 1 1}

# The choice of make size at the time of writing, run at ss_hot with both
# supplies 50 mV up and down: the predicted change per mV of codes 000 and
# 111, each edge, against the simulated one (design review V2).
test size-confirm-7 {the predicted ss_hot supply sensitivity at codes 000 and 111 within 25% of the bench} -body {
    set build [size_build]
    set candidate {sizing 7 gain 6 cde 64 gates 1 input 3 output 4 rf_segments 2 neutral 0 bits {2 4 8}}
    set request {freq 1.25e9 range 45 bits 3 vdd 1.8 topology miller wiring 10e-15 kit sky130A tag ""}
    set ::env(SKEW_BUILD) $build
    try {
        set library [skew::kit::library sky130A]
        set corners [skew::kit::corners]
        set context [dict get [skew::size::contexts $library $corners $request] ss_hot]
        set predicted [dict get [skew::predict::corner_figures $context $candidate] sensitivity codes]
        set cells [skew::bench::with_allowance [skew::size::netlist $request $candidate test] 10e-15 3]
        set parameters [skew::bench::parameters 1.25e9 [skew::predict::settling $context $candidate] test]
        set vdd [dict get $corners ss_hot vdd]
        set jobs {}
        foreach {name level} [list high [expr {$vdd + 0.05}] low [expr {$vdd - 0.05}]] {
            lappend jobs [skew::bench::phase_job size-sensitivity-$name $library [dict get $corners ss_hot] $level \
                $cells $parameters]
        }
        lassign [lmap result [skew::spice::run_jobs $jobs 2] {skew::bench::phase_result $result}] high low
    } finally {
        unset ::env(SKEW_BUILD)
    }
    set simulated [skew::predict::changes $high $low 0.1]
    set found {}
    foreach code {0 7} {
        foreach edge {rise fall} index {0 1} {
            set ratio [expr {[lindex [dict get $predicted $code] $index] / [lindex [dict get $simulated $code] $index]}]
            puts [format "sensitivity ss_hot code %d %s: predicted %.3f, simulated %.3f ps/mV, ratio %.3f" $code $edge \
                [lindex [dict get $predicted $code] $index] [lindex [dict get $simulated $code] $index] $ratio]
            lappend found [expr {abs($ratio - 1) <= 0.25}]
        }
    }
    set found
} -result {1 1 1 1}

test size-confirm-8 {prediction errors at tt, and those just past 25% in both directions} -body {
    set figures [dict create \
        corners [dict create tt [dict create mean [dict create phases {0 12.6 20 30}] rise [dict create phases {0 7.4 15.2 30}]]] \
        simulated [dict create corners [dict create tt [dict create mean [dict create phases {0 10 20 30}] \
            rise [dict create phases {0 10 20 40}]]]]]
    set errors [skew::size::prediction_errors $figures tt]
    list [lmap pair $errors {lmap value $pair {format %.1f $value}}] [skew::size::prediction_outside $errors 2]
} -result {{{26.0 -26.0} {0.0 -24.0} {0.0 -25.0}} {{01 mean +26.0%} {01 rise -26.0%}}}
