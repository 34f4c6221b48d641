# benches/phase.sp on a stand-in with known delays

lappend auto_path [file join $::project lib]
package require skew

set ::phase_cases [file join $::project tests cases]
set ::phase_library [skew::kit::library sky130A]

# Runs the bench at tt on the stand-in, with extra .param lines after its
# own, and returns {failed figures folder}.
proc phase_standin {name {changes ""} {parameters ".param period=800p settle_periods=8 steady_periods=8 steady_corners=0\n"}} {
    set cells [skew::read_text [file join $::phase_cases phase_standin.spice] "the stand-in"]
    append cells $changes \n
    set build [tcltest::makeDirectory phase_build]
    set saved [expr {[info exists ::env(SKEW_BUILD)] ? [list $::env(SKEW_BUILD)] : {}}]
    set ::env(SKEW_BUILD) $build
    try {
        set job [skew::bench::phase_job phase-$name $::phase_library [skew::kit::corner tt] 1.8 $cells $parameters]
        set result [lindex [skew::spice::run_jobs [list $job] 1] 0]
    } finally {
        if {[llength $saved]} {
            set ::env(SKEW_BUILD) [lindex $saved 0]
        } else {
            unset ::env(SKEW_BUILD)
        }
    }
    return [list [dict get $result failed] [dict get $result figures] [dict get $result folder]]
}

proc phase_near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Each named figure as {name within-tolerance}
proc phase_check {figures expected tolerance} {
    set found {}
    foreach {name value} $expected {
        lappend found $name [phase_near [dict get $figures $name] $value $tolerance]
    }
    return $found
}

# By hand: rising delays 250, 268, 290, 310, 330, 350, 372, 390 ps and
# falling 150 ps plus 25 ps a code. The mean edge moves 22.5 ps a code, so
# 10.125 deg at 800 ps and 70.875 deg over seven codes; the rising edge
# moves 140 ps, 63 deg, in steps of 18 to 22 ps against 20 ps; the mean
# steps are 21.5 to 23.5 ps against 22.5 ps.
set ::phase_known [phase_standin known]

test phase-read-1 {the crossing read against a hand calculation, both edges} -body {
    lassign $::phase_known failed figures
    list $failed [phase_check $figures {
        range_deg 70.875 range_rise_deg 63.0 delay_rise_0_ps 250 delay_fall_0_ps 150
        delay_rise_7_ps 390 delay_fall_7_ps 325 phase_3_deg 30.375 phase_rise_3_deg 27.0
    } 0.02] [phase_check $figures {
        step_min_lsb 0.95556 step_max_lsb 1.04444 step_min_rise_lsb 0.9 step_max_rise_lsb 1.1
    } 0.001]
} -result {{} {range_deg 1 range_rise_deg 1 delay_rise_0_ps 1 delay_fall_0_ps 1 delay_rise_7_ps 1 delay_fall_7_ps 1 phase_3_deg 1 phase_rise_3_deg 1} {step_min_lsb 1 step_max_lsb 1 step_min_rise_lsb 1 step_max_rise_lsb 1}}

test phase-read-2 {the FFT read against the crossing read at code 111} -body {
    lassign $::phase_known failed figures
    list [phase_near [dict get $figures phase_fft_7_deg] [dict get $figures phase_7_deg] 0.02] \
        [expr {[dict get $figures fft_error_deg] < 0.02}]
} -result {1 1}

# By hand: 0.5 mA from VDD and 1 mA from VDDA, and 0.1 mA more for each
# code step; the output is high for 300 ps plus 5 ps a code; y swings
# from -0.25 V to 1.95 V on a 1.8 V supply. The duty cycle is read from
# 1024 samples a period, so to about 0.1%.
test phase-read-3 {current, duty cycle and y excursion, largest at code 111} -body {
    lassign $::phase_known failed figures
    list [phase_check $figures {
        idd_max_ma 2.2 idd_0_ma 1.5 idd_7_ma 2.2 y_over_rail_v 0.15 y_under_rail_v 0.25 x2_frac_0 0.47
    } 0.03] [phase_check $figures {duty_min_pct 37.5 duty_max_pct 41.875} 0.1]
} -result {{idd_max_ma 1 idd_0_ma 1 idd_7_ma 1 y_over_rail_v 1 y_under_rail_v 1 x2_frac_0 1} {duty_min_pct 1 duty_max_pct 1}}

# The other order: current and duty cycle largest at code 000, rising
# delays 30 ps a code (94.5 deg), and y inside both rails.
test phase-read-4 {current, duty cycle and y, largest at code 000, and y inside the rails} -body {
    lassign [phase_standin reversed {.param idd_order=-1 y_offset=0.9 y_swing=0.5
.param r0=250p r1=280p r2=310p r3=340p r4=370p r5=400p r6=430p r7=460p
.param f0=150p f1=175p f2=200p f3=225p f4=250p f5=275p f6=300p f7=325p}] failed figures
    list $failed [phase_check $figures {
        range_rise_deg 94.5 range_deg 86.625 idd_max_ma 2.2 idd_0_ma 2.2 idd_7_ma 1.5
    } 0.03] [phase_check $figures {
        duty_max_pct 37.5 duty_min_pct 33.125 duty_0_pct 37.5
    } 0.1] [dict get $figures y_over_rail_v] [dict get $figures y_under_rail_v]
} -result {{} {range_rise_deg 1 range_deg 1 idd_max_ma 1 idd_0_ma 1 idd_7_ma 1} {duty_max_pct 1 duty_min_pct 1 duty_0_pct 1} 0 0}

# The figures taken as the largest over the codes, each as {equal to the
# given code's own value, every other code's at least gap below}. The deck
# prints no x2 drift per code, so x2 is read from its means instead: moved at
# the given code and 0.47 of VDDA at every other.
proc phase_largest {figures code} {
    set rows {}
    foreach {name gap} {fft_error_deg 3.0 y_over_rail_v 0.1 y_under_rail_v 0.1} {
        set values {}
        for {set other 0} {$other < 8} {incr other} {
            switch -- $name {
                fft_error_deg {
                    set value [expr {abs([dict get $figures phase_fft_${other}_deg] - [dict get $figures phase_${other}_deg])}]
                }
                y_over_rail_v {
                    set value [expr {[dict get $figures y_max_${other}_v] - 1.8}]
                }
                y_under_rail_v {
                    set value [expr {-[dict get $figures y_min_${other}_v]}]
                }
            }
            lappend values $value
        }
        set own [lindex $values $code]
        set rest [lreplace $values $code $code]
        lappend rows $name [list [phase_near [dict get $figures $name] $own 0.001] \
            [expr {[tcl::mathfunc::max {*}$rest] <= $own - $gap}]]
    }

    set moved {}
    for {set other 0} {$other < 8} {incr other} {
        lappend moved [expr {abs([dict get $figures x2_frac_$other] - 0.47)}]
    }
    lappend rows x2_drift_max_mv [list [expr {[lindex $moved $code] > 0.001}] \
        [expr {[tcl::mathfunc::max {*}[lreplace $moved $code $code]] < 1e-6}]]
    return $rows
}

# By hand, at the outlier code alone: y swings 1.3 V about 0.85 V, so it
# goes 0.35 V over VDDA and 0.45 V under VSS, against 0.15 V and 0.25 V at
# the others. x2 ramps at 0.375 mV/ns, which moves its mean 2.4 mV over the
# 6.4 ns between the two windows and puts the window's mean (centred at
# 9.7 ns) at 0.47202 of VDDA.
# A quarter of the rising edge comes 100 ps after the rest. The first three
# quarters cross half the supply two thirds of the way up their 30 ps edge,
# so the crossing read is 5 ps late. By hand, to first order, the FFT sees
# the rising edge at the weighted mean of its steps, 25 ps late, which is
# 10 ps (4.5 deg) past the crossing read on the mean edge. That is rough at
# a 100 ps lag, so the expected figure is the phasor sum at 1.25 GHz of the
# two rising steps and the falling edge (their ramps are symmetric, so they
# scale the phasors without turning them). It puts the fundamental 7.67 ps
# past the crossing read at code 001 and 8.03 ps at code 110, which is
# 3.450 and 3.615 deg.
set ::phase_outlier ".param outlier_swing=0.2 outlier_slope=0.375meg outlier_lag=100p"

test phase-read-5 {FFT error, y excursion and x2 drift each largest at code 001 alone} -body {
    lassign [phase_standin outlier_early "$::phase_outlier outlier_code=1"] failed figures
    list $failed [phase_check $figures {fft_error_deg 3.450 delay_rise_1_ps 273} 0.01] \
        [phase_check $figures {y_over_rail_v 0.35 y_under_rail_v 0.45 x2_drift_max_mv 2.4} 0.003] \
        [phase_check $figures {x2_frac_1 0.47202} 0.00001] [phase_largest $figures 1]
} -result {{} {fft_error_deg 1 delay_rise_1_ps 1} {y_over_rail_v 1 y_under_rail_v 1 x2_drift_max_mv 1} {x2_frac_1 1} {fft_error_deg {1 1} y_over_rail_v {1 1} y_under_rail_v {1 1} x2_drift_max_mv {1 1}}}

test phase-read-6 {FFT error, y excursion and x2 drift each largest at code 110 alone} -body {
    lassign [phase_standin outlier_late "$::phase_outlier outlier_code=6"] failed figures
    list $failed [phase_check $figures {fft_error_deg 3.615 delay_rise_6_ps 377} 0.01] \
        [phase_check $figures {y_over_rail_v 0.35 y_under_rail_v 0.45 x2_drift_max_mv 2.4} 0.003] \
        [phase_check $figures {x2_frac_6 0.47202} 0.00001] [phase_largest $figures 6]
} -result {{} {fft_error_deg 1 delay_rise_6_ps 1} {y_over_rail_v 1 y_under_rail_v 1 x2_drift_max_mv 1} {x2_frac_6 1} {fft_error_deg {1 1} y_over_rail_v {1 1} y_under_rail_v {1 1} x2_drift_max_mv {1 1}}}

# After 400 periods the window's edges lie near 320 ns, where a measure's
# 7 digits resolve 0.1 ps, so a delay taken as the difference of two
# measured instants would be off by up to 0.1 ps. The lines' delays here
# are not whole multiples of 0.1 ps, and each must still read as given.
set ::phase_fine_delays {}
for {set code 0} {$code < 8} {incr code} {
    append ::phase_fine_delays [format ".param r%d=%.4fp f%d=%.4fp\n" \
        $code [expr {[lindex {250 268 290 310 330 350 372 390} $code] + 0.0437 * ($code + 1)}] \
        $code [expr {150 + 25 * $code + 0.0713 * ($code + 1)}]]
}

test phase-read-7 {delays read to 0.005 ps after 400 periods} -body {
    lassign [phase_standin long $::phase_fine_delays [skew::bench::parameter_text 800e-12 400 400 test {}]] failed figures
    set off {}
    for {set code 0} {$code < 8} {incr code} {
        set rise [expr {[lindex {250 268 290 310 330 350 372 390} $code] + 0.0437 * ($code + 1)}]
        set fall [expr {150 + 25 * $code + 0.0713 * ($code + 1)}]
        foreach {edge expected} [list rise $rise fall $fall] {
            set value [dict get $figures delay_${edge}_${code}_ps]
            if {abs($value - $expected) > 0.005} {
                lappend off "$edge $code $value"
            }
        }
    }
    list $failed [dict get $figures settle_periods_run] $off
} -result {{} 400 {}}

# A recorded steady state made up for the stand-in: x1 and the bank plates
# hold what the run starts them at, and each value differs by node, code
# and corner, so the state read at the end of a run shows which corner and
# code the deck started from. Corners given as {name temp vdd offset}.
proc phase_record {corners} {
    set record {}
    foreach corner $corners {
        lassign $corner name temp vdd offset
        set state {}
        for {set code 0} {$code < 8} {incr code} {
            set values {}
            foreach node {1 2 3 4 5 6} {
                lappend values [expr {$offset + 0.01 * $code + 0.1 * $node}]
            }
            lappend state $values
        }
        lappend record [dict create name $name temp $temp vdd $vdd state $state]
    }
    return [dict create periods 400 source "a test record" corners $record]
}

# {settle count, each held node's start at each code as the recorded value}
proc phase_started {figures offset} {
    set held {}
    foreach {node position} {x1 1 bank0 4 bank1 5 bank2 6} {
        set same 1
        for {set code 0} {$code < 8} {incr code} {
            set expected [expr {$offset + 0.01 * $code + 0.1 * $position}]
            if {abs([dict get $figures state_${node}_$code] - $expected) > 1e-4} {
                set same 0
            }
        }
        lappend held $node $same
    }
    return [list [dict get $figures settle_periods_run] $held]
}

test phase-steady-1 {a run at a recorded corner starts from its state at each code and settles for the short count} -body {
    set record [phase_record {{ss_hot 125 1.62 0.2} {tt 27 1.8 0.5}}]
    lassign [phase_standin steady_second "" [skew::bench::parameter_text 800e-12 68 8 test $record]] failed figures
    set other [phase_record {{tt 27 1.8 0.5} {ss_hot 125 1.62 0.2}}]
    lassign [phase_standin steady_first "" [skew::bench::parameter_text 800e-12 68 8 test $other]] failed_first first
    list $failed [phase_started $figures 0.5] $failed_first [phase_started $first 0.5]
} -result {{} {8 {x1 1 bank0 1 bank1 1 bank2 1}} {} {8 {x1 1 bank0 1 bank1 1 bank2 1}}}

test phase-steady-2 {a run at no recorded corner starts from the first corner's state and settles for the long count} -body {
    set record [phase_record {{ss_hot 125 1.62 0.2} {ff_cold -40 1.98 0.3}}]
    lassign [phase_standin steady_none "" [skew::bench::parameter_text 800e-12 20 8 test $record]] failed figures
    list $failed [phase_started $figures 0.2]
} -result {{} {20 {x1 1 bank0 1 bank1 1 bank2 1}}}

test phase-steady-3 {a corner of the same temperature at another supply is no match} -body {
    set record [phase_record {{tt 27 1.62 0.2}}]
    lassign [phase_standin steady_supply "" [skew::bench::parameter_text 800e-12 20 8 test $record]] failed figures
    list $failed [dict get $figures settle_periods_run]
} -result {{} 20}

test phase-steady-4 {without a record the held nodes start from the operating point} -body {
    lassign $::phase_known failed figures
    list [dict get $figures settle_periods_run] [dict get $figures state_x1_3] [dict get $figures state_bank2_7]
} -result {8 0 0}

# failures of the circuit are failed measures, never an ngspice error
test phase-fail-1 {an output too slow to follow leaves an input edge without an output edge within a period} -body {
    lindex [phase_standin late {.param late_code=5}] 0
} -result {out_rise out_fall}

test phase-fail-2 {a code whose output never moves} -body {
    lindex [phase_standin missing {.param missing_code=3}] 0
} -result {out_rise delay_in_rise out_fall delay_in_fall}

# The x2 mean is compared over the 8 periods before the window and the
# window itself, 6.4 ns apart, against 3 mV.
test phase-fail-3 {an x2 mean drifting 3.1 mV between the windows fails, 2.9 mV passes} -body {
    lassign [phase_standin drifting {.param x2_slope=0.484meg}] failed figures
    lassign [phase_standin settling {.param x2_slope=0.453meg}] passed settled
    list $failed [phase_near [dict get $figures x2_drift_max_mv] 3.1 0.01] \
        $passed [phase_near [dict get $settled x2_drift_max_mv] 2.9 0.01]
} -result {x2_settled 1 {} 1}

# An output edge more than a period after its input edge, at every cycle,
# looks the same as one a period earlier, so the pairing reads the delay
# less a period. The step rows then see a code that goes backwards.
test phase-fail-4 {a steady delay just past one period is a failed measure} -body {
    lindex [phase_standin past_period {.param r7=830p f7=820p}] 0
} -result {out_rise out_fall}

# inputs that cannot serve
test phase-input-1 {cells without phase_shifter fail the run with its folder} -body {
    set build [tcltest::makeDirectory phase_build]
    set ::env(SKEW_BUILD) $build
    try {
        set job [skew::bench::phase_job phase-nocell $::phase_library [skew::kit::corner tt] 1.8 \
            "* no cells\n" ".param period=800p settle_periods=8 steady_periods=8 steady_corners=0\n"]
        catch {skew::spice::run_jobs [list $job] 1} message options
    } finally {
        unset ::env(SKEW_BUILD)
    }
    list [dict get $options -errorcode] [string match "*[file join $build run phase-nocell]*" $message]
} -result {{SKEW RUN} 1}

test phase-input-2 {a missing bench parameter fails the run} -body {
    set build [tcltest::makeDirectory phase_build]
    set ::env(SKEW_BUILD) $build
    try {
        set cells [skew::read_text [file join $::phase_cases phase_standin.spice] "the stand-in"]
        set job [skew::bench::phase_job phase-noparameter $::phase_library [skew::kit::corner tt] 1.8 $cells \
            ".param period=800p steady_periods=8 steady_corners=0\n"]
        catch {skew::spice::run_jobs [list $job] 1} message options
    } finally {
        unset ::env(SKEW_BUILD)
    }
    list [dict get $options -errorcode] [string match "*phase-noparameter*" $message]
} -result {{SKEW RUN} 1}

test phase-input-3 {a deck without a title line} -body {
    catch {skew::bench::body ".param a=1\n.end" "the bench"} message options
    list [dict get $options -errorcode] $message
} -result {{SKEW RUN} {the bench has no title line}}

test phase-input-4 {a failed measure that a job does not allow is an error} -body {
    set log "skew-figures-begin\nrange_deg = 1\nskew-figures-end\nError: measure  out_rise  when(WHEN) : out of interval\n"
    list [catch {skew::spice::figures $log run.log} message] [string match "*out_rise*" $message] \
        [skew::spice::figures $log run.log out_rise]
} -result {1 1 {range_deg 1}}
