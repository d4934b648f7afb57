#!/usr/bin/env python3
"""Writes the results tables of README.md and doc/datasheet.md from the report folders of one sign-off run."""

import argparse
import csv
import dataclasses
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("signoff/rowmend.toml", "signoff/core.toml")
FILES = ("README.md", "doc/datasheet.md")
DESIGN = ("benches", "cells", "layout", "rowmend", "rtl", "signoff")
BLOCKS = ("results", "own results")  # the specification's rows, then the project's own

# SHORT ROW NAMES
# Rows missing here are printed with their about text.
LABELS = {
    "offset_sigma": "offset sigma before trim, 30 dies",
    "trim_range_up": "trim range up",
    "trim_range_down": "trim range down",
    "trim_step": "largest trim step",
    "trim_residual": "trimmed residual, |mean| + 3 sigma of 30 dies, 0 and 70 C, 1.7 and 1.9 V",
    "trim_residual_stretch": "stretch: the same within 1 mV",
    "gain": "gain",
    "settling": "settling of the step to 0.1%",
    "noise": "noise at COL, rms, from .noise",
    "supply_current": "supply current",
    "function_tt": "whole column after the trim search, dark read",
    "function": "whole column, bright and dark row error, of full scale",
    "stability": "phase margin",
    "model_offset": "model against transistors, each die's offset",
    "logic_bench": "trim logic: failed checks in its bench",
    "logic_reset": "trim logic: unknown outputs after reset",
    "logic_setup_slack": "trim logic: setup slack after the flow",
    "logic_hold_slack": "trim logic: hold slack after the flow",
    "logic_route": "trim logic: routing and DRC violations",
    "noise_column_level": "COL at the .noise operating point against the readout",
    "noise_output_level": "OUT at the .noise operating point against its level",
    "loop_output_level_dark": "OUT at the loop bench's dark operating point",
    "loop_output_level_bright": "OUT at the loop bench's bright operating point",
    "column_load": "capacitance on COL",
    "hold_level": "held COL against a dark pixel's COL",
    "dark_readout": "dark read through the pixel against the trim search's read",
    "dark_readout_conditions": "the same at 0 and 70 C, 1.7 and 1.9 V",
    "dark_readout_slot": "the same after a row slot's exposure (3.8 us), with the pixel's own dark signal added back",
    "dark_signal_slot": "the pixel's own dark signal at COL over that exposure beyond 0.8 us",
    "idle_first_row": "first row after an idle column with HOLD high, against the steady rows",
    "idle_first_row_unheld": "the same with HOLD left low while the column is idle",
    "clamp_pull": "the low clamp's pull on COL at a read of 1.05 times full scale",
    "clamp_read_range": "COL's fall in that read",
    "pixel_dark_current": "the pixel's dark current, from the kit's leakage",
    "dark_exposure": "longest exposure whose dark signal stays within 1% of full scale, at 70 C",
    "other_row_drift": "an unselected pixel's PD over a slot of the selected row, beyond its own dark current",
    "other_row_ghost": "an unselected pixel's dark read after a 20x over-exposed row against one after a dark row, of full scale",
    "residual_readout": "residual read through the pixel, |mean| + 3 sigma of 30 dies, 0 and 70 C, 1.7 and 1.9 V",
    "residual_readout_stretch": "stretch: the same within 1 mV",
    "ghost_dark_5x": "dark read after a 5x over-exposed frame against the dark reads before it, of full scale",
    "ghost_bright_5x": "full-scale read after a 5x over-exposed frame against one before it, of full scale",
    "ghost_dark_20x": "dark read after a 20x over-exposed frame, of full scale",
    "ghost_bright_20x": "full-scale read after a 20x over-exposed frame, of full scale",
    "lag": "lag, a dark frame after a full-scale one against the dark frames before, of full scale",
    "history": "history, a full-scale frame after a full-scale one against one after dark frames",
    "amplifier_busy": "the amplifier's hold of a row, on the waveforms",
    "exposure_outside_readout": "light on a frame inside the amplifier's hold of it",
    "frame_reads": "every frame's read against its own light, of full scale",
    "powerup_vref": "peak current from VREF while the supply ramps",
    "powerup_vrefout": "peak current from VREFOUT while the supply ramps",
    "trim_step_dies": "largest trim step, each of 30 dies",
    "trim_range_up_dies": "trim range up, each of 30 dies",
    "trim_range_down_dies": "trim range down, each of 30 dies",
    "gain_fast_low_supply": "gain at ff_hot with a 1.7 V supply",
    "open_loop_gain_bottom": "core alone: open-loop gain at the bottom of the swing",
    "open_loop_gain_bottom_low_supply": "core alone: open-loop gain at the bottom of the swing, ff_hot at 1.7 V",
    "open_loop_gain_top": "core alone: open-loop gain at the top of the swing",
    "open_loop_gain_top_low_supply": "core alone: open-loop gain at the top of the swing, ff_hot at 1.7 V",
}

# BENCHES WITHOUT CELLS
MODEL_BENCHES = {"model"}
LOGIC_SOURCES = {"logic": "RTL in Icarus", "flow": "the stock OpenROAD flow"}

WHERE = re.compile(r"^(\w+)((?: [^\s,]+)*)(?:, (\w+ of \d+ samples))?$")
HEADER = re.compile(r"^\* (\w+)(, extracted by \w+)?$")
STATUS = re.compile(r"^(not measured|measured|met|missed)( on the schematic)?( \(stretch\))?$")


class ResultsError(RuntimeError):
    pass


@dataclasses.dataclass
class Row:
    name: str
    config: str
    bench: str
    about: str
    unit: str
    low: float | None
    high: float | None
    corners: list
    locked: bool
    stretch: bool

    @property
    def label(self):
        text = LABELS.get(self.name, self.about or self.name)
        return f"{text} ({self.unit})" if self.unit else text

    @property
    def limit(self):
        if self.low is not None and self.high is not None:
            if self.low == self.high:
                return f"{self.low:g}"
            if self.low == -self.high:
                return f"within {self.high:g}"
            return f"{self.low:g} to {self.high:g}"
        if self.high is not None:
            return f"at most {self.high:g}"
        if self.low is not None:
            return f"at least {self.low:g}"
        return "none"

    @property
    def printed(self):
        """A stretch row without a limit, which signoff measures and prints only."""
        return self.stretch and self.low is None and self.high is None

    def margin(self, value):
        bounds = [value - self.low] if self.low is not None else []
        if self.high is not None:
            bounds.append(self.high - value)
        return min(bounds, default=0.0)


@dataclasses.dataclass
class Figure:
    value: float
    corner: str
    condition: str


@dataclasses.dataclass
class Run:
    name: str
    config: str
    folder: Path
    report: dict
    values: dict
    statuses: dict
    items: dict


# CONFIGURATIONS
def load_config(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ResultsError(f"{path} cannot be read: {error}") from None
    try:
        config = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ResultsError(f"{path} is not TOML: {error}") from None
    return config


def config_rows(path):
    """(name, corner names, rows) of a configuration and the files it includes, in their order.

    A row with samples runs at the typical corners unless it names its own, as in signoff.
    """
    config = load_config(path)
    name = config.get("name", Path(path).name.removesuffix(".toml"))
    included = config.get("include", [])
    parts = [(load_config(ROOT / part), part.endswith(".limits.toml"))
             for part in ([included] if isinstance(included, str) else included)]
    parts.append((config, False))
    every = [corner for part, _ in parts for corner in part.get("corner", [])]
    corners = [corner["name"] for corner in every]
    typical = [corner["name"] for corner in every if corner.get("process") == "tt"]
    if not typical:
        raise ResultsError(f"{path} and its includes name no typical corner")
    rows = []
    for part, locked in parts:
        for entry in part.get("spec", []):
            figure = entry.get("figure", "")
            if "." not in figure:
                raise ResultsError(f"{path}: row {entry.get('name')} has no figure BENCH.NAME")
            runs_at = entry.get("corners", typical if entry.get("samples") else corners)
            rows.append(Row(name=entry["name"], config=name, bench=figure.split(".")[0], about=entry.get("about", ""),
                            unit=entry.get("unit", ""), low=entry.get("min"), high=entry.get("max"), corners=runs_at,
                            locked=locked, stretch=entry.get("stretch", False)))
    return name, corners, rows


# REPORT FOLDERS
def read_run(name, folder, config=None):
    folder, config = Path(folder), config or f"signoff/{name}.toml"
    path = folder / "report.json"
    if not path.exists():
        raise ResultsError(f"{path} is missing: run signoff run {config} first")
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
        report["verdict"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ResultsError(f"{path} is not a sign-off report with a spec check ({error})") from None
    if report.get("name") != name:
        raise ResultsError(f"{path} is the report of {report.get('name')!r}, not of {name}")
    return Run(name, config, folder, report, read_values(folder / "spec" / "values.csv"),
               read_statuses(folder / "spec" / "table.md"), {item["name"]: item for item in items})


def read_values(path):
    """{row: [Figure]} from spec/values.csv."""
    if not path.exists():
        raise ResultsError(f"{path} is missing")
    found = {}
    with open(path, newline="") as stream:
        table = csv.reader(stream)
        if next(table, None) != ["row", "where", "value", "unit", "netlist"]:
            raise ResultsError(f"{path} does not begin with the header row,where,value,unit,netlist")
        for number, line in enumerate(table, 2):
            if len(line) != 5:
                raise ResultsError(f"{path}:{number} has {len(line)} fields, not 5")
            try:
                value = float(line[2])
            except ValueError:
                raise ResultsError(f"{path}:{number} has the value {line[2]!r}, not a number") from None
            if not math.isfinite(value):
                raise ResultsError(f"{path}:{number} has the value {line[2]}")
            corner, condition = parse_where(line[1], f"{path}:{number}")
            found.setdefault(line[0], []).append(Figure(value, corner, condition))
    return found


def parse_where(text, place):
    """(corner, condition) of a figure's place, such as 'tt temp=70 vdd=1.9, 3sigma of 30 samples'."""
    match = WHERE.match(text)
    if not match:
        raise ResultsError(f"{place}: cannot read the place {text!r}")
    words, parts = match[2].split(), []
    while words:
        word = words.pop(0)
        if word == "sample" and words and words[0].isdigit():
            parts.append(f"die {words.pop(0)}")
        elif re.fullmatch(r"temp=[-\d.]+", word):
            parts.append(f"{word[5:]} C")
        elif re.fullmatch(r"vdd=[\d.]+", word):
            parts.append(f"{word[4:]} V")
        elif exposure := re.fullmatch(r"t_exposure=([\d.]+)u", word):
            parts.append(f"exposure {exposure[1]} us")
        elif re.fullmatch(r"\w+=\S+", word):
            parts.append(word.replace("=", " "))
        else:
            raise ResultsError(f"{place}: cannot read {word!r} in the place {text!r}")
    return match[1], ", ".join(parts)


def read_statuses(path):
    """{row's about text: status words} from spec/table.md."""
    if not path.exists():
        raise ResultsError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("| Row | Limit | Worst |"):
        raise ResultsError(f"{path} does not begin with the header of a spec table")
    found = {}
    for number, line in enumerate(lines[2:], 3):
        cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8 or not STATUS.match(cells[7]):
            raise ResultsError(f"{path}:{number} is not a row of eight cells ending in a status")
        found[cells[0]] = cells[7]
    return found


# FIGURES
def worst(row, figures):
    """The figure nearest to or furthest past the row's limit, or the largest in magnitude of a row without
    one; the first one on a tie."""
    if not figures:
        raise ResultsError(f"row {row.name} has no figure to pick from")
    if row.printed:
        return max(figures, key=lambda figure: abs(figure.value))
    return min(figures, key=lambda figure: row.margin(figure.value))


def number(value):
    return f"{value:.4g}".replace("e-0", "e-").replace("e+0", "e")


def corner_cells(row, run, corners):
    """One cell a corner: the row's worst figure there, with its condition, or a dash where the row does not run."""
    figures = run.values.get(row.name, [])
    if stray := sorted({figure.corner for figure in figures} - set(row.corners)):
        raise ResultsError(f"{run.folder}: row {row.name} has figures at {', '.join(stray)}, "
                           f"which its configuration does not name")
    cells = []
    for corner in corners:
        if corner not in row.corners:
            cells.append("–")
            continue
        here = [figure for figure in figures if figure.corner == corner]
        if not here:
            if figures:
                raise ResultsError(f"{run.folder}: row {row.name} has no figure at {corner} in spec/values.csv")
            cells.append("not measured")
            continue
        pick = worst(row, here)
        cells.append(number(pick.value) + (f" ({pick.condition})" if pick.condition else ""))
    return cells


def status(row, run):
    """(status words, pending reason) of a row, from the run's table and its spec items."""
    words = run.statuses.get(row.about or row.name)
    if words is None:
        raise ResultsError(f"{run.folder}/spec/table.md has no row {row.name}: the run and "
                           f"{run.config} differ, so rerun sign-off on this checkout")
    item = run.items.get(row.name)
    if item is None and not row.stretch:
        raise ResultsError(f"{run.folder}/report.json has no spec item {row.name}")
    pending = (item or {}).get("pending", "")
    base = STATUS.match(words)[1]
    measured = bool(run.values.get(row.name))
    if base == "not measured":
        if measured:
            raise ResultsError(f"{run.folder}: row {row.name} is not measured, yet spec/values.csv holds its figures")
        if not pending:
            raise ResultsError(f"{run.folder}: row {row.name} has no figure and is not pending")
        return "pending, not measured", pending
    if not measured:
        raise ResultsError(f"{run.folder}: row {row.name} is {words}, yet spec/values.csv holds no figure of it")
    if row.printed:
        return "printed, gates nothing", ""
    if row.stretch:
        return f"{base} (stretch, gates nothing)", ""
    return (f"{base}, pending", pending) if pending else (base, "")


def source(run, row):
    """Where a row's figures come from, by the cells that its bench's runs simulated."""
    if row.bench in LOGIC_SOURCES:
        return LOGIC_SOURCES[row.bench]
    label = cells_source(run.folder / "spec" / row.bench)
    return f"model against the {label}" if row.bench in MODEL_BENCHES else label


def cells_source(bench_folder):
    """'extracted core with schematic cells', 'extracted core' or 'schematic', from the runs' cells.spice."""
    labels = set()
    for path in sorted(Path(bench_folder).glob("*/cells.spice")):
        extracted, schematic = [], []
        for line in path.read_text().splitlines()[1:]:
            if match := HEADER.match(line):
                (extracted if match[2] else schematic).append(match[1])
        if not extracted and not schematic:
            raise ResultsError(f"{path} names no cell")
        label = "schematic"
        if extracted:
            label = f"extracted {' and '.join(extracted)}" + (" with schematic cells" if schematic else "")
        labels.add(label)
    if not labels:
        raise ResultsError(f"{bench_folder} holds no run with a cells.spice")
    if len(labels) > 1:
        raise ResultsError(f"the runs under {bench_folder} simulated different netlists: {', '.join(sorted(labels))}")
    return labels.pop()


# THE RUN'S NAME
def git(folder, *words):
    done = subprocess.run(["git", "-C", str(folder), *words], capture_output=True, text=True)
    if done.returncode:
        raise ResultsError(f"git {' '.join(words)} failed in {folder}: {done.stderr.strip()}; pass --run-name")
    return done.stdout.rstrip("\n")


def commit_of(runs):
    """The commit that every run was made at, read from git where the runs were made."""
    names = set()
    for run in runs:
        top = Path(git(run.folder, "rev-parse", "--show-toplevel"))
        commit = git(top, "rev-parse", "--short", "HEAD")
        tracked = set(git(top, "ls-files").splitlines())
        changed = []
        for path, digest in sorted(run.report.get("inputs", {}).items()):
            path = os.path.normpath(path)
            if path not in tracked:
                continue
            if hashlib.sha256((top / path).read_bytes()).hexdigest() != digest:
                raise ResultsError(f"{path} has changed since the {run.name} run, so the checkout does not name "
                                   f"the run; pass --run-name or rerun")
            if git(top, "status", "--porcelain", "--", path):
                changed.append(path)
        name = f"commit {commit}" + (f" with uncommitted changes to {', '.join(changed)}" if changed else "")
        # The report hashes only the decks, cells and built views, so any other change in the design's folders is named.
        if others := sorted({line[3:] for line in git(top, "status", "--porcelain", "--", *DESIGN).splitlines()} - set(changed)):
            name += f" (the checkout also differs from it in {', '.join(others)})"
        names.add(name)
    if len(names) != 1:
        raise ResultsError(f"the runs were made at different commits ({'; '.join(sorted(names))}); pass --run-name")
    return names.pop()


def command(run):
    words = f"signoff run {run.config}"
    out = Path(os.path.relpath(run.folder.resolve(), ROOT))
    return words if out == Path("build/signoff") / run.name else f"{words} --out {out}"


def run_line(runs, run_name):
    made = " and ".join(f"`{command(run)}` (SIGNOFF {run.report['verdict']})" for run in runs)
    return f"Made at {run_name} by {made}."


# TABLES
def table(rows, runs, corners):
    """The table's lines, with a run column where its rows come from more than one run, and the pending reasons."""
    several = len({row.config for row in rows}) > 1
    heads = ["row", "limit", *corners, "status", "from", *(["run"] if several else [])]
    lines = ["| " + " | ".join(heads) + " |", "|---" * len(heads) + "|"]
    reasons = []
    for row in rows:
        run = runs[row.config]
        words, pending = status(row, run)
        from_text = source(run, row) if run.values.get(row.name) else "no run yet"
        cells = [row.label.replace("|", r"\|"), row.limit, *corner_cells(row, run, corners), words, from_text]
        lines.append("| " + " | ".join(cells + ([row.config] if several else [])) + " |")
        if pending:
            reasons.append(f"- {row.name}: {pending.rstrip('.')}.")
    return lines, reasons


def blocks(configs, folders, run_name=None):
    """{block name: text} of the two results blocks."""
    loaded = [config_rows(ROOT / config) for config in configs]
    runs = {name: read_run(name, folders[name], config) for (name, _, _), config in zip(loaded, configs)}
    corners = []
    for _, names, _ in loaded:
        corners += [name for name in names if name not in corners]
    rows = [row for _, _, found in loaded for row in found]
    for name, run in runs.items():
        known = {row.name for row in rows if row.config == name}
        if stray := sorted(set(run.values) - known):
            raise ResultsError(f"{run.folder} holds rows that {run.config} does not name: {', '.join(stray)}")
    run_name = run_name or commit_of(runs.values())
    note = ("The figure at each corner is the row's worst there, with its condition where the row sweeps any. "
            "A dash marks a corner that the row does not run at. Every figure is from a transistor-level "
            "simulation unless its source says model.")
    texts = {}
    for block, chosen in zip(BLOCKS, ([row for row in rows if row.locked], [row for row in rows if not row.locked])):
        lines, reasons = table(chosen, runs, corners)
        used = [run for name, run in runs.items() if any(row.config == name for row in chosen)]
        body = [run_line(used, run_name), "", *lines]
        if reasons:
            body += ["", "Pending rows (signoff/pending):", "", *reasons]
        if block == BLOCKS[0]:
            body += ["", note]
        texts[block] = "\n".join(body)
    return texts


def replace(text, block, body, path):
    start, end = f"<!-- {block}: written by tools/results.py -->", f"<!-- end of {block} -->"
    if text.count(start) != 1 or text.count(end) != 1 or text.index(start) > text.index(end):
        raise ResultsError(f"{path} must hold the lines {start} and {end} once each, in that order")
    head, rest = text.split(start)
    _, tail = rest.split(end)
    return f"{head}{start}\n{body}\n{end}{tail}"


def write(texts, paths):
    updated = {}
    for path in paths:
        path = Path(path)
        if not path.exists():
            raise ResultsError(f"{path} is missing")
        text = path.read_text()
        for block, body in texts.items():
            text = replace(text, block, body, path)
        updated[path] = text
    for path, text in updated.items():
        path.write_text(text)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="tools/results.py", description=__doc__)
    parser.add_argument("--runs", default="build/signoff", help="folder holding one report folder a configuration")
    parser.add_argument("--rowmend", help="the rowmend run's folder, in place of RUNS/rowmend")
    parser.add_argument("--core", help="the core run's folder, in place of RUNS/core")
    parser.add_argument("--run-name", help="where the run was made, such as 'commit 1bf57a9 on a clean clone', in place of reading git")
    parser.add_argument("--configs", nargs="+", default=list(CONFIGS))
    parser.add_argument("--files", nargs="+", default=list(FILES), help="files whose results blocks are rewritten")
    options = parser.parse_args(arguments)
    try:
        names = [config_rows(ROOT / config)[0] for config in options.configs]
        given = {"rowmend": options.rowmend, "core": options.core}
        folders = {name: Path(given.get(name) or Path(options.runs) / name) for name in names}
        write(blocks(options.configs, folders, options.run_name), options.files)
    except ResultsError as error:
        print(f"tools/results.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
