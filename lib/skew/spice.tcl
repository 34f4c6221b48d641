# ngspice runner

namespace eval skew::spice {
    variable begin skew-figures-begin
    variable end skew-figures-end
}

# Each run gets its own folder and one thread. The deck is the first of the
# files, given as name and text pairs, and the figures come back as a dict.
proc skew::spice::run {name files wanted} {
    set result [lindex [run_jobs [list [list $name $files $wanted]] 1] 0]
    return [dict get $result figures]
}

# Runs the jobs {name files wanted ?measures? ?repeated?}, at most limit at a
# time, and returns a dict per job: folder, log, figures, and the measures that
# failed. A job given measures 1 may fail a measure, which a deck does when
# the circuit misses an edge; any other error fails the step after every job
# has ended, naming the first job's folder. The figures named in repeated are
# printed once a case, as signoff judges each value, and come back as lists.
proc skew::spice::run_jobs {jobs limit} {
    variable running
    variable finished
    variable output
    if {[auto_execok ngspice] eq ""} {
        skew::run_error "ngspice is not on PATH"
    }

    set pending {}
    set folders {}
    foreach job $jobs {
        lassign $job name files wanted measures
        set folder [skew::build_dir run $name]
        file delete -force $folder
        file mkdir $folder
        foreach {file text} $files {
            skew::write_atomic [file join $folder $file] $text
        }
        lappend pending [list $folder [lindex $files 0]]
        lappend folders $folder
    }

    set running 0
    set finished {}
    set output {}
    set total [llength $pending]
    while {[dict size $finished] < $total} {
        while {$running < $limit && [llength $pending] > 0} {
            start {*}[lindex $pending 0]
            set pending [lrange $pending 1 end]
        }
        vwait [namespace current]::finished
    }

    set results {}
    set first ""
    foreach job $jobs folder $folders {
        lassign $job name files wanted measures repeated
        set log [file join $folder ngspice.log]
        if {[catch {
            set status [dict get $finished $folder]
            if {$status ne ""} {
                skew::run_error $status
            }
            set text [skew::read_text $log "the ngspice log"]
            set failed [expr {$measures eq "1" ? [failed_measures $text] : {}}]
            set figures [figures $text $log $failed $repeated]
            foreach figure $wanted {
                if {![dict exists $figures $figure]} {
                    skew::run_error "ngspice printed no $figure (see $log)"
                }
            }
            lappend results [dict create folder $folder log $log figures $figures failed $failed]
        } message] && $first eq ""} {
            set first $message
        }
    }
    if {$first ne ""} {
        skew::run_error $first
    }
    return $results
}

# The job pool: as many ngspice runs at once as nproc gives cores, which
# follows the affinity that the caller was started with
proc skew::spice::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# The shell stays until ngspice ends and then prints its exit status, so the
# pipe closes only then and a free slot is refilled at once.
proc skew::spice::start {folder deck} {
    variable running
    variable output
    set script {cd "$1" || exit 1; env OMP_NUM_THREADS=1 ngspice -b "$2" > ngspice.log 2>&1; echo "status $?"}
    set channel [open |[list sh -c $script sh $folder $deck] r]
    fconfigure $channel -blocking 0
    dict set output $channel ""
    fileevent $channel readable [list [namespace current]::ended $channel $folder]
    incr running
}

proc skew::spice::ended {channel folder} {
    variable running
    variable finished
    variable output
    dict append output $channel [read $channel]
    if {![eof $channel]} {
        return
    }
    set text [dict get $output $channel]
    dict unset output $channel
    set failed [catch {close $channel} message]
    if {[regexp {status (\d+)} $text -> code] && !$failed} {
        set status [expr {$code == 0 ? "" : "ngspice exited with $code (see [file join $folder ngspice.log])"}]
    } else {
        set status "ngspice did not run in $folder ([string trim "$text $message"])"
    }
    incr running -1
    dict set finished $folder $status
}

# Names of the measures that found nothing, as ngspice reports them
proc skew::spice::failed_measures {text} {
    set names {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error: measure\s+(\S+)} $line -> name]
                || [regexp -nocase {^\s*\.?meas\S*\s+\S+\s+(\S+).*failed!\s*$} $line -> name]} {
            if {[string tolower $name] ni $names} {
                lappend names [string tolower $name]
            }
        }
    }
    return $names
}

# Every line between the markers must read name = number, and an error line
# anywhere fails the run, but for the reports of the failed measures named.
proc skew::spice::figures {text log {failed {}} {repeated {}}} {
    variable begin
    variable end
    set figures {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[regexp -nocase {^error\M|\merror:} $line] && ![failed_report $line $failed]} {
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
            if {$name in $repeated} {
                dict lappend figures $name $value
                continue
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

proc skew::spice::failed_report {line failed} {
    foreach name [failed_measures $line] {
        if {$name in $failed} {
            return 1
        }
    }
    return 0
}
