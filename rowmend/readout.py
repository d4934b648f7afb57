"""Dark readouts of the whole column, held for the trim search or through the pixel, for the search and its benches."""

import os
import re
import resource
from pathlib import Path

from . import roles, spice

RIG = spice.ROOT / "benches" / "rig"
COLUMN = spice.ROOT / "cells" / "column.spice"
TOP = "xcolumn"
STATIC_RIG = ("supply.spice", "column.spice", "trim_static.spice", "dark_test.spice", "dark_measure.spice")
LOGIC_RIG = ("trim_sequence.spice", "trim_logic.spice", "column.spice", "dark_test.spice", "dark_measure.spice")
PIXEL_RIG = ("supply.spice", "column.spice", "trim_static.spice", "pixel_readout.spice", "dark_measure.spice")
TRIM_PINS = ("trim5", "trim4", "trim3", "trim2", "trim1", "trim0")

INCLUDE = re.compile(r"""(?im)^\s*\.include\s+["']?([^"'\s]+)["']?\s*$""")
SIM_ARGS = re.compile(r'(?im)^(\.model\s.*\bsim_args\s*=\s*\[\s*")([^"]+)(")')


def inlined(path, seen=()):
    """The text of a SPICE file with its .include files spliced in, each resolved against its own folder."""
    path = Path(path).resolve()
    if path in seen:
        raise spice.SpiceError(f"{path} includes itself")
    if not path.exists():
        raise spice.SpiceError(f"{path} is missing")
    text = path.read_text()
    return INCLUDE.sub(lambda match: inlined(path.parent / match[1], (*seen, path)).rstrip("\n"), text)


def linked_cosim(text, folder):
    """Replace $ROOT, and point every d_cosim at a link in the run folder.

    ngspice lowers the case of sim_args, and Icarus then hangs on a path it cannot find, so the
    library is reached through a lower-case link next to the deck.
    """
    text = text.replace("$ROOT", str(spice.ROOT))

    def link(match):
        target = Path(match[2])
        if not target.exists():
            raise spice.SpiceError(f"{target} is missing: build it with make rtl")
        place = Path(folder) / target.name.lower()
        place.unlink(missing_ok=True)
        place.symlink_to(target)
        return f"{match[1]}./{place.name}{match[3]}"

    return SIM_ARGS.sub(link, text)


def device_paths(cells, name, path):
    """(instance path, device) of every kit MOS device under the subcircuit name, placed at path."""
    if name not in cells:
        raise spice.SpiceError(f"no subcircuit {name} is defined for {path}")
    found = [(path, device) for device in roles.devices(cells[name][1])]
    for line in cells[name][1]:
        words = [word for word in line.split() if "=" not in word]
        if words[0][0].lower() == "x" and words[-1].lower() in cells:
            found += device_paths(cells, words[-1].lower(), f"{path}.{words[0].lower()}")
    return found


def probes(netlist_text):
    """{vector name: threshold-shift probe} of every MOS device in the column."""
    cells = roles.subcircuits(netlist_text + "\n" + inlined(COLUMN))
    shifts = {}
    for path, device in device_paths(cells, "column", TOP):
        name = "delvto_" + f"{path}.{device.name}".replace(".", "_")
        shifts[name] = f"@m.{path}.{device.name}.msky130_fd_pr__{device.model}[delvto]"
    if not any(".xcore." in probe for probe in shifts.values()):
        raise spice.SpiceError("the column holds no core devices to probe")
    return shifts


def dark_deck(header, netlist, code, folder, logic=False, shifts=None, pixel=False):
    """A deck that prints offset_mv, OUT minus VREFOUT referred to COL, after the code is set.

    The read holds COL with SEL low, as the trim search reads, or with pixel one dark row is read through the
    pixel with the product's own resets.

    With logic the supply ramps from zero and trim_ctrl shifts the code in first, and the levels of the
    TRIM pins are measured once the load is done.
    """
    if not 0 <= code <= 63:
        raise ValueError(f"{code} is not a six-bit trim code")
    if logic and pixel:
        raise ValueError("a read through the pixel takes its code from the bench, not from the trim register")
    rig = LOGIC_RIG if logic else PIXEL_RIG if pixel else STATIC_RIG
    lines = [f"Rowmend dark readout at code {code}", header.rstrip("\n"), f'.include "{netlist}"']
    lines += [linked_cosim(inlined(RIG / name), folder).rstrip("\n") for name in rig]
    lines += [f".param code={code}"]
    if logic:
        # first read after the load
        lines += [".param t_start={t_trim_read-t_wait}", ".save " + " ".join(f"v({pin})" for pin in TRIM_PINS)]
        lines += [f".meas tran level_{pin} find v({pin}) at={{t_loaded}}" for pin in TRIM_PINS]

    # Batch mode runs the deck's .tran after .control, so the shifts are printed first and a run here would simulate twice.
    lines += [".control", "set num_threads=1"]
    for name, probe in (shifts or {}).items():
        lines += [f"let {name} = {probe}", f"print {name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def loaded_code(found, supply):
    """The code that the TRIM pins hold, from their measured levels. A level off both rails raises."""
    code = 0
    for pin in TRIM_PINS:
        name = f"level_{pin}"
        if name not in found:
            raise spice.SpiceError(f"the read printed no {name}")
        level = found[name]
        if 0.1 * supply < level < 0.9 * supply:
            raise spice.SpiceError(f"{pin.upper()} sits at {level:.3g} V after the load, off both rails")
        code = 2 * code + (level > 0.5 * supply)
    return code


def conditions(header):
    """(temperature, supply) that a header sets."""
    temp = re.findall(r"(?im)^\.temp\s+(\S+)", header)
    vdd = re.findall(r"(?im)^\.param vdd\s*=\s*(\S+)", header)
    if len(temp) != 1 or len(vdd) != 1:
        raise spice.SpiceError(f"the header sets {len(temp)} temperatures and {len(vdd)} supplies, not one of each")
    try:
        return float(temp[0]), float(vdd[0])
    except ValueError:
        raise spice.SpiceError(f"the header sets .temp {temp[0]} and vdd={vdd[0]}, not numbers") from None


class Die:
    """One die of a mismatch sample: every read is a fresh ngspice run under the same header, so every read sees the same draws."""

    def __init__(self, header, netlist, folder, logic=False):
        self.header, self.netlist, self.folder, self.logic = header, Path(netlist), Path(folder), logic
        self.conditions = conditions(header)
        self.shifts = probes(self.netlist.read_text())
        self.first = None
        self.runs = 0
        self.cpu_seconds = []
        self.done = {}

    def read(self, code, temp=None, vdd=None, pixel=False):
        """OUT minus VREFOUT at COL, in mV, at the header's own conditions where none are given.

        The conditions are always written afresh, so that a read at the header's own conditions is the same
        deck as one that names them, and a deck that was already run is not run again.
        """
        temp = self.conditions[0] if temp is None else temp
        vdd = self.conditions[1] if vdd is None else vdd
        header = spice.with_conditions(self.header, temp, vdd)
        deck = dark_deck(header, self.netlist, code, self.folder, self.logic and not pixel, self.shifts, pixel)
        if deck in self.done:
            return self.done[deck]

        self.runs += 1
        name = f"read{self.runs:02d}_code{code}{'_pixel' if pixel else ''}"
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        found = spice.run(deck, self.folder, name)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu_seconds.append(after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime)

        if "offset_mv" not in found:
            raise spice.SpiceError(f"read {self.runs} at code {code} printed no offset_mv")
        if self.logic and not pixel and (loaded := loaded_code(found, vdd)) != code:
            raise spice.SpiceError(f"trim_ctrl holds code {loaded} after shifting in {code} (read {self.runs})")
        self.check_shifts(found)
        self.done[deck] = found["offset_mv"]
        return found["offset_mv"]

    def check_shifts(self, found):
        shifts = {name: found[name] for name in self.shifts if name in found}
        if len(shifts) != len(self.shifts):
            raise spice.SpiceError(f"read {self.runs} printed {len(shifts)} of the {len(self.shifts)} threshold shifts")
        if self.first is None:
            self.first = shifts
        elif moved := [name for name in shifts if shifts[name] != self.first[name]]:
            raise spice.SpiceError(f"the threshold shift of {self.shifts[moved[0]]} differs between the reads of one die "
                                   f"({self.first[moved[0]]:g} then {shifts[moved[0]]:g} V)")


def environment():
    """The header, netlist and folder that signoff gives a command bench."""
    try:
        return Path(os.environ["SIGNOFF_HEADER"]).read_text(), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        raise SystemExit(f"{error.args[0]} is not set: run this through signoff") from None
