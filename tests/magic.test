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

proc drc_count_script {body} {
    set leaf [file join $::project layout leaf]
    set folder [tcltest::makeDirectory drawn_[incr ::drawn_runs]]
    return [string map [list @LEAF@ $leaf @FOLDER@ $folder] [string map [list @BODY@ $body] {
        source @LEAF@/leaf.tcl
        source @LEAF@/render.tcl
        if {[catch {
            @BODY@
        } message]} {
            puts "SCRIPT ERROR $message"
            exit 3
        }
        exit 0
    }]]
}

set ::leaf_folder [tcltest::makeDirectory leaves]

test magic-draw-1 {draw.tcl draws every leaf clean in Magic's DRC} -body {
    lassign [run_magic "source [file join $::project layout leaf draw.tcl]" [list LEAF_OUT $::leaf_folder]] code output
    set lines [regexp -all -inline -line {^leaf \S+: .*$} $output]
    list $code [llength $lines] [llength [lsearch -all $lines {*Magic DRC errors 0}]] \
        [llength [glob -nocomplain -directory $::leaf_folder *.mag *.gds]]
} -result {0 3 3 6}

test magic-draw-2 {an unknown leaf name fails the draw} -body {
    lassign [run_magic "source [file join $::project layout leaf draw.tcl]" \
        [list LEAF_OUT [tcltest::makeDirectory unknown] LEAF_CELLS nokit_inverter]] code output
    list $code [string match {*no leaf named "nokit_inverter"*} $output]
} -result {1 1}

test magic-drc-1 {a planted spacing fault is counted, so a clean count means something} -body {
    set script [drc_count_script {
        set geometry [leaf::geometry sizing_inverter]
        set rects [dict get $geometry rects]
        lappend rects {m1 0.700 2.520 0.760 2.920}
        dict set geometry rects $rects
        dict set geometry name planted
        puts "COUNT [leaf::draw $geometry @FOLDER@]"
    }]
    lassign [run_magic $script] code output
    regexp {COUNT (\d+)} $output -> count
    expr {$code == 0 && $count > 0}
} -result 1

test magic-drc-2 {the extremes of the leaf procedure draw clean} -body {
    set script [drc_count_script {
        set index 0
        foreach sizes {{0.42 0.42 0.15} {1.58 2.26 0.15} {1.0 2.0 0.25} {1.0 2.0 1.0}} {
            lassign $sizes wn wp l
            set geometry [leaf::inverter -name extreme[incr index] -wn $wn -wp $wp -l $l]
            puts "COUNT $sizes [leaf::draw $geometry @FOLDER@]"
        }
    }]
    lassign [run_magic $script] code output
    list $code [regexp -all -inline -line {^COUNT .*$} $output]
} -result {0 {{COUNT 0.42 0.42 0.15 0} {COUNT 1.58 2.26 0.15 0} {COUNT 1.0 2.0 0.25 0} {COUNT 1.0 2.0 1.0 0}}}

# Rows as the tiler will place them: side by side in both mirrors,
# with a row flipped above and below so that rows share each rail.
proc row_layout {folder {squeeze 0}} {
    set names [leaf::names]
    set lines [list magic "tech sky130A" "magscale 1 2" "timestamp 0"]
    set height [expr {round([dict get $leaf::tile height] * 200)}]
    set index 0
    foreach row {-1 0 1} {
        set x 0
        for {set slot 0} {$slot < 2 * [llength $names]} {incr slot} {
            set name [lindex $names [expr {($slot / 2 + $row + 1) % [llength $names]}]]
            set width [expr {round([dict get [leaf::geometry $name] width] * 200)}]
            set mirror [expr {$slot % 2}]
            set a [expr {$mirror ? -1 : 1}]
            set c [expr {$mirror ? $x + $width : $x}]
            set e [expr {$row == 0 ? 1 : -1}]
            set f [expr {$row == 0 ? 0 : ($row == 1 ? 2 * $height : 0)}]
            lappend lines "use $name ${name}_[incr index]" "timestamp 0" \
                "transform $a 0 $c 0 $e $f" "box 0 0 $width $height"
            incr x [expr {$width - $squeeze}]
        }
    }
    lappend lines "<< end >>"
    set handle [open [file join $folder row.mag] w]
    puts $handle [join $lines \n]
    close $handle
}

test magic-abut-1 {leaves abut in both mirrors and across shared rails} -body {
    set folder [tcltest::makeDirectory row]
    row_layout $folder
    set script [string map [list @LEAVES@ $::leaf_folder @ROW@ $folder] {
        addpath @LEAVES@
        load @ROW@/row.mag
        select top cell
        expand
        drc check
        drc catchup
        puts "CELLS [llength [cellname list childinst row]] COUNT [drc list count total]"
        exit 0
    }]
    lassign [run_magic $script] code output
    if {![regexp {CELLS (\d+) COUNT (\d+)} $output -> cells count]} {
        return "no count: $output"
    }
    list $code $cells $count
} -result {0 18 0}

test magic-abut-2 {the same rows squeezed by 0.2 um fail, so a clean count means something} -body {
    set folder [tcltest::makeDirectory squeezed]
    row_layout $folder 40
    set script [string map [list @LEAVES@ $::leaf_folder @ROW@ $folder] {
        addpath @LEAVES@
        load @ROW@/row.mag
        select top cell
        expand
        drc check
        drc catchup
        puts "CELLS [llength [cellname list childinst row]] COUNT [drc list count total]"
        exit 0
    }]
    lassign [run_magic $script] code output
    if {![regexp {CELLS (\d+) COUNT (\d+)} $output -> cells count]} {
        return "no count: $output"
    }
    list $code $cells [expr {$count > 0}]
} -result {0 18 1}
