# drawn ring cell and its picture

KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
RING_BLOCKS := layout/draw.py layout/band_dac.py layout/replica_bias.py layout/delay_cell.py layout/duty_buffer.py

.PHONY: layout layout-plot ring-wiring

# ring GDS from the kit's PCells, and the schematic that LVS compares it with
layout: build/gds/ring.gds build/lvs/ring.sp

# Drop the estimated wire loads, because LVS refuses ideal capacitors and the
# drawn ring carries its own wiring. hopquad.toml still simulates them.
build/lvs/ring.sp: circuits/ring.sp
	mkdir -p $(dir $@)
	sed '/^C[wc]_/d' $< > $@
	@! grep -qi '^c' $@ || { echo "layout: $@ still holds a capacitor line"; exit 1; }

build/gds/ring.gds: layout/ring.py $(RING_BLOCKS)
	@test -d "$(KLAYOUT_PATH)" || { echo "layout: no kit KLayout folder at $(KLAYOUT_PATH), set PDK_ROOT"; exit 1; }
	rm -f $@
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/ring.py
	@test -s $@ || { echo "layout: $@ was not written"; exit 1; }

# picture of the drawn ring for the docs
layout-plot: build/gds/ring.gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r doc/plots/ring_layout.py

# Magic's netlist of the drawn ring, which LVS matches against the schematics
build/extracted/ring.spice: build/gds/ring.gds build/lvs/ring.sp $(wildcard circuits/*.sp)
	$(SIGNOFF) extract signoff/ring.toml ring
	@test -s $@ || { echo "layout: $@ was not written"; exit 1; }

# each ring node's extracted wiring, in total, to its pair and to the rails
ring-wiring: build/extracted/ring.spice
	$(PYTHON) layout/wiring.py $<
