KITS := sky130 sg13g2
KIT ?= $(KITS)
CELLS := prim_pair_n prim_pair_p prim_device_min prim_device_lvt prim_starved prim_moscap_n prim_moscap_p prim_rail
# Kits whose pixel is drawn
PIXEL_KITS := sky130
TCLSH ?= tclsh
PYTHON ?= $(or $(PYTHON_EXE),python3)
LIBRARY := $(wildcard vanq/*.tcl)

.PHONY: all layouts extract test check check-ring signoff characterise sizing compare sweep primitives steps clean

all: layouts

layouts: $(foreach kit,$(KIT),$(foreach cell,$(CELLS),build/$(kit)/$(cell).gds)) \
	$(foreach kit,$(filter $(PIXEL_KITS),$(KIT)),build/$(kit)/aqr_pixel.gds)

define kit_rules
build/$(1)/%.gds: cells/%/layout.tcl $(LIBRARY) kits/$(1).tcl tools/build.tcl cells/aqr_pixel/sizes_$(1).tcl sizing/tables.tcl
	$(TCLSH) tools/build.tcl $(1) $$* build/$(1)
endef
$(foreach kit,$(KITS),$(eval $(call kit_rules,$(kit))))

# The settings test and the sweep read the netlist that signoff extracts from each drawn pixel.
extract: $(foreach kit,$(PIXEL_KITS),build/$(kit)/aqr_pixel.gds)
	@for kit in $(PIXEL_KITS); do signoff extract signoff/aqr_$$kit.toml aqr_pixel || exit 1; done

test: extract
	$(TCLSH) tests/all.tcl

check-ring: $(foreach kit,$(KIT),build/$(kit)/aqr_pixel.gds)
	@status=0; \
	for kit in $(KIT); do \
		$(PYTHON) tools/ring_check.py $$kit build/$$kit/aqr_pixel.gds || status=1; \
	done; \
	exit $$status

# Outside CI: the device tables are committed, and a test holds them to the size tables.
characterise:
	$(TCLSH) sizing/characterise.tcl $(KIT)

sizing:
	$(TCLSH) sizing/report.tcl $(KIT) --write

compare:
	$(TCLSH) sizing/compare.tcl $(KIT) --write

sweep: extract
	$(TCLSH) sizing/sweep.tcl $(KIT) --write

primitives:
	$(TCLSH) sizing/primitives.tcl $(KIT) --write

steps:
	$(TCLSH) sizing/steps.tcl $(KIT) --write

# The kits run one after the other, each whole.
# The CPU time is that of every process the run waited for, ngspice included. The time report goes to a file, so
# signoff's own output is left as it is, and milliseconds are summed with 10# because bash reads 0123 as octal.
signoff: SHELL := /bin/bash
signoff: layouts
	@status=0; report=build/signoff.time; TIMEFORMAT='%3R %3U %3S'; mkdir -p build; \
	for kit in $(KIT); do \
		{ time signoff run signoff/aqr_$$kit.toml 2>&3 || status=1; } 3>&2 2>$$report; \
		read -r wall user system < $$report; \
		cpu=$$(( (10#$${user/./} + 10#$${system/./} + 500) / 1000 )); \
		echo "signoff aqr_$$kit took $$(( (10#$${wall/./} + 500) / 1000 )) s wall, $$cpu s CPU"; \
	done; \
	exit $$status

# Every part runs even when an earlier one fails, and check fails when any did.
check:
	@status=0; \
	$(MAKE) --no-print-directory test || status=1; \
	$(MAKE) --no-print-directory KIT="$(KITS)" signoff || status=1; \
	$(if $(PIXEL_KITS),$(MAKE) --no-print-directory KIT="$(PIXEL_KITS)" check-ring || status=1;) \
	echo; echo "PENDING (signoff/pending)"; cat signoff/pending; \
	echo; echo "MISSES (tests/misses)"; cat tests/misses; \
	exit $$status

clean:
	rm -rf build
