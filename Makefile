SIGNOFF ?= signoff
CONFIG := signoff/mbak.toml
CORNER ?= tt

# PYTHON ENVIRONMENT
# The post scripts that signoff starts find this python3 first on PATH.
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

BENCHES := macro far_access droop calibration standby inputs keeper leakage bitcell_margins
STIMULUS := $(foreach p,0 1 2 3 4,benches/stim/macro_p$(p).sp) benches/stim/macro_ic.sp

.PHONY: all test pytest signoff rtl venv stimulus levels $(BENCHES)

all: macro

rtl: build/rtl/mbak_cal.vvp

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

include $(sort $(wildcard mk/*.mk))

stimulus: $(STIMULUS)

$(STIMULUS) &: benches/stimulus.py measure/schedule.py | venv
	$(PYTHON) benches/stimulus.py

levels: spice/column.sp spice/mbak.sp spice/wires.sp

spice/column.sp spice/mbak.sp spice/wires.sp &: spice/levels.py | venv
	$(PYTHON) spice/levels.py

# BENCHES AT ONE CORNER
$(BENCHES): rtl venv
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# CI
pytest: venv
	$(PYTHON) -m pytest -q tests

# Every configuration runs at once, each with its log in build/, and each must end in PASS or OPEN.
signoff: rtl venv
	@mkdir -p build/logs
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  name=$$(basename $$config .toml); \
	  ( $(SIGNOFF) run $$config > build/logs/signoff-$$name.log 2>&1; echo $$? > build/logs/signoff-$$name.rc ) & \
	done; wait
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; cat build/logs/signoff-$$name.log; \
	  [ "$$(cat build/logs/signoff-$$name.rc)" = 0 ] || status=1; \
	done; exit $$status

test: pytest signoff
