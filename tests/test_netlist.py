"""Finger merge of kit MOS devices"""

from collections import Counter, defaultdict
from pathlib import Path

import pytest

from hopquad import bench, netlist, spice

CASES = Path(__file__).resolve().parent / "cases" / "netlist"
FINGERS = CASES / "fingers.spice"


def devices(text):
    found = []
    for raw in netlist.statements(text):
        words = netlist.words_of(raw)
        if words and netlist.is_mos(words):
            found.append(netlist.Device(words))
    return found


def number(text):
    return float(netlist.value_key(text))


def junctions(text):
    """Summed junction area and perimeter of every node, each finger counted m times."""
    totals = defaultdict(float)
    for device in devices(text):
        values = dict(device.params)
        drain, _, source, _ = (node.lower() for node in device.nodes)
        for node, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            totals[node, "area"] += device.count * number(values[area])
            totals[node, "perimeter"] += device.count * number(values[perimeter])
    return totals


def merged_case():
    text = FINGERS.read_text()
    merged, before, after = netlist.merge(text)
    print(f"fingers.spice: {before} devices, {after} after the merge")
    return text, merged, before, after


def by_name(text):
    return {device.name: device for device in devices(text)}


# junction areas and counts
def test_every_node_keeps_its_junctions():
    text, merged, before, after = merged_case()
    assert (before, after) == (17, 11)
    old, new = junctions(text), junctions(merged)
    assert old.keys() == new.keys()
    for key, value in old.items():
        assert new[key] == pytest.approx(value, rel=1e-12), key


def test_fingers_add_to_the_count():
    text, merged, _, _ = merged_case()
    assert sum(device.count for device in devices(merged)) == sum(device.count for device in devices(text))
    counts = {name: device.count for name, device in by_name(merged).items()}
    assert counts["X0"] == 5
    assert counts["X2"] == 2
    assert counts["X13"] == 3


# what stays apart
def test_devices_differing_in_a_node_or_parameter_stay_apart():
    _, merged, _, _ = merged_case()
    kept = by_name(merged)
    for name in ("X4", "X5", "X6", "X7", "X8", "X9", "X10", "X17"):
        assert kept[name].count == 1, name
    assert "X1" not in kept and "X3" not in kept and "X11" not in kept and "X12" not in kept


def test_each_parameter_and_node_splits_a_pair():
    finger = "X0 d g s b sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u ng=1 pre_layout=0"
    changes = [("X0 d", "X0 e"), (" g s", " h s"), (" s b", " t b"), (" b sg13", " c sg13"),
               ("nmos", "pmos"), ("ad=0.19p", "ad=0.2p"), ("pd=1.38u", "pd=1.4u"), ("as=0.34p", "as=0.35p"),
               ("ps=2.68u", "ps=2.7u"), ("w=1u", "w=1.01u"), ("l=0.13u", "l=0.14u"), ("ng=1", "ng=2"),
               ("pre_layout=0", "pre_layout=1"), (" pre_layout=0", "")]
    for old, new in changes:
        other = finger.replace(old, new).replace("X0", "X1", 1)
        assert other != finger.replace("X0", "X1", 1), old
        text = f".subckt pair d e g h s t b c\n{finger}\n{other}\n.ends\n"
        _, before, after = netlist.merge(text)
        assert (before, after) == (2, 2), old

    # the same value in another notation still merges
    other = finger.replace("X0", "X1").replace("w=1u", "w=1e-6").replace("ad=0.19p", "ad=190f")
    _, before, after = netlist.merge(f".subckt pair d g s b\n{finger}\n{other}\n.ends\n")
    assert (before, after) == (2, 1)


def test_same_fingers_in_two_subcircuits_stay_apart():
    finger = "X0 d g s b sg13_lv_nmos w=1u l=0.13u"
    text = f".subckt one d g s b\n{finger}\n.ends\n.subckt two d g s b\n{finger}\n.ends\n"
    _, before, after = netlist.merge(text)
    assert (before, after) == (2, 2)


# drain and source order
def test_swapped_fingers_merge_with_their_areas():
    finger = "X0 a g b vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u"
    swapped = "X1 b g a vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u"
    unswapped = "X2 b g a vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u"
    for first, second in ((finger, swapped), (swapped, finger)):
        text = f".subckt cell a b g vss\n{first}\n{second}\n{unswapped}\n.ends\n"
        merged, before, after = netlist.merge(text)
        assert (before, after) == (3, 2)
        assert junctions(merged) == pytest.approx(junctions(text))
        kept = by_name(merged)
        assert kept[first.split()[0]].count == 2
        assert kept["X2"].count == 1


def test_the_merged_line_keeps_the_first_fingers_text():
    _, merged, _, _ = merged_case()
    line = next(line for line in merged.splitlines() if line.startswith("X0 "))
    assert line == ("X0 da g vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u "
                    "pre_layout=0 m=5")


# lines other than kit MOS
def test_other_lines_pass_through():
    text, merged, _, _ = merged_case()
    kept = [line for line in text.splitlines() if " sg13_" not in line]
    assert [line for line in merged.splitlines() if " sg13_" not in line] == kept


def test_a_schematic_passes_with_continuations_and_comments():
    text = ("* inverter\n.subckt inv a y vdd vss\n"
            "XN0 y a vss vss sg13_lv_nmos w=740n l=130n ng=1 $ minimum\n"
            "XP0 y a vdd vdd sg13_lv_pmos w=1.12u\n+ l=130n ng=1\n"
            "Xcell y vdd sg13g2_inv_1\n.ends\n")
    merged, before, after = netlist.merge(text)
    assert (before, after) == (2, 2)
    assert merged == text



# inputs that must fail
@pytest.mark.parametrize("old, new", [
    ("w=1u l=0.13u pre_layout=0\nX1", "w=one l=0.13u pre_layout=0\nX1"),
    ("ad=0.34p pd=2.68u", "ad= pd=2.68u"),
    ("X4 dref g vss vss", "X4 dref g vss"),
    ("l=0.26u pre_layout=0", "l=0.26u l=0.26u pre_layout=0"),
    ("pre_layout=0 m=2", "pre_layout=0 m=1.5"),
    ("pre_layout=0 m=2", "pre_layout=0 m={count}"),
    ("* fingers, extracted by Magic\n", "+ w=1u\n"),
    (".ends\n", ""),
    ("* fingers, extracted by Magic\n", ".ends\n"),
])
def test_a_garbled_netlist_fails(old, new):
    text = FINGERS.read_text()
    assert old in text
    with pytest.raises(netlist.NetlistError):
        netlist.merge(text.replace(old, new, 1))


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        netlist.merge_file(tmp_path / "none.spice", tmp_path / "merged.spice")


# one DC point of the merged and unmerged decks
def dc_currents(rundir, cells, name):
    deck = (CASES / "fingers_dc.sp").read_text()
    title, body = deck.split("\n", 1)
    log = spice.run(f"{title}\n{spice.header('tt')}.include {cells}\n{body}", rundir, name)
    found = spice.figures(log)
    for key in ("group", "finger"):
        if key not in found:
            raise AssertionError(f"{name}: no {key} current in the log")
    return found["group"], found["finger"]


def test_a_merged_group_carries_its_counts_current(tmp_path):
    merged = tmp_path / "merged.spice"
    assert netlist.merge_file(FINGERS, merged) == (17, 11)
    print(f"running tests/cases/netlist/fingers_dc.sp in {tmp_path}, unmerged and merged")
    group, finger = dc_currents(tmp_path, FINGERS, "unmerged")
    merged_group, merged_finger = dc_currents(tmp_path, merged, "merged")
    print(f"group {group:.6e} A and {merged_group:.6e} A merged, one finger {finger:.6e} A")
    assert finger > 1e-6
    assert merged_group == pytest.approx(group, rel=1e-3)
    assert merged_finger == pytest.approx(finger, rel=1e-3)
    assert merged_group == pytest.approx(5 * merged_finger, rel=1e-3)
    assert Counter(line.split()[-1] for line in merged.read_text().splitlines()
                   if line.startswith("X0 ")) == {"m=5": 1}


# the benches' set-up
def bench_setup(monkeypatch, tmp_path, cells):
    for key in ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_RES",
                "SIGNOFF_CAP", "SIGNOFF_HBT", "SIGNOFF_SEED"):
        monkeypatch.delenv(key, raising=False)
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    return bench.Setup("ringosc")


def test_setup_runs_on_the_merged_copy(monkeypatch, tmp_path, capsys):
    setup = bench_setup(monkeypatch, tmp_path, FINGERS)
    assert setup.netlist == tmp_path / "run" / "cells_merged.spice"
    assert netlist.merge(setup.netlist.read_text())[1:] == (11, 11)
    assert "17 MOS devices in fingers.spice, 11 after merging" in capsys.readouterr().out


def test_setup_keeps_a_netlist_with_nothing_to_merge(monkeypatch, tmp_path, capsys):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt inv a y vdd vss\nXN0 y a vss vss sg13_lv_nmos w=740n l=130n\n"
                     "XP0 y a vdd vdd sg13_lv_pmos w=1.12u l=130n\n.ends\n")
    setup = bench_setup(monkeypatch, tmp_path, cells)
    assert setup.netlist == cells
    assert "2 MOS devices in cells.spice, 2 after merging" in capsys.readouterr().out


def test_setup_fails_on_a_garbled_netlist(monkeypatch, tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(FINGERS.read_text().replace("w=1.5u", "w=wide"))
    with pytest.raises(netlist.NetlistError):
        bench_setup(monkeypatch, tmp_path, cells)
