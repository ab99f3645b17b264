yosys -import

set root $::env(ROOT)
set liberty $::env(LIBERTY)
set flops $::env(FLOPS)
set output $::env(OUTPUT)
set top acc_lfsr
set sources [list [file join $root block acc_lfsr.v]]
if {[info exists ::env(TOP)]} {
    set top $::env(TOP)
    set sources $::env(SOURCES)
}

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
        dfflibmap -liberty $liberty -dont_use DFF_SP18_X1 lfsr16
        dfflibmap -liberty $liberty -dont_use DFF_TG_X1 accumulator16
    }
    sp18 {
        dfflibmap -liberty $liberty -dont_use DFF_TG_X1
    }
    tg {
        dfflibmap -liberty $liberty -dont_use DFF_SP18_X1
    }
    kit {
        dfflibmap -liberty $liberty
    }
    default {
        error "FLOPS must be mixed, sp18, tg or kit"
    }
}

# the supergate mapper, as ABC's newer one stops on a library without a buffer
abc -liberty $liberty -script [file join $root flow abc.script]
flatten
opt_clean -purge
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output
