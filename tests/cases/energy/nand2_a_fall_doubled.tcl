# deliberate test bug: NAND2_X1's fall_power table for pin A doubled in the
# Liberty copy named on the command line, for tests/energy.test
source [file join [file dirname [info script]] edit.tcl]
edit::patch [lindex $argv 0] {edit::scaleTable NAND2_X1 A fall_power 2.0}
