# clock-loaded transistors of a flip-flop: those whose gate is on the clock
# pin or on a net that only inverters of clock nets drive

namespace eval clockload {}

# the transistors of one subcircuit as {name type drain gate source}
proc clockload::devices {text cell} {
    regsub -all {\n\+} $text " " text
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {$inside} {
            if {[string equal -nocase [lindex $words 0] .ends]} {
                break
            }
            lappend lines $words
        } elseif {[string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] eq $cell} {
            set inside 1
        }
    }
    if {!$inside} {
        error "no .subckt $cell"
    }
    set devices {}
    foreach words $lines {
        set name [lindex $words 0]
        if {![regexp -nocase {^[xm]} $name]} {
            continue
        }
        if {[llength $words] < 6} {
            error "device line too short: [join $words]"
        }
        set model [lindex $words 5]
        if {[regexp -nocase {nfet} $model]} {
            set type n
        } elseif {[regexp -nocase {pfet} $model]} {
            set type p
        } else {
            error "device $name of model $model is no transistor"
        }
        lappend devices [list $name $type {*}[lrange $words 1 3]]
    }
    if {[llength $devices] == 0} {
        error "no transistor in $cell"
    }
    return $devices
}

# the inverter input that alone drives a net, or "" when anything else
# drives it too
proc clockload::inverterInput {devices net power ground} {
    set drivers {}
    foreach device $devices {
        lassign $device name type drain gate source
        if {$drain eq $net || $source eq $net} {
            lappend drivers $device
        }
    }
    if {[llength $drivers] != 2} {
        return ""
    }
    set gates {}
    set kinds {}
    foreach device $drivers {
        lassign $device name type drain gate source
        set other [expr {$drain eq $net ? $source : $drain}]
        if {!($type eq "n" && $other eq $ground) && !($type eq "p" && $other eq $power)} {
            return ""
        }
        lappend gates $gate
        lappend kinds $type
    }
    if {[lindex $gates 0] ne [lindex $gates 1] || [lsort $kinds] ne {n p}} {
        return ""
    }
    return [lindex $gates 0]
}

# the clock nets and the count of transistors gated by them
proc clockload::count {devices clock {power VPWR} {ground VGND}} {
    set nets [list $clock]
    set grown 1
    while {$grown} {
        set grown 0
        set candidates {}
        foreach device $devices {
            lassign $device name type drain gate source
            lappend candidates $drain $source
        }
        foreach net [lsort -unique $candidates] {
            if {$net in $nets || $net in [list $power $ground]} {
                continue
            }
            if {[inverterInput $devices $net $power $ground] in $nets} {
                lappend nets $net
                set grown 1
            }
        }
    }
    set loaded 0
    foreach device $devices {
        if {[lindex $device 3] in $nets} {
            incr loaded
        }
    }
    return [list $loaded $nets]
}

if {[info exists argv0] && [file tail $argv0] eq "clockload.tcl"} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh study/energy/clockload.tcl NETLIST CELL CLOCK"
        exit 2
    }
    lassign $argv path cell clock
    if {[catch {
        set channel [open $path]
        set text [read $channel]
        close $channel
        lassign [clockload::count [clockload::devices $text $cell] $clock] loaded nets
    } message]} {
        puts stderr "clockload: $message"
        exit 1
    }
    puts "$cell: $loaded clock-loaded transistors on [join $nets {, }]"
}
