package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] \
    flow pins.tcl]

namespace eval pinsTest {
    variable here [file dirname [file normalize [info script]]]
    variable cases [file join $here cases pins]
    variable script [file join [file dirname $here] flow check_pins.tcl]
}

proc pinsTest::case {name} {
    variable cases
    return [file join $cases $name]
}

proc pinsTest::lines {names} {
    set macros {}
    foreach name $names {
        lappend macros {*}[pins::readLef [case $name]]
    }
    return [dict get [pins::report $macros] lines]
}

# exit status and output of the checker run as a command
proc pinsTest::run {args} {
    variable script
    set status 0
    if {[catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind pid status
        if {$kind ne "CHILDSTATUS"} {
            error $output
        }
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# mcon square against the pin edge, square of track k = 2 at x = 0.24

test pins-1.1 {a rect exactly the size of the mcon square is a hit} -body {
    pins::hits {{155 840 325 1010}} 480
} -result {{0.24 2}}

test pins-1.2 {left edge 0.005 um inside the square is no hit} -body {
    pins::hits {{160 840 325 1010}} 480
} -result {}

test pins-1.3 {bottom edge 0.005 um inside the square is no hit} -body {
    pins::hits {{155 845 325 1010}} 480
} -result {}

test pins-1.4 {right edge 0.005 um inside the square is no hit} -body {
    pins::hits {{155 840 320 1010}} 480
} -result {}

test pins-1.5 {top edge 0.005 um inside the square is no hit} -body {
    pins::hits {{155 840 325 1005}} 480
} -result {}

# union of rects

test pins-1.6 {two halves split at the site centre cover the square} -body {
    pins::hits {{155 840 240 1010} {240 840 325 1010}} 480
} -result {{0.24 2}}

test pins-1.7 {the same halves in the other order} -body {
    pins::hits {{240 840 325 1010} {155 840 240 1010}} 480
} -result {{0.24 2}}

test pins-1.8 {halves split across the track cover the square, both orders} -body {
    list [pins::hits {{155 840 325 900} {155 900 325 1010}} 480] \
        [pins::hits {{155 900 325 1010} {155 840 325 900}} 480]
} -result {{{0.24 2}} {{0.24 2}}}

test pins-1.9 {a 0.005 um gap between the halves is no hit, both orders} -body {
    list [pins::hits {{155 840 240 1010} {245 840 325 1010}} 480] \
        [pins::hits {{245 840 325 1010} {155 840 240 1010}} 480]
} -result {{} {}}

test pins-1.10 {an L of three rects with one corner open is no hit} -body {
    pins::hits {{155 840 240 1010} {240 840 325 925} {100 900 200 1100}} 480
} -result {}

test pins-1.11 {overlapping rects cover the square} -body {
    pins::hits {{155 800 300 1010} {200 840 325 1100}} 480
} -result {{0.24 2}}

# signal tracks

test pins-1.12 {track k = 0 under the ground rail does not count} -body {
    pins::hits {{155 100 325 270}} 480
} -result {}

test pins-1.13 {track k = 8 under the power rail does not count} -body {
    pins::hits {{155 3060 325 3230}} 480
} -result {}

test pins-1.14 {tracks k = 1 and k = 7 count} -body {
    pins::hits {{155 470 325 640} {155 2690 325 2860}} 480
} -result {{0.24 1} {0.24 7}}

test pins-1.15 {a pin past the cell width has no hit past the last site} -body {
    list [pins::hits {{155 840 1285 1010}} 960] \
        [pins::hits {{155 840 1285 1010}} 1440]
} -result {{{0.24 2} {0.72 2}} {{0.24 2} {0.72 2} {1.20 2}}}

test pins-1.16 {a square between two site centres is no hit} -body {
    pins::hits {{400 840 570 1010}} 960
} -result {}

test pins-1.17 {a site counts while its square ends on the cell edge} -body {
    list [pins::hits {{155 840 325 1010}} 325] [pins::hits {{155 840 325 1010}} 320]
} -result {{{0.24 2}} {}}

# hit count limit

test pins-2.1 {a pin with exactly two hits passes} -body {
    pinsTest::lines two.lef
} -result {{TWO_X1 A hits 2 at 0.24/1 0.24/2} {pin access: 1 pins, 0 failed}}

test pins-2.2 {a pin with exactly one hit fails} -body {
    pinsTest::lines one.lef
} -result {{ONE_X1 A hits 1 at 0.24/1} {FAIL ONE_X1 A has 1 hit points, needs 2} {pin access: 1 pins, 1 failed}}

test pins-2.3 {a pin of two rects counts the squares of their union} -body {
    pinsTest::lines union.lef
} -result {{UNION_X1 A hits 2 at 0.24/1 0.24/2} {pin access: 1 pins, 0 failed}}

test pins-2.4 {the same pin with its rects in the other order} -body {
    pinsTest::lines union-swapped.lef
} -result {{UNION_X1 A hits 2 at 0.24/1 0.24/2} {pin access: 1 pins, 0 failed}}

test pins-2.5 {hits under the rails do not count toward the two} -body {
    pinsTest::lines rails.lef
} -result {{RAILS_X1 A hits 1 at 0.24/1} {FAIL RAILS_X1 A has 1 hit points, needs 2} {RAILS_X1 B hits 1 at 0.72/7} {FAIL RAILS_X1 B has 1 hit points, needs 2} {pin access: 2 pins, 2 failed}}

test pins-2.6 {a tap cell with power pins only passes} -body {
    pinsTest::lines tap.lef
} -result {{pin access: 0 pins, 0 failed}}

test pins-2.7 {a clock pin is checked like a signal pin} -body {
    pinsTest::lines clock.lef
} -result {{CLOCK_X1 CLK hits 1 at 0.24/1} {FAIL CLOCK_X1 CLK has 1 hit points, needs 2} {pin access: 1 pins, 1 failed}}

test pins-2.8 {a signal pin without li1 has no hits and fails} -body {
    set macro [lindex [pins::readLef [pinsTest::case two.lef]] 0]
    dict set macro pins A rects {}
    dict get [pins::report [list $macro]] lines
} -result {{TWO_X1 A hits 0} {FAIL TWO_X1 A has 0 hit points, needs 2} {pin access: 1 pins, 1 failed}}

# row template

test pins-3.1 {a row height of 3.34 um fails} -body {
    pins::readLef [pinsTest::case height.lef]
} -returnCodes error -result {MACRO HEIGHT_X1 is 3.340 um high, the row is 3.33 um}

test pins-3.2 {a width of 1.00 um is not whole sites and fails} -body {
    pins::readLef [pinsTest::case width.lef]
} -returnCodes error -result {MACRO WIDTH_X1 is 1.000 um wide, not a whole number of 0.48 um sites}

test pins-3.3 {height within 0.0005 um of the row passes on both sides} -body {
    pins::checkSize CELL 0.96 3.3304
    pins::checkSize CELL 0.96 3.3296
} -result {}

test pins-3.4 {height just past 0.0005 um above the row fails} -body {
    pins::checkSize CELL 0.96 3.3306
} -returnCodes error -match glob -result {*is 3.3306 um high*}

test pins-3.5 {height just past 0.0005 um below the row fails} -body {
    pins::checkSize CELL 0.96 3.3294
} -returnCodes error -match glob -result {*is 3.3294 um high*}

test pins-3.6 {width within 0.0005 um of whole sites passes on both sides} -body {
    pins::checkSize CELL 0.9604 3.33
    pins::checkSize CELL 0.9596 3.33
} -result {}

test pins-3.7 {width just past 0.0005 um from whole sites fails on both sides} -body {
    list [catch {pins::checkSize CELL 0.9606 3.33}] \
        [catch {pins::checkSize CELL 0.9594 3.33}]
} -result {1 1}

test pins-3.8 {a cell of no width fails} -body {
    pins::checkSize CELL 0.0 3.33
} -returnCodes error -match glob -result {*not a whole number*}

test pins-3.9 {an origin off the cell corner fails} -body {
    pins::readLef [pinsTest::case origin.lef]
} -returnCodes error -match glob -result {MACRO ORIGIN_X1 has ORIGIN 0.240 0.000*}

# reader

test pins-4.1 {a RECT with three numbers fails} -body {
    pins::readLef [pinsTest::case garbled.lef]
} -returnCodes error -match glob -result {*garbled.lef line 17: cannot parse RECT: RECT 0.155 0.470 0.325 ;}

test pins-4.2 {a RECT with a letter in a number fails} -body {
    pins::readLef [pinsTest::case garbled-word.lef]
} -returnCodes error -match glob -result {*garbled-word.lef line 17: cannot parse RECT*}

test pins-4.3 {a missing file fails} -body {
    pins::readLef [pinsTest::case absent.lef]
} -returnCodes error -match glob -result {cannot read *absent.lef}

test pins-4.4 {a file without MACRO fails} -body {
    pins::readLef [pinsTest::case nomacro.lef]
} -returnCodes error -match glob -result {*nomacro.lef holds no MACRO}

test pins-4.5 {a PIN without USE fails} -body {
    pins::readLef [pinsTest::case nouse.lef]
} -returnCodes error -match glob -result {*PIN A of MACRO NOUSE_X1 has no USE}

test pins-4.6 {a MACRO closed by END LIBRARY fails} -body {
    pins::readLef [pinsTest::case unterminated.lef]
} -returnCodes error -match glob -result {*line 42: END LIBRARY inside MACRO OPEN_X1}

test pins-4.7 {a text that ends inside its MACRO fails} -body {
    pins::parseLef "MACRO OPEN_X1\n  SIZE 0.480 BY 3.330 ;\n" text
} -returnCodes error -result {text ends inside MACRO OPEN_X1}

test pins-4.8 {a MACRO without SIZE fails} -body {
    pins::parseLef "MACRO BARE_X1\n  CLASS CORE ;\nEND BARE_X1\n" text
} -returnCodes error -result {MACRO BARE_X1 has no SIZE}

test pins-4.9 {two macros in one text are both read, in their order} -body {
    set first "MACRO A_X1\n  SIZE 0.480 BY 3.330 ;\nEND A_X1\n"
    set second "MACRO B_X1\n  SIZE 0.960 BY 3.330 ;\nEND B_X1\n"
    list [lmap macro [pins::parseLef $first$second text] {dict get $macro name}] \
        [lmap macro [pins::parseLef $second$first text] {dict get $macro name}]
} -result {{A_X1 B_X1} {B_X1 A_X1}}

test pins-4.10 {li1 of a power pin and of OBS is not a signal pin} -body {
    set text "MACRO P_X1\n  SIZE 0.480 BY 3.330 ;\n  PIN VPWR\n    USE POWER ;\n"
    append text "    PORT\n      LAYER li1 ;\n        RECT 0 0 0.48 3.33 ;\n    END\n  END VPWR\n"
    append text "  OBS\n      LAYER li1 ;\n        RECT 0 0 0.48 3.33 ;\n  END\nEND P_X1\n"
    dict get [pins::report [pins::parseLef $text text]] lines
} -result {{pin access: 0 pins, 0 failed}}

test pins-4.11 {met1 of a signal pin gives no hit} -body {
    set text "MACRO M_X1\n  SIZE 0.480 BY 3.330 ;\n  PIN A\n    USE SIGNAL ;\n"
    append text "    PORT\n      LAYER met1 ;\n        RECT 0 0 0.48 3.33 ;\n    END\n  END A\nEND M_X1\n"
    lindex [dict get [pins::report [pins::parseLef $text text]] lines] 0
} -result {M_X1 A hits 0}

# command

test pins-5.1 {the checker passes two hits and exits 0} -body {
    pinsTest::run [pinsTest::case two.lef]
} -result {0 {TWO_X1 A hits 2 at 0.24/1 0.24/2
pin access: 1 pins, 0 failed}}

test pins-5.2 {the checker fails one hit and exits 1} -body {
    pinsTest::run [pinsTest::case two.lef] [pinsTest::case one.lef]
} -result {1 {TWO_X1 A hits 2 at 0.24/1 0.24/2
ONE_X1 A hits 1 at 0.24/1
FAIL ONE_X1 A has 1 hit points, needs 2
pin access: 2 pins, 1 failed}}

test pins-5.3 {the failure counts with the files in the other order} -body {
    lindex [split [lindex [pinsTest::run [pinsTest::case one.lef] \
        [pinsTest::case two.lef]] 1] \n] end
} -result {pin access: 2 pins, 1 failed}

test pins-5.4 {the checker passes a tap cell} -body {
    pinsTest::run [pinsTest::case tap.lef]
} -result {0 {pin access: 0 pins, 0 failed}}

test pins-5.5 {the checker stops on a missing file with exit 2} -body {
    pinsTest::run [pinsTest::case two.lef] [pinsTest::case absent.lef]
} -match glob -result {2 {check_pins: cannot read *absent.lef}}

test pins-5.6 {the checker stops on a garbled RECT with exit 2} -body {
    pinsTest::run [pinsTest::case garbled.lef]
} -match glob -result {2 {check_pins: *cannot parse RECT*}}

test pins-5.7 {the checker stops on a wrong row height with exit 2} -body {
    pinsTest::run [pinsTest::case height.lef]
} -match glob -result {2 {check_pins: *3.340 um high*}}

test pins-5.8 {the checker without files fails} -body {
    pinsTest::run
} -match glob -result {2 {usage:*}}

cleanupTests
