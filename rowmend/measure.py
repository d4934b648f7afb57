"""Measurements of the column's benches, from sampled waveforms and spectra."""

import math


class MeasureError(ValueError):
    pass


def _series(times, values):
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError(f"a waveform needs two or more points, with one value a time ({len(times)} times, {len(values)} values)")
    for number in [*times, *values]:
        if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
            raise MeasureError(f"a waveform holds {number!r}, not a finite number")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("the times of a waveform must rise")
    return list(map(float, times)), list(map(float, values))


def value_at(times, values, moment):
    """Linear interpolation of a waveform at a moment inside it."""
    times, values = _series(times, values)
    if not times[0] <= moment <= times[-1]:
        raise MeasureError(f"{moment:g} s lies outside the waveform ({times[0]:g} to {times[-1]:g} s)")
    for index in range(1, len(times)):
        if times[index] >= moment:
            share = (moment - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def settling_time(times, values, start, final_time, fraction=1e-3, column=None, closed_gain=0.0):
    """Time from start until the waveform last enters, and stays in, a band of fraction times its step about the value at final_time.

    Given the column that drives it, the error also drops closed_gain times the column's own drift after
    final_time's value, so a column that keeps moving after its step (the photodiode's dark current) is
    followed, not counted.
    """
    times, values = _series(times, values)
    if not times[0] <= start < final_time <= times[-1]:
        raise MeasureError(f"the step at {start:g} s and its final value at {final_time:g} s must lie inside the waveform")
    drift = [0.0] * len(times)
    if column is not None:
        _, column = _series(times, column)
        column_final = value_at(times, column, final_time)
        drift = [closed_gain * (level - column_final) for level in column]
    initial, final = value_at(times, values, start), value_at(times, values, final_time)
    band = abs(final - initial) * fraction
    if band == 0:
        raise MeasureError("the waveform makes no step, so it has no settling time")
    entered = start
    for moment, value, moved in zip(times, values, drift):
        if start < moment <= final_time and abs(value - final - moved) > band:
            entered = moment
    if entered >= final_time:
        raise MeasureError("the waveform never settles before its final time")
    return entered - start


def gain(output_step, input_step):
    if not input_step or not all(map(math.isfinite, (output_step, input_step))):
        raise MeasureError(f"a gain needs a finite, non-zero input step (got {input_step!r} against {output_step!r})")
    return output_step / input_step


def error_pct(readouts, nominal_gain=4.0, full_scale=1.0):
    """The worst readout error as a percentage of full scale: each readout is (output step, column step).

    The output falls as the column rises, so a readout that is right has output step = -nominal_gain * column step.
    """
    if not readouts:
        raise MeasureError("no readout to judge")
    worst = 0.0
    for output_step, column_step in readouts:
        if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in (output_step, column_step)):
            raise MeasureError(f"a readout holds ({output_step!r}, {column_step!r})")
        worst = max(worst, abs(output_step + nominal_gain * column_step) / full_scale * 100)
    return worst


def integrated_noise(frequencies, densities, low, high):
    """RMS voltage from a noise density in V/sqrt(Hz), integrated between low and high by the trapezoid rule on its square."""
    frequencies, densities = _series(frequencies, densities)
    if not frequencies[0] <= low < high <= frequencies[-1]:
        raise MeasureError(f"the band {low:g} to {high:g} Hz lies outside the spectrum ({frequencies[0]:g} to {frequencies[-1]:g} Hz)")
    if any(density < 0 for density in densities):
        raise MeasureError("a noise density is negative")
    points = [(f, d * d) for f, d in zip(frequencies, densities) if low < f < high]
    points = [(low, value_at(frequencies, densities, low) ** 2), *points, (high, value_at(frequencies, densities, high) ** 2)]
    power = sum((f2 - f1) * (p1 + p2) / 2 for (f1, p1), (f2, p2) in zip(points, points[1:]))
    return math.sqrt(power)


def column_noise(output_rms, nominal_gain, sampled_rms=0.0):
    """Noise referred to the column: the amplify phase's output noise over the gain, and the noise sampled at reset, added as powers."""
    if nominal_gain <= 0 or output_rms < 0 or sampled_rms < 0:
        raise MeasureError("noise figures and the gain must be positive")
    return math.hypot(output_rms / nominal_gain, sampled_rms)
