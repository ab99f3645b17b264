# deliberate test bug: NAND2_X1's rise_power and fall_power tables for pin B
# swapped in the Liberty copy named on the command line, for tests/energy.test
source [file join [file dirname [info script]] edit.tcl]
edit::patch [lindex $argv 0] {edit::swapTables NAND2_X1 B}
