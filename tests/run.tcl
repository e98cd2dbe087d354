# tcltest driver for tests/*.test
#
# We add up the counts ourselves and exit non-zero on any failure, because
# tcltest's runAllTests exits 0 whatever fails. A test named in the folder's
# misses file, one name and its reason a line, counts as missed when it fails
# and as a failure when it passes, so the list cannot go stale.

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

# known misses
set misses [dict create]
set missesPath [file join [tcltest::testsDirectory] misses]
set haveMisses [file isfile $missesPath]
if {$haveMisses} {
    set channel [open $missesPath r]
    set number 0
    foreach line [split [read $channel] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> testName reason]} {
            puts stderr "run.tcl: $missesPath:$number: expected a test name and a reason"
            exit 2
        }
        if {[dict exists $misses $testName]} {
            puts stderr "run.tcl: $missesPath:$number: $testName is listed twice"
            exit 2
        }
        dict set misses $testName $reason
    }
    close $channel
}

# files made by makeFile go to a scratch folder
set scratch [exec mktemp -d -t pauro-tests.XXXXXX]

set totals [dict create Passed 0 Failed 0 Skipped 0 Missed 0]
set outcomes [dict create]
set failedFiles {}
array set skippedBecause {}

foreach file $files {
    set name [file tail $file]
    set child [interp create]
    $child eval [list set ::auto_path [linsert $::auto_path 0 $library]]
    $child eval [list set ::argv0 $file]
    $child eval {package require tcltest 2.5}

    # Each test's outcome is noted by name, for the misses list.
    $child eval {
        set ::outcomes {}
        rename ::tcltest::test ::tcltest::CountedTest
        proc ::tcltest::test {name args} {
            variable numTests
            array set before [array get numTests]
            catch {uplevel 1 [list ::tcltest::CountedTest $name {*}$args]} result options
            foreach outcome {Failed Passed Skipped} {
                if {$numTests($outcome) > $before($outcome)} {
                    lappend ::outcomes $name $outcome
                    break
                }
            }
            return -options $options $result
        }
    }
    $child eval [list tcltest::configure -testdir $here {*}$argv -tmpdir $scratch]

    # The child reports at the end only, so its cleanupTests keeps the counts.
    $child eval {set ::tcltest::testSingleFile false}

    set status [catch {$child eval [list source $file]} message]
    array set counts [$child eval {array get ::tcltest::numTests}]
    set fileOutcomes [$child eval {set ::outcomes}]
    foreach {constraint count} [$child eval {array get ::tcltest::skippedBecause}] {
        incr skippedBecause($constraint) $count
    }
    interp delete $child

    if {$status} {
        puts "$name: error while sourcing: $message"
        incr counts(Failed)
    }

    set counts(Missed) 0
    foreach {testName outcome} $fileOutcomes {
        dict set outcomes $testName $outcome
        if {![dict exists $misses $testName]} {
            continue
        }
        if {$outcome eq "Skipped"} {
            continue
        }
        if {$outcome eq "Failed"} {
            incr counts(Failed) -1
            incr counts(Missed)
            puts "$name: $testName missed, as listed: [dict get $misses $testName]"
        } else {
            incr counts(Passed) -1
            incr counts(Failed)
            puts "$name: $testName passes but is listed in $missesPath"
        }
    }
    if {$haveMisses} {
        puts "$name: Total $counts(Total) Passed $counts(Passed) Skipped $counts(Skipped) Failed $counts(Failed) Missed $counts(Missed)"
    } else {
        puts "$name: Total $counts(Total) Passed $counts(Passed) Skipped $counts(Skipped) Failed $counts(Failed)"
    }
    foreach key {Passed Failed Skipped Missed} {
        dict incr totals $key $counts($key)
    }
    if {$counts(Failed) > 0} {
        lappend failedFiles $name
    }
}
file delete -force $scratch

# A listed test that no longer runs is stale too, unless tests were picked out.
set picked 0
foreach {option value} $argv {
    if {$option in {-file -notfile -match -skip}} {
        set picked 1
    }
}
if {!$picked} {
    foreach testName [lsort [dict keys $misses]] {
        if {![dict exists $outcomes $testName]} {
            puts "$testName is listed in $missesPath but did not run"
            dict incr totals Failed
            if {"misses" ni $failedFiles} {
                lappend failedFiles misses
            }
        }
    }
}

foreach constraint [lsort [array names skippedBecause]] {
    puts "skipped for $constraint: $skippedBecause($constraint)"
}
if {[llength $failedFiles]} {
    puts "files with failures: [join $failedFiles {, }]"
}
set summary [format "%d passed, %d failed, %d skipped" \
    [dict get $totals Passed] [dict get $totals Failed] [dict get $totals Skipped]]
if {$haveMisses} {
    append summary [format ", %d missed" [dict get $totals Missed]]
}
puts $summary
exit [expr {[dict get $totals Failed] > 0}]
