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
        diff_spacing 0.27 \
        poly_spacing 0.21 \
        li_spacing 0.17 \
        gate_gap 0.40]

    # switch leaf: the poly bars that join each gate pair run this far from
    # the diffusion, and are this wide
    variable switch_rules [dict create \
        bar_gap 0.10 \
        bar_width 0.17]

    # cap_mim_m3_1 unit, with the surrounds of Magic's own generator
    variable mim_rules [dict create \
        w_min 2.0 w_max 30.0 \
        contact_inset 0.20 \
        top_surround 0.005 \
        bottom_surround 0.20 \
        spacing_x 1.0 \
        unrelated_metal3 1.34 \
        margin_y 0.06]

    # res_high_po_0p35 segment, laid out as Magic's generator lays it out;
    # extraction reports the body length plus 0.16 um
    variable resistor_rules [dict create \
        w 0.35 \
        l_min 0.5 l_max 50.0 \
        length_delta 0.16 \
        head 2.16 \
        head_via_end 0.09 head_via_body 0.085 head_via_inset 0.08 \
        ring 0.17 \
        ring_space 0.48 \
        ring_contact_end 0.48 \
        pin_length 0.50]

    # every leaf, its kind and its sizes in um
    variable leaves {
        sizing_inverter   {kind inverter -wn 1.0 -wp 2.0 -l 0.15}
        gain_inverter     {kind inverter -wn 1.0 -wp 2.0 -l 0.15}
        buffer_inverter   {kind inverter -wn 1.0 -wp 2.0 -l 0.15}
        transmission_gate {kind switch -wn 0.84 -wp 1.68 -l 0.15 -inverter_wn 0.42 -inverter_wp 0.84}
        mim_unit          {kind mim -w 2.0 -l 2.0}
        feedback_resistor {kind resistor -l 5.0}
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

# Named options of a leaf procedure, all of them required; the sizes must be
# positive and on the manufacturing grid
proc leaf::options {caller known sizes arguments} {
    variable rules
    if {[llength $arguments] % 2 != 0} {
        error "$caller: option [lindex $arguments end] has no value"
    }
    set options [dict create]
    foreach {key value} $arguments {
        if {$key ni $known} {
            error "$caller: unknown option $key"
        }
        dict set options $key $value
    }
    foreach key $known {
        if {![dict exists $options $key]} {
            error "$caller: missing option $key"
        }
    }
    foreach key $sizes {
        set value [dict get $options $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "$caller: $key must be a positive number in um, got \"$value\""
        }
        if {![on_grid $value [dict get $rules grid]]} {
            error "$caller: $key $value um is off the 0.005 um grid"
        }
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $options -name]]} {
        error "$caller: -name \"[dict get $options -name]\" is not a cell name"
    }
    return $options
}

proc leaf::transistor_limits {caller options nfets pfets} {
    variable rules
    foreach {keys kind minimum} [list $nfets nfet_01v8 [dict get $rules nfet_w_min] $pfets pfet_01v8 [dict get $rules pfet_w_min]] {
        foreach key $keys {
            if {[dict get $options $key] < $minimum} {
                error "$caller: $key [dict get $options $key] um is under the $kind minimum of $minimum um"
            }
        }
    }
    set length [dict get $options -l]
    if {$length < [dict get $rules l_min] || $length > [dict get $rules l_max]} {
        error "$caller: -l $length um is outside [dict get $rules l_min] to [dict get $rules l_max] um"
    }
}

# Options of a one-finger inverter, checked before any geometry is made
proc leaf::inverter_options {arguments} {
    set options [options leaf::inverter {-name -wn -wp -l} {-wn -wp -l} $arguments]
    transistor_limits leaf::inverter $options -wn -wp
    return $options
}

# One tap under one met1 rail across the width: p+ and VSS at the bottom edge,
# n+ and VDD at the top. Returns rects, the port and the inner edge of its li.
proc leaf::tap_rail {width side height} {
    variable rules
    variable tile
    dict with rules {}
    set rail [dict get $tile rail]
    if {$side eq "bottom"} {
        lassign {psd psc VSS} diffusion tap_contact port
        set tap_bottom $tap_inset
        set rail_bottom 0
    } else {
        lassign {nsd nsc VDD} diffusion tap_contact port
        set tap_bottom [expr {$height - $tap_inset - $tap_height}]
        set rail_bottom [expr {$height - $rail}]
    }
    set contact_left [expr {$tap_inset + $tap_contact_enclosure}]
    set contact_right [expr {$width - $tap_inset - $tap_contact_enclosure}]
    set contact_bottom [expr {$tap_bottom + ($tap_height - $contact) / 2.0}]
    set contact_top [expr {$contact_bottom + $contact}]
    set li_bottom [expr {$contact_bottom - $li_contact_end}]
    set li_top [expr {$contact_top + $li_contact_end}]

    set rects {}
    lappend rects [rect $diffusion $tap_inset $tap_bottom [expr {$width - $tap_inset}] [expr {$tap_bottom + $tap_height}]]
    lappend rects [rect $tap_contact $contact_left $contact_bottom $contact_right $contact_top]
    lappend rects [rect li $contact_left $li_bottom $contact_right $li_top]
    lappend rects [rect m1 0 $rail_bottom $width [expr {$rail_bottom + $rail}]]
    lappend rects [rect mcon $contact_left $contact_bottom $contact_right $contact_top]
    set entry [list $port m1 0 [snap $rail_bottom] [snap $width] [snap [expr {$rail_bottom + $rail}]]]
    return [dict create rects $rects port $entry li_edge [expr {$side eq "bottom" ? $li_top : $li_bottom}]]
}

# Both rails of a transistor leaf
proc leaf::rails {width} {
    variable tile
    set height [dict get $tile height]
    set ground [tap_rail $width bottom $height]
    set supply [tap_rail $width top $height]
    return [dict create rects [concat [dict get $ground rects] [dict get $supply rects]] \
        ports [list [dict get $supply port] [dict get $ground port]] \
        li_bottom [dict get $ground li_edge] li_top [dict get $supply li_edge]]
}

# m1 pins on the pin row over vias, one per {name x}; returns {rects ports}
proc leaf::pins {placements} {
    variable rules
    variable tile
    set half [expr {[dict get $rules contact] / 2.0}]
    set row [dict get $tile pin_row]
    set half_width [expr {$half + [dict get $rules metal1_via_enclosure]}]
    set half_height [expr {[dict get $rules pin_height] / 2.0}]
    set shapes {}
    set ports {}
    foreach {name x} $placements {
        set pad [rect m1 [expr {$x - $half_width}] [expr {$row - $half_height}] [expr {$x + $half_width}] [expr {$row + $half_height}]]
        lappend shapes [rect mcon [expr {$x - $half}] [expr {$row - $half}] [expr {$x + $half}] [expr {$row + $half}]] $pad
        lappend ports [linsert $pad 0 $name]
    }
    return [list $shapes $ports]
}

# A diffusion contact column from bottom to top of a finger at x
proc leaf::contact_column {type x bottom top} {
    variable rules
    set half [expr {[dict get $rules contact] / 2.0}]
    set end [dict get $rules diff_contact_end]
    return [rect $type [expr {$x - $half}] [expr {$bottom + $end}] [expr {$x + $half}] [expr {$top - $end}]]
}

# li over a contact column, stretched from bottom to top
proc leaf::li_column {x bottom top} {
    variable rules
    set half [expr {[dict get $rules contact] / 2.0}]
    return [rect li [expr {$x - $half}] $bottom [expr {$x + $half}] $top]
}

# One NMOS finger below one PMOS finger, gate contact between them.
# Returns a dict: name, width, height, rects {layer x1 y1 x2 y2}, ports
# {name layer x1 y1 x2 y2}, classes {port {class use}}, devices {kind w l ...}
# and, for each device in the same order, terminals {diffusion gate-left-x
# net-left-of-gate net-right-of-gate}.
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

    set rails [rails $width]
    set rects [dict get $rails rects]

    # wells and diffusion
    lappend rects [rect nwell 0 $pin_row $width $height]
    lappend rects [rect ndiff $diff_left $n_bottom $diff_right $n_top]
    lappend rects [rect pdiff $diff_left $p_bottom $diff_right $p_top]

    # source and drain contacts
    foreach {x bottom top type} [list \
            $source_x $n_bottom $n_top ndc $drain_x $n_bottom $n_top ndc \
            $source_x $p_bottom $p_top pdc $drain_x $p_bottom $p_top pdc] {
        lappend rects [contact_column $type $x $bottom $top]
    }

    # gate and its contact
    lappend rects [rect poly $gate_left [expr {$n_bottom - $poly_endcap}] $gate_right [expr {$p_top + $poly_endcap}]]
    lappend rects [rect poly [expr {$source_x - $half - $poly_contact_enclosure}] [expr {$pin_row - $half - $poly_contact_end}] \
        $gate_right [expr {$pin_row + $half + $poly_contact_end}]]
    lappend rects [rect pc [expr {$source_x - $half}] [expr {$pin_row - $half}] [expr {$source_x + $half}] [expr {$pin_row + $half}]]

    # local interconnect: sources to the rails, the joined drains, the gate contact
    set n_li_top [expr {$n_top - $diff_contact_end + $li_contact_end}]
    set p_li_bottom [expr {$p_bottom + $diff_contact_end - $li_contact_end}]
    lappend rects [li_column $source_x [dict get $rails li_bottom] $n_li_top]
    lappend rects [li_column $source_x $p_li_bottom [dict get $rails li_top]]
    lappend rects [li_column $drain_x [expr {$n_bottom + $diff_contact_end - $li_contact_end}] \
        [expr {$p_top - $diff_contact_end + $li_contact_end}]]
    lappend rects [li_column $source_x [expr {$pin_row - $half - $li_contact_end}] [expr {$pin_row + $half + $li_contact_end}]]

    # pins on the grid, one column each
    lassign [pins [list A $source_x Y $drain_x]] shapes ports
    lappend rects {*}$shapes
    lappend ports {*}[dict get $rails ports]

    return [dict create name [dict get $options -name] width [snap $width] height [snap $height] \
        rects $rects ports $ports \
        classes {A {input signal} Y {output signal} VDD {inout power} VSS {inout ground}} \
        devices [list nfet $wn $length pfet $wp $length] \
        terminals [list [list ndiff [snap $gate_left] VSS Y] [list pdiff [snap $gate_left] VDD Y]]]
}

proc leaf::switch_options {arguments} {
    set sizes {-wn -wp -l -inverter_wn -inverter_wp}
    set options [options leaf::transmission_gate [linsert $sizes 0 -name] $sizes $arguments]
    transistor_limits leaf::transmission_gate $options {-wn -inverter_wn} {-wp -inverter_wp}
    return $options
}

# Transmission gate with the inverter that makes its complement gate. The
# pass pair is two NMOS and two PMOS fingers with A on the shared middle
# diffusion and B on the outer ones; the inverter (EN in, ENB out) stands to
# the right. The NMOS gates and the inverter gate are one poly net joined by a
# bar under the diffusions, and the PMOS gates join over theirs to a contact
# on the inverter output.
proc leaf::transmission_gate {args} {
    variable rules
    variable tile
    variable switch_rules
    set options [switch_options $args]
    set wn [dict get $options -wn]
    set wp [dict get $options -wp]
    set length [dict get $options -l]
    set inverter_wn [dict get $options -inverter_wn]
    set inverter_wp [dict get $options -inverter_wp]
    dict with rules {}
    dict with tile {}
    dict with switch_rules {}
    set caller leaf::transmission_gate
    set half [expr {$contact / 2.0}]

    # vertical: the gate bars under the lowest NMOS and over the highest PMOS
    set n_top [expr {$pin_row - $gate_gap}]
    set p_bottom [expr {$pin_row + $gate_gap}]
    set n_bar_top [expr {$n_top - max($wn, $inverter_wn) - $bar_gap}]
    set n_bar_bottom [expr {$n_bar_top - $bar_width}]
    set p_bar_bottom [expr {$p_bottom + max($wp, $inverter_wp) + $bar_gap}]
    set p_bar_top [expr {$p_bar_bottom + $bar_width}]
    set bottom_limit [expr {$tap_inset + $tap_height + $diff_tap_spacing}]
    if {$n_bar_bottom < $bottom_limit - 1e-9} {
        set most [snap [expr {$n_top - $bar_gap - $bar_width - $bottom_limit}]]
        error "$caller: -wn $wn and -inverter_wn $inverter_wn um leave no room for the gate bar (at most $most um)"
    }

    # the PMOS bar contact sits on the inverter output, above everything else
    set p_contact_bottom [expr {$p_bar_bottom + $poly_contact_enclosure}]
    set p_contact_top [expr {$p_contact_bottom + $contact}]
    set top_li_limit [expr {[dict get [tap_rail 0 top $height] li_edge] - $li_spacing}]
    if {$p_contact_top + $li_contact_end > $top_li_limit + 1e-9} {
        set most [snap [expr {$top_li_limit - $li_contact_end - $contact - $poly_contact_enclosure - $bar_gap - $p_bottom}]]
        error "$caller: -wp $wp and -inverter_wp $inverter_wp um leave no room for the gate bar (at most $most um)"
    }
    if {$p_bottom + $inverter_wp + $poly_endcap + $poly_spacing > $p_bar_bottom + 1e-9} {
        error "$caller: -inverter_wp $inverter_wp um must be at least [snap [expr {$poly_endcap + $poly_spacing - $bar_gap}]] um narrower than -wp $wp um, so that its gate clears the PMOS gate bar"
    }

    # horizontal: B, A, B of the pass pair on the grid, then ENB and the inverter source
    set pitch [expr {$column * ceil(($contact + 2 * $contact_to_gate + $length) / $column - 1e-9)}]
    set b_left $column
    set a_x [expr {$b_left + $pitch}]
    set b_right [expr {$a_x + $pitch}]
    set pass_left [expr {min($b_left - $half - $diff_contact_enclosure, $b_left + ($pitch - $length) / 2.0 - $gate_extension)}]
    set pass_right [expr {2 * $a_x - $pass_left}]
    set enclosure [expr {$b_left - $pass_left}]
    set enb_x [expr {$column * ceil(($pass_right + $diff_spacing + $enclosure) / $column - 1e-9)}]
    set source_x [expr {$enb_x + $pitch}]
    set width [expr {$source_x + $column}]
    set inverter_left [expr {$enb_x - $enclosure}]
    set inverter_right [expr {$source_x + $enclosure}]
    set gates {}
    foreach x [list $b_left $a_x $enb_x] {
        set left [expr {$x + ($pitch - $length) / 2.0}]
        lappend gates [list $left [expr {$left + $length}]]
    }
    lassign $gates first second inverter_gate

    set rails [rails $width]
    set rects [dict get $rails rects]

    # wells and diffusion
    lappend rects [rect nwell 0 $pin_row $width $height]
    lappend rects [rect ndiff $pass_left [expr {$n_top - $wn}] $pass_right $n_top]
    lappend rects [rect pdiff $pass_left $p_bottom $pass_right [expr {$p_bottom + $wp}]]
    lappend rects [rect ndiff $inverter_left [expr {$n_top - $inverter_wn}] $inverter_right $n_top]
    lappend rects [rect pdiff $inverter_left $p_bottom $inverter_right [expr {$p_bottom + $inverter_wp}]]

    # contacts and the li over them
    set n_li_top [expr {$n_top - $diff_contact_end + $li_contact_end}]
    set p_li_bottom [expr {$p_bottom + $diff_contact_end - $li_contact_end}]
    foreach x [list $b_left $a_x $b_right] {
        lappend rects [contact_column ndc $x [expr {$n_top - $wn}] $n_top]
        lappend rects [contact_column pdc $x $p_bottom [expr {$p_bottom + $wp}]]
        lappend rects [li_column $x [expr {$n_top - $wn + $diff_contact_end - $li_contact_end}] \
            [expr {$p_bottom + $wp - $diff_contact_end + $li_contact_end}]]
    }
    foreach x [list $enb_x $source_x] {
        lappend rects [contact_column ndc $x [expr {$n_top - $inverter_wn}] $n_top]
        lappend rects [contact_column pdc $x $p_bottom [expr {$p_bottom + $inverter_wp}]]
    }
    lappend rects [li_column $enb_x [expr {$n_top - $inverter_wn + $diff_contact_end - $li_contact_end}] \
        [expr {$p_contact_top + $li_contact_end}]]
    lappend rects [li_column $source_x [dict get $rails li_bottom] $n_li_top]
    lappend rects [li_column $source_x $p_li_bottom [dict get $rails li_top]]

    # EN: NMOS gates, the bar under them, the inverter gate and its contact
    foreach gate [list $first $second] {
        lassign $gate left right
        lappend rects [rect poly $left $n_bar_bottom $right [expr {$n_top + $poly_endcap}]]
    }
    lassign $inverter_gate left right
    lappend rects [rect poly $left $n_bar_bottom $right [expr {$p_bottom + $inverter_wp + $poly_endcap}]]
    lappend rects [rect poly [lindex $first 0] $n_bar_bottom $right $n_bar_top]
    lappend rects [rect poly $left [expr {$pin_row - $half - $poly_contact_end}] \
        [expr {$source_x + $half + $poly_contact_enclosure}] [expr {$pin_row + $half + $poly_contact_end}]]
    lappend rects [rect pc [expr {$source_x - $half}] [expr {$pin_row - $half}] [expr {$source_x + $half}] [expr {$pin_row + $half}]]
    lappend rects [li_column $source_x [expr {$pin_row - $half - $li_contact_end}] [expr {$pin_row + $half + $li_contact_end}]]

    # ENB: PMOS gates, the bar over them and its contact on the inverter output
    foreach gate [list $first $second] {
        lassign $gate left right
        lappend rects [rect poly $left [expr {$p_bottom - $poly_endcap}] $right $p_bar_top]
    }
    set pad_right [expr {$enb_x + $half + $poly_contact_end}]
    lappend rects [rect poly [lindex $first 0] $p_bar_bottom $pad_right $p_bar_top]
    lappend rects [rect poly [expr {$enb_x - $half - $poly_contact_end}] $p_bar_bottom $pad_right \
        [expr {$p_contact_top + $poly_contact_enclosure}]]
    lappend rects [rect pc [expr {$enb_x - $half}] $p_contact_bottom [expr {$enb_x + $half}] $p_contact_top]

    # B: the outer columns joined in m1 across the NMOS and across the PMOS
    set strap_end [expr {$half + $metal1_via_end}]
    foreach centre [list [expr {$n_top - $wn / 2.0}] [expr {$p_bottom + $wp / 2.0}]] {
        foreach x [list $b_left $b_right] {
            lappend rects [rect mcon [expr {$x - $half}] [expr {$centre - $half}] [expr {$x + $half}] [expr {$centre + $half}]]
        }
        lappend rects [rect m1 [expr {$b_left - $strap_end}] [expr {$centre - $half - $metal1_via_enclosure}] \
            [expr {$b_right + $strap_end}] [expr {$centre + $half + $metal1_via_enclosure}]]
    }

    # pins on the grid
    lassign [pins [list A $a_x B $b_left EN $source_x]] shapes ports
    lappend rects {*}$shapes
    lappend ports {*}[dict get $rails ports]

    return [dict create name [dict get $options -name] width [snap $width] height [snap $height] \
        rects $rects ports $ports \
        classes {A {inout signal} B {inout signal} EN {input signal} VDD {inout power} VSS {inout ground}} \
        devices [list nfet $wn $length nfet $wn $length pfet $wp $length pfet $wp $length \
            nfet $inverter_wn $length pfet $inverter_wp $length] \
        terminals [list \
            [list ndiff [snap [lindex $first 0]] B A] [list ndiff [snap [lindex $second 0]] A B] \
            [list pdiff [snap [lindex $first 0]] B A] [list pdiff [snap [lindex $second 0]] A B] \
            [list ndiff [snap [lindex $inverter_gate 0]] ENB VSS] [list pdiff [snap [lindex $inverter_gate 0]] ENB VDD]]]
}

# One cap_mim_m3_1 unit. The met3 bottom plate runs the full width, so units
# in a row share it; the met4 strap over the top plate runs the full height,
# so units in a column share the top plate. Rows are spaced for the rule that
# keeps a MIM clear of unrelated met3, because each row's plate is its own.
proc leaf::mim {args} {
    variable rules
    variable mim_rules
    set options [options leaf::mim {-name -w -l} {-w -l} $args]
    set w [dict get $options -w]
    set l [dict get $options -l]
    dict with rules {}
    dict with mim_rules {}
    foreach key {-w -l} {
        set value [dict get $options $key]
        if {$value < $w_min || $value > $w_max} {
            error "leaf::mim: $key $value um is outside $w_min to $w_max um"
        }
    }

    set width [expr {$w + $spacing_x}]
    set height [expr {$l + $unrelated_metal3 + $bottom_surround + $margin_y}]
    set cap_left [expr {($width - $w) / 2.0}]
    set cap_bottom [expr {($height - $l) / 2.0}]
    set cap_right [expr {$cap_left + $w}]
    set cap_top [expr {$cap_bottom + $l}]

    set rects {}
    lappend rects [rect m3 0 [expr {$cap_bottom - $bottom_surround}] $width [expr {$cap_top + $bottom_surround}]]
    lappend rects [rect mimcap $cap_left $cap_bottom $cap_right $cap_top]
    lappend rects [rect mimcc [expr {$cap_left + $contact_inset}] [expr {$cap_bottom + $contact_inset}] \
        [expr {$cap_right - $contact_inset}] [expr {$cap_top - $contact_inset}]]
    set strap_left [expr {$cap_left + $contact_inset - $top_surround}]
    set strap_right [expr {$cap_right - $contact_inset + $top_surround}]
    lappend rects [rect m4 $strap_left 0 $strap_right $height]

    # substrate tap along the bottom edge, as in the transistor rows
    set ground [tap_rail $width bottom $height]
    lappend rects {*}[dict get $ground rects]

    set ports [list \
        [list TOP m4 [snap $strap_left] 0 [snap $strap_right] [snap $height]] \
        [list BOT m3 0 [snap [expr {$cap_bottom - $bottom_surround}]] [snap $width] [snap [expr {$cap_top + $bottom_surround}]]] \
        [dict get $ground port]]
    return [dict create name [dict get $options -name] width [snap $width] height [snap $height] \
        rects $rects ports $ports \
        classes {TOP {inout signal} BOT {inout signal} VSS {inout ground}} \
        devices [list mim $w $l]]
}

# One res_high_po_0p35 segment lying along x, in a p+ ring that ties its body
# to VSS. The heads are drawn as Magic's generator draws them.
proc leaf::resistor {args} {
    variable rules
    variable resistor_rules
    set options [options leaf::resistor {-name -l} {-l} $args]
    set l [dict get $options -l]
    dict with rules {}
    dict with resistor_rules {}
    if {$l < $l_min || $l > $l_max} {
        error "leaf::resistor: -l $l um is outside $l_min to $l_max um"
    }

    set inner [expr {$ring + $ring_space}]
    set body [expr {$l - $length_delta}]
    set height [expr {2 * $inner + $w}]
    set width [expr {2 * $inner + 2 * $head + $body}]
    set bottom $inner
    set top [expr {$inner + $w}]
    set centre [expr {$height / 2.0}]
    set left_head [list $inner [expr {$inner + $head}]]
    set right_head [list [expr {$width - $inner - $head}] [expr {$width - $inner}]]

    set rects {}

    # ring: diffusion at the corners, contacts along the sides
    foreach {x1 y1 x2 y2} [list 0 0 $width $ring 0 [expr {$height - $ring}] $width $height \
            0 0 $ring $height [expr {$width - $ring}] 0 $width $height] {
        lappend rects [rect psd $x1 $y1 $x2 $y2]
        lappend rects [rect li $x1 $y1 $x2 $y2]
    }
    foreach {x1 y1 x2 y2} [list $ring_contact_end 0 [expr {$width - $ring_contact_end}] $ring \
            $ring_contact_end [expr {$height - $ring}] [expr {$width - $ring_contact_end}] $height \
            0 $ring_contact_end $ring [expr {$height - $ring_contact_end}] \
            [expr {$width - $ring}] $ring_contact_end $width [expr {$height - $ring_contact_end}]] {
        lappend rects [rect psc $x1 $y1 $x2 $y2]
    }

    # body and heads
    lappend rects [rect ppolyres [lindex $left_head 1] $bottom [lindex $right_head 0] $top]
    set ports {}
    foreach {port span outer_end body_end} [list A $left_head 0 1 B $right_head 1 0] {
        lassign $span x1 x2
        lappend rects [rect xpc $x1 $bottom $x2 $top]
        set via_left [expr {$x1 + ($outer_end == 0 ? $head_via_end : $head_via_body)}]
        set via_right [expr {$x2 - ($outer_end == 1 ? $head_via_end : $head_via_body)}]
        set via_half [expr {$w / 2.0 - $head_via_inset}]
        lappend rects [rect mcon $via_left [expr {$centre - $via_half}] $via_right [expr {$centre + $via_half}]]
        set pad [rect m1 [expr {$via_left - $metal1_via_end}] [expr {$centre - $via_half - $metal1_via_enclosure}] \
            [expr {$via_right + $metal1_via_end}] [expr {$centre + $via_half + $metal1_via_enclosure}]]
        lappend rects $pad
        lappend ports [linsert $pad 0 $port]
    }

    # VSS pin on the middle of the lower side, long enough for the met1 minimum area
    set half [expr {$pin_length / 2.0}]
    set middle [expr {$width / 2.0}]
    set via_bottom $metal1_via_enclosure
    set via_top [expr {$via_bottom + $contact}]
    set pin_top [expr {$via_top + $metal1_via_enclosure}]
    lappend rects [rect li [expr {$middle - $half}] 0 [expr {$middle + $half}] $pin_top]
    lappend rects [rect mcon [expr {$middle - $half + $metal1_via_end}] $via_bottom [expr {$middle + $half - $metal1_via_end}] $via_top]
    set pad [rect m1 [expr {$middle - $half}] 0 [expr {$middle + $half}] $pin_top]
    lappend rects $pad
    lappend ports [linsert $pad 0 VSS]

    return [dict create name [dict get $options -name] width [snap $width] height [snap $height] \
        rects $rects ports $ports \
        classes {A {inout signal} B {inout signal} VSS {inout ground}} \
        devices [list res $w $l]]
}

proc leaf::names {} {
    variable leaves
    return [dict keys $leaves]
}

proc leaf::kind {name} {
    variable leaves
    if {![dict exists $leaves $name]} {
        error "leaf::geometry: no leaf named \"$name\" (known: [join [dict keys $leaves] {, }])"
    }
    return [dict get $leaves $name kind]
}

proc leaf::geometry {name} {
    variable leaves
    set kind [kind $name]
    set sizes [dict remove [dict get $leaves $name] kind]
    set maker [dict get {inverter inverter switch transmission_gate mim mim resistor resistor} $kind]
    return [$maker -name $name {*}$sizes]
}

package provide leaf 1.0
