# skew characterise: the drain junction read

namespace eval skew::characterise {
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
