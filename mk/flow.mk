# CALIBRATION LOGIC THROUGH THE STOCK FLOW
FLOW_WORK := $(CURDIR)/build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/mbak_cal/base
FLOW_CORES := $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))
ORFS = $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(FLOW_WORK) NUM_CORES=$(FLOW_CORES)

.PHONY: flow flow-netlist calibration_cells standby-convergence

flow: $(FLOW_RESULTS)/6_final.odb

flow-netlist: build/flow/mbak_cal_cells.sp

# The stock flow tracks its steps by file, so a change of source or settings starts it afresh.
$(FLOW_RESULTS)/6_final.odb: rtl/mbak_cal.sv $(wildcard flow/*.mk flow/*.sdc flow/*.tcl)
	@[ -f "$(FLOW_HOME)/Makefile" ] || { echo "error: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2; exit 1; }
	rm -rf $(FLOW_WORK)/results $(FLOW_WORK)/logs $(FLOW_WORK)/reports $(FLOW_WORK)/objects
	$(ORFS) finish

$(FLOW_RESULTS)/6_final.cdl: $(FLOW_RESULTS)/6_final.odb
	$(ORFS) $@

build/flow/mbak_cal_cells.sp: $(FLOW_RESULTS)/6_final.cdl flow/cells_netlist.py
	python3 flow/cells_netlist.py $< $@

# FLOW BENCH
# The flow's KLayout DRC of the final GDS, and the routed block's timing in one session for each
# corner. benches/flow.py reads both, with the router's own reports.
FLOW_REPORTS := $(FLOW_WORK)/reports/ihp-sg13g2/mbak_cal/base
FLOW_LOGS := $(FLOW_WORK)/logs/ihp-sg13g2/mbak_cal/base

.PHONY: flow-drc flow-timing

flow-drc: $(FLOW_REPORTS)/6_drc.lyrdb

$(FLOW_REPORTS)/6_drc.lyrdb: $(FLOW_RESULTS)/6_final.odb
	$(ORFS) drc

# Both sessions run every time, a second each. The old log goes first, so that a failed session
# cannot leave the last run's figures behind.
flow-timing: flow
	for corner in slow fast; do \
	  rm -f $(FLOW_LOGS)/timing_$$corner.log; \
	  $(ORFS) run RUN_SCRIPT=$(CURDIR)/benches/flow_timing.tcl RUN_LOG_NAME_STEM=timing_$$corner FLOW_TIMING_CORNER=$$corner || exit 1; \
	done

# BENCHES ON THE CELLS
standby signoff: flow-netlist

calibration_cells: flow-netlist
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# STANDBY CONVERGENCE CASE
# The standby decks run at reltol 1e-3. Their corner runs again at the project's 1e-4. signoff sim
# exits non-zero while a standby row is missed, so each run is judged by its printed figures.
STANDBY_CONVERGENCE := build/standby-convergence

standby-convergence: flow-netlist
	mkdir -p $(STANDBY_CONVERGENCE)
	sed 's/^\.option klu reltol=1e-3$$/.option klu reltol=1e-4/' benches/standby/standby.sp > $(STANDBY_CONVERGENCE)/standby.sp
	grep -q '^\.option klu reltol=1e-4$$' $(STANDBY_CONVERGENCE)/standby.sp
	sed 's|^command = "python3 benches/standby/run.py"|command = "python3 benches/standby/run.py --template $(STANDBY_CONVERGENCE)/standby.sp"|' $(CONFIG) > $(STANDBY_CONVERGENCE)/mbak.toml
	grep -q '^command = "python3 benches/standby/run.py --template $(STANDBY_CONVERGENCE)/standby.sp"' $(STANDBY_CONVERGENCE)/mbak.toml
	$(SIGNOFF) sim $(STANDBY_CONVERGENCE)/mbak.toml standby --corner ff_hot --out $(STANDBY_CONVERGENCE)/reltol_1e-4 || true
	$(SIGNOFF) sim $(CONFIG) standby --corner ff_hot --out $(STANDBY_CONVERGENCE)/reltol_1e-3 || true
	@for run in reltol_1e-4 reltol_1e-3; do \
	  grep -H '^idd_' $(STANDBY_CONVERGENCE)/$$run/spec/standby/ff_hot/command.log \
	    && grep -q '^idd_ua = ' $(STANDBY_CONVERGENCE)/$$run/spec/standby/ff_hot/command.log \
	    || { echo "error: no standby figure at $$run"; exit 1; }; \
	done
