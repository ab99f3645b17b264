package require tcltest 2.5
namespace import ::tcltest::*

namespace eval dontuseTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases dontuse]
    variable build [file join $root build tests dontuse]
    variable platform [file join $::env(FLOW_HOME) platforms sky130hd]
}
source [file join $dontuseTest::root flow files.tcl]
source [file join $dontuseTest::root flow dontuse.tcl]
source [file join $dontuseTest::root flow clocknet.tcl]

proc dontuseTest::text {lines} {
    return [join $lines \n]
}

# the accumulator through flow/synth.tcl on sky130_fd_sc_hd with a
# config.mk of choice; the cell counts of the netlist, or Yosys's error
proc dontuseTest::synth {name config} {
    variable root
    variable build
    variable platform
    set directory [file join $build $name]
    file delete -force $directory
    file mkdir $directory
    set here [pwd]
    cd $directory
    set ::env(ROOT) $root
    set ::env(TOP) acc_lfsr
    set ::env(SOURCES) [list [file join $root block acc_lfsr.v] [file join $root block generic_cells.v]]
    set ::env(LIBERTY) [file join $platform lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    set ::env(FLOPS) kit
    set ::env(OUTPUT) [file join $directory netlist.v]
    set ::env(TMPDIR) /tmp
    if {$config ne ""} {
        set ::env(PLATFORM_CONFIG) $config
    }
    set status [catch {exec yosys -q -l synth.log -c [file join $root flow synth.tcl] > /dev/null} \
        message]
    foreach name {TOP SOURCES LIBERTY FLOPS OUTPUT PLATFORM_CONFIG} {
        unset -nocomplain ::env($name)
    }
    cd $here
    if {$status} {
        set log [slurp [file join $directory synth.log]]
        if {![regexp -line {^ERROR: (.*)$} $log -> reason]} {
            set reason $message
        }
        error "synthesis failed: $reason"
    }
    return [clocknet::cellCounts [slurp [file join $directory netlist.v]]]
}

# config.mk files

test dontuse-1.1 {wildcard patterns over continuation lines and two assignments} -body {
    dontuse::read [file join $dontuseTest::cases wildcard.mk]
} -result {sky130_fd_sc_hd__probe_p_8 sky130_fd_sc_hd__probec_p_8 sky130_fd_sc_hd__lpflow_* sky130_fd_sc_hd__*_16}

test dontuse-1.2 {an empty list reads as no cell} -body {
    dontuse::read [file join $dontuseTest::cases empty.mk]
} -result {}

test dontuse-1.3 {a missing file fails} -body {
    dontuse::read [file join $dontuseTest::cases missing.mk]
} -returnCodes error -match glob -result {no */missing.mk}

test dontuse-1.4 {a file without the list fails} -body {
    dontuse::read [file join $dontuseTest::cases nolist.mk]
} -returnCodes error -match glob -result {*nolist.mk: no DONT_USE_CELLS}

test dontuse-1.5 {a list line that lost its backslash fails} -body {
    dontuse::read [file join $dontuseTest::cases garbled.mk]
} -returnCodes error -match glob \
    -result {*garbled.mk: line 7: unreadable line: sky130_fd_sc_hd__lpflow_clkbufkapwr_1 *}

test dontuse-1.6 {a garbled cell name fails} -body {
    dontuse::read [file join $dontuseTest::cases badname.mk]
} -returnCodes error -match glob -result {*badname.mk: line 1: unreadable cell name: sky130_fd_sc_hd__probe_p_8,}

# assignments

test dontuse-2.1 {= replaces and ?= keeps an earlier value} -body {
    dontuse::parse [dontuseTest::text {{DONT_USE_CELLS = a_1} {DONT_USE_CELLS += b_*}
        {export DONT_USE_CELLS = c_1} {DONT_USE_CELLS ?= d_1}}]
} -result {c_1}

test dontuse-2.2 {a list inside a conditional fails} -body {
    dontuse::parse [dontuseTest::text {{ifeq ($(FAST),1)} {DONT_USE_CELLS = a_1} endif}]
} -returnCodes error -result {line 2: DONT_USE_CELLS set inside a conditional}

test dontuse-2.3 {a variable in the list fails} -body {
    dontuse::parse {DONT_USE_CELLS += a_1 $(MORE_CELLS)}
} -returnCodes error -result {line 1: unreadable cell name: $(MORE_CELLS)}

test dontuse-2.4 {a continuation at the end of the file fails} -body {
    dontuse::parse "DONT_USE_CELLS += a_1 \\"
} -returnCodes error -result {line 1: continuation at the end of the file}

test dontuse-2.5 {patterns pick the names they match} -body {
    dontuse::forbidden {sky130_fd_sc_hd__lpflow_* sky130_fd_sc_hd__probe_p_8} \
        {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__lpflow_isobufsrc_1 sky130_fd_sc_hd__probe_p_8
            sky130_fd_sc_hd__probec_p_8}
} -result {sky130_fd_sc_hd__lpflow_isobufsrc_1 sky130_fd_sc_hd__probe_p_8}

# the platforms' own files

test dontuse-3.1 {the sky130hd list reads and names kit cells} -body {
    set cells [dontuse::read [file join $dontuseTest::platform config.mk]]
    list [expr {"sky130_fd_sc_hd__probe_p_8" in $cells}] \
        [llength [lsearch -all -inline -not -glob $cells sky130_fd_sc_hd__*]]
} -result {1 0}

test dontuse-3.2 {the sky130hs list reads} -body {
    set cells [dontuse::read [file join $::env(FLOW_HOME) platforms sky130hs config.mk]]
    llength [lsearch -all -inline -not -glob $cells sky130_fd_sc_hs__*]
} -result 0

# synthesis on sky130_fd_sc_hd

test dontuse-4.1 {the accumulator on sky130_fd_sc_hd holds no cell of the platform's list} -body {
    set counts [dontuseTest::synth platform [file join $dontuseTest::platform config.mk]]
    set cells [dontuse::read [file join $dontuseTest::platform config.mk]]
    list [dontuse::forbidden $cells [dict keys $counts]] [dict get $counts sky130_fd_sc_hd__dfxtp_1]
} -result {{} 32}

test dontuse-4.2 {without the platform's list, banning the plain inverters maps onto a listed cell} -body {
    set counts [dontuseTest::synth inverters [file join $dontuseTest::cases inverters.mk]]
    set cells [dontuse::read [file join $dontuseTest::platform config.mk]]
    expr {[llength [dontuse::forbidden $cells [dict keys $counts]]] > 0}
} -result 1

test dontuse-4.3 {with the platform's list as well, no listed cell and no plain inverter} -body {
    set config [file join $dontuseTest::build both.mk]
    file mkdir $dontuseTest::build
    spill $config "[slurp [file join $dontuseTest::platform config.mk]]\nexport DONT_USE_CELLS +=\
        sky130_fd_sc_hd__inv_* sky130_fd_sc_hd__clkinv_*\n"
    set counts [dontuseTest::synth both $config]
    dontuse::forbidden [dontuse::read $config] [dict keys $counts]
} -result {}

test dontuse-4.4 {a garbled list stops synthesis} -body {
    dontuseTest::synth garbled [file join $dontuseTest::cases garbled.mk]
} -returnCodes error -match glob -result {synthesis failed: *garbled.mk: line 7: unreadable line: *}

test dontuse-4.5 {a kit run without a list stops synthesis} -body {
    dontuseTest::synth unlisted ""
} -returnCodes error -match glob -result {synthesis failed: *FLOPS kit needs PLATFORM_CONFIG*}

cleanupTests
