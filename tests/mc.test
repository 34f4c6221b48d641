# benches/mc.tcl: mismatch statistics of the code-111 shift

lappend auto_path [file join $::project lib]
package require skew
source [file join $::project benches mc.tcl]

set ::mc_script [file join $::project benches mc.tcl]
set ::mc_cases [file join $::project tests cases]
set ::mc_standin [list -netlist [file join $::mc_cases phase_standin.spice]]

# Returns {exit-code line-count output build-folder}
proc mc_run {args} {
    set build [tcltest::makeDirectory mc_build_[incr ::mc_runs]]
    lassign [run_child [list SKEW_BUILD $build] [info nameofexecutable] $::mc_script {*}$args] code output
    regsub {\n?child process exited abnormally$} $output "" output
    return [list $code [llength [split [string trim $output] \n]] $output $build]
}

proc mc_files {folder} {
    set found {}
    foreach entry [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $entry]} {
            lappend found {*}[mc_files $entry]
        } else {
            lappend found $entry
        }
    }
    return $found
}

proc mc_rounded {statistics} {
    dict map {name value} $statistics {
        if {[string is integer -strict $value]} {
            set value
        } else {
            format %.5f $value
        }
    }
}

proc mc_refused {values} {
    set code [catch {mc::statistics $values "tt shift111_deg"} message options]
    return [list $code [dict get $options -errorcode] $message]
}

# statistics on plain lists
test mc-statistics-1 {mean and sample sigma by hand: 2.5 and sqrt(5/3)} -body {
    mc_rounded [mc::statistics {1 2 3 4} test]
} -result {count 4 mean 2.50000 sigma 1.29099 least 1.00000 least_at 0 greatest 4.00000 greatest_at 3}

test mc-statistics-2 {two samples, the fewest taken: sigma is their gap over sqrt(2)} -body {
    mc_rounded [mc::statistics {70.5 72.5} test]
} -result {count 2 mean 71.50000 sigma 1.41421 least 70.50000 least_at 0 greatest 72.50000 greatest_at 1}

test mc-statistics-3 {least and greatest, with the greatest first} -body {
    set result [mc::statistics {75.2 73.9 74.6 72.8 74.1} test]
    list [dict get $result least] [dict get $result least_at] [dict get $result greatest] [dict get $result greatest_at]
} -result {72.8 3 75.2 0}

test mc-statistics-4 {least and greatest, with the least first} -body {
    set result [mc::statistics {72.8 74.1 75.2 73.9 74.6} test]
    list [dict get $result least] [dict get $result least_at] [dict get $result greatest] [dict get $result greatest_at]
} -result {72.8 0 75.2 2}

test mc-statistics-5 {one sample has no sigma} -body {
    mc_refused {74.6}
} -result {1 {SKEW RUN} {tt shift111_deg: a sigma needs two samples or more, not 1}}

test mc-statistics-6 {no samples} -body {
    mc_refused {}
} -result {1 {SKEW RUN} {tt shift111_deg: a sigma needs two samples or more, not 0}}

test mc-statistics-7 {a garbled value, a NaN and an infinity are refused} -body {
    list [mc_refused {74.6 7x4.1 75.0}] [mc_refused {74.6 NaN 75.0}] [lindex [mc_refused {74.6 -Inf}] 2]
} -result {{1 {SKEW RUN} {tt shift111_deg: "7x4.1" is not a number}} {1 {SKEW RUN} {tt shift111_deg: "NaN" is not a number}} {tt shift111_deg: "-Inf" is not a number}}

# bad arguments exit 2 with one line and write nothing
test mc-arguments-1 {no corner, an unknown corner, and a corner given twice} -body {
    lmap arguments {{-samples 2} {-samples 2 tt nokit_corner} {-samples 2 tt ss_hot tt}} {
        lassign [mc_run {*}$arguments] code lines output build
        list $code $lines [llength [mc_files $build]]
    }
} -result {{2 1 0} {2 1 0} {2 1 0}}

test mc-arguments-2 {counts that are not whole numbers of 2 or more} -body {
    lmap count {0 1 -3 2.5 abc 1e2 {}} {
        lassign [mc_run -samples $count tt] code lines output build
        list $code $lines [llength [mc_files $build]]
    }
} -result {{2 1 0} {2 1 0} {2 1 0} {2 1 0} {2 1 0} {2 1 0} {2 1 0}}

test mc-arguments-3 {no count, no jobs, an unknown option and an option without its value} -body {
    lmap arguments {{tt} {-samples 2 -jobs 0 tt} {-samples 2 -threads 2 tt} {tt -samples}} {
        lassign [mc_run {*}$arguments] code lines output build
        list $code $lines [llength [mc_files $build]]
    }
} -result {{2 1 0} {2 1 0} {2 1 0} {2 1 0}}

test mc-arguments-4 {the message names what is wrong} -body {
    list [string match "*nokit_corner is not a corner*" [lindex [mc_run -samples 2 nokit_corner] 2]] \
        [string match "*-samples must be a whole number of 2 or more, not \"2.5\"*" [lindex [mc_run -samples 2.5 tt] 2]]
} -result {1 1}

# End to end on the stand-in of the phase tests, whose output edges come
# through ideal lines and carry no mismatch. By hand: the mean edge moves
# (390 + 325 - 250 - 150)/2 = 157.5 ps from code 000 to 111, 70.875 deg at
# 800 ps, and the rising edge 140 ps, 63 deg, at every seed alike.
test mc-run-1 {two seeds at tt on the stand-in} -body {
    lassign [mc_run -samples 2 -jobs 2 {*}$::mc_standin -bench [file join $::mc_cases mc_bench.spice] tt] \
        code lines output build
    set folder [file join $build mc]
    set json [json::json2dict [skew::read_text [file join $folder mc.json] "the results"]]
    set tt [dict get $json corners tt]
    set mean [dict get $tt figures shift111_deg]
    set rise [dict get $tt figures shift111_rise_deg]
    list $code [dict get $tt process] [dict get $tt seeds] [dict get $mean count] \
        [expr {abs([dict get $mean mean] - 70.875) < 0.02}] [expr {abs([dict get $rise mean] - 63.0) < 0.02}] \
        [expr {[dict get $mean sigma] < 0.001 && [dict get $rise sigma] < 0.001}] \
        [expr {[dict get $tt runs] eq [file join $folder run tt]}] \
        [string match "*.option seed=2*" [skew::read_text [file join $folder run tt seed2 bench.spice] "seed 2"]] \
        [string match "*MC_MM_SWITCH=1*" [skew::read_text [file join $folder run tt seed1 corner.lib] "seed 1"]] \
        [file exists [file join $folder mc.txt]] [string match "*tt *tt_mm *shift111_rise_deg *2 *63.0*" $output]
} -result {0 tt_mm {1 2} 2 1 1 1 1 1 1 1 1}

test mc-run-2 {a sample with a failed measure fails the command, naming its folder, and writes nothing} -body {
    lassign [mc_run -samples 2 -jobs 2 {*}$::mc_standin -bench [file join $::mc_cases mc_bench_missing.spice] tt] \
        code lines output build
    list $code $lines [string match "*tt seed 1 *out_rise*[file join $build mc run tt seed1]" $output] \
        [file exists [file join $build mc mc.json]] [file exists [file join $build mc mc.txt]]
} -result {1 1 1 0 0}

test mc-run-3 {a netlist that cannot be read} -body {
    lassign [mc_run -samples 2 -netlist [file join $::mc_cases mc_none.spice] tt] code lines output build
    list $code $lines [llength [mc_files $build]]
} -result {1 1 0}

test mc-run-4 {cells without phase_shifter: an ngspice error fails the command, naming the folder} -body {
    lassign [mc_run -samples 2 -netlist [file join $::mc_cases mc_bench.spice] \
        -bench [file join $::mc_cases mc_bench.spice] tt] code lines output build
    list $code $lines [string match "*[file join $build mc run tt seed1]*" $output] \
        [file exists [file join $build mc mc.json]] [file exists [file join $build mc mc.txt]]
} -result {1 1 1 0 0}
