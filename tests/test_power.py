"""Power split deck against the top level."""

from pathlib import Path

import pytest

from hopquad import spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "power_split.sp"


def cell(lines, name):
    """Element lines of one subcircuit, or of the top when name is None."""
    inside, found = name is None, []
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            inside = words[1] == name
            if inside:
                found.append(words)
            continue
        if words[0].startswith(".ends"):
            inside = name is None
            continue
        if inside and not words[0].startswith("."):
            found.append(words)
    return found


def placed(elements):
    """Instances and passives by name, as their words after the name."""
    return {words[0]: words[1:] for words in elements if words[0][0] in "xrc"}


def supply_map(deck):
    """Node that each 0 V block source feeds from vdd."""
    found = {}
    for words in cell(deck, None):
        if words[0].startswith("vp_"):
            if words[1] != "vdd" or words[3:] != ["0"]:
                raise AssertionError(f"{words[0]} is not a 0 V source from vdd")
            found[words[2]] = words[0]
    return found


def compare(original, copy, supplies, ground):
    """Fail unless copy has the same elements, on split supplies and the given ground."""
    original, copy = placed(original), placed(copy)
    if sorted(original) != sorted(copy):
        raise AssertionError(f"elements differ: {sorted(set(original) ^ set(copy))}")
    for name, words in original.items():
        other = copy[name]
        if len(words) != len(other):
            raise AssertionError(f"{name} has {len(other)} words, not {len(words)}")
        for word, copied in zip(words, other):
            if word == "vdd" and copied in supplies:
                continue
            if word == "vss" and copied == ground:
                continue
            if word != copied:
                raise AssertionError(f"{name}: {copied} where the original has {word}")


def deck_lines(text=None):
    if text is None:
        return spice.netlist_lines(DECK)
    path = ROOT / "build" / "test_power_deck.sp"
    path.parent.mkdir(exist_ok=True)
    path.write_text(text)
    return spice.netlist_lines(path)


def test_top_level_copy_matches_the_top_level():
    print("every instance and wire of hopquad.sp in the deck, each block on its own supply")
    deck = deck_lines()
    supplies = supply_map(deck)
    top = [words for words in cell(spice.netlist_lines(ROOT / "circuits" / "hopquad.sp"), "hopquad")[1:]
           if words[0] != "xring"]
    copy = [words for words in cell(deck, None) if words[0][0] in "xrc" and words[0] not in ("xring", "rref", "cpin")]
    compare(top, copy, supplies, "0")

    # the ring takes four supplies in place of one
    original = [words for words in cell(spice.netlist_lines(ROOT / "circuits" / "hopquad.sp"), "hopquad")
                if words[0] == "xring"][0]
    ring = [words for words in cell(deck, None) if words[0] == "xring"][0]
    assert ring[1:9] == original[1:9] and ring[-2:] == ["0", "ring_split"]
    assert all(node in supplies for node in ring[9:13])

    # every block supply is its own
    pins = [words[-3] for words in copy if words[0][0] == "x" and words[-3].startswith("vdd_")]
    assert len(pins) == len(set(pins)) == len(supplies) - 4


def test_ring_copy_matches_the_ring():
    print("ring_split holds the ring's elements on four supplies")
    deck = deck_lines()
    original = cell(spice.netlist_lines(ROOT / "circuits" / "ring.sp"), "ring")[1:]
    copy = cell(deck, "ring_split")[1:]
    compare(original, copy, {"vdd_dac", "vdd_replica", "vdd_cells", "vdd_duty"}, "vss")


@pytest.mark.parametrize("edit", [("XRA ck ckavg vss rppd w=1u l=19u", "XRA ck ckavg vss rppd w=1u l=20u"),
                                  ("Xcell3 c cb ab a", "Xcell3 c cb a ab"),
                                  ("Cw_vbp vbp vss 12f\n", "")])
def test_a_copy_that_drifts_fails(edit):
    print(f"a ring copy with {edit[0]!r} changed fails")
    text = DECK.read_text()
    assert edit[0] in text
    deck = deck_lines(text.replace(edit[0], edit[1], 1))
    original = cell(spice.netlist_lines(ROOT / "circuits" / "ring.sp"), "ring")[1:]
    with pytest.raises(AssertionError):
        compare(original, cell(deck, "ring_split")[1:], {"vdd_dac", "vdd_replica", "vdd_cells", "vdd_duty"}, "vss")


def test_a_block_on_the_common_rail_fails():
    print("a block source that does not come from vdd fails")
    deck = deck_lines(DECK.read_text().replace("Vp_iq vdd vdd_iq 0", "Vp_iq vss vdd_iq 0"))
    with pytest.raises(AssertionError):
        supply_map(deck)
