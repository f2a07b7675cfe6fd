"""Operating-point retries on a stand-in for ngspice."""

import pytest

from hopquad import retry, spice

OP_LINES = ("doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node \"xbias.pb\"\n"
            "Error: Transient op failed, timestep too small\n"
            "tran simulation(s) aborted\n")
STARTS = retry.ladder(("A", "B"))


def make_deck(indices, name, start):
    return f"points {' '.join(map(str, indices))}\nstart {start.gate_drop:.2f} {start.options}\n"


class FakeRunner:
    """Writes each point's record unless (point, start) is in fails; fails then as ngspice does."""

    def __init__(self, fails=(), error=OP_LINES, transient=()):
        self.fails, self.error, self.transient = set(fails), error, set(transient)
        self.calls = []

    def __call__(self, text, rundir, name):
        lines = text.splitlines()
        points = [int(word) for word in lines[0].split()[1:]]
        drop, options = lines[1].split()[1:]
        start = retry.Start(float(drop), options)
        self.calls.append((name, points, start))
        failed = False
        for index, point in enumerate(points):
            if (point, start) in self.fails:
                failed = True
                continue
            (rundir / f"{name}_{index}.txt").write_text(f"point {point}\n")
        log = (self.error if failed else "") + ("Note: Transient op finished successfully\n"
                                                if (name, start) in self.transient else "")
        (rundir / f"{name}.log").write_text(log)
        if failed:
            raise spice.SpiceError(f"ngspice failed on {name}.sp:\n{log}")
        return log + "rusage all\n"


def run(tmp_path, runner, count=3):
    return retry.run_points(make_deck, tmp_path, "sweep", count, STARTS, runner=runner)


def test_ladder_walks_50_100_and_150_mv_lower_first():
    drops = [start.gate_drop for start in retry.ladder(("A",))]
    assert drops[:4] == pytest.approx([0.55, 0.60, 0.65, 0.70])
    assert set(drops) == set(retry.GATE_DROPS)
    assert [start.options for start in STARTS[:4]] == ["A", "B", "A", "B"]


def test_ladder_needs_options_and_drops():
    with pytest.raises(ValueError):
        retry.ladder(())
    with pytest.raises(ValueError):
        retry.ladder(("A",), drops=())


def test_failed_point_retries_alone_until_a_start_converges(tmp_path, capsys):
    print("running three points, point 1 failing under the first three starts")
    runner = FakeRunner({(1, STARTS[0]), (1, STARTS[1]), (1, STARTS[2])})
    run(tmp_path, runner)
    assert [(name, points) for name, points, _ in runner.calls] == [
        ("sweep", [0, 1, 2]), ("sweep_retry1", [1]), ("sweep_retry1", [1]), ("sweep_retry1", [1])]
    assert [start for _, _, start in runner.calls] == list(STARTS[:4])
    assert [(tmp_path / f"sweep_{k}.txt").read_text() for k in range(3)] == [
        "point 0\n", "point 1\n", "point 2\n"]

    # every retry is logged with its start
    out = capsys.readouterr().out
    assert "1 of 3 points found no operating point with xbias.pb set 0.55 V below vdd and 'A'" in out
    for start in STARTS[1:4]:
        assert f"retrying point 1 alone with {start.describe()}" in out
    assert out.count("point 1 found no operating point\n") == 2
    assert f"point 1 found its operating point with {STARTS[3].describe()}, alone" in out


def test_two_failed_points_retry_each_on_its_own(tmp_path):
    runner = FakeRunner({(0, STARTS[0]), (2, STARTS[0]), (2, STARTS[1])})
    run(tmp_path, runner)
    assert [(name, start) for name, _, start in runner.calls] == [
        ("sweep", STARTS[0]), ("sweep_retry0", STARTS[1]), ("sweep_retry2", STARTS[1]),
        ("sweep_retry2", STARTS[2])]


def test_point_failing_every_start_fails_the_run_and_is_named(tmp_path):
    runner = FakeRunner({(1, start) for start in STARTS})
    with pytest.raises(spice.SpiceError, match=f"point 1 finds no operating point under any of {len(STARTS)}"):
        run(tmp_path, runner)
    assert len(runner.calls) == len(STARTS)


def test_last_start_is_still_tried(tmp_path):
    runner = FakeRunner({(0, start) for start in STARTS[:-1]})
    run(tmp_path, runner, count=1)
    assert runner.calls[-1][2] == STARTS[-1]


def test_other_ngspice_errors_are_not_retried(tmp_path):
    runner = FakeRunner({(1, STARTS[0])}, error="Error: unknown subckt: ring\n")
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        run(tmp_path, runner)
    assert len(runner.calls) == 1


def test_other_error_in_a_retry_is_not_passed_over(tmp_path):
    class Broken(FakeRunner):
        def __call__(self, text, rundir, name):
            if name != "sweep":
                self.error = "Error: unknown subckt: ring\n"
            return super().__call__(text, rundir, name)
    runner = Broken({(1, STARTS[0]), (1, STARTS[1])})
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        run(tmp_path, runner)
    assert len(runner.calls) == 2


def test_failed_run_with_every_record_is_not_retried(tmp_path):
    def runner(text, rundir, name):
        for index in range(3):
            (rundir / f"{name}_{index}.txt").write_text("point\n")
        (rundir / f"{name}.log").write_text(OP_LINES)
        raise spice.SpiceError("ngspice failed")
    with pytest.raises(spice.SpiceError):
        run(tmp_path, runner)


def test_failed_run_without_a_log_is_not_retried(tmp_path):
    def runner(text, rundir, name):
        raise spice.SpiceError("ngspice could not start")
    with pytest.raises(spice.SpiceError, match="could not start"):
        run(tmp_path, runner)


def test_stale_records_of_an_earlier_run_do_not_count(tmp_path):
    (tmp_path / "sweep_1.txt").write_text("stale\n")
    runner = FakeRunner({(1, STARTS[0])})
    run(tmp_path, runner)
    assert (tmp_path / "sweep_1.txt").read_text() == "point 1\n"
    assert runner.calls[1][:2] == ("sweep_retry1", [1])


def test_transient_start_reruns_every_point_alone(tmp_path):
    runner = FakeRunner(transient={("sweep", STARTS[0]), ("sweep_retry0", STARTS[1])})
    run(tmp_path, runner, count=2)
    assert [(name, start) for name, _, start in runner.calls] == [
        ("sweep", STARTS[0]), ("sweep_retry0", STARTS[1]), ("sweep_retry0", STARTS[2]),
        ("sweep_retry1", STARTS[1])]


def test_failed_run_with_a_transient_start_reruns_the_points_that_wrote_records(tmp_path, capsys):
    print("point 2 fails and the same run logs a transient start, so 0 and 1 run again too")
    runner = FakeRunner({(2, STARTS[0])}, transient={("sweep", STARTS[0])})
    run(tmp_path, runner)
    assert [(name, points, start) for name, points, start in runner.calls] == [
        ("sweep", [0, 1, 2], STARTS[0]), ("sweep_retry0", [0], STARTS[1]),
        ("sweep_retry1", [1], STARTS[1]), ("sweep_retry2", [2], STARTS[1])]
    assert "took ngspice's transient start, so all 3 points run again alone" in capsys.readouterr().out


def test_transient_start_in_every_retry_fails_the_point_that_wrote_a_record(tmp_path):
    transient = {("sweep", STARTS[0])} | {("sweep_retry0", start) for start in STARTS}
    runner = FakeRunner({(1, STARTS[0])}, transient=transient)
    with pytest.raises(spice.SpiceError, match="point 0 finds no operating point"):
        run(tmp_path, runner, count=2)


def test_clean_run_returns_its_log_without_retries(tmp_path):
    runner = FakeRunner()
    assert run(tmp_path, runner) == "rusage all\n"
    assert len(runner.calls) == 1


def test_nothing_to_run_fails(tmp_path):
    with pytest.raises(ValueError):
        retry.run_points(make_deck, tmp_path, "sweep", 0, STARTS, runner=FakeRunner())
    with pytest.raises(ValueError):
        retry.run_points(make_deck, tmp_path, "sweep", 2, (), runner=FakeRunner())


# the benches that start their points through the ladder

def test_iq_points_retry_on_the_ladder(tmp_path, monkeypatch):
    from hopquad import iq

    class Setup:
        vdd = 1.2
        dir = tmp_path

        def includes(self, header=None):
            return ".include header.spice"

    seen = []

    def fake_run(text, rundir, name):
        nodeset = next(line for line in text.splitlines() if line.startswith(".nodeset"))
        options = next(line for line in text.splitlines() if line.startswith(".options"))
        seen.append((name, nodeset, options))
        if len(seen) < 3:
            (rundir / f"{name}.log").write_text(OP_LINES)
            raise spice.SpiceError("ngspice failed")
        (rundir / f"{name}_0.txt").write_text("time v(ck)\n0 0\n1e-9 1.2\n")
        return "rusage all\n"
    chain = tmp_path / "iq.sp"
    chain.write_text("* chain\n")
    monkeypatch.setattr(iq, "CHAIN", chain)
    monkeypatch.setattr(iq.spice, "run", fake_run)
    monkeypatch.setattr(iq, "record", lambda path, saves, stop, step: path.read_text())
    monkeypatch.setattr(iq.measure, "run_stats", lambda log: {"points": 1, "total_s": 1.0, "cpu_s": 1.0})
    records, seconds = iq.simulate(Setup(), [(3, 0.6, 18, 1e-9)], 20e-12, "probe", ["v(ck)"])
    assert [name for name, _, _ in seen] == ["probe", "probe_retry0", "probe_retry0"]
    assert [nodeset for _, nodeset, _ in seen] == [".nodeset v(xbias.pb)=0.65000"] * 2 + [
        ".nodeset v(xbias.pb)=0.60000"]
    assert [options for _, _, options in seen] == [".options klu", ".options rshunt=1e12", ".options klu"]
    assert records == ["time v(ck)\n0 0\n1e-9 1.2\n"]
    assert seconds == pytest.approx(3.0)


# one deck run whole down the ladder

class DeckRunner:
    """Fails as ngspice does while the deck's start is in fails; writes out.txt otherwise."""

    def __init__(self, fails=(), error=OP_LINES, transient=()):
        self.fails, self.error, self.transient = set(fails), error, set(transient)
        self.calls = []

    def __call__(self, text, rundir, name):
        drop, options = text.split()
        start = retry.Start(float(drop), options)
        self.calls.append(start)
        if start in self.fails:
            (rundir / f"{name}.log").write_text(self.error)
            raise spice.SpiceError(f"ngspice failed on {name}.sp")
        (rundir / "out.txt").write_text(f"{drop}\n")
        return ("Note: Transient op finished successfully\n" if start in self.transient else "") + f"ran {drop}\n"


def run_one(tmp_path, runner):
    return retry.run_deck(lambda start: f"{start.gate_drop:.2f} {start.options}", tmp_path, "deck", STARTS,
                          outputs=("out.txt",), runner=runner)


def test_deck_walks_the_ladder_until_a_start_converges(tmp_path, capsys):
    runner = DeckRunner({STARTS[0], STARTS[1]})
    assert run_one(tmp_path, runner) == "ran 0.60\n"
    assert runner.calls == list(STARTS[:3])
    assert "found its operating point with xbias.pb set 0.60 V below vdd and 'A'" in capsys.readouterr().out


def test_deck_that_takes_the_transient_start_runs_again(tmp_path):
    runner = DeckRunner(transient={STARTS[0]})
    assert run_one(tmp_path, runner) == "ran 0.55\n"
    assert runner.calls == list(STARTS[:2])


def test_deck_failing_every_start_fails_and_leaves_no_output(tmp_path):
    (tmp_path / "out.txt").write_text("stale\n")
    runner = DeckRunner(set(STARTS))
    with pytest.raises(spice.SpiceError, match=f"any of {len(STARTS)} starts"):
        run_one(tmp_path, runner)
    assert len(runner.calls) == len(STARTS)
    assert not (tmp_path / "out.txt").exists()


def test_deck_with_another_error_is_not_retried(tmp_path):
    runner = DeckRunner({STARTS[0]}, error="Error: unknown subckt: ring\n")
    with pytest.raises(spice.SpiceError):
        run_one(tmp_path, runner)
    assert runner.calls == [STARTS[0]]


def test_deck_needs_starts(tmp_path):
    with pytest.raises(ValueError):
        retry.run_deck(lambda start: "", tmp_path, "deck", (), runner=DeckRunner())


def test_start_names_default_options_and_each_bias_core():
    start = retry.Start(0.60, "")
    assert "ngspice's default options" in start.describe()
    assert start.nodesets(1.2, ("xbias", "xbias_ref")) == ".nodeset v(xbias.pb)=0.60000 v(xbias_ref.pb)=0.60000"


def test_missing_vector_alone_is_not_an_operating_point_failure():
    assert not retry.op_failure("Error: no such vector v(e_fb)\n")
    assert retry.op_failure("doAnalyses: DC:  Timestep too small;  vhold = 0: trouble with node \"xe.clk_mid\"\n"
                            "dc simulation(s) aborted\nError: no such vector v(e_fb)\n")
