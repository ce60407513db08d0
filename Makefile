# Charge readout channel

SIGNOFF ?= signoff
PYTHON ?= python3
# a Python with the klayout module, and KLayout itself for the picture
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
KLAYOUT ?= klayout
CONFIGS := $(wildcard signoff/*.toml)
RUN_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup sim test pytest layout layout-picture signoff pending quiet-train clean

# the measurements' Python packages, where they are missing
setup:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest

# pulse bench at the typical corner: gain and peaking time
sim: setup layout
	$(SIGNOFF) sim signoff/channel.toml pulse --corner tt

test: pytest signoff pending

# the holder's GDS, which signoff checks and extracts; never committed
layout:
	$(LAYOUT_PYTHON) layout/blh.py

# doc/blh_layout.png from that GDS
layout-picture: layout
	$(KLAYOUT) -zz -r doc/layout_picture.py

pytest: setup
	$(PYTHON) -m pytest -q tests

# every configuration, whole; only SIGNOFF PASS is signed off
signoff: layout
	@status=0; for config in $(RUN_CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# the train with no charge at ss_cold: the holder's own drift over the run
quiet-train:
	$(SIGNOFF) sim signoff/channel.toml train --corner ss_cold --at qin=0

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build .pytest_cache
