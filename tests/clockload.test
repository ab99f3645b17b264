package require tcltest 2.5
namespace import ::tcltest::*

namespace eval clockloadTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases clockload]
}
source [file join $clockloadTest::root study energy clockload.tcl]
source [file join $clockloadTest::root flow files.tcl]

proc clockloadTest::count {path cell} {
    return [clockload::count [clockload::devices [slurp $path] $cell] CLK]
}

test clockload-1.1 {DFF_TG_X1 has 12 clock-loaded transistors} -body {
    clockloadTest::count [file join $clockloadTest::root cells DFF_TG_X1.spice] DFF_TG_X1
} -result {12 {CLK clkn clkp}}

test clockload-1.7 {DFF_SP18_X1 has 6, all on CLK itself} -body {
    clockloadTest::count [file join $clockloadTest::root cells DFF_SP18_X1.spice] DFF_SP18_X1
} -result {6 CLK}

test clockload-1.2 {the kit's sky130_fd_sc_hd__dfxtp_1 has 12} -body {
    lindex [clockloadTest::count [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd \
        spice sky130_fd_sc_hd.spice] sky130_fd_sc_hd__dfxtp_1] 0
} -result 12

test clockload-1.3 {a gated clock stops at the gate} -body {
    clockloadTest::count [file join $clockloadTest::cases gated.spice] GATED
} -result {2 CLK}

test clockload-1.4 {an inverter output that something else drives is no clock net} -body {
    clockloadTest::count [file join $clockloadTest::cases chain.spice] CHAIN
} -result {6 {CLK a b}}

test clockload-1.5 {a device line without its model fails} -body {
    clockloadTest::count [file join $clockloadTest::cases short.spice] SHORT
} -returnCodes error -result {device line too short: XN1 Q CLK VGND}

test clockload-1.6 {a missing subcircuit fails} -body {
    clockloadTest::count [file join $clockloadTest::cases chain.spice] NOCELL
} -returnCodes error -result {no .subckt NOCELL}

cleanupTests
