package require tcltest
namespace import ::tcltest::*
test pass-one {one passing case} -body { expr {1 + 1} } -result 2
cleanupTests
