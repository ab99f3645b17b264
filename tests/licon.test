package require tcltest 2.5
namespace import ::tcltest::*

namespace eval liconTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases licon]
    variable build [file join $root build tests licon]
    variable python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
}
source [file join $liconTest::root flow files.tcl]

# a GDS of one poly contact with PSDM gap um above it
proc liconTest::cell {name gap} {
    variable build
    variable cases
    variable python
    file mkdir $build
    set path [file join $build $name.gds]
    exec $python [file join $cases cell.py] $path $name $gap
    return $path
}

# the check on some cells with a pending list of rows; exit status and output
proc liconTest::check {pending args} {
    variable build
    variable root
    variable python
    file mkdir $build
    set list [file join $build pending.txt]
    spill $list $pending
    set status [catch {exec $python [file join $root flow check_licon.py] $list {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status $output]
}

test licon-1.1 {a contact 0.11 um from PSDM passes and one 0.105 um from it fails} -body {
    lassign [liconTest::check "" [liconTest::cell AT 0.11] [liconTest::cell PAST 0.105]] status output
    list $status [lsearch -all -inline -glob [split $output \n] *licon.9*]
} -result {1 {{AT licon.9 1 poly contacts, none within 0.11 um of PSDM} {FAILED: PAST licon.9 1 of 1 poly contacts within 0.11 um of PSDM}}}

test licon-1.2 {a contact inside PSDM fails, and one without PSDM passes} -body {
    lassign [liconTest::check "" [liconTest::cell INSIDE -0.1] [liconTest::cell CLEAR none]] status output
    list $status [lindex [split $output \n] end]
} -result {1 {check-licon: 2 cells, 1 failed}}

test licon-1.3 {a listed cell is a known miss, and a listed cell that passes is stale} -body {
    lassign [liconTest::check "drc:licon.9:INSIDE reason\ndrc:licon.9:CLEAR reason\n" \
        [liconTest::cell INSIDE -0.1] [liconTest::cell CLEAR none]] status output
    list $status [lrange [split $output \n] 0 end-1]
} -result {1 {{known miss: INSIDE licon.9 1 of 1 poly contacts within 0.11 um of PSDM (listed in signoff/pending)} {CLEAR licon.9 1 poly contacts, none within 0.11 um of PSDM} {FAILED: signoff/pending lists drc:licon.9:CLEAR, which passes}}}

test licon-1.4 {a listed cell that is not checked fails} -body {
    liconTest::check "drc:licon.9:ABSENT reason\n" [liconTest::cell CLEAR none]
} -result {1 {CLEAR licon.9 1 poly contacts, none within 0.11 um of PSDM
FAILED: signoff/pending lists drc:licon.9:ABSENT, which was not checked
check-licon: 1 cells, 1 failed}}

test licon-1.5 {a missing or garbled GDS fails} -body {
    set garbled [file join $liconTest::build garbled.gds]
    spill $garbled "not a GDS\n"
    lassign [liconTest::check "" [file join $liconTest::build absent.gds] $garbled] status output
    list $status [llength [lsearch -all -glob [split $output \n] FAILED:*]] [lindex [split $output \n] end]
} -result {1 2 {check-licon: 2 cells, 2 failed}}

test licon-1.6 {a missing pending list fails} -body {
    set status [catch {exec $liconTest::python [file join $liconTest::root flow check_licon.py] \
        [file join $liconTest::build nopending.txt] [liconTest::cell CLEAR none] 2>@1} output]
    list $status [string match "check-licon: cannot read*" $output]
} -result {1 1}

cleanupTests
