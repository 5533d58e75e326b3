PYTHON_VENV := .venv
PYTHON      := $(PYTHON_VENV)/bin/python
SIGNOFF     ?= signoff
CONFIGS     := $(wildcard signoff/*.toml)
CONFIGS     := $(filter-out %.limits.toml,$(CONFIGS))

include rtl/rtl.mk

.PHONY: all venv netlists tables run check signoff ci clean

all: venv rtl netlists

# PYTHON TOOLS
$(PYTHON): requirements.txt
	python3 -m venv $(PYTHON_VENV)
	$(PYTHON) -m pip install --quiet --requirement requirements.txt
	@touch $@

venv: $(PYTHON)

# GENERATED NETLISTS
netlists: spice/trim_dac.spice

spice/trim_dac.spice: spice/trim_dac.py
	python3 spice/trim_dac.py

# GM/ID TABLES
tables: venv
	$(PYTHON) -m kettlemixer.gmid --out sizing

# MAIN JOB
# The whole mixer with the SAR logic, at the typical corner without mismatch.
run: all
	$(SIGNOFF) sim signoff/mixer.toml startup --corner tt --samples 0

# TESTS
check: all
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
signoff: all
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

ci: check signoff

clean: clean-rtl
	rm -rf build
