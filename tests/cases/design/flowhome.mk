SOURCES := $(FLOW_HOME)/designs/src/gcd/gcd.v
TOP := gcd
CLOCK_PORT := clk
CLOCK_PERIOD := 10
UTILIZATION := 30
SP18_MODULES := *
