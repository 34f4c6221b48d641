# The project's benches, run as signoff runs them

namespace eval skew::bench {
    variable phase_deck [file join $::skew::root benches phase.sp]

    # The decks drive three code pins, and their 30 ps clock edge, 5 ps
    # largest step and settling budget are set for the specification's clock.
    variable bits 3
    variable codes [expr {1 << $bits}]
    variable freq 1.25e9
    variable phase_figures {
        range_deg step_min_lsb step_max_lsb range_rise_deg step_min_rise_lsb step_max_rise_lsb
        fft_error_deg idd_max_ma duty_min_pct duty_max_pct y_over_rail_v y_under_rail_v x2_drift_max_mv
        settle_periods_run
    }
    variable code_figures {
        delay_rise_%d_ps delay_fall_%d_ps phase_%d_deg phase_rise_%d_deg phase_fft_%d_deg
        idd_%d_ma duty_%d_pct x2_frac_%d y_max_%d_v y_min_%d_v
        state_x1_%d state_x2_%d state_y_%d state_bank0_%d state_bank1_%d state_bank2_%d
    }

    # The recorded steady state of the benches: the nodes that hold the
    # circuit's slow charge, at the clock's phase of t = 0, as fractions of
    # the supply. A mismatch sample starts from the nominal state and must
    # still settle its own x2 offset, which 1.2 Rf (Cde + bank) at ss_hot
    # does within the bounds (doc/phase_bench.rst, Settling).
    variable steady_record [file join $::skew::root benches steady.json]
    variable steady_nodes {x1 x2 y bank0 bank1 bank2}
    variable steady_constants 1.2

    # figures of the other decks, and those printed once for each code run
    variable bench_figures {
        mc {shift111_deg shift111_rise_deg x2_drift_max_mv delay_rise_0_ps delay_fall_0_ps delay_rise_7_ps delay_fall_7_ps}
        supply {sensitivity_ps_per_mv worst_code worst_rising x2_drift_max_mv}
        bias {x2_frac_stopped x2_frac_running idd_stopped_ma x2_drift_max_mv}
        gain {av x2_ohm}
    }
    variable supply_code_figures {change_rise_%d_ps_per_mv change_fall_%d_ps_per_mv}
    variable repeated {bias {x2_frac_stopped x2_frac_running idd_stopped_ma}}
}

# The deck's body as signoff takes it: no title and no .end. Its includes
# from its own folder are read in, and the others are dropped, because the
# models, the cells and the bench parameters come from the run.
proc skew::bench::body {text what {folder ""}} {
    set lines [split $text \n]
    if {[string index [string trim [lindex $lines 0]] 0] ne "*"} {
        skew::run_error "$what has no title line"
    }
    return [join [included [lrange $lines 1 end] $what $folder] \n]
}

proc skew::bench::included {lines what folder {depth 0}} {
    set body {}
    foreach line $lines {
        set words [regexp -inline -all {\S+} $line]
        set word [string tolower [lindex $words 0]]
        if {$word eq ".end"} {
            continue
        }
        if {$word ni {.include .inc .lib}} {
            lappend body $line
            continue
        }
        set name [string trim [lindex $words 1] {"'}]
        if {$word eq ".lib" || $folder eq "" || [file dirname $name] ne "."} {
            continue
        }
        if {$depth > 4} {
            skew::run_error "$what includes $name too deeply"
        }
        set path [file join $folder $name]
        set text [skew::read_text $path "$name, included by $what"]
        lappend body {*}[included [split $text \n] $what $folder [expr {$depth + 1}]]
    }
    return $body
}

# Files of one run of a deck: the models at the corner, the cells, the bench
# parameters and the deck, with the supply last because the last .param wins.
proc skew::bench::files {deck library corner vdd cells parameters} {
    set text [skew::read_text $deck "the bench [file tail $deck]"]
    set title [lindex [split $text \n] 0]
    set run [join [list $title ".include corner.lib" ".temp [dict get $corner temp]" ".include cells.spice" \
        ".include bench.spice" [body $text "the bench [file tail $deck]" [file dirname $deck]] ".param vdd=$vdd" ".end"] \n]
    return [list deck.sp $run corner.lib [skew::kit::section $library $corner] cells.spice $cells \
        bench.spice $parameters .spiceinit [skew::kit::spinit $library]]
}

# The wiring allowance on every internal node and the output, in a copy of
# the netlist; the written netlist never carries it.
proc skew::bench::with_allowance {netlist wiring bits} {
    if {$wiring <= 0} {
        return $netlist
    }
    set nodes {a x1 x2 y}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend nodes bank$bit
    }
    lappend nodes clk_out
    set lines {}
    foreach node $nodes {
        lappend lines [format "callow_%s %s VSS %.6g" $node $node $wiring]
    }
    set end ".ends phase_shifter"
    if {[string first $end $netlist] < 0} {
        skew::run_error "the netlist has no $end line to put the wiring allowance before"
    }
    return [string map [list $end "[join $lines \n]\n$end"] $netlist]
}

# Parameters of the benches: the clock period, the periods discarded while
# the bias settles from the operating point (five Rf (Cde + bank) at ss_hot),
# and, where the netlist has a recorded steady state, that state and the
# shorter count of a run that starts there
proc skew::bench::parameters {freq settling command {steady {}}} {
    lassign [counts $freq $settling] periods short
    return [parameter_text [expr {1.0 / $freq}] $periods $short $command $steady]
}

# The settling counts in periods, from the operating point and from the
# recorded state, given the sizer's settling time of five Rf (Cde + bank)
# at ss_hot. The x2 drift check needs 8 periods before the window.
proc skew::bench::counts {freq settling} {
    variable steady_constants
    set period [expr {1.0 / $freq}]
    set cold [expr {max(8, int(ceil($settling / $period)))}]
    set short [expr {max(8, int(ceil($steady_constants * $settling / 5.0 / $period)))}]
    return [list $cold $short]
}

proc skew::bench::parameter_text {period periods short command steady} {
    variable steady_nodes
    variable codes
    set text [format "* bench parameters: written by lib/skew/size.tcl; do not edit\n* command: %s\n" $command]
    if {$steady eq ""} {
        append text [format ".param period=%.6g settle_periods=%d steady_periods=%d steady_corners=0\n" \
            $period $periods $periods]
        return $text
    }

    set corners [dict get $steady corners]
    append text [format ".param period=%.6g settle_periods=%d steady_periods=%d steady_corners=%d\n" \
        $period $periods $short [llength $corners]]
    append text "* steady state at t = 0 after [dict get $steady periods] periods from the operating point,\n"
    append text "* as fractions of the supply: [dict get $steady source]\n"
    append text ".param [join [lmap node $steady_nodes {string cat ic_$node =0}] { }]\n"
    append text ".ic [join [lmap node $steady_nodes {format "v(xdut.%s)={ic_%s}" $node $node}] { }]\n"
    append text ".control\nsetplot const\n"
    append text "let steady_codes = $codes\n"
    set count [llength $corners]
    # ngspice takes a vector of one element for a scalar, which cannot be indexed
    foreach {vector key} {steady_temps temp steady_supplies vdd} {
        append text "let $vector = vector([expr {max(2, $count)}])\n"
        set index 0
        foreach corner $corners {
            append text [format "let %s\[%d\] = %.6g\n" $vector $index [dict get $corner $key]]
            incr index
        }
    }
    set position 0
    foreach node $steady_nodes {
        append text "let steady_$node = vector([expr {$count * $codes}])\n"
        set index 0
        foreach corner $corners {
            foreach values [dict get $corner state] {
                append text [format "let steady_%s\[%d\] = %.8g\n" $node $index [lindex $values $position]]
                incr index
            }
        }
        incr position
    }
    append text ".endc\n"
    return $text
}

# One job of the phase deck; a failed measure is the circuit's, not an error
proc skew::bench::phase_job {name library corner vdd cells parameters} {
    variable phase_deck
    return [list $name [files $phase_deck $library $corner $vdd $cells $parameters] [phase_wanted] 1]
}

# One job of any deck in benches/, by the bench's name
proc skew::bench::job {bench name library corner vdd cells parameters} {
    variable phase_deck
    variable repeated
    if {$bench eq "phase"} {
        return [phase_job $name $library $corner $vdd $cells $parameters]
    }
    set wanted [wanted $bench]
    set deck [file join [file dirname $phase_deck] $bench.sp]
    set many [expr {[dict exists $repeated $bench] ? [dict get $repeated $bench] : {}}]
    return [list $name [files $deck $library $corner $vdd $cells $parameters] $wanted 1 $many]
}

# The figures that a run of one of the other decks must print
proc skew::bench::wanted {bench} {
    variable bench_figures
    variable supply_code_figures
    variable codes
    if {![dict exists $bench_figures $bench]} {
        skew::usage_error "no bench \"$bench\" (phase, [join [dict keys $bench_figures] {, }])"
    }
    set wanted [dict get $bench_figures $bench]
    if {$bench eq "supply"} {
        for {set code 0} {$code < $codes} {incr code} {
            foreach pattern $supply_code_figures {
                lappend wanted [format $pattern $code]
            }
        }
    }
    return $wanted
}

proc skew::bench::phase_wanted {} {
    variable phase_figures
    variable code_figures
    variable codes
    set wanted $phase_figures
    for {set code 0} {$code < $codes} {incr code} {
        foreach pattern $code_figures {
            lappend wanted [format $pattern $code]
        }
    }
    return $wanted
}

# The figures of a phase run as {figures failed folder rise fall}, with the
# delays of each edge as {code seconds}
proc skew::bench::phase_result {result} {
    variable codes
    set figures [dict get $result figures]
    set rise {}
    set fall {}
    for {set code 0} {$code < $codes} {incr code} {
        dict set rise $code [expr {[dict get $figures delay_rise_${code}_ps] * 1e-12}]
        dict set fall $code [expr {[dict get $figures delay_fall_${code}_ps] * 1e-12}]
    }
    return [dict create figures $figures failed [dict get $result failed] folder [dict get $result folder] \
        rise $rise fall $fall]
}

# The figures of a supply run as {figures failed folder sensitivity}, the
# sensitivity as {value code edge codes} with each code's |change| per mV
# as {code {rise fall}}
proc skew::bench::supply_result {result} {
    variable codes
    variable supply_code_figures
    set figures [dict get $result figures]
    set folder [dict get $result folder]
    foreach name [wanted supply] {
        if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
            skew::run_error "the supply run gives no $name (see $folder)"
        }
    }

    set value [dict get $figures sensitivity_ps_per_mv]
    if {$value < 0} {
        skew::run_error "the supply run gives a negative sensitivity_ps_per_mv, $value (see $folder)"
    }
    set worst [dict get $figures worst_code]
    if {$worst != round($worst) || $worst < 0 || $worst >= $codes} {
        skew::run_error "the supply run gives worst_code $worst, not a code from 0 to [expr {$codes - 1}] (see $folder)"
    }
    set rising [dict get $figures worst_rising]
    if {$rising != 0 && $rising != 1} {
        skew::run_error "the supply run gives worst_rising $rising, not 0 or 1 (see $folder)"
    }

    set changes {}
    for {set code 0} {$code < $codes} {incr code} {
        dict set changes $code [lmap pattern $supply_code_figures {
            expr {abs([dict get $figures [format $pattern $code]])}
        }]
    }
    set sensitivity [dict create value $value code [expr {int(round($worst))}] \
        edge [expr {$rising == 1 ? "rise" : "fall"}] codes $changes]
    return [dict create figures $figures failed [dict get $result failed] folder $folder sensitivity $sensitivity]
}

# The recorded steady state for a netlist, as {periods source corners} with
# each corner {name temp vdd state}, the state a list per code of the
# fractions of steady_nodes; or {} when there is no record or it is of
# another netlist, and the benches then settle from the operating point.
# A record that does not parse, or that disagrees with the specification's
# corners, fails, because the benches would start from a wrong state.
proc skew::bench::steady {path netlist} {
    variable steady_nodes
    variable codes
    if {![file exists $path]} {
        return {}
    }
    lassign [skew::read_json $path "the steady-state record"] record quoted
    foreach key {generated_by netlist_md5 command periods codes nodes corners} {
        if {![dict exists $record $key]} {
            skew::run_error "$path has no $key"
        }
    }
    set md5 [dict get $record netlist_md5]
    if {![regexp {^[0-9a-f]{32}$} $md5] || "netlist_md5" ni $quoted} {
        skew::run_error "$path gives netlist_md5 as \"$md5\", not 32 hex digits"
    }
    set periods [dict get $record periods]
    if {![string is integer -strict $periods] || $periods < 8} {
        skew::run_error "$path gives periods as \"$periods\", not a whole number of 8 or more"
    }
    if {[dict get $record codes] ne $codes} {
        skew::run_error "$path gives codes as \"[dict get $record codes]\", where the benches run $codes"
    }
    if {[dict get $record nodes] ne $steady_nodes} {
        skew::run_error "$path gives nodes as \"[dict get $record nodes]\", where the benches start \"$steady_nodes\""
    }

    foreach key {periods codes} {
        if {$key in $quoted} {
            skew::run_error "$path gives $key in quotes"
        }
    }
    # json2dict reads "0.5" and 0.5 alike, so the corners' own text must
    # hold no number in quotes
    set text [skew::read_text $path "the steady-state record"]
    if {[regexp {"corners"\s*:(.*)$} $text -> tail] && [regexp {"[-+]?[0-9.][0-9.eE+-]*"} $tail quoted_number]} {
        skew::run_error "$path gives $quoted_number in quotes among its corners"
    }

    set corners {}
    set names {}
    foreach entry [dict get $record corners] {
        foreach key {corner temp_c vdd_v run state} {
            if {[catch {dict exists $entry $key} present] || !$present} {
                skew::run_error "$path has a corner without $key"
            }
        }
        set name [dict get $entry corner]
        if {$name in $names} {
            skew::run_error "$path gives the corner $name twice"
        }
        lappend names $name
        if {[catch {skew::kit::corner $name} corner]} {
            skew::run_error "$path gives the corner $name, which the specification does not have"
        }
        foreach {key wanted} [list temp_c [dict get $corner temp] vdd_v [dict get $corner vdd]] {
            set value [dict get $entry $key]
            if {![skew::characterise::finite $value] || abs($value - $wanted) > 1e-6 * max(1.0, abs($wanted))} {
                skew::run_error "$path gives $key \"$value\" at $name, where the specification has $wanted"
            }
        }
        set state [dict get $entry state]
        if {[llength $state] != $codes} {
            skew::run_error "$path gives [llength $state] codes of state at $name, not $codes"
        }
        foreach values $state {
            if {[llength $values] != [llength $steady_nodes]} {
                skew::run_error "$path gives \"$values\" at $name, not one value for each of $steady_nodes"
            }
            foreach value $values {
                if {![skew::characterise::finite $value] || $value < -0.5 || $value > 1.5} {
                    skew::run_error "$path gives \"$value\" at $name, not a fraction of the supply from -0.5 to 1.5"
                }
            }
        }
        lappend corners [dict create name $name temp [dict get $corner temp] vdd [dict get $corner vdd] state $state]
    }
    if {[llength $corners] == 0} {
        skew::run_error "$path records no corner"
    }

    if {$md5 ne [netlist_md5 $netlist]} {
        return {}
    }
    set shown [file normalize $path]
    set root $::skew::root/
    if {[string first $root $shown] == 0} {
        set shown [string range $shown [string length $root] end]
    }
    return [dict create periods $periods corners $corners source "$shown, made by [dict get $record generated_by]"]
}

proc skew::bench::netlist_md5 {netlist} {
    package require md5
    return [string tolower [md5::md5 -hex [encoding convertto utf-8 $netlist]]]
}
