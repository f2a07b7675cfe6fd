"""Failure lines and figures of ngspice logs."""

from hopquad import spice


def test_errors_and_aborts_are_problems():
    log = "Circuit: x\nError: unknown subckt: x1 a 0 nosuch\nrun simulation(s) aborted\n"
    assert len(spice.problems(log)) == 2
    assert spice.problems("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")


def test_stepping_warnings_and_error_figures_are_not_problems():
    log = ("Warning: Dynamic gmin stepping failed\nWarning: singular matrix:  check node x\n"
           "error_static_ps     =  -2.093222e-03\n")
    assert spice.problems(log) == []


def test_figures_read_name_value_lines_only():
    found = spice.figures("locked = 1\nspur_dbc = -67.45\nband 3: 900 MHz\npower_mw = 3.7e+00\n")
    assert found == {"locked": 1.0, "spur_dbc": -67.45, "power_mw": 3.7}
