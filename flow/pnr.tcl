# placement and routing of a block on sutrack, with the technology of the
# sky130hs platform, or on the kit's sky130_fd_sc_hs or sky130_fd_sc_hd,
# each with the technology of its own platform

set root $::env(ROOT)
set library $::env(LIBRARY)
set netlist $::env(NETLIST)
set output $::env(OUTPUT)
source [file join $root flow dontuse.tcl]
source [file join $root flow design.tcl]
set top [design::top]
set clockPort [design::clockPort]
design::clockPeriod
set utilization [design::utilization]

set platforms [file join $::env(FLOW_HOME) platforms]
switch -- $library {
    sutrack {
        set platform [file join $platforms sky130hs]
        set techLef [file join $platform lef sky130_fd_sc_hs.tlef]
        set lefs [concat [list [file join $root lef sutrack_site.lef]] \
            [lsort [glob [file join $root lef *_X*.lef]]]]
        set liberty [file join $root lib sutrack__tt_025C_1v80.lib]
        set site sutrack
        set tap TAP_X1
        set fills {FILL_X1}
    }
    hs {
        set platform [file join $platforms sky130hs]
        set techLef [file join $platform lef sky130_fd_sc_hs.tlef]
        set lefs [list [file join $platform lef sky130_fd_sc_hs_merged.lef]]
        set liberty [file join $platform lib sky130_fd_sc_hs__tt_025C_1v80.lib]
        set site unit
        set tap sky130_fd_sc_hs__tapvpwrvgnd_1
        set fills {sky130_fd_sc_hs__fill_1 sky130_fd_sc_hs__fill_2 sky130_fd_sc_hs__fill_4
            sky130_fd_sc_hs__fill_8}
    }
    hd {
        set platform [file join $platforms sky130hd]
        set techLef [file join $platform lef sky130_fd_sc_hd.tlef]
        set lefs [list [file join $platform lef sky130_fd_sc_hd_merged.lef]]
        set liberty [file join $platform lib sky130_fd_sc_hd__tt_025C_1v80.lib]
        set site unithd
        set tap sky130_fd_sc_hd__tapvpwrvgnd_1
        set fills {sky130_fd_sc_hd__fill_1 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_4
            sky130_fd_sc_hd__fill_8}
    }
    default {
        error "LIBRARY must be sutrack, hs or hd"
    }
}

# the dont-use list of a kit's platform
set dontUse {}
if {$library ne "sutrack"} {
    set dontUse [dontuse::read [file join $platform config.mk]]
}

# the platform's scripts read these
set ::env(MIN_ROUTING_LAYER) met1
set ::env(MAX_ROUTING_LAYER) met5
set ::env(MIN_CLK_ROUTING_LAYER) met3
set ::env(TAP_CELL_NAME) $tap

read_lef $techLef
foreach lef $lefs {
    read_lef $lef
}
read_liberty $liberty
read_verilog $netlist
link_design $top
if {[get_ports -quiet $clockPort] eq ""} {
    error "$top has no clock port $clockPort"
}
read_sdc [file join $root flow block.sdc]

# the clock port must clock every flip-flop, because a wrong port would
# otherwise pass placement and routing and fail only in the clock report
set flops [llength [all_registers -cells]]
set clocked [llength [all_registers -cells -clock [get_clocks $clockPort]]]
if {$clocked != $flops} {
    error "clock port $clockPort reaches the clock pin of $clocked of $flops flip-flops"
}

# floorplan, taps and power
# the power grid's met4 and met5 straps need a core of 30 um or more, so a
# very small design sets a low UTILIZATION
initialize_floorplan -utilization $utilization -aspect_ratio 1 -core_space 5.55 -site $site
source [file join $platform make_tracks.tcl]
place_pins -hor_layers met3 -ver_layers met2
source [file join $platform tapcell.tcl]
source [file join $platform pdn.tcl]
pdngen

# placement without a clock tree: the clock is routed as a signal net
if {[llength $dontUse] > 0} {
    set_dont_use $dontUse
}
global_placement -density 0.6
detailed_placement
check_placement

# routing
source [file join $platform setRC.tcl]
source [file join $platform fastroute.tcl]
global_route
detailed_route -output_drc [file join $output route_drc.rpt] -verbose 0
filler_placement $fills
check_placement

# no placed cell of the dont-use list
set masters [lsort -unique [lmap inst [[ord::get_db_block] getInsts] {[$inst getMaster] getName}]]
set forbidden [dontuse::forbidden $dontUse $masters]
if {[llength $forbidden] > 0} {
    error "cells of the platform's dont-use list are placed: $forbidden"
}

# routed views and parasitics
source [file join $root flow finish.tcl]
