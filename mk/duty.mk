# duty buffer runs

.PHONY: duty-trim duty-start

# trim loop gain and ck duty from offset steps behind XRA, schematic
duty-trim:
	$(PYTHON) -m hopquad.duty trim --corner $(CORNER)

# band 7 on the extracted ring from both rails of ckavg, against the ring and from mid supply, at 125 C
duty-start: build/extracted/ring.spice
	$(PYTHON) -m hopquad.duty start --corner ss
	$(PYTHON) -m hopquad.duty start --corner tt --temp 125
	$(PYTHON) -m hopquad.duty start --corner ff --temp 125
