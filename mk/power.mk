# supply power by block

.PHONY: power-split

POWER_DIR ?= build/work/power

# run the split deck at one corner and check that the blocks add up to the supply
define POWER_SCRIPT
import sys
from hopquad import spice
from hopquad.bench import ROOT, Setup

# assemble the deck with the corner's values
setup = Setup("power")
title, body = (ROOT / "benches" / "power_split.sp").read_text().split("\n", 1)
for token, value in (("{vdd}", setup.vdd), ("{half}", setup.vdd / 2), ("{bias_gate}", setup.vdd - 0.55)):
    body = body.replace(token, f"{value:.5f}")
print(f"power: corner {setup.corner}, {setup.vdd} V, {setup.temp:g} C, in {setup.dir}", flush=True)
log = spice.run("\n".join([title, setup.includes(), body]), setup.dir, "power_split")
found = spice.figures(log)

# check every block and the sum against the supply
names = [name for name in found if name.startswith("power_") and name not in ("power_sum_mw", "power_total_mw")]
missing = [name for name in ("ring_mhz", "fb_mhz", "power_sum_mw", "power_total_mw") if name not in found]
if missing or len(names) != 14:
    sys.exit(f"power: missing figures {missing}, {len(names)} of 14 blocks")
for name in ["ring_mhz", "fb_mhz"] + names + ["power_sum_mw", "power_total_mw"]:
    print(f"{name} = {found[name]:.4f}")
if abs(found["power_sum_mw"] / found["power_total_mw"] - 1) > 1e-3:
    sys.exit("power: the blocks do not add up to the supply within 0.1 %")

# print the table by power
total = found["power_total_mw"]
print("| Block | Power (mW) | Share (%) |\n|---|---|---|")
for name in sorted(names, key=lambda name: -found[name]):
    print(f"| {name[len('power_'):-len('_mw')]} | {found[name]:.3f} | {100 * found[name] / total:.1f} |")
print(f"| total | {total:.3f} | 100 |")
endef
export POWER_SCRIPT

power-split:
	SIGNOFF_CORNER=$(CORNER) SIGNOFF_DIR=$(POWER_DIR)/$(CORNER) $(PYTHON) -c "$$POWER_SCRIPT"
