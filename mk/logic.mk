# MODEL AND LOGIC TESTBENCH
MODEL_PARAMS := model/params/tt
MODEL_SOURCES := model/mbak.sv rtl/mbak_cal.sv

.PHONY: model-lint

model-lint:
	verilator --lint-only -Wall --timing -I$(MODEL_PARAMS) --top-module mbak $(MODEL_SOURCES)

test: model-lint
