# SWEEPS
# C_h and coil Q at code 127, tt and ss_hot, outside CI. One point at a time, its two
# corners side by side: about 12 minutes per sweep on two cores.
SWEEP_CONFIG := signoff/sweeps/pufquadlc-sweeps.toml
SWEEP_CORNERS := tt,ss_hot
SWEEP_BENCHES := point model
SWEEP_CH := ch_w3 ch_w4 ch_w5 ch_w6 ch_w7
SWEEP_Q := q8 q10 q12 q14 q16

.PHONY: sweeps sweep-ch sweep-q sweeps-doc

sweeps: sweep-ch sweep-q

sweep-ch:
	$(call run_sweep,ch,$(SWEEP_CH))

sweep-q:
	$(call run_sweep,q,$(SWEEP_Q))

sweeps-doc:
	$(PYTHON) scripts/sweeps_doc.py build/sweeps

# A failed point is kept in its folder and listed in doc/sweeps.md, so the loop goes on.
define run_sweep
	rm -rf build/sweeps/$(1)
	@mkdir -p build/sweeps/$(1)
	$(PYTHON) scripts/sweep_netlists.py $(2)
	@printf '%s\n' "make sweep-$(1)" "$$(git rev-parse --short HEAD)" \
	  "signoff sim $(SWEEP_CONFIG) $(SWEEP_BENCHES) -D point=POINT --corner $(SWEEP_CORNERS) -j 2 --out build/sweeps/$(1)/POINT" \
	  > build/sweeps/$(1)/command.txt
	@for point in $(2); do \
	  echo "== $$point"; \
	  signoff sim $(SWEEP_CONFIG) $(SWEEP_BENCHES) -D point=$$point --corner $(SWEEP_CORNERS) -j 2 \
	    --out build/sweeps/$(1)/$$point > build/sweeps/$(1)/$$point.log 2>&1 || echo "$$point: signoff sim exit non-zero, also given by a row missed at the point"; \
	  grep -E "^point|^model" build/sweeps/$(1)/$$point.log || true; \
	done
	$(PYTHON) scripts/sweeps_doc.py build/sweeps
endef
