# skew characterise

namespace eval skew::characterise {
    variable template [file join $::skew::root templates characterise.sp]

    # Every bias is a fraction of the supply. The output slope sweeps Vds at
    # Vgs = VDD, the square law sweeps Vgs at Vds = VDD, and the capacitances are
    # read at the switching point, where Vgs = Vds.
    variable window {
        vds_from 0.5 vds_steps 10
        vgs_from 0.7 vgs_steps 16
        switching 0.5
        step 0.02
    }
}

proc skew::characterise::file_name {corner device length} {
    return [skew::build_dir char $corner ${device}_[format %g $length].json]
}

proc skew::characterise::command {arguments} {
    set values [skew::options $arguments {{corner {}} {dev {}} {L {}} {kit sky130A}}]
    dict with values {}
    set polarity [dict get [skew::kit::device $dev] polarity]
    set width [dict get [skew::kit::device $dev] width]
    set corner_values [skew::kit::corner $corner]
    skew::positive L $L
    set library [skew::kit::library $kit]
    skew::kit::check_length $library $dev $L $width

    set result [run $library $corner_values $dev $polarity $width $L]
    dict set result kit $kit
    set path [file_name $corner $dev $L]
    skew::write_atomic $path [to_json $result]\n
    puts [format "characterise %s %s L=%g: k' %.4g uA/V2, VT %.4g V, lambda %.4g /V, Cgd %.4g fF/um, Cgs %.4g fF/um -> %s" \
        $corner $dev $L [expr {[dict get $result kprime] * 1e6}] [dict get $result vt] [dict get $result lambda] \
        [expr {[dict get $result cgd_per_um] * 1e15}] [expr {[dict get $result cgs_per_um] * 1e15}] $path]
}

# The deck's sources sit between the nodes in the device's own sense, so every
# bias is a magnitude; the PMOS source is at the supply.
proc skew::characterise::bias {polarity vdd} {
    if {$polarity eq "n"} {
        return {SOURCE 0 GATE_NODES "g s" DRAIN_NODES "d s" GATE_VOLTAGE "v(g) - v(s)" DRAIN_VOLTAGE "v(d) - v(s)"}
    }
    return [list SOURCE $vdd GATE_NODES "s g" DRAIN_NODES "s d" GATE_VOLTAGE "v(s) - v(g)" DRAIN_VOLTAGE "v(s) - v(d)"]
}

proc skew::characterise::deck {corner device polarity width length} {
    variable template
    variable window
    set vdd [dict get $corner vdd]
    set vds_from [expr {[dict get $window vds_from] * $vdd}]
    set vgs_from [expr {[dict get $window vgs_from] * $vdd}]
    set half [expr {[dict get $window switching] * $vdd}]
    set step [dict get $window step]
    set nodes [bias $polarity $vdd]
    set source [dict get $nodes SOURCE]
    set gate [expr {$polarity eq "n" ? $half : $vdd - $half}]
    set drain $gate
    foreach {key value} [list CAP_GATE $gate CAP_DRAIN $drain \
            CAP_DRAIN_LOW [expr {$drain - $step / 2}] CAP_DRAIN_HIGH [expr {$drain + $step / 2}] \
            CAP_SOURCE_LOW [expr {$source - $step / 2}] CAP_SOURCE_HIGH [expr {$source + $step / 2}] \
            CAP_STEP $step] {
        dict set nodes $key [format %.10g $value]
    }
    set map {}
    foreach {key value} [dict merge $nodes [list \
            DEVICE $device W $width L $length CORNER [dict get $corner name] TEMP [dict get $corner temp] VDD $vdd \
            VDS_FROM [format %.10g $vds_from] \
            VDS_STEP [format %.10g [expr {($vdd - $vds_from) / [dict get $window vds_steps]}]] \
            VGS_FROM [format %.10g $vgs_from] \
            VGS_STEP [format %.10g [expr {($vdd - $vgs_from) / [dict get $window vgs_steps]}]]]] {
        lappend map @$key@ $value
    }
    return [string map $map [skew::read_text $template "the deck template"]]
}

proc skew::characterise::run {library corner device polarity width length} {
    variable window
    set vdd [dict get $corner vdd]
    set name [dict get $corner name]
    set wanted {cgd cgs}
    for {set index 0} {$index <= [dict get $window vds_steps]} {incr index} {
        lappend wanted vds_$index id_vds_$index
    }
    for {set index 0} {$index <= [dict get $window vgs_steps]} {incr index} {
        lappend wanted vgs_$index id_vgs_$index
    }
    set files [list deck.sp [deck $corner $device $polarity $width $length] \
        corner.lib [skew::kit::section $library $corner] .spiceinit [skew::kit::spinit $library]]
    set folder characterise-$name-$device-[format %g $length]
    set figures [skew::spice::run $folder $files $wanted]

    set result [fit $figures $window $vdd $width $length]
    dict set result cgd_per_um [expr {[dict get $figures cgd] / $width}]
    dict set result cgs_per_um [expr {[dict get $figures cgs] / $width}]
    return [dict merge [dict create device $device polarity $polarity w_um $width l_um $length \
        corner $name process [dict get $corner process] vdd $vdd temp [dict get $corner temp] \
        res [dict get $corner res] cap [dict get $corner cap] \
        run [skew::build_dir run $folder]] $result]
}

# Output slope first, so that k' is free of (1 + lambda Vds)
proc skew::characterise::fit {figures window vdd width length} {
    foreach sweep {vds vgs} {
        set biases($sweep) {}
        set currents($sweep) {}
        for {set index 0} {$index <= [dict get $window ${sweep}_steps]} {incr index} {
            lappend biases($sweep) [dict get $figures ${sweep}_$index]
            lappend currents($sweep) [dict get $figures id_${sweep}_$index]
        }
    }
    set slope [skew::fit::output_slope $biases(vds) $currents(vds)]
    set lambda [dict get $slope lambda]
    set law [skew::fit::square_law $biases(vgs) $currents(vgs) $vdd $lambda $width $length]

    return [dict create \
        kprime [dict get $law kprime] vt [dict get $law vt] lambda $lambda \
        vgs_window [list [lindex [lsort -real $biases(vgs)] 0] [lindex [lsort -real $biases(vgs)] end]] \
        vds_window [list [lindex [lsort -real $biases(vds)] 0] [lindex [lsort -real $biases(vds)] end]] \
        square_law_residual [dict get $law residual] output_slope_residual [dict get $slope residual] \
        switching_point [expr {[dict get $window switching] * $vdd}]]
}

proc skew::characterise::to_json {result} {
    set number {apply {{value} {format %.6g $value}}}
    set pair {apply {{values} {json::write array {*}[lmap value $values {format %.6g $value}]}}}
    return [json::write object \
        device [json::write string [dict get $result device]] \
        polarity [json::write string [dict get $result polarity]] \
        kit [json::write string [dict get $result kit]] \
        corner [json::write string [dict get $result corner]] \
        process [json::write string [dict get $result process]] \
        res [json::write string [dict get $result res]] \
        cap [json::write string [dict get $result cap]] \
        vdd_v [{*}$number [dict get $result vdd]] \
        temp_c [{*}$number [dict get $result temp]] \
        w_um [{*}$number [dict get $result w_um]] \
        l_um [{*}$number [dict get $result l_um]] \
        kprime_a_per_v2 [{*}$number [dict get $result kprime]] \
        vt_v [{*}$number [dict get $result vt]] \
        lambda_per_v [{*}$number [dict get $result lambda]] \
        cgd_f_per_um [{*}$number [dict get $result cgd_per_um]] \
        cgs_f_per_um [{*}$number [dict get $result cgs_per_um]] \
        square_law_vgs_window_v [{*}$pair [dict get $result vgs_window]] \
        square_law_vds_v [{*}$number [dict get $result vdd]] \
        square_law_residual [{*}$number [dict get $result square_law_residual]] \
        output_slope_vds_window_v [{*}$pair [dict get $result vds_window]] \
        output_slope_vgs_v [{*}$number [dict get $result vdd]] \
        output_slope_residual [{*}$number [dict get $result output_slope_residual]] \
        capacitance_bias_v [{*}$number [dict get $result switching_point]] \
        run [json::write string [dict get $result run]]]
}

# The characterisation a later command needs, or an error naming make char.
# The file must be the one asked for, at the unit width and at the supply and
# temperature of the corner as the specification now gives them.
proc skew::characterise::load {corner device length} {
    set path [file_name $corner $device $length]
    if {![file exists $path]} {
        skew::run_error "no characterisation of $device at $corner for L = [format %g $length] in $path. Run make char."
    }
    lassign [skew::read_json $path "the characterisation"] values quoted

    set unit [skew::kit::device $device]
    set corner_values [skew::kit::corner $corner]
    foreach {key wanted} [list device $device polarity [dict get $unit polarity] corner $corner] {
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
    return $values
}

proc skew::characterise::show_command {arguments} {
    set values [skew::options $arguments {{corner {}} {dev {}} {L {}}}]
    dict with values {}
    skew::kit::device $dev
    skew::kit::corner $corner
    skew::positive L $L
    set result [load $corner $dev $L]
    foreach key {device corner vdd_v temp_c w_um l_um kprime_a_per_v2 vt_v lambda_per_v cgd_f_per_um cgs_f_per_um
                 square_law_vgs_window_v square_law_residual output_slope_vds_window_v output_slope_residual} {
        if {[dict exists $result $key]} {
            puts [format "%-26s %s" $key [dict get $result $key]]
        }
    }
}
