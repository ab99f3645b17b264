SOURCES := tests/cases/design/pair.v
TOP := pair
CLOCK_PORT := clk
CLOCK_PERIOD := 10
UTILIZATION := 5
TG_MODULES := pair
SP18_MODULES := stage
