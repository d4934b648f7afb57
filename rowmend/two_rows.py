"""Post script of the two-row bench: what reading one row does to a dark, unselected row on the same column."""

import sys

from . import frames, measure
from .post import report

ROW_SIGNALS = (*frames.SIGNALS, "sel1", "sel2", "pd2")
IDLE_SIGNALS = ("pd2", "sel1")
WINDOW_SHIFT = 10e-9  # s; each slot's window opens and closes this long before the edges of SEL1


def windows(times, sel1):
    """(start, end) of each slot of row 1, from the rise and fall of SEL1, both moved WINDOW_SHIFT earlier.

    The shift keeps the rows' own edges at the slot boundaries, which start together with SEL1's, out of the
    window at its end and inside it at its start.
    """
    level = max(sel1) / 2
    rises = frames.crossings(times, sel1, level, rising=True)
    falls = frames.crossings(times, sel1, level, rising=False)
    if not rises:
        raise measure.MeasureError("SEL1 never rises, so row 1 is never read")
    if len(rises) != len(falls) or any(fall <= rise for rise, fall in zip(rises, falls)):
        raise measure.MeasureError(f"SEL1 rises {len(rises)} times and falls {len(falls)} times, not in whole slots")
    return [(rise - WINDOW_SHIFT, fall - WINDOW_SHIFT) for rise, fall in zip(rises, falls)]


def slots(times, wave):
    """Every read of the record, in order, each with the row selected at its sample (0 for none, with HOLD high)."""
    found = frames.frames(times, wave)
    for number, read in enumerate(found, 1):
        selected = [row for row in (1, 2) if measure.value_at(times, wave[f"sel{row}"], read["sample"]) > max(wave[f"sel{row}"]) / 2]
        if len(selected) > 1:
            raise measure.MeasureError(f"both rows are selected at the sample of read {number}")
        if bool(selected) == read["offset"]:
            raise measure.MeasureError(f"HOLD is {'high' if selected else 'low'} at the sample of read {number}, "
                                       f"with {'row ' + str(selected[0]) if selected else 'no row'} selected")
        read["row"] = selected[0] if selected else 0
    return found


def move(times, values, window):
    start, end = window
    return measure.value_at(times, values, end) - measure.value_at(times, values, start)


def figures(folder):
    """Row 2's drift over row 1's slots in mV and its ghost after row 1's over-exposed read in % of full scale.

    A slot's drift is PD2's move over the slot with row 1 read (rows.txt) less its move over the same slot
    with row 1 idle (idle.txt), and drift_mv is the largest in magnitude. ghost_dark_pct compares row 2's
    dark read right after an over-exposed read of row 1 with its dark reads right after a dark read of row 1,
    each as OUT - VREFOUT.
    """
    times, wave = frames.waveforms(folder / "rows.txt", ROW_SIGNALS)
    idle_times, idle = frames.waveforms(folder / "idle.txt", IDLE_SIGNALS)
    found = slots(times, wave)
    if max(idle["sel1"]) > max(wave["sel1"]) / 2:
        raise measure.MeasureError("SEL1 rises in idle.txt, so row 1 is not idle there")

    # drift over row 1's slots
    per_slot = {}
    drifts = []
    for window in windows(times, wave["sel1"]):
        inside = [number for number, read in enumerate(found, 1) if window[0] < read["sample"] < window[1]]
        if len(inside) != 1 or found[inside[0] - 1]["row"] != 1:
            raise measure.MeasureError(f"the slot of row 1 from {window[0] * 1e6:.4g} us holds {len(inside)} reads, not one of row 1")
        read_move, idle_move = move(times, wave["pd2"], window), move(idle_times, idle["pd2"], window)
        drifts.append(read_move - idle_move)
        per_slot[f"slot{inside[0]}_drift_mv"] = (read_move - idle_move) * 1e3
        per_slot[f"slot{inside[0]}_droop_mv"] = idle_move * 1e3

    # row 2 after a dark and an over-exposed read of row 1
    full_column = frames.FULL_SCALE / frames.NOMINAL_GAIN
    over, dark = [], []
    for number, read in enumerate(found[1:], 2):
        before = found[number - 2]
        if read["row"] != 2:
            continue
        if read["bright"]:
            raise measure.MeasureError(f"read {number}, of row 2, has light")
        if before["row"] != 1:
            continue
        if not before["bright"]:
            dark.append(read["read"])
        elif before["step"] > frames.BRIGHT_RANGE[1] * full_column:
            over.append((read["read"], before))
        else:
            raise measure.MeasureError(f"the light of read {number - 1} moved COL by {before['step'] * 1e3:.4g} mV, "
                                       f"not past full scale")
    if not dark:
        raise measure.MeasureError("no read of row 2 follows a dark read of row 1")
    if not over:
        raise measure.MeasureError("no read of row 2 follows an over-exposed read of row 1")
    dark_level = sum(dark) / len(dark)
    ghosts = [abs(level - dark_level) / frames.FULL_SCALE * 100 for level, _ in over]
    result = {
        "drift_mv": max(abs(drift) for drift in drifts) * 1e3,
        "ghost_dark_pct": max(ghosts),
        **per_slot,
        "over_step_mv": min(before["step"] for _, before in over) * 1e3,
        "over_light_na": max(wave["light"]) * 1e9,
        "dark_after_dark_mv": dark_level * 1e3,
        "slot_count": len(found),
    }
    for number, read in enumerate(found, 1):
        result[f"slot{number}_read_mv"] = read["read"] * 1e3
    return result


def main(argv=()):
    if argv:
        raise SystemExit("usage: python3 -m rowmend.two_rows")
    return report(figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
