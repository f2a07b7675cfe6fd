# random-jitter estimate and its phase-noise plot

.PHONY: jitter jitter-corners phase-noise-plot

JITTER_DIR ?= build/work/jitter

# estimate at the typical corner
jitter:
	SIGNOFF_CORNER=tt SIGNOFF_DIR=$(JITTER_DIR)/tt $(PYTHON) -m hopquad.jitter

# run every corner at its own temperature, one after another
jitter-corners:
	@for corner in tt ss ff; do \
		echo "== jitter at $$corner"; \
		SIGNOFF_CORNER=$$corner SIGNOFF_DIR=$(JITTER_DIR)/$$corner $(PYTHON) -m hopquad.jitter || exit 1; \
	done

# plot the typical corner by source
phase-noise-plot:
	$(PYTHON) doc/plots/phase_noise.py $(JITTER_DIR)/tt/phase_noise.txt doc/plots/phase_noise.png
