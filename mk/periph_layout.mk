# PERIPHERY LAYOUT
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(error set PYTHON_EXE to a Python that has the klayout module))
KIT_KLAYOUT ?= $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.tech/klayout

.PHONY: read_out-layout write_driver-layout

# Each script takes about a second, so it runs every time like the far segment's.
read_out-layout write_driver-layout: %-layout:
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT_PYTHON) layout/$*.py

layout: read_out-layout write_driver-layout

# The kit's PCell library writes one scratch file in /tmp, so two drawings must not run at once.
write_driver-layout: | read_out-layout

# One column stacked as assembled, into build/gds/column_stack.gds, for a DRC by hand.
.PHONY: column-stack
column-stack: layout
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT_PYTHON) layout/column_stack.py
