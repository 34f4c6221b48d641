# Magic side of the leaf cells: paints a geometry from leaf.tcl

proc leaf::render {geometry} {
    foreach shape [dict get $geometry rects] {
        lassign $shape layer x1 y1 x2 y2
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        magic::paint $layer
    }
    # port order follows the schematic: A Y VDD VSS
    set index 0
    foreach port [dict get $geometry ports] {
        lassign $port name layer x1 y1 x2 y2
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        label $name c $layer
        port make [incr index]
        switch $name {
            A { port class input; port use signal }
            Y { port class output; port use signal }
            VDD { port class inout; port use power }
            VSS { port class inout; port use ground }
        }
    }
}

# Paints a geometry into a new cell, saves .mag and .gds, returns the DRC count
proc leaf::draw {geometry folder} {
    set name [dict get $geometry name]
    load $name -silent
    render $geometry
    select top cell
    drc check
    drc catchup
    set errors [drc list count total]
    # saved from inside the folder, because a path in save renames the cell
    set here [pwd]
    cd $folder
    save $name
    gds write $name.gds
    cd $here
    return $errors
}
