# The recorded steady state of the benches: benches/steady.tcl, its record
# and the bench parameters written from it

lappend auto_path [file join $::project lib]
package require skew
source [file join $::project benches steady.tcl]

set ::steady_netlist "* phase_shifter: a test netlist\n* command: bin/skew size -test\n* input 1, sizing 1\n.end\n"

# A record of the test netlist at the three corners, each value made up so
# that it differs by corner, code and node
proc steady_record {} {
    set corners {}
    foreach {name offset} {tt 0.1 ss_hot 0.2 ff_cold 0.3} {
        set corner [skew::kit::corner $name]
        set state {}
        for {set code 0} {$code < 8} {incr code} {
            lappend state [lmap node {1 2 3 4 5 6} {expr {$offset + 0.01 * $code + 0.1 * $node}}]
        }
        lappend corners [dict create name $name temp [dict get $corner temp] vdd [dict get $corner vdd] \
            run build/run/steady-$name state $state figures {range_deg 70.0}]
    }
    return [steady::to_json "tclsh benches/steady.tcl test" $::steady_netlist "bin/skew size -test" 1600 $corners \
        "the netlist itself" "the operating point" ""]
}

# The record with one change made by regsub, written to a file of its own
proc steady_file {{pattern ""} {replacement ""}} {
    set text [steady_record]
    if {$pattern ne "" && [regsub $pattern $text $replacement text] != 1} {
        error "the pattern $pattern is not in the record once"
    }
    return [tcltest::makeFile $text steady_[incr ::steady_files].json]
}

# {error code, whether the message names the member} of reading a spoilt record
proc steady_refused {pattern replacement member} {
    if {![catch {skew::bench::steady [steady_file $pattern $replacement] $::steady_netlist} message options]} {
        return read
    }
    return [list [dict get $options -errorcode] [string match *$member* $message]]
}

test steady-read-1 {the record of a netlist is read, another netlist's is not, and a missing record is none} -body {
    set path [steady_file]
    set steady [skew::bench::steady $path $::steady_netlist]
    set ss_hot [lindex [dict get $steady corners] 1]
    list [dict get $steady periods] [lmap corner [dict get $steady corners] {dict get $corner name}] \
        [dict get $ss_hot temp] [dict get $ss_hot vdd] [lindex [dict get $ss_hot state] 3 2] \
        [skew::bench::steady $path "$::steady_netlist* one more line\n"] \
        [skew::bench::steady [file join [tcltest::temporaryDirectory] none.json] $::steady_netlist]
} -result {1600 {tt ss_hot ff_cold} 125 1.62 0.53 {} {}}

test steady-read-2 {a record that does not parse fails} -body {
    list [steady_refused {^\{} {[} "cannot read"] [steady_refused {\}\s*$} {} "cannot read"] \
        [steady_refused {"netlist_md5"[^\n]*\n} {} netlist_md5] \
        [steady_refused {("netlist_md5"\s*:\s*)"[0-9a-f]+"} {\1"not hex"} netlist_md5] \
        [steady_refused {("codes"\s*:\s*)8} {\14} codes] \
        [steady_refused {"x1",\s*"x2"} {"x2","x1"} nodes] \
        [steady_refused {("corners"\s*:\s*)\[.*\]} {\1[]} corner]
} -result {{{SKEW RUN} 1} {{SKEW RUN} 1} {{SKEW RUN} 1} {{SKEW RUN} 1} {{SKEW RUN} 1} {{SKEW RUN} 1} {{SKEW RUN} 1}}

test steady-read-3 {periods just under 8 fail, and 8 is read} -body {
    list [steady_refused {("periods"\s*:\s*)1600} {\17} periods] [steady_refused {("periods"\s*:\s*)1600} {\18} periods]
} -result {{{SKEW RUN} 1} read}

test steady-read-4 {a corner the specification does not have, or has at another temperature or supply, fails} -body {
    list [steady_refused {"corner"(\s*):(\s*)"ff_cold"} {"corner"\1:\2"nokit_cold"} nokit_cold] \
        [steady_refused {("corner"\s*:\s*)"ff_cold"} {\1"tt"} twice] \
        [steady_refused {("temp_c"\s*:\s*)27} {\126} temp_c] \
        [steady_refused {("vdd_v"\s*:\s*)1.62} {\11.63} vdd_v]
} -result {{{SKEW RUN} 1} {{SKEW RUN} 1} {{SKEW RUN} 1} {{SKEW RUN} 1}}

# tt's first state is {0.2 0.3 0.4 0.5 0.6 0.7} for code 000
test steady-read-5 {a state value just past -0.5 or 1.5, a missing code or node, or a quoted value fails} -body {
    list [steady_refused {\[0.2,0.3,} {[1.5001,0.3,} 1.5001] [steady_refused {\[0.2,0.3,} {[1.5,0.3,} 1.5] \
        [steady_refused {\[0.2,0.3,} {[-0.5001,0.3,} -0.5001] [steady_refused {\[0.2,0.3,} {[-0.5,0.3,} -0.5] \
        [steady_refused {\[0.2,0.3,0.4,0.5,0.6,0.7\],} {} codes] \
        [steady_refused {\[0.2,0.3,0.4,0.5,0.6,0.7\]} {[0.2,0.3,0.4,0.5,0.6]} {one value}] \
        [steady_refused {\[0.2,0.3,} {["0.2",0.3,} "in quotes"]
} -result {{{SKEW RUN} 1} read {{SKEW RUN} 1} read {{SKEW RUN} 1} {{SKEW RUN} 1} {{SKEW RUN} 1}}

test steady-text-1 {the bench parameters hold the record's state by corner and code, and the .ic of the six nodes} -body {
    set steady [skew::bench::steady [steady_file] $::steady_netlist]
    set text [skew::bench::parameter_text 800e-12 68 17 test $steady]
    # corner ss_hot is the second, so code 3 of it is element 8 + 3
    list [regexp -line {^\.param period=8e-10 settle_periods=68 steady_periods=17 steady_corners=3$} $text] \
        [regexp -line {^\.ic v\(xdut\.x1\)=\{ic_x1\} v\(xdut\.x2\)=\{ic_x2\} v\(xdut\.y\)=\{ic_y\} v\(xdut\.bank0\)=\{ic_bank0\} v\(xdut\.bank1\)=\{ic_bank1\} v\(xdut\.bank2\)=\{ic_bank2\}$} $text] \
        [regexp -line {^let steady_y\[11\] = 0.53$} $text] [regexp -line {^let steady_temps\[2\] = -40$} $text] \
        [regexp -line {^let steady_supplies\[1\] = 1.62$} $text]
} -result {1 1 1 1 1}

test steady-text-2 {without a record the runs settle for the long count from the operating point} -body {
    set text [skew::bench::parameter_text 800e-12 68 17 test {}]
    list [regexp -line {^\.param period=8e-10 settle_periods=68 steady_periods=68 steady_corners=0$} $text] \
        [string match *.ic* $text]
} -result {1 0}

test steady-report-1 {the sizer's report says how the benches settle} -body {
    set steady [skew::bench::steady [steady_file] $::steady_netlist]
    list [skew::size::settling_text 1.25e9 54.2e-9 $steady] [string match "*so every run settles for 68 periods*" \
        [skew::size::settling_text 1.25e9 54.2e-9 {}]]
} -match glob -result {{benches: runs at tt, ss_hot, ff_cold start from the steady state after 1600 periods (*steady_*.json, made by tclsh benches/steady.tcl test) and settle for 17 periods; runs elsewhere settle for 68 periods} 1}

test steady-script-1 {steady.tcl refuses bad arguments, and a netlist that skew size did not write} -body {
    set script [file join $::project benches steady.tcl]
    set plain [tcltest::makeFile "* a netlist\n.end\n" plain.spice]
    list [lindex [run_child {} [info nameofexecutable] $script] 0] \
        [lindex [run_child {} [info nameofexecutable] $script -periods 7 $plain] 0] \
        [run_child {} [info nameofexecutable] $script $plain]
} -match glob -result {2 2 {1 {steady.tcl: *plain.spice has no command line in its header; it is not a netlist that skew size wrote*}}}

test steady-script-3 {an extracted netlist without its tile plan, an unknown option and a start record of another netlist are refused} -body {
    set script [file join $::project benches steady.tcl]
    set netlist [tcltest::makeFile $::steady_netlist sized.spice]
    set other [string map {"input 1, sizing 1" "input 2, sizing 1"} $::steady_netlist]
    set text [steady_record]
    regsub {"netlist_md5" *: *"[0-9a-f]+"} $text "\"netlist_md5\": \"[skew::bench::netlist_md5 $other]\"" text
    set record [tcltest::makeFile $text other.json]
    list [lindex [run_child {} [info nameofexecutable] $script -extracted $netlist $netlist] 0] \
        [lindex [run_child {} [info nameofexecutable] $script -speed 2 $netlist] 0] \
        [run_child {} [info nameofexecutable] $script -start $record $netlist]
} -match glob -result {2 2 {1 {steady.tcl: *other.json is no steady-state record of *sized.spice*}}}

test steady-script-2 {a run without one of the state figures fails} -body {
    set figures {}
    for {set code 0} {$code < 8} {incr code} {
        foreach node {x1 x2 y bank0 bank1 bank2} {
            dict set figures state_${node}_$code 0.5
        }
    }
    set whole [llength [steady::state $figures run]]
    dict unset figures state_bank1_6
    list $whole [catch {steady::state $figures run} message] $message
} -result {8 1 {the run gives no state_bank1_6 (see run)}}

# The record must belong to the netlist that skew size writes now for the
# counts and the command it names; a change of a leaf schematic or of the
# netlist writer makes it stale, and make steady records it again.
test steady-record-1 {benches/steady.json is the state of the netlist that its counts give now} -body {
    lassign [skew::read_json [file join $::project benches steady.json] "the record"] record
    if {![regexp {^input (\d+), sizing (\d+), gain (\d+), output (\d+) units; Cde (\d+) units; Rf (\d+) segments; bank (\d+), (\d+), (\d+) units, (\d+) switch per unit; neutralising (\d+) units$} \
            [dict get $record summary] -> input sizing gain output cde rf bit0 bit1 bit2 gates neutral]} {
        error "the record's summary does not parse: [dict get $record summary]"
    }
    set candidate [dict create input $input sizing $sizing gain $gain output $output cde $cde rf_segments $rf \
        bits [list $bit0 $bit1 $bit2] gates $gates neutral $neutral]
    set netlist [skew::size::netlist {bits 3} $candidate [dict get $record command]]
    list [expr {[skew::bench::netlist_md5 $netlist] eq [dict get $record netlist_md5]}] \
        [llength [dict get [skew::bench::steady [file join $::project benches steady.json] $netlist] corners]]
} -result {1 3}

# A record of the extracted block names the tile plan of its layout, which
# skew tile must still write for the record's counts and command; a change of
# the template makes it stale, and make steady records it again.
test steady-record-2 {benches/steady.json was run on the extracted block that the tile plan of its counts gives now} -body {
    lassign [skew::read_json [file join $::project benches steady.json] "the record"] record
    regexp {^input (\d+), sizing (\d+), gain (\d+), output (\d+) units; Cde (\d+) units; Rf (\d+) segments; bank (\d+), (\d+), (\d+) units, (\d+) switch per unit; neutralising (\d+) units$} \
        [dict get $record summary] -> input sizing gain output cde rf bit0 bit1 bit2 gates neutral
    set counts [dict create input $input sizing $sizing gain $gain output $output cde $cde rf_segments $rf \
        gates $gates neutral $neutral bits [list $bit0 $bit1 $bit2]]
    set plan [skew::tile::plan $counts "build/size/miller.json, from: [dict get $record command]"]
    list [expr {[skew::bench::netlist_md5 $plan] eq [dict get $record tile_plan_md5]}] \
        [string match "build/extracted/phase_shifter.spice (md5 *)" [dict get $record simulated]]
} -result {1 1}

# 5 Rf (Cde + bank) of 54.22 ns is 67.8 periods of 0.8 ns, and 1.2 of the
# five time constants 16.3 periods; at 53.33 ns the short count is exactly
# 16, and a short settling time leaves both at the 8 of the drift check.
test steady-count-1 {the settling counts from the operating point and from the recorded state} -body {
    list [skew::bench::counts 1.25e9 54.22e-9] [skew::bench::counts 1.25e9 53.33e-9] \
        [skew::bench::counts 1.25e9 53.34e-9] [skew::bench::counts 1.25e9 5e-9]
} -result {{68 17} {67 16} {67 17} {8 8}}
