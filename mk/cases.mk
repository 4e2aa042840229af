# MACRO CASES OUTSIDE CI
# signoff sim exits non-zero here because rows on other patterns find no figure, so each run is
# judged by the figures that it prints. Results are recorded in doc/failures.rst and doc/design_review.rst.
.PHONY: hold-case convergence

# Inputs launched at the rising edge plus the stated hold, walking one, every corner
HOLD_CORNERS := tt ss_cold sf_cold ff_hot fs_hot

hold-case: rtl venv layout
	$(SIGNOFF) sim $(CONFIG) macro -j 3 --corner tt,ss_cold,sf_cold,ff_hot,fs_hot --at pattern=5 --out build/hold-case || true
	@for corner in $(HOLD_CORNERS); do for figure in bit_errors invariant_errors cal_clocks; do \
	  grep -H "^$$figure = " build/hold-case/spec/macro/$${corner}_pattern_5.0/post.log \
	    || { echo "error: no $$figure at $$corner"; exit 1; }; \
	done; done

# The macro deck runs at reltol 1e-3. It runs again at the project's default reltol 1e-4 at ss_cold
# with patterns 0 to 2, and at sf_cold with the walking one launched at the stated hold, where the
# inputs bench puts the worst hold.
CONVERGENCE := build/convergence

convergence: rtl venv layout
	mkdir -p $(CONVERGENCE)
	sed 's/^\.option klu reltol=1e-3 trtol=7 xtrtol=7$$/.option klu reltol=1e-4 trtol=7 xtrtol=7/' benches/macro.sp > $(CONVERGENCE)/macro.sp
	grep -q '^\.option klu reltol=1e-4 trtol=7 xtrtol=7$$' $(CONVERGENCE)/macro.sp
	sed 's|^deck = "benches/macro.sp"|deck = "$(CONVERGENCE)/macro.sp"|' $(CONFIG) > $(CONVERGENCE)/mbak.toml
	grep -q '^deck = "$(CONVERGENCE)/macro.sp"' $(CONVERGENCE)/mbak.toml
	$(SIGNOFF) sim $(CONVERGENCE)/mbak.toml macro -j 3 --corner ss_cold --at pattern=0,1,2 --out $(CONVERGENCE)/reltol_1e-4 || true
	$(SIGNOFF) sim $(CONFIG) macro -j 3 --corner ss_cold --at pattern=0,1,2 --out $(CONVERGENCE)/reltol_1e-3 || true
	$(SIGNOFF) sim $(CONVERGENCE)/mbak.toml macro --corner sf_cold --at pattern=5 --out $(CONVERGENCE)/reltol_1e-4_hold || true
	$(SIGNOFF) sim $(CONFIG) macro --corner sf_cold --at pattern=5 --out $(CONVERGENCE)/reltol_1e-3_hold || true
	@for run in reltol_1e-4 reltol_1e-3; do \
	  for case in $$run/spec/macro/ss_cold_pattern_0.0 $$run/spec/macro/ss_cold_pattern_1.0 \
	      $$run/spec/macro/ss_cold_pattern_2.0 $${run}_hold/spec/macro/sf_cold_pattern_5.0; do \
	    for figure in bit_errors invariant_errors cal_clocks; do \
	      grep -H "^$$figure = " $(CONVERGENCE)/$$case/post.log \
	        || { echo "error: no $$figure in $$case"; exit 1; }; \
	    done; \
	  done; \
	done
