import cmath
import math
from pathlib import Path

import pytest

from rowmend.loop import phase_margin, tian
from rowmend.measure import MeasureError
from rowmend.post import loop_margin


def sweep(points=801, low=1e3, high=1e10):
    return [low * (high / low) ** (index / (points - 1)) for index in range(points)]


def injections(forward, source, load):
    """What the two injections read for a loop of gain forward, with a driving impedance source and a load."""
    drive, measured_load, current = [], [], []
    for gain, zs, zl in zip(forward, source, load):
        ratio = zs / zl
        drive.append(-(gain + ratio))
        measured_load.append(1.0)
        by_current = (1 + gain) / ratio
        current.append(by_current / (1 + by_current))
    return drive, measured_load, current


def two_pole(frequencies, dc=1000, first=1e5, second=None):
    return [dc / ((1 + 1j * f / first) * (1 + 1j * f / second if second else 1)) for f in frequencies]


def test_tian_gives_the_loaded_loop_gain():
    frequencies = sweep(5)
    forward = two_pole(frequencies, second=1e8)
    source, load = [100 + 0j] * 5, [1e4 + 0j] * 5
    gains = tian(*injections(forward, source, load))
    for gain, expected, zs, zl in zip(gains, forward, source, load):
        assert gain == pytest.approx(expected * zl / (zs + zl), rel=1e-9)


def test_single_pole_has_ninety_degrees():
    frequencies = sweep()
    gains = two_pole(frequencies)
    ugf, margin = phase_margin(frequencies, gains)
    assert ugf == pytest.approx(1e8, rel=0.01)
    assert margin == pytest.approx(90.06, abs=0.2)


def test_two_poles_at_the_crossing_leave_near_52_degrees():
    frequencies = sweep(2001)
    gains = two_pole(frequencies, dc=1e4, first=1e4, second=1e8)
    ugf, margin = phase_margin(frequencies, gains)
    expected = 180 - math.degrees(math.atan(ugf / 1e4) + math.atan(ugf / 1e8))
    assert margin == pytest.approx(expected, abs=0.3)
    assert 45 < margin < 60


def test_positive_feedback_fails():
    frequencies = sweep()
    with pytest.raises(MeasureError, match="positive"):
        phase_margin(frequencies, [-gain for gain in two_pole(frequencies)])


def test_a_loop_that_never_crosses_fails():
    frequencies = sweep(11)
    with pytest.raises(MeasureError, match="never"):
        phase_margin(frequencies, [0.5] * 11)
    with pytest.raises(MeasureError, match="never falls"):
        phase_margin(frequencies, [1e3 + 0j] * 11)


def test_garbled_injections_fail():
    with pytest.raises(MeasureError):
        tian([1, 2], [1], [0.5, 0.5])
    with pytest.raises(MeasureError):
        tian([1], [0], [0.5])


# POST SCRIPT

CASES = Path(__file__).parent / "cases"


def write_loop(path, frequencies, gains, ratio=0.01):
    """A wrdata file of Tian's injections for a loaded loop gain of gains, with zs/zl = ratio at the break."""
    forward = [gain * (1 + ratio) for gain in gains]
    drive, load, current = injections(forward, [ratio] * len(gains), [1.0] * len(gains))
    rows = []
    for f, *values in zip(frequencies, drive, load, current):
        parts = [part for value in values for part in (value.real, value.imag)]
        rows.append(" ".join(f"{f:.10e} {part:.10e}" for part in parts))
    path.write_text("\n".join(rows) + "\n")


def write_levels(folder, dark, bright, errors=(0.004, 0.05)):
    frequencies = sweep(1201, 1e4, 1e10)
    write_loop(folder / "loop_dark.txt", frequencies, two_pole(frequencies, **dark))
    write_loop(folder / "loop_bright.txt", frequencies, two_pole(frequencies, **bright))
    (folder / "run.log").write_text(f"out_op_error_dark_mv = {errors[0]}\nout_op_error_bright_mv = {errors[1]}\n")
    return folder


def exact_margin(dc, first, second):
    """Phase margin of dc/((1 + jf/first)(1 + jf/second)) with its crossing found by bisection."""
    low, high = first, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if dc / abs((1 + 1j * middle / first) * (1 + 1j * middle / second)) > 1:
            low = middle
        else:
            high = middle
    return low, 180 - math.degrees(math.atan(low / first) + math.atan(low / second))


WIDE = {"dc": 20, "first": 2e5, "second": 1e9}
NARROW = {"dc": 20, "first": 2e5, "second": 1e7}


@pytest.mark.parametrize("dark, bright, worst", [(WIDE, NARROW, "bright"), (NARROW, WIDE, "dark")])
def test_loop_margin_picks_the_smaller_margin(tmp_path, dark, bright, worst):
    figures = loop_margin(write_levels(tmp_path, dark, bright))
    for name, poles in (("dark", dark), ("bright", bright)):
        ugf, margin = exact_margin(**poles)
        assert figures[f"ugf_{name}_mhz"] == pytest.approx(ugf / 1e6, rel=0.01)
        assert figures[f"phase_margin_{name}_deg"] == pytest.approx(margin, abs=0.2)
        assert figures[f"loop_gain_{name}_db"] == pytest.approx(20 * math.log10(abs(two_pole([1e4], **poles)[0])), abs=1e-6)
    assert figures["phase_margin_deg"] == figures[f"phase_margin_{worst}_deg"]
    assert figures["phase_margin_deg"] == pytest.approx(exact_margin(**NARROW)[1], abs=0.2)
    assert 55 < figures["phase_margin_deg"] < 75


def test_loop_margin_of_a_single_pole_is_ninety_degrees(tmp_path):
    single = {"dc": 20, "first": 2e5}
    figures = loop_margin(write_levels(tmp_path, single, single))
    assert figures["ugf_dark_mhz"] == pytest.approx(2e5 * math.sqrt(399) / 1e6, rel=0.005)
    assert figures["phase_margin_deg"] == pytest.approx(180 - math.degrees(math.atan(math.sqrt(399))), abs=0.1)


def test_loop_margin_refuses_an_operating_point_off_its_level(tmp_path):
    write_levels(tmp_path, WIDE, WIDE, errors=(0.004, -10.2))
    with pytest.raises(MeasureError, match="out_op_error_bright_mv"):
        loop_margin(tmp_path)


def test_loop_margin_refuses_injections_from_different_sweeps(tmp_path):
    write_levels(tmp_path, WIDE, WIDE)
    path = tmp_path / "loop_dark.txt"
    rows = [line.split() for line in path.read_text().splitlines()]
    rows[3][10] = "1.0e5"
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")
    with pytest.raises(MeasureError, match="different sweeps"):
        loop_margin(tmp_path)


def test_loop_margin_refuses_a_garbled_file():
    with pytest.raises(MeasureError, match="10 columns, not 12"):
        loop_margin(CASES / "loop_garbled")


@pytest.mark.parametrize("missing", ["loop_bright.txt", "run.log"])
def test_loop_margin_refuses_a_missing_file(tmp_path, missing):
    write_levels(tmp_path, WIDE, WIDE)
    (tmp_path / missing).unlink()
    with pytest.raises(MeasureError, match="missing"):
        loop_margin(tmp_path)


def test_tian_refuses_a_value_that_is_not_finite():
    with pytest.raises(MeasureError, match="finite"):
        tian([complex(math.nan, 0)], [1], [0.5])
