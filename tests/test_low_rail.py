"""Band 7's window-top margin on a lowered ring rail."""

import pytest

from hopquad import low_rail, measure, oscillator


def runs(full_cold=1100e6, full_hot=1060e6, low_cold=1090e6, low_hot=1045e6):
    return {("full", -40.0): full_cold, ("full", 125.0): full_hot,
            ("low", -40.0): low_cold, ("low", 125.0): low_hot}


def test_margin_known_answer():
    assert low_rail.margin_pct(1040e6) == pytest.approx(4.0, abs=1e-9)
    assert low_rail.margin_pct(1080e6) == pytest.approx(8.0, abs=1e-9)
    assert low_rail.margin_pct(980e6) == pytest.approx(-2.0, abs=1e-9)


def test_each_rail_takes_its_worst_temperature_in_either_order():
    figures, failures = low_rail.judge(runs())
    assert failures == []
    assert figures["band7_top_margin_pct"] == pytest.approx(4.5)
    assert figures["band7_top_margin_full_pct"] == pytest.approx(6.0)
    assert figures["band7_top_margin_low_m40c_pct"] == pytest.approx(9.0)
    assert figures["band7_top_mhz_low_125c"] == pytest.approx(1045.0)
    figures, _ = low_rail.judge(runs(full_cold=1060e6, full_hot=1100e6, low_cold=1045e6, low_hot=1090e6))
    assert figures["band7_top_margin_pct"] == pytest.approx(4.5)
    assert figures["band7_top_margin_full_pct"] == pytest.approx(6.0)


def test_the_rails_are_not_swapped():
    figures, _ = low_rail.judge(runs(full_hot=1070e6, low_hot=1050e6))
    assert figures["band7_top_margin_full_pct"] == pytest.approx(7.0)
    assert figures["band7_top_margin_pct"] == pytest.approx(5.0)


def test_a_margin_under_four_percent_fails_on_either_rail():
    _, failures = low_rail.judge(runs(low_hot=1038.5e6))
    assert failures == ["band 7 at the low rail and 125 C is 3.85 % above 1000 MHz, under 4 %"]
    _, failures = low_rail.judge(runs(full_cold=1030e6))
    assert len(failures) == 1 and "full rail and -40 C" in failures[0]


@pytest.mark.parametrize("frequency", [0.0, -1.0, float("nan")])
def test_a_ring_that_stops_fails(frequency):
    with pytest.raises(measure.MeasureError):
        low_rail.judge(runs(low_hot=frequency))


def test_a_missing_run_fails():
    partial = runs()
    del partial[("low", 125.0)]
    with pytest.raises(measure.MeasureError, match="rail low"):
        low_rail.judge(partial)


def test_chain_differs_from_the_sweep_only_in_the_ring_rail():
    # the lowered-rail chain must keep the oscillator sweep's loads
    chain = low_rail.CHAIN.read_text().splitlines()
    moved = {"xvi vctrl ib_vi iin vdd 0 vi", "xring iin ib_ring band2 band1 band0 0 ck ckb vdd 0 ring"}
    for line in oscillator.CHAIN.splitlines():
        if line and not line.startswith("*") and line not in moved:
            assert line in chain, line
    assert "xvi vctrl ib_vi iin vring 0 vi" in chain
    assert "xring iin ib_ring band2 band1 band0 0 ck ckb vring 0 ring" in chain
    assert "Vring vdd vring {ring_drop}" in chain


def test_deck_puts_the_ring_rail_below_vdd():
    class Setup:
        vdd = 1.14

        def includes(self, header=None):
            return ".include header.spice"

    text = oscillator.deck(Setup(), [(7, 0.7068)], "low", chain=low_rail.CHAIN.read_text(),
                           fields={"ring_drop": "0.05000"}).splitlines()
    assert "Vring vdd vring 0.05000" in text
    assert "Vsupply vsupply 0 1.14" in text
    with pytest.raises(KeyError):
        oscillator.deck(Setup(), [(7, 0.7068)], "low", chain=low_rail.CHAIN.read_text())
