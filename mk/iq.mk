# quadrature bench

.PHONY: iq iq-mismatch iq-nominal iq-table iq-settle iq-summary

# one mismatch sample at the typical corner, run directly
iq:
	SIGNOFF_SEED=1 SIGNOFF_DIR=build/work/iq/tt_seed1 $(PYTHON) -m hopquad.iq

# the signed-off row, 16 samples at each corner
iq-mismatch:
	for corner in tt ss ff; do \
		$(SIGNOFF) sim signoff/hopquad.toml iq --corner $$corner --samples 16 || exit 1; \
	done

# the three corners without mismatch, for the duty of ck
iq-nominal:
	for corner in tt ss ff; do \
		SIGNOFF_CORNER=$$corner SIGNOFF_DIR=build/work/iq/$${corner}_nominal $(PYTHON) -m hopquad.iq || exit 1; \
	done

# lock points of tt, ss and ff without mismatch, where each sample starts
iq-table:
	$(PYTHON) -m hopquad.iq --table

# figure of shorter and later windows against a long one, on a few samples
SEEDS ?= 1 2 3
CORNER ?= tt
iq-settle:
	for seed in $(SEEDS); do \
		SIGNOFF_CORNER=$(CORNER) SIGNOFF_SEED=$$seed SIGNOFF_DIR=build/work/iq/$(CORNER)_settle$$seed \
			$(PYTHON) -m hopquad.iq --settle || exit 1; \
	done

# spread of the samples of one sim run
OUT ?= build/signoff/hopquad
iq-summary:
	$(PYTHON) -m hopquad.iq --summary $(OUT)/spec/iq/*/command.log
