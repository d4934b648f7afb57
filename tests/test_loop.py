import cmath
import math

import pytest

from rowmend.loop import phase_margin, tian
from rowmend.measure import MeasureError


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
