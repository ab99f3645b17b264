source [file join [file dirname [file normalize [info script]]] pins.tcl]

if {$argc == 0} {
    puts stderr "usage: tclsh flow/check_pins.tcl CELL.lef ..."
    exit 2
}

set macros {}
foreach path $argv {
    if {[catch {pins::readLef $path} result]} {
        puts stderr "check_pins: $result"
        exit 2
    }
    lappend macros {*}$result
}

set summary [pins::report $macros]
puts [join [dict get $summary lines] \n]
exit [expr {[dict get $summary failed] > 0}]
