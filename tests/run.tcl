# tcltest driver for tests/*.test
#
# We add up the counts ourselves and exit non-zero on any failure, because
# tcltest's runAllTests exits 0 whatever fails.

package require Tcl 8.6
package require tcltest 2.5

set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

set here [file dirname [file normalize [info script]]]
set library [file join [file dirname $here] lib]

if {[catch {tcltest::configure -testdir $here {*}$argv} message]} {
    puts stderr "run.tcl: $message"
    exit 2
}
set files [lsort [tcltest::getMatchingFiles]]
if {[llength $files] == 0} {
    puts stderr "run.tcl: no test files in [tcltest::testsDirectory]"
    exit 2
}

# files made by makeFile go to a scratch folder
set scratch [exec mktemp -d -t pauro-tests.XXXXXX]

set totals [dict create Passed 0 Failed 0 Skipped 0]
set failedFiles {}
array set skippedBecause {}

foreach file $files {
    set name [file tail $file]
    set child [interp create]
    $child eval [list set ::auto_path [linsert $::auto_path 0 $library]]
    $child eval [list set ::argv0 $file]
    $child eval {package require tcltest 2.5}
    $child eval [list tcltest::configure -testdir $here {*}$argv -tmpdir $scratch]

    # The child reports at the end only, so its cleanupTests keeps the counts.
    $child eval {set ::tcltest::testSingleFile false}

    set status [catch {$child eval [list source $file]} message]
    array set counts [$child eval {array get ::tcltest::numTests}]
    foreach {constraint count} [$child eval {array get ::tcltest::skippedBecause}] {
        incr skippedBecause($constraint) $count
    }
    interp delete $child

    if {$status} {
        puts "$name: error while sourcing: $message"
        incr counts(Failed)
    }
    puts "$name: Total $counts(Total) Passed $counts(Passed) Skipped $counts(Skipped) Failed $counts(Failed)"
    foreach key {Passed Failed Skipped} {
        dict incr totals $key $counts($key)
    }
    if {$counts(Failed) > 0} {
        lappend failedFiles $name
    }
}
file delete -force $scratch

foreach constraint [lsort [array names skippedBecause]] {
    puts "skipped for $constraint: $skippedBecause($constraint)"
}
if {[llength $failedFiles]} {
    puts "files with failures: [join $failedFiles {, }]"
}
puts [format "%d passed, %d failed, %d skipped" \
    [dict get $totals Passed] [dict get $totals Failed] [dict get $totals Skipped]]
exit [expr {[dict get $totals Failed] > 0}]
