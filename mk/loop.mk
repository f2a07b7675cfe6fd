# whole transistor loop, outside sign-off

CORNER ?= tt
LOOP_STOP_US ?= 2.5
LOOP_DIR ?= $(CURDIR)/build/loop-whole/$(CORNER)
DRIFT_DIR ?= $(CURDIR)/build/loop-drift/$(CORNER)

.PHONY: loop-whole loop-drift

# Run the whole transistor loop at one corner (tt, ss or ff); it takes about an hour.
loop-whole:
	SIGNOFF_CORNER=$(CORNER) SIGNOFF_DIR=$(LOOP_DIR) \
		$(PYTHON) -m hopquad.loop --whole --stop-us $(LOOP_STOP_US)

# Run the loop bench's two-run form at one corner with a pump-off rerun of the
# ten-cycle deck, which checks the drift that the start probe predicts.
loop-drift:
	SIGNOFF_CORNER=$(CORNER) SIGNOFF_DIR=$(DRIFT_DIR) \
		$(PYTHON) -m hopquad.loop --drift-run
