package require tcltest
namespace import ::tcltest::*

test sum {one and one} -body {expr {1 + 1}} -result 2
test wrong {a case that fails} -body {expr {1 + 1}} -result 3
cleanupTests
