set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root flow files.tcl]
source [file join $root char procs.tcl]
source [file join $root char liberty.tcl]
source [file join $root char cells.tcl]
source [file join $root char corners.tcl]
source [file join $root study sizing raceprocs.tcl]
source [file join $here datasheet.tcl]

set usage {usage: tclsh study/energy/ties.tcl ?-jobs N? ?-target NAME? ?-cells NAMES?}

proc fail {message} {
    puts stderr "ties: $message"
    exit 1
}

set jobs 1
set target ""
set chosen ""
if {[llength $argv] % 2} {
    fail $usage
}
foreach {option value} $argv {
    switch -- $option {
        -jobs {
            if {![string is integer -strict $value] || $value < 1} {
                fail $usage
            }
            set jobs $value
        }
        -target {set target $value}
        -cells {set chosen $value}
        default {fail $usage}
    }
}

set sutrack [dict get $libraries sutrack cells]
set kitref [dict get $libraries kitref cells]
set ties [datasheet::ties $sutrack]
if {$chosen ne ""} {
    if {[catch {datasheet::pick $sutrack $chosen tie} ties]} {
        fail $ties
    }
}
if {[llength $ties] == 0} {
    fail "char/cells.tcl has no tie cell"
}
set tieCorners {}
foreach cornerName $datasheet::tieCorners {
    if {![dict exists $corners $cornerName]} {
        fail "no corner $cornerName in char/corners.tcl"
    }
    lappend tieCorners [dict merge [dict get $corners $cornerName] [list name $cornerName]]
}

# inputs
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
if {[auto_execok ngspice] eq ""} {
    fail "ngspice is not on PATH"
}
set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set kitLef [string map [list {$PDK_ROOT} $env(PDK_ROOT)] [dict get $libraries kitref lef]]
set kitLiberty [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib \
    sky130_fd_sc_hd__tt_025C_1v80.lib]
foreach path [list $models $kitLef] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}
if {[catch {datasheet::kitCells $sutrack $kitref $ties $kitLiberty} kits]} {
    fail $kits
}

set output [file join $root build datasheets]
set benches [file join $output ties]

# one session for each cell and corner; a kit cell shared by two ties runs once
set cells [dict create]
foreach name $ties {
    dict set cells $name [dict get $sutrack $name]
    lassign [dict get $kits $name] kitName kitCell
    dict set cells $kitName $kitCell
    file delete [file join $output $name.txt]
}
set sessions {}
dict for {cellName cell} $cells {
    set netlist [file join $root build extracted $cellName.spice]
    if {![file readable $netlist]} {
        fail "no extracted netlist $netlist; make datasheets runs signoff extract first"
    }
    if {[catch {char::subcktPorts [slurp $netlist] $cellName} ports]} {
        fail "$cellName: $ports"
    }
    foreach corner $tieCorners {
        if {[catch {datasheet::tieDeck $cellName $cell $corner $netlist $ports $models} deck]} {
            fail "$cellName: $deck"
        }
        set folder [file join $benches [dict get $corner name] $cellName]
        file delete -force $folder
        spill [file join $folder deck.spice] $deck
        lappend sessions $folder
    }
}

if {[catch {datasheet::runBenches $root $sessions $jobs $target study/energy/ties.tcl} found]} {
    fail $found
}
lassign $found cpu wall commit target

foreach name $ties {
    lassign [dict get $kits $name] kitName kitCell
    set cell [dict get $sutrack $name]
    set pin [lindex [dict keys [dict get $cell outputs]] 0]
    if {[catch {
        lassign [char::lefSize [slurp [file join $root lef $name.lef]] $name] width height
        lassign [char::lefSize [slurp $kitLef] $kitName] kitWidth kitHeight
        set figures [dict create]
        set kitFigures [dict create]
        foreach corner $tieCorners {
            set cornerName [dict get $corner name]
            set vdd [dict get $corner vdd]
            dict set figures $cornerName [datasheet::tieMeasure $name $cell \
                [file join $benches $cornerName $name] $vdd]
            dict set kitFigures $cornerName [datasheet::tieMeasure $kitName $kitCell \
                [file join $benches $cornerName $kitName] $vdd]
        }
        set summary [datasheet::tieSummary [expr {$width * $height}] $figures $pin]
        set kitSummary [datasheet::tieSummary [expr {$kitWidth * $kitHeight}] $kitFigures $pin]
        set page [datasheet::tiePage $name $kitName $cell $tieCorners $summary $kitSummary \
            $target $commit]
    } message]} {
        fail "$name: $message"
    }
    spill [file join $root doc datasheets $name.rst] $page
    spill [file join $output $name.txt] [datasheet::tieFigureText $name $summary $kitSummary]
    set line [format "ties: %s against %s %s, area %.2f / %.2f um2" $name $kitName $pin \
        [dict get $summary area_um2] [dict get $kitSummary area_um2]]
    foreach corner $tieCorners {
        set cornerName [dict get $corner name]
        append line [format ", %s leakage %.4g / %.4g pA, drop %.4g / %.4g mV" $cornerName \
            [dict get $summary leakage_pa:$cornerName] [dict get $kitSummary leakage_pa:$cornerName] \
            [dict get $summary drop_mv:$cornerName] [dict get $kitSummary drop_mv:$cornerName]]
    }
    puts $line
}
puts [format "ties: %d sessions, %.1f s wall, %.1f s ngspice CPU" [llength $sessions] $wall $cpu]
