# tests/run.tcl with a misses list

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

proc run_driver {folder args} {
    set driver [file join $::root tests run.tcl]
    set status [catch {exec [info nameofexecutable] $driver -testdir $folder {*}$args 2>@1} output options]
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

set planted [file join $root tests cases driver_misses]

test misses-1.1 {a listed failure is missed; a listed pass, an unlisted failure and a listed test that did not run fail} -body {
    lassign [run_driver $planted] code lines
    list $code [lindex $lines end]
} -result {1 {1 passed, 3 failed, 0 skipped, 1 missed}}

test misses-1.2 {each listed test's outcome is printed} -body {
    lassign [run_driver $planted] code lines
    lmap line [lsearch -inline -all -regexp $lines {^(listed\.test: )?listed-[129] }] {
        regsub { \S*/misses\M} $line { misses}
    }
} -result {{listed.test: listed-1 missed, as listed: planted miss} {listed.test: listed-2 passes but is listed in misses} {listed-9 is listed in misses but did not run}}

test misses-1.3 {a listed test left out by -match is not called stale} -body {
    lassign [run_driver $planted -match listed-1] code lines
    list $code [lindex $lines end]
} -result {0 {0 passed, 0 failed, 3 skipped, 1 missed}}

test misses-2.1 {a line without a reason stops the driver} -setup {
    set folder [exec mktemp -d -t pauro-misses.XXXXXX]
    file copy [file join $planted listed.test] $folder
    set channel [open [file join $folder misses] w]
    puts $channel "listed-1"
    close $channel
} -body {
    lassign [run_driver $folder] code lines
    list $code [string match "*misses:1: expected a test name and a reason" [lindex $lines end]]
} -cleanup {
    file delete -force $folder
} -result {2 1}

cleanupTests
