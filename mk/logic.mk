# control logic

.PHONY: logic logic-synth

LOGIC_LIB ?= $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# self-checking testbench around the model
logic:
	$(PYTHON) -m hopquad.logic

# map onto the kit's cells through the slang front end
logic-synth:
	mkdir -p build/logic
	yosys -q -l build/logic/synth.log -p "read_liberty -lib $(LOGIC_LIB); read_slang rtl/hopquad_ctrl.sv; \
		synth -top hopquad_ctrl -flatten; dfflibmap -liberty $(LOGIC_LIB); abc -liberty $(LOGIC_LIB); \
		opt_clean; check -assert; stat -liberty $(LOGIC_LIB)" > /dev/null
	@grep -E "^ +[0-9]+ +[0-9.E+]+ +cells|Chip area|problems" build/logic/synth.log | tail -3
