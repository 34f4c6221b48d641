# ngspice runner

namespace eval skew::spice {
    variable begin skew-figures-begin
    variable end skew-figures-end
}

# Each run gets its own folder and one thread. The deck is the first of the
# files, given as name and text pairs, and the figures come back as a dict.
proc skew::spice::run {name files wanted} {
    if {[auto_execok ngspice] eq ""} {
        skew::run_error "ngspice is not on PATH"
    }

    set folder [skew::build_dir run $name]
    file delete -force $folder
    file mkdir $folder
    foreach {file text} $files {
        skew::write_atomic [file join $folder $file] $text
    }

    set deck [lindex $files 0]
    set log [file join $folder ngspice.log]
    set here [pwd]
    cd $folder
    set failed [catch {exec env OMP_NUM_THREADS=1 ngspice -b $deck >& $log} message options]
    cd $here
    if {$failed} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            skew::run_error "ngspice exited with [lindex $status 2] (see $log)"
        }
        skew::run_error "ngspice did not run in $folder ($message)"
    }

    set figures [figures [skew::read_text $log "the ngspice log"] $log]

    foreach figure $wanted {
        if {![dict exists $figures $figure]} {
            skew::run_error "ngspice printed no $figure (see $log)"
        }
    }
    return $figures
}

# Every line between the markers must read name = number, and an error line
# anywhere fails the run.
proc skew::spice::figures {text log} {
    variable begin
    variable end
    set figures {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[regexp -nocase {^error\M|\merror:} $line]} {
            skew::run_error "ngspice reported \"$line\" on line $number (see $log)"
        }
        if {$line eq $begin} {
            if {$inside} {
                skew::run_error "figures begin twice, line $number (see $log)"
            }
            set inside 1
        } elseif {$line eq $end} {
            if {!$inside} {
                skew::run_error "figures end before they begin, line $number (see $log)"
            }
            set inside 0
        } elseif {$inside && $line ne ""} {
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $line -> name value]
                    || ![string is double -strict $value]} {
                skew::run_error "unparsed line $number \"$line\" (see $log)"
            }
            if {[string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                skew::run_error "$name is $value on line $number (see $log)"
            }
            if {[dict exists $figures $name]} {
                skew::run_error "$name printed twice, line $number (see $log)"
            }
            dict set figures $name $value
        }
    }
    if {$inside} {
        skew::run_error "the figures end early, without $end (see $log)"
    }
    return $figures
}
