# The tile plan and the tiled block

package require json

set ::tile_case [file join $::project tests cases tile]
set ::tile_runs 0

proc tile_rcfile {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
}

# A sizing file of the given counts, over the design's own
proc tile_sizing {changes} {
    set counts {input 6 sizing 7 gain 6 output 2 cde 56 rf_segments 2 gates 1 neutral 0 bits {2 4 8}}
    foreach {name value} $changes {
        dict set counts $name $value
    }
    set members {}
    foreach {name value} $counts {
        if {$name eq "bits"} {
            lappend members "\"bits\": \[[join $value ,]\]"
        } elseif {[string is integer -strict $value]} {
            lappend members "\"$name\": $value"
        } else {
            lappend members "\"$name\": \"$value\""
        }
    }
    return "{\"command\": \"a tiler test\", \"chosen\": {\"counts\": {[join $members {, }]}}}\n"
}

# The lines a failed command printed, without the note that exec adds
proc tile_lines {output} {
    return [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
}

# A scratch project with the drawn leaves, as make tile finds them
proc tile_project {{leaves {}}} {
    set project [tcltest::makeDirectory tile_project_[incr ::tile_runs]]
    set folder [file join $project build layout leaf]
    file mkdir $folder
    foreach file [glob -directory $::tile_leaves *.mag] {
        if {[file rootname [file tail $file]] ni $leaves} {
            file copy $file $folder
        }
    }
    return $project
}

# skew tile, then Magic on the plan from the project's root; {code output}
proc tile_run {project sizing} {
    set size [file join $project size.json]
    set channel [open $size w]
    puts -nonewline $channel $sizing
    close $channel
    set plan [file join $project build tile.tcl]
    lassign [run_child {} tclsh [file join $::project bin skew] tile -size $size -out $plan] code output
    if {$code != 0} {
        return [list $code $output]
    }
    set here [pwd]
    cd $project
    try {
        return [run_child {} magic -dnull -noconsole -rcfile [tile_rcfile] build/tile.tcl]
    } finally {
        cd $here
    }
}

# Instances of the written block by leaf, and by the prefix of their names
proc tile_uses {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set cells {}
    set roles {}
    foreach {-> cell name} [regexp -all -inline -line {^use (\S+)\s+(\S+)} $text] {
        dict incr cells $cell
        regexp {^(x[a-z]+?)(_dummy|\d)} $name -> role kind
        if {$kind eq "_dummy"} {
            append role _dummy
        } elseif {$role eq "xmim"} {
            regexp {^(xmim\d+)_} $name -> role
        }
        dict incr roles $role
    }
    return [list $cells $roles]
}

proc tile_ports {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set ports {}
    foreach {-> name index} [regexp -all -inline -line {^[fr]label \S+ .* (\S+)\nport (\d+) } $text] {
        lappend ports $index $name
    }
    return [lmap {index name} [lsort -stride 2 -integer -index 0 $ports] {set name}]
}

set ::tile_leaves [tcltest::makeDirectory tile_leaves]
set ::tile_draw [run_child [list LEAF_OUT $::tile_leaves] magic -dnull -noconsole -rcfile [tile_rcfile] \
    [file join $::project layout leaf draw.tcl]]

test tile-draw-1 {the leaves for the tiler tests are drawn} -body {
    lindex $::tile_draw 0
} -result 0

# Counts past each limit of the floorplan, each refused with nothing written
foreach {name changes reason} {
    tile-refuse-1 {neutral 1} {neutral 1: the floorplan has no place for neutralising units}
    tile-refuse-2 {rf_segments 5} {rf_segments 5: the core holds at most 4 resistor segments in its row}
    tile-refuse-3 {gain 12 sizing 13} {gain 12 and sizing 13: the core row holds at most 24 inverter units}
    tile-refuse-4 {input 12 output 5} {input 12 and output 5: the buffer row holds at most 16 inverter units}
    tile-refuse-5 {bits {2 4 19}} {the switches need 13 columns in 2 rows, and the floorplan holds 12}
    tile-refuse-6 {cde 121} {cde 121: the array holds at most 120 coupling units}
    tile-refuse-7 {cde 97} {cde 97 makes no array of 12 rows or fewer and 12 columns or fewer}
} {
    test $name "skew tile refuses [list $changes]" -body {
        set folder [tile_project]
        lassign [tile_run $folder [tile_sizing $changes]] code output
        list $code [llength [tile_lines $output]] \
            [string match "skew tile: does not fit the floorplan: $reason" [lindex [tile_lines $output] 0]] \
            [glob -nocomplain -directory [file join $folder build] *]
    } -result [list 1 1 1 [file join [tcltest::temporaryDirectory] tile_project_[expr {$::tile_runs + 1}] build layout]]
}

# The same limits just inside, each tiled
foreach {name changes} {
    tile-fits-1 {rf_segments 4}
    tile-fits-2 {gain 11 sizing 13}
    tile-fits-3 {input 12 output 4}
    tile-fits-4 {bits {2 4 18}}
    tile-fits-5 {cde 120}
} {
    test $name "skew tile and the plan take [list $changes]" -body {
        set folder [tile_project]
        lassign [tile_run $folder [tile_sizing $changes]] code output
        list $code [file isfile [file join $folder build layout phase_shifter.mag]] \
            [file isfile [file join $folder build layout phase_shifter.gds]]
    } -result {0 1 1}
}

foreach {name text reason} {
    tile-garbled-1 "\{\"chosen\": \{\"counts\": \{\"input\": 6," "cannot read"
    tile-garbled-2 "" "it is empty"
} {
    test $name "a sizing file that does not parse is refused" -body {
        set folder [tile_project]
        lassign [tile_run $folder $text] code output
        list $code [string match "*$reason*" $output] [llength [tile_lines $output]] \
            [file exists [file join $folder build tile.tcl]]
    } -result {1 1 1 0}
}

test tile-garbled-3 {a count that is not a whole number is refused} -body {
    set folder [tile_project]
    lassign [tile_run $folder [tile_sizing {gain six}]] code output
    list $code [string match {*gives gain "six", not a whole number*} $output] [file exists [file join $folder build tile.tcl]]
} -result {1 1 0}

test tile-garbled-4 {a sizing file without the bank is refused} -body {
    set folder [tile_project]
    lassign [tile_run $folder "{\"chosen\": {\"counts\": {\"input\": 6}}}"] code output
    list $code [string match {*has no count sizing*} $output] [file exists [file join $folder build tile.tcl]]
} -result {1 1 0}

test tile-garbled-5 {a missing sizing file is refused} -body {
    set folder [tile_project]
    lassign [run_child {} tclsh [file join $::project bin skew] tile -size [file join $folder nothing.json] \
        -out [file join $folder build tile.tcl]] code output
    list $code [string match {*cannot read the sizing file*} $output] [file exists [file join $folder build tile.tcl]]
} -result {1 1 0}

test tile-leaf-1 {a missing leaf stops the tiler with nothing written over the last block} -body {
    set folder [tile_project mim_unit]
    set old [file join $folder build layout phase_shifter.mag]
    set channel [open $old w]
    puts $channel "an earlier block"
    close $channel
    lassign [tile_run $folder [tile_sizing {}]] code output
    set channel [open $old]
    set kept [string trim [read $channel]]
    close $channel
    list $code [regexp -all -line {^tile\.tcl: } $output] [string match {*no leaf mim_unit in build/layout/leaf*} $output] \
        $kept [file exists [file join $folder build layout phase_shifter.gds]] \
        [file exists [file join $folder build layout tile.new]]
} -result {1 1 1 {an earlier block} 0 0}

# Placed instances read back from the block and held to the sizing file
foreach {name sizing} [list \
    tile-count-1 [tile_sizing {}] \
    tile-count-2 [read [set ::tile_channel [open [file join $::tile_case odd_bank.json]]]][close $::tile_channel]] {
    test $name "the written block holds the counts of its sizing file" -body {
        set folder [tile_project]
        lassign [tile_run $folder $sizing] code output
        lassign [tile_uses [file join $folder build layout phase_shifter.mag]] cells roles
        set counts [dict get [json::json2dict $sizing] chosen counts]
        dict with counts {}
        lassign $bits bit0 bit1 bit2
        set expected [dict create \
            buffer_inverter [expr {$input + $output}] sizing_inverter $sizing gain_inverter $gain \
            transmission_gate [expr {($bit0 + $bit1 + $bit2) * $gates}] feedback_resistor $rf_segments]
        set found [dict create]
        foreach cell [dict keys $expected] {
            dict set found $cell [expr {[dict exists $cells $cell] ? [dict get $cells $cell] : 0}]
        }
        set active [dict create xin $input xout $output xcde $cde xmim0 $bit0 xmim1 $bit1 xmim2 $bit2 xrf $rf_segments]
        set placed [dict create]
        foreach role [dict keys $active] {
            dict set placed $role [expr {[dict exists $roles $role] ? [dict get $roles $role] : 0}]
        }
        list $code [expr {$found eq $expected}] [expr {$placed eq $active}] \
            [expr {[dict get $cells mim_unit] > $cde + $bit0 + $bit1 + $bit2}] $found $placed
    } -match glob -result {0 1 1 1 *}
}

test tile-ports-1 {the block's pins are the netlist's ports, in its order} -body {
    set folder [tile_project]
    lassign [tile_run $folder [tile_sizing {}]] code output
    list $code [tile_ports [file join $folder build layout phase_shifter.mag]]
} -result {0 {clk_in clk_out code0 code1 code2 VDDA VDD VSS}}

test tile-ports-2 {every use names the leaf folder beside the block, not where the tiler ran} -body {
    set folder [tile_project]
    lassign [tile_run $folder [tile_sizing {}]] code output
    set channel [open [file join $folder build layout phase_shifter.mag]]
    set text [read $channel]
    close $channel
    list $code [expr {[regexp -all -line {^use \S+[ \t]+\S+[ \t]+leaf$} $text] == [regexp -all -line {^use } $text]}] \
        [expr {[regexp -all -line {^use } $text] > 0}]
} -result {0 1 1}
