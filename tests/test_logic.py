"""Logic bench: the model's run parameters and the testbench's output."""

import pytest

from hopquad import logic

SCALARS = "vdd 1.2\nvmid 0.6\nhi_on 0.744\nhi_off 0.734\nlo_on 0.456\nlo_off 0.466\n"


GOOD = """plan: 3 cases
stimulus: band_up 3, scale_search 0.92452
case reset: pass, 8 checks
note: locked on band 2 after 857 cycles, vctrl 0.700 V
case calibrate: pass, 8 checks
miss slip_0p5: lock held 464 cycles with a steady error
miss slip_0p5: loss of lock not flagged
case slip_0p5: miss, 2 of 6 checks failed
summary: cases 3, failures 2, reset unknowns 0
"""


# Model parameters

def test_run_params_replace_the_monitor_lines():
    text = logic.run_params(SCALARS + "monitor_skew_deg 0.0\n", skew=2.6, offset=-0.8)
    assert text.count("monitor_skew_deg") == 1
    assert "monitor_skew_deg 2.6\n" in text and "monitor_offset_deg -0.8\n" in text
    assert "hi_on 0.744\n" in text


# Testbench output

def test_good_output_gives_cases_failures_and_unknowns():
    result = logic.parse(GOOD)
    assert result.problems == []
    assert result.cases == {"reset": 0, "calibrate": 0, "slip_0p5": 2}
    assert result.failures == 2
    assert result.reset_unknowns == 0


def test_unknowns_are_read_from_the_summary():
    result = logic.parse(GOOD.replace("reset unknowns 0", "reset unknowns 3"))
    assert result.reset_unknowns == 3


def test_missing_summary_fails_and_gives_no_unknowns():
    result = logic.parse(GOOD.replace("summary: cases 3, failures 2, reset unknowns 0\n", ""))
    assert "no summary line" in result.problems
    assert result.failures == 3
    assert result.reset_unknowns is None


def test_a_case_that_never_reports_counts_as_a_failure():
    text = GOOD.replace("case calibrate: pass, 8 checks\n", "").replace("cases 3,", "cases 2,")
    result = logic.parse(text)
    assert result.problems == []
    assert result.failures == 3


def test_garbled_lines_fail():
    for old, new in [("case reset: pass, 8 checks", "case reset: pass 8 checks"),
                     ("summary: cases 3,", "summary: cases three,"),
                     ("plan: 3 cases", "plan: some cases"),
                     ("miss slip_0p5: loss", "miss slip_0p5:loss"),
                     ("case slip_0p5: miss, 2 of 6", "case slip_0p5: miss, 7 of 6")]:
        result = logic.parse(GOOD.replace(old, new))
        assert result.problems, new
        assert result.failures > 2, new


def test_counts_that_disagree_fail():
    assert logic.parse(GOOD.replace("failures 2,", "failures 0,")).problems
    assert logic.parse(GOOD.replace("cases 3,", "cases 4,")).problems
    one_miss_line = GOOD.replace("miss slip_0p5: loss of lock not flagged\n", "")
    assert logic.parse(one_miss_line).problems
    no_miss_lines = "\n".join(l for l in GOOD.splitlines() if not l.startswith("miss ")) + "\n"
    assert logic.parse(no_miss_lines).problems
    stray = GOOD.replace("case reset: pass", "miss reset: stray\ncase reset: pass")
    assert logic.parse(stray).problems
    twice = GOOD.replace("case calibrate: pass, 8 checks\n", "case reset: pass, 8 checks\n")
    assert logic.parse(twice).problems


def test_a_timeout_or_empty_output_fails():
    result = logic.parse(GOOD.replace("summary:", "timeout: 2 cases finished\nsummary:"))
    assert any("timed out" in problem for problem in result.problems)
    empty = logic.parse("")
    assert empty.failures >= 2
    assert empty.reset_unknowns is None


def test_unknowns_need_the_reset_case():
    text = GOOD.replace("case reset: pass, 8 checks\n", "").replace("cases 3,", "cases 2,")
    assert logic.parse(text).reset_unknowns is None


# Runs at two supplies

LAG = """plan: 1 cases
case fixed_lag_1140mv: pass, 20 checks
summary: cases 1, failures 0, reset unknowns 0
"""


def test_two_runs_add_their_cases_and_keep_the_reset_unknowns():
    result = logic.merge([("nominal", logic.parse(GOOD.replace("reset unknowns 0", "reset unknowns 2"))),
                          ("low supply", logic.parse(LAG))])
    assert result.problems == []
    assert set(result.cases) == {"reset", "calibrate", "slip_0p5", "fixed_lag_1140mv"}
    assert result.failures == 2
    assert result.reset_unknowns == 2


def test_a_failed_or_missing_second_run_fails():
    missed = LAG.replace("case fixed_lag_1140mv: pass, 20 checks",
                         "miss fixed_lag_1140mv: locked on band 2\ncase fixed_lag_1140mv: miss, 1 of 20 checks failed")
    missed = missed.replace("failures 0", "failures 1")
    result = logic.merge([("nominal", logic.parse(GOOD)), ("low supply", logic.parse(missed))])
    assert result.problems == [] and result.failures == 3

    empty = logic.merge([("nominal", logic.parse(GOOD)), ("low supply", logic.parse(""))])
    assert any(problem.startswith("low supply run: ") for problem in empty.problems)
    assert empty.failures > 2
    assert empty.reset_unknowns is None


def test_a_case_reported_by_both_runs_fails():
    twice = LAG.replace("fixed_lag_1140mv", "calibrate")
    result = logic.merge([("nominal", logic.parse(GOOD)), ("low supply", logic.parse(twice))])
    assert any("two runs" in problem for problem in result.problems)
