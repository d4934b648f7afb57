#!/usr/bin/env python3
"""Writes the datasheet's plots (doc/trim.png, doc/step.png) from the run folders of a sign-off run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")


def transfer(log):
    """(signed codes, levels in mV) from the lines 'transfer CODE LEVEL' of a trim run's log."""
    if not log.exists():
        raise SystemExit(f"{log} is missing")
    codes, levels = [], []
    for line in log.read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "transfer":
            codes.append(float(words[1]))
            levels.append(float(words[2]))
    if len(codes) != 63:
        raise SystemExit(f"{log} holds {len(codes)} transfer points, not 63")
    return codes, levels


def waveform(path):
    if not path.exists():
        raise SystemExit(f"{path} is missing")
    rows = [[float(word) for word in line.split()] for line in path.read_text().splitlines() if line.strip()]
    if not rows or any(len(row) != 4 for row in rows):
        raise SystemExit(f"{path} is not a step record of OUT and COL")
    return [row[0] for row in rows], [row[1] for row in rows], [row[3] for row in rows]


def finish(figure, axis, path):
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="tools/plots.py")
    parser.add_argument("--runs", default="build/signoff/rowmend/spec", help="folder with BENCH/CORNER run folders")
    parser.add_argument("--doc", default="doc")
    options = parser.parse_args(arguments)
    runs, doc = Path(options.runs), Path(options.doc)

    # TRIM TRANSFER
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    for corner in CORNERS:
        codes, levels = transfer(runs / "trim" / corner / "run.log")
        axis.plot(codes, levels, marker=".", markersize=3, linewidth=0.8, label=corner)
    axis.set_xlabel("signed trim code")
    axis.set_ylabel("dark level at COL (mV)")
    axis.set_title("Trim transfer, one die without mismatch (extracted core)", fontsize=9)
    finish(figure, axis, doc / "trim.png")

    # STEP RESPONSE
    times, out, column = waveform(runs / "step" / "tt" / "step.txt")
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    axis.plot([t * 1e6 for t in times], out, label="OUT", linewidth=1)
    axis.plot([t * 1e6 for t in times], column, label="COL", linewidth=1)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title("Bright row at tt, 0.25 V at COL (extracted core)", fontsize=9)
    finish(figure, axis, doc / "step.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
