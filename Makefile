CELLS := INV_X1 NAND2_X1 AOI21_X1 NOR2_X1 OAI21_X1 AOI22_X1 TIEHI_X1 TIELO_X1 DFF_TG_X1 DFF_SP18_X1 \
	TAP_X1 FILL_X1
# longest characterisation sessions first, so that make -j starts them first
LOGIC_CELLS := DFF_SP18_X1 DFF_TG_X1 AOI22_X1 AOI21_X1 OAI21_X1 NOR2_X1 NAND2_X1 INV_X1 TIEHI_X1 TIELO_X1
KIT_CELLS := sky130_fd_sc_hd__a21oi_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__inv_1
LIB_CORNERS := tt_025C_1v80 ss_100C_1v60
CONFIG := signoff/sutrack.toml
KITREF_CONFIG := signoff/kitref.toml
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# nproc honours OMP_NUM_THREADS, which the ngspice runs set to 1
CORES := $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)

LEFS := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
KIT_EXTRACTED := $(KIT_CELLS:%=build/extracted/%.spice)
LIBS := $(LIB_CORNERS:%=build/lib/sutrack__%.lib)
VERILOG := $(LOGIC_CELLS:%=build/verilog/%.v)
CHAR := $(wildcard char/*.tcl)

# each stage prints its own time, which CI reports
define timed
	@start=$$(date +%s); $(2); status=$$?; \
	echo "stage $(1): $$(( $$(date +%s) - start )) s"; exit $$status
endef

.PHONY: all views extract lib verilog check-constraints kitref sizing race race-yield sizing-sp18 block \
	compare commit-views test check-power check-energy check-capacitance check-licon datasheets check-datasheets vmin \
	vmin-sessions vmin-point test-vmin \
	pins signoff second-block second clean

all: views extract lib block

views: $(LEFS)

build/lef/%.lef: cells/%.mag flow/magic/views.tcl flow/abstract.tcl
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@mkdir -p build/lef build/gds build/drc build/netgen build/magic/$*
	cd build/magic/$* && CELL=$* ROOT=$(CURDIR) magic -dnull -noconsole -rcfile $(MAGICRC) \
		$(CURDIR)/flow/magic/views.tcl > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@test -s $@ || { echo "magic wrote no LEF for $*"; exit 1; }

extract: $(EXTRACTED)

$(EXTRACTED) &: $(CELLS:%=cells/%.mag) $(CELLS:%=cells/%.spice) $(CONFIG)
	signoff extract $(CONFIG)

$(KIT_EXTRACTED) &: $(KITREF_CONFIG)
	signoff extract $(KITREF_CONFIG)

KIT_FLOP_EXTRACTED := build/extracted/sky130_fd_sc_hd__dfxtp_1.spice
$(KIT_FLOP_EXTRACTED): $(KITREF_CONFIG)
	signoff extract $(KITREF_CONFIG) sky130_fd_sc_hd__dfxtp_1

# characterisation: one ngspice session for each cell and corner
define session
build/char/$(2)/$(3)/result.txt: build/extracted/$(3).spice $(CHAR)
	tclsh char/char.tcl run $(1) $(3) $(2)
endef
$(foreach corner,$(LIB_CORNERS),$(foreach cell,$(LOGIC_CELLS),\
	$(eval $(call session,sutrack,$(corner),$(cell)))))
$(foreach cell,$(KIT_CELLS),$(eval $(call session,kitref,tt_025C_1v80,$(cell))))

define liberty
build/lib/$(1)__$(2).lib: $(foreach cell,$(3),build/char/$(2)/$(cell)/result.txt) $(4) $(CHAR)
	tclsh char/char.tcl liberty $(1) $(2)
endef
$(foreach corner,$(LIB_CORNERS),\
	$(eval $(call liberty,sutrack,$(corner),$(LOGIC_CELLS),$(LOGIC_CELLS:%=build/lef/%.lef))))
$(eval $(call liberty,kitref,tt_025C_1v80,$(KIT_CELLS)))

# constraint check: one session for each flip-flop and corner on the
# committed Liberty
FLOPS := DFF_SP18_X1 DFF_TG_X1
CONSTRAINT_RESULTS := $(foreach corner,$(LIB_CORNERS),$(FLOPS:%=build/constraints/$(corner)/%/result.txt))
define constraints
build/constraints/$(1)/$(2)/result.txt: lib/sutrack__$(1).lib build/extracted/$(2).spice $(CHAR)
	tclsh char/char.tcl constraints $(2) $(1)
endef
$(foreach corner,$(LIB_CORNERS),$(foreach cell,$(FLOPS),$(eval $(call constraints,$(corner),$(cell)))))

$(VERILOG) &: build/lib/sutrack__tt_025C_1v80.lib $(CHAR)
	tclsh char/char.tcl verilog

# corners one after the other, so that each prints its own wall time
lib:
	@for corner in $(LIB_CORNERS); do \
		start=$$(date +%s); \
		$(MAKE) --no-print-directory -j $(CORES) build/lib/sutrack__$$corner.lib || exit 1; \
		tclsh char/char.tcl benchmark sutrack $$start $$corner || exit 1; \
	done
	@$(MAKE) --no-print-directory verilog

verilog: $(VERILOG)

# every session runs, so that the judgement names each one that failed
check-constraints: extract
	@$(MAKE) --no-print-directory -k -j $(CORES) $(CONSTRAINT_RESULTS); sessions=$$?; \
	tclsh char/char.tcl check-constraints; check=$$?; \
	[ $$sessions -eq 0 ] && [ $$check -eq 0 ]

kitref:
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory -j $(CORES) build/lib/kitref__tt_025C_1v80.lib || exit 1; \
	tclsh char/char.tcl benchmark kitref $$start tt_025C_1v80
	@signoff run $(KITREF_CONFIG)

# block: synthesis, placement and routing, GDS and clock report of the
# design DESIGN with its settings from block/DESIGN.mk, on the committed views
# that a user of the library places

# DESIGN is set with := and the settings are cleared before the fragment is
# read, so that a variable of the same name in the shell never reaches the block
DESIGN := acc_lfsr
DESIGN_MK := block/$(DESIGN).mk
SOURCES :=
SUTRACK_SOURCES :=
KIT_SOURCES :=
TOP :=
CLOCK_PORT :=
CLOCK_PERIOD :=
UTILIZATION := 40
TG_MODULES :=
SP18_MODULES :=
ifeq ($(wildcard $(DESIGN_MK)),)
$(error no $(DESIGN_MK) for DESIGN $(DESIGN))
endif
include $(DESIGN_MK)
BLOCK := build/block/$(DESIGN)
DESIGN_ENV = DESIGN=$(DESIGN) TOP='$(TOP)' CLOCK_PORT='$(CLOCK_PORT)' CLOCK_PERIOD='$(CLOCK_PERIOD)' \
	UTILIZATION='$(UTILIZATION)' TG_MODULES='$(TG_MODULES)' SP18_MODULES='$(SP18_MODULES)'
ALL_SOURCES = $(SOURCES) $(SUTRACK_SOURCES) $(KIT_SOURCES)

# the kit twins read the dont-use list from their platform's own config.mk
VARIANTS := mixed sp18 tg
HS_LIB = $(FLOW_HOME)/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib
HD_LIB = $(FLOW_HOME)/platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HS_CONFIG = $(FLOW_HOME)/platforms/sky130hs/config.mk
HD_CONFIG = $(FLOW_HOME)/platforms/sky130hd/config.mk
BLOCK_FLOW := $(DESIGN_MK) $(wildcard $(ALL_SOURCES)) flow/synth.tcl flow/abc.script flow/pnr.tcl \
	flow/block.sdc flow/dontuse.tcl flow/design.tcl flow/finish.tcl
SUTRACK_VIEWS := lib/sutrack__tt_025C_1v80.lib $(wildcard lef/*.lef)

# a failing tool's log, named from the repository, and its last lines
log_failure = { echo "$(1) failed, last lines of $(2):"; tail -n 20 $(CURDIR)/$(2); exit 1; }

# the effective settings, with those given on the command line; the file is
# rewritten only when they change, so that a changed setting rebuilds the
# block and an unchanged one does not, and the settings are checked first
SETTINGS_TEXT = $(strip $(DESIGN_ENV) SOURCES='$(SOURCES)' SUTRACK_SOURCES='$(SUTRACK_SOURCES)' \
	KIT_SOURCES='$(KIT_SOURCES)')
ifneq ($(strip $(file <$(BLOCK)/settings.txt)),$(SETTINGS_TEXT))
$(BLOCK)/settings.txt: settings-changed
endif
$(BLOCK)/settings.txt:
	@$(DESIGN_ENV) SOURCES='$(ALL_SOURCES)' tclsh flow/design.tcl
	@mkdir -p $(@D)
	@printf '%s\n' '$(subst ','\'',$(SETTINGS_TEXT))' > $@
.PHONY: settings-changed
settings-changed:

# the variant's own settings are checked before Yosys runs, with the source
# names as the fragment gives them; a sutrack variant reads SUTRACK_SOURCES
# after SOURCES, and a kit twin KIT_SOURCES
define variant
$(BLOCK)/$(1)/netlist.v: $(BLOCK)/settings.txt $(BLOCK_FLOW) $(2) $(6)
	@$(DESIGN_ENV) SOURCES='$(SOURCES) $(7)' FLOPS=$(4) tclsh flow/design.tcl
	@mkdir -p $(BLOCK)/$(1)
	cd $(BLOCK)/$(1) && TMPDIR=/tmp ROOT=$(CURDIR) LIBERTY=$(3) FLOPS=$(4) \
		$(DESIGN_ENV) SOURCES='$(abspath $(SOURCES) $(7))' \
		$(if $(6),PLATFORM_CONFIG=$(6)) OUTPUT=$(CURDIR)/$$@ \
		yosys -q -l synth.log -c $(CURDIR)/flow/synth.tcl > /dev/null \
		|| $(call log_failure,synthesis,$(BLOCK)/$(1)/synth.log)

$(BLOCK)/$(1)/final.odb: $(BLOCK)/$(1)/netlist.v $(BLOCK)/settings.txt $(BLOCK_FLOW) $(2) $(6)
	cd $(BLOCK)/$(1) && ROOT=$(CURDIR) LIBRARY=$(5) NETLIST=$(CURDIR)/$$< $(DESIGN_ENV) \
		OUTPUT=$(CURDIR)/$(BLOCK)/$(1) openroad -exit -no_init $(CURDIR)/flow/pnr.tcl \
		> pnr.log 2>&1 || $(call log_failure,placement and routing,$(BLOCK)/$(1)/pnr.log)

$(BLOCK)/$(1)/clock.txt: $(BLOCK)/$(1)/final.odb flow/clock_report.tcl flow/clocknet.tcl
	cd $(BLOCK)/$(1) && ROOT=$(CURDIR) ODB=final.odb SPEF=final.spef LIBERTY=$(3) $(DESIGN_ENV) \
		REPORT=clock.txt openroad -exit -no_init $(CURDIR)/flow/clock_report.tcl > clock.log 2>&1 \
		|| { rm -f clock.txt; $(call log_failure,the clock report,$(BLOCK)/$(1)/clock.log); }
endef
SUTRACK_LIB = $(CURDIR)/lib/sutrack__tt_025C_1v80.lib
$(foreach name,$(VARIANTS),$(eval $(call variant,$(name),$(SUTRACK_VIEWS),$(SUTRACK_LIB),$(name),sutrack,,$(SUTRACK_SOURCES))))
$(eval $(call variant,hs,,$(HS_LIB),kit,hs,$(HS_CONFIG),$(KIT_SOURCES)))
$(eval $(call variant,hd,,$(HD_LIB),kit,hd,$(HD_CONFIG),$(KIT_SOURCES)))

# GDS of every sutrack variant from the drawn cells
define variant_gds
$(BLOCK)/$(1)/final.gds: $(BLOCK)/$(1)/final.odb flow/magic/block.tcl $(CELLS:%=cells/%.mag)
	cd $(BLOCK)/$(1) && ROOT=$(CURDIR) DEF=final.def GDS=final.gds magic -dnull -noconsole \
		-rcfile $(MAGICRC) $(CURDIR)/flow/magic/block.tcl > magic.log 2>&1 \
		|| $(call log_failure,Magic,$(BLOCK)/$(1)/magic.log)
endef
$(foreach name,$(VARIANTS),$(eval $(call variant_gds,$(name))))

block: $(BLOCK)/mixed/final.gds $(BLOCK)/hs/final.odb

# doc/block.rst describes the accumulator alone
ifneq ($(filter compare,$(MAKECMDGOALS)),)
ifneq ($(DESIGN),acc_lfsr)
$(error make compare writes the accumulator's page, so DESIGN must be acc_lfsr)
endif
endif
compare: $(VARIANTS:%=$(BLOCK)/%/clock.txt) $(BLOCK)/hs/clock.txt $(BLOCK)/hd/clock.txt
	$(DESIGN_ENV) SOURCES='$(SOURCES)' tclsh flow/compare.tcl $(VARIANTS) hs hd

# datasheets of every logic cell against its nearest kit cell at tt, then
# the index of all of them
KIT_DATASHEET_CELLS := sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__o21ai_1 sky130_fd_sc_hd__a22oi_1 \
	sky130_fd_sc_hd__conb_1
KIT_DATASHEET_EXTRACTED := $(KIT_DATASHEET_CELLS:%=build/extracted/%.spice)
$(KIT_DATASHEET_EXTRACTED) &: $(KITREF_CONFIG)
	signoff extract $(KITREF_CONFIG) $(KIT_DATASHEET_CELLS)

datasheets: $(EXTRACTED) $(KIT_EXTRACTED) $(KIT_FLOP_EXTRACTED) $(KIT_DATASHEET_EXTRACTED)
	tclsh study/energy/gates.tcl -jobs $(CORES) -target $@
	tclsh study/energy/ties.tcl -jobs $(CORES) -target $@
	tclsh study/energy/flops.tcl -jobs $(CORES)
	tclsh study/energy/index.tcl -target $@

# the committed page of one gate against a fresh run of its bench
check-datasheets: build/extracted/INV_X1.spice build/extracted/NAND2_X1.spice \
		build/extracted/sky130_fd_sc_hd__nand2_1.spice
	tclsh study/energy/gates.tcl -jobs $(CORES) -check NAND2_X1 -target $@

# every gate edge's energy and every input pin's capacitance of the
# committed Liberty against the extracted netlists at tt and ss
check-energy: extract
	tclsh study/energy/check_energy.tcl -jobs $(CORES)

check-capacitance: extract
	tclsh study/energy/check_capacitance.tcl -jobs $(CORES)

# the race study cuts M4 of DFF_SP18_X1 to each width by whole fingers
sizing: extract
	tclsh study/sizing/race.tcl -jobs $(CORES) -widths "1.44 1.8 2.16 2.52"
	$(MAKE) --no-print-directory race-yield
	$(MAKE) -C study/sizing -j $(CORES)

race: extract
	tclsh study/sizing/race.tcl -jobs $(CORES)

race-yield: extract
	tclsh study/sizing/yield.tcl -jobs $(CORES)

sizing-sp18:
	$(MAKE) --no-print-directory race
	$(MAKE) --no-print-directory race-yield

# minimum supply: one climb session for each flip-flop, frequency, corner and
# temperature, each after the one 5 C colder, whose answer sets its start
VMIN_FLOPS := DFF_TG_X1 DFF_SP18_X1 sky130_fd_sc_hd__dfxtp_1
VMIN_FREQUENCIES := 100k 2M
VMIN_CORNERS := tt ff ss sf fs
VMIN_CHAIN := $(shell previous=; for temp in $$(seq -40 5 125); do echo "$$temp:$$previous"; previous=$$temp; done)
VMIN_JOBS := $(CORES)
VMIN_CODE := study/vmin/procs.tcl study/vmin/vmin.tcl study/sizing/raceprocs.tcl
VMIN_INPUTS := $(VMIN_FLOPS:%=build/extracted/%.spice) build/extracted/INV_X1.spice \
	lib/sutrack__tt_025C_1v80.lib
VMIN_RESULTS :=
define vmin_session
build/vmin/$(1)/$(2)/$(3)/$(4)/result.txt: $(if $(5),build/vmin/$(1)/$(2)/$(3)/$(5)/result.txt) \
		$(VMIN_INPUTS) $(VMIN_CODE)
	@tclsh study/vmin/vmin.tcl session $(1) $(2) $(3) $(4)
VMIN_RESULTS += build/vmin/$(1)/$(2)/$(3)/$(4)/result.txt
endef
vmin_link = $(call vmin_session,$(1),$(2),$(3),$(word 1,$(subst :, ,$(4))),$(word 2,$(subst :, ,$(4))))
$(foreach flop,$(VMIN_FLOPS),$(foreach frequency,$(VMIN_FREQUENCIES),$(foreach corner,$(VMIN_CORNERS),\
	$(foreach link,$(VMIN_CHAIN),$(eval $(call vmin_link,$(flop),$(frequency),$(corner),$(link)))))))

vmin-sessions: $(VMIN_RESULTS)

# hours of machine time: run it in the background, for example
# nohup make vmin VMIN_JOBS=5 > vmin.log 2>&1 &
vmin: $(VMIN_INPUTS)
	@mkdir -p build/vmin
	@test -f build/vmin/started || date +%s > build/vmin/started
	$(MAKE) --no-print-directory -k -j $(VMIN_JOBS) vmin-sessions
	tclsh study/vmin/vmin.tcl fill -jobs $(VMIN_JOBS)
	tclsh study/vmin/vmin.tcl page -target vmin

# both sutrack flip-flops at 125 C and 2 MHz in every corner, each corner
# that sets the 120 C value of doc/vmin.rst climbing from two steps under
# it, and one answer again with 5 ps edge points, run by CI
vmin-point: build/extracted/DFF_TG_X1.spice build/extracted/DFF_SP18_X1.spice build/extracted/INV_X1.spice \
		$(KIT_FLOP_EXTRACTED) doc/vmin.rst
	tclsh study/vmin/vmin.tcl point -jobs $(CORES)

test-vmin:
	tclsh tests/vmin.test

# the fault clk_cap_halved patches lib/sutrack__tt_025C_1v80.lib, so it is
# made again after the Liberty is committed
commit-views: views lib
	cp $(LEFS) lef/
	cp $(LIBS) lib/
	cp $(VERILOG) verilog/

test:
	$(call timed,views and extraction,$(MAKE) --no-print-directory -j $(CORES) views extract)
	$(call timed,liberty at tt and ss,$(MAKE) --no-print-directory lib)
	$(call timed,constraint tables at every grid point,$(MAKE) --no-print-directory check-constraints)
	$(call timed,own tests,tclsh tests/all.tcl)
	$(call timed,gate datasheet against a fresh run,$(MAKE) --no-print-directory check-datasheets)
	$(call timed,gate energy by edge,$(MAKE) --no-print-directory check-energy)
	$(call timed,pin capacitance against the datasheet testbench,$(MAKE) --no-print-directory check-capacitance)
	$(call timed,race sizing,$(MAKE) --no-print-directory race)
	$(call timed,minimum-supply point,$(MAKE) --no-print-directory vmin-point)
	$(call timed,pin access,$(MAKE) --no-print-directory pins)
	$(call timed,poly contact spacing to PSDM,$(MAKE) --no-print-directory check-licon)
	$(call timed,block mixed and its sky130_fd_sc_hs twin and the second design,$(MAKE) --no-print-directory -j $(CORES) block && $(MAKE) --no-print-directory second-block)
	$(call timed,signoff run,$(MAKE) --no-print-directory signoff)
	$(call timed,routed check of the second design,signoff run signoff/sutrack_second.toml --only routed)
	$(call timed,flip-flop power in OpenSTA,$(MAKE) --no-print-directory check-power)
	$(call timed,kit reference,$(MAKE) --no-print-directory kitref)

# OpenSTA's power of one flip-flop against the clock_energy bench that
# signoff run has just simulated at tt
POWER_BENCH := build/signoff/sutrack/spec/clock_energy/tt_025C_1v80/run.log
check-power:
	tclsh flow/check_power.tcl $(POWER_BENCH)

pins: views
	tclsh flow/check_pins.tcl $(LEFS)

# poly contacts against PSDM (licon.9), which neither Magic's rules nor the
# kit's KLayout deck check; PYTHON_EXE is a Python with the klayout module
PYTHON_EXE ?= python3
check-licon: views
	$(PYTHON_EXE) flow/check_licon.py signoff/pending $(CELLS:%=build/gds/%.gds)

signoff:
	@signoff run $(CONFIG); status=$$?; \
	echo "pending (signoff/pending):"; sed 's/^/  /' signoff/pending; exit $$status

# second block: the PDM decimator in its variant mixed, judged by the routed
# check of its own configuration
SECOND_GDS := build/block/cic_pdm/mixed/final.gds
second-block:
	$(MAKE) --no-print-directory DESIGN=cic_pdm $(SECOND_GDS)

second: second-block
	signoff run signoff/sutrack_second.toml --only routed

clean:
	rm -rf build
