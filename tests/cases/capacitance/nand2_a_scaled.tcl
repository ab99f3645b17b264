# deliberate test bug: NAND2_X1's pin A capacitance scaled by 0.7 in the
# Liberty copy named on the command line, for tests/capacitance.test
source [file join [file dirname [file dirname [info script]]] energy edit.tcl]
edit::patch [lindex $argv 0] {edit::scaleAttribute NAND2_X1 A capacitance 0.7}
