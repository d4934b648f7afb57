import re
import shutil
from pathlib import Path

import pytest

from rowmend import frames
from rowmend.measure import MeasureError

CASES = Path(__file__).parent / "cases"
ROW = 3e-6
EDGE = 2e-9
VREFOUT = 1.47
DARK = 0.75

OFFSET = 0.004

# An offset read, then five frames: dark, full scale, dark, full scale, dark. Each frame is
# (light in nA, COL step in V, OUT - VREFOUT in V less the offset read).
KNOWN = [(0, 0, 0.002), (6.5, 0.2, -0.79), (0, 0, -0.03), (6.5, 0.2, -0.77), (0, 0, -0.012)]


def write_frames(folder, table=KNOWN, fall=1e-6, offset=OFFSET, hold_frames=1, held=DARK, guard=30e-9, idle_rows=0,
                 hold_idle=True, name="frames.txt"):
    """frames.txt as wrdata writes it, from breakpoints, each row as write_row draws it.
    HOLD is high over the first hold_frames frames, which read offset with COL held at held, and over
    idle_rows rows without a read after them unless hold_idle is false."""
    points = {}

    def at(moment, **levels):
        points.setdefault(round(moment, 15), {}).update(levels)

    at(0, out=VREFOUT, col=held if hold_frames else DARK, phi1x=1.8, hold=1.8 if hold_frames else 0, read=0, light=0)
    if hold_frames:
        held_until = (hold_frames + (idle_rows if hold_idle else 0)) * ROW
        at(held_until, hold=1.8)
        at(held_until + EDGE, hold=0)
    rows = [(0, 0, offset)] * hold_frames + [None] * idle_rows
    rows += [(light, step, output + offset) for light, step, output in table]
    for number, row in enumerate(rows):
        if row is None:
            continue
        light, step, output = row
        level = held if number < hold_frames else DARK
        write_row(at, number * ROW, row, level, fall, guard)
    at(len(rows) * ROW + 50e-9, out=VREFOUT, col=DARK, phi1x=1.8, hold=0, read=0, light=0)

    (folder / name).write_text(at_moments(points, frames.SIGNALS, {"vrefout": VREFOUT}))
    return folder


def write_row(at, start, row, level=DARK, fall=1e-6, guard=30e-9):
    """One row's breakpoints from start: PHI1X falls at fall, light from 0.4 to 0.7 us, COL falls by the
    step until 0.8 us and is reset from 1.2 to 1.4 us, the strobe reads from 2.9 us until guard before
    PHI1X rises at the end of the row. row is (light in nA, COL step in V, OUT - VREFOUT in V)."""
    light, step, output = row
    at(start + fall, phi1x=1.8)
    at(start + fall + EDGE, phi1x=0)
    at(start + ROW, phi1x=0)
    at(start + ROW + EDGE, phi1x=1.8)
    at(start + 2.9e-6, read=0)
    at(start + 2.9e-6 + EDGE, read=1.8)
    at(start + ROW - guard - EDGE, read=1.8)
    at(start + ROW - guard, read=0)
    at(start + 0.4e-6, light=0, col=level)
    at(start + 0.4e-6 + EDGE, light=light * 1e-9)
    at(start + 0.7e-6, light=light * 1e-9)
    at(start + 0.7e-6 + EDGE, light=0)
    at(start + 0.8e-6, col=level - step)
    at(start + 1.2e-6, col=level - step, out=VREFOUT)
    at(start + 1.4e-6, col=level, out=VREFOUT + output)
    at(start + ROW, out=VREFOUT + output)
    at(start + ROW + EDGE, out=VREFOUT)


def write_exposure(folder, rows, exposure=0.8e-6, fall=1e-6, droop=0.0, level=1.3):
    """exposure.txt for rows rows of write_frames: RST ends each exposure's reset exposure before PHI1X falls
    at fall, and the read's reset from 1.2 to 2.1 us, so the read at 2.9 us comes 0.8 us after it. PD sits at
    level at the end of every reset and falls at droop V/s until the next one."""
    points = {}

    def at(moment, **levels):
        points.setdefault(round(moment, 15), {}).update(levels)

    at(0, rst=0, pd=level)
    released = 0.0
    for number in range(rows):
        start = number * ROW
        for rise, end in ((start + fall - exposure - 0.2e-6, start + fall - exposure), (start + 1.2e-6, start + 2.1e-6)):
            at(rise, rst=0, pd=level - droop * (rise - released))
            at(rise + EDGE, rst=1.8, pd=level)
            at(end, rst=1.8, pd=level)
            at(end + EDGE, rst=0, pd=level)
            released = end + EDGE
    finish = rows * ROW + 50e-9
    at(finish, rst=0, pd=level - droop * (finish - released))
    (folder / "exposure.txt").write_text(at_moments(points, frames.PIXEL_SIGNALS))
    return folder


def at_moments(points, signals, extra=None):
    """Rows of a wrdata file from breakpoints, each signal linear between its own, or fixed by extra."""
    times = sorted(points)
    rows = []
    for moment in times:
        values = []
        for signal in signals:
            if extra and signal in extra:
                values.append(extra[signal])
                continue
            known = [(t, points[t][signal]) for t in times if signal in points[t]]
            after = next(index for index, (t, _) in enumerate(known) if t >= moment)
            (t2, v2), (t1, v1) = known[after], known[max(after - 1, 0)]
            values.append(v2 if t2 == moment or t2 == t1 else v1 + (v2 - v1) * (moment - t1) / (t2 - t1))
        rows.append(" ".join(f"{moment:.12e} {value:.12e}" for value in values))
    return "\n".join(rows) + "\n"


def test_the_case_file_is_the_known_table(tmp_path):
    write_frames(tmp_path)
    assert (tmp_path / "frames.txt").read_text() == (CASES / "frames_known" / "frames.txt").read_text()


def test_known_frames_give_their_figures():
    figures = frames.figures(CASES / "frames_known")
    # errors: OUT - VREFOUT + 4 x the light's own step, in % of 1 V
    assert figures["frame_count"] == 5
    assert figures["frame2_step_mv"] == pytest.approx(200.0, abs=1e-6)
    assert figures["frame2_error_pct"] == pytest.approx(1.0, abs=1e-6)
    assert figures["frame4_error_pct"] == pytest.approx(3.0, abs=1e-6)
    # lag: the dark frame after light against the dark frame before any, -0.03 against 0.002
    assert figures["lag_pct"] == pytest.approx(3.2, abs=1e-6)
    assert figures["history_pct"] == pytest.approx(2.0, abs=1e-6)
    assert figures["error_pct"] == pytest.approx(3.0, abs=1e-6)
    assert figures["overlap_us"] == 0
    assert figures["offset_mv"] == pytest.approx(4.0, abs=1e-9)


def test_the_hold_runs_from_the_fall_of_phi1x_to_the_end_of_the_read(tmp_path):
    # PHI1X crosses half way 1 ns after its edge starts, and the strobe 1 ns before its fall ends
    assert frames.figures(CASES / "frames_known")["hold_us"] == pytest.approx(1.968, abs=1e-9)
    assert frames.figures(write_frames(tmp_path, fall=0.9e-6))["hold_us"] == pytest.approx(2.068, abs=1e-9)


def test_the_guard_runs_from_the_end_of_the_read_to_the_release():
    # the strobe crosses half way 1 ns before its fall ends and PHI1X 1 ns after its rise starts
    assert frames.figures(CASES / "frames_known")["read_guard_ns"] == pytest.approx(32.0, abs=1e-6)


@pytest.mark.parametrize("guard, passes", [(19e-9, True), (17e-9, False), (0, False)])
def test_a_read_inside_the_guard_fails(tmp_path, guard, passes):
    folder = write_frames(tmp_path, guard=guard)
    if passes:
        assert frames.figures(folder)["read_guard_ns"] == pytest.approx(guard * 1e9 + 2, abs=1e-6)
        return
    with pytest.raises(MeasureError, match="inside the 20 ns guard"):
        frames.figures(folder)


def test_reads_are_referred_to_the_offset_read(tmp_path):
    # a larger offset moves every raw read with it, so no figure changes
    figures = frames.figures(write_frames(tmp_path, offset=-0.02))
    assert figures["lag_pct"] == pytest.approx(3.2, abs=1e-6)
    assert figures["frame2_read_mv"] == pytest.approx(-810.0, abs=1e-6)


@pytest.mark.parametrize("hold_frames, match", [(0, "not an offset read"), (2, "HOLD is high")])
def test_the_offset_read_must_come_first_and_alone(tmp_path, hold_frames, match):
    with pytest.raises(MeasureError, match=match):
        frames.figures(write_frames(tmp_path, hold_frames=hold_frames))


def test_lag_is_judged_against_the_dark_frames_before_the_light_not_the_offset_read(tmp_path):
    # every dark frame reads 5 mV above the offset read, and the one after light 2 mV more
    table = [(0, 0, 0.005), (6.5, 0.2, -0.8), (0, 0, 0.007), (6.5, 0.2, -0.8), (0, 0, 0.005)]
    assert frames.figures(write_frames(tmp_path, table))["lag_pct"] == pytest.approx(0.2, abs=1e-6)


def test_a_dark_record_gives_the_dark_read_and_the_held_level(tmp_path):
    # two dark frames 0.8 and 1.2 mV above the offset read at OUT, COL held 3 mV below the dark level
    figures = frames.dark(write_exposure(write_frames(tmp_path, [(0, 0, 0.0008), (0, 0, 0.0012)], held=DARK - 0.003), 3))
    assert figures["dark_readout_mv"] == pytest.approx(0.25, abs=1e-6)
    assert figures["hold_level_mv"] == pytest.approx(-3.0, abs=1e-6)
    assert figures["frame_count"] == 2
    # an exposure as long as the read's delay leaves no dark signal to add back
    assert figures["dark_signal_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["dark_readout_slot_mv"] == pytest.approx(0.25, abs=1e-6)


def test_a_dark_read_below_the_offset_read_keeps_its_sign(tmp_path):
    figures = frames.dark(write_exposure(write_frames(tmp_path, [(0, 0, -0.0008), (0, 0, -0.0008)], held=DARK + 0.002), 3))
    assert figures["dark_readout_mv"] == pytest.approx(-0.2, abs=1e-6)
    assert figures["hold_level_mv"] == pytest.approx(2.0, abs=1e-6)


@pytest.mark.parametrize("exposure, expected", [(1.05e-6, 0.25), (0.8e-6, 0.0), (0.7e-6, -0.1)])
def test_the_droop_is_taken_over_the_exposure_beyond_the_read_delay(tmp_path, exposure, expected):
    # PD falls 1 mV/us from every reset; the read comes 0.8 us after its own
    folder = write_exposure(write_frames(tmp_path, [(0, 0, 0), (0, 0, 0)]), 3, exposure=exposure, droop=1e3)
    assert frames.dark(folder)["pd_droop_mv"] == pytest.approx(expected, abs=1e-6)


def test_the_dark_signal_at_col_is_added_back_to_the_read():
    # COL falls 0.8 mV/us all along; exposure 3.8 us, read 0.8 us after its reset, so 2.4 mV, and the read
    # 3 mV below the trim read at OUT (0.75 mV at COL) becomes 1.65 mV above it
    times = [index * 1e-7 for index in range(101)]
    wave = {"col": [0.6 - 800 * moment for moment in times]}
    pixel = {"rst": [1.8 if moment < 0.4e-6 or 5.0e-6 <= moment < 5.4e-6 else 0 for moment in times],
             "pd": [1.3 - 1000 * moment for moment in times]}
    frame = {"sample": 4.2e-6 + 0.05e-7, "start": 6.2e-6 + 0.05e-7}
    column, diode = frames.dark_signal(times, wave, times, pixel, frame)
    opened = frames.crossings(times, pixel["rst"], 0.9, rising=False)[0]
    assert column == pytest.approx(800 * (frame["sample"] - opened - 0.8e-6 - (frame["start"] - 5.4e-6 + 0.05e-6) + 0.8e-6), rel=1e-6)
    assert diode == pytest.approx(column * 1.25, rel=1e-6)


def test_a_dark_record_without_a_reset_before_its_read_fails():
    times = [index * 1e-7 for index in range(101)]
    pixel = {"rst": [1.8 if moment < 0.4e-6 else 0 for moment in times], "pd": [1.3] * len(times)}
    with pytest.raises(MeasureError, match="RST does not fall"):
        frames.dark_signal(times, {"col": [0.6] * len(times)}, times, pixel, {"sample": 4.2e-6, "start": 6.2e-6})


def test_a_dark_record_without_its_exposure_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="exposure.txt is missing"):
        frames.dark(write_frames(tmp_path, [(0, 0, 0), (0, 0, 0)]))


@pytest.mark.parametrize("hold_frames, table, match", [
    (1, [(0, 0, 0), (6.5, 0.2, -0.8)], "has light"),
    (0, [(0, 0, 0), (0, 0, 0)], "not an offset read"),
    (1, [], "no pixel frame"),
])
def test_a_dark_record_that_cannot_be_judged_fails(tmp_path, hold_frames, table, match):
    with pytest.raises(MeasureError, match=match):
        frames.dark(write_exposure(write_frames(tmp_path, table, hold_frames=hold_frames), hold_frames + len(table)))


def test_a_missing_dark_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="frames.txt is missing"):
        frames.dark(tmp_path)


def test_a_read_that_answers_its_light_has_no_error(tmp_path):
    table = [(0, 0, 0), (6.5, 0.2, -0.8), (0, 0, 0), (6.5, 0.2, -0.8), (0, 0, 0)]
    figures = frames.figures(write_frames(tmp_path, table))
    assert figures["error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["history_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(-0.03, -0.012), (-0.012, -0.03)])
def test_the_worst_lag_is_taken_in_either_order(tmp_path, first, second):
    table = [KNOWN[0], KNOWN[1], (0, 0, first), KNOWN[3], (0, 0, second)]
    assert frames.figures(write_frames(tmp_path, table))["lag_pct"] == pytest.approx(3.2, abs=1e-6)


@pytest.mark.parametrize("later", [-0.77, -0.81])
def test_history_keeps_its_sign_against_the_first_bright_frame(tmp_path, later):
    # the first bright frame reads 1% short, the later one 3% short or 1% long
    table = [KNOWN[0], KNOWN[1], KNOWN[2], (6.5, 0.2, later), KNOWN[4]]
    expected = abs((later + 0.8) - 0.01) * 100
    assert frames.figures(write_frames(tmp_path, table))["history_pct"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("order", [(0.002, -0.05), (-0.05, 0.002)])
def test_the_worst_read_is_taken_in_either_order(tmp_path, order):
    table = [(0, 0, order[0]), KNOWN[1], KNOWN[2], KNOWN[3], (0, 0, order[1])]
    assert frames.figures(write_frames(tmp_path, table))["error_pct"] == pytest.approx(5.0, abs=1e-6)


def test_light_inside_the_hold_is_counted(tmp_path):
    # the light falls through 1% of its level at 0.70198 us, so a sample at 0.601 us leaves 0.1 us inside the hold;
    # COL is then half way down a 0.4 V fall
    table = [(0, 0, 0), (6.5, 0.4, -0.8), (0, 0, 0), (6.5, 0.4, -0.8), (0, 0, 0)]
    figures = frames.figures(write_frames(tmp_path, table, fall=0.6e-6))
    assert figures["overlap_us"] == pytest.approx(0.70198 - 0.601, abs=1e-5)


@pytest.mark.parametrize("table, match", [
    ([(0, 0, 0)] * 5, "no frame has light"),
    ([(6.5, 0.2, -0.8), (0, 0, 0), (6.5, 0.2, -0.8)], "follows dark frames"),
    ([(0, 0, 0), (6.5, 0.2, -0.8), (0, 0, 0)], "follows another"),
    ([(0, 0, 0), (6.5, 0.2, -0.8), (6.5, 0.2, -0.8)], "no dark frame follows"),
    ([(0, 0, 0), (6.5, 0.1, -0.4), (0, 0, 0), (6.5, 0.2, -0.8), (0, 0, 0)], "frame 2 moved COL by 100 mV"),
])
def test_a_sequence_that_cannot_be_judged_fails(tmp_path, table, match):
    with pytest.raises(MeasureError, match=match):
        frames.figures(write_frames(tmp_path, table))


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="frames.txt is missing"):
        frames.figures(tmp_path)


def test_a_garbled_file_fails():
    with pytest.raises(MeasureError, match="not a row of numbers"):
        frames.figures(CASES / "frames_garbled")


def test_a_file_with_too_few_columns_fails(tmp_path):
    lines = (CASES / "frames_known" / "frames.txt").read_text().splitlines()
    (tmp_path / "frames.txt").write_text("\n".join(" ".join(line.split()[:10]) for line in lines) + "\n")
    with pytest.raises(MeasureError, match="10 columns, not 14"):
        frames.figures(tmp_path)


def test_main_prints_figures_and_refuses_a_missing_file(tmp_path, monkeypatch, capsys):
    shutil.copytree(CASES / "frames_known", tmp_path, dirs_exist_ok=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert frames.main([]) == 0
    assert re.search(r"(?m)^lag_pct = 3.2$", capsys.readouterr().out)
    (tmp_path / "frames.txt").unlink()
    assert frames.main([]) == 1
    assert "frames.txt is missing" in capsys.readouterr().out


# IDLE COLUMN
# The first row reads 1.2 mV at OUT above the offset read, the steady rows two on 0.4 and 0.6 mV
IDLE = [(0, 0, 0.0012), (0, 0, 0.0002), (0, 0, 0.0004), (0, 0, 0.0006)]


def write_idle(folder, held_table=IDLE, unheld_table=IDLE, idle_rows=1, hold_idle=(True, False)):
    write_frames(folder, held_table, idle_rows=idle_rows, hold_idle=hold_idle[0])
    return write_frames(folder, unheld_table, idle_rows=idle_rows, hold_idle=hold_idle[1], name="frames_unheld.txt")


def test_the_first_row_after_an_idle_column_against_the_steady_rows(tmp_path):
    unheld = [(0, 0, -0.004), *IDLE[1:]]
    figures = frames.idle(write_idle(tmp_path, unheld_table=unheld))
    assert figures["first_row_mv"] == pytest.approx(0.175, abs=1e-6)
    assert figures["first_row_unheld_mv"] == pytest.approx(-1.125, abs=1e-6)


@pytest.mark.parametrize("hold_idle, match", [((False, False), "HOLD falls while the column is idle"),
                                              ((True, True), "HOLD is not low for a row time")])
def test_an_idle_record_with_the_wrong_hold_fails(tmp_path, hold_idle, match):
    with pytest.raises(MeasureError, match=match):
        frames.idle(write_idle(tmp_path, hold_idle=hold_idle))


def test_an_idle_record_without_a_row_time_of_idle_column_fails(tmp_path):
    with pytest.raises(MeasureError, match="less than a row time"):
        frames.idle(write_idle(tmp_path, idle_rows=0))


def test_an_idle_record_without_steady_rows_fails(tmp_path):
    with pytest.raises(MeasureError, match="2 pixel rows"):
        frames.idle(write_idle(tmp_path, IDLE[:2]))


def test_an_idle_record_missing_its_unheld_run_fails(tmp_path):
    write_idle(tmp_path)
    (tmp_path / "frames_unheld.txt").unlink()
    with pytest.raises(MeasureError, match="frames_unheld.txt is missing"):
        frames.idle(tmp_path)


def test_main_refuses_an_unknown_post():
    with pytest.raises(SystemExit, match="usage"):
        frames.main(["idel"])
