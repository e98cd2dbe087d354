# layout/rules.py on small GDS cases and on the block's own GDS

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
set rule [file join $root layout rules.py]

# The cases are written once, on first use, into the tcltest temp folder.
proc case {name} {
    set folder [file join [temporaryDirectory] layout_rule]
    if {![file isdirectory $folder]} {
        file mkdir $folder
        if {[catch {exec $::python [file join $::root tests cases layout_rule make_cases.py] $folder 2>@1} message]} {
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
            error "rules.py did not run: $output"
        }
        set code [lindex $errorCode 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code [string trim $output]]
}

proc failure {name} {
    lassign [run_rule [case $name]] code output
    if {$code == 0} {
        error "$name passed: $output"
    }
    return $output
}

# guard ring

test layout_rule-1.1 {a closed ring around a mirror row passes with its figures} -body {
    lassign [run_rule [case clean]] code output
    list $code [regexp {guard-ring: closed loop, outer 80.000 x 30.000 um} $output] \
        [regexp {sink-row: 23 thin-oxide NMOS at y = 0.000 um, pitch 2.400 um} $output]
} -result {0 1 1}

test layout_rule-1.2 {a 3 um gap in the ring fails at the gap} -body {
    failure ring_gap
} -match glob -result {*guard-ring: the substrate ring is open, gap at (-40.000, 2.000; -39.000, 5.000) um*}

test layout_rule-1.3 {a device outside the ring fails} -body {
    failure device_outside
} -match glob -result {*guard-ring: device shapes not strictly inside the ring at (44.500, -1.200; 45.500, 1.200) um*}

test layout_rule-1.4 {an npn shape outside the ring fails} -body {
    failure npn_outside
} -match glob -result {*guard-ring: device shapes not strictly inside the ring at (-3.000, 15.500; 3.000, 18.000) um*}

test layout_rule-1.5 {Activ touching the ring's inner edge fails} -body {
    failure device_at_edge
} -match glob -result {*guard-ring: device shapes not strictly inside the ring*}

test layout_rule-1.6 {Activ 5 nm inside the ring's inner edge passes} -body {
    lindex [run_rule [case device_near_edge]] 0
} -result 0

test layout_rule-1.7 {ring contacts 4 um apart pass} -body {
    lindex [run_rule [case contacts_4um_apart]] 0
} -result 0

test layout_rule-1.8 {ring contacts 4.01 um apart fail between them} -body {
    failure contacts_over_4um_apart
} -match glob -result {*guard-ring: no contact within 2.0 um of the ring at (12.080, 14.000; 12.090, 15.000) um*}

test layout_rule-1.9 {ring contacts without Metal1 fail} -body {
    failure ring_without_metal
} -match glob -result {*guard-ring: ring contact without Metal1 at*}

# sink row

test layout_rule-2.1 {a row without its left dummy fails} -body {
    failure no_dummy_left
} -match glob -result {*sink-row: found 22 thin-oxide NMOS, expected 23*}

test layout_rule-2.2 {a row without its right dummy fails} -body {
    failure no_dummy_right
} -match glob -result {*sink-row: found 22 thin-oxide NMOS, expected 23*}

test layout_rule-2.3 {a left end wired as an output fails} -body {
    failure dummy_left_wired
} -match glob -result {*sink-row: the left end at (-26.400, 0.000) um is not a dummy (it is an output)*}

test layout_rule-2.4 {a right end wired as an output fails} -body {
    failure dummy_right_wired
} -match glob -result {*sink-row: the right end at (26.400, 0.000) um is not a dummy (it is an output)*}

test layout_rule-2.5 {the reference one place left of the middle fails} -body {
    failure reference_left
} -match glob -result {*sink-row: reference at (-2.400, 0.000) um, expected only the middle device at (0.000, 0.000) um*}

test layout_rule-2.6 {the reference one place right of the middle fails} -body {
    failure reference_right
} -match glob -result {*sink-row: reference at (2.400, 0.000) um, expected only the middle device at (0.000, 0.000) um*}

test layout_rule-2.7 {a row without a diode-connected reference fails} -body {
    failure no_reference
} -match glob -result {*sink-row: no diode-connected reference in the row*}

test layout_rule-2.8 {the first pitch 5 nm wider than the rest fails} -body {
    failure pitch_left
} -match glob -result {*sink-row: unequal pitch, 2.405 um from x = -26.405 to -24.000 um and 2.400 um*}

test layout_rule-2.9 {the last pitch 5 nm wider than the rest fails} -body {
    failure pitch_right
} -match glob -result {*sink-row: unequal pitch, 2.400 um * and 2.405 um from x = 24.000 to 26.405 um*}

test layout_rule-2.10 {a device 5 nm off the row fails} -body {
    failure off_row
} -match glob -result {*sink-row: device at (-14.400, 0.005) um is off the row at y = 0.000 um*}

test layout_rule-2.11 {an output 10 nm wider than the others fails} -body {
    failure wide_output
} -match glob -result {*sink-row: device at (-19.805, -1.000; -18.595, 1.000) um differs from the middle device*}

# missing and garbled input

test layout_rule-3.1 {a missing GDS fails} -body {
    run_rule [file join [temporaryDirectory] no_such.gds]
} -match glob -result {1 {*no_such.gds: no such file}}

test layout_rule-3.2 {a garbled GDS fails} -setup {
    set path [makeFile "not a stream file" garbled.gds]
} -body {
    run_rule $path
} -cleanup {
    removeFile garbled.gds
} -match glob -result {1 {*garbled.gds: unreadable GDS:*}}

test layout_rule-3.3 {a truncated GDS fails} -setup {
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

test layout_rule-3.4 {a GDS with an empty top cell fails} -body {
    run_rule [case empty]
} -match glob -result {1 {*empty.gds: top cell lna_feedback is empty}}

test layout_rule-3.5 {no GDS given fails} -body {
    set status [catch {exec $python $rule 2>@1} output]
    list $status $output
} -match glob -result {1 {*no GDS given*}}

# the block

test layout_rule-4.1 {build/layout/lna_feedback.gds passes both rules} -body {
    set gds [file join $root build layout lna_feedback.gds]
    if {![file exists $gds]} {
        error "$gds is missing, run make layout"
    }
    lassign [run_rule $gds] code output
    if {$code} {
        error $output
    }
    list [regexp {guard-ring: closed loop} $output] \
        [regexp {sink-row: 23 thin-oxide NMOS at y = 35.000 um, pitch 2.400 um} $output] \
        [regexp {reference at x = 98.900 um with 10 outputs on each side} $output]
} -result {1 1 1}

cleanupTests
