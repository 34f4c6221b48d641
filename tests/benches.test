# benches/mc.sp, supply.sp, bias.sp and gain.sp on stand-ins with known figures

lappend auto_path [file join $::project lib]
package require skew

set ::benches_cases [file join $::project tests cases]
set ::benches_library [skew::kit::library sky130A]
set ::benches_parameters ".param period=800p settle_periods=8 steady_periods=8 steady_corners=0\n"

# Runs the jobs one at a time with SKEW_BUILD in the test's scratch folder
proc benches_jobs {jobs} {
    set build [tcltest::makeDirectory benches_build]
    set saved [expr {[info exists ::env(SKEW_BUILD)] ? [list $::env(SKEW_BUILD)] : {}}]
    set ::env(SKEW_BUILD) $build
    try {
        return [skew::spice::run_jobs $jobs 1]
    } finally {
        if {[llength $saved]} {
            set ::env(SKEW_BUILD) [lindex $saved 0]
        } else {
            unset ::env(SKEW_BUILD)
        }
    }
}

proc benches_cells {standin changes} {
    set cells [skew::read_text [file join $::benches_cases $standin] "the stand-in $standin"]
    return "$cells\n$changes\n"
}

# Runs a deck at tt on a stand-in, with extra lines after the stand-in's own,
# and returns {failed figures log}
proc benches_run {bench name {changes ""} {standin phase_standin.spice}} {
    set job [skew::bench::job $bench benches-$name $::benches_library [skew::kit::corner tt] 1.8 \
        [benches_cells $standin $changes] $::benches_parameters]
    set result [lindex [benches_jobs [list $job]] 0]
    return [list [dict get $result failed] [dict get $result figures] [dict get $result log]]
}

# A run expected to fail: {error-code names-its-folder log-text}
proc benches_refused {bench name cells parameters} {
    set job [skew::bench::job $bench benches-$name $::benches_library [skew::kit::corner tt] 1.8 $cells $parameters]
    if {![catch {benches_jobs [list $job]} message options]} {
        return [list passed 0 ""]
    }
    set folder [file join [tcltest::makeDirectory benches_build] run benches-$name]
    set log [file join $folder ngspice.log]
    set text [expr {[file exists $log] ? [skew::read_text $log "the ngspice log"] : ""}]
    return [list [dict get $options -errorcode] [string match "*$folder*" $message] $text]
}

# The expected value when the figure is within tolerance of it, otherwise the
# figure itself, so that a failure shows what was read
proc benches_near {value expected tolerance} {
    foreach one $value other $expected {
        if {$one eq "" || $other eq "" || abs($one - $other) > $tolerance} {
            return $value
        }
    }
    return $expected
}

proc benches_check {figures expected tolerance} {
    set found {}
    foreach {name value} $expected {
        lappend found $name [benches_near [dict get $figures $name] $value $tolerance]
    }
    return $found
}

# The mean edge moves (390 + 325)/2 - (250 + 150)/2 = 157.5 ps from code 000
# to 111, which at 360 deg per 800 ps is 70.875 deg. The rising edge moves
# 390 - 250 = 140 ps (63.0 deg); a read of the falling edge, 325 - 150 =
# 175 ps, would give 78.75 deg.
test benches-mc-1 {code-111 shift of the mean and rising edges against a hand calculation} -body {
    lassign [benches_run mc mc-known] failed figures
    list $failed [benches_check $figures {
        shift111_deg 70.875 shift111_rise_deg 63.0
        delay_rise_0_ps 250 delay_fall_0_ps 150 delay_rise_7_ps 390 delay_fall_7_ps 325
    } 0.01] [benches_check $figures {x2_drift_max_mv 0} 0.001]
} -result {{} {shift111_deg 70.875 shift111_rise_deg 63.0 delay_rise_0_ps 250 delay_fall_0_ps 150 delay_rise_7_ps 390 delay_fall_7_ps 325} {x2_drift_max_mv 0}}

# The edges the other way round: the output is the larger of the two lines,
# so it rises through 150 ps plus 25 ps a code and falls through 250 to
# 390 ps. The rising edge now moves 175 ps (78.75 deg) and the falling edge
# 140 ps (63.0 deg); the mean is 70.875 deg as before.
test benches-mc-2 {code-111 shift with the rising edge moving more than the falling edge} -body {
    lassign [benches_run mc mc-reversed {.param rise_first=1
.param r0=150p r1=175p r2=200p r3=225p r4=250p r5=275p r6=300p r7=325p
.param f0=250p f1=268p f2=290p f3=310p f4=330p f5=350p f6=372p f7=390p}] failed figures
    list $failed [benches_check $figures {
        shift111_deg 70.875 shift111_rise_deg 78.75
        delay_rise_0_ps 150 delay_fall_0_ps 250 delay_rise_7_ps 325 delay_fall_7_ps 390
    } 0.01]
} -result {{} {shift111_deg 70.875 shift111_rise_deg 78.75 delay_rise_0_ps 150 delay_fall_0_ps 250 delay_rise_7_ps 325 delay_fall_7_ps 390}}

# Names of the change figures, other than those given, that are not zero
proc benches_other_changes {figures named} {
    set moved {}
    for {set code 0} {$code < 8} {incr code} {
        foreach edge {rise fall} {
            set name change_${edge}_${code}_ps_per_mv
            if {$name ni $named && abs([dict get $figures $name]) > 0.001} {
                lappend moved $name
            }
        }
    }
    return $moved
}

# Supply, VDDA and VDD current at the start of each transient, from the
# operating point ngspice prints, as {count {vdd vdda idd_ma}} for each group
# of equal runs
proc benches_supplies {log} {
    set runs {}
    foreach line [split [skew::read_text $log "the ngspice log"] \n] {
        set words [regexp -inline -all {\S+} $line]
        if {[llength $words] != 2} {
            continue
        }
        lassign $words name value
        switch -- $name {
            vdd {set vdd $value}
            vdda {set vdda $value}
            vvdd#branch {
                lappend runs [list [format %.3f $vdd] [format %.3f $vdda] [format %.4f [expr {-$value*1e3}]]]
            }
        }
    }
    set groups {}
    foreach run $runs {
        if {[llength $groups] > 0 && [lindex $groups end] eq $run} {
            lset groups end-1 [expr {[lindex $groups end-1] + 1}]
        } else {
            lappend groups 1 $run
        }
    }
    return $groups
}

# The decks run codes 0 to 7 at 1.85 V and then at 1.75 V, and read each
# change as (delay at 1.85 V - delay at 1.75 V)/100 mV. A slope of s ns/V on
# a line moves it by s*50 mV each way, so its change is s ps/mV: here 0.2 and
# -0.3 ps/mV on the rising edges of codes 0 and 7, 0.1 and -0.45 ps/mV on the
# falling edges of codes 0 and 3. The worst is the magnitude 0.45 at code 3,
# falling. The stand-in's VDD draws 1.85 V/3.6 kOhm = 0.5139 mA and
# 1.75 V/3.6 kOhm = 0.4861 mA.
test benches-supply-1 {the worst change at a middle code on the falling edge, signed changes, and the supply moved} -body {
    lassign [benches_run supply supply-middle {.param r0_slope=0.2n r7_slope=-0.3n f0_slope=0.1n f3_slope=-0.45n}] \
        failed figures log
    set named {change_rise_0_ps_per_mv change_rise_7_ps_per_mv change_fall_0_ps_per_mv change_fall_3_ps_per_mv}
    list $failed [benches_check $figures {
        sensitivity_ps_per_mv 0.45 worst_code 3 worst_rising 0
        change_rise_0_ps_per_mv 0.2 change_rise_7_ps_per_mv -0.3
        change_fall_0_ps_per_mv 0.1 change_fall_3_ps_per_mv -0.45
    } 0.001] [benches_other_changes $figures $named] [benches_supplies $log]
} -result {{} {sensitivity_ps_per_mv 0.45 worst_code 3 worst_rising 0 change_rise_0_ps_per_mv 0.2 change_rise_7_ps_per_mv -0.3 change_fall_0_ps_per_mv 0.1 change_fall_3_ps_per_mv -0.45} {} {8 {1.850 1.850 0.5139} 8 {1.750 1.750 0.4861}}}

# Two candidates on different codes and edges, each order: the larger wins
test benches-supply-2 {code 2 rising 0.40 against code 5 falling 0.45 ps/mV} -body {
    lassign [benches_run supply supply-fall-larger {.param r2_slope=0.40n f5_slope=0.45n}] failed figures
    list $failed [benches_check $figures {
        sensitivity_ps_per_mv 0.45 worst_code 5 worst_rising 0 change_rise_2_ps_per_mv 0.40 change_fall_5_ps_per_mv 0.45
    } 0.001] [benches_other_changes $figures {change_rise_2_ps_per_mv change_fall_5_ps_per_mv}]
} -result {{} {sensitivity_ps_per_mv 0.45 worst_code 5 worst_rising 0 change_rise_2_ps_per_mv 0.40 change_fall_5_ps_per_mv 0.45} {}}

test benches-supply-3 {code 2 rising 0.45 against code 5 falling 0.40 ps/mV} -body {
    lassign [benches_run supply supply-rise-larger {.param r2_slope=0.45n f5_slope=0.40n}] failed figures
    list $failed [benches_check $figures {
        sensitivity_ps_per_mv 0.45 worst_code 2 worst_rising 1 change_rise_2_ps_per_mv 0.45 change_fall_5_ps_per_mv 0.40
    } 0.001] [benches_other_changes $figures {change_rise_2_ps_per_mv change_fall_5_ps_per_mv}]
} -result {{} {sensitivity_ps_per_mv 0.45 worst_code 2 worst_rising 1 change_rise_2_ps_per_mv 0.45 change_fall_5_ps_per_mv 0.40} {}}

# A tie goes to the first code. Code 5's falling line is given code 2's
# delay, so the two codes run the same transient and their changes are equal
# to the last bit. With their own delays (200 and 275 ps) the two reads of
# 0.40 ps/mV differ by a few parts in 1e15, and the larger is rightly taken.
test benches-supply-4 {two codes with the same largest change: the first is the worst code} -body {
    lassign [benches_run supply supply-tie {.param f5=200p f2_slope=0.40n f5_slope=0.40n}] failed figures
    list $failed [benches_check $figures {
        sensitivity_ps_per_mv 0.40 worst_code 2 worst_rising 0 change_fall_2_ps_per_mv 0.40 change_fall_5_ps_per_mv 0.40
    } 0.001]
} -result {{} {sensitivity_ps_per_mv 0.40 worst_code 2 worst_rising 0 change_fall_2_ps_per_mv 0.40 change_fall_5_ps_per_mv 0.40}}

# x2 is 0.47 of the supply at both codes, stopped and running. The stand-in
# draws 1.8 V/3.6 kOhm + 1.8 V/1.8 kOhm = 1.5 mA, and 0.1 mA more a code.
test benches-bias-1 {x2 fractions and stopped current, code 000 then 111} -body {
    lassign [benches_run bias bias-known] failed figures
    list $failed [benches_check $figures {x2_frac_stopped {0.47 0.47} x2_frac_running {0.47 0.47}} 0.00001] \
        [benches_check $figures {idd_stopped_ma {1.5 2.2}} 0.001]
} -result {{} {x2_frac_stopped {0.47 0.47} x2_frac_running {0.47 0.47}} {idd_stopped_ma {1.5 2.2}}}

# x2 falls 4 mV a code and rises 0.3 mV/ns. The operating point is at time
# 0, so stopped it is 0.846 V at code 000 and 0.818 V at 111 (0.47 and
# 0.454444). The window runs from 6.5 to 12.9 ns, so its mean is 2.91 mV up:
# 0.84891 V and 0.82091 V (0.471617 and 0.456061). Between the windows x2
# moves 0.3 mV/ns * 6.4 ns = 1.92 mV, under the 3 mV limit.
test benches-bias-2 {x2 different at the two codes and moving slowly while running} -body {
    lassign [benches_run bias bias-by-code {.param x2_code_step=-4m x2_slope=0.3meg}] failed figures
    list $failed [benches_check $figures {
        x2_frac_stopped {0.47 0.454444} x2_frac_running {0.471617 0.456061}
    } 0.000002] [benches_check $figures {x2_drift_max_mv 1.92} 0.01]
} -result {{} {x2_frac_stopped {0.47 0.454444} x2_frac_running {0.471617 0.456061}} {x2_drift_max_mv 1.92}}

# x2 ramps at 0.484 and 0.453 mV/ns, which moves its mean 3.1 and 2.9 mV
# over the 6.4 ns between the two windows
test benches-bias-3 {an x2 mean drifting 3.1 mV fails x2_settled, 2.9 mV passes} -body {
    lassign [benches_run bias bias-drifting {.param x2_slope=0.484meg}] failed figures
    lassign [benches_run bias bias-settling {.param x2_slope=0.453meg}] passed settled
    list $failed [benches_check $figures {x2_drift_max_mv 3.1} 0.01] \
        $passed [benches_check $settled {x2_drift_max_mv 2.9} 0.01]
} -result {x2_settled {x2_drift_max_mv 3.1} {} {x2_drift_max_mv 2.9}}

# The gain stand-in self-biases at about 0.87 V, where the second read at tt
# gives gm 240.7 + 168.9 uS and gds 13.7 + 21.5 uS, so gm/gds = 11.65. Rf
# loads y with 1 uS, and (gm - 1/Rf)/(gds + 1/Rf) = 11.30, 3.0% lower,
# nearly all of it from the 1 uS against gds. The 1 A injected at x2 returns
# through Rf, so x2_ohm = Rf/(1 + av), 81.3 kOhm.
test benches-gain-1 {av against gm/gds at the same operating point, and x2_ohm against Rf/(1 + av)} -body {
    set cells [benches_cells gain_standin.spice ""]
    set corner [skew::kit::corner tt]
    set gain [skew::bench::job gain benches-gain $::benches_library $corner 1.8 $cells $::benches_parameters]
    set files [skew::bench::files [file join $::benches_cases gain_operating_point.sp] $::benches_library $corner 1.8 \
        $cells $::benches_parameters]
    set point [list benches-gain-op $files {gm_n gds_n gm_p gds_p x2_v y_v} 0]
    lassign [benches_jobs [list $gain $point]] ac op
    set figures [dict get $ac figures]
    set read [dict get $op figures]
    set gm [expr {[dict get $read gm_n] + [dict get $read gm_p]}]
    set gds [expr {[dict get $read gds_n] + [dict get $read gds_p]}]
    set av [dict get $figures av]
    set rf 1e6
    list [benches_near [expr {$av / ($gm / $gds)}] 1.0 0.2] \
        [benches_near [expr {$av / (($gm - 1/$rf) / ($gds + 1/$rf))}] 1.0 0.02] \
        [benches_near [expr {[dict get $figures x2_ohm] / ($rf / (1 + $av))}] 1.0 0.02] \
        [benches_near [expr {[dict get $read y_v] - [dict get $read x2_v]}] 0 1e-6]
} -result {1.0 1.0 1.0 0}

# inputs that cannot serve
test benches-input-1 {each deck on cells without phase_shifter fails the run with its folder} -body {
    set found {}
    foreach bench {mc supply bias gain} {
        lappend found $bench [lrange [benches_refused $bench nocell-$bench "* no cells\n" $::benches_parameters] 0 1]
    }
    set found
} -result {mc {{SKEW RUN} 1} supply {{SKEW RUN} 1} bias {{SKEW RUN} 1} gain {{SKEW RUN} 1}}

# gain.sp reads neither parameter, so it is not in this list
test benches-input-2 {a missing bench parameter fails the clocked decks} -body {
    set cells [benches_cells phase_standin.spice ""]
    set found {}
    foreach bench {mc supply bias} {
        foreach {missing parameters} {
            period ".param settle_periods=8 steady_periods=8 steady_corners=0\n"
            settle_periods ".param period=800p steady_periods=8 steady_corners=0\n"
            steady_periods ".param period=800p settle_periods=8 steady_corners=0\n"
            steady_corners ".param period=800p settle_periods=8 steady_periods=8\n"
        } {
            lassign [benches_refused $bench $bench-no-$missing $cells $parameters] code named text
            lappend found $bench $missing [list $code $named [string match "*Undefined parameter \\\[$missing\\\]*" $text]]
        }
    }
    set found
} -result [concat {*}[lmap bench {mc supply bias} {
    concat {*}[lmap missing {period settle_periods steady_periods steady_corners} {list $bench $missing {{SKEW RUN} 1 1}}]
}]]

test benches-input-3 {an output edge missing at code 111 is a failed measure in mc} -body {
    lindex [benches_run mc mc-missing {.param missing_code=7}] 0
} -result {out_rise delay_in_rise out_fall delay_in_fall}

test benches-input-4 {an output edge missing at code 011 is a failed measure in supply} -body {
    lindex [benches_run supply supply-missing {.param missing_code=3}] 0
} -result {out_rise delay_in_rise out_fall delay_in_fall}
