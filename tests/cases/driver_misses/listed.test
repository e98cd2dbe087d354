# Suite with a misses list, run by driver_misses.test

package require tcltest 2.5
namespace import ::tcltest::*

test listed-1 {fails and is listed} -body {
    expr {1 + 1}
} -result 3

test listed-2 {passes although it is listed} -body {
    expr {1 + 1}
} -result 2

test listed-3 {passes and is not listed} -body {
    expr {2 + 2}
} -result 4

test listed-4 {fails and is not listed} -body {
    expr {2 + 2}
} -result 5

cleanupTests
