# whole transistor loop, outside sign-off

CORNER ?= tt
LOOP_STOP_US ?= 2.5
LOOP_DIR ?= $(CURDIR)/build/loop-whole/$(CORNER)

.PHONY: loop-whole

# Run the whole transistor loop at one corner (tt, ss or ff); it takes about an hour.
loop-whole:
	SIGNOFF_CORNER=$(CORNER) SIGNOFF_DIR=$(LOOP_DIR) \
		$(PYTHON) -m hopquad.loop --whole --stop-us $(LOOP_STOP_US)
