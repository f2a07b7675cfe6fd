"""Ring split by model convention and wiring"""

import pytest

from hopquad import netlist, ring_split

from test_netlist import junctions

DEVICE = ("* stage\n.subckt stage a y vdd vss\n"
          "XN1 y a vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.28p pd=10.4u ps=15.6u $ tail\n"
          "XN2 y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u\n"
          "Cw_y y vss 5f\n.ends\n")


def parts(text):
    return {device.name: dict(device.params) for device in
            (netlist.Device(netlist.words_of(raw)) for raw in netlist.statements(text)
             if netlist.is_mos(netlist.words_of(raw)))}


# finger by finger
def test_each_finger_gets_its_share():
    written = ring_split.fingers(DEVICE)
    print(written)
    found = parts(written)
    assert sorted(found) == ["XN1_0", "XN1_1", "XN1_2", "XN1_3", "XN2"]
    finger = found["XN1_2"]
    assert float(netlist.value_key(finger["w"])) == pytest.approx(2e-6)
    assert float(netlist.value_key(finger["ad"])) == pytest.approx(0.38e-12)
    assert float(netlist.value_key(finger["ps"])) == pytest.approx(3.9e-6)
    assert finger["ng"] == "1" and finger["pre_layout"] == "0" and finger["l"] == "0.13u"
    assert found["XN2"]["pre_layout"] == "0"
    assert junctions(written) == pytest.approx(junctions(DEVICE))
    assert "Cw_y y vss 5f" in written.splitlines()


def test_fingers_merge_back_to_one_instance():
    merged, before, after = netlist.merge(ring_split.fingers(DEVICE))
    assert (before, after) == (5, 2)
    assert parts(merged)["XN1_0"]["m"] == "4"


def test_a_fractional_finger_count_fails():
    with pytest.raises(netlist.NetlistError):
        ring_split.fingers(DEVICE.replace("ng=4", "ng=2.5"))


# the two parts
def test_the_parts_add_to_the_whole_in_their_order():
    convention, wiring = ring_split.split(1000e6, 1050e6, 900e6)
    assert convention == pytest.approx(5.0)
    assert wiring == pytest.approx(-15.0)
    convention, wiring = ring_split.split(1000e6, 900e6, 1050e6)
    assert convention == pytest.approx(-10.0)
    assert wiring == pytest.approx(15.0)


@pytest.mark.parametrize("freqs", [(0.0, 1e9, 1e9), (1e9, 0.0, 1e9), (1e9, 1e9, 0.0), (1e9, float("nan"), 1e9)])
def test_a_ring_that_stops_fails(freqs):
    with pytest.raises(ring_split.SplitError):
        ring_split.split(*freqs)
