# skew tile: the Magic tile plan of the sized block

namespace eval skew::tile {
    variable template [file join $::skew::root templates tile.tcl.tpl]

    # what the floorplan of templates/tile.tcl.tpl holds
    variable capacity {
        switch_rows 2 switch_columns 12 core_units 24 buffer_units 16
        cde_columns 12 cde_rows 12 cde 120 bank_columns 2 rf_segments 4 neutral 0
    }
}

proc skew::tile::command {arguments} {
    set values [skew::options $arguments {{size build/size/miller.json} {out build/tile.tcl}}]
    set size [dict get $values size]
    set out [dict get $values out]
    set record [lindex [skew::read_json $size "the sizing file"] 0]
    set counts [counts $record $size]
    set source [expr {[dict exists $record command] ? [dict get $record command] : $size}]
    skew::write_atomic $out [plan $counts "$size, from: $source"]
    puts "tile plan: $out ([summary $counts])"
}

# The chosen counts of a sizing file, each a whole number in its place
proc skew::tile::counts {record path} {
    if {![dict exists $record chosen counts]} {
        skew::run_error "the sizing file $path has no chosen counts"
    }
    set found [dict get $record chosen counts]
    set counts {}
    foreach name {input sizing gain output cde rf_segments gates neutral} {
        if {![dict exists $found $name]} {
            skew::run_error "the sizing file $path has no count $name"
        }
        set value [dict get $found $name]
        set low [expr {$name in {neutral} ? 0 : 1}]
        if {![string is integer -strict $value] || $value < $low} {
            skew::run_error "the sizing file $path gives $name \"$value\", not a whole number of $low or more"
        }
        dict set counts $name $value
    }
    if {![dict exists $found bits]} {
        skew::run_error "the sizing file $path has no count bits"
    }
    set bits [dict get $found bits]
    if {[catch {llength $bits} length] || $length != $::skew::bench::bits} {
        skew::run_error "the sizing file $path gives bits \"$bits\", not $::skew::bench::bits unit counts"
    }
    foreach units $bits {
        if {![string is integer -strict $units] || $units < 1} {
            skew::run_error "the sizing file $path gives bits \"$bits\", not whole numbers of 1 or more"
        }
    }
    dict set counts bits $bits
    fits $counts
    return $counts
}

# Refuses counts that the floorplan cannot hold, with the first reason
proc skew::tile::fits {counts} {
    variable capacity
    dict with counts {}
    set rows [dict get $capacity switch_rows]
    set columns 0
    foreach units $bits {
        incr columns [expr {($units * $gates + $rows - 1) / $rows}]
    }
    set checks [list \
        [expr {$neutral <= [dict get $capacity neutral]}] \
            "neutral $neutral: the floorplan has no place for neutralising units" \
        [expr {$rf_segments <= [dict get $capacity rf_segments]}] \
            "rf_segments $rf_segments: the core holds at most [dict get $capacity rf_segments] resistor segments in its row" \
        [expr {$gain + $sizing <= [dict get $capacity core_units]}] \
            "gain $gain and sizing $sizing: the core row holds at most [dict get $capacity core_units] inverter units" \
        [expr {$input + $output <= [dict get $capacity buffer_units]}] \
            "input $input and output $output: the buffer row holds at most [dict get $capacity buffer_units] inverter units" \
        [expr {$columns <= [dict get $capacity switch_columns]}] \
            "the switches need $columns columns in $rows rows, and the floorplan holds [dict get $capacity switch_columns]" \
        [expr {$cde <= [dict get $capacity cde]}] \
            "cde $cde: the array holds at most [dict get $capacity cde] coupling units"]
    foreach {ok reason} $checks {
        if {!$ok} {
            skew::run_error "does not fit the floorplan: $reason"
        }
    }
    set rows_found 0
    for {set rows 1} {$rows <= $cde} {incr rows} {
        if {$cde % $rows == 0 && $cde / $rows <= [dict get $capacity cde_columns] && $rows <= [dict get $capacity cde_rows]} {
            set rows_found 1
        }
    }
    if {!$rows_found} {
        skew::run_error "does not fit the floorplan: cde $cde makes no array of [dict get $capacity cde_rows] rows or fewer and [dict get $capacity cde_columns] columns or fewer"
    }
}

proc skew::tile::summary {counts} {
    dict with counts {}
    return "input $input, sizing $sizing, gain $gain, output $output, Cde $cde, Rf $rf_segments segments, bank [join $bits /], $gates switch per unit"
}

# The plan's text, with the counts in one order, so that skew size and skew
# tile write the same plan for the same choice
proc skew::tile::plan {counts source} {
    variable template
    variable capacity
    set text [skew::read_text $template "the tile plan template"]
    set ordered {}
    foreach name {input sizing gain output cde rf_segments gates neutral bits} {
        dict set ordered $name [dict get $counts $name]
    }
    return [string map [list @SOURCE@ $source @PLAN@ $ordered @CAPACITY@ [string trim $capacity]] $text]
}
