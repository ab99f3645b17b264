set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root flow files.tcl]
source [file join $root char procs.tcl]
source [file join $root char liberty.tcl]
source [file join $root char cells.tcl]
source [file join $root char corners.tcl]
source [file join $root study sizing raceprocs.tcl]
source [file join $here datasheet.tcl]

set usage {usage: tclsh study/energy/gates.tcl ?-jobs N? ?-target NAME? ?-check CELL? ?-cells NAMES?}

proc fail {message} {
    puts stderr "gates: $message"
    exit 1
}

set jobs 1
set target ""
set check ""
set chosen ""
foreach {option value} $argv {
    switch -- $option {
        -jobs {
            if {![string is integer -strict $value] || $value < 1} {
                fail $usage
            }
            set jobs $value
        }
        -target {set target $value}
        -check {set check $value}
        -cells {set chosen $value}
        default {fail $usage}
    }
}
if {[llength $argv] % 2 || ($check ne "" && $chosen ne "")} {
    fail $usage
}

set cornerName tt_025C_1v80
set corner [dict merge [dict get $corners $cornerName] [list name $cornerName]]
set vdd [dict get $corner vdd]
set sutrack [dict get $libraries sutrack cells]
set kitref [dict get $libraries kitref cells]

set gates [datasheet::gates $sutrack]
if {$check ne ""} {
    set chosen [list $check]
}
if {$chosen ne ""} {
    if {[catch {datasheet::pick $sutrack $chosen gate} gates]} {
        fail $gates
    }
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
set inverter [file join $root build extracted INV_X1.spice]
foreach path [list $models $kitLef $inverter] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}
if {[catch {char::subcktPorts [slurp $inverter] INV_X1} inverterPorts]} {
    fail "INV_X1: $inverterPorts"
}

if {$check eq ""} {
    set output [file join $root build datasheets]
    set pages [file join $root doc datasheets]
} else {
    set output [file join $root build datasheets check]
    set pages $output
}
set benches [file join $output bench]

# kit cells outside the kitref library take the pins and function of their
# sutrack cell, once the kit's Liberty agrees with them
if {[catch {datasheet::kitCells $sutrack $kitref $gates $kitLiberty} kits]} {
    fail $kits
}

# one session for each cell, in a folder of its own
set sessions {}
foreach name $gates {
    lassign [dict get $kits $name] kitName kitCell
    file delete [file join $output $name.txt]
    foreach {cellName cell} [list $name [dict get $sutrack $name] $kitName $kitCell] {
        set netlist [file join $root build extracted $cellName.spice]
        if {![file readable $netlist]} {
            fail "no extracted netlist $netlist; make datasheets runs signoff extract first"
        }
        if {[catch {
            set ports [char::subcktPorts [slurp $netlist] $cellName]
            set deck [datasheet::deck $cellName $cell $corner $netlist $ports $inverter $inverterPorts \
                $models]
        } message]} {
            fail "$cellName: $message"
        }
        set folder [file join $benches $cellName]
        file delete -force $folder
        spill [file join $folder deck.spice] $deck
        lappend sessions $folder
    }
}

if {[catch {datasheet::runBenches $root $sessions $jobs $target study/energy/gates.tcl} found]} {
    fail $found
}
lassign $found cpu wall commit target

set differences {}
foreach name $gates {
    lassign [dict get $kits $name] kitName kitCell
    if {[catch {
        lassign [char::lefSize [slurp [file join $root lef $name.lef]] $name] width height
        lassign [char::lefSize [slurp $kitLef] $kitName] kitWidth kitHeight
        lassign [datasheet::measure $name [dict get $sutrack $name] [file join $benches $name] \
            $vdd [expr {$width * $height}]] figures summary
        lassign [datasheet::measure $kitName $kitCell [file join $benches $kitName] \
            $vdd [expr {$kitWidth * $kitHeight}]] kitFigures kitSummary
        set page [datasheet::gatePage $name $kitName [dict get $sutrack $name] $corner $summary \
            $kitSummary $figures $kitFigures $target $commit]
    } message]} {
        fail "$name: $message"
    }
    spill [file join $pages $name.rst] $page
    spill [file join $output $name.txt] [datasheet::figureText $name $summary $kitSummary]
    puts [format "gates: %s against %s, area %.2f / %.2f um2, input %.2f / %.2f fF,\
        delay %.1f / %.1f ps, energy %.2f / %.2f fJ, pdp %.2f / %.2f fJ" $name $kitName \
        {*}[concat {*}[lmap key $datasheet::summaryKeys {
            list [dict get $summary $key] [dict get $kitSummary $key]
        }]]]
    if {$check ne ""} {
        set committed [file join $root doc datasheets $name.rst]
        if {![file readable $committed]} {
            fail "no committed page $committed"
        }
        set differences [datasheet::compareTables [slurp $committed] $page]
    }
}
puts [format "gates: %d sessions, %.1f s wall, %.1f s ngspice CPU" [llength $sessions] $wall $cpu]

if {$check ne ""} {
    foreach line $differences {
        puts "FAILED: $line"
    }
    if {[llength $differences] > 0} {
        puts "check-datasheets: doc/datasheets/$check.rst differs from a fresh run"
        exit 1
    }
    puts [format "check-datasheets: every figure of doc/datasheets/%s.rst within %.1f %% or one unit\
        of its last digit" $check [expr {$datasheet::tolerance * 100}]]
}
