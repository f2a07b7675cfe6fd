"""Logic bench: the control logic's self-checking testbench around the model."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .bench import ROOT

RTL = ROOT / "rtl" / "hopquad_ctrl.sv"
MODEL = ROOT / "model" / "hopquad_analog.sv"
TESTBENCH = ROOT / "tb" / "hopquad_ctrl_tb.sv"
PARAMS = ROOT / "model" / "nominal.params"
LOW_PARAMS = ROOT / "model" / "low_supply.params"
HOT_PARAMS = ROOT / "model" / "ss_125.params"

# skew and comparator offset given to the model's monitor
MONITOR_SKEW_DEG = 2.6
MONITOR_OFFSET_DEG = 0.8

# Only this many lines that are neither case lines nor notes reach the terminal
ECHO_LIMIT = 20

# A runaway model fails the bench instead of filling the shared machine's memory
MEMORY_BYTES = 2 << 30


def run_params(text, skew=MONITOR_SKEW_DEG, offset=MONITOR_OFFSET_DEG):
    """The parameter file with the monitor's skew and offset replaced."""
    kept = [line for line in text.splitlines()
            if not line.split() or line.split()[0] not in ("monitor_skew_deg", "monitor_offset_deg")]
    kept += [f"monitor_skew_deg {skew}", f"monitor_offset_deg {offset}"]
    return "\n".join(kept) + "\n"


PLAN = re.compile(r"^plan: (\d+) cases$")
CASE_PASS = re.compile(r"^case (\w+): pass, (\d+) checks$")
CASE_MISS = re.compile(r"^case (\w+): miss, (\d+) of (\d+) checks failed$")
MISS = re.compile(r"^miss (\w+): \S.*$")
SUMMARY = re.compile(r"^summary: cases (\d+), failures (\d+), reset unknowns (\d+)$")


@dataclass
class Result:
    planned: int = None
    cases: dict = field(default_factory=dict)  # name -> failed checks
    miss_lines: dict = field(default_factory=dict)
    summary: tuple = None
    problems: list = field(default_factory=list)

    @property
    def failures(self):
        """Failed checks, with every case that did not finish and every problem counted."""
        unfinished = max(0, (self.planned or 0) - len(self.cases))
        return sum(self.cases.values()) + unfinished + len(self.problems)

    @property
    def reset_unknowns(self):
        if self.summary is None or "reset" not in self.cases:
            return None
        return self.summary[2]


def parse(text):
    """Read the testbench's case, miss and summary lines."""
    result = Result()
    for line in text.splitlines():
        line = line.rstrip()
        if line.startswith("plan:"):
            found = PLAN.match(line)
            if not found or result.planned is not None:
                result.problems.append(f"garbled plan line: {line}")
            else:
                result.planned = int(found.group(1))
        elif line.startswith("case "):
            passed, missed = CASE_PASS.match(line), CASE_MISS.match(line)
            name = (passed or missed).group(1) if passed or missed else None
            if name is None:
                result.problems.append(f"garbled case line: {line}")
            elif name in result.cases:
                result.problems.append(f"case {name} reported twice")
            elif passed:
                result.cases[name] = 0
            else:
                misses, checks = int(missed.group(2)), int(missed.group(3))
                if misses < 1 or misses > checks:
                    result.problems.append(f"garbled case line: {line}")
                result.cases[name] = max(misses, 1)
        elif line.startswith("miss "):
            found = MISS.match(line)
            if not found:
                result.problems.append(f"garbled miss line: {line}")
            else:
                name = found.group(1)
                result.miss_lines[name] = result.miss_lines.get(name, 0) + 1
        elif line.startswith("summary"):
            found = SUMMARY.match(line)
            if not found or result.summary is not None:
                result.problems.append(f"garbled summary line: {line}")
            else:
                result.summary = tuple(int(x) for x in found.groups())
        elif line.startswith("timeout"):
            result.problems.append(f"testbench timed out: {line}")

    # cross-check the counts against each other
    if result.planned is None:
        result.problems.append("no plan line")
    if result.summary is None:
        result.problems.append("no summary line")
    else:
        if result.summary[0] != len(result.cases):
            result.problems.append(f"summary counts {result.summary[0]} cases, {len(result.cases)} reported")
        if result.summary[1] != sum(result.cases.values()):
            result.problems.append(f"summary counts {result.summary[1]} failures, "
                                   f"{sum(result.cases.values())} reported")
    for name, misses in result.cases.items():
        if result.miss_lines.get(name, 0) != misses:
            result.problems.append(f"case {name} has {result.miss_lines.get(name, 0)} miss lines "
                                   f"against {misses} failed checks")
    return result


def merge(results):
    """One result from runs of the testbench, the reset unknowns taken from the run with the reset case."""
    merged = Result(planned=0, summary=(0, 0, 0))
    for name, result in results:
        merged.planned += result.planned or 0
        for case, misses in result.cases.items():
            if case in merged.cases:
                merged.problems.append(f"case {case} reported by two runs")
            merged.cases[case] = misses
            merged.miss_lines[case] = result.miss_lines.get(case, 0)
        merged.problems += [f"{name} run: {problem}" for problem in result.problems]
        if result.summary is None:
            merged.summary = None
        elif merged.summary is not None:
            unknowns = result.summary[2] if "reset" in result.cases else merged.summary[2]
            merged.summary = (merged.summary[0] + result.summary[0], merged.summary[1] + result.summary[1], unknowns)
    return merged


def build(rundir, rtl=RTL):
    """Compile the testbench; returns a problem sentence or None."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            return f"{tool} is not on PATH"
    for path in (MODEL, TESTBENCH, rtl):
        if not path.is_file():
            return f"missing {path}"

    # the model and testbench set the timescale that the RTL inherits
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(rundir / "tb.vvp"),
               str(MODEL), str(TESTBENCH), str(rtl)]
    done = subprocess.run(command, cwd=rundir, capture_output=True, text=True)
    (rundir / "compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        return f"iverilog failed, see {rundir / 'compile.log'}"
    return None


def _limit_memory():
    resource.setrlimit(resource.RLIMIT_AS, (MEMORY_BYTES, MEMORY_BYTES))


def simulate(rundir, plusargs, log_name="run.log"):
    """Run the testbench, echo its progress, and return its output and exit code."""
    command = ["vvp", "-n", str(rundir / "tb.vvp")] + [f"+{k}={v}" if v is not None else f"+{k}"
                                                      for k, v in plusargs.items()]
    lines = []
    other = 0
    with subprocess.Popen(command, cwd=rundir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, preexec_fn=_limit_memory) as process, open(rundir / log_name, "w") as log:
        for line in process.stdout:
            log.write(line)
            lines.append(line)
            if line.startswith(("plan:", "stimulus:", "case ", "miss ", "note:", "summary:", "timeout:")):
                print("logic: " + line.rstrip(), flush=True)
            else:
                other += 1
                if other <= ECHO_LIMIT:
                    print("logic: " + line.rstrip(), flush=True)
        code = process.wait()
    if other > ECHO_LIMIT:
        print(f"logic: {other - ECHO_LIMIT} more lines in {rundir / log_name}", flush=True)
    return "".join(lines), code


# Runs of the testbench: name, file stem, and the one case it runs (None for all)
RUNS = (("nominal", "run", None), ("low supply", "low_supply", "fixed_lag"), ("ss 125 C", "ss_125", "band7_hysteresis"))


def selected_runs(case=None):
    """The runs, each with the case it runs, for every case or only the one named."""
    if case is None:
        return list(RUNS)
    chosen = [(name, stem, case) for name, stem, only in RUNS if only == case]
    if case != "band7_hysteresis":
        chosen.insert(0, ("nominal", "run", case))
    return chosen


def run_bench(rundir, params, rtl=RTL, case=None):
    """Compile and run the testbench; params maps each run's stem to its parameter file."""
    rundir.mkdir(parents=True, exist_ok=True)
    runs = selected_runs(case)

    # the model's parameters, with a known skew and offset for its monitor
    for name, stem, _ in runs:
        try:
            text = params[stem].read_text()
        except OSError as problem:
            return Result(planned=1, problems=[f"cannot read the model parameters: {problem}"])
        (rundir / f"{stem}.params").write_text(run_params(text))

    # compile once, then run each run's cases
    problem = build(rundir, rtl)
    if problem:
        return Result(planned=1, problems=[problem])
    results = []
    for name, stem, only in runs:
        print(f"logic: {name} run, {params[stem]}" + (f", case {only}" if only else ""), flush=True)
        plusargs = {"model_params": rundir / f"{stem}.params", "model_skew": MONITOR_SKEW_DEG,
                    "model_offset": MONITOR_OFFSET_DEG}
        if only:
            plusargs["case"] = only
        output, code = simulate(rundir, plusargs, f"{stem}.log")
        result = parse(output)
        if code != 0:
            result.problems.append(f"vvp exited with {code}")
        results.append((name, result))
    return merge(results)


def main(argv=None):
    options = argparse.ArgumentParser(description=__doc__)
    options.add_argument("--params", type=Path, default=PARAMS, help="model parameter file")
    options.add_argument("--low-params", type=Path, default=LOW_PARAMS,
                         help="model parameter file at the low supply, for the fixed-share lag case")
    options.add_argument("--hot-params", type=Path, default=HOT_PARAMS,
                         help="model parameter file at ss and 125 C, for the band 7 hysteresis case")
    options.add_argument("--rtl", type=Path, default=RTL, help="control logic RTL")
    options.add_argument("--case", help="run this case alone")
    args = options.parse_args(argv)

    rundir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "run")).resolve()
    print(f"logic: testbench around the model, RTL {args.rtl}, parameters {args.params}, {args.low_params} "
          f"and {args.hot_params}, in {rundir}", flush=True)
    params = {"run": args.params, "low_supply": args.low_params, "ss_125": args.hot_params}
    result = run_bench(rundir, params, args.rtl, args.case)

    # figures
    for problem in result.problems:
        print(f"logic: {problem}", flush=True)
    print(f"failures = {result.failures}")
    print(f"cases = {len(result.cases)}")
    if result.reset_unknowns is not None:
        print(f"reset_unknowns = {result.reset_unknowns}")
    return 1 if result.problems else 0


if __name__ == "__main__":
    sys.exit(main())
