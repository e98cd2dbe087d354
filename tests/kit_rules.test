# layout/kit_rules.py on small GDS cases: LU.b and the wide-line spacing rules

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

set python /opt/eda/bin/python3
if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
}
set rule [file join $root layout kit_rules.py]

# The cases are written once, on first use, into the tcltest temp folder.
proc case {name} {
    set folder [file join [temporaryDirectory] kit_rules]
    if {![file isdirectory $folder]} {
        file mkdir $folder
        if {[catch {exec $::python [file join $::root tests cases kit_rules make_cases.py] $folder 2>@1} message]} {
            file delete -force $folder
            error "make_cases.py failed: $message"
        }
    }
    return [file join $folder $name.gds]
}

# exit code and output of the rule
proc run_rule {path} {
    set status [catch {exec $::python $::rule $path 2>@1} output options]
    set code 0
    if {$status} {
        set errorCode [dict get $options -errorcode]
        if {[lindex $errorCode 0] ne "CHILDSTATUS"} {
            error "kit_rules.py did not run: $output"
        }
        set code [lindex $errorCode 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code [string trim $output]]
}

proc passing {name} {
    lassign [run_rule [case $name]] code output
    if {$code != 0} {
        error "$name failed: $output"
    }
    return $output
}

proc failure {name} {
    lassign [run_rule [case $name]] code output
    if {$code == 0} {
        error "$name passed: $output"
    }
    return $output
}

# clean layout

test kit_rules-1.1 {a clean layout passes with its figures} -body {
    set output [passing clean]
    list [regexp {LU.b: every N\+ point within 4.000 um of a substrate tie, farthest at \(6.000, 0.500\) um} $output] \
        [regexp {M1.e Metal1: least space 0.250 um at \(31.000, 0.500; 36.000, 0.750\) um} $output] \
        [regexp {M1.f Metal1: no line wider than 10 um} $output] \
        [regexp {M2.f Metal2: least space 0.700 um at \(31.000, 12.000; 51.000, 12.700\) um} $output] \
        [regexp {M3.e Metal3: least space 0.300 um} $output] \
        [regexp {M4.e Metal4: no line wider than 0.39 um} $output] \
        [regexp {TM2.bR TopMetal2: least space 6.000 um at \(31.000, 26.000; 91.000, 32.000\) um} $output] \
        [regexp {passes LU.b and the wide-line spacing rules} $output]
} -result {1 1 1 1 1 1 1 1}

# LU.b

test kit_rules-2.1 {N+ 19.9 um from the tie passes} -body {
    passing lu_19_9
} -match glob -result {*LU.b: every N+ point within 19.900 um of a substrate tie, farthest at (21.900, 0.500) um*}

test kit_rules-2.2 {N+ 20.1 um from the tie fails at its far corner} -body {
    failure lu_20_1
} -match glob -result {*FAIL LU.b: N+ at (22.100, 0.500) um lies 20.100 um from the nearest substrate tie, limit 20 um*}

test kit_rules-2.3 {of two far N+ areas the farther, on the left, is named} -body {
    failure lu_far_left
} -match glob -result {*FAIL LU.b: N+ at (-26.000, 0.500) um lies 26.000 um * (2 N+ area(s) beyond it)*}

test kit_rules-2.4 {of two far N+ areas the farther, on the right, is named} -body {
    failure lu_far_right
} -match glob -result {*FAIL LU.b: N+ at (28.000, 0.500) um lies 26.000 um * (2 N+ area(s) beyond it)*}

test kit_rules-2.5 {a tap whose contact has no Metal1 is no tie} -body {
    failure tie_without_metal
} -match glob -result {*FAIL LU.b: no substrate tie*}

test kit_rules-2.6 {N+ Activ inside NWell is left out} -body {
    passing n_in_nwell
} -match glob -result {*within 4.000 um of a substrate tie*}

test kit_rules-2.7 {Activ under nSD:block is left out} -body {
    passing n_under_nsd_block
} -match glob -result {*within 4.000 um of a substrate tie*}

test kit_rules-2.8 {a layout without N+ fails} -body {
    failure no_nplus
} -match glob -result {*FAIL LU.b: no N+ Activ outside NWell in *no_nplus.gds, nothing to measure*}

# Metal1, M1.e

test kit_rules-3.1 {Metal1 0.22 um beside a wide line passes} -body {
    passing m1_space_in
} -match glob -result {*M1.e Metal1: least space 0.220 um at (31.000, 0.500; 36.000, 0.720) um*}

test kit_rules-3.2 {Metal1 0.215 um beside a wide line fails} -body {
    failure m1_space_out
} -match glob -result {*FAIL M1.e Metal1: space 0.215 um at (31.000, 0.500; 36.000, 0.715) um *limit 0.22 um*}

test kit_rules-3.3 {Metal1 0.2 um beside a 0.3 um line passes} -body {
    passing m1_width_in
} -match glob -result {*M1.e Metal1: no space under 1.1 um*}

test kit_rules-3.4 {Metal1 0.2 um beside a 0.305 um line fails} -body {
    failure m1_width_out
} -match glob -result {*FAIL M1.e Metal1: space 0.200 um at (31.000, 0.305; 36.000, 0.505) um*}

test kit_rules-3.5 {Metal1 0.2 um over a 1 um run passes} -body {
    passing m1_run_in
} -match glob -result {*M1.e Metal1: no space under 1.1 um*}

test kit_rules-3.6 {Metal1 0.2 um over a 1.005 um run fails} -body {
    failure m1_run_out
} -match glob -result {*FAIL M1.e Metal1: space 0.200 um at (31.000, 0.500; 32.005, 0.700) um*}

test kit_rules-3.7 {two wide Metal1 lines 0.23 um apart pass} -body {
    passing m1_both_wide
} -match glob -result {*M1.e Metal1: least space 0.230 um*}

test kit_rules-3.8 {of two narrow gaps the narrower, on the left, is named} -body {
    failure m1_worst_left
} -match glob -result {*FAIL M1.e Metal1: space 0.190 um at (31.000, 0.500; 36.000, 0.690) um * (2 place(s) under it)*}

test kit_rules-3.9 {of two narrow gaps the narrower, on the right, is named} -body {
    failure m1_worst_right
} -match glob -result {*FAIL M1.e Metal1: space 0.190 um at (41.000, 0.500; 46.000, 0.690) um * (2 place(s) under it)*}

# Metal3, M3.e, and two wide lines on Metal2

test kit_rules-4.1 {Metal3 0.24 um beside a wide line passes} -body {
    passing m3_space_in
} -match glob -result {*M3.e Metal3: least space 0.240 um*}

test kit_rules-4.2 {Metal3 0.235 um beside a wide line fails} -body {
    failure m3_space_out
} -match glob -result {*FAIL M3.e Metal3: space 0.235 um at (31.000, 0.500; 36.000, 0.735) um *limit 0.24 um*}

test kit_rules-4.3 {Metal3 0.22 um beside a 0.39 um line passes} -body {
    passing m3_width_in
} -match glob -result {*M3.e Metal3: no line wider than 0.39 um*}

test kit_rules-4.4 {Metal3 0.22 um beside a 0.395 um line fails} -body {
    failure m3_width_out
} -match glob -result {*FAIL M3.e Metal3: space 0.220 um*}

test kit_rules-4.5 {two wide Metal2 lines 0.235 um apart fail once} -body {
    failure m2_both_wide
} -match glob -result {*FAIL M2.e Metal2: space 0.235 um at (31.000, 0.500; 36.000, 0.735) um * (1 place(s) under it)*}

# 10 um lines, M2.f

test kit_rules-5.1 {Metal2 0.6 um beside a 10.5 um line passes} -body {
    passing m2_tier_in
} -match glob -result {*M2.f Metal2: least space 0.600 um at (31.000, 10.500; 51.000, 11.100) um*}

test kit_rules-5.2 {Metal2 0.595 um beside a 10.5 um line fails} -body {
    failure m2_tier_out
} -match glob -result {*FAIL M2.f Metal2: space 0.595 um at (31.000, 10.500; 51.000, 11.095) um *limit 0.6 um*}

test kit_rules-5.3 {Metal2 0.5 um over a 10 um run passes} -body {
    passing m2_tier_run_in
} -match glob -result {*M2.f Metal2: no space under 3 um*}

test kit_rules-5.4 {Metal2 0.5 um over a 10.005 um run fails} -body {
    failure m2_tier_run_out
} -match glob -result {*FAIL M2.f Metal2: space 0.500 um at (31.000, 10.500; 41.005, 11.000) um*}

test kit_rules-5.5 {Metal2 0.5 um beside a 10 um line passes} -body {
    passing m2_tier_width_in
} -match glob -result {*M2.f Metal2: no line wider than 10 um*}

test kit_rules-5.6 {Metal2 0.5 um beside a 10.005 um line fails} -body {
    failure m2_tier_width_out
} -match glob -result {*FAIL M2.f Metal2: space 0.500 um*}

# TopMetal2, TM2.bR

test kit_rules-6.1 {TopMetal2 5 um beside a wide line passes} -body {
    passing tm2_space_in
} -match glob -result {*TM2.bR TopMetal2: least space 5.000 um at (31.000, 6.000; 91.000, 11.000) um*}

test kit_rules-6.2 {TopMetal2 4.995 um beside a wide line fails} -body {
    failure tm2_space_out
} -match glob -result {*FAIL TM2.bR TopMetal2: space 4.995 um at (31.000, 6.000; 91.000, 10.995) um *limit 5 um*}

test kit_rules-6.3 {TopMetal2 4 um over a 50 um run passes} -body {
    passing tm2_run_in
} -match glob -result {*TM2.bR TopMetal2: no space under 25 um*}

test kit_rules-6.4 {TopMetal2 4 um over a 50.005 um run fails} -body {
    failure tm2_run_out
} -match glob -result {*FAIL TM2.bR TopMetal2: space 4.000 um at (31.000, 6.000; 81.005, 10.000) um*}

test kit_rules-6.5 {TopMetal2 4 um beside a 5 um line passes} -body {
    passing tm2_width_in
} -match glob -result {*TM2.bR TopMetal2: no line wider than 5 um*}

test kit_rules-6.6 {TopMetal2 4 um beside a 5.005 um line fails} -body {
    failure tm2_width_out
} -match glob -result {*FAIL TM2.bR TopMetal2: space 4.000 um*}

test kit_rules-6.7 {a wide TopMetal2 line inside an inductor is left out} -body {
    passing tm2_in_ind
} -match glob -result {*TM2.bR TopMetal2: no line wider than 5 um*}

# missing and garbled input

test kit_rules-7.1 {a missing GDS fails} -body {
    run_rule [file join [temporaryDirectory] no_such.gds]
} -match glob -result {1 {*no_such.gds: no such file}}

test kit_rules-7.2 {a garbled GDS fails} -setup {
    set path [makeFile "not a stream file" garbled.gds]
} -body {
    run_rule $path
} -cleanup {
    removeFile garbled.gds
} -match glob -result {1 {*garbled.gds: unreadable GDS:*}}

test kit_rules-7.3 {a truncated GDS fails} -setup {
    set path [file join [temporaryDirectory] truncated.gds]
    set whole [open [case clean] rb]
    set cut [open $path wb]
    puts -nonewline $cut [read $whole 400]
    close $whole
    close $cut
} -body {
    run_rule $path
} -cleanup {
    file delete $path
} -match glob -result {1 {*truncated.gds: unreadable GDS:*}}

test kit_rules-7.4 {a GDS with an empty top cell fails} -body {
    run_rule [case empty]
} -match glob -result {1 {*empty.gds: top cell lna_feedback is empty}}

test kit_rules-7.5 {a GDS without Cont and the metals fails naming them} -body {
    run_rule [case no_layers]
} -match glob -result {1 {*no_layers.gds: no shapes on Cont 6/0, Metal1 8/0, Metal2 10/0, Metal3 30/0, Metal4 50/0, Metal5 67/0, TopMetal2 134/0}}

test kit_rules-7.6 {no GDS given fails} -body {
    set status [catch {exec $python $rule 2>@1} output]
    list $status $output
} -match glob -result {1 {*no GDS given*}}

cleanupTests
