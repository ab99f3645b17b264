package require tcltest 2.5
namespace import ::tcltest::*

namespace eval capacitanceTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases capacitance]
    variable standIns [file join $root tests cases energy]
    variable build [file join $root build tests capacitance]
    variable corner {name tt_025C_1v80 process tt vdd 1.8 temp 25}
    variable ss {name ss_100C_1v60 process ss vdd 1.6 temp 100}
    variable switchCell {inputs {A} outputs {Y {function "!A"}}}
    variable nandCell {inputs {A B} outputs {Y {function "!(A&B)"}}}
    variable switchRun ""
    variable nandRun ""
}
source [file join $capacitanceTest::root flow files.tcl]
source [file join $capacitanceTest::root char procs.tcl]
source [file join $capacitanceTest::root char liberty.tcl]
source [file join $capacitanceTest::root char constraints.tcl]
source [file join $capacitanceTest::root study sizing raceprocs.tcl]
source [file join $capacitanceTest::root study energy datasheet.tcl]
source [file join $capacitanceTest::root study energy libcheck.tcl]

# the datasheet testbench on SWITCH, whose pin A is a 2 fF capacitor, driven
# and loaded by stand-in INV_X1 cells with no device models, run once;
# returns its figures and its folder
proc capacitanceTest::switchRun {} {
    variable switchRun
    variable standIns
    variable build
    variable corner
    variable switchCell
    if {$switchRun eq ""} {
        set netlist [file join $standIns switch.spice]
        set inverter [file join $standIns inverter.spice]
        set folder [file join $build SWITCH]
        file delete -force $folder
        spill [file join $folder deck.spice] [datasheet::deck SWITCH $switchCell $corner $netlist \
            [char::subcktPorts [slurp $netlist] SWITCH] $inverter \
            [char::subcktPorts [slurp $inverter] INV_X1] ""]
        race::runAll [list $folder] 1
        set switchRun [list [libcheck::benchCapacitance [file join $folder result.txt] SWITCH \
            $switchCell 1.8] $folder]
    }
    return $switchRun
}

proc capacitanceTest::switchLibrary {{path ""}} {
    variable standIns
    variable corner
    if {$path eq ""} {
        set path [file join $standIns switch.lib]
    }
    return [libcheck::readLibrary $path $corner {SWITCH INV_X1}]
}

# a copy of the committed ss Liberty, with a planted bug where one is named
proc capacitanceTest::copy {name {bug ""}} {
    variable root
    variable cases
    variable build
    set path [file join $build $name sutrack__ss_100C_1v60.lib]
    file delete -force [file dirname $path]
    file mkdir [file dirname $path]
    file copy [file join $root lib sutrack__ss_100C_1v60.lib] $path
    if {$bug ne ""} {
        exec tclsh [file join $cases $bug] $path
    }
    return $path
}

# check_capacitance on NAND2_X1 at ss with pin A's capacitance scaled by
# 0.7, run once; returns its exit status, its output and its session folder
proc capacitanceTest::nandRun {} {
    variable nandRun
    variable root
    variable build
    if {$nandRun eq ""} {
        set path [copy scaled nand2_a_scaled.tcl]
        set status [catch {exec tclsh [file join $root study energy check_capacitance.tcl] \
            -cells NAND2_X1 -corners ss_100C_1v60 -lib [file dirname $path] \
            -build [file join $build session] 2>@1} output]
        set nandRun [list $status $output [file join $build session ss_100C_1v60 NAND2_X1]]
    }
    return $nandRun
}

# outcomes of NAND2_X1's pins in an ss Liberty, on the session of nandRun
proc capacitanceTest::nandOutcomes {path} {
    variable ss
    variable nandCell
    set library [libcheck::readLibrary $path $ss NAND2_X1]
    set figures [libcheck::benchCapacitance [file join [lindex [nandRun] 2] result.txt] NAND2_X1 \
        $nandCell 1.6]
    return [libcheck::judgeCapacitance NAND2_X1 $nandCell $ss $library $figures]
}

proc capacitanceTest::within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected within $tolerance"
}

# the bench's results with one line replaced, or left out for ""
proc capacitanceTest::alteredResults {name pattern replacement} {
    variable build
    set lines [split [slurp [file join [lindex [switchRun] 1] result.txt]] \n]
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

# the stand-in Liberty with the capacitance line of SWITCH pin A replaced,
# or left out for ""
proc capacitanceTest::withCapacitance {name line} {
    variable standIns
    variable build
    set text [slurp [file join $standIns switch.lib]]
    if {![regsub {\n +capacitance : 0\.0020000;} $text [expr {$line eq "" ? "" : "\n$line"}] text]} {
        error "no capacitance of SWITCH in switch.lib"
    }
    set path [file join $build $name.lib]
    spill $path $text
    return $path
}

proc capacitanceTest::verdicts {figures liberty} {
    set library [switchLibrary [withCapacitance liberty$liberty \
        "capacitance : [format %.7f [expr {$liberty / 1000.0}]];"]]
    set outcome [lindex [libcheck::judgeCapacitance SWITCH $capacitanceTest::switchCell \
        $capacitanceTest::corner $library $figures] 0]
    return [list [format %.3f [dict get $outcome bench]] [dict get $outcome pass]]
}

# a known capacitor by the bench's charge over swing

test capacitance-1.1 {a 2 fF capacitor on the pin measures 2 fF on both edges} -body {
    set figures [lindex [capacitanceTest::switchRun] 0]
    list [capacitanceTest::within [dict get $figures A rise] 2.0 0.01] \
        [capacitanceTest::within [dict get $figures A fall] 2.0 0.01]
} -result {ok ok}

test capacitance-1.2 {the stand-in Liberty's 2 fF passes, and the line names pin and corner} -body {
    set outcomes [libcheck::judgeCapacitance SWITCH $capacitanceTest::switchCell \
        $capacitanceTest::corner [capacitanceTest::switchLibrary] [lindex [capacitanceTest::switchRun] 0]]
    list [llength $outcomes] [libcheck::capacitanceLine [lindex $outcomes 0]]
} -match regexp -result {^1 \{SWITCH +A +tt_025C_1v80 bench +2\.0\d\d / +2\.0\d\d fF, larger +2\.0\d\d fF  Liberty +2\.000 fF  limit 0\.100 fF  pass\}$}

# limits

test capacitance-2.1 {5 %: just inside and just past, above and below} -body {
    lmap liberty {2.099 2.101 1.901 1.899} {lindex [libcheck::capacitanceVerdict 2.0 $liberty] 1}
} -result {1 0 1 0}

test capacitance-2.2 {the larger of rise and fall is compared, in either order} -body {
    # 1.85 fF is 7.5 % under 2.0 fF and within 5 % of 1.9 fF
    list [capacitanceTest::verdicts {A {rise 2.0 fall 1.9}} 1.85] \
        [capacitanceTest::verdicts {A {rise 1.9 fall 2.0}} 1.85] \
        [capacitanceTest::verdicts {A {rise 2.0 fall 1.9}} 2.05] \
        [capacitanceTest::verdicts {A {rise 1.9 fall 2.0}} 2.05]
} -result {{2.000 0} {2.000 0} {2.000 1} {2.000 1}}

# missing and garbled input

test capacitance-3.1 {no Liberty fails} -body {
    libcheck::readLibrary [file join $capacitanceTest::build nowhere.lib] $capacitanceTest::corner SWITCH
} -returnCodes error -result {no such file}

test capacitance-3.2 {a pin without capacitance fails} -body {
    set library [capacitanceTest::switchLibrary [capacitanceTest::withCapacitance nocap ""]]
    libcheck::judgeCapacitance SWITCH $capacitanceTest::switchCell $capacitanceTest::corner $library \
        {A {rise 2.0 fall 2.0}}
} -returnCodes error -result {pin A has no capacitance}

test capacitance-3.3 {a garbled capacitance fails} -body {
    set library [capacitanceTest::switchLibrary [capacitanceTest::withCapacitance garbled \
        {capacitance : 0.002O000;}]]
    libcheck::judgeCapacitance SWITCH $capacitanceTest::switchCell $capacitanceTest::corner $library \
        {A {rise 2.0 fall 2.0}}
} -returnCodes error -result {capacitance '0.002O000' of pin A is no number}

test capacitance-3.4 {a cell missing from the Liberty fails} -body {
    libcheck::judgeCapacitance NAND2_X1 $capacitanceTest::nandCell $capacitanceTest::corner \
        [capacitanceTest::switchLibrary] {A {rise 2.0 fall 2.0} B {rise 2.0 fall 2.0}}
} -returnCodes error -result {no cell NAND2_X1}

test capacitance-3.5 {a missing result line fails} -body {
    libcheck::benchCapacitance [capacitanceTest::alteredResults missing pin:0:fall* ""] SWITCH \
        $capacitanceTest::switchCell 1.8
} -returnCodes error -result {no result pin:0:fall}

test capacitance-3.6 {a garbled result fails} -body {
    libcheck::benchCapacitance [capacitanceTest::alteredResults garbled pin:0:rise* \
        "pin:0:rise 3.6E-1S"] SWITCH $capacitanceTest::switchCell 1.8
} -returnCodes error -match glob -result {*has no number: pin:0:rise 3.6E-1S}

test capacitance-3.7 {no result file fails} -body {
    libcheck::benchCapacitance [file join $capacitanceTest::build nowhere result.txt] SWITCH \
        $capacitanceTest::switchCell 1.8
} -returnCodes error -result {no results}

# a planted bug in a copy of the committed ss Liberty

test capacitance-4.1 {the check exits non-zero on pin A scaled by 0.7, and names the pin} -body {
    lassign [capacitanceTest::nandRun] status output
    list $status [regexp -line {^NAND2_X1 +A +ss_100C_1v60 .* FAIL$} $output] \
        [regexp -line {^NAND2_X1 +B +ss_100C_1v60 .* pass$} $output] \
        [regexp -line {^check-capacitance: 2 pins, 1 pass, 1 failed,} $output]
} -result {1 1 1 1}

test capacitance-4.2 {the committed Liberty passes both pins of NAND2_X1 at ss} -body {
    lmap outcome [capacitanceTest::nandOutcomes [capacitanceTest::copy committed]] {dict get $outcome pass}
} -result {1 1}

test capacitance-4.3 {pin A scaled by 0.7 is about 30 % under the bench} -body {
    set outcome [lindex [capacitanceTest::nandOutcomes [capacitanceTest::copy scaled nand2_a_scaled.tcl]] 0]
    list [dict get $outcome pin] [dict get $outcome pass] \
        [format %.1f [expr {100 * (1 - [dict get $outcome liberty] / [dict get $outcome bench])}]]
} -match regexp -result {^A 0 (29|30|31)\.\d$}

cleanupTests
