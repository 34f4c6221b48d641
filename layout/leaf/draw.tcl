# Draws the leaf cells: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/leaf/draw.tcl
# LEAF_OUT names the output folder and LEAF_CELLS the cells (default all)

set here [file dirname [info script]]
source [file join $here leaf.tcl]
source [file join $here render.tcl]

set folder [expr {[info exists env(LEAF_OUT)] ? $env(LEAF_OUT) : "build/layout/leaf"}]
set cells [expr {[info exists env(LEAF_CELLS)] && $env(LEAF_CELLS) ne "" ? $env(LEAF_CELLS) : [leaf::names]}]
if {[catch {
    file mkdir $folder
    foreach name $cells {
        set geometry [leaf::geometry $name]
        leaf::draw $geometry $folder
        puts "leaf $name: [dict get $geometry width] x [dict get $geometry height] um, $name.mag and $name.gds"
    }
} message]} {
    puts stderr "draw.tcl: $message"
    exit 1
}
exit 0
