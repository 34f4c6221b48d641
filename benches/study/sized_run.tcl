# Shared by sized_delay.tcl and sized_mc.tcl: one code of a sized netlist in sized_delay.sp

# the netlist with the wiring allowance on every internal node and the output, in a copy
proc sized_netlist {path} {
    return [skew::bench::with_allowance [skew::read_text $path "the netlist"] 10e-15 3]
}

# Runs one code, measuring the 8 cycles from clk_in's rising edge number
# first, and returns the deck's figures with the mean rise and fall delays.
proc sized_code {repo library corner text run code first {extra ""}} {
    set vdd [dict get $corner vdd]
    set stop [expr {1.0 + ($first + 9) * 0.8}]
    set from [expr {1.0 + ($first - 1) * 0.8}]
    set sources {}
    for {set bit 0} {$bit < 3} {incr bit} {
        lappend sources "vcode$bit code$bit 0 [expr {($code >> $bit) & 1 ? $vdd : 0}]"
    }
    if {$extra ne ""} {
        lappend sources $extra
    }
    set deck [string map [list @TEMP@ [dict get $corner temp] @VDD@ $vdd @CODES@ [join $sources \n] \
        @CODE_PORTS@ "code0 code1 code2" @STOP@ ${stop}n @FIRST@ $first @FROM@ ${from}n] \
        [skew::read_text [file join $repo benches study sized_delay.sp] "the deck"]]
    set wanted {y_min y_max x2_min x2_max current}
    for {set k 0} {$k < 8} {incr k} {
        lappend wanted rise_$k fall_$k
    }
    set figures [skew::spice::run $run [list deck.sp $deck corner.lib [skew::kit::section $library $corner] \
        netlist.spice $text .spiceinit [skew::kit::spinit $library]] $wanted]
    set rise 0.0
    set fall 0.0
    for {set k 0} {$k < 8} {incr k} {
        set rise [expr {$rise + [dict get $figures rise_$k] / 8}]
        set fall [expr {$fall + [dict get $figures fall_$k] / 8}]
    }
    return [dict merge $figures [dict create rise $rise fall $fall]]
}
