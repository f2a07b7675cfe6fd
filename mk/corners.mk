# benches at corners outside the specification's table

.PHONY: crossing

# one bench at a corner that tests/cases/crossing_corners.toml adds, for example
# make crossing BENCH=osc CROSSING=sf_hot; SAMPLES only for iq
BENCH ?= osc
CROSSING ?= sf_hot
CORES ?= 1
SAMPLES ?=
crossing:
	$(SIGNOFF) sim -j $(CORES) tests/cases/crossing_corners.toml $(BENCH) --corner $(CROSSING) \
		$(if $(SAMPLES),--samples $(SAMPLES)) $(if $(AT),--at $(AT)) --out build/signoff/crossing/$(BENCH)
