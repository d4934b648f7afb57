import json
import random

import pytest

from rowmend import model, roles, trim
from rowmend.model import ModelError, Parameters

from test_mismatch import CASES


def parameters(**changes):
    values = dict(temp=27.0, vdd=1.8, gm1_us=100.0, gm3_us=50.0, gain_db=43.0, vos_mv=-0.4, k_off=1.7, systematic_mv=-0.5,
                  step_up_mv=0.48, step_down_mv=0.52, unit_na=28.0, noise_parts_uv=(("amplify", 3.0), ("reset", 4.0)))
    values.update(changes)
    return Parameters(**values)


def written(tmp_path, sets, name="parameters.json"):
    path = tmp_path / name
    path.write_text(json.dumps({"sets": sets}))
    return path


# EQUATIONS

def test_a_die_gives_its_hand_computed_offset():
    # 1.7 (1.0 + 0.5 (-0.4)) - 0.5 = 0.86
    assert model.offset_mv(parameters(), 1.0, -0.4) == pytest.approx(0.86, abs=1e-12)


@pytest.mark.parametrize("pair, load, expected", [(0.0, 1.0, 1.7 * 0.5 - 0.5), (1.0, 0.0, 1.7 - 0.5), (-1.0, 0.0, -1.7 - 0.5),
                                                  (0.0, -1.0, -1.7 * 0.5 - 0.5)])
def test_each_part_enters_with_its_own_factor_and_sign(pair, load, expected):
    # gm3/gm1 is 0.5 and its inverse 2, so a swapped ratio, a doubled k_off or a swapped sign all miss
    assert model.offset_mv(parameters(), pair, load) == pytest.approx(expected, abs=1e-12)


def test_the_systematic_offset_less_the_cores_part_is_the_switch_share():
    assert model.switch_share_mv(parameters()) == pytest.approx(-0.5 + 1.7 * 0.4)


def test_a_trim_code_moves_the_level_by_its_signed_steps():
    assert model.trim_level_mv(parameters(), trim.register_code(1, 3)) == pytest.approx(3 * 0.48)
    assert model.trim_level_mv(parameters(), trim.register_code(0, 3)) == pytest.approx(-3 * 0.52)
    assert model.trim_level_mv(parameters(), 0) == 0


def test_the_search_on_the_model_trims_at_one_condition_and_reads_at_another():
    search_p = parameters(k_off=1.0, systematic_mv=2.0, step_down_mv=0.52)
    hot = parameters(k_off=1.0, systematic_mv=2.5, step_down_mv=0.55)
    code, residual = model.trimmed(search_p, hot, 0.0, 0.0)
    assert code == trim.register_code(0, 4)
    assert residual == pytest.approx(2.5 - 4 * 0.55)


def test_read_noise_needs_a_draw_and_averaging_narrows_it():
    with pytest.raises(ModelError, match="random draw"):
        model.trimmed(parameters(), parameters(), 0.3, 0.0, read_noise_mv=0.2)
    dies = [(0.3 * index, 0.0) for index in range(-10, 11)]
    spread = {}
    for reads in (1, 16):
        generator = random.Random(3)
        spread[reads] = max(abs(model.trimmed(parameters(), parameters(), pair, load, 0.3, reads, generator.gauss)[1])
                            for pair, load in dies)
    assert spread[16] < spread[1]
    assert spread[16] <= 0.26 + 0.3


def test_noise_adds_its_parts_as_powers():
    assert model.noise_uv(parameters()) == pytest.approx(5.0)
    with pytest.raises(ModelError, match="no noise parts"):
        model.noise_uv(parameters(noise_parts_uv=()))


# DRAWS

def test_draws_split_into_pair_and_mirror_differences_by_area():
    members = roles.roles((CASES / "core_fingers.spice").read_text())
    shifts = {"pair_inn": 2e-3, "pair_inp": 0.5e-3, "load_out": -1e-3, "load_diode": 1e-3}
    probes = {model.mismatch.probe(device, "delvto"): shifts[role] for role in roles.ROLES for device in members[role]}
    pair, load = model.split_draws(members, probes)
    assert pair == pytest.approx(1.5)
    assert load == pytest.approx(-2.0)


def test_a_missing_draw_fails():
    members = roles.roles((CASES / "core_fingers.spice").read_text())
    with pytest.raises(model.mismatch.MismatchError, match="no threshold shift"):
        model.split_draws(members, {})


# PARAMETER FILES

def test_a_parameter_file_reads_back(tmp_path):
    entry = {key: value for key, value in parameters().__dict__.items()}
    assert model.load_parameters(written(tmp_path, [entry]))[(27.0, 1.8)] == parameters()


def test_a_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        model.load_parameters(tmp_path / "none.json")


def test_a_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"sets": [{"temp": 27, ')
    with pytest.raises(ModelError, match="not JSON"):
        model.load_parameters(path)


@pytest.mark.parametrize("change, message", [({"k_off": None}, "no k_off"), ({"k_off": "1.7"}, "not a finite number"),
                                             ({"gm1_us": float("nan")}, "not a finite number"),
                                             ({"k_off": -1.7}, "must be positive"), ({"extra": 1.0}, "unknown names"),
                                             ({"noise_parts_uv": [["amplify"]]}, "pairs of a name")])
def test_a_bad_parameter_fails(tmp_path, change, message):
    entry = {key: value for key, value in parameters().__dict__.items()}
    for key, value in change.items():
        if value is None:
            del entry[key]
        else:
            entry[key] = value
    with pytest.raises(ModelError, match=message):
        model.load_parameters(written(tmp_path, [entry]))


def test_a_file_without_sets_fails(tmp_path):
    with pytest.raises(ModelError, match="no parameter sets"):
        model.load_parameters(written(tmp_path, []))


# BLOCK RUNS

def test_the_block_runs_switch_mismatch_off():
    header = "* tt sample 3\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n.temp 27\n"
    assert ".param MC_MM_SWITCH=0" in model.nominal(header)
    assert "MC_MM_SWITCH=1" not in model.nominal(header)
    with pytest.raises(ModelError, match="2 times"):
        model.nominal(header + ".param MC_MM_SWITCH=1\n")


def test_the_core_deck_sums_each_roles_fingers():
    members = roles.roles((CASES / "core_fingers.spice").read_text())
    deck = model.core_deck("* tt\n", "cells.spice", members)
    for role in ("pair_inp", "load_diode"):
        line = next(line for line in deck.split("\n") if line.startswith(f"let {role}_gm_us"))
        assert line.count("[gm]") == len(members[role])


# AREA

def test_area_counts_one_column_and_leaves_out_the_other_rows():
    areas = model.area_um2((CASES / "model_cells.spice").read_text())
    assert areas["pixel"] == pytest.approx(2 * 0.5 + 0.42 * 0.15)
    assert areas["colload"] == pytest.approx(64)
    assert areas["core"] == pytest.approx(64 + 2 * 24 + 2 * 200)
    # the capacitors' plates, CC's included, and under 2 um2 of switch gates beside SO's 0.6
    plates = 5 * 9.85 ** 2 + 6.4 ** 2 + 1.87 ** 2
    assert plates + 0.6 < areas["scnet"] < plates + 0.6 + 2


def test_the_dark_deck_sets_the_code_and_needs_a_control_block(tmp_path, monkeypatch):
    bench = tmp_path / "dark.sp"
    bench.write_text("Dark\n.param code=0 frames=3\n.control\nrun\n.endc\n.end\n")
    monkeypatch.setattr(model, "DARK_BENCH", bench)
    deck = model.dark_deck(".temp 27", tmp_path / "cells.spice", 34)
    assert deck.index(".param code=0") < deck.index(".param code=34") < deck.index(".control")
    assert deck.startswith("Rowmend model: dark read through the pixel\n.temp 27\n")
    bench.write_text("Dark\n.param code=0\n.end\n")
    with pytest.raises(ModelError, match="control"):
        model.dark_deck(".temp 27", tmp_path / "cells.spice", 34)


def test_area_needs_every_cell():
    with pytest.raises(ModelError, match="no subcircuit pixel"):
        model.area_um2((CASES / "core_fingers.spice").read_text())


# RECORDS

def test_the_worst_residual_is_found_in_either_order():
    high = {(0.0, 1.7): [0.0, 0.2, -0.2], (70.0, 1.9): [1.0, 1.2, 0.8]}
    for found in (high, dict(reversed(list(high.items())))):
        condition, measure = model.worst_residual(found)
        assert condition == (70.0, 1.9)
        assert measure == pytest.approx(1.0 + 3 * 0.2)


def test_the_read_through_the_pixel_adds_each_conditions_readout_term():
    sets = {condition: parameters(temp=condition[0], vdd=condition[1], readout_mv=0.1 * index)
            for index, condition in enumerate([model.SEARCH, *model.RESIDUAL_CONDITIONS])}
    record = {"sets": sets}
    dies = [(0.4, 0.1), (-0.7, 0.2)]
    held = model.residuals(record, dies)
    through = model.residuals(record, dies, pixel=True)
    for index, condition in enumerate(model.RESIDUAL_CONDITIONS, 1):
        assert through[condition] == pytest.approx([value + 0.1 * index for value in held[condition]])


def test_a_read_through_the_pixel_without_its_term_fails():
    sets = {condition: parameters() for condition in [model.SEARCH, *model.RESIDUAL_CONDITIONS]}
    with pytest.raises(ModelError, match="no read through the pixel"):
        model.residuals({"sets": sets}, [(0.0, 0.0)], pixel=True)


def test_a_readout_term_reads_back_and_may_be_absent(tmp_path):
    path = written(tmp_path, [parameters(readout_mv=-0.12).__dict__ | {"noise_parts_uv": []}, parameters(temp=70.0).__dict__ | {"noise_parts_uv": []}])
    found = model.load_parameters(path)
    assert found[(27.0, 1.8)].readout_mv == pytest.approx(-0.12)
    assert found[(70.0, 1.8)].readout_mv is None
    with pytest.raises(ModelError, match="readout_mv"):
        model.load_parameters(written(tmp_path, [parameters().__dict__ | {"noise_parts_uv": [], "readout_mv": "high"}]))


def test_coverage_counts_the_dies_the_range_can_reach():
    p = parameters(step_up_mv=0.5, step_down_mv=0.4)
    # reach 15.5 + 0.25 for negative offsets, 12.4 + 0.2 for positive ones
    assert model.coverage(p, [-15.7, -15.8, 12.5, 12.7]) == pytest.approx(0.5)


def test_a_corner_without_a_residual_condition_fails(tmp_path):
    folder = tmp_path / "tt" / "spec" / "model_parameters" / "tt"
    folder.mkdir(parents=True)
    entry = {key: value for key, value in parameters().__dict__.items()}
    (folder / "parameters.json").write_text(json.dumps({"sets": [entry], "own": [27, 1.8],
                                                        "draws": {"pair_sigma_mv": 0.8, "load_sigma_mv": 0.4}}))
    with pytest.raises(ModelError, match="no parameters at 0 C and 1.7 V"):
        model.corner_record(tmp_path, "tt")


def test_records_fail_without_their_runs(tmp_path, capsys):
    assert model.records(tmp_path, tmp_path / "doc", 10000) == 1
    assert "missing" in capsys.readouterr().err


def test_the_die_bench_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit, match="run this through signoff"):
        model.die()
