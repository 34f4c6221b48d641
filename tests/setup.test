# .ci/setup refuses to pass without its tools and kit

proc run_setup {environment} {
    return [run_child $environment bash [file join $::project .ci setup]]
}

# a PATH with every tool but one, none of which needs a Debian package
proc path_without {missing} {
    set folder [tcltest::makeDirectory path_without_$missing]
    foreach tool {ngspice netgen klayout signoff magic} {
        if {$tool ne $missing} {
            file link -symbolic [file join $folder $tool] [auto_execok $tool]
        }
    }
    return "$folder:/usr/bin:/bin"
}

test setup-1 {the tools and kit of this machine pass} -body {
    lindex [run_setup [list PDK_ROOT $::env(PDK_ROOT)]] 0
} -result 0

test setup-2 {a missing magic, which has no Debian package, fails} -body {
    lassign [run_setup [list PATH [path_without magic] PDK_ROOT $::env(PDK_ROOT)]] code output
    list $code [string match {*magic is not on PATH and has no Debian package*} $output]
} -result {1 1}

test setup-3 {a missing signoff fails} -body {
    lassign [run_setup [list PATH [path_without signoff] PDK_ROOT $::env(PDK_ROOT)]] code output
    list $code [string match {*signoff is not on PATH*} $output]
} -result {1 1}

test setup-4 {a kit folder without sky130A fails} -body {
    lassign [run_setup [list PDK_ROOT [tcltest::makeDirectory nokit]]] code output
    list $code [string match {*the sky130A kit is missing*} $output]
} -result {1 1}
