# The process kit: corners of the specification, model sections and model bins

namespace eval skew::kit {
    variable limits [file join $::skew::root signoff phase_shifter.limits.toml]

    # polarity and the unit width of the inverter leaves, in um
    variable devices {
        nfet_01v8 {polarity n width 1.0}
        pfet_01v8 {polarity p width 2.0}
    }
}

proc skew::kit::library {kit} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        skew::usage_error "PDK_ROOT is not set. It must name the folder that holds $kit."
    }
    set library [file join $::env(PDK_ROOT) $kit libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {
        skew::usage_error "-kit $kit is not a kit in $::env(PDK_ROOT) (no $library)"
    }
    return $library
}

proc skew::kit::device {name} {
    variable devices
    if {![dict exists $devices $name]} {
        skew::usage_error "-dev $name is not a device. Use one of [join [dict keys $devices] {, }]."
    }
    return [dict get $devices $name]
}

proc skew::kit::toml_value {text} {
    if {[regexp {^"([^"\\]*)"$} $text -> string]} {
        return $string
    }
    if {[string is double -strict $text]} {
        return $text
    }
    error "not a string or a number"
}

# Only the [[corner]] tables are read; every line inside one must parse.
proc skew::kit::corners {{path {}}} {
    variable limits
    if {$path eq ""} {
        set path $limits
    }
    set lines [split [skew::read_text $path "the specification"] \n]

    set corners {}
    set current {}
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim [regsub {\s+#.*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend corners $current
            }
            set inside [expr {$line eq {[[corner]]}}]
            set current {}
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $line -> key text]
                || [catch {toml_value $text} value]} {
            skew::run_error "cannot read line $number of $path: $line"
        }
        if {$key in {vdd temp} && ![string is double -strict $text]} {
            skew::run_error "line $number of $path: $key must be a number"
        }
        dict set current $key $value
    }
    if {$inside} {
        lappend corners $current
    }

    set table {}
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                skew::run_error "a corner in $path has no $key"
            }
        }
        foreach key {res cap} {
            if {![dict exists $corner $key]} {
                dict set corner $key typical
            }
        }
        dict set table [dict get $corner name] $corner
    }
    if {[dict size $table] == 0} {
        skew::run_error "no corner in $path"
    }
    return $table
}

proc skew::kit::corner {name {path {}}} {
    set table [corners $path]
    if {![dict exists $table $name]} {
        skew::usage_error "-corner $name is not a corner of the specification. Use one of [join [dict keys $table] {, }]."
    }
    return [dict get $table $name]
}

# The kit's own section for the process, with include paths made absolute and
# the resistor and capacitor files moved to the corner's level, as signoff runs it.
proc skew::kit::section {library corner} {
    set process [dict get $corner process]
    set level [dict get $corner res]
    if {[dict get $corner cap] ne $level} {
        skew::run_error "corner [dict get $corner name]: res and cap at different levels are not supported"
    }
    set folder [file dirname $library]
    set lines [split [skew::read_text $library "the model library"] \n]

    set body {}
    set inside 0
    foreach line $lines {
        set words [regexp -inline -all {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".lib" && [lindex $words 1] eq $process} {
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[string tolower [lindex $words 0]] eq ".endl"} {
            set inside 0
            break
        }
        if {[string tolower [lindex $words 0]] eq ".include"} {
            set line ".include [file join $folder [lindex $words 1]]"
        }
        if {$level ne "typical"} {
            set line [string map [list \
                parameters_res_nom.spice parameters_res_$level.spice \
                parameters_cap_nom.spice parameters_cap_$level.spice \
                res_typical__cap_typical res_${level}__cap_$level] $line]
        }
        lappend body $line
    }
    if {$inside || [llength $body] == 0} {
        skew::run_error "no complete section .lib $process in $library"
    }
    return [join $body \n]
}

# The kit asks for its spinit as .spiceinit in the folder where ngspice runs.
# Every run keeps to one thread, as signoff runs it.
proc skew::kit::spinit {library} {
    set text [skew::read_text [file join [file dirname $library] spinit] "the kit's ngspice start-up file"]
    return "[string trimright $text]\nset num_threads=1\n"
}

# Model bins of a device as {lmin lmax wmin wmax} in um, from the kit's model file
proc skew::kit::bins {library name} {
    set path [file join [file dirname $library] continuous models_fet.spice]
    set lines [split [skew::read_text $path "the model file"] \n]

    # the model behind the kit's subcircuit
    set model ""
    set inside 0
    foreach line $lines {
        set words [regexp -inline -all {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq "sky130_fd_pr__$name"}]
        } elseif {$inside && [string match -nocase m* [lindex $words 0]]} {
            set model [lindex $words 5]
            break
        }
    }
    if {$model eq ""} {
        skew::run_error "no subcircuit sky130_fd_pr__$name in $path"
    }

    set bins {}
    set bin ""
    foreach line $lines {
        set words [regexp -inline -all {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".model"} {
            set bin [expr {[string match $model.* [lindex $words 1]] ? [dict create] : "none"}]
            continue
        }
        if {$bin eq "none" || [string index $line 0] ne "+"} {
            set bin none
            continue
        }
        foreach {match key value} [regexp -inline -all -nocase {\m(lmin|lmax|wmin|wmax)\s*=\s*([-+0-9.eE]+)} $line] {
            dict set bin [string tolower $key] [expr {$value * 1e6}]
        }
        if {[dict size $bin] == 4} {
            lappend bins [list [dict get $bin lmin] [dict get $bin lmax] [dict get $bin wmin] [dict get $bin wmax]]
            set bin none
        }
    }
    if {[llength $bins] == 0} {
        skew::run_error "no model bins of $model in $path"
    }
    return $bins
}

proc skew::kit::check_length {library name length width} {
    set shortest Inf
    set longest 0
    foreach bin [bins $library $name] {
        lassign $bin lmin lmax wmin wmax
        set shortest [expr {min($shortest, $lmin)}]
        set longest [expr {max($longest, $lmax)}]
        if {$length >= $lmin - 1e-6 && $length < $lmax - 1e-6
                && $width >= $wmin - 1e-6 && $width < $wmax - 1e-6} {
            return
        }
    }
    skew::usage_error [format "-L %s is outside the models of %s at W = %s um (%g to %g um)" \
        $length $name $width $shortest $longest]
}
