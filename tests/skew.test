# skew: arguments, the ngspice runner, the fits and the characterisation against a second read

lappend auto_path [file join $::project lib]
package require skew

set ::skew_program [file join $::project bin skew]
set ::cases [file join $::project tests cases]

# Tcl's exec adds its own line when a child exits non-zero
proc exited {output} {
    regsub {\n?child process exited abnormally$} $output "" output
    return $output
}

# A fresh build folder per call; returns {exit-code output build-folder}
proc run_skew {environment args} {
    set build [tcltest::makeDirectory skew_build_[incr ::skew_runs]]
    lassign [run_child [list SKEW_BUILD $build {*}$environment] [info nameofexecutable] $::skew_program {*}$args] code output
    return [list $code [exited $output] $build]
}

proc files_under {folder} {
    set found {}
    foreach entry [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $entry]} {
            lappend found {*}[files_under $entry]
        } else {
            lappend found $entry
        }
    }
    return $found
}

# exit code, line count, whether the line holds the text, and files left in the build folder
proc failure {result text {folder {}}} {
    lassign $result code output build
    set lines [llength [split [string trim $output] \n]]
    set left [llength [files_under [file join $build {*}$folder]]]
    return [list $code $lines [string match *$text* $output] $left]
}

proc read_json {path} {
    return [json::json2dict [skew::read_text $path "the characterisation"]]
}

proc characterise {args} {
    return [run_skew {} characterise {*}$args]
}

# bad arguments: exit 2, one line naming the argument, nothing written
test skew-args-1 {no command} -body {
    lrange [failure [run_skew {}] usage] 0 2
} -result {2 1 1}

test skew-args-2 {unknown command} -body {
    failure [run_skew {} charactrise -corner tt] charactrise
} -result {2 1 1 0}

test skew-args-3 {unknown option} -body {
    failure [characterise -corner tt -dev nfet_01v8 -L 0.15 -temp 27] {-temp}
} -result {2 1 1 0}

test skew-args-4 {option without a value} -body {
    failure [characterise -corner tt -dev nfet_01v8 -L] {"L" requires an argument}
} -result {2 1 1 0}

test skew-args-5 {missing device} -body {
    failure [characterise -corner tt -L 0.15] {-dev is required}
} -result {2 1 1 0}

test skew-args-6 {unknown device} -body {
    failure [characterise -corner tt -dev nodev -L 0.15] {-dev nodev}
} -result {2 1 1 0}

test skew-args-7 {a kit corner that the specification does not hold} -body {
    failure [characterise -corner fs -dev nfet_01v8 -L 0.15] {-corner fs}
} -result {2 1 1 0}

test skew-args-8 {length not a number} -body {
    failure [characterise -corner tt -dev nfet_01v8 -L short] {-L must be a positive number}
} -result {2 1 1 0}

test skew-args-9 {negative length} -body {
    failure [characterise -corner tt -dev nfet_01v8 -L -0.15] {-L must be a positive number}
} -result {2 1 1 0}

test skew-args-16 {length that is not a finite number} -body {
    list [failure [characterise -corner tt -dev nfet_01v8 -L nan] {-L must be a positive number}] \
        [failure [characterise -corner tt -dev nfet_01v8 -L inf] {-L must be a positive number}]
} -result {{2 1 1 0} {2 1 1 0}}

test skew-args-10 {length below the shortest model bin} -body {
    failure [characterise -corner tt -dev nfet_01v8 -L 0.149] {-L 0.149 is outside the models}
} -result {2 1 1 0}

test skew-args-11 {length at the exclusive end of the longest bin} -body {
    failure [characterise -corner tt -dev pfet_01v8 -L 20.2] {-L 20.2 is outside the models}
} -result {2 1 1 0}

test skew-args-12 {made-up kit} -body {
    failure [characterise -corner tt -dev nfet_01v8 -L 0.15 -kit nokit] {-kit nokit is not a kit}
} -result {2 1 1 0}

test skew-args-13 {no PDK_ROOT} -body {
    set build [tcltest::makeDirectory skew_build_nopdk]
    lassign [run_child [list SKEW_BUILD $build] env -u PDK_ROOT [info nameofexecutable] $::skew_program \
        characterise -corner tt -dev nfet_01v8 -L 0.15] code output
    failure [list $code [exited $output] $build] {PDK_ROOT is not set}
} -result {2 1 1 0}

test skew-args-14 {stray argument} -body {
    failure [characterise -corner tt -dev nfet_01v8 -L 0.15 extra] {unexpected argument "extra"}
} -result {2 1 1 0}

test skew-args-15 {option given twice} -body {
    failure [characterise -corner tt -corner ss_hot -dev nfet_01v8 -L 0.15] {-corner given twice}
} -result {2 1 1 0}

# failed runs: exit 1, one line naming the run folder, no characterisation written
proc fake_ngspice {log {status 0}} {
    set path "[file join $::cases fake_ngspice]:$::env(PATH)"
    return [run_skew [list PATH $path SKEW_FAKE_LOG [file join $::cases $log] SKEW_FAKE_STATUS $status] \
        characterise -corner tt -dev nfet_01v8 -L 0.15]
}

test skew-run-1 {ngspice missing from PATH} -body {
    set folder [tcltest::makeDirectory path_without_ngspice]
    lassign [run_skew [list PATH $folder] characterise -corner tt -dev nfet_01v8 -L 0.15] code output build
    failure [list $code $output $build] {ngspice is not on PATH}
} -result {1 1 1 0}

test skew-run-2 {the recorded log passes through the stand-in ngspice} -body {
    lassign [fake_ngspice ngspice_characterise.out] code output build
    set values [read_json [file join $build char tt nfet_01v8_0.15.json]]
    list $code [format %.5g [dict get $values kprime_a_per_v2]] [format %.4g [dict get $values vt_v]]
} -result {0 4.5287e-05 0.2052}

test skew-run-3 {ngspice exits non-zero} -body {
    failure [fake_ngspice ngspice_characterise.out 1] {ngspice exited with 1; see} char
} -result {1 1 1 0}

test skew-run-4 {truncated log} -body {
    failure [fake_ngspice ngspice_truncated.out] {end early} char
} -result {1 1 1 0}

test skew-run-5 {garbled value} -body {
    failure [fake_ngspice ngspice_garbled.out] {unparsed line 57} char
} -result {1 1 1 0}

test skew-run-6 {a figure left out} -body {
    failure [fake_ngspice ngspice_missing.out] {printed no cgs; see} char
} -result {1 1 1 0}

test skew-run-7 {an error line from ngspice} -body {
    failure [fake_ngspice ngspice_error.out] {ngspice reported "Error: no such vector bias"} char
} -result {1 1 1 0}

test skew-run-8 {a current far off the square law fails the fit} -body {
    failure [fake_ngspice ngspice_curved.out] {square law fit misses a sample} char
} -result {1 1 1 0}

test skew-run-9 {the failing run names its folder} -body {
    lassign [fake_ngspice ngspice_truncated.out] code output build
    string match "*[file join $build run characterise-tt-nfet_01v8-0.15 ngspice.log]*" $output
} -result 1

test skew-run-10 {a characterisation that is not there} -body {
    failure [run_skew {} show -corner tt -dev nfet_01v8 -L 0.15] {run make char}
} -result {1 1 1 0}

test skew-run-11 {a characterisation that does not parse} -body {
    set build [tcltest::makeDirectory skew_build_garbled_json]
    file mkdir [file join $build char tt]
    file copy [file join $::cases char_garbled.json] [file join $build char tt nfet_01v8_0.15.json]
    lassign [run_child [list SKEW_BUILD $build] [info nameofexecutable] $::skew_program \
        show -corner tt -dev nfet_01v8 -L 0.15] code output
    set output [exited $output]
    list $code [llength [split [string trim $output] \n]] [string match {*cannot read*nfet_01v8_0.15.json*} $output]
} -result {1 1 1}

test skew-run-12 {a folder in the output's place is an error, and no partial file stays} -body {
    set folder [tcltest::makeDirectory skew_atomic]
    file mkdir [file join $folder out.json]
    set code [catch {skew::write_atomic [file join $folder out.json] text} message]
    list $code [string match {*a folder has that name*} $message] [glob -nocomplain -directory $folder *.partial*]
} -result {1 1 {}}

# the specification's corners and the kit's model sections
test skew-kit-1 {corners of the specification} -body {
    set corners [skew::kit::corners]
    lmap name {tt ss_hot ff_cold} {
        dict with corners $name {}
        list $process $vdd $temp $res $cap
    }
} -result {{tt 1.8 27 typical typical} {ss 1.62 125 high high} {ff 1.98 -40 low low}}

test skew-kit-2 {an unparsed line in a corner} -body {
    skew::kit::corners [file join $::cases limits_garbled.toml]
} -returnCodes error -match glob -result {cannot read line 6 of *limits_garbled.toml: vdd = 1.8 V}

test skew-kit-3 {a corner without a supply} -body {
    skew::kit::corners [file join $::cases limits_no_supply.toml]
} -returnCodes error -match glob -result {a corner in *limits_no_supply.toml has no vdd}

test skew-kit-8 {a supply given as a string} -body {
    skew::kit::corners [file join $::cases limits_supply_string.toml]
} -returnCodes error -match glob -result {line 6 of *limits_supply_string.toml: vdd must be a number}

test skew-kit-4 {the ss_hot section takes the high resistor and capacitor files} -body {
    set text [skew::kit::section [skew::kit::library sky130A] [skew::kit::corner ss_hot]]
    list [regexp {parameters_fet_ss\.spice} $text] [regexp {parameters_res_high\.spice} $text] \
        [regexp {parameters_cap_high\.spice} $text] [regexp {res_high__cap_high\.spice} $text] \
        [regexp {_nom\.|typical} $text]
} -result {1 1 1 1 0}

test skew-kit-5 {the tt section is the kit's own} -body {
    set text [skew::kit::section [skew::kit::library sky130A] [skew::kit::corner tt]]
    list [regexp {parameters_res_nom\.spice} $text] [regexp {res_typical__cap_typical\.spice} $text]
} -result {1 1}

test skew-kit-6 {a process the kit has no section for} -body {
    skew::kit::section [skew::kit::library sky130A] {name nokit_corner process nokit res typical cap typical}
} -returnCodes error -match glob -result {no complete section .lib nokit in *}

test skew-kit-7 {lengths at the edges of the model bins} -body {
    set library [skew::kit::library sky130A]
    lmap length {0.15 20.19 0.1499 20.2} {
        catch {skew::kit::check_length $library nfet_01v8 $length 1.0}
    }
} -result {0 0 1 1}

# fits on synthetic devices with known parameters
proc synthetic {kprime vt lambda width length vdd} {
    set vds {}
    set output {}
    for {set index 0} {$index <= 10} {incr index} {
        set bias [expr {$vdd * (0.5 + 0.05 * $index)}]
        lappend vds $bias
        lappend output [skew::fit::saturation_current $kprime $vt $lambda $width $length $vdd $bias]
    }
    set vgs {}
    set saturation {}
    for {set index 0} {$index <= 16} {incr index} {
        set bias [expr {$vdd * (0.7 + 0.3 * $index / 16.0)}]
        lappend vgs $bias
        lappend saturation [skew::fit::saturation_current $kprime $vt $lambda $width $length $bias $vdd]
    }
    return [list $vds $output $vgs $saturation]
}

proc fit_synthetic {vds output vgs saturation} {
    set slope [skew::fit::output_slope $vds $output]
    set law [skew::fit::square_law $vgs $saturation 1.8 [dict get $slope lambda] 1.0 0.15]
    return [list [format %.6g [dict get $law kprime]] [format %.6g [dict get $law vt]] [format %.6g [dict get $slope lambda]]]
}

test skew-fit-1 {a synthetic square-law device is recovered} -body {
    fit_synthetic {*}[synthetic 50e-6 0.4 0.1 1.0 0.15 1.8]
} -result {5e-05 0.4 0.1}

test skew-fit-2 {samples in reverse order give the same fit} -body {
    lassign [synthetic 50e-6 0.4 0.1 1.0 0.15 1.8] vds output vgs saturation
    fit_synthetic [lreverse $vds] [lreverse $output] [lreverse $vgs] [lreverse $saturation]
} -result {5e-05 0.4 0.1}

test skew-fit-3 {the worst miss is found whichever order it comes in} -body {
    list [skew::fit::worst {1.0 2.0} {1.0 1.0} {1.02 0.95}] [skew::fit::worst {2.0 1.0} {1.0 1.0} {0.95 1.02}]
} -result {{0.050000000000000044 2.0} {0.050000000000000044 2.0}}

# One sample pushed by a fraction; the fit spreads it, so the fraction that just
# fails is found by bisection and the cases either side of it are checked.
proc pushed_fit {kind fraction} {
    lassign [synthetic 50e-6 0.4 0.1 1.0 0.15 1.8] vds output vgs saturation
    if {$kind eq "output_slope"} {
        lset output 0 [expr {[lindex $output 0] * (1 + $fraction)}]
        return [skew::fit::output_slope $vds $output]
    }
    lset saturation 0 [expr {[lindex $saturation 0] * (1 + $fraction)}]
    return [skew::fit::square_law $vgs $saturation 1.8 0.1 1.0 0.15]
}

proc edge_of_limit {kind} {
    set inside 0.0
    set outside 1.0
    for {set step 0} {$step < 50} {incr step} {
        set middle [expr {($inside + $outside) / 2}]
        if {[catch {pushed_fit $kind $middle}]} {
            set outside $middle
        } else {
            set inside $middle
        }
    }
    return [list $inside $outside]
}

foreach {number kind limit} {4 output_slope 0.03 5 square_law 0.06} {
    test skew-fit-$number "the $kind residual passes just inside its limit and fails just past it" -body {
        lassign [edge_of_limit $kind] inside outside
        set passed [pushed_fit $kind [expr {$inside * 0.999}]]
        set code [catch {pushed_fit $kind [expr {$outside * 1.001}]} message]
        list [expr {abs([dict get $passed residual] - $limit) < 0.001}] $code \
            [string match "*more than the [format %g [expr {100 * $limit}]]% allowed" $message]
    } -result {1 1 1}
}

test skew-fit-6 {too few samples} -body {
    skew::fit::line {1 2} {1 2}
} -returnCodes error -result {a line fit needs at least 3 samples, not 2}

test skew-fit-7 {samples all at one bias} -body {
    skew::fit::line {1 1 1} {1 2 3}
} -returnCodes error -result {a line fit needs samples at more than one bias}

test skew-fit-8 {a negative current} -body {
    skew::fit::square_law {1.3 1.5 1.8} {1e-4 -2e-4 3e-4} 1.8 0.1 1.0 0.15
} -returnCodes error -result {a sampled current of -2e-4 A; the fit needs positive currents}

test skew-fit-9 {a current that falls with Vgs} -body {
    skew::fit::square_law {1.3 1.5 1.8} {3e-4 2e-4 1e-4} 1.8 0.1 1.0 0.15
} -returnCodes error -match glob -result {the saturation current does not rise with Vgs (slope -*)}

# nfet and pfet at tt against a second read of our own: currents calculated
# from the fitted parameters, capacitances from an AC run
set ::second_build [tcltest::makeDirectory skew_second_read]

proc second_read {device} {
    set library [skew::kit::library sky130A]
    set corner [skew::kit::corner tt]
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2}]
    if {$device eq "nfet_01v8"} {
        set fields [list @VS@ 0 @VG_FULL@ $vdd @VD_FULL@ $vdd @VG_HALF@ $half @VD_HALF@ $half @W@ 1.0]
    } else {
        set fields [list @VS@ $vdd @VG_FULL@ 0 @VD_FULL@ 0 @VG_HALF@ $half @VD_HALF@ $half @W@ 2.0]
    }
    set channel [open [file join $::cases second_read.sp]]
    set deck [string map [list @LIBRARY@ $library @SECTION@ tt @TEMP@ 27 @DEVICE@ $device @L@ 0.15 {*}$fields] [read $channel]]
    close $channel
    set ::env(SKEW_BUILD) $::second_build
    try {
        return [skew::spice::run second-read-$device [list deck.sp $deck .spiceinit [skew::kit::spinit $library]] \
            {id_full id_half_vds cgd_ac cgs_ac}]
    } finally {
        unset ::env(SKEW_BUILD)
    }
}

proc fitted {device} {
    lassign [run_skew {} characterise -corner tt -dev $device -L 0.15] code output build
    if {$code != 0} {
        error "characterise failed: $output"
    }
    return [read_json [file join $build char tt ${device}_0.15.json]]
}

# ratio of our figure to the second read, printed for doc/characterisation.rst
proc agreement {label ours second} {
    set ratio [expr {$ours / $second}]
    puts [format "%s: ours %.4g, second read %.4g, ratio %.3f" $label $ours $second $ratio]
    return [expr {abs($ratio - 1) <= 0.10}]
}

foreach device {nfet_01v8 pfet_01v8} {
    set ::fit($device) [fitted $device]
    set ::read($device) [second_read $device]

    test skew-check-$device-1 "$device tt: the fit reproduces the current at Vgs = Vds = VDD" -body {
        dict with ::fit($device) {}
        set hand [expr {$kprime_a_per_v2 / 2 * $w_um / $l_um * ($vdd_v - $vt_v) ** 2 * (1 + $lambda_per_v * $vdd_v)}]
        agreement "$device tt Idsat at Vds = VDD (A)" $hand [dict get $::read($device) id_full]
    } -result 1

    test skew-check-$device-2 "$device tt: the fit reproduces the current at Vgs = VDD, Vds = VDD/2" -body {
        dict with ::fit($device) {}
        set hand [expr {$kprime_a_per_v2 / 2 * $w_um / $l_um * ($vdd_v - $vt_v) ** 2 * (1 + $lambda_per_v * $vdd_v / 2)}]
        agreement "$device tt Id at Vds = VDD/2 (A)" $hand [dict get $::read($device) id_half_vds]
    } -result 1

    test skew-check-$device-3 "$device tt: Cgd per um against an AC read" -body {
        dict with ::fit($device) {}
        agreement "$device tt Cgd (F)" [expr {$cgd_f_per_um * $w_um}] [dict get $::read($device) cgd_ac]
    } -result 1

    test skew-check-$device-4 "$device tt: Cgs per um against an AC read" -body {
        dict with ::fit($device) {}
        agreement "$device tt Cgs (F)" [expr {$cgs_f_per_um * $w_um}] [dict get $::read($device) cgs_ac]
    } -result 1
}
