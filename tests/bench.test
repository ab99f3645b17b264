package require tcltest 2.5
namespace import ::tcltest::*

namespace eval benchTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases bench]
    variable build [file join $root build tests bench]
    variable runs [dict create]
}
source [file join $benchTest::root flow files.tcl]

# a stand-in flip-flop with the given Q levels
proc benchTest::flop {name low high} {
    variable cases
    variable build
    set path [file join $build $name.spice]
    spill $path [string map [list @LOW@ $low @HIGH@ $high] [slurp [file join $cases flop.spice.in]]]
    return $path
}

# a bench of study/energy on stand-in cells at 1.8 V; returns the figures
# that it printed as 'name = value'
proc benchTest::run {bench name cells} {
    variable root
    variable cases
    variable build
    variable runs
    if {[dict exists $runs $bench:$name]} {
        return [dict get $runs $bench:$name]
    }
    set lines [split [slurp [file join $root study energy $bench.spice]] \n]
    set deck [list "* $bench on $name" ".param vdd=1.8" \
        ".include \"[file join $cases inverter.spice]\""]
    foreach path $cells {
        lappend deck ".include \"$path\""
    }
    set folder [file join $build $bench $name]
    spill [file join $folder deck.spice] "[join [concat $deck [lrange $lines 1 end]] \n]\n"
    spill [file join $folder .spiceinit] "set num_threads=1\n"
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.spice 2>@1} output]
    cd $here
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)$} [string trim $line] -> key value]
                && [string is double -strict $value]} {
            dict set figures $key $value
        }
    }
    dict set runs $bench:$name $figures
    return $figures
}

proc benchTest::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "the bench printed no $name"
    }
    return [format %g [dict get $figures $name]]
}

proc benchTest::near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected within $tolerance"
}

# capture

test bench-1.1 {an ideal flip-flop captures every value} -body {
    benchTest::figure [benchTest::run capture ideal [list [benchTest::flop ideal 0 1.8]]] dff_tg_ok
} -result 1

test bench-1.2 {Q high 0.01 V inside its 10 % band passes} -body {
    benchTest::figure [benchTest::run capture highInside [list [benchTest::flop highInside 0 1.63]]] \
        dff_tg_ok
} -result 1

test bench-1.3 {Q high 0.01 V past its 10 % band fails} -body {
    benchTest::figure [benchTest::run capture highPast [list [benchTest::flop highPast 0 1.61]]] \
        dff_tg_ok
} -result 0

test bench-1.4 {Q low 0.01 V inside its 10 % band passes} -body {
    benchTest::figure [benchTest::run capture lowInside [list [benchTest::flop lowInside 0.17 1.8]]] \
        dff_tg_ok
} -result 1

test bench-1.5 {Q low 0.01 V past its 10 % band fails} -body {
    benchTest::figure [benchTest::run capture lowPast [list [benchTest::flop lowPast 0.19 1.8]]] \
        dff_tg_ok
} -result 0

test bench-1.6 {Q that moves at the falling edge fails} -body {
    benchTest::figure [benchTest::run capture falling \
        [list [file join $benchTest::cases falling_edge_flop.spice]]] dff_tg_ok
} -result 0

test bench-1.7 {DFF_SP18_X1 is judged as DFF_TG_X1 is} -body {
    list [benchTest::figure [benchTest::run capture ideal [list [benchTest::flop ideal 0 1.8]]] \
            dff_sp18_ok] \
        [benchTest::figure [benchTest::run capture highPast [list [benchTest::flop highPast 0 1.61]]] \
            dff_sp18_ok] \
        [benchTest::figure [benchTest::run capture falling \
            [list [file join $benchTest::cases falling_edge_flop.spice]]] dff_sp18_ok]
} -result {1 0 0}

test bench-1.8 {no flip-flop, no figure} -body {
    benchTest::figure [benchTest::run capture missing {}] dff_tg_ok
} -returnCodes error -result {the bench printed no dff_tg_ok}

# clock energy, by hand: CLK rising charges 2 fF + 4 fF to 1.8 V and falling
# takes back the 2 fF only, so (10.8 fC + 3.6 fC) / 3.6 V = 4 fF and
# 1.8 V * 10.8 fC = 19.44 fJ; VPWR charges 10 fF a cycle,
# 10 fF * 1.8 V^2 = 32.4 fJ, and 5 fF in the DFF_SP18_X1 stand-in, 16.2 fJ

test bench-2.1 {clock-pin capacitance of known capacitors on the CLK source} -body {
    set figures [benchTest::run clock_energy known [list [file join $benchTest::cases energy_flop.spice]]]
    list [benchTest::near [benchTest::figure $figures tg_clock_cap_ff] 4.0 0.04] \
        [benchTest::near [benchTest::figure $figures hd_clock_cap_ff] 4.0 0.04]
} -result {ok ok}

test bench-2.2 {clock-pin energy is the rising edge's charge times VDD} -body {
    set figures [benchTest::run clock_energy known [list [file join $benchTest::cases energy_flop.spice]]]
    list [benchTest::near [benchTest::figure $figures tg_clock0_fj] 19.44 0.2] \
        [benchTest::near [benchTest::figure $figures tg_clock1_fj] 19.44 0.2]
} -result {ok ok}

test bench-2.3 {energy per cycle adds C V^2 from VPWR to the clock-pin energy} -body {
    set figures [benchTest::run clock_energy known [list [file join $benchTest::cases energy_flop.spice]]]
    list [benchTest::near [benchTest::figure $figures tg_held0_fj] 51.84 0.5] \
        [benchTest::near [benchTest::figure $figures tg_held1_fj] 51.84 0.5] \
        [benchTest::near [benchTest::figure $figures tg_held_fj] 51.84 0.5] \
        [benchTest::near [benchTest::figure $figures tg_toggle_fj] 51.84 0.5] \
        [benchTest::near [benchTest::figure $figures hd_held_fj] 51.84 0.5]
} -result {ok ok ok ok ok}

test bench-2.4 {the ratio of held energies, DFF_SP18_X1 over DFF_TG_X1} -body {
    set figures [benchTest::run clock_energy known [list [file join $benchTest::cases energy_flop.spice]]]
    # (16.2 + 19.44) / (32.4 + 19.44)
    list [benchTest::near [benchTest::figure $figures sp18_held_fj] 35.64 0.36] \
        [benchTest::near [benchTest::figure $figures sp18_over_tg] 0.6875 0.007]
} -result {ok ok}

cleanupTests
