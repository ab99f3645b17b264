package require tcltest 2.5
namespace import ::tcltest::*

namespace eval designTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases design]
    variable build [file join $root build tests design]
    variable names {DESIGN SOURCES TOP CLOCK_PORT CLOCK_PERIOD UTILIZATION FLOPS TG_MODULES
        SP18_MODULES}
}
source [file join $designTest::root flow files.tcl]
source [file join $designTest::root flow design.tcl]
source [file join $designTest::root flow clocknet.tcl]

# a script with the design settings of choice in the environment
proc designTest::with {settings script} {
    variable names
    foreach name $names {
        unset -nocomplain ::env($name)
    }
    dict for {name value} $settings {
        set ::env($name) $value
    }
    set status [catch {uplevel 1 $script} result]
    foreach name $names {
        unset -nocomplain ::env($name)
    }
    return -code $status $result
}

proc designTest::pair {args} {
    variable cases
    return [dict merge [dict create SOURCES [file join $cases pair.v] TOP pair CLOCK_PORT clk \
        CLOCK_PERIOD 10 UTILIZATION 5] $args]
}

# flow/synth.tcl on the pair case with the module lists of choice; the cell
# counts of the netlist, or Yosys's error
proc designTest::synth {name settings} {
    variable root
    variable build
    set directory [file join $build $name]
    file delete -force $directory
    file mkdir $directory
    set here [pwd]
    cd $directory
    set ::env(ROOT) $root
    set ::env(LIBERTY) [file join $root lib sutrack__tt_025C_1v80.lib]
    set ::env(OUTPUT) [file join $directory netlist.v]
    set ::env(TMPDIR) /tmp
    set status [catch {
        with $settings {
            exec yosys -q -l synth.log -c [file join $root flow synth.tcl] > /dev/null
        }
    } message]
    unset ::env(LIBERTY) ::env(OUTPUT)
    cd $here
    if {$status} {
        if {![file readable [file join $directory synth.log]] || ![regexp -line \
                {^ERROR: TCL interpreter returned an error: (.*)$} \
                [slurp [file join $directory synth.log]] -> reason]} {
            set reason $message
        }
        error "synthesis failed: $reason"
    }
    return [clocknet::cellCounts [slurp [file join $directory netlist.v]]]
}

# make in the project folder; exit status and output
proc designTest::make {args} {
    variable root
    set status 0
    if {[catch {exec env -u MAKEFLAGS -u MAKELEVEL make -s --no-print-directory -C $root {*}$args \
            2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# settings

test design-1.1 {the settings read back} -body {
    designTest::with [designTest::pair] {
        list [design::sources] [design::top] [design::clockPort] [design::clockPeriod] \
            [design::utilization]
    }
} -result [list [file join $designTest::cases pair.v] pair clk 10 5]

test design-1.2 {a missing source file fails with its name} -body {
    designTest::with [designTest::pair SOURCES [list [file join $designTest::cases pair.v] \
            [file join $designTest::cases missing.v]]] {
        design::check
    }
} -returnCodes error -result "no source file [file join $designTest::cases missing.v]"

test design-1.3 {a missing setting fails with its name} -body {
    designTest::with [dict remove [designTest::pair] CLOCK_PERIOD] {
        design::check
    }
} -returnCodes error -result {CLOCK_PERIOD is not set}

test design-1.4 {a period with a unit fails} -body {
    designTest::with [designTest::pair CLOCK_PERIOD 10ns] {
        design::check
    }
} -returnCodes error -result {CLOCK_PERIOD is no period in ns: 10ns}

test design-1.5 {a utilisation above 100 fails} -body {
    designTest::with [designTest::pair UTILIZATION 140] {
        design::check
    }
} -returnCodes error -result {UTILIZATION is no percentage: 140}

test design-1.6 {the variant mixed without module lists fails} -body {
    designTest::with [designTest::pair FLOPS mixed] {
        design::check
    }
} -returnCodes error -result {FLOPS mixed needs TG_MODULES or SP18_MODULES}

test design-1.7 {a pattern that matches no module fails} -body {
    design::matchModules TG_MODULES {pair nomodule} {pair stage}
} -returnCodes error -result {TG_MODULES: no module matches nomodule, the design has pair, stage}

test design-1.8 {generic cells are named with count and module} -body {
    set stat {modules {{\pair} {num_cells_by_type {DFF_TG_X1 2 stage 1 {$_DFF_P_} 2}}
        {\stage} {num_cells_by_type {{$_AND_} 3 DFF_SP18_X1 2}}}}
    design::describeCells [design::genericCells $stat]
} -result {$_AND_ (3 in stage), $_DFF_P_ (2 in pair)}

# synthesis of the variant mixed

test design-2.1 {each listed module takes its flip-flop} -body {
    set counts [designTest::synth listed [designTest::pair FLOPS mixed TG_MODULES pair \
        SP18_MODULES stage]]
    list [dict get $counts DFF_TG_X1] [dict get $counts DFF_SP18_X1]
} -result {2 2}

test design-2.2 {the DFF_TG_X1 list is mapped first} -body {
    set counts [designTest::synth pattern [designTest::pair FLOPS mixed TG_MODULES stage \
        SP18_MODULES *]]
    list [dict get $counts DFF_TG_X1] [dict get $counts DFF_SP18_X1]
} -result {2 2}

test design-2.3 {a module list that matches nothing stops synthesis} -body {
    designTest::synth nomatch [designTest::pair FLOPS mixed TG_MODULES nomodule SP18_MODULES stage]
} -returnCodes error -result {synthesis failed: TG_MODULES: no module matches nomodule, the design has pair, stage}

test design-2.4 {a module with flip-flops in neither list leaves $_DFF_P_ and stops synthesis} -body {
    designTest::synth unlisted [designTest::pair FLOPS mixed SP18_MODULES stage]
} -returnCodes error -result {synthesis failed: flip-flops left unmapped: $_DFF_P_ (2 in pair)}

test design-2.6 {a $print cell left in the mapped netlist stops synthesis} -body {
    designTest::synth display [designTest::pair FLOPS tg TOP display \
        SOURCES [file join $designTest::cases display.v]]
} -returnCodes error -result {synthesis failed: generic cells left unmapped: $print (1 in display)}

test design-2.5 {a missing source stops synthesis before Yosys reads any} -body {
    set missing [file join $designTest::cases missing.v]
    list [catch {designTest::synth nosource [designTest::pair FLOPS tg SOURCES [list \
        [file join $designTest::cases pair.v] $missing]]} message] \
        [string equal $message "synthesis failed: no source file $missing"] \
        [regexp {Executing Verilog} [slurp [file join $designTest::build nosource synth.log]]]
} -result {1 1 0}

test design-2.7 {a module list that names only the parent leaves the flip-flops of its submodule} -body {
    designTest::synth parent [designTest::pair FLOPS mixed TG_MODULES pair]
} -returnCodes error -result {synthesis failed: flip-flops left unmapped: $_DFF_P_ (2 in stage)}

# make

test design-3.1 {the accumulator is the default design} -body {
    lindex [designTest::make --eval {print-design: ; @echo $(DESIGN) $(TOP) $(CLOCK_PORT)\
        $(CLOCK_PERIOD) $(UTILIZATION) $(TG_MODULES) $(SP18_MODULES) $(BLOCK)} print-design] 1
} -result {acc_lfsr acc_lfsr clk 20 40 lfsr16 accumulator16 build/block/acc_lfsr}

test design-3.2 {a missing source file stops make block before Yosys} -body {
    file delete -force [file join $designTest::root build block nosource]
    lassign [designTest::make block DESIGN=nosource DESIGN_MK=tests/cases/design/nosource.mk] \
        status output
    list $status [lindex [split $output \n] 0] \
        [file exists [file join $designTest::root build block nosource]]
} -result {2 {design nosource: no source file tests/cases/design/missing.v} 0}

test design-3.3 {a design without its fragment stops make} -body {
    designTest::make block DESIGN=nodesign
} -match glob -result {2 {Makefile:* no block/nodesign.mk for DESIGN nodesign.  Stop.}}

test design-3.4 {make compare takes the accumulator alone} -body {
    lindex [designTest::make compare DESIGN=nosource DESIGN_MK=tests/cases/design/nosource.mk] 0
} -result 2

# failures that print their cause

test design-3.5 {a top module that does not exist prints Yosys's message and the log's path} -body {
    file delete -force [file join $designTest::root build block wrongtop]
    lassign [designTest::make block DESIGN=wrongtop DESIGN_MK=tests/cases/design/wrongtop.mk] \
        status output
    list $status \
        [string match "*synthesis failed, last lines of build/block/wrongtop/mixed/synth.log:*" $output] \
        [string match "*ERROR: Module `nosuch' not found!*" $output] \
        [string match "*cannot open*" $output]
} -result {2 1 1 0}

test design-3.6 {a utilisation that cannot place prints OpenROAD's message and the log's path} -body {
    file delete -force [file join $designTest::root build block overfull]
    lassign [designTest::make build/block/overfull/mixed/final.odb DESIGN=overfull \
        DESIGN_MK=tests/cases/design/overfull.mk] status output
    list $status \
        [string match "*placement and routing failed, last lines of build/block/overfull/mixed/pnr.log:*" \
            $output] \
        [regexp {ERROR GPL-0301\] Utilization [0-9.]+ % exceeds 100%} $output]
} -result {2 1 1}

test design-3.7 {a clock port that clocks no flip-flop stops the flow before placement} -body {
    file delete -force [file join $designTest::root build block resetclock]
    lassign [designTest::make build/block/resetclock/mixed/final.odb DESIGN=resetclock \
        DESIGN_MK=tests/cases/design/resetclock.mk] status output
    set log [slurp [file join $designTest::root build block resetclock mixed pnr.log]]
    list $status \
        [string match "*clock port rst reaches the clock pin of 0 of 32 flip-flops*" $output] \
        [regexp {GPL-|GRT-|DRT-} $log]
} -result {2 1 0}

test design-3.8 {a failing clock report removes its report and prints its log} -setup {
    set block [file join $designTest::root build block reportfail]
    file delete -force $block
    set settings {DESIGN=reportfail DESIGN_MK=tests/cases/design/pair.mk}
} -body {
    designTest::make build/block/reportfail/mixed/netlist.v {*}$settings
    spill [file join $block mixed final.odb] "no database\n"
    spill [file join $block mixed clock.txt] "clock_period_ns 10\n"
    file mtime [file join $block mixed clock.txt] [expr {[clock seconds] - 60}]
    lassign [designTest::make build/block/reportfail/mixed/clock.txt {*}$settings] status output
    list $status \
        [string match "*the clock report failed, last lines of build/block/reportfail/mixed/clock.log:*" \
            $output] \
        [file exists [file join $block mixed clock.txt]]
} -result {2 1 0}

# settings on the command line

test design-4.1 {the settings file is rewritten only when a setting changes} -setup {
    set path [file join $designTest::root build block settings settings.txt]
    file delete -force [file dirname $path]
    set settings {DESIGN=settings DESIGN_MK=tests/cases/design/pair.mk}
} -body {
    designTest::make build/block/settings/settings.txt {*}$settings
    set first [file mtime $path]
    file mtime $path [expr {$first - 10}]
    designTest::make build/block/settings/settings.txt {*}$settings
    set same [expr {[file mtime $path] == $first - 10}]
    designTest::make build/block/settings/settings.txt {*}$settings UTILIZATION=7
    list $same [expr {[file mtime $path] > $first - 10}] \
        [regexp {UTILIZATION='7'} [slurp $path]]
} -result {1 1 1}

test design-4.2 {a setting given on the command line rebuilds the block, an unchanged one does not} -setup {
    file delete -force [file join $designTest::root build block rebuild]
    set settings {DESIGN=rebuild DESIGN_MK=tests/cases/design/pair.mk}
    set netlist build/block/rebuild/mixed/netlist.v
} -body {
    set built [lindex [designTest::make $netlist {*}$settings] 0]
    set results [list $built]
    foreach change {{} UTILIZATION=7 CLOCK_PORT=ck TOP=stage SP18_MODULES=*} {
        lappend results [lindex [designTest::make -q $netlist {*}$settings {*}$change] 0]
    }
    designTest::make $netlist {*}$settings UTILIZATION=7
    lappend results [lindex [designTest::make -q $netlist {*}$settings UTILIZATION=7] 0] \
        [lindex [designTest::make -q $netlist {*}$settings] 0]
} -result {0 0 1 1 1 1 0 1}

test design-4.4 {sources may be absolute or given with a make variable} -setup {
    file delete -force [file join $designTest::root build block flowhome]
    file delete -force [file join $designTest::root build block absolute]
} -body {
    set flowHome [lindex [designTest::make build/block/flowhome/tg/netlist.v DESIGN=flowhome \
        DESIGN_MK=tests/cases/design/flowhome.mk] 0]
    set counts [clocknet::cellCounts [slurp [file join $designTest::root build block flowhome tg \
        netlist.v]]]
    set absolute [lindex [designTest::make build/block/absolute/tg/netlist.v DESIGN=absolute \
        DESIGN_MK=tests/cases/design/pair.mk SOURCES=[file join $designTest::cases pair.v]] 0]
    list $flowHome [expr {[dict get $counts DFF_TG_X1] > 0}] $absolute \
        [dict get [clocknet::cellCounts [slurp [file join $designTest::root build block absolute tg \
            netlist.v]]] DFF_TG_X1]
} -result {0 1 0 4}

test design-4.5 {a sutrack variant reads SUTRACK_SOURCES and a kit twin KIT_SOURCES} -setup {
    file delete -force [file join $designTest::root build block split]
} -body {
    lmap variant {mixed hs} {
        lassign [designTest::make -n build/block/split/$variant/netlist.v DESIGN=split \
            DESIGN_MK=tests/cases/design/pair.mk SUTRACK_SOURCES=block/sutrack_cells.v \
            KIT_SOURCES=block/generic_cells.v] status output
        regexp {SOURCES='([^']*)'[^\n]*yosys} $output -> sources
        list $status [lmap path $sources {file tail $path}]
    }
} -result {{0 {pair.v sutrack_cells.v}} {0 {pair.v generic_cells.v}}}

test design-4.6 {a missing SUTRACK_SOURCES file stops the build before Yosys} -setup {
    file delete -force [file join $designTest::root build block nocells]
} -body {
    lassign [designTest::make build/block/nocells/mixed/netlist.v DESIGN=nocells \
        DESIGN_MK=tests/cases/design/pair.mk SUTRACK_SOURCES=block/missing_cells.v] status output
    list $status [lindex [split $output \n] 0]
} -result {2 {design nocells: no source file block/missing_cells.v}}

# every variant has a GDS

test design-4.3 {the GDS of every sutrack variant is a target} -setup {
    file delete -force [file join $designTest::root build block gds]
} -body {
    lmap variant {mixed sp18 tg} {
        lassign [designTest::make -n build/block/gds/$variant/final.gds DESIGN=gds \
            DESIGN_MK=tests/cases/design/pair.mk] status output
        list $status [regexp "cd build/block/gds/$variant && \[^\\n\]*magic" $output]
    }
} -result {{0 1} {0 1} {0 1}}

cleanupTests
