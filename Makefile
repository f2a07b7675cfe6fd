# hopquad

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all loop osc behavioural linear test check clean

# locked loop at the typical corner
all: loop

loop:
	$(SIGNOFF) sim signoff/hopquad.toml loop --corner tt

osc:
	$(SIGNOFF) sim signoff/hopquad.toml osc --corner tt

# behavioural loop and linear model at the typical corner
behavioural:
	$(PYTHON) -m hopquad.behavioural

linear:
	$(PYTHON) -m hopquad.linear

test:
	$(PYTHON) -m pytest -q tests

# tests, then every sign-off configuration whole
check: test
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build spec

# targets of the block and bench owners
-include mk/*.mk
