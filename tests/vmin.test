package require tcltest 2.5
namespace import ::tcltest::*

namespace eval vminTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases vmin]
}
source [file join $vminTest::root flow files.tcl]
source [file join $vminTest::root char procs.tcl]
source [file join $vminTest::root char liberty.tcl]
source [file join $vminTest::root study sizing raceprocs.tcl]
source [file join $vminTest::root study vmin procs.tcl]
source [file join $vminTest::root study vmin page.tcl]

# corners of a case file, one line each: 1 pass, 0 fail, . not run, _ below
# the climb's start
proc vminTest::corners {name} {
    set corners [dict create]
    foreach line [split [slurp [file join $vminTest::cases $name.txt]] \n] {
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        lassign $line corner pattern
        if {[string length $pattern] != $vmin::stepCount} {
            error "$name: $corner has [string length $pattern] steps"
        }
        set floor [string length [lindex [regexp -inline {^_*} $pattern] 0]]
        set steps [dict create]
        set index 0
        foreach mark [split $pattern ""] {
            if {$mark in {0 1}} {
                dict set steps $index $mark
            }
            incr index
        }
        dict set corners $corner [dict create floor $floor steps $steps]
    }
    return $corners
}

proc vminTest::label {name} {
    return [vmin::label [vmin::reduce [corners $name]]]
}

# ngspice's lines for runs of DFF_TG_X1 at the given steps, each passing or
# failing by its outcome
proc vminTest::session {plan steps outcomes} {
    set lines [list "cell DFF_TG_X1" "plan $plan"]
    set run 0
    foreach index $steps {
        set supply [vmin::supply $index]
        set pass [lindex $outcomes $index]
        lappend lines "run:$run:step $index" "run:$run:supply $supply"
        set bit 0
        foreach expected $vmin::sequence {
            set value [expr {$expected == $pass ? $supply : 0.0}]
            lappend lines "run:$run:q$bit $value"
            incr bit
        }
        lappend lines "run:$run:ok $pass"
        incr run
    }
    lappend lines "end DFF_TG_X1"
    return "[join $lines \n]\n"
}

# outcome by step from a string of 0 and 1, failing beyond it
proc vminTest::outcomes {pattern} {
    set outcomes [split $pattern ""]
    while {[llength $outcomes] < $vmin::stepCount} {
        lappend outcomes [lindex $outcomes end]
    }
    return $outcomes
}

# reduction

test vmin-1.1 {corners that differ give the lowest step where all pass} -body {
    vminTest::label differ
} -result 0.75

test vmin-1.2 {corners that differ, in the other order} -body {
    vminTest::label differ_reversed
} -result 0.75

test vmin-1.3 {sf passing at 0.80 V and failing at 0.85 V, ss first passing at 0.85 V, gives 0.90 V} -body {
    vminTest::label nonmonotonic_sf
} -result 0.90

test vmin-1.4 {the case of sf and ss, in the other corner order} -body {
    vminTest::label nonmonotonic_sf_reversed
} -result 0.90

test vmin-1.5 {a corner that never captures stars the others' value} -body {
    set result [vmin::reduce [vminTest::corners never]]
    list [vmin::label $result] [dict get $result starred]
} -result {{0.60 *} ss}

test vmin-1.6 {a capture at the first step is 0.30 or less} -body {
    vminTest::label first
} -result {0.30 or less}

test vmin-1.7 {a pass, fail, pass corner marks the point and the climb goes on} -body {
    vminTest::label pass_fail_pass
} -result {0.60 (n)}

test vmin-1.8 {a pass, fail, pass corner, in the other order} -body {
    vminTest::label pass_fail_pass_reversed
} -result {0.60 (n)}

test vmin-1.9 {a missing corner result is run at the step and the two above} -body {
    set result [vmin::reduce [vminTest::corners missing]]
    list [dict get $result value] [dict get $result need]
} -result {{} {tt {9 10 11} ff {9 10 11} sf {9 10 11} fs {9 10 11}}}

test vmin-1.10 {steps below a climb that began with a failure count as failing} -body {
    vminTest::label floor
} -result 0.75

test vmin-1.11 {a corner run twice at one step with two outcomes fails} -body {
    vmin::corner [list \
        [vmin::readSession [vminTest::session {climb 0} {0 1 2 3} [vminTest::outcomes 0111]] DFF_TG_X1] \
        [vmin::readSession [vminTest::session {fixed 2} 2 [vminTest::outcomes 0101]] DFF_TG_X1]]
} -returnCodes error -result {step 2 passes in one run and fails in another}

# climb

test vmin-2.1 {a climb from the lowest step stops after three passes} -body {
    vmin::climb 0 [vminTest::outcomes 000111]
} -result {0 1 2 3 4 5}

test vmin-2.2 {a first step that fails below the answer climbs on from there} -body {
    vmin::climb 4 [vminTest::outcomes 000000111]
} -result {4 5 6 7 8}

test vmin-2.3 {a first step that passes forces the full climb} -body {
    vmin::climb 4 [vminTest::outcomes 0011111]
} -result {4 0 1 2 3 4}

test vmin-2.4 {a pass, fail, pass corner climbs on to three passes} -body {
    vmin::climb 0 [vminTest::outcomes 0010111]
} -result {0 1 2 3 4 5 6}

test vmin-2.5 {a corner that never captures runs to 1.95 V} -body {
    llength [vmin::climb 0 [vminTest::outcomes 0]]
} -result 34

test vmin-2.6 {ngspice climbs by the same rule, and the session is kept as it ends} -body {
    set folder [makeDirectory vmin_climb]
    set outcomes [vminTest::outcomes 0011111]
    set simulation [list "tran 1n 2n" "meas tran supply find v(vpwr) at=1n" \
        "let good = outcome\[\$index\]"]
    set bit 0
    foreach expected $vmin::sequence {
        lappend simulation [expr {$expected ? "let q$bit = good * supply" : "let q$bit = (1 - good) * supply"}]
        incr bit
    }
    lappend simulation {*}[vmin::verdict]
    set control [vmin::control DFF_TG_X1 {climb 4} $simulation [vmin::names DFF_TG_X1]]
    set deck [list "* climb rule" ".param vdd=0.3" "vpwr vpwr 0 {vdd}" "rload vpwr 0 1k" \
        [lindex $control 0] "compose outcome values [join $outcomes]" {*}[lrange $control 1 end] .end]
    spill [file join $folder deck.spice] "[join $deck \n]\n"
    vmin::runAll [list $folder] 1 [dict create $folder DFF_TG_X1]
    set session [vmin::readResult [file join $folder result.txt] DFF_TG_X1]
    list [lmap run [dict get $session runs] {dict get $run step}] [vmin::climb 4 $outcomes]
} -cleanup {
    removeDirectory vmin_climb
} -result {{4 0 1 2 3 4} {4 0 1 2 3 4}}

# session results

test vmin-3.1 {a session of DFF_SP18_X1 reads back} -body {
    set session [vmin::readSession [slurp [file join $vminTest::cases session_sp18.txt]] DFF_SP18_X1]
    list [dict get $session plan] [llength [dict get $session runs]] \
        [vmin::cornerMinimum [vmin::corner [list $session]]]
} -result {{climb 0} 12 9}

test vmin-3.2 {a garbled value fails} -body {
    vmin::readSession [string map {"run:3:q2 " "run:3:q2 x"} \
        [slurp [file join $vminTest::cases session_sp18.txt]]] DFF_SP18_X1
} -returnCodes error -match glob -result {line * has no number: run:3:q2 x*}

test vmin-3.3 {a missing line fails} -body {
    set text [slurp [file join $vminTest::cases session_sp18.txt]]
    vmin::readSession [regsub -line {^run:5:l1min .*\n} $text ""] DFF_SP18_X1
} -returnCodes error -match glob -result {line * gives ok where l1min belongs: run:5:ok *}

test vmin-3.4 {a session cut short fails} -body {
    set text [slurp [file join $vminTest::cases session_sp18.txt]]
    vmin::readSession [string range $text 0 [string first "run:7:step" $text]-1] DFF_SP18_X1
} -returnCodes error -result {results stop before 'end DFF_SP18_X1'}

test vmin-3.5 {a missing result file fails} -body {
    vmin::readResult [file join $vminTest::cases absent result.txt] DFF_SP18_X1
} -returnCodes error -match glob -result {*absent/result.txt is missing}

test vmin-3.6 {a verdict that the values contradict fails} -body {
    vmin::readSession [string map {"run:2:ok 0" "run:2:ok 1"} \
        [slurp [file join $vminTest::cases session_sp18.txt]]] DFF_SP18_X1
} -returnCodes error -match glob -result {line *: ngspice judged step 2 1, the values give 0}

test vmin-3.7 {a run at the wrong supply fails} -body {
    vmin::readSession [string map {"run:4:supply 0.5" "run:4:supply 0.3"} \
        [slurp [file join $vminTest::cases session_sp18.txt]]] DFF_SP18_X1
} -returnCodes error -match glob -result {line *: step 4 ran at 0.3 V, not 0.50 V}

test vmin-3.8 {a climb that goes on from a passing first step fails} -body {
    vmin::readSession [vminTest::session {climb 4} {4 5 6 7} [vminTest::outcomes 0011111]] DFF_TG_X1
} -returnCodes error -result {the climb runs step 5 where the rule gives step 0}

test vmin-3.9 {a climb that stops before three passes fails} -body {
    vmin::readSession [vminTest::session {climb 0} {0 1 2 3} [vminTest::outcomes 0011111]] DFF_TG_X1
} -returnCodes error -result {the climb stops at step 3 before its rule does}

# race cause of a failing step of DFF_SP18_X1

test vmin-4.1 {the capture of 0 over 1 failing alone with l1 below mid-rail is the race} -body {
    vmin::cause {supply 1.0 q0 0.0 q1 1.0 q2 1.0 q3 0.95 q4 0.0 l1min 0.3}
} -result race

test vmin-4.2 {another failing capture, or l1 above mid-rail, is not the race} -body {
    list [vmin::cause {supply 1.0 q0 0.0 q1 0.5 q2 1.0 q3 0.95 q4 0.0 l1min 0.3}] \
        [vmin::cause {supply 1.0 q0 0.0 q1 1.0 q2 1.0 q3 0.95 q4 0.0 l1min 0.6}]
} -result {other other}

# bench

test vmin-5.1 {pwl points lie every 10 ps along each clock edge, and every 5 ps when halved} -body {
    set result {}
    foreach step {0.01 0.005} {
        set points [vmin::edgePoints 100.0 2.5 0 1 $step]
        set times [lmap {time value} $points {string trimright $time n}]
        set widest 0.0
        foreach before [lrange $times 0 end-1] after [lrange $times 1 end] {
            set widest [expr {max($widest, $after - $before)}]
        }
        lappend result [format %.4f $widest] [lindex $points end]
    }
    set result
} -result {0.0100 {{vdd*1}} 0.0050 {{vdd*1}}}

test vmin-5.2 {a port that the bench does not drive fails} -body {
    vmin::instance ".subckt DFF_TG_X1 CLK D Q RESET VGND VNB VPB VPWR\n.ends" DFF_TG_X1
} -returnCodes error -result {DFF_TG_X1 has a port RESET that the bench does not drive}

# a tree of fill folders: each name with its files
proc vminTest::fillTree {folders} {
    set base [makeDirectory vmin-fill]
    file delete -force $base
    dict for {name files} $folders {
        set folder [file join $base DFF_TG_X1 100k tt -40 $name]
        file mkdir $folder
        foreach file $files {
            spill [file join $folder $file] "x\n"
        }
    }
    return $base
}

test vmin-6.1 {only fill sessions with a plan and no result are unfinished} -body {
    set base [vminTest::fillTree {fill-9-10-11 {plan.txt result.txt} fill-12 {plan.txt raw.txt}}]
    lmap folder [vmin::unfinished $base] {file tail $folder}
} -cleanup {
    removeDirectory vmin-fill
} -result {fill-12}

test vmin-6.2 {a fill folder without its plan fails} -body {
    set base [vminTest::fillTree {fill-12 {deck.spice}}]
    vmin::unfinished $base
} -cleanup {
    removeDirectory vmin-fill
} -returnCodes error -match glob -result {*fill-12 has no plan.txt}

# the page's comparison of DFF_SP18_X1 with dfxtp_1

proc vminTest::result {value {starred {}}} {
    return [dict create value $value starred $starred nonmonotonic 0 need {}]
}

test vmin-7.1 {DFF_SP18_X1 below dfxtp_1 is negative, above it positive} -body {
    list [page::difference [vminTest::result 9] [vminTest::result 11]] \
        [page::difference [vminTest::result 11] [vminTest::result 9]] \
        [page::difference [vminTest::result 10] [vminTest::result 10]]
} -result {-100 100 0}

test vmin-7.2 {a starred or missing value gives no difference} -body {
    list [page::difference [vminTest::result 9 ss] [vminTest::result 11]] \
        [page::difference [vminTest::result 9] [vminTest::result ""]]
} -result {{} {}}

# the page's limiting corners and paragraphs

proc vminTest::limiting {name} {
    set corners [vminTest::corners $name]
    return [page::limiting $corners [vmin::reduce $corners]]
}

test vmin-8.1 {the corner that fails under the value sets it, in both corner orders} -body {
    list [vminTest::limiting differ] [vminTest::limiting differ_reversed]
} -result {ss ss}

test vmin-8.2 {a starred corner does not set the value, and a first-step value has none} -body {
    list [vminTest::limiting never] [vminTest::limiting first]
} -result {sf -}

test vmin-8.3 {two corners that fail under the value are both named} -body {
    set corners [vminTest::corners differ]
    dict set corners sf steps 8 0
    page::limiting $corners [vmin::reduce $corners]
} -result {ss sf}

test vmin-8.4 {a paragraph wraps before a word that would pass the width} -body {
    list [wrapLines "aaaa bbbb cc" 9] [wrapLines "aaaa bbbb cc" 12] [wrapLines "" 9]
} -result {{{aaaa bbbb} cc} {{aaaa bbbb cc}} {}}

test vmin-8.5 {a number stays on the line of its unit} -body {
    wrapLines "at 2 MHz and 5 C" 4
} -result {at {2 MHz} and {5 C}}

# the point at 125 C and 2 MHz replayed on the outcomes of a case, with the
# corners in the case's order or reversed: each corner climbs from its start
# in starts (one step for every corner, or a dict by corner), and the steps
# that the reduction still needs are added as the point fills them; the
# answer and the count of runs
proc vminTest::replay {name starts {order forward}} {
    set known [corners $name]
    set names [dict keys $known]
    if {$order eq "reversed"} {
        set names [lreverse $names]
    }
    set outcomes [dict create]
    set sessions [dict create]
    set count 0
    foreach corner $names {
        set row {}
        for {set index 0} {$index < $vmin::stepCount} {incr index} {
            lappend row [vmin::outcome [dict get $known $corner] $index]
        }
        dict set outcomes $corner $row
        set start [expr {[string is integer -strict $starts] ? $starts : [dict get $starts $corner]}]
        if {[catch {vmin::climb $start $row} steps]} {
            error "$name: the climb of $corner from step $start reaches a step without an outcome"
        }
        dict set sessions $corner [list [replaySession $name $corner [list climb $start] $steps $row]]
        incr count [llength $steps]
    }
    for {set round 0} {$round <= $vmin::stepCount} {incr round} {
        set corners [dict map {corner cornerSessions} $sessions {vmin::corner $cornerSessions}]
        set result [vmin::reduce $corners]
        if {[dict size [dict get $result need]] == 0} {
            return [list [vmin::label $result] $count]
        }
        dict for {corner steps} [dict get $result need] {
            dict lappend sessions $corner \
                [replaySession $name $corner [list fixed {*}$steps] $steps [dict get $outcomes $corner]]
            incr count [llength $steps]
        }
    }
    error "$name: the reduction still needs steps"
}

proc vminTest::replaySession {name corner plan steps outcomes} {
    set runs {}
    foreach index $steps {
        set pass [lindex $outcomes $index]
        if {$pass eq ""} {
            error "$name: $corner has no outcome at step $index"
        }
        lappend runs [dict create step $index pass $pass]
    }
    return [dict create plan $plan runs $runs]
}

proc vminTest::pointStarts {column} {
    return [vmin::pointStarts [file join $vminTest::root doc vmin.rst] 120 $column]
}

# the point's climb

test vmin-9.1 {DFF_TG_X1 climbing by the committed 120 C row gives the full climb's answer} -body {
    set starts [vminTest::pointStarts "DFF_TG_X1 2 MHz"]
    list $starts {*}[lmap {from order} [list 0 forward $starts forward $starts reversed] {
        lindex [vminTest::replay point_tg $from $order] 0
    }]
} -result {{tt 0 ff 0 ss 5 sf 0 fs 5} 0.65 0.65 0.65}

test vmin-9.2 {DFF_SP18_X1 climbing by the committed 120 C row gives the full climb's answer} -body {
    set starts [vminTest::pointStarts "DFF_SP18_X1 2 MHz"]
    list $starts {*}[lmap {from order} [list 0 forward $starts forward $starts reversed] {
        lindex [vminTest::replay point_sp18 $from $order] 0
    }]
} -result {{tt 0 ff 0 ss 0 sf 0 fs 6} 0.70 0.70 0.70}

test vmin-9.3 {climbs by the committed 120 C row take fewer runs than climbs from 0.30 V} -body {
    list [lindex [vminTest::replay point_tg 0] 1] \
        [lindex [vminTest::replay point_tg [vminTest::pointStarts "DFF_TG_X1 2 MHz"]] 1] \
        [lindex [vminTest::replay point_sp18 0] 1] \
        [lindex [vminTest::replay point_sp18 [vminTest::pointStarts "DFF_SP18_X1 2 MHz"]] 1]
} -result {44 34 45 39}

test vmin-9.4 {a climb that reaches a step the case does not give fails} -body {
    vminTest::replay point_tg 11
} -returnCodes error -result {point_tg: the climb of tt from step 11 reaches a step without an outcome}

test vmin-9.5 {a start two steps under the answer 5 C colder stops at the lowest step} -body {
    lmap index {0 1 2 3 33} {vmin::startBelow $index}
} -result {0 0 0 1 31}

# the Results table of the page

# the page case with one cell of its first table replaced
proc vminTest::pageWith {temp column text} {
    set lines [split [slurp [file join $vminTest::cases page.rst]] \n]
    set header [lindex $lines [lsearch -glob $lines "Temp (C)*"]]
    set row [lsearch -glob $lines "$temp *"]
    set first [string first $column $header]
    set width [string length $column]
    lset lines $row [string replace [lindex $lines $row] $first [expr {$first + $width - 1}] \
        [format %-*s $width $text]]
    return [makeFile [join $lines \n] vmin-page.rst]
}

proc vminTest::pageMapped {map} {
    return [makeFile [string map $map [slurp [file join $vminTest::cases page.rst]]] vmin-page.rst]
}

test vmin-10.1 {a value is read as its step by row and column} -body {
    set path [file join $vminTest::cases page.rst]
    list [vmin::tableStep $path 120 "DFF_TG_X1 2 MHz"] [vmin::tableStep $path 120 "DFF_SP18_X1 2 MHz"] \
        [vmin::tableStep $path 120 "DFF_TG_X1 100 kHz"] [vmin::tableStep $path 125 "DFF_TG_X1 100 kHz"]
} -result {7 8 6 7}

test vmin-10.2 {a starred, non-monotonic, first or top step is read as its step} -body {
    lmap text {"0.65 *" "0.65 (n)" "0.65 * (n)" "0.30 or less" 1.95} {
        vmin::tableStep [vminTest::pageWith 120 "DFF_TG_X1 2 MHz" $text] 120 "DFF_TG_X1 2 MHz"
    }
} -cleanup {
    removeFile vmin-page.rst
} -result {7 7 7 0 33}

test vmin-10.3 {a missing page fails} -body {
    vmin::tableStep [file join $vminTest::cases absent.rst] 120 "DFF_TG_X1 2 MHz"
} -returnCodes error -match glob -result {cannot read *absent.rst}

test vmin-10.4 {a page without the 120 C row of its first table fails, though the second has one} -body {
    set path [makeFile [regsub -line {^120 .*\n} [slurp [file join $vminTest::cases page.rst]] ""] \
        vmin-page.rst]
    vmin::tableStep $path 120 "DFF_TG_X1 2 MHz"
} -cleanup {
    removeFile vmin-page.rst
} -returnCodes error -match glob -result {*: the Results table has 0 rows for 120 C}

test vmin-10.5 {a page with two 120 C rows fails} -body {
    set text [slurp [file join $vminTest::cases page.rst]]
    regexp -line {^120 .*$} $text line
    vmin::tableStep [vminTest::pageMapped [list $line "$line\n$line"]] 120 "DFF_TG_X1 2 MHz"
} -cleanup {
    removeFile vmin-page.rst
} -returnCodes error -match glob -result {*: the Results table has 2 rows for 120 C}

test vmin-10.6 {a page without the column fails} -body {
    vmin::tableStep [vminTest::pageMapped {"DFF_SP18_X1 2 MHz" "DFF_SP18_X1 4 MHz"}] 120 "DFF_SP18_X1 2 MHz"
} -cleanup {
    removeFile vmin-page.rst
} -returnCodes error -match glob -result {*: the Results table has 0 columns 'DFF_SP18_X1 2 MHz'}

test vmin-10.7 {a garbled value, one off the steps or past either end, or none fails} -body {
    lmap text {0.6x 0.67 0.25 2.00 "0.35 or less" "0.65 **" none ""} {
        set path [vminTest::pageWith 120 "DFF_TG_X1 2 MHz" $text]
        catch {vmin::tableStep $path 120 "DFF_TG_X1 2 MHz"} message
        regsub {^.*?: } $message ""
    }
} -cleanup {
    removeFile vmin-page.rst
} -result {{'DFF_TG_X1 2 MHz' at 120 C is '0.6x', not a supply}\
    {'DFF_TG_X1 2 MHz' at 120 C is '0.67', not a supply step}\
    {'DFF_TG_X1 2 MHz' at 120 C is '0.25', not a supply step}\
    {'DFF_TG_X1 2 MHz' at 120 C is '2.00', not a supply step}\
    {'DFF_TG_X1 2 MHz' at 120 C is '0.35 or less', not a supply step}\
    {'DFF_TG_X1 2 MHz' at 120 C is '0.65 **', not a supply}\
    {'DFF_TG_X1 2 MHz' at 120 C is 'none', not a supply}\
    {'DFF_TG_X1 2 MHz' at 120 C is '', not a supply}}

test vmin-10.8 {a row whose cells cross the columns of the rules fails} -body {
    vmin::tableStep [vminTest::pageWith 120 "DFF_TG_X1 100 kHz" "0.60 0.60 0.60 0.60 0.60"] \
        120 "DFF_TG_X1 2 MHz"
} -cleanup {
    removeFile vmin-page.rst
} -returnCodes error -match glob -result {*: line 14 has text between columns}

test vmin-10.9 {a page without a Results section fails} -body {
    vmin::tableStep [vminTest::pageMapped [list "Results\n-------" "Summary\n-------"]] 120 "DFF_TG_X1 2 MHz"
} -cleanup {
    removeFile vmin-page.rst
} -returnCodes error -match glob -result {*vmin-page.rst has no Results section}

test vmin-10.10 {the corners that set a value are read by row and column} -body {
    set path [file join $vminTest::cases page.rst]
    list [vmin::tableCorners $path 120 "DFF_TG_X1 2 MHz"] [vmin::tableCorners $path 125 "DFF_TG_X1 2 MHz"] \
        [vmin::tableCorners $path 120 "dfxtp_1 2 MHz"] [vmin::tableCorners $path 110 "dfxtp_1 2 MHz"]
} -result {{ss fs} fs {ss sf fs} {ss sf fs}}

test vmin-10.11 {a dash names no corner, and only the limiting corners start under the value} -body {
    set text [slurp [file join $vminTest::cases page.rst]]
    set lines [split $text \n]
    set second [lindex [lsearch -all -glob $lines "120 *"] 1]
    lset lines $second [string map {"ss fs  " "-      "} [lindex $lines $second]]
    set path [makeFile [join $lines \n] vmin-page.rst]
    list [vmin::tableCorners $path 120 "DFF_TG_X1 2 MHz"] \
        [vmin::pointStarts $path 120 "DFF_TG_X1 2 MHz"] \
        [vmin::pointStarts [file join $vminTest::cases page.rst] 120 "DFF_TG_X1 2 MHz"] \
        [vmin::pointStarts [file join $vminTest::cases page.rst] 120 "DFF_TG_X1 100 kHz"]
} -cleanup {
    removeFile vmin-page.rst
} -result {{} {tt 0 ff 0 ss 0 sf 0 fs 0} {tt 0 ff 0 ss 5 sf 0 fs 5} {tt 0 ff 0 ss 0 sf 0 fs 4}}

test vmin-10.12 {an unknown or repeated corner fails} -body {
    lmap text {"ss xx" "fs fs" "nokit"} {
        set lines [split [slurp [file join $vminTest::cases page.rst]] \n]
        set second [lindex [lsearch -all -glob $lines "120 *"] 1]
        lset lines $second [string replace [lindex $lines $second] 29 34 [format %-6s $text]]
        set path [makeFile [join $lines \n] vmin-page.rst]
        catch {vmin::tableCorners $path 120 "DFF_TG_X1 2 MHz"} message
        regsub {^.*?: } $message ""
    }
} -cleanup {
    removeFile vmin-page.rst
} -result {{the corners of 'DFF_TG_X1 2 MHz' at 120 C are 'ss xx'}\
    {the corners of 'DFF_TG_X1 2 MHz' at 120 C are 'fs fs'}\
    {the corners of 'DFF_TG_X1 2 MHz' at 120 C are 'nokit'}}

test vmin-10.13 {a page without the table of limiting corners, or without its 120 C row, fails} -body {
    set text [slurp [file join $vminTest::cases page.rst]]
    set cut [string range $text 0 [string first "The corners below" $text]-1]
    set first [list [catch {vmin::tableCorners [makeFile $cut vmin-page.rst] 120 "DFF_TG_X1 2 MHz"} message] \
        [regsub {^.*?(has|: )} $message {\1}]]
    set lines [split $text \n]
    set lines [lreplace $lines [lindex [lsearch -all -glob $lines "120 *"] 1] \
        [lindex [lsearch -all -glob $lines "120 *"] 1]]
    list $first [catch {vmin::tableCorners [makeFile [join $lines \n] vmin-page.rst] 120 \
        "DFF_TG_X1 2 MHz"} message] [regsub {^.*?: } $message ""]
} -cleanup {
    removeFile vmin-page.rst
} -result {{1 {has no table of limiting corners}} 1 {the table of limiting corners has 0 rows for 120 C}}

if {[info script] eq $::argv0} {
    set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
    cleanupTests
    exit [expr {$failed > 0}]
}
