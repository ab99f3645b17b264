package require tcltest 2.5
namespace import ::tcltest::*

namespace eval abstractTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases abstract]
    variable script [file join $root flow check_lef.tcl]
}
source [file join $abstractTest::root flow abstract.tcl]

proc abstractTest::case {name} {
    variable cases
    return [file join $cases $name]
}

proc abstractTest::text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc abstractTest::techLef {library} {
    return [file join $::env(FLOW_HOME) platforms sky130$library lef sky130_fd_sc_$library.tlef]
}

# every committed abstract after the site
proc abstractTest::committed {} {
    variable root
    return [concat [list [file join $root lef sutrack_site.lef]] \
        [lsort [glob [file join $root lef *_X*.lef]]]]
}

# exit status and output of the check run as a command
proc abstractTest::run {args} {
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

# a case cell after the sky130hs technology LEF and the site
proc abstractTest::runCase {name} {
    variable root
    run [techLef hs] [file join $root lef sutrack_site.lef] [case $name]
}

proc abstractTest::faults {output} {
    return [lsearch -all -inline [split $output \n] FAIL*]
}

# the marker line that the check appends to its reads
proc abstractTest::log {args} {
    return [join [concat $args [list $abstract::marker]] \n]
}

# cleaning Magic's abstract

test abstract-1.1 {Magic's abstract of INV_X1 cleans to the case} -body {
    expr {[abstract::clean [abstractTest::text [abstractTest::case magic.lef]]]
        eq [abstractTest::text [abstractTest::case clean.lef]]}
} -result 1

test abstract-1.2 {VPB and VNB stay pins with their USE and no PORT} -body {
    set text [abstract::clean [abstractTest::text [abstractTest::case magic.lef]]]
    list [regexp {PIN VPB\n    DIRECTION INOUT ;\n    USE POWER ;\n  END VPB} $text] \
        [regexp {PIN VNB\n    DIRECTION INOUT ;\n    USE GROUND ;\n  END VNB} $text] \
        [regexp {nwell|pwell|NOWIREEXTENSIONATPIN} $text]
} -result {1 1 0}

test abstract-1.3 {a tap's rails keep li1 and met1 and lose the well} -body {
    set text "  PIN VPWR\n    USE POWER ;\n    PORT\n      LAYER nwell ;\n"
    append text "        RECT -0.180 1.665 0.660 3.520 ;\n      LAYER li1 ;\n"
    append text "        RECT 0.000 3.245 0.480 3.415 ;\n      LAYER met1 ;\n"
    append text "        RECT 0.000 3.090 0.480 3.570 ;\n    END\n  END VPWR"
    abstract::clean $text
} -result "  PIN VPWR\n    USE POWER ;\n    PORT\n      LAYER li1 ;\n        RECT 0.000 3.245 0.480 3.415 ;\n      LAYER met1 ;\n        RECT 0.000 3.090 0.480 3.570 ;\n    END\n  END VPWR"

test abstract-1.4 {a clean abstract is left as it is} -body {
    set text [abstractTest::text [abstractTest::case clean.lef]]
    expr {[abstract::clean $text] eq $text}
} -result 1

test abstract-1.5 {a well under OBS fails} -body {
    abstract::clean "  OBS\n      LAYER nwell ;\n        RECT 0 0 1 1 ;\n  END" case
} -returnCodes error -result {case line 2: well layer outside a PIN's PORT:       LAYER nwell ;}

test abstract-1.6 {a well POLYGON over two lines fails} -body {
    abstract::clean "    PORT\n      LAYER pwell ;\n        POLYGON 0 0 1 0\n 1 1 ;\n    END" case
} -returnCodes error -match glob -result {case line 3: a POLYGON on a well that goes past one line*}

test abstract-1.7 {a text that ends inside a PORT fails} -body {
    abstract::clean "    PORT\n      LAYER li1 ;\n        RECT 0 0 1 1 ;" case
} -returnCodes error -result {case ends inside a PORT}

test abstract-1.8 {an unreadable NOWIREEXTENSIONATPIN fails} -body {
    abstract::clean "VERSION 5.7 ;\n  NOWIREEXTENSIONATPIN ON\n" case
} -returnCodes error -match glob -result {case line 2: cannot parse NOWIREEXTENSIONATPIN*}

test abstract-1.9 {any other statement under a well fails} -body {
    abstract::clean "    PORT\n      LAYER nwell ;\n        VIA 0 0 mcon ;\n    END" case
} -returnCodes error -match glob -result {case line 3: cannot drop from a well*}

# judging the log

test abstract-2.1 {a log of one line for each file passes} -body {
    dict get [abstract::judge [abstractTest::log \
        {[INFO ODB-0227] LEF file: /t.lef, created 11 layers, 25 vias} \
        {[INFO ODB-0227] LEF file: /s.lef}] {/t.lef /s.lef} {t.lef s.lef}] lines
} -result {{t.lef: read} {s.lef: read} {lef read: 2 files, 0 failed}}

test abstract-2.2 {a warning counts against the file read after it} -body {
    dict get [abstract::judge [abstractTest::log \
        {[INFO ODB-0227] LEF file: /t.lef, created 11 layers, 25 vias} \
        {[WARNING ODB-0176] error: undefined layer (nwell) referenced} \
        {[INFO ODB-0227] LEF file: /c.lef, created 1 library cells}] \
        {/t.lef /c.lef} {t.lef c.lef}] lines
} -result {{t.lef: read} {FAIL c.lef: [WARNING ODB-0176] error: undefined layer (nwell) referenced} {lef read: 2 files, 1 failed}}

test abstract-2.3 {a file with no line of its own fails} -body {
    dict get [abstract::judge [abstractTest::log \
        {[INFO ODB-0227] LEF file: /t.lef, created 11 layers, 25 vias}] \
        {/t.lef /c.lef} {t.lef c.lef}] lines
} -result {{t.lef: read} {FAIL c.lef: no record of reading it} {lef read: 2 files, 1 failed}}

test abstract-2.4 {a log that stops before the marker fails} -body {
    dict get [abstract::judge \
        {[INFO ODB-0227] LEF file: /t.lef, created 11 layers, 25 vias} {/t.lef} {t.lef}] lines
} -result {{t.lef: read} {FAIL the log ends before the last read} {lef read: 1 files, 1 failed}}

test abstract-2.5 {a line after the last file fails} -body {
    dict get [abstract::judge [abstractTest::log \
        {[INFO ODB-0227] LEF file: /t.lef, created 11 layers, 25 vias} \
        {[WARNING ODB-0186] macro INV_X1 references unknown site sutrack}] {/t.lef} {t.lef}] lines
} -result {{t.lef: read} {FAIL after the last file: [WARNING ODB-0186] macro INV_X1 references unknown site sutrack} {lef read: 1 files, 1 failed}}

test abstract-2.6 {an error on a missing file fails it and every file after it} -body {
    dict get [abstract::judge [abstractTest::log \
        {[ERROR ORD-0001] /c.lef does not exist.} ORD-0001] {/c.lef /d.lef} {c.lef d.lef}] lines
} -result {{FAIL c.lef: [ERROR ORD-0001] /c.lef does not exist.} {FAIL c.lef: ORD-0001} {FAIL c.lef: no record of reading it} {FAIL d.lef: no record of reading it} {lef read: 2 files, 2 failed}}

test abstract-2.7 {a line of another file in its place fails} -body {
    dict get [abstract::judge [abstractTest::log \
        {[INFO ODB-0227] LEF file: /d.lef, created 1 library cells}] {/c.lef} {c.lef}] lines
} -result {{FAIL c.lef: [INFO ODB-0227] LEF file: /d.lef, created 1 library cells} {FAIL c.lef: no record of reading it} {lef read: 1 files, 1 failed}}

# reading in OpenROAD

test abstract-3.1 {every committed abstract reads without a warning on sky130hs} -body {
    lassign [abstractTest::run [abstractTest::techLef hs] {*}[abstractTest::committed]] \
        status output
    list $status [abstractTest::faults $output] [lindex [split $output \n] end]
} -result {0 {} {lef read: 14 files, 0 failed}}

test abstract-3.2 {every committed abstract reads without a warning on sky130hd} -body {
    lassign [abstractTest::run [abstractTest::techLef hd] {*}[abstractTest::committed]] \
        status output
    list $status [abstractTest::faults $output] [lindex [split $output \n] end]
} -result {0 {} {lef read: 14 files, 0 failed}}

test abstract-3.3 {the cleaned case passes} -body {
    lassign [abstractTest::runCase clean.lef] status output
    list $status [lindex [split $output \n] end]
} -result {0 {lef read: 3 files, 0 failed}}

test abstract-3.4 {NOWIREEXTENSIONATPIN fails} -body {
    lassign [abstractTest::runCase nowire.lef] status output
    list $status [llength [lsearch -all [abstractTest::faults $output] \
        {FAIL *nowire.lef: *LEFPARS-2008*NOWIREEXTENSIONATPIN*}]] [lindex [split $output \n] end]
} -result {1 1 {lef read: 3 files, 1 failed}}

test abstract-3.5 {an nwell shape fails} -body {
    lassign [abstractTest::runCase nwell.lef] status output
    list $status [abstractTest::faults $output] [lindex [split $output \n] end]
} -match glob -result {1 {{FAIL *nwell.lef: \[WARNING ODB-0176\] error: undefined layer (nwell) referenced}} {lef read: 3 files, 1 failed}}

test abstract-3.6 {Magic's own abstract fails on both} -body {
    lassign [abstractTest::runCase magic.lef] status output
    list $status [llength [lsearch -all [abstractTest::faults $output] {*undefined layer*}]] \
        [llength [lsearch -all [abstractTest::faults $output] {*LEFPARS-2008*}]]
} -result {1 2 1}

test abstract-3.7 {a missing file stops the check with exit 2} -body {
    abstractTest::run [abstractTest::techLef hs] [abstractTest::case absent.lef]
} -match glob -result {2 {check_lef: cannot read *absent.lef}}

test abstract-3.8 {a missing openroad stops the check with exit 2} -body {
    set path $::env(PATH)
    set ::env(PATH) [file join $abstractTest::cases absent]
    try {
        abstractTest::runCase clean.lef
    } finally {
        set ::env(PATH) $path
    }
} -result {2 {check_lef: openroad is not on PATH}}

test abstract-3.9 {the check without a cell LEF stops with exit 2} -body {
    abstractTest::run [abstractTest::techLef hs]
} -match glob -result {2 {usage:*}}

cleanupTests
