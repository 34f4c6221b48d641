#!/usr/bin/env tclsh
# Square-law window against length and corner, and the operating-point capacitances against the charge read

set repo [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $repo lib]
package require skew

set ::env(SKEW_BUILD) [expr {[info exists ::env(RUN_DIR)] ? $::env(RUN_DIR) : [file join $repo build study charwindow]}]
set library [skew::kit::library sky130A]

# the study reports residuals past the product's limits instead of stopping
set skew::fit::limits {output_slope 1 square_law 1}

puts [format "%-5s %-5s %-8s %-10s %8s %7s %7s %10s %10s" from L corner device k'_uA/V2 VT lambda square_law output_slope]
foreach from {0.5 0.6 0.7} {
    dict set skew::characterise::window vgs_from $from
    foreach length {0.15 0.18 0.25 0.5 1.0} {
        foreach corner {tt ss_hot ff_cold} {
            foreach device {nfet_01v8 pfet_01v8} {
                set values [skew::kit::device $device]
                set result [skew::characterise::run $library [skew::kit::corner $corner] $device \
                    [dict get $values polarity] [dict get $values width] $length]
                set results($from,$length,$corner,$device) $result
                puts [format "%-5s %-5s %-8s %-10s %8.2f %7.3f %7.3f %10.3f %10.4f" $from $length $corner $device \
                    [expr {[dict get $result kprime] * 1e6}] [dict get $result vt] [dict get $result lambda] \
                    [dict get $result square_law_residual] [dict get $result output_slope_residual]]
            }
        }
    }
}
# operating-point capacitances (overlap minus intrinsic derivative) at the same bias
set deck {* operating-point gate capacitances of @DEVICE@ at @CORNER@
.include corner.lib
.temp @TEMP@
xdut d g s s sky130_fd_pr__@DEVICE@ w=@W@ l=0.15
vsup s 0 dc @SOURCE@
vgs @GATE_NODES@ dc @HALF@
vds @DRAIN_NODES@ dc @HALF@
.control
op
let cgd = @m.xdut.msky130_fd_pr__@DEVICE@[cgdo] - @m.xdut.msky130_fd_pr__@DEVICE@[cgd]
let cgs = @m.xdut.msky130_fd_pr__@DEVICE@[cgso] - @m.xdut.msky130_fd_pr__@DEVICE@[cgs]
echo skew-figures-begin
echo "cgd = $&cgd"
echo "cgs = $&cgs"
echo skew-figures-end
.endc
.end
}

puts ""
puts [format "%-8s %-10s %12s %12s %12s %12s" corner device cgd_op_fF/um cgd_charge cgs_op cgs_charge]
foreach corner {tt ss_hot ff_cold} {
    set values [skew::kit::corner $corner]
    set vdd [dict get $values vdd]
    foreach device {nfet_01v8 pfet_01v8} {
        set polarity [dict get [skew::kit::device $device] polarity]
        set width [dict get [skew::kit::device $device] width]
        set map [list @DEVICE@ $device @CORNER@ $corner @TEMP@ [dict get $values temp] @W@ $width @HALF@ [expr {$vdd / 2}]]
        dict for {key value} [skew::characterise::bias $polarity $vdd] {
            lappend map @$key@ $value
        }
        set text [string map $map $deck]
        set figures [skew::spice::run op-capacitance-$corner-$device [list deck.sp $text \
            corner.lib [skew::kit::section $library $values] .spiceinit [skew::kit::spinit $library]] {cgd cgs}]
        set result $results(0.7,0.15,$corner,$device)
        puts [format "%-8s %-10s %12.4f %12.4f %12.4f %12.4f" $corner $device \
            [expr {[dict get $figures cgd] / $width * 1e15}] [expr {[dict get $result cgd_per_um] * 1e15}] \
            [expr {[dict get $figures cgs] / $width * 1e15}] [expr {[dict get $result cgs_per_um] * 1e15}]]
    }
}
