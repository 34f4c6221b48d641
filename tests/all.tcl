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

# Each test that fails is noted, so that a failure listed as a misses: row of
# signoff/pending is reported without failing the run.
set ::failed_tests {}
set ::ran_tests {}
rename test tcltest_test
proc test {name args} {
    set before $::tcltest::numTests(Failed)
    set passed $::tcltest::numTests(Passed)
    uplevel 1 [list tcltest_test $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failed_tests $name
    }
    # a test that -match or a constraint skips has not run
    if {$::tcltest::numTests(Failed) > $before || $::tcltest::numTests(Passed) > $passed} {
        lappend ::ran_tests $name
    }
}

proc listed_misses {path} {
    set misses {}
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        if {[regexp {^misses:test:(\S+)\s} "$line " -> name]} {
            lappend misses $name
        }
    }
    close $channel
    return $misses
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
set misses [listed_misses [file join $::project signoff pending]]
foreach name $misses {
    if {$name ni $::ran_tests} {
        continue
    }
    if {$name in $::failed_tests} {
        puts "miss: $name fails, as listed in signoff/pending"
        incr failed -1
    } else {
        puts "listed miss $name did not fail; remove its row from signoff/pending"
        incr failed
    }
}
set skipped $::tcltest::numTests(Skipped)
cleanupTests
file delete -force $scratch
if {$passed + $failed == 0} {
    puts "no test ran"
    set failed 1
}
puts "$passed passed, $failed failed, $skipped skipped, [llength $misses] listed misses"
exit [expr {$failed == 0 ? 0 : 1}]
