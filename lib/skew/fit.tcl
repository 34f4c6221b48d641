# Square-law fits of one device (Section 2.2 of the Miller-capacitance phase shifter paper)

namespace eval skew::fit {
    # largest relative miss of a fitted current against a sample
    variable limits {
        output_slope 0.03
        square_law 0.06
    }
}

# Least squares y = slope x + intercept; the order of the samples does not matter.
proc skew::fit::line {xs ys} {
    set count [llength $xs]
    if {$count != [llength $ys]} {
        error "[llength $xs] x values against [llength $ys] y values"
    }
    if {$count < 3} {
        skew::run_error "a line fit needs at least 3 samples, not $count"
    }
    set sum_x 0.0
    set sum_y 0.0
    foreach x $xs y $ys {
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]
    set spread 0.0
    set product 0.0
    foreach x $xs y $ys {
        set spread [expr {$spread + ($x - $mean_x) ** 2}]
        set product [expr {$product + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$spread == 0} {
        skew::run_error "a line fit needs samples at more than one bias"
    }
    set slope [expr {$product / $spread}]
    return [list $slope [expr {$mean_y - $slope * $mean_x}]]
}

# Largest relative miss of model against samples, and the bias where it falls
proc skew::fit::worst {biases samples model} {
    set worst 0.0
    set where [lindex $biases 0]
    foreach bias $biases sample $samples fitted $model {
        if {!($sample > 0)} {
            skew::run_error "a sampled current of $sample A at $bias V, where the fit needs positive currents"
        }
        set miss [expr {abs($fitted - $sample) / $sample}]
        if {$miss > $worst} {
            set worst $miss
            set where $bias
        }
    }
    return [list $worst $where]
}

proc skew::fit::check {name worst where unit} {
    variable limits
    set limit [dict get $limits $name]
    if {$worst > $limit} {
        skew::run_error [format "the %s fit misses a sample by %.1f%% at %s = %g V, more than the %g%% allowed" \
            [string map {_ " "} $name] [expr {100 * $worst}] $unit $where [expr {100 * $limit}]]
    }
}

# Output slope at full gate drive: Id = I0 (1 + lambda Vds)
proc skew::fit::output_slope {vds currents} {
    lassign [line $vds $currents] slope intercept
    if {!($intercept > 0)} {
        skew::run_error "the output-slope fit has no positive current at Vds = 0 (intercept $intercept A)"
    }
    set lambda [expr {$slope / $intercept}]
    set model {}
    foreach bias $vds {
        lappend model [expr {$intercept * (1 + $lambda * $bias)}]
    }
    lassign [worst $vds $currents $model] residual where
    check output_slope $residual $where Vds
    return [dict create lambda $lambda residual $residual]
}

# Saturation current (eq. 6 with Vds = Vgs - VT): Id = k'/2 W/L (Vgs - VT)^2 (1 + lambda Vds),
# fitted as a line through sqrt(Id / (1 + lambda Vds)) against Vgs
proc skew::fit::square_law {vgs currents vds lambda width length} {
    set gain [expr {1 + $lambda * $vds}]
    if {!($gain > 0)} {
        skew::run_error "1 + lambda Vds is $gain, so the output-slope fit is unusable"
    }
    set roots {}
    foreach current $currents {
        if {!($current > 0)} {
            skew::run_error "a sampled current of $current A, where the fit needs positive currents"
        }
        lappend roots [expr {sqrt($current / $gain)}]
    }
    lassign [line $vgs $roots] slope intercept
    if {!($slope > 0)} {
        skew::run_error "the saturation current does not rise with Vgs (slope $slope)"
    }
    set vt [expr {-$intercept / $slope}]
    set kprime [expr {2 * $slope ** 2 * $length / $width}]

    set model {}
    foreach bias $vgs {
        lappend model [saturation_current $kprime $vt $lambda $width $length $bias $vds]
    }
    lassign [worst $vgs $currents $model] residual where
    check square_law $residual $where Vgs
    return [dict create kprime $kprime vt $vt residual $residual]
}

proc skew::fit::saturation_current {kprime vt lambda width length vgs vds} {
    set overdrive [expr {max(0.0, $vgs - $vt)}]
    return [expr {$kprime / 2 * $width / $length * $overdrive ** 2 * (1 + $lambda * $vds)}]
}
