# Study scripts in benches/study

lappend auto_path [file join $::project lib]
package require skew

# A scratch project with the script, the tool and the decks it runs, and the
# second cut's netlist written by the sizer's own writer
proc study_project {} {
    set copy [tcltest::makeDirectory study_[incr ::study_runs]]
    foreach name {lib cells templates} {
        file copy [file join $::project $name] $copy
    }
    file mkdir [file join $copy benches study] [file join $copy signoff] [file join $copy build netlist]
    foreach name {bias.sp gain.sp clocked.inc phase.sp} {
        file copy [file join $::project benches $name] [file join $copy benches]
    }
    file copy [file join $::project benches study bias_faults.tcl] [file join $copy benches study]
    file copy [file join $::project signoff phase_shifter.limits.toml] [file join $copy signoff]
    set candidate {sizing 8 gain 2 cde 40 gates 1 input 4 output 2 rf_segments 8 neutral 0 bits {1 2 4}}
    set netlist [skew::size::netlist {bits 3} $candidate "study test"]
    skew::write_atomic [file join $copy build netlist phase_shifter.spice] $netlist
    skew::write_atomic [file join $copy build netlist phase_bench.spice] [skew::bench::parameters 1.25e9 20e-9 "study test"]
    return $copy
}

# The largest count of fake ngspice runs under way at once, and the runs
proc study_bias_faults {cores} {
    set copy [study_project]
    set counts [file join $copy counts]
    set path [join [list [file join $::project tests cases fake_nproc] \
        [file join $::project tests cases fake_ngspice_count] $::env(PATH)] :]
    lassign [run_child [list PATH $path SKEW_FAKE_NPROC $cores SKEW_FAKE_COUNT $counts] \
        [info nameofexecutable] [file join $copy benches study bias_faults.tcl] \
        [file join $copy build netlist phase_shifter.spice]] code output
    set seen [split [string trim [skew::read_text [file join $counts counts] "the fake's counts"]] \n]
    return [list $code [tcl::mathfunc::max {*}$seen] [llength $seen]]
}

test study-bias-faults-1 {bias_faults.tcl starts no more ngspice runs at once than the job pool's cores} -body {
    list [study_bias_faults 1] [study_bias_faults 3]
} -result {{0 1 18} {0 3 18}}
