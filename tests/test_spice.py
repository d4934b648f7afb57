import pytest

from rowmend import spice
from rowmend.spice import SpiceError


def test_values_reads_names_and_numbers_and_keeps_the_last():
    found = spice.values("offset_mv = 1.5\nOUT_dark =  -2.5e-3 from= 1e-6\noffset_mv = -0.25\n")
    assert found == {"offset_mv": -0.25, "out_dark": -2.5e-3}


def test_a_measure_printed_as_failed_raises():
    with pytest.raises(SpiceError, match="offset_mv"):
        spice.values("out_dark = 1.42\noffset_mv = failed\n")


def test_a_measure_that_ngspice_reports_failed_raises():
    with pytest.raises(SpiceError, match="failed"):
        spice.values("Error: measure  out_dark  AVG(TRAN) : out of interval\n")


def test_conditions_replace_the_temperature_and_supply_once():
    header = ".temp 27\n.param vdd=1.8\n.option seed=3\n"
    changed = spice.with_conditions(header, 70, 1.7)
    assert ".temp 70" in changed and ".param vdd=1.7" in changed and ".option seed=3" in changed


def test_a_header_without_a_temperature_is_refused():
    with pytest.raises(SpiceError, match="temp"):
        spice.with_conditions(".param vdd=1.8\n", 70, None)


def test_a_run_whose_cosimulation_fails_raises(tmp_path, monkeypatch):
    class Done:
        returncode = 0
        stdout = "Instance: atrim_register   Message: Warning: mismatched XSPICE/co-simulator input counts: 4/0.\noffset_mv = 0.1\n"
        stderr = ""

    monkeypatch.setattr(spice.subprocess, "run", lambda *arguments, **options: Done())
    with pytest.raises(SpiceError, match="mismatched"):
        spice.run("* deck\n.end\n", tmp_path)
