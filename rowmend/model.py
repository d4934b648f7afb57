"""The column's offset before trim, its trimmed residual and its noise, from the parameters of its blocks."""

import argparse
import dataclasses
import json
import math
import os
import random
import re
import statistics
import sys
from pathlib import Path

from . import frames, measure, mismatch, post, readout, roles, spice, trim

RIG = readout.RIG
SEARCH = (27.0, 1.8)
RESIDUAL_CONDITIONS = ((0.0, 1.7), (0.0, 1.9), (70.0, 1.7), (70.0, 1.9))


class ModelError(RuntimeError):
    pass


# PARAMETERS

@dataclasses.dataclass(frozen=True)
class Parameters:
    """One corner's block parameters at one temperature and supply."""

    temp: float
    vdd: float
    gm1_us: float            # input pair, one side
    gm3_us: float            # mirror diode
    gain_db: float           # core's open-loop gain at the dark level
    vos_mv: float            # core's systematic input offset at code 0, INN - INP
    k_off: float             # amplifier's dark level at COL per mV of dVth(M2) - dVth(M1)
    systematic_mv: float     # amplifier's dark level at COL at code 0
    step_up_mv: float        # trim step at COL, positive codes
    step_down_mv: float      # trim step at COL, negative codes, as a magnitude
    unit_na: float           # DAC unit current
    noise_parts_uv: tuple = ()   # .noise parts at COL, as (name, uV rms) pairs
    readout_mv: float | None = None   # dark read through the pixel less the held read, at COL

    @classmethod
    def from_dict(cls, data):
        names = [field.name for field in dataclasses.fields(cls)]
        if not isinstance(data, dict):
            raise ModelError("a parameter set must be a table of named values")
        if missing := [name for name in names if name not in data and name not in ("noise_parts_uv", "readout_mv")]:
            raise ModelError(f"the parameters give no {', '.join(missing)}")
        if unknown := sorted(set(data) - set(names)):
            raise ModelError(f"the parameters hold unknown names {', '.join(unknown)}")
        values = {}
        for name in names:
            if name == "noise_parts_uv":
                parts = data.get(name, [])
                try:
                    values[name] = tuple((str(part), float(value)) for part, value in parts)
                except (TypeError, ValueError):
                    raise ModelError(f"noise_parts_uv must be pairs of a name and a number, not {parts!r}") from None
                continue
            if name == "readout_mv" and data.get(name) is None:
                values[name] = None
                continue
            value = data[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"the parameter {name} is {value!r}, not a finite number")
            values[name] = float(value)
        for name in ("gm1_us", "gm3_us", "k_off", "step_up_mv", "step_down_mv", "unit_na"):
            if values[name] <= 0:
                raise ModelError(f"the parameter {name} must be positive, not {values[name]:g}")
        return cls(**values)


def load_parameters(path):
    """The parameter sets of one corner, {(temp, vdd): Parameters}, from a file that the parameters bench wrote."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not JSON: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("sets"), list) or not data["sets"]:
        raise ModelError(f"{path} holds no parameter sets")
    found = {}
    for entry in data["sets"]:
        try:
            parameters = Parameters.from_dict(entry)
        except ModelError as error:
            raise ModelError(f"{path}: {error}") from None
        found[(parameters.temp, parameters.vdd)] = parameters
    return found


# EQUATIONS

def switch_share_mv(p):
    """What the core's own offset leaves of the systematic offset: CC's cancelling charge and the reset switches' charge."""
    return p.systematic_mv - p.k_off * p.vos_mv


def offset_mv(p, pair_mv, load_mv):
    """Offset before trim at COL: k_off (dVth_pair + (gm3/gm1) dVth_load) + systematic.

    pair_mv is dVth(M2) - dVth(M1) and load_mv is dVth(M4) - dVth(M3), each role's fingers averaged by area.
    """
    return p.k_off * (pair_mv + p.gm3_us / p.gm1_us * load_mv) + p.systematic_mv


def trim_level_mv(p, code):
    """The shift of the dark level at COL that a six-bit code adds: its signed level times the step."""
    level = trim.signed_level(code)
    return level * (p.step_up_mv if level > 0 else p.step_down_mv)


def trimmed(search_p, p, pair_mv, load_mv, read_noise_mv=0.0, reads=1, draw=None):
    """(code, residual in mV): the product's search at the search conditions, then the dark level under p.

    The search averages reads reads a code, each carrying read_noise_mv rms of the tester's noise at COL.
    """
    start = offset_mv(search_p, pair_mv, load_mv)
    if read_noise_mv and draw is None:
        raise ModelError("read noise needs a random draw")

    def read(code):
        noise = read_noise_mv * draw() if read_noise_mv else 0.0
        return start + trim_level_mv(search_p, code) + noise

    code, _, _ = trim.search(read, reads=reads)
    return code, offset_mv(p, pair_mv, load_mv) + trim_level_mv(p, code)


def readout_mv(p):
    """What a dark read through the pixel adds to the held read that the search trims, at p's conditions."""
    if p.readout_mv is None:
        raise ModelError(f"the parameters at {p.temp:g} C and {p.vdd:g} V hold no read through the pixel")
    return p.readout_mv


def noise_uv(p):
    """Noise at COL, the .noise parts added as powers."""
    if not p.noise_parts_uv:
        raise ModelError("the parameters hold no noise parts")
    return math.sqrt(sum(value ** 2 for _, value in p.noise_parts_uv))


# BLOCK RUNS

def nominal(header):
    """The header with mismatch switched off, for the block runs that set the parameters."""
    text, count = re.subn(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*\S+", ".param MC_MM_SWITCH=0", header)
    if count > 1:
        raise ModelError(f"the header sets MC_MM_SWITCH {count} times")
    return text if count else header


def core_deck(header, netlist, members):
    """The core alone, INN servoed to hold OUT at the dark level: gm, offset and gain at code 0, and the trim transfer."""
    lines = ["Rowmend model: core at the dark level", header.rstrip("\n"), f'.include "{netlist}"',
             readout.inlined(RIG / "core_open_loop.spice").rstrip("\n"),
             ".control", "set num_threads=1", "alter vtarget dc = $&out_dark", "op"]
    for role in ("pair_inp", "load_diode"):
        total = " + ".join(mismatch.probe(device, "gm", "xcore") for device in members[role])
        lines += [f"let {role}_gm_us = ({total})*1e6", f'echo "{role}_gm_us = $&{role}_gm_us"']
    lines += [
        "alter @vgain[acmag] = 1", "ac lin 1 1 1", "let gain_db = vdb(out)", 'echo "gain_db = $&gain_db"',
        "alter @vgain[acmag] = 0",
        "dc vcode -31 31 1",
        "let vos_mv = (v(inn) - v(inp))*1e3", "let idd_ua = -i(vdd_core)*1e6",
        "let vos_zero_mv = vos_mv[31]", "let shift_up_mv = vos_mv[62] - vos_mv[31]", "let shift_down_mv = vos_mv[31] - vos_mv[0]",
        "let dac_up_ua = idd_ua[62] - idd_ua[31]",
        'echo "vos_zero_mv = $&vos_zero_mv"', 'echo "shift_up_mv = $&shift_up_mv"',
        'echo "shift_down_mv = $&shift_down_mv"', 'echo "dac_up_ua = $&dac_up_ua"',
        "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


AMPLIFIER_RIG = ("supply.spice", "references.spice", "trim_static.spice", "dark_test.spice", "dark_measure.spice")
AMPLIFIER_PATH = "xamp.xcore"


def amplifier_deck(header, netlist, members, step=0.0):
    """The amplifier, its bias and the column load with its hold, COL held at the dark level, read in the dark at code 0.

    The pair's thresholds are moved by +step/2 on M2 and -step/2 on M1, for the offset factor.
    """
    lines = [f"Rowmend model: amplifier dark level, pair step {step * 1e3:g} mV", header.rstrip("\n"), f'.include "{netlist}"']
    lines += [readout.inlined(RIG / name).rstrip("\n") for name in AMPLIFIER_RIG]
    lines += ["xbias iref vbn vbns vss bias", "xload col vbns hold vhold vclamp vdd vss colload",
              "xamp col out vref vrefout phi1x phi1o vbn trim5 trim4 trim3 trim2 trim1 trim0 vdd vss scamp",
              readout.inlined(spice.ROOT / "cells" / "scamp.spice").rstrip("\n"),
              ".param code=0", ".control", "set num_threads=1"]
    if step:
        lines += mismatch.pair_step(members, step, AMPLIFIER_PATH)
    lines += ["run", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def need(found, names, what):
    if missing := [name for name in names if name not in found]:
        raise ModelError(f"the {what} printed no {', '.join(missing)}")
    return [found[name] for name in names]


def block_parameters(header, netlist, folder, members, temp=None, vdd=None, tag=""):
    """Parameters from the core and amplifier block runs, mismatch switched off, at the header's corner."""
    header = spice.with_conditions(nominal(header), temp, vdd)
    temp, vdd = readout.conditions(header)
    core = spice.run(core_deck(header, netlist, members), folder, f"core{tag}")
    gm1, gm3, gain, vos, up, down, dac = need(core, ("pair_inp_gm_us", "load_diode_gm_us", "gain_db", "vos_zero_mv",
                                                    "shift_up_mv", "shift_down_mv", "dac_up_ua"), "core run")
    dark = {}
    for name, step in (("zero", 0.0), ("up", mismatch.STEP), ("down", -mismatch.STEP)):
        found = spice.run(amplifier_deck(header, netlist, members, step), folder, f"amplifier{tag}_{name}")
        dark[name], = need(found, ("offset_mv",), "amplifier run")
    k_off = mismatch.offset_factor(dark["up"], dark["down"])
    if not k_off > 0 or gm1 <= 0 or gm3 <= 0 or not up > 0 or not down > 0:
        raise ModelError(f"the block runs give k_off {k_off:g}, gm1 {gm1:g} uS, gm3 {gm3:g} uS and input steps of "
                         f"{up:g} and {down:g} mV over 31 codes, which must all be positive")
    return Parameters(temp=temp, vdd=vdd, gm1_us=gm1, gm3_us=gm3, gain_db=gain, vos_mv=vos, k_off=k_off,
                      systematic_mv=dark["zero"], step_up_mv=k_off * up / trim.LARGEST,
                      step_down_mv=k_off * down / trim.LARGEST, unit_na=dac / trim.LARGEST * 1e3)


def noise_parts(header, netlist, folder):
    """The noise bench's .noise parts at COL, in uV rms, under the header's corner."""
    body = readout.inlined(spice.ROOT / "benches" / "noise.sp").split("\n", 1)[1]
    text = "\n".join(["Rowmend model: noise parts", nominal(header).rstrip("\n"), f'.include "{netlist}"', body])
    spice.run(text, folder, "run")
    try:
        found = post.noise(Path(folder))
    except measure.MeasureError as error:
        raise ModelError(f"the noise run gave no parts: {error}") from None
    return tuple((name, found[f"{name}_uv"]) for name in ("amplify", "reset", "column"))


DARK_BENCH = spice.ROOT / "benches" / "dark.sp"


def dark_deck(header, netlist, code=0, title="Rowmend model: dark read through the pixel"):
    """The dark bench's deck under a header at a code: the trim search's read, then dark frames through the pixel."""
    body = readout.inlined(DARK_BENCH).split("\n", 1)[1]
    if not re.search(r"(?im)^\.control\b", body):
        raise ModelError(f"{DARK_BENCH} has no .control block")
    body = re.sub(r"(?im)^\.control\b", f".param code={code}\n.control", body, count=1)
    return "\n".join([title, header.rstrip("\n"), f'.include "{netlist}"', body])


def readout_term(header, netlist, folder, temp, vdd, tag="", code=0):
    """The dark bench's read through the pixel less its held read, at COL, mismatch switched off."""
    header = spice.with_conditions(nominal(header), temp, vdd)
    place = Path(folder) / f"dark{tag}"
    spice.run(dark_deck(header, netlist, code, f"Rowmend model: dark read through the pixel{tag}"), place, "run")
    try:
        return frames.dark(place)["dark_readout_mv"]
    except measure.MeasureError as error:
        raise ModelError(f"the dark run gave no read through the pixel: {error}") from None


# AREA

def area_um2(netlist_text):
    """{cell: um2} of gate and capacitor plate area from the sizes, for one column.

    A device with m above one stands for the other rows' devices on the column, so it is left out.
    """
    cells = roles.subcircuits(netlist_text + "\n" + readout.inlined(spice.ROOT / "cells" / "scamp.spice"))
    found = {}
    for name in ("pixel", "colload", "bias", "core", "scnet"):
        if name not in cells:
            raise ModelError(f"the netlist defines no subcircuit {name}")
        lines = cells[name][1]
        total = sum(device.area for device in roles.devices(lines) if device.multiplier == 1)
        for line in lines:
            words = line.split()
            if words[0][0].lower() == "x" and any(word.lower() == "sky130_fd_pr__cap_mim_m3_1" for word in words):
                settings = dict(word.lower().split("=", 1) for word in words if "=" in word)
                total += roles.number(settings["w"]) * roles.number(settings["l"])
        found[name] = total
    return found


# MODEL BENCH

def split_draws(members, probes):
    """(dVth(M2) - dVth(M1), dVth(M4) - dVth(M3)) in mV, each role's fingers averaged by area."""
    mean = mismatch.role_shifts_mv(members, probes)
    return mean["pair_inn"] - mean["pair_inp"], mean["load_out"] - mean["load_diode"]


def die():
    header, netlist, folder = readout.environment()
    try:
        members = roles.roles(netlist.read_text())
        parameters = block_parameters(header, netlist, folder, members)
        transistors, probes = mismatch.read_die(Path(os.environ["SIGNOFF_HEADER"]), netlist, folder, members, 0.0, "die")
        pair, load = split_draws(members, probes)
        if os.environ.get("SIGNOFF_SEED") and pair == 0 and load == 0:
            raise ModelError("the die's pair and mirror drew no threshold shift, so the run has no mismatch")
        predicted = offset_mv(parameters, pair, load)
        areas = area_um2(netlist.read_text())
    except (ModelError, roles.RoleError, spice.SpiceError, mismatch.MismatchError, OSError) as error:
        print(f"Error: {error}")
        return 1

    # FIGURES
    figures = {
        "error_mv": abs(predicted - transistors), "error_signed_mv": predicted - transistors,
        "model_mv": predicted, "transistors_mv": transistors, "pair_mv": pair, "load_mv": load,
        "k_off": parameters.k_off, "gm3_gm1": parameters.gm3_us / parameters.gm1_us, "gain_db": parameters.gain_db,
        "systematic_mv": parameters.systematic_mv, "switch_share_mv": switch_share_mv(parameters),
        "step_up_mv": parameters.step_up_mv, "step_down_mv": parameters.step_down_mv, "unit_na": parameters.unit_na,
        "area_um2": sum(areas.values()),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


# PARAMETERS BENCH

def parameters():
    """Block parameters at the corner's own conditions, at the search's and at the residual's four, for the records."""
    header, netlist, folder = readout.environment()
    try:
        members = roles.roles(netlist.read_text())
        own = readout.conditions(header)
        conditions = list(dict.fromkeys([own, SEARCH, *RESIDUAL_CONDITIONS]))
        sets = {}
        for index, (temp, vdd) in enumerate(conditions):
            found = block_parameters(header, netlist, folder, members, temp, vdd, tag=f"{index:02d}")
            sets[(temp, vdd)] = dataclasses.replace(found, readout_mv=readout_term(header, netlist, folder, temp, vdd, f"{index:02d}"))
        sets[own] = dataclasses.replace(sets[own], noise_parts_uv=noise_parts(header, netlist, Path(folder) / "noise"))
        draws = {"pair_sigma_mv": mismatch.pelgrom_mv(members, "pair_inp", "pair_inn"),
                 "load_sigma_mv": mismatch.pelgrom_mv(members, "load_diode", "load_out")}
        areas = area_um2(netlist.read_text())
    except (ModelError, roles.RoleError, spice.SpiceError, mismatch.MismatchError, OSError) as error:
        print(f"Error: {error}")
        return 1
    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "own": list(own), "draws": draws, "area_um2": areas,
              "netlist": mismatch.netlist_kind(netlist.read_text()),
              "sets": [dataclasses.asdict(entry) for entry in sets.values()]}
    (Path(folder) / "parameters.json").write_text(json.dumps(record, indent=1) + "\n")

    # FIGURES
    p = sets[own]
    for name, value in (("k_off", p.k_off), ("gm3_gm1", p.gm3_us / p.gm1_us), ("systematic_mv", p.systematic_mv),
                        ("step_up_mv", p.step_up_mv), ("step_down_mv", p.step_down_mv), ("unit_na", p.unit_na),
                        ("noise_uv", noise_uv(p)), ("pair_sigma_mv", draws["pair_sigma_mv"]),
                        ("load_sigma_mv", draws["load_sigma_mv"]), ("area_um2", sum(areas.values()))):
        print(f"{name} = {value:.6g}")
    return 0


# RECORDS

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
READ_NOISE_MV = (0.0, 0.06, 0.12, 0.18, 0.24, 0.3)
READS = (1, 2, 4, 8)
TESTER_NOISE_MV = 0.18
TESTER_READS = 4             # reads a code that the datasheet gives the tester
RESIDUAL_LIMIT_MV = 2.0
STRETCH_MV = 1.0
SEED = 1


def corner_record(runs, corner):
    path = Path(runs) / corner / "spec" / "model_parameters" / corner / "parameters.json"
    sets = load_parameters(path)
    data = json.loads(path.read_text())
    try:
        draws = {name: float(data["draws"][name]) for name in ("pair_sigma_mv", "load_sigma_mv")}
        own = tuple(float(value) for value in data["own"])
    except (KeyError, TypeError, ValueError):
        raise ModelError(f"{path} gives no draws or own conditions") from None
    if missing := [condition for condition in (own, SEARCH, *RESIDUAL_CONDITIONS) if condition not in sets]:
        raise ModelError(f"{path} holds no parameters at {missing[0][0]:g} C and {missing[0][1]:g} V")
    return {"sets": sets, "draws": draws, "own": own, "area_um2": data.get("area_um2", {}), "netlist": data.get("netlist", "")}


def draw_dies(draws, count, seed=SEED):
    """count dies of (pair, load) threshold differences in mV, from the kit's Pelgrom coefficients."""
    generator = random.Random(seed)
    return [(generator.gauss(0, draws["pair_sigma_mv"]), generator.gauss(0, draws["load_sigma_mv"])) for _ in range(count)]


def spread(values):
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return {"mean": mean, "sigma": sigma, "measure": abs(mean) + 3 * sigma, "low": min(values), "high": max(values)}


def coverage(p, offsets):
    """Share of dies whose offset the trim range can bring within half a step."""
    covered = 0
    for offset in offsets:
        step = p.step_down_mv if offset > 0 else p.step_up_mv
        covered += abs(offset) <= (trim.LARGEST + 0.5) * step
    return covered / len(offsets)


def residuals(record, dies, read_noise_mv=0.0, reads=1, seed=SEED, pixel=False):
    """{(temp, vdd): [residual of each die]} after the search at 27 C and 1.8 V, held or with pixel through the pixel."""
    search_p = record["sets"][SEARCH]
    generator = random.Random(seed + 1000)
    found = {condition: [] for condition in RESIDUAL_CONDITIONS}
    for pair, load in dies:
        code, _ = trimmed(search_p, search_p, pair, load, read_noise_mv, reads, generator.gauss if read_noise_mv else None)
        for condition in RESIDUAL_CONDITIONS:
            p = record["sets"][condition]
            found[condition].append(offset_mv(p, pair, load) + trim_level_mv(p, code) + (readout_mv(p) if pixel else 0.0))
    return found


def worst_residual(found):
    measures = {condition: spread(values)["measure"] for condition, values in found.items()}
    condition = max(measures, key=lambda key: (measures[key], key))
    return condition, measures[condition]


def plot_offset(record, dies, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    p = record["sets"][record["own"]]
    offsets = [offset_mv(p, pair, load) for pair, load in dies]
    pairs = [p.k_off * pair for pair, _ in dies]
    loads = [p.k_off * p.gm3_us / p.gm1_us * load for _, load in dies]
    figure, axis = pyplot.subplots(figsize=(5, 3.4), dpi=100)
    bins = [index * 0.25 - 8 for index in range(65)]
    axis.hist(offsets, bins=bins, histtype="step", linewidth=1.2, label=f"offset, sigma {statistics.stdev(offsets):.2f} mV")
    axis.hist(pairs, bins=bins, histtype="step", linewidth=0.8, label=f"pair part, {statistics.stdev(pairs):.2f} mV")
    axis.hist(loads, bins=bins, histtype="step", linewidth=0.8, label=f"load part, {statistics.stdev(loads):.2f} mV")
    reach = trim.LARGEST * min(p.step_up_mv, p.step_down_mv)
    for edge in (-reach, reach):
        axis.axvline(edge, color="0.4", linewidth=0.8, linestyle="--")
    axis.set_xlabel("offset before trim at COL (mV)")
    axis.set_ylabel("dies")
    axis.set_title(f"Model, {len(dies)} dies at tt, trim reach dashed", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def plot_residual(found, table, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (left, right) = pyplot.subplots(1, 2, figsize=(7.0, 3.0), dpi=100)
    bins = [index * 0.1 - 2.5 for index in range(51)]
    for (temp, vdd), values in found.items():
        left.hist(values, bins=bins, histtype="step", linewidth=0.9, label=f"{temp:g} C, {vdd:g} V")
    left.set_xlabel("residual at COL (mV)")
    left.set_ylabel("dies")
    left.legend(fontsize=7)
    left.set_title("Model at tt, noiseless reads", fontsize=9)
    for reads in READS:
        right.plot(READ_NOISE_MV, [table[(noise, reads)] for noise in READ_NOISE_MV], marker=".", label=f"{reads} a code")
    right.axhline(RESIDUAL_LIMIT_MV, color="0.4", linewidth=0.8, linestyle="--")
    right.axvline(TESTER_NOISE_MV, color="0.6", linewidth=0.8, linestyle=":")
    right.set_xlabel("tester read noise at COL (mV rms)")
    right.set_ylabel("|mean| + 3 sigma (mV)")
    right.set_title("Worst residual against read noise", fontsize=9)
    right.legend(fontsize=7)
    for axis in (left, right):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def document(found, results, table, enough, count, runs):
    tt = found["tt"]
    own = tt["sets"][tt["own"]]
    lines = [
        "# Column model",
        "",
        "rowmend/model.py gives a die's offset before trim, its residual after the production search and the column's "
        "noise from the parameters of its blocks. This note and model_offset.png and model_residual.png are generated by "
        f"`make model-records` (`python3 -m rowmend.model records --runs {runs}`), from one run of the model_parameters "
        f"bench at each corner. The core in those runs is {tt['netlist'] or 'the schematic'}, the other cells are schematics, "
        "and every figure below is from the model.",
        "",
        "## Equations",
        "",
        "- offset = k_off (dVth_pair + (gm3/gm1) dVth_load) + systematic, with dVth_pair = dVth(M2) - dVth(M1) and "
        "dVth_load = dVth(M4) - dVth(M3), each role's fingers averaged by area",
        "- trim level = signed code x step(T, VDD), with one step for positive codes and one for negative codes",
        "- residual = offset + trim level at (T, VDD), for the code that the product's search (rowmend.trim) finds on "
        "the model at 27 C and 1.8 V, each code read as the mean of a set number of reads with the tester's noise",
        "- residual through the pixel = residual + readout(T, VDD), the dark read through the pixel less the held read",
        "- noise = the .noise parts at COL (amplify phase, reset phase on X, reset phase on COL) added as powers",
        "",
        "The parameters come from block runs at the same corner with mismatch switched off (MC_MM_SWITCH = 0). The "
        "core alone, INN servoed to hold OUT at the dark level, gives gm1, gm3, the open-loop gain, the core's own "
        "input offset at code 0, the trim transfer over all 63 codes and the DAC unit current. The amplifier, its "
        "bias and the column load, COL held by the hold follower, are read in the dark at code 0 and again with the pair's thresholds "
        f"moved by +{mismatch.STEP * 500:g} and -{mismatch.STEP * 500:g} mV, which gives the systematic offset and k_off. The noise "
        "bench's deck gives the noise parts, and the dark bench's deck the readout term at each condition. The model "
        "bench of the sign-off makes the core and amplifier runs for every die "
        "and holds the model against that die's transistors (row model_offset).",
        "",
        "## Parameters",
        "",
        "| corner | T, VDD | gm1 (uS) | gm3/gm1 | A (dB) | core offset (mV at INN) | k_off | systematic (mV) | "
        "switch share (mV) | step up / down (mV) | unit (nA) | noise (uV) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, record in found.items():
        p = record["sets"][record["own"]]
        lines.append(f"| {corner} | {p.temp:g} C, {p.vdd:g} V | {p.gm1_us:.1f} | {p.gm3_us / p.gm1_us:.3f} | {p.gain_db:.1f} | "
                     f"{p.vos_mv:.3f} | {p.k_off:.4f} | {p.systematic_mv:.3f} | {switch_share_mv(p):.3f} | "
                     f"{p.step_up_mv:.3f} / {p.step_down_mv:.3f} | {p.unit_na:.1f} | {noise_uv(p):.0f} |")
    parts = ", ".join(f"{name} {value:.0f} uV" for name, value in own.noise_parts_uv)
    lines += [
        "",
        f"The systematic offset is the amplifier's dark level at code 0. Of it, k_off times the core's own offset is "
        "the OTA's part, and the switch share is the rest: CC's charge from the diode node, which cancels the OTA's "
        "part, and the charge that SX leaves on X. The noise parts at "
        f"tt are {parts}.",
        "",
        "## Offset and trim coverage",
        "",
        f"Each corner draws {count} dies with a fixed seed. dVth_pair and dVth_load are drawn from the kit's Pelgrom "
        f"coefficients for the roles' gate areas, {tt['draws']['pair_sigma_mv']:.3f} mV and "
        f"{tt['draws']['load_sigma_mv']:.3f} mV rms. The coverage is the share of dies whose offset at 27 C and 1.8 V "
        "the trim range brings within half a step, and the reach is 31 steps at 27 C and 1.8 V, up and down. ss_cold "
        "and ss_hot share their process and their resistor and capacitor corner, so they trim and settle alike.",
        "",
        "| corner | offset mean (mV) | offset sigma (mV) | \\|mean\\| + 3 sigma (mV) | largest (mV) | trim reach (mV) | coverage |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner, result in results.items():
        offset = result["offset"]
        largest = max(abs(offset["low"]), abs(offset["high"]))
        search_p = found[corner]["sets"][SEARCH]
        reach = f"{trim.LARGEST * search_p.step_up_mv:.1f} / {trim.LARGEST * search_p.step_down_mv:.1f}"
        lines.append(f"| {corner} | {offset['mean']:.3f} | {offset['sigma']:.3f} | {offset['measure']:.3f} | {largest:.2f} | "
                     f"{reach} | {result['coverage']:.2%} |")
    lines += [
        "",
        "Note that the 30-die sample of the sign-off drew a larger pair part than these coefficients predict "
        "(doc/mismatch.md), so the model's sigma is the lower of the two.",
        "",
        "## Residual after trim",
        "",
        "The search runs at 27 C and 1.8 V of each corner's process, and the residual is read at 0 and 70 C and 1.7 and "
        f"1.9 V. The figure is \\|mean\\| + 3 sigma over the {count} dies, against {RESIDUAL_LIMIT_MV:g} mV (stretch "
        f"{STRETCH_MV:g} mV), with noiseless reads.",
        "",
        "| corner | 0 C, 1.7 V | 0 C, 1.9 V | 70 C, 1.7 V | 70 C, 1.9 V | worst | within 2 mV | within 1 mV |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner, result in results.items():
        cells = " | ".join(f"{result['residual'][condition]['measure']:.3f}" for condition in RESIDUAL_CONDITIONS)
        worst = result["worst"][1]
        lines.append(f"| {corner} | {cells} | {worst:.3f} | {'yes' if worst <= RESIDUAL_LIMIT_MV else 'no'} | "
                     f"{'yes' if worst <= STRETCH_MV else 'no'} |")
    lines += [
        "",
        "The sensor reads through the pixel, not held, and the same measure on those reads adds each condition's "
        "readout term (mV at COL, in brackets) to every die. The term is the die without mismatch's. On transistors it "
        "also spreads from die to die, because the held level cannot follow each pixel's own reset level, and the "
        "model does not draw that spread.",
        "",
        "| corner | 0 C, 1.7 V | 0 C, 1.9 V | 70 C, 1.7 V | 70 C, 1.9 V | worst | within 2 mV | within 1 mV |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner, result in results.items():
        sets = found[corner]["sets"]
        cells = " | ".join(f"{result['readout'][condition]['measure']:.3f} ({readout_mv(sets[condition]):+.3f})"
                           for condition in RESIDUAL_CONDITIONS)
        worst = result["worst_readout"][1]
        lines.append(f"| {corner} | {cells} | {worst:.3f} | {'yes' if worst <= RESIDUAL_LIMIT_MV else 'no'} | "
                     f"{'yes' if worst <= STRETCH_MV else 'no'} |")
    lines += [
        "",
        "## Tester read noise and averaging",
        "",
        "A tester's read carries 0.16 to 0.19 mV rms at COL. The search averages a set number of reads at each code "
        "(the reads argument of rowmend.trim.search). The table gives the worst residual over the four conditions at tt.",
        "",
        "| read noise (mV rms) | " + " | ".join(f"{reads} a code" for reads in READS) + " |",
        "|---|" + "---|" * len(READS),
    ]
    for noise in READ_NOISE_MV:
        lines.append(f"| {noise:g} | " + " | ".join(f"{table[(noise, reads)]:.3f}" for reads in READS) + " |")
    if enough is None:
        verdict = (f"No count up to {READS[-1]} keeps the residual within {RESIDUAL_LIMIT_MV:g} mV at "
                   f"{TESTER_NOISE_MV:g} mV rms.")
    else:
        verdict = (f"At {TESTER_NOISE_MV:g} mV rms, {enough} read{'s' if enough > 1 else ''} a code "
                   f"keep{'' if enough > 1 else 's'} the residual within "
                   f"{RESIDUAL_LIMIT_MV:g} mV ({table[(TESTER_NOISE_MV, enough)]:.3f} mV).")
    chosen = table[(TESTER_NOISE_MV, TESTER_READS)]
    verdict += (f" The datasheet gives the tester {TESTER_READS} reads a code, which holds it at {chosen:.3f} mV, "
                f"{chosen - table[(0.0, 1)]:.3f} mV above noiseless reads, to keep margin for a noisier tester.")
    lines += ["", verdict, "", "![Offset before trim and its parts](model_offset.png)", "",
              "![Residual after trim, and against read noise](model_residual.png)", "", "## Area", "",
              "Gate and capacitor plate area from the sizes, for one column. The 1023 other rows' devices on the "
              "column are left out. The drawn core is larger (doc/layout.md). Area is reported and does not gate.", "",
              "| cell | area (um2) |", "|---|---|"]
    lines += [f"| {cell} | {area:.0f} |" for cell, area in tt["area_um2"].items()]
    lines += [f"| total | {sum(tt['area_um2'].values()):.0f} |"]
    return "\n".join(lines) + "\n"


def records(runs, doc, count):
    try:
        found = {corner: corner_record(runs, corner) for corner in CORNERS}
    except ModelError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    if count < 100:
        print(f"Error: {count} dies give no useful 3 sigma", file=sys.stderr)
        return 1
    results = {}
    for corner, record in found.items():
        dies = draw_dies(record["draws"], count)
        p = record["sets"][record["own"]]
        offsets = [offset_mv(p, pair, load) for pair, load in dies]
        search_offsets = [offset_mv(record["sets"][SEARCH], pair, load) for pair, load in dies]
        trimmed_found = residuals(record, dies)
        condition, worst = worst_residual(trimmed_found)
        try:
            through = residuals(record, dies, pixel=True)
        except ModelError as error:
            print(f"Error: {corner}: {error}", file=sys.stderr)
            return 1
        results[corner] = {"offset": spread(offsets), "coverage": coverage(record["sets"][SEARCH], search_offsets),
                           "residual": {key: spread(values) for key, values in trimmed_found.items()},
                           "worst": (condition, worst), "dies": dies, "found": trimmed_found,
                           "readout": {key: spread(values) for key, values in through.items()},
                           "worst_readout": worst_residual(through)}
        print(f"{corner}: offset sigma {results[corner]['offset']['sigma']:.3f} mV, coverage {results[corner]['coverage']:.5f}, "
              f"worst residual {worst:.3f} mV at {condition[0]:g} C, {condition[1]:g} V")

    # READ NOISE AND AVERAGING AT TT
    table = {}
    for noise in READ_NOISE_MV:
        for reads in READS if noise else (1,):
            table[(noise, reads)] = worst_residual(residuals(found["tt"], results["tt"]["dies"], noise, reads))[1]
            print(f"read noise {noise:g} mV rms, {reads} a code: {table[(noise, reads)]:.3f} mV")
        for reads in READS[1:] if not noise else ():
            table[(noise, reads)] = table[(noise, 1)]
    enough = next((reads for reads in READS if table[(TESTER_NOISE_MV, reads)] <= RESIDUAL_LIMIT_MV), None)

    doc = Path(doc)
    doc.mkdir(parents=True, exist_ok=True)
    plot_offset(found["tt"], results["tt"]["dies"], doc / "model_offset.png")
    plot_residual(results["tt"]["found"], table, doc / "model_residual.png")
    (doc / "model.md").write_text(document(found, results, table, enough, count, runs))
    return 0


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m rowmend.model")
    parser.add_argument("action", choices=("die", "parameters", "records"))
    parser.add_argument("--runs", default="build/model", help="records: the folder of the parameters runs, one a corner")
    parser.add_argument("--doc", default="doc", help="records: folder for model.md and its plots")
    parser.add_argument("--dies", type=int, default=10000)
    options = parser.parse_args(arguments)
    if options.action == "die":
        return die()
    if options.action == "parameters":
        return parameters()
    return records(options.runs, options.doc, options.dies)


if __name__ == "__main__":
    sys.exit(main())
