import hashlib
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import results  # noqa: E402

CASE = "tests/cases/results_known"
CONFIGS = [f"{CASE}/small.toml", f"{CASE}/block.toml"]


def folders(base):
    return {"small": Path(base) / "small", "block": Path(base) / "block"}


def copied(tmp_path):
    shutil.copytree(ROOT / CASE / "runs", tmp_path / "runs")
    return tmp_path / "runs"


def row_line(text, label):
    found = [line for line in text.splitlines() if line.startswith(f"| {label} |")]
    assert len(found) == 1, f"{label} is in {len(found)} lines"
    return found[0]


# KNOWN REPORT
def test_known_tables():
    texts = results.blocks(CONFIGS, folders(ROOT / CASE / "runs"), "commit abc1234")
    locked, own = texts["results"], texts["own results"]
    assert locked.startswith(f"Made at commit abc1234 by `signoff run {CASE}/small.toml --out {CASE}/runs/small` (SIGNOFF OPEN).")
    assert row_line(locked, "gain") == "| gain | 3.88 to 4.12 | 4.02 | 3.95 | 4.1 | met | extracted core with schematic cells |"
    residual = row_line(locked, r"trimmed residual, \|mean\| + 3 sigma of 30 dies, 0 and 70 C, 1.7 and 1.9 V (mV)")
    assert "| within 2 | 1.8 (70 C) | – | – | met |" in residual
    assert "missed (stretch, gates nothing)" in row_line(locked, "stretch: the same within 1 mV (mV)")
    assert "| not measured | – | – | pending, not measured | no run yet |" in row_line(locked, "model against transistors, each die's offset (mV)")
    assert "- model_offset: the model is not built yet." in locked
    assert "lag" not in locked

    assert "signoff/block.toml" not in locked and f"`signoff run {CASE}/block.toml --out {CASE}/runs/block` (SIGNOFF PASS)" in own
    assert row_line(own, "lag, a dark frame after a full-scale one against the dark frames before, of full scale (%)").endswith(
        "| at most 1 | 0.06 | 1.2 | 0.4 | missed, pending | extracted core with schematic cells | small |")
    assert "| 0.61 (die 2) | – | – |" in row_line(own, "largest trim step, each of 30 dies (mV)")
    assert row_line(own, "capacitance on COL (pF)").endswith("| met | schematic | small |")
    assert row_line(own, "core alone: open-loop gain at the bottom of the swing (dB)").endswith(
        "| at least 37.2 | 42.6 | 39.6 | – | met | extracted core | block |")


# WORST OF
@pytest.mark.parametrize("low, high, values, expected", [
    (None, 1.0, [0.2, 0.9], 0.9),
    (None, 1.0, [0.9, 0.2], 0.9),
    (9.0, None, [12.9, 15.4], 12.9),
    (9.0, None, [15.4, 12.9], 12.9),
    (-2.0, 2.0, [-1.5, 1.8], 1.8),
    (-2.0, 2.0, [1.8, -1.5], 1.8),
    (-2.0, 2.0, [-1.9, 1.8], -1.9),
    (-2.0, 2.0, [1.8, -1.9], -1.9),
    (3.88, 4.12, [4.05, 3.99], 4.05),
    (3.88, 4.12, [3.99, 4.05], 4.05),
])
def test_worst_of(low, high, values, expected):
    row = results.Row("row", "small", "bench", "", "", low, high, ["tt"], False, False)
    assert results.worst(row, [results.Figure(value, "tt", "") for value in values]).value == expected


@pytest.mark.parametrize("values, expected", [([0.2, -4.5, 3.0], -4.5), ([3.0, 0.2, -4.5], -4.5), ([4.5, -3.0], 4.5)])
def test_a_row_without_a_limit_shows_its_largest_figure(values, expected):
    row = results.Row("row", "small", "bench", "", "mV", None, None, ["tt"], False, True)
    assert row.printed and row.limit == "none"
    assert results.worst(row, [results.Figure(value, "tt", "") for value in values]).value == expected


def test_a_stretch_row_with_a_limit_is_not_printed_only():
    assert not results.Row("row", "small", "bench", "", "mV", -1.0, 1.0, ["tt"], False, True).printed
    assert not results.Row("row", "small", "bench", "", "mV", None, None, ["tt"], False, False).printed


def test_worst_per_corner_keeps_its_condition():
    row = results.Row("row", "small", "bench", "", "mV", -2.0, 2.0, ["tt"], False, False)
    run = results.Run("small", "", Path("."), {}, {"row": [results.Figure(0.4, "tt", "0 C"), results.Figure(-1.7, "tt", "70 C")]}, {}, {})
    assert results.corner_cells(row, run, ["tt", "slow"]) == ["-1.7 (70 C)", "–"]


def test_places():
    assert results.parse_where("tt temp=70 vdd=1.9, 3sigma of 30 samples", "x") == ("tt", "70 C, 1.9 V")
    assert results.parse_where("tt sample 12", "x") == ("tt", "die 12")
    assert results.parse_where("ff_hot vdd=1.7", "x") == ("ff_hot", "1.7 V")
    assert results.parse_where("ss_hot t_exposure=3.8u", "x") == ("ss_hot", "exposure 3.8 us")
    assert results.parse_where("ss_cold, sigma of 30 samples", "x") == ("ss_cold", "")
    with pytest.raises(results.ResultsError, match="cannot read 'nowhere'"):
        results.parse_where("tt nowhere", "x")


# MISSING OR GARBLED REPORTS
def test_missing_report(tmp_path):
    runs = copied(tmp_path)
    (runs / "small" / "report.json").unlink()
    with pytest.raises(results.ResultsError, match="report.json is missing"):
        results.blocks(CONFIGS, folders(runs), "commit abc1234")


def test_garbled_report(tmp_path):
    runs = copied(tmp_path)
    (runs / "block" / "report.json").write_text('{"name": "block", "checks": {')
    with pytest.raises(results.ResultsError, match="not a sign-off report"):
        results.blocks(CONFIGS, folders(runs), "commit abc1234")


def test_figure_missing_at_a_corner(tmp_path):
    runs = copied(tmp_path)
    path = runs / "small" / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("noise,slow")))
    with pytest.raises(results.ResultsError, match="row noise has no figure at slow"):
        results.blocks(CONFIGS, folders(runs), "commit abc1234")


def test_garbled_value(tmp_path):
    runs = copied(tmp_path)
    path = runs / "small" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("gain,slow,3.95", "gain,slow,about 4"))
    with pytest.raises(results.ResultsError, match="'about 4', not a number"):
        results.blocks(CONFIGS, folders(runs), "commit abc1234")


def test_row_missing_from_the_table(tmp_path):
    runs = copied(tmp_path)
    path = runs / "block" / "spec" / "table.md"
    path.write_text("\n".join(path.read_text().splitlines()[:2]) + "\n")
    with pytest.raises(results.ResultsError, match="has no row open_loop_gain_bottom"):
        results.blocks(CONFIGS, folders(runs), "commit abc1234")


def test_unmeasured_row_that_is_not_pending(tmp_path):
    runs = copied(tmp_path)
    path = runs / "small" / "report.json"
    report = json.loads(path.read_text())
    del report["checks"]["spec"]["items"][3]["pending"]
    path.write_text(json.dumps(report))
    with pytest.raises(results.ResultsError, match="model_offset has no figure and is not pending"):
        results.blocks(CONFIGS, folders(runs), "commit abc1234")


def test_sources(tmp_path):
    bench = tmp_path / "step"
    for corner, second in (("tt", "* pixel"), ("slow", "* pixel")):
        (bench / corner).mkdir(parents=True)
        (bench / corner / "cells.spice").write_text(f"* The cells of bench step\n* core, extracted by Magic\n{second}\n")
    assert results.cells_source(bench) == "extracted core with schematic cells"
    (bench / "slow" / "cells.spice").write_text("* The cells of bench step\n* core\n* pixel\n")
    with pytest.raises(results.ResultsError, match="different netlists"):
        results.cells_source(bench)
    with pytest.raises(results.ResultsError, match="no run with a cells.spice"):
        results.cells_source(tmp_path / "noise")


# WRITING
def test_blocks_written_between_markers_only(tmp_path):
    texts = {"results": "table one", "own results": "table two"}
    page = tmp_path / "page.md"
    page.write_text("# Page\n\nBefore.\n\n<!-- results: written by tools/results.py -->\nold\n<!-- end of results -->\n\nBetween.\n\n"
                    "<!-- own results: written by tools/results.py -->\n<!-- end of own results -->\nAfter.\n")
    results.write(texts, [page])
    assert page.read_text() == ("# Page\n\nBefore.\n\n<!-- results: written by tools/results.py -->\ntable one\n<!-- end of results -->\n\n"
                                "Between.\n\n<!-- own results: written by tools/results.py -->\ntable two\n<!-- end of own results -->\nAfter.\n")


def test_missing_marker_writes_nothing(tmp_path):
    good, bad = tmp_path / "good.md", tmp_path / "bad.md"
    text = "<!-- results: written by tools/results.py -->\n<!-- end of results -->\n<!-- own results: written by tools/results.py -->\n<!-- end of own results -->\n"
    good.write_text(text)
    bad.write_text("<!-- results: written by tools/results.py -->\n<!-- end of results -->\n")
    with pytest.raises(results.ResultsError, match="own results"):
        results.write({"results": "one", "own results": "two"}, [good, bad])
    assert good.read_text() == text


def test_main_writes_both_files_alike(tmp_path):
    markers = "<!-- results: written by tools/results.py -->\n<!-- end of results -->\n\n<!-- own results: written by tools/results.py -->\n<!-- end of own results -->\n"
    readme, datasheet = tmp_path / "README.md", tmp_path / "datasheet.md"
    readme.write_text("# Readme\n\n" + markers)
    datasheet.write_text("# Datasheet\n\n" + markers)
    status = results.main(["--runs", f"{CASE}/runs", "--configs", *CONFIGS, "--run-name", "commit abc1234",
                           "--files", str(readme), str(datasheet)])
    assert status == 0
    assert readme.read_text().split("\n", 1)[1] == datasheet.read_text().split("\n", 1)[1]
    assert "| gain | 3.88 to 4.12 | 4.02 |" in readme.read_text()
    (tmp_path / "datasheet.md").unlink()
    assert results.main(["--runs", f"{CASE}/runs", "--configs", *CONFIGS, "--run-name", "x", "--files", str(readme), str(datasheet)]) == 1


# RUN NAME FROM GIT
def test_commit_read_where_the_run_was_made(tmp_path):
    def git(*words):
        return subprocess.run(["git", "-C", str(tmp_path), "-c", "user.name=test", "-c", "user.email=test@localhost", *words],
                              check=True, capture_output=True, text=True).stdout.strip()

    git("init", "-q")
    deck = tmp_path / "benches" / "step.sp"
    deck.parent.mkdir()
    deck.write_text("Rowmend step\n.end\n")
    git("add", "benches/step.sp")
    git("commit", "-q", "-m", "deck")
    folder = tmp_path / "build" / "run"
    folder.mkdir(parents=True)
    report = {"inputs": {"benches/step.sp": hashlib.sha256(deck.read_bytes()).hexdigest()}}
    run = results.Run("small", "", folder, report, {}, {}, {})
    assert results.commit_of([run]) == f"commit {git('rev-parse', '--short', 'HEAD')}"

    deck.write_text("Rowmend step, changed\n.end\n")
    with pytest.raises(results.ResultsError, match="benches/step.sp has changed since the small run"):
        results.commit_of([run])
