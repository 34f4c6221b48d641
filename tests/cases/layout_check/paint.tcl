# Small layouts for tests/layout_check.test, painted into CASES_OUT (subcells into CASES_OUT/leaf)

set folder [file normalize $env(CASES_OUT)]
file mkdir [file join $folder leaf]

proc shape {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name index layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    if {$index ne ""} {
        port make $index
    }
}

proc save_in {folder name} {
    set here [pwd]
    cd $folder
    try {
        save $name
    } finally {
        cd $here
    }
    if {![file isfile [file join $folder $name.mag]]} {
        error "$name was not saved"
    }
}

# A deep n-well island of 12 x 10 um with its left edge at x: an n-well ring
# 2 um wide on its edge, an n+ tap loop in the inner half of that ring, and a
# p+ ring 0.6 um wide 2.4 um outside the deep n-well. A gap cuts the right
# side of a ring between y = 4 and 6 um.
proc island {x args} {
    shape dnwell $x 0 [expr {$x + 12}] 10

    shape nwell [expr {$x - 1}] -1 [expr {$x + 13}] 1
    shape nwell [expr {$x - 1}] 9 [expr {$x + 13}] 11
    shape nwell [expr {$x - 1}] 1 [expr {$x + 1}] 9
    if {"nwell_gap" in $args} {
        shape nwell [expr {$x + 11}] 1 [expr {$x + 13}] 4
        shape nwell [expr {$x + 11}] 6 [expr {$x + 13}] 9
    } else {
        shape nwell [expr {$x + 11}] 1 [expr {$x + 13}] 9
    }

    shape nsubdiff [expr {$x + 0.4}] 0.4 [expr {$x + 11.6}] 0.8
    shape nsubdiff [expr {$x + 0.4}] 9.2 [expr {$x + 11.6}] 9.6
    shape nsubdiff [expr {$x + 0.4}] 0.8 [expr {$x + 0.8}] 9.2
    shape nsubdiff [expr {$x + 11.2}] 0.8 [expr {$x + 11.6}] 9.2

    if {"no_ptap" in $args} {
        return
    }
    shape psubdiff [expr {$x - 3}] -3 [expr {$x + 15}] -2.4
    shape psubdiff [expr {$x - 3}] 12.4 [expr {$x + 15}] 13
    shape psubdiff [expr {$x - 3}] -2.4 [expr {$x - 2.4}] 12.4
    if {"ptap_gap" in $args} {
        shape psubdiff [expr {$x + 14.4}] -2.4 [expr {$x + 15}] 4
        shape psubdiff [expr {$x + 14.4}] 6 [expr {$x + 15}] 12.4
    } else {
        shape psubdiff [expr {$x + 14.4}] -2.4 [expr {$x + 15}] 12.4
    }
}

# An NMOS and a PMOS (L = 0.15 um) with the lower left corner of their
# shapes at x, y; poly across diffusion becomes the gate
proc devices {x y} {
    shape ndiff [expr {$x + 1}] [expr {$y + 0.2}] [expr {$x + 2.5}] [expr {$y + 1.2}]
    shape poly [expr {$x + 1.675}] $y [expr {$x + 1.825}] [expr {$y + 1.4}]
    shape nwell $x [expr {$y + 3.2}] [expr {$x + 4}] [expr {$y + 6.7}]
    shape pdiff [expr {$x + 1}] [expr {$y + 4.2}] [expr {$x + 2.5}] [expr {$y + 5.2}]
    shape poly [expr {$x + 1.675}] [expr {$y + 4}] [expr {$x + 1.825}] [expr {$y + 5.4}]
}

proc one_island {name args} {
    load $name -silent
    island 0 {*}$args
    devices 2 1.8
    if {"nmos_outside" in $args} {
        shape ndiff -8 2 -6.5 3
        shape poly -7.325 1.8 -7.175 3.2
    }
    if {"nmos_half" in $args} {
        shape ndiff -0.6 4 0.3 5
        shape poly -0.075 3.8 0.075 5.2
    }
    shape metal1 2 8.6 10 9
    shape metal1 7 4 10 4.4
    shape metal1 2 1.2 10 1.6
    if {"vdda_via" in $args} {
        # Magic cuts the strap where the via is painted
        shape metal1 9.5 4.4 10 8.6
        shape via1 9.5 6 10 6.5
    }
    if {"vdda_on_vdd" in $args} {
        pin VDDA 1 metal1 7 4 10 4.4
    } elseif {"vdda_no_port" in $args} {
        pin VDDA "" metal1 2 8.6 10 9
    } else {
        pin VDDA 1 metal1 2 8.6 10 9
    }
    pin VDD 2 metal1 7 4 10 4.4
    pin VSS 3 metal1 2 1.2 10 1.6
}

# two islands 20 um apart, the devices of each from the subcell device_pair
proc two_islands {name args} {
    load $name -silent
    island 0
    island 20 {*}$args
    foreach x {2 22} {
        box values ${x}um 1.8um ${x}um 1.8um
        getcell device_pair
    }
    shape metal1 2 8.6 10 9
    shape metal1 22 8.6 30 9
    shape metal1 2 1.2 30 1.6
    pin VDDA 1 metal1 2 8.6 10 9
    pin VDD 2 metal1 22 8.6 30 9
    pin VSS 3 metal1 2 1.2 30 1.6
}

if {[catch {
    load device_pair -silent
    devices 0 0
    save_in [file join $folder leaf] device_pair

    set cases {
        island {one_island island}
        nmos_outside {one_island nmos_outside nmos_outside}
        nmos_half {one_island nmos_half nmos_half}
        nwell_gap {one_island nwell_gap nwell_gap}
        ptap_gap {one_island ptap_gap ptap_gap}
        no_ptap {one_island no_ptap no_ptap}
        vdda_on_vdd {one_island vdda_on_vdd vdda_on_vdd}
        vdda_no_port {one_island vdda_no_port vdda_no_port}
        vdda_via {one_island vdda_via vdda_via}
        two_islands {two_islands two_islands}
        second_no_ptap {two_islands second_no_ptap no_ptap}
    }
    dict for {name command} $cases {
        {*}$command
        save_in $folder $name
        puts "case $name"
    }
} message]} {
    puts stderr "paint.tcl: $message"
    exit 1
}
exit 0
