# oscillator and V-I benches at every corner and temperature end

.PHONY: vi osc-corners low-rail

# V-I current and ring K/f against vctrl, both temperature ends in each run
vi:
	@for corner in tt ss ff; do \
		echo "== vi at $$corner"; \
		SIGNOFF_CORNER=$$corner $(PYTHON) -m hopquad.vi_bench || exit 1; \
	done

# oscillator bench at the six corner and temperature points, one after another
osc-corners:
	@for corner in tt ss ff; do \
		for temp in -40 125; do \
			echo "== osc at $$corner, $$temp C"; \
			SIGNOFF_CORNER=$$corner SIGNOFF_TEMP=$$temp $(PYTHON) -m hopquad.osc || exit 1; \
		done; \
	done

# band 7's window top with the ring and V-I 50 mV below vdd, both temperature ends
low-rail:
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) -m hopquad.low_rail
