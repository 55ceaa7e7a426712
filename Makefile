BUILD := build
COSIM_TOP := bindr_seq_cosim
COSIM_RTL := rtl/bindr_seq.sv
CONFIG := signoff/bindr.toml
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
DRAWN := bindr_pass bindr_driver bindr_ota bindr_bias bindr_divider bindr_comp bindr_ls bindr_monitor
CROSSINGS := ss_bcs,ff_wcs,ff_hot_1v5,ss_cold_1v8
CROSSING_BENCHES := psrr loop wake bias_start gate load_step vin_ramp
JOBS ?= 3
VENV := $(BUILD)/venv

MODEL := $(BUILD)/bindr_model.osdi

.PHONY: all cosim model layout extracted rules antenna picture plots test function signoff gate flow mismatch300 crossings clean

all: cosim

cosim: $(BUILD)/$(COSIM_TOP).so

# vlnggen writes into the current directory and names its output after the
# first argument that ends in .v, so it runs in build/ on a .v link to the wrapper
$(BUILD)/$(COSIM_TOP).so: rtl/$(COSIM_TOP).sv $(COSIM_RTL)
	rm -rf $@ $(BUILD)/$(COSIM_TOP)_obj_dir
	mkdir -p $(BUILD)
	ln -sf ../rtl/$(COSIM_TOP).sv $(BUILD)/$(COSIM_TOP).v
	cd $(BUILD) && ngspice vlnggen -- --top-module $(COSIM_TOP) $(COSIM_TOP).v $(addprefix ../,$(COSIM_RTL))
	test -f $@

# the regulator's Verilog-A model, which the model bench fits at each corner
model: $(MODEL)

$(MODEL): model/bindr.va
	mkdir -p $(BUILD)
	openvaf $< -o $@
	test -f $@

# every drawn block, rebuilt on each call so that a patched script always takes effect
# the kit's PCell library writes each preprocessed module under one fixed name in
# the temporary folder and deletes it after loading, so two builds at once (the
# planted faults' copies) raced on it; each build gets a temporary folder of its own
layout:
	mkdir -p $(BUILD)/gds $(BUILD)/tmp
	rm -f $(addprefix $(BUILD)/gds/,$(addsuffix .gds,$(DRAWN)))
	TMPDIR=$(abspath $(BUILD))/tmp KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r scripts/draw_layout.py
	for cell in $(DRAWN); do test -s $(BUILD)/gds/$$cell.gds || exit 1; done

# Magic's netlist of each drawn block with the fingers of each device merged,
# which the top's sign-off simulates, so every target that simulates the top
# depends on it
extracted: layout
	for cell in $(DRAWN); do \
		signoff extract signoff/$${cell#bindr_}.toml $$cell || exit 1; \
	done
	for cell in $(DRAWN); do \
		python3 scripts/merge_fingers.py build/extracted/$$cell.spice build/extracted/$$cell.merged.spice || exit 1; \
	done

# LU.b and the wide-metal spacing rules on every drawn block, zero violations
rules: layout
	for cell in $(DRAWN); do python3 scripts/rules.py --require-zero $(BUILD)/gds/$$cell.gds $$cell || exit 1; done

# the kit's antenna deck on every drawn block; every block is checked before
# the target fails on a violation, a deck error or a missing report
antenna: layout
	status=0; \
	for cell in $(DRAWN); do \
		python3 scripts/antenna.py $(BUILD)/gds/$$cell.gds $$cell --out $(BUILD)/antenna || status=1; \
	done; \
	exit $$status

# the committed picture of each drawn block in doc/
picture: layout
	TMPDIR=$(abspath $(BUILD))/tmp KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r scripts/draw_picture.py

# the datasheet's curves in doc/plot_*.png, from the benches at tt (psrr also
# at slow and fast), outside ci
plots: cosim extracted $(VENV)/plots-ready
	$(VENV)/bin/python scripts/plots.py

$(VENV)/plots-ready: $(VENV)/ready
	$(VENV)/bin/python -m pip install -q --no-cache-dir --disable-pip-version-check matplotlib
	touch $@

# the venv sees the system's packages, so pip installs only what is missing.
# pip keeps no cache, because ci may run with an empty or unwritable home.
$(VENV)/ready:
	rm -rf $(VENV)
	python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install -q --no-cache-dir --disable-pip-version-check pytest numpy
	touch $@

test: cosim model $(VENV)/ready
	$(VENV)/bin/python -m pytest -q -p no:cacheprovider tests

function: cosim extracted
	signoff sim $(CONFIG) function --corner tt

signoff: cosim extracted model
	signoff run $(CONFIG)

gate:
	python3 scripts/gate.py --standalone --corner slow

# the sequencer through the stock ORFS flow, its work folders in build/flow;
# prints the routing violations and the worst slack at slow and fast
flow:
	scripts/seq_flow.sh $(BUILD)/flow

# 300 mismatch samples of the dc bench at the typical corner, outside ci
mismatch300: extracted
	signoff sim $(CONFIG) dc --corner tt --samples 300

# shortest bench of each block at the crossings of the ranges, outside ci. dc
# runs with 30 mismatch samples, as at the locked corners, since 3 samples gave
# a 3 sigma 20 mV above the locked fast corner's for the same case; the others
# run without. every table is printed even when a row misses, and make then fails.
crossings: cosim extracted
	signoff sim signoff/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) \
		--out $(BUILD)/signoff/crossings; \
	nominal=$$?; \
	signoff sim signoff/crossings.toml dc --corner $(CROSSINGS) --samples 30 -j $(JOBS) \
		--out $(BUILD)/signoff/crossings_dc; \
	sampled=$$?; \
	for run in crossings crossings_dc; do \
		cat $(BUILD)/signoff/$$run/spec/table.md $(BUILD)/signoff/$$run/spec/values.csv; \
	done; \
	test $$nominal -eq 0 -a $$sampled -eq 0

clean:
	rm -rf $(BUILD)
