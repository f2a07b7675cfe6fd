# hopquad

SHELL := /bin/bash
SYSTEM_PYTHON := $(shell command -v python3)
VENV := build/venv
PYTHON ?= python3

# Python packages in a virtual environment
# A system Python may be externally managed, where pip refuses to install, so every
# target runs with build/venv first on PATH, and the benches that signoff starts
# as python3 find numpy there. Make builds the included file first on a fresh clone.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
include $(VENV)/ready.mk

$(VENV)/ready.mk:
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check pytest 'numpy>=2'
	echo "# written by the Makefile once $(VENV) holds pytest and numpy" > $@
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

# cores of each configuration in make check, together no more than the machine's eight
# The ring's points run one at a time beside hopquad's, whose long points start first.
CORES_hopquad := 7
CORES_ring := 1

# tests and the ring's layout, then every sign-off configuration whole, side by side
# Each line of a run carries its configuration's name, and the exit code of each
# run is kept, so one failing configuration fails the target.
check: test layout
	@set -o pipefail; pids=""; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		cores=$$(case $$name in hopquad) echo $(CORES_hopquad);; ring) echo $(CORES_ring);; \
			*) echo "no core share for $$name" >&2; exit 1;; esac) || exit 1; \
		echo "== signoff run -j $$cores $$config"; \
		( $(SIGNOFF) run -j $$cores $$config 2>&1 | sed -u "s/^/[$$name] /" ) & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	echo "== open items (signoff/pending)"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build spec

# targets of the block and bench owners
-include mk/*.mk
