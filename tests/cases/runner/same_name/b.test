package require tcltest
namespace import ::tcltest::*
test same-name {a failing case whose name another file also uses} -body { expr {1 + 1} } -result 3
cleanupTests
