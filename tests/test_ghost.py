import re

import pytest

from rowmend import ghost
from rowmend.measure import MeasureError

from test_frames import at_moments, write_frames

ROW = 3e-6
EDGE = 2e-9
VREFOUT = 1.47
DARK = 0.75
HELD = 0.748
OFFSET = 0.004
VBN = 0.579
VBNS = 0.58

# After the offset read: three dark frames, full scale, dark, five times full scale, the dark frame after it,
# full scale and dark. Each frame is (light in nA, COL step in V, OUT - VREFOUT in V less the offset read).
# The dark reads before the over-exposed frame average 4 mV, so the one after it is 1.5 mV off (0.15%), and
# the second full-scale read is 2.5 mV below the first (0.25%).
KNOWN = [(0, 0, 0.001), (0, 0, 0.003), (0, 0, 0.002), (6.5, 0.2, -0.79), (0, 0, 0.010),
         (32.5, 0.6, -1.38), (0, 0, 0.0055), (6.5, 0.2, -0.7925), (0, 0, 0.002)]
OVER_FRAME = 6

# VBNS and VBN in the over-exposed frame: (time after the frame's start, move from their level)
KICKS = [(1.0e-6, -0.010), (1.7e-6, 0.006)]


def write_record(folder, table=KNOWN, offset=OFFSET, kicks=KICKS, over_frame=OVER_FRAME):
    """frames.txt as test_frames writes it, an offset read with COL held at HELD and then table's frames, and
    bias.txt beside it. VBNS and VBN move by kicks in frame over_frame (from 1)."""
    write_frames(folder, table, offset=offset, held=HELD)
    end = (len(table) + 1) * ROW + 50e-9
    bias = {0: {"vbn": VBN, "vbns": VBNS}, round(end, 15): {"vbn": VBN, "vbns": VBNS}}
    start = over_frame * ROW
    for moment in (start, start + 0.5e-6, start + 2 * ROW):
        bias[round(moment, 15)] = {"vbn": VBN, "vbns": VBNS}
    for moment, move in kicks:
        bias[round(start + moment, 15)] = {"vbn": VBN + move / 4, "vbns": VBNS + move}
    (folder / "bias.txt").write_text(at_moments(bias, ghost.BIAS_SIGNALS))
    return folder


def test_known_record_gives_its_ghosts(tmp_path):
    figures = ghost.figures(write_record(tmp_path))
    assert figures["frame_count"] == 9
    assert figures["over_light"] == pytest.approx(5.0, rel=1e-9)
    assert figures["ghost_dark_pct"] == pytest.approx(0.15, abs=1e-6)
    assert figures["ghost_bright_pct"] == pytest.approx(0.25, abs=1e-6)
    assert figures["dark_level_mv"] == pytest.approx(4.0 + OFFSET * 1e3, abs=1e-6)
    assert figures["frame7_read_mv"] == pytest.approx(5.5 + OFFSET * 1e3, abs=1e-6)


def test_the_offset_cancels_in_every_ghost(tmp_path):
    figures = ghost.figures(write_record(tmp_path, offset=-0.02))
    assert figures["ghost_dark_pct"] == pytest.approx(0.15, abs=1e-6)
    assert figures["ghost_bright_pct"] == pytest.approx(0.25, abs=1e-6)


@pytest.mark.parametrize("after, expected", [(0.0055, 0.15), (0.0025, 0.15), (0.0085, 0.45), (-0.002, 0.6)])
def test_the_dark_ghost_is_taken_against_the_mean_of_every_dark_read_before(tmp_path, after, expected):
    table = [*KNOWN[:6], (0, 0, after), *KNOWN[7:]]
    assert ghost.figures(write_record(tmp_path, table))["ghost_dark_pct"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("later, expected", [(-0.7925, 0.25), (-0.7875, 0.25), (-0.795, 0.5)])
def test_the_bright_ghost_compares_the_full_scale_reads_around_the_over_exposed_frame(tmp_path, later, expected):
    table = [*KNOWN[:7], (6.5, 0.2, later), KNOWN[8]]
    assert ghost.figures(write_record(tmp_path, table))["ghost_bright_pct"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("kicks, expected", [
    ([(1.0e-6, -0.010), (1.7e-6, 0.006)], -10.0),
    ([(1.0e-6, 0.006), (1.7e-6, -0.010)], -10.0),
    ([(1.0e-6, 0.010), (1.7e-6, -0.006)], 10.0),
    ([(1.0e-6, -0.006), (1.7e-6, 0.010)], 10.0),
])
def test_the_larger_kick_is_taken_with_its_sign_in_either_order(tmp_path, kicks, expected):
    figures = ghost.figures(write_record(tmp_path, kicks=kicks))
    assert figures["vbns_kick_mv"] == pytest.approx(expected, abs=1e-6)
    assert figures["vbn_kick_mv"] == pytest.approx(expected / 4, abs=1e-6)


def test_a_frame_far_past_full_scale_is_accepted(tmp_path):
    table = [*KNOWN[:5], (130.0, 0.75, -1.45), *KNOWN[6:]]
    figures = ghost.figures(write_record(tmp_path, table))
    assert figures["over_light"] == pytest.approx(20.0, rel=1e-9)
    assert figures["ghost_dark_pct"] == pytest.approx(0.15, abs=1e-6)


@pytest.mark.parametrize("table, match", [
    ([(0, 0, 0)] * 9, "no frame has light"),
    ([*KNOWN[:5], (6.5, 0.2, -0.79), *KNOWN[6:]], "none is over-exposed"),
    (KNOWN[:6], "no dark frame follows"),
    ([*KNOWN[:6], (6.5, 0.2, -0.79), *KNOWN[7:]], "no dark frame follows"),
    ([(6.5, 0.2, -0.79), (32.5, 0.6, -1.38), *KNOWN[6:]], "no dark frame comes before"),
    ([*KNOWN[:3], *KNOWN[4:]], "no full-scale frame comes before"),
    (KNOWN[:7], "no full-scale frame follows"),
    ([*KNOWN[:7], (6.6, 0.2, -0.8), KNOWN[8]], "different light"),
    ([*KNOWN[:7], (8.0, 0.25, -0.99), KNOWN[8]], "different light"),
    ([*KNOWN[:3], (6.5, 0.1, -0.4), *KNOWN[4:]], "frame 4 moved COL by 100 mV"),
])
def test_a_record_that_cannot_be_judged_fails(tmp_path, table, match):
    with pytest.raises(MeasureError, match=match):
        ghost.figures(write_record(tmp_path, table))


@pytest.mark.parametrize("name", ["frames.txt", "bias.txt"])
def test_a_missing_file_fails(tmp_path, name):
    write_record(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError, match=f"{name} is missing"):
        ghost.figures(tmp_path)


@pytest.mark.parametrize("name", ["frames.txt", "bias.txt"])
def test_a_garbled_row_fails(tmp_path, name):
    write_record(tmp_path)
    lines = (tmp_path / name).read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    (tmp_path / name).write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=f"{name}:6 is not a row of numbers"):
        ghost.figures(tmp_path)


def test_main_prints_figures_and_refuses_a_missing_file(tmp_path, monkeypatch, capsys):
    write_record(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ghost.main() == 0
    output = capsys.readouterr().out
    assert re.search(r"(?m)^ghost_dark_pct = 0\.15$", output)
    assert re.search(r"(?m)^ghost_bright_pct = 0\.25$", output)
    (tmp_path / "frames.txt").unlink()
    assert ghost.main() == 1
    assert "frames.txt is missing" in capsys.readouterr().out
