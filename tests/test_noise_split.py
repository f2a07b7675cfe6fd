"""Control noise by device and block."""

import functools
import math
import tempfile
from pathlib import Path

import numpy as np
import pytest

from hopquad import jitter, measure, noise_budget, noise_split, spice

CASES = Path(__file__).resolve().parent / "cases"
F_LOCK = 900e6
KVCO = 461e6


# Run the noise deck once with the tt header after its title, because its raw file
# is tool output and is not kept
@functools.cache
def noise_raw():
    rundir = Path(tempfile.mkdtemp(prefix="noise_parts_"))
    print(f"running tests/cases/noise_parts.sp in {rundir}")
    title, body = (CASES / "noise_parts.sp").read_text().split("\n", 1)
    spice.run(title + "\n" + spice.header("tt") + body, rundir, "noise_parts")
    return rundir / "noise_parts.raw"


def loop():
    return jitter.loop_parameters(KVCO, 18)


# Raw files and device parts

def test_parts_of_a_real_noise_run_add_up():
    print("device parts of the noise_parts.sp run")
    names, table = noise_split.read_raw(noise_raw())
    freqs, total, devices = noise_split.device_spectra(names, table)
    assert freqs == pytest.approx([1e3, 1e4, 1e5])
    assert sorted(devices) == ["r2", "xc1", "xm1", "xr1"]
    assert np.sum(list(devices.values()), axis=0) == pytest.approx(total, rel=1e-9)

    # the MOS is mostly flicker, the built-in resistor flat
    assert devices["xm1"][0] / devices["xm1"][2] > 50
    assert devices["r2"][0] == pytest.approx(devices["r2"][2], rel=1e-6)


def test_device_paths_drop_totals_and_keep_parts():
    print("device totals left out, parts named by instance")
    names = ["onoise_n.xring.xdac.xp44.nsg13_lv_pmos", "onoise_n.xring.xdac.xp44.nsg13_lv_pmos_flicker",
             "onoise_n.xring.xdac.xp44.nsg13_lv_pmos_idid", "onoise_n.xvi.xrk.nr1",
             "onoise_n.xvi.xrk.nr1_body thermal noise", "onoise_r.xbias.xccp.r1_thermal", "onoise_rcontrol",
             "onoise_rcontrol_thermal", "onoise_n.xbias.xm_ib_ring.nsg13_lv_nmos_flicker"]
    assert noise_split.device_paths(names) == [None, "xring.xdac.xp44", "xring.xdac.xp44", None, "xvi.xrk",
                                               "xbias.xccp", None, "rcontrol", "xbias.xm_ib_ring"]


def test_parts_missing_from_the_total_fail():
    print("a dropped part fails")
    names, table = noise_split.read_raw(noise_raw())
    keep = [k for k, name in enumerate(names) if "xr1" not in name]
    with pytest.raises(measure.MeasureError, match="differ"):
        noise_split.device_spectra([names[k] for k in keep], table[:, keep])
    bare = [k for k, name in enumerate(names) if not name.startswith("onoise_n") and not name.startswith("onoise_r")
            or name == "onoise_spectrum"]
    with pytest.raises(measure.MeasureError, match="per-device"):
        noise_split.device_spectra([names[k] for k in bare], table[:, bare])


def test_garbled_or_missing_raw_files_fail(tmp_path):
    print("missing, cut and garbled raw files fail")
    text = (noise_raw()).read_text()
    cases = {"cut": text[:len(text) // 2], "word": text.replace("1.000000000000000e+04", "ten", 1),
             "complex": text.replace("Flags: real", "Flags: complex"), "empty": ""}
    for name, body in cases.items():
        (tmp_path / f"{name}.raw").write_text(body)
    for name in list(cases) + ["absent"]:
        with pytest.raises(measure.MeasureError):
            noise_split.read_raw(tmp_path / f"{name}.raw")


# Blocks

@pytest.mark.parametrize("device, block", [
    ("xring.xdac.xp2", "band DAC fixed side"), ("xring.xdac.xp44", "band DAC fixed side"),
    ("xring.xdac.xpb4", "band DAC fixed side"), ("xring.xdac.xp1", "band DAC iin side"),
    ("xring.xdac.xp34", "band DAC iin side"), ("xring.xdac.xna4", "band DAC iin side"),
    ("xring.xbias.xn1", "replica and tuning diodes"), ("xring.xbias.xc2", "replica and tuning diodes"),
    ("xvi.xmno", "V-I"), ("xbias.xrfr", "ib_ring filter and output"),
    ("xbias.xm_ib_ring", "ib_ring filter and output"), ("xbias.xmrs", "ib_ring filter and output"),
    ("xbias.xmp1", "bias core"), ("xbias.xm_ib_vi", "bias core"), ("xring.xdac.xp12", "other"),
    ("xring.xdac.xp200", "other"), ("xring.xcell1.xn3", "other"), ("rcontrol", "other")])
def test_todays_devices_fall_in_their_blocks(device, block):
    print(f"{device} in {block}")
    assert noise_split.block_of(device) == block


def test_a_table_without_catch_all_fails():
    print("a device outside every pattern fails")
    with pytest.raises(ValueError):
        noise_split.block_of("xdiv2.xn1", (("V-I", ("xvi.*",)),))


# Split and sums

def spectra():
    freqs = np.geomspace(1e3, 1e10, 71)
    devices = {"xring.xdac.xp44": 4e2 * 1e6 / freqs,
               "xring.xbias.xn1": 3e2 * 1e6 / freqs + 20.0,
               "xbias.xrfr": 900.0 / (1 + (freqs / 80e3) ** 2),
               "xvi.xmno": np.full(freqs.shape, 30.0),
               "xring.xcell1.xn3": 5.0 / (1 + (freqs / 1e6) ** 2)}
    return freqs, np.sum(list(devices.values()), axis=0), devices


def test_split_on_grid_adds_up_exactly_on_the_grid():
    print("resampled parts add up to the resampled total")
    freqs, total, devices = spectra()
    resampled, parts = noise_split.split_on_grid(freqs, total, devices, jitter.SPECTRUM)
    assert np.sum(list(parts.values()), axis=0) == pytest.approx(resampled, rel=1e-12)
    assert resampled == pytest.approx(jitter.on_grid(freqs, total), rel=1e-12)


def test_blocks_add_up_to_the_control_share():
    print("block shares add up to the control share in variance")
    freqs, total, devices = spectra()
    share, blocks, by_device = jitter.control_split(freqs, total, devices, F_LOCK, loop())
    assert math.sqrt(sum(value ** 2 for value in blocks.values())) == pytest.approx(share, rel=1e-4)
    assert math.sqrt(sum(value ** 2 for value in by_device.values())) == pytest.approx(share, rel=1e-4)
    direct = jitter.oscillator_rj(noise_budget.from_frequency(jitter.SPECTRUM, jitter.on_grid(freqs, total), F_LOCK),
                                  loop())
    assert share == pytest.approx(direct, rel=1e-12)
    assert blocks["other"] == pytest.approx(by_device["xring.xcell1.xn3"], rel=1e-12)
    assert blocks["fixed-share filter"] < 1e-6 * share
    assert blocks["ib_ring filter and output"] == pytest.approx(by_device["xbias.xrfr"], rel=1e-12)
    assert blocks["V-I"] == pytest.approx(by_device["xvi.xmno"], rel=1e-12)


def test_a_quadrupled_device_doubles_its_block():
    print("four times a device's noise gives twice its block")
    freqs, total, devices = spectra()
    _, blocks, _ = jitter.control_split(freqs, total, devices, F_LOCK, loop())
    devices["xvi.xmno"] = 4 * devices["xvi.xmno"]
    total = np.sum(list(devices.values()), axis=0)
    _, louder, _ = jitter.control_split(freqs, total, devices, F_LOCK, loop())
    assert louder["V-I"] == pytest.approx(2 * blocks["V-I"], rel=1e-6)
    assert louder["bias core"] == blocks["bias core"]


# Source classes and resistors

def test_parts_of_a_real_noise_run_fall_in_their_classes():
    print("classes of the noise_parts.sp devices")
    names, _ = noise_split.read_raw(noise_raw())
    assert noise_split.device_classes(names) == {"xm1": "MOS", "xr1": "rppd resistors",
                                                 "xc1": "MIM series and plain resistors",
                                                 "r2": "MIM series and plain resistors"}


@pytest.mark.parametrize("name", ["onoise_q.xhbt.q1", "onoise_n.xd1.dnwell", "onoise_spectrum", "inoise_x", "onoise_"])
def test_parts_of_no_known_class_fail(name):
    print(f"{name} has no class")
    with pytest.raises(ValueError):
        noise_split.part_class(name)


def test_resistors_are_named_by_group_or_path():
    print("tap string, filters and a stray resistor")
    classes = {"xvi.xrt0": "rppd resistors", "xvi.xrt6": "rppd resistors", "xring.xbias.xrf": "rppd resistors",
               "xbias.xrs": "rppd resistors", "xvi.xmno": "MOS"}
    devices = {name: np.array([1.0, 2.0]) for name in classes}
    groups = noise_split.by_resistor(devices, classes)
    assert groups["V-I tap string"] == pytest.approx([2.0, 4.0])
    assert groups["vbnf filter"] == pytest.approx([1.0, 2.0])
    assert groups["xbias.xrs"] == pytest.approx([1.0, 2.0])
    assert groups["V-I bias filter"] == 0.0
    assert "xvi.xmno" not in groups
    with pytest.raises(ValueError):
        noise_split.by_class(devices, {"xvi.xrt0": "rppd resistors"})


def test_classes_add_up_and_a_louder_resistor_doubles():
    print("class shares add up to the control share, four times a resistor doubles its line")
    freqs, total, devices = spectra()
    classes = {device: "MOS" for device in devices}
    classes["xbias.xrfr"] = "rppd resistors"
    share, _, by_device = jitter.control_split(freqs, total, devices, F_LOCK, loop())
    by_class, resistors = jitter.class_split(freqs, total, devices, classes, F_LOCK, loop())
    assert math.sqrt(sum(value ** 2 for value in by_class.values())) == pytest.approx(share, rel=1e-4)
    assert by_class["rppd resistors"] == pytest.approx(by_device["xbias.xrfr"], rel=1e-12)
    assert resistors["ib_ring filter"] == pytest.approx(by_device["xbias.xrfr"], rel=1e-12)
    assert by_class["MIM series and plain resistors"] < 1e-9 * share
    devices["xbias.xrfr"] = 4 * devices["xbias.xrfr"]
    total = np.sum(list(devices.values()), axis=0)
    louder, _ = jitter.class_split(freqs, total, devices, classes, F_LOCK, loop())
    assert louder["rppd resistors"] == pytest.approx(2 * by_class["rppd resistors"], rel=1e-6)
    assert louder["MOS"] == pytest.approx(by_class["MOS"], rel=1e-6)
