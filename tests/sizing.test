package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] \
    study sizing procs.tcl]

namespace eval sizingTest {
    variable cases [file join [file dirname [file normalize [info script]]] cases sizing]
    variable small [dict replace $::sizing::grid width {first 0.42 last 0.46 step 0.02}]
}

proc sizingTest::load {name} {
    variable cases
    variable small
    set session [sizing::readSession [file join $cases $name]]
    sizing::checkSession $session $small
    return [lsort [dict keys [dict get $session vm]]]
}

proc sizingTest::transfer {name} {
    variable cases
    set channel [open [file join $cases $name]]
    set text [read $channel]
    close $channel
    return [format %.6f [sizing::crossing [sizing::parseTransfer $text]]]
}

# a whole study grid of dummy results, with one value swapped when asked
proc sizingTest::fullGrid {{axis ""} {from ""} {to ""}} {
    set grid $::sizing::grid
    set supply [sizing::points [dict get $grid vdd]]
    if {$axis eq "vdd"} {
        lset supply [sizing::onGrid $from [dict get $grid vdd]] $to
    }
    set values [lrepeat [llength $supply] 0.5]
    set sessions {}
    foreach temp [sizing::points [dict get $grid temp]] {
        if {$axis eq "temp" && $temp == $from} {
            set temp $to
        }
        set vm [dict create]
        foreach width [sizing::points [dict get $grid width]] {
            if {$axis eq "width" && abs($width - $from) < 1e-9} {
                set width $to
            }
            dict set vm [format %.4f $width] $values
        }
        lappend sessions [dict create temp $temp vdd $supply vm $vm]
    }
    return $sessions
}

# switching threshold from a transfer curve

test sizing-1.1 {crossing of a piecewise-linear curve between samples} -body {
    format %.6f [sizing::crossing {{0 1.6} {0.6 1.4} {1.0 0.2} {1.6 0}}]
} -result 0.800000

test sizing-1.2 {crossing on a sample point} -body {
    format %.6f [sizing::crossing {{0 1.6} {0.4 1.2} {0.8 0.8} {1.2 0.4} {1.6 0}}]
} -result 0.800000

test sizing-1.3 {crossing read from a result file} -body {
    sizingTest::transfer transfer.txt
} -result 0.800000

test sizing-1.4 {curve that never meets vout = vin fails} -body {
    sizing::crossing {{0 1.6} {0.6 1.5} {1.0 1.2}}
} -returnCodes error -result {the curve crosses vout = vin 0 times}

test sizing-1.5 {falling vin fails} -body {
    sizing::crossing {{0 1.6} {1.0 0.2} {0.6 1.4} {1.6 0}}
} -returnCodes error -match glob -result {vin does not rise*}

test sizing-1.6 {garbled point fails} -body {
    sizing::crossing {{0 1.6} {0.6 1.4x} {1.0 0.2}}
} -returnCodes error -match glob -result {unparsable value*}

test sizing-1.7 {single point fails} -body {
    sizing::crossing {{0.8 0.8}}
} -returnCodes error -match glob -result {*at least two points}

test sizing-1.8 {transfer file without vout fails} -body {
    sizingTest::transfer transfer-novout.txt
} -returnCodes error -result {no vout line}

# least figure of merit

test sizing-2.1 {least first} -body {
    sizing::least {{0.62 0.0439 0.0283 0.1288} {0.64 0.0436 0.0285 0.1290}}
} -result {0.62 0.0439 0.0283 0.1288}

test sizing-2.2 {least last} -body {
    sizing::least {{0.64 0.0436 0.0285 0.1290} {0.62 0.0439 0.0283 0.1288}}
} -result {0.62 0.0439 0.0283 0.1288}

test sizing-2.3 {least between greater values} -body {
    sizing::least {{0.60 0 0 0.1290} {0.62 0 0 0.1288} {0.64 0 0 0.1289}}
} -result {0.62 0 0 0.1288}

test sizing-2.4 {no rows fails} -body {
    sizing::least {}
} -returnCodes error -result {no rows}

# figure of merit

test sizing-3.1 {mean, population sigma and FoM} -body {
    lmap value [sizing::fom {2 4 4 4 5 5 7 9}] {format %.6f $value}
} -result {5.000000 2.000000 11.000000}

test sizing-3.2 {bias over supply and temperature} -body {
    set sessions [list \
        [dict create temp -40 vdd {1.0 1.2 1.4 1.6} vm {0.4200 {0.52 0.64 0.66 0.84}}] \
        [dict create temp 125 vdd {1.0 1.2 1.4 1.6} vm {0.4200 {0.45 0.65 0.63 0.89}}]]
    lmap value [lindex [sizing::table $sessions] 0] {format %.6f $value}
} -result {0.420000 0.050000 0.020000 0.110000}

test sizing-3.3 {no values fails} -body {
    sizing::fom {}
} -returnCodes error -result {no values}

# result files

test sizing-4.1 {complete result file} -body {
    sizingTest::load good.txt
} -result {0.4200 0.4400 0.4600}

test sizing-4.2 {garbled value fails} -body {
    sizingTest::load garbled.txt
} -returnCodes error -match glob -result {*unparsable value '0.35x634'*}

test sizing-4.3 {quoted echo line fails} -body {
    sizingTest::load quoted.txt
} -returnCodes error -match glob -result {*line 4 unparsable*}

test sizing-4.4 {missing width line fails} -body {
    sizingTest::load missing.txt
} -returnCodes error -result {widths missing at 20 C: 0.44}

test sizing-4.5 {repeated width line fails} -body {
    sizingTest::load repeated.txt
} -returnCodes error -match glob -result {*line 5 repeats width 0.44}

test sizing-4.6 {line of 29 points fails} -body {
    sizingTest::load short.txt
} -returnCodes error -match glob -result {*width 0.4400 has 29 points, the supply has 30}

test sizing-4.7 {missing supply line fails} -body {
    sizingTest::load nosupply.txt
} -returnCodes error -match glob -result {*no vdd line}

test sizing-4.8 {missing file fails} -body {
    sizingTest::load absent.txt
} -returnCodes error -match glob -result {couldn't open*}

# grid bounds

test sizing-5.1 {width bounds} -body {
    set axis [dict get $sizing::grid width]
    list [sizing::onGrid 0.42 $axis] [sizing::onGrid 3.0 $axis] \
        [catch {sizing::onGrid 0.40 $axis}] [catch {sizing::onGrid 3.02 $axis}]
} -result {0 129 1 1}

test sizing-5.2 {supply bounds} -body {
    set axis [dict get $sizing::grid vdd]
    list [sizing::onGrid 0.5 $axis] [sizing::onGrid 1.95 $axis] \
        [catch {sizing::onGrid 0.45 $axis}] [catch {sizing::onGrid 2.00 $axis}]
} -result {0 29 1 1}

test sizing-5.3 {temperature bounds} -body {
    set axis [dict get $sizing::grid temp]
    list [sizing::onGrid -40 $axis] [sizing::onGrid 125 $axis] \
        [catch {sizing::onGrid -55 $axis}] [catch {sizing::onGrid 140 $axis}]
} -result {0 11 1 1}

test sizing-5.4 {value between grid points fails} -body {
    sizing::onGrid 0.43 [dict get $sizing::grid width]
} -returnCodes error -match glob -result {0.43 is not on the grid*}

test sizing-5.5 {whole grid with its exact bounds} -body {
    sizing::checkGrid [sizingTest::fullGrid] $sizing::grid
} -result {}

test sizing-5.6 {width 0.40 in place of 0.42 fails} -body {
    sizing::checkGrid [sizingTest::fullGrid width 0.42 0.40] $sizing::grid
} -returnCodes error -match glob -result {0.4000 is not on the grid*}

test sizing-5.7 {width 3.02 in place of 3.00 fails} -body {
    sizing::checkGrid [sizingTest::fullGrid width 3.0 3.02] $sizing::grid
} -returnCodes error -match glob -result {3.0200 is not on the grid*}

test sizing-5.8 {supply 0.45 V in place of 0.50 V fails} -body {
    sizing::checkGrid [sizingTest::fullGrid vdd 0.5 0.45] $sizing::grid
} -returnCodes error -match glob -result {0.45 is not on the grid*}

test sizing-5.9 {supply 2.00 V in place of 1.95 V fails} -body {
    sizing::checkGrid [sizingTest::fullGrid vdd 1.95 2.00] $sizing::grid
} -returnCodes error -match glob -result {2.00 is not on the grid*}

test sizing-5.10 {temperature -55 C in place of -40 C fails} -body {
    sizing::checkGrid [sizingTest::fullGrid temp -40 -55] $sizing::grid
} -returnCodes error -match glob -result {-55 is not on the grid*}

test sizing-5.11 {temperature 140 C in place of 125 C fails} -body {
    sizing::checkGrid [sizingTest::fullGrid temp 125 140] $sizing::grid
} -returnCodes error -match glob -result {140 is not on the grid*}

test sizing-5.12 {missing temperature fails} -body {
    sizing::checkGrid [lrange [sizingTest::fullGrid] 1 end] $sizing::grid
} -returnCodes error -result {11 temperatures, the grid has 12}

test sizing-5.13 {repeated temperature fails} -body {
    set sessions [sizingTest::fullGrid]
    sizing::checkGrid [lreplace $sessions 1 1 [lindex $sessions 0]] $sizing::grid
} -returnCodes error -result {temperature -40 appears twice}

# race summary

proc sizingTest::race {name} {
    variable cases
    set channel [open [file join $cases $name]]
    set text [read $channel]
    close $channel
    return [sizing::parseRace $text]
}

test sizing-6.1 {race summary with the drawn row first} -body {
    set race [sizingTest::race race-good.txt]
    list [dict get $race edge] [dict get $race width] [lmap row [dict get $race rows] {lindex $row 0}]
} -result {1.5 2.52 {drawn 1.44}}

test sizing-6.2 {race summary without the clock edge fails} -body {
    sizingTest::race race-noedge.txt
} -returnCodes error -result {no edge in the race summary}

test sizing-6.3 {garbled race summary fails} -body {
    sizingTest::race race-garbled.txt
} -returnCodes error -match glob -result {unparsable race line: drawn*}

cleanupTests
