package require tcltest 2.5
namespace import ::tcltest::*

namespace eval sequentialTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corner {name tt_025C_1v80 process tt vdd 1.8 temp 25}
    variable flop {clock CLK inputs {D} outputs {Q {function IQ max_capacitance 0.1}} next_state D}
    variable calls 0
}
source [file join $sequentialTest::root char procs.tcl]
source [file join $sequentialTest::root char liberty.tcl]
source [file join $sequentialTest::root char sequential.tcl]

# a pass and fail function with its edge at 0.137
proc sequentialTest::above {value} {
    variable calls
    incr calls
    return [expr {$value >= 0.137}]
}

# results of a flip-flop with every value from a script of the key
proc sequentialTest::synthetic {script} {
    variable flop
    set values [dict create]
    foreach key [char::flopKeys $flop] {
        dict set values $key [apply [list key $script] $key]
    }
    return $values
}

# plain figures: Q settles on its rail, every other value 1e-10
proc sequentialTest::plain {key} {
    if {[string match cq:rise:*:final $key]} {
        return 1.8
    }
    if {[string match cq:fall:*:final $key]} {
        return 0
    }
    return 1e-10
}

# bisection

test sequential-1.1 {bisection finds a known edge to its step} -body {
    set found [char::bisect sequentialTest::above -1.0 3.0 12]
    list [expr {$found >= 0.137}] [expr {$found - 0.137 < 4.0 / 4096}]
} -result {1 1}

test sequential-1.2 {bisection runs a fixed count of trials} -body {
    set sequentialTest::calls 0
    char::bisect sequentialTest::above -1.0 3.0 10
    set sequentialTest::calls
} -result 12

test sequential-1.3 {an upper end that fails is an error} -body {
    char::bisect sequentialTest::above -1.0 0.1 10
} -returnCodes error -result {fails at the upper end 0.1}

test sequential-1.4 {a lower end that passes is an error} -body {
    char::bisect sequentialTest::above 0.2 3.0 10
} -returnCodes error -result {passes at the lower end 0.2}

# pass rule of a capture

test sequential-2.1 {a 1 that ends 0.01 V inside 10 % of VDD passes} -body {
    char::passRule 1 1.8 1.2 1.0 1.63
} -result 1

test sequential-2.2 {a 1 that ends 0.01 V past 10 % of VDD fails} -body {
    char::passRule 1 1.8 1.2 1.0 1.61
} -result 0

test sequential-2.3 {a 0 that ends 0.01 V inside 10 % of VDD passes} -body {
    char::passRule 0 1.8 0.5 0.8 0.17
} -result 1

test sequential-2.4 {a 0 that ends 0.01 V past 10 % of VDD fails} -body {
    char::passRule 0 1.8 0.5 0.8 0.19
} -result 0

test sequential-2.5 {Q short of 50 % at the check time fails} -body {
    list [char::passRule 1 1.8 0.89 1.0 1.8] [char::passRule 0 1.8 0.91 0.5 0.0]
} -result {0 0}

test sequential-2.6 {Q that leaves its side of 50 % after the check fails} -body {
    list [char::passRule 1 1.8 1.5 0.85 1.8] [char::passRule 0 1.8 0.2 0.95 0.0]
} -result {0 0}

test sequential-2.7 {a measurement that gave no value fails} -body {
    list [char::passRule 1 1.8 "" 1.0 1.8] [char::passRule 1 1.8 1.5 1.0 ""]
} -result {0 0}

# waveforms

test sequential-3.1 {setup places the D edge offset before the clock's 50 % point} -body {
    set waves [char::waves setup 1.8 1 0.2e-9 [char::ramp 0.5] [char::ramp 1.5] \
        [char::firstPulse 0.001 0.1]]
    lassign [lindex [dict get $waves data] 1 0] start ramp level
    format "%.4f %.1f" [expr {1e9 * ([dict get $waves clockMid] - ($start + $ramp / 2))}] $level
} -result {0.2000 1.8}

test sequential-3.2 {hold places the D edge offset after the clock's 50 % point} -body {
    set waves [char::waves hold 1.8 0 -0.1e-9 [char::ramp 0.5] [char::ramp 0.01] \
        [char::firstPulse 0.001 0.1]]
    lassign [lindex [dict get $waves data] 1 1] start ramp level
    format "%.4f %.1f %.1f" [expr {1e9 * ($start + $ramp / 2 - [dict get $waves clockMid])}] \
        $level [lindex [dict get $waves data] 0]
} -result {-0.1000 1.8 1.8}

test sequential-3.3 {a high pulse is as wide as asked between 50 % points} -body {
    set waves [char::waves high 1.8 1 0.4e-9 [char::ramp 0.01] [char::ramp 0.01] \
        [char::firstPulse 0.001 0.1]]
    lassign [lindex [dict get $waves clock] 1 end-1] riseStart riseRamp
    lassign [lindex [dict get $waves clock] 1 end] fallStart fallRamp
    format %.4f [expr {1e9 * (($fallStart + $fallRamp / 2) - ($riseStart + $riseRamp / 2))}]
} -result 0.4000

test sequential-3.4 {the first pulse stays high longer with a heavier Q} -body {
    lmap load {0.0005 0.1} {
        format %.2f [expr {1e9 * ([dict get [char::firstPulse $load 0.1] fall] - 0.1e-9)}]
    }
} -result {1.03 7.00}

test sequential-3.5 {edges out of order are refused} -body {
    char::pwl 0 {{1e-9 1e-10 1.8} {1.05e-9 1e-10 0}}
} -returnCodes error -match glob -result {edge at 1.05e-9 does not follow*}

test sequential-3.6 {a held source has two points} -body {
    char::pwl 1.8 {}
} -result {[ 0 1.8 1 1.8 ]}

# reduction

test sequential-4.1 {the pulse width takes the larger stored value, 1 larger} -body {
    set figures [char::reduceFlop [sequentialTest::synthetic {
        expr {[string match width:high:* $key] ? ([string match *:1 $key] ? 3e-10 : 2e-10)
            : [sequentialTest::plain $key]}
    }] $sequentialTest::flop $sequentialTest::corner]
    dict get $figures width:high
} -result {0.3 0.3 0.3}

test sequential-4.2 {the pulse width takes the larger stored value, 0 larger} -body {
    set figures [char::reduceFlop [sequentialTest::synthetic {
        expr {[string match width:low:* $key] ? ([string match *:0 $key] ? 3e-10 : 2e-10)
            : [sequentialTest::plain $key]}
    }] $sequentialTest::flop $sequentialTest::corner]
    dict get $figures width:low
} -result {0.3 0.3 0.3}

test sequential-4.3 {pin capacitance takes the larger held level, in both orders} -body {
    set figures [char::reduceFlop [sequentialTest::synthetic {
        expr {[string match clockpin:1:2:pin_rise $key] ? -3.6e-15
            : [string match datapin:0:2:pin_fall $key] ? 5.4e-15
            : [string match *pin:*:pin_* $key] ? 1.8e-15 : [sequentialTest::plain $key]}
    }] $sequentialTest::flop $sequentialTest::corner]
    list [format %.4f [expr {1000 * [dict get $figures capacitance CLK rise]}]] \
        [format %.4f [expr {1000 * [dict get $figures capacitance D fall]}]]
} -result {2.0000 3.0000}

test sequential-4.4 {clock to Q that has not settled is refused} -body {
    char::reduceFlop [sequentialTest::synthetic {
        expr {$key eq "cq:rise:3:4:final" ? 1.7 : [sequentialTest::plain $key]}
    }] $sequentialTest::flop $sequentialTest::corner
} -returnCodes error -result {clock to Q (rise, point 3 4) ends at 1.7 V, not settled}

test sequential-4.5 {a missing flip-flop result fails} -body {
    set lines [list "cell FLOP"]
    foreach key [lrange [char::flopKeys $sequentialTest::flop] 1 end] {
        lappend lines "$key 1e-10"
    }
    lappend lines "end FLOP"
    char::parseResults [join $lines \n] FLOP $sequentialTest::flop
} -returnCodes error -result {no result limit:Q}

test sequential-4.6 {Verilog limits are the middle of the Liberty's tables} -body {
    set figures [char::reduceFlop [sequentialTest::synthetic {
        expr {$key eq "setup:fall:1:1" ? 2.5e-10 : $key eq "hold:rise:1:1" ? -4e-11
            : [sequentialTest::plain $key]}
    }] $sequentialTest::flop $sequentialTest::corner]
    set text [join [concat [char::libraryHeader test $sequentialTest::corner [char::transitions]] \
        [char::flopLines FLOP $sequentialTest::flop $figures 27.173] "\}"] \n]
    set verilog [char::verilog FLOP $sequentialTest::flop [char::readLiberty $text]]
    regexp {\$setuphold\(posedge CLK, D, ([-0-9.]+), ([-0-9.]+)\);} $verilog -> setup hold
    list $setup $hold
} -result {0.250 0.100}

cleanupTests
