#!/usr/bin/env tclsh
# Bench figures against the settling count, from a cold start and from .ic near the steady state
# The runs in doc/phase_bench.rst were made with the decks of commit af7422e,
# before the benches took a recorded steady state; with today's decks and a
# benches/steady.json of the netlist, "-deckset committed" starts from that state.
# usage: settling.tcl NETLIST PART ?-option value ...? (runs land in build/study/settling/run)
#   table    phase and supply decks at each count; 400 periods is the reference
#   tail     settling_tail.sp, one 400-period run per corner and code, which gives the .ic values
#   tail_ic  settling_tail.sp again, started by .ic at the end values of tail
#   ic       phase and supply decks with .ic lines at each count, against the table's 400 runs
#   seed     mc deck at tt_mm and one seed, against its own 400-period run
# -deckset study runs the copies in benches/study that measure each delay by trig/targ.

set repo [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $repo lib]
package require skew

namespace eval settling {
    variable repo $::repo
    variable tail_deck [file join $repo benches study settling_tail.sp]
    variable limit 5
    variable reference 400
    variable nodes {x2 bank0 bank1 bank2}
    variable tail_nodes {x1 x2 y bank0 bank1 bank2}
    variable codes {0 1 2 3 4 5 6 7}

    variable phase_figures {
        range_deg range_rise_deg step_min_lsb step_max_lsb step_min_rise_lsb step_max_rise_lsb
        fft_error_deg y_under_rail_v x2_drift_max_mv
    }
    variable supply_figures {sensitivity_ps_per_mv worst_code worst_rising x2_drift_max_mv}
    variable mc_figures {shift111_deg shift111_rise_deg x2_drift_max_mv}
    variable bounds {
        range_deg 0.1 range_rise_deg 0.1 fft_error_deg 0.1
        step_min_lsb 0.01 step_max_lsb 0.01 step_min_rise_lsb 0.01 step_max_rise_lsb 0.01
        sensitivity_ps_per_mv 0.005 shift111_deg 0.1 shift111_rise_deg 0.1
    }
    variable short {
        range_deg range range_rise_deg rise step_min_lsb stmin step_max_lsb stmax
        step_min_rise_lsb rstmin step_max_rise_lsb rstmax fft_error_deg fft y_under_rail_v yunder
        x2_drift_max_mv x2drift sensitivity_ps_per_mv sens worst_code wcode worst_rising wrise
        shift111_deg shift111 shift111_rise_deg shift111r
    }
    variable loads {}
    variable deckset committed
    variable steady_path ""
}

# Paths inside the project are shown from its root
proc settling::shown {path} {
    variable repo
    set path [file normalize $path]
    if {[string first $repo/ $path] == 0} {
        return [string range $path [string length $repo/] end]
    }
    return $path
}

proc settling::with_settle {parameters count} {
    if {[regsub {settle_periods=\d+} $parameters "settle_periods=$count" parameters] != 1} {
        skew::run_error "the bench parameters have no single settle_periods"
    }
    return $parameters
}

# Load average every ten seconds while ngspice runs
proc settling::sample_load {} {
    variable loads
    variable sampler
    set channel [open /proc/loadavg]
    set load [lindex [read $channel] 0]
    close $channel
    lappend loads [list [clock milliseconds] $load]
    set sampler [after 10000 [namespace current]::sample_load]
}

# Jobs as {key job}; each result gains its wall seconds from the log's birth
# and last write, and the mean load average over that span.
proc settling::run {keyed} {
    variable limit
    variable loads
    variable sampler
    set loads {}
    sample_load
    set started [clock seconds]
    try {
        set results [skew::spice::run_jobs [lmap pair $keyed {lindex $pair 1}] $limit]
    } finally {
        after cancel $sampler
    }
    sample_load
    after cancel $sampler

    set table [dict create]
    foreach pair $keyed result $results {
        set log [dict get $result log]
        lassign [exec stat -c {%.3W %.3Y} $log] born written
        set seconds [expr {$born > 0 ? [format %.1f [expr {$written - $born}]] : "unknown"}]
        set spanned {}
        foreach sample $loads {
            lassign $sample time load
            if {$time >= $born * 1000 - 10000 && $time <= $written * 1000 + 10000} {
                lappend spanned $load
            }
        }
        set load [expr {[llength $spanned] ? [tcl::mathop::+ {*}$spanned] / [llength $spanned] : "unknown"}]
        dict set result seconds $seconds
        dict set result load $load
        dict set table [lindex $pair 0] $result
    }
    puts [format "%d runs in %d s wall" [llength $keyed] [expr {[clock seconds] - $started}]]
    return $table
}

# The .ic values come from this build's tail runs unless -steady names another file
proc settling::read_steady {} {
    variable steady_path
    set path [expr {$steady_path eq "" ? [skew::build_dir results steady.tcl] : $steady_path}]
    return [list [string trim [skew::read_text $path "the steady values (run the tail part first)"]] [shown $path]]
}

proc settling::save {name table} {
    skew::write_atomic [skew::build_dir results $name.tcl] "$table\n"
}

proc settling::load {name} {
    set path [skew::build_dir results $name.tcl]
    return [string trim [skew::read_text $path "the results of $name (run that part first)"]]
}

# .ic lines for each node as a fraction of vdd that follows the code
proc settling::ic_lines {steady corner variant nodes source} {
    variable codes
    set lines [list "* start near the steady state: $variant values of $corner from $source"]
    foreach node $nodes {
        set terms {}
        foreach code $codes {
            if {[dict exists $steady $corner $code $node $variant]} {
                lappend terms [format "%.6f*(code==%d)" [dict get $steady $corner $code $node $variant] $code]
            }
        }
        if {[llength $terms] == 0} {
            skew::run_error "no $variant value of $node at $corner"
        }
        lappend lines ".ic v(xdut.$node)={vdd*([join $terms +])}"
    }
    return "[join $lines \n]\n"
}

# Variants that start more nodes than x2 and the banks are named for the extra nodes
proc settling::label {variant started} {
    variable nodes
    set extra {}
    foreach node $started {
        if {$node ni $nodes} {
            lappend extra $node
        }
    }
    return [join [concat $variant $extra] -]
}

proc settling::with_ic {cells ic} {
    return "[string trimright $cells]\n$ic"
}

# A job of a committed deck, or of its study copy that measures each delay by
# trig/targ (settling_phase.sp, settling_supply.sp, settling_mc.sp)
proc settling::job {deck name library corner vdd cells parameters} {
    variable repo
    variable deckset
    if {$deckset eq "committed"} {
        return [skew::bench::job $deck $name $library $corner $vdd $cells $parameters]
    }
    set path [file join $repo benches study settling_$deck.sp]
    set wanted [expr {$deck eq "phase" ? [skew::bench::phase_wanted] : [skew::bench::wanted $deck]}]
    return [list $name [skew::bench::files $path $library $corner $vdd $cells $parameters] $wanted 1]
}

# Runs of the tail deck, one per code
proc settling::tail_wanted {periods} {
    variable tail_nodes
    set wanted {windows supply_v}
    for {set window 0} {$window < $periods / 8} {incr window} {
        foreach node $tail_nodes {
            lappend wanted ${node}_mean_${window}_v ${node}_edge_${window}_v
        }
    }
    foreach node $tail_nodes {
        lappend wanted ${node}_end_v ${node}_low_v
    }
    return $wanted
}

proc settling::tail_job {name library corner cells parameters code periods} {
    variable tail_deck
    set parameters "[string trimright $parameters]\n.param tail_periods=$periods tail_code=$code\n"
    set files [skew::bench::files $tail_deck $library $corner [dict get $corner vdd] $cells $parameters]
    return [list $name $files [tail_wanted $periods] 0]
}

# Below 8 periods the deck's window before the measured one starts before
# t = 0, where linearize extrapolates, so the x2 drift means nothing there.
proc settling::cell {figure value count} {
    if {$figure eq "x2_drift_max_mv" && $count < 8} {
        return n/a
    }
    if {![string is double -strict $value]} {
        return $value
    }
    switch -glob -- $figure {
        worst_* {return [format %d [expr {int(round($value))}]]}
        *_lsb {return [format %.4f $value]}
        sensitivity_* {return [format %.4f $value]}
        *_v {return [format %.4f $value]}
        default {return [format %.3f $value]}
    }
}

proc settling::difference {figure value base count} {
    if {![string is double -strict $value] || ![string is double -strict $base]
            || ($figure eq "x2_drift_max_mv" && $count < 8)} {
        return -
    }
    set delta [expr {$value - $base}]
    switch -glob -- $figure {
        worst_* {return [format %+d [expr {int(round($delta))}]]}
        *_lsb - sensitivity_* - *_v {return [format %+.4f $delta]}
        default {return [format %+.3f $delta]}
    }
}

proc settling::header {figures extra} {
    variable short
    set line [format "%-6s" count]
    foreach figure $figures {
        append line [format " %9s" [dict get $short $figure]]
    }
    return "$line$extra"
}

# Worst |difference| over bound of the bounded figures, and the figure
proc settling::worst {figures values reference} {
    variable bounds
    set worst 0
    set name -
    foreach figure $figures {
        if {![dict exists $bounds $figure]} {
            continue
        }
        set ratio [expr {abs([dict get $values $figure] - [dict get $reference $figure]) / [dict get $bounds $figure]}]
        if {$ratio > $worst} {
            set worst $ratio
            set name $figure
        }
    }
    return [list $worst $name]
}

# One block per corner: figures, then differences from the reference run
proc settling::report {title table reference_table corners counts decks figures_of} {
    set lines [list $title]
    set judged [dict create]
    foreach corner $corners {
        set figures {}
        foreach deck $decks {
            lappend figures {*}[lmap figure [dict get $figures_of $deck] {list $deck $figure}]
        }
        set names [lmap pair $figures {lindex $pair 1}]
        lappend lines "" "$corner: figures" [header $names "  seconds (load) per deck, failed measures"]
        foreach count $counts {
            set line [format "%-6s" $count]
            foreach pair $figures {
                lassign $pair deck figure
                set result [dict get $table [list $corner $deck $count]]
                append line [format " %9s" [cell $figure [dict get $result figures $figure] $count]]
            }
            append line " "
            foreach deck $decks {
                set result [dict get $table [list $corner $deck $count]]
                set load [dict get $result load]
                append line [format "  %s %s (%s)" $deck [dict get $result seconds] \
                    [expr {[string is double -strict $load] ? [format %.1f $load] : $load}]]
            }
            set failed [join [lsort -unique [concat {*}[lmap deck $decks {
                dict get $table [list $corner $deck $count] failed}]]] ,]
            append line "  [expr {$failed eq "" ? "none" : $failed}]"
            lappend lines $line
        }
        lappend lines "$corner: difference from the reference" [header $names "  worst |diff|/bound"]
        foreach count $counts {
            set line [format "%-6s" $count]
            set worst {0 -}
            foreach pair $figures {
                lassign $pair deck figure
                set values [dict get $table [list $corner $deck $count] figures]
                set base [dict get $reference_table [list $corner $deck] figures]
                append line [format " %9s" [difference $figure [dict get $values $figure] [dict get $base $figure] $count]]
            }
            foreach deck $decks {
                set values [dict get $table [list $corner $deck $count] figures]
                set base [dict get $reference_table [list $corner $deck] figures]
                set this [worst [dict get $figures_of $deck] $values $base]
                if {[lindex $this 0] > [lindex $worst 0]} {
                    set worst $this
                }
            }
            append line [format "  %.2f %s" {*}$worst]
            lappend lines $line
            dict lappend judged $count [list $corner {*}$worst]
        }
        lappend lines "runs: [shown [skew::build_dir run]]/..., reference: [join [lmap deck $decks {
            shown [dict get $reference_table [list $corner $deck] folder]}] {, }]"
    }

    lappend lines "" "worst |diff|/bound over the corners (1 or less holds the bounds)"
    set holding {}
    foreach count $counts {
        set worst {0 - -}
        foreach entry [dict get $judged $count] {
            lassign $entry corner ratio figure
            if {$ratio > [lindex $worst 0]} {
                set worst [list $ratio $figure $corner]
            }
        }
        lappend lines [format "%-6s %6.2f  %s at %s" $count {*}$worst]
        if {[lindex $worst 0] <= 1} {
            lappend holding $count
        }
    }
    lappend lines "counts that hold every bound at every corner: [expr {[llength $holding] ? [join $holding {, }] : "none"}]"
    return [join $lines \n]
}

proc settling::write_report {name command text} {
    skew::write_atomic [skew::build_dir $name.txt] "$command\n\n$text\n"
    puts $text
    puts "report in [shown [skew::build_dir $name.txt]]"
}

# Part 1: the decks unchanged but for settle_periods
proc settling::part_table {context} {
    variable reference
    variable phase_figures
    variable supply_figures
    dict with context {}
    set keyed {}
    foreach count [lsort -integer -decreasing $counts] {
        foreach deck [lsort -decreasing $decks] {
            foreach corner $corners {
                set values [skew::kit::corner $corner]
                lappend keyed [list [list $corner $deck $count] [job $deck table/$corner/$deck-$count \
                    $library $values [dict get $values vdd] $cells [with_settle $parameters $count]]]
            }
        }
    }
    set table [run $keyed]
    set stored [expr {[catch {load table} old] ? [dict create] : $old}]
    set stored [dict merge $stored $table]
    save table $stored

    # the reference may come from an earlier run of this part
    set references [dict create]
    foreach corner $corners {
        foreach deck $decks {
            if {![dict exists $stored [list $corner $deck $reference]]} {
                return
            }
            dict set references [list $corner $deck] [dict get $stored [list $corner $deck $reference]]
        }
    }
    set shown_counts [lsort -integer $counts]
    set name [join [concat table [expr {$decks eq {phase supply} ? {} : $decks}] \
        [expr {$corners eq {tt ss_hot ff_cold} ? {} : $corners}] \
        [expr {[lsort -integer $counts] eq {12 16 24 32 48 68 400} ? {} : [lsort -integer -decreasing $counts]}]] -]
    write_report $name $command [report "Part 1: [join $decks { and }] decks from a cold start, reference $reference\
        periods" $table $references $corners $shown_counts $decks [dict create phase $phase_figures supply $supply_figures]]
}

# Part 2: the long tail of x2 and the bank nodes
proc settling::part_tail {context} {
    variable tail_nodes
    dict with context {}
    set keyed {}
    foreach corner $corners {
        set values [skew::kit::corner $corner]
        foreach code $codes {
            lappend keyed [list [list $corner $code] [tail_job tail/$corner/code$code $library $values $cells \
                $parameters $code $periods]]
        }
    }
    set table [run $keyed]
    set stored [expr {[catch {load tail} old] ? [dict create] : $old}]
    save tail [dict merge $stored $table]

    # steady values as fractions of vdd: just before the last rising edge, at
    # the phase of t = 0, and the mean of the last window
    set steady [expr {[catch {load steady} old] ? [dict create] : $old}]
    dict for {key result} $table {
        lassign $key corner code
        set figures [dict get $result figures]
        set supply [dict get $figures supply_v]
        set last [expr {int([dict get $figures windows]) - 1}]
        foreach node $tail_nodes {
            dict set steady $corner $code $node end [expr {[dict get $figures ${node}_end_v] / $supply}]
            dict set steady $corner $code $node low [expr {[dict get $figures ${node}_low_v] / $supply}]
            dict set steady $corner $code $node mean [expr {[dict get $figures ${node}_mean_${last}_v] / $supply}]
        }
        dict set steady $corner $code folder [shown [dict get $result folder]]
    }
    save steady $steady
    write_report tail $command [tail_report "Part 2: $periods periods from a cold start" $table $corners $codes]
}

proc settling::tail_report {title table corners codes} {
    variable tail_nodes
    set nodes $tail_nodes
    set lines [list $title]
    foreach corner $corners {
        foreach code $codes {
            set result [dict get $table [list $corner $code]]
            set figures [dict get $result figures]
            set windows [expr {int([dict get $figures windows])}]
            lappend lines "" [format "%s code %03b: %s, %s s (load %.1f)" $corner $code [shown [dict get $result folder]] \
                [dict get $result seconds] [dict get $result load]]
            set line [format "%-9s" periods]
            foreach kind {mean edge} {
                foreach node $nodes {
                    append line [format " %9s" ${node}_$kind]
                }
                append line "  "
            }
            lappend lines $line
            for {set window 0} {$window < $windows} {incr window} {
                set line [format "%3d-%-5d" [expr {$window * 8}] [expr {$window * 8 + 7}]]
                foreach kind {mean edge} {
                    foreach node $nodes {
                        append line [format " %9.2f" [expr {[dict get $figures ${node}_${kind}_${window}_v] * 1e3}]]
                    }
                    append line "  "
                }
                lappend lines $line
            }
            set line [format "%-9s" end]
            foreach node $nodes {
                append line [format " %9.2f" [expr {[dict get $figures ${node}_end_v] * 1e3}]]
            }
            lappend lines "$line   (just before the last rising edge, mV)"
            set line [format "%-9s" low]
            foreach node $nodes {
                append line [format " %9.2f" [expr {[dict get $figures ${node}_low_v] * 1e3}]]
            }
            lappend lines "$line   (at the phase of t = 0, start before that edge, mV)"
        }
    }
    return [join $lines \n]
}

# Part 2, second check: the tail deck started by .ic at the end values of tail
proc settling::part_tail_ic {context} {
    dict with context {}
    lassign [read_steady] steady source
    set sets {
        banks {end {bank0 bank1 bank2}}
        x2-banks {end {x2 bank0 bank1 bank2}}
        six-low {low {x1 x2 y bank0 bank1 bank2}}
    }
    set keyed {}
    foreach corner $corners {
        set values [skew::kit::corner $corner]
        dict for {set started} $sets {
            lassign $started variant members
            set ic [ic_lines $steady $corner $variant $members $source]
            foreach code $codes {
                lappend keyed [list [list $corner $set $code] [tail_job tail_ic/$corner/$set-code$code $library \
                    $values [with_ic $cells $ic] $parameters $code $periods]]
            }
        }
    }
    set table [run $keyed]
    save tail_ic $table
    set text {}
    dict for {set started} $sets {
        lassign $started variant members
        set part [dict create]
        dict for {key result} $table {
            lassign $key corner which code
            if {$which eq $set} {
                dict set part [list $corner $code] $result
            }
        }
        lappend text [tail_report "Part 2 check: $periods periods from .ic of [join $members {, }] at the\
            $variant values" $part $corners $codes]
    }
    write_report tail_ic $command [join $text "\n\n"]
}

# Part 3: the decks with .ic lines, against the table's reference runs
proc settling::part_ic {context} {
    variable reference
    variable phase_figures
    variable supply_figures
    dict with context {}
    lassign [read_steady] steady source
    set stored [load table]
    set keyed {}
    set labels [lmap variant $variants {label $variant $nodes}]
    foreach count [lsort -integer -decreasing $counts] {
        foreach variant $variants name $labels {
            foreach deck [lsort -decreasing $decks] {
                foreach corner $corners {
                    set values [skew::kit::corner $corner]
                    set ic [ic_lines $steady $corner $variant $nodes $source]
                    lappend keyed [list [list $name $corner $deck $count] [job $deck \
                        ic-$name/$corner/$deck-$count $library $values [dict get $values vdd] \
                        [with_ic $cells $ic] [with_settle $parameters $count]]]
                }
            }
        }
    }
    set table [run $keyed]
    set old [expr {[catch {load ic} old] ? [dict create] : $old}]
    save ic [dict merge $old $table]

    set references [dict create]
    foreach corner $corners {
        foreach deck $decks {
            if {![dict exists $stored [list $corner $deck $reference]]} {
                skew::run_error "no $reference-period $deck run at $corner in the table's results"
            }
            dict set references [list $corner $deck] [dict get $stored [list $corner $deck $reference]]
        }
    }
    set text {}
    foreach variant $variants name $labels {
        set part [dict create]
        dict for {key result} $table {
            lassign $key which corner deck count
            if {$which eq $name} {
                dict set part [list $corner $deck $count] $result
            }
        }
        lappend text [report "Part 3: [join $decks { and }] decks with .ic of [join $nodes {, }] at the $variant\
            values ($name), reference the $reference-period cold-start runs of Part 1" $part $references $corners \
            [lsort -integer $counts] $decks [dict create phase $phase_figures supply $supply_figures]]
    }
    write_report ic-[join $labels _][expr {$decks eq {phase supply} ? "" : "-[join $decks -]"}] $command [join $text "\n\n"]
}

# Part 3, mismatch: the mc deck at tt_mm and one seed, the nominal tt .ic
proc settling::part_seed {context} {
    variable reference
    variable mc_figures
    dict with context {}
    lassign [read_steady] steady source
    set corner tt
    set values [skew::kit::corner $corner]
    dict set values process [dict get $values process]_mm
    set seeded "[string trimright $parameters]\n.option seed=$seed\n"
    set keyed {}
    foreach count [list $reference 68] {
        lappend keyed [list [list cold $count] [job mc seed$seed/cold-$count $library $values \
            [dict get $values vdd] $cells [with_settle $seeded $count]]]
    }
    set labels [lmap variant $variants {label $variant $nodes}]
    foreach count [lsort -integer -decreasing $counts] {
        foreach variant $variants name $labels {
            set ic [ic_lines $steady $corner $variant $nodes $source]
            lappend keyed [list [list $name $count] [job mc seed$seed/ic-$name-$count $library \
                $values [dict get $values vdd] [with_ic $cells $ic] [with_settle $seeded $count]]]
        }
    }
    set table [run $keyed]
    set old [expr {[catch {load seed$seed} old] ? [dict create] : $old}]
    save seed$seed [dict merge $old $table]

    set references [dict create [list $corner mc] [dict get $table [list cold $reference]]]
    set text {}
    foreach variant [concat cold $labels] {
        set part [dict create]
        dict for {key result} $table {
            lassign $key which count
            if {$which eq $variant} {
                dict set part [list $corner mc $count] $result
            }
        }
        set shown_counts [lsort -integer [lmap key [dict keys $part] {lindex $key 2}]]
        lappend text [report "mc deck at tt_mm, seed $seed, $variant start, reference its own $reference-period\
            cold-start run" $part $references $corner $shown_counts mc [dict create mc $mc_figures]]
    }
    write_report seed$seed-[join $labels _] $command [join $text "\n\n"]
}

proc settling::list_option {options name check} {
    set value [dict get $options $name]
    foreach word $value {
        if {![{*}$check $word]} {
            skew::usage_error "-$name: \"$word\" is not allowed"
        }
    }
    return $value
}

proc settling::count {word} {
    return [expr {[string is integer -strict $word] && $word >= 0}]
}

proc settling::main {arguments} {
    variable repo
    variable limit
    variable codes
    variable nodes
    variable tail_nodes
    set usage "usage: settling.tcl NETLIST table|tail|tail_ic|ic|seed ?-corners LIST? ?-counts LIST? ?-codes LIST?\
        ?-variants LIST? ?-nodes LIST? ?-decks LIST? ?-periods N? ?-seed N? ?-reference N?\
        ?-deckset committed|study? ?-steady PATH? ?-jobs N? ?-build DIR?"
    set arguments [lassign $arguments netlist part]
    if {$netlist eq "" || $part ni {table tail tail_ic ic seed}} {
        skew::usage_error $usage
    }
    set defaults [dict create \
        table {counts {400 68 48 32 24 16 12} corners {tt ss_hot ff_cold}} \
        tail {corners {tt ss_hot ff_cold}} \
        tail_ic {corners {ss_hot tt} codes {0 7}} \
        ic {counts {24 16 12 8 4 2 0} corners {tt ss_hot ff_cold}} \
        seed {counts {24 16 12 8 4 2 0}}]
    set options [dict merge [dict create corners {tt ss_hot ff_cold} counts {} codes $codes variants {end mean low} \
        decks {phase supply} nodes $nodes periods 400 seed 3 reference 400 jobs $limit deckset committed steady "" \
        build [file join $repo build study settling]] [dict get $defaults $part]]
    foreach {word value} $arguments {
        set name [string range $word 1 end]
        if {[string index $word 0] ne "-" || ![dict exists $options $name]} {
            skew::usage_error "unknown option $word\n$usage"
        }
        dict set options $name $value
    }
    if {[llength $arguments] % 2} {
        skew::usage_error $usage
    }
    set counts [list_option $options counts settling::count]
    set chosen [list_option $options codes {string match {[0-7]}}]
    set variants [list_option $options variants {string match {[a-z]*}}]
    set started [dict get $options nodes]
    foreach node $started {
        if {$node ni $tail_nodes} {
            skew::usage_error "-nodes: $node is not one of [join $tail_nodes {, }]"
        }
    }
    set decks [dict get $options decks]
    if {$decks ni {phase supply {phase supply}}} {
        skew::usage_error "-decks takes phase, supply or both, in that order"
    }
    set corners [dict get $options corners]
    set periods [dict get $options periods]
    set seed [dict get $options seed]
    if {![count $periods] || $periods < 8 || $periods % 8 || ![count $seed]} {
        skew::usage_error "-periods must be a multiple of 8 and -seed a whole number"
    }
    set jobs [dict get $options jobs]
    if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 5} {
        skew::usage_error "-jobs must be 1 to 5"
    }
    set limit $jobs
    variable steady_path [dict get $options steady]
    if {$steady_path ne ""} {
        set steady_path [file normalize $steady_path]
    }
    variable deckset [dict get $options deckset]
    if {$deckset ni {committed study}} {
        skew::usage_error "-deckset takes committed or study"
    }
    variable reference [dict get $options reference]
    if {![count $reference]} {
        skew::usage_error "-reference must be a count"
    }

    set tail [file tail $netlist]
    if {![string match phase_shifter*.spice $tail]} {
        skew::usage_error "$netlist is not a phase_shifter netlist written by skew size"
    }
    set bench [file join [file dirname $netlist] [string map {phase_shifter phase_bench} $tail]]
    set cells [skew::read_text $netlist "the netlist"]
    set parameters [skew::read_text $bench "the bench parameters"]
    with_settle $parameters 0
    set ::env(SKEW_BUILD) [file normalize [dict get $options build]]
    set library [skew::kit::library sky130A]
    set command [join [lmap word [concat [list tclsh [shown [info script]] [shown $netlist] $part] $arguments] {
        expr {[string match "* *" $word] ? "'$word'" : $word}
    }]]
    foreach corner $corners {
        skew::kit::corner $corner
    }

    set context [dict create command $command library $library cells $cells parameters $parameters \
        corners $corners counts $counts codes $chosen variants $variants decks $decks nodes $started periods $periods \
        seed $seed]
    puts "$command\nloadavg at the start: [string trim [skew::read_text /proc/loadavg loadavg]]"
    part_$part $context
    puts "loadavg at the end: [string trim [skew::read_text /proc/loadavg loadavg]]"
}

if {[catch {settling::main $argv} message options]} {
    set code [lindex [dict get $options -errorcode] 1]
    puts stderr "settling: $message"
    if {$code ni {USAGE RUN}} {
        puts stderr [dict get $options -errorinfo]
    }
    exit [expr {$code eq "USAGE" ? 2 : 1}]
}
