# tests/run.tcl on planted suites

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# exit code and output of the driver in a child tclsh
proc run_driver {suite} {
    set driver [file join $::root tests run.tcl]
    set folder [file join $::root tests cases $suite]
    set status [catch {exec [info nameofexecutable] $driver -testdir $folder 2>@1} output options]
    set code 0
    if {$status} {
        set errorCode [dict get $options -errorcode]
        if {[lindex $errorCode 0] ne "CHILDSTATUS"} {
            error "driver did not run: $output"
        }
        set code [lindex $errorCode 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code [split [string trim $output] \n]]
}

test driver-1.1 {a suite with failures makes the driver exit non-zero with its counts} -body {
    lassign [run_driver driver_fails] code lines
    list $code [lindex $lines end]
} -result {1 {1 passed, 2 failed, 1 skipped}}

test driver-1.2 {an error while sourcing is reported and counted} -body {
    lassign [run_driver driver_fails] code lines
    lsearch -inline -all -glob $lines sourcing.test:*
} -result {{sourcing.test: error while sourcing: planted error while sourcing} {sourcing.test: Total 0 Passed 0 Skipped 0 Failed 1}}

test driver-1.3 {the failing files and skip reasons are listed} -body {
    lassign [run_driver driver_fails] code lines
    lrange $lines end-2 end-1
} -result {{skipped for plantedSkip: 1} {files with failures: planted.test, sourcing.test}}

test driver-2.1 {a clean suite exits 0} -body {
    lassign [run_driver driver_passes] code lines
    list $code [lindex $lines end]
} -result {0 {1 passed, 0 failed, 0 skipped}}

test driver-2.2 {a folder without test files is an error} -setup {
    set empty [exec mktemp -d -t pauro-empty.XXXXXX]
} -body {
    set status [catch {exec [info nameofexecutable] [file join $root tests run.tcl] -testdir $empty 2>@1} output options]
    list $status [lindex [dict get $options -errorcode] 2] [string match "*no test files*" $output]
} -cleanup {
    file delete -force $empty
} -result {1 2 1}

cleanupTests
