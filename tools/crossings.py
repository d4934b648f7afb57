#!/usr/bin/env python3
"""Runs each block's shortest bench once at the corner crossings, outside CI."""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PROJECT = "signoff/rowmend.toml"

# Passives stay typical on the plain crossings.
CROSSINGS = [
    {"name": "ss_0c_1v7", "process": "ss", "vdd": 1.7, "temp": 0},
    {"name": "ff_70c_1v7", "process": "ff", "vdd": 1.7, "temp": 70},
    {"name": "ff_70c_1v7_rc_high", "process": "ff", "vdd": 1.7, "temp": 70, "res": "high", "cap": "high"},
    {"name": "ss_0c_1v7_rc_low", "process": "ss", "vdd": 1.7, "temp": 0, "res": "low", "cap": "low"},
]

# core_op probes the core's devices by instance name, so it keeps the schematic.
BENCHES = [
    ("pixel and column load", "pixel_column", []),
    ("core", "core_op", ["--schematic"]),
    ("trim DAC", "trim", []),
    ("amplifier", "step", []),
    ("amplifier loop", "loop", []),
    ("pixel over frames", "frames", []),
]


def configuration():
    lines = [f"# Written by tools/crossings.py from {PROJECT}, which it includes whole", f'include = "{PROJECT}"', "",
             "# CROSSINGS"]
    for corner in CROSSINGS:
        lines += ["[[corner]]"]
        lines += [f"{key} = {value!r}".replace("'", '"') for key, value in corner.items()]
        lines += [""]
    return "\n".join(lines)


def missing_reason(project, bench):
    """Why a bench cannot run at the crossings, or None."""
    entry = next((entry for entry in project.get("bench", []) if entry.get("name") == bench), None)
    if entry is None:
        return f"{PROJECT} has no bench {bench}"
    if "deck" in entry and not (ROOT / entry["deck"]).is_file():
        return f"its deck {entry['deck']} is missing"
    return None


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="tools/crossings.py")
    parser.add_argument("--out", default="build/crossings", help="folder for the configuration and a run folder a bench")
    parser.add_argument("-j", "--jobs", default="2")
    options = parser.parse_args(arguments)
    out = ROOT / options.out
    out.mkdir(parents=True, exist_ok=True)

    with open(ROOT / PROJECT, "rb") as file:
        project = tomllib.load(file)
    config = ROOT / "build" / "crossings" / "crossings.toml"
    config.parent.mkdir(parents=True, exist_ok=True)
    config.write_text(configuration())
    if subprocess.run(["signoff", "validate", str(config.relative_to(ROOT))], cwd=ROOT).returncode:
        print(f"Error: {config} is not a valid configuration", file=sys.stderr)
        return 2

    # BENCHES
    corners = ",".join(corner["name"] for corner in CROSSINGS)
    outcomes = []
    for block, bench, extra in BENCHES:
        if reason := missing_reason(project, bench):
            outcomes.append((block, bench, "missing", reason))
            continue
        folder = out / bench
        command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corners, "--samples", "0",
                   "--out", str(folder.relative_to(ROOT)), "-j", options.jobs, *extra]
        print(" ".join(command), flush=True)
        with open(out / f"{bench}.log", "w") as log:
            log.write(" ".join(command) + "\n")
            log.flush()
            done = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        text = (out / f"{bench}.log").read_text(errors="replace")
        rows = [line for line in text.splitlines() if line.startswith("row ")]
        missed = [line for line in rows if not re.match(r"row \S+, met\b", line)]
        if done.returncode:
            outcomes.append((block, bench, "failed", f"signoff sim exited {done.returncode}"))
        elif missed:
            outcomes.append((block, bench, "missed", f"{len(missed)} of {len(rows)} rows not met"))
        elif not rows:
            outcomes.append((block, bench, "ran", "no row judges its figures"))
        else:
            outcomes.append((block, bench, "met", f"{len(rows)} rows"))

    # SUMMARY
    lines = [f"{bench}: {state}" + (f" ({reason})" if reason else "") for _, bench, state, reason in outcomes]
    (out / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if all(state in ("met", "ran") for _, _, state, _ in outcomes) else 1


if __name__ == "__main__":
    sys.exit(main())
