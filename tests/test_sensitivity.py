from pathlib import Path

import pytest

from measure import rig, sensitivity

CASES = Path(__file__).parent / "cases"
GROUPS = {group.name: group for group in sensitivity.GROUPS}


def changed(group, amount=None):
    text = (CASES / "sensitivity_cells.spice").read_text()
    new = sensitivity.perturbed(text, group, group.amount if amount is None else amount)
    before, after = text.splitlines(), new.splitlines()
    return [line for line in after if line not in before], [line for line in before if line not in after]


def test_gate_shift_moves_every_finger_of_side_a_only():
    added, removed = changed(GROUPS["mn3"])
    assert sorted(line.split()[0] for line in removed) == ["X1", "X2"]
    assert "Vshift_mn3 ina_shifted ina dc 0.005" in added
    assert all(" ina_shifted " in line for line in added if line.startswith("X"))


def test_gate_shift_lands_inside_its_own_subcircuit():
    text = sensitivity.perturbed((CASES / "sensitivity_cells.spice").read_text(), GROUPS["saff_pair"], 0.02)
    lines = text.splitlines()
    source = lines.index("Vshift_saff_pair d_shifted d dc 0.02")
    assert lines[source + 1] == ".ends saff"
    assert "X2 sp db tail vss" in text


def test_mp3_and_mn2_pick_one_device_each():
    added, removed = changed(GROUPS["mp3"])
    assert [line.split()[0] for line in removed] == ["X4"]
    added, removed = changed(GROUPS["mn2"])
    assert [line.split()[0] for line in removed] == ["X15"]


def test_resistor_chain_scales_side_a_only_with_a_unit_suffix():
    added, removed = changed(GROUPS["r2"])
    assert sorted(line.split()[0] for line in removed) == ["X10", "X11"]
    assert any(line.startswith("X10 ") and "l=110.019" in line for line in added)
    assert any(line.startswith("X11 ") and "l=110.019" in line for line in added)
    added, removed = changed(GROUPS["r1"])
    assert sorted(line.split()[0] for line in removed) == ["X6", "X7"]
    assert all("l=29.1082" in line for line in added)


def test_capacitor_group_scales_width_and_leaves_parasitics():
    added, removed = changed(GROUPS["ramp_cap"])
    assert [line.split()[0] for line in removed] == ["X13"]
    assert added == ["X13 rampa vss sky130_fd_pr__cap_mim_m3_1 l=11.98 w=12.0998"]


def test_trim_bit_keeps_its_multiplier():
    added, removed = changed(GROUPS["trim_bit7"])
    assert added[0].startswith("X0 cell7 bias_shifted vss vss") and added[0].endswith("mult=128 m=128")


def test_missing_cell_device_or_chain_fails():
    text = (CASES / "sensitivity_cells.spice").read_text()
    with pytest.raises(rig.RunError):
        sensitivity.perturbed(text.replace(".subckt saff", ".subckt other"), GROUPS["saff_pair"], 0.02)
    with pytest.raises(rig.RunError):
        sensitivity.perturbed(text.replace("X15 xa rampa", "X15 xa rampz"), GROUPS["mn2"], 0.01)
    with pytest.raises(rig.RunError):
        sensitivity.perturbed(text.replace("X7 net_a1 vdd", "X7 net_a1 vcc"), GROUPS["r1"], 0.01)
    with pytest.raises(rig.RunError):
        sensitivity.perturbed(text.replace("X17 xa vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4",
                                           "X17 xa vss sky130_fd_pr__cap_mim_m3_1 l=4"),
                              GROUPS["drain_cap"], 0.05)


def test_per_unit_scales_by_the_perturbation():
    assert sensitivity.per_unit(GROUPS["mn2"], 2.3e-3, 0.5e-3) == pytest.approx(0.18e-3)
    assert sensitivity.per_unit(GROUPS["r1"], -2.0e-3, 0.5e-3) == pytest.approx(-2.5e-3)
    assert sensitivity.per_unit(GROUPS["r2"], 1.0e-3, 0.5e-3) == pytest.approx(0.1e-3)


def test_trim_step_per_code_and_its_sign():
    assert sensitivity.trim_step(0.2e-3, 0.2e-3 + 16 * 0.38e-3) == pytest.approx(0.38e-3)
    with pytest.raises(rig.RunError):
        sensitivity.trim_step(0.2e-3 + 16 * 0.38e-3, 0.2e-3)


def test_inverter_groups_shift_one_device_each():
    text = (CASES / "sensitivity_cells.spice").read_text().replace(
        ".ends vtc_pair",
        "X18 ya xa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15\n"
        "X19 ya xa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
        "X20 yb xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends vtc_pair")
    new = sensitivity.perturbed(text, GROUPS["inverter_n"], 0.02)
    assert "X18 ya xa vdd vdd" in new and "X19 ya xa_shifted vss vss" in new
    assert "X20 yb xb vss vss" in new and "X17 xa vss" in new
    assert "Vshift_inverter_n xa_shifted xa dc 0.02" in new
    new = sensitivity.perturbed(text, GROUPS["inverter_p"], 0.02)
    assert "X18 ya xa_shifted vdd vdd" in new and "X19 ya xa vss vss" in new
