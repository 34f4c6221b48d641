# Drawn junctions of the leaf schematics

source [file join $::project layout leaf junctions.tcl]

set ::junction_cases [file join $::project tests cases]

proc junction_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc junction_error {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [dict get $options -errorcode] $message]
    }
    return [list ok $message]
}

proc switch_schematic {} {
    return [junction_text [file join $::project cells transmission_gate.spice]]
}

proc switch_extracted {} {
    return [junction_text [file join $::junction_cases junction_switch_extracted.spice]]
}

# the committed schematics are the generator's output
foreach name [leaf::names] {
    test junction-generated-$name "cells/$name.spice is what the generator writes" -body {
        set generated [leaf::junctions::schematic $name [leaf::junctions::source_text $name]]
        expr {$generated eq [junction_text [file join $::project cells $name.spice]] ? "same" : "stale"}
    } -result same
}

test junction-inverter-1 {inverter leaf: drain on the output column, source on the rail} -body {
    set line [lsearch -inline [split [junction_text [file join $::project cells sizing_inverter.spice]] \n] XMN*]
    lrange $line 8 end
} -result {ad=0.295 as=0.265 pd=2.59 ps=2.53}

test junction-switch-1 {switch: the shared A diffusion is split between the two fingers} -body {
    set line [lsearch -inline [split [switch_schematic] \n] XMP2*]
    lrange $line 8 end
} -result {ad=0.2604 as=0.4704 pd=1.99 ps=3.92}

# generator refusals
test junction-source-1 {a source device wider than the drawing fails} -body {
    set source [string map {"w=1 l=0.15" "w=1.2 l=0.15"} [leaf::junctions::source_text sizing_inverter]]
    junction_error {leaf::junctions::schematic sizing_inverter $source}
} -match glob -result {{LEAF JUNCTIONS} {sizing_inverter: XMN is nfet w=1.2 l=0.15, but drawn device 1 is nfet w=1.0 l=0.15}}

test junction-source-2 {a drain on a net the drawing does not put beside the gate fails} -body {
    set source [string map {"XMN Y A VSS" "XMN A A VSS"} [leaf::junctions::source_text sizing_inverter]]
    junction_error {leaf::junctions::schematic sizing_inverter $source}
} -match glob -result {{LEAF JUNCTIONS} {sizing_inverter: XMN has A on a drain or source*}}

test junction-source-3 {a MOSFET more than the drawing fails} -body {
    set source [string map {".ends" "XMX Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends"} \
        [leaf::junctions::source_text sizing_inverter]]
    junction_error {leaf::junctions::schematic sizing_inverter $source}
} -result {{LEAF JUNCTIONS} {sizing_inverter: XMX has no drawn device}}

test junction-source-4 {a MOSFET fewer than the drawing fails} -body {
    set source [join [lsearch -all -inline -not [split [leaf::junctions::source_text sizing_inverter] \n] XMP*] \n]
    junction_error {leaf::junctions::schematic sizing_inverter $source}
} -result {{LEAF JUNCTIONS} {sizing_inverter: the schematic has 1 MOSFETs, the drawing 2}}

test junction-source-5 {a source that gives its own junctions fails} -body {
    set source [string map {"w=2 l=0.15" "w=2 l=0.15 ad=1"} [leaf::junctions::source_text sizing_inverter]]
    junction_error {leaf::junctions::schematic sizing_inverter $source}
} -result {{LEAF JUNCTIONS} {sizing_inverter: XMP gives ad, which the generator writes}}

test junction-source-6 {a garbled device word fails} -body {
    set source [string map {"l=0.15" "l 0.15"} [leaf::junctions::source_text gain_inverter]]
    lindex [junction_error {leaf::junctions::schematic gain_inverter $source}] 0
} -result {LEAF JUNCTIONS}

test junction-source-7 {a missing source fails} -body {
    junction_error {leaf::junctions::source_text nokit_inverter}
} -match glob -result {{LEAF JUNCTIONS} {no schematic source for nokit_inverter: *}}

test junction-drawn-1 {a diffusion whose height is not the device width fails} -body {
    set geometry [leaf::geometry sizing_inverter]
    set rects {}
    foreach shape [dict get $geometry rects] {
        if {[lindex $shape 0] eq "ndiff"} {
            lset shape 2 [expr {[lindex $shape 2] + 0.1}]
        }
        lappend rects $shape
    }
    junction_error {leaf::junctions::drawn [dict replace $geometry rects $rects]}
} -match glob -result {{LEAF JUNCTIONS} {sizing_inverter: the ndiff under the gate at x = 0.600 is * um high, not W = 1.0 um}}

# comparison with an extraction
test junction-compare-1 {the switch matches its extracted form} -body {
    leaf::junctions::compare [switch_schematic] [switch_extracted]
} -result {}

test junction-compare-2 {a drain area 2.1% off is found, 1.9% off is not} -body {
    list [llength [leaf::junctions::compare [switch_schematic] [string map {ad=0.1176 ad=0.12007} [switch_extracted]]]] \
        [llength [leaf::junctions::compare [switch_schematic] [string map {ad=0.1176 ad=0.11983} [switch_extracted]]]]
} -result {1 0}

test junction-compare-3 {a perimeter 2.1% off is found on the source side and on the drain side} -body {
    set line "X1 VDD__label3xt2 EN__label2xt3 enb__a_123_598t1 VDD__label3xt1 sky130_fd_pr__pfet_01v8"
    list [leaf::junctions::compare [switch_schematic] [string map [list "$line ad=0.2352 pd=2.24 as=0.2352 ps=2.24" \
            "$line ad=0.2352 pd=2.24 as=0.2352 ps=2.2871"] [switch_extracted]]] \
        [leaf::junctions::compare [switch_schematic] [string map [list "$line ad=0.2352 pd=2.24" \
            "$line ad=0.2352 pd=2.2871"] [switch_extracted]]]
} -match glob -result {{{XMIP differs from extracted X1 by 2.06% in its junctions (schematic {enb 0.2352 2.24} {vdd 0.2352 2.24}, extraction {enb 0.2352 2.2871} {vdd 0.2352 2.24})}} {{XMIP differs from extracted X1 by 2.06% in its junctions (schematic {enb 0.2352 2.24} {vdd 0.2352 2.24}, extraction {enb 0.2352 2.24} {vdd 0.2352 2.2871})}}}

test junction-compare-4 {of two like fingers, the off one is found whichever comes first} -body {
    set off [string map {"as=0.1302 ps=1.15 w=0.84" "as=0.1402 ps=1.15 w=0.84"} [switch_extracted]]
    set lines [split $off \n]
    set first [lsearch $lines X2*]
    set second [lsearch $lines X4*]
    set swapped [lreplace [lreplace $lines $first $first [lindex $lines $second]] $second $second [lindex $lines $first]]
    list [llength [leaf::junctions::compare [switch_schematic] $off]] \
        [llength [leaf::junctions::compare [switch_schematic] [join $swapped \n]]]
} -result {1 1}

test junction-compare-5 {a device missing from the extraction is found} -body {
    set extracted [join [lsearch -all -inline -not [split [switch_extracted] \n] X3*] \n]
    leaf::junctions::compare [switch_schematic] $extracted
} -match glob -result {{XMP2 (sky130_fd_pr__pfet_01v8 w=1.68 on a and b) is missing from the extraction}}

test junction-compare-6 {a device missing from the schematic is found} -body {
    set schematic [join [lsearch -all -inline -not [split [switch_schematic] \n] XMIN*] \n]
    leaf::junctions::compare $schematic [switch_extracted]
} -result {{extracted X0 (sky130_fd_pr__nfet_01v8 w=0.42) is missing from the schematic}}

test junction-compare-7 {a device without its junctions fails the comparison} -body {
    junction_error {leaf::junctions::compare [switch_schematic] [string map {" ad=0.1176 pd=1.4" ""} [switch_extracted]]}
} -result {{LEAF JUNCTIONS} {the extraction: X0 gives no number for ad}}

test junction-compare-8 {a garbled size fails the comparison} -body {
    junction_error {leaf::junctions::compare [switch_schematic] [string map {ps=3.92 ps=3.9x} [switch_extracted]]}
} -result {{LEAF JUNCTIONS} {the extraction: X3 gives no number for ps}}

test junction-compare-9 {an empty schematic fails the comparison} -body {
    junction_error {leaf::junctions::compare "" [switch_extracted]}
} -result {{LEAF JUNCTIONS} {the schematic has no MOSFET}}

# The leaves drawn afresh and extracted by signoff in a scratch copy of the
# project, so that nothing under build/ is touched
test junction-extract-1 {every leaf schematic's junctions match signoff extract within 2%} -body {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set copy [tcltest::makeDirectory junction_extract]
    file delete -force [file join $copy build]
    file mkdir [file join $copy build layout leaf]
    file copy -force [file join $::project signoff] [file join $copy signoff]
    file copy -force [file join $::project cells] [file join $copy cells]
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    lassign [run_child [list LEAF_OUT [file join $copy build layout leaf]] \
        magic -dnull -noconsole -rcfile $rcfile [file join $::project layout leaf draw.tcl]] code output
    if {$code != 0} {
        error "the leaves were not drawn: $output"
    }
    set here [pwd]
    cd $copy
    try {
        lassign [run_child {} signoff extract signoff/phase_shifter.toml {*}[leaf::names]] code output
    } finally {
        cd $here
    }
    if {$code != 0} {
        error "signoff extract failed: $output"
    }
    set findings {}
    foreach name [leaf::names] {
        set path [file join $copy build extracted $name.spice]
        set extracted [junction_text $path]
        set schematic [junction_text [file join $::project cells $name.spice]]
        if {[llength [leaf::junctions::transistors $schematic $name]] == 0} {
            set count [llength [leaf::junctions::transistors $extracted $path]]
            if {$count != 0} {
                lappend findings "$name: $count extracted MOSFETs where the schematic has none"
            }
            continue
        }
        foreach finding [leaf::junctions::compare $schematic $extracted] {
            lappend findings "$name: $finding"
        }
    }
    set findings
} -result {}
