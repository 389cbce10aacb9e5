# weyref build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := startup supply psrr ripple mismatch loop tc_trim tc bias_trim testmode

.PHONY: sim check test signoff netlists tc-target layout layout-png

# whole reference at typical, figures only
sim:
	@for bench in $(BENCHES); do \
		signoff sim signoff/weyref.toml $$bench --corner tt --samples 0 | grep -v '^row ' || exit 1; \
	done

# tests, then every configuration whole
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "signoff/pending:"
	@cat signoff/pending

# type out the regular netlists again
netlists:
	$(PYTHON) spice/gen_tctrim.py
	$(PYTHON) spice/gen_biastrim.py
	$(PYTHON) spice/gen_testmux.py

# find the typical zero-TC VREF that the tc and bias_trim benches trim to
tc-target:
	signoff sim signoff/weyref.toml tc --corner tt > /dev/null || true
	SIGNOFF_HEADER=$(CURDIR)/build/signoff/weyref.sim.tc/spec/tc/tt/header.spice \
	SIGNOFF_NETLIST=$(CURDIR)/build/signoff/weyref.sim.tc/spec/tc/tt/cells.spice \
	SIGNOFF_DIR=$(CURDIR)/build/signoff/weyref.sim.tc/spec/tc/tt \
	SIGNOFF_VDD=1.8 $(PYTHON) benches/tc.py --find-target

# draw the beta-multiplier core into build/weyref_core.gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	mkdir -p build/layout
	rm -f build/weyref_core.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/weyref_core.tcl < /dev/null
	mv build/layout/weyref_core.gds build/weyref_core.gds

# picture of the drawn core for the docs
layout-png: layout
	klayout -zz -rd gds=build/weyref_core.gds -rd png=doc/weyref_core_layout.png -r layout/weyref_core_png.py
