"""Corners by name, and the run folder of a bench."""

import os

import pytest

from hopquad import bench, blockbench, iq, spice

SIGNOFF_KEYS = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR",
                "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_SEED", "SIGNOFF_RES", "SIGNOFF_CAP",
                "SIGNOFF_HBT")


@pytest.fixture
def signoff_env(monkeypatch):
    """A clean environment of signoff variables, set through the returned function."""
    for key in SIGNOFF_KEYS:
        monkeypatch.delenv(key, raising=False)

    def apply(**values):
        for key, value in values.items():
            monkeypatch.setenv(f"SIGNOFF_{key.upper()}", str(value))
    return apply


def header_lines(path):
    return path.read_text().splitlines()


# corner lookup

def test_exported_values_give_a_corner_of_another_name():
    found = spice.resolve_corner(environ={"SIGNOFF_CORNER": "sf_hot", "SIGNOFF_PROCESS": "sf",
                                          "SIGNOFF_VDD": "1.14", "SIGNOFF_TEMP": "125"})
    assert found == ("sf_hot", "sf", 1.14, 125.0, "typ", "typ", "typ", 125.0)


def test_exported_passives_are_taken():
    found = spice.resolve_corner(environ={"SIGNOFF_CORNER": "sf_hot", "SIGNOFF_PROCESS": "sf",
                                          "SIGNOFF_VDD": "1.14", "SIGNOFF_TEMP": "125",
                                          "SIGNOFF_RES": "wcs", "SIGNOFF_CAP": "bcs", "SIGNOFF_HBT": "typ"})
    assert (found.res, found.cap, found.hbt) == ("wcs", "bcs", "typ")
    lines = spice.header(found).splitlines()
    assert any(line.endswith("cornerRES.lib res_wcs") for line in lines)
    assert any(line.endswith("cornerCAP.lib cap_bcs") for line in lines)
    assert any(line.endswith("cornerHBT.lib hbt_typ") for line in lines)


def test_exported_values_take_precedence_over_the_table():
    found = spice.resolve_corner("ss", environ={"SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.2",
                                                "SIGNOFF_TEMP": "-40"})
    assert (found.vdd, found.temp, found.res) == (1.2, -40.0, "wcs")
    assert found.corner_temp == 125.0


@pytest.mark.parametrize("name, expected", [("tt", ("tt", 1.2, 27.0, "typ")),
                                            ("ss", ("ss", 1.14, 125.0, "wcs")),
                                            ("ff", ("ff", 1.26, -40.0, "bcs"))])
def test_named_corners_come_from_the_table_by_hand(name, expected):
    found = spice.resolve_corner(name, environ={})
    assert (found.process, found.vdd, found.temp, found.res) == expected
    assert found.cap == found.hbt == expected[3]
    assert found.corner_temp == expected[2]


def test_one_exported_temperature_moves_a_named_corner():
    found = spice.resolve_corner(environ={"SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "125"})
    assert (found.process, found.vdd, found.temp, found.corner_temp) == ("tt", 1.2, 125.0, 27.0)


def test_another_name_takes_the_passives_of_its_process():
    found = spice.resolve_corner("ss_cold", environ={"SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.14",
                                                     "SIGNOFF_TEMP": "-40"})
    assert (found.res, found.cap, found.hbt) == ("wcs", "wcs", "wcs")
    assert found.corner_temp == -40.0


@pytest.mark.parametrize("environ, missing", [
    ({}, "SIGNOFF_PROCESS, SIGNOFF_VDD, SIGNOFF_TEMP"),
    ({"SIGNOFF_PROCESS": "sf", "SIGNOFF_VDD": "1.2"}, "SIGNOFF_TEMP"),
    ({"SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "125"}, "SIGNOFF_PROCESS"),
])
def test_another_name_without_its_values_fails_and_names_them(environ, missing):
    with pytest.raises(spice.CornerError, match=f"'sf_hot' is not one of tt, ss, ff.*{missing} not set"):
        spice.resolve_corner("sf_hot", environ=environ)


@pytest.mark.parametrize("key, value", [("SIGNOFF_VDD", "high"), ("SIGNOFF_TEMP", "nan"),
                                        ("SIGNOFF_VDD", "0"), ("SIGNOFF_PROCESS", "sf; rm"),
                                        ("SIGNOFF_RES", "worst")])
def test_garbled_exported_values_fail(key, value):
    environ = {"SIGNOFF_PROCESS": "sf", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "125", key: value}
    with pytest.raises(spice.CornerError):
        spice.resolve_corner("sf_hot", environ=environ)


def test_header_of_another_process_takes_typical_passives_and_diode():
    found = spice.resolve_corner("sf_hot", environ={"SIGNOFF_PROCESS": "sf", "SIGNOFF_VDD": "1.14",
                                                    "SIGNOFF_TEMP": "125"})
    lines = spice.header(found).splitlines()
    assert lines[0] == "* sf_hot"
    assert any(line.endswith("cornerMOSlv.lib mos_sf") for line in lines)
    assert any(line.endswith("cornerRES.lib res_typ") for line in lines)
    assert any(line.endswith("cornerDIO.lib dio_tt") for line in lines)
    assert ".temp 125.0" in lines and ".param vdd=1.14" in lines


def test_header_by_name_needs_a_table_corner():
    assert "mos_ff" in spice.header("ff")
    with pytest.raises(spice.CornerError):
        spice.header("sf_hot")


# Setup at a corner of another name

def test_setup_at_a_corner_of_another_name(signoff_env, tmp_path):
    signoff_env(corner="sf_hot", process="sf", vdd=1.14, temp=125, dir=tmp_path / "run")
    setup = bench.Setup("osc")
    print(f"Setup at sf_hot in {setup.dir}")
    assert (setup.corner, setup.process, setup.vdd, setup.temp) == ("sf_hot", "sf", 1.14, 125.0)
    assert setup.dir == (tmp_path / "run").resolve()
    lines = header_lines(setup.header)
    assert any(line.endswith("mos_sf") for line in lines)
    assert ".temp 125.0" in lines and ".param vdd=1.14" in lines
    assert bench.target_n(setup) == 18


@pytest.mark.parametrize("process, n", [("ss", 20), ("ff", 16), ("fs", 18)])
def test_target_n_of_another_name_follows_its_process(signoff_env, tmp_path, process, n):
    signoff_env(corner=f"{process}_edge", process=process, vdd=1.2, temp=27, dir=tmp_path)
    assert bench.target_n(bench.Setup("loop")) == n


def test_setup_takes_signoff_files_at_a_corner_of_another_name(signoff_env, tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* sf_hot from signoff\n")
    netlist.write_text("* cells\n")
    signoff_env(corner="sf_hot", process="sf", vdd=1.14, temp=125, dir=tmp_path / "run",
                header=header, netlist=netlist)
    setup = bench.Setup("model")
    assert setup.header == header and setup.netlist == netlist
    assert setup.corner_temp == 125.0
    assert header.read_text() == "* sf_hot from signoff\n"


def test_setup_at_an_unknown_corner_without_its_values_fails(signoff_env, tmp_path):
    signoff_env(corner="sf_hot", dir=tmp_path)
    with pytest.raises(spice.CornerError, match="sf_hot"):
        bench.Setup("osc")


def test_setup_with_a_header_but_no_netlist_fails(signoff_env, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    signoff_env(corner="tt", dir=tmp_path, header=header)
    with pytest.raises(FileNotFoundError, match="SIGNOFF_NETLIST"):
        bench.Setup("osc")


def test_relative_run_folder_is_resolved_once(signoff_env, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    signoff_env(corner="tt", temp=125, dir="build/model/tt_125")
    setup = bench.Setup("model")
    assert setup.dir.is_absolute() and setup.dir == tmp_path / "build" / "model" / "tt_125"
    assert setup.header.is_absolute() and setup.header.is_file()
    assert setup.netlist.is_absolute() and setup.netlist.is_file()
    assert str(setup.header) in setup.includes()

    # ngspice runs inside the folder, so the includes must still hold from there
    monkeypatch.chdir(setup.dir)
    for line in setup.includes().splitlines():
        assert os.path.isfile(line.split(maxsplit=1)[1])


# benches that look the corner up themselves

def test_block_bench_writes_the_header_of_another_name(signoff_env, tmp_path):
    signoff_env(process="fs", vdd=1.26, temp=-40)
    found = spice.resolve_corner("fs_cold")
    header, _ = blockbench.write_inputs(tmp_path, found, found.temp, found.vdd, bench.ROOT / "circuits")
    lines = header_lines(header)
    assert lines[0] == "* fs_cold" and any(line.endswith("mos_fs") for line in lines)
    assert ".temp -40.0" in lines and ".param vdd=1.26" in lines


def test_block_bench_at_an_unknown_corner_fails_with_the_reason(signoff_env, tmp_path):
    with pytest.raises(blockbench.BenchFailure, match="SIGNOFF_PROCESS"):
        blockbench.run_bench("cp", corner="fs_cold", rundir=tmp_path)


def test_mismatch_header_of_another_name():
    found = spice.resolve_corner("sf_hot", environ={"SIGNOFF_PROCESS": "sf", "SIGNOFF_VDD": "1.2",
                                                    "SIGNOFF_TEMP": "125"})
    lines = iq.mismatch_header(found, 3).splitlines()
    assert any(line.endswith("cornerMOSlv.lib mos_sf_mismatch") for line in lines)
    assert ".option seed=3" in lines
