# Layout check of the tiled block: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/check_layout.tcl
# LAYOUT names the .mag (default build/layout/phase_shifter.mag), LAYOUT_PATH the folders of its subcells, colon-separated (default build/layout/leaf)

namespace eval check {
    # every n-type MOS layer of sky130A.tech
    variable nmos_layers {nmos scnmos npd npass nnmos mvnmos mvnnmos mvnmosesd nmoslvt nsonos}

    variable ptap_layers {psubdiff psubdiffcont mvpsubdiff mvpsubdiffcont}

    # A port label's shape takes in the contacts that sit on its layer's
    # plane, because Magic cuts a metal where a via is drawn.
    variable conductors {
        locali {locali rlocali viali ndiffc pdiffc mvndiffc mvpdiffc polycont xpolycontact
                psubdiffcont nsubdiffcont mvpsubdiffcont mvnsubdiffcont}
        metal1 {metal1 rmetal1 viali via1}
        metal2 {metal2 rmetal2 via1 via2}
        metal3 {metal3 rmetal3 via2 via3}
        metal4 {metal4 rmetal4 via3 via4 mimcapcontact}
        metal5 {metal5 rmetal5 via4 mimcap2contact mrdlcontact}
    }

    # sections of a .mag that hold no paint of ours
    variable plain_sections {labels properties end}
    variable ignored_sections {checkpaint error_p error_s error_ps}

    # um per lambda in sky130A
    variable lambda 0.01

    # groups are found through square buckets of this side, in um
    variable bucket_um 2.0

    variable failures 0
    variable canonical
    array set canonical {}
}

proc check::stop {message} {
    return -code error -errorcode {LAYOUT_CHECK STOP} $message
}

proc check::item {ok text} {
    variable failures
    if {$ok} {
        puts "ok   $text"
    } else {
        puts "FAIL $text"
        incr failures
    }
}

# Magic's own name for a layer or alias, or "" for a name it does not know
proc check::layer {name} {
    variable canonical
    if {![info exists canonical($name)]} {
        set canonical($name) [tech layers $name]
    }
    return $canonical($name)
}

proc check::integers {words} {
    foreach word $words {
        if {![string is entier -strict $word]} {
            return 0
        }
    }
    return 1
}

# .mag reader
proc check::read_mag {file} {
    variable plain_sections
    variable ignored_sections
    variable lambda

    if {![file exists $file]} {
        stop "$file: no such file"
    }
    if {![file isfile $file]} {
        stop "$file: not a file"
    }
    if {[catch {open $file r} channel]} {
        stop "$file: cannot be read ($channel)"
    }
    set text [read $channel]
    close $channel

    set lines [split $text \n]
    if {[string trim [lindex $lines 0]] ne "magic"} {
        stop "$file: not a Magic layout, its first line is not \"magic\""
    }

    set layers [dict create]
    set uses {}
    set labels {}
    set tech ""
    set scale $lambda
    set section ""
    set ended 0
    set last ""
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        set unread "$file line $number: cannot read \"[string range [string trim $line] 0 59]\""
        if {$ended} {
            stop "$unread after \"<< end >>\""
        }
        set count [llength $words]
        set keyword [lindex $words 0]
        set numbers [lrange $words 1 end]
        set kind $keyword
        switch -- $keyword {
            tech {
                if {$count != 2} {
                    stop $unread
                }
                set tech [lindex $words 1]
            }
            magscale {
                if {$count != 3 || ![integers $numbers] || [lindex $words 1] <= 0 || [lindex $words 2] <= 0} {
                    stop $unread
                }
                set scale [expr {$lambda * [lindex $words 1] / double([lindex $words 2])}]
            }
            timestamp {
                if {$count != 2 || ![integers $numbers]} {
                    stop $unread
                }
            }
            << {
                if {![regexp {^<<\s*(\S+)\s*>>$} [string trim $line] -> section]} {
                    stop $unread
                }
                if {$section eq "end"} {
                    set ended 1
                } elseif {$section ni $plain_sections && $section ni $ignored_sections && [layer $section] eq ""} {
                    stop "$file line $number: unknown layer \"$section\""
                }
            }
            rect {
                if {$count != 5 || ![integers $numbers] || $section eq "" || $section in $plain_sections} {
                    stop $unread
                }
                lassign $numbers x1 y1 x2 y2
                if {$x1 >= $x2 || $y1 >= $y2} {
                    stop $unread
                }
                if {$section ni $ignored_sections} {
                    dict lappend layers [layer $section] [list $x1 $y1 $x2 $y2]
                }
            }
            tri {
                stop "$file line $number: non-Manhattan paint, which this check cannot measure"
            }
            use {
                if {$count < 3 || $count > 4} {
                    stop $unread
                }
                lappend uses [list [lindex $words 1] [lindex $words 3]]
            }
            array - transform {
                if {$count != 7 || ![integers $numbers]} {
                    stop $unread
                }
            }
            box {
                if {$count != 5 || ![integers $numbers]} {
                    stop $unread
                }
            }
            rlabel - label {
                set pattern {^\S+\s+(\S+)\s+(?:s\s+)?(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+-?\d+\s+(.*\S)\s*$}
                if {$section ne "labels" || ![regexp $pattern $line -> layer x1 y1 x2 y2 name]} {
                    stop $unread
                }
                lappend labels [list $name $layer $x1 $y1 $x2 $y2 ""]
                set kind label
            }
            flabel {
                set pattern {^flabel\s+(\S+)\s+(?:s\s+)?(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+-?\d+\s+\S+\s+-?\d+\s+-?\d+\s+-?\d+\s+-?\d+\s+(.*\S)\s*$}
                if {$section ne "labels" || ![regexp $pattern $line -> layer x1 y1 x2 y2 name]} {
                    stop $unread
                }
                lappend labels [list $name $layer $x1 $y1 $x2 $y2 ""]
                set kind label
            }
            port {
                if {$last ne "label" || $count < 3 || ![string is entier -strict [lindex $words 1]]} {
                    stop $unread
                }
                lset labels end 6 [lindex $words 1]
            }
            string {
                if {$section ne "properties"} {
                    stop $unread
                }
            }
            default {
                stop $unread
            }
        }
        set last $kind
    }
    if {!$ended} {
        stop "$file: no \"<< end >>\" line, so the file is cut short"
    }
    if {$tech eq ""} {
        stop "$file: no tech line"
    }
    if {$tech ne [tech name]} {
        stop "$file: drawn for tech $tech, but Magic has [tech name] loaded"
    }
    return [dict create file $file tech $tech scale $scale layers $layers uses $uses labels $labels]
}

# Reads every .mag of the hierarchy as Magic will find it: a subcell is
# looked for where its use line points (or beside its parent), then on the
# search path. Returns the number of subcells.
proc check::read_hierarchy {top folders} {
    set seen [dict create [file rootname [file tail $top]] $top]
    set queue [list $top]
    while {[llength $queue] > 0} {
        set queue [lassign $queue file]
        set mag [read_mag $file]
        foreach use [dict get $mag uses] {
            lassign $use cell hint
            if {[dict exists $seen $cell]} {
                continue
            }
            set parent [file dirname $file]
            set places [expr {$hint ne "" ? [list [file join $parent $hint]] : [list $parent]}]
            lappend places {*}$folders
            set found ""
            foreach place $places {
                if {[file isfile [file join $place $cell.mag]]} {
                    set found [file normalize [file join $place $cell.mag]]
                    break
                }
            }
            if {$found eq ""} {
                stop "subcell $cell, used in [file tail $file], is in none of [join $places {, }]"
            }
            dict set seen $cell $found
            lappend queue $found
        }
    }
    return [expr {[dict size $seen] - 1}]
}

# Flattens the top cell into a scratch cell and saves that into folder
proc check::flatten_copy {top folders folder} {
    path search [join [concat [list [file dirname $top]] $folders] " "]
    load $top
    set scratch layout_check_flat
    flatten $scratch

    # Magic reads a subcell it cannot find as an empty cell and carries on
    foreach cell [cellname list allcells] {
        if {"not-found" in [cellname flags $cell]} {
            stop "Magic could not read subcell $cell of [file tail $top]"
        }
    }

    load $scratch

    # saved from inside the folder, because a path in save renames the cell
    set here [pwd]
    cd $folder
    try {
        save $scratch
    } finally {
        cd $here
    }
    set file [file join $folder $scratch.mag]
    if {![file isfile $file]} {
        stop "the flattened copy of [file tail $top] was not saved"
    }
    return $file
}

# geometry, on rectangles {x1 y1 x2 y2} in the units of one .mag

proc check::bbox {rects} {
    lassign [lindex $rects 0] left bottom right top
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set left [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right [expr {max($right, $x2)}]
        set top [expr {max($top, $y2)}]
    }
    return [list $left $bottom $right $top]
}

proc check::area {rect} {
    lassign $rect x1 y1 x2 y2
    return [expr {($x2 - $x1) * ($y2 - $y1)}]
}

# sharing area or an edge of some length; a shared corner alone does not join
proc check::joined {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set width [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set height [expr {min($ay2, $by2) - max($ay1, $by1)}]
    return [expr {$width >= 0 && $height >= 0 && ($width > 0 || $height > 0)}]
}

# sharing any point, for a label that may be a line or a point
proc check::touches {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {min($ax2, $bx2) >= max($ax1, $bx1) && min($ay2, $by2) >= max($ay1, $by1)}]
}

proc check::inside {x y rects} {
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x > $x1 && $x < $x2 && $y > $y1 && $y < $y2} {
            return 1
        }
    }
    return 0
}

proc check::root {parents_name index} {
    upvar 1 $parents_name parents
    while {$parents($index) != $index} {
        set parents($index) $parents($parents($index))
        set index $parents($index)
    }
    return $index
}

# Connected groups of rects; returns lists of indices into rects
proc check::groups {rects bucket} {
    set count [llength $rects]
    array set parents {}
    set buckets [dict create]
    for {set index 0} {$index < $count} {incr index} {
        set parents($index) $index
        lassign [lindex $rects $index] x1 y1 x2 y2
        for {set column [expr {$x1 / $bucket}]} {$column <= $x2 / $bucket} {incr column} {
            for {set row [expr {$y1 / $bucket}]} {$row <= $y2 / $bucket} {incr row} {
                dict lappend buckets $column,$row $index
            }
        }
    }
    dict for {key members} $buckets {
        set size [llength $members]
        for {set first 0} {$first < $size} {incr first} {
            set a [lindex $members $first]
            for {set second [expr {$first + 1}]} {$second < $size} {incr second} {
                set b [lindex $members $second]
                set root_a [root parents $a]
                set root_b [root parents $b]
                if {$root_a != $root_b && [joined [lindex $rects $a] [lindex $rects $b]]} {
                    set parents($root_a) $root_b
                }
            }
        }
    }
    set found [dict create]
    for {set index 0} {$index < $count} {incr index} {
        dict lappend found [root parents $index] $index
    }
    return [dict values $found]
}

# Area of rect that none of covers overlaps
proc check::uncovered_area {rect covers} {
    lassign $rect x1 y1 x2 y2
    set xs [list $x1 $x2]
    set ys [list $y1 $y2]
    set near {}
    foreach cover $covers {
        lassign $cover cx1 cy1 cx2 cy2
        if {$cx2 <= $x1 || $cx1 >= $x2 || $cy2 <= $y1 || $cy1 >= $y2} {
            continue
        }
        lappend near $cover
        lappend xs [expr {max($cx1, $x1)}] [expr {min($cx2, $x2)}]
        lappend ys [expr {max($cy1, $y1)}] [expr {min($cy2, $y2)}]
    }
    if {[llength $near] == 0} {
        return [area $rect]
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set uncovered 0
    foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
        foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
            if {![inside [expr {($xa + $xb) / 2.0}] [expr {($ya + $yb) / 2.0}] $near]} {
                incr uncovered [expr {($xb - $xa) * ($yb - $ya)}]
            }
        }
    }
    return $uncovered
}

# Walks the outline of an island (a list of rects) and tests the n-well just
# inside and just outside each piece of it. Returns {outline uncovered {x y}}
# with the lengths in units and the middle of the first uncovered piece.
proc check::outline_gaps {island nwells} {
    lassign [bbox $island] left bottom right top
    set near {}
    set xs {}
    set ys {}
    set edge_xs {}
    set edge_ys {}
    foreach rect $island {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
        lappend edge_xs $x1 $x2
        lappend edge_ys $y1 $y2
    }
    foreach rect $nwells {
        lassign $rect x1 y1 x2 y2
        if {$x2 < $left || $x1 > $right || $y2 < $bottom || $y1 > $top} {
            continue
        }
        lappend near $rect
        foreach x [list $x1 $x2] {
            if {$x > $left && $x < $right} {
                lappend xs $x
            }
        }
        foreach y [list $y1 $y2] {
            if {$y > $bottom && $y < $top} {
                lappend ys $y
            }
        }
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]

    set outline 0
    set uncovered 0
    set first {}
    foreach x [lsort -integer -unique $edge_xs] {
        foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
            set y [expr {($ya + $yb) / 2.0}]
            set in_left [inside [expr {$x - 0.5}] $y $island]
            if {$in_left == [inside [expr {$x + 0.5}] $y $island]} {
                continue
            }
            incr outline [expr {$yb - $ya}]
            if {![inside [expr {$x - 0.5}] $y $near] || ![inside [expr {$x + 0.5}] $y $near]} {
                incr uncovered [expr {$yb - $ya}]
                if {$first eq ""} {
                    set first [list $x $y]
                }
            }
        }
    }
    foreach y [lsort -integer -unique $edge_ys] {
        foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
            set x [expr {($xa + $xb) / 2.0}]
            set in_below [inside $x [expr {$y - 0.5}] $island]
            if {$in_below == [inside $x [expr {$y + 0.5}] $island]} {
                continue
            }
            incr outline [expr {$xb - $xa}]
            if {![inside $x [expr {$y - 0.5}] $near] || ![inside $x [expr {$y + 0.5}] $near]} {
                incr uncovered [expr {$xb - $xa}]
                if {$first eq ""} {
                    set first [list $x $y]
                }
            }
        }
    }
    return [list $outline $uncovered $first]
}

# Floods the plane from outside the frame, with p+ tap outside deep n-well
# as walls, on a grid of the distinct coordinates. Returns, for each island,
# the middle of the first grid cell of it that the flood reached, or "".
proc check::substrate_reach {islands taps frame} {
    set deep {}
    foreach island $islands {
        lappend deep {*}$island
    }
    set walls {}
    foreach tap $taps {
        if {[uncovered_area $tap $deep] > 0} {
            lappend walls $tap
        }
    }

    lassign $frame left bottom right top
    set xs [list $left $right]
    set ys [list $bottom $top]
    foreach rect [concat $walls $deep] {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]
    set index 0
    foreach x $xs {
        set column_of($x) $index
        incr index
    }
    set index 0
    foreach y $ys {
        set row_of($y) $index
        incr index
    }

    # 0 open, 1 wall, 2 + n island n; deep n-well is painted last because
    # a tap inside it sits on isolated p-well, not on the substrate
    set cells [lrepeat [expr {$columns * $rows}] 0]
    set marks [list {*}[lrepeat [llength $walls] 1]]
    set shapes $walls
    set number 0
    foreach island $islands {
        foreach rect $island {
            lappend shapes $rect
            lappend marks [expr {2 + $number}]
        }
        incr number
    }
    foreach rect $shapes mark $marks {
        lassign $rect x1 y1 x2 y2
        for {set column $column_of($x1)} {$column < $column_of($x2)} {incr column} {
            for {set row $row_of($y1)} {$row < $row_of($y2)} {incr row} {
                lset cells [expr {$column * $rows + $row}] $mark
            }
        }
    }

    # eight neighbours, so that walls meeting only at a corner leave a way through
    set reached [lrepeat [llength $islands] ""]
    set visited [lrepeat [expr {$columns * $rows}] 0]
    lset visited 0 1
    set queue [list 0]
    set head 0
    while {$head < [llength $queue]} {
        set cell [lindex $queue $head]
        incr head
        set column [expr {$cell / $rows}]
        set row [expr {$cell % $rows}]
        set mark [lindex $cells $cell]
        if {$mark >= 2 && [lindex $reached [expr {$mark - 2}]] eq ""} {
            set x [expr {([lindex $xs $column] + [lindex $xs [expr {$column + 1}]]) / 2.0}]
            set y [expr {([lindex $ys $row] + [lindex $ys [expr {$row + 1}]]) / 2.0}]
            lset reached [expr {$mark - 2}] [list $x $y]
        }
        foreach {step_x step_y} {-1 -1 -1 0 -1 1 0 -1 0 1 1 -1 1 0 1 1} {
            set next_column [expr {$column + $step_x}]
            set next_row [expr {$row + $step_y}]
            if {$next_column < 0 || $next_column >= $columns || $next_row < 0 || $next_row >= $rows} {
                continue
            }
            set next [expr {$next_column * $rows + $next_row}]
            if {[lindex $visited $next] || [lindex $cells $next] == 1} {
                continue
            }
            lset visited $next 1
            lappend queue $next
        }
    }
    return $reached
}

proc check::um {value scale} {
    return [format %.3f [expr {$value * $scale}]]
}

proc check::point {point scale} {
    lassign $point x y
    return "([um $x $scale], [um $y $scale]) um"
}

proc check::box_text {rect scale} {
    lassign $rect x1 y1 x2 y2
    return "([um $x1 $scale], [um $y1 $scale]) to ([um $x2 $scale], [um $y2 $scale]) um"
}

proc check::rects_of {layers names} {
    set found {}
    foreach name $names {
        set name [layer $name]
        if {[dict exists $layers $name]} {
            lappend found {*}[dict get $layers $name]
        }
    }
    return $found
}

# checks

proc check::islands {flat} {
    set scale [dict get $flat scale]
    set deep [rects_of [dict get $flat layers] dnwell]
    set islands {}
    foreach group [groups $deep [bucket $scale]] {
        set island {}
        foreach index $group {
            lappend island [lindex $deep $index]
        }
        lappend islands $island
    }
    set islands [lsort -command compare_islands $islands]

    if {[llength $islands] == 0} {
        item 0 "deep n-well islands: none"
        return {}
    }
    set places {}
    foreach island $islands {
        lappend places [box_text [bbox $island] $scale]
    }
    item 1 "deep n-well islands: [llength $islands], [join $places {; }]"
    return $islands
}

proc check::compare_islands {a b} {
    lassign [bbox $a] ax ay
    lassign [bbox $b] bx by
    if {$ax != $bx} {
        return [expr {$ax < $bx ? -1 : 1}]
    }
    return [expr {$ay < $by ? -1 : ($ay > $by ? 1 : 0)}]
}

proc check::bucket {scale} {
    variable bucket_um
    return [expr {max(1, round($bucket_um / $scale))}]
}

proc check::nmos {flat islands} {
    variable nmos_layers
    set scale [dict get $flat scale]
    set gates [rects_of [dict get $flat layers] $nmos_layers]
    set deep [concat {*}$islands]
    set wholly 0
    set partly 0
    set first {}
    set devices [groups $gates [bucket $scale]]
    foreach device $devices {
        set total 0
        set outside 0
        foreach index $device {
            set rect [lindex $gates $index]
            incr total [area $rect]
            set uncovered [uncovered_area $rect $deep]
            incr outside $uncovered
            if {$uncovered > 0 && $first eq ""} {
                lassign $rect x1 y1 x2 y2
                set first [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
            }
        }
        if {$outside == $total} {
            incr wholly
        } elseif {$outside > 0} {
            incr partly
        }
    }
    set count [llength $devices]
    if {$wholly + $partly == 0} {
        item 1 "NMOS devices: $count, none outside deep n-well"
    } else {
        item 0 "NMOS devices: $count, [expr {$wholly + $partly}] outside deep n-well ($wholly wholly, $partly partly), the first at [point $first $scale]"
    }
}

proc check::nwell_rings {flat islands} {
    set scale [dict get $flat scale]
    set nwells [rects_of [dict get $flat layers] nwell]
    set number 0
    foreach island $islands {
        incr number
        lassign [outline_gaps $island $nwells] outline uncovered first
        if {$uncovered == 0} {
            item 1 "island $number n-well ring: closed, n-well on both sides of the whole [um $outline $scale] um outline"
        } else {
            item 0 "island $number n-well ring: open, [um $uncovered $scale] um of the [um $outline $scale] um outline lacks n-well on one side or both, the first gap at [point $first $scale]"
        }
    }
}

proc check::ptap_rings {flat islands} {
    variable ptap_layers
    if {[llength $islands] == 0} {
        return
    }
    set scale [dict get $flat scale]
    set taps [rects_of [dict get $flat layers] $ptap_layers]
    set everything {}
    dict for {name rects} [dict get $flat layers] {
        lappend everything {*}$rects
    }
    lassign [bbox $everything] left bottom right top
    set margin [bucket $scale]
    set frame [list [expr {$left - $margin}] [expr {$bottom - $margin}] [expr {$right + $margin}] [expr {$top + $margin}]]
    set number 0
    foreach point [substrate_reach $islands $taps $frame] {
        incr number
        if {$point eq ""} {
            item 1 "island $number p+ ring: closed, p+ tap outside deep n-well encloses the island"
        } else {
            item 0 "island $number p+ ring: open, substrate from outside the layout reaches the island at [point $point $scale]"
        }
    }
}

proc check::supply_pins {top flat} {
    variable conductors
    set scale [dict get $flat scale]
    set factor [expr {[dict get $top scale] / $scale}]

    set ports {}
    set pins [dict create]
    foreach label [lsort -integer -index 6 [lsearch -all -inline -not -index 6 -exact [dict get $top labels] ""]] {
        lassign $label name layer x1 y1 x2 y2
        if {$name ni $ports} {
            lappend ports $name
        }
        set rect {}
        foreach value [list $x1 $y1 $x2 $y2] {
            lappend rect [expr {$value * $factor}]
        }
        dict lappend pins $name [list [layer $layer] $layer $rect]
    }
    set found "ports [expr {[llength $ports] > 0 ? [join $ports] : {none}}]"
    foreach name {VDDA VDD} {
        if {![dict exists $pins $name]} {
            item 0 "VDDA pin: no $name port label in [file tail [dict get $top file]] ($found)"
            return
        }
    }

    # the pieces of the labelled layer under each label
    set pieces [dict create]
    set layers_of [dict create]
    set grouped [dict create]
    foreach name {VDDA VDD} {
        foreach pin [dict get $pins $name] {
            lassign $pin layer written rect
            set family [list $written]
            dict for {conductor members} $conductors {
                if {[layer $conductor] eq $layer} {
                    set family $members
                }
            }
            set shapes [rects_of [dict get $flat layers] $family]
            if {![dict exists $grouped $family]} {
                dict set grouped $family [groups $shapes [bucket $scale]]
            }
            set under {}
            foreach group [dict get $grouped $family] {
                foreach index $group {
                    if {[touches [lindex $shapes $index] $rect]} {
                        lappend under "$layer [lindex $shapes [lindex $group 0]]"
                        break
                    }
                }
            }
            if {[llength $under] == 0} {
                item 0 "VDDA pin: nothing of $written under the $name label at [point [lrange $rect 0 1] $scale] ($found)"
                return
            }
            dict lappend pieces $name {*}$under
            dict lappend layers_of $name $written
        }
    }
    foreach piece [dict get $pieces VDDA] {
        if {$piece in [dict get $pieces VDD]} {
            item 0 "VDDA pin: the VDDA and VDD labels sit on one piece of [lindex $piece 0] ($found)"
            return
        }
    }
    item 1 "VDDA pin: its own shape on [join [lsort -unique [dict get $layers_of VDDA]] {, }], apart from VDD ($found)"
}

proc check::run {} {
    global env
    variable nmos_layers
    variable ptap_layers

    set layout [expr {[info exists env(LAYOUT)] && $env(LAYOUT) ne "" ? $env(LAYOUT) : "build/layout/phase_shifter.mag"}]
    set path [expr {[info exists env(LAYOUT_PATH)] && $env(LAYOUT_PATH) ne "" ? $env(LAYOUT_PATH) : "build/layout/leaf"}]
    set folders {}
    foreach folder [split $path :] {
        if {$folder ne ""} {
            lappend folders [file normalize $folder]
        }
    }
    set layout [file normalize $layout]

    # a tech without one of our layer names is not the sky130A we were written for
    foreach name [concat $nmos_layers $ptap_layers dnwell nwell] {
        if {[layer $name] eq ""} {
            stop "tech [tech name] has no layer $name"
        }
    }

    set subcells [read_hierarchy $layout $folders]
    set top [read_mag $layout]

    variable scratch
    set flat [read_mag [flatten_copy $layout $folders $scratch]]
    set everything {}
    dict for {name rects} [dict get $flat layers] {
        lappend everything {*}$rects
    }
    if {[llength $everything] == 0} {
        stop "$layout: no paint in the cell or its subcells"
    }
    puts "layout [file tail $layout]: $subcells subcells, [llength $everything] rectangles when flattened, [box_text [bbox $everything] [dict get $flat scale]]"

    set islands [islands $flat]
    nmos $flat $islands
    nwell_rings $flat $islands
    ptap_rings $flat $islands
    supply_pins $top $flat
}

set check::scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] layout_check_[pid]]
if {[catch {
    file mkdir $check::scratch
    check::run
} message options]} {
    if {[dict get $options -errorcode] eq {LAYOUT_CHECK STOP}} {
        check::item 0 $message
    } else {
        check::item 0 "check_layout.tcl stopped: $message"
    }
}
file delete -force $check::scratch

if {$check::failures == 0} {
    puts "layout check: pass"
    exit 0
}
puts "layout check: FAIL ($check::failures items)"
exit 1
