import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .measure import MeasureError
from .spice import ROOT

CONFIG = ROOT / "flow" / "config.mk"
TIMING = ROOT / "flow" / "sta.tcl"
CORNERS = ("slow", "fast")
DRIVER_METRICS = {
    "slew": "finish__timing__drv__max_slew",
    "capacitance": "finish__timing__drv__max_cap",
    "fanout": "finish__timing__drv__max_fanout",
}


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return path.read_text(errors="replace")


# ROUTING REPORTS
def routing_drc(text, path="the DRC report"):
    """Violations in the detailed router's report: a 'violation type:' line, then its indented srcs and bbox."""
    records = 0
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("violation type: "):
            records += 1
        elif line[:1].isspace() and line.strip() and records:
            continue
        elif line.strip():
            raise MeasureError(f"{path}:{number} is not part of a violation record: {line.strip()[:60]!r}")
    return records


def antenna_nets(text, path="the routing log"):
    """Nets that break the antenna rule at the last check of the routing step."""
    found = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", text, re.M)
    if not found:
        raise MeasureError(f"{path} holds no antenna check (ANT-0002)")
    return int(found[-1])


def metrics(text, path="the metrics file"):
    try:
        found = json.loads(text)
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path} is not JSON ({error})") from None
    if not isinstance(found, dict):
        raise MeasureError(f"{path} holds no table of metrics")
    return found


def count(found, name, path="the metrics file"):
    value = found.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value < 0 or value != int(value):
        raise MeasureError(f"{path} holds no count {name} (found {value!r})")
    return int(value)


def violations(reports, logs):
    """Each kind of violation the flow reports on the routed design, by name."""
    route_path = logs / "5_2_route.json"
    route = metrics(read(route_path), route_path)

    drc_path = reports / "5_route_drc.rpt"
    drc = routing_drc(read(drc_path), drc_path)
    if drc != count(route, "detailedroute__route__drc_errors", route_path):
        raise MeasureError(f"{drc_path} lists {drc} violations and {route_path} counts "
                           f"{route['detailedroute__route__drc_errors']}")

    log_path = logs / "5_2_route.log"
    antenna = antenna_nets(read(log_path), log_path)
    read(reports / "drt_antennas.log")
    if antenna != count(route, "detailedroute__antenna__violating__nets", route_path):
        raise MeasureError(f"{log_path} finds {antenna} antenna nets and {route_path} counts "
                           f"{route['detailedroute__antenna__violating__nets']}")

    final_path = logs / "6_report.json"
    final = metrics(read(final_path), final_path)
    found = {"routing DRC": drc, "antenna": antenna}
    for kind, name in DRIVER_METRICS.items():
        found[kind] = count(final, name, final_path)
    return found


# TIMING
def corner_slacks(text, corner, path="the timing log"):
    """(setup, hold) worst slack in ns from one corner's OpenSTA session, recovery and removal included."""
    named = re.findall(r"^timing corner (\S+)$", text, re.M)
    if named != [corner]:
        raise MeasureError(f"{path} timed {' and '.join(named) or 'no corner'}, not {corner}")
    for kind in ("unannotated", "partially unannotated"):
        found = re.findall(rf"^Found (\d+) {kind} drivers\.$", text, re.M)
        if len(found) != 1:
            raise MeasureError(f"{path} has no count of {kind} drivers")
        if int(found[0]):
            raise MeasureError(f"{path}: {found[0]} drivers at the {corner} corner are {kind} by the SPEF")
    slacks = []
    for side, check in (("max", "setup"), ("min", "hold")):
        found = re.findall(rf"^worst slack {side} (\S+)$", text, re.M)
        if len(found) != 1:
            raise MeasureError(f"{path} reports {len(found)} worst {check} slacks, not one")
        try:
            value = float(found[0])
        except ValueError:
            raise MeasureError(f"{path}: worst {check} slack {found[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: no {check} path was timed at the {corner} corner")
        slacks.append(value)
    return tuple(slacks)


def worst(per_corner):
    """The least setup and the least hold slack over the slow and the fast corner."""
    if missing := [corner for corner in CORNERS if corner not in per_corner]:
        raise MeasureError(f"the {' and '.join(missing)} corner was not timed")
    setup = min(per_corner[corner][0] for corner in CORNERS)
    hold = min(per_corner[corner][1] for corner in CORNERS)
    return setup, hold


# FLOW
def make_command(flow_home, work, *targets):
    return ["make", "--no-print-directory", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", "NUM_CORES=2", *targets]


def flow_variables(flow_home, work, names):
    result = subprocess.run(make_command(flow_home, work, *(f"print-{name}" for name in names)),
                            cwd=work, capture_output=True, text=True)
    if result.returncode:
        raise MeasureError(f"the flow cannot read {CONFIG}: {result.stderr.strip()[-400:]}")
    found = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            found[name] = value.strip()
    if missing := [name for name in names if not found.get(name)]:
        raise MeasureError(f"{CONFIG} sets no {', '.join(missing)}")
    return found


def run_flow(flow_home, work):
    log = work / "flow.log"
    with log.open("w") as stream:
        result = subprocess.run(make_command(flow_home, work), cwd=work, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-12:])
        raise MeasureError(f"the flow failed (make exit {result.returncode}), the end of {log}:\n{tail}")


def time_corner(corner, libraries, results, sdc, work):
    design = {"FLOW_ODB": results / "6_final.odb", "FLOW_SPEF": results / "6_final.spef", "FLOW_SDC": Path(sdc)}
    for path in design.values():
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
    environment = dict(os.environ, FLOW_CORNER=corner, FLOW_LIBERTY=libraries,
                       **{name: str(path) for name, path in design.items()})
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(TIMING)],
                            cwd=work, env=environment, capture_output=True, text=True)
    log = work / f"timing_{corner}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode:
        raise MeasureError(f"OpenSTA stopped at the {corner} corner (exit {result.returncode}), see {log}")
    return corner_slacks(result.stdout, corner, log)


def measure_flow(folder):
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    if not os.environ.get("FLOW_HOME") or not (flow_home / "Makefile").is_file():
        raise MeasureError("FLOW_HOME does not point at the OpenROAD flow's Makefile")
    if missing := [tool for tool in ("make", "yosys", "openroad") if not shutil.which(tool)]:
        raise MeasureError(f"{', '.join(missing)} not on PATH")
    work = (folder / "orfs").resolve()
    work.mkdir(parents=True, exist_ok=True)

    names = ["CORNERS", "SDC_FILE", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"]
    names += [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    found = flow_variables(flow_home, work, names)
    if missing := [corner for corner in CORNERS if corner not in found["CORNERS"].split()]:
        raise MeasureError(f"{CONFIG} gives the flow no {' or '.join(missing)} corner")

    run_flow(flow_home, work)

    results, reports, logs = (Path(found[name]) for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"))
    per_corner = {corner: time_corner(corner, found[f"{corner.upper()}_LIB_FILES"], results, found["SDC_FILE"], work)
                  for corner in CORNERS}
    setup, hold = worst(per_corner)
    kinds = violations(reports, logs)
    return per_corner, setup, hold, kinds


def main(argv):
    if argv:
        raise SystemExit("usage: python3 -m rowmend.flow (in a run folder named by SIGNOFF_DIR)")
    if not os.environ.get("SIGNOFF_DIR"):
        print("Error: SIGNOFF_DIR names no run folder")
        return 1
    try:
        per_corner, setup, hold, kinds = measure_flow(Path(os.environ["SIGNOFF_DIR"]))
    except MeasureError as error:
        print(f"Error: {error}")
        return 1
    for corner, (corner_setup, corner_hold) in per_corner.items():
        print(f"{corner} corner: setup slack {corner_setup:.4f} ns, hold slack {corner_hold:.4f} ns")
    print("violations by kind: " + ", ".join(f"{kind} {number}" for kind, number in kinds.items()))
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {sum(kinds.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
