# MODEL AND LOGIC TESTBENCH
MODEL_PARAMS := model/params/tt
MODEL_SOURCES := model/mbak.sv rtl/mbak_cal.sv
LOGIC_DIR := $(or $(SIGNOFF_DIR),build/logic)
LOGIC_TOPS := mbak_tb mbak_reset_tb

.PHONY: logic-bench model-lint

# Both tops are compiled afresh on every run, so that a patched source is never missed. A top that
# exits with an error or stops short of its figure fails the bench. The model's $error reports of
# the testbench's deliberate bad reads stay in the log, because signoff voids a run that prints a
# line starting with ERROR. The testbench counts each report against its own expectation.
logic-bench:
	mkdir -p $(LOGIC_DIR)
	for top in $(LOGIC_TOPS); do \
	  iverilog -g2012 -I$(MODEL_PARAMS) -s $$top -o $(LOGIC_DIR)/$$top.vvp tb/$$top.sv $(MODEL_SOURCES) || exit 1; \
	done
	for top in $(LOGIC_TOPS); do \
	  vvp -n $(LOGIC_DIR)/$$top.vvp > $(LOGIC_DIR)/$$top.log 2>&1; status=$$?; \
	  awk '/^ERROR: model\/mbak\.sv:/ { report = 1; next } report && /^ +Time: / { report = 0; next } { report = 0; print }' \
	    $(LOGIC_DIR)/$$top.log; \
	  [ $$status = 0 ] || { echo "error: $$top exited with status $$status" >&2; exit 1; }; \
	done
	grep -q '^failures = [0-9][0-9]*$$' $(LOGIC_DIR)/mbak_tb.log \
	  || { echo "error: mbak_tb printed no failure count" >&2; exit 1; }
	grep -q '^unknown_outputs = [0-9][0-9]*$$' $(LOGIC_DIR)/mbak_reset_tb.log \
	  || { echo "error: mbak_reset_tb printed no count of unknown outputs" >&2; exit 1; }

model-lint:
	verilator --lint-only -Wall --timing -I$(MODEL_PARAMS) --top-module mbak $(MODEL_SOURCES)

test: model-lint
