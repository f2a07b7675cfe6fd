"""Frequency windows and control staircases of the oscillator runs."""

import numpy as np
import pytest

from hopquad import measure, oscillator


def square(freq, stop, vdd=1.2, step=1e-12):
    time = np.arange(0, stop, step)
    return time, np.where((time * freq) % 1.0 < 0.5, vdd, 0.0)


def test_frequency_of_a_square_wave_in_its_window():
    time, ck = square(900e6, 30e-9)
    assert oscillator.frequency(time, ck, 1.2, 10e-9, 20e-9) == pytest.approx(900e6, rel=5e-4)


def test_frequency_follows_the_window_not_the_record():
    slow_time, slow = square(600e6, 15e-9)
    fast_time, fast = square(1200e6, 15e-9)
    time = np.concatenate([slow_time, fast_time[1:] + 15e-9])
    ck = np.concatenate([slow, fast[1:]])
    assert oscillator.frequency(time, ck, 1.2, 2e-9, 14e-9) == pytest.approx(600e6, rel=1e-3)
    assert oscillator.frequency(time, ck, 1.2, 17e-9, 29e-9) == pytest.approx(1200e6, rel=1e-3)


def test_stopped_or_small_swing_reads_zero():
    time = np.linspace(0, 20e-9, 2001)
    assert oscillator.frequency(time, np.full_like(time, 0.6), 1.2, 5e-9, 15e-9) == 0.0
    small = 0.6 + 0.3 * np.sin(2 * np.pi * 900e6 * time)
    assert oscillator.frequency(time, small, 1.2, 5e-9, 15e-9) == 0.0


def test_window_outside_the_record_fails():
    time, ck = square(900e6, 10e-9)
    with pytest.raises(measure.MeasureError):
        oscillator.frequency(time, ck, 1.2, 20e-9, 30e-9)


def test_controls_set_the_band_bits():
    assert oscillator.controls((5, 0.6), 1.2) == {"control": 0.6, "band0": 1.2, "band1": 0.0, "band2": 1.2}
    assert oscillator.controls((2, 0.3), 1.14) == {"control": 0.3, "band0": 0.0, "band1": 1.14, "band2": 0.0}


@pytest.mark.parametrize("band", [-1, 8])
def test_controls_refuse_a_band_outside_three_bits(band):
    with pytest.raises(ValueError):
        oscillator.controls((band, 0.6), 1.2)


class FakeSetup:
    vdd = 1.2

    def includes(self, header=None):
        return f".include {header or 'header.spice'}"


def test_deck_runs_each_point_once_in_order():
    points = [(0, 0.25), (6, 0.6), (1, 0.95)]
    text = oscillator.deck(FakeSetup(), points, "sweep").splitlines()
    trans = [n for n, line in enumerate(text) if line.startswith("tran ")]
    assert len(trans) == 3
    for index, ((band, volts), at) in enumerate(zip(points, trans)):
        alters = {line.split()[1]: float(line.split()[-1]) for line in text[at - 4:at]}
        assert alters["vcontrol"] == pytest.approx(volts)
        assert alters["vband2"] == pytest.approx(1.2 * (band >> 2 & 1))
        assert alters["vband1"] == pytest.approx(1.2 * (band >> 1 & 1))
        assert alters["vband0"] == pytest.approx(1.2 * (band & 1))
        assert text[at + 1] == f"wrdata sweep_{index}.txt v(ck) v(xring.a) v(xring.ab)"


def test_deck_without_points_fails():
    with pytest.raises(ValueError):
        oscillator.deck(FakeSetup(), [], "sweep")


# settling check on two half windows

def clock(freqs, stop, vdd=1.2, step=2e-12):
    """Clipped sine clock whose frequency steps through freqs at equal shares of the record."""
    time = np.arange(0, stop + step / 2, step)
    parts = np.minimum((time / stop * len(freqs)).astype(int), len(freqs) - 1)
    phase = np.concatenate([[0.0], np.cumsum(np.asarray(freqs)[parts][:-1] * step)])
    return time, vdd * np.clip(0.5 + np.sin(2 * np.pi * phase), 0.0, 1.0)


def test_settled_clock_passes_with_its_frequency():
    time, ck = clock([900e6], 30e-9)
    freq, difference = oscillator.settled_frequency(time, ck, 1.2, 18e-9, 30e-9)
    assert freq == pytest.approx(900e6, rel=2e-5)
    assert abs(difference) < 2e-5


@pytest.mark.parametrize("ratio", [1.001, 1 / 1.001])
def test_clock_drifting_a_tenth_of_a_percent_between_halves_fails(ratio):
    # the frequency steps at 24 ns, the middle of the 18 to 30 ns window
    time, ck = clock([900e6] * 8 + [900e6 * ratio] * 2, 30e-9)
    with pytest.raises(oscillator.UnsettledError, match="apart"):
        oscillator.settled_frequency(time, ck, 1.2, 18e-9, 30e-9)


@pytest.mark.parametrize("ratio", [1.0003, 1 / 1.0003])
def test_small_drift_passes_and_reads_its_sign(ratio):
    time, ck = clock([900e6] * 8 + [900e6 * ratio] * 2, 30e-9)
    freq, difference = oscillator.settled_frequency(time, ck, 1.2, 18e-9, 30e-9)
    assert difference == pytest.approx(ratio - 1, abs=1e-4)
    assert 900e6 * min(1, ratio) * 0.9999 < freq < 900e6 * max(1, ratio) * 1.0001


def test_settling_before_the_window_is_not_seen():
    time, ck = clock([700e6, 800e6, 900e6, 900e6, 900e6], 30e-9)
    freq, _ = oscillator.settled_frequency(time, ck, 1.2, 18e-9, 30e-9)
    assert freq == pytest.approx(900e6, rel=2e-5)


def test_stopped_or_dying_clock_reads_zero():
    time, ck = clock([900e6], 30e-9)
    assert oscillator.settled_frequency(time, np.full_like(time, 0.6), 1.2, 18e-9, 30e-9) == (0.0, 0.0)
    dying = np.where(time < 22e-9, ck, 0.6)
    assert oscillator.settled_frequency(time, dying, 1.2, 18e-9, 30e-9) == (0.0, 0.0)


def test_short_record_fails():
    time, ck = clock([900e6], 25e-9)
    with pytest.raises(measure.MeasureError, match="does not hold"):
        oscillator.settled_frequency(time, ck, 1.2, 18e-9, 30e-9)


def test_too_few_cycles_fail_rather_than_read_zero():
    time, ck = clock([300e6], 30e-9)
    with pytest.raises(measure.MeasureError, match="cycles"):
        oscillator.settled_frequency(time, ck, 1.2, 18e-9, 30e-9)


# the sweep's reruns and failures, on tables written in place of ngspice

def write_table(path, time, ck, ring=None, vdd=1.2):
    """wrdata table of ck and the ring's a and ab, the ring at ck's rate unless ring is given."""
    ring = ck if ring is None else ring
    rows = "\n".join(f"{t:.6e} {v:.6e} {a:.6e} {vdd - a:.6e}" for t, v, a in zip(time, ck, ring))
    path.write_text("time v(ck) v(xring.a) v(xring.ab)\n" + rows + "\n")


class TableSetup(FakeSetup):
    def __init__(self, folder):
        self.dir = folder


def fake_ngspice(monkeypatch, speeds, calls):
    """Write each point's table as ngspice would, the clock at speeds[(point, run_ns)]."""
    def run(text, folder, name):
        run_ns = float(text.split("tran ")[1].split()[1].rstrip("n"))
        points = []
        for line in text.splitlines():
            if line.startswith("alter vcontrol"):
                points.append(float(line.split()[-1]))
        calls.append((name, run_ns, points))
        for index, volts in enumerate(points):
            time, ck = clock(speeds[(volts, run_ns)], run_ns * 1e-9, step=5e-12)
            write_table(folder / f"{name}_{index}.txt", time, ck)
        return "rusage all\n"
    monkeypatch.setattr(oscillator.spice, "run", run)


def test_sweep_reruns_only_unsettled_points_at_the_long_length(tmp_path, monkeypatch):
    calls = []
    settled, creeping = [900e6], [900e6] * 8 + [901e6] * 2
    fake_ngspice(monkeypatch, {(0.4, 20.0): settled, (0.6, 20.0): creeping, (0.6, 40.0): [902e6]}, calls)
    freqs, _ = oscillator.sweep(TableSetup(tmp_path), [(1, 0.4), (2, 0.6)], "sweep")
    assert [call[:2] for call in calls] == [("sweep", 20.0), ("sweep_long", 40.0)]
    assert calls[1][2] == [0.6]
    assert freqs == [pytest.approx(900e6, rel=5e-5), pytest.approx(902e6, rel=5e-5)]


def test_sweep_fails_on_a_point_still_unsettled_and_names_it(tmp_path, monkeypatch):
    calls = []
    # steps at 16 and 36 ns, in the later halves of the two runs' windows
    creeping, still = [900e6] * 8 + [901e6] * 2, [900e6] * 9 + [901e6]
    fake_ngspice(monkeypatch, {(0.4, 20.0): [900e6], (0.6, 20.0): creeping, (0.6, 40.0): still}, calls)
    with pytest.raises(oscillator.UnsettledError, match="band 2 at 0.60000 V"):
        oscillator.sweep(TableSetup(tmp_path), [(1, 0.4), (2, 0.6)], "sweep")


def test_sweep_fails_on_a_garbled_table(tmp_path, monkeypatch):
    def run(text, folder, name):
        (folder / f"{name}_0.txt").write_text("time v(ck)\n0 0\n1e-9 garbled\n")
        return ""
    monkeypatch.setattr(oscillator.spice, "run", run)
    with pytest.raises(measure.MeasureError, match="not a number"):
        oscillator.sweep(TableSetup(tmp_path), [(1, 0.4)], "sweep")


def test_sweep_fails_on_a_missing_table(tmp_path, monkeypatch):
    monkeypatch.setattr(oscillator.spice, "run", lambda text, folder, name: "")
    with pytest.raises(measure.MeasureError, match="cannot read"):
        oscillator.sweep(TableSetup(tmp_path), [(1, 0.4)], "sweep")


# operating-point retries

OP_LINES = ("Error: Transient op failed, timestep too small\n"
            "Error: The operating point could not be simulated successfully.\n"
            "tran simulation(s) aborted\nError: no such vector v(ck)\n")


def flaky_ngspice(monkeypatch, fails, calls, error=OP_LINES, nodesets=None):
    """Write each point's table unless (vctrl, options) is in fails, then fail as ngspice does.

    With nodesets, a set of (vctrl, options, xbias.pb nodeset) that fail as well."""
    def run(text, folder, name):
        options = next(line for line in text.splitlines() if line.startswith(".options"))
        nodeset = float(next(line for line in text.splitlines() if line.startswith(".nodeset")).split("=")[1])
        if nodesets is not None:
            calls.append(("nodeset", round(nodeset, 5)))
        points = [float(line.split()[-1]) for line in text.splitlines() if line.startswith("alter vcontrol")]
        calls.append((name, options, points))
        failed = False
        for index, volts in enumerate(points):
            if (volts, options) in fails or (nodesets is not None and
                                             (volts, options, round(nodeset, 5)) in nodesets):
                failed = True
                continue
            time, ck = clock([900e6 * volts / 0.4], 30e-9, step=5e-12)
            write_table(folder / f"{name}_{index}.txt", time, ck)
        log = error if failed else "rusage all\n"
        (folder / f"{name}.log").write_text(log)
        if failed:
            raise oscillator.spice.SpiceError(f"ngspice failed on {name}.sp:\n{log}")
        return log
    monkeypatch.setattr(oscillator.spice, "run", run)


def test_point_without_operating_point_retries_alone_under_the_next_options(tmp_path, monkeypatch):
    calls = []
    fails = {(0.6, oscillator.OPTIONS), (0.6, oscillator.FALLBACK_OPTIONS[0])}
    flaky_ngspice(monkeypatch, fails, calls)
    freqs, _ = oscillator.sweep(TableSetup(tmp_path), [(1, 0.4), (2, 0.6), (3, 0.5)], "sweep")
    assert [(call[1], call[2]) for call in calls] == [
        (oscillator.OPTIONS, [0.4, 0.6, 0.5]),
        (oscillator.FALLBACK_OPTIONS[0], [0.6]),
        (oscillator.FALLBACK_OPTIONS[1], [0.6])]
    assert freqs == [pytest.approx(f, rel=5e-5) for f in (900e6, 1350e6, 1125e6)]


def test_point_without_operating_point_under_every_option_set_fails_and_is_named(tmp_path, monkeypatch):
    calls = []
    fails = {(0.6, options) for options in (oscillator.OPTIONS,) + oscillator.FALLBACK_OPTIONS}
    flaky_ngspice(monkeypatch, fails, calls)
    with pytest.raises(oscillator.spice.SpiceError, match="band 2 at 0.60000 V finds no operating point"):
        oscillator.sweep(TableSetup(tmp_path), [(1, 0.4), (2, 0.6)], "sweep")
    assert len(calls) == 1 + len(oscillator.RETRIES)


def test_point_walks_the_nodeset_when_every_option_set_fails_at_the_first(tmp_path, monkeypatch):
    calls = []
    vdd = TableSetup(tmp_path).vdd
    first = round(vdd - oscillator.GATE_DROPS[0], 5)
    nodesets = {(0.6, options, first) for options in (oscillator.OPTIONS,) + oscillator.FALLBACK_OPTIONS}
    flaky_ngspice(monkeypatch, set(), calls, nodesets=nodesets)
    freqs, _ = oscillator.sweep(TableSetup(tmp_path), [(1, 0.4), (2, 0.6)], "sweep")
    runs = [call for call in calls if call[0] != "nodeset"]
    seeds = [call[1] for call in calls if call[0] == "nodeset"]
    assert seeds[:4] == [first, first, first, round(vdd - oscillator.GATE_DROPS[1], 5)]
    assert runs[-1][1] == oscillator.OPTIONS and runs[-1][2] == [0.6]
    assert freqs == [pytest.approx(f, rel=5e-5) for f in (900e6, 1350e6)]


def test_retries_leave_out_the_first_runs_pair_and_cover_every_other():
    pairs = set(oscillator.RETRIES)
    assert (oscillator.BIAS_GATE_DROP, oscillator.OPTIONS) not in pairs
    assert len(pairs) == len(oscillator.RETRIES) == 3 * len(oscillator.GATE_DROPS) - 1


def test_other_ngspice_errors_are_not_retried(tmp_path, monkeypatch):
    calls = []
    flaky_ngspice(monkeypatch, {(0.6, oscillator.OPTIONS)}, calls, error="Error: unknown subckt: ring\n")
    with pytest.raises(oscillator.spice.SpiceError, match="unknown subckt"):
        oscillator.sweep(TableSetup(tmp_path), [(1, 0.4), (2, 0.6)], "sweep")
    assert len(calls) == 1


# operating points that ngspice took from its transient start

TRANSIENT_START = "Note: Transient op started\nNote: Transient op finished successfully\n"


def transient_start_ngspice(monkeypatch, calls, starts):
    """Write every table, and log a transient start for each run whose (name, options) is in starts."""
    def run(text, folder, name):
        options = next(line for line in text.splitlines() if line.startswith(".options"))
        points = [float(line.split()[-1]) for line in text.splitlines() if line.startswith("alter vcontrol")]
        calls.append((name, options, points))
        for index, volts in enumerate(points):
            time, ck = clock([900e6 * volts / 0.4], 30e-9, step=5e-12)
            write_table(folder / f"{name}_{index}.txt", time, ck)
        log = (TRANSIENT_START if (name, options) in starts else "") + "rusage all\n"
        (folder / f"{name}.log").write_text(log)
        return log
    monkeypatch.setattr(oscillator.spice, "run", run)


def test_retry_that_takes_the_transient_start_moves_to_the_next_pair(tmp_path, monkeypatch):
    calls = []
    starts = {("sweep", oscillator.OPTIONS), ("sweep_retry0", oscillator.FALLBACK_OPTIONS[0])}
    transient_start_ngspice(monkeypatch, calls, starts)
    freqs, _ = oscillator.sweep(TableSetup(tmp_path), [(5, 0.4)], "sweep")
    assert [call[:2] for call in calls] == [("sweep", oscillator.OPTIONS),
                                           ("sweep_retry0", oscillator.FALLBACK_OPTIONS[0]),
                                           ("sweep_retry0", oscillator.FALLBACK_OPTIONS[1])]
    assert freqs == [pytest.approx(900e6, rel=5e-5)]


def test_sweep_that_takes_the_transient_start_reruns_every_point_alone(tmp_path, monkeypatch):
    calls = []
    transient_start_ngspice(monkeypatch, calls, {("sweep", oscillator.OPTIONS)})
    freqs, _ = oscillator.sweep(TableSetup(tmp_path), [(1, 0.4), (2, 0.6)], "sweep")
    assert [(call[0], call[2]) for call in calls] == [("sweep", [0.4, 0.6]), ("sweep_retry0", [0.4]),
                                                     ("sweep_retry1", [0.6])]
    assert freqs == [pytest.approx(900e6, rel=5e-5), pytest.approx(1350e6, rel=5e-5)]


def test_point_that_only_finds_the_transient_start_fails(tmp_path, monkeypatch):
    calls = []
    starts = {("sweep", oscillator.OPTIONS)} | {("sweep_retry0", options) for _, options in oscillator.RETRIES}
    transient_start_ngspice(monkeypatch, calls, starts)
    with pytest.raises(oscillator.spice.SpiceError, match="band 5 at 0.40000 V finds no operating point"):
        oscillator.sweep(TableSetup(tmp_path), [(5, 0.4)], "sweep")


# slow points and ck against the ring

def test_point_short_of_cycles_runs_long_and_is_measured_from_8_ns(tmp_path, monkeypatch, capsys):
    print("a 300 MHz point has three cycles in 12 ns, so it runs 40 ns and reads 8 to 40 ns")
    calls = []
    fake_ngspice(monkeypatch, {(0.4, 20.0): [900e6], (0.25, 20.0): [300e6], (0.25, 40.0): [300e6]}, calls)
    freqs, _ = oscillator.sweep(TableSetup(tmp_path), [(1, 0.4), (0, 0.25)], "sweep")
    assert [call[:3] for call in calls] == [("sweep", 20.0, [0.4, 0.25]), ("sweep_slow", 40.0, [0.25])]
    assert freqs == [pytest.approx(900e6, rel=5e-5), pytest.approx(300e6, rel=5e-5)]
    assert "short of cycles at 20 ns, running them for 40 ns and measuring the last 32 ns" in capsys.readouterr().out


def test_point_still_short_of_cycles_at_the_long_length_fails_clearly(tmp_path, monkeypatch):
    calls = []
    fake_ngspice(monkeypatch, {(0.25, 20.0): [100e6], (0.25, 40.0): [100e6]}, calls)
    with pytest.raises(oscillator.ShortWindowError, match=r"band 0 at 0.25000 V\): \d cycles of full swing"):
        oscillator.sweep(TableSetup(tmp_path), [(0, 0.25)], "sweep")
    assert len(calls) == 2


def ring_and_clock_ngspice(monkeypatch, ring_hz, ck_hz):
    def run(text, folder, name):
        time, ring = clock([ring_hz], 20e-9, step=5e-12)
        _, ck = clock([ck_hz], 20e-9, step=5e-12)
        write_table(folder / f"{name}_0.txt", time, ck, ring)
        return "rusage all\n"
    monkeypatch.setattr(oscillator.spice, "run", run)


@pytest.mark.parametrize("ck_hz", [1017.6e6 / 3, 1017.6e6 / 2])
def test_sweep_fails_when_ck_runs_below_the_ring_and_names_both(tmp_path, monkeypatch, ck_hz):
    ring_and_clock_ngspice(monkeypatch, 1017.6e6, ck_hz)
    with pytest.raises(measure.MeasureError, match=rf"band 7 at 0.89000 V.* at {ck_hz / 1e6:.1f} MHz.* at 1017\.6 MHz"):
        oscillator.sweep(TableSetup(tmp_path), [(7, 0.89)], "sweep")


def test_sweep_reports_ring_and_ck_when_asked(tmp_path, monkeypatch, capsys):
    ring_and_clock_ngspice(monkeypatch, 1017.6e6, 1017.6e6)
    (freq,), _ = oscillator.sweep(TableSetup(tmp_path), [(7, 0.89)], "rail", report_clocks=True)
    assert freq == pytest.approx(1017.6e6, rel=5e-5)
    assert "band 7 at 0.89000 V, ring 1017.6 MHz and ck 1017.6 MHz" in capsys.readouterr().out


def test_sweep_fails_on_a_record_without_the_ring(tmp_path, monkeypatch):
    def run(text, folder, name):
        time, ck = clock([900e6], 20e-9, step=5e-12)
        rows = "\n".join(f"{t:.6e} {v:.6e}" for t, v in zip(time, ck))
        (folder / f"{name}_0.txt").write_text("time v(ck)\n" + rows + "\n")
        return "rusage all\n"
    monkeypatch.setattr(oscillator.spice, "run", run)
    with pytest.raises(measure.MeasureError, match=r"no v\(xring.a\), v\(xring.ab\)"):
        oscillator.sweep(TableSetup(tmp_path), [(1, 0.4)], "sweep")


@pytest.mark.parametrize("averages, levels", [((0.5, 0.5), "0.60000 0.60000"), ((0.0, 1.0), "0.00000 1.20000"),
                                              ((1.0, 0.0), "1.20000 0.00000")])
def test_deck_starts_the_averages_where_asked(averages, levels):
    text = oscillator.deck(FakeSetup(), [(7, 0.95)], "rail", averages=averages)
    ic = next(line for line in text.splitlines() if line.startswith(".ic"))
    ckavg, ckbavg = levels.split()
    assert f"v(xring.ckavg)={ckavg} v(xring.ckbavg)={ckbavg}" in ic
    assert ".save v(ck) v(xring.a) v(xring.ab)" in text.splitlines()


def test_sweep_names_every_point_off_the_ring_once_all_are_read(tmp_path, monkeypatch):
    def run(text, folder, name):
        for index, ratio in enumerate((1, 3, 1, 2)):
            time, ring = clock([1017.6e6], 20e-9, step=5e-12)
            _, ck = clock([1017.6e6 / ratio], 20e-9, step=5e-12)
            write_table(folder / f"{name}_{index}.txt", time, ck, ring)
        return "rusage all\n"
    monkeypatch.setattr(oscillator.spice, "run", run)
    points = [(7, 0.25), (7, 0.89), (6, 0.25), (6, 0.89)]
    with pytest.raises(oscillator.ClockError) as caught:
        oscillator.sweep(TableSetup(tmp_path), points, "sweep")
    lines = str(caught.value).splitlines()[1:]
    assert len(lines) == 2
    assert "band 7 at 0.89000 V" in lines[0] and "at 339.2 MHz" in lines[0]
    assert "band 6 at 0.89000 V" in lines[1] and "at 508.8 MHz" in lines[1]


@pytest.mark.parametrize("averages, cut", [((0.5, 0.5), False), ((0.0, 1.0), True), ((1.0, 0.0), True)])
def test_deck_cuts_the_transient_start_only_in_a_rail_start(averages, cut):
    lines = oscillator.deck(FakeSetup(), [(7, 0.95)], "rail", averages=averages).splitlines()
    assert (oscillator.TRANSIENT_START in lines) == cut
    if cut:
        assert lines.index(oscillator.TRANSIENT_START) < next(k for k, line in enumerate(lines) if line.startswith("tran "))
