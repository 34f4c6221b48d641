# skew characterise -mismatch

lappend auto_path [file join $::project lib]
package require skew

set ::mismatch_program [file join $::project bin skew]
set ::mismatch_cases [file join $::project tests cases]

# Returns {exit-code output build-folder}, with the line Tcl's exec adds taken off
proc mismatch_skew {environment args} {
    set build [tcltest::makeDirectory mismatch_build_[incr ::mismatch_runs]]
    lassign [run_child [list SKEW_BUILD $build {*}$environment] [info nameofexecutable] $::mismatch_program {*}$args] \
        code output
    regsub {\n?child process exited abnormally$} $output "" output
    return [list $code $output $build]
}

proc mismatch_files {folder} {
    set found {}
    foreach entry [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $entry]} {
            lappend found {*}[mismatch_files $entry]
        } else {
            lappend found $entry
        }
    }
    return $found
}

# exit code, line count, whether the output holds the text, and files under build/char
proc mismatch_failure {result text} {
    lassign $result code output build
    return [list $code [llength [split [string trim $output] \n]] [string match *$text* $output] \
        [llength [mismatch_files [file join $build char]]]]
}

proc mismatch_json {path} {
    return [json::json2dict [skew::read_text $path "the characterisation"]]
}

# Runs a proc of the tool with SKEW_BUILD pointing at the given folder
proc mismatch_in_build {build script} {
    set saved [expr {[info exists ::env(SKEW_BUILD)] ? [list $::env(SKEW_BUILD)] : {}}]
    set ::env(SKEW_BUILD) $build
    try {
        set code [catch {uplevel #0 $script} result options]
    } finally {
        if {[llength $saved]} {
            set ::env(SKEW_BUILD) [lindex $saved 0]
        } else {
            unset ::env(SKEW_BUILD)
        }
    }
    return [list $code $result [expr {$code == 0 ? "" : [dict get $options -errorcode]}]]
}

# bad arguments: exit 2, one line, nothing written
test mismatch-args-1 {-mismatch with a value after it} -body {
    mismatch_failure [mismatch_skew {} characterise -corner tt -dev nfet_01v8 -L 0.15 -mismatch 1] {unexpected argument "1"}
} -result {2 1 1 0}

test mismatch-args-2 {-mismatch=0, which cmdline would take as the flag} -body {
    list [mismatch_failure [mismatch_skew {} characterise -corner tt -dev nfet_01v8 -L 0.15 -mismatch=0] {-mismatch takes no value}] \
        [mismatch_failure [mismatch_skew {} characterise -corner tt -dev nfet_01v8 -L 0.15 -mismatch=1] {-mismatch takes no value}]
} -result {{2 1 1 0} {2 1 1 0}}

test mismatch-args-3 {-mismatch given twice} -body {
    mismatch_failure [mismatch_skew {} characterise -corner tt -dev nfet_01v8 -L 0.15 -mismatch -mismatch] {-mismatch given twice}
} -result {2 1 1 0}

# The recorded log of a nominal run, with every mismatch sample the same, stands
# in for ngspice in every seed's run.
proc mismatch_fake {log args} {
    set path "[file join $::mismatch_cases fake_ngspice]:$::env(PATH)"
    return [mismatch_skew [list PATH $path SKEW_FAKE_LOG [file join $::mismatch_cases $log]] \
        characterise -corner tt -dev nfet_01v8 -L 0.15 {*}$args]
}

test mismatch-run-1 {without -mismatch the file holds the nominal members and the drain junction, and no mismatch member} -body {
    lassign [mismatch_fake mismatch_flat.out] code output build
    list $code [dict keys [mismatch_json [file join $build char tt nfet_01v8_0.15.json]]]
} -result {0 {device polarity kit corner process res cap vdd_v temp_c w_um l_um kprime_a_per_v2 vt_v lambda_per_v cgd_f_per_um cgs_f_per_um square_law_vgs_window_v square_law_vds_v square_law_residual output_slope_vds_window_v output_slope_vgs_v output_slope_residual capacitance_bias_v junction_bias_v cj_f_per_um2 cjsw_f_per_um cj_gate_edge_f_per_um run}}

test mismatch-run-2 {samples without spread fail the run and write nothing} -body {
    mismatch_failure [mismatch_fake mismatch_flat.out -mismatch] {below the 1e-4 V um of a section that draws mismatch}
} -result {1 1 1 0}

# The Pelgrom fit on numbers given directly
test mismatch-fit-1 {sigmas that follow the Pelgrom law give its coefficient} -body {
    set fit [skew::characterise::pelgrom {0.15 0.6} [list [expr {0.008 / sqrt(0.15)}] [expr {0.008 / sqrt(0.6)}]] "sigma VT"]
    list [format %.6g [dict get $fit coefficient]] [expr {[dict get $fit residual] < 1e-12}]
} -result {0.008 1}

test mismatch-fit-2 {unequal sigmas give the same fit in both orders} -body {
    set forward [skew::characterise::pelgrom {0.15 0.6} {0.040 0.019} "sigma VT"]
    set backward [skew::characterise::pelgrom {0.6 0.15} {0.019 0.040} "sigma VT"]
    list [format %.6g [dict get $forward coefficient]] [format %.6g [dict get $backward coefficient]] \
        [format %.4f [dict get $forward residual]] [format %.4f [dict get $backward residual]]
} -result {0.015337 0.015337 0.0421 0.0421}

# The sigma at the larger area pushed by a factor; the factor that just fails is
# found by bisection and checked from either side, in both orders.
proc mismatch_pushed {factor order} {
    set areas {0.15 0.6}
    set sigmas [list [expr {0.01 / sqrt(0.15)}] [expr {0.01 / sqrt(0.6) * $factor}]]
    if {$order eq "backward"} {
        set areas [lreverse $areas]
        set sigmas [lreverse $sigmas]
    }
    return [skew::characterise::pelgrom $areas $sigmas "sigma VT"]
}

proc mismatch_edge {} {
    set inside 1.0
    set outside 2.0
    for {set step 0} {$step < 50} {incr step} {
        set middle [expr {($inside + $outside) / 2}]
        if {[catch {mismatch_pushed $middle forward}]} {
            set outside $middle
        } else {
            set inside $middle
        }
    }
    return [list $inside $outside]
}

foreach order {forward backward} {
    test mismatch-fit-3-$order "the residual passes just inside its limit and fails just past it ($order)" -body {
        lassign [mismatch_edge] inside outside
        set passed [mismatch_pushed [expr {1 + ($inside - 1) * 0.999}] $order]
        set code [catch {mismatch_pushed [expr {1 + ($outside - 1) * 1.001}] $order} message]
        list [expr {abs([dict get $passed residual] - 0.2) < 0.001}] $code \
            [string match {the Pelgrom fit of sigma VT misses the sigma at 0.6 um2 by 20.0%, more than the 20% allowed} $message]
    } -result {1 1 1}
}

test mismatch-fit-4 {a sigma just below zero is refused, and sigmas of zero give a coefficient of zero} -body {
    list [catch {skew::characterise::pelgrom {0.15 0.6} {0.01 -1e-15} "sigma k'"} message] $message \
        [dict get [skew::characterise::pelgrom {0.15 0.6} {0.0 0.0} "sigma k'"] coefficient]
} -result {1 {the Pelgrom fit of sigma k' needs sigmas that are not negative, not -1e-15} 0.0}

test mismatch-fit-5 {one area twice, or an area of zero} -body {
    list [catch {skew::characterise::pelgrom {0.15 0.15} {0.04 0.04} "sigma VT"} message] $message \
        [catch {skew::characterise::pelgrom {0.15 0.0} {0.04 0.02} "sigma VT"} message] $message
} -result {1 {the Pelgrom fit of sigma VT needs at least 2 different areas, not 1} 1 {the Pelgrom fit of sigma VT needs positive areas, not 0.0}}

test mismatch-fit-6 {the VT floor holds at 1e-4 V um and fails just below it} -body {
    list [catch {skew::characterise::check_pelgrom_vt 1e-4 "the samples"}] \
        [catch {skew::characterise::check_pelgrom_vt 0.99999e-4 "the samples"}]
} -result {0 1}

# Both devices at tt through ngspice. The kit varies VT only, with an
# independent draw per instance (continuous/models_global.spice and
# continuous/models_fet.spice), so one finger's sigma follows from sw_mm_vth0:
#   nfet 3.356e-3 / sqrt(W L) (0.008*8/L + 0.992) (0.035*7/W + 0.965) (0.001*56/(W L) + 0.999)
#   pfet 5.856e-3 / sqrt(W L)
# With 256 samples per area a sigma carries a sampling error of
# 1 / sqrt(2 * 255), 4.4%. The bar of 15% is 3.4 of those and still catches a
# factor of sqrt(2) either way (-29% or +41%).
set ::mismatch_kit {
    nfet_01v8 {1.0 {3.356e-3 / sqrt(1.0 * 0.15) * (0.008 * 8 / 0.15 + 0.992) * (0.035 * 7 / 1.0 + 0.965) * (0.001 * 56 / (1.0 * 0.15) + 0.999)}}
    pfet_01v8 {2.0 {5.856e-3 / sqrt(2.0 * 0.15)}}
}

foreach device {nfet_01v8 pfet_01v8} {
    lassign [mismatch_skew {} characterise -corner tt -dev $device -L 0.15 -mismatch] code output build
    if {$code != 0} {
        error "characterise -mismatch failed: $output"
    }
    set ::mismatch_fits($device) [mismatch_json [file join $build char tt ${device}_0.15.json]]
    set ::mismatch_builds($device) $build
    lassign [dict get $::mismatch_kit $device] width formula
    set hand [expr $formula]
    set sampled [lindex [dict get $::mismatch_fits($device) mismatch_sigma_vt_v] 0]
    puts [format "mismatch tt %-9s one finger: sigma VT %.4g mV, kit by hand %.4g mV, ratio %.3f" \
        $device [expr {$sampled * 1e3}] [expr {$hand * 1e3}] [expr {$sampled / $hand}]]

    test mismatch-kit-$device "tt $device: sigma VT of one finger against the kit by hand" -body {
        expr {abs($sampled - $hand) <= 0.15 * $hand}
    } -result 1
}

test mismatch-run-3 {with -mismatch the file carries the drain junction too, ahead of the mismatch members} -body {
    lmap device {nfet_01v8 pfet_01v8} {
        set keys [dict keys $::mismatch_fits($device)]
        list [lrange $keys [lsearch $keys junction_bias_v] [lsearch $keys mismatch_seeds]] \
            [llength [dict get $::mismatch_fits($device) cj_f_per_um2]]
    }
} -result {{{junction_bias_v cj_f_per_um2 cjsw_f_per_um cj_gate_edge_f_per_um run mismatch_seeds} 2} {{junction_bias_v cj_f_per_um2 cjsw_f_per_um cj_gate_edge_f_per_um run mismatch_seeds} 2}}

test mismatch-kit-seeds {every seed has its own deck, and the fingers are instances without m=} -body {
    set folder [dict get $::mismatch_fits(nfet_01v8) mismatch_run]
    set found {}
    foreach seed {1 2 3 4 5 6 7 8} {
        set deck [skew::read_text [file join $folder seed-$seed deck.sp] "a mismatch deck"]
        lappend found [regexp -line "^\\.option seed=$seed\$" $deck] [llength [regexp -all -line -inline {^x_one_} $deck]] \
            [llength [regexp -all -line -inline {^x_four_} $deck]] [regexp -nocase {\sm\s*=} $deck]
    }
    list [dict get $::mismatch_fits(nfet_01v8) mismatch_seeds] [dict get $::mismatch_fits(nfet_01v8) mismatch_samples] \
        [dict get $::mismatch_fits(nfet_01v8) mismatch_areas_um2] [lsort -unique [lmap {a b c d} $found {list $a $b $c $d}]]
} -result {{1 2 3 4 5 6 7 8} 256 {0.15 0.6} {{1 32 128 0}}}

# The reader against edited copies of the tt nfet file. Each edit is a regsub
# pair that must match.
proc mismatch_read {edits} {
    set text [skew::read_text [file join $::mismatch_builds(nfet_01v8) char tt nfet_01v8_0.15.json] "the good characterisation"]
    foreach {pattern replacement} $edits {
        if {![regsub $pattern $text $replacement text]} {
            error "no $pattern in the good characterisation"
        }
    }
    set build [tcltest::makeDirectory mismatch_build_edited_[incr ::mismatch_runs]]
    skew::write_atomic [file join $build char tt nfet_01v8_0.15.json] $text
    return [mismatch_in_build $build {skew::characterise::mismatch tt nfet_01v8 0.15 sky130A}]
}

test mismatch-read-1 {the good file reads back} -body {
    lassign [mismatch_read {}] code result
    list $code [dict keys $result] [dict get $result samples] \
        [expr {[dict get $result pelgrom_vt_v_um] == [dict get $::mismatch_fits(nfet_01v8) pelgrom_vt_v_um]}]
} -result {0 {pelgrom_vt_v_um pelgrom_k_um samples correlation pelgrom_id_um} 256 1}

test mismatch-read-2 {a k' coefficient of zero is accepted, and so is a VT coefficient at the floor} -body {
    lindex [mismatch_read {{"pelgrom_k_um" *: [^,]+} {"pelgrom_k_um" : 0}
        {"pelgrom_vt_v_um" *: [^,]+} {"pelgrom_vt_v_um" : 0.0001}}] 0
} -result 0

foreach {number description edits text} {
    3 {a missing VT coefficient}
        {{"pelgrom_vt_v_um" *: [^,]+,} {}} {has no pelgrom_vt_v_um.}
    4 {a missing run folder}
        {{,\s*"mismatch_run" *: "[^"]*"} {}} {has no mismatch_run.}
    5 {a coefficient written as a string}
        {{"pelgrom_k_um" *: ([^,]+)} {"pelgrom_k_um" : "\1"}} {gives pelgrom_k_um as "0.00}
    6 {a negative k' coefficient}
        {{"pelgrom_k_um" *: [^,]+} {"pelgrom_k_um" : -0.001}} {gives pelgrom_k_um as -0.001, which must not be negative.}
    7 {a VT coefficient of zero}
        {{"pelgrom_vt_v_um" *: [^,]+} {"pelgrom_vt_v_um" : 0}} {gives pelgrom_vt_v_um as 0, which must be positive.}
    8 {a VT coefficient just below the floor}
        {{"pelgrom_vt_v_um" *: [^,]+} {"pelgrom_vt_v_um" : 0.0000999}} {below the 1e-4 V um}
    9 {a seed given twice}
        {{"mismatch_seeds" *: \[[^]]*\]} {"mismatch_seeds" : [1,2,3,4,5,6,7,7]}} {must be distinct whole numbers.}
    10 {a seed that is not a whole number}
        {{"mismatch_seeds" *: \[[^]]*\]} {"mismatch_seeds" : [1,2,3,4,5,6,7,8.5]}} {must be distinct whole numbers.}
    11 {a seed written as a string}
        {{"mismatch_seeds" *: \[[^]]*\]} {"mismatch_seeds" : [1,2,3,4,5,6,7,"8"]}} {is not an array of numbers.}
    12 {the seeds as one string}
        {{"mismatch_seeds" *: \[[^]]*\]} {"mismatch_seeds" : "1 2 3 4 5 6 7 8"}} {is not an array of numbers.}
    13 {no seeds}
        {{"mismatch_seeds" *: \[[^]]*\]} {"mismatch_seeds" : []}} {must be distinct whole numbers.}
    14 {a sample count that the seeds do not share}
        {{"mismatch_samples" *: [^,]+} {"mismatch_samples" : 257}} {257 samples for 8 seeds}
    15 {a sample count written as a decimal}
        {{"mismatch_samples" *: [^,]+} {"mismatch_samples" : 256.0}} {must be a whole number of 2 or more.}
    16 {a third sigma}
        {{"mismatch_sigma_vt_v" *: \[([^]]*)\]} {"mismatch_sigma_vt_v" : [\1,0.01]}} {where it needs 2 numbers.}
    17 {a negative sigma of k'}
        {{"mismatch_sigma_k_rel" *: \[[^,]*,} {"mismatch_sigma_k_rel" : [-0.01,}} {where none may be negative.}
    18 {an area for other fingers}
        {{"mismatch_areas_um2" *: \[[^]]*\]} {"mismatch_areas_um2" : [0.15,0.45]}} {where 4 fingers need 0.6.}
    19 {a plain characterisation without -mismatch}
        {{,\s*"mismatch_seeds".*\}} "\n\}"} {has no pelgrom_vt_v_um.}
    20 {a correlation just past 1}
        {{"mismatch_correlation" *: \[[^,]*,} {"mismatch_correlation" : [1.0001,}} {where each must lie from -1 to 1.}
    22 {a missing current coefficient}
        {{"pelgrom_id_um" *: [^,]+,} {}} {has no pelgrom_id_um.}
    23 {a current coefficient of zero}
        {{"pelgrom_id_um" *: [^,]+} {"pelgrom_id_um" : 0}} {gives pelgrom_id_um as 0, which must be positive.}
    24 {a current sigma missing at one area}
        {{"mismatch_sigma_id_rel" *: \[[^,]*,} {"mismatch_sigma_id_rel" : [}} {where it needs 2 numbers.}
    21 {a missing correlation}
        {{"mismatch_correlation" *: \[[^]]*\],} {}} {has no mismatch_correlation.}
} {
    test mismatch-read-$number "the reader refuses $description" -body [list apply {{edits text} {
        lassign [mismatch_read $edits] code message errorcode
        list $code $errorcode [llength [split $message \n]] [string match "*Run make char." $message] \
            [string match *[string map {* \\* ? \\? [ \\[} $text]* $message] $message
    }} $edits $text] -match glob -result {1 {SKEW RUN} 1 1 1 *}
}
