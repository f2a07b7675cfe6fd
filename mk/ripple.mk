# ring supply ripple at the lock point of N = 18 (outside CI)

.PHONY: ripple ripple-check

RIPPLE_DIR ?= build/work/ripple

# pushing by path and the ring's peak phase for 20 mV at 1 MHz
ripple:
	SIGNOFF_CORNER=$(CORNER) SIGNOFF_DIR=$(abspath $(RIPPLE_DIR))/$(CORNER) $(PYTHON) -m hopquad.ripple

# the same, then the running ring with a sine on its rail at 1 and 10 MHz
ripple-check:
	SIGNOFF_CORNER=$(CORNER) SIGNOFF_DIR=$(abspath $(RIPPLE_DIR))/$(CORNER)-check $(PYTHON) -m hopquad.ripple --check
