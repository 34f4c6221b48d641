# skew characterise -mismatch: the Pelgrom read

namespace eval skew::characterise {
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

# Mean and standard deviation (with N - 1) of a list of samples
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
