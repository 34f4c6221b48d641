# Leaf schematics with their drawn junctions: tclsh layout/leaf/junctions.tcl [CELL ...]
#
# Reads each leaf's hand-written schematic in cells/src/ and writes it to
# cells/ with AD, AS, PD and PS on every MOSFET, taken from the diffusion and
# gates that leaf.tcl draws. A diffusion between two gates is shared, and each
# device takes half of its area and perimeter, as Magic's extraction does. The
# perimeter counts the gate edge, as the kit's models (permod 1) expect.

source [file join [file dirname [info script]] leaf.tcl]

namespace eval leaf::junctions {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable models {nfet sky130_fd_pr__nfet_01v8 pfet sky130_fd_pr__pfet_01v8}
}

proc leaf::junctions::fail {message} {
    return -code error -errorcode {LEAF JUNCTIONS} $message
}

proc leaf::junctions::close_to {a b} {
    return [expr {abs($a - $b) <= 1e-6 * max(abs($a), abs($b), 1.0)}]
}

# The diffusion rectangle of a layer that holds a gate's left edge
proc leaf::junctions::diffusion {geometry layer gate_left} {
    set found {}
    foreach shape [dict get $geometry rects] {
        lassign $shape name x1 y1 x2 y2
        if {$name eq $layer && $x1 < $gate_left && $gate_left < $x2} {
            lappend found [list $x1 $y1 $x2 $y2]
        }
    }
    if {[llength $found] != 1} {
        fail "[dict get $geometry name]: [llength $found] $layer rectangles under the gate at x = $gate_left, not 1"
    }
    return [lindex $found 0]
}

# The poly that crosses a diffusion at a gate's left edge, as {left right}
proc leaf::junctions::gate {geometry box gate_left} {
    lassign $box dx1 dy1 dx2 dy2
    foreach shape [dict get $geometry rects] {
        lassign $shape name x1 y1 x2 y2
        if {$name eq "poly" && [close_to $x1 $gate_left] && $y1 < $dy1 && $y2 > $dy2 && $x2 < $dx2} {
            return [list $x1 $x2]
        }
    }
    fail "[dict get $geometry name]: no poly crosses the diffusion at x = $gate_left"
}

# Area and perimeter on each side of every transistor, as a list in the order
# of the geometry's devices: {kind w l nets {NET {area perimeter} ...}}
proc leaf::junctions::drawn {geometry} {
    if {![dict exists $geometry terminals]} {
        return {}
    }
    set devices [dict get $geometry devices]
    set terminals [dict get $geometry terminals]
    if {[llength $terminals] * 3 != [llength $devices]} {
        fail "[dict get $geometry name]: [llength $terminals] terminal records for [expr {[llength $devices] / 3}] devices"
    }

    # gates on each diffusion, so that a shared region is split
    set records {}
    foreach terminal $terminals {kind w l} $devices {
        lassign $terminal layer gate_left left_net right_net
        set box [diffusion $geometry $layer $gate_left]
        lassign $box x1 y1 x2 y2
        if {![close_to [expr {$y2 - $y1}] $w]} {
            fail "[dict get $geometry name]: the $layer under the gate at x = $gate_left is [expr {$y2 - $y1}] um high, not W = $w um"
        }
        set span [gate $geometry $box $gate_left]
        if {![close_to [expr {[lindex $span 1] - [lindex $span 0]}] $l]} {
            fail "[dict get $geometry name]: the gate at x = $gate_left is [expr {[lindex $span 1] - [lindex $span 0]}] um long, not L = $l um"
        }
        lappend records [dict create kind $kind w $w l $l box $box span $span left $left_net right $right_net]
    }

    set result {}
    foreach record $records {
        dict with record {}
        lassign $box x1 y1 x2 y2
        lassign $span gate_left gate_right
        set left_end $x1
        set right_end $x2
        set left_shared 1
        set right_shared 1
        foreach other $records {
            if {[dict get $other box] ne $box || [dict get $other span] eq $span} {
                continue
            }
            lassign [dict get $other span] other_left other_right
            if {$other_right <= $gate_left && $other_right > $left_end - 1e-9} {
                set left_end $other_right
                set left_shared 2
            }
            if {$other_left >= $gate_right && $other_left < $right_end + 1e-9} {
                set right_end $other_left
                set right_shared 2
            }
        }
        set nets {}
        foreach net [list $left $right] length [list [expr {$gate_left - $left_end}] [expr {$right_end - $gate_right}]] \
                share [list $left_shared $right_shared] {
            if {!($length > 0)} {
                fail "[dict get $geometry name]: no diffusion beside the gate at x = $gate_left"
            }
            dict set nets $net [list [expr {$length * $w / $share}] [expr {2 * ($length + $w) / $share}]]
        }
        lappend result [dict create kind $kind w $w l $l nets $nets]
    }
    return $result
}

proc leaf::junctions::number {value} {
    return [format %.6g [expr {round($value * 1e6) / 1e6}]]
}

# A device line of a schematic as {name drain gate source bulk model sizes}
proc leaf::junctions::device_line {line} {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 6} {
        fail "cannot read the device line \"$line\""
    }
    lassign $words name drain gate source bulk model
    set sizes [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([A-Za-z]+)=(\S+)$} $word -> key value]} {
            fail "cannot read \"$word\" in \"$line\""
        }
        dict set sizes [string tolower $key] $value
    }
    return [list $name $drain $gate $source $bulk $model $sizes]
}

# The generated schematic of one leaf, from its hand-written source text
proc leaf::junctions::schematic {name source} {
    variable models
    set geometry [leaf::geometry $name]
    set drawn [drawn $geometry]
    set transistors [dict values $models]
    set lines [list "* generated by layout/leaf/junctions.tcl from cells/src/$name.spice and the drawn" \
        "* diffusions of layout/leaf/leaf.tcl; edit those, not this file"]
    set index 0
    foreach line [split [string trimright $source \n] \n] {
        if {![string match X* $line]} {
            lappend lines $line
            continue
        }
        lassign [device_line $line] device drain gate source bulk model sizes
        if {$model ni $transistors} {
            lappend lines $line
            continue
        }
        foreach key {ad as pd ps} {
            if {[dict exists $sizes $key]} {
                fail "$name: $device gives $key, which the generator writes"
            }
        }
        if {$index >= [llength $drawn]} {
            fail "$name: $device has no drawn device"
        }
        set record [lindex $drawn $index]
        incr index
        set kind [lindex [dict keys [dict filter $models value $model]] 0]
        if {$kind ne [dict get $record kind] || ![close_to [dict get $sizes w] [dict get $record w]]
                || ![close_to [dict get $sizes l] [dict get $record l]]} {
            fail "$name: $device is $kind w=[dict get $sizes w] l=[dict get $sizes l], but drawn device $index is\
                [dict get $record kind] w=[dict get $record w] l=[dict get $record l]"
        }
        set nets [dict get $record nets]
        foreach net [list $drain $source] {
            if {![dict exists $nets $net]} {
                fail "$name: $device has $net on a drain or source, which the drawing puts on neither side of its gate ([join [dict keys $nets] { and }])"
            }
        }
        lassign [dict get $nets $drain] ad pd
        lassign [dict get $nets $source] as ps
        lappend lines "$line ad=[number $ad] as=[number $as] pd=[number $pd] ps=[number $ps]"
    }
    if {$index != [llength $drawn]} {
        fail "$name: the schematic has $index MOSFETs, the drawing [llength $drawn]"
    }
    return [join $lines \n]\n
}

# MOSFETs of a netlist as {model w l gate bulk sides}, where sides holds
# {net area perimeter} for drain and source in net order. Extracted nets carry
# Magic's node suffix after "__", and internal nets may differ in case.
proc leaf::junctions::transistors {text what} {
    variable models
    set found {}
    foreach line [split $text \n] {
        if {![string match {[Xx]*} $line]} {
            continue
        }
        if {[catch {device_line $line} device]} {
            fail "$what: $device"
        }
        lassign $device name drain gate source bulk model sizes
        if {$model ni [dict values $models]} {
            continue
        }
        foreach key {w l ad pd as ps} {
            if {![dict exists $sizes $key] || ![string is double -strict [dict get $sizes $key]]} {
                fail "$what: $name gives no number for $key"
            }
        }
        set sides {}
        foreach net [list $drain $source] area [list [dict get $sizes ad] [dict get $sizes as]] \
                perimeter [list [dict get $sizes pd] [dict get $sizes ps]] {
            lappend sides [list [net $net] $area $perimeter]
        }
        lappend found [dict create name $name model $model w [dict get $sizes w] l [dict get $sizes l] \
            gate [net $gate] bulk [net $bulk] sides [lsort -index 0 $sides]]
    }
    return $found
}

proc leaf::junctions::net {name} {
    regsub {__.*$} $name "" name
    return [string tolower $name]
}

proc leaf::junctions::same_device {a b} {
    foreach key {model gate bulk} {
        if {[dict get $a $key] ne [dict get $b $key]} {
            return 0
        }
    }
    foreach key {w l} {
        if {![close_to [dict get $a $key] [dict get $b $key]]} {
            return 0
        }
    }
    return [expr {[lmap side [dict get $a sides] {lindex $side 0}] eq [lmap side [dict get $b sides] {lindex $side 0}]}]
}

# Largest relative difference of area and perimeter between two devices
proc leaf::junctions::difference {a b} {
    set worst 0.0
    foreach side_a [dict get $a sides] side_b [dict get $b sides] {
        foreach value_a [lrange $side_a 1 2] value_b [lrange $side_b 1 2] {
            set reference [expr {max(abs($value_a), abs($value_b))}]
            if {$reference > 0} {
                set worst [expr {max($worst, abs($value_a - $value_b) / $reference)}]
            }
        }
    }
    return $worst
}

# Differences between a schematic's junctions and an extraction's, a line
# each; none when every device pairs with one on the other side within the
# tolerance. The closest unpaired candidate is taken, so that two fingers of
# the same kind pair however they are listed.
proc leaf::junctions::compare {schematic extracted {tolerance 0.02}} {
    set ours [transistors $schematic "the schematic"]
    set theirs [transistors $extracted "the extraction"]
    if {[llength $ours] == 0} {
        fail "the schematic has no MOSFET"
    }
    set findings {}
    set left $theirs
    foreach device $ours {
        set best -1
        set best_difference Inf
        set index 0
        foreach candidate $left {
            if {[same_device $device $candidate]} {
                set difference [difference $device $candidate]
                if {$difference < $best_difference} {
                    set best $index
                    set best_difference $difference
                }
            }
            incr index
        }
        if {$best < 0} {
            lappend findings "[dict get $device name] ([dict get $device model] w=[dict get $device w] on\
                [join [lmap side [dict get $device sides] {lindex $side 0}] { and }]) is missing from the extraction"
            continue
        }
        set match [lindex $left $best]
        set left [lreplace $left $best $best]
        if {$best_difference > $tolerance} {
            lappend findings [format "%s differs from extracted %s by %.2f%% in its junctions (schematic %s, extraction %s)" \
                [dict get $device name] [dict get $match name] [expr {100 * $best_difference}] \
                [dict get $device sides] [dict get $match sides]]
        }
    }
    foreach device $left {
        lappend findings "extracted [dict get $device name] ([dict get $device model] w=[dict get $device w]) is missing from the schematic"
    }
    return $findings
}

proc leaf::junctions::source_text {name} {
    variable root
    set path [file join $root cells src $name.spice]
    if {[catch {open $path} handle]} {
        fail "no schematic source for $name: $handle"
    }
    set text [read $handle]
    close $handle
    return $text
}

# Written beside and renamed, so that a failed run leaves no half-written file
proc leaf::junctions::write {name folder} {
    set text [schematic $name [source_text $name]]
    set path [file join $folder $name.spice]
    set handle [open $path.new w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.new $path
    return $path
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set names [expr {[llength $::argv] ? $::argv : [leaf::names]}]
    if {[catch {
        foreach name $names {
            puts "junctions: [leaf::junctions::write $name [file join $leaf::junctions::root cells]]"
        }
    } message]} {
        puts stderr "junctions.tcl: $message"
        exit 1
    }
}
