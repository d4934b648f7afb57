import re
from pathlib import Path

import pytest

from rowmend import function
from rowmend.measure import MeasureError
from rowmend.spice import SpiceError

CASES = Path(__file__).parent / "cases"


def case_folder(folder, **changes):
    """The readout case as run.log in folder, with measured values replaced (None drops the line)."""
    text = (CASES / "readout_run.log").read_text()
    for name, value in changes.items():
        line = "" if value is None else f"{name:<20}=  {value:e}"
        text, count = re.subn(rf"(?m)^{name}\s*=.*$", line, text)
        assert count == 1, name
    (folder / "run.log").write_text(text)
    return folder


def test_known_readouts_give_their_errors(tmp_path):
    # bright: OUT 0.99 V down for 0.25 V up; dark: 16 mV down for 5 mV up
    figures = function.figures(function.logged(case_folder(tmp_path)))
    assert figures["bright_error_pct"] == pytest.approx(1.0, abs=1e-9)
    assert figures["dark_error_pct"] == pytest.approx(0.4, abs=1e-9)
    assert figures["error_pct"] == pytest.approx(1.0, abs=1e-9)
    assert figures["bright_column_mv"] == pytest.approx(250.0)
    assert figures["bright_out_mv"] == pytest.approx(-990.0)


def test_the_worst_row_is_taken_in_either_order(tmp_path):
    folder = case_folder(tmp_path, out_read_bright=0.42, out_read_dark=1.37)
    figures = function.figures(function.logged(folder))
    assert figures["bright_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["error_pct"] == pytest.approx(3.0, abs=1e-9)


def test_an_output_that_rises_is_an_error(tmp_path):
    folder = case_folder(tmp_path, out_read_bright=2.41)
    assert function.figures(function.logged(folder))["bright_error_pct"] == pytest.approx(199.0, abs=1e-9)


def test_the_step_is_taken_from_vrefout_not_from_the_held_level(tmp_path):
    # from the held level the step would be 0.97 V, a 3% error
    folder = case_folder(tmp_path, out_held_bright=1.40, vrefout_bright=1.43)
    assert function.figures(function.logged(folder))["bright_error_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("column, match", [(0.38, "bright row"), (0.65, "bright row")])
def test_a_bright_row_outside_its_range_fails(tmp_path, column, match):
    with pytest.raises(MeasureError, match=match):
        function.figures(function.logged(case_folder(tmp_path, col_read_bright=column)))


def test_a_dark_row_that_moves_fails(tmp_path):
    with pytest.raises(MeasureError, match="not dark"):
        function.figures(function.logged(case_folder(tmp_path, col_read_dark=0.7)))


def test_a_missing_measure_fails(tmp_path):
    with pytest.raises(MeasureError, match="vrefout_dark"):
        function.figures(function.logged(case_folder(tmp_path, vrefout_dark=None)))


def test_a_failed_measure_fails(tmp_path):
    folder = case_folder(tmp_path)
    (folder / "run.log").write_text((folder / "run.log").read_text() + "\nmeas tran col_read_dark avg failed!\n")
    with pytest.raises(SpiceError, match="col_read_dark"):
        function.logged(folder)


def test_main_prints_figures_and_refuses_a_missing_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(case_folder(tmp_path)))
    assert function.main() == 0
    assert re.search(r"(?m)^error_pct = 1$", capsys.readouterr().out)
    (tmp_path / "run.log").unlink()
    assert function.main() == 1
    assert "run.log is missing" in capsys.readouterr().out
