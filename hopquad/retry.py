"""Operating-point starts and their retries."""

import re
from pathlib import Path
from typing import NamedTuple

from . import spice

# Start the bias core's operating point near its own state, because from a cold
# guess it fails now and then at xbias.pb (point 31 at tt and -40 C). A nodeset
# only seeds the first iteration, so the point it lands on is unchanged.
BIAS_GATE_DROP = 0.55

# A failed point walks a ladder of xbias.pb nodesets, each with every option set
# of its bench. At a corner outside tt, ss and ff two osc points stopped on a too
# small time step at xbias.pb in their initial point and converged with the
# nodeset 50 to 150 mV lower, so those come first. In the sign-off run of commit
# 830f1cb one point converged only 50 mV higher (ss, -40 C), so the two higher
# rungs stay.
GATE_DROPS = (0.55, 0.60, 0.65, 0.70, 0.50, 0.45)

# When Newton, gmin and source stepping all fail, ngspice runs a transient of
# about 10 us from zero and keeps its end as the operating point. The ring's
# fixed-share filter and the bias filters take tens of us, so that state is not
# a DC solution: at ss and -40 C one point kept vbnf at 0.14 V instead of 0.52 V
# and its ring never started. Such a point counts as one without an operating
# point.
TRANSIENT_OP = re.compile(r"transient op finished successfully", re.I)
OP_FAILURE = re.compile(r"operating point could not|transient op failed|initial timepoint|"
                        r"dc:\s+timestep too small|simulation\(s\) aborted|"
                        r"can't get a name for analysis parameter", re.I)

# A run that stops on its operating point then misses the vectors it writes.
MISSING_VECTOR = re.compile(r"no such vector", re.I)


class Start(NamedTuple):
    gate_drop: float
    options: str

    def describe(self):
        options = f"'{self.options}'" if self.options else "ngspice's default options"
        return f"xbias.pb set {self.gate_drop:.2f} V below vdd and {options}"

    def nodesets(self, vdd, biases=("xbias",)):
        """The .nodeset line of this start for each bias core named."""
        return ".nodeset " + " ".join(f"v({bias}.pb)={vdd - self.gate_drop:.5f}" for bias in biases)


def ladder(options, drops=GATE_DROPS):
    """Starts of every gate drop in turn, each with every option set."""
    if not options or not drops:
        raise ValueError("a ladder needs option sets and gate drops")
    return tuple(Start(drop, text) for drop in drops for text in options)


def op_failure(log):
    """True when a failed run's problems are all operating-point failures."""
    found = spice.problems(log)
    causes = [line for line in found if OP_FAILURE.search(line)]
    return bool(causes) and all(OP_FAILURE.search(line) or MISSING_VECTOR.search(line) for line in found)


def run_points(make_deck, rundir, run, count, starts, describe=None, what="sweep", runner=None):
    """Run count points in one process under starts[0], then each point whose
    operating point failed alone under the later starts in turn.

    make_deck(indices, name, start) gives the deck text that runs the points at
    indices and writes the k-th one's record to {name}_{k}.txt in rundir. A run
    whose log shows ngspice's transient start reruns every point alone, since
    the log does not say which point took it. Only operating-point failures are
    retried; any other ngspice error fails at once, and a point that fails under
    every start fails the run. Returns the first run's log.
    """
    rundir = Path(rundir)
    runner = runner or spice.run
    describe = describe or (lambda index: f"point {index}")
    if count < 1 or not starts:
        raise ValueError("no points or no starts to run")

    def record(name, index):
        return rundir / f"{name}_{index}.txt"

    def failed_log(name):
        path = rundir / f"{name}.log"
        return path.read_text() if path.is_file() else ""

    # run every point together under the first start
    for index in range(count):
        record(run, index).unlink(missing_ok=True)
    try:
        log = runner(make_deck(list(range(count)), run, starts[0]), rundir, run)
    except spice.SpiceError:
        log = failed_log(run)
        failed = [index for index in range(count) if not record(run, index).exists()]
        if not op_failure(log) or not failed:
            raise
        print(f"{what} {run}: {len(failed)} of {count} points found no operating point with "
              f"{starts[0].describe()}: " + ", ".join(describe(index) for index in failed), flush=True)

        # A point before the failed one may have written its record from the
        # transient start, and the log does not say which, so all run again.
        if TRANSIENT_OP.search(log):
            failed = list(range(count))
            print(f"{what} {run}: the same run took ngspice's transient start, so all {count} "
                  f"points run again alone", flush=True)
    else:
        if not TRANSIENT_OP.search(log):
            return log
        failed = list(range(count))
        print(f"{what} {run}: a point took its operating point from ngspice's transient start, "
              f"so all {count} run again alone", flush=True)

    # retry each failed point alone down the ladder
    for index in failed:
        retry = f"{run}_retry{index}"
        for start in starts[1:]:
            record(retry, 0).unlink(missing_ok=True)
            print(f"{what} {run}: retrying {describe(index)} alone with {start.describe()}", flush=True)
            try:
                retried = runner(make_deck([index], retry, start), rundir, retry)
            except spice.SpiceError:
                if not op_failure(failed_log(retry)):
                    raise
                print(f"{what} {run}: {describe(index)} found no operating point", flush=True)
                continue
            if TRANSIENT_OP.search(retried):
                print(f"{what} {run}: {describe(index)} took ngspice's transient start", flush=True)
                continue
            record(retry, 0).replace(record(run, index))
            print(f"{what} {run}: {describe(index)} found its operating point with {start.describe()}, "
                  f"alone", flush=True)
            break
        else:
            tried = "; ".join(start.describe() for start in starts)
            raise spice.SpiceError(f"{what} {run}: {describe(index)} finds no operating point "
                                   f"under any of {len(starts)} starts ({tried})")
    return log


def run_deck(make_deck, rundir, run, starts, what="deck", outputs=(), runner=None):
    """Run one deck under starts[0], and again whole under each later start
    while its operating point fails.

    make_deck(start) gives the deck text. Only operating-point failures and
    ngspice's transient start move down the ladder; any other ngspice error
    fails at once, and a deck that fails under every start fails the run. The
    files in outputs (in rundir) are removed before each try, so none is left
    from an earlier one. Returns the log of the run that converged.
    """
    rundir = Path(rundir)
    runner = runner or spice.run
    if not starts:
        raise ValueError("no starts to run")
    for position, start in enumerate(starts):
        for name in outputs:
            (rundir / name).unlink(missing_ok=True)
        try:
            log = runner(make_deck(start), rundir, run)
        except spice.SpiceError:
            path = rundir / f"{run}.log"
            if not op_failure(path.read_text() if path.is_file() else ""):
                raise
            print(f"{what} {run}: no operating point with {start.describe()}", flush=True)
            continue
        if TRANSIENT_OP.search(log):
            print(f"{what} {run}: took ngspice's transient start with {start.describe()}", flush=True)
            continue
        if position:
            print(f"{what} {run}: found its operating point with {start.describe()}", flush=True)
        return log
    tried = "; ".join(start.describe() for start in starts)
    raise spice.SpiceError(f"{what} {run}: no operating point under any of {len(starts)} starts ({tried})")
