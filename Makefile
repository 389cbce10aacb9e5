# weyref build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := startup supply psrr ripple mismatch loop tc_trim tc bias_trim testmode compliance model

.PHONY: sim check test signoff netlists tc-target trim-constants noise crossings mismatch-tc trim-cases layout layout-png schematic-run datasheet

# whole reference at typical, figures only
sim:
	@for bench in $(BENCHES); do \
		signoff sim signoff/weyref.toml $$bench --corner tt --samples 0 | grep -v '^row ' || exit 1; \
	done

# tests, then every configuration whole
check: test layout signoff

test:
	$(PYTHON) -m pytest -q tests

# Each configuration runs in its own folder, so the block configurations run beside the
# whole reference's, whose ripple corners hold the machine for most of the time.
signoff:
	@mkdir -p build/logs; \
	pids=""; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config, log in build/logs/$$name.log"; \
		signoff run $$config > build/logs/$$name.log 2>&1 & \
		pids="$$pids $$!"; \
	done; \
	status=0; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
		echo; echo "signoff run $$config"; \
		cat build/logs/$$(basename $$config .toml).log; \
	done; \
	echo "signoff/pending:"; \
	cat signoff/pending; \
	exit $$status

# type out the regular netlists again
netlists:
	$(PYTHON) spice/gen_tctrim.py
	$(PYTHON) spice/gen_biastrim.py
	$(PYTHON) spice/gen_testmux.py

# find the typical zero-TC VREF of the fixed-target trim that make mismatch-tc compares with
tc-target:
	signoff sim signoff/weyref.toml tc --corner tt > /dev/null || true
	SIGNOFF_HEADER=$(CURDIR)/build/signoff/weyref.sim.tc/spec/tc/tt/header.spice \
	SIGNOFF_NETLIST=$(CURDIR)/build/signoff/weyref.sim.tc/spec/tc/tt/cells.spice \
	SIGNOFF_DIR=$(CURDIR)/build/signoff/weyref.sim.tc/spec/tc/tt \
	SIGNOFF_VDD=1.8 $(PYTHON) benches/tc.py --find-target

# constants of the trim procedure from the model at the three corners
# the model bench writes its parameters before its trim yield, which reads these constants, so
# a bench that stops on old constants still leaves the parameters to build new ones from
MODEL_RUN := build/signoff/weyref.sim.model/spec/model
trim-constants:
	signoff sim signoff/weyref.toml model --corner tt,ss_cold,ff_hot > /dev/null || true
	$(PYTHON) -m weyref.trim --from-parameters $(MODEL_RUN)/tt/model_parameters.json \
		$(MODEL_RUN)/ss_cold/model_parameters.json $(MODEL_RUN)/ff_hot/model_parameters.json

# 0.1 to 10 Hz output noise estimate at one corner, outside CI, from the psrr bench's run folder
NOISE_CORNER ?= tt
NOISE_FROM := build/signoff/weyref.sim.psrr/spec/psrr/$(NOISE_CORNER)
NOISE_DIR := $(CURDIR)/build/noise/$(NOISE_CORNER)
noise:
	signoff sim signoff/weyref.toml psrr --corner $(NOISE_CORNER) > /dev/null || true
	rm -rf $(NOISE_DIR) && mkdir -p $(NOISE_DIR)
	cp $(NOISE_FROM)/header.spice $(NOISE_FROM)/cells.spice $(NOISE_DIR)/
	echo "set ngbehavior=hsa" > $(NOISE_DIR)/.spiceinit
	SIGNOFF_HEADER=$(NOISE_DIR)/header.spice SIGNOFF_NETLIST=$(NOISE_DIR)/cells.spice SIGNOFF_DIR=$(NOISE_DIR) \
	SIGNOFF_VDD=$$(sed -n 's/^\.param vdd=//p' $(NOISE_DIR)/header.spice) $(PYTHON) benches/noise.py

# each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSING_CORNERS := ff_70_1v62,ss_0_1v98,sf_27,fs_27,ff_70_1v62_passives_high,ss_0_1v98_passives_low,tt_70_1v98,fs_70_1v98
CROSSING_BENCHES := startup psrr tc_trim supply bias_trim
crossings:
	signoff sim -j 6 --out build/crossings benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0
	@cat build/crossings/spec/table.md

# tc on fixed-seed mismatch samples at three corners, the TC-trim steps on ten of them, outside CI
# the commit is taken before the runs, since the tree may move on while they run
mismatch-tc:
	commit=$$(git describe --always --dirty); \
	signoff sim -j 6 --out build/mismatch_tc/tt benches/mismatch_tc.toml tc_mismatch --corner tt --samples 30 && \
	echo $$commit > build/mismatch_tc/commit
	signoff sim -j 6 --out build/mismatch_tc/ss_cold benches/mismatch_tc.toml tc_mismatch --corner ss_cold --samples 10
	signoff sim -j 6 --out build/mismatch_tc/ff_hot benches/mismatch_tc.toml tc_mismatch --corner ff_hot --samples 10
	signoff sim -j 6 --out build/mismatch_tc/tt_steps benches/mismatch_tc.toml tc_trim --corner tt --samples 10
	$(PYTHON) benches/mismatch_summary.py build/mismatch_tc/tt build/mismatch_tc/ss_cold build/mismatch_tc/ff_hot build/mismatch_tc/tt_steps

# the procedure's known-code test cases from the tc samples of make mismatch-tc
trim-cases:
	$(PYTHON) benches/trim_cases.py $$(cat build/mismatch_tc/commit) build/mismatch_tc/tt build/mismatch_tc/ss_cold build/mismatch_tc/ff_hot

# draw every leaf block that has a script in layout/ into build/BLOCK.gds,
# each in its own folder, since Magic writes generated cells beside its GDS
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_BLOCKS := $(patsubst layout/%.tcl,%,$(wildcard layout/weyref_*.tcl))

layout: $(patsubst %,layout-%,$(LAYOUT_BLOCKS))

layout-%: layout/%.tcl layout/draw.tcl
	rm -rf build/layout/$* build/$*.gds
	mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl < /dev/null
	test -s build/layout/$*/$*.gds
	mv build/layout/$*/$*.gds build/$*.gds

# picture of the drawn blocks for the docs, with their port names and a scale bar
layout-png: layout
	klayout -zz -rd blocks="weyref_core weyref_ctat weyref_startup weyref_biastrim weyref_tctrim weyref_testmux" -rd png=doc/weyref_layout.png -r layout/blocks_png.py

# every bench at the three corners with the core's schematic in place of its layout, outside CI
SCHEMATIC_BENCHES ?= $(BENCHES)
SCHEMATIC_CORNERS ?= tt,ss_cold,ff_hot
# the commit is taken before the run, since the tree may move on while it runs; signoff sim
# judges the rows meant for tt alone at every named corner, so its status is kept, not acted on
schematic-run:
	commit=$$(git describe --always --dirty); \
	WEYREF_SCHEMATIC_RUN=1 signoff sim -j 3 --out build/schematic --schematic signoff/weyref.toml $(SCHEMATIC_BENCHES) --corner $(SCHEMATIC_CORNERS); \
	echo "signoff sim exited with $$?"; \
	echo $$commit > build/schematic/commit
	@cat build/schematic/spec/table.md

# the datasheet and its plots from the extracted-core run and the schematic run
EXTRACTED_RUN ?= build/signoff/weyref
SCHEMATIC_RUN ?= build/schematic
datasheet:
	$(PYTHON) doc/datasheet.py $(EXTRACTED_RUN) $(SCHEMATIC_RUN) $(if $(EXTRACTED_COMMIT),--extracted-commit $(EXTRACTED_COMMIT)) $(DATASHEET_FLAGS)
