# skew size

namespace eval skew::size {
    variable units_template [file join $::skew::root templates units.sp]
    variable netlist_template [file join $::skew::root templates phase_shifter.spice]
    variable cells [file join $::skew::root cells]
    variable length 0.15
    variable load 10e-15

    # limits of the specification and of the project's own rows
    variable limits {
        step_min 0.5 step_max 1.5 supply_current 1.5e-3 supply_sensitivity 0.5
        mc_sigma 1.5 y_rail 0.3 fft_agreement 1.0
    }

    # y must cover this share of its swing before the next edge; the plan's
    # second cut reached 0.92 at ss_hot with steps inside their limits, and the
    # first cut 0.84 with its top steps compressed
    dict set limits y_reach 0.9

    # The benches discard five Rf (Cde + bank) at ss_hot before they measure,
    # and 75 ns keeps the whole bench set inside the CI budget.
    variable settling_budget 75e-9

    # Mismatch margin on the ff_cold range, in sigmas of the code-111 shift at tt
    variable range_sigmas 3.0

    # the search
    variable space {
        sizing {2 3 4 5 6 7 8 10 12}
        gain {1 2 3 4 5 6}
        cde {16 24 32 40 48 56 64}
        lsb_units {1 2}
        msb_extra {0 1}
        gates {1 2}
        input {2 3 4 6}
        output {1 2 3 4}
        neutral {1 2}
    }
    variable screen_input 3
    variable screen_output 2
    variable cores_kept 24
    variable sigma_kept 60
    variable neutral_kept 8
    variable ranked_kept 10
    variable rf_segments_max 16

    # leaf sizes, W/L in um
    variable leaves {
        input {leaf buffer_inverter nmos 1.0 pmos 2.0}
        sizing {leaf sizing_inverter nmos 1.0 pmos 2.0}
        gain {leaf gain_inverter nmos 1.0 pmos 2.0}
        output {leaf buffer_inverter nmos 1.0 pmos 2.0}
    }
}

proc skew::size::command {arguments} {
    variable length
    set values [skew::options $arguments {
        {freq {}} {range {}} {bits {}} {vdd {}} {topology {}} {wiring 10} {kit sky130A} {counts "" optional} {tag "" optional}
        {predict-only 0 flag}
    }]
    dict with values {}
    set simulate [expr {![dict get $values predict-only]}]
    skew::positive freq $freq
    skew::positive range $range
    skew::positive vdd $vdd
    if {![string is integer -strict $bits] || $bits < 1 || $bits > 6} {
        skew::usage_error "-bits must be a whole number from 1 to 6, not \"$bits\""
    }
    if {$bits != $::skew::bench::bits} {
        skew::usage_error "-bits $bits is not supported: the specification and its benches are for $::skew::bench::bits bits"
    }
    if {abs($freq - $::skew::bench::freq) > 1e-6 * $::skew::bench::freq} {
        skew::usage_error [format "-freq %s is not supported: the specification and its benches are for %g GHz" \
            $freq [expr {$::skew::bench::freq / 1e9}]]
    }
    switch -- $topology {
        miller {}
        direct {skew::usage_error "-topology direct is not built yet; use miller"}
        default {skew::usage_error "-topology $topology is not a topology. Use miller."}
    }
    if {![string is double -strict $wiring] || [catch {expr {$wiring >= 0 && $wiring < Inf}} ok] || !$ok} {
        skew::usage_error "-wiring must be a capacitance in fF, zero or more, not \"$wiring\""
    }
    if {$tag ne "" && ![regexp {^[A-Za-z0-9_]+$} $tag]} {
        skew::usage_error "-tag must be letters, digits and underscores, not \"$tag\""
    }
    # make cannot tell a predicted netlist from a simulated one, so the
    # outputs that signoff reads always come from the phase bench
    if {!$simulate && $tag eq ""} {
        skew::usage_error "-predict-only needs a -tag, because the untagged outputs must rest on the phase bench"
    }
    set fixed [expr {$counts eq "" ? {} : [parse_counts $counts $bits]}]
    set library [skew::kit::library $kit]
    set corners [skew::kit::corners]
    foreach name {tt ss_hot ff_cold} {
        if {![dict exists $corners $name]} {
            skew::usage_error "the specification has no corner $name"
        }
    }
    set typical [dict get $corners tt vdd]
    if {abs($vdd - $typical) > 1e-6 * $typical} {
        skew::usage_error "-vdd $vdd is not the typical supply of the specification ($typical V)"
    }

    set request [dict create freq $freq range $range bits $bits vdd $vdd topology $topology \
        wiring [expr {$wiring * 1e-15}] kit $kit tag $tag]
    set contexts [contexts $library $corners $request]
    set pelgrom [dict create]
    foreach corner {tt ss_hot} {
        dict set pelgrom $corner [pelgrom $corner $kit]
    }

    # a record that cannot be read fails here, before the search
    skew::bench::steady $::skew::bench::steady_record ""

    set command [shell_words [list bin/skew size {*}$arguments]]
    set search [search $contexts $pelgrom $request $fixed]
    if {$simulate} {
        set search [confirm $library $corners $request $search $command]
    }
    set chosen [dict get $search chosen]
    set netlist [netlist $request [dict get $chosen candidate] $command]
    set steady [skew::bench::steady $::skew::bench::steady_record $netlist]
    set parameters [skew::bench::parameters $freq [dict get $chosen settling] $command $steady]
    set report [report $request $contexts $search]\n[settling_text $freq [dict get $chosen settling] $steady]
    set json [to_json $request $contexts $search $command $steady]

    set suffix [expr {$tag eq "" ? "" : "-$tag"}]
    set size_file [skew::build_dir size $topology$suffix.json]
    skew::write_atomic $size_file $json
    skew::write_atomic [skew::build_dir netlist phase_shifter$suffix.spice] $netlist
    skew::write_atomic [skew::build_dir netlist phase_bench$suffix.spice] $parameters
    puts $report

    # The tile plan, where the floorplan holds the choice. Otherwise an
    # earlier plan is removed, so that make tile stops with the reason
    # instead of tiling another design.
    set counts [dict get $chosen candidate]
    set plan_file [skew::build_dir tile$suffix.tcl]
    if {[catch {skew::tile::fits $counts} reason]} {
        file delete -force $plan_file
        puts "tile plan: none, the choice $reason"
    } else {
        skew::write_atomic $plan_file [skew::tile::plan $counts "build/size/$topology$suffix.json, from: $command"]
        puts "tile plan: build/[file tail $plan_file] ([skew::tile::summary $counts])"
    }
}

# A command line that a POSIX shell reads back into the same words
proc skew::size::shell_words {words} {
    set quoted {}
    foreach word $words {
        if {[regexp {^[A-Za-z0-9_./=+,:-]+$} $word]} {
            lappend quoted $word
        } else {
            lappend quoted '[string map {' '\\''} $word]'
        }
    }
    return [join $quoted " "]
}

# The span of each count in the search, as {low high}
proc skew::size::count_bounds {bits} {
    variable space
    variable rf_segments_max
    set bounds [dict create]
    foreach name {sizing gain cde gates input output} {
        dict set bounds $name [list [tcl::mathfunc::min {*}[dict get $space $name]] \
            [tcl::mathfunc::max {*}[dict get $space $name]]]
    }
    dict set bounds rf_segments [list 1 $rf_segments_max]
    dict set bounds neutral [list 0 [tcl::mathfunc::max {*}[dict get $space neutral]]]
    set lsb_low [tcl::mathfunc::min {*}[dict get $space lsb_units]]
    set lsb_high [tcl::mathfunc::max {*}[dict get $space lsb_units]]
    set extra [tcl::mathfunc::max {*}[dict get $space msb_extra]]
    for {set bit 0} {$bit < $bits} {incr bit} {
        dict set bounds bit$bit [list [expr {$lsb_low << $bit}] \
            [expr {($lsb_high << $bit) + ($bit == $bits - 1 ? $extra : 0)}]]
    }
    return $bounds
}

# -counts "sizing=8 gain=2 ..." names one candidate, which is then the only
# one evaluated. Each count must lie in the span of the search.
proc skew::size::parse_counts {text bits} {
    set bounds [count_bounds $bits]
    set names [dict keys $bounds]
    set counts {}
    foreach word [regexp -all -inline {\S+} $text] {
        if {![regexp {^([a-z_0-9]+)=(0|[1-9][0-9]*)$} $word -> name value] || ![dict exists $bounds $name]} {
            skew::usage_error "-counts: \"$word\" is not one of [join [lmap name $names {string cat $name =N}] {, }]"
        }
        if {[dict exists $counts $name]} {
            skew::usage_error "-counts gives $name twice"
        }
        lassign [dict get $bounds $name] low high
        if {$value < $low || $value > $high} {
            skew::usage_error "-counts: $name=$value is outside the search's $low to $high"
        }
        dict set counts $name $value
    }
    foreach name $names {
        if {![dict exists $counts $name]} {
            skew::usage_error "-counts has no $name"
        }
    }
    set candidate [dict create]
    foreach name {sizing gain cde gates input output rf_segments neutral} {
        dict set candidate $name [dict get $counts $name]
    }
    set bank {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend bank [dict get $counts bit$bit]
    }
    dict set candidate bits $bank
    return $candidate
}

# Fitted devices and leaf units at each corner
proc skew::size::contexts {library corners request} {
    variable length
    variable load
    set contexts [dict create]
    set drains [drains]
    foreach name {tt ss_hot ff_cold} {
        set corner [dict get $corners $name]
        set devices [dict create]
        foreach {polarity device} {n nfet_01v8 p pfet_01v8} {
            set values [skew::characterise::load $name $device $length [dict get $request kit]]
            dict set devices $polarity [dict create \
                kprime [dict get $values kprime_a_per_v2] vt [dict get $values vt_v] \
                lambda [dict get $values lambda_per_v] \
                cgd [dict get $values cgd_f_per_um] cgs [dict get $values cgs_f_per_um] \
                cj [dict get $values cj_f_per_um2] cjsw [dict get $values cjsw_f_per_um] \
                cj_edge [dict get $values cj_gate_edge_f_per_um] \
                w [dict get $values w_um] l [dict get $values l_um]]
        }
        set vdd [dict get $corner vdd]
        set trip [dict get [skew::predict::gain [dict get $devices n] [dict get $devices p] $vdd] trip]
        set units [units $library $corner $trip]
        dict set contexts $name [dict create corner $name vdd $vdd freq [dict get $request freq] \
            devices $devices units $units drains $drains wiring [dict get $request wiring] load $load]
    }
    return $contexts
}

# The drawn drain of each stage's unit, as the leaf schematic gives it:
# {stage {n {w ad pd} p {w ad pd}}}, the side on the output Y
proc skew::size::drains {} {
    variable cells
    variable leaves
    set result [dict create]
    dict for {stage leaf} $leaves {
        set cell [dict get $leaf leaf]
        set path [file join $cells $cell.spice]
        set text [skew::read_text $path "the schematic of $cell"]
        foreach {polarity model} {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8} {
            set found {}
            foreach line [split $text \n] {
                set words [regexp -all -inline {\S+} $line]
                if {![string match {[Xx]*} $line] || [lindex $words 5] ne $model} {
                    continue
                }
                set sizes [dict create]
                foreach word [lrange $words 6 end] {
                    if {[regexp {^([a-z]+)=(\S+)$} [string tolower $word] -> key value]} {
                        dict set sizes $key $value
                    }
                }
                set side [expr {[lindex $words 1] eq "Y" ? "d" : ([lindex $words 3] eq "Y" ? "s" : "")}]
                if {$side eq ""} {
                    continue
                }
                set drain {}
                foreach key [list w a$side p$side] {
                    if {![dict exists $sizes $key] || ![skew::characterise::finite [dict get $sizes $key]]
                            || !([dict get $sizes $key] > 0)} {
                        skew::run_error "$path gives no $key for the $model on Y. Run make cells."
                    }
                    lappend drain [dict get $sizes $key]
                }
                lappend found $drain
            }
            if {[llength $found] != 1} {
                skew::run_error "$path has [llength $found] $model devices on Y, where the predictor needs 1"
            }
            dict set result $stage $polarity [lindex $found 0]
        }
    }
    return $result
}

# Switch, Rf segment and MIM unit from the leaf schematics and the kit at a corner
proc skew::size::units {library corner trip} {
    variable units_template
    variable cells
    set cell_text ""
    foreach cell {transmission_gate feedback_resistor mim_unit} {
        append cell_text [skew::read_text [file join $cells $cell.spice] "the schematic of $cell"] \n
    }
    set map [list @CORNER@ [dict get $corner name] @TEMP@ [dict get $corner temp] @VDD@ [dict get $corner vdd] \
        @TRIP@ [format %.6g $trip] @TRIP_HIGH@ [format %.6g [expr {$trip + 0.0005}]] \
        @TRIP_LOW@ [format %.6g [expr {$trip - 0.0005}]]]
    set deck [string map $map [skew::read_text $units_template "the unit deck template"]]
    set files [list deck.sp $deck corner.lib [skew::kit::section $library $corner] cells.spice $cell_text \
        .spiceinit [skew::kit::spinit $library]]
    set wanted {r_switch r_segment c_switch_a c_switch_b c_segment c_mim}
    set figures [skew::spice::run size-units-[dict get $corner name] $files $wanted]
    foreach name $wanted {
        if {!([dict get $figures $name] > 0)} {
            skew::run_error "the unit deck at [dict get $corner name] gives $name = [dict get $figures $name]\
                (see [skew::build_dir run size-units-[dict get $corner name]])"
        }
    }
    dict set figures run [skew::build_dir run size-units-[dict get $corner name]]
    return $figures
}

proc skew::size::pelgrom {corner kit} {
    variable length
    set figures [dict create]
    foreach {polarity device} {n nfet_01v8 p pfet_01v8} {
        set values [skew::characterise::mismatch $corner $device $length $kit]
        dict set figures $polarity [dict create id [dict get $values pelgrom_id_um]]
    }
    return $figures
}

# A candidate's bank: units per LSB on each bit, and one more on the top bit if asked
proc skew::size::bank {bits lsb_units msb_extra} {
    set bank {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend bank [expr {$lsb_units * (1 << $bit) + ($bit == $bits - 1 ? $msb_extra : 0)}]
    }
    return $bank
}

# The largest Rf that settles within the budget at ss_hot
proc skew::size::rf_segments {context candidate} {
    variable settling_budget
    variable rf_segments_max
    set segments 1
    for {set count $rf_segments_max} {$count > 1} {incr count -1} {
        if {[skew::predict::settling $context [dict replace $candidate rf_segments $count]] <= $settling_budget} {
            set segments $count
            break
        }
    }
    return $segments
}

# Rows as {name corner value limit sense basis}: sense min or max, basis
# predicted or simulated
proc skew::size::rows {figures} {
    variable limits
    variable settling_budget
    set rows {}
    dict for {corner values} [dict get $figures corners] {
        lappend rows {*}[phase_rows $corner $values [dict get $figures range] [dict get $figures target] predicted]
        lappend rows [list supply_sensitivity $corner [dict get $values sensitivity value] \
            [dict get $limits supply_sensitivity] max predicted]
        lappend rows [list y_reach $corner [dict get $values y_reach] [dict get $limits y_reach] min predicted]
        lappend rows {*}[rail_rows $corner $values predicted]
    }
    lappend rows [list settling ss_hot [dict get $figures settling] $settling_budget max predicted]
    if {[dict exists $figures sigma]} {
        foreach {corner mean rise} {tt mc_sigma mc_sigma_rise ss_hot mc_sigma_ss mc_sigma_ss_rise} {
            lappend rows [list $mean $corner [dict get $figures sigma $corner mean] [dict get $limits mc_sigma] max predicted]
            lappend rows [list $rise $corner [dict get $figures sigma $corner rise] [dict get $limits mc_sigma] max predicted]
        }
    }
    return $rows
}

# Range and steps of both edges, and the supply current, at one corner. The
# range is held to the request and, apart, to the sizer's target with its
# mismatch margin.
proc skew::size::phase_rows {corner values range target basis} {
    variable limits
    set rows {}
    foreach {edge suffix} {mean "" rise _rise} {
        set value [dict get $values $edge range]
        lappend rows [list phase_range$suffix $corner $value $range min $basis]
        lappend rows [list range_target$suffix $corner $value $target min $basis]
        lappend rows [list step_min$suffix $corner [dict get $values $edge step_min] [dict get $limits step_min] min $basis]
        lappend rows [list step_max$suffix $corner [dict get $values $edge step_max] [dict get $limits step_max] max $basis]
    }
    lappend rows [list supply_current $corner [dict get $values current] [dict get $limits supply_current] max $basis]
    return $rows
}

proc skew::size::rail_rows {corner values basis} {
    variable limits
    return [list [list y_over_rail $corner [dict get $values excursion over] [dict get $limits y_rail] max $basis] \
        [list y_under_rail $corner [dict get $values excursion under] [dict get $limits y_rail] max $basis]]
}

# A limit given as a whole number must not make this an integer division
proc skew::size::slack {row} {
    lassign $row name corner value limit sense
    if {$sense eq "min"} {
        return [expr {($value - $limit) / double($limit)}]
    }
    return [expr {($limit - $value) / double($limit)}]
}

# Each row at the corner where its margin is least, as {slack corner value
# limit sense basis}
proc skew::size::worst_rows {rows} {
    set worst {}
    foreach row $rows {
        lassign $row name corner value limit sense basis
        set slack [slack $row]
        if {![dict exists $worst $name] || $slack < [lindex [dict get $worst $name] 0]} {
            dict set worst $name [list $slack $corner $value $limit $sense $basis]
        }
    }
    return $worst
}

proc skew::size::y_row {row} {
    return [expr {[lindex $row 0] in {y_over_rail y_under_rail}}]
}

# Figures of one candidate at every corner; sigma only when asked, because it costs 32 runs of the model
proc skew::size::evaluate {contexts pelgrom request candidate {with_sigma 0} {corners {tt ss_hot ff_cold}}} {
    variable range_sigmas
    set figures [dict create candidate $candidate]
    foreach corner $corners {
        dict set figures corners $corner [skew::predict::corner_figures [dict get $contexts $corner] $candidate]
    }
    dict set figures settling [skew::predict::settling [dict get $contexts ss_hot] $candidate]
    set margin [expr {$range_sigmas * 1.0}]
    if {$with_sigma} {
        foreach corner {tt ss_hot} {
            dict set figures sigma $corner [skew::predict::sigma [dict get $contexts $corner] $candidate [dict get $pelgrom $corner]]
        }
        set margin [expr {$range_sigmas * max([dict get $figures sigma tt mean], [dict get $figures sigma tt rise])}]
    }
    dict set figures margin $margin
    dict set figures range [dict get $request range]
    dict set figures target [expr {[dict get $request range] + $margin}]
    dict set figures rows [rows $figures]
    return [judge $figures]
}

# The rows a candidate misses, its least margin over every row and over the
# rows other than y's, and its largest y excursion
proc skew::size::judge {figures} {
    set missed {}
    set worst Inf
    set worst_rest Inf
    set excursion 0.0
    foreach row [dict get $figures rows] {
        set slack [slack $row]
        if {$slack < 0} {
            lappend missed $row
        }
        set worst [expr {min($worst, $slack)}]
        if {[y_row $row]} {
            set excursion [expr {max($excursion, [lindex $row 2])}]
        } else {
            set worst_rest [expr {min($worst_rest, $slack)}]
        }
    }
    return [dict merge $figures [dict create missed $missed worst $worst worst_rest $worst_rest excursion $excursion]]
}

# The search in three passes: the core at fixed buffers, then the buffers
# around the best cores with the mismatch sigma, then a neutralising
# capacitance on the best few. A fixed candidate skips the search.
proc skew::size::search {contexts pelgrom request fixed} {
    variable space
    variable screen_input
    variable screen_output
    variable cores_kept
    variable sigma_kept
    variable neutral_kept
    set bits [dict get $request bits]
    set ss_hot [dict get $contexts ss_hot]

    if {[dict size $fixed] > 0} {
        set evaluated [list [evaluate $contexts $pelgrom $request $fixed 1]]
        return [choose $evaluated $request 1]
    }

    # the request is refused before the search when no core reaches the range at ff_cold
    set ff_cold [dict get $contexts ff_cold]
    set widest 0.0
    set cores {}
    foreach sizing [dict get $space sizing] {
        foreach gain [dict get $space gain] {
            foreach cde [dict get $space cde] {
                foreach lsb_units [dict get $space lsb_units] {
                    foreach msb_extra [dict get $space msb_extra] {
                        foreach gates [dict get $space gates] {
                            set candidate [dict create sizing $sizing gain $gain cde $cde gates $gates \
                                input $screen_input output $screen_output neutral 0 rf_segments 1 \
                                bits [bank $bits $lsb_units $msb_extra]]
                            dict set candidate rf_segments [rf_segments $ss_hot $candidate]
                            lappend cores $candidate
                            set result [skew::predict::delays $ff_cold $candidate]
                            set widest [expr {max($widest, min(
                                [dict get [skew::predict::steps [skew::predict::mean_delays $result] [dict get $request freq]] range],
                                [dict get [skew::predict::steps [dict get $result rise] [dict get $request freq]] range]))}]
                        }
                    }
                }
            }
        }
    }
    if {$widest < [dict get $request range]} {
        skew::usage_error [format "-range %s deg is out of reach: the widest candidate gives %.1f deg at ff_cold" \
            [dict get $request range] $widest]
    }
    set cores [lmap candidate $cores {evaluate $contexts $pelgrom $request $candidate}]

    set expanded {}
    foreach core [lrange [lsort -real -decreasing -index 1 [lmap figures $cores {list $figures [dict get $figures worst_rest]}]] 0 $cores_kept-1] {
        set core [dict get [lindex $core 0] candidate]
        foreach input [dict get $space input] {
            foreach output [dict get $space output] {
                lappend expanded [evaluate $contexts $pelgrom $request [dict replace $core input $input output $output]]
            }
        }
    }

    set evaluated {}
    foreach entry [lrange [lsort -real -decreasing -index 1 [lmap figures $expanded {list $figures [dict get $figures worst_rest]}]] 0 $sigma_kept-1] {
        lappend evaluated [evaluate $contexts $pelgrom $request [dict get [lindex $entry 0] candidate] 1]
    }

    # the neutralising capacitance from a to y trades y against the ss_hot supply row
    foreach entry [lrange [rank $evaluated] 0 $neutral_kept-1] {
        foreach neutral [dict get $space neutral] {
            lappend evaluated [evaluate $contexts $pelgrom $request [dict replace [dict get $entry candidate] neutral $neutral] 1]
        }
    }
    return [choose $evaluated $request [llength $cores]]
}

# Full passes first by their worst margin; then those that miss only the y
# rows, by the least excursion; then the rest by the count of rows they
# miss, a row at each corner counted once, and among equal counts by their
# worst margin outside the y rows.
proc skew::size::rank {evaluated} {
    set full {}
    set rest {}
    set others {}
    foreach figures $evaluated {
        if {[llength [dict get $figures missed]] == 0} {
            lappend full [list $figures [dict get $figures worst]]
        } elseif {[dict get $figures worst_rest] >= 0} {
            lappend rest [list $figures [dict get $figures excursion]]
        } else {
            lappend others [list $figures [llength [missed_names $figures]] [dict get $figures worst_rest]]
        }
    }
    # lsort is stable, so the second sort keeps the margin order within a count
    set others [lsort -integer -increasing -index 1 [lsort -real -decreasing -index 2 $others]]
    set ranked {}
    foreach entry [concat [lsort -real -decreasing -index 1 $full] [lsort -real -increasing -index 1 $rest] $others] {
        lappend ranked [lindex $entry 0]
    }
    return $ranked
}

# The ranked list keeps the best of each core, so that the confirmation step
# sees different designs rather than one core with other buffers.
proc skew::size::choose {evaluated request screened} {
    variable ranked_kept
    set ranked [rank $evaluated]
    set chosen [lindex $ranked 0]
    set distinct {}
    set cores {}
    foreach figures $ranked {
        set core [dict remove [dict get $figures candidate] input output]
        if {$core in $cores} {
            continue
        }
        lappend cores $core
        lappend distinct $figures
    }
    return [dict create chosen $chosen ranked [lrange $distinct 0 $ranked_kept-1] \
        screened $screened evaluated [llength $evaluated]]
}

# The block from repeated leaf instances, with no m= and no ideal element
proc skew::size::netlist {request candidate command} {
    variable netlist_template
    variable cells
    set leaves ""
    foreach cell {buffer_inverter sizing_inverter gain_inverter transmission_gate mim_unit feedback_resistor} {
        append leaves [string trim [skew::read_text [file join $cells $cell.spice] "the schematic of $cell"]] \n
    }
    dict with candidate {}
    set bits_count [llength $bits]
    set codes [lmap bit [lseq $bits_count] {set bit code$bit}]

    set lines(input) [repeat $input "xin%d clk_in a VDD VSS buffer_inverter"]
    set lines(sizing) [repeat $sizing "xsize%d a x1 VDDA VSS sizing_inverter"]
    set lines(cde) [repeat $cde "xcde%d x2 x1 VSS mim_unit"]
    set lines(gain) [repeat $gain "xgain%d x2 y VDDA VSS gain_inverter"]
    set lines(output) [repeat $output "xout%d y clk_out VDD VSS buffer_inverter"]
    set lines(neutral) [expr {$neutral > 0 ? [repeat $neutral "xneutral%d y a VSS mim_unit"] : "* none"}]

    set rf {}
    for {set segment 0} {$segment < $rf_segments} {incr segment} {
        set from [expr {$segment == 0 ? "y" : "rf$segment"}]
        set to [expr {$segment == $rf_segments - 1 ? "x2" : "rf[expr {$segment + 1}]"}]
        lappend rf "xrf$segment $from $to VSS feedback_resistor"
    }

    set bank {}
    foreach units $bits bit [lseq $bits_count] {
        for {set unit 0} {$unit < $units} {incr unit} {
            lappend bank "xmim${bit}_$unit y bank$bit VSS mim_unit"
            for {set gate 0} {$gate < $gates} {incr gate} {
                lappend bank "xswitch${bit}_${unit}_$gate x2 bank$bit code$bit VDDA VSS transmission_gate"
            }
        }
    }

    set summary [format "input %d, sizing %d, gain %d, output %d units; Cde %d units; Rf %d segments; bank %s units, %d switch per unit; neutralising %d units" \
        $input $sizing $gain $output $cde $rf_segments [join $bits {, }] $gates $neutral]
    set map [list @COMMAND@ $command @SUMMARY@ $summary @LEAVES@ $leaves @CODES@ [join $codes] \
        @INPUT@ $lines(input) @SIZING@ $lines(sizing) @CDE@ $lines(cde) @GAIN@ $lines(gain) \
        @RF@ [join $rf \n] @BANK@ [join $bank \n] @NEUTRAL@ $lines(neutral) @OUTPUT@ $lines(output)]
    return [string map $map [skew::read_text $netlist_template "the netlist template"]]
}

proc skew::size::lseq {count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values $index
    }
    return $values
}

proc skew::size::repeat {count pattern} {
    set lines {}
    for {set index 0} {$index < $count} {incr index} {
        lappend lines [format $pattern $index]
    }
    return [join $lines \n]
}

proc skew::size::code_name {code bits} {
    set name ""
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        append name [expr {($code >> $bit) & 1}]
    }
    return $name
}

# Every missed row at every corner where it misses, once for each name and
# corner, as the ranking counts them
proc skew::size::missed_rows {figures} {
    set names {}
    set rows {}
    foreach row [dict get $figures missed] {
        lassign $row name corner
        if {"$name $corner" ni $names} {
            lappend names "$name $corner"
            lappend rows $row
        }
    }
    return $rows
}

proc skew::size::missed_names {figures} {
    return [lmap row [missed_rows $figures] {lrange $row 0 1}]
}
