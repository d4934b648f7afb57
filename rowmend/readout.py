"""Dark readouts of the whole column with COL held at VREF, for the trim search and its benches."""

import os
import re
from pathlib import Path

from . import roles, spice

RIG = spice.ROOT / "benches" / "rig"
CORE_PATH = "xcolumn.xamp.xcore"


def probes(netlist_text):
    """The threshold-shift probes of every MOS device in the core, by their instance names."""
    lines = roles.subcircuits(netlist_text).get("core")
    if lines is None:
        raise spice.SpiceError("the netlist holds no core")
    return {device.name: f"@m.{CORE_PATH}.{device.name}.msky130_fd_pr__{device.model}[delvto]" for device in roles.devices(lines[1])}


def dark_deck(header, netlist, code, logic=False, shifts=()):
    """A deck that reads OUT minus VREFOUT, referred to COL, after the code is set (through trim_ctrl where logic is set)."""
    trim = ["rig/trim_logic.spice"] if logic else ["rig/trim_static.spice"]
    lines = [f"* dark readout at code {code}", header, f'.include "{netlist}"']
    lines += [f'.include "{RIG / name}"' for name in ["supplies.spice", *trim, "dark_test.spice", "dark_measure.spice"]]
    lines += [f".param code={code}"]
    if logic:
        lines += [".param t_start={t_loaded}"]
    lines += [".control", "set num_threads=1", "run", *(f"print {probe}" for probe in shifts), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_shifts(found, shifts):
    return {name: found[probe.lower()] for name, probe in shifts.items() if probe.lower() in found}


class Die:
    """One die of a mismatch sample: every read is a fresh ngspice run under the same header, so every read sees the same draws."""

    def __init__(self, header, netlist, folder, logic=False):
        self.header, self.netlist, self.folder, self.logic = header, Path(netlist), Path(folder), logic
        self.shifts = probes(self.netlist.read_text())
        self.first = None
        self.runs = 0

    def read(self, code, temp=None, vdd=None):
        """OUT minus VREFOUT at COL, in mV."""
        deck = dark_deck(spice.with_conditions(self.header, temp, vdd), self.netlist, code, self.logic, self.shifts)
        self.runs += 1
        found = spice.run(deck, self.folder, f"read{self.runs:02d}_code{code}")
        if "offset_mv" not in found:
            raise spice.SpiceError(f"read {self.runs} at code {code} printed no offset_mv")
        shifts = read_shifts(found, self.shifts)
        if len(shifts) != len(self.shifts):
            raise spice.SpiceError(f"read {self.runs} printed {len(shifts)} of the {len(self.shifts)} threshold shifts")
        if self.first is None:
            self.first = shifts
        elif moved := [name for name in shifts if shifts[name] != self.first[name]]:
            raise spice.SpiceError(f"the threshold shift of {moved[0]} differs between the reads of one die "
                                   f"({self.first[moved[0]]:g} then {shifts[moved[0]]:g} V)")
        return found["offset_mv"]


def environment():
    """The header, netlist and folder that signoff gives a command bench."""
    try:
        return Path(os.environ["SIGNOFF_HEADER"]).read_text(), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        raise SystemExit(f"{error.args[0]} is not set: run this through signoff") from None
