import pytest

from rowmend import post
from rowmend.measure import MeasureError

START, FINAL = 2e-6, 3e-6


def record(folder, name, points):
    """A wrdata file of OUT and COL from (time, out, col) breakpoints, each vector with its own time column."""
    lines = [f"{t:.12e} {out:.12e} {t:.12e} {col:.12e}" for t, out, col in points]
    (folder / name).write_text("\n".join(lines) + "\n")


def write_step(folder, gain=4.0, bright=0.25, dark=0.001, released=0.007, settle=50e-9):
    """A bright and a dark row: COL rises at START by bright (or dark) within 10 ns, and OUT falls by gain times it.

    Before the step OUT still sits released volts above its level, as it does while SO's release settles, and
    it reaches its final value settle after START.
    """
    (folder / "run.log").write_text(f"step_start = {START}\nstep_final = {FINAL}\n")
    for name, rise in (("step.txt", bright), ("step_dark.txt", dark)):
        record(folder, name, [(0, 1.5 + released, 0.4), (START, 1.5 + released, 0.4),
                              (START + 10e-9, 1.5 + released - gain * rise * 10e-9 / settle, 0.4 + rise),
                              (START + settle, 1.5 - gain * rise, 0.4 + rise), (FINAL + 0.1e-6, 1.5 - gain * rise, 0.4 + rise)])
    return folder


def test_the_gain_is_the_bright_read_against_the_dark_one(tmp_path):
    figures = post.step(write_step(tmp_path))
    # OUT before the step, 7 mV off, would give 4.028
    assert figures["gain"] == pytest.approx(4.0, abs=1e-9)
    assert figures["col_step_mv"] == pytest.approx(249.0)
    # the last breakpoint outside the band, 10 ns after the step, while OUT is still on its way
    assert figures["settle_us"] == pytest.approx(0.01, abs=1e-6)


@pytest.mark.parametrize("gain", [3.9, 4.1])
def test_a_gain_either_side_of_four_is_read_with_its_sign(tmp_path, gain):
    assert post.step(write_step(tmp_path, gain=gain))["gain"] == pytest.approx(gain, abs=1e-9)


def test_an_output_that_rises_with_the_column_reads_a_negative_gain(tmp_path):
    assert post.step(write_step(tmp_path, gain=-4.0))["gain"] == pytest.approx(-4.0, abs=1e-9)


def test_a_missing_dark_row_fails(tmp_path):
    (write_step(tmp_path) / "step_dark.txt").unlink()
    with pytest.raises(MeasureError, match="step_dark.txt is missing"):
        post.step(tmp_path)


def test_a_garbled_record_fails(tmp_path):
    (write_step(tmp_path) / "step.txt").write_text("0 1.5 0 zero\n")
    with pytest.raises(MeasureError, match="not a row of numbers"):
        post.step(tmp_path)


def test_a_log_without_the_window_fails(tmp_path):
    (write_step(tmp_path) / "run.log").write_text("step_start = 2e-06\n")
    with pytest.raises(MeasureError, match="step_final"):
        post.step(tmp_path)
