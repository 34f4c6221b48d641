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

test size-args-6 {unknown topology, and the one not built yet, which the message does not offer} -body {
    lassign [size_run [size_build] -freq 1.25e9 -range 45 -bits 3 -vdd 1.8 -topology ladder] code output
    list [size_bad {-topology ladder is not a topology. Use miller.} -freq 1.25e9 -range 45 -bits 3 -vdd 1.8 -topology ladder] \
        [string match *direct* $output] \
        [size_bad {-topology direct is not built yet} -freq 1.25e9 -range 45 -bits 3 -vdd 1.8 -topology direct]
} -result {{2 1 1 0} 0 {2 1 1 0}}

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

test size-args-11 {a count past the span of the search, huge or just outside, is refused} -body {
    list [size_bad {-counts: sizing=99999999999999999999 is outside the search's 2 to 12} \
            {*}$::size_request -counts [string map {sizing=8 sizing=99999999999999999999} $::second_cut]] \
        [size_bad {-counts: sizing=13 is outside} {*}$::size_request -counts [string map {sizing=8 sizing=13} $::second_cut]] \
        [size_bad {-counts: sizing=1 is outside} {*}$::size_request -counts [string map {sizing=8 sizing=1} $::second_cut]] \
        [size_bad {-counts: bit2=10 is outside the search's 4 to 9} {*}$::size_request -counts [string map {bit2=4 bit2=10} $::second_cut]] \
        [size_bad {-counts: rf_segments=17 is outside the search's 1 to 16} \
            {*}$::size_request -counts [string map {rf_segments=8 rf_segments=17} $::second_cut]] \
        [size_bad {-counts: neutral=3 is outside} {*}$::size_request -counts [string map {neutral=0 neutral=3} $::second_cut]]
} -result {{2 1 1 0} {2 1 1 0} {2 1 1 0} {2 1 1 0} {2 1 1 0} {2 1 1 0}}

test size-args-12 {every count at the top of its span is taken} -body {
    set top {sizing=12 gain=6 cde=64 gates=2 input=6 output=4 rf_segments=16 neutral=2 bit0=2 bit1=4 bit2=9}
    lindex [size_run [size_build] {*}$::size_request -counts $top -tag top -predict-only] 0
} -result 0

test size-args-13 {an unbalanced brace, an unknown member named with the allowed ones, and a member given twice} -body {
    set open "\{gain=2"
    list [size_bad "-counts: \"$open\" is not one of sizing=N, gain=N, cde=N," \
            {*}$::size_request -counts [string map [list gain=2 $open] $::second_cut]] \
        [size_bad {is not one of sizing=N, gain=N, cde=N, gates=N, input=N, output=N, rf_segments=N, neutral=N, bit0=N, bit1=N, bit2=N} \
            {*}$::size_request -counts "$::second_cut speed=3"] \
        [size_bad {-counts gives sizing twice} {*}$::size_request -counts "$::second_cut sizing=7"]
} -result {{2 1 1 0} {2 1 1 0} {2 1 1 0}}

test size-args-14 {a frequency and a bit count that the benches do not run are refused before anything is written} -body {
    list [size_bad {-freq 1e30 is not supported} -freq 1e30 -range 45 -bits 3 -vdd 1.8 -topology miller -predict-only -tag fast] \
        [size_bad {-freq 1.26e9 is not supported} -freq 1.26e9 -range 45 -bits 3 -vdd 1.8 -topology miller] \
        [size_bad {-bits 2 is not supported} -freq 1.25e9 -range 45 -bits 2 -vdd 1.8 -topology miller] \
        [size_bad {-bits 4 is not supported} -freq 1.25e9 -range 45 -bits 4 -vdd 1.8 -topology miller]
} -result {{2 1 1 0} {2 1 1 0} {2 1 1 0} {2 1 1 0}}

test size-args-15 {prediction alone never writes the untagged outputs that make and signoff read} -body {
    size_bad {-predict-only needs a -tag} {*}$::size_request -counts $::second_cut -predict-only
} -result {2 1 1 0}

test size-args-16 {a tag that is not a plain word} -body {
    list [size_bad {-tag must be letters, digits and underscores} {*}$::size_request -tag ../up -predict-only] \
        [size_bad {-tag must be letters, digits and underscores} {*}$::size_request -tag "two words" -predict-only]
} -result {{2 1 1 0} {2 1 1 0}}

# The command in the JSON and the netlist, read back by a shell, gives the
# arguments it was run with.
test size-args-17 {the recorded command can be pasted back} -body {
    set build [size_build]
    set arguments [list {*}$::size_request -counts $::second_cut -tag pasted -predict-only]
    size_run $build {*}$arguments
    set command [dict get [json::json2dict [skew::read_text [file join $build size miller-pasted.json] json]] command]
    set words [split [exec sh -c "set -- $command\nprintf '%s\\n' \"\$@\""] \n]
    set header [lindex [split [skew::read_text [file join $build netlist phase_shifter-pasted.spice] netlist] \n] 1]
    list [string equal $words [list bin/skew size {*}$arguments]] [string equal $header "* command: $command"]
} -result {1 1}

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

test size-run-5 {a characterisation of another process, resistor level or kit is refused} -body {
    lmap {member value} {process ff res low kit other} {
        set build [size_build]
        set path [file join $build char ss_hot nfet_01v8_0.15.json]
        set text [skew::read_text $path json]
        if {![regsub "\"$member\" *: *\"\[^\"\]*\"" $text "\"$member\": \"$value\"" text]} {
            error "no $member in $path"
        }
        skew::write_atomic $path $text
        size_failure [size_run $build {*}$::size_request -counts $::second_cut -tag edited -predict-only] "is not for $member"
    }
} -result {{1 1 1 0} {1 1 1 0} {1 1 1 0}}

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
        [file exists [file join $build netlist phase_shifter-second.spice]] [dict get $values rests_on] \
        [lsort -unique [lmap row [dict get $values chosen rows] {dict get $row rests_on}]]
} -result {0 1 false 1 1 prediction predicted}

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
    size_run $build {*}$::size_request -counts $::second_cut -predict-only -tag second
    set path [file join $build netlist phase_shifter-second.spice]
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
    size_run $build {*}$::size_request -counts $::second_cut -predict-only -tag second
    set library [skew::kit::library sky130A]
    set folder [file join $build toggle]
    file mkdir $folder
    file copy [file join $::size_cases size_toggle.sp] [file join $folder deck.sp]
    file copy [file join $build netlist phase_shifter-second.spice] [file join $folder netlist.spice]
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

test size-pick-6 {fewer missed rows rank first whatever their margin, and equal counts by margin, in both orders} -body {
    set three [size_entry three {{a tt 1 2 min predicted} {b tt 1 2 min predicted} {c tt 1 2 min predicted}} -0.1 -0.1 0.1]
    set two [size_entry two {{fft_agreement tt 2.86 1 max simulated} {fft_agreement ss_hot 2.86 1 max simulated}} -1.86 -1.86 0.1]
    set near [size_entry near {{a tt 1 2 min predicted} {b tt 1 2 min predicted}} -0.2 -0.2 0.1]
    list [lmap entry [skew::size::rank [list $three $two $near]] {dict get $entry candidate}] \
        [lmap entry [skew::size::rank [list $near $two $three]] {dict get $entry candidate}]
} -result {{near two three} {near two three}}

# the predictor's largest current and y excursion over the codes, made-up
# node figures: by hand, code 0 draws (20 + 10) fF x 1.8 V + 10 fF x 1.8 V
# + 10 fF x 1 V + 10 fF x 1.8 V + 2 x 1 fF x 2.8 V = 105.6 fC and a crowbar
# of (2 x 0.1 + 3 x 0.2) mA x 0.2 ns / 2 = 80 fC, so 0.232 mA at 1.25 GHz;
# code 1 has 20 fF more bank, 2 x 20 fF x 2.8 V = 112 fC more, so 0.372 mA.
proc size_result {order} {
    set nodes {c_a 10e-15 c_out 20e-15 c_x1 10e-15 c_x2 10e-15 c_y 10e-15 c_bank 0.0 shield 1.0 cgd_gain 1e-15}
    set stall {x2 {0.4 1.4} top 1.8 bottom 0.0 rise {ramp 1e-10} fall {ramp 1e-10} over 0.05 under 0.3}
    set codes [list 0 [list $nodes $stall] 1 [list [dict replace $nodes c_bank 20e-15] [dict replace $stall over 0.2 under 0.1]]]
    if {$order eq "reversed"} {
        set codes [concat [lrange $codes 2 3] [lrange $codes 0 1]]
    }
    set result [dict create stage {gain {current 1e-4} output {current 2e-4}}]
    foreach {code pair} $codes {
        dict set result nodes $code [lindex $pair 0]
        dict set result stall $code [lindex $pair 1]
    }
    return $result
}

test size-pick-7 {the predicted supply current and y excursion are the largest over the codes, in both orders} -body {
    lmap order {given reversed} {
        set result [size_result $order]
        list [dict keys [dict get $result nodes]] \
            [format %.4f [expr {[skew::predict::supply_current {freq 1.25e9 vdd 1.8} {gain 2 output 3} $result] * 1e3}]] \
            [dict get [skew::predict::excursion $result] over] [dict get [skew::predict::excursion $result] under]
    }
} -result {{{0 1} 0.3720 0.2 0.3} {{1 0} 0.3720 0.2 0.3}}

# One corner of made-up figures that meets every row, with one change
proc size_missed {changes} {
    set values {mean {range 50 step_min 0.8 step_max 1.2} rise {range 50 step_min 0.8 step_max 1.2}
        current 1.0e-3 sensitivity {value 0.3} y_reach 1.0 excursion {over 0.1 under 0.1}}
    set figures [dict create candidate made_up range 45 target 46.9 settling 60e-9 \
        sigma {tt {mean 0.5 rise 0.5} ss_hot {mean 0.5 rise 0.5}} corners [dict create ff_cold $values]]
    foreach {path value} $changes {
        dict set figures {*}$path $value
    }
    dict set figures rows [skew::size::rows $figures]
    return [skew::size::missed_names [skew::size::judge $figures]]
}

test size-limit-3 {each row of the sizer just inside and just past its limit} -body {
    set found {}
    foreach {path inside past} {
        {corners ff_cold mean step_min} 0.501 0.499
        {corners ff_cold rise step_min} 0.501 0.499
        {corners ff_cold mean step_max} 1.499 1.501
        {corners ff_cold rise range} 46.91 46.89
        {corners ff_cold current} 1.499e-3 1.501e-3
        {corners ff_cold sensitivity value} 0.499 0.501
        {corners ff_cold y_reach} 0.901 0.899
        {corners ff_cold excursion over} 0.299 0.301
        {corners ff_cold excursion under} 0.299 0.301
        settling 74.9e-9 75.1e-9
        {sigma tt mean} 1.499 1.501
        {sigma tt rise} 1.499 1.501
        {sigma ss_hot mean} 1.499 1.501
        {sigma ss_hot rise} 1.499 1.501
    } {
        lappend found [list [size_missed [list $path $inside]] [size_missed [list $path $past]]]
    }
    set found
} -result {{{} {{step_min ff_cold}}} {{} {{step_min_rise ff_cold}}} {{} {{step_max ff_cold}}} {{} {{range_target_rise ff_cold}}} {{} {{supply_current ff_cold}}} {{} {{supply_sensitivity ff_cold}}} {{} {{y_reach ff_cold}}} {{} {{y_over_rail ff_cold}}} {{} {{y_under_rail ff_cold}}} {{} {{settling ss_hot}}} {{} {{mc_sigma tt}}} {{} {{mc_sigma_rise tt}}} {{} {{mc_sigma_ss ss_hot}}} {{} {{mc_sigma_ss_rise ss_hot}}}}

test size-limit-4 {the range just past the request misses it and the target, just past the target only the target} -body {
    list [size_missed {{corners ff_cold mean range} 44.99}] [size_missed {{corners ff_cold mean range} 45.01}] \
        [size_missed {{corners ff_cold mean range} 46.91}]
} -result {{{phase_range ff_cold} {range_target ff_cold}} {{range_target ff_cold}} {}}

test size-limit-5 {a limit given as a whole number still gives a fractional margin} -body {
    list [format %.4f [skew::size::slack {phase_range ff_cold 60 45 min predicted}]] \
        [format %.4f [skew::size::slack {phase_range ff_cold 44 45 min predicted}]] \
        [format %.4f [skew::size::slack {step_max ff_cold 1 2 max predicted}]]
} -result {0.3333 -0.0222 0.5000}

test size-steps-1 {a range that runs backwards gives negative steps, as the bench reads them} -body {
    set forward [skew::predict::steps {0 100e-12 1 110e-12 2 120e-12} 1.25e9]
    set backward [skew::predict::steps {0 120e-12 1 110e-12 2 100e-12} 1.25e9]
    lmap figures [list $forward $backward] {
        list [format %.2f [dict get $figures range]] [lmap step [dict get $figures steps] {format %.2f $step}] \
            [format %.2f [dict get $figures step_min]]
    }
} -result {{9.00 {1.00 1.00} 1.00} {-9.00 {-1.00 -1.00} -1.00}}

# Eq. 11 on made-up devices that mirror each other, so that the trip point is
# half of 1.8 V: (0.9 - 0.4) / (1.8 - 0.4)^2 = 0.2551 /V
test size-eq11-1 {the eq. 11 form against a hand calculation} -body {
    set device {kprime 5e-5 vt 0.4 lambda 0.1 w 1 l 0.15 cgd 0 cgs 0}
    format %.4f [skew::predict::eq11_form [dict create vdd 1.8 devices [dict create n $device p $device]]]
} -result 0.2551

# The hand calculation below follows the predictor's equations for the
# rising edge of code 111 against code 000, written out for the plan's second
# cut with a switch of negligible resistance, so that no shielding enters, and
# with 3 gain units, so that y reaches its rail before each edge (with 2 units
# and the drain junctions it stops at 1.61 V at code 111).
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

    # drain junctions of one unit, drawn areas and perimeters, mean of the two reads
    set cdb_unit 0.0
    foreach device [list $n $p] w {1.0 2.0} area {0.295 0.59} perimeter {2.59 4.59} {
        foreach bias {0 1} {
            set cdb_unit [expr {$cdb_unit + ([lindex [dict get $device cj_edge] $bias] * $w
                + [lindex [dict get $device cj] $bias] * $area + [lindex [dict get $device cjsw] $bias] * ($perimeter - $w)) / 2}]
        }
    }

    set c_x1 [expr {8 * (2 * $cgd_unit + $cdb_unit) + $wiring}]
    set c_out [expr {10e-15 + $wiring + 2 * (2 * $cgd_unit + $cdb_unit)}]
    set cde [expr {40 * $cmim}]
    set cgd_gain [expr {3 * $cgd_unit}]
    set shared_x2 [expr {3 * $cgs_unit + 7 * [dict get $units c_switch_a] + $wiring + 4 * [dict get $units c_segment]}]
    set shared_y [expr {2 * ($cgs_unit + 2 * $cgd_unit) + 3 * $cdb_unit + $wiring + 4 * [dict get $units c_segment]}]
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
        set current [expr {3 * [dict get $n kprime] / 2 / 0.15 * ($gate - [dict get $n vt]) ** 2 * (1 + [dict get $n lambda] * 0.75 * $vdd)}]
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
    set context $::size_context
    dict set context units r_switch 1e-3
    set hand [size_hand_shift $context]
    set predicted [dict get [skew::predict::shift $context [dict replace $::second_candidate gain 3]] rise]
    list [expr {abs($predicted / $hand - 1) < 0.05}] [expr {$hand > 20}]
} -result {1 1}

# One inverter unit's drain junction at tt from the recorded characterisation
# (fF, zero-bias read / half-supply read, c_edge W + cj AD + cjsw (PD - W)):
# NMOS 0.2500 + 1.3460 x 0.295 + 0.03673 x 1.59 = 0.7055 / 0.1401 + 0.9466 x
# 0.295 + 0.03668 x 1.59 = 0.4777, PMOS 0.2586 x 2 + 0.7377 x 0.59 + 0.09911 x
# 2.59 = 1.2091 / 0.1519 x 2 + 0.5487 x 0.59 + 0.07832 x 2.59 = 0.8303, so
# the means add to 0.5916 + 1.0197 = 1.611 fF.
test size-hand-3 {a unit's drain junction at tt against a hand calculation} -body {
    set stages [skew::predict::stage_figures $::size_context 1.8 1.8]
    lmap stage {input sizing gain output} {
        expr {abs([dict get $stages $stage cdb] / 1.611e-15 - 1) < 0.002}
    }
} -result {1 1 1 1}

test size-hand-4 {a context without the drawn drains or the junction reads fails} -body {
    set unread $::size_context
    dict set unread devices n cj {}
    list [catch {skew::predict::stage_figures [dict remove $::size_context drains] 1.8 1.8}] \
        [catch {skew::predict::stage_figures $unread 1.8 1.8}]
} -result {1 1}

# Pelgrom, on the second cut with 3 gain units as above: a stage of N unit
# fingers spreads its drain current by
# A / sqrt(N W L). The parts of the rising edge's shift that go as one over
# the gain NMOS current (the ramp at y, the output inverter's share of it and
# the wait for the kick where the bank's feed is below that current) move by
# that share.
test size-hand-2 {the predicted sigma against a hand calculation from the Pelgrom coefficients} -body {
    set context $::size_context
    dict set context units r_switch 1e-3
    set pelgrom {n {id 0.013} p {id 0.0085}}
    set candidate [dict replace $::second_candidate gain 3]
    set sigma [skew::predict::sigma $context $candidate $pelgrom]
    set terms [dict get $sigma terms]
    set sum 0.0
    dict for {stage polarities} $terms {
        dict for {polarity values} $polarities {
            set sum [expr {$sum + [dict get $values rise] ** 2}]
        }
    }

    # the gain NMOS term by hand
    set n [dict get $context devices n]
    set spread [expr {0.013 / sqrt(3 * 1.0 * 0.15)}]
    set result [skew::predict::delays $context $candidate]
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
} -result [list [format %.6g [expr {0.013 / sqrt(0.45) * 4.52868e-05}]] [format %.6g [expr {0.013 / sqrt(0.45) * 4.52868e-05}]] 1 1]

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

proc size_simulated {name {ss_hot {}} {change 40} {failed_at ""}
        {rows {{settling ss_hot 6e-8 7.5e-8 max predicted} {mc_sigma tt 0.5 1.5 max predicted}}}} {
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
    set predicted [dict create candidate $name range 45 target 46.9 rows $rows]
    return [skew::size::simulated {bits 3 freq 1.25e9} $predicted $runs]
}

# The drawn drains of the stages, read from the leaf schematics in a folder
proc size_drains {changes} {
    set folder [tcltest::makeDirectory size_drains_[incr ::size_drain_runs]]
    foreach path [glob -directory [file join $::project cells] *.spice] {
        set text [skew::read_text $path "a leaf schematic"]
        if {[file rootname [file tail $path]] eq "gain_inverter"} {
            set text [string map $changes $text]
        }
        skew::write_atomic [file join $folder [file tail $path]] $text
    }
    set saved $skew::size::cells
    set skew::size::cells $folder
    try {
        set code [catch {skew::size::drains} result]
    } finally {
        set skew::size::cells $saved
    }
    return [list $code $result]
}

test size-drains-1 {the drawn drains of every stage come from the leaf schematics} -body {
    lassign [size_drains {}] code drains
    list $code [dict get $drains gain] [dict get $drains output]
} -result {0 {n {1 0.295 2.59} p {2 0.59 4.59}} {n {1 0.295 2.59} p {2 0.59 4.59}}}

test size-drains-2 {a schematic without a drain area, with a garbled one or with two devices on Y fails} -body {
    list [size_drains {" ad=0.295" ""}] [size_drains {ad=0.295 ad=0.29x}] \
        [size_drains {".ends" "XMN2 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.295 as=0.265 pd=2.59 ps=2.53\n.ends"}]
} -match glob -result {{1 {*gain_inverter.spice gives no ad for the sky130_fd_pr__nfet_01v8 on Y. Run make cells.}} {1 {*gain_inverter.spice gives no ad for the sky130_fd_pr__nfet_01v8 on Y. Run make cells.}} {1 {*gain_inverter.spice has 2 sky130_fd_pr__nfet_01v8 devices on Y, where the predictor needs 1}}}

# Ranked candidates named by their rank and predicted limiting stage at tt
proc size_ranked {stages} {
    set ranked {}
    set index 0
    foreach stage $stages {
        lappend ranked [dict create name [string index $stage 0][incr index] corners [dict create tt [dict create limit $stage]]]
    }
    return $ranked
}

proc size_picked {stages count} {
    lmap figures [skew::size::confirm_pick [size_ranked $stages] $count] {dict get $figures name}
}

test size-pick-7 {the confirmation takes the best of each limiting stage, sizing-limited first or gain-limited first} -body {
    list [size_picked {sizing sizing sizing gain gain} 3] [size_picked {gain gain gain sizing} 3] \
        [size_picked {gain gain gain gain} 3] [size_picked {sizing gain} 3] [size_picked {sizing sizing gain} 1]
} -result {{s1 s2 g4} {g1 g2 s4} {g1 g2 g3} {s1 g2} s1}

test size-pick-8 {a ranked candidate without its limiting stage fails the pick} -body {
    catch {skew::size::confirm_pick [list {name x corners {tt {}}}] 3}
} -result 1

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

# The predicted rows: a sensitivity at tt and a y reach at ss_hot that the
# bench does not run, and a step at ss_hot that the bench gives as 1.2 LSB.
test size-confirm-10 {rows the bench does not give stay judged on prediction, and the bench's figure replaces the rest} -body {
    set figures [size_simulated predicted {} 40 "" {
        {supply_sensitivity tt 0.9 0.5 max predicted} {y_reach ss_hot 0.4 0.9 min predicted}
        {step_max ss_hot 1.6 1.5 max predicted} {settling ss_hot 6e-8 7.5e-8 max predicted}}]
    set rows [dict get $figures rows]
    list [skew::size::missed_names $figures] \
        [lmap row $rows {expr {[lrange $row 0 1] eq {step_max ss_hot} ? [lrange $row 2 end] : [continue]}}] \
        [skew::size::rests_on $rows] [skew::size::rests_on [lrange $rows 0 0]]
} -result {{{supply_sensitivity tt} {y_reach ss_hot}} {{1.2 1.5 max simulated}} {simulation and prediction} simulation}

# The sizer with tests/cases/fake_ngspice_phase in place of ngspice for the
# phase bench; the other decks run in ngspice itself.
proc size_fake {build environment args} {
    lassign [run_child [list SKEW_BUILD $build PATH [file join $::size_cases fake_ngspice_phase]:$::env(PATH) \
        SKEW_REAL_NGSPICE [auto_execok ngspice] SKEW_FAKE_LOG [file join $::size_cases phase_recorded.out] \
        SKEW_FAKE_FAIL none {*}$environment] [info nameofexecutable] $::skew_program size {*}$::size_request {*}$args] \
        code output
    regsub {\n?child process exited abnormally$} $output "" output
    return [list $code $output]
}

set ::second_runs size-confirm-input4_sizing8_gain2_output2_cde40_rf8_bank1-2-4_gates1_neutral0_wiring10f

test size-confirm-5 {a bench run that fails stops the sizer with the run's folder, and writes nothing} -body {
    set build [size_build]
    lassign [size_fake $build [list SKEW_FAKE_FAIL $::second_runs-ss_hot_low] -counts $::second_cut -tag broken] code output
    list $code [llength [split [string trim $output] \n]] [string match "*ngspice exited with 3*" $output] \
        [string match "*[file join $build run $::second_runs-ss_hot_low]*" $output] [size_outputs $build]
} -result {1 1 1 1 0}

# The runs with the supplies up and down move the recorded rising delays
# by 20 ps and the falling ones by 30 ps over the 100 mV between them, and
# code 101's falling delay by 45 ps, so 0.45 ps/mV there by hand.
proc size_shifted_log {name sign} {
    set text [skew::read_text [file join $::size_cases phase_recorded.out] "the recorded log"]
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^delay_(rise|fall)_(\d)_ps = (\S+)$} $line -> edge code value]} {
            set change [expr {$edge eq "rise" ? 10.0 : ($code == 5 ? 22.5 : 15.0)}]
            set line [format "delay_%s_%d_ps = %.6g" $edge $code [expr {$value + $sign * $change}]]
        }
        lappend lines $line
    }
    set path [file join [tcltest::makeDirectory size_logs] $name.out]
    skew::write_atomic $path [join $lines \n]
    return $path
}

test size-confirm-6 {recorded bench figures reach the report and the JSON, each row marked with what it rests on} -body {
    set build [size_build]
    lassign [size_fake $build [list SKEW_FAKE_HIGH [size_shifted_log high 1] SKEW_FAKE_LOW [size_shifted_log low -1]] \
        -counts $::second_cut -tag recorded] code output
    set values [json::json2dict [skew::read_text [file join $build size miller-recorded.json] json]]
    set bases {}
    foreach row [dict get $values chosen rows] {
        dict set bases "[dict get $row row] [dict get $row corner]" [dict get $row rests_on]
    }
    set simulated [dict get $values chosen simulated]
    list $code [dict get $values rests_on] [dict get $simulated corners tt mean range_deg] \
        [dict get $simulated corners tt rise range_deg] [dict get $simulated sensitivity_ps_per_mv] \
        [dict get $simulated sensitivity_code] [dict get $simulated sensitivity_edge] \
        [lmap key {{phase_range ff_cold} {fft_agreement tt} {supply_sensitivity ss_hot} {supply_sensitivity tt}
            {supply_sensitivity ff_cold} {y_reach ss_hot} {y_under_rail tt} {settling ss_hot} {mc_sigma_ss_rise ss_hot}} {
            dict get $bases $key
        }] \
        [string match "*phase from code 0, deg, predicted / simulated*" $output] \
        [string match "*resting on prediction alone, because the phase bench does not give them:*supply_sensitivity tt*" $output] \
        [file exists [file join $build netlist phase_bench-recorded.spice]]
} -result {0 {simulation and prediction} 70.875 63.000 0.4500 101 fall {simulated simulated simulated predicted predicted predicted simulated predicted predicted} 1 1 1}

# Run folders carry the design, so a tagged run of another candidate leaves
# the folders that an earlier choice names as they were.
test size-confirm-9 {a run of another candidate keeps the run folders of the first} -body {
    set build [size_build]
    size_fake $build {} -counts $::second_cut
    set before [skew::read_text [file join $build run $::second_runs-tt cells.spice] "the first run's netlist"]
    set other [string map {sizing=8 sizing=6} $::second_cut]
    lassign [size_fake $build {} -counts $other -tag other] code
    set values [json::json2dict [skew::read_text [file join $build size miller.json] json]]
    set folder [dict get $values chosen simulated corners tt run]
    list $code [file tail $folder] \
        [string equal $before [skew::read_text [file join $build run $::second_runs-tt cells.spice] "the first run's netlist"]] \
        [file isdirectory [file join $build run [string map {sizing8 sizing6} $::second_runs]-tt]]
} -result [list 0 $::second_runs-tt 1 1]

# The design that make size chose before the leaf schematics carried their
# junctions. With them, the phase bench gives y 0.124 V over VDDA and 0.160 V
# under VSS at tt, and 0.153 V and 0.190 V at ff_cold (skew size -counts of
# this design -tag old_choice, runs
# size-confirm-input3_sizing7_gain6_output4_cde64_rf2_bank2-4-8_gates1_neutral0_wiring10f-tt
# and -ff_cold), largest at the top codes. The predictor's excursion is held
# to those within 0.1 V.
test size-y-1 {the predicted y excursion against the phase bench at tt and ff_cold} -body {
    set build [size_build]
    set candidate {sizing 7 gain 6 cde 64 gates 1 input 3 output 4 rf_segments 2 neutral 0 bits {2 4 8}}
    set request {freq 1.25e9 range 45 bits 3 vdd 1.8 topology miller wiring 10e-15 kit sky130A tag ""}
    set ::env(SKEW_BUILD) $build
    try {
        set contexts [skew::size::contexts [skew::kit::library sky130A] [skew::kit::corners] $request]
    } finally {
        unset ::env(SKEW_BUILD)
    }
    set found {}
    foreach {corner over under} {tt 0.124 0.160 ff_cold 0.153 0.190} {
        set excursion [dict get [skew::predict::corner_figures [dict get $contexts $corner] $candidate] excursion]
        puts [format "y excursion %s: predicted %.3f / %.3f V, phase bench %.3f / %.3f V" $corner \
            [dict get $excursion over] [dict get $excursion under] $over $under]
        lappend found [expr {abs([dict get $excursion over] - $over) <= 0.1}] [expr {abs([dict get $excursion under] - $under) <= 0.1}]
    }
    set found
} -result {1 1 1 1}

# The choice of make size before the leaf junctions, run at ss_hot with both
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
