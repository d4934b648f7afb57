import json
import math

import pytest

from rowmend import drift
from rowmend.drift import DriftError

from test_mismatch import CASES


def measured(**changes):
    values = dict(held_mv=1.0, held_frozen_mv=0.3, k_charge=2.0, k_off=2.1, vos_bare_mv=-3.0, vos_zero_mv=-0.5, vos_code_mv=-0.25,
                  x_step_mv=-0.1, out_step_mv=0.4, vos_read_mv=-0.3, vos_read_frozen_mv=-0.3)
    values.update(changes)
    return values


def record(temp, vdd, held, k_off, step, **changes):
    values = dict(temp=temp, vdd=vdd, held_mv=held, k_off=k_off, step_mv=step)
    values.update(changes)
    return values


# SPLIT

def test_each_part_takes_its_own_figures_factor_and_sign():
    parts = drift.split(measured())
    assert parts["asymmetry"] == pytest.approx(2.0 * -3.0)
    assert parts["fixed"] == pytest.approx(2.0 * (-0.5 + 3.0))
    assert parts["code"] == pytest.approx(2.0 * (-0.25 + 0.5))
    assert parts["cc"] == pytest.approx(1.0 - 0.3)
    assert parts["sx"] == pytest.approx(+0.2)
    assert parts["so"] == pytest.approx(0.1)
    assert parts["gain"] == pytest.approx(2.0 * (-0.3 + 0.25))
    assert parts["remainder"] == pytest.approx(1.0 - (-6.0 + 5.0 + 0.5 + 0.7 + 0.2 + 0.1 - 0.1))


def test_a_read_that_keeps_the_charge_of_x_leaves_no_remainder():
    factor, read, x_step, out_step, cc = 1.68, 0.48, -0.21, 0.27, -0.4
    held = factor * (read - x_step) + out_step / 4 + cc
    parts = drift.split(measured(held_mv=held, held_frozen_mv=held - cc, k_charge=factor, vos_read_mv=read + 0.2,
                                 vos_read_frozen_mv=read, x_step_mv=x_step, out_step_mv=out_step))
    assert abs(parts["remainder"]) < 1e-12
    assert sum(parts.values()) == pytest.approx(held)


@pytest.mark.parametrize("name, value", [("k_charge", 0.0), ("k_charge", -1.7), ("held_mv", math.nan), ("vos_bare_mv", "1"),
                                         ("x_step_mv", True)])
def test_a_garbled_figure_fails(name, value):
    with pytest.raises(DriftError, match=name):
        drift.split(measured(**{name: value}))


def test_a_missing_figure_fails():
    figures = measured()
    del figures["vos_read_frozen_mv"]
    with pytest.raises(DriftError, match="vos_read_frozen_mv"):
        drift.split(figures)


def test_the_charge_factor_is_the_reads_change_against_that_of_x():
    up = {"offset_mv": 1.0, "x_step_mv": -0.1, "out_step_mv": 0.2, "vos_read_mv": 0.4}
    down = {"offset_mv": -0.6, "x_step_mv": -0.1, "out_step_mv": -0.2, "vos_read_mv": -0.5}
    # (1.6 - 0.4/4) / (0.5 + 0.4)
    assert drift.charge_factor(up, down) == pytest.approx(1.5 / 0.9)
    assert drift.charge_factor(down, up) == pytest.approx(1.5 / 0.9)


def test_a_pair_step_that_moves_nothing_fails():
    still = {"offset_mv": 0.1, "x_step_mv": -0.1, "out_step_mv": 0.0, "vos_read_mv": 0.4}
    with pytest.raises(DriftError, match="did not move X"):
        drift.charge_factor(still, dict(still))
    with pytest.raises(DriftError, match="vos_read_mv"):
        drift.charge_factor({"offset_mv": 0.1, "x_step_mv": 0.0, "out_step_mv": 0.0}, still)


def test_the_drain_estimate_gives_each_share_its_sign():
    operating = dict(gm1_us=100.0, gds_pair_us=0.5, gds_mirror_us=0.1, vds1=0.6, vds2=1.4, vsd3=1.1, vsd4=0.3)
    pair, mirror = drift.drain_estimate(operating)
    assert pair == pytest.approx(-0.5 * 0.8 / 100 * 1e3)
    assert mirror == pytest.approx(0.1 * -0.8 / 100 * 1e3)
    with pytest.raises(DriftError, match="gm1"):
        drift.drain_estimate(dict(operating, gm1_us=0.0))


# SPREAD

def test_the_spread_of_30_dies_from_the_nominal_die():
    found = drift.spread([record(27, 1.8, -0.05, 1.7, 0.5), record(70, 1.9, 1.25, 1.7 * 0.98, 0.5 * 1.05)], offset_sigma_mv=2.0)
    mean, sigma, measure = found[(70.0, 1.9)]
    assert mean == pytest.approx(1.30)
    assert sigma == pytest.approx(math.hypot(0.5 / math.sqrt(12), 2.0 * (0.98 - 1.05)))
    assert measure == pytest.approx(1.30 + 3 * sigma)
    assert found[(27.0, 1.8)] == pytest.approx((0.0, 0.5 / math.sqrt(12), 3 * 0.5 / math.sqrt(12)))


def test_a_mean_below_the_search_level_counts_by_its_size():
    found = drift.spread([record(27, 1.8, 0.2, 1.7, 0.5), record(0, 1.7, -0.8, 1.7, 0.5)], offset_sigma_mv=2.0)
    assert found[(0.0, 1.7)][0] == pytest.approx(-1.0)
    assert found[(0.0, 1.7)][2] == pytest.approx(1.0 + 3 * 0.5 / math.sqrt(12))


def test_a_spread_needs_the_search_condition_and_positive_steps():
    with pytest.raises(DriftError, match="search"):
        drift.spread([record(70, 1.9, 1.0, 1.7, 0.5)])
    with pytest.raises(DriftError, match="positive"):
        drift.spread([record(27, 1.8, 0.0, 1.7, 0.5), record(70, 1.9, 1.0, 1.7, -0.5)])
    with pytest.raises(DriftError, match="step_mv"):
        drift.spread([{"temp": 27, "vdd": 1.8, "held_mv": 0.0, "k_off": 1.7}])


def test_a_condition_is_named_by_its_temperature_and_supply():
    assert drift.tag((70.0, 1.9)) == "70c_1v9"
    assert drift.tag((0.0, 1.7)) == "0c_1v7"


# DEVICES AND DECKS

def test_the_fixed_units_are_found_in_either_diffusion_order():
    units = drift.fixed_units((CASES / "drift_core.spice").read_text())
    assert sorted(device.name for device in units) == ["x7", "x8"]


def test_a_core_without_fixed_units_has_none():
    assert drift.fixed_units((CASES / "core_schematic.spice").read_text()) == []


def test_the_held_read_steps_the_pair_and_turns_the_units_off():
    text = (CASES / "drift_core.spice").read_text()
    members = drift.roles.roles(text)
    deck = drift.held_deck(".temp 27\n.param vdd=1.8", CASES / "drift_core.spice", 34, members=members, step=1e-3,
                           units=drift.fixed_units(text))
    assert ".param code=34" in deck
    assert "alter @m.xcolumn.xamp.xcore.x2.msky130_fd_pr__nfet_01v8_lvt[delvto]" in deck
    assert deck.count(f"[delvto] = {drift.UNIT_OFF:g}") == 2
    assert deck.index(".meas tran x_step_mv") < deck.index("run\n")
    assert "xqd.msky130_fd_pr__nfet_01v8[delvto]" not in deck


def test_a_frozen_held_read_keeps_q_on_vrefout():
    deck = drift.held_deck(".temp 27\n.param vdd=1.8", CASES / "drift_core.spice", 34, frozen=True)
    assert "alter @m.xcolumn.xamp.xnet.xqd.msky130_fd_pr__nfet_01v8[delvto] = 1" in deck
    assert "alter @m.xcolumn.xamp.xnet.xqo.msky130_fd_pr__pfet_01v8[delvto] = 1" in deck


def test_the_core_deck_prints_every_figure_it_is_read_for():
    text = (CASES / "drift_core.spice").read_text()
    deck = drift.core_deck(".temp 27\n.param vdd=1.8", CASES / "drift_core.spice", drift.roles.roles(text),
                           drift.fixed_units(text), 2)
    for name in drift.CORE_FIGURES:
        assert f'echo "{name} = $&{name}"' in deck
    assert "alter vcode dc = 2" in deck
    assert deck.index("alter vcode dc = 0") < deck.index("[delvto] = 1") < deck.index("vos_bare_mv =")


# RECORD

def written(tmp_path, conditions=None, code=34):
    if conditions is None:
        conditions = []
        for temp, vdd, held in ((27.0, 1.8, -0.05), (70.0, 1.9, 1.23)):
            figures = measured(held_mv=held)
            conditions.append(dict(temp=temp, vdd=vdd, held_mv=held, pixel_mv=0.1, pair_estimate_mv=-7.0,
                                   mirror_estimate_mv=-1.8, mean_mv=held + 0.05, sigma_mv=0.15, measure_mv=abs(held + 0.05) + 0.45,
                                   measured=figures, parts=drift.split(figures)))
    path = tmp_path / "drift.json"
    path.write_text(json.dumps({"code": code, "conditions": conditions}))
    return path


def test_a_written_result_is_read_back_and_tabled(tmp_path):
    result = drift.load(written(tmp_path))
    text = drift.table(result)
    assert "| mV at COL | 27 C, 1.8 V | 70 C, 1.9 V |" in text
    assert "| drain-voltage asymmetry of the pair and mirror | -6.000 | -6.000 |" in text
    assert "| dark read through the pixel | +0.050 | +1.330 |" in text
    assert "| \\|mean\\| + 3 sigma, estimated | 0.450 | 1.730 |" in text


def test_parts_that_do_not_follow_from_their_figures_fail(tmp_path):
    path = written(tmp_path)
    data = json.loads(path.read_text())
    data["conditions"][1]["parts"]["sx"] *= -1
    path.write_text(json.dumps(data))
    with pytest.raises(DriftError, match="do not follow"):
        drift.load(path)


@pytest.mark.parametrize("text, match", [("{", "not JSON"), ('{"code": 34, "conditions": []}', "no conditions"),
                                         ('{"conditions": [{}]}', "no trim code"),
                                         ('{"code": 34, "conditions": [{"temp": 27}]}', "vdd")])
def test_a_garbled_result_fails(tmp_path, text, match):
    path = tmp_path / "drift.json"
    path.write_text(text)
    with pytest.raises(DriftError, match=match):
        drift.load(path)


def test_a_missing_result_fails(tmp_path):
    with pytest.raises(DriftError, match="missing"):
        drift.load(tmp_path / "drift.json")
    assert drift.main(["table", "--run", str(tmp_path / "drift.json")]) == 1


def test_parts_that_miss_the_read_fail_the_check():
    parts = drift.split(measured())
    result = {"conditions": [{"temp": 70.0, "vdd": 1.9, "parts": parts}]}
    with pytest.raises(DriftError, match="miss the held read"):
        drift.checked(result)
    parts["remainder"] = drift.SUM_ERROR_MV / 2
    assert drift.checked(result) is result


def test_the_bench_runs_only_through_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit, match="signoff"):
        drift.main([])
