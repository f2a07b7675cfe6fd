"""ngspice runs with the IHP SG13G2 kit."""

import os
import re
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
STDCELL = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# corners of the specification: process, vdd, temperature, passives
CORNERS = {
    "tt": ("tt", 1.2, 27, "typ"),
    "ss": ("ss", 1.14, 125, "wcs"),
    "ff": ("ff", 1.26, -40, "bcs"),
}

SPICEINIT = """\
* written by hopquad.spice
set num_threads=1
set ngbehavior=hsa
osdi '{osdi}/psp103.osdi'
osdi '{osdi}/psp103_nqs.osdi'
osdi '{osdi}/r3_cmc.osdi'
osdi '{osdi}/mosvar.osdi'
"""

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})\s*$")


class SpiceError(RuntimeError):
    pass


def header(corner="tt", temp=None, vdd=None):
    """Model and parameter lines of one corner, as sign-off writes them."""
    process, supply, temperature, passives = CORNERS[corner]
    if temp is None:
        temp = temperature
    if vdd is None:
        vdd = supply
    lines = [f"* {corner}"]
    lines.append(f".lib {MODELS}/cornerMOSlv.lib mos_{process}")
    lines.append(f".lib {MODELS}/cornerMOShv.lib mos_{process}")
    lines.append(f".lib {MODELS}/cornerRES.lib res_{passives}")
    lines.append(f".lib {MODELS}/cornerCAP.lib cap_{passives}")
    lines.append(f".lib {MODELS}/cornerHBT.lib hbt_{passives}")
    lines.append(f".lib {MODELS}/cornerDIO.lib dio_{process}")
    lines.append(f".temp {temp}")
    lines.append(f".param vdd={vdd}")
    return "\n".join(lines) + "\n"


def prepare(rundir):
    """Make a run folder with the kit's OSDI models loaded on start."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    osdi = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (rundir / ".spiceinit").write_text(SPICEINIT.format(osdi=osdi))
    return rundir


def run(deck, rundir, name="run", timeout=None):
    """Run one deck in batch mode and return its output; fail on any error."""
    rundir = prepare(rundir)
    path = rundir / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    proc = subprocess.run(["ngspice", "-b", path.name], cwd=rundir, env=env,
                          capture_output=True, text=True, timeout=timeout)
    log = proc.stdout + proc.stderr
    (rundir / f"{name}.log").write_text(log)
    found = problems(log)
    if proc.returncode != 0 or found:
        detail = "\n".join(found[:10]) or log[-2000:]
        raise SpiceError(f"ngspice failed on {path}:\n{detail}")
    return log


def problems(log):
    """Lines of an ngspice log that mean the run failed."""
    # gmin and source stepping print warnings on their way to an operating point
    pattern = re.compile(r"^\s*error\b|error:|aborted|timestep too small|not found|unknown subckt", re.I)
    return [line for line in log.splitlines() if pattern.search(line)]


def figures(log):
    """The 'name = number' lines of a log, as a dict of floats."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def netlist_lines(path):
    """Lines of a netlist in lower case, comments dropped and continuations joined."""
    joined = []
    for line in path.read_text().lower().splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined
