"""Loop gain by Tian's method, and its unity-gain frequency and phase margin."""

import cmath
import math

from .measure import MeasureError


def tian(voltage_drive, voltage_load, probe_current):
    """Loop gain at each frequency from the two injections at a break point.

    voltage_drive and voltage_load are the voltages on the driving and the loaded side of the series source
    under voltage injection. probe_current is the current through that source (from the loaded side to the
    driving side, as ngspice gives i(v) for a source written 'v load drive') under unit current injection
    into the loaded side. The loop gain is positive for negative feedback.
    """
    if not len(voltage_drive) == len(voltage_load) == len(probe_current) or not voltage_drive:
        raise MeasureError("the injections must give the same number of points")
    if not all(cmath.isfinite(value) for value in (*voltage_drive, *voltage_load, *probe_current)):
        raise MeasureError("an injection holds a value that is not a finite number")
    gains = []
    for drive, load, current in zip(voltage_drive, voltage_load, probe_current):
        if load == 0 or current == 1:
            raise MeasureError("an injection gave a zero at the break point")
        by_voltage = -drive / load
        by_current = current / (1 - current)
        gains.append((by_voltage * by_current - 1) / (by_voltage + by_current + 2))
    return gains


def phase_margin(frequencies, gains):
    """(unity-gain frequency, phase margin in degrees) where the loop gain's magnitude first falls through 1."""
    if len(frequencies) != len(gains) or len(frequencies) < 2:
        raise MeasureError("a loop gain needs two or more frequencies")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise MeasureError("the frequencies must rise")
    if abs(gains[0]) <= 1:
        raise MeasureError(f"the loop gain is {abs(gains[0]):.3g} at the lowest frequency, so it never crosses unity")
    if abs(cmath.phase(gains[0])) > math.pi / 2:
        raise MeasureError("the loop gain's phase at the lowest frequency is near 180 degrees, so the feedback is positive")
    phases, previous = [], 0.0
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        while phase - previous > 180:
            phase -= 360
        while phase - previous < -180:
            phase += 360
        phases.append(phase)
        previous = phase
    for index in range(1, len(gains)):
        upper, lower = abs(gains[index - 1]), abs(gains[index])
        if upper > 1 >= lower:
            share = math.log(upper) / (math.log(upper) - math.log(lower)) if upper != lower else 0.0
            frequency = math.exp(math.log(frequencies[index - 1]) + share * (math.log(frequencies[index]) - math.log(frequencies[index - 1])))
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            return frequency, 180 + phase
    raise MeasureError("the loop gain never falls through unity in the sweep")
