# Leaf geometry, in plain Tcl

source [file join $::project layout leaf leaf.tcl]

proc inverter_error {args} {
    catch {leaf::inverter {*}$args} message
    return $message
}

proc rects_of {geometry layer} {
    set found {}
    foreach shape [dict get $geometry rects] {
        if {[lindex $shape 0] eq $layer} {
            lappend found [lrange $shape 1 end]
        }
    }
    return $found
}

proc port_centre {geometry name} {
    foreach port [dict get $geometry ports] {
        lassign $port port_name layer x1 y1 x2 y2
        if {$port_name eq $name} {
            return [list [format %.3f [expr {($x1 + $x2) / 2.0}]] [format %.3f [expr {($y1 + $y2) / 2.0}]]]
        }
    }
    error "no port $name"
}

# bad input
test leaf-args-1 {missing option} -body {
    leaf::inverter -name x -wn 1 -wp 2
} -returnCodes error -result {leaf::inverter: missing option -l}

test leaf-args-2 {option without a value} -body {
    leaf::inverter -name x -wn 1 -wp 2 -l
} -returnCodes error -match glob -result {*-l has no value}

test leaf-args-3 {unknown option} -body {
    leaf::inverter -name x -wn 1 -wp 2 -l 0.15 -fingers 2
} -returnCodes error -result {leaf::inverter: unknown option -fingers}

test leaf-args-4 {width not a number} -body {
    leaf::inverter -name x -wn 1u -wp 2 -l 0.15
} -returnCodes error -match glob -result {*-wn must be a positive number*}

test leaf-args-5 {negative length} -body {
    leaf::inverter -name x -wn 1 -wp 2 -l -0.15
} -returnCodes error -match glob -result {*-l must be a positive number*}

test leaf-args-6 {width off the manufacturing grid} -body {
    leaf::inverter -name x -wn 1.002 -wp 2 -l 0.15
} -returnCodes error -match glob -result {*off the 0.005 um grid}

test leaf-args-7 {bad cell name} -body {
    leaf::inverter -name {two words} -wn 1 -wp 2 -l 0.15
} -returnCodes error -match glob -result {*is not a cell name}

test leaf-args-8 {unknown leaf} -body {
    leaf::geometry nokit_inverter
} -returnCodes error -match glob -result {*no leaf named "nokit_inverter"*}

# limits, each just inside and just past
test leaf-limit-1 {NMOS width just under the kit minimum} -body {
    inverter_error -name x -wn 0.415 -wp 2 -l 0.15
} -result {leaf::inverter: -wn 0.415 um is under the nfet_01v8 minimum of 0.42 um}

test leaf-limit-2 {NMOS width at the kit minimum} -body {
    dict get [leaf::inverter -name x -wn 0.42 -wp 2 -l 0.15] devices
} -result {nfet 0.42 0.15 pfet 2 0.15}

test leaf-limit-3 {PMOS width just under the kit minimum} -body {
    inverter_error -name x -wn 1 -wp 0.415 -l 0.15
} -result {leaf::inverter: -wp 0.415 um is under the pfet_01v8 minimum of 0.42 um}

test leaf-limit-4 {length just under the kit minimum} -body {
    inverter_error -name x -wn 1 -wp 2 -l 0.145
} -match glob -result {*-l 0.145 um is outside 0.15 to 1.0 um}

test leaf-limit-5 {length just over the leaf maximum} -body {
    inverter_error -name x -wn 1 -wp 2 -l 1.005
} -match glob -result {*-l 1.005 um is outside 0.15 to 1.0 um}

test leaf-limit-6 {widest NMOS that fits under the pin row} -body {
    dict get [leaf::inverter -name x -wn 1.58 -wp 2 -l 0.15] width
} -result 1.380

test leaf-limit-7 {NMOS one grid step too wide for the tile} -body {
    inverter_error -name x -wn 1.585 -wp 2 -l 0.15
} -match glob -result {*-wn 1.585 um does not fit under the pin row (at most 1.580 um)}

test leaf-limit-8 {widest PMOS that fits over the pin row} -body {
    dict get [leaf::inverter -name x -wn 1 -wp 2.26 -l 0.15] height
} -result 6.120

test leaf-limit-9 {PMOS one grid step too wide for the tile} -body {
    inverter_error -name x -wn 1 -wp 2.265 -l 0.15
} -match glob -result {*-wp 2.265 um does not fit over the pin row (at most 2.260 um)}

# tile pitch of the transistor leaves; the capacitor and resistor leaves stand outside the rows
proc transistor_leaves {} {
    set found {}
    foreach name [leaf::names] {
        if {[leaf::kind $name] in {inverter switch}} {
            lappend found $name
        }
    }
    return $found
}

foreach name [transistor_leaves] {
    test leaf-tile-$name "$name keeps the tile height, rails and pin grid" -body {
        set geometry [leaf::geometry $name]
        set column [dict get $leaf::tile column]
        set problems {}
        if {[dict get $geometry height] != [dict get $leaf::tile height]} {
            lappend problems "height [dict get $geometry height]"
        }
        if {![leaf::on_grid [dict get $geometry width] $column]} {
            lappend problems "width [dict get $geometry width]"
        }
        foreach port [dict get $geometry ports] {
            set port [lindex $port 0]
            if {$port in {VDD VSS}} {
                continue
            }
            lassign [port_centre $geometry $port] x y
            if {![leaf::on_grid $x $column] || abs($y - [dict get $leaf::tile pin_row]) > 1e-9} {
                lappend problems "$port at $x $y"
            }
        }
        lassign [port_centre $geometry VSS] x y
        if {abs($y - [dict get $leaf::tile rail] / 2.0) > 1e-9} {
            lappend problems "VSS at $y"
        }
        lassign [port_centre $geometry VDD] x y
        if {abs($y - ([dict get $leaf::tile height] - [dict get $leaf::tile rail] / 2.0)) > 1e-9} {
            lappend problems "VDD at $y"
        }
        set problems
    } -result {}
}

foreach name [leaf::names] {
    test leaf-inside-$name "$name draws nothing outside its cell" -body {
        set geometry [leaf::geometry $name]
        set outside {}
        foreach shape [dict get $geometry rects] {
            lassign $shape layer x1 y1 x2 y2
            if {$x1 < 0 || $y1 < 0 || $x2 > [dict get $geometry width] || $y2 > [dict get $geometry height]
                    || $x1 >= $x2 || $y1 >= $y2} {
                lappend outside $shape
            }
        }
        set outside
    } -result {}

    test leaf-ports-$name "$name gives every port a class and a place" -body {
        set geometry [leaf::geometry $name]
        set problems {}
        foreach port [dict get $geometry ports] {
            lassign $port port_name layer x1 y1 x2 y2
            if {![dict exists $geometry classes $port_name]} {
                lappend problems "$port_name has no class"
            }
            if {$x1 >= $x2 || $y1 >= $y2} {
                lappend problems "$port_name is empty"
            }
        }
        set problems
    } -result {}
}

test leaf-length-1 {a longer gate moves the output column to the next grid point} -body {
    set short [leaf::inverter -name x -wn 1 -wp 2 -l 0.15]
    set long [leaf::inverter -name x -wn 1 -wp 2 -l 0.25]
    list [lindex [port_centre $short Y] 0] [lindex [port_centre $long Y] 0] [dict get $long width]
} -result {0.920 1.380 1.840}

test leaf-length-2 {gate length is the drawn poly width over diffusion} -body {
    set geometry [leaf::inverter -name x -wn 1 -wp 2 -l 0.25]
    lassign [lindex [rects_of $geometry poly] 0] x1 y1 x2 y2
    format %.3f [expr {$x2 - $x1}]
} -result 0.250

test leaf-width-1 {drawn diffusion heights are the device widths} -body {
    set geometry [leaf::inverter -name x -wn 0.75 -wp 1.5 -l 0.15]
    lassign [lindex [rects_of $geometry ndiff] 0] x1 y1 x2 y2
    lassign [lindex [rects_of $geometry pdiff] 0] px1 py1 px2 py2
    list [format %.3f [expr {$y2 - $y1}]] [format %.3f [expr {$py2 - $py1}]]
} -result {0.750 1.500}

# schematics are written apart from the layout, so compare their sizes
set kit_models {nfet sky130_fd_pr__nfet_01v8 pfet sky130_fd_pr__pfet_01v8 mim sky130_fd_pr__cap_mim_m3_1 res sky130_fd_pr__res_high_po_0p35}

proc schematic_devices {name} {
    set handle [open [file join $::project cells $name.spice]]
    set text [read $handle]
    close $handle
    set found {}
    foreach line [split $text \n] {
        if {![string match X* $line]} {
            continue
        }
        set sizes [dict create]
        foreach word [lrange $line 1 end] {
            if {[regexp {^(w|l)=(\S+)$} $word -> key value]} {
                dict set sizes $key [expr {double($value)}]
            } elseif {[regexp {^sky130_fd_pr__} $word]} {
                set model $word
            }
        }
        # a fixed-width resistor carries its width in its name
        if {![dict exists $sizes w] && [regexp {_(\d)p(\d+)$} $model -> units fraction]} {
            dict set sizes w [expr {double("$units.$fraction")}]
        }
        set kind [lindex [dict keys [dict filter $::kit_models value $model]] 0]
        lappend found $kind [dict get $sizes w] [dict get $sizes l]
    }
    return $found
}

foreach name [leaf::names] {
    test leaf-schematic-$name "$name schematic has the leaf's device sizes" -body {
        set found [schematic_devices $name]
        set expected {}
        foreach {kind w l} [dict get [leaf::geometry $name] devices] {
            lappend expected $kind [expr {double($w)}] [expr {double($l)}]
        }
        expr {[lsort -stride 3 $found] eq [lsort -stride 3 $expected] ? "match" : "schematic $found, leaf $expected"}
    } -result match

    test leaf-schematic-ports-$name "$name schematic has the leaf's ports in order" -body {
        set handle [open [file join $::project cells $name.spice]]
        set text [read $handle]
        close $handle
        regexp -line "^\\.subckt $name (.*)\$" $text -> ports
        set drawn {}
        foreach port [dict get [leaf::geometry $name] ports] {
            lappend drawn [lindex $port 0]
        }
        expr {[string trim $ports] eq $drawn ? "match" : "schematic $ports, leaf $drawn"}
    } -result match
}

# transmission gate
proc switch_error {args} {
    set sizes {-name t -wn 0.84 -wp 1.68 -l 0.15 -inverter_wn 0.42 -inverter_wp 0.84}
    catch {leaf::transmission_gate {*}[dict merge $sizes $args]} message
    return $message
}

# Poly shapes that touch or overlap, grouped; returns a list of groups of rects
proc poly_nets {geometry} {
    set shapes [rects_of $geometry poly]
    set groups {}
    foreach shape $shapes {
        set joined [list $shape]
        set rest {}
        foreach group $groups {
            set touches 0
            foreach other $group {
                lassign $shape ax1 ay1 ax2 ay2
                lassign $other bx1 by1 bx2 by2
                if {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2} {
                    set touches 1
                    break
                }
            }
            if {$touches} {
                lappend joined {*}$group
            } else {
                lappend rest $group
            }
        }
        set groups [linsert $rest end $joined]
    }
    return $groups
}

# which gates a poly net crosses: n for NMOS diffusion, p for PMOS
proc gates_of {geometry group} {
    set crossed {}
    foreach {layer mark} {ndiff n pdiff p} {
        foreach diff [rects_of $geometry $layer] {
            lassign $diff dx1 dy1 dx2 dy2
            foreach shape $group {
                lassign $shape x1 y1 x2 y2
                if {$x1 > $dx1 && $x2 < $dx2 && $y1 < $dy1 && $y2 > $dy2} {
                    lappend crossed "$mark[format %.3f $x1]"
                }
            }
        }
    }
    return [lsort $crossed]
}

test leaf-switch-args-1 {switch without the inverter sizes} -body {
    leaf::transmission_gate -name t -wn 0.84 -wp 1.68 -l 0.15
} -returnCodes error -result {leaf::transmission_gate: missing option -inverter_wn}

test leaf-switch-args-2 {switch with an inverter size off the grid} -body {
    switch_error -inverter_wp 0.843
} -match glob -result {*-inverter_wp 0.843 um is off the 0.005 um grid}

test leaf-switch-limit-1 {inverter NMOS just under the kit minimum} -body {
    switch_error -inverter_wn 0.415
} -result {leaf::transmission_gate: -inverter_wn 0.415 um is under the nfet_01v8 minimum of 0.42 um}

test leaf-switch-limit-2 {widest pass NMOS that leaves room for the gate bar} -body {
    dict get [leaf::transmission_gate -name t -wn 1.31 -wp 1.68 -l 0.15 -inverter_wn 0.42 -inverter_wp 0.84] height
} -result 6.120

test leaf-switch-limit-3 {pass NMOS one grid step too wide} -body {
    switch_error -wn 1.315
} -match glob -result {*-wn 1.315 and -inverter_wn 0.42 um leave no room for the gate bar (at most 1.310 um)}

test leaf-switch-limit-4 {widest pass PMOS that leaves room for the gate bar} -body {
    dict get [leaf::transmission_gate -name t -wn 0.84 -wp 1.94 -l 0.15 -inverter_wn 0.42 -inverter_wp 0.84] height
} -result 6.120

test leaf-switch-limit-5 {pass PMOS one grid step too wide} -body {
    switch_error -wp 1.945
} -match glob -result {*-wp 1.945 and -inverter_wp 0.84 um leave no room for the gate bar (at most 1.940 um)}

test leaf-switch-limit-6 {inverter PMOS as wide as it may be against the pass PMOS} -body {
    dict get [leaf::transmission_gate -name t -wn 0.84 -wp 1.68 -l 0.15 -inverter_wn 0.42 -inverter_wp 1.44] width
} -result 3.220

test leaf-switch-limit-7 {inverter PMOS one grid step too wide for its gate to clear the bar} -body {
    switch_error -inverter_wp 1.445
} -match glob -result {*-inverter_wp 1.445 um must be at least 0.240 um narrower than -wp 1.68 um*}

test leaf-switch-gates {EN and ENB are separate poly nets, each on its own gates} -body {
    set geometry [leaf::geometry transmission_gate]
    set nets {}
    foreach group [poly_nets $geometry] {
        lappend nets [gates_of $geometry $group]
    }
    lsort $nets
} -result {{n0.615 n1.075 n2.455 p2.455} {p0.615 p1.075}}

test leaf-switch-columns {A on the middle diffusion, B on both outer ones} -body {
    set geometry [leaf::geometry transmission_gate]
    set columns {}
    foreach shape [rects_of $geometry ndc] {
        lappend columns [format %.3f [expr {([lindex $shape 0] + [lindex $shape 2]) / 2.0}]]
    }
    list [lindex [port_centre $geometry A] 0] [lindex [port_centre $geometry B] 0] [lrange $columns 0 2]
} -result {0.920 0.460 {0.460 0.920 1.380}}

test leaf-switch-length {a longer gate widens the finger pitch to the next column} -body {
    set geometry [leaf::transmission_gate -name t -wn 0.84 -wp 1.68 -l 0.25 -inverter_wn 0.42 -inverter_wp 0.84]
    list [lindex [port_centre $geometry A] 0] [dict get $geometry width]
} -result {1.380 4.600}

# MIM unit
test leaf-mim-limit-1 {MIM side just under the generator's minimum} -body {
    catch {leaf::mim -name c -w 1.995 -l 2} message
    set message
} -result {leaf::mim: -w 1.995 um is outside 2.0 to 30.0 um}

test leaf-mim-limit-2 {MIM side just over the generator's maximum} -body {
    catch {leaf::mim -name c -w 2 -l 30.005} message
    set message
} -result {leaf::mim: -l 30.005 um is outside 2.0 to 30.0 um}

test leaf-mim-args {MIM with a resistor option} -body {
    leaf::mim -name c -w 2 -l 2 -inverter_wn 1
} -returnCodes error -result {leaf::mim: unknown option -inverter_wn}

test leaf-mim-pitch {bottom plate spans the width and the top strap the height} -body {
    set geometry [leaf::geometry mim_unit]
    set result [list [dict get $geometry width] [dict get $geometry height]]
    foreach port [dict get $geometry ports] {
        lassign $port name layer x1 y1 x2 y2
        switch $name {
            TOP { lappend result $layer [expr {$y1 == 0 && $y2 == [dict get $geometry height]}] }
            BOT { lappend result $layer [expr {$x1 == 0 && $x2 == [dict get $geometry width]}] }
        }
    }
    set result
} -result {3.000 3.600 m4 1 m3 1}

test leaf-mim-size {drawn MIM is the device size} -body {
    set geometry [leaf::mim -name c -w 3.5 -l 2.5]
    lassign [lindex [rects_of $geometry mimcap] 0] x1 y1 x2 y2
    list [format %.3f [expr {$x2 - $x1}]] [format %.3f [expr {$y2 - $y1}]] [dict get $geometry devices]
} -result {3.500 2.500 {mim 3.5 2.5}}

# resistor segment
test leaf-resistor-limit-1 {segment just under the model's shortest} -body {
    catch {leaf::resistor -name r -l 0.495} message
    set message
} -result {leaf::resistor: -l 0.495 um is outside 0.5 to 50.0 um}

test leaf-resistor-limit-2 {segment just over the longest we draw} -body {
    catch {leaf::resistor -name r -l 50.005} message
    set message
} -result {leaf::resistor: -l 50.005 um is outside 0.5 to 50.0 um}

test leaf-resistor-args {resistor length not a number} -body {
    leaf::resistor -name r -l 5um
} -returnCodes error -match glob -result {*-l must be a positive number*}

test leaf-resistor-body {drawn body is the model length less 0.16 um, between the heads} -body {
    set geometry [leaf::resistor -name r -l 7.5]
    lassign [lindex [rects_of $geometry ppolyres] 0] x1 y1 x2 y2
    set heads [rects_of $geometry xpc]
    list [format %.3f [expr {$x2 - $x1}]] [format %.3f [expr {$y2 - $y1}]] \
        [expr {[lindex $heads 0 2] == $x1 && [lindex $heads 1 0] == $x2}] [dict get $geometry devices]
} -result {7.340 0.350 1 {res 0.35 7.5}}

test leaf-resistor-pins {A and B sit on the heads, VSS on the ring} -body {
    set geometry [leaf::geometry feedback_resistor]
    set heads [rects_of $geometry xpc]
    set result {}
    foreach port {A B} head $heads {
        lassign [port_centre $geometry $port] x y
        lassign $head x1 y1 x2 y2
        lappend result [expr {$x > $x1 && $x < $x2 && $y > $y1 && $y < $y2}]
    }
    lassign [port_centre $geometry VSS] x y
    lappend result [expr {$y < [dict get $leaf::resistor_rules ring]}]
} -result {1 1 1}
