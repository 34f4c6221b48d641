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

    # Drain junction, read on off copies of the device at each reverse bias (a
    # fraction of the supply). The reference drain runs 0.3 um from the gate
    # edge (AD = 0.3 W um2, PD = 2 (W + 0.3) um), and two more copies add
    # 0.3 W um2 of area and 2 W um of perimeter to it.
    variable junction {
        length 0.3
        area_step 0.3
        perimeter_step 2.0
        biases {0 0.5}
        step 0.002
    }

    # Mismatch samples per seed at each size, drawn afresh for every seed. The
    # seeds are fixed, so a run repeats exactly.
    variable mismatch_template [file join $::skew::root templates mismatch.sp]
    variable seeds {1 2 3 4 5 6 7 8}
    variable mismatch_plan {
        samples 32
        fingers {one 1 four 4}
        vgs_steps 4
        pelgrom_residual 0.2
        least_pelgrom_vt 1e-4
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

# Drain area and perimeter of the reference copy and of the copies that add
# area and perimeter to it, in um2 and um
proc skew::characterise::junction_geometry {width} {
    variable junction
    set length [dict get $junction length]
    set area [expr {$length * $width}]
    set perimeter [expr {2 * ($width + $length)}]
    return [dict create \
        reference [list $area $perimeter] \
        area [list [expr {$area + [dict get $junction area_step] * $width}] $perimeter] \
        perimeter [list $area [expr {$perimeter + [dict get $junction perimeter_step] * $width}]]]
}

# Each copy is off, with its gate on its source, and its body on a source of
# its own whose current is integrated over the drain ramp.
# The ramp is centred on the bias but never takes the drain past its source,
# because there BSIM4 swaps drain and source and the off device's body charge
# follows another curve (3% less Cdb just below zero than just above it at tt).
# The step is only 2 mV because that charge bends sharply near zero. A 20 mV
# ramp up from zero reads the gate-edge term 3.7% below its small-signal value.
proc skew::characterise::junction_deck {device polarity width length vdd source} {
    variable junction
    set step [dict get $junction step]
    set sense [expr {$polarity eq "n" ? 1 : -1}]
    set geometry [junction_geometry $width]
    lassign [dict get $geometry reference] reference_area reference_perimeter
    set devices [list "vjs js 0 dc $source"]
    set reads {}
    set echoes {}
    set index 0
    foreach fraction [dict get $junction biases] {
        set from [expr {max(0.0, $fraction * $vdd - $step / 2)}]
        set low [format %.10g [expr {$source + $sense * $from}]]
        set high [format %.10g [expr {$source + $sense * ($from + $step)}]]
        lappend devices "vjd_$index jd_$index 0 pwl(0 $low 1n $low 2n $high)"
        dict for {copy sizes} $geometry {
            lassign $sizes area perimeter
            set name ${copy}_$index
            lappend devices [format "xj_%s jd_%d js js jb_%s sky130_fd_pr__%s w=%s l=%s ad=%.10g as=%.10g pd=%.10g ps=%.10g" \
                    $name $index $name $device $width $length $area $reference_area $perimeter $reference_perimeter] \
                "vjb_$name jb_$name 0 dc $source"
            lappend reads "meas tran charge_$name integ i(vjb_$name) from=0.5n to=2.5n" \
                "meas tran leak_$name find i(vjb_$name) at=0.5n" \
                "let cdb_$name = (charge_$name - leak_$name * 2e-9) / ($high - $low)"
            lappend echoes "echo \"cdb_$name = \$&cdb_$name\""
        }
        incr index
    }
    return [list [join $devices \n] [join [list {*}$reads "echo skew-figures-begin" {*}$echoes "echo skew-figures-end"] \n]]
}

# Cdb = c_edge W + cj AD + cjsw (PD - W) at each bias, from the three copies
proc skew::characterise::junction_fit {figures width vdd log} {
    variable junction
    set geometry [junction_geometry $width]
    lassign [dict get $geometry reference] area perimeter
    set area_step [expr {[lindex [dict get $geometry area] 0] - $area}]
    set perimeter_step [expr {[lindex [dict get $geometry perimeter] 1] - $perimeter}]

    set result [dict create junction_bias {} cj {} cjsw {} cj_edge {}]
    set index 0
    foreach fraction [dict get $junction biases] {
        set reference [dict get $figures cdb_reference_$index]
        set cj [expr {([dict get $figures cdb_area_$index] - $reference) / $area_step}]
        set cjsw [expr {([dict get $figures cdb_perimeter_$index] - $reference) / $perimeter_step}]
        set edge [expr {($reference - $cj * $area - $cjsw * ($perimeter - $width)) / $width}]
        set bias [expr {$fraction * $vdd}]
        foreach {key value} [list cj_f_per_um2 $cj cjsw_f_per_um $cjsw cj_gate_edge_f_per_um $edge] {
            if {!($value > 0)} {
                skew::run_error [format "the drain junction at %g V gives %s of %.4g, which must be positive (see %s)" \
                    $bias $key $value $log]
            }
        }
        dict lappend result junction_bias $bias
        dict lappend result cj $cj
        dict lappend result cjsw $cjsw
        dict lappend result cj_edge $edge
        incr index
    }
    return $result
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

proc skew::characterise::mismatch_deck {corner device polarity width length seed} {
    variable mismatch_template
    variable mismatch_plan
    variable window
    set vdd [dict get $corner vdd]
    set vgs_from [expr {[dict get $window vgs_from] * $vdd}]
    set nodes [bias $polarity $vdd]

    # Fingers are separate instances, as the layout draws them, so each one
    # draws its own VT. m= would give the copies a single draw.
    set instances {}
    set reads {}
    dict for {size fingers} [dict get $mismatch_plan fingers] {
        for {set sample 0} {$sample < [dict get $mismatch_plan samples]} {incr sample} {
            set drain d_${size}_$sample
            for {set finger 0} {$finger < $fingers} {incr finger} {
                lappend instances "x_${size}_${sample}_$finger $drain g s s sky130_fd_pr__$device w=$width l=$length"
            }
            set ends [expr {$polarity eq "n" ? "$drain s" : "s $drain"}]
            lappend instances "vd_${size}_$sample $ends dc $vdd"
            lappend reads "let id = -i(vd_${size}_$sample)" "let k = 0" "while k < length(id)" \
                "  let value = id\[k\]" "  echo \"id_${size}_${sample}_\$&k = \$&value\"" "  let k = k + 1" end
        }
    }

    set map {}
    foreach {key value} [list \
            DEVICE $device W $width L $length CORNER [dict get $corner name] SECTION [dict get $corner process] \
            SEED $seed TEMP [dict get $corner temp] VDD $vdd SOURCE [dict get $nodes SOURCE] \
            GATE_NODES [dict get $nodes GATE_NODES] GATE_VOLTAGE [dict get $nodes GATE_VOLTAGE] \
            VGS_FROM [format %.10g $vgs_from] \
            VGS_STEP [format %.10g [expr {($vdd - $vgs_from) / [dict get $mismatch_plan vgs_steps]}]] \
            SAMPLES [join $instances \n] READS [join $reads \n]] {
        lappend map @$key@ $value
    }
    return [string map $map [skew::read_text $mismatch_template "the mismatch deck template"]]
}

# Every sample of every seed is fitted with the nominal lambda, and the spread of
# VT and k' at each area gives the Pelgrom coefficients.
proc skew::characterise::mismatch_run {library corner device polarity width length lambda} {
    variable seeds
    variable mismatch_plan
    set vdd [dict get $corner vdd]
    set name [dict get $corner name]
    set count [dict get $mismatch_plan samples]
    set steps [dict get $mismatch_plan vgs_steps]
    set sampled $corner
    dict set sampled process [dict get $corner process]_mm

    set wanted {}
    for {set index 0} {$index <= $steps} {incr index} {
        lappend wanted gate_$index
    }
    dict for {size fingers} [dict get $mismatch_plan fingers] {
        for {set sample 0} {$sample < $count} {incr sample} {
            for {set index 0} {$index <= $steps} {incr index} {
                lappend wanted id_${size}_${sample}_$index
            }
        }
    }

    set folder mismatch-$name-$device-[format %g $length]
    file delete -force [skew::build_dir run $folder]
    set section [skew::kit::section $library $sampled]
    set spinit [skew::kit::spinit $library]

    foreach seed $seeds {
        set run $folder/seed-$seed
        set files [list deck.sp [mismatch_deck $sampled $device $polarity $width $length $seed] \
            corner.lib $section .spiceinit $spinit]
        set figures [skew::spice::run $run $files $wanted]

        set vgs {}
        for {set index 0} {$index <= $steps} {incr index} {
            lappend vgs [dict get $figures gate_$index]
        }
        set middle [expr {$steps / 2}]
        dict for {size fingers} [dict get $mismatch_plan fingers] {
            for {set sample 0} {$sample < $count} {incr sample} {
                set currents {}
                for {set index 0} {$index <= $steps} {incr index} {
                    lappend currents [dict get $figures id_${size}_${sample}_$index]
                }
                if {[catch {skew::fit::square_law $vgs $currents $vdd $lambda [expr {$fingers * $width}] $length} law]} {
                    skew::run_error "sample ${size}_$sample: $law (see [skew::build_dir run $run ngspice.log])"
                }
                lappend vts($size) [dict get $law vt]
                lappend kprimes($size) [dict get $law kprime]
                lappend drains($size) [lindex $currents $middle]
            }
        }
    }

    set areas {}
    set sigma_vt {}
    set sigma_k {}
    set correlation {}
    set sigma_id {}
    dict for {size fingers} [dict get $mismatch_plan fingers] {
        lappend correlation [correlation $vts($size) $kprimes($size)]
        lassign [spread $drains($size)] mean sigma
        lappend sigma_id [expr {$sigma / $mean}]
        lappend areas [expr {$fingers * $width * $length}]
        lappend sigma_vt [lindex [spread $vts($size)] 1]
        lassign [spread $kprimes($size)] mean sigma
        lappend sigma_k [expr {$sigma / $mean}]
    }
    foreach area $areas sigma $sigma_vt {
        check_pelgrom_vt [expr {$sigma * sqrt($area)}] "the samples of $area um2 in [skew::build_dir run $folder]"
    }
    set pelgrom_vt [dict get [pelgrom $areas $sigma_vt "sigma VT"] coefficient]
    set pelgrom_k [dict get [pelgrom $areas $sigma_k "sigma k'"] coefficient]
    set pelgrom_id [dict get [pelgrom $areas $sigma_id "sigma Id"] coefficient]
    return [dict create seeds $seeds samples [expr {$count * [llength $seeds]}] areas $areas \
        sigma_vt $sigma_vt sigma_k $sigma_k pelgrom_vt $pelgrom_vt pelgrom_k $pelgrom_k \
        correlation $correlation sigma_id $sigma_id pelgrom_id $pelgrom_id gate [lindex $vgs $middle] \
        run [skew::build_dir run $folder]]
}

# Identical samples leave a spread of rounding noise, not zero, so the VT
# spread at each area must clear a floor far below anything the kit gives.
proc skew::characterise::check_pelgrom_vt {value source} {
    variable mismatch_plan
    set least [dict get $mismatch_plan least_pelgrom_vt]
    if {!($value >= $least)} {
        skew::run_error "$source give sigma VT times sqrt(W L) of [format %.3g $value] V um, below the $least V um of a section that draws mismatch"
    }
}

# Mean and standard deviation (with N - 1) of a list of samples
# The kit draws one threshold shift per device, which moves the fitted VT and
# k' together, so the sizer needs their correlation as well as their sigmas.
proc skew::characterise::correlation {first second} {
    lassign [spread $first] mean_first sigma_first
    lassign [spread $second] mean_second sigma_second
    if {$sigma_first == 0 || $sigma_second == 0} {
        return 0.0
    }
    set sum 0.0
    foreach a $first b $second {
        set sum [expr {$sum + ($a - $mean_first) * ($b - $mean_second)}]
    }
    return [expr {$sum / ([llength $first] - 1) / $sigma_first / $sigma_second}]
}

proc skew::characterise::spread {values} {
    set count [llength $values]
    if {$count < 2} {
        skew::run_error "a spread needs at least 2 samples, not $count"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}

# A of sigma = A / sqrt(area), by least squares through the origin. The fit must
# meet every sigma within the plan's pelgrom_residual.
proc skew::characterise::pelgrom {areas sigmas what} {
    variable mismatch_plan
    if {[llength $areas] != [llength $sigmas]} {
        error "[llength $areas] areas against [llength $sigmas] sigmas"
    }
    foreach area $areas sigma $sigmas {
        if {![string is double -strict $area] || !($area > 0 && $area < Inf)} {
            skew::run_error "the Pelgrom fit of $what needs positive areas, not $area"
        }
        if {![string is double -strict $sigma] || !($sigma >= 0 && $sigma < Inf)} {
            skew::run_error "the Pelgrom fit of $what needs sigmas that are not negative, not $sigma"
        }
    }
    set sorted [lsort -real -unique $areas]
    if {[llength $sorted] < 2} {
        skew::run_error "the Pelgrom fit of $what needs at least 2 different areas, not [llength $sorted]"
    }

    set product 0.0
    set weight 0.0
    foreach area $areas sigma $sigmas {
        set product [expr {$product + $sigma / sqrt($area)}]
        set weight [expr {$weight + 1.0 / $area}]
    }
    set coefficient [expr {$product / $weight}]

    set worst 0.0
    set where [lindex $areas 0]
    foreach area $areas sigma $sigmas {
        set fitted [expr {$coefficient / sqrt($area)}]
        if {$sigma > 0} {
            set miss [expr {abs($fitted - $sigma) / $sigma}]
        } else {
            set miss [expr {$fitted > 0 ? Inf : 0.0}]
        }
        if {$miss > $worst} {
            set worst $miss
            set where $area
        }
    }
    set limit [dict get $mismatch_plan pelgrom_residual]
    if {$worst > $limit} {
        skew::run_error [format "the Pelgrom fit of %s misses the sigma at %g um2 by %.1f%%, more than the %g%% allowed" \
            $what $where [expr {100 * $worst}] [expr {100 * $limit}]]
    }
    return [dict create coefficient $coefficient residual $worst]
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

proc skew::characterise::show_command {arguments} {
    set values [skew::options $arguments {{corner {}} {dev {}} {L {}} {kit sky130A}}]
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
}
