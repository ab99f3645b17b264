package require tcltest 2.5
namespace import ::tcltest::*
test probe-1 {} {expr {1 + 1}} 2
test probe-2 {} {expr {2 + 2}} 5
cleanupTests
