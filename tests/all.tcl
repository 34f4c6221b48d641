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

# tcltest's report of each test is caught here, so that a failure can be
# told apart: a result other than the expected one, or a test that broke
namespace eval runner_report {
    variable text ""
    namespace export initialize finalize watch write
    namespace ensemble create
}
proc runner_report::initialize {channel mode} {
    return {initialize finalize watch write}
}
proc runner_report::finalize {channel} {}
proc runner_report::watch {channel events} {}
proc runner_report::write {channel data} {
    variable text
    append text $data
    return [string length $data]
}
set ::report_channel [chan create write ::runner_report]

# Only a result, output or return code other than the expected one counts
# as a listed miss. A setup, body or cleanup that raises an error where none
# was expected, or a match command that fails, is a broken test.
proc broke {text} {
    foreach pattern {
        "---- Test setup failed" "---- Test cleanup failed" "---- Test generated "
        "---- Error testing " "---- Core file produced"
    } {
        if {[string first $pattern $text] >= 0} {
            return 1
        }
    }
    return 0
}

# Each test that fails is noted, so that a failure listed as a misses: row of
# signoff/pending is reported without failing the run. A name used twice
# fails the run, because -match and the misses: rows could not tell the two
# tests apart.
set ::failed_tests {}
set ::broken_tests {}
set ::ran_tests {}
set ::test_names {}
set ::twice {}
rename test tcltest_test
proc test {name args} {
    if {[dict exists $::test_names $name]} {
        lappend ::twice "$name in [dict get $::test_names $name] and [file tail [info script]]"
    } else {
        dict set ::test_names $name [file tail [info script]]
    }
    set before $::tcltest::numTests(Failed)
    set passed $::tcltest::numTests(Passed)
    # outputChannel would open a file by that name, so its variable is set
    set output [outputChannel]
    set runner_report::text ""
    set ::tcltest::outputChannel $::report_channel
    set code [catch {uplevel 1 [list tcltest_test $name {*}$args]} message options]
    flush $::report_channel
    set ::tcltest::outputChannel $output
    puts -nonewline $output $runner_report::text
    if {$code != 0} {
        return -options $options $message
    }
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failed_tests $name
        if {[broke $runner_report::text]} {
            lappend ::broken_tests $name
        }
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
    if {$name in $::broken_tests} {
        puts "listed miss $name broke, which a listed miss must not do: only a result other than the expected one is the miss"
    } elseif {$name in $::failed_tests} {
        puts "miss: $name fails, as listed in signoff/pending"
        incr failed -1
    } else {
        puts "listed miss $name did not fail; remove its row from signoff/pending"
        incr failed
    }
}
foreach entry $::twice {
    puts "test name used twice: $entry"
    incr failed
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
