# LAYOUT
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(error set PYTHON_EXE to a Python that has the klayout module))
KIT_KLAYOUT := $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout layout-png

# The script takes under a second, so it runs every time and no stale GDS survives a change.
layout:
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT_PYTHON) layout/far_segment.py
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT_PYTHON) layout/near_segment.py

# One column as assembled (make column-stack), far segment at the top, write driver at the bottom
layout-png: column-stack
	$(KLAYOUT_PYTHON) layout/column_png.py doc/column_layout.png

# Every bench of signoff/mbak.toml simulates the drawn segments.
signoff $(BENCHES) calibration_cells: layout
