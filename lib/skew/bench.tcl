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
    }
    variable code_figures {
        delay_rise_%d_ps delay_fall_%d_ps phase_%d_deg phase_rise_%d_deg phase_fft_%d_deg
        idd_%d_ma duty_%d_pct x2_frac_%d y_max_%d_v y_min_%d_v
    }
}

# The deck's body as signoff takes it: no title, no .end, and none of its own
# includes, because the models, the cells and the bench parameters come from
# the run.
proc skew::bench::body {text what} {
    set lines [split $text \n]
    if {[string index [string trim [lindex $lines 0]] 0] ne "*"} {
        skew::run_error "$what has no title line"
    }
    set body {}
    foreach line [lrange $lines 1 end] {
        set word [string tolower [lindex [regexp -inline {\S+} $line] 0]]
        if {$word in {.include .inc .lib .end}} {
            continue
        }
        lappend body $line
    }
    return [join $body \n]
}

# Files of one run of a deck: the models at the corner, the cells, the bench
# parameters and the deck, with the supply last because the last .param wins.
proc skew::bench::files {deck library corner vdd cells parameters} {
    set text [skew::read_text $deck "the bench [file tail $deck]"]
    set title [lindex [split $text \n] 0]
    set run [join [list $title ".include corner.lib" ".temp [dict get $corner temp]" ".include cells.spice" \
        ".include bench.spice" [body $text "the bench [file tail $deck]"] ".param vdd=$vdd" ".end"] \n]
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

# Parameters of the benches: the clock period, and the periods discarded
# while the bias settles
proc skew::bench::parameters {freq settling command} {
    set period [expr {1.0 / $freq}]
    set periods [expr {max(8, int(ceil($settling / $period)))}]
    return [format "* bench parameters: written by lib/skew/size.tcl; do not edit\n* command: %s\n.param period=%.6g settle_periods=%d\n" \
        $command $period $periods]
}

# One job of the phase deck; a failed measure is the circuit's, not an error
proc skew::bench::phase_job {name library corner vdd cells parameters} {
    variable phase_deck
    return [list $name [files $phase_deck $library $corner $vdd $cells $parameters] [phase_wanted] 1]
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
