#!/usr/bin/env python3
"""Writes the datasheet's plots from the run folders of a sign-off run."""

import argparse
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "tools")]

import results  # noqa: E402
from rowmend import measure, post, spice  # noqa: E402
from rowmend.function import NOMINAL_GAIN  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")


class PlotError(RuntimeError):
    pass


def transfer(log):
    """(signed codes, levels in mV) from the lines 'transfer CODE LEVEL' of a trim run's log."""
    if not log.exists():
        raise PlotError(f"{log} is missing")
    codes, levels = [], []
    for line in log.read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "transfer":
            codes.append(float(words[1]))
            levels.append(float(words[2]))
    if len(codes) != 63:
        raise PlotError(f"{log} holds {len(codes)} transfer points, not 63")
    return codes, levels


def printed(path, *names):
    """The figures that a run printed as 'name = number', in the order asked."""
    if not path.exists():
        raise PlotError(f"{path} is missing")
    found = spice.values(path.read_text())
    if missing := [name for name in names if name not in found]:
        raise PlotError(f"{path} prints no {', '.join(missing)}")
    return [found[name] for name in names]


def netlist(runs, bench):
    try:
        return results.cells_source(runs / bench)
    except results.ResultsError as error:
        raise PlotError(str(error)) from None


def finish(figure, axis, path, run):
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    lines = textwrap.wrap(run, 120)
    figure.text(0.995, 0.005, "\n".join(lines), fontsize=5, ha="right", va="bottom", color="0.4")
    figure.tight_layout(rect=(0, 0.02 * len(lines), 1, 1))
    figure.savefig(path)
    plt.close(figure)


# TRIM TRANSFER
def plot_trim(runs, path, run):
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    for corner in CORNERS:
        codes, levels = transfer(runs / "trim" / corner / "run.log")
        axis.plot(codes, levels, marker=".", markersize=3, linewidth=0.8, label=corner)
    axis.set_xlabel("signed trim code")
    axis.set_ylabel("dark level at COL (mV)")
    axis.set_title(f"Trim transfer, one die without mismatch ({netlist(runs, 'trim')})", fontsize=7.5)
    finish(figure, axis, path, run)


# STEP RESPONSE
def plot_step(runs, path, run):
    times, out, _, column = post.columns(runs / "step" / "tt" / "step.txt", 2)
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    axis.plot([t * 1e6 for t in times], out, label="OUT", linewidth=1)
    axis.plot([t * 1e6 for t in times], column, label="COL", linewidth=1)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title(f"Bright row at tt, 0.25 V at COL ({netlist(runs, 'step')})", fontsize=7.5)
    finish(figure, axis, path, run)


def settling_error(times, out, column, start, final, gain):
    """(times after start, |error| in % of the step) of OUT against its final value.

    OUT's error drops gain times COL's drift after the final time, as the settling measure does.
    """
    out_final, column_final = measure.value_at(times, out, final), measure.value_at(times, column, final)
    step = out_final - measure.value_at(times, out, start)
    if step == 0:
        raise PlotError("OUT makes no step")
    after, errors = [], []
    for moment, level, col in zip(times, out, column):
        if start < moment <= final:
            error = level - out_final + gain * (col - column_final)
            after.append(moment - start)
            errors.append(max(abs(error / step) * 100, 1e-4))
    return after, errors


# SETTLING
def plot_settling(runs, path, run):
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    for corner in CORNERS:
        folder = runs / "step" / corner
        start, final = printed(folder / "run.log", "step_start", "step_final")
        gain, settle = printed(folder / "post.log", "gain", "settle_us")
        times, out, _, column = post.columns(folder / "step.txt", 2)
        after, errors = settling_error(times, out, column, start, final, gain)
        axis.semilogy([t * 1e6 for t in after], errors, linewidth=0.8, label=f"{corner}, {settle:.3g} us")
    axis.axhline(0.1, color="k", linewidth=0.8, linestyle="--", label="0.1%")
    axis.set_ylim(1e-3, 200)
    axis.set_xlabel("time from the start of the flushed reset (us)")
    axis.set_ylabel("|OUT - final| (% of the step)")
    axis.set_title(f"Settling of the 1 V step ({netlist(runs, 'step')})", fontsize=7.5)
    finish(figure, axis, path, run)


# NOISE SPECTRUM
def plot_noise(runs, path, run, corner="tt"):
    folder = runs / "noise" / corner
    noise_gain, = printed(folder / "run.log", "noise_gain")
    total, amplify_rms, reset_rms, column_rms = printed(folder / "post.log", "noise_uv", "amplify_uv", "reset_uv", "column_uv")
    parts = [
        ("noise_amplify.txt", 1 / NOMINAL_GAIN, f"amplify phase, OUT / 4, {amplify_rms:.0f} uV"),
        ("noise_reset.txt", noise_gain / NOMINAL_GAIN, f"reset on X, sampled, {reset_rms:.0f} uV"),
        ("noise_column.txt", 1.0, f"COL at the signal sample, {column_rms:.0f} uV"),
    ]
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    for name, scale, label in parts:
        frequency, density = post.columns(folder / name, 1)
        axis.loglog(frequency, [value * scale * 1e9 for value in density], linewidth=0.9, label=label)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("density referred to COL (nV/sqrt(Hz))")
    axis.set_title(f"Noise at {corner}, {total:.0f} uV rms in all ({netlist(runs, 'noise')})", fontsize=7.5)
    finish(figure, axis, path, run)


# LAG FRAMES
def frame_figures(post):
    """(light's step at COL in mV, read error in % of full scale) of every frame that post.log lists."""
    count, = printed(post, "frame_count")
    names = [f"frame{number}_{part}" for number in range(1, int(count) + 1) for part in ("step_mv", "error_pct")]
    values = printed(post, *names)
    return values[0::2], values[1::2]


def plot_frames(runs, path, run):
    figure, (light_axis, axis) = plt.subplots(2, 1, sharex=True, figsize=(5, 3.4), dpi=100,
                                              gridspec_kw={"height_ratios": [1, 2]})
    steps = None
    for corner in CORNERS:
        steps_here, errors = frame_figures(runs / "frames" / corner / "post.log")
        if steps is None:
            steps = steps_here
            light_axis.bar(range(1, len(steps) + 1), steps, color="0.6", width=0.5)
        elif len(steps_here) != len(steps):
            raise PlotError(f"the frames bench read {len(steps_here)} frames at {corner} and {len(steps)} at {CORNERS[0]}")
        axis.plot(range(1, len(errors) + 1), errors, marker="o", markersize=3, linewidth=0.8, label=corner)
    light_axis.set_ylabel("light at\nCOL (mV)", fontsize=7)
    light_axis.grid(True, linewidth=0.3)
    axis.axhline(0, color="k", linewidth=0.5)
    axis.set_xlabel("frame, after the offset read")
    axis.set_ylabel("read error (% of full scale)", fontsize=7)
    light_axis.set_title(f"Each frame's read against its light ({netlist(runs, 'frames')})", fontsize=7.5)
    finish(figure, axis, path, run)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="tools/plots.py", description=__doc__)
    parser.add_argument("--runs", default="build/signoff/rowmend", help="the rowmend run's folder")
    parser.add_argument("--run-name", help="where the run was made, such as 'commit 1bf57a9 on a clean clone', in place of reading git")
    parser.add_argument("--doc", default="doc")
    options = parser.parse_args(arguments)
    folder, doc = Path(options.runs), Path(options.doc)
    try:
        run = results.read_run("rowmend", folder)
        name = options.run_name or results.commit_of([run])
        label = f"tools/plots.py from {results.command(run)}, {name}"
        runs = folder / "spec"
        plot_trim(runs, doc / "trim.png", label)
        plot_step(runs, doc / "step.png", label)
        plot_settling(runs, doc / "settling.png", label)
        plot_noise(runs, doc / "noise.png", label)
        plot_frames(runs, doc / "frames.png", label)
    except (PlotError, results.ResultsError, measure.MeasureError, spice.SpiceError) as error:
        print(f"tools/plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
