PYTHON_VENV := .venv
PYTHON      := $(PYTHON_VENV)/bin/python
SIGNOFF     ?= signoff
CONFIGS     := $(wildcard signoff/*.toml)
CONFIGS     := $(filter-out %.limits.toml,$(CONFIGS))
CORNERS     := tt ss_cold ff_hot
LAYOUTS     := $(patsubst layout/%.py,build/layout/%.gds,$(filter-out layout/devices.py,$(wildcard layout/*.py)))

include rtl/rtl.mk

.PHONY: all venv netlists layout model tables run flow check signoff ci two_tone crossings wire_load_check image_quadrature iq_startup crossings_iq clean

all: venv rtl netlists layout model

# PYTHON TOOLS
$(PYTHON): requirements.txt
	python3 -m venv $(PYTHON_VENV)
	$(PYTHON) -m pip install --quiet --requirement requirements.txt
	@touch $@

venv: $(PYTHON)

# GENERATED NETLISTS
netlists: spice/trim_dac.spice spice/trim_dac_iq.spice

spice/trim_dac.spice spice/trim_dac_iq.spice &: spice/trim_dac.py
	python3 spice/trim_dac.py

# LAYOUT
# One script a drawn block, each sharing the kit's device shapes in layout/devices.py.
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.py layout/devices.py $(PYTHON)
	$(PYTHON) layout/$*.py --out $@

# The pictures in the datasheet are written by the layout scripts.
doc/%.png: layout/%.py layout/devices.py $(PYTHON)
	$(PYTHON) layout/$*.py --out build/layout/$*.gds --png $@

# VERILOG-A MODEL
MODEL       := build/model/mixer.osdi

model: $(MODEL)

$(MODEL): model/mixer.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# GM/ID TABLES
tables: venv
	$(PYTHON) -m kettlemixer.gmid --out sizing

# MAIN JOB
# The whole mixer with the SAR logic at the typical corner, on the two fixed-seed mismatch
# draws of the extracted core that CI runs, so the search has a real offset to trim.
run: all
	@echo "make run: the whole mixer with the SAR through d_cosim at tt, on two mismatch draws of the"
	@echo "extracted core, comparator and mute (the startup bench). About 4 minutes on two cores; the"
	@echo "offsets before and after the trim and the gain after it are printed at the end."
	$(SIGNOFF) sim signoff/mixer.toml startup --corner tt --samples 2 -j 2

# SAR THROUGH THE STOCK FLOW
# The same script is the flow bench of signoff/mixer.toml. Here it works in
# build/flow and needs FLOW_HOME and PDK_ROOT.
flow:
	python3 flow/flow.py

# TESTS
check: all rtl-test
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
# The configurations run side by side, so the core's single-thread DRC and LVS
# overlap the benches of the whole mixer. Each log is printed when all have ended.
signoff: all
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  $(SIGNOFF) run $$config > build/logs/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

ci: check signoff

# TWO TONES ON THE EXTRACTED CELLS
# Outside CI: about 10 minutes a corner. The configuration is the mixer's, which
# lists every drawn cell with its layout, with the two-tone bench added, written
# into build/.
build/two_tone.toml: signoff/mixer.toml benches/two_tone.toml
	@mkdir -p $(@D)
	cat $^ > $@

two_tone: all build/two_tone.toml
	@for corner in $(CORNERS); do \
	  $(SIGNOFF) sim build/two_tone.toml two_tone --corner $$corner --samples 0 --out build/two_tone/$$corner || exit 1; \
	done

# CROSSINGS OF THE RANGES
# Outside CI: each block's shortest bench at the corners that the ranges allow
# beside the three sign-off corners. The comparator and trim benches run on the
# 30 mismatch samples of their rows, the others once with no mismatch.
build/crossings.toml: signoff/mixer.toml benches/crossings.toml
	@mkdir -p $(@D)
	cat $^ > $@

CROSSINGS   := ss_cold_rlow ff_hot_lowv ss_hot_lowv ff_cold_rhigh

crossings: all build/crossings.toml
	@for corner in $(CROSSINGS); do \
	  $(SIGNOFF) sim build/crossings.toml conversion s11 power --corner $$corner --samples 0 --out build/crossings/$$corner || exit 1; \
	  $(SIGNOFF) sim build/crossings.toml comparator trim --corner $$corner --out build/crossings/$$corner-samples || exit 1; \
	done

clean: clean-rtl
	rm -rf build

# WIRE LOADS OF THE QUADRATURE CORE AGAINST THE EXTRACTED CORE
# Outside CI: the mixer's conversion and s11 benches at ss_cold, once on the extracted
# core and once on its schematic carrying the wire loads of spice/wire_load.spice, as the
# quadrature core's schematic does until it is drawn.
build/wire_load.toml: signoff/mixer.toml
	@mkdir -p $(@D)
	sed -e '/^layout = "build\/layout\/mixer_core.gds"/d' \
	    -e 's#schematic = \["spice/mixer_core.spice"#schematic = ["benches/wire_load/mixer_core.spice", "spice/wire_load.spice"#' $< > $@

wire_load_check: all build/wire_load.toml
	$(SIGNOFF) sim signoff/mixer.toml conversion s11 --corner ss_cold --samples 0 --out build/wire_load/extracted
	$(SIGNOFF) sim build/wire_load.toml conversion s11 --corner ss_cold --samples 0 --out build/wire_load/schematic

# IMAGE REJECTION AGAINST BENCH QUADRATURE
# Outside CI: the image bench of mixer_iq at tt with no mismatch, with the bench's Q LO
# late or larger than I's. Both quads share one drain node, so each conduction window
# opens and closes where an I gate crosses a Q gate. A Q LO late by d moves both windows,
# which leaves about 0.4 d of phase error between the outputs at tt, and about 80 percent
# of an LO amplitude error passes into gain error. The table sets the figures of each
# bench error beside the rejection that the same error would give as an imbalance of the
# paths.
IMAGE_LATE   := 0,0.5,1,2
IMAGE_SCALE  := 1.01,1.029201

image_quadrature: all
	$(SIGNOFF) sim signoff/mixer_iq.toml image --corner tt --samples 0 --at q_late_deg=$(IMAGE_LATE) -j 3 --out build/image_quadrature/late
	$(SIGNOFF) sim signoff/mixer_iq.toml image --corner tt --samples 0 --at q_scale=$(IMAGE_SCALE) -j 2 --out build/image_quadrature/scale
	$(PYTHON) -m kettlemixer.image table build/image_quadrature/late build/image_quadrature/scale

# START-UP OF THE QUADRATURE MIXER AT THE OUTER CORNERS
# Outside CI, whose time holds these rows at tt: the start-up bench of mixer_iq on the
# two mismatch samples of its rows at ss_cold and ff_hot, about 3 minutes a run.
iq_startup: all
	@for corner in ss_cold ff_hot; do \
	  $(SIGNOFF) sim signoff/mixer_iq.toml startup --corner $$corner --samples 2 -j 2 --out build/iq_startup/$$corner || exit 1; \
	done

# CROSSINGS OF THE QUADRATURE MIXER
# Outside CI: the same crossings as the mixer's, with ff_cold_rhigh, which is not a corner
# of signoff/mixer_iq.toml. The trim and image benches run on the samples of their rows.
build/crossings_iq.toml: signoff/mixer_iq.toml benches/crossings.toml benches/crossings_iq.toml
	@mkdir -p $(@D)
	cat $^ > $@

crossings_iq: all build/crossings_iq.toml
	@for corner in $(CROSSINGS); do \
	  $(SIGNOFF) sim build/crossings_iq.toml conversion s11 power --corner $$corner --samples 0 --out build/crossings_iq/$$corner || exit 1; \
	  $(SIGNOFF) sim build/crossings_iq.toml trim image --corner $$corner --out build/crossings_iq/$$corner-samples || exit 1; \
	done
