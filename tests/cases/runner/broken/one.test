package require tcltest 2.5
namespace import ::tcltest::*
test probe-1 {} {expr {1 + 1}} 2
error "stops before its end"
