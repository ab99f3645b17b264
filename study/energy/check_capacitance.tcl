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

set usage {usage: tclsh study/energy/check_capacitance.tcl ?-jobs N? ?-cells NAMES? ?-corners NAMES?
    ?-lib FOLDER? ?-build FOLDER?}

proc fail {message} {
    puts stderr "check-capacitance: $message"
    exit 1
}

set started [clock milliseconds]
set cells [dict get $libraries sutrack cells]
if {[catch {libcheck::options $argv [libcheck::gates $cells] $corners \
        [dict create lib [file join $root lib] build [file join $root build capacitance]]} options]} {
    fail "$options\n$usage"
}

# inputs
if {[catch {libcheck::inputs $root} found]} {
    fail $found
}
lassign $found models inverter inverterPorts

# the datasheet testbench of every gate with an input at every corner
set broken {}
set empty {}
set sessions {}
set counts {}
set plans {}
foreach cornerName [dict get $options corners] {
    set corner [dict merge [dict get $corners $cornerName] [list name $cornerName]]
    set libraryPath [file join [dict get $options lib] sutrack__$cornerName.lib]
    set shown [libcheck::shown $libraryPath $root]
    if {[catch {libcheck::readLibrary $libraryPath $corner [dict get $options cells]} library]} {
        lappend broken "$shown: $library"
        continue
    }
    foreach name [dict get $options cells] {
        set cell [dict get $cells $name]
        if {[llength [libcheck::inputsOf $cell]] == 0} {
            lappend empty "$name at $cornerName has no input pin"
            continue
        }
        if {[catch {libcheck::cellOf $library $name} message]} {
            lappend broken "$name at $cornerName: $shown: $message"
            continue
        }
        set folder [file join [dict get $options build] $cornerName $name]
        file delete -force $folder
        if {[catch {
            set netlist [file join $root build extracted $name.spice]
            if {![file readable $netlist]} {
                error "no extracted netlist [libcheck::shown $netlist $root]; signoff extract writes it"
            }
            set ports [char::subcktPorts [slurp $netlist] $name]
            spill [file join $folder deck.spice] [datasheet::deck $name $cell $corner $netlist $ports \
                $inverter $inverterPorts $models]
        } message]} {
            lappend broken "$name at $cornerName: $message"
            continue
        }
        lappend sessions $folder
        lappend counts [llength [char::blocks $cell]]
        lappend plans [list $corner $name $folder $library $shown]
    }
}

lassign [libcheck::runSessions [libcheck::longestFirst $sessions $counts] [dict get $options jobs]] \
    cpu failures
lappend broken {*}$failures

set outcomes {}
foreach plan $plans {
    lassign $plan corner name folder library shown
    set cell [dict get $cells $name]
    set cornerName [dict get $corner name]
    set path [file join $folder result.txt]
    if {[catch {libcheck::benchCapacitance $path $name $cell [dict get $corner vdd]} figures]} {
        lappend broken "$name at $cornerName: [libcheck::shown $path $root]: $figures"
        continue
    }
    if {[catch {libcheck::judgeCapacitance $name $cell $corner $library $figures} judged]} {
        lappend broken "$name at $cornerName: $shown: $judged"
        continue
    }
    lappend outcomes {*}$judged
}

if {[llength $outcomes] == 0} {
    lappend broken "no pin was judged"
}
foreach outcome $outcomes {
    puts [libcheck::capacitanceLine $outcome]
}
foreach line $empty {
    puts "no pin: $line"
}
foreach line $broken {
    puts "FAILED: $line"
}
set wall [expr {([clock milliseconds] - $started) / 1000.0}]
set passed [libcheck::passCount $outcomes]
set failed [expr {[llength $outcomes] - $passed + [llength $broken]}]
puts [format "check-capacitance: %d pins, %d pass, %d failed, %d cells without an input;\
    %d sessions on %d jobs, %.1f s wall, %.1f s ngspice CPU" [llength $outcomes] $passed $failed \
    [llength $empty] [llength $sessions] [dict get $options jobs] $wall $cpu]
exit [expr {$failed > 0}]
