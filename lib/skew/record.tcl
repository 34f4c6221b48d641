# The characterisation record, as later commands read it, and skew show

# The characterisation a later command needs, or an error naming make char.
# The file must be the one asked for, from the kit asked for, at the unit width
# and at the process, resistor and capacitor levels, supply and temperature of
# the corner as the specification now gives them.
proc skew::characterise::load {corner device length kit} {
    set path [file_name $corner $device $length]
    if {![file exists $path]} {
        skew::run_error "no characterisation of $device at $corner for L = [format %g $length] in $path. Run make char."
    }
    lassign [skew::read_json $path "the characterisation"] values quoted

    set unit [skew::kit::device $device]
    set corner_values [skew::kit::corner $corner]
    foreach {key wanted} [list device $device polarity [dict get $unit polarity] corner $corner \
            process [dict get $corner_values process] res [dict get $corner_values res] \
            cap [dict get $corner_values cap] kit $kit] {
        if {![dict exists $values $key] || [dict get $values $key] ne $wanted} {
            skew::run_error "$path is not for $key $wanted. Run make char."
        }
    }

    # the sign each figure must have, where it has one
    foreach {key sign} {
        kprime_a_per_v2 positive vt_v any lambda_per_v positive cgd_f_per_um any cgs_f_per_um positive
        w_um positive l_um positive vdd_v positive temp_c any
        square_law_residual not_negative output_slope_residual not_negative
    } {
        if {![dict exists $values $key]} {
            skew::run_error "$path has no $key. Run make char."
        }
        set value [dict get $values $key]
        if {$key in $quoted || ![string is double -strict $value]
                || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
            skew::run_error "$path gives $key as \"$value\", which is not a finite number. Run make char."
        }
        if {$sign eq "positive" && !($value > 0)} {
            skew::run_error "$path gives $key as $value, which must be positive. Run make char."
        }
        if {$sign eq "not_negative" && $value < 0} {
            skew::run_error "$path gives $key as $value, which must not be negative. Run make char."
        }
    }

    foreach {key wanted} [list l_um $length w_um [dict get $unit width] \
            vdd_v [dict get $corner_values vdd] temp_c [dict get $corner_values temp]] {
        set value [dict get $values $key]
        if {abs($value - $wanted) > 1e-6 * abs($wanted)} {
            skew::run_error "$path gives $key as $value where $device at $corner needs $wanted. Run make char."
        }
    }

    # drain junction, one figure per bias
    variable junction
    set text [skew::read_text $path "the characterisation"]
    set biases [dict get $junction biases]
    foreach key {junction_bias_v cj_f_per_um2 cjsw_f_per_um cj_gate_edge_f_per_um} {
        set list [numbers $path $text $values $quoted $key]
        if {[llength $list] != [llength $biases]} {
            skew::run_error "$path gives $key as \"$list\", where it needs [llength $biases] numbers. Run make char."
        }
        if {$key eq "junction_bias_v"} {
            continue
        }
        foreach value $list {
            if {!($value > 0)} {
                skew::run_error "$path gives $key as \"$list\", where each must be positive. Run make char."
            }
        }
    }
    set vdd [dict get $values vdd_v]
    set wanted [lmap fraction $biases {format %g [expr {$fraction * $vdd}]}]
    foreach value [dict get $values junction_bias_v] bias $wanted {
        if {abs($value - $bias) > 1e-6 * $vdd} {
            skew::run_error "$path gives junction_bias_v as \"[dict get $values junction_bias_v]\" where $device at $corner needs \"$wanted\". Run make char."
        }
    }
    return $values
}

# The Pelgrom coefficients of a characterisation made with -mismatch, or an
# error naming make char
proc skew::characterise::mismatch {corner device length kit} {
    variable mismatch_plan
    set values [load $corner $device $length $kit]
    set path [file_name $corner $device $length]
    set text [skew::read_text $path "the characterisation"]
    lassign [skew::read_json $path "the characterisation"] values quoted

    foreach {key sign} {pelgrom_vt_v_um positive pelgrom_k_um not_negative pelgrom_id_um positive
            mismatch_id_gate_v positive mismatch_samples whole} {
        set value [member $path $values $key]
        if {$key in $quoted || ![finite $value]} {
            skew::run_error "$path gives $key as \"$value\", which is not a finite number. Run make char."
        }
        if {$sign eq "positive" && !($value > 0)} {
            skew::run_error "$path gives $key as $value, which must be positive. Run make char."
        }
        if {$sign eq "not_negative" && $value < 0} {
            skew::run_error "$path gives $key as $value, which must not be negative. Run make char."
        }
        if {$sign eq "whole" && !([string is integer -strict $value] && $value >= 2)} {
            skew::run_error "$path gives $key as $value, which must be a whole number of 2 or more. Run make char."
        }
    }
    set least [dict get $mismatch_plan least_pelgrom_vt]
    if {[dict get $values pelgrom_vt_v_um] < $least} {
        skew::run_error "$path gives pelgrom_vt_v_um as [dict get $values pelgrom_vt_v_um], below the $least V um of a section that draws mismatch. Run make char."
    }

    # arrays of bare numbers, the seeds whole and distinct
    set seeds [numbers $path $text $values $quoted mismatch_seeds]
    set whole [expr {[llength $seeds] > 0}]
    foreach seed $seeds {
        if {![string is integer -strict $seed] || $seed < 0} {
            set whole 0
        }
    }
    if {!$whole || [llength [lsort -integer -unique $seeds]] != [llength $seeds]} {
        skew::run_error "$path gives mismatch_seeds as \"$seeds\", which must be distinct whole numbers. Run make char."
    }
    set samples [dict get $values mismatch_samples]
    if {$samples % [llength $seeds] != 0} {
        skew::run_error "$path gives $samples samples for [llength $seeds] seeds, which is not the same number for each seed. Run make char."
    }
    set fingers [dict values [dict get $mismatch_plan fingers]]
    foreach {key sign} {mismatch_areas_um2 positive mismatch_sigma_vt_v positive mismatch_sigma_k_rel not_negative
            mismatch_sigma_id_rel positive} {
        set list [numbers $path $text $values $quoted $key]
        if {[llength $list] != [llength $fingers]} {
            skew::run_error "$path gives $key as \"$list\", where it needs [llength $fingers] numbers. Run make char."
        }
        foreach value $list {
            if {$sign eq "positive" && !($value > 0)} {
                skew::run_error "$path gives $key as \"$list\", where each must be positive. Run make char."
            }
            if {$value < 0} {
                skew::run_error "$path gives $key as \"$list\", where none may be negative. Run make char."
            }
        }
    }
    foreach area [dict get $values mismatch_areas_um2] count $fingers {
        set wanted [expr {$count * [dict get $values w_um] * [dict get $values l_um]}]
        if {abs($area - $wanted) > 1e-6 * $wanted} {
            skew::run_error "$path gives a mismatch area of $area um2 where $count fingers need $wanted. Run make char."
        }
    }
    if {[member $path $values mismatch_run] eq "" || "mismatch_run" ni $quoted} {
        skew::run_error "$path gives no run folder as mismatch_run. Run make char."
    }

    set correlation [numbers $path $text $values $quoted mismatch_correlation]
    if {[llength $correlation] != [llength $fingers]} {
        skew::run_error "$path gives mismatch_correlation as \"$correlation\", where it needs [llength $fingers] numbers. Run make char."
    }
    foreach value $correlation {
        if {$value < -1 || $value > 1} {
            skew::run_error "$path gives mismatch_correlation as \"$correlation\", where each must lie from -1 to 1. Run make char."
        }
    }

    return [dict create pelgrom_vt_v_um [dict get $values pelgrom_vt_v_um] \
        pelgrom_k_um [dict get $values pelgrom_k_um] samples $samples correlation [lindex $correlation 0] \
        pelgrom_id_um [dict get $values pelgrom_id_um]]
}

proc skew::characterise::member {path values key} {
    if {![dict exists $values $key]} {
        skew::run_error "$path has no $key. Run make char."
    }
    return [dict get $values $key]
}

proc skew::characterise::finite {value} {
    return [expr {[string is double -strict $value] && ![catch {expr {abs($value) < Inf}} bounded] && $bounded}]
}

# json2dict reads ["1", [2]] and [1, 2] alike, so the array's own text must
# hold bare numbers only.
proc skew::characterise::numbers {path text values quoted key} {
    set list [member $path $values $key]
    set pattern [format {"%s"\s*:\s*\[[^][{}"]*\]} $key]
    if {$key in $quoted || ![regexp $pattern $text]} {
        skew::run_error "$path gives $key as \"$list\", which is not an array of numbers. Run make char."
    }
    foreach value $list {
        if {![finite $value]} {
            skew::run_error "$path gives $key as \"$list\", where \"$value\" is not a finite number. Run make char."
        }
    }
    return $list
}

# With -mismatch the Pelgrom members are read as skew size reads them, so
# the exit code says whether skew size would take the file; make char asks it.
proc skew::characterise::show_command {arguments} {
    foreach argument $arguments {
        if {[string match -mismatch=* $argument]} {
            skew::usage_error "-mismatch takes no value, not \"$argument\""
        }
    }
    set values [skew::options $arguments {{corner {}} {dev {}} {L {}} {kit sky130A} {mismatch 0 flag}}]
    dict with values {}
    skew::kit::device $dev
    skew::kit::corner $corner
    skew::positive L $L
    skew::kit::library $kit
    set result [load $corner $dev $L $kit]
    foreach key {device corner vdd_v temp_c w_um l_um kprime_a_per_v2 vt_v lambda_per_v cgd_f_per_um cgs_f_per_um
                 square_law_vgs_window_v square_law_residual output_slope_vds_window_v output_slope_residual
                 junction_bias_v cj_f_per_um2 cjsw_f_per_um cj_gate_edge_f_per_um} {
        if {[dict exists $result $key]} {
            puts [format "%-26s %s" $key [dict get $result $key]]
        }
    }
    if {$mismatch} {
        set spread [skew::characterise::mismatch $corner $dev $L $kit]
        foreach key {pelgrom_vt_v_um pelgrom_k_um pelgrom_id_um samples correlation} {
            puts [format "%-26s %s" $key [dict get $spread $key]]
        }
    }
}
