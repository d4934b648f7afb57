import shutil
from pathlib import Path

import pytest

from rowmend import mismatch
from rowmend.mismatch import MismatchError, check_drawn, decompose, die_figures, die_log, main, netlist_kind, pelgrom_mv, probe
from rowmend.roles import roles

CASES = Path(__file__).parent / "cases"


def figures(offset, m1, m2, m3, m4, gm1=100.0, gm3=90.0, k_off=1.7):
    return {"offset_mv": offset, "dvth_m1_mv": m1, "dvth_m2_mv": m2, "dvth_m3_mv": m3, "dvth_m4_mv": m4,
            "gm1_us": gm1, "gm3_us": gm3, "k_off": k_off}


def write_log(path, values):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{name} = {value:.9g}\n" for name, value in values.items()))


# DECOMPOSITION

def test_two_dies_split_into_known_parts():
    dies = {1: figures(10.0, 0.1, 0.5, -0.2, 0.3, gm3=80.0), 2: figures(8.0, 0.3, -0.2, 0.1, -0.1)}
    (first, centred1, pair1, load1, rest1), (second, centred2, pair2, load2, rest2) = decompose(dies, 1.5)
    assert (first, second) == (1, 2)
    assert (centred1, centred2) == pytest.approx((1.0, -1.0))
    assert (pair1, pair2) == pytest.approx((0.6, -0.75))
    assert (load1, load2) == pytest.approx((0.6, -0.27))
    assert (rest1, rest2) == pytest.approx((-0.2, 0.02))


def test_offsets_built_from_their_parts_leave_no_remainder():
    k_off, ratio = 1.7, 0.9
    shifts = [(0.4, -0.3, 0.2, 0.25), (-0.6, 0.1, -0.15, 0.05), (0.2, 0.9, 0.3, -0.4)]
    dies = {number: figures(-6.7 + k_off * (m2 - m1) + k_off * ratio * (m4 - m3), m1, m2, m3, m4)
            for number, (m1, m2, m3, m4) in enumerate(shifts, 1)}
    rows = decompose(dies, k_off)
    assert [row[4] for row in rows] == pytest.approx([rows[0][4]] * 3)
    assert rows[2][2] == pytest.approx(1.7 * 0.7)
    assert rows[2][3] == pytest.approx(1.7 * 0.9 * -0.7)


def test_a_factor_that_is_not_positive_fails():
    with pytest.raises(MismatchError, match="positive"):
        decompose({1: figures(1, 0, 0, 0, 0)}, -1.7)


def test_pelgrom_sigma_of_the_case_core():
    members = roles((CASES / "core_schematic.spice").read_text())
    assert pelgrom_mv(members, "pair_inp", "pair_inn") == pytest.approx(5.456 * (2 / 100) ** 0.5)
    assert pelgrom_mv(members, "load_diode", "load_out") == pytest.approx(5.856 * (2 / 200) ** 0.5)


def test_pelgrom_sigma_weights_unequal_fingers_by_area():
    members = roles((CASES / "core_extracted.spice").read_text())
    assert pelgrom_mv(members, "pair_inp", "pair_inn") == pytest.approx(5.456 * (1 / 96 + 1 / 48) ** 0.5)


def test_pelgrom_sigma_of_an_nfet_01v8_pair_takes_its_size_factor():
    text = (CASES / "core_schematic.spice").read_text().replace("nfet_01v8_lvt", "nfet_01v8")
    members = roles(text)
    assert pelgrom_mv(members, "pair_inp", "pair_inn") == pytest.approx(0.47116, rel=1e-4)


def test_pelgrom_error_names_the_models():
    text = (CASES / "core_schematic.spice").read_text()
    with pytest.raises(MismatchError, match="made of nfet_03v3_nvt, and need"):
        pelgrom_mv(roles(text.replace("nfet_01v8_lvt", "nfet_03v3_nvt")), "pair_inp", "pair_inn")
    mixed = text.replace("xm2 OUT INN tail VSS sky130_fd_pr__nfet_01v8_lvt", "xm2 OUT INN tail VSS sky130_fd_pr__nfet_01v8")
    with pytest.raises(MismatchError, match="made of nfet_01v8, nfet_01v8_lvt, and"):
        pelgrom_mv(roles(mixed), "pair_inp", "pair_inn")


def test_dies_with_no_drawn_shift_fail():
    with pytest.raises(MismatchError, match="zero on all 2 dies"):
        check_drawn({1: figures(1.0, 0, 0, 0, 0), 2: figures(-1.0, 0, 0, 0, 0)})
    with pytest.raises(MismatchError, match="zero on the die"):
        check_drawn({"die": figures(1.0, 0, 0, 0, 0)})
    check_drawn({1: figures(1.0, 0, 0, 0, 0), 2: figures(-1.0, 0, 0, 0.2, 0)})
    check_drawn({1: figures(1.0, 0, 0, 0.2, 0), 2: figures(-1.0, 0, 0, 0, 0)})


def test_the_netlist_kind_is_read_from_the_cells():
    assert netlist_kind((CASES / "core_extracted.spice").read_text()) == "extracted by Magic"
    assert netlist_kind((CASES / "core_schematic.spice").read_text()) == "schematic"
    with pytest.raises(MismatchError, match="no subcircuit core"):
        netlist_kind("* pixel\n.subckt pixel COL\n.ends\n")


# DIE

def fingers_probes(shift_m2=0.0, shift_m1=0.0):
    members = roles((CASES / "core_fingers.spice").read_text())
    delvto = {"x0": 1e-3, "x2": -1e-3, "x1": 2e-3, "x3": 4e-3, "x4": 0.5e-3, "x6": 1.5e-3, "x5": -1e-3, "x7": 0.0}
    delvto |= {name: delvto[name] + shift_m2 for name in ("x1", "x3")}
    delvto |= {name: delvto[name] + shift_m1 for name in ("x0", "x2")}
    gm = {"x0": 20e-6, "x2": 60e-6, "x4": 40e-6, "x6": 45e-6}
    probes = {probe(device, "delvto"): delvto[device.name] for role in members.values() for device in role}
    probes |= {probe(device, "gm"): gm[device.name] for role in ("pair_inp", "load_diode") for device in members[role]}
    return members, probes


def test_die_figures_average_fingers_and_measure_the_factor():
    members, base = fingers_probes()
    _, up = fingers_probes(0.5e-3, -0.5e-3)
    _, down = fingers_probes(-0.5e-3, 0.5e-3)
    found = die_figures(members, (1.0, base), (2.7, up), (-0.7, down))
    assert found["dvth_m1_mv"] == pytest.approx(-0.5)
    assert found["dvth_m2_mv"] == pytest.approx(3.0)
    assert found["dvth_m3_mv"] == pytest.approx(1.0)
    assert found["dvth_m4_mv"] == pytest.approx(-0.5)
    assert (found["gm1_us"], found["gm3_us"]) == pytest.approx((80.0, 85.0))
    assert found["k_off"] == pytest.approx(1.7)


def test_a_step_that_did_not_land_fails():
    members, base = fingers_probes()
    _, down = fingers_probes(-0.5e-3, 0.5e-3)
    with pytest.raises(MismatchError, match="moved 0 V"):
        die_figures(members, (1.0, base), (2.7, base), (-0.7, down))


def test_a_factor_of_the_wrong_sign_fails():
    members, base = fingers_probes()
    _, up = fingers_probes(0.5e-3, -0.5e-3)
    _, down = fingers_probes(-0.5e-3, 0.5e-3)
    with pytest.raises(MismatchError, match="positive"):
        die_figures(members, (1.0, base), (-0.7, up), (2.7, down))


def test_the_deck_steps_m2_up_and_m1_down():
    members = roles((CASES / "core_schematic.spice").read_text())
    deck = mismatch.die_deck("/h.spice", "/n.spice", members, 1e-3)
    m2, m1 = probe(members["pair_inn"][0], "delvto"), probe(members["pair_inp"][0], "delvto")
    assert f"alter {m2} = {m2} + 0.0005" in deck
    assert f"alter {m1} = {m1} + -0.0005" in deck
    assert m2 == "@m.xcolumn.xamp.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt[delvto]"
    assert deck.index("alter") < deck.index("\nrun\n") < deck.index("quit")
    for name in mismatch.RIG_FILES:
        assert str(mismatch.RIG / name) in deck
    assert "$ROOT" not in deck
    assert "alter" not in mismatch.die_deck("/h.spice", "/n.spice", members)


# LOGS

def test_a_die_log_is_read():
    found = die_log(CASES / "mismatch_die.log")
    assert found["offset_mv"] == pytest.approx(-5.1808)
    assert found["k_off"] == pytest.approx(1.72927)


def test_a_missing_or_garbled_die_log_fails():
    with pytest.raises(MismatchError, match="missing"):
        die_log(CASES / "mismatch_none.log")
    with pytest.raises(MismatchError, match="gm3_us, k_off"):
        die_log(CASES / "mismatch_garbled.log")


def run_folder(root, dies, cells="core_schematic.spice"):
    write_log(root / "nominal" / "spec" / "mismatch" / "tt" / "command.log", figures(-6.7, 0, 0, 0, 0))
    for number, values in dies.items():
        folder = root / "dies" / "spec" / "mismatch" / f"tt_sample_{number}"
        write_log(folder / "command.log", values)
        shutil.copy(CASES / cells, folder / "cells.spice")
    (root / "dies" / "netlists").mkdir(parents=True)
    (root / "dies" / "netlists" / "core.schematic.spice").write_text("")


def consistent_dies():
    shifts = [(0.4, -0.3, 0.2, 0.25), (-0.6, 0.1, -0.15, 0.05), (0.2, 0.9, 0.3, -0.4)]
    return {number: figures(-6.7 + 1.7 * (m2 - m1) + 1.53 * (m4 - m3), m1, m2, m3, m4)
            for number, (m1, m2, m3, m4) in enumerate(shifts, 1)}


def test_report_writes_the_note_and_the_plot(tmp_path):
    run_folder(tmp_path, consistent_dies())
    assert main(["--runs", str(tmp_path), "--doc", str(tmp_path / "doc"), "--dies", "3"]) == 0
    note = (tmp_path / "doc" / "mismatch.md").read_text()
    assert "from the schematic netlists of every cell" in note
    assert "| 3 |" in note
    assert 0 < (tmp_path / "doc" / "mismatch.png").stat().st_size < 60_000


def test_report_fails_on_a_missing_die_or_a_wrong_count(tmp_path, capsys):
    run_folder(tmp_path, consistent_dies())
    (tmp_path / "dies" / "spec" / "mismatch" / "tt_sample_2" / "command.log").unlink()
    assert main(["--runs", str(tmp_path), "--doc", str(tmp_path / "doc"), "--dies", "3"]) == 1
    assert "tt_sample_2/command.log is missing" in capsys.readouterr().err
    assert main(["--runs", str(tmp_path), "--doc", str(tmp_path / "doc"), "--dies", "30"]) == 1
    assert "holds 3 tt dies, not 30" in capsys.readouterr().err


def test_report_fails_when_the_parts_do_not_sum(tmp_path, capsys):
    dies = consistent_dies()
    dies[2]["dvth_m2_mv"] = -dies[2]["dvth_m2_mv"]
    run_folder(tmp_path, dies)
    assert main(["--runs", str(tmp_path), "--doc", str(tmp_path / "doc"), "--dies", "3"]) == 1
    assert "remainder" in capsys.readouterr().err


def test_report_names_an_extracted_core(tmp_path):
    run_folder(tmp_path, consistent_dies(), cells="core_extracted.spice")
    assert main(["--runs", str(tmp_path), "--doc", str(tmp_path / "doc"), "--dies", "3"]) == 0
    note = (tmp_path / "doc" / "mismatch.md").read_text()
    assert "the core's layout, extracted by Magic, and the schematic netlists of the other cells" in note
    assert "(96 um2 for the pair, 400 um2 for the mirror)" in note


def test_report_fails_when_no_shift_was_drawn(tmp_path, capsys):
    dies = {number: figures(offset, 0, 0, 0, 0) for number, offset in ((1, -6.0), (2, -7.5), (3, -6.6))}
    run_folder(tmp_path, dies)
    assert main(["--runs", str(tmp_path), "--doc", str(tmp_path / "doc"), "--dies", "3"]) == 1
    error = capsys.readouterr().err
    assert "zero on all 3 dies" in error
    assert "remainder" not in error
