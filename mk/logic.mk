# control logic

.PHONY: logic logic-synth logic-netlist logic-edits

LOGIC_LIB ?= $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# self-checking testbench around the model
logic:
	$(PYTHON) -m hopquad.logic

# map onto the kit's cells through the slang front end
logic-synth:
	$(PYTHON) -m hopquad.netcheck --liberty $(LOGIC_LIB) --synth-only

# analog outputs from flip-flops, synchronisers and Gray words on the mapped cells
logic-netlist:
	$(PYTHON) -m hopquad.netcheck --liberty $(LOGIC_LIB)

# planted edits of the RTL, each against the whole bench or the netlist check
logic-edits:
	$(PYTHON) -m hopquad.edits --whole
