"""Post scripts of the step, loop and noise benches: they read what the deck wrote in its run folder and print figures."""

import math
import os
import sys
from pathlib import Path

from . import loop, measure, spice


def columns(path, count):
    """The columns of a wrdata file; wrdata repeats the scale before each vector, so a file of count vectors has 2 count columns."""
    if not path.exists():
        raise measure.MeasureError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().split("\n"), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise measure.MeasureError(f"{path}:{number} is not a row of numbers") from None
        if len(values) != 2 * count:
            raise measure.MeasureError(f"{path}:{number} has {len(values)} columns, not {2 * count}")
        rows.append(values)
    if not rows:
        raise measure.MeasureError(f"{path} is empty")
    return [[row[index] for row in rows] for index in range(2 * count)]


def logged(folder):
    path = folder / "run.log"
    if not path.exists():
        raise measure.MeasureError(f"{path} is missing")
    return spice.values(path.read_text())


def need(found, *names):
    if missing := [name for name in names if name not in found]:
        raise measure.MeasureError(f"the deck printed no {', '.join(missing)}")
    return [found[name] for name in names]


def step(folder):
    """Gain and settling of OUT on the column's reset step, from step.txt and step_dark.txt (OUT and COL against time).

    OUT is still settling from SO's release when the step starts, so the gain is OUT at the end of the bright
    record less OUT at the end of the dark one, over COL's rise from 20 ns before the step to the end in the
    bright record less the same rise in the dark one. OUT falls as COL rises.
    """
    start, final = need(logged(folder), "step_start", "step_final")
    times, out, _, col = columns(folder / "step.txt", 2)
    dark_times, dark_out, _, dark_col = columns(folder / "step_dark.txt", 2)
    sample = start - 20e-9

    def rise(scale, wave):
        return measure.value_at(scale, wave, final) - measure.value_at(scale, wave, sample)

    out_step = measure.value_at(times, out, final) - measure.value_at(dark_times, dark_out, final)
    col_step = rise(times, col) - rise(dark_times, dark_col)
    gain = -measure.gain(out_step, col_step)
    settle = measure.settling_time(times, out, start, final, column=col, closed_gain=-gain)
    return {"gain": gain, "settle_us": settle * 1e6, "col_step_mv": col_step * 1e3, "out_step_mv": out_step * 1e3}


def check_operating_point(found, *names, limit_mv=10.0):
    """Refuse a run whose operating-point errors, printed by the deck in mV, exceed limit_mv."""
    for name, error in zip(names, need(found, *names)):
        if not math.isfinite(error) or abs(error) > limit_mv:
            raise measure.MeasureError(f"{name} is {error:g} mV, beyond {limit_mv:g} mV, so the small-signal analysis ran at the wrong level")


def loop_gain(path):
    """(frequencies, loop gains) from Tian's two injections, written as drive, load and current, each real then imaginary."""
    data = columns(path, 6)
    frequency = data[0]
    if any(scale != frequency for scale in data[2::2]):
        raise measure.MeasureError(f"{path} holds vectors of different sweeps")
    drive_real, drive_imag, load_real, load_imag, current_real, current_imag = data[1::2]
    drive = [complex(a, b) for a, b in zip(drive_real, drive_imag)]
    load = [complex(a, b) for a, b in zip(load_real, load_imag)]
    current = [complex(a, b) for a, b in zip(current_real, current_imag)]
    return frequency, loop.tian(drive, load, current)


def loop_margin(folder, names=("dark", "bright")):
    """The smaller phase margin of the amplify phase's loop at the dark and the bright level.

    The loop gain printed for each level is taken at the sweep's lowest frequency.
    """
    check_operating_point(logged(folder), *(f"out_op_error_{name}_mv" for name in names))
    figures = {}
    for name in names:
        frequency, gains = loop_gain(folder / f"loop_{name}.txt")
        ugf, margin = loop.phase_margin(frequency, gains)
        figures[f"ugf_{name}_mhz"] = ugf / 1e6
        figures[f"phase_margin_{name}_deg"] = margin
        figures[f"loop_gain_{name}_db"] = 20 * math.log10(abs(gains[0]))
    figures["phase_margin_deg"] = min(figures[f"phase_margin_{name}_deg"] for name in names)
    return figures


def noise(folder, nominal_gain=4.0, low=30.0, high=1e9):
    """Noise at the column, estimated from .noise, with its three parts added as powers.

    - amplify: the amplify phase's output noise from low to high, over the nominal gain
    - reset: the whole reset-phase noise on X, times noise_gain ((Cs + Cf' + Cp)/Cf') over the nominal gain
    - column: the whole reset-phase noise on COL, which the signal sample freezes on Cs
    """
    found = logged(folder)
    check_operating_point(found, "col_op_error_mv", "out_op_error_mv")
    noise_gain, = need(found, "noise_gain")
    if not 1 < noise_gain < 100:
        raise measure.MeasureError(f"noise_gain is {noise_gain:g}, not a charge gain from X to OUT")
    frequency, amplify = columns(folder / "noise_amplify.txt", 1)
    reset_frequency, reset = columns(folder / "noise_reset.txt", 1)
    column_frequency, column = columns(folder / "noise_column.txt", 1)
    output = measure.integrated_noise(frequency, amplify, low, high)
    sampled_x = measure.integrated_noise(reset_frequency, reset, reset_frequency[0], reset_frequency[-1])
    sampled_column = measure.integrated_noise(column_frequency, column, column_frequency[0], column_frequency[-1])
    sampled = sampled_x * noise_gain / nominal_gain
    total = math.hypot(measure.column_noise(output, nominal_gain, sampled), sampled_column)
    return {"noise_uv": total * 1e6, "amplify_uv": output / nominal_gain * 1e6, "reset_uv": sampled * 1e6,
            "reset_x_uv": sampled_x * 1e6, "column_uv": sampled_column * 1e6}


def report(measurement):
    """Prints the figures that measurement finds in the run folder, or the error that stops it (exit status 1)."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = measurement(folder)
    except (measure.MeasureError, spice.SpiceError) as error:
        print(f"Error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv):
    if len(argv) != 1 or argv[0] not in ("step", "loop", "noise"):
        raise SystemExit("usage: python3 -m rowmend.post step|loop|noise")
    return report({"step": step, "loop": loop_margin, "noise": noise}[argv[0]])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
