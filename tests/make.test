# make char against characterisations already built

lappend auto_path [file join $::project lib]
package require skew

set ::make_cases [file join $::project tests cases]

proc make_files {folder} {
    set found {}
    foreach entry [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $entry]} {
            lappend found {*}[make_files $entry]
        } else {
            lappend found $entry
        }
    }
    return $found
}

# A scratch copy of what the char rule reads, with the sources an hour old and
# the make char files of tests/cases/size_char written now. Lacking maps a file
# to what it lacks or how it is spoilt: mismatch takes out every member from
# mismatch_seeds on, junction takes out cj_f_per_um2, cjsw takes out
# cjsw_f_per_um, pelgrom_vt takes out pelgrom_vt_v_um, kit names the kit
# nokit, and kprime gives kprime_a_per_v2 as the string "NaN".
proc char_project {lacking} {
    set copy [tcltest::makeDirectory make_char_[incr ::make_runs]]
    foreach name {Makefile bin lib templates} {
        file copy [file join $::project $name] $copy
    }
    file mkdir [file join $copy signoff]
    file copy [file join $::project signoff phase_shifter.limits.toml] [file join $copy signoff]
    set old [expr {[clock seconds] - 3600}]
    foreach path [make_files $copy] {
        file mtime $path $old
    }

    foreach corner {tt ss_hot ff_cold} {
        foreach device {nfet_01v8 pfet_01v8} {
            set name [file join $corner ${device}_0.15.json]
            set text [skew::read_text [file join $::make_cases size_char $name] "a make char file"]
            set kind [expr {[dict exists $lacking $name] ? [dict get $lacking $name] : ""}]
            if {$kind eq "mismatch" && ![regsub {,\s*"mismatch_seeds".*\}} $text "\n\}" text]} {
                error "no mismatch members in $name"
            }
            if {$kind eq "junction" && ![regsub {\s*"cj_f_per_um2"\s*:\s*\[[^]]*\],} $text "" text]} {
                error "no cj_f_per_um2 in $name"
            }
            if {$kind eq "cjsw" && ![regsub {\s*"cjsw_f_per_um"\s*:\s*\[[^]]*\],} $text "" text]} {
                error "no cjsw_f_per_um in $name"
            }
            if {$kind eq "pelgrom_vt" && ![regsub {\s*"pelgrom_vt_v_um"\s*:\s*[^,]*,} $text "" text]} {
                error "no pelgrom_vt_v_um in $name"
            }
            if {$kind eq "kit" && ![regsub {"kit"(\s*):(\s*)"sky130A"} $text {"kit"\1:\2"nokit"} text]} {
                error "no kit in $name"
            }
            if {$kind eq "kprime" && ![regsub {"kprime_a_per_v2"(\s*):(\s*)[^,]*,} $text {"kprime_a_per_v2"\1:\2"NaN",} text]} {
                error "no kprime_a_per_v2 in $name"
            }
            skew::write_atomic [file join $copy build char $name] $text
        }
    }
    return $copy
}

# Exit code and output of make in the copy. The outer make's flags and level
# are cleared, so a run under make test prints the same lines.
proc make_in {copy args} {
    lassign [run_child {MAKEFLAGS {} MFLAGS {} MAKELEVEL {}} make --no-print-directory -C $copy {*}$args] code output
    regsub {\n?child process exited abnormally$} $output "" output
    return [list $code $output]
}

test make-char-1 {complete characterisations newer than the sources are left alone} -body {
    set copy [char_project {}]
    list [make_in $copy -n char] [lindex [make_in $copy -q char] 0]
} -result {{0 {make: Nothing to be done for 'char'.}} 0}

test make-char-2 {the one made without -mismatch is made again, and only that one} -body {
    set copy [char_project [list [file join ss_hot pfet_01v8_0.15.json] mismatch]]
    list [make_in $copy -n char] [lindex [make_in $copy -q char] 0]
} -result {{0 {bin/skew characterise -corner ss_hot -dev pfet_01v8 -L 0.15 -mismatch}} 1}

test make-char-3 {a lacking tt nfet file is found too} -body {
    set copy [char_project [list [file join tt nfet_01v8_0.15.json] mismatch]]
    list [make_in $copy -n char] [lindex [make_in $copy -q char] 0]
} -result {{0 {bin/skew characterise -corner tt -dev nfet_01v8 -L 0.15 -mismatch}} 1}

test make-char-4 {one made before the junctions were read is made again, and only that one} -body {
    set copy [char_project [list [file join ff_cold pfet_01v8_0.15.json] junction]]
    list [make_in $copy -n char] [lindex [make_in $copy -q char] 0]
} -result {{0 {bin/skew characterise -corner ff_cold -dev pfet_01v8 -L 0.15 -mismatch}} 1}

test make-char-5 {a file lacking the junction and another lacking the mismatch members are both found} -body {
    set copy [char_project [list [file join ss_hot nfet_01v8_0.15.json] junction [file join tt pfet_01v8_0.15.json] mismatch]]
    list [make_in $copy -n char] [lindex [make_in $copy -q char] 0]
} -result {{0 {bin/skew characterise -corner tt -dev pfet_01v8 -L 0.15 -mismatch
bin/skew characterise -corner ss_hot -dev nfet_01v8 -L 0.15 -mismatch}} 1}

test make-char-6 {the junction test takes out cj_f_per_um2 and nothing else} -body {
    set copy [char_project [list [file join tt nfet_01v8_0.15.json] junction]]
    set values [json::json2dict [skew::read_text [file join $copy build char tt nfet_01v8_0.15.json] "a make char file"]]
    list [dict exists $values cj_f_per_um2] [dict exists $values cjsw_f_per_um] [dict exists $values pelgrom_id_um]
} -result {0 1 1}

# The four spoilt files that make once left alone while skew size refused them
foreach {number kind corner device} {
    7 kit tt nfet_01v8
    8 kprime tt nfet_01v8
    9 cjsw ss_hot pfet_01v8
    10 pelgrom_vt ff_cold nfet_01v8
} {
    test make-char-$number "a file with $kind spoilt, which the reader refuses, is made again" -body {
        set copy [char_project [list [file join $corner ${device}_0.15.json] $kind]]
        list [make_in $copy -n char] [lindex [make_in $copy -q char] 0]
    } -result [list [list 0 "bin/skew characterise -corner $corner -dev $device -L 0.15 -mismatch"] 1]
}

test make-char-11 {each spoilt file is refused by skew size with the advice to run make char} -body {
    lmap kind {kit kprime cjsw pelgrom_vt} {
        set copy [char_project [list [file join tt nfet_01v8_0.15.json] $kind]]
        lassign [run_child [list SKEW_BUILD [file join $copy build]] [file join $copy bin skew] show \
            -corner tt -dev nfet_01v8 -L 0.15 -mismatch] code output
        list $code [string match "*Run make char.*" $output]
    }
} -result {{1 1} {1 1} {1 1} {1 1}}

test make-char-12 {the spoilt files differ from the fixture in the one member} -body {
    set fixture [json::json2dict [skew::read_text [file join $::make_cases size_char tt nfet_01v8_0.15.json] "a make char file"]]
    lmap kind {kit kprime cjsw pelgrom_vt} {
        set copy [char_project [list [file join tt nfet_01v8_0.15.json] $kind]]
        set values [json::json2dict [skew::read_text [file join $copy build char tt nfet_01v8_0.15.json] "a make char file"]]
        set changed {}
        foreach key [lsort -unique [concat [dict keys $fixture] [dict keys $values]]] {
            if {![dict exists $values $key] || ![dict exists $fixture $key]
                    || [dict get $values $key] ne [dict get $fixture $key]} {
                lappend changed $key
            }
        }
        set changed
    }
} -result {kit kprime_a_per_v2 cjsw_f_per_um pelgrom_vt_v_um}
