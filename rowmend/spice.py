"""Runs ngspice decks for the command benches and reads what they print."""

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUE = re.compile(r"^\s*(@?[A-Za-z_][\w.\[\]@:]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|,|$)")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such vector|could not find a valid modelname|unable to open|"
                   r"message:.*(failed to|cannot open|mismatched)", re.I)


class SpiceError(RuntimeError):
    pass


def values(text):
    """{name in lower case: last value} of the lines 'name = number' in a log. A measure that failed raises."""
    if failed := re.findall(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", text):
        raise SpiceError(f"the measure {' '.join(filter(None, failed[0]))} failed")
    if failed := re.findall(r"(?im)^\s*([A-Za-z_]\w*)\s*=\s*failed\b", text):
        raise SpiceError(f"the measure {failed[0]} failed")
    found = {}
    for line in text.split("\n"):
        if match := VALUE.match(line):
            found[match[1].lower()] = float(match[2])
    return found


def run(deck, folder, name="run", seconds=600):
    """Write the deck into the folder, run ngspice on it, and return its values. Any error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=seconds,
                              env=os.environ | {"OPENBLAS_NUM_THREADS": "1"})
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran past {seconds} s on {path}") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if errors := [line.strip() for line in log.split("\n") if ERROR.search(line)]:
        raise SpiceError(f"ngspice failed on {path}: {errors[0]}")
    if done.returncode:
        raise SpiceError(f"ngspice exited {done.returncode} on {path}")
    found = values(log)
    for key, value in found.items():
        if not math.isfinite(value):
            raise SpiceError(f"{key} is {value} in {path}")
    return found


def with_conditions(header, temp=None, vdd=None):
    """The signoff header with its temperature and supply replaced, keeping its models and seed."""
    if temp is not None:
        header, count = re.subn(r"(?im)^\.temp\s+\S+", f".temp {temp:g}", header)
        if count != 1:
            raise SpiceError(f"the header holds {count} .temp lines, not one")
    if vdd is not None:
        header, count = re.subn(r"(?im)^\.param vdd\s*=\s*\S+", f".param vdd={vdd:g}", header)
        if count != 1:
            raise SpiceError(f"the header holds {count} .param vdd lines, not one")
    return header
