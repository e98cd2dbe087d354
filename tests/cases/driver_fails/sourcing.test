# Deliberately failing suite, run by driver.test: an error outside any test counts as a failure

package require tcltest 2.5
namespace import ::tcltest::*

error "planted error while sourcing"
