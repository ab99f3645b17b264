set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root flow files.tcl]
source [file join $root char procs.tcl]
source [file join $root char cells.tcl]
source [file join $root char corners.tcl]
source [file join $here datasheet.tcl]

set usage {usage: tclsh study/energy/index.tcl ?-target NAME? ?-figures FOLDER? ?-page PATH?
    ?-keep NAMES?}

proc fail {message} {
    puts stderr "index: $message"
    exit 1
}

set target ""
set folder [file join $root build datasheets]
set page [file join $root doc datasheets index.rst]
set keep {}
if {[llength $argv] % 2} {
    fail $usage
}
foreach {option value} $argv {
    switch -- $option {
        -target {set target "make $value"}
        -figures {set folder [file normalize $value]}
        -page {set page [file normalize $value]}
        -keep {set keep $value}
        default {fail $usage}
    }
}
if {$target eq ""} {
    set target "tclsh study/energy/index.tcl"
}

set sutrack [dict get $libraries sutrack cells]
set tieNames [datasheet::ties $sutrack]
foreach name $keep {
    if {![dict exists $sutrack $name]} {
        fail "$name is no cell of char/cells.tcl"
    }
}

# rows kept from the page that this run replaces, each with the commit of its run
set kept [dict create]
if {[llength $keep] > 0} {
    if {![file readable $page]} {
        fail "no earlier index $page to keep rows from"
    }
    if {[catch {datasheet::keptRows [slurp $page] $keep} kept]} {
        fail "$page: $kept"
    }
}

# every logic cell of sutrack, each against its nearest cell of sky130_fd_sc_hd
set cells {}
set ties {}
set figures [dict create]
set count 0
dict for {name cell} $sutrack {
    set kitName sky130_fd_sc_hd__[dict get $cell kit]
    if {$name in $tieNames} {
        lappend ties $name $kitName [lindex [dict keys [dict get $cell outputs]] 0]
        set keys [datasheet::tieFigureKeys]
    } else {
        lappend cells $name $kitName
        set keys ""
    }
    if {$name in $keep} {
        continue
    }
    if {[catch {datasheet::readFigures [file join $folder $name.txt] $name $keys} values]} {
        fail $values
    }
    dict set figures $name $values
    incr count
}

set cornerName tt_025C_1v80
set corner [dict merge [dict get $corners $cornerName] [list name $cornerName]]
set tieCorners {}
foreach name $datasheet::tieCorners {
    if {![dict exists $corners $name]} {
        fail "no corner $name in char/corners.tcl"
    }
    lappend tieCorners [dict merge [dict get $corners $name] [list name $name]]
}
if {[catch {
    datasheet::indexPage $cells $figures $corner $target [datasheet::commit $root] $ties \
        $tieCorners $kept
} text]} {
    fail $text
}
spill $page $text
set line "index: wrote [string range $page [string length $root/] end] from $count figure files"
if {[llength $keep] > 0} {
    append line " and [llength $keep] kept rows"
}
puts $line
