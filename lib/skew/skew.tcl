# Shared by every stage

package require Tcl 8.6
package require cmdline
package require json
package require json::write

namespace eval skew {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable commands {
        characterise skew::characterise::command
        show skew::characterise::show_command
        size skew::size::command
        tile skew::tile::command
    }
}

# Bad arguments exit 2 and failed runs exit 1, each with one line on stderr.
proc skew::usage_error {message} {
    return -code error -level 2 -errorcode {SKEW USAGE} $message
}

proc skew::run_error {message} {
    return -code error -level 2 -errorcode {SKEW RUN} $message
}

# A relative SKEW_BUILD is taken from where skew started, because the runner
# changes folder before ngspice writes its log.
proc skew::build_dir {args} {
    variable root
    if {[info exists ::env(SKEW_BUILD)] && $::env(SKEW_BUILD) ne ""} {
        set base [file normalize $::env(SKEW_BUILD)]
    } else {
        set base [file join $root build]
    }
    return [file join $base {*}$args]
}

# Options as {name default} pairs; a default of {} makes the option required.
# A third word, flag, makes an option without a value, 0 unless given, and
# optional lets an empty default stand.
proc skew::options {arguments spec} {
    set accepted {}
    set values {}
    foreach entry $spec {
        lassign $entry name default kind
        if {$kind eq "flag"} {
            lappend accepted $name
            dict set values $name 0
        } else {
            lappend accepted $name.arg
            dict set values $name $default
        }
    }

    set given {}
    while {[set status [cmdline::getopt arguments $accepted name value]] == 1} {
        if {$name in $given} {
            usage_error "-$name given twice"
        }
        lappend given $name
        dict set values $name $value
    }
    if {$status < 0} {
        usage_error $value
    }
    if {[llength $arguments] > 0} {
        usage_error "unexpected argument \"[lindex $arguments 0]\""
    }

    foreach entry $spec {
        lassign $entry name default kind
        if {[dict get $values $name] eq "" && $kind ne "optional"} {
            usage_error "-$name is required"
        }
    }
    return $values
}

proc skew::positive {name value} {
    if {![string is double -strict $value] || [catch {expr {$value > 0 && $value < Inf}} positive] || !$positive} {
        usage_error "-$name must be a positive number, not \"$value\""
    }
    return $value
}

proc skew::read_text {path what} {
    if {[catch {
        set channel [open $path]
        set text [read $channel]
        close $channel
    }]} {
        run_error "cannot read $what $path"
    }
    return $text
}

# One JSON object and nothing after it. json2dict drops the quotes around a
# string, so the names of the members whose values were quoted come back too.
proc skew::read_json {path what} {
    set text [read_text $path $what]
    if {[regexp {^[ \t\n\r]*$} $text]} {
        run_error "cannot read $path: it is empty"
    }
    if {![json::validate $text]} {
        run_error "cannot read $path: it is not JSON"
    }
    if {[catch {json::many-json2dict $text} objects]} {
        run_error "cannot read $path: [lindex [split $objects \n] 0]"
    }
    if {[llength $objects] != 1} {
        run_error "cannot read $path: text follows the JSON object"
    }

    set tokens [regexp -all -inline -- $::json::tokenRE $text]
    if {[lindex $tokens 0] ne "\{"} {
        run_error "cannot read $path: it is not a JSON object"
    }
    set depth 0
    set names {}
    set quoted {}
    foreach previous [lrange $tokens 0 end-2] token [lrange $tokens 1 end-1] next [lrange $tokens 2 end] {
        switch -- $previous {
            \{ - \[ {incr depth}
            \} - \] {incr depth -1}
        }
        if {$depth != 1 || $token ne ":"} {
            continue
        }
        set name [json::json2dict $previous]
        if {$name in $names} {
            run_error "cannot read $path: $name is given twice"
        }
        lappend names $name
        if {[string index $next 0] eq "\""} {
            lappend quoted $name
        }
    }
    return [list [lindex $objects 0] $quoted]
}

# Written under a temporary name and renamed, so a reader never sees half a file.
proc skew::write_atomic {path text} {
    if {[file isdirectory $path]} {
        run_error "cannot write $path: a folder has that name"
    }
    file mkdir [file dirname $path]
    set partial $path.partial[pid]
    if {[catch {
        set channel [open $partial w]
        puts -nonewline $channel $text
        close $channel
    } message]} {
        catch {close $channel}
        file delete -force $partial
        run_error "cannot write $path: $message"
    }
    file rename -force $partial $path
    return $path
}

proc skew::usage {} {
    variable commands
    return "usage: skew [join [dict keys $commands] |] -option value ..."
}

proc skew::main {arguments} {
    variable commands
    set command [lindex $arguments 0]
    if {![dict exists $commands $command]} {
        if {$command eq ""} {
            puts stderr [usage]
        } else {
            puts stderr "skew: unknown command \"$command\"; [usage]"
        }
        return 2
    }

    if {[catch {[dict get $commands $command] [lrange $arguments 1 end]} message options]} {
        switch -- [lindex [dict get $options -errorcode] 1] {
            USAGE {
                puts stderr "skew $command: $message"
                return 2
            }
            RUN {
                puts stderr "skew $command: $message"
                return 1
            }
            default {
                puts stderr "skew $command: internal error: [lindex [split $message \n] 0]"
                if {[info exists ::env(SKEW_TRACE)]} {
                    puts stderr [dict get $options -errorinfo]
                }
                return 1
            }
        }
    }
    return 0
}
