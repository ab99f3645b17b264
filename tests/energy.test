package require tcltest 2.5
namespace import ::tcltest::*

namespace eval energyTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases energy]
    variable build [file join $root build tests energy]
    variable corner {name tt_025C_1v80 process tt vdd 1.8 temp 25}
    variable switchCell {inputs {A} outputs {Y {function "!A"}}}
    variable inverterCell {inputs {A} outputs {Y {function "!A"}}}
    variable nandCell {inputs {A B} outputs {Y {function "!(A&B)"}}}
    variable aoiCell {inputs {A1 A2 B1} outputs {Y {function "!((A1&A2)|B1)"}}}
    variable switchRun ""
    variable nandRun ""
}
source [file join $energyTest::root flow files.tcl]
source [file join $energyTest::root char procs.tcl]
source [file join $energyTest::root char liberty.tcl]
source [file join $energyTest::root char constraints.tcl]
source [file join $energyTest::root study sizing raceprocs.tcl]
source [file join $energyTest::root study energy datasheet.tcl]
source [file join $energyTest::root study energy libcheck.tcl]

proc energyTest::library {path} {
    variable corner
    return [libcheck::readLibrary $path $corner {SWITCH INV_X1 NAND2_X1}]
}

# the windows of the judged rows at the Liberty's load and max_capacitance
proc energyTest::windows {load tables} {
    set windows [dict create]
    foreach row $libcheck::rows {
        dict set windows $row [libcheck::window [lindex [char::transitions] $row] $load \
            [dict get $tables max_capacitance]]
    }
    return $windows
}

# SWITCH into four stand-in INV_X1 inputs with no device models, run once;
# returns the energies and the judged outcomes against the stand-in Liberty
proc energyTest::switchRun {} {
    variable switchRun
    variable cases
    variable build
    variable corner
    variable switchCell
    if {$switchRun eq ""} {
        set library [library [file join $cases switch.lib]]
        set load [libcheck::inverterLoad $library]
        set tables [libcheck::energyTables $library SWITCH $switchCell]
        set windows [windows $load $tables]
        set netlist [file join $cases switch.spice]
        set inverter [file join $cases inverter.spice]
        set folder [file join $build SWITCH]
        file delete -force $folder
        spill [file join $folder deck.spice] [libcheck::energyDeck SWITCH $switchCell $corner $netlist \
            [char::subcktPorts [slurp $netlist] SWITCH] $inverter \
            [char::subcktPorts [slurp $inverter] INV_X1] "" $windows]
        race::runAll [list $folder] 1
        set values [libcheck::readEnergy [file join $folder result.txt] SWITCH $switchCell]
        set energies [libcheck::simulatedEnergies $values $switchCell 1.8 $windows]
        set switchRun [list $energies \
            [libcheck::judgeEnergy SWITCH $switchCell $corner $tables $load $energies] $folder]
    }
    return $switchRun
}

# a copy of the committed tt Liberty, with a planted bug where one is named
proc energyTest::copy {name {bug ""}} {
    variable root
    variable cases
    variable build
    set path [file join $build $name sutrack__tt_025C_1v80.lib]
    file delete -force [file dirname $path]
    file mkdir [file dirname $path]
    file copy [file join $root lib sutrack__tt_025C_1v80.lib] $path
    if {$bug ne ""} {
        exec tclsh [file join $cases $bug] $path
    }
    return $path
}

# check_energy on NAND2_X1 at tt with pin B's fall_power scaled by 1.5, run
# once; returns its exit status, its output and its session folder
proc energyTest::nandRun {} {
    variable nandRun
    variable root
    variable build
    if {$nandRun eq ""} {
        set path [copy scaled nand2_b_fall_scaled.tcl]
        set status [catch {exec tclsh [file join $root study energy check_energy.tcl] \
            -cells NAND2_X1 -corners tt_025C_1v80 -lib [file dirname $path] \
            -build [file join $build session] 2>@1} output]
        set nandRun [list $status $output [file join $build session tt_025C_1v80 NAND2_X1]]
    }
    return $nandRun
}

# pass or fail of NAND2_X1's edges at 0.0531 ns in a Liberty, on the
# session of nandRun: A rise, A fall, B rise, B fall
proc energyTest::nandVerdicts {path} {
    variable corner
    variable nandCell
    set library [library $path]
    set load [libcheck::inverterLoad $library]
    set tables [libcheck::energyTables $library NAND2_X1 $nandCell]
    set windows [windows $load $tables]
    set values [libcheck::readEnergy [file join [lindex [nandRun] 2] result.txt] NAND2_X1 $nandCell]
    set energies [libcheck::simulatedEnergies $values $nandCell 1.8 $windows]
    set verdicts {}
    foreach outcome [libcheck::judgeEnergy NAND2_X1 $nandCell $corner $tables $load $energies] {
        if {[dict get $outcome transition] < 0.1} {
            lappend verdicts [dict get $outcome pass]
        }
    }
    return $verdicts
}

proc energyTest::within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected within $tolerance"
}

# results of a cell with the supply charge from a script of block, row and
# edge, no leakage and every output settled
proc energyTest::synthetic {cell script} {
    set values [dict create]
    for {set block 0} {$block < [llength [char::blocks $cell]]} {incr block} {
        foreach row $libcheck::rows {
            foreach edge {rise fall} {
                dict set values final:$block:$row:$edge [expr {$edge eq "rise" ? 1.8 : 0.0}]
                dict set values start:$block:$row:$edge 0.0
                dict set values supply:$block:$row:$edge \
                    [apply [list {block row edge} $script] $block $row $edge]
            }
        }
    }
    return $values
}

# a Liberty of SWITCH and INV_X1 with one change, as a file
proc energyTest::changed {name from to} {
    variable cases
    variable build
    set text [slurp [file join $cases switch.lib]]
    if {[string first $from $text] < 0} {
        error "no '$from' in switch.lib"
    }
    set path [file join $build $name.lib]
    spill $path [string map [list $from $to] $text]
    return $path
}

# session results with one line replaced, or left out for ""
proc energyTest::alteredResults {name pattern replacement} {
    variable build
    set lines [split [slurp [file join [lindex [switchRun] 2] result.txt]] \n]
    set index [lsearch -glob $lines $pattern]
    if {$index < 0} {
        error "no line $pattern"
    }
    if {$replacement eq ""} {
        set lines [lreplace $lines $index $index]
    } else {
        set lines [lreplace $lines $index $index $replacement]
    }
    set path [file join $build $name result.txt]
    spill $path [join $lines \n]
    return $path
}

# a known capacitor against C V^2 by hand: a rising output charges the 10 fF
# of four stand-in inputs from VPWR, 32.4 fJ, and a falling output charges
# the 20 fF node of SWITCH from VPWR, 64.8 fJ

test energy-1.1 {VPWR energy of each edge is C V^2, at both transitions} -body {
    set energies [lindex [energyTest::switchRun] 0]
    list [energyTest::within [dict get $energies A:rise:2] 32.4 0.32] \
        [energyTest::within [dict get $energies A:rise:6] 32.4 0.32] \
        [energyTest::within [dict get $energies A:fall:2] 64.8 0.65] \
        [energyTest::within [dict get $energies A:fall:6] 64.8 0.65]
} -result {ok ok ok ok}

test energy-1.2 {the Liberty side adds the load's C V^2 to rise_power only} -body {
    lmap outcome [lindex [energyTest::switchRun] 1] {
        list [dict get $outcome edge] [format %.2f [dict get $outcome liberty]] [dict get $outcome pass]
    }
} -result {{rise 32.40 1} {rise 32.40 1} {fall 64.80 1} {fall 64.80 1}}

test energy-1.3 {an edge line names cell, pin, edge, transition and corner} -body {
    libcheck::energyLine [lindex [lindex [energyTest::switchRun] 1] 2]
} -match regexp -result {^SWITCH +A +fall 0\.0531 ns tt_025C_1v80 +simulated +64\.[78]\d\d fJ  Liberty +64\.800 fJ  limit +6\.4\d\d fJ  pass$}

# limits

test energy-2.1 {10 % of the edge's energy: just inside and just past, above and below} -body {
    lmap liberty {10.99 11.01 9.01 8.99} {lindex [libcheck::energyVerdict 10.0 $liberty] 1}
} -result {1 0 1 0}

test energy-2.2 {the limit of a negative energy is 10 % of its size} -body {
    list [libcheck::energyVerdict -10.0 -10.99] [lindex [libcheck::energyVerdict -10.0 -11.01] 1] \
        [lindex [libcheck::energyVerdict -10.0 -8.99] 1]
} -result {{1.0 1} 0 0}

test energy-2.3 {the 0.05 fJ floor: just inside and just past, above and below} -body {
    lmap liberty {0.249 0.251 0.151 0.149} {lindex [libcheck::energyVerdict 0.2 $liberty] 1}
} -result {1 0 1 0}

test energy-2.4 {the floor holds for a small negative energy, as a falling NAND2_X1 edge has} -body {
    lmap liberty {-0.369 -0.371 -0.271 -0.269} {lindex [libcheck::energyVerdict -0.32 $liberty] 1}
} -result {1 0 1 0}

test energy-2.5 {the larger of floor and share sets the limit, either way round} -body {
    list [format %.3f [lindex [libcheck::energyVerdict 0.4 0.4] 0]] \
        [format %.3f [lindex [libcheck::energyVerdict -0.6 -0.6] 0]]
} -result {0.050 0.060}

# simulated energies

test energy-3.1 {an arc's energy is the mean over its side states, in either order} -body {
    # B1 of AOI21 runs as blocks 2, 3 and 4; 1.8, 3.6 and 9 fJ on a falling output
    set first [libcheck::simulatedEnergies [energyTest::synthetic $energyTest::aoiCell {
        expr {$block == 2 ? -1e-15 : ($block == 3 ? -2e-15 : -5e-15)}
    }] $energyTest::aoiCell 1.8 {2 1e-9 6 1e-9}]
    set second [libcheck::simulatedEnergies [energyTest::synthetic $energyTest::aoiCell {
        expr {$block == 4 ? -1e-15 : ($block == 3 ? -2e-15 : -5e-15)}
    }] $energyTest::aoiCell 1.8 {2 1e-9 6 1e-9}]
    list [format %.2f [dict get $first B1:fall:2]] [format %.2f [dict get $second B1:fall:2]]
} -result {4.80 4.80}

test energy-3.2 {the leakage of each edge's end state is taken off over its window} -body {
    # Y falls into A high, where the run of the rising Y starts at 2 uA, and
    # rises into A low at 1 uA
    set values [energyTest::synthetic $energyTest::inverterCell {expr {-10e-15 / 1.8}}]
    foreach row {2 6} {
        dict set values start:0:$row:rise -2e-6
        dict set values start:0:$row:fall -1e-6
    }
    set energies [libcheck::simulatedEnergies $values $energyTest::inverterCell 1.8 {2 1e-9 6 2e-9}]
    lmap key {A:rise:2 A:fall:2 A:rise:6 A:fall:6} {format %.2f [dict get $energies $key]}
} -result {8.20 6.40 6.40 2.80}

test energy-3.3 {an output that has not settled fails} -body {
    set values [energyTest::synthetic $energyTest::inverterCell {expr {-1e-15}}]
    dict set values final:0:6:rise 1.75
    libcheck::simulatedEnergies $values $energyTest::inverterCell 1.8 {2 1e-9 6 1e-9}
} -returnCodes error -result {block 0 (rise, row 6): output ends at 1.75 V, not settled to 1.8 V}

test energy-3.4 {a missing result line fails} -body {
    libcheck::readEnergy [energyTest::alteredResults missing supply:0:6:fall* ""] SWITCH \
        $energyTest::switchCell
} -returnCodes error -result {no result supply:0:6:fall}

test energy-3.5 {a garbled result fails} -body {
    libcheck::readEnergy [energyTest::alteredResults garbled supply:0:2:rise* \
        "supply:0:2:rise -1.8E-1A"] SWITCH $energyTest::switchCell
} -returnCodes error -match glob -result {*has no number: supply:0:2:rise -1.8E-1A}

test energy-3.6 {a session that stopped short fails} -body {
    libcheck::readEnergy [energyTest::alteredResults short "end SWITCH" ""] SWITCH \
        $energyTest::switchCell
} -returnCodes error -result {results stop before 'end SWITCH'}

test energy-3.7 {no result file fails} -body {
    libcheck::readEnergy [file join $energyTest::build nowhere result.txt] SWITCH $energyTest::switchCell
} -returnCodes error -result {no results}

# the Liberty side

test energy-4.1 {the load is four INV_X1 inputs of the Liberty's own} -body {
    libcheck::inverterLoad [energyTest::library [file join $energyTest::cases switch.lib]]
} -result 0.01

test energy-4.2 {a table read at its transition point, between two loads, by hand} -body {
    set table {{0.0531329 1.5} {0.005 0.02} {{0.001 0.004} {0.002 0.008}}}
    # a third of the way from 5 fF to 20 fF: 2 fJ, then 2 fJ and 10 fF * 1.8 V^2
    list [format %.3f [libcheck::libertyEnergy $table 0.0531329 0.01 1.8 fall]] \
        [format %.3f [libcheck::libertyEnergy $table 0.0531329 0.01 1.8 rise]] \
        [format %.3f [libcheck::libertyEnergy $table 1.5 0.01 1.8 fall]]
} -result {2.000 34.400 4.000}

test energy-4.3 {a transition that is no point of the index fails} -body {
    libcheck::libertyEnergy {{0.0531329 1.5} {0.005 0.02} {{0 0} {0 0}}} 0.06 0.01 1.8 fall
} -returnCodes error -result {0.06 ns is no point of the transition index}

test energy-4.4 {no Liberty fails} -body {
    energyTest::library [file join $energyTest::build nowhere.lib]
} -returnCodes error -result {no such file}

test energy-4.5 {a cell missing from the Liberty fails} -body {
    libcheck::energyTables [energyTest::library [file join $energyTest::cases switch.lib]] NAND2_X1 \
        $energyTest::nandCell
} -returnCodes error -result {no cell NAND2_X1}

test energy-4.6 {a missing fall_power table fails} -body {
    set path [energyTest::changed nofall {fall_power ("energy_2x2")} {fall_energy ("energy_2x2")}]
    libcheck::energyTables [energyTest::library $path] SWITCH $energyTest::switchCell
} -returnCodes error -result {SWITCH, A: no fall_power table}

test energy-4.7 {a garbled table value fails} -body {
    set path [energyTest::changed garbled {"0.0648000, 0.0648000");} {"0.0648000, 0.06x8000");}]
    libcheck::energyTables [energyTest::library $path] SWITCH $energyTest::switchCell
} -returnCodes error -result {SWITCH, A: table value '0.06x8000' is no number}

test energy-4.8 {a short table row fails} -body {
    set path [energyTest::changed short {"0.0648000, 0.0648000");} {"0.0648000");}]
    libcheck::energyTables [energyTest::library $path] SWITCH $energyTest::switchCell
} -returnCodes error -result {SWITCH, A: fall_power has a row of 1 values for 2 loads}

test energy-4.9 {an internal_power group with 'when' alone fails} -body {
    set path [energyTest::changed when {related_pin : "A";} "related_pin : \"A\";\n when : \"A\";"]
    libcheck::energyTables [energyTest::library $path] SWITCH $energyTest::switchCell
} -returnCodes error -result {SWITCH has 0 internal_power groups without 'when' from A}

test energy-4.10 {a Liberty of another corner fails} -body {
    libcheck::readLibrary [file join $energyTest::cases switch.lib] \
        {name ss_100C_1v60 process ss vdd 1.6 temp 100} {SWITCH INV_X1}
} -returnCodes error -result {the library has default_operating_conditions tt_025C_1v80, not ss_100C_1v60}

test energy-4.11 {INV_X1 without a capacitance fails} -body {
    set path [energyTest::changed nocap {capacitance : 0.0025000;} ""]
    libcheck::inverterLoad [energyTest::library $path]
} -returnCodes error -result {pin A has no capacitance}

# planted bugs in copies of the committed tt Liberty, judged on NAND2_X1 at
# 0.0531 ns: A rise, A fall, B rise, B fall

test energy-5.1 {the check exits non-zero on pin B's fall_power scaled by 1.5, and names the edge} -body {
    lassign [energyTest::nandRun] status output
    list $status [regexp -line {^NAND2_X1 +B +fall 0\.0531 ns tt_025C_1v80 .* FAIL$} $output] \
        [regexp -line {^check-energy: 8 edges, } $output]
} -result {1 1 1}

test energy-5.2 {the committed Liberty passes every NAND2_X1 edge at 0.0531 ns} -body {
    energyTest::nandVerdicts [energyTest::copy committed]
} -result {1 1 1 1}

test energy-5.3 {pin B's fall_power scaled by 1.5 fails} -body {
    energyTest::nandVerdicts [energyTest::copy scaled nand2_b_fall_scaled.tcl]
} -result {1 1 1 0}

test energy-5.4 {pin A's fall_power doubled fails} -body {
    energyTest::nandVerdicts [energyTest::copy doubled nand2_a_fall_doubled.tcl]
} -result {1 0 1 1}

test energy-5.5 {pin B's rise_power and fall_power swapped fail both edges} -body {
    energyTest::nandVerdicts [energyTest::copy swapped nand2_b_swapped.tcl]
} -result {1 1 0 0}

# the command

test energy-6.1 {no Liberty in the folder fails the run} -body {
    set status [catch {exec tclsh [file join $energyTest::root study energy check_energy.tcl] \
        -cells NAND2_X1 -corners tt_025C_1v80 -lib [file join $energyTest::build empty] \
        -build [file join $energyTest::build empty] 2>@1} output]
    set lines [split $output \n]
    list $status [lsearch -inline -glob $lines FAILED:*] [lsearch -inline -glob $lines check-energy:*]
} -match glob -result {1 {FAILED: */sutrack__tt_025C_1v80.lib: no such file} {check-energy: 0 edges, 0 pass, 0 known misses, 2 failed,*}}

test energy-6.2 {an unknown cell fails before any session} -body {
    catch {exec tclsh [file join $energyTest::root study energy check_energy.tcl] -cells NAND3_X1 2>@1} output
    lindex [split $output \n] 0
} -result {check-energy: NAND3_X1 is no gate of char/cells.tcl}

test energy-6.3 {options come in pairs and are known} -body {
    list [catch {libcheck::options {-jobs} {INV_X1} {tt {}} {}} message] $message \
        [catch {libcheck::options {-jobs 0} {INV_X1} {tt {}} {}} message] $message \
        [catch {libcheck::options {-quick 1} {INV_X1} {tt {}} {}} message] $message
} -result {1 {options come in pairs} 1 {-jobs takes a count, not '0'} 1 {no option -quick}}

# pending rows

proc energyTest::outcome {pin edge pass} {
    return [dict create cell NAND2_X1 pin $pin edge $edge transition 1.5 corner tt_025C_1v80 \
        simulated 1.333 liberty 1.193 limit 0.133 pass $pass]
}

test energy-7.1 {an edge is named by cell, pin, edge, transition and corner} -body {
    libcheck::energyName [energyTest::outcome A fall 0]
} -result {NAND2_X1/A/fall/1.5/tt_025C_1v80}

test energy-7.2 {a listed failure is a known miss, an unlisted one fails, a listed pass is stale, and a row of another corner is left alone} -body {
    set outcomes [list [energyTest::outcome A fall 0] [energyTest::outcome B fall 0] \
        [energyTest::outcome A rise 1]]
    set pending [join {
        "energy:NAND2_X1/A/fall/1.5/tt_025C_1v80  reason"
        "energy:NAND2_X1/A/rise/1.5/tt_025C_1v80  reason"
        "energy:NAND2_X1/A/fall/1.5/ss_100C_1v60  reason"
    } \n]
    lassign [libcheck::energyMisses $outcomes $pending] misses failures stale
    list [lmap outcome $misses {libcheck::energyName $outcome}] \
        [lmap outcome $failures {libcheck::energyName $outcome}] $stale
} -result {NAND2_X1/A/fall/1.5/tt_025C_1v80 NAND2_X1/B/fall/1.5/tt_025C_1v80 {{signoff/pending lists energy:NAND2_X1/A/rise/1.5/tt_025C_1v80, which passes}}}

test energy-7.3 {a listed edge of a judged cell and corner that the run does not have is stale} -body {
    set pending "energy:NAND2_X1/C/fall/1.5/tt_025C_1v80  reason"
    lindex [libcheck::energyMisses [list [energyTest::outcome A fall 1]] $pending] 2
} -result {{signoff/pending lists energy:NAND2_X1/C/fall/1.5/tt_025C_1v80, which does not exist}}

cleanupTests
