package require tcltest 2.5
namespace import ::tcltest::*

namespace eval datasheetTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases datasheet]
    variable build [file join $root build tests datasheet]
    variable corner {name tt_025C_1v80 process tt vdd 1.8 temp 25}
    variable switchCell {inputs {A} outputs {Y {function "!A" max_capacitance 0.1}}}
    variable aoiCell {inputs {A1 A2 B1} outputs {Y {function "!((A1&A2)|B1)" max_capacitance 0.05}}}
    variable measured ""
    variable ran 0
    variable tieCell {inputs {} outputs {HI {function "1"} LO {function "0"}}}
    variable tieRan 0
    variable cells {
        NOR2_X1 {kit nor2_1 inputs {A B} outputs {Y {function "!(A|B)"}}}
        TIEHI_X1 {kit conb_1 inputs {} outputs {HI {function "1"}}}
        TIELO_X1 {kit conb_1 inputs {} outputs {LO {function "0"}}}
        DFF_TG_X1 {kit dfxtp_1 clock CLK inputs {D} outputs {Q {function IQ}} next_state D}
    }
}
source [file join $datasheetTest::root flow files.tcl]
source [file join $datasheetTest::root char procs.tcl]
source [file join $datasheetTest::root char liberty.tcl]
source [file join $datasheetTest::root study sizing raceprocs.tcl]
source [file join $datasheetTest::root study energy datasheet.tcl]

# the testbench on SWITCH, with the stand-in INV_X1 as driver and load and
# no device models, run once
proc datasheetTest::session {} {
    variable cases
    variable build
    variable corner
    variable switchCell
    variable ran
    set folder [file join $build SWITCH]
    if {!$ran} {
        set inverter [file join $cases inverter.spice]
        set netlist [file join $cases switch.spice]
        file delete -force $folder
        spill [file join $folder deck.spice] [datasheet::deck SWITCH $switchCell $corner $netlist \
            [char::subcktPorts [slurp $netlist] SWITCH] $inverter \
            [char::subcktPorts [slurp $inverter] INV_X1] ""]
        race::runAll [list $folder] 1
        set ran 1
    }
    return $folder
}

proc datasheetTest::measured {} {
    variable measured
    variable switchCell
    if {$measured eq ""} {
        set measured [datasheet::measure SWITCH $switchCell [session] 1.8 1.0]
    }
    return $measured
}

proc datasheetTest::edge {edge quantity} {
    return [dict get [lindex [dict get [lindex [measured] 0] arcs] 0] $edge $quantity]
}

# the session's results with one line replaced, or left out for ""
proc datasheetTest::altered {name pattern replacement} {
    variable build
    set lines [split [slurp [file join [session] result.txt]] \n]
    set index [lsearch -glob $lines $pattern]
    if {$index < 0} {
        error "no line $pattern"
    }
    if {$replacement eq ""} {
        set lines [lreplace $lines $index $index]
    } else {
        set lines [lreplace $lines $index $index $replacement]
    }
    set folder [file join $build $name]
    spill [file join $folder result.txt] [join $lines \n]
    return $folder
}

proc datasheetTest::near {value expected share} {
    if {abs($value - $expected) <= $share * abs($expected)} {
        return ok
    }
    return "$value, expected $expected within [expr {$share * 100}] %"
}

proc datasheetTest::within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected within $tolerance"
}

# results of AOI21 whose figures come from a script of quantity, block and
# edge; every run meets the input transition and settles
proc datasheetTest::synthetic {script} {
    variable aoiCell
    set values [dict create]
    for {set block 0} {$block < [llength [char::blocks $aoiCell]]} {incr block} {
        foreach edge {rise fall} {
            dict set values inslew:$block:$edge 53e-12
            dict set values final:$block:$edge [expr {$edge eq "rise" ? 1.8 : 0.0}]
            dict set values swing:$block:$edge [expr {$edge eq "rise" ? -1.8 : 1.8}]
            foreach quantity {delay slew pin supply load window} {
                dict set values $quantity:$block:$edge \
                    [apply [list {quantity block edge} $script] $quantity $block $edge]
            }
        }
    }
    return $values
}

proc datasheetTest::arc {input delayRise delayFall} {
    return [dict create input $input output Y rise [dict create delay $delayRise energy 1.0 pdp 1.0] \
        fall [dict create delay $delayFall energy 1.0 pdp 1.0]]
}

# a page with one table of two rows
proc datasheetTest::page {first second} {
    return [join [list "Title" "" [listTable "Figures" {Figure Value} \
        [list [list "Delay (ps)" $first] [list "Energy (fJ)" $second]]] "" "Closing line."] \n]
}

# the index of a figure folder, by the script, as its exit status and message
proc datasheetTest::index {folder args} {
    variable root
    variable build
    set status [catch {exec tclsh [file join $root study energy index.tcl] -figures $folder \
        -page [file join $build index.rst] {*}$args 2>@1} output]
    return [list $status [lindex [split $output \n] 0]]
}

proc datasheetTest::figureFolder {name} {
    variable cases
    variable build
    set folder [file join $build $name]
    file delete -force $folder
    file mkdir $folder
    foreach path [glob [file join $cases figures *.txt]] {
        file copy $path $folder
    }
    return $folder
}

# the tie testbench on TIES, without device models, run once
proc datasheetTest::tieSession {} {
    variable cases
    variable build
    variable corner
    variable tieCell
    variable tieRan
    set folder [file join $build TIES]
    if {!$tieRan} {
        set netlist [file join $cases ties.spice]
        file delete -force $folder
        spill [file join $folder deck.spice] [datasheet::tieDeck TIES $tieCell $corner $netlist \
            [char::subcktPorts [slurp $netlist] TIES] ""]
        race::runAll [list $folder] 1
        set tieRan 1
    }
    return $folder
}

# the tie session's results with one line replaced, or left out for ""
proc datasheetTest::tieAltered {name pattern replacement} {
    variable build
    set lines [split [slurp [file join [tieSession] result.txt]] \n]
    set index [lsearch -glob $lines $pattern]
    if {$index < 0} {
        error "no line $pattern"
    }
    if {$replacement eq ""} {
        set lines [lreplace $lines $index $index]
    } else {
        set lines [lreplace $lines $index $index $replacement]
    }
    set folder [file join $build $name]
    spill [file join $folder result.txt] [join $lines \n]
    return $folder
}

proc datasheetTest::tieValues {changes} {
    return [dict merge {leakage 1e-12 unloaded:HI 0.0 loaded:HI -0.01 unloaded:LO 0.0 loaded:LO 0.01} \
        $changes]
}

# a script's exit status and the first line of its output
proc datasheetTest::script {name args} {
    variable root
    set status [catch {exec tclsh [file join $root study energy $name] {*}$args 2>@1} output]
    return [list $status [lindex [split $output \n] 0]]
}

proc datasheetTest::kitLibrary {} {
    variable cases
    return [char::readLiberty [slurp [file join $cases kit.lib]]]
}

# measurements against hand calculations: SWITCH pulls Y up through 100 kohm
# and down through 50 kohm into the 10 fF of four stand-in inputs, and
# charges its 20 fF node through 25 kohm as A rises

test datasheet-1.1 {input capacitance of a 2 fF capacitor on the pin} -body {
    set capacitance [dict get [lindex [datasheetTest::measured] 0] capacitance A]
    list [datasheetTest::within [dict get $capacitance rise] 2.0 0.01] \
        [datasheetTest::within [dict get $capacitance fall] 2.0 0.01]
} -result {ok ok}

test datasheet-1.2 {delay of an RC stage is 0.69 RC, 1 ns up and 0.5 ns down} -body {
    list [datasheetTest::near [datasheetTest::edge rise delay] 693.1 0.01] \
        [datasheetTest::near [datasheetTest::edge fall delay] 346.6 0.01]
} -result {ok ok}

test datasheet-1.3 {20 to 80 % slew of an RC stage is ln 4 RC} -body {
    list [datasheetTest::near [datasheetTest::edge rise slew] 1386.3 0.01] \
        [datasheetTest::near [datasheetTest::edge fall slew] 693.1 0.01]
} -result {ok ok}

test datasheet-1.4 {energy: the load's charge is taken off, the node's C V^2 is not} -body {
    # rising: 10 fF * 1.8 V^2 from VPWR, all of it into the load; falling:
    # 20 fF * 1.8 V^2 into the node
    list [datasheetTest::within [datasheetTest::edge rise energy] 0.0 0.1] \
        [datasheetTest::within [datasheetTest::edge fall energy] 64.8 0.3]
} -result {ok ok}

test datasheet-1.5 {power-delay product: VPWR charge between the 50 % points} -body {
    # rising: half of 10 fF * 1.8 V; falling: the node's RC equals the
    # output's, so it holds half of 20 fF * 1.8 V at the output's 50 % point
    list [datasheetTest::near [datasheetTest::edge rise pdp] 16.2 0.01] \
        [datasheetTest::near [datasheetTest::edge fall pdp] 32.4 0.01]
} -result {ok ok}

test datasheet-1.6 {the driver's ramp is found for 0.053 ns at the pin} -body {
    set values [char::parseNamed [slurp [file join [datasheetTest::session] result.txt]] SWITCH \
        [datasheet::keys $datasheetTest::switchCell]]
    list [datasheetTest::near [dict get $values inslew:0:rise] 53e-12 0.001] \
        [datasheetTest::near [dict get $values inslew:0:fall] 53e-12 0.001]
} -result {ok ok}

test datasheet-1.7 {the summary takes the means of the slowest arc} -body {
    set summary [lindex [datasheetTest::measured] 1]
    list [datasheetTest::near [dict get $summary delay_ps] 519.9 0.01] \
        [datasheetTest::within [dict get $summary energy_fj] 32.4 0.2] \
        [datasheetTest::near [dict get $summary pdp_fj] 24.3 0.01] \
        [datasheetTest::within [dict get $summary input_cap_ff] 2.0 0.01]
} -result {ok ok ok ok}

# results that fail the page

test datasheet-2.1 {a missing result line fails} -body {
    datasheet::measure SWITCH $datasheetTest::switchCell \
        [datasheetTest::altered missing window:0:fall* ""] 1.8 1.0
} -returnCodes error -match glob -result {*: no result window:0:fall}

test datasheet-2.2 {a garbled value fails} -body {
    datasheet::measure SWITCH $datasheetTest::switchCell \
        [datasheetTest::altered garbled delay:0:rise* "delay:0:rise 6.9E-1O"] 1.8 1.0
} -returnCodes error -match glob -result {*has no number: delay:0:rise 6.9E-1O}

test datasheet-2.3 {a measurement that printed nothing fails} -body {
    datasheet::measure SWITCH $datasheetTest::switchCell \
        [datasheetTest::altered empty supply:0:rise* "supply:0:rise "] 1.8 1.0
} -returnCodes error -match glob -result {*is not 'name value': supply:0:rise }

test datasheet-2.4 {results cut short fail} -body {
    datasheet::measure SWITCH $datasheetTest::switchCell \
        [datasheetTest::altered short "end SWITCH" ""] 1.8 1.0
} -returnCodes error -match glob -result {*results stop before 'end SWITCH'}

test datasheet-2.5 {no result file fails} -body {
    datasheet::measure SWITCH $datasheetTest::switchCell \
        [file join $datasheetTest::build nowhere] 1.8 1.0
} -returnCodes error -match glob -result {no results in *}

test datasheet-2.6 {an input transition 0.2 % off is refused} -body {
    datasheet::measure SWITCH $datasheetTest::switchCell \
        [datasheetTest::altered slow inslew:0:fall* "inslew:0:fall 5.311e-11"] 1.8 1.0
} -returnCodes error -result {block 0 (fall): the input transition is 53.11 ps, not 53.00 ps}

test datasheet-2.7 {an output 2.1 % of the supply from its rail is refused} -body {
    datasheet::measure SWITCH $datasheetTest::switchCell \
        [datasheetTest::altered unsettled final:0:rise* "final:0:rise 1.762"] 1.8 1.0
} -returnCodes error -match glob -result {block 0 (rise): output ends at 1.762 V, not settled*}

# choices

test datasheet-3.1 {the slowest arc, larger first and larger second} -body {
    list [dict get [datasheet::slowestArc [list [datasheetTest::arc A 120 80] \
            [datasheetTest::arc B 110 80]]] input] \
        [dict get [datasheet::slowestArc [list [datasheetTest::arc A 110 80] \
            [datasheetTest::arc B 120 80]]] input]
} -result {A B}

test datasheet-3.2 {the slowest arc is the largest mean, not the largest edge} -body {
    dict get [datasheet::slowestArc [list [datasheetTest::arc A 200 10] \
        [datasheetTest::arc B 120 100]]] input
} -result B

test datasheet-3.3 {each edge of an arc takes its slowest side state, in both orders} -body {
    # B1 runs as blocks 2, 3 and 4
    set first [datasheet::figures [datasheetTest::synthetic {
        expr {$quantity eq "delay" ? ($block == 3 ? 2e-10 : 1e-10) : 1e-15}
    }] $datasheetTest::aoiCell 1.8]
    set second [datasheet::figures [datasheetTest::synthetic {
        expr {$quantity eq "delay" ? ($block == 4 && $edge eq "fall" ? 3e-10
            : ($block == 2 ? 2e-10 : 1e-10)) : 1e-15}
    }] $datasheetTest::aoiCell 1.8]
    set arc [lindex [dict get $first arcs] 2]
    set other [lindex [dict get $second arcs] 2]
    list [dict get $arc rise side] [dict get $arc fall side] [dict get $other rise side] \
        [dict get $other fall side] [format %.1f [dict get $other fall delay]]
} -result {!A1&A2 !A1&A2 !A1&!A2 A1&!A2 300.0}

test datasheet-3.4 {the figures of an edge come from its slowest side state} -body {
    set figures [datasheet::figures [datasheetTest::synthetic {
        expr {$quantity eq "delay" ? ($block == 3 ? 2e-10 : 1e-10)
            : ($quantity eq "slew" ? ($block == 3 ? 5e-11 : 4e-11) : 1e-15)}
    }] $datasheetTest::aoiCell 1.8]
    format %.1f [dict get [lindex [dict get $figures arcs] 2] rise slew]
} -result 50.0

test datasheet-3.5 {a pin's capacitance is the largest over its side states} -body {
    set figures [datasheet::figures [datasheetTest::synthetic {
        expr {$quantity eq "pin" ? ($block == 4 ? 5.4e-15 : 3.6e-15) : 1e-10}
    }] $datasheetTest::aoiCell 1.8]
    format %.2f [dict get $figures capacitance B1 rise]
} -result 3.00

# figure files and the index

test datasheet-4.1 {a figure file reads back, with a name of its own kept} -body {
    set path [file join $datasheetTest::build roundtrip NAND2_X1.txt]
    spill $path [datasheet::figureText NAND2_X1 {area_um2 4.8 input_cap_ff 2.04 delay_ps 101.6
        energy_fj 3.57 pdp_fj 8.2} {area_um2 3.75 input_cap_ff 2.48 delay_ps 91.8 energy_fj 5.16
        pdp_fj 9.38}]
    set values [datasheet::readFigures $path NAND2_X1]
    list [dict get $values delay_ps] [dict get $values kit_pdp_fj] \
        [dict get [datasheet::readFigures [file join $datasheetTest::cases figures DFF_TG_X1.txt] \
            DFF_TG_X1] clock_energy_fj]
} -result {101.6 9.38 6.0}

test datasheet-4.2 {a garbled figure file fails} -body {
    datasheet::readFigures [file join $datasheetTest::cases garbled.txt] NAND2_X1
} -returnCodes error -match glob -result {*line 4 is not 'name value': delay_ps 100.0 ps}

test datasheet-4.3 {a figure file without a required figure fails} -body {
    set path [file join $datasheetTest::build nopdp NAND2_X1.txt]
    set text [slurp [file join $datasheetTest::cases figures NAND2_X1.txt]]
    spill $path [string map {"kit_pdp_fj 10.0\n" ""} $text]
    datasheet::readFigures $path NAND2_X1
} -returnCodes error -match glob -result {*no result kit_pdp_fj}

test datasheet-4.4 {the index's ratios by hand} -body {
    set cells {NAND2_X1 sky130_fd_sc_hd__nand2_1 DFF_SP18_X1 sky130_fd_sc_hd__dfxtp_1}
    set figures [dict create]
    foreach name {NAND2_X1 DFF_SP18_X1} {
        dict set figures $name [datasheet::readFigures \
            [file join $datasheetTest::cases figures $name.txt] $name]
    }
    set text [datasheet::indexPage $cells $figures $datasheetTest::corner "make datasheets" abc1234]
    # 4.7952 / 3.7536, 2 / 2.5, 100 / 80, 3 / 5, 8 / 10; 21 / 20, 5 / 2,
    # 180 / 300, 27 / 48, 18 / 24
    lmap row [lrange [lindex [datasheet::tables $text] 0 1] 1 end] {lrange $row 1 end}
} -result {{sky130_fd_sc_hd__nand2_1 1.28 0.80 1.25 0.60 0.80} {sky130_fd_sc_hd__dfxtp_1 1.05 2.50 0.60 0.56 0.75}}

test datasheet-4.5 {a kit figure of zero fails the index} -body {
    datasheet::indexPage {INV_X1 sky130_fd_sc_hd__inv_1} {INV_X1 {area_um2 1 kit_area_um2 1
        input_cap_ff 1 kit_input_cap_ff 1 delay_ps 1 kit_delay_ps 1 energy_fj 1 kit_energy_fj 0
        pdp_fj 1 kit_pdp_fj 1}} $datasheetTest::corner "make datasheets" abc1234
} -returnCodes error -result {INV_X1: energy_fj: no ratio of 1 over 0}

test datasheet-4.6 {the index of every figure file is written} -body {
    datasheetTest::index [datasheetTest::figureFolder complete]
} -result {0 {index: wrote build/tests/datasheet/index.rst from 10 figure files}}

test datasheet-4.7 {a missing figure file fails the index} -body {
    set folder [datasheetTest::figureFolder nosp18]
    file delete [file join $folder DFF_SP18_X1.txt]
    datasheetTest::index $folder
} -match glob -result {1 {index: no figure file */DFF_SP18_X1.txt}}

test datasheet-4.8 {a garbled figure file fails the index} -body {
    set folder [datasheetTest::figureFolder garbled]
    file copy -force [file join $datasheetTest::cases garbled.txt] [file join $folder NAND2_X1.txt]
    datasheetTest::index $folder
} -match glob -result {1 {index: */NAND2_X1.txt: line 4 is not 'name value': delay_ps 100.0 ps}}

# pages

test datasheet-5.1 {a page says that it is generated, by what, and names its run} -body {
    set figures [lindex [datasheetTest::measured] 0]
    set summary [lindex [datasheetTest::measured] 1]
    set text [datasheet::gatePage SWITCH KIT $datasheetTest::switchCell $datasheetTest::corner \
        $summary $summary $figures $figures "make datasheets" "abc1234, with uncommitted changes"]
    list [lindex [split $text \n] 0] [string match "*from ``make datasheets`` at tt_025C_1v80\
        (tt, 1.80 V, 25 C), commit abc1234, with uncommitted changes." [string trim [regsub -all {\s+} $text " "]]]
} -result {{.. generated by make datasheets (study/energy/gates.tcl), do not edit} 1}

test datasheet-5.2 {a page equals itself} -body {
    datasheet::compareTables [datasheetTest::page 101.6 3.57] [datasheetTest::page 101.6 3.57]
} -result {}

test datasheet-5.3 {0.4 % off passes and 0.6 % off fails} -body {
    list [datasheet::compareTables [datasheetTest::page 101.6 3.57] [datasheetTest::page 102.0 3.57]] \
        [datasheet::compareTables [datasheetTest::page 101.6 3.57] [datasheetTest::page 102.2 3.57]]
} -result {{} {{Figures, Delay (ps): 101.6 committed, 102.2 fresh}}}

test datasheet-5.4 {one unit of the last digit passes and two fail} -body {
    list [datasheet::compareTables [datasheetTest::page 101.6 0.12] [datasheetTest::page 101.6 0.13]] \
        [datasheet::compareTables [datasheetTest::page 101.6 0.12] [datasheetTest::page 101.6 0.14]]
} -result {{} {{Figures, Energy (fJ): 0.12 committed, 0.14 fresh}}}

test datasheet-5.5 {a missing row fails} -body {
    set fresh [join [lrange [split [datasheetTest::page 101.6 3.57] \n] 0 end-4] \n]
    datasheet::compareTables [datasheetTest::page 101.6 3.57] $fresh
} -result {{table 'Figures' has 3 rows, the fresh one 2}}

test datasheet-5.6 {a changed word fails} -body {
    datasheet::compareTables [datasheetTest::page 101.6 3.57] \
        [string map {"Energy (fJ)" "Energy (pJ)"} [datasheetTest::page 101.6 3.57]]
} -result {{Figures, Energy (fJ): '(fJ)' committed, '(pJ)' fresh}}

test datasheet-5.7 {a committed page without a table fails} -body {
    datasheet::compareTables "Title\n\nNo table.\n" [datasheetTest::page 101.6 3.57]
} -result {{the committed page has no table}}

# tie cells

test datasheet-6.1 {drop at 10 uA through 5 kohm is 50 mV on HI and through 10 kohm 100 mV on LO} -body {
    set figures [datasheet::tieMeasure TIES $datasheetTest::tieCell [datasheetTest::tieSession] 1.8]
    list [datasheetTest::near [dict get $figures drop_mv HI] 50.0 0.01] \
        [datasheetTest::near [dict get $figures drop_mv LO] 100.0 0.01]
} -result {ok ok}

test datasheet-6.2 {leakage through 1.8 Mohm across 1.8 V is 1 uA} -body {
    set figures [datasheet::tieMeasure TIES $datasheetTest::tieCell [datasheetTest::tieSession] 1.8]
    datasheetTest::near [dict get $figures leakage_pa] 1e6 0.01
} -result ok

test datasheet-6.3 {a missing tie result fails} -body {
    datasheet::tieMeasure TIES $datasheetTest::tieCell \
        [datasheetTest::tieAltered tiemissing loaded:LO* ""] 1.8
} -returnCodes error -match glob -result {*: no result loaded:LO}

test datasheet-6.4 {a garbled tie result fails} -body {
    datasheet::tieMeasure TIES $datasheetTest::tieCell \
        [datasheetTest::tieAltered tiegarbled leakage* "leakage 1.0e-6A"] 1.8
} -returnCodes error -match glob -result {*has no number: leakage 1.0e-6A}

test datasheet-6.5 {tie results cut short, or none, fail} -body {
    list [catch {datasheet::tieMeasure TIES $datasheetTest::tieCell \
            [datasheetTest::tieAltered tieshort "end TIES" ""] 1.8} message] \
        [string match "*results stop before 'end TIES'" $message] \
        [catch {datasheet::tieMeasure TIES $datasheetTest::tieCell \
            [file join $datasheetTest::build nowhere] 1.8} message] \
        [string match "no results in *" $message]
} -result {1 1 1 1}

test datasheet-6.6 {an unloaded output 2.1 % of the supply off its rail is refused, 1.9 % is not} -body {
    list [catch {datasheet::tieFigures TIES [datasheetTest::tieValues {unloaded:HI -0.0378}] \
            $datasheetTest::tieCell 1.8} message] $message \
        [catch {datasheet::tieFigures TIES [datasheetTest::tieValues {unloaded:LO 0.0378}] \
            $datasheetTest::tieCell 1.8}] \
        [catch {datasheet::tieFigures TIES [datasheetTest::tieValues {unloaded:HI -0.0342
            unloaded:LO 0.0342}] $datasheetTest::tieCell 1.8}]
} -result {1 {HI of TIES is -0.0378 V from its rail of 1.8 V unloaded} 1 0}

test datasheet-6.7 {an output beyond its rail under load is refused, one at its rail is not} -body {
    list [catch {datasheet::tieFigures TIES [datasheetTest::tieValues {loaded:HI 0.0001}] \
            $datasheetTest::tieCell 1.8} message] $message \
        [catch {datasheet::tieFigures TIES [datasheetTest::tieValues {loaded:LO -0.0001}] \
            $datasheetTest::tieCell 1.8}] \
        [dict get [datasheet::tieFigures TIES [datasheetTest::tieValues {loaded:HI 0.0 loaded:LO 0.0}] \
            $datasheetTest::tieCell 1.8] drop_mv]
} -result {1 {HI of TIES moves 0.1 mV beyond its rail under load, so the load current has the wrong sense} 1 {HI 0.0 LO 0.0}}

test datasheet-6.8 {the drop is taken from each output's own rail} -body {
    set figures [datasheet::tieFigures TIES [datasheetTest::tieValues {loaded:HI -0.05 loaded:LO 0.02}] \
        $datasheetTest::tieCell 1.8]
    list [format %.1f [dict get $figures drop_mv HI]] [format %.1f [dict get $figures drop_mv LO]]
} -result {50.0 20.0}

test datasheet-6.9 {an output that ties to no rail has no tie testbench} -body {
    datasheet::tieDeck TIES {inputs {} outputs {Y {function "!A"}}} $datasheetTest::corner \
        ties.spice {HI LO VGND VNB VPB VPWR} ""
} -returnCodes error -result {output Y of TIES is no tie, its function is '!A'}

test datasheet-6.10 {a ratio where both values are above zero, else both values, in both orders} -body {
    list [datasheet::tieRatio 8.0 0.04 mV] [datasheet::tieRatio 0.04 8.0 mV] \
        [datasheet::tieRatio 0.002 0 pA] [datasheet::tieRatio 0 0.002 pA] \
        [datasheet::tieRatio -0.001 0.01 pA] [datasheet::tieRatio 0.01 -0.001 pA]
} -result {200.00 0.01 {0.002 / 0 pA} {0 / 0.002 pA} {-0.001 / 0.01 pA} {0.01 / -0.001 pA}}

test datasheet-6.11 {a tie page says that it is generated, by what, and names its run at both corners} -body {
    set corners [list $datasheetTest::corner {name ss_100C_1v60 process ss vdd 1.6 temp 100}]
    set summary {area_um2 3.1968 leakage_pa:tt_025C_1v80 0.002 drop_mv:tt_025C_1v80 8.0
        leakage_pa:ss_100C_1v60 0.05 drop_mv:ss_100C_1v60 12.0}
    set kitSummary {area_um2 3.7536 leakage_pa:tt_025C_1v80 0 drop_mv:tt_025C_1v80 0.04
        leakage_pa:ss_100C_1v60 0.01 drop_mv:ss_100C_1v60 0.05}
    set text [datasheet::tiePage TIEHI_X1 KIT [dict get $datasheetTest::cells TIEHI_X1] $corners \
        $summary $kitSummary "make datasheets" abc1234]
    list [lindex [split $text \n] 0] [string match "*from ``make datasheets`` at tt_025C_1v80 (tt,\
        1.80 V, 25 C) and ss_100C_1v60 (ss, 1.60 V, 100 C), commit abc1234." \
        [string trim [regsub -all {\s+} $text " "]]] \
        [lmap row [lrange [lindex [datasheet::tables $text] 1 1] 1 end] {lindex $row end}]
} -result {{.. generated by make datasheets (study/energy/ties.tcl), do not edit} 1 {0.85 none 200.00 5.00 240.00}}

test datasheet-6.12 {a tie figure file reads back} -body {
    set path [file join $datasheetTest::build tieroundtrip TIELO_X1.txt]
    spill $path [datasheet::tieFigureText TIELO_X1 {area_um2 3.1968 leakage_pa:tt_025C_1v80 1.5e-07
        drop_mv:tt_025C_1v80 10.0 leakage_pa:ss_100C_1v60 2e-05 drop_mv:ss_100C_1v60 15.0} \
        {area_um2 3.7536 leakage_pa:tt_025C_1v80 0 drop_mv:tt_025C_1v80 0.05
        leakage_pa:ss_100C_1v60 0 drop_mv:ss_100C_1v60 0.06}]
    set values [datasheet::readFigures $path TIELO_X1 [datasheet::tieFigureKeys]]
    list [dict get $values leakage_pa:tt_025C_1v80] [dict get $values kit_drop_mv:ss_100C_1v60]
} -result {1.5e-07 0.06}

test datasheet-6.13 {a tie figure file without a corner fails} -body {
    set path [file join $datasheetTest::build noss TIEHI_X1.txt]
    set text [slurp [file join $datasheetTest::cases figures TIEHI_X1.txt]]
    spill $path [string map {"kit_drop_mv:ss_100C_1v60 0.05\n" ""} $text]
    datasheet::readFigures $path TIEHI_X1 [datasheet::tieFigureKeys]
} -returnCodes error -match glob -result {*no result kit_drop_mv:ss_100C_1v60}

# gates, ties and kit cells

test datasheet-7.1 {gates and ties of a cell table} -body {
    list [datasheet::gates $datasheetTest::cells] [datasheet::ties $datasheetTest::cells]
} -result {NOR2_X1 {TIEHI_X1 TIELO_X1}}

test datasheet-7.2 {a tie cell is refused as a gate, and a gate as a tie} -body {
    list [catch {datasheet::pick $datasheetTest::cells {NOR2_X1 TIEHI_X1} gate} message] $message \
        [catch {datasheet::pick $datasheetTest::cells {TIELO_X1 NOR2_X1} tie} message] $message \
        [catch {datasheet::pick $datasheetTest::cells {DFF_TG_X1} gate} message] $message
} -result {1 {TIEHI_X1 has no input, so it is no gate; study/energy/ties.tcl writes its datasheet} 1 {NOR2_X1 is no tie of char/cells.tcl} 1 {DFF_TG_X1 is no gate of char/cells.tcl}}

test datasheet-7.3 {the gate script refuses a tie cell} -body {
    list [datasheetTest::script gates.tcl -check TIELO_X1] \
        [datasheetTest::script gates.tcl -cells "NOR2_X1 TIEHI_X1"]
} -result {{1 {gates: TIELO_X1 has no input, so it is no gate; study/energy/ties.tcl writes its datasheet}} {1 {gates: TIEHI_X1 has no input, so it is no gate; study/energy/ties.tcl writes its datasheet}}}

test datasheet-7.4 {the tie script refuses a gate} -body {
    datasheetTest::script ties.tcl -cells NOR2_X1
} -result {1 {ties: NOR2_X1 is no tie of char/cells.tcl}}

test datasheet-7.5 {a kit cell that agrees takes the pins and function of the sutrack cell} -body {
    datasheet::kitCell [datasheetTest::kitLibrary] nokit__nor2_1 NOR2_X1 \
        [dict get $datasheetTest::cells NOR2_X1]
} -result {inputs {A B} outputs {Y {function !(A|B)}}}

test datasheet-7.6 {a kit function that differs in one state fails} -body {
    datasheet::kitCell [datasheetTest::kitLibrary] nokit__nor2_2 NOR2_X1 \
        [dict get $datasheetTest::cells NOR2_X1]
} -returnCodes error -result {nokit__nor2_2 computes Y = (!A&!B) | (A&B) in the kit's Liberty, which is 1 at A&B, where Y = !(A|B) of NOR2_X1 is 0}

test datasheet-7.7 {a kit cell with other inputs fails} -body {
    datasheet::kitCell [datasheetTest::kitLibrary] nokit__nor3_1 NOR2_X1 \
        [dict get $datasheetTest::cells NOR2_X1]
} -returnCodes error -result {nokit__nor3_1 has the inputs {A B C} in the kit's Liberty, NOR2_X1 has {A B}}

test datasheet-7.8 {a kit cell missing from the kit's Liberty fails} -body {
    datasheet::kitCell [datasheetTest::kitLibrary] nokit__nor4_1 NOR2_X1 \
        [dict get $datasheetTest::cells NOR2_X1]
} -returnCodes error -result {the kit's Liberty has 0 cells nokit__nor4_1}

test datasheet-7.9 {a tie takes its pin of the kit's tie cell, and a wrong rail fails} -body {
    list [datasheet::kitCell [datasheetTest::kitLibrary] nokit__conb_1 TIEHI_X1 \
            [dict get $datasheetTest::cells TIEHI_X1]] \
        [catch {datasheet::kitCell [datasheetTest::kitLibrary] nokit__conb_1 TIELO_X1 \
            {inputs {} outputs {LO {function "1"}}}} message] $message \
        [catch {datasheet::kitCell [datasheetTest::kitLibrary] nokit__conb_1 TIEHI_X1 \
            {inputs {} outputs {Z {function "1"}}}} message] $message
} -result {{inputs {} outputs {HI {function 1} LO {function 0}}} 1 {nokit__conb_1 computes LO = 0 in the kit's Liberty, which is 0, where LO = 1 of TIELO_X1 is 1} 1 {nokit__conb_1 has no output Z in the kit's Liberty}}

test datasheet-7.10 {kit cells come from the kitref library where it holds them, else from the Liberty} -body {
    set kitref {nokit__conb_1 {inputs {} outputs {HI {function "1"}}}}
    set kits [datasheet::kitCells $datasheetTest::cells $kitref {NOR2_X1 TIEHI_X1} \
        [file join $datasheetTest::cases kit.lib] nokit__]
    list [dict get $kits NOR2_X1] [dict get $kits TIEHI_X1]
} -result {{nokit__nor2_1 {inputs {A B} outputs {Y {function !(A|B)}}}} {nokit__conb_1 {inputs {} outputs {HI {function "1"}}}}}

test datasheet-7.11 {kit cells without a kit Liberty fail} -body {
    datasheet::kitCells $datasheetTest::cells {} {NOR2_X1} \
        [file join $datasheetTest::cases nowhere.lib] nokit__
} -returnCodes error -match glob -result {cannot read */nowhere.lib}

test datasheet-7.12 {a garbled kit Liberty fails} -body {
    datasheet::kitCells $datasheetTest::cells {} {NOR2_X1} \
        [file join $datasheetTest::cases garbled.txt] nokit__
} -returnCodes error -match glob -result {*garbled.txt: line 1 is not Liberty: cell NAND2_X1}

# the index's tie table and kept rows

test datasheet-8.1 {the tie table by hand, ratios and pairs of values} -body {
    set figures [dict create]
    foreach name {TIEHI_X1 TIELO_X1} {
        dict set figures $name [datasheet::readFigures \
            [file join $datasheetTest::cases figures $name.txt] $name [datasheet::tieFigureKeys]]
    }
    set text [datasheet::indexPage {} $figures $datasheetTest::corner "make datasheets" abc1234 \
        {TIEHI_X1 sky130_fd_sc_hd__conb_1 HI TIELO_X1 sky130_fd_sc_hd__conb_1 LO} \
        [list $datasheetTest::corner {name ss_100C_1v60 process ss vdd 1.6 temp 100}]]
    # 3.1968 / 3.7536; TIEHI_X1 0.05 / 0.01, 8 / 0.04, 12 / 0.05; TIELO_X1
    # 10 / 0.05, 15 / 0.05
    lrange [lindex [datasheet::tables $text] 1 1] 1 end
} -result {{TIEHI_X1 {sky130_fd_sc_hd__conb_1, HI} 0.85 {0.002 / 0 pA} 5.00 200.00 240.00} {TIELO_X1 {sky130_fd_sc_hd__conb_1, LO} 0.85 {0 / 0.001 pA} {-0.001 / 0.01 pA} 200.00 300.00}}

test datasheet-8.2 {the index names the run of every row} -body {
    set earlier [slurp [file join $datasheetTest::cases earlier.rst]]
    set kept [datasheet::keptRows $earlier {INV_X1 DFF_TG_X1 TIEHI_X1}]
    lmap name {INV_X1 DFF_TG_X1 TIEHI_X1} {
        list [dict get $kept $name commit] [lrange [dict get $kept $name row] 2 3]
    }
} -result {{{1111111, with uncommitted changes} {0.85 0.80}} {2222222 {1.36 1.00}} {{1111111, with uncommitted changes} {0.85 {1e-06 / 0 pA}}}}

test datasheet-8.3 {a kept row goes into the index unchanged, with its commit} -body {
    set kept [datasheet::keptRows [slurp [file join $datasheetTest::cases earlier.rst]] {INV_X1 DFF_TG_X1}]
    set figures [dict create NAND2_X1 [datasheet::readFigures \
        [file join $datasheetTest::cases figures NAND2_X1.txt] NAND2_X1]]
    set text [datasheet::indexPage {INV_X1 sky130_fd_sc_hd__inv_1 NAND2_X1 sky130_fd_sc_hd__nand2_1
        DFF_TG_X1 sky130_fd_sc_hd__dfxtp_1} $figures $datasheetTest::corner "make datasheets" \
        abc1234 {} {} $kept]
    list [lmap row [lrange [lindex [datasheet::tables $text] 0 1] 1 end] {lrange $row 0 2}] \
        [string match "*commit abc1234. The rows of INV_X1 are kept from the index of commit\
            1111111, with uncommitted changes. The rows of DFF_TG_X1 are kept from the index of\
            commit 2222222." [string trim [regsub -all {\s+} $text " "]]]
} -result {{{INV_X1 sky130_fd_sc_hd__inv_1 0.85} {NAND2_X1 sky130_fd_sc_hd__nand2_1 1.28} {DFF_TG_X1 sky130_fd_sc_hd__dfxtp_1 1.36}} 1}

test datasheet-8.4 {a kept row of another kit cell fails} -body {
    set kept [datasheet::keptRows [slurp [file join $datasheetTest::cases earlier.rst]] {INV_X1}]
    datasheet::indexPage {INV_X1 sky130_fd_sc_hd__inv_2} {} $datasheetTest::corner \
        "make datasheets" abc1234 {} {} $kept
} -returnCodes error -result {INV_X1: the kept row names sky130_fd_sc_hd__inv_1, the cell table sky130_fd_sc_hd__inv_2}

test datasheet-8.5 {a row missing from the earlier index fails} -body {
    datasheet::keptRows [slurp [file join $datasheetTest::cases earlier.rst]] {NOR2_X1}
} -returnCodes error -result {the earlier index has 0 rows of NOR2_X1}

test datasheet-8.6 {an earlier index without a run fails} -body {
    set text [regsub {The figures come from.*} [slurp [file join $datasheetTest::cases earlier.rst]] ""]
    datasheet::keptRows $text {NAND2_X1}
} -returnCodes error -result {the earlier index names no run}

test datasheet-8.7 {the index script keeps rows of the page that it replaces} -body {
    set folder [datasheetTest::figureFolder kept]
    file delete [file join $folder DFF_TG_X1.txt] [file join $folder INV_X1.txt]
    file copy -force [file join $datasheetTest::cases earlier.rst] [file join $datasheetTest::build index.rst]
    datasheetTest::index $folder -keep "INV_X1 DFF_TG_X1"
} -result {0 {index: wrote build/tests/datasheet/index.rst from 8 figure files and 2 kept rows}}

test datasheet-8.8 {the index script without an earlier page to keep rows from fails} -body {
    set folder [datasheetTest::figureFolder nokept]
    file delete -force [file join $datasheetTest::build index.rst]
    datasheetTest::index $folder -keep INV_X1
} -match glob -result {1 {index: no earlier index */index.rst to keep rows from}}

test datasheet-8.9 {the index script fails without the figure file of a tie} -body {
    set folder [datasheetTest::figureFolder notie]
    file delete [file join $folder TIELO_X1.txt]
    datasheetTest::index $folder
} -match glob -result {1 {index: no figure file */TIELO_X1.txt}}

cleanupTests
