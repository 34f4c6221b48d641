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
    # cmdline reads -mismatch=0 as the flag given, so a value is refused here
    foreach argument $arguments {
        if {[string match -mismatch=* $argument]} {
            skew::usage_error "-mismatch takes no value, not \"$argument\""
        }
    }
    set values [skew::options $arguments {{corner {}} {dev {}} {L {}} {kit sky130A} {mismatch 0 flag}}]
    dict with values {}
    set polarity [dict get [skew::kit::device $dev] polarity]
    set width [dict get [skew::kit::device $dev] width]
    set corner_values [skew::kit::corner $corner]
    skew::positive L $L
    set library [skew::kit::library $kit]
    skew::kit::check_length $library $dev $L $width

    set result [run $library $corner_values $dev $polarity $width $L]
    if {$mismatch} {
        dict set result mismatch [mismatch_run $library $corner_values $dev $polarity $width $L [dict get $result lambda]]
    }
    dict set result kit $kit
    set path [file_name $corner $dev $L]
    skew::write_atomic $path [to_json $result]\n
    set femto {apply {{values} {join [lmap value $values {format %.4g [expr {$value * 1e15}]}] /}}}
    puts [format "characterise %s %s L=%g: k' %.4g uA/V2, VT %.4g V, lambda %.4g /V, Cgd %.4g fF/um, Cgs %.4g fF/um, at %s V Cj %s fF/um2, Cjsw %s fF/um, Cj gate edge %s fF/um -> %s" \
        $corner $dev $L [expr {[dict get $result kprime] * 1e6}] [dict get $result vt] [dict get $result lambda] \
        [expr {[dict get $result cgd_per_um] * 1e15}] [expr {[dict get $result cgs_per_um] * 1e15}] \
        [join [lmap bias [dict get $result junction_bias] {format %.4g $bias}] /] \
        [{*}$femto [dict get $result cj]] [{*}$femto [dict get $result cjsw]] [{*}$femto [dict get $result cj_edge]] $path]
    if {$mismatch} {
        set spread [dict get $result mismatch]
        puts [format "mismatch %s %s L=%g: A_VT %.4g mV um, A_k %.4g %% um, A_Id %.4g %% um, sigma VT %s mV, %d samples per area -> %s" \
            $corner $dev $L [expr {[dict get $spread pelgrom_vt] * 1e3}] [expr {[dict get $spread pelgrom_k] * 100}] \
            [expr {[dict get $spread pelgrom_id] * 100}] \
            [join [lmap sigma [dict get $spread sigma_vt] {format %.3g [expr {$sigma * 1e3}]}] " and "] \
            [dict get $spread samples] [dict get $spread run]]
    }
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
    lassign [junction_deck $device $polarity $width $length $vdd $source] devices reads
    dict set nodes JUNCTION_DEVICES $devices
    dict set nodes JUNCTION_READS $reads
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
    variable junction
    set vdd [dict get $corner vdd]
    set name [dict get $corner name]
    set wanted {cgd cgs}
    for {set index 0} {$index < [llength [dict get $junction biases]]} {incr index} {
        foreach copy {reference area perimeter} {
            lappend wanted cdb_${copy}_$index
        }
    }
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
    set result [dict merge $result [junction_fit $figures $width $vdd [skew::build_dir run $folder ngspice.log]]]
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
    set members [list \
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
        junction_bias_v [{*}$pair [dict get $result junction_bias]] \
        cj_f_per_um2 [{*}$pair [dict get $result cj]] \
        cjsw_f_per_um [{*}$pair [dict get $result cjsw]] \
        cj_gate_edge_f_per_um [{*}$pair [dict get $result cj_edge]] \
        run [json::write string [dict get $result run]]]

    # sigma of one sample, sigma = A / sqrt(W L)
    if {[dict exists $result mismatch]} {
        set spread [dict get $result mismatch]
        lappend members \
            mismatch_seeds [json::write array {*}[dict get $spread seeds]] \
            mismatch_samples [dict get $spread samples] \
            mismatch_areas_um2 [{*}$pair [dict get $spread areas]] \
            mismatch_sigma_vt_v [{*}$pair [dict get $spread sigma_vt]] \
            mismatch_sigma_k_rel [{*}$pair [dict get $spread sigma_k]] \
            pelgrom_vt_v_um [{*}$number [dict get $spread pelgrom_vt]] \
            pelgrom_k_um [{*}$number [dict get $spread pelgrom_k]] \
            mismatch_id_gate_v [{*}$number [dict get $spread gate]] \
            mismatch_sigma_id_rel [{*}$pair [dict get $spread sigma_id]] \
            pelgrom_id_um [{*}$number [dict get $spread pelgrom_id]] \
            mismatch_correlation [{*}$pair [dict get $spread correlation]] \
            mismatch_run [json::write string [dict get $spread run]]
    }
    return [json::write object {*}$members]
}
