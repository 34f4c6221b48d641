#!/usr/bin/env tclsh
# Mismatch statistics of the code-111 shift, from the mc bench at seeds 1 to N at each corner
# usage: tclsh benches/mc.tcl -samples N ?-jobs J? ?-netlist PATH -bench PATH? CORNER...

set repo [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $repo lib]
package require skew

namespace eval mc {
    variable repo $::repo
    variable script [file normalize [info script]]
    variable figures {shift111_deg shift111_rise_deg}
}

# Count, mean, sample sigma (n - 1), and the least and greatest values with
# their places in the list. Every value must be a finite number.
proc mc::statistics {values what} {
    set count [llength $values]
    foreach value $values {
        if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
            skew::run_error "$what: \"$value\" is not a number"
        }
    }
    if {$count < 2} {
        skew::run_error "$what: a sigma needs two samples or more, not $count"
    }

    lassign [skew::characterise::spread $values] mean sigma
    set least_at 0
    set greatest_at 0
    set index 0
    foreach value $values {
        if {$value < [lindex $values $least_at]} {
            set least_at $index
        }
        if {$value > [lindex $values $greatest_at]} {
            set greatest_at $index
        }
        incr index
    }
    return [dict create count $count mean $mean sigma $sigma \
        least [expr {double([lindex $values $least_at])}] least_at $least_at \
        greatest [expr {double([lindex $values $greatest_at])}] greatest_at $greatest_at]
}

proc mc::whole {name value least} {
    if {![regexp {^[0-9]+$} $value] || [scan $value %d] < $least} {
        skew::usage_error "-$name must be a whole number of $least or more, not \"$value\""
    }
    return [scan $value %d]
}

# Options may stand anywhere, and every other word is a corner.
proc mc::arguments {arguments} {
    variable repo
    set values [dict create samples "" jobs [skew::spice::cores] \
        netlist [file join $repo build netlist phase_shifter.spice] \
        bench [file join $repo build netlist phase_bench.spice]]
    set given {}
    set corners {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {[string index $word 0] ne "-"} {
            if {$word in $corners} {
                skew::usage_error "corner $word given twice"
            }
            lappend corners $word
            continue
        }
        set name [string range $word 1 end]
        if {![dict exists $values $name]} {
            skew::usage_error "unknown option $word"
        }
        if {$name in $given} {
            skew::usage_error "$word given twice"
        }
        if {[llength $arguments] == 0} {
            skew::usage_error "$word needs a value"
        }
        lappend given $name
        set arguments [lassign $arguments value]
        dict set values $name $value
    }

    if {[dict get $values samples] eq ""} {
        skew::usage_error "-samples is required"
    }
    # A single sample has no sigma, so it is refused before anything runs.
    dict set values samples [whole samples [dict get $values samples] 2]
    dict set values jobs [whole jobs [dict get $values jobs] 1]
    if {[llength $corners] == 0} {
        skew::usage_error "no corner given"
    }
    set table [skew::kit::corners]
    foreach corner $corners {
        if {![dict exists $table $corner]} {
            skew::usage_error "$corner is not a corner of the specification. Use one of [join [dict keys $table] {, }]."
        }
    }
    dict set values corners $corners
    return $values
}

# Paths inside the project are shown from its root
proc mc::shown {path} {
    variable repo
    set path [file normalize $path]
    if {[string first $repo/ $path] == 0} {
        return [string range $path [string length $repo/] end]
    }
    return $path
}

proc mc::table {results} {
    variable figures
    set lines [list [format "%-8s %-8s %-18s %7s %10s %10s %10s %10s  %-9s %s" corner process figure samples \
        "mean" "sigma" "least" "greatest" seeds runs]]
    lappend lines [format "%-8s %-8s %-18s %7s %10s %10s %10s %10s" "" "" "" "" (deg) (deg) (deg) (deg)]
    dict for {corner result} $results {
        foreach figure $figures {
            set values [dict get $result figures $figure]
            lappend lines [format "%-8s %-8s %-18s %7d %10.3f %10.3f %10.3f %10.3f  %-9s %s" $corner \
                [dict get $result process] $figure [dict get $values count] [dict get $values mean] \
                [dict get $values sigma] [dict get $values least] [dict get $values greatest] \
                "[dict get $result first]-[dict get $result last]" [dict get $result runs]]
        }
    }
    return [join $lines \n]\n
}

proc mc::json {results command netlist bench} {
    variable figures
    set corners {}
    dict for {corner result} $results {
        set members {}
        foreach figure $figures {
            set values [dict get $result figures $figure]
            lappend members $figure [json::write object \
                count [dict get $values count] \
                mean [format %.6g [dict get $values mean]] \
                sigma [format %.6g [dict get $values sigma]] \
                least [format %.6g [dict get $values least]] \
                least_seed [expr {[dict get $result first] + [dict get $values least_at]}] \
                greatest [format %.6g [dict get $values greatest]] \
                greatest_seed [expr {[dict get $result first] + [dict get $values greatest_at]}]]
        }
        lappend corners $corner [json::write object \
            process [json::write string [dict get $result process]] \
            vdd [dict get $result vdd] \
            temp [dict get $result temp] \
            seeds [json::write array [dict get $result first] [dict get $result last]] \
            runs [json::write string [dict get $result runs]] \
            figures [json::write object {*}$members]]
    }
    return "[json::write object command [json::write string $command] bench [json::write string benches/mc.sp] \
        netlist [json::write string [shown $netlist]] parameters [json::write string [shown $bench]] \
        unit [json::write string deg] corners [json::write object {*}$corners]]\n"
}

# Both files are written under scratch names first and renamed together.
proc mc::write_results {folder files} {
    set partials {}
    foreach {name text} $files {
        set path [file join $folder $name]
        if {[catch {skew::write_atomic $path.new[pid] $text} message]} {
            foreach {partial done} $partials {
                file delete -force $partial
            }
            skew::run_error "cannot write $path: $message"
        }
        lappend partials $path.new[pid] $path
    }
    foreach {partial path} $partials {
        file rename -force $partial $path
    }
}

proc mc::main {arguments} {
    variable figures
    variable script
    set options [arguments $arguments]
    set library [skew::kit::library sky130A]
    set netlist [dict get $options netlist]
    set bench [dict get $options bench]
    set cells [skew::read_text $netlist "the netlist"]
    set parameters [skew::read_text $bench "the bench parameters"]

    # Old results go first, because the run folders they name are replaced.
    set folder [skew::build_dir mc]
    file delete -force [file join $folder run] [file join $folder mc.json] [file join $folder mc.txt]
    set ::env(SKEW_BUILD) $folder

    set jobs {}
    set samples {}
    set sampled [dict create]
    foreach corner [dict get $options corners] {
        set values [skew::kit::corner $corner]
        dict set values process [dict get $values process]_mm
        dict set sampled $corner $values
        for {set seed 1} {$seed <= [dict get $options samples]} {incr seed} {
            lappend jobs [skew::bench::job mc $corner/seed$seed $library $values [dict get $values vdd] $cells \
                "[string trimright $parameters]\n.option seed=$seed\n"]
            lappend samples [list $corner $seed]
        }
    }
    set runs [skew::spice::run_jobs $jobs [dict get $options jobs]]

    set collected [dict create]
    foreach sample $samples run $runs {
        lassign $sample corner seed
        if {[llength [dict get $run failed]] > 0} {
            skew::run_error "$corner seed $seed failed the measures [join [dict get $run failed] {, }]\
                in [shown [dict get $run folder]]"
        }
        foreach figure $figures {
            dict lappend collected [list $corner $figure] [dict get $run figures $figure]
        }
    }

    set results [dict create]
    dict for {corner values} $sampled {
        set result [dict create process [dict get $values process] vdd [dict get $values vdd] \
            temp [dict get $values temp] first 1 last [dict get $options samples] \
            runs [shown [file join $folder run $corner]]]
        foreach figure $figures {
            dict set result figures $figure [statistics [dict get $collected [list $corner $figure]] "$corner $figure"]
        }
        dict set results $corner $result
    }

    set command [join [concat [list tclsh [shown $script]] $arguments]]
    set table [table $results]
    write_results $folder [list mc.json [json $results $command $netlist $bench] mc.txt "$command\n\n$table"]
    puts -nonewline $table
    puts "results in [shown [file join $folder mc.json]] and mc.txt"
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {mc::main $argv} message options]} {
        switch -- [lindex [dict get $options -errorcode] 1] {
            USAGE {
                puts stderr "mc: $message"
                exit 2
            }
            RUN {
                puts stderr "mc: $message"
                exit 1
            }
            default {
                puts stderr "mc: internal error: [lindex [split $message \n] 0]"
                exit 1
            }
        }
    }
    exit 0
}
