# CROSSINGS
# Each block's shortest bench at the corners that the specification's ranges allow beyond
# the locked four. Outside CI: about 40 CPU minutes.
CROSSING_CONFIG := signoff/crossings/pufquadlc-crossings.toml
CROSSING_CORNERS := ff_hot_lowv,ss_cold_plow,ff_cold_phigh,sf_cold_lowv,fs_cold_lowv
CROSSING_BENCHES := bank varactor coupling core cmlbuf c2c div2 freq

.PHONY: crossings

crossings: rtl
	@mkdir -p build/crossings
	signoff sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j 3 --out build/crossings/run \
	  2>&1 | tee build/crossings/sim.log
	$(PYTHON) scripts/crossings_doc.py build/crossings/run \
	  --command "make crossings ($(CROSSING_BENCHES) at $(CROSSING_CORNERS))"
