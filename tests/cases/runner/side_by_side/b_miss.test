package require tcltest
namespace import ::tcltest::*
test known-miss {a failing case listed as a miss} -body { expr {1 + 1} } -result 3
cleanupTests
