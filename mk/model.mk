# MODEL PARAMETER TABLES
# The model bench at every corner, each table copied from its run folder into model/params.
# signoff sim exits non-zero at corners where the model rows are not judged, so each run is
# judged by the table that it writes. make -j runs the corners side by side.
MODEL_CORNERS := tt ss_cold ff_hot sf_cold fs_hot
MODEL_RUNS := build/model-params

.PHONY: model-params $(addprefix model-params-,$(MODEL_CORNERS))

model-params: $(addprefix model-params-,$(MODEL_CORNERS))

$(addprefix model-params-,$(MODEL_CORNERS)): model-params-%: rtl venv layout flow-netlist
	@rm -rf $(MODEL_RUNS)/$*
	@$(SIGNOFF) sim $(CONFIG) model --corner $* --out $(MODEL_RUNS)/$* > $(MODEL_RUNS)-$*.log 2>&1 || true
	@[ -f $(MODEL_RUNS)/$*/spec/model/$*/mbak_params.svh ] || { echo "error: the model bench wrote no table at $*, see $(MODEL_RUNS)-$*.log"; exit 1; }
	@mkdir -p model/params/$*
	cp $(MODEL_RUNS)/$*/spec/model/$*/mbak_params.svh model/params/$*/mbak_params.svh
	@grep -h '^far_access_error_pct = \|^t_far_ns = \|^near_energy_pj = \|^cal_clocks = ' $(MODEL_RUNS)/$*/spec/model/$*/command.log | sed 's/^/$*: /'

# DATASHEET PLOTS
# From the tt run of make model-params and the tt table.
.PHONY: plots

plots: venv
	$(PYTHON) doc/plots.py
