# MACRO CASES OUTSIDE CI
# signoff sim exits non-zero here because rows on other patterns find no figure, so each run is
# judged by the figures that it prints. Results are recorded in doc/failures.rst and doc/design_review.rst.
.PHONY: hold-case convergence

# Inputs launched at the rising edge plus the stated hold, walking one
hold-case: rtl venv layout
	$(SIGNOFF) sim $(CONFIG) macro --corner ss_cold,ff_hot --at pattern=5 --out build/hold-case || true
	@for corner in ss_cold ff_hot; do \
	  grep -H '^bit_errors = \|^invariant_errors = ' build/hold-case/spec/macro/$${corner}_pattern_5.0/post.log \
	    || { echo "error: no figure at $$corner"; exit 1; }; \
	done

# The macro deck runs at reltol 1e-3 with cshunt. Its hardest corner runs again at the project's
# default settings, reltol 1e-4 and no cshunt.
CONVERGENCE := build/convergence

convergence: rtl venv layout
	mkdir -p $(CONVERGENCE)
	sed 's/^\.option klu reltol=1e-3 trtol=7 xtrtol=7 cshunt=1e-17$$/.option klu reltol=1e-4 trtol=7 xtrtol=7/' benches/macro.sp > $(CONVERGENCE)/macro.sp
	grep -q '^\.option klu reltol=1e-4 trtol=7 xtrtol=7$$' $(CONVERGENCE)/macro.sp
	sed 's|^deck = "benches/macro.sp"|deck = "$(CONVERGENCE)/macro.sp"|' $(CONFIG) > $(CONVERGENCE)/mbak.toml
	grep -q '^deck = "$(CONVERGENCE)/macro.sp"' $(CONVERGENCE)/mbak.toml
	$(SIGNOFF) sim $(CONVERGENCE)/mbak.toml macro --corner ss_cold --at pattern=0,1,2 --out $(CONVERGENCE)/reltol_1e-4 || true
	$(SIGNOFF) sim $(CONFIG) macro --corner ss_cold --at pattern=0,1,2 --out $(CONVERGENCE)/reltol_1e-3 || true
	@for run in reltol_1e-4 reltol_1e-3; do for pattern in 0 1 2; do \
	  grep -H '^bit_errors = \|^invariant_errors = \|^cal_clocks = ' $(CONVERGENCE)/$$run/spec/macro/ss_cold_pattern_$$pattern.0/post.log \
	    || { echo "error: no figure at $$run pattern $$pattern"; exit 1; }; \
	done; done
