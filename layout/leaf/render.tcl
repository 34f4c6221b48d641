# Magic side of the leaf cells: paints a geometry from leaf.tcl

proc leaf::render {geometry} {
    foreach shape [dict get $geometry rects] {
        lassign $shape layer x1 y1 x2 y2
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        magic::paint $layer
    }
    # port order follows the schematic
    set index 0
    foreach port [dict get $geometry ports] {
        lassign $port name layer x1 y1 x2 y2
        lassign [dict get $geometry classes $name] class use
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        label $name c $layer
        port make [incr index]
        port class $class
        port use $use
    }
}

# Paints a geometry into a new cell and saves its .mag and .gds in folder
proc leaf::draw {geometry folder} {
    set name [dict get $geometry name]
    load $name -silent
    render $geometry

    # saved from inside the folder, because a path in save renames the cell
    set here [pwd]
    cd $folder
    try {
        save $name
        gds write $name.gds
    } finally {
        cd $here
    }

    # Magic reports a failed write and carries on, so look for the files
    foreach file [list [file join $folder $name.mag] [file join $folder $name.gds]] {
        if {![file isfile $file] || [file size $file] == 0} {
            error "leaf::draw: $name was not saved, no $file"
        }
    }
}
