# Delay equations of the Miller-capacitance phase shifter paper (Section 2.2 and 2.3)
#
# A corner context holds the fitted devices, the leaf units read from the kit
# and the supply. Every stage is built from unit fingers, so a stage of N
# units is N unit devices in parallel.

namespace eval skew::predict {
    variable ln2 [expr {log(2)}]

    # the transistor leaves, the supply each one sits on, and whether its
    # trip point and gain are read (the gain stage's Miller factor, the output
    # inverter's threshold on the ramp at y)
    variable stages {
        input {supply vdd trip 0}
        sizing {supply vdda trip 0}
        gain {supply vdda trip 1}
        output {supply vdd trip 1}
    }

    # The benches drive clk_in with 30 ps edges. A stage's delay grows by
    # this share of its input's transition time.
    variable input_edge 30e-12
    variable slope_share 0.4
}

# Saturation current of one unit finger, eq. 6 with the output slope
proc skew::predict::current {device vgs vds} {
    dict with device {}
    return [skew::fit::saturation_current $kprime $vt $lambda $w $l $vgs $vds]
}

# Equivalent resistance of one unit finger switching a full swing of vdd.
# Eq. 7 is the first-order form of the integral of eq. 5, and it runs 25% to
# 50% low for the PMOS, whose lambda is near 0.4 /V, so eq. 5 is integrated
# exactly here.
proc skew::predict::req {device vdd} {
    set lambda [dict get $device lambda]
    set saturated [current [dict replace $device lambda 0.0] $vdd 0.0]
    if {!($saturated > 0)} {
        return Inf
    }
    set half [expr {$vdd / 2.0}]
    if {abs($lambda) < 1e-9} {
        set integral [expr {($vdd ** 2 - $half ** 2) / 2.0}]
    } else {
        set integral [expr {($vdd - $half) / $lambda
            - (log(1 + $lambda * $vdd) - log(1 + $lambda * $half)) / $lambda ** 2}]
    }
    return [expr {$integral / $half / $saturated}]
}

# Trip point of an inverter unit, where the NMOS and PMOS currents are equal
proc skew::predict::trip {nmos pmos vdd} {
    set low [expr {max(0.0, [dict get $nmos vt])}]
    set high [expr {min($vdd, $vdd - [dict get $pmos vt])}]
    if {!($high > $low)} {
        skew::run_error [format "no trip point: VTn %.3f V and VTp %.3f V leave no room in %.3f V" \
            [dict get $nmos vt] [dict get $pmos vt] $vdd]
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set pull_down [current $nmos $middle $middle]
        set pull_up [current $pmos [expr {$vdd - $middle}] [expr {$vdd - $middle}]]
        if {$pull_down > $pull_up} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Small-signal gain at the trip point, |Av| = gm ro (Section 2.3)
proc skew::predict::gain {nmos pmos vdd} {
    set vm [trip $nmos $pmos $vdd]
    set id [current $nmos $vm $vm]
    set gm [expr {2 * $id / ($vm - [dict get $nmos vt])
                + 2 * $id / ($vdd - $vm - [dict get $pmos vt])}]
    set gds [expr {[dict get $nmos lambda] * $id / (1 + [dict get $nmos lambda] * $vm)
                 + [dict get $pmos lambda] * $id / (1 + [dict get $pmos lambda] * ($vdd - $vm))}]
    return [dict create trip $vm av [expr {$gm / $gds}] current $id]
}

# Gate capacitances of one inverter unit
proc skew::predict::unit_caps {nmos pmos} {
    return [dict create \
        cgs [expr {[dict get $nmos cgs] * [dict get $nmos w] + [dict get $pmos cgs] * [dict get $pmos w]}] \
        cgd [expr {[dict get $nmos cgd] * [dict get $nmos w] + [dict get $pmos cgd] * [dict get $pmos w]}]]
}

# Drain junction of one inverter unit, c_edge W + cj AD + cjsw (PD - W) for
# each device, since the kit's FETs count the gate edge in PD. Each drain moves
# between zero and half-supply reverse bias over the half of an edge that sets
# the delay, so the mean of the two reads is taken.
proc skew::predict::unit_drain {nmos pmos drains} {
    set total 0.0
    foreach device [list $nmos $pmos] polarity {n p} {
        lassign [dict get $drains $polarity] w area perimeter
        foreach bias {0 1} {
            set junction [expr {[lindex [dict get $device cj_edge] $bias] * $w
                + [lindex [dict get $device cj] $bias] * $area
                + [lindex [dict get $device cjsw] $bias] * ($perimeter - $w)}]
            set total [expr {$total + $junction / 2.0}]
        }
    }
    return $total
}

proc skew::predict::series {a b} {
    if {$a <= 0 || $b <= 0} {
        return 0.0
    }
    return [expr {$a * $b / ($a + $b)}]
}

# The devices of each stage at a supply. Stage devices default to the
# corner's own, and a mismatch study replaces one stage's.
proc skew::predict::stage_figures {context vdd vdda} {
    variable stages
    set figures {}
    foreach {stage properties} $stages {
        set supply [expr {[dict get $properties supply] eq "vdd" ? $vdd : $vdda}]
        set devices [dict get $context devices]
        if {[dict exists $context stage_devices $stage]} {
            set devices [dict merge $devices [dict get $context stage_devices $stage]]
        }
        set nmos [dict get $devices n]
        set pmos [dict get $devices p]
        set trip [expr {[dict get $properties trip] ? [gain $nmos $pmos $supply] : {}}]
        dict set figures $stage [dict merge [unit_caps $nmos $pmos] $trip \
            [dict create req_n [req $nmos $supply] req_p [req $pmos $supply] supply $supply nmos $nmos pmos $pmos \
                cdb [unit_drain $nmos $pmos [dict get $context drains $stage]]]]
    }
    return $figures
}

# Delay of every code, rising and falling clk_out, at one supply pair.
# Node capacitances follow eq. 9, each stage's drain junctions (Cdb) on its
# own output node. Cds is not modelled apart.
proc skew::predict::delays {context candidate {vdd {}} {vdda {}}} {
    variable ln2
    variable input_edge
    variable slope_share
    if {$vdd eq ""} {
        set vdd [dict get $context vdd]
    }
    if {$vdda eq ""} {
        set vdda [dict get $context vdd]
    }
    set period [expr {1.0 / [dict get $context freq]}]
    set stage [stage_figures $context $vdd $vdda]
    set units [dict get $context units]
    set wiring [dict get $context wiring]
    set load [dict get $context load]
    set cmim [dict get $units c_mim]
    dict with candidate {}

    set trip_output [dict get $stage output trip]
    set unit_switch [expr {[dict get $units r_switch] / $gates}]
    set switches [expr {[::tcl::mathop::+ {*}$bits] * $gates}]
    set rf_body [expr {$rf_segments * [dict get $units c_segment]}]
    set neutral_c [expr {$neutral * $cmim}]

    # a rail-to-rail stage sees its neighbour's and its own Cgd doubled (eq. 9, Av = -1)
    set c_a [expr {$sizing * ([dict get $stage sizing cgs] + 2 * [dict get $stage sizing cgd])
        + $input * (2 * [dict get $stage input cgd] + [dict get $stage input cdb]) + $wiring + $neutral_c}]
    set c_x1 [expr {$sizing * (2 * [dict get $stage sizing cgd] + [dict get $stage sizing cdb]) + $wiring}]
    set c_out [expr {$load + $wiring + $output * (2 * [dict get $stage output cgd] + [dict get $stage output cdb])}]
    set cdb_gain [expr {$gain * [dict get $stage gain cdb]}]
    set cgd_gain [expr {$gain * [dict get $stage gain cgd]}]
    set cde_total [expr {$cde * $cmim}]

    set codes [expr {1 << [llength $bits]}]
    set result [dict create stage $stage codes $codes]
    for {set code 0} {$code < $codes} {incr code} {
        set c_bank 0.0
        set c_x2 [expr {$gain * [dict get $stage gain cgs] + $switches * [dict get $units c_switch_a]
            + $wiring + $rf_body / 2}]
        set c_y [expr {$output * ([dict get $stage output cgs] + 2 * [dict get $stage output cgd])
            + $cdb_gain + $wiring + $rf_body / 2 + $neutral_c}]
        foreach units_on $bits bit [lseq_bits $code [llength $bits]] {
            set node [expr {$wiring + $units_on * $gates * [dict get $units c_switch_b]}]
            if {$bit} {
                set c_bank [expr {$c_bank + $units_on * $cmim}]
                set c_x2 [expr {$c_x2 + $node}]
            } else {
                set c_y [expr {$c_y + [series [expr {$units_on * $cmim}] $node]}]
            }
        }

        # the x1 edge kicks x2 through Cde while y still sits at its rail
        set stall [stall $stage $candidate $vdda $trip_output $period \
            $c_x1 $c_x2 $c_y $cde_total $cgd_gain $c_bank 1.0]
        set shield 1.0
        if {$c_bank > 0} {
            set stalled [expr {max([dict get $stall rise kick] + [dict get $stall rise ramp],
                [dict get $stall fall kick] + [dict get $stall fall ramp])}]
            set shield [expr {1.0 / (1.0 + $unit_switch * $cmim / max($stalled, 1e-15))}]
            set stall [stall $stage $candidate $vdda $trip_output $period \
                $c_x1 $c_x2 $c_y $cde_total $cgd_gain $c_bank $shield]
        }

        foreach edge {rise fall} {
            # clk_out rises when the input NMOS, sizing PMOS, gain NMOS and output PMOS switch
            set polarity [expr {$edge eq "rise" ? "n" : "p"}]
            set opposite [expr {$edge eq "rise" ? "p" : "n"}]
            set step_input [expr {$ln2 * [dict get $stage input req_$polarity] / $input * $c_a}]
            set t_input [expr {$step_input + $slope_share * $input_edge}]
            set t_kick [expr {[dict get $stall $edge kick] + $slope_share * 2 * $step_input}]
            set step_output [expr {$ln2 * [dict get $stage output req_$opposite] / $output * $c_out}]
            set t_output [expr {$step_output + $slope_share * 0.8 * $vdda / [dict get $stall $edge slope]}]
            dict set result $edge $code [expr {$t_input + $t_kick + [dict get $stall $edge ramp] + $t_output}]
        }
        dict set result stall $code $stall
        dict set result nodes $code [dict create c_a $c_a c_x1 $c_x1 c_x2 $c_x2 c_y $c_y c_out $c_out \
            c_bank $c_bank shield $shield cde $cde_total cgd_gain $cgd_gain]
    }
    return $result
}

proc skew::predict::lseq_bits {code count} {
    set bits {}
    for {set bit 0} {$bit < $count} {incr bit} {
        lappend bits [expr {($code >> $bit) & 1}]
    }
    return $bits
}

# Current of a stage of units, eq. 6 in saturation and the square law's
# triode form below it, both with the output slope so that they meet
proc skew::predict::drive {device units vgs vds} {
    dict with device {}
    set overdrive [expr {$vgs - $vt}]
    if {$overdrive <= 0 || $vds <= 0} {
        return 0.0
    }
    if {$vds >= $overdrive} {
        return [expr {$units * $kprime / 2.0 * $w / $l * $overdrive ** 2 * (1 + $lambda * $vds)}]
    }
    return [expr {$units * $kprime * $w / $l * ($overdrive - $vds / 2.0) * $vds * (1 + $lambda * $vds)}]
}

# The stall, from the x1 edge to y crossing the output inverter's trip point.
#
# Eq. 8 is applied to both stages. The sizing inverter kicks x2 through Cde,
# loaded by Cde in series with x2 and the bank (y is still at its rail, so
# the bank is not yet multiplied). Then x2 stays near the top of its kick and
# y ramps at the gain device's current at that gate voltage (eq. 6) into the
# bank and y, while the sizing stage feeds the bank's Miller current through
# Cde. The slower of the two sets the ramp, joined by a fourth-power norm so
# that the change of regime is smooth. y starts from where the previous half
# period left it, plus the kick that the bank carries through from x2.
proc skew::predict::stall {stage candidate vdda trip_output period c_x1 c_x2 c_y cde cgd_gain c_bank shield} {
    variable ln2
    set gain [dict get $candidate gain]
    set sizing [dict get $candidate sizing]
    set nmos [dict get $stage gain nmos]
    set pmos [dict get $stage gain pmos]
    set coupled [expr {$c_bank * $shield + $cgd_gain}]
    set swing [expr {min($vdda, $vdda * $cde / ($cde + $c_x2 + $coupled))}]
    # Rf carries no DC current, so x2 swings about the mean of y, which is
    # half the supply for a y that spends half of each period at each rail.
    set centre [expr {$vdda / 2.0}]
    set high [expr {min($vdda, $centre + $swing / 2)}]
    set low [expr {max(0.0, $centre - $swing / 2)}]
    set c_ramp [expr {$c_y + $coupled}]
    set c_kick [expr {$c_x1 + [series $cde [expr {$c_x2 + $coupled}]]}]
    set divided [expr {$swing * $coupled / $c_ramp}]

    set figures {}
    foreach {edge gate driver} [list rise $high p fall $low n] {
        if {$edge eq "rise"} {
            set current [expr {[drive $nmos $gain $gate [expr {0.75 * $vdda}]]
                - [drive $pmos $gain [expr {$vdda - $gate}] [expr {0.25 * $vdda}]]}]
        } else {
            set current [expr {[drive $pmos $gain [expr {$vdda - $gate}] [expr {0.75 * $vdda}]]
                - [drive $nmos $gain $gate [expr {0.25 * $vdda}]]}]
        }

        # While x2 is kicked, the bank feeds y the wrong way with coupled
        # dx2/dt, and y turns round only once the gain device outpulls that.
        # The wait runs up to the kick's 90% point when the feed matches
        # the gain device's current, and shrinks in proportion below it.
        set step [expr {$ln2 * [dict get $stage sizing req_$driver] / $sizing * $c_kick}]
        set feed_through [expr {$coupled * 0.8 * $swing / ($step * log(9) / $ln2)}]
        set kick [expr {$step * (1 + (log(10) / $ln2 - 1) * min(1.0, $feed_through / max($current, 1e-9)))}]
        set gain_slope [expr {max($current, 1e-9) / $c_ramp}]

        # the sizing stage feeds the bank's Miller current at its saturation
        # current, with x1 halfway to its rail
        set feed [drive [dict get $stage sizing [expr {$driver eq "p" ? "pmos" : "nmos"}]] $sizing $vdda [expr {$vdda / 2}]]
        set sizing_slope [expr {$coupled > 0 ? $feed / $coupled : Inf}]
        set slope [expr {$sizing_slope == Inf ? $gain_slope
            : (1.0 / $gain_slope ** 4 + 1.0 / $sizing_slope ** 4) ** -0.25}]
        dict set figures $edge [dict create kick $kick wait [expr {$kick - $step}] \
            fed [expr {$feed_through < $current}] slope $slope gain_slope $gain_slope \
            sizing_slope $sizing_slope limit [expr {$sizing_slope < $gain_slope ? "sizing" : "gain"}] \
            bump [expr {max(0.0, $divided - $slope * $kick)}] current $current]
    }

    # Where y stands when the next edge comes, one pass per half period.
    # The bump carries y past a rail until the gain device on that side
    # conducts backwards, with its gate at x2's level.
    set ceiling [expr {$high + [dict get $pmos vt]}]
    set floor [expr {$low - [dict get $nmos vt]}]
    # A swing that stops short of the output's trip point is held a tenth of
    # the supply past it, so that the delay stays defined; y_reach shows it.
    set margin [expr {0.1 * $vdda}]
    set top $vdda
    set bottom 0.0
    for {set pass 0} {$pass < 4} {incr pass} {
        set peak_low [expr {max($floor, min(0.0, $bottom - [dict get $figures fall bump]))}]
        set peak_high [expr {min($ceiling, max($vdda, $top + [dict get $figures rise bump]))}]
        set available_fall [expr {$period / 2 - [dict get $figures fall kick]}]
        set available_rise [expr {$period / 2 - [dict get $figures rise kick]}]
        set top [expr {min($vdda, max($trip_output + $margin, $peak_low + [dict get $figures fall slope] * $available_fall))}]
        set bottom [expr {max(0.0, min($trip_output - $margin, $peak_high - [dict get $figures rise slope] * $available_rise))}]
    }
    set peak_high [expr {min($ceiling, max($top, $top + [dict get $figures rise bump]))}]
    set peak_low [expr {max($floor, min($bottom, $bottom - [dict get $figures fall bump]))}]
    dict set figures rise ramp [expr {max(0.0, $peak_high - $trip_output) / [dict get $figures rise slope]}]
    dict set figures fall ramp [expr {max(0.0, $trip_output - $peak_low) / [dict get $figures fall slope]}]
    dict set figures top $top
    dict set figures bottom $bottom
    # past the rails, without the backward conduction of the gain devices;
    # an estimate, which has read below the phase bench
    dict set figures over [expr {$top + [dict get $figures rise bump] - $vdda}]
    dict set figures under [expr {[dict get $figures fall bump] - $bottom}]
    dict set figures x2 [list $low $high]
    return $figures
}

proc skew::predict::phase {delay freq} {
    return [expr {$delay * $freq * 360.0}]
}

# Range and steps of one edge from its delays, in degrees and LSB
proc skew::predict::steps {delays freq} {
    set count [dict size $delays]
    set phases {}
    for {set code 0} {$code < $count} {incr code} {
        lappend phases [phase [dict get $delays $code] $freq]
    }
    set range [expr {[lindex $phases end] - [lindex $phases 0]}]
    # a range that runs backwards gives negative steps, as the bench reads them
    set lsb [expr {abs($range) / ($count - 1)}]
    set steps {}
    foreach low [lrange $phases 0 end-1] high [lrange $phases 1 end] {
        lappend steps [expr {$lsb != 0 ? ($high - $low) / $lsb : 0.0}]
    }
    return [dict create phases $phases range $range steps $steps \
        step_min [tcl::mathfunc::min {*}$steps] step_max [tcl::mathfunc::max {*}$steps]]
}

proc skew::predict::mean_delays {result} {
    set mean {}
    dict for {code rise} [dict get $result rise] {
        dict set mean $code [expr {($rise + [dict get $result fall $code]) / 2.0}]
    }
    return $mean
}

# Supply current, VDD and VDDA together, averaged over a period, largest
# over the codes: every node's charge once per cycle, the bank from both
# sides with x2 swinging against y, and the crowbar current of the gain stage
# and of the output inverter for as long as y ramps
proc skew::predict::supply_current {context candidate result} {
    set freq [dict get $context freq]
    set vdd [dict get $context vdd]
    set stage [dict get $result stage]
    set largest 0.0
    dict for {code nodes} [dict get $result nodes] {
        set stall [dict get $result stall $code]
        dict with nodes {}
        lassign [dict get $stall x2] low high
        set swing_x2 [expr {$high - $low}]
        set swing_y [expr {[dict get $stall top] - [dict get $stall bottom]}]
        set charge [expr {($c_a + $c_out) * $vdd + $c_x1 * $vdd + $c_x2 * $swing_x2 + $c_y * $swing_y
            + 2 * ($c_bank * $shield + $cgd_gain) * ($swing_y + $swing_x2)}]
        set ramps [expr {[dict get $stall rise ramp] + [dict get $stall fall ramp]}]
        set crowbar [expr {([dict get $candidate gain] * [dict get $stage gain current]
            + [dict get $candidate output] * [dict get $stage output current]) * $ramps / 2.0}]
        set largest [expr {max($largest, ($charge + $crowbar) * $freq)}]
    }
    return $largest
}

# y past the rails, largest over the codes: the bank carries x2's kick on
# to y before the ramp turns it round
proc skew::predict::excursion {result} {
    set over 0.0
    set under 0.0
    dict for {code stall} [dict get $result stall] {
        set over [expr {max($over, [dict get $stall over])}]
        set under [expr {max($under, [dict get $stall under])}]
    }
    return [dict create over $over under $under]
}

# Bias settling, five Rf (Cde + bank) with the whole bank switched in
proc skew::predict::settling {context candidate} {
    set units [dict get $context units]
    set bank [::tcl::mathop::+ {*}[dict get $candidate bits]]
    set rf [expr {[dict get $candidate rf_segments] * [dict get $units r_segment]}]
    return [expr {5 * $rf * ([dict get $candidate cde] + $bank) * [dict get $units c_mim]}]
}

# Eq. 11's temperature dependence: with a large gain k' cancels, and the
# paper finds the phase proportional to (Vgs - VT) / (VDD - VT)^2, with Vgs
# the gain stage's input bias, its trip point. Taken for the gain NMOS, whose
# pull-down gives the rising edge of clk_out; the report gives it against tt.
proc skew::predict::eq11_form {context} {
    set vdd [dict get $context vdd]
    set nmos [dict get $context devices n]
    set gain [gain $nmos [dict get $context devices p] $vdd]
    set vt [dict get $nmos vt]
    return [expr {([dict get $gain trip] - $vt) / ($vdd - $vt) ** 2}]
}

# Everything predicted at one corner. The supply sensitivity moves VDD and
# VDDA together by the step, over every code and both edges of clk_out.
proc skew::predict::corner_figures {context candidate {supply_step 0.05}} {
    set freq [dict get $context freq]
    set vdd [dict get $context vdd]
    set result [delays $context $candidate]
    set figures [dict create]
    foreach edge {rise fall mean} {
        set edge_delays [expr {$edge eq "mean" ? [mean_delays $result] : [dict get $result $edge]}]
        dict set figures $edge [dict merge [steps $edge_delays $freq] [dict create delays [dict values $edge_delays]]]
    }

    set high [delays $context $candidate [expr {$vdd + $supply_step}] [expr {$vdd + $supply_step}]]
    set low [delays $context $candidate [expr {$vdd - $supply_step}] [expr {$vdd - $supply_step}]]
    set worst [largest_change $high $low [expr {2 * $supply_step}]]
    dict set worst codes [changes $high $low [expr {2 * $supply_step}]]

    dict set figures sensitivity $worst
    dict set figures current [supply_current $context $candidate $result]
    dict set figures excursion [excursion $result]
    set last [expr {[dict get $result codes] - 1}]
    set stall [dict get $result stall $last]
    dict set figures limit [dict get $stall rise limit]
    dict set figures limit_fall [dict get $stall fall limit]
    dict set figures x2 [dict get $stall x2]
    dict set figures y_reach [expr {([dict get $stall top] - [dict get $stall bottom]) / $vdd}]
    dict set figures slopes [list [dict get $stall rise gain_slope] [dict get $stall rise sizing_slope] \
        [dict get $stall fall gain_slope] [dict get $stall fall sizing_slope]]
    dict set figures eq11 [eq11_form $context]
    dict set figures trip [dict get $result stage gain trip]
    dict set figures av [dict get $result stage gain av]
    return $figures
}

# The largest delay change per mV over the codes and both edges of clk_out,
# and where it falls
proc skew::predict::largest_change {high low step} {
    set worst [dict create value -1.0 code 0 edge rise]
    foreach edge {rise fall} {
        dict for {code delay} [dict get $high $edge] {
            set change [expr {abs($delay - [dict get $low $edge $code]) / ($step * 1000) * 1e12}]
            if {$change > [dict get $worst value]} {
                set worst [dict create value $change code $code edge $edge]
            }
        }
    }
    return $worst
}

# |change| per mV of every code, as {code {rise fall}}
proc skew::predict::changes {high low step} {
    set codes {}
    dict for {code delay} [dict get $high rise] {
        set values {}
        foreach edge {rise fall} {
            lappend values [expr {abs([dict get $high $edge $code] - [dict get $low $edge $code]) / ($step * 1000) * 1e12}]
        }
        dict set codes $code $values
    }
    return $codes
}

# Shift of code 111 against code 000 for the mean and rising edge, in degrees
proc skew::predict::shift {context candidate} {
    set freq [dict get $context freq]
    set result [delays $context $candidate]
    set last [expr {[dict get $result codes] - 1}]
    set rise [expr {[dict get $result rise $last] - [dict get $result rise 0]}]
    set fall [expr {[dict get $result fall $last] - [dict get $result fall 0]}]
    return [dict create mean [phase [expr {($rise + $fall) / 2.0}] $freq] rise [phase $rise $freq]]
}

# Mismatch sigma of the code-111 shift. The kit draws one threshold shift per
# device, and what the delay sees of it is the spread of the drain current
# near x2's level, so each stage's devices move by one Pelgrom sigma of that
# current for their own area (units x W x L), as a change of k', one stage
# and device at a time, and the shifts add in quadrature.
proc skew::predict::sigma {context candidate pelgrom} {
    variable stages
    set terms {}
    set sums [dict create mean 0.0 rise 0.0]
    foreach stage [dict keys $stages] {
        set count [dict get $candidate $stage]
        foreach polarity {n p} {
            set device [dict get $context devices $polarity]
            set area [expr {$count * [dict get $device w] * [dict get $device l]}]
            set step [expr {[dict get $pelgrom $polarity id] / sqrt($area) * [dict get $device kprime]}]
            set shifts {}
            foreach sign {1 -1} {
                set moved [dict replace $device kprime [expr {[dict get $device kprime] + $sign * $step}]]
                set trial [dict replace $context stage_devices [dict create $stage [dict create $polarity $moved]]]
                lappend shifts [shift $trial $candidate]
            }
            foreach edge {mean rise} {
                set change [expr {([dict get [lindex $shifts 0] $edge] - [dict get [lindex $shifts 1] $edge]) / 2.0}]
                dict set terms $stage $polarity $edge $change
                dict set sums $edge [expr {[dict get $sums $edge] + $change ** 2}]
            }
            dict set terms $stage $polarity step $step
        }
    }
    return [dict create mean [expr {sqrt([dict get $sums mean])}] rise [expr {sqrt([dict get $sums rise])}] terms $terms]
}
