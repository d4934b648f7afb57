import re
from pathlib import Path

import pytest

from rowmend import readout, residual, spice, trim
from rowmend.spice import SpiceError

CASES = Path(__file__).parent / "cases"
CELLS = CASES / "readout_cells.spice"
HEADER = "* tt\n.option seed=7\n.temp 27\n.param vdd=1.8\n"


# PROBES

def test_probes_reach_the_mos_devices_of_every_cell_in_the_column():
    shifts = readout.probes(CELLS.read_text())
    assert shifts["delvto_xcolumn_xamp_xcore_xm2"] == "@m.xcolumn.xamp.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt[delvto]"
    assert shifts["delvto_xcolumn_xamp_xcore_xm4"] == "@m.xcolumn.xamp.xcore.xm4.msky130_fd_pr__pfet_01v8[delvto]"
    assert shifts["delvto_xcolumn_xpixel_xselect"] == "@m.xcolumn.xpixel.xselect.msky130_fd_pr__nfet_01v8[delvto]"
    assert "delvto_xcolumn_xload_xsink" in shifts and "delvto_xcolumn_xbias_xdiode" in shifts
    assert "delvto_xcolumn_xamp_xnet_xsx" in shifts
    assert not any("xfilter" in name for name in shifts)


def test_a_netlist_without_the_core_is_refused():
    text = CELLS.read_text()
    with pytest.raises(SpiceError, match="core"):
        readout.probes(text[:text.index("* core")])


# DECK TEXT

def test_includes_are_spliced_in_against_their_own_folder(tmp_path):
    (tmp_path / "rig").mkdir()
    (tmp_path / "top.spice").write_text("* top\n.include rig/middle.spice\nr1 a 0 1k\n")
    (tmp_path / "rig" / "middle.spice").write_text('.include "../leaf.spice"\nr2 b 0 2k\n')
    (tmp_path / "leaf.spice").write_text("r3 c 0 3k\n")
    assert readout.inlined(tmp_path / "top.spice") == "* top\nr3 c 0 3k\nr2 b 0 2k\nr1 a 0 1k\n"


def test_a_missing_or_circular_include_is_refused(tmp_path):
    (tmp_path / "top.spice").write_text(".include gone.spice\n")
    with pytest.raises(SpiceError, match="gone.spice is missing"):
        readout.inlined(tmp_path / "top.spice")
    (tmp_path / "top.spice").write_text(".include top.spice\n")
    with pytest.raises(SpiceError, match="includes itself"):
        readout.inlined(tmp_path / "top.spice")


def test_the_register_is_reached_through_a_lower_case_link(tmp_path):
    library = tmp_path / "Build" / "Trim_Ctrl.vvp"
    library.parent.mkdir()
    library.write_text("vvp")
    text = f'.model trim_register d_cosim simulation="ivlng" sim_args=["{library}"]\n'
    assert readout.linked_cosim(text, tmp_path) == '.model trim_register d_cosim simulation="ivlng" sim_args=["./trim_ctrl.vvp"]\n'
    assert (tmp_path / "trim_ctrl.vvp").resolve() == library
    with pytest.raises(SpiceError, match="make rtl"):
        readout.linked_cosim(text.replace("Trim_Ctrl", "gone"), tmp_path)


def control(deck):
    return deck[deck.index(".control"):deck.index(".endc")]


def test_a_static_deck_sets_the_code_and_runs_its_transient_once(tmp_path):
    deck = readout.dark_deck(HEADER, CELLS, 46, tmp_path, shifts={"delvto_a": "@m.xa.msky130_fd_pr__nfet_01v8[delvto]"})
    assert re.findall(r"(?m)^\.param code=\S+", deck)[-1] == ".param code=46"
    assert len(re.findall(r"(?im)^\.tran\b", deck)) == 1
    assert not re.search(r"(?im)^\s*(run|tran)\b", control(deck))
    assert "let delvto_a = @m.xa.msky130_fd_pr__nfet_01v8[delvto]\nprint delvto_a" in deck
    assert "offset_mv" in deck and "$ROOT" not in deck
    assert not re.search(r"(?im)^\.include .*benches", deck)


def test_a_logic_deck_reads_after_the_load_and_measures_the_pins(tmp_path, monkeypatch):
    library = tmp_path / "build" / "rtl" / "trim_ctrl.vvp"
    library.parent.mkdir(parents=True)
    library.write_text("vvp")
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    deck = readout.dark_deck(HEADER, CELLS, 5, tmp_path, logic=True)
    assert ".param t_start={t_trim_read-t_wait}" in deck
    assert re.search(r"(?m)^\.param .*\bt_trim_wait=7u\b", deck)
    assert len(re.findall(r"(?m)^\.meas tran level_trim\d find v\(trim\d\) at=\{t_loaded\}", deck)) == 6
    assert 'sim_args=["./trim_ctrl.vvp"]' in deck
    assert not re.search(r"(?m)^vdd ", deck)


def test_a_pixel_deck_reads_one_dark_row_through_the_pixel(tmp_path):
    deck = readout.dark_deck(HEADER, CELLS, 46, tmp_path, pixel=True)
    assert "ONE ROW THROUGH THE PIXEL" in deck and "DARK READOUT WITH COL HELD" not in deck
    assert re.findall(r"(?m)^\.param code=\S+", deck)[-1] == ".param code=46"
    assert "offset_mv" in deck
    with pytest.raises(ValueError, match="trim register"):
        readout.dark_deck(HEADER, CELLS, 46, tmp_path, logic=True, pixel=True)


def test_a_held_deck_is_the_search_read(tmp_path):
    deck = readout.dark_deck(HEADER, CELLS, 46, tmp_path)
    assert "DARK READOUT WITH COL HELD" in deck and "ONE ROW THROUGH THE PIXEL" not in deck


def test_a_code_outside_six_bits_is_refused(tmp_path):
    with pytest.raises(ValueError):
        readout.dark_deck(HEADER, CELLS, 64, tmp_path)


# LOADED CODE

def levels(code, supply=1.8):
    return {f"level_trim{bit}": supply * (code >> bit & 1) for bit in range(6)}


def test_the_pins_read_back_the_code_msb_first():
    assert readout.loaded_code(levels(46), 1.8) == 46
    assert readout.loaded_code(levels(29), 1.8) == 29


def test_a_pin_off_the_rails_or_missing_is_refused():
    with pytest.raises(SpiceError, match="TRIM3 sits at 0.9 V"):
        readout.loaded_code(levels(46) | {"level_trim3": 0.9}, 1.8)
    found = levels(46)
    del found["level_trim0"]
    with pytest.raises(SpiceError, match="level_trim0"):
        readout.loaded_code(found, 1.8)


# DIE

class FakeRuns:
    """Stands in for ngspice: offset_mv follows the code, and the shifts come from a table that a test may change."""

    def __init__(self, monkeypatch):
        self.shift = 0.0
        self.decks = []
        monkeypatch.setattr(readout.spice, "run", self.run)

    def run(self, deck, folder, name):
        self.decks.append(deck)
        (Path(folder) / f"{name}.log").write_text("")
        code = int(re.findall(r"(?m)^\.param code=(\d+)$", deck)[-1])
        found = {"offset_mv": -3.0 + 0.5 * trim.signed_level(code)}
        found |= {name: self.shift for name in re.findall(r"(?m)^print (\S+)$", deck)}
        return found


def test_a_die_reads_once_per_deck_and_keeps_its_shifts(tmp_path, monkeypatch):
    runs = FakeRuns(monkeypatch)
    die = readout.Die(HEADER.replace(".temp 27", ".temp 27.0"), CELLS, tmp_path)
    assert die.read(2, 27, 1.8) == pytest.approx(-4.0)
    assert die.read(2) == pytest.approx(-4.0)
    assert die.read(2, 70, 1.8) == pytest.approx(-4.0)
    assert die.runs == 2 and len(runs.decks) == 2
    assert ".temp 70" in runs.decks[-1]


@pytest.mark.parametrize("header, match", [("* tt\n.param vdd=1.8\n", "0 temperatures"),
                                           (HEADER + ".temp 70\n", "2 temperatures"),
                                           (HEADER.replace("vdd=1.8", "vdd={supply}"), "not numbers")])
def test_a_header_without_one_temperature_and_supply_is_refused(tmp_path, header, match):
    with pytest.raises(SpiceError, match=match):
        readout.Die(header, CELLS, tmp_path)


def test_a_shift_that_moves_between_reads_fails(tmp_path, monkeypatch):
    runs = FakeRuns(monkeypatch)
    die = readout.Die(HEADER, CELLS, tmp_path)
    die.read(0)
    runs.shift = 1e-3
    with pytest.raises(SpiceError, match="differs between the reads of one die"):
        die.read(1)


def test_a_read_without_its_offset_fails(tmp_path, monkeypatch):
    runs = FakeRuns(monkeypatch)

    def run(deck, folder, name):
        found = runs.run(deck, folder, name)
        del found["offset_mv"]
        return found

    monkeypatch.setattr(readout.spice, "run", run)
    with pytest.raises(SpiceError, match="no offset_mv"):
        readout.Die(HEADER, CELLS, tmp_path).read(0)


# BENCH

def test_the_residual_bench_prints_its_figure_and_code(tmp_path, monkeypatch, capsys):
    FakeRuns(monkeypatch)
    (tmp_path / "header.spice").write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CELLS))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert residual.main([]) == 0
    printed = capsys.readouterr().out
    assert re.search(r"(?m)^residual_mv = 0$", printed) and re.search(r"(?m)^code = 38$", printed)
    assert re.search(r"(?m)^readout_mv = 0$", printed)
    assert "dark_mv" not in printed
    with pytest.raises(SystemExit, match="usage"):
        residual.main(["--logik"])
