# tests/all.tcl on scratch projects of its own

# A project holding a copy of the runner, the given test files and a
# pending list; returns {exit-code output} of the runner there
proc runner_on {files pending args} {
    set copy [tcltest::makeDirectory runner_[incr ::runner_runs]]
    file mkdir [file join $copy tests] [file join $copy signoff]
    file copy [file join $::project tests all.tcl] [file join $copy tests]
    foreach {name text} $files {
        tcltest::makeFile $text $name [file join $copy tests]
    }
    if {$pending ne "none"} {
        tcltest::makeFile $pending pending [file join $copy signoff]
    }
    return [run_child {} tclsh [file join $copy tests all.tcl] {*}$args]
}

# the exit code and the runner's own lines, without tcltest's reports
proc runner_lines {result} {
    lassign $result code output
    set lines [lsearch -all -inline -regexp [split $output \n] {^(miss:|listed miss|test name|\d+ passed)}]
    return [list $code {*}$lines]
}

set ::runner_tests {
    test r-1 {passes} -body {expr 1} -result 1
    test r-2 {gives another result} -body {expr 2} -result 1
}

test runner-1 {a listed test whose result differs is the listed miss} -body {
    runner_lines [runner_on [list r.test $::runner_tests] "misses:test:r-2   another result"]
} -result {0 {miss: r-2 fails, as listed in signoff/pending} {1 passed, 0 failed, 0 skipped, 1 listed misses}}

test runner-2 {a listed test whose body raises an error fails the run} -body {
    runner_lines [runner_on {r.test {test r-1 {breaks} -body {error broken} -result 1}} "misses:test:r-1   listed"]
} -match glob -result {1 {listed miss r-1 broke, *} {0 passed, 1 failed, 0 skipped, 1 listed misses}}

test runner-3 {a listed test whose setup raises an error fails the run} -body {
    runner_lines [runner_on {r.test {test r-1 {setup breaks} -setup {error broken} -body {expr 2} -result 1}} \
        "misses:test:r-1   listed"]
} -match glob -result {1 {listed miss r-1 broke, *} {0 passed, 1 failed, 0 skipped, 1 listed misses}}

test runner-4 {a listed test whose cleanup raises an error fails the run} -body {
    runner_lines [runner_on {r.test {test r-1 {cleanup breaks} -body {expr 2} -cleanup {error broken} -result 1}} \
        "misses:test:r-1   listed"]
} -match glob -result {1 {listed miss r-1 broke, *} {0 passed, 1 failed, 0 skipped, 1 listed misses}}

test runner-5 {a listed test whose match command fails fails the run} -body {
    runner_lines [runner_on {r.test {test r-1 {bad pattern} -body {expr 2} -match regexp -result {(}}} \
        "misses:test:r-1   listed"]
} -match glob -result {1 {listed miss r-1 broke, *} {0 passed, 1 failed, 0 skipped, 1 listed misses}}

test runner-6 {a listed test that completes where an error was expected is the listed miss} -body {
    set files {r.test {
        test r-1 {passes} -body {expr 1} -result 1
        test r-2 {no error} -body {expr 1} -returnCodes error -result x
    }}
    runner_lines [runner_on $files "misses:test:r-2   listed"]
} -result {0 {miss: r-2 fails, as listed in signoff/pending} {1 passed, 0 failed, 0 skipped, 1 listed misses}}

test runner-7 {a listed test that passes fails the run} -body {
    runner_lines [runner_on [list r.test $::runner_tests] "misses:test:r-1   listed"]
} -result {1 {listed miss r-1 did not fail; remove its row from signoff/pending} {1 passed, 2 failed, 0 skipped, 1 listed misses}}

test runner-8 {a test name used in two files fails the run} -body {
    runner_lines [runner_on [list r.test $::runner_tests s.test {test r-1 {again} -body {expr 1} -result 1}] \
        "misses:test:r-2   another result"]
} -result {1 {miss: r-2 fails, as listed in signoff/pending} {test name used twice: r-1 in r.test and s.test} {2 passed, 1 failed, 0 skipped, 1 listed misses}}

test runner-9 {a test name used twice in one file fails the run} -body {
    set files {r.test {
        test r-1 {first} -body {expr 1} -result 1
        test r-1 {second} -body {expr 1} -result 1
    }}
    runner_lines [runner_on $files ""]
} -result {1 {test name used twice: r-1 in r.test and r.test} {2 passed, 1 failed, 0 skipped, 0 listed misses}}

test runner-10 {a missing pending list fails the run} -body {
    lindex [runner_on [list r.test $::runner_tests] none] 0
} -result 1

test runner-11 {a name used twice fails the run where -match skips both} -body {
    set files {r.test {
        test r-1 {first} -body {expr 1} -result 1
        test r-1 {second} -body {expr 1} -result 1
        test r-3 {other} -body {expr 1} -result 1
    }}
    runner_lines [runner_on $files "" -match r-3]
} -result {1 {test name used twice: r-1 in r.test and r.test} {1 passed, 1 failed, 2 skipped, 0 listed misses}}
