package require tcltest 2.5

set root [file dirname [file dirname [file normalize [info script]]]]
set testDir [file join $root tests]
set pendingFile [file join $root signoff pending]
switch [llength $argv] {
    0 {}
    2 {lassign [lmap path $argv {file normalize $path}] testDir pendingFile}
    default {
        puts stderr "usage: tclsh tests/all.tcl ?TESTDIR PENDING?"
        exit 2
    }
}

# known misses are pending rows keyed test:NAME
set known {}
if {![file readable $pendingFile]} {
    puts stderr "cannot read $pendingFile"
    exit 1
}
set channel [open $pendingFile]
foreach line [split [read $channel] \n] {
    if {[regexp {^test:(\S+)} $line -> name]} {
        lappend known $name
    }
}
close $channel

tcltest::configure -testdir $testDir -singleproc 1
set failedNames {}

# record each failing test by name; the files' own cleanupTests calls are
# suppressed so that the counters run over every file
rename ::tcltest::test ::tcltest::recordedTest
proc ::tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::recordedTest $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failedNames $name
    }
}
proc ::tcltest::cleanupTests {args} {}

set files [lsort [glob -nocomplain -directory $testDir *.test]]
if {[llength $files] == 0} {
    puts stderr "no test files in $testDir"
    exit 1
}
foreach file $files {
    puts "== [file tail $file]"
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "ERROR: [file tail $file] did not run to its end: $message"
        lappend failedNames "[file tail $file](load)"
        incr ::tcltest::numTests(Failed)
    }
}

set passed $::tcltest::numTests(Passed)
set skipped $::tcltest::numTests(Skipped)
set misses {}
set hard {}
foreach name $failedNames {
    if {$name in $known} {
        lappend misses $name
    } else {
        lappend hard $name
    }
}
set stale {}
foreach name $known {
    if {$name ni $failedNames} {
        lappend stale $name
    }
}

foreach name $misses {
    puts "known miss: $name (listed in signoff/pending)"
}
foreach name $stale {
    puts "FAILED: signoff/pending lists test:$name, which passes or does not exist"
}
foreach name $hard {
    puts "FAILED: $name"
}
if {$skipped > 0} {
    puts "FAILED: $skipped tests were skipped"
}
set failed [expr {[llength $hard] + [llength $stale] + ($skipped > 0 ? $skipped : 0)}]
puts "known misses: [llength $misses]"
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
