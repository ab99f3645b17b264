package require tcltest 2.5
namespace import ::tcltest::*

namespace eval charTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases char]
    variable build [file join $root build tests char]
    variable corner {name tt_025C_1v80 process tt vdd 1.8 temp 25}
    variable rcCell {inputs {A} outputs {Y {function "A" max_capacitance 0.1}}}
    variable probeCell {inputs {A} outputs {Y {function "!A" max_capacitance 0.1}}}
    variable aoiCell {inputs {A1 A2 B1} outputs {Y {function "!((A1&A2)|B1)" max_capacitance 0.05}}}
    variable results [dict create]
}
source [file join $charTest::root char procs.tcl]
source [file join $charTest::root char liberty.tcl]
source [file join $charTest::root flow files.tcl]

# a synthetic cell of tests/cases/char, characterised once without device models
proc charTest::characterise {name cell} {
    variable cases
    variable build
    variable corner
    variable results
    if {![dict exists $results $name]} {
        set netlist [file join $cases [string tolower $name].spice]
        set ports [char::subcktPorts [slurp $netlist] $name]
        set folder [file join $build $name]
        file delete -force $folder
        char::session $folder [char::deck $name $cell $corner $netlist $ports ""]
        set values [char::readResults [file join $folder result.txt] $name $cell]
        dict set results $name [list $values [char::reduce $values $cell $corner]]
    }
    return [dict get $results $name]
}

proc charTest::figures {name cell} {
    return [lindex [characterise $name $cell] 1]
}

proc charTest::resultText {name cell} {
    variable build
    characterise $name $cell
    return [slurp [file join $build $name result.txt]]
}

proc charTest::near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected within $tolerance"
}

# every entry of a table within tolerance of one value
proc charTest::tableNear {table expected tolerance} {
    foreach row $table {
        foreach value $row {
            if {abs($value - $expected) > $tolerance} {
                return "$value, expected $expected within $tolerance"
            }
        }
    }
    return ok
}

# results of a cell with every figure from a script of quantity, block,
# row, column and edge; outputs settle on their rails
proc charTest::synthetic {cell script} {
    variable corner
    set vdd [dict get $corner vdd]
    set values [dict create]
    set state 0
    foreach - [char::states [dict get $cell inputs]] {
        dict set values leakage:$state 1e-12
        incr state
    }
    set blockCount [llength [char::blocks $cell]]
    for {set block 0} {$block < $blockCount} {incr block} {
        for {set row 0} {$row < 7} {incr row} {
            for {set column 0} {$column < 7} {incr column} {
                foreach edge {rise fall} {
                    foreach quantity {delay slew charge supply} {
                        dict set values $quantity:$block:$row:$column:$edge \
                            [apply [list {quantity block row column edge} $script] \
                                $quantity $block $row $column $edge]
                    }
                    dict set values final:$block:$row:$column:$edge \
                        [expr {$edge eq "rise" ? $vdd : 0.0}]
                }
            }
        }
    }
    return $values
}

proc charTest::withResult {text pattern replacement} {
    set lines [split $text \n]
    set index [lsearch -glob $lines $pattern]
    if {$index < 0} {
        error "no line $pattern"
    }
    if {$replacement eq ""} {
        return [join [lreplace $lines $index $index] \n]
    }
    return [join [lreplace $lines $index $index $replacement] \n]
}

# grids

test char-1.1 {transition index is the kit's geometric one} -body {
    lmap value [char::transitions] {format %.7f $value}
} -result {0.0100000 0.0230506 0.0531329 0.1224745 0.2823108 0.6507428 1.5000000}

test char-1.2 {load index runs geometrically from 0.5 fF to max_capacitance} -body {
    lmap value [char::loads 0.1812843] {format %.7f $value}
} -result {0.0005000 0.0013352 0.0035653 0.0095206 0.0254232 0.0678883 0.1812843}

test char-1.3 {last table index is accepted} -body {
    char::tableValue {{1 2 3 4 5 6 7} {} {} {} {} {} {a b c d e f g}} 6 6
} -result g

test char-1.4 {table index just past its end is rejected} -body {
    char::tableValue {{1 2 3 4 5 6 7}} 0 7
} -returnCodes error -result {table index 7 lies outside 0 to 6}

test char-1.5 {negative table index is rejected} -body {
    char::tableValue {{1 2 3 4 5 6 7}} -1 0
} -returnCodes error -result {table index -1 lies outside 0 to 6}

test char-1.6 {max_capacitance at the first load is rejected} -body {
    char::loads 0.0005
} -returnCodes error -match glob -result {no geometric grid*}

# functions and arcs

test char-2.1 {NAND2 arcs and their side states} -body {
    lmap arc [char::arcs {inputs {A B} outputs {Y {function "!(A&B)" max_capacitance 0.1}}}] {
        list [dict get $arc input] [dict get $arc sense] [dict get $arc sides]
    }
} -result {{A negative_unate {{B 1}}} {B negative_unate {{A 1}}}}

test char-2.2 {AOI21 B1 passes in three side states} -body {
    set arc [lindex [char::arcs $charTest::aoiCell] 2]
    lmap side [dict get $arc sides] {char::when $side}
} -result {!A1&!A2 !A1&A2 A1&!A2}

test char-2.3 {a buffer is positive unate} -body {
    dict get [lindex [char::arcs $charTest::rcCell] 0] sense
} -result positive_unate

test char-2.4 {a function that is not unate is rejected} -body {
    char::arcs {inputs {A B} outputs {Y {function "A^B" max_capacitance 0.1}}}
} -returnCodes error -result {A to Y is not unate}

test char-2.5 {a function that names no input is rejected} -body {
    char::evaluate "!(A&C)" {A 1 B 0}
} -returnCodes error -match glob -result {*names 'C', which is no input*}

test char-2.6 {a garbled function is rejected} -body {
    char::evaluate "!(A+B)" {A 1 B 0}
} -returnCodes error -match glob -result {*unsupported character '+'*}

test char-2.7 {leakage states count in binary from the first pin} -body {
    lmap state [char::states {A B}] {char::when $state}
} -result {!A&!B !A&B A&!B A&B}

test char-2.8 {ports of a subcircuit with a continuation line} -body {
    char::subcktPorts ".subckt OTHER X Y\n.subckt CELL A B\n+ VGND VNB VPB VPWR Y w=1\n.ends" CELL
} -result {A B VGND VNB VPB VPWR Y}

test char-2.9 {a port that is neither pin nor supply is rejected} -body {
    char::portNodes {A B VGND VPWR Y} {inputs {A} outputs {Y {function "!A"}}}
} -returnCodes error -result {port B is neither a pin of the cell table nor a supply}

# measurements against hand calculations

test char-3.1 {RC stage delay is 0.69 RC} -body {
    set arc [lindex [dict get [charTest::figures RC_STAGE $charTest::rcCell] arcs] 0]
    # 10 kohm with 0.1 pF; ln 2 RC
    list [charTest::near [char::tableValue [dict get $arc cell_rise] 0 6] 0.6931 0.0035] \
        [charTest::near [char::tableValue [dict get $arc cell_fall] 0 6] 0.6931 0.0035]
} -result {ok ok}

test char-3.2 {RC stage 20 to 80 % slew is ln 4 RC} -body {
    set arc [lindex [dict get [charTest::figures RC_STAGE $charTest::rcCell] arcs] 0]
    list [charTest::near [char::tableValue [dict get $arc rise_transition] 0 6] 1.3863 0.007] \
        [charTest::near [char::tableValue [dict get $arc fall_transition] 0 6] 1.3863 0.007]
} -result {ok ok}

test char-3.3 {pin capacitance of a 2 fF capacitor} -body {
    set capacitance [dict get [charTest::figures PROBE $charTest::probeCell] capacitance A]
    list [charTest::near [dict get $capacitance rise] 0.002 0.00001] \
        [charTest::near [dict get $capacitance fall] 0.002 0.00001]
} -result {ok ok}

test char-3.4 {internal energy of a 10 fF node charged from VPWR as A rises} -body {
    set arc [lindex [dict get [charTest::figures PROBE $charTest::probeCell] arcs] 0]
    # A rising makes Y fall and charges the node: C V^2 = 10 fF * 1.8 V^2
    charTest::tableNear [dict get $arc fall_power] 0.0324 0.0003
} -result ok

test char-3.5 {no internal energy as A falls, once the load's C V^2 is taken off} -body {
    set arc [lindex [dict get [charTest::figures PROBE $charTest::probeCell] arcs] 0]
    charTest::tableNear [dict get $arc rise_power] 0.0 0.0003
} -result ok

test char-3.6 {leakage of a 1 Mohm resistor in every state} -body {
    set leakage [dict get [charTest::figures PROBE $charTest::probeCell] leakage]
    # 1.8 V^2 / 1 Mohm = 3240 nW
    lmap pair $leakage {charTest::near [lindex $pair 1] 3240.0 0.5}
} -result {ok ok}

test char-3.7 {energy by hand: supply charge, load C V^2 and leakage} -body {
    list [format %.4f [char::internalEnergy 1.8 -18e-15 0 fall 0 1e-9]] \
        [format %.4f [char::internalEnergy 1.8 -18e-15 10e-15 rise 0 1e-9]] \
        [format %.4f [char::internalEnergy 1.8 -18e-15 0 fall 1e-6 10e-9]]
} -result {0.0324 0.0000 0.0224}

# reduction

test char-4.1 {slowest of two tables, larger first} -body {
    char::slowest {{{3 1}} {{2 4}}}
} -result {{{3 4}} {{0 1}}}

test char-4.2 {slowest of two tables, larger second} -body {
    char::slowest {{{2 4}} {{3 1}}}
} -result {{{3 4}} {{1 0}}}

test char-4.3 {equal tables keep the first side state} -body {
    lindex [char::slowest {{{2 2}} {{2 2}}}] 1
} -result {{0 0}}

test char-4.4 {delay is the slowest side state's, the middle one} -body {
    set figures [char::reduce [charTest::synthetic $charTest::aoiCell {
        expr {$quantity eq "delay" && $block == 3 ? 2e-10 : 1e-10}
    }] $charTest::aoiCell $charTest::corner]
    set arc [lindex [dict get $figures arcs] 2]
    list [char::tableValue [dict get $arc cell_rise] 3 3] [dict get $arc side_rise]
} -result {0.2 !A1&A2}

test char-4.5 {delay is the slowest side state's, the last one} -body {
    set figures [char::reduce [charTest::synthetic $charTest::aoiCell {
        expr {$quantity eq "delay" && $block == 4 ? 2e-10 : ($block == 2 ? 1.5e-10 : 1e-10)}
    }] $charTest::aoiCell $charTest::corner]
    set arc [lindex [dict get $figures arcs] 2]
    list [char::tableValue [dict get $arc cell_fall] 0 0] [dict get $arc side_fall]
} -result {0.2 A1&!A2}

test char-4.6 {input capacitance takes the largest charge, larger first} -body {
    set figures [char::reduce [charTest::synthetic $charTest::aoiCell {
        expr {$quantity eq "charge" ? ($block == 2 ? 5.4e-15 : 3.6e-15) : 1e-10}
    }] $charTest::aoiCell $charTest::corner]
    format %.4f [expr {1000 * [dict get $figures capacitance B1 rise]}]
} -result 3.0000

test char-4.7 {input capacitance takes the largest charge, larger last} -body {
    set figures [char::reduce [charTest::synthetic $charTest::aoiCell {
        expr {$quantity eq "charge" ? ($block == 4 ? -5.4e-15 : -3.6e-15) : 1e-10}
    }] $charTest::aoiCell $charTest::corner]
    format %.4f [expr {1000 * [dict get $figures capacitance B1 fall]}]
} -result 3.0000

test char-4.8 {an output 1.9 % of the supply from its rail has settled} -body {
    set values [charTest::synthetic $charTest::rcCell {expr {1e-10}}]
    dict set values final:0:6:6:rise [expr {1.8 * 0.981}]
    dict size [char::reduce $values $charTest::rcCell $charTest::corner]
} -result 3

test char-4.9 {an output 2.1 % of the supply from its rail has not settled} -body {
    set values [charTest::synthetic $charTest::rcCell {expr {1e-10}}]
    dict set values final:0:6:6:fall [expr {1.8 * 0.021}]
    char::reduce $values $charTest::rcCell $charTest::corner
} -returnCodes error -match glob -result {block 0 (fall): output ends at 0.0378 V, not settled*}

# max_capacitance search

# a straight slew line in ns against load in pF, and a probe that records
# every load it was asked for
proc charTest::line {intercept slope load} {
    return [expr {$intercept + $slope * $load}]
}

proc charTest::lines {table candidate load} {
    lassign [dict get $table $candidate] intercept slope
    if {$intercept eq "never"} {
        return ""
    }
    return [charTest::line $intercept $slope $load]
}

test char-7.1 {the slowest slew is picked in both orders, and a missing one is the slowest} -body {
    list [char::slowestIndex {0.9 1.2}] [char::slowestIndex {1.2 0.9}] [char::slowestIndex {1.2 "" 1.4}] \
        [char::slowestIndex {1.0 1.0}]
} -result {1 0 1 0}

test char-7.2 {a garbled or empty list of slews fails} -body {
    list [catch {char::slowestIndex {0.9 1.2x}} message] $message \
        [catch {char::slowestIndex {}} message] $message
} -result {1 {slew '1.2x' is no number} 1 {no slew to compare}}

test char-7.3 {the bisection finds the load where a straight slew line crosses the limit} -body {
    set found [char::limitLoad {charTest::line 0.3 12.0} 0.0005 1.0 12 1.5]
    list [expr {$found <= 0.1}] [expr {$found > 0.1 * 0.997}]
} -result {1 1}

test char-7.4 {the lower end over the limit, or the upper end within it, fails} -body {
    list [catch {char::limitLoad {charTest::line 1.6 12.0} 0.0005 1.0 12 1.5} message] $message \
        [catch {char::limitLoad {charTest::line 0.3 1.0} 0.0005 1.0 12 1.5} message] $message
} -result {1 {the slew at the least load 0.0005 pF is 1.606 ns, over 1.5 ns}\
    1 {the slew at the greatest load 1.0 pF stays within 1.5 ns}}

test char-7.5 {a load rounds down to 1 fF, and one at the first load fails} -body {
    list [char::roundLimit 0.11199] [char::roundLimit 0.112] [char::roundLimit 0.0529] \
        [char::roundLimit 0.001] [catch {char::roundLimit 0.00099} message] $message \
        [catch {char::roundLimit 0.1x} message] $message
} -result {0.111 0.112 0.052 0.001 1 {max_capacitance 0.00099 pF rounds down to 0 pF, no more than the first load}\
    1 {load '0.1x' is no number}}

test char-7.6 {the transition that is slowest at the probe sets max_capacitance, in both orders} -body {
    set table {rise {0.3 12.0} fall {0.21 20.0}}
    list [char::searchLimit {rise fall} [list charTest::lines $table] 1.5] \
        [char::searchLimit {fall rise} [list charTest::lines $table] 1.5]
} -result {0.064 0.064}

test char-7.7 {a transition that is faster at the probe but crosses the limit first is searched too} -body {
    # at the 0.05 pF probe the flat line is slower, but the steep one
    # reaches 1.5 ns first, at 0.0667 pF against 0.1 pF
    set table {flat {1.2 3.0} steep {0.5 15.0}}
    list [char::searchLimit {flat steep} [list charTest::lines $table] 1.5] \
        [char::searchLimit {steep flat} [list charTest::lines $table] 1.5]
} -result {0.066 0.066}

test char-7.8 {an output that never reaches its 80 % point at the least load fails the search} -body {
    char::searchLimit {never} [list charTest::lines {never {never 0}}] 1.5
} -returnCodes error -result {the slew at the least load 0.0005 pF is not reached, over 1.5 ns}

test char-7.9 {a missing slew is slow only where the output is still short of its 80 % point} -body {
    list [char::limitSlew {slew "" final 1.2} rise 1.8] \
        [catch {char::limitSlew {slew "" final 1.79} rise 1.8} message] $message \
        [char::limitSlew {slew "" final 0.5} fall 1.8] [char::limitSlew {slew 1.2e-9 final 1.8} rise 1.8]
} -result {{} 1 {no slew of the rise edge, which ends at 1.79 V} {} 1.2}

test char-7.10 {the slowest transition at max_capacitance lies at the limit within its rounding} -body {
    list [char::checkLimit {1.47 1.49} 1.5 0.1] [char::checkLimit {1.49 1.47} 1.5 0.1] \
        [catch {char::checkLimit {1.40 1.504} 1.5 0.1} message] $message \
        [catch {char::checkLimit {1.40 1.45} 1.5 0.1} message] $message
} -result {1.49 1.49 1 {at max_capacitance 0.1 pF the slowest transition is 1.504 ns, over 1.5 ns}\
    1 {at max_capacitance 0.1 pF the slowest transition is 1.45 ns, short of 1.5 ns by more than its rounding}}

test char-7.11 {a fixed max_capacitance must be the one the session used} -body {
    set cell {inputs {A} outputs {Y {function "!A" max_capacitance 0.18}}}
    list [dict get [char::withLimits $cell {limit:Y 0.18}] outputs Y max_capacitance] \
        [catch {char::withLimits $cell {limit:Y 0.17}} message] $message \
        [dict get [char::withLimits {inputs {A} outputs {Y {function "!A"}}} {limit:Y 0.111}] \
            outputs Y max_capacitance]
} -result {0.18 1 {the session used max_capacitance 0.17 pF for Y, the cell table gives 0.18 pF} 0.111}

test char-7.12 {the corner slews of a gate's arcs and of a flip-flop} -body {
    set table {{1 2} {3 4}}
    list [char::cornerSlews [dict create arcs [list [dict create rise_transition $table \
            fall_transition {{5 6} {7 8}}]]]] \
        [char::cornerSlews [dict create rise_transition $table fall_transition {{0 0} {0 9}}]]
} -result {{4 8} {4 9}}

# result parser

test char-5.1 {the results of a session parse} -body {
    dict size [char::parseResults [charTest::resultText RC_STAGE $charTest::rcCell] \
        RC_STAGE $charTest::rcCell]
} -result 493

test char-5.2 {a garbled ngspice value fails} -body {
    set text [charTest::withResult [charTest::resultText RC_STAGE $charTest::rcCell] \
        delay:0:3:3:rise* "delay:0:3:3:rise 6.9E-1O"]
    char::parseResults $text RC_STAGE $charTest::rcCell
} -returnCodes error -match glob -result {line * has no number: delay:0:3:3:rise 6.9E-1O}

test char-5.3 {a measurement that printed no value fails} -body {
    set text [charTest::withResult [charTest::resultText RC_STAGE $charTest::rcCell] \
        slew:0:2:5:fall* "slew:0:2:5:fall "]
    char::parseResults $text RC_STAGE $charTest::rcCell
} -returnCodes error -match glob -result {line * is not 'name value': slew:0:2:5:fall }

test char-5.4 {a missing measurement fails} -body {
    set text [charTest::withResult [charTest::resultText RC_STAGE $charTest::rcCell] \
        supply:0:6:0:rise* ""]
    char::parseResults $text RC_STAGE $charTest::rcCell
} -returnCodes error -result {no result supply:0:6:0:rise}

test char-5.5 {a repeated line fails} -body {
    set text [charTest::resultText RC_STAGE $charTest::rcCell]
    set line [lindex [split $text \n] 5]
    char::parseResults [charTest::withResult $text leakage:1* "$line"] RC_STAGE $charTest::rcCell
} -returnCodes error -match glob -result {line * repeats *}

test char-5.6 {a grid index just past the end fails} -body {
    set text [charTest::withResult [charTest::resultText RC_STAGE $charTest::rcCell] \
        final:0:6:6:fall* "final:0:7:6:fall 0"]
    char::parseResults $text RC_STAGE $charTest::rcCell
} -returnCodes error -match glob -result {line * has an unknown name: final:0:7:6:fall 0}

test char-5.7 {results cut short fail} -body {
    set text [charTest::resultText RC_STAGE $charTest::rcCell]
    char::parseResults [join [lrange [split $text \n] 0 100] \n] RC_STAGE $charTest::rcCell
} -returnCodes error -result {results stop before 'end RC_STAGE'}

test char-5.8 {results of another cell fail} -body {
    char::parseResults [charTest::resultText RC_STAGE $charTest::rcCell] PROBE $charTest::probeCell
} -returnCodes error -result {results do not begin with 'cell PROBE'}

test char-5.9 {a missing result file fails} -body {
    char::readResults [file join $charTest::build nowhere result.txt] PROBE $charTest::probeCell
} -returnCodes error -match glob -result {*: no results}

# Liberty and Verilog

test char-6.1 {the written Liberty reads back} -body {
    set figures [charTest::figures RC_STAGE $charTest::rcCell]
    set text [join [concat [char::libraryHeader test $charTest::corner [char::transitions]] \
        [char::cellLines RC_STAGE $charTest::rcCell $figures 1.5984] "\}"] \n]
    set library [char::readLiberty $text]
    set timing [char::child [char::child [char::child $library cell RC_STAGE] pin Y] timing]
    list [dict get $timing attributes timing_sense] \
        [expr {[char::tableValue [char::tableOf [char::child $timing cell_rise]] 4 2]
            == [char::fixed [char::tableValue [dict get [lindex [dict get $figures arcs] 0] cell_rise] 4 2]]}]
} -result {positive_unate 1}

test char-6.2 {an unclosed group fails} -body {
    char::readLiberty "library (x) \{\n  cell (y) \{\n  area : 1;\n\}"
} -returnCodes error -result {a group is not closed at the end}

test char-6.3 {an unreadable line fails} -body {
    char::readLiberty "library (x) \{\n  area 1;\n\}"
} -returnCodes error -result {line 2 is not Liberty: area 1;}

test char-6.4 {Verilog delays are the tables' entries at the reference point} -body {
    set figures [charTest::figures RC_STAGE $charTest::rcCell]
    set text [join [concat [char::libraryHeader test $charTest::corner [char::transitions]] \
        [char::cellLines RC_STAGE $charTest::rcCell $figures 1.5984] "\}"] \n]
    set arc [lindex [dict get $figures arcs] 0]
    set verilog [char::verilog RC_STAGE $charTest::rcCell [char::readLiberty $text]]
    regexp {\(A => Y\) = \(([0-9.]+), ([0-9.]+)\);} $verilog -> rise fall
    list [expr {$rise == [format %.3f [char::tableValue [dict get $arc cell_rise] 2 2]]}] \
        [expr {$fall == [format %.3f [char::tableValue [dict get $arc cell_fall] 2 2]]}] \
        [expr {$rise != [format %.3f [char::tableValue [dict get $arc cell_rise] 3 3]]}]
} -result {1 1 1}

test char-6.5 {area comes from the LEF SIZE of its macro} -body {
    char::lefSize [slurp [file join $charTest::cases two.lef]] SECOND
} -result {1.440 3.330}

test char-6.6 {a macro missing from the LEF fails} -body {
    char::lefSize [slurp [file join $charTest::cases two.lef]] THIRD
} -returnCodes error -result {no SIZE for MACRO THIRD}

test char-6.7 {a garbled SIZE fails} -body {
    char::lefSize [slurp [file join $charTest::cases garbled-size.lef]] FIRST
} -returnCodes error -match glob -result {unreadable SIZE of FIRST*}

test char-6.8 {interpolation on a grid point and between points by hand} -body {
    set table {{0 10} {20 30}}
    list [char::lookup {0 1} {0 2} $table 1 0] [char::lookup {0 1} {0 2} $table 0.5 1] \
        [char::lookup {0 1} {0 2} $table 0.25 1.5]
} -result {20.0 15.0 12.5}

test char-6.9 {interpolation just past the end of an index is rejected} -body {
    char::lookup {0 1} {0 2} {{0 10} {20 30}} 0.5 2.001
} -returnCodes error -result {2.001 lies outside the index 0 to 2}

test char-6.10 {reading some cells skips the others} -body {
    set library [char::readLiberty "library (x) \{\n cell (a) \{\n area : 1;\n pin (y) \{\n\}\n\}\n cell (b) \{\n area : 2;\n\}\n\}" b]
    lmap cell [char::children $library cell] {dict get $cell attributes area}
} -result 2

test char-6.11 {every timing group from one input, one for each 'when'} -body {
    set library [char::readLiberty "library (x) \{\n cell (c) \{\n pin (Y) \{\n timing () \{\n related_pin : \"A\";\n when : \"B\";\n\}\n timing () \{\n related_pin : \"B\";\n\}\n timing () \{\n related_pin : \"A\";\n when : \"!B\";\n\}\n\}\n\}\n\}"]
    set pin [char::child [char::child $library cell c] pin Y]
    lmap timing [char::timingsOf $pin A] {dict get $timing attributes when}
} -result {B !B}

test char-6.12 {an input with no timing group fails} -body {
    set library [char::readLiberty "library (x) \{\n cell (c) \{\n pin (Y) \{\n\}\n\}\n\}"]
    char::timingsOf [char::child [char::child $library cell c] pin Y] A
} -returnCodes error -result {no timing group from A in pin Y}

cleanupTests
