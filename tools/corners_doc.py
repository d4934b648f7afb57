#!/usr/bin/env python3
"""Writes doc/corners.md from the run folders of make crossings and make residual-corners."""

import argparse
import re
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "tools")]

import crossings  # noqa: E402
from rowmend import spice  # noqa: E402

# Figures shown for each crossing bench: name as printed, label, unit
FIGURES = {
    "pixel_column": [("col_cap_pf", "COL capacitance", "pF"), ("follower_gain", "follower gain", ""),
                     ("col_signal", "COL at the bright sample", "V")],
    "core_op": [("i_tail_ua_top", "tail current", "uA"), ("gm1_us_top", "gm1", "uS"), ("gm3_gm1_top", "gm3/gm1", ""),
                ("gain_top_db", "open-loop gain, top of the swing", "dB"), ("gain_bottom_db", "open-loop gain, bottom", "dB"),
                ("margin_tail_top", "tail margin", "V"), ("margin_m4_top", "M4 margin, top", "V"),
                ("margin_m2_bottom", "M2 margin, bottom", "V"), ("lsb_na", "DAC unit", "nA")],
    "trim": [("range_up_mv", "range up", "mV"), ("range_down_mv", "range down", "mV"), ("step_mv", "largest step", "mV"),
             ("step_min_mv", "smallest step", "mV")],
    "step": [("gain", "gain", ""), ("settle_us", "settling to 0.1%", "us"),
             ("margin_column", "sink margin at the bright sample", "V")],
    "loop": [("phase_margin_deg", "phase margin", "deg"), ("ugf_dark_mhz", "unity-gain frequency, dark", "MHz")],
    "frames": [("error_pct", "worst read error", "%"), ("lag_pct", "lag", "%"), ("history_pct", "history", "%")],
}
ROW = re.compile(r"^row (\w+), (.+?): (\S+)(?: (\S+))? \((.+?)\) at ([^;]+)")
UNMEASURED = re.compile(r"^row (\w+), (not measured|[^:]*fail[^:]*): (.+)$")
POINT = re.compile(r"^(\w+?)_temp_([-\d.]+)_vdd_([\d.]+)_sample_(\d+)$")
RESIDUAL_CORNERS = ("tt", "ss_hot", "ff_hot")
DIES = 30


class DocError(RuntimeError):
    pass


def read(path):
    if not path.is_file():
        raise DocError(f"{path} is missing")
    return path.read_text(errors="replace")


def rows(log):
    """[(row, status, worst, unit, limit, where)] of the row lines in a signoff sim log."""
    found = []
    for line in log.splitlines():
        if line.startswith("row "):
            if match := ROW.match(line):
                status = match[2].replace(" on the schematic", "")
                found.append((match[1], status, match[3], match[4] or "", match[5], match[6].strip()))
            elif match := UNMEASURED.match(line):
                found.append((match[1], match[2], "none", "", "", match[3].split(";")[0][:160]))
            else:
                raise DocError(f"cannot read the row line {line!r}")
    return found


def source(folder):
    """Which netlists one run point simulated: schematics, or which cells were extracted from their layouts."""
    text = read(folder / "cells.spice")
    extracted = re.findall(r"(?im)^\* (\w+), (extracted by [^\n]+?)\s*$", text)
    if not extracted:
        return "schematic netlists"
    return " and ".join(f"the {cell}'s layout {how}" for cell, how in extracted) + " with the other cells' schematics"


def number(value):
    return "not printed" if value is None else f"{value:.4g}"


# CROSSINGS

def crossing_section(runs):
    summary = read(runs / "summary.txt")
    states = dict(line.split(": ", 1) for line in summary.splitlines() if ": " in line)
    names = [corner["name"] for corner in crossings.CROSSINGS]
    lines = ["## Crossings", "",
             "Every block's shortest bench runs once at each crossing, without mismatch. "
             "The plain crossings keep the passives typical.", "",
             "| crossing | process | VDD | temp | res and cap |", "|---|---|---|---|---|"]
    lines += [f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C | {corner.get('res', 'typical')} |"
              for corner in crossings.CROSSINGS]
    missed = []
    for block, bench, _ in crossings.BENCHES:
        state = states.get(bench)
        if state is None:
            raise DocError(f"{runs / 'summary.txt'} says nothing of the bench {bench}")
        lines += ["", f"### {bench} ({block})", ""]
        if state.startswith("missing"):
            lines += [f"Not run: {state.split('(', 1)[-1].rstrip(')')}."]
            missed.append(f"{bench} was not run ({state})")
            continue
        log = read(runs / f"{bench}.log")
        command = log.splitlines()[0]
        points = {name: runs / bench / "spec" / bench / name for name in names}
        kinds = sorted({source(folder) for folder in points.values()})
        lines += [f"Made by `{command}`, from {'; '.join(kinds)}.", ""]
        values = {}
        for name, folder in points.items():
            text = read(folder / "run.log") + ("\n" + read(folder / "post.log") if (folder / "post.log").exists() else "")
            values[name] = spice.values(text)
        lines += ["| figure | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
        for figure, label, unit in FIGURES.get(bench, []):
            shown = f"{label} ({unit})" if unit else label
            lines += [f"| {shown} | " + " | ".join(number(values[name].get(figure)) for name in names) + " |"]
        judged = rows(log)
        if judged:
            lines += ["", "| row | limit | worst | where | status |", "|---|---|---|---|---|"]
            for row, status, worst, unit, limit, where in judged:
                lines += [f"| {row} | {limit} | {worst} {unit}".rstrip() + f" | {where} | {status} |"]
        else:
            lines += ["", "No row judges this bench's figures yet."]
            missed.append(f"{bench}: no row judges its figures, so nothing was held at the crossings")
        for row, status, worst, unit, limit, where in judged:
            if status.startswith("met"):
                continue
            if limit:
                missed.append(f"{bench}: {row} is {status} at {where} ({f'{worst} {unit}'.strip()}, {limit})")
            else:
                missed.append(f"{bench}: {row} is {status} ({where})")
        if state.startswith("failed"):
            missed.append(f"{bench}: {state}")
    return lines, missed


# RESIDUAL

def residual_section(runs):
    lines = ["## Trimmed residual at the three processes", "",
             "The residual bench runs the trim search at 27 C and 1.8 V and then a dark read at each temperature and "
             f"supply of the row, over {DIES} dies. Each process keeps its corner's passives (high at ss_hot, low at ff_hot). "
             "The mean shows the drift of the nominal offset and the sigma the spread of the dies.", ""]
    table = ["| process | temp | VDD | dies | mean (mV) | sigma (mV) | abs(mean) + 3 sigma (mV) | worst die (mV) |",
             "|---|---|---|---|---|---|---|---|"]
    commands, judged, kinds, spreads = [], [], set(), []
    for corner in RESIDUAL_CORNERS:
        log = read(runs / f"{corner}.log")
        commands.append(log.splitlines()[0])
        judged += [(corner, *row) for row in rows(log)]
        bench = runs / corner / "spec" / "residual"
        if not bench.is_dir():
            raise DocError(f"{bench} is missing")
        found = {}
        for folder in sorted(bench.iterdir()):
            if (match := POINT.match(folder.name)) and match[1] == corner:
                values = spice.values(read(folder / "command.log"))
                if "residual_mv" not in values:
                    raise DocError(f"{folder / 'command.log'} holds no residual_mv")
                found.setdefault((float(match[2]), float(match[3])), []).append(values["residual_mv"])
                kinds.add(source(folder))
        if not found:
            raise DocError(f"{bench} holds no {corner} sample")
        process = corner.split("_")[0]
        for (temp, vdd), residuals in sorted(found.items()):
            if len(residuals) != DIES:
                raise DocError(f"{bench} holds {len(residuals)} dies at {temp:g} C and {vdd:g} V, not {DIES}")
            mean, sigma = statistics.fmean(residuals), statistics.stdev(residuals)
            spreads.append((process, temp, vdd, mean, sigma))
            worst = max(residuals, key=abs)
            table.append(f"| {process} | {temp:g} C | {vdd:g} V | {len(residuals)} | {mean:.3f} | {sigma:.3f} | "
                         f"{abs(mean) + 3 * sigma:.3f} | {worst:.3f} |")
    lines += [f"Made by {', '.join(f'`{command}`' for command in commands)}, from {'; '.join(sorted(kinds))}.",
              "", *table, "",
              "| process | row | limit | worst | where | status |", "|---|---|---|---|---|---|"]
    lines += [f"| {corner.split('_')[0]} | {row} | {limit} | {worst} {unit}".rstrip() + f" | {where} | {status} |"
              for corner, row, status, worst, unit, limit, where in judged]
    lines += ["", drift(spreads)]
    missed = [f"residual at {corner}: {row} is {status} at {where}" for corner, row, status, _, _, _, where in judged
              if not status.startswith("met") and not row.endswith("_stretch")]
    stretched = sorted({corner for corner, row, status, *_ in judged if row.endswith("_stretch") and not status.startswith("met")})
    if stretched:
        lines += ["", f"The stretch row, which gates nothing, is missed at {', '.join(stretched)}."]
    return lines, missed


def drift(spreads):
    """A sentence on how far the mean moves with temperature and supply against the spread of the dies."""
    means = {(process, temp, vdd): mean for process, temp, vdd, mean, _ in spreads}
    temps, vdds = sorted({key[1] for key in means}), sorted({key[2] for key in means})
    if len(temps) < 2 or len(vdds) < 2:
        raise DocError("the residual runs hold fewer than two temperatures or supplies")
    by_temp = [means[(p, temps[-1], v)] - means[(p, temps[0], v)] for p, _, v in means if (p, temps[0], v) in means]
    by_vdd = [means[(p, t, vdds[-1])] - means[(p, t, vdds[0])] for p, t, _ in means if (p, t, vdds[0]) in means]
    sigmas = [sigma for *_, sigma in spreads]
    return (f"From {temps[0]:g} to {temps[-1]:g} C the mean moves by {min(by_temp):+.2f} to {max(by_temp):+.2f} mV, and from "
            f"{vdds[0]:g} to {vdds[-1]:g} V by {min(by_vdd):+.2f} to {max(by_vdd):+.2f} mV, over the three processes. "
            f"The sigma of the dies lies between {min(sigmas):.2f} and {max(sigmas):.2f} mV.")


def document(runs):
    crossing, missed = crossing_section(runs / "crossings")
    residual, residual_missed = residual_section(runs / "residual")
    lines = ["# Corners and crossings", "",
             "This note is generated by `make corners-doc` (tools/corners_doc.py) from the run folders of "
             "`make crossings` and `make residual-corners`. Every figure comes from a transistor-level simulation, "
             "and each table names the command and the netlist that made it. The status columns say met or missed alone, "
             "because signoff adds 'on the schematic' whenever any cell of a bench has no layout.", "",
             *crossing, "", *residual, "", "## Open cases", ""]
    lines += [f"- {line}" for line in missed + residual_missed] or ["Every row was met at the crossings and at the three processes."]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="tools/corners_doc.py")
    parser.add_argument("--runs", default="build/corners", help="folder holding crossings/ and residual/")
    parser.add_argument("--doc", default="doc/corners.md")
    options = parser.parse_args(arguments)
    try:
        text = document(ROOT / options.runs)
    except (DocError, spice.SpiceError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    (ROOT / options.doc).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
