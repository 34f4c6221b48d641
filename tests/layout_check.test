# Layout check of the tiled block, on small layouts of our own

set ::layout_check_inputs [file join $::project tests cases layout_check]

proc layout_check_rcfile {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file readable $rcfile]} {
        error "no Magic start-up file at $rcfile"
    }
    return $rcfile
}

proc layout_check_magic {environment script} {
    return [run_child $environment magic -dnull -noconsole -rcfile [layout_check_rcfile] $script]
}

# The painted cases go into one folder for the whole file, their subcell into its leaf folder
proc layout_check_paint {} {
    set folder [tcltest::makeDirectory layout_check_cases]
    lassign [layout_check_magic [list CASES_OUT $folder] [file join $::layout_check_inputs paint.tcl]] code output
    if {$code != 0} {
        error "paint.tcl failed: $output"
    }
    return $folder
}
set ::layout_check_cases [layout_check_paint]

# Runs the check; returns its exit code, its FAIL lines and its verdict
proc layout_check_run {layout {path ""}} {
    if {$path eq ""} {
        set path [file join $::layout_check_cases leaf]
    }
    lassign [layout_check_magic [list LAYOUT $layout LAYOUT_PATH $path] [file join $::project layout check_layout.tcl]] code output
    set lines [split $output \n]
    return [list $code [lsearch -all -inline -glob $lines {FAIL *}] [lsearch -all -inline -glob $lines {layout check: *}]]
}

proc layout_check_case {name {path ""}} {
    return [layout_check_run [file join $::layout_check_cases $name.mag] $path]
}

# What the check found, one line per item
proc layout_check_items {name} {
    set environment [list LAYOUT [file join $::layout_check_cases $name.mag] LAYOUT_PATH [file join $::layout_check_cases leaf]]
    lassign [layout_check_magic $environment [file join $::project layout check_layout.tcl]] code output
    return [lsearch -all -inline -regexp [split $output \n] {^(ok|FAIL) }]
}

# passing layouts
test layout-check-pass-1 {one island with its rings and its own VDDA pin passes} -body {
    layout_check_case island
} -result {0 {} {{layout check: pass}}}

test layout-check-pass-2 {the items found on one island} -body {
    layout_check_items island
} -result {{ok   deep n-well islands: 1, (0.000, 0.000) to (12.000, 10.000) um} {ok   NMOS devices: 1, none outside deep n-well} {ok   island 1 n-well ring: closed, n-well on both sides of the whole 44.000 um outline} {ok   island 1 p+ ring: closed, p+ tap outside deep n-well encloses the island} {ok   VDDA pin: its own shape on metal1, apart from VDD (ports VDDA VDD VSS)}}

test layout-check-pass-3 {two islands, their devices in a subcell on LAYOUT_PATH, pass} -body {
    layout_check_case two_islands
} -result {0 {} {{layout check: pass}}}

test layout-check-pass-4 {each of two islands is found and checked} -body {
    layout_check_items two_islands
} -result {{ok   deep n-well islands: 2, (0.000, 0.000) to (12.000, 10.000) um; (20.000, 0.000) to (32.000, 10.000) um} {ok   NMOS devices: 2, none outside deep n-well} {ok   island 1 n-well ring: closed, n-well on both sides of the whole 44.000 um outline} {ok   island 2 n-well ring: closed, n-well on both sides of the whole 44.000 um outline} {ok   island 1 p+ ring: closed, p+ tap outside deep n-well encloses the island} {ok   island 2 p+ ring: closed, p+ tap outside deep n-well encloses the island} {ok   VDDA pin: its own shape on metal1, apart from VDD (ports VDDA VDD VSS)}}

test layout-check-pass-5 {a hand-written top in lambda units places the island 5 um over and labels its own ports} -body {
    layout_check_run [file join $::layout_check_inputs placed.mag] $::layout_check_cases
} -result {0 {} {{layout check: pass}}}

# NMOS outside deep n-well
test layout-check-nmos-1 {an NMOS in the bare substrate fails} -body {
    layout_check_case nmos_outside
} -result {1 {{FAIL NMOS devices: 2, 1 outside deep n-well (1 wholly, 0 partly), the first at (-7.250, 2.500) um}} {{layout check: FAIL (1 items)}}}

test layout-check-nmos-2 {an NMOS across the deep n-well edge fails} -body {
    layout_check_case nmos_half
} -result {1 {{FAIL NMOS devices: 2, 1 outside deep n-well (0 wholly, 1 partly), the first at (0.000, 4.500) um}} {{layout check: FAIL (1 items)}}}

# rings
test layout-check-ring-1 {an n-well ring with a 2 um gap on its right side fails} -body {
    layout_check_case nwell_gap
} -result {1 {{FAIL island 1 n-well ring: open, 2.000 um of the 44.000 um outline lacks n-well on one side or both, the first gap at (12.000, 4.500) um}} {{layout check: FAIL (1 items)}}}

test layout-check-ring-2 {a p+ ring with a gap on its right side fails} -body {
    layout_check_case ptap_gap
} -match glob -result {1 {{FAIL island 1 p+ ring: open, substrate from outside the layout reaches the island at *}} {{layout check: FAIL (1 items)}}}

test layout-check-ring-3 {an island without a p+ ring fails} -body {
    layout_check_case no_ptap
} -match glob -result {1 {{FAIL island 1 p+ ring: open, substrate from outside the layout reaches the island at *}} {{layout check: FAIL (1 items)}}}

test layout-check-ring-4 {the second of two islands without its p+ ring fails, the first passes} -body {
    layout_check_case second_no_ptap
} -match glob -result {1 {{FAIL island 2 p+ ring: open, substrate from outside the layout reaches the island at *}} {{layout check: FAIL (1 items)}}}

# VDDA pin
test layout-check-vdda-1 {VDDA labelled on the VDD rail fails} -body {
    layout_check_case vdda_on_vdd
} -result {1 {{FAIL VDDA pin: the VDDA and VDD labels sit on one piece of metal1 (ports VDDA VDD VSS)}} {{layout check: FAIL (1 items)}}}

test layout-check-vdda-2 {VDDA as a plain label, not a port, fails} -body {
    layout_check_case vdda_no_port
} -result {1 {{FAIL VDDA pin: no VDDA port label in vdda_no_port.mag (ports VDD VSS)}} {{layout check: FAIL (1 items)}}}

test layout-check-vdda-3 {a VDD strap that reaches the VDDA rail through a via fails} -body {
    layout_check_case vdda_via
} -result {1 {{FAIL VDDA pin: the VDDA and VDD labels sit on one piece of metal1 (ports VDDA VDD VSS)}} {{layout check: FAIL (1 items)}}}

# layouts that cannot be checked
test layout-check-input-1 {a layout without paint fails} -body {
    layout_check_run [file join $::layout_check_inputs empty.mag]
} -match glob -result {1 {{FAIL */empty.mag: no paint in the cell or its subcells}} {{layout check: FAIL (1 items)}}}

test layout-check-input-2 {a missing file fails} -body {
    layout_check_run [file join $::layout_check_cases absent.mag]
} -match glob -result {1 {{FAIL */absent.mag: no such file}} {{layout check: FAIL (1 items)}}}

test layout-check-input-3 {a .mag with a cut rect line fails} -body {
    layout_check_run [file join $::layout_check_inputs garbled.mag]
} -match glob -result {1 {{FAIL */garbled.mag line 8: cannot read "rect -200 1800 2600"}} {{layout check: FAIL (1 items)}}}

test layout-check-input-4 {a subcell that is not on LAYOUT_PATH fails} -body {
    layout_check_run [file join $::layout_check_inputs placed.mag] [tcltest::makeDirectory layout_check_empty]
} -match glob -result {1 {{FAIL subcell island, used in placed.mag, is in none of *}} {{layout check: FAIL (1 items)}}}
