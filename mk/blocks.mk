# block testbenches, one corner a run (make bench-cp CORNER=ss)

CORNER ?= tt
BLOCK_BENCHES := cp pfd div2 wincomp monitor divn bias

.PHONY: $(addprefix bench-,$(BLOCK_BENCHES)) bench-biasdc bench-pushing bench-blocks bench-decks

$(addprefix bench-,$(filter-out bias,$(BLOCK_BENCHES))): bench-%:
	$(PYTHON) -m hopquad.blockbench $* --corner $(CORNER)

# bias power-up against the logic's start-up hold at both temperature ends
bench-bias:
	@status=0; for temp in -40 125; do \
		$(PYTHON) -m hopquad.blockbench bias --corner $(CORNER) --temp $$temp \
			--dir build/blocks/bias-$(CORNER)-$$temp || status=1; \
	done; exit $$status

# bias currents over the supply range at each temperature end and 27 C
bench-biasdc:
	@status=0; for temp in -40 27 125; do \
		$(PYTHON) -m hopquad.blockbench biasdc --corner $(CORNER) --temp $$temp \
			--dir build/blocks/biasdc-$(CORNER)-$$temp || status=1; \
	done; exit $$status

# ring frequency against supply at a fixed vctrl and band
bench-pushing:
	$(PYTHON) -m hopquad.blockbench pushing --corner $(CORNER)

# every block bench at tt, ss and ff in turn, failing at the end if any failed
bench-blocks:
	@status=0; for corner in tt ss ff; do for bench in $(BLOCK_BENCHES); do \
		$(PYTHON) -m hopquad.blockbench $$bench --corner $$corner || status=1; \
	done; done; exit $$status

# rewrite the generated decks (divn upset copies, monitor code steps)
bench-decks:
	$(PYTHON) -m hopquad.blockbench --write-divn --write-monitor
