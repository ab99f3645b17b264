SOURCES := block/acc_lfsr.v
TOP := acc_lfsr
CLOCK_PORT := rst
CLOCK_PERIOD := 20
UTILIZATION := 40
TG_MODULES := lfsr16
SP18_MODULES := accumulator16
