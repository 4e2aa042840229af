SIGNOFF ?= signoff
CONFIG := signoff/mbak.toml
CORNER ?= tt
PYTHON ?= python3

BENCHES := macro far_access droop calibration standby inputs
STIMULUS := $(foreach p,0 1 2 3 4,benches/stim/macro_p$(p).sp) benches/stim/macro_ic.sp

.PHONY: all test pytest signoff rtl stimulus levels $(BENCHES)

all: macro

rtl: build/rtl/mbak_cal.vvp

include mk/rtl.mk

stimulus: $(STIMULUS)

$(STIMULUS) &: benches/stimulus.py measure/schedule.py
	$(PYTHON) benches/stimulus.py

levels: spice/column.sp spice/mbak.sp

spice/column.sp spice/mbak.sp &: spice/levels.py
	$(PYTHON) spice/levels.py

# BENCHES AT ONE CORNER
$(BENCHES): rtl
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# CI
pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

test: pytest signoff
