from pathlib import Path

import pytest

from rowmend.roles import RoleError, area_average, roles

CASES = Path(__file__).parent / "cases"


def names(found):
    return {role: [device.name for device in devices] for role, devices in found.items()}


def test_schematic_roles_by_nets():
    found = roles((CASES / "core_schematic.spice").read_text())
    assert names(found) == {"pair_inp": ["xm1"], "pair_inn": ["xm2"], "load_diode": ["xm3"], "load_out": ["xm4"]}
    assert found["load_diode"][0].length == pytest.approx(10)


def test_fingers_are_found_and_averaged_by_area():
    found = roles((CASES / "core_fingers.spice").read_text())
    assert names(found) == {"pair_inp": ["x0", "x2"], "pair_inn": ["x1", "x3"], "load_diode": ["x4", "x6"], "load_out": ["x5", "x7"]}
    shifts = {"x0": 4e-3, "x2": -4e-3}
    assert area_average(shifts, found["pair_inp"]) == pytest.approx((4e-3 * 25 - 4e-3 * 75) / 100)
    reversed_shifts = {"x0": -4e-3, "x2": 4e-3}
    assert area_average(reversed_shifts, found["pair_inp"]) == pytest.approx(2e-3)


def test_an_extraction_with_either_diffusion_first_and_split_nets():
    found = roles((CASES / "core_extracted.spice").read_text())
    assert names(found) == {"pair_inp": ["x0", "x2"], "pair_inn": ["x1", "x3"], "load_diode": ["x5", "x7"], "load_out": ["x6", "x8"]}
    assert area_average({"x0": 4e-3, "x2": -4e-3}, found["pair_inp"]) == pytest.approx(-2e-3)
    assert area_average({"x0": -4e-3, "x2": 4e-3}, found["pair_inp"]) == pytest.approx(2e-3)


def test_inn_devices_on_two_tails_fail():
    text = (CASES / "core_extracted.spice").read_text().replace("X3 OUT__2 INN tail ", "X3 OUT__2 INN other ")
    with pytest.raises(RoleError, match="several nets: \\['other', 'tail'\\]"):
        roles(text)


def test_an_unmapped_role_fails():
    with pytest.raises(RoleError, match="load_diode, load_out"):
        roles((CASES / "core_no_mirror.spice").read_text())


def test_a_missing_cell_or_value_fails():
    with pytest.raises(RoleError, match="no subcircuit core"):
        roles("* empty\n")
    found = roles((CASES / "core_schematic.spice").read_text())
    with pytest.raises(RoleError, match="xm1"):
        area_average({}, found["pair_inp"])


def test_a_device_without_sizes_fails():
    with pytest.raises(RoleError, match="no w or l"):
        roles(".subckt core INP INN OUT\nxm1 d INP t 0 sky130_fd_pr__nfet_01v8_lvt\n.ends\n")


def test_the_current_core_maps_its_fingers():
    found = roles((Path(__file__).parent.parent / "cells" / "core.spice").read_text())
    assert names(found) == {"pair_inp": ["xm1a", "xm1b", "xm1c", "xm1d"], "pair_inn": ["xm2a", "xm2b", "xm2c", "xm2d"], "load_diode": ["xm3a", "xm3b"], "load_out": ["xm4a", "xm4b"]}
    assert sum(d.area for d in found["pair_inp"]) == pytest.approx(96)
    assert sum(d.area for d in found["load_out"]) == pytest.approx(400)


def test_a_device_gated_by_inn_off_out_is_no_pair_device():
    text = (CASES / "core_schematic.spice").read_text().replace(
        ".ends", "xdummy tail INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58\n.ends")
    assert [d.name for d in roles(text)["pair_inn"]] == ["xm2"]


def test_a_pair_that_drains_onto_out_on_both_sides_fails():
    text = (CASES / "core_schematic.spice").read_text().replace("xm1 diode INP", "xm1 OUT INP")
    with pytest.raises(RoleError, match="no diode node"):
        roles(text)
