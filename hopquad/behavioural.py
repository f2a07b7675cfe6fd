"""Behavioural loop run against the linear model."""

import re
import sys
from pathlib import Path

import numpy as np

from hopquad import linear, spice

DECK = Path(__file__).resolve().parent.parent / "benches" / "loop_behavioural.sp"
WAVE = "error.txt"


def deck(corner="tt", params=None):
    """The bench with the corner header after its title and .param values replaced."""
    text = DECK.read_text()
    title, body = text.split("\n", 1)
    for name, value in (params or {}).items():
        pattern = re.compile(rf"^(\.param\b[^\n]*?\s){re.escape(name)}=\S+", re.M)
        body, count = pattern.subn(lambda match: f"{match.group(1)}{name}={value}", body)
        if count != 1:
            raise KeyError(f"no single .param {name} in {DECK.name}")
    return title + "\n" + spice.header(corner) + body


def loop_parameters(params=None):
    """Linear model parameters for the bench values."""
    values = {"icp": 18e-6, "rfilt": 19e3, "c1": 50e-12, "c2": 2e-12, "kvf": 0.52,
              "ndiv": 18, "fref": 50e6}
    values.update({key: float(value) for key, value in (params or {}).items() if key in values})
    return {"icp": values["icp"], "r": values["rfilt"], "c1": values["c1"], "c2": values["c2"],
            "kvco": values["kvf"] * values["ndiv"] * values["fref"], "n": values["ndiv"]}


def run(rundir, corner="tt", params=None, name="loop_behavioural"):
    """Run the bench once; return its figures and the error sampled once a cycle."""
    text = deck(corner, params)
    if not text.rstrip().endswith(".end"):
        raise ValueError("bench does not end in .end")

    # Keep the error waveform for the cycle-by-cycle comparison
    control = f".control\nrun\nwrdata {WAVE} v(error)\nquit\n.endc\n"
    text = text.rstrip()[:-len(".end")] + control + ".end\n"
    log = spice.run(text, rundir, name)
    found = spice.figures(log)
    needed = ("step_time", "ref_period", "phase_error_static", "phase_error_step",
              "phase_error_1u1", "phase_error_1u8", "settle_5ps", "settle_2ps",
              "fb_period_mean")
    missing = [key for key in needed if key not in found]
    if missing:
        raise RuntimeError(f"bench printed no {', '.join(missing)}")

    # Sample 5 ns after each reference edge from the step on
    wave = np.loadtxt(Path(rundir) / WAVE)
    if wave.ndim != 2 or wave.shape[1] != 2 or len(wave) < 100:
        raise RuntimeError(f"unexpected waveform in {WAVE}")
    period = found["ref_period"]
    count = int((wave[-1, 0] - found["step_time"] - 5e-9) // period) + 1
    times = np.arange(count) * period
    errors = np.interp(found["step_time"] + times + 5e-9, wave[:, 0], wave[:, 1]) * 1e-12
    return found, times, errors


def main(rundir="build/work/behav", corner="tt"):
    progress = lambda text: print(f"# {text}", file=sys.stderr, flush=True)

    progress(f"behavioural loop at {corner}")
    found, times, errors = run(rundir, corner)
    for key in ("phase_error_static", "phase_error_step", "phase_error_1u1",
                "phase_error_1u8", "settle_5ps", "settle_2ps", "fb_period_mean",
                "fb_period_error_ppm"):
        print(f"{key} = {found[key]:.5g}")

    progress("linear model at the bench values")
    p = loop_parameters()
    settle_5, settle_2 = linear.step_settling(p)
    model = {"phase_error_1u1": linear.step_error(p, 1.1e-6),
             "phase_error_1u8": linear.step_error(p, 1.8e-6),
             "settle_5ps": settle_5, "settle_2ps": settle_2}
    for key, value in model.items():
        print(f"linear_{key} = {value:.5g}")
        print(f"difference_{key} = {found[key] - value:.5g}")
    print(f"model_error_share = {linear.model_error(p, times, errors):.4g}")
    worst = int(np.argmax(np.abs(errors - linear.step_error(p, times))))
    print(f"model_error_time = {times[worst]:.4g}")


if __name__ == "__main__":
    main(*sys.argv[1:])
