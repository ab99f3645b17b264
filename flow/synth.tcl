yosys -import

set root $::env(ROOT)
set liberty $::env(LIBERTY)
set flops $::env(FLOPS)
set output $::env(OUTPUT)
source [file join $root flow dontuse.tcl]
source [file join $root flow design.tcl]
set top [design::top]
set sources [design::sources]
if {$flops eq "mixed"} {
    set flopModules [design::flopModules]
}

# the platform's dont-use list, which the kit libraries must have because
# their Liberty marks no cell dont_use
set dontUse {}
if {[info exists ::env(PLATFORM_CONFIG)]} {
    set dontUse [dontuse::read $::env(PLATFORM_CONFIG)]
} elseif {$flops eq "kit"} {
    error "FLOPS kit needs PLATFORM_CONFIG, the config.mk of the kit's platform"
}
set dontUseArgs {}
foreach cell $dontUse {
    lappend dontUseArgs -dont_use $cell
}

# generic synthesis; the library's cells are known as black boxes, so that
# a wrapper may place one by hand
read_liberty -lib $liberty
foreach source $sources {
    read_verilog $source
}
hierarchy -check -top $top
synth -top $top -noabc

# plain D flip-flops, so that the synchronous reset becomes logic
dfflegalize -cell {$_DFF_P_} 01

# the flip-flop of each module
switch -- $flops {
    mixed {
        set stat [tee -q -s result.json stat -json]
        set modules [lmap module [dict keys [dict get $stat modules]] {string trimleft $module \\}]
        foreach {cell other name} {DFF_TG_X1 DFF_SP18_X1 TG_MODULES DFF_SP18_X1 DFF_TG_X1 SP18_MODULES} {
            set patterns [dict get $flopModules $cell]
            design::matchModules $name $patterns $modules
            if {[llength $patterns] > 0} {
                dfflibmap -liberty $liberty -dont_use $other {*}$dontUseArgs {*}$patterns
            }
        }
    }
    sp18 {
        dfflibmap -liberty $liberty -dont_use DFF_TG_X1 {*}$dontUseArgs
    }
    tg {
        dfflibmap -liberty $liberty -dont_use DFF_SP18_X1 {*}$dontUseArgs
    }
    kit {
        dfflibmap -liberty $liberty {*}$dontUseArgs
    }
    default {
        error "FLOPS must be mixed, sp18, tg or kit"
    }
}

# every flip-flop mapped, because a generic one would only fail at link
set left [design::genericCells [tee -q -s result.json stat -json]]
set left [lsearch -all -inline -index 0 -glob $left {$_*FF*}]
if {[llength $left] > 0} {
    error "flip-flops left unmapped: [design::describeCells $left]"
}

# the supergate mapper, as ABC's newer one stops on a library without a buffer
abc -liberty $liberty {*}$dontUseArgs -script [file join $root flow abc.script]
flatten
opt_clean -purge

# constants from tie cells, so that no gate input sits on a rail
if {$flops eq "kit"} {
    if {![regexp {^(sky130_fd_sc_h[sd])__} [file tail $liberty] -> kit]} {
        error "no kit library in [file tail $liberty]"
    }
    hilomap -singleton -hicell ${kit}__conb_1 HI -locell ${kit}__conb_1 LO
} else {
    hilomap -singleton -hicell TIEHI_X1 HI -locell TIELO_X1 LO
}
opt_clean -purge

# no generic cell and no cell of the dont-use list in the netlist
set left [design::genericCells [tee -q -s result.json stat -json]]
if {[llength $left] > 0} {
    error "generic cells left unmapped: [design::describeCells $left]"
}
foreach cell $dontUse {
    select -assert-none t:$cell
}
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output
