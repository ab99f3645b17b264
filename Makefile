CELLS := INV_X1 NAND2_X1 AOI21_X1 TAP_X1
CONFIG := signoff/sutrack.toml
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORES := $(shell nproc)

LEFS := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)

# each stage prints its own time, which CI reports
define timed
	@start=$$(date +%s); $(2); status=$$?; \
	echo "stage $(1): $$(( $$(date +%s) - start )) s"; exit $$status
endef

.PHONY: all views extract sizing commit-views test pins signoff clean

all: views extract

views: $(LEFS)

build/lef/%.lef: cells/%.mag flow/magic/views.tcl
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@mkdir -p build/lef build/gds build/drc build/netgen build/magic/$*
	cd build/magic/$* && CELL=$* ROOT=$(CURDIR) magic -dnull -noconsole -rcfile $(MAGICRC) \
		$(CURDIR)/flow/magic/views.tcl > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@test -s $@ || { echo "magic wrote no LEF for $*"; exit 1; }

extract: $(EXTRACTED)

$(EXTRACTED) &: $(CELLS:%=cells/%.mag) $(CELLS:%=cells/%.spice) $(CONFIG)
	signoff extract $(CONFIG)

sizing:
	$(MAKE) -C study/sizing -j $(CORES)

commit-views: views
	cp $(LEFS) lef/

test:
	$(call timed,views and extraction,$(MAKE) --no-print-directory -j $(CORES) views extract)
	$(call timed,own tests,tclsh tests/all.tcl)
	$(call timed,pin access,$(MAKE) --no-print-directory pins)
	$(call timed,signoff run,$(MAKE) --no-print-directory signoff)

pins: views
	tclsh flow/check_pins.tcl $(LEFS)

signoff:
	@signoff run $(CONFIG); status=$$?; \
	echo "pending (signoff/pending):"; sed 's/^/  /' signoff/pending; exit $$status

clean:
	rm -rf build
