#!/usr/bin/env tclsh
# Test runner

package require tcltest 2
namespace import ::tcltest::*

set ::project [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] secant-skew-tests-[pid]]
file mkdir $scratch
configure -verbose {error} -tmpdir $scratch {*}$argv

# Runs a command with extra environment and stderr joined to stdout; returns
# {exit-code output}. A command that cannot be started is an error, never a code.
proc run_child {environment args} {
    set assignments {}
    foreach {key value} $environment {
        lappend assignments $key=$value
    }
    set code [catch {exec env {*}$assignments {*}$args 2>@1} output options]
    if {$code != 0} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "[lindex $args 0] did not run: $output"
        }
        set code [lindex $status 2]
    }
    return [list $code $output]
}

set files [lsort [glob -directory [file join $::project tests] *.test]]
foreach file $files {
    puts "== [file tail $file]"
    if {[catch {source $file} message]} {
        puts "ERROR in [file tail $file]: $message"
        incr ::tcltest::numTests(Failed)
        incr ::tcltest::numTests(Total)
    }
}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
cleanupTests
file delete -force $scratch
if {$passed + $failed == 0} {
    puts "no test ran"
    set failed 1
}
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed == 0 ? 0 : 1}]
