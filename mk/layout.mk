# drawn ring cell and its picture

KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
RING_BLOCKS := layout/draw.py layout/band_dac.py layout/replica_bias.py layout/delay_cell.py layout/duty_buffer.py

.PHONY: layout layout-plot

# ring GDS from the kit's PCells
layout: build/gds/ring.gds

build/gds/ring.gds: layout/ring.py $(RING_BLOCKS)
	@test -d "$(KLAYOUT_PATH)" || { echo "layout: no kit KLayout folder at $(KLAYOUT_PATH), set PDK_ROOT"; exit 1; }
	rm -f $@
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/ring.py
	@test -s $@ || { echo "layout: $@ was not written"; exit 1; }

# picture of the drawn ring for the docs
layout-plot: build/gds/ring.gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r doc/plots/ring_layout.py
