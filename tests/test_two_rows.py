import re

import pytest

from rowmend import two_rows
from rowmend.measure import MeasureError
from test_frames import DARK, EDGE, ROW, VREFOUT, at_moments, write_row

PD = 1.3
LEAD = 1e-6  # s of rest, with HOLD high and no row selected, before the first slot

# The slots of the bench: (selected row, light in nA, COL step in V, OUT - VREFOUT in V), 0 for no row with HOLD high.
# Row 2 reads 0.5 mV after row 1's dark read and 1.3 mV after its over-exposed read: a ghost of 0.08 % of full scale.
SLOTS = [(1, 0, 0, 0.0004), (2, 0, 0, 0.0005), (0, 0, 0, 0.0011), (1, 176, 0.6, -1.39), (2, 0, 0, 0.0013)]
# PD2's move in V over each slot, with row 1 read and with row 1 idle: drifts of -10 uV in slot 1 and +30 uV in slot 4.
READ_MOVES = [-20e-6, 0, 0, 50e-6, 0]
IDLE_MOVES = [-10e-6, 0, 0, 20e-6, 0]


def write_rows(folder, slots=SLOTS, read_moves=READ_MOVES, idle_moves=IDLE_MOVES, idle_sel1=0.0):
    """rows.txt and idle.txt as the bench writes them, from breakpoints: after LEAD, each slot selects its row for the
    whole slot (HOLD high for none) and is drawn as write_row draws a row, and PD2 moves between 0.5 and
    2.5 us of a slot."""
    points, idle_points = {}, {}

    def at(moment, table=points, **levels):
        table.setdefault(round(moment, 15), {}).update(levels)

    at(0, out=VREFOUT, col=DARK, phi1x=1.8, hold=1.8, read=0, light=0, sel1=0, sel2=0, pd2=PD)
    at(0, idle_points, pd2=PD, sel1=idle_sel1)
    level, idle_level = PD, PD
    for number, (row, light, step, output) in enumerate(slots):
        start = LEAD + number * ROW
        at(start, hold=1.8, sel1=0, sel2=0)
        at(start + EDGE, hold=1.8 if row == 0 else 0, sel1=1.8 if row == 1 else 0, sel2=1.8 if row == 2 else 0)
        at(start + ROW - EDGE, hold=1.8 if row == 0 else 0, sel1=1.8 if row == 1 else 0, sel2=1.8 if row == 2 else 0)
        at(start + ROW, hold=1.8, sel1=0, sel2=0)
        write_row(at, start, (light, step, output))
        at(start + 0.5e-6, pd2=level)
        at(start + 0.5e-6, idle_points, pd2=idle_level)
        level, idle_level = level + read_moves[number], idle_level + idle_moves[number]
        at(start + 2.5e-6, pd2=level)
        at(start + 2.5e-6, idle_points, pd2=idle_level)
    finish = LEAD + len(slots) * ROW + 50e-9
    at(finish, out=VREFOUT, col=DARK, phi1x=1.8, hold=1.8, read=0, light=0, sel1=0, sel2=0, pd2=level)
    at(finish, idle_points, pd2=idle_level, sel1=idle_sel1)

    (folder / "rows.txt").write_text(at_moments(points, two_rows.ROW_SIGNALS, {"vrefout": VREFOUT}))
    (folder / "idle.txt").write_text(at_moments(idle_points, two_rows.IDLE_SIGNALS))
    return folder


def test_known_rows_give_their_drift_and_ghost(tmp_path):
    figures = two_rows.figures(write_rows(tmp_path))
    assert figures["drift_mv"] == pytest.approx(0.03, abs=1e-6)
    assert figures["slot1_drift_mv"] == pytest.approx(-0.01, abs=1e-6)
    assert figures["slot4_drift_mv"] == pytest.approx(0.03, abs=1e-6)
    assert figures["slot4_droop_mv"] == pytest.approx(0.02, abs=1e-6)
    assert figures["ghost_dark_pct"] == pytest.approx(0.08, abs=1e-6)
    assert figures["dark_after_dark_mv"] == pytest.approx(0.5, abs=1e-6)
    assert figures["over_step_mv"] == pytest.approx(600, abs=1e-3)
    assert figures["slot_count"] == 5


@pytest.mark.parametrize("read_moves, idle_moves", [([-50e-6, 0, 0, 20e-6, 0], [-10e-6, 0, 0, 10e-6, 0]),
                                                    ([20e-6, 0, 0, -50e-6, 0], [10e-6, 0, 0, -10e-6, 0])])
def test_the_worst_drift_is_the_largest_in_either_slot_and_either_sign(tmp_path, read_moves, idle_moves):
    figures = two_rows.figures(write_rows(tmp_path, read_moves=read_moves, idle_moves=idle_moves))
    assert figures["drift_mv"] == pytest.approx(0.04, abs=1e-6)


def test_a_ghost_below_the_dark_read_counts_by_its_size(tmp_path):
    slots = [*SLOTS[:4], (2, 0, 0, -0.0003)]
    assert two_rows.figures(write_rows(tmp_path, slots))["ghost_dark_pct"] == pytest.approx(0.08, abs=1e-6)


@pytest.mark.parametrize("slots, match", [
    ([*SLOTS[:3], (1, 176, 0.2, -1.0), SLOTS[4]], "not past full scale"),
    ([*SLOTS[:4], (2, 9, 0, 0.0013)], "of row 2, has light"),
    (SLOTS[:4], "no read of row 2 follows an over-exposed read"),
    ([SLOTS[0], SLOTS[2], *SLOTS[3:]], "no read of row 2 follows a dark read"),
    ([(1, 0, 0, 0.0004), (0, 0, 0, 0.0011), (1, 0, 0, 0.0004)], "no read of row 2"),
])
def test_a_sequence_that_cannot_be_judged_fails(tmp_path, slots, match):
    moves = [0] * len(slots)
    with pytest.raises(MeasureError, match=match):
        two_rows.figures(write_rows(tmp_path, slots, moves, moves))


def test_a_slot_read_with_hold_high_fails(tmp_path):
    write_rows(tmp_path)
    text = (tmp_path / "rows.txt").read_text()
    lines = [line.split() for line in text.splitlines()]
    hold = 2 * two_rows.ROW_SIGNALS.index("hold") + 1
    for line in lines:
        line[hold] = "1.8"
    (tmp_path / "rows.txt").write_text("\n".join(" ".join(line) for line in lines) + "\n")
    with pytest.raises(MeasureError, match="HOLD is high at the sample of read 1, with row 1 selected"):
        two_rows.figures(tmp_path)


def test_a_record_where_row_1_is_not_idle_fails(tmp_path):
    with pytest.raises(MeasureError, match="SEL1 rises in idle.txt"):
        two_rows.figures(write_rows(tmp_path, idle_sel1=1.8))


@pytest.mark.parametrize("name", ["rows.txt", "idle.txt"])
def test_a_missing_record_fails(tmp_path, name):
    write_rows(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError, match=f"{name} is missing"):
        two_rows.figures(tmp_path)


def test_a_garbled_record_fails(tmp_path):
    write_rows(tmp_path)
    (tmp_path / "idle.txt").write_text("0 1.3 0 nan-ish\n")
    with pytest.raises(MeasureError, match="not a row of numbers"):
        two_rows.figures(tmp_path)


def test_main_prints_figures_and_refuses_arguments(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(write_rows(tmp_path)))
    assert two_rows.main([]) == 0
    assert re.search(r"(?m)^ghost_dark_pct = 0.08$", capsys.readouterr().out)
    with pytest.raises(SystemExit, match="usage"):
        two_rows.main(["rows"])
