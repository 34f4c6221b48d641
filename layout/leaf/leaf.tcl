# Leaf cell geometry in plain Tcl; draw.tcl paints it in Magic

namespace eval leaf {
    # tile pitch, shared by every transistor leaf (doc/tile.rst)
    variable tile [dict create \
        height 6.12 \
        column 0.46 \
        track 0.34 \
        rail 0.48 \
        pin_row 2.72]

    # sky130 rule values in um
    variable rules [dict create \
        grid 0.005 \
        nfet_w_min 0.42 pfet_w_min 0.42 \
        l_min 0.15 l_max 1.0 \
        contact 0.17 \
        diff_contact_enclosure 0.04 diff_contact_end 0.06 \
        tap_contact_enclosure 0.12 \
        contact_to_gate 0.055 \
        gate_extension 0.25 \
        poly_endcap 0.13 \
        poly_contact_enclosure 0.05 poly_contact_end 0.08 \
        li_contact_end 0.08 \
        metal1_via_enclosure 0.03 metal1_via_end 0.06 \
        pin_height 0.40 \
        tap_height 0.29 \
        tap_inset 0.18 \
        diff_tap_spacing 0.27 \
        gate_gap 0.40]

    variable devices {
        sizing_inverter {wn 1.0 wp 2.0 l 0.15}
        gain_inverter   {wn 1.0 wp 2.0 l 0.15}
        buffer_inverter {wn 1.0 wp 2.0 l 0.15}
    }
}

proc leaf::snap {value} {
    variable rules
    set grid [dict get $rules grid]
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc leaf::on_grid {value pitch} {
    return [expr {abs($value / $pitch - round($value / $pitch)) < 1e-6}]
}

proc leaf::rect {layer x1 y1 x2 y2} {
    return [list $layer [snap $x1] [snap $y1] [snap $x2] [snap $y2]]
}

# Options of a one-finger inverter, checked before any geometry is made
proc leaf::inverter_options {arguments} {
    variable rules
    set known {-name -wn -wp -l}
    if {[llength $arguments] % 2 != 0} {
        error "leaf::inverter: option [lindex $arguments end] has no value"
    }
    set options [dict create]
    foreach {key value} $arguments {
        if {$key ni $known} {
            error "leaf::inverter: unknown option $key"
        }
        dict set options $key $value
    }
    foreach key $known {
        if {![dict exists $options $key]} {
            error "leaf::inverter: missing option $key"
        }
    }
    foreach key {-wn -wp -l} {
        set value [dict get $options $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "leaf::inverter: $key must be a positive number in um, got \"$value\""
        }
        if {![on_grid $value [dict get $rules grid]]} {
            error "leaf::inverter: $key $value um is off the 0.005 um grid"
        }
    }
    if {[dict get $options -wn] < [dict get $rules nfet_w_min]} {
        error "leaf::inverter: -wn [dict get $options -wn] um is under the nfet_01v8 minimum of [dict get $rules nfet_w_min] um"
    }
    if {[dict get $options -wp] < [dict get $rules pfet_w_min]} {
        error "leaf::inverter: -wp [dict get $options -wp] um is under the pfet_01v8 minimum of [dict get $rules pfet_w_min] um"
    }
    set length [dict get $options -l]
    if {$length < [dict get $rules l_min] || $length > [dict get $rules l_max]} {
        error "leaf::inverter: -l $length um is outside [dict get $rules l_min] to [dict get $rules l_max] um"
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $options -name]]} {
        error "leaf::inverter: -name \"[dict get $options -name]\" is not a cell name"
    }
    return $options
}

# One NMOS finger below one PMOS finger, gate contact between them.
# Returns a dict: name, width, height, rects {layer x1 y1 x2 y2}, ports {name layer x1 y1 x2 y2}.
proc leaf::inverter {args} {
    variable rules
    variable tile
    set options [inverter_options $args]
    set wn [dict get $options -wn]
    set wp [dict get $options -wp]
    set length [dict get $options -l]
    dict with rules {}
    dict with tile {}

    # vertical stack: NMOS below the pin row, PMOS above it
    set n_top [expr {$pin_row - $gate_gap}]
    set n_bottom [expr {$n_top - $wn}]
    set p_bottom [expr {$pin_row + $gate_gap}]
    set p_top [expr {$p_bottom + $wp}]
    set bottom_tap_top [expr {$tap_inset + $tap_height}]
    set top_tap_bottom [expr {$height - $tap_inset - $tap_height}]
    if {$n_bottom < $bottom_tap_top + $diff_tap_spacing} {
        error "leaf::inverter: -wn $wn um does not fit under the pin row (at most [snap [expr {$n_top - $bottom_tap_top - $diff_tap_spacing}]] um)"
    }
    if {$p_top > $top_tap_bottom - $diff_tap_spacing} {
        error "leaf::inverter: -wp $wp um does not fit over the pin row (at most [snap [expr {$top_tap_bottom - $diff_tap_spacing - $p_bottom}]] um)"
    }

    # horizontal: source column and input pin share the first grid column
    set half [expr {$contact / 2.0}]
    set source_x $column
    set gate_left [expr {$source_x + $half + $contact_to_gate}]
    set gate_right [expr {$gate_left + $length}]
    set drain_x [expr {$column * ceil(($gate_right + $contact_to_gate + $half) / $column - 1e-9)}]
    set width [expr {$drain_x + $column}]
    set diff_left [expr {$source_x - $half - $diff_contact_enclosure}]
    set diff_right [expr {$drain_x + $half + $diff_contact_enclosure}]
    if {$gate_left - $diff_left < $gate_extension} {
        set diff_left [expr {$gate_left - $gate_extension}]
    }
    if {$diff_right - $gate_right < $gate_extension} {
        set diff_right [expr {$gate_right + $gate_extension}]
    }

    set rects {}

    # wells and diffusion
    lappend rects [rect nwell 0 $pin_row $width $height]
    lappend rects [rect ndiff $diff_left $n_bottom $diff_right $n_top]
    lappend rects [rect pdiff $diff_left $p_bottom $diff_right $p_top]

    # source and drain contacts
    foreach {x bottom top type} [list \
            $source_x $n_bottom $n_top ndc $drain_x $n_bottom $n_top ndc \
            $source_x $p_bottom $p_top pdc $drain_x $p_bottom $p_top pdc] {
        lappend rects [rect $type [expr {$x - $half}] [expr {$bottom + $diff_contact_end}] \
            [expr {$x + $half}] [expr {$top - $diff_contact_end}]]
    }

    # gate and its contact
    lappend rects [rect poly $gate_left [expr {$n_bottom - $poly_endcap}] $gate_right [expr {$p_top + $poly_endcap}]]
    lappend rects [rect poly [expr {$source_x - $half - $poly_contact_enclosure}] [expr {$pin_row - $half - $poly_contact_end}] \
        $gate_right [expr {$pin_row + $half + $poly_contact_end}]]
    lappend rects [rect pc [expr {$source_x - $half}] [expr {$pin_row - $half}] [expr {$source_x + $half}] [expr {$pin_row + $half}]]

    # taps under the rails
    set tap_left $tap_inset
    set tap_right [expr {$width - $tap_inset}]
    set contact_left [expr {$tap_left + $tap_contact_enclosure}]
    set contact_right [expr {$tap_right - $tap_contact_enclosure}]
    set bottom_contact [expr {$tap_inset + ($tap_height - $contact) / 2.0}]
    set top_contact [expr {$top_tap_bottom + ($tap_height - $contact) / 2.0}]
    lappend rects [rect psd $tap_left $tap_inset $tap_right $bottom_tap_top]
    lappend rects [rect psc $contact_left $bottom_contact $contact_right [expr {$bottom_contact + $contact}]]
    lappend rects [rect nsd $tap_left $top_tap_bottom $tap_right [expr {$height - $tap_inset}]]
    lappend rects [rect nsc $contact_left $top_contact $contact_right [expr {$top_contact + $contact}]]

    # local interconnect
    set li_bottom_rail_top [expr {$bottom_contact + $contact + $li_contact_end}]
    set li_top_rail_bottom [expr {$top_contact - $li_contact_end}]
    lappend rects [rect li $contact_left [expr {$bottom_contact - $li_contact_end}] $contact_right $li_bottom_rail_top]
    lappend rects [rect li $contact_left $li_top_rail_bottom $contact_right [expr {$top_contact + $contact + $li_contact_end}]]
    lappend rects [rect li [expr {$source_x - $half}] $li_bottom_rail_top [expr {$source_x + $half}] \
        [expr {$n_top - $diff_contact_end + $li_contact_end}]]
    lappend rects [rect li [expr {$source_x - $half}] [expr {$p_bottom + $diff_contact_end - $li_contact_end}] \
        [expr {$source_x + $half}] $li_top_rail_bottom]
    lappend rects [rect li [expr {$drain_x - $half}] [expr {$n_bottom + $diff_contact_end - $li_contact_end}] \
        [expr {$drain_x + $half}] [expr {$p_top - $diff_contact_end + $li_contact_end}]]
    lappend rects [rect li [expr {$source_x - $half}] [expr {$pin_row - $half - $li_contact_end}] \
        [expr {$source_x + $half}] [expr {$pin_row + $half + $li_contact_end}]]

    # rails and vias to them
    lappend rects [rect m1 0 0 $width $rail]
    lappend rects [rect m1 0 [expr {$height - $rail}] $width $height]
    lappend rects [rect mcon $contact_left $bottom_contact $contact_right [expr {$bottom_contact + $contact}]]
    lappend rects [rect mcon $contact_left $top_contact $contact_right [expr {$top_contact + $contact}]]

    # pins on the grid, one column each
    set ports {}
    set pin_half_width [expr {$half + $metal1_via_enclosure}]
    set pin_half_height [expr {$pin_height / 2.0}]
    foreach {port x} [list A $source_x Y $drain_x] {
        lappend rects [rect mcon [expr {$x - $half}] [expr {$pin_row - $half}] [expr {$x + $half}] [expr {$pin_row + $half}]]
        set pin [rect m1 [expr {$x - $pin_half_width}] [expr {$pin_row - $pin_half_height}] \
            [expr {$x + $pin_half_width}] [expr {$pin_row + $pin_half_height}]]
        lappend rects $pin
        lappend ports [linsert $pin 0 $port]
    }
    lappend ports [list VDD m1 0 [snap [expr {$height - $rail}]] [snap $width] [snap $height]]
    lappend ports [list VSS m1 0 0 [snap $width] [snap $rail]]

    return [dict create name [dict get $options -name] width [snap $width] height [snap $height] \
        rects $rects ports $ports devices [list nfet $wn $length pfet $wp $length]]
}

proc leaf::names {} {
    variable devices
    return [dict keys $devices]
}

proc leaf::geometry {name} {
    variable devices
    if {![dict exists $devices $name]} {
        error "leaf::geometry: no leaf named \"$name\" (known: [join [dict keys $devices] {, }])"
    }
    set sizes [dict get $devices $name]
    return [inverter -name $name -wn [dict get $sizes wn] -wp [dict get $sizes wp] -l [dict get $sizes l]]
}

package provide leaf 1.0
