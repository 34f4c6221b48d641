# skew

lappend auto_path [file join $::project lib]
package require skew

set ::skew_program [file join $::project bin skew]
set ::cases [file join $::project tests cases]

# Tcl's exec adds its own line when a child exits non-zero
proc exited {output} {
    regsub {\n?child process exited abnormally$} $output "" output
    return $output
}

# Returns {exit-code output build-folder}
proc run_program {program build environment args} {
    lassign [run_child [list SKEW_BUILD $build {*}$environment] [info nameofexecutable] $program {*}$args] code output
    return [list $code [exited $output] $build]
}

# the project's skew in a fresh build folder
proc run_skew {environment args} {
    return [run_program $::skew_program [tcltest::makeDirectory skew_build_[incr ::skew_runs]] $environment {*}$args]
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
    failure [fake_ngspice ngspice_characterise.out 1] {ngspice exited with 1 (see} char
} -result {1 1 1 0}

test skew-run-4 {truncated log} -body {
    failure [fake_ngspice ngspice_truncated.out] {end early} char
} -result {1 1 1 0}

test skew-run-5 {garbled value} -body {
    failure [fake_ngspice ngspice_garbled.out] {unparsed line 57} char
} -result {1 1 1 0}

test skew-run-6 {a figure left out} -body {
    failure [fake_ngspice ngspice_missing.out] {printed no cgs (see} char
} -result {1 1 1 0}

test skew-run-7 {an error line from ngspice} -body {
    failure [fake_ngspice ngspice_error.out] {ngspice reported "Error: no such vector bias"} char
} -result {1 1 1 0}

test skew-run-14 {a junction figure left out} -body {
    failure [fake_ngspice ngspice_junction_missing.out] {printed no cdb_perimeter_1 (see} char
} -result {1 1 1 0}

test skew-run-15 {a copy with more drain area that reads no more charge fails the run} -body {
    failure [fake_ngspice ngspice_junction_flat.out] {the drain junction at 0.9 V gives cj_f_per_um2 of 0, which must be positive} char
} -result {1 1 1 0}

test skew-run-16 {the recorded log gives the junction figures, in the file and on the output line} -body {
    lassign [fake_ngspice ngspice_characterise.out] code output build
    set values [read_json [file join $build char tt nfet_01v8_0.15.json]]
    list $code [dict get $values junction_bias_v] \
        [lmap key {cj_f_per_um2 cjsw_f_per_um cj_gate_edge_f_per_um} {lmap value [dict get $values $key] {format %.4g $value}}] \
        [string match {*at 0/0.9 V Cj 1.346/0.9466 fF/um2, Cjsw 0.03673/0.03668 fF/um, Cj gate edge 0.25/0.1401 fF/um ->*} $output]
} -result {0 {0 0.9} {{1.346e-15 9.466e-16} {3.673e-17 3.668e-17} {2.5e-16 1.401e-16}} 1}

test skew-run-8 {a current far off the square law fails the fit} -body {
    failure [fake_ngspice ngspice_curved.out] {square law fit misses a sample} char
} -result {1 1 1 0}

test skew-run-9 {the failing run names its folder} -body {
    lassign [fake_ngspice ngspice_truncated.out] code output build
    string match "*[file join $build run characterise-tt-nfet_01v8-0.15 ngspice.log]*" $output
} -result 1

test skew-run-10 {a characterisation that is not there} -body {
    failure [run_skew {} show -corner tt -dev nfet_01v8 -L 0.15] {Run make char.}
} -result {1 1 1 0}

test skew-run-11 {a characterisation that does not parse} -body {
    set build [tcltest::makeDirectory skew_build_garbled_json]
    file mkdir [file join $build char tt]
    file copy [file join $::cases char_garbled.json] [file join $build char tt nfet_01v8_0.15.json]
    lassign [run_program $::skew_program $build {} show -corner tt -dev nfet_01v8 -L 0.15] code output
    list $code [llength [split [string trim $output] \n]] [string match {*cannot read*nfet_01v8_0.15.json*} $output]
} -result {1 1 1}

test skew-run-12 {a folder in the output's place is an error, and no partial file stays} -body {
    set folder [tcltest::makeDirectory skew_atomic]
    file mkdir [file join $folder out.json]
    set code [catch {skew::write_atomic [file join $folder out.json] text} message]
    list $code [string match {*a folder has that name*} $message] [glob -nocomplain -directory $folder *.partial*]
} -result {1 1 {}}

test skew-run-13 {a relative SKEW_BUILD is taken from the folder skew starts in} -body {
    set folder [tcltest::makeDirectory skew_relative_build]
    set path "[file join $::cases fake_ngspice]:$::env(PATH)"
    set here [pwd]
    cd $folder
    try {
        lassign [run_child [list SKEW_BUILD out PATH $path SKEW_FAKE_LOG [file join $::cases ngspice_characterise.out]] \
            [info nameofexecutable] $::skew_program characterise -corner tt -dev nfet_01v8 -L 0.15] code output
    } finally {
        cd $here
    }
    list $code [file exists [file join $folder out char tt nfet_01v8_0.15.json]] \
        [file exists [file join $folder out run characterise-tt-nfet_01v8-0.15 ngspice.log]]
} -result {0 1 1}

# The reader against edited copies of a good tt nfet characterisation, made once
# from the recorded log. Each edit is a regsub pair that must match.
set ::good_characterisation [file join [lindex [fake_ngspice ngspice_characterise.out] 2] char tt nfet_01v8_0.15.json]

# Another corner starts from its make char file in tests/cases/size_char.
proc show_edited {edits {corner tt} {options {}}} {
    set good $::good_characterisation
    if {$corner ne "tt"} {
        set good [file join $::cases size_char $corner nfet_01v8_0.15.json]
    }
    set text [skew::read_text $good "the good characterisation"]
    foreach {pattern replacement} $edits {
        if {![regsub $pattern $text $replacement text]} {
            error "no $pattern in $good"
        }
    }
    set build [tcltest::makeDirectory skew_build_edited_[incr ::skew_runs]]
    skew::write_atomic [file join $build char $corner nfet_01v8_0.15.json] $text
    return [run_program $::skew_program $build {} show -corner $corner -dev nfet_01v8 -L 0.15 {*}$options]
}

test skew-read-1 {the good file reads back with a negative Cgd} -body {
    lassign [show_edited {{"cgd_f_per_um" *: [^,]+} {"cgd_f_per_um" : -1.2e-17}}] code output
    list $code [regexp -line {^cgd_f_per_um +-1.2e-17$} $output]
} -result {0 1}

foreach {number description edits text} {
    2 {the device of another file}
        {{"device" *: "nfet_01v8"} {"device" : "pfet_01v8"}} {is not for device nfet_01v8.}
    3 {the polarity of another device}
        {{"polarity" *: "n"} {"polarity" : "p"}} {is not for polarity n.}
    4 {the corner of another file}
        {{"corner" *: "tt"} {"corner" : "ff_cold"}} {is not for corner tt.}
    5 {a length of 20 um}
        {{"l_um" *: 0.15} {"l_um" : 20}} {gives l_um as 20 where nfet_01v8 at tt needs 0.15.}
    6 {a length just past the one asked for}
        {{"l_um" *: 0.15} {"l_um" : 0.1500002}} {gives l_um as 0.1500002 where}
    7 {a negative k'}
        {{"kprime_a_per_v2" *: [^,]+} {"kprime_a_per_v2" : -4.5e-05}} {kprime_a_per_v2 as -4.5e-05, which must be positive.}
    8 {a k' of zero}
        {{"kprime_a_per_v2" *: [^,]+} {"kprime_a_per_v2" : 0}} {kprime_a_per_v2 as 0, which must be positive.}
    9 {a width of zero}
        {{"w_um" *: 1} {"w_um" : 0}} {w_um as 0, which must be positive.}
    10 {a width other than the unit width}
        {{"w_um" *: 1} {"w_um" : 2}} {gives w_um as 2 where nfet_01v8 at tt needs 1.0.}
    11 {a number written as a string}
        {{"vt_v" *: ([^,]+)} {"vt_v" : "\1"}} {gives vt_v as "0.205213", which is not a finite number.}
    12 {NaN as a string}
        {{"vt_v" *: [^,]+} {"vt_v" : "NaN"}} {gives vt_v as "NaN", which is not a finite number.}
    13 {NaN as a bare word}
        {{"vt_v" *: [^,]+} {"vt_v" : NaN}} {it is not JSON}
    14 {Inf as a string}
        {{"lambda_per_v" *: [^,]+} {"lambda_per_v" : "Inf"}} {gives lambda_per_v as "Inf", which is not a finite number.}
    15 {a number too large for a double}
        {{"lambda_per_v" *: [^,]+} {"lambda_per_v" : 1e400}} {gives lambda_per_v as "1e400", which is not a finite number.}
    16 {a word after the closing brace}
        {{\}\s*$} "\}\ntrailing\n"} {it is not JSON}
    17 {a second object after the closing brace}
        {{\}\s*$} "\}\n\{\}\n"} {text follows the JSON object}
    18 {a number after the closing brace}
        {{\}\s*$} "\}\n1\n"} {text follows the JSON object}
    19 {a member given twice}
        {{"vt_v" *: ([^,]+),} {"vt_v" : \1, "vt_v" : 0.3,}} {vt_v is given twice}
    20 {a figure left out}
        {{"cgs_f_per_um" *: [^,]+,} {}} {has no cgs_f_per_um.}
    21 {the supply of another corner}
        {{"vdd_v" *: 1.8} {"vdd_v" : 1.62}} {gives vdd_v as 1.62 where nfet_01v8 at tt needs 1.8.}
    22 {the temperature of another corner}
        {{"temp_c" *: 27} {"temp_c" : 125}} {gives temp_c as 125 where nfet_01v8 at tt needs 27.}
    23 {a negative residual}
        {{"square_law_residual" *: [^,]+} {"square_law_residual" : -0.01}} {square_law_residual as -0.01, which must not be negative.}
    24 {an array in place of the object}
        {{^.*$} {[1, 2]}} {it is not a JSON object}
    26 {the process of another corner}
        {{"process" *: "tt"} {"process" : "ss"}} {is not for process tt.}
    27 {the resistor level of another corner}
        {{"res" *: "typical"} {"res" : "high"}} {is not for res typical.}
    28 {the capacitor level of another corner}
        {{"cap" *: "typical"} {"cap" : "high"}} {is not for cap typical.}
    29 {a file from another kit}
        {{"kit" *: "sky130A"} {"kit" : "nokit"}} {is not for kit sky130A.}
    30 {a file without a kit}
        {{"kit" *: "sky130A",} {}} {is not for kit sky130A.}
    31 {an empty file}
        {{^.*$} {}} {nfet_01v8_0.15.json: it is empty}
    32 {a file of white space only}
        {{^.*$} "  \n\t\r\n"} {nfet_01v8_0.15.json: it is empty}
} {
    test skew-read-$number "the reader refuses $description" -body [list apply {{edits text} {
        lassign [show_edited $edits] code output
        list $code [llength [split [string trim $output] \n]] [string match *[string map {* \\* ? \\? [ \\[} $text]* $output] $output
    }} $edits $text] -match glob -result {1 1 1 *}
}

test skew-read-25 {a residual of zero and a tiny positive k' are accepted} -body {
    lindex [show_edited {{"square_law_residual" *: [^,]+} {"square_law_residual" : 0}
        {"kprime_a_per_v2" *: [^,]+} {"kprime_a_per_v2" : 1e-30}}] 0
} -result 0

# ss_hot names its resistor and capacitor levels in the specification, where
# tt takes the default
foreach {number description edits text} {
    33 {an ss_hot file with the process of ff_cold}
        {{"process" *: "ss"} {"process" : "ff"}} {is not for process ss.}
    34 {an ss_hot file with the resistor level of ff_cold}
        {{"res" *: "high"} {"res" : "low"}} {is not for res high.}
    35 {an ss_hot file with the capacitor level of ff_cold}
        {{"cap" *: "high"} {"cap" : "low"}} {is not for cap high.}
} {
    test skew-read-$number "the reader refuses $description" -body [list apply {{edits text} {
        lassign [show_edited $edits ss_hot] code output
        list $code [llength [split [string trim $output] \n]] [string match "*$text Run make char." $output] $output
    }} $edits $text] -match glob -result {1 1 1 *}
}

# the drain junction members
foreach {number description edits text} {
    38 {a file without junction_bias_v}
        {{"junction_bias_v" *: \[[^]]*\],} {}} {has no junction_bias_v.}
    39 {a file without cj_f_per_um2}
        {{"cj_f_per_um2" *: \[[^]]*\],} {}} {has no cj_f_per_um2.}
    40 {a file without cjsw_f_per_um}
        {{"cjsw_f_per_um" *: \[[^]]*\],} {}} {has no cjsw_f_per_um.}
    41 {a file without cj_gate_edge_f_per_um}
        {{"cj_gate_edge_f_per_um" *: \[[^]]*\],} {}} {has no cj_gate_edge_f_per_um.}
    42 {an area capacitance array written as a string}
        {{"cj_f_per_um2" *: \[[^]]*\]} {"cj_f_per_um2" : "1.3e-15 9.4e-16"}} {gives cj_f_per_um2 as "1.3e-15 9.4e-16", which is not an array of numbers.}
    43 {an area capacitance quoted inside its array}
        {{"cj_f_per_um2" *: \[[^]]*\]} {"cj_f_per_um2" : [1.3e-15,"9.4e-16"]}} {which is not an array of numbers.}
    44 {a perimeter capacitance array of one number}
        {{"cjsw_f_per_um" *: \[[^]]*\]} {"cjsw_f_per_um" : [3.7e-17]}} {gives cjsw_f_per_um as "3.7e-17", where it needs 2 numbers.}
    45 {a gate-edge capacitance array of three numbers}
        {{"cj_gate_edge_f_per_um" *: \[[^]]*\]} {"cj_gate_edge_f_per_um" : [2.5e-16,1.4e-16,1e-16]}} {where it needs 2 numbers.}
    46 {a bias array of one number}
        {{"junction_bias_v" *: \[[^]]*\]} {"junction_bias_v" : [0]}} {gives junction_bias_v as "0", where it needs 2 numbers.}
    47 {an area capacitance of zero at zero bias}
        {{"cj_f_per_um2" *: \[[^,]*,} {"cj_f_per_um2" : [0,}} {where each must be positive.}
    48 {an area capacitance of zero at half the supply}
        {{"cj_f_per_um2" *: \[([^,]*),[^]]*\]} {"cj_f_per_um2" : [\1,0]}} {where each must be positive.}
    49 {a negative perimeter capacitance at zero bias}
        {{"cjsw_f_per_um" *: \[[^,]*,} {"cjsw_f_per_um" : [-3.7e-17,}} {gives cjsw_f_per_um as "-3.7e-17 }
    50 {a perimeter capacitance of zero at half the supply}
        {{"cjsw_f_per_um" *: \[([^,]*),[^]]*\]} {"cjsw_f_per_um" : [\1,0]}} {where each must be positive.}
    51 {a gate-edge capacitance of zero at zero bias}
        {{"cj_gate_edge_f_per_um" *: \[[^,]*,} {"cj_gate_edge_f_per_um" : [0,}} {where each must be positive.}
    52 {a negative gate-edge capacitance at half the supply}
        {{"cj_gate_edge_f_per_um" *: \[([^,]*),[^]]*\]} {"cj_gate_edge_f_per_um" : [\1,-1e-30]}} {where each must be positive.}
    53 {a capacitance too large for a double}
        {{"cj_f_per_um2" *: \[[^,]*,} {"cj_f_per_um2" : [1e400,}} {where "1e400" is not a finite number.}
    54 {the biases in the other order}
        {{"junction_bias_v" *: \[[^]]*\]} {"junction_bias_v" : [0.9,0]}} {gives junction_bias_v as "0.9 0" where nfet_01v8 at tt needs "0 0.9".}
    55 {a half-supply bias of another corner}
        {{"junction_bias_v" *: \[[^]]*\]} {"junction_bias_v" : [0,0.81]}} {gives junction_bias_v as "0 0.81" where}
    56 {a zero bias just past one part in a million of the supply}
        {{"junction_bias_v" *: \[[^]]*\]} {"junction_bias_v" : [0.000002,0.9]}} {gives junction_bias_v as "0.000002 0.9" where}
} {
    test skew-read-$number "the reader refuses $description" -body [list apply {{edits text} {
        lassign [show_edited $edits] code output
        list $code [llength [split [string trim $output] \n]] [string match *[string map {* \\* ? \\? [ \\[} $text]* $output] \
            [string match "* Run make char." $output] $output
    }} $edits $text] -match glob -result {1 1 1 1 *}
}

test skew-read-57 {just-positive junction capacitances are accepted and shown} -body {
    lassign [show_edited {{"cj_f_per_um2" *: \[[^]]*\]} {"cj_f_per_um2" : [1e-30,1e-30]}
        {"cjsw_f_per_um" *: \[[^]]*\]} {"cjsw_f_per_um" : [1e-30,1e-30]}
        {"cj_gate_edge_f_per_um" *: \[[^]]*\]} {"cj_gate_edge_f_per_um" : [1e-30,1e-30]}}] code output
    list $code [regexp -line {^cj_f_per_um2 +1e-30 1e-30$} $output] [regexp -line {^cjsw_f_per_um +1e-30 1e-30$} $output] \
        [regexp -line {^cj_gate_edge_f_per_um +1e-30 1e-30$} $output] [regexp -line {^junction_bias_v +0 0.9$} $output]
} -result {0 1 1 1 1}

test skew-read-59 {biases within one part in a million of the supply are accepted} -body {
    lindex [show_edited {{"junction_bias_v" *: \[[^]]*\]} {"junction_bias_v" : [0.0000017,0.9000017]}}] 0
} -result 0

test skew-read-58 {load returns the junction figures} -body {
    set build [file dirname [file dirname [file dirname $::good_characterisation]]]
    set ::env(SKEW_BUILD) $build
    try {
        set values [skew::characterise::load tt nfet_01v8 0.15 sky130A]
    } finally {
        unset ::env(SKEW_BUILD)
    }
    lmap key {junction_bias_v cj_f_per_um2 cjsw_f_per_um cj_gate_edge_f_per_um} {
        lmap value [dict get $values $key] {format %.4g $value}
    }
} -result {{0 0.9} {1.346e-15 9.466e-16} {3.673e-17 3.668e-17} {2.5e-16 1.401e-16}}

test skew-read-36 {the good ss_hot file reads back} -body {
    lassign [show_edited {} ss_hot] code output
    list $code [regexp -line {^corner +ss_hot$} $output]
} -result {0 1}

test skew-read-37 {show -kit sky130A reads the good file} -body {
    lassign [show_edited {} tt {-kit sky130A}] code output
    list $code [regexp -line {^device +nfet_01v8$} $output]
} -result {0 1}

test skew-args-17 {show with a made-up kit} -body {
    failure [run_skew {} show -corner tt -dev nfet_01v8 -L 0.15 -kit nokit] {-kit nokit is not a kit}
} -result {2 1 1 0}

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
} -returnCodes error -result {a sampled current of -2e-4 A, where the fit needs positive currents}

test skew-fit-9 {a current that falls with Vgs} -body {
    skew::fit::square_law {1.3 1.5 1.8} {3e-4 2e-4 1e-4} 1.8 0.1 1.0 0.15
} -returnCodes error -match glob -result {the saturation current does not rise with Vgs (slope -*)}

# Second read of every characterisation. The currents are calculated from the
# fit at two bias points that are not among its samples and set against
# ngspice's operating point. The signed gate capacitances are set against an AC
# run at the switching point, where Cgd and Cgs differ, so a swapped drain and
# source would show. The currents are held to the square-law fit's own 6%, and
# the capacitances to 2%, because both of their reads see the same charge model.
set ::second_points {a {0.85 0.75} b {0.95 0.55}}
set ::second_bars {id_a 0.06 id_b 0.06 cgd 0.02 cgs 0.02}
set ::second_build [tcltest::makeDirectory skew_second_read]

proc second_read {corner device} {
    if {[info exists ::second_reads($corner,$device)]} {
        return $::second_reads($corner,$device)
    }
    set library [skew::kit::library sky130A]
    set values [skew::kit::corner $corner]
    set vdd [dict get $values vdd]
    if {$device eq "nfet_01v8"} {
        set source 0.0
        set sense 1
    } else {
        set source $vdd
        set sense -1
    }
    set fields [list @LIBRARY@ $library @SECTION@ [dict get $values process] @TEMP@ [dict get $values temp] \
        @DEVICE@ $device @L@ 0.15 @W@ [dict get [skew::kit::device $device] width] @VS@ $source \
        @VG_HALF@ [expr {$vdd / 2}] @VD_HALF@ [expr {$vdd / 2}]]
    dict for {point bias} $::second_points {
        lassign $bias vgs vds
        set name [string toupper $point]
        lappend fields @VG_$name@ [expr {$source + $sense * $vgs * $vdd}] @VD_$name@ [expr {$source + $sense * $vds * $vdd}]
    }
    set deck [string map $fields [skew::read_text [file join $::cases second_read.sp] "the second-read deck"]]
    set ::env(SKEW_BUILD) $::second_build
    try {
        set ::second_reads($corner,$device) [skew::spice::run second-read-$corner-$device \
            [list deck.sp $deck .spiceinit [skew::kit::spinit $library]] {id_a id_b cgd_ac cgs_ac}]
    } finally {
        unset ::env(SKEW_BUILD)
    }
    return $::second_reads($corner,$device)
}

proc fitted {program corner device} {
    lassign [run_program $program [tcltest::makeDirectory skew_build_[incr ::skew_runs]] {} \
        characterise -corner $corner -dev $device -L 0.15] code output build
    if {$code != 0} {
        error "characterise failed: $output"
    }
    return [read_json [file join $build char $corner ${device}_0.15.json]]
}

# Our figures and the second read's, each as {ours second}
proc compared {fit read} {
    dict with fit {}
    set compared {}
    dict for {point bias} $::second_points {
        lassign $bias vgs vds
        set current [expr {$kprime_a_per_v2 / 2 * $w_um / $l_um * ($vgs * $vdd_v - $vt_v) ** 2
            * (1 + $lambda_per_v * $vds * $vdd_v)}]
        dict set compared id_$point [list $current [dict get $read id_$point]]
    }
    dict set compared cgd [list [expr {$cgd_f_per_um * $w_um}] [dict get $read cgd_ac]]
    dict set compared cgs [list [expr {$cgs_f_per_um * $w_um}] [dict get $read cgs_ac]]
    return $compared
}

proc within {ours second bar} {
    return [expr {abs($ours - $second) <= $bar * abs($second)}]
}

# printed for doc/characterisation.rst
proc report {label corner device fit} {
    dict for {figure pair} [compared $fit [second_read $corner $device]] {
        lassign $pair ours second
        puts [format "%s %-7s %-9s %-4s ours %10.4g, second read %10.4g, ratio %.4f" \
            $label $corner $device $figure $ours $second [expr {$ours / $second}]]
    }
}

# The figures outside their bars
proc disagreements {fit read} {
    set outside {}
    dict for {figure pair} [compared $fit $read] {
        if {![within {*}$pair [dict get $::second_bars $figure]]} {
            lappend outside $figure
        }
    }
    return $outside
}

test skew-check-1 {the bar holds just inside and fails just past, whichever side the miss is on} -body {
    list [within 1.0599 1.0 0.06] [within 1.0601 1.0 0.06] [within 0.9401 1.0 0.06] [within 0.9399 1.0 0.06] \
        [within -0.01961 -0.02 0.02] [within -0.02041 -0.02 0.02] [within 0.02 -0.02 0.02]
} -result {1 0 1 0 1 0 0}

foreach corner {tt ss_hot ff_cold} {
    foreach device {nfet_01v8 pfet_01v8} {
        set ::fits($corner,$device) [fitted $::skew_program $corner $device]
        report "second read" $corner $device $::fits($corner,$device)

        test skew-check-$corner-$device "$corner $device: the fit agrees with the second read" -body {
            disagreements $::fits($corner,$device) [second_read $corner $device]
        } -result {}

        test skew-check-swap-$corner-$device "$corner $device: Cgd and Cgs swapped would disagree" -body {
            dict with ::fits($corner,$device) {}
            set read [second_read $corner $device]
            list [within [expr {$cgd_f_per_um * $w_um}] [dict get $read cgs_ac] [dict get $::second_bars cgd]] \
                [within [expr {$cgs_f_per_um * $w_um}] [dict get $read cgd_ac] [dict get $::second_bars cgs]]
        } -result {0 0}
    }
}

test skew-check-sign {the pfet Cgd keeps its sign, negative at ff_cold and positive elsewhere} -body {
    lmap corner {tt ss_hot ff_cold} {
        list [expr {[dict get $::fits($corner,pfet_01v8) cgd_f_per_um] > 0}] \
            [expr {[dict get [second_read $corner pfet_01v8] cgd_ac] > 0}] \
            [expr {[dict get $::fits($corner,nfet_01v8) cgd_f_per_um] > 0}]
    }
} -result {{1 1 1} {1 1 1} {0 0 1}}

# A copy of the tool with the deliberate bug in
# tests/cases/characterise_without_temperature.patch runs every corner at 27 C.
proc patched_copy {patch} {
    set copy [tcltest::makeDirectory skew_patched_[incr ::skew_runs]]
    foreach folder {bin lib templates} {
        file copy [file join $::project $folder] $copy
    }
    file mkdir [file join $copy signoff]
    file copy [file join $::project signoff phase_shifter.limits.toml] [file join $copy signoff]
    exec patch --quiet --directory $copy -p1 --input [file join $::cases $patch]
    return $copy
}

set ::without_temperature [file join [patched_copy characterise_without_temperature.patch] bin skew]

foreach corner {ss_hot ff_cold} {
    foreach device {nfet_01v8 pfet_01v8} {
        test skew-check-temperature-$corner-$device "$corner $device: the second read fails a deck without its temperature" -body {
            set fit [fitted $::without_temperature $corner $device]
            report "without .temp" $corner $device $fit
            expr {[llength [disagreements $fit [second_read $corner $device]]] > 0}
        } -result 1
    }
}

# Drain junction against an AC read of our own at tt (tests/cases/drain_junction_read.sp).
# Its three copies are drawn apart from the characterisation's (drains of 0.5 W
# and 1.0 W um2, and the first with 3 W um more perimeter), and the three
# figures are solved from them. At zero bias the drain sits 10 uV on the
# reverse side, because at exactly zero BSIM4 may take the drain for the source.
set ::junction_bar 0.05
set ::junction_copies {1 {0.5 0} 2 {1.0 0} 3 {0.5 3}}

proc junction_read {device} {
    set library [skew::kit::library sky130A]
    set values [skew::kit::corner tt]
    set vdd [dict get $values vdd]
    set width [dict get [skew::kit::device $device] width]
    lassign [expr {$device eq "nfet_01v8" ? {0.0 1} : [list $vdd -1]}] source sense
    set fields [list @LIBRARY@ $library @SECTION@ [dict get $values process] @TEMP@ [dict get $values temp] \
        @DEVICE@ $device @L@ 0.15 @W@ $width @VS@ $source \
        @VD_ZERO@ [expr {$source + $sense * 1e-5}] @VD_HALF@ [expr {$source + $sense * $vdd / 2}]]
    set geometry {}
    dict for {copy shape} $::junction_copies {
        lassign $shape length extra
        set area [expr {$length * $width}]
        set perimeter [expr {2 * ($width + $length) + $extra * $width}]
        lappend fields @AD_$copy@ $area @PD_$copy@ $perimeter
        dict set geometry $copy [list $area $perimeter]
    }
    set deck [string map $fields [skew::read_text [file join $::cases drain_junction_read.sp] "the junction deck"]]
    set ::env(SKEW_BUILD) $::second_build
    try {
        set figures [skew::spice::run junction-read-tt-$device [list deck.sp $deck .spiceinit [skew::kit::spinit $library]] \
            {cdb_zero_1 cdb_zero_2 cdb_zero_3 cdb_half_1 cdb_half_2 cdb_half_3}]
    } finally {
        unset ::env(SKEW_BUILD)
    }

    # Cdb = c_edge W + cj AD + cjsw (PD - W) through the three copies
    lassign [dict get $geometry 1] area_1 perimeter_1
    lassign [dict get $geometry 2] area_2 perimeter_2
    lassign [dict get $geometry 3] area_3 perimeter_3
    set read {}
    foreach bias {zero half} {
        set first [dict get $figures cdb_${bias}_1]
        set cjsw [expr {([dict get $figures cdb_${bias}_3] - $first) / ($perimeter_3 - $perimeter_1)}]
        set cj [expr {([dict get $figures cdb_${bias}_2] - $first - $cjsw * ($perimeter_2 - $perimeter_1)) / ($area_2 - $area_1)}]
        dict lappend read cj_f_per_um2 $cj
        dict lappend read cjsw_f_per_um $cjsw
        dict lappend read cj_gate_edge_f_per_um [expr {($first - $cj * $area_1 - $cjsw * ($perimeter_1 - $width)) / $width}]
    }
    return $read
}

test skew-junction-1 {the 5% bar holds just inside and fails just past, on either side} -body {
    list [within 1.0499 1.0 $::junction_bar] [within 1.0501 1.0 $::junction_bar] \
        [within 0.9501 1.0 $::junction_bar] [within 0.9499 1.0 $::junction_bar]
} -result {1 0 1 0}

foreach device {nfet_01v8 pfet_01v8} {
    set ::junction_reads($device) [junction_read $device]
    set outside {}
    foreach key {cj_f_per_um2 cjsw_f_per_um cj_gate_edge_f_per_um} {
        foreach ours [dict get $::fits(tt,$device) $key] second [dict get $::junction_reads($device) $key] \
                bias [dict get $::fits(tt,$device) junction_bias_v] {
            puts [format "junction read tt %-9s %-22s at %-4g V ours %10.4g, second read %10.4g, ratio %.4f" \
                $device $key $bias $ours $second [expr {$ours / $second}]]
            if {![within $ours $second $::junction_bar]} {
                lappend outside "$key at $bias V"
            }
        }
    }
    set ::junction_outside($device) $outside

    test skew-junction-tt-$device "tt $device: the drain junction figures agree with an AC read within 5%" -body {
        set ::junction_outside($device)
    } -result {}
}
