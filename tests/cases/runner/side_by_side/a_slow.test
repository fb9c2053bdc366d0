package require tcltest
namespace import ::tcltest::*
after 1000
test slow-pass {a passing case that ends after the others} -body { expr {1 + 1} } -result 2
test slow-fail {a failing case that ends after the others} -body { expr {1 + 1} } -result 3
cleanupTests
