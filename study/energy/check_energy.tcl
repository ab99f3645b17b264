set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root flow files.tcl]
source [file join $root char procs.tcl]
source [file join $root char liberty.tcl]
source [file join $root char constraints.tcl]
source [file join $root char cells.tcl]
source [file join $root char corners.tcl]
source [file join $root study sizing raceprocs.tcl]
source [file join $here datasheet.tcl]
source [file join $here libcheck.tcl]

set usage {usage: tclsh study/energy/check_energy.tcl ?-jobs N? ?-cells NAMES? ?-corners NAMES?
    ?-lib FOLDER? ?-build FOLDER?}

proc fail {message} {
    puts stderr "check-energy: $message"
    exit 1
}

set started [clock milliseconds]
set cells [dict get $libraries sutrack cells]
if {[catch {libcheck::options $argv [libcheck::gates $cells] $corners \
        [dict create lib [file join $root lib] build [file join $root build energy]]} options]} {
    fail "$options\n$usage"
}

# inputs
if {[catch {libcheck::inputs $root} found]} {
    fail $found
}
lassign $found models inverter inverterPorts

# one session for each gate and corner, at the load and window of the
# Liberty under test
set broken {}
set empty {}
set sessions {}
set counts {}
set plans [dict create]
foreach cornerName [dict get $options corners] {
    set corner [dict merge [dict get $corners $cornerName] [list name $cornerName]]
    set libraryPath [file join [dict get $options lib] sutrack__$cornerName.lib]
    set shown [libcheck::shown $libraryPath $root]
    if {[catch {
        set library [libcheck::readLibrary $libraryPath $corner [concat [dict get $options cells] INV_X1]]
        set load [libcheck::inverterLoad $library]
    } message]} {
        lappend broken "$shown: $message"
        continue
    }
    foreach name [dict get $options cells] {
        set cell [dict get $cells $name]
        if {[llength [libcheck::inputsOf $cell]] == 0} {
            lappend empty "$name at $cornerName has no input, so no edge to judge"
            continue
        }
        set folder [file join [dict get $options build] $cornerName $name]
        file delete -force $folder
        if {[catch {
            if {[llength [char::arcs $cell]] == 0} {
                error "no input of $name toggles its output"
            }
            set tables [libcheck::energyTables $library $name $cell]
        } message]} {
            lappend broken "$name at $cornerName: $shown: $message"
            continue
        }
        if {[catch {
            set windows [dict create]
            foreach row $libcheck::rows {
                dict set windows $row [libcheck::window [lindex [char::transitions] $row] $load \
                    [dict get $tables max_capacitance]]
            }
            set netlist [file join $root build extracted $name.spice]
            if {![file readable $netlist]} {
                error "no extracted netlist [libcheck::shown $netlist $root]; signoff extract writes it"
            }
            set ports [char::subcktPorts [slurp $netlist] $name]
            spill [file join $folder deck.spice] [libcheck::energyDeck $name $cell $corner $netlist \
                $ports $inverter $inverterPorts $models $windows]
        } message]} {
            lappend broken "$name at $cornerName: $message"
            continue
        }
        lappend sessions $folder
        lappend counts [llength [char::blocks $cell]]
        dict set plans $cornerName $name [dict create corner $corner tables $tables load $load \
            windows $windows folder $folder]
    }
}

lassign [libcheck::runSessions [libcheck::longestFirst $sessions $counts] [dict get $options jobs]] \
    cpu failures
lappend broken {*}$failures

set outcomes {}
dict for {cornerName members} $plans {
    dict for {name plan} $members {
        set cell [dict get $cells $name]
        set corner [dict get $plan corner]
        set path [file join [dict get $plan folder] result.txt]
        if {[catch {libcheck::readEnergy $path $name $cell} values]} {
            lappend broken "$name at $cornerName: [libcheck::shown $path $root]: $values"
            continue
        }
        if {[catch {
            set energies [libcheck::simulatedEnergies $values $cell [dict get $corner vdd] \
                [dict get $plan windows]]
            libcheck::judgeEnergy $name $cell $corner [dict get $plan tables] [dict get $plan load] \
                $energies
        } judged]} {
            lappend broken "$name at $cornerName: $judged"
            continue
        }
        lappend outcomes {*}$judged
    }
}

if {[llength $outcomes] == 0} {
    lappend broken "no edge was judged"
}
set pendingPath [file join $root signoff pending]
if {![file readable $pendingPath]} {
    fail "cannot read $pendingPath"
}
lassign [libcheck::energyMisses $outcomes [slurp $pendingPath]] misses failures stale
foreach outcome $outcomes {
    puts [libcheck::energyLine $outcome]
}
foreach line $empty {
    puts "no edge: $line"
}
foreach outcome $misses {
    puts "known miss: energy:[libcheck::energyName $outcome] (listed in signoff/pending)"
}
foreach outcome $failures {
    puts "FAILED: energy:[libcheck::energyName $outcome]"
}
foreach line [concat $broken $stale] {
    puts "FAILED: $line"
}
set wall [expr {([clock milliseconds] - $started) / 1000.0}]
set passed [libcheck::passCount $outcomes]
set failed [expr {[llength $failures] + [llength $stale] + [llength $broken]}]
puts [format "check-energy: %d edges, %d pass, %d known misses, %d failed, %d cells without an edge;\
    %d sessions on %d jobs, %.1f s wall, %.1f s ngspice CPU" [llength $outcomes] $passed \
    [llength $misses] $failed [llength $empty] [llength $sessions] [dict get $options jobs] $wall $cpu]
exit [expr {$failed > 0}]
