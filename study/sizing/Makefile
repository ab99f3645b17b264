jobs ?= $(shell nproc)

.PHONY: all
all:
	tclsh sizing.tcl -jobs $(jobs)
