"""The nominal die's trimmed dark level over temperature and supply, split by its sources from block runs."""

import argparse
import json
import math
import sys
from pathlib import Path

from . import mismatch, model, readout, roles, spice, trim

SEARCH = model.SEARCH
RESIDUAL_CONDITIONS = model.RESIDUAL_CONDITIONS
CONDITIONS = ((0.0, 1.7), (0.0, 1.9), (27.0, 1.7), SEARCH, (27.0, 1.9), (70.0, 1.7), (70.0, 1.9))
CORE_PATH = "xcolumn.xamp.xcore"

# A threshold this far up turns a fixed unit off as if its gate were tied to VSS (V)
UNIT_OFF = 1.0

# The same shift keeps Q on VREFOUT through the read: the nfet to the diode node stays off and the pfet to
# VREFOUT stays on with its gate at VDD (V)
SWITCH_FROZEN = 1.0
NET_PATH = "xcolumn.xamp.xnet"

# Signed trim level for the step at each condition, read up and down from code 0
STEP_LEVEL = 4

# Offset sigma before trim at COL, the offset row's 30 dies at tt on the extracted core (mV)
OFFSET_SIGMA_MV = 2.05

# The parts must sum to the held read within this (mV at COL)
SUM_ERROR_MV = 0.02

PARTS = {
    "asymmetry": "drain-voltage asymmetry of the pair and mirror",
    "fixed": "fixed units' cancellation",
    "cc": "CC's charge from the diode node",
    "code": "trim code's level",
    "sx": "SX's charge on X",
    "so": "OUT against VREFOUT when SX opens",
    "gain": "core's offset in the column against the core alone",
    "remainder": "remainder",
}


class DriftError(RuntimeError):
    pass


def finite(found, names, what):
    if not isinstance(found, dict):
        raise DriftError(f"the {what} must be a table of named values")
    if missing := [name for name in names if name not in found]:
        raise DriftError(f"the {what} gave no {', '.join(missing)}")
    for name in names:
        value = found[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DriftError(f"{name} is {value!r} in the {what}, not a finite number")
    return [float(found[name]) for name in names]


# SPLIT

def split(measured):
    """{part: mV at COL} of one condition's held read, from the figures of its block runs.

    X holds its charge from the moment SX opens, so the held read is k_charge (vos_read - x_step) + out_step/4,
    with k_charge near (Cs + Cf + Cp)/(4 Cf). x_step_mv is X's step when SX opens, out_step_mv is OUT against
    VREFOUT at that moment, and vos_read_mv is X against VREF at the read, the core's offset in the column. The
    core alone, OUT servoed to its dark level, gives the offset INN - INP with the fixed units off at code 0
    (vos_bare_mv), with them on at code 0 (vos_zero_mv) and at the trimmed code (vos_code_mv), and those split
    vos_read. CC adds its charge to X after SX opens, so its part is the held read less the same read with Q
    kept on VREFOUT (held_frozen_mv), and the charge balance is taken on that read, whose X at the read is
    vos_read_frozen_mv. The remainder is what the balance leaves.
    """
    held, frozen, factor, bare, zero, code, x_step, out_step, read = finite(
        measured, ("held_mv", "held_frozen_mv", "k_charge", "vos_bare_mv", "vos_zero_mv", "vos_code_mv", "x_step_mv",
                   "out_step_mv", "vos_read_frozen_mv"), "condition's figures")
    if not factor > 0:
        raise DriftError(f"k_charge must be positive, not {factor:g}")
    parts = {"asymmetry": factor * bare, "fixed": factor * (zero - bare), "code": factor * (code - zero),
             "cc": held - frozen, "sx": -factor * x_step, "so": out_step / 4, "gain": factor * (read - code)}
    parts["remainder"] = held - sum(parts.values())
    return parts


def charge_factor(up, down):
    """k_charge from the two held reads with the pair stepped: the change of the read against that of X's charge."""
    names = ("offset_mv", "x_step_mv", "out_step_mv", "vos_read_mv")
    high = dict(zip(names, finite(up, names, "stepped read")))
    low = dict(zip(names, finite(down, names, "stepped read")))
    moved = (high["vos_read_mv"] - high["x_step_mv"]) - (low["vos_read_mv"] - low["x_step_mv"])
    if moved == 0:
        raise DriftError("the pair step did not move X, so the read's charge factor is unknown")
    return (high["offset_mv"] - low["offset_mv"] - (high["out_step_mv"] - low["out_step_mv"]) / 4) / moved


def drain_estimate(operating):
    """(pair, mirror) shares of the bare core's input offset in mV, from the drain voltages and output conductances.

    With OUT held, M2 carries gds_pair (Vds2 - Vds1) more than M1 and M4 gds_mirror (Vsd4 - Vsd3) more than M3,
    so INN - INP = (gds_mirror (Vsd4 - Vsd3) - gds_pair (Vds2 - Vds1)) / gm1 to first order.
    """
    gm1, pair, mirror, vds1, vds2, vsd3, vsd4 = finite(
        operating, ("gm1_us", "gds_pair_us", "gds_mirror_us", "vds1", "vds2", "vsd3", "vsd4"), "core's operating point")
    if not gm1 > 0:
        raise DriftError(f"gm1 must be positive, not {gm1:g} uS")
    return -pair * (vds2 - vds1) / gm1 * 1e3, mirror * (vsd4 - vsd3) / gm1 * 1e3


def spread(records, offset_sigma_mv=OFFSET_SIGMA_MV):
    """{(temp, vdd): (mean, sigma, |mean| + 3 sigma)} in mV, estimated for 30 trimmed dies from the nominal die.

    The dies' quantization averages out, so the mean is the nominal die's move from its trimmed level at the
    search's conditions. Each die keeps its quantization, uniform over a step, and its offset drifts by
    offset (k_off(T, V)/k_off(search) - step(T, V)/step(search)), because its code cancels the offset there.
    """
    found = {}
    for record in records:
        temp, vdd, held, k_off, step = finite(record, ("temp", "vdd", "held_mv", "k_off", "step_mv"), "condition's record")
        if not k_off > 0 or not step > 0:
            raise DriftError(f"k_off {k_off:g} and the step {step:g} mV at {temp:g} C, {vdd:g} V must be positive")
        found[(temp, vdd)] = (held, k_off, step)
    if SEARCH not in found:
        raise DriftError("the records hold no condition of the search, 27 C and 1.8 V")
    held_search, k_search, step_search = found[SEARCH]
    result = {}
    for condition, (held, k_off, step) in found.items():
        mean = held - held_search
        sigma = math.hypot(step_search / math.sqrt(12), offset_sigma_mv * (k_off / k_search - step / step_search))
        result[condition] = (mean, sigma, abs(mean) + 3 * sigma)
    return result


def tag(condition):
    temp, vdd = condition
    return f"{temp:g}c_{vdd:g}".replace(".", "v")


# DEVICES

def fixed_units(netlist_text):
    """The core's fixed DAC units, nfets gated by VBN between the diode node and VSS. A core may have none."""
    members = roles.roles(netlist_text)
    diode = members["load_diode"][0].gate
    cells = roles.subcircuits(netlist_text)
    return [device for device in roles.devices(cells["core"][1])
            if device.model.startswith("nfet_") and device.gate == "vbn" and {device.drain, device.source} == {diode, "vss"}]


def units_off(units, path):
    return [f"alter {mismatch.probe(device, 'delvto', path)} = {UNIT_OFF:g}" for device in units]


# DECKS

def held_deck(header, netlist, code, members=None, step=0.0, units=(), frozen=False):
    """The trim search's read (HOLD high, SEL low) at a code, with X and OUT sampled while SO still holds OUT.

    frozen keeps CC's node Q on VREFOUT, so that CC takes no charge from the diode node.
    """
    lines = [f"Rowmend drift: held read at code {code}", header.rstrip("\n"), f'.include "{netlist}"']
    lines += [readout.inlined(readout.RIG / name).rstrip("\n") for name in readout.STATIC_RIG]
    lines += [f".param code={code}",
              ".save v(xcolumn.xamp.x) v(xcolumn.col) v(vref)",
              ".meas tran x_open find v(xcolumn.xamp.x) at={t_x-10n}",
              ".meas tran x_released find v(xcolumn.xamp.x) at={t_o-10n}",
              ".meas tran out_released find v(out) at={t_o-10n}",
              ".meas tran reference_released find v(vrefout) at={t_o-10n}",
              ".meas tran x_read avg v(xcolumn.xamp.x) from={t_read} to={t_end}",
              ".meas tran vref_read avg v(vref) from={t_read} to={t_end}",
              ".meas tran col_open find v(xcolumn.col) at={t_x-10n}",
              ".meas tran col_read avg v(xcolumn.col) from={t_read} to={t_end}",
              ".meas tran x_step_mv param='(x_released-x_open)*1000'",
              ".meas tran out_step_mv param='(out_released-reference_released)*1000'",
              ".meas tran vos_read_mv param='(x_read-vref_read)*1000'",
              ".meas tran col_move_mv param='(col_read-col_open)*1000'",
              ".control", "set num_threads=1"]
    if step:
        lines += mismatch.pair_step(members, step, CORE_PATH)
    lines += units_off(units, CORE_PATH)
    if frozen:
        lines += [f"alter @m.{NET_PATH}.xqd.msky130_fd_pr__nfet_01v8[delvto] = {SWITCH_FROZEN:g}",
                  f"alter @m.{NET_PATH}.xqo.msky130_fd_pr__pfet_01v8[delvto] = {SWITCH_FROZEN:g}"]
    lines += ["run", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def core_deck(header, netlist, members, units, level):
    """The core alone, INN servoed to hold OUT at the dark level: its offset at the code's signed level, at +-STEP_LEVEL,
    at code 0, and at code 0 with the fixed units off, where the drain voltages and conductances are printed."""
    lines = ["Rowmend drift: core at the dark level", header.rstrip("\n"), f'.include "{netlist}"',
             readout.inlined(readout.RIG / "core_open_loop.spice").rstrip("\n"),
             ".control", "set num_threads=1", "alter vtarget dc = $&out_dark"]
    for name, value in (("code", level), ("up", STEP_LEVEL), ("down", -STEP_LEVEL), ("zero", 0)):
        lines += [f"alter vcode dc = {value}", "op", f"let vos_{name}_mv = (v(inn) - v(inp))*1e3",
                  f'echo "vos_{name}_mv = $&vos_{name}_mv"']
    lines += units_off(units, "xcore")
    lines += ["op", "let vos_bare_mv = (v(inn) - v(inp))*1e3", 'echo "vos_bare_mv = $&vos_bare_mv"']

    # BARE CORE OPERATING POINT
    # An extraction may write either diffusion first, so the drain voltages are taken as magnitudes.
    def total(role, quantity):
        return " + ".join(mismatch.probe(device, quantity, "xcore") for device in members[role])

    first = {role: members[role][0] for role in roles.ROLES}
    lines += [f"let gm1_us = ({total('pair_inp', 'gm')})*1e6",
              f"let gds_pair_us = ({total('pair_inp', 'gds')} + {total('pair_inn', 'gds')})*0.5e6",
              f"let gds_mirror_us = ({total('load_diode', 'gds')} + {total('load_out', 'gds')})*0.5e6"]
    for name, role in (("vds1", "pair_inp"), ("vds2", "pair_inn"), ("vsd3", "load_diode"), ("vsd4", "load_out")):
        lines += [f"let {name} = abs({mismatch.probe(first[role], 'vds', 'xcore')})"]
    lines += [f'echo "{name} = $&{name}"' for name in CORE_FIGURES[5:]]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


CORE_FIGURES = ("vos_code_mv", "vos_up_mv", "vos_down_mv", "vos_zero_mv", "vos_bare_mv",
                "gm1_us", "gds_pair_us", "gds_mirror_us", "vds1", "vds2", "vsd3", "vsd4")


# RUNS

class Column:
    """The nominal die's column under one header, read at any temperature and supply."""

    def __init__(self, header, netlist, folder):
        self.header = model.nominal(header)
        self.netlist, self.folder = Path(netlist), Path(folder)
        text = self.netlist.read_text()
        self.members = roles.roles(text)
        self.units = fixed_units(text)
        self.runs = 0
        self.done = {}

    def run(self, deck, name):
        if deck not in self.done:
            self.runs += 1
            self.done[deck] = spice.run(deck, self.folder, f"{self.runs:03d}_{name}")
        return self.done[deck]

    def at(self, condition):
        return spice.with_conditions(self.header, *condition)

    def held(self, code, condition, step=0.0, frozen=False):
        deck = held_deck(self.at(condition), self.netlist, code, self.members, step, frozen=frozen)
        variant = "_up" if step > 0 else "_down" if step < 0 else "_frozen" if frozen else ""
        found = self.run(deck, f"held_{tag(condition)}_code{code}{variant}")
        names = ("offset_mv", "x_step_mv", "out_step_mv", "vos_read_mv", "col_move_mv")
        return dict(zip(names, model.need(found, names, "held read")))

    def search(self):
        code, _, _ = trim.search(lambda code: self.held(code, SEARCH)["offset_mv"])
        return code

    def core(self, code, condition):
        deck = core_deck(self.at(condition), self.netlist, self.members, self.units, trim.signed_level(code))
        return dict(zip(CORE_FIGURES, model.need(self.run(deck, f"core_{tag(condition)}"), CORE_FIGURES, "core run")))

    def pixel(self, code, condition):
        return model.readout_term(self.header, self.netlist, self.folder, *condition, tag=f"_{tag(condition)}", code=code)

    def condition(self, code, condition, pixel=True):
        held = self.held(code, condition)
        frozen = self.held(code, condition, frozen=True)
        up = self.held(code, condition, mismatch.STEP)
        down = self.held(code, condition, -mismatch.STEP)
        core = self.core(code, condition)
        k_off = mismatch.offset_factor(up["offset_mv"], down["offset_mv"])
        measured = {"held_mv": held["offset_mv"], "held_frozen_mv": frozen["offset_mv"], "vos_read_frozen_mv": frozen["vos_read_mv"],
                    "k_charge": charge_factor(up, down), "k_off": k_off,
                    **{name: held[name] for name in ("x_step_mv", "out_step_mv", "vos_read_mv", "col_move_mv")}, **core}
        pair, mirror = drain_estimate(core)
        steps = (core["vos_up_mv"] - core["vos_zero_mv"], core["vos_zero_mv"] - core["vos_down_mv"])
        if not min(steps) > 0:
            raise DriftError(f"the trim moves the core's offset by {steps[0]:g} and {steps[1]:g} mV over {STEP_LEVEL} "
                             f"steps up and down at {tag(condition)}, which must both be positive")
        record = {"temp": condition[0], "vdd": condition[1], "held_mv": held["offset_mv"], "k_off": k_off,
                  "step_mv": k_off * sum(steps) / (2 * STEP_LEVEL), "measured": measured, "parts": split(measured),
                  "pair_estimate_mv": measured["k_charge"] * pair, "mirror_estimate_mv": measured["k_charge"] * mirror}
        if pixel:
            record["pixel_mv"] = self.pixel(code, condition)
        return record


def drift(column, conditions=CONDITIONS, pixel=True):
    """The search's code, one record a condition, and the spread estimated for 30 dies."""
    code = column.search()
    records = [column.condition(code, condition, pixel) for condition in conditions]
    estimate = spread(records)
    for record in records:
        record["mean_mv"], record["sigma_mv"], record["measure_mv"] = estimate[(record["temp"], record["vdd"])]
    return {"code": code, "signed_level": trim.signed_level(code), "conditions": records}


def checked(result):
    """The result, once every condition's parts sum to its held read within SUM_ERROR_MV."""
    for record in result["conditions"]:
        if abs(record["parts"]["remainder"]) > SUM_ERROR_MV:
            raise DriftError(f"the parts at {tag((record['temp'], record['vdd']))} miss the held read by "
                             f"{record['parts']['remainder']:.3f} mV, more than {SUM_ERROR_MV:g} mV")
    return result


# RECORD

def load(path):
    """The result that the bench wrote, every condition's parts checked against its figures."""
    path = Path(path)
    if not path.is_file():
        raise DriftError(f"{path} is missing")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DriftError(f"{path} is not JSON: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("conditions"), list) or not data["conditions"]:
        raise DriftError(f"{path} holds no conditions")
    if isinstance(data.get("code"), bool) or not isinstance(data.get("code"), int):
        raise DriftError(f"{path} holds no trim code")
    try:
        for record in data["conditions"]:
            finite(record, ("temp", "vdd", "held_mv", "pixel_mv", "pair_estimate_mv", "mirror_estimate_mv", "mean_mv",
                            "sigma_mv", "measure_mv"), "condition's record")
            parts = split(record.get("measured"))
            if not isinstance(record.get("parts"), dict) or any(
                    not math.isclose(value, record["parts"].get(name, math.nan), abs_tol=1e-9) for name, value in parts.items()):
                raise DriftError(f"the parts at {record['temp']:g} C, {record['vdd']:g} V do not follow from its figures")
    except DriftError as error:
        raise DriftError(f"{path}: {error}") from None
    return data


def table(result):
    """The split as a Markdown table, one column a condition."""
    records = result["conditions"]
    lines = ["| mV at COL | " + " | ".join(f"{record['temp']:g} C, {record['vdd']:g} V" for record in records) + " |",
             "|---|" + "---|" * len(records)]

    def row(name, values, digits=3):
        lines.append(f"| {name} | " + " | ".join(f"{value:+.{digits}f}" for value in values) + " |")

    for part, words in PARTS.items():
        row(words, [record["parts"][part] for record in records])
        if part == "asymmetry":
            row("of it the pair, first order", [record["pair_estimate_mv"] for record in records], 2)
            row("of it the mirror, first order", [record["mirror_estimate_mv"] for record in records], 2)
    row("trim read (the residual bench's read)", [record["held_mv"] for record in records])
    row("pixel's two reset levels (dark bench)", [record["pixel_mv"] for record in records])
    row("dark read through the pixel", [record["held_mv"] + record["pixel_mv"] for record in records])
    row("30-die mean, estimated", [record["mean_mv"] for record in records])
    lines.append("| 30-die sigma, estimated | " + " | ".join(f"{record['sigma_mv']:.3f}" for record in records) + " |")
    lines.append("| \\|mean\\| + 3 sigma, estimated | " + " | ".join(f"{record['measure_mv']:.3f}" for record in records) + " |")
    return "\n".join(lines) + "\n"


# BENCH

def bench():
    header, netlist, folder = readout.environment()
    try:
        result = drift(Column(header, netlist, folder))
        (Path(folder) / "drift.json").write_text(json.dumps(result, indent=1) + "\n")
        checked(result)
    except (DriftError, trim.TrimSearchError, spice.SpiceError, roles.RoleError, model.ModelError, OSError) as error:
        print(f"Error: {error}")
        return 1

    # FIGURES
    print(f"code = {result['code']}")
    for record in result["conditions"]:
        name = tag((record["temp"], record["vdd"]))
        for part, value in record["parts"].items():
            print(f"{part}_{name}_mv = {value:.6g}")
        for figure in ("held", "pixel", "step", "mean", "sigma", "measure"):
            print(f"{figure}_{name}_mv = {record[figure + '_mv']:.6g}")
    worst = max((record for record in result["conditions"] if (record["temp"], record["vdd"]) in RESIDUAL_CONDITIONS),
                key=lambda record: record["measure_mv"])
    print(f"worst_measure_mv = {worst['measure_mv']:.6g}")
    return 0


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m rowmend.drift")
    parser.add_argument("action", nargs="?", choices=("bench", "table"), default="bench")
    parser.add_argument("--run", help="table: the drift.json that the bench wrote")
    options = parser.parse_args(arguments)
    if options.action == "bench":
        return bench()
    if not options.run:
        parser.error("table needs --run")
    try:
        print(table(load(options.run)), end="")
    except DriftError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
