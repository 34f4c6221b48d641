# Leaf cells drawn in Magic

source [file join $::project layout leaf leaf.tcl]

proc magic_rcfile {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file readable $rcfile]} {
        error "no Magic start-up file at $rcfile"
    }
    return $rcfile
}

# Runs a Magic script in batch; returns {exit-code output}
proc run_magic {script {environment {}}} {
    set folder [tcltest::makeDirectory magic_[incr ::magic_runs]]
    set file [file join $folder run.tcl]
    set handle [open $file w]
    puts $handle $script
    close $handle
    return [run_child $environment magic -dnull -noconsole -rcfile [magic_rcfile] $file]
}

set ::leaf_folder [tcltest::makeDirectory leaves]

proc draw_leaves {environment} {
    return [run_magic "source [file join $::project layout leaf draw.tcl]" $environment]
}

test magic-draw-1 {draw.tcl writes a .mag and a .gds for every leaf} -body {
    lassign [draw_leaves [list LEAF_OUT $::leaf_folder]] code output
    set drawn {}
    foreach name [leaf::names] {
        foreach view {mag gds} {
            set file [file join $::leaf_folder $name.$view]
            if {[file isfile $file] && [file size $file] > 0} {
                lappend drawn $name.$view
            }
        }
    }
    list $code [llength [regexp -all -inline -line {^leaf \S+: .*$} $output]] $drawn
} -result {0 6 {sizing_inverter.mag sizing_inverter.gds gain_inverter.mag gain_inverter.gds buffer_inverter.mag buffer_inverter.gds transmission_gate.mag transmission_gate.gds mim_unit.mag mim_unit.gds feedback_resistor.mag feedback_resistor.gds}}

test magic-draw-2 {an unknown leaf name fails the draw} -body {
    lassign [draw_leaves [list LEAF_OUT [tcltest::makeDirectory unknown] LEAF_CELLS nokit_inverter]] code output
    list $code [string match {*no leaf named "nokit_inverter"*} $output]
} -result {1 1}

test magic-draw-3 {a GDS that cannot be written fails the draw} -body {
    set folder [tcltest::makeDirectory blocked]
    file mkdir [file join $folder gain_inverter.gds]
    lassign [draw_leaves [list LEAF_OUT $folder LEAF_CELLS gain_inverter]] code output
    list $code [string match {*gain_inverter was not saved*} $output]
} -result {1 1}

test magic-draw-4 {an output folder that cannot be made fails the draw} -body {
    set file [tcltest::makeFile {} not_a_folder]
    lassign [draw_leaves [list LEAF_OUT [file join $file leaves]]] code output
    list $code [string match {*draw.tcl: can't create directory*} $output]
} -result {1 1}
