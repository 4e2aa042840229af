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

# MODEL BENCH CONVERGENCE CASE
# The model bench's column decks run at reltol 5e-4. The same bench runs again at tt with the
# project's reltol 1e-4, through a copy of its script that sets the solver line back.
MODEL_CONVERGENCE := build/model-convergence

.PHONY: model-convergence

model-convergence: rtl venv layout flow-netlist
	rm -rf $(MODEL_CONVERGENCE) && mkdir -p $(MODEL_CONVERGENCE)
	sed 's/^from benches.model import circuit  # noqa: E402$$/&\ncircuit.SOLVER_OPTIONS = ".option klu"/' benches/model/run.py > $(MODEL_CONVERGENCE)/run.py
	grep -q '^circuit.SOLVER_OPTIONS = ".option klu"$$' $(MODEL_CONVERGENCE)/run.py
	sed 's|^command = "python3 benches/model/run.py"|command = "python3 $(MODEL_CONVERGENCE)/run.py"|' $(CONFIG) > $(MODEL_CONVERGENCE)/mbak.toml
	grep -q '^command = "python3 $(MODEL_CONVERGENCE)/run.py"' $(MODEL_CONVERGENCE)/mbak.toml
	$(SIGNOFF) sim $(MODEL_CONVERGENCE)/mbak.toml model --corner tt --out $(MODEL_CONVERGENCE)/reltol_1e-4 || true
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out $(MODEL_CONVERGENCE)/reltol_5e-4 || true
	@for run in reltol_1e-4 reltol_5e-4; do \
	  grep -H '^parameter \|^far_access_error_pct = ' $(MODEL_CONVERGENCE)/$$run/spec/model/tt/command.log \
	    || { echo "error: no figure at $$run"; exit 1; }; \
	done
