"""ngspice runs with the IHP SG13G2 kit."""

import math
import os
import re
import subprocess
from pathlib import Path
from typing import NamedTuple

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
STDCELL = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# corners of the specification: process, vdd, temperature, passives
CORNERS = {
    "tt": ("tt", 1.2, 27, "typ"),
    "ss": ("ss", 1.14, 125, "wcs"),
    "ff": ("ff", 1.26, -40, "bcs"),
}

# signoff also exports each corner's resistor, capacitor and HBT corners. By hand
# a corner outside the table takes the passives of the table's corner with its
# process, else the kit's typical ones, as signoff does for a corner that names
# none. The kit's diode has tt, ss and ff only, so signoff and this header give
# another process the typical diode.
PASSIVES = {process: passives for process, _, _, passives in CORNERS.values()}
DIODE_PROCESSES = ("tt", "ss", "ff")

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


class CornerError(ValueError):
    pass


class Corner(NamedTuple):
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    hbt: str
    corner_temp: float


def _number(environ, key):
    text = environ.get(key)
    if text is None or not text.strip():
        return None
    try:
        value = float(text)
    except ValueError:
        raise CornerError(f"{key} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise CornerError(f"{key} is {text!r}, not a finite number")
    return value


def resolve_corner(name=None, environ=None):
    """Process, supply, temperature and passives of a corner.

    signoff sets SIGNOFF_PROCESS, SIGNOFF_VDD and SIGNOFF_TEMP for a corner of any
    name, and they take precedence. By hand, tt, ss and ff come from CORNERS, and
    SIGNOFF_VDD or SIGNOFF_TEMP alone moves one of them. corner_temp is the
    corner's own temperature: the table's for tt, ss and ff, else the run's,
    because signoff exports only the run's temperature.
    """
    environ = os.environ if environ is None else environ
    name = name or environ.get("SIGNOFF_CORNER") or "tt"
    known = CORNERS.get(name)
    process = (environ.get("SIGNOFF_PROCESS") or "").strip() or None
    vdd = _number(environ, "SIGNOFF_VDD")
    temp = _number(environ, "SIGNOFF_TEMP")

    # fill the rest from the table
    if known:
        process = process or known[0]
        vdd = known[1] if vdd is None else vdd
        temp = known[2] if temp is None else temp
    missing = [key for key, value in (("SIGNOFF_PROCESS", process), ("SIGNOFF_VDD", vdd),
                                      ("SIGNOFF_TEMP", temp)) if value is None]
    if missing:
        raise CornerError(f"corner {name!r} is not one of {', '.join(CORNERS)}, so "
                          f"SIGNOFF_PROCESS, SIGNOFF_VDD and SIGNOFF_TEMP must give it "
                          f"({', '.join(missing)} not set)")
    if not re.fullmatch(r"[a-z]+", process):
        raise CornerError(f"SIGNOFF_PROCESS is {process!r}, not a process name of the kit")
    if not vdd > 0:
        raise CornerError(f"corner {name!r} has a supply of {vdd:g} V")

    # take the passives from signoff, else from the table
    passives = known[3] if known and process == known[0] else PASSIVES.get(process, "typ")
    sections = []
    for key in ("SIGNOFF_RES", "SIGNOFF_CAP", "SIGNOFF_HBT"):
        section = (environ.get(key) or "").strip() or passives
        if section not in ("typ", "bcs", "wcs"):
            raise CornerError(f"{key} is {section!r}, not typ, bcs or wcs")
        sections.append(section)
    corner_temp = float(known[2]) if known else temp
    return Corner(name, process, float(vdd), float(temp), *sections, corner_temp)


def header(corner="tt", temp=None, vdd=None):
    """Model and parameter lines of one corner, as sign-off writes them.

    corner is a Corner or the name of one of CORNERS.
    """
    if not isinstance(corner, Corner):
        if corner not in CORNERS:
            raise CornerError(f"no corner {corner!r} in the table; give a Corner")
        corner = resolve_corner(corner, environ={})
    name, process = corner.name, corner.process
    temp = corner.temp if temp is None else temp
    vdd = corner.vdd if vdd is None else vdd
    diode = process if process in DIODE_PROCESSES else "tt"
    lines = [f"* {name}"]
    lines.append(f".lib {MODELS}/cornerMOSlv.lib mos_{process}")
    lines.append(f".lib {MODELS}/cornerMOShv.lib mos_{process}")
    lines.append(f".lib {MODELS}/cornerRES.lib res_{corner.res}")
    lines.append(f".lib {MODELS}/cornerCAP.lib cap_{corner.cap}")
    lines.append(f".lib {MODELS}/cornerHBT.lib hbt_{corner.hbt}")
    lines.append(f".lib {MODELS}/cornerDIO.lib dio_{diode}")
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
