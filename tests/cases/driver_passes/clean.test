# Passing suite, run by driver.test beside the failing one

package require tcltest 2.5
namespace import ::tcltest::*

test clean-1 {passes} -body {
    expr {2 * 3}
} -result 6

cleanupTests
