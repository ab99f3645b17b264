SOURCES := block/acc_lfsr.v
TOP := acc_lfsr
CLOCK_PORT := clk
CLOCK_PERIOD := 20
UTILIZATION := 99
TG_MODULES := lfsr16
SP18_MODULES := accumulator16
