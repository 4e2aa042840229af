SIGNOFF ?= signoff
CONFIG := signoff/mbak.toml
CORNER ?= tt
PYTHON ?= python3

BENCHES := macro far_access droop calibration standby inputs leakage
STIMULUS := $(foreach p,0 1 2 3 4,benches/stim/macro_p$(p).sp) benches/stim/macro_ic.sp

.PHONY: all test pytest signoff inputs-corners rtl stimulus levels $(BENCHES)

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

# No locked row reads the inputs bench, so it runs here at every corner and fails its own run on a miss.
CORNERS := tt,ss_cold,sf_cold,ff_hot,fs_hot

inputs-corners: rtl
	-$(SIGNOFF) sim $(CONFIG) inputs --corner $(CORNERS) --out build/inputs-corners
	@for corner in $$(echo $(CORNERS) | tr , ' '); do \
	  log=build/inputs-corners/spec/inputs/$$corner/run.log; \
	  grep -q '^inputs check passed' $$log || { echo "inputs check failed at $$corner, see $$log"; exit 1; }; \
	done

test: pytest inputs-corners signoff
