# extracted ring and its frequency split by convention and wiring

.PHONY: ring-split

# band 4 at mid supply: schematic, schematic finger by finger, extraction
# RING_SPLIT_FLAGS=--unmerged also times the extraction without the finger merge.
ring-split: build/extracted/ring.spice
	SIGNOFF_CORNER=tt $(PYTHON) -m hopquad.ring_split --extracted $< $(RING_SPLIT_FLAGS)
