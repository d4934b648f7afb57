import math

import pytest

from rowmend import measure
from rowmend.measure import MeasureError


def exponential(tau, start=1e-6, stop=4e-6, points=3001, step=-1.0, base=1.45):
    times = [stop * index / (points - 1) for index in range(points)]
    values = [base + (step * (1 - math.exp(-(t - start) / tau)) if t > start else 0.0) for t in times]
    return times, values


def test_settling_of_a_single_pole_is_its_time_constant_times_ln_1000():
    times, values = exponential(100e-9)
    assert measure.settling_time(times, values, 1e-6, 4e-6) == pytest.approx(100e-9 * math.log(1000), rel=0.01)


def test_settling_reads_a_rising_step_too():
    times, values = exponential(50e-9, step=+0.25, base=0.4)
    assert measure.settling_time(times, values, 1e-6, 4e-6) == pytest.approx(50e-9 * math.log(1000), rel=0.01)


def test_a_late_glitch_counts_against_settling():
    times, values = exponential(50e-9)
    glitch = min(range(len(times)), key=lambda index: abs(times[index] - 2.5e-6))
    values[glitch] += 0.01
    assert measure.settling_time(times, values, 1e-6, 4e-6) == pytest.approx(times[glitch] - 1e-6, rel=1e-6)


def test_a_flat_waveform_has_no_settling_time():
    with pytest.raises(MeasureError, match="no step"):
        measure.settling_time([0, 1e-6, 2e-6], [1.0, 1.0, 1.0], 0.5e-6, 2e-6)


def test_a_step_outside_the_waveform_is_refused():
    times, values = exponential(50e-9)
    with pytest.raises(MeasureError, match="inside"):
        measure.settling_time(times, values, 1e-6, 5e-6)


@pytest.mark.parametrize("times, values", [([0, 1e-6], [1.0]), ([0, 2e-6, 1e-6], [1, 2, 3]), ([0, 1e-6], [1.0, math.nan])])
def test_a_garbled_waveform_is_refused(times, values):
    with pytest.raises(MeasureError):
        measure.settling_time(times, values, 0.1e-6, 0.9e-6)


def drifting_column(tau, drift=-0.4e3, gain=-4.0):
    """A column step of 0.25 V at 1 us that then droops at drift V/s, and an output that follows it with one pole."""
    times, column = exponential(1e-12, step=0.25, base=0.4)
    column = [value + (drift * (t - 1e-6) if t > 1e-6 else 0.0) for t, value in zip(times, column)]
    output = [1.45 + gain * (value - 0.4) for value in column]
    _, lag = exponential(tau, step=1.0, base=0.0)
    output = [value + 1.0 - late if t > 1e-6 else value for t, value, late in zip(times, output, lag)]
    return times, output, column


def test_tracking_settling_follows_a_drifting_column():
    times, output, column = drifting_column(100e-9)
    settle = measure.settling_time(times, output, 1e-6, 4e-6, column=column, closed_gain=-4.0)
    assert settle == pytest.approx(100e-9 * math.log(1000), rel=0.02)
    assert measure.settling_time(times, output, 1e-6, 4e-6) > 2e-6


def test_tracking_settling_with_the_wrong_sign_of_gain_sees_the_drift():
    times, output, column = drifting_column(100e-9)
    assert measure.settling_time(times, output, 1e-6, 4e-6, column=column, closed_gain=4.0) > 2e-6


def test_tracking_settling_refuses_a_column_of_another_length():
    times, output, column = drifting_column(100e-9)
    with pytest.raises(MeasureError):
        measure.settling_time(times, output, 1e-6, 4e-6, column=column[:-1], closed_gain=-4.0)


def test_gain_keeps_its_sign_and_size():
    assert measure.gain(-1.0, 0.25) == pytest.approx(-4.0)
    with pytest.raises(MeasureError):
        measure.gain(1.0, 0.0)


def test_error_pct_of_a_right_readout_is_zero_and_of_a_swapped_sign_is_large():
    assert measure.error_pct([(-1.0, 0.25)]) == pytest.approx(0.0)
    assert measure.error_pct([(1.0, 0.25)]) == pytest.approx(200.0)


def test_error_pct_takes_the_worst_readout_in_either_order():
    bright, dark = (-0.98, 0.25), (-0.01, 0.0)
    assert measure.error_pct([bright, dark]) == pytest.approx(2.0)
    assert measure.error_pct([dark, bright]) == pytest.approx(2.0)


def test_error_pct_refuses_no_readout_and_garbage():
    with pytest.raises(MeasureError):
        measure.error_pct([])
    with pytest.raises(MeasureError):
        measure.error_pct([(None, 0.25)])


def test_white_noise_integrates_to_density_times_root_bandwidth():
    frequencies = [10 ** (1 + 8 * index / 400) for index in range(401)]
    densities = [100e-9] * len(frequencies)
    assert measure.integrated_noise(frequencies, densities, 30, 1e9) == pytest.approx(100e-9 * math.sqrt(1e9 - 30), rel=1e-6)


def test_noise_integration_counts_only_its_band():
    frequencies = [1, 1e3, 1e3 + 1e-3, 1e6]
    densities = [0, 0, 1e-6, 1e-6]
    assert measure.integrated_noise(frequencies, densities, 2e3, 1e6) == pytest.approx(1e-6 * math.sqrt(1e6 - 2e3), rel=1e-6)


def test_noise_integration_refuses_a_band_outside_the_spectrum_and_negative_densities():
    with pytest.raises(MeasureError):
        measure.integrated_noise([1, 10], [1e-9, 1e-9], 30, 1e9)
    with pytest.raises(MeasureError):
        measure.integrated_noise([1, 10, 100], [1e-9, -1e-9, 1e-9], 2, 50)


def test_column_noise_divides_the_output_by_the_gain_and_adds_powers():
    assert measure.column_noise(400e-6, 4, 300e-6) == pytest.approx(math.hypot(100e-6, 300e-6))
    with pytest.raises(MeasureError):
        measure.column_noise(400e-6, 0)
