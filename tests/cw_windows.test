# design/cw_current: windows.tcl's means and study.sh's arguments

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases cw_windows]
set windows [file join $root design cw_current windows.tcl]

proc windows {run args} {
    exec [info nameofexecutable] $::windows [file join $::cases $run] {*}$args 2>@1
}

# 1 mA plus 1 mA/us, on uneven time points, so every mean is exact
test cw_windows-1.1 {bins and windows of a ramp} -body {
    split [windows ramp 0.5 0.2 0.6 0.9 1.0] \n
} -result {{5 points to 1.0000 us} {bin 0.000 0.500 us 1.25000 mA} {bin 0.500 1.000 us 1.75000 mA} {window 0.200 0.600 us 1.40000 mA} {window 0.900 1.000 us 1.95000 mA}}

test cw_windows-2.1 {a window past the run's end fails} -body {
    windows ramp 0.5 0.6 1.01
} -returnCodes error -match glob -result {*window 0.6 to 1.01 us lies outside 0 to 1.0 us*}

test cw_windows-2.2 {a garbled line fails with its number} -body {
    windows garbled 0.1
} -returnCodes error -match glob -result {*garbled/idd.txt:2: not a time and a value*}

test cw_windows-2.3 {a missing run fails} -body {
    windows none 0.1
} -returnCodes error -match glob -result {*none/idd.txt: no such file*}

test cw_windows-2.4 {an odd window list fails} -body {
    windows ramp 0.1 0.2
} -returnCodes error -match glob -result {*usage: *}

test cw_windows-3.1 {study.sh refuses an unknown netlist} -body {
    exec sh [file join $root design cw_current study.sh] fast 125 1n 10p nokit 2>@1
} -returnCodes error -match glob -result {*netlist is schematic or rc, not 'nokit'*}

cleanupTests
