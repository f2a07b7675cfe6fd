# real-number model

.PHONY: model model-nominal model-test model-compare

# model bench at one corner and temperature, for example make model CORNER=ss TEMP=-40
CORNER ?= tt
TEMP ?= 27
# TEMP is dropped from the recipe's environment, because iverilog takes it as its folder for temporary files.
model:
	env -u TEMP SIGNOFF_CORNER=$(CORNER) SIGNOFF_TEMP=$(TEMP) SIGNOFF_DIR=$(CURDIR)/build/model/$(CORNER)_$(TEMP) $(PYTHON) -m hopquad.model

# parameter files for the logic testbench (tt and 27 C, at 1.2 V and at 1.14 V)
model-nominal:
	$(PYTHON) -m hopquad.model --nominal
	$(PYTHON) -m hopquad.model --low-supply

model-test:
	$(PYTHON) -m pytest -q tests/test_model.py tests/test_pump.py

# model against the committed tt settling run of the loop bench, on its 100 ps step and a 15 ps step
model-compare:
	env -u TEMP SIGNOFF_CORNER=tt SIGNOFF_DIR=$(CURDIR)/build/model/compare_tt $(PYTHON) -m hopquad.model --compare tests/cases/loop/settling_tt.txt
