package require tcltest 2.5
namespace import ::tcltest::*

set runnerCases [file join [file dirname [file normalize [info script]]] cases runner]
set runnerScript [file join [file dirname [file normalize [info script]]] all.tcl]

# exit status and last line of a run of the runner on a case folder
proc runRunner {folder pending} {
    set command [list [info nameofexecutable] $::runnerScript \
        [file join $::runnerCases $folder] [file join $::runnerCases $pending]]
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status [lindex [split [string trim $output] \n] end]]
}

test runner-1.1 {every test passes} {
    runRunner passing none.pending
} {0 {tests: 2 passed, 0 failed}}

test runner-1.2 {an unlisted failure fails the run} {
    runRunner failing none.pending
} {1 {tests: 1 passed, 1 failed}}

test runner-1.3 {a listed failure is a known miss} {
    runRunner failing probe2.pending
} {0 {tests: 1 passed, 0 failed}}

test runner-1.4 {a row for a test that passes fails the run} {
    runRunner passing probe2.pending
} {1 {tests: 2 passed, 1 failed}}

test runner-1.5 {a row for a test that does not exist fails the run} {
    runRunner failing stale.pending
} {1 {tests: 1 passed, 1 failed}}

test runner-1.6 {a file that stops early fails the run} {
    runRunner broken none.pending
} {1 {tests: 1 passed, 1 failed}}

test runner-1.7 {a folder without test files fails} {
    lindex [runRunner empty none.pending] 0
} 1

test runner-1.8 {a missing pending list fails} {
    lindex [runRunner passing missing.pending] 0
} 1

cleanupTests
