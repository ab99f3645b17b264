package require tcltest 2.5
namespace import ::tcltest::*

namespace eval raceTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases race]
}
source [file join $raceTest::root flow files.tcl]
source [file join $raceTest::root char procs.tcl]
source [file join $raceTest::root char liberty.tcl]
source [file join $raceTest::root study sizing raceprocs.tcl]

# results of one grid session with every value from a script of the name
proc raceTest::grid {script} {
    set lines [list "cell DFF_SP18_X1"]
    for {set index 0} {$index < 3} {incr index} {
        foreach name {rise l1min hold1 hold0} {
            lappend lines "$name:$index [apply [list name $script] $name]"
        }
    }
    lappend lines "end DFF_SP18_X1"
    return [join $lines \n]
}

proc raceTest::plain {name} {
    return [dict get {rise 0.01 l1min 1.2 hold1 1.79 hold0 0.01} $name]
}

proc raceTest::case {name pass margin {kind rise}} {
    return [dict create name $name pass $pass margin $margin kind $kind]
}

# pass rule

test race-1.1 {Q 0.001 V inside its 10 % band passes, in every case} -body {
    list [race::judge rise 1.8 0.179] [race::judge hold1 1.8 1.621] [race::judge hold0 1.8 0.179]
} -result {1 1 1}

test race-1.2 {Q 0.001 V past its 10 % band fails, in every case} -body {
    list [race::judge rise 1.8 0.181] [race::judge hold1 1.8 1.619] [race::judge hold0 1.8 0.181]
} -result {0 0 0}

test race-1.3 {margins of the hold cases run from the band's edge} -body {
    list [format %.3f [race::margin hold1 1.6 1.5]] [format %.3f [race::margin hold0 1.6 0.06]] \
        [format %.3f [race::margin l1min 1.6 1.0]]
} -result {0.060 0.100 0.200}

# result reader

test race-2.1 {a whole session reads back} -body {
    dict size [race::readGrid [raceTest::grid {raceTest::plain $name}]]
} -result 12

test race-2.2 {a garbled value fails} -body {
    race::readGrid [string map {"hold1:1 1.79" "hold1:1 1.7g"} [raceTest::grid {raceTest::plain $name}]]
} -returnCodes error -match glob -result {line * has no number: hold1:1 1.7g}

test race-2.3 {a missing result fails} -body {
    race::readGrid [string map {"rise:2 0.01\n" ""} [raceTest::grid {raceTest::plain $name}]]
} -returnCodes error -result {no result rise:2}

test race-2.4 {a repeated result fails} -body {
    race::readGrid [string map {"rise:2 0.01" "rise:1 0.01"} [raceTest::grid {raceTest::plain $name}]]
} -returnCodes error -match glob -result {line * repeats rise:1}

test race-2.5 {results that stop early fail} -body {
    race::readGrid [string map {"end DFF_SP18_X1" ""} [raceTest::grid {raceTest::plain $name}]]
} -returnCodes error -result {results stop before 'end DFF_SP18_X1'}

test race-2.6 {a supply index past the last fails} -body {
    race::readGrid [string map {"rise:2 0.01" "rise:3 0.01"} [raceTest::grid {raceTest::plain $name}]]
} -returnCodes error -match glob -result {line * has an unknown name: rise:3 0.01}

test race-2.7 {a lost race at one supply is judged there} -body {
    set values [race::readGrid [raceTest::grid {
        expr {$name eq "rise" ? 1.7 : [raceTest::plain $name]}
    }]]
    lmap case [race::judgeGrid $values sf -40] {
        expr {[dict get $case pass] ? [continue] : [dict get $case name]}
    }
} -result {sf:-40:1.60:rise sf:-40:1.80:rise sf:-40:1.95:rise}

# least margin

test race-3.1 {the least margin, smaller first} -body {
    dict get [race::summary [list [raceTest::case a 1 0.1] [raceTest::case b 1 0.3]]] worst
} -result {rise {0.1 a}}

test race-3.2 {the least margin, smaller last} -body {
    dict get [race::summary [list [raceTest::case a 1 0.3] [raceTest::case b 0 0.1]]] worst
} -result {rise {0.1 b}}

# known misses

test race-4.1 {a listed failure is a known miss} -body {
    race::misses [list [raceTest::case sf:-40:1.60:rise 0 0] [raceTest::case tt:25:1.80:rise 1 0]] \
        "race:sf:-40:1.60:rise  lost at 1.6 V"
} -result {sf:-40:1.60:rise {}}

test race-4.2 {an unlisted failure fails} -body {
    race::misses [list [raceTest::case sf:-40:1.60:rise 0 0]] ""
} -result {{} {{sf:-40:1.60:rise fails}}}

test race-4.3 {a listed case that passes or does not exist fails} -body {
    lindex [race::misses [list [raceTest::case tt:25:1.80:rise 1 0]] \
        "race:tt:25:1.80:rise  once lost\nrace:xx:0:0:rise  never run"] 1
} -result {{signoff/pending lists race:tt:25:1.80:rise, which passes} {signoff/pending lists race:xx:0:0:rise, which does not exist}}

# netlist and Liberty inputs

test race-5.1 {the NAND pull-down scales finger by finger} -body {
    set text [race::scaleNand [slurp [file join $raceTest::cases fingers.spice]] DFF_SP18_X1 1.44]
    lmap line [lrange [split $text \n] 3 7] {
        regexp {w=(\S+)} $line -> width
        set width
    }
} -result {0.48 0.48 0.48 1.44 0.36}

test race-5.2 {a netlist without the NAND pull-down fails} -body {
    race::scaleNand [slurp [file join $raceTest::cases nonand.spice]] DFF_SP18_X1 1.44
} -returnCodes error -match glob -result {the NAND pull-down of DFF_SP18_X1 has gates *}

test race-5.3 {the clock edge is the cell's CLK max_transition} -body {
    race::clockLimit [slurp [file join $raceTest::cases limit.lib]] DFF_SP18_X1
} -result 0.9

test race-5.4 {without the cell, the library's default} -body {
    race::clockLimit [slurp [file join $raceTest::cases limit.lib]] NOCELL
} -result 1.5

test race-5.5 {without either, an error} -body {
    race::clockLimit [slurp [file join $raceTest::cases nolimit.lib]] DFF_SP18_X1
} -returnCodes error -result {no max_transition for CLK of DFF_SP18_X1}

test race-5.6 {a grid deck runs every supply and reads the netlist} -body {
    set text [race::gridDeck cell.spice models.spice sf -40 1.5]
    list [regexp -all {alterparam vdd = } $text] [regexp -all {meas tran rise } $text] \
        [regexp {\.include "cell.spice"} $text] [regexp {\.lib "models.spice" sf} $text]
} -result {3 3 1 1}

test race-5.7 {a mismatch deck sets a fixed seed for every sample} -body {
    set text [race::mismatchDeck cell.spice models.spice 1.5]
    list [regexp -all {setseed } $text] [regexp {setseed 1\n} $text] [regexp {setseed 30\n} $text] \
        [regexp {\.lib "models.spice" sf_mm} $text]
} -result {90 1 1 1}

cleanupTests
