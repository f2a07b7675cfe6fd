"""Extracted ring wiring"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "layout"))
import wiring  # noqa: E402

CASES = Path(__file__).parent / "cases" / "wiring"


def table_of(name):
    return wiring.wiring(wiring.capacitors((CASES / name).read_text()))


def test_known_totals():
    table = table_of("ring_small.spice")
    assert table["a"] == pytest.approx({"total": 6.5, "pair": 2.0, "vdd": 1.0, "vss": 3.0})
    assert table["ab"] == pytest.approx({"total": 6.0, "pair": 2.0, "vdd": 0.0, "vss": 4.0})
    assert table["b"] == pytest.approx({"total": 8.0, "pair": 1.5, "vdd": 6.0, "vss": 0.0})
    assert table["cb"] == pytest.approx({"total": 13.0, "pair": 1.0, "vdd": 12.0, "vss": 0.0})
    assert table["ckpre"]["pair"] == pytest.approx(3.0)
    assert table["vbn"] == pytest.approx({"total": 100.0, "pair": 0.0, "vdd": 0.0, "vss": 100.0})


def test_pair_counts_once_on_each_side():
    table = table_of("ring_small.spice")
    for net, mate in (("a", "ab"), ("b", "bb"), ("c", "cb"), ("ck", "ckb"), ("ckpre", "ckbpre")):
        assert table[net]["pair"] == pytest.approx(table[mate]["pair"])


@pytest.mark.parametrize("text, farads", [("2f", 2e-15), ("2.5F", 2.5e-15), ("3e-15", 3e-15), ("0.004p", 4e-15),
                                          ("1meg", 1e6), ("2m", 2e-3), ("7ff", 7e-15)])
def test_values(text, farads):
    assert wiring.value(text) == pytest.approx(farads)


def test_spread_in_both_orders():
    low, high = {"total": 40.0}, {"total": 44.0}
    nets = ("a", "b")
    assert wiring.spread({"a": low, "b": high}, nets) == pytest.approx(10.0)
    assert wiring.spread({"a": high, "b": low}, nets) == pytest.approx(10.0)


def test_garbled_value_fails():
    with pytest.raises(wiring.WiringError, match="not a number"):
        table_of("ring_garbled.spice")


def test_missing_net_fails():
    with pytest.raises(wiring.WiringError, match="vbn"):
        table_of("ring_no_bias.spice")


def test_capacitor_without_value_fails():
    with pytest.raises(wiring.WiringError, match="two nodes and a value"):
        wiring.capacitors("C0 a ab\n")


def test_no_capacitor_fails():
    with pytest.raises(wiring.WiringError, match="no capacitor"):
        wiring.capacitors("* empty\n.subckt ring a ab\n.ends\n")


def test_main_reads_and_fails(tmp_path, capsys):
    assert wiring.main([str(CASES / "ring_small.spice")]) == 0
    out = capsys.readouterr().out
    assert "vbp" in out and "largest total" in out
    assert wiring.main([str(tmp_path / "absent.spice")]) == 1
    assert wiring.main([str(CASES / "ring_garbled.spice")]) == 1
