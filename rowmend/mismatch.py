import argparse
import math
import os
import re
import statistics
import sys
from pathlib import Path

from . import readout, roles, spice

RIG = readout.RIG
RIG_FILES = readout.STATIC_RIG
CORE_PATH = "xcolumn.xamp.xcore"
LABELS = {"pair_inp": "m1", "pair_inn": "m2", "load_diode": "m3", "load_out": "m4"}
DIE_FIGURES = ("offset_mv", *(f"dvth_{label}_mv" for label in LABELS.values()), "gm1_us", "gm3_us", "k_off")

# Pair threshold step for the offset factor, +STEP/2 on M2 and -STEP/2 on M1 (V)
STEP = 1e-3

# Pelgrom coefficients of the kit's threshold mismatch (mV um), the sw_mm_vth0_* parameters of
# $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
PELGROM_MV_UM = {"nfet_01v8_lvt": 5.456, "nfet_01v8": 3.356, "pfet_01v8": 5.856}


# The remainder's sigma may be at most this share of the offset sigma
REMAINDER_SHARE = 0.1

# Offset sigma at COL: the plan's budget and the locked limit (mV)
BUDGET_MV = 1.4
LIMIT_MV = 3.0

SAMPLE_FOLDER = re.compile(r"^(\w+)_sample_(\d+)$")


class MismatchError(RuntimeError):
    pass


def size_factor(model, width, length):
    """The factor by which models_fet.spice scales a device's mismatch draw for its size (1 where it adds the draw unscaled)."""
    if model == "nfet_01v8":
        return (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
    return 1.0


# DIE

def probe(device, quantity, path=CORE_PATH):
    return f"@m.{path}.{device.name}.msky130_fd_pr__{device.model}[{quantity}]"


def pair_step(members, step, path=CORE_PATH):
    """alter lines that raise M2's threshold by step/2 and lower M1's by as much, on top of the die's own."""
    lines = []
    for role, sign in (("pair_inn", 0.5), ("pair_inp", -0.5)):
        lines += [f"alter {probe(device, 'delvto', path)} = {probe(device, 'delvto', path)} + {sign * step:.9g}"
                  for device in members[role]]
    return lines


def role_shifts_mv(members, probes):
    """{role: threshold shift in mV}, each role's fingers averaged by area, from the printed probes."""
    found = {}
    for role in roles.ROLES:
        if missing := [device.name for device in members[role] if probe(device, "delvto") not in probes]:
            raise MismatchError(f"the die printed no threshold shift for {missing[0]}")
        shifts = {device.name: probes[probe(device, "delvto")] for device in members[role]}
        found[role] = roles.area_average(shifts, members[role]) * 1e3
    return found


def offset_factor(plus_mv, minus_mv):
    """k_off from two reads with the pair stepped by +STEP and -STEP."""
    return (plus_mv - minus_mv) / (2 * STEP * 1e3)


def die_deck(header, netlist, members, step=0.0):
    """The dark readout at code 0, with M2's threshold raised by step/2 and M1's lowered by step/2 on top of the die's own."""
    lines = [f"* mismatch die, dark readout at code 0, pair step {step * 1e3:g} mV", f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{RIG / name}"' for name in RIG_FILES]
    lines += [".param code=0", ".control", "set num_threads=1"]
    if step:
        lines += pair_step(members, step)
    lines += ["run"]
    lines += [f"print {probe(device, 'delvto')}" for role in roles.ROLES for device in members[role]]
    lines += [f"print {probe(device, 'gm')}" for role in ("pair_inp", "load_diode") for device in members[role]]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_die(header, netlist, folder, members, step, name):
    found = spice.run(die_deck(header, netlist, members, step), folder, name)
    if "offset_mv" not in found:
        raise spice.SpiceError(f"the read {name} printed no offset_mv")
    wanted = [probe(device, quantity) for role in roles.ROLES for device in members[role] for quantity in ("delvto", "gm")
              if quantity == "delvto" or role in ("pair_inp", "load_diode")]
    if missing := [quantity for quantity in wanted if quantity.lower() not in found]:
        raise spice.SpiceError(f"the read {name} printed no {missing[0]}")
    return found["offset_mv"], {quantity: found[quantity.lower()] for quantity in wanted}


def die_figures(members, base, plus, minus):
    """The die's figures from its own read and the two reads with the pair stepped by +STEP and -STEP."""
    offset, probes = base
    for (_, stepped), sign in ((plus, 1), (minus, -1)):
        for role, share in (("pair_inn", 0.5), ("pair_inp", -0.5)):
            for device in members[role]:
                moved = stepped[probe(device, "delvto")] - probes[probe(device, "delvto")]
                if not math.isclose(moved, sign * share * STEP, rel_tol=1e-3):
                    raise MismatchError(f"the threshold of {device.name} moved {moved:g} V, not {sign * share * STEP:g} V")
    figures = {"offset_mv": offset}
    shifts = role_shifts_mv(members, probes)
    for role, label in LABELS.items():
        figures[f"dvth_{label}_mv"] = shifts[role]
    figures["gm1_us"] = sum(probes[probe(device, "gm")] for device in members["pair_inp"]) * 1e6
    figures["gm3_us"] = sum(probes[probe(device, "gm")] for device in members["load_diode"]) * 1e6
    figures["k_off"] = offset_factor(plus[0], minus[0])
    if not figures["k_off"] > 0 or figures["gm1_us"] <= 0 or figures["gm3_us"] <= 0:
        raise MismatchError(f"the offset factor {figures['k_off']:g} and gm {figures['gm1_us']:g} uS, {figures['gm3_us']:g} uS "
                            "must all be positive")
    return figures


def die():
    try:
        header, netlist, folder = (Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as error:
        raise SystemExit(f"{error.args[0]} is not set: run this through signoff") from None
    try:
        members = roles.roles(netlist.read_text())
        base = read_die(header, netlist, folder, members, 0.0, "die")
        plus = read_die(header, netlist, folder, members, STEP, "pair_up")
        minus = read_die(header, netlist, folder, members, -STEP, "pair_down")
        figures = die_figures(members, base, plus, minus)
        if os.environ.get("SIGNOFF_SEED"):
            check_drawn({"die": figures})
    except (roles.RoleError, spice.SpiceError, MismatchError, OSError) as error:
        print(f"Error: {error}")
        return 1
    for name in DIE_FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    return 0


# DECOMPOSITION

def die_log(path):
    """The figures that one die's command printed."""
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"{path} is missing")
    try:
        found = spice.values(path.read_text(errors="replace"))
    except spice.SpiceError as error:
        raise MismatchError(f"{path}: {error}") from None
    if missing := [name for name in DIE_FIGURES if name not in found]:
        raise MismatchError(f"{path} holds no {', '.join(missing)}")
    if bad := [name for name in DIE_FIGURES if not math.isfinite(found[name])]:
        raise MismatchError(f"{path} gives {bad[0]} = {found[bad[0]]}")
    return {name: found[name] for name in DIE_FIGURES}


def sample_logs(folder, corner="tt"):
    """{die number: command log} of a signoff run folder."""
    bench = Path(folder) / "spec" / "mismatch"
    if not bench.is_dir():
        raise MismatchError(f"{bench} is missing: the mismatch bench was not run there")
    found = {}
    for path in bench.iterdir():
        if (match := SAMPLE_FOLDER.match(path.name)) and match[1] == corner:
            found[int(match[2])] = path / "command.log"
    if not found:
        raise MismatchError(f"{bench} holds no {corner} sample")
    return dict(sorted(found.items()))


def sigma(values):
    if len(values) < 2:
        raise MismatchError("a sigma needs two or more dies")
    return statistics.stdev(values)


def decompose(dies, k_off):
    """Rows (die, offset less the mean, pair part, load part, remainder) in mV at COL."""
    if not dies:
        raise MismatchError("no die to decompose")
    if not k_off > 0:
        raise MismatchError(f"the offset factor must be positive, not {k_off!r}")
    mean = statistics.fmean(figures["offset_mv"] for figures in dies.values())
    rows = []
    for number, figures in dies.items():
        pair = k_off * (figures["dvth_m2_mv"] - figures["dvth_m1_mv"])
        load = k_off * figures["gm3_us"] / figures["gm1_us"] * (figures["dvth_m4_mv"] - figures["dvth_m3_mv"])
        centred = figures["offset_mv"] - mean
        rows.append((number, centred, pair, load, centred - pair - load))
    return rows


def pelgrom_mv(members, role_a, role_b):
    """Sigma of the threshold difference between two roles' area-weighted means, in mV."""
    models = sorted({device.model for role in (role_a, role_b) for device in members[role]})
    if len(models) != 1 or models[0] not in PELGROM_MV_UM:
        raise MismatchError(f"the roles {role_a} and {role_b} are made of {', '.join(models) or 'no model'}, and need one model "
                            f"with a known Pelgrom coefficient ({', '.join(PELGROM_MV_UM)})")
    variance = 0.0
    for role in (role_a, role_b):
        area = sum(device.area for device in members[role])
        if area <= 0:
            raise MismatchError(f"the role {role} has no gate area")
        # Each finger draws A/sqrt(its area), and the role's mean weights it by its area.
        draws = sum(device.area * size_factor(device.model, device.width, device.length) ** 2 for device in members[role])
        variance += draws / area ** 2
    return PELGROM_MV_UM[models[0]] * math.sqrt(variance)


def check_drawn(dies):
    """Fails when no die has a threshold shift on M1 to M4, as with a model library that draws its mismatch elsewhere."""
    if dies and all(figures[f"dvth_{label}_mv"] == 0 for figures in dies.values() for label in LABELS.values()):
        where = "the die" if len(dies) == 1 else f"all {len(dies)} dies"
        raise MismatchError(f"the threshold shifts of M1 to M4 are zero on {where}, so the models draw their mismatch "
                            "outside delvto and the offset cannot be split into its parts")


def summary(rows, dies, members, k_off, nominal_mv):
    """Measured and predicted sigmas at COL, and the dominant pair with the area per side that halves its part."""
    ratio = statistics.fmean(figures["gm3_us"] / figures["gm1_us"] for figures in dies.values())
    offset, pair, load, remainder = (sigma([row[index] for row in rows]) for index in (1, 2, 3, 4))
    mean = statistics.fmean(figures["offset_mv"] for figures in dies.values())
    found = {
        "dies": len(rows), "k_off": k_off, "gm_ratio": ratio, "nominal_mv": nominal_mv,
        "offset_mean_mv": mean, "offset_sigma_mv": offset, "pair_sigma_mv": pair, "load_sigma_mv": load,
        "correlation": statistics.correlation([row[2] for row in rows], [row[3] for row in rows]),
        "remainder_sigma_mv": remainder, "remainder_mean_mv": statistics.fmean(row[4] for row in rows),
        "remainder_low_mv": min(row[4] for row in rows), "remainder_high_mv": max(row[4] for row in rows),
        "nominal_remainder_mv": mean - nominal_mv - statistics.fmean(row[2] + row[3] for row in rows),
        "pair_pelgrom_mv": k_off * pelgrom_mv(members, "pair_inp", "pair_inn"),
        "load_pelgrom_mv": k_off * ratio * pelgrom_mv(members, "load_diode", "load_out"),
        "pair_area_um2": sum(device.area for device in members["pair_inp"]),
        "load_area_um2": sum(device.area for device in members["load_diode"]),
        "models": sorted({device.model for role in roles.ROLES for device in members[role]}),
    }
    found["pelgrom_mv"] = math.hypot(found["pair_pelgrom_mv"], found["load_pelgrom_mv"])
    found["dominant"] = "pair" if pair >= load else "load"
    found["halving_area_um2"] = 4 * found[f"{found['dominant']}_area_um2"]
    found["remainder_share"] = remainder / offset if offset else math.inf
    return found


# REPORT

def plot(rows, found, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (scatter, bars) = pyplot.subplots(1, 2, figsize=(7.0, 2.8), dpi=100, gridspec_kw={"width_ratios": [1.1, 1]})
    explained = [row[2] + row[3] for row in rows]
    moved = [row[1] + found["offset_mean_mv"] - found["nominal_mv"] for row in rows]
    limit = 1.1 * max(map(abs, explained + moved))
    scatter.plot([-limit, limit], [-limit, limit], color="0.6", linewidth=0.8)
    scatter.plot(explained, moved, "o", markersize=3.5, color="C0")
    scatter.set(xlim=(-limit, limit), ylim=(-limit, limit), xlabel="pair + load part (mV)", ylabel="offset - nominal die (mV)")
    scatter.set_aspect("equal")

    names = ["pair", "load", "remainder", "total"]
    measured = [found["pair_sigma_mv"], found["load_sigma_mv"], found["remainder_sigma_mv"], found["offset_sigma_mv"]]
    predicted = [found["pair_pelgrom_mv"], found["load_pelgrom_mv"], 0.0, found["pelgrom_mv"]]
    places = range(len(names))
    bars.bar([place - 0.2 for place in places], measured, width=0.4, label=f"{found['dies']} dies", color="C0")
    bars.bar([place + 0.2 for place in places], predicted, width=0.4, label="Pelgrom", color="C1")
    bars.set_xticks(list(places), names)
    bars.set_ylabel("sigma at COL (mV)")
    bars.legend(frameon=False, fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def document(rows, found, run, netlist):
    dominant, other = ("pair", "load") if found["dominant"] == "pair" else ("load", "pair")
    names = {"pair": "input pair (M1, M2)", "load": "load mirror (M3, M4)"}
    verdict = "within" if found["offset_sigma_mv"] <= BUDGET_MV else "above"
    expected = "within" if found["pelgrom_mv"] <= BUDGET_MV else "above"
    if netlist == "schematic":
        source = "the schematic netlists of every cell"
    else:
        source = f"the core's layout, {netlist}, and the schematic netlists of the other cells"
    coefficients = " and ".join(f"{PELGROM_MV_UM[model]} mV um for {model}" for model in found["models"])
    lines = [
        "# Column offset mismatch",
        "",
        "This note and mismatch.png are generated by `make mismatch` (`python3 -m rowmend.mismatch`). "
        f"The figures come from {source} at tt (1.8 V, 27 C), {found['dies']} dies of the mismatch bench "
        f"with the seeds 1 to {found['dies']} (run folder `{run}`) and its nominal die.",
        "",
        "## Method",
        "",
        "Every die is read in the dark at code 0 with COL held by the hold follower and SEL low, and its offset is (OUT - VREFOUT)/4. "
        "We split the offset into a pair part and a load part from the threshold shifts that the kit drew for that die:",
        "",
        "- pair part = k_off (dVth(M2) - dVth(M1))",
        "- load part = k_off (gm3/gm1) (dVth(M4) - dVth(M3))",
        "",
        "M1 is gated by INP and drains onto the diode node, M2 is gated by INN and drains onto OUT, M3 is the mirror's "
        "diode and M4 its output device. The devices are found by their nets, whichever diffusion an extraction names first, "
        "and the fingers of each role are averaged by area. "
        "A positive shift raises the threshold of an nfet and lowers the magnitude of a pfet's, so a positive shift of M2 "
        "or of M4 raises OUT. The ratio gm3/gm1 is read for each die at the end of its readout.",
        "",
        f"The offset factor k_off is {found['k_off']:.4f}. It is measured on the nominal die at tt, which is read twice more "
        f"with M2's threshold raised by {STEP * 500:g} mV and M1's lowered by as much, then the other way round. "
        "The change in offset over the change in dVth(M2) - dVth(M1) includes Cp, Cf' and the OTA's finite gain. "
        f"The same measurement on each die gives {found['k_off_low']:.4f} to {found['k_off_high']:.4f}.",
        "",
        "## Results",
        "",
        "| quantity | dies | Pelgrom |",
        "|---|---|---|",
        f"| offset mean at COL | {found['offset_mean_mv']:.3f} mV | |",
        f"| offset sigma at COL | {found['offset_sigma_mv']:.3f} mV | {found['pelgrom_mv']:.3f} mV |",
        f"| pair part sigma | {found['pair_sigma_mv']:.3f} mV | {found['pair_pelgrom_mv']:.3f} mV |",
        f"| load part sigma | {found['load_sigma_mv']:.3f} mV | {found['load_pelgrom_mv']:.3f} mV |",
        f"| remainder sigma | {found['remainder_sigma_mv']:.3f} mV | |",
        f"| remainder range | {found['remainder_low_mv']:.3f} to {found['remainder_high_mv']:.3f} mV | |",
        f"| gm3/gm1, mean | {found['gm_ratio']:.3f} | |",
        f"| correlation of the parts | {found['correlation']:.2f} | 0 |",
        "",
        f"Pelgrom's sigma takes {coefficients} (the kit's sw_mm_vth0 parameters) over the square root of one side's "
        f"gate area ({found['pair_area_um2']:g} um2 for the pair, {found['load_area_um2']:g} um2 for the mirror), times the square root of 2, then through the mean gm3/gm1 and k_off. "
        f"A sigma from {found['dies']} dies is itself uncertain by about {1 / math.sqrt(2 * (found['dies'] - 1)):.0%}.",
        "",
        f"The parts must sum to the offset less its mean. The remainder's sigma may be at most {REMAINDER_SHARE:.0%} "
        f"of the offset sigma, and it is {found['remainder_share']:.1%}. It holds what the parts leave out, "
        "the draws of the other devices and the nonlinearity of the readout. Its mean is the mean of the two parts over these dies, with the "
        f"sign reversed. Against the nominal die ({found['nominal_mv']:.3f} mV) in place of the mean, the remainder "
        f"averages {found['nominal_remainder_mv']:.3f} mV.",
        "",
        "![Offset against its parts, and the sigmas of the parts](mismatch.png)",
        "",
        "## Conclusions",
        "",
        f"- The offset sigma at COL is {found['offset_sigma_mv']:.2f} mV over the dies, {verdict} the budget of {BUDGET_MV} mV "
        f"and {'within' if found['offset_sigma_mv'] <= LIMIT_MV else 'above'} the limit of {LIMIT_MV:g} mV.",
        f"- Pelgrom's law gives {found['pelgrom_mv']:.2f} mV for these sizes, {expected} the budget. The dies read "
        f"{abs(found['offset_sigma_mv'] / found['pelgrom_mv'] - 1):.0%} {'lower' if found['offset_sigma_mv'] < found['pelgrom_mv'] else 'higher'}"
        f", and their two parts came out correlated by {found['correlation']:.2f} although the draws are independent.",
        f"- The {names[dominant]} dominates with {found[dominant + '_sigma_mv']:.2f} mV against "
        f"{found[other + '_sigma_mv']:.2f} mV for the {names[other]}.",
        f"- Its part would halve with {found['halving_area_um2']:g} um2 of gate a side, four times today's "
        f"{found[dominant + '_area_um2']:g} um2.",
        f"- The nominal die reads {found['nominal_mv']:.2f} mV. This systematic offset is not part of the sigma and is "
        "left to the trim.",
    ]
    if found["remainder_share"] > REMAINDER_SHARE:
        lines += [f"- The remainder is above {REMAINDER_SHARE:.0%} of the offset sigma, so the decomposition does not hold."]
    lines += [
        "",
        "## Dies",
        "",
        "| die | offset - mean (mV) | pair part (mV) | load part (mV) | remainder (mV) |",
        "|---|---|---|---|---|",
        *(f"| {number} | {centred:.3f} | {pair:.3f} | {load:.3f} | {rest:.3f} |" for number, centred, pair, load, rest in rows),
    ]
    return "\n".join(lines) + "\n"


def netlist_kind(text):
    """How the core's netlist in a die's cells.spice was made: "schematic", or "extracted by" and the extractor."""
    if match := re.search(r"^\* core, (extracted by .+?)\s*$", text, re.M | re.I):
        return match[1]
    if re.search(r"^\.subckt\s+core\s", text, re.M | re.I):
        return "schematic"
    raise MismatchError("the netlist holds no subcircuit core")


def report(runs, doc, corner="tt", count=30):
    runs, doc = Path(runs), Path(doc)
    nominal = die_log(runs / "nominal" / "spec" / "mismatch" / corner / "command.log")
    logs = sample_logs(runs / "dies", corner)
    if len(logs) != count:
        raise MismatchError(f"{runs / 'dies'} holds {len(logs)} {corner} dies, not {count}")
    dies = {number: die_log(path) for number, path in logs.items()}
    check_drawn(dies)
    cells = next(iter(logs.values())).parent / "cells.spice"
    if not cells.is_file():
        raise MismatchError(f"{cells} is missing")
    text = cells.read_text()
    members = roles.roles(text)

    rows = decompose(dies, nominal["k_off"])
    found = summary(rows, dies, members, nominal["k_off"], nominal["offset_mv"])
    found["k_off_low"] = min(figures["k_off"] for figures in dies.values())
    found["k_off_high"] = max(figures["k_off"] for figures in dies.values())

    doc.mkdir(parents=True, exist_ok=True)
    plot(rows, found, doc / "mismatch.png")
    (doc / "mismatch.md").write_text(document(rows, found, runs / "dies", netlist_kind(text)))
    return rows, found


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m rowmend.mismatch")
    parser.add_argument("action", nargs="?", choices=("report", "die"), default="report")
    parser.add_argument("--runs", default="build/mismatch", help="signoff run folders nominal/ and dies/")
    parser.add_argument("--doc", default="doc", help="folder for mismatch.md and mismatch.png")
    parser.add_argument("--dies", type=int, default=30)
    options = parser.parse_args(arguments)
    if options.action == "die":
        return die()
    try:
        rows, found = report(options.runs, options.doc, count=options.dies)
    except (MismatchError, roles.RoleError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print(f"{'die':>4} {'offset-mean':>12} {'pair':>8} {'load':>8} {'remainder':>10}")
    for number, centred, pair, load, rest in rows:
        print(f"{number:>4} {centred:>12.3f} {pair:>8.3f} {load:>8.3f} {rest:>10.3f}")
    for name in ("k_off", "k_off_low", "k_off_high", "gm_ratio", "nominal_mv", "offset_mean_mv", "offset_sigma_mv", "pelgrom_mv",
                 "pair_sigma_mv", "pair_pelgrom_mv", "load_sigma_mv", "load_pelgrom_mv", "correlation", "remainder_sigma_mv",
                 "remainder_low_mv", "remainder_high_mv", "remainder_share", "nominal_remainder_mv", "halving_area_um2"):
        print(f"{name} = {found[name]:.4g}")
    print(f"dominant = {found['dominant']}")
    if found["remainder_share"] > REMAINDER_SHARE:
        print(f"Error: the remainder's sigma is {found['remainder_share']:.1%} of the offset sigma, above {REMAINDER_SHARE:.0%}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
