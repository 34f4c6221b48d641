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

# tile pitch
foreach name [leaf::names] {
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
        foreach port {A Y} {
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

    test leaf-inside-$name "$name draws nothing outside its tile" -body {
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
foreach name [leaf::names] {
    test leaf-schematic-$name "$name schematic has the leaf's device sizes" -body {
        set handle [open [file join $::project cells $name.spice]]
        set text [read $handle]
        close $handle
        set found {}
        foreach line [split $text \n] {
            if {[regexp {^X\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__(nfet|pfet)_01v8\s+w=(\S+)\s+l=(\S+)\s*$} $line -> kind w l]} {
                lappend found $kind [expr {double($w)}] [expr {double($l)}]
            }
        }
        set expected {}
        foreach {kind w l} [dict get [leaf::geometry $name] devices] {
            lappend expected $kind [expr {double($w)}] [expr {double($l)}]
        }
        expr {[lsort -stride 3 $found] eq [lsort -stride 3 $expected] ? "match" : "schematic $found, leaf $expected"}
    } -result match
}
