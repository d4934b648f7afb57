import math
import shutil
from pathlib import Path

import pytest

from rowmend import post
from rowmend.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def copy_case(name, folder):
    shutil.copytree(CASES / name, folder, dirs_exist_ok=True)
    return folder


def test_white_noise_gives_the_known_column_noise():
    figures = post.noise(CASES / "noise_white")
    # 40 nV/rtHz over 30 Hz to 1 GHz at OUT, over 4; 1 nV/rtHz over 10 GHz on X, times 6 over 4;
    # 1.2 nV/rtHz over 10 GHz on COL
    assert figures["amplify_uv"] == pytest.approx(40e-3 * math.sqrt(1e9 - 30) / 4, rel=1e-9)
    assert figures["reset_x_uv"] == pytest.approx(100.0, rel=1e-6)
    assert figures["reset_uv"] == pytest.approx(150.0, rel=1e-6)
    assert figures["column_uv"] == pytest.approx(120.0, rel=1e-6)
    assert figures["noise_uv"] == pytest.approx(370.0, rel=1e-6)


def test_the_band_stops_at_one_gigahertz(tmp_path):
    folder = copy_case("noise_white", tmp_path)
    (folder / "noise_amplify.txt").write_text(" 1e1 4e-8\n 1e9 4e-8\n 1.0001e9 1e-3\n 1e10 1e-3\n")
    assert post.noise(folder)["amplify_uv"] == pytest.approx(316.2, rel=1e-3)


@pytest.mark.parametrize("error", ["col_op_error_mv = 10.5", "out_op_error_mv = -12"])
def test_an_operating_point_off_its_level_fails(tmp_path, error):
    folder = copy_case("noise_white", tmp_path)
    name = error.split()[0]
    lines = [line for line in (folder / "run.log").read_text().splitlines() if not line.startswith(name)]
    (folder / "run.log").write_text("\n".join([*lines, error]) + "\n")
    with pytest.raises(MeasureError, match=name):
        post.noise(folder)


def test_a_garbled_spectrum_fails():
    with pytest.raises(MeasureError, match="finite"):
        post.noise(CASES / "noise_garbled")


@pytest.mark.parametrize("missing", ["noise_reset.txt", "noise_amplify.txt", "noise_column.txt", "run.log"])
def test_a_missing_file_fails(tmp_path, missing):
    folder = copy_case("noise_white", tmp_path)
    (folder / missing).unlink()
    with pytest.raises(MeasureError, match="missing"):
        post.noise(folder)


def test_a_missing_noise_gain_fails(tmp_path):
    folder = copy_case("noise_white", tmp_path)
    (folder / "run.log").write_text("col_op_error_mv = 0\nout_op_error_mv = 0\n")
    with pytest.raises(MeasureError, match="noise_gain"):
        post.noise(folder)


def test_a_spectrum_short_of_the_band_fails(tmp_path):
    folder = copy_case("noise_white", tmp_path)
    (folder / "noise_amplify.txt").write_text(" 1e2 4e-8\n 1e10 4e-8\n")
    with pytest.raises(MeasureError, match="outside"):
        post.noise(folder)
