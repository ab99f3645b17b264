# deliberate test bug: NAND2_X1's fall_power table for pin B scaled by 1.5
# in the Liberty copy named on the command line, for tests/energy.test
source [file join [file dirname [info script]] edit.tcl]
edit::patch [lindex $argv 0] {edit::scaleTable NAND2_X1 B fall_power 1.5}
