# Deliberately failing suite, run by driver.test to hold the driver's counts and exit code

package require tcltest 2.5
namespace import ::tcltest::*

test planted-1 {passes} -body {
    expr {1 + 1}
} -result 2

test planted-2 {fails on purpose} -body {
    expr {1 + 1}
} -result 3

test planted-3 {skipped by a constraint that is never set} -constraints plantedSkip -body {
    expr {1 + 1}
} -result 2

cleanupTests
