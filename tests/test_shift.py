import re

import pytest

from measure import offset, rig, shift


def bisection_log(flip, reading, span, steps, name, centre=0.0):
    """What the deck echoes for a noiseless comparator that changes its decision at series voltage flip."""
    low, high, lines = centre - span, centre + span, []
    for _ in range(steps):
        middle = (low + high) / 2
        fires = middle > flip
        lines.append(f"{name} {middle:.6g} {int(fires)}")
        lines.append(f"{name}_read {reading:.6g} 0.12 1.71")
        if fires:
            high = middle
        else:
            low = middle
    return "\n".join(["ngspice banner", *lines, "rusage"])


def test_trial_codes_follow_the_controller():
    assert shift.trial_codes(1008) == [512, 768, 896, 960, 992, 1008, 1016, 1012, 1010, 1009]
    assert shift.trial_codes(16) == [512, 256, 128, 64, 32, 16, 24, 20, 18, 17]
    assert shift.trial_codes(512)[0] == 512


def test_threshold_is_reading_minus_flip():
    log = bisection_log(1.3e-3, 1.0e-3, 0.4e-3, 5, "level16", centre=1.2e-3)
    found = shift.threshold(log, "level16", 5)
    assert found["flip"] == pytest.approx(1.3e-3, abs=0.8e-3 / 2**5)
    assert found["threshold"] == pytest.approx(-0.3e-3, abs=0.8e-3 / 2**5)
    assert found["top_low"] == pytest.approx(0.12)
    assert found["top_high"] == pytest.approx(1.71)


def test_shift_is_signed_and_the_worst_taken_in_either_order():
    signed, largest = shift.shifts(0.5e-3, {1008: 0.55e-3, 16: 0.42e-3})
    assert signed[1008] == pytest.approx(0.05e-3)
    assert signed[16] == pytest.approx(-0.08e-3)
    assert largest == pytest.approx(0.08e-3)
    assert shift.shifts(0.5e-3, {16: 0.42e-3, 1008: 0.55e-3})[1] == pytest.approx(0.08e-3)
    assert shift.shifts(0.5e-3, {16: 0.58e-3, 1008: 0.35e-3})[1] == pytest.approx(0.15e-3)
    with pytest.raises(rig.RunError):
        shift.shifts(0.5e-3, {})


def test_flip_outside_the_window_is_reported():
    log = bisection_log(0.9e-3, 1.0e-3, 0.4e-3, 5, "level1008")
    with pytest.raises(offset.OutsideSpan):
        shift.threshold(log, "level1008", 5)


def test_missing_or_garbled_records_fail():
    log = bisection_log(0.1e-3, 0.2e-3, 0.4e-3, 5, "level16")
    with pytest.raises(rig.RunError):
        shift.threshold(log.replace("level16_read", "other_read"), "level16", 5)
    with pytest.raises(rig.RunError):
        shift.threshold(re.sub(r"(?m)^level16_read \S+", "level16_read nan?", log), "level16", 5)
    with pytest.raises(rig.RunError):
        shift.threshold("\n".join(log.splitlines()[:-4]), "level16", 5)
    with pytest.raises(rig.RunError):
        shift.threshold("", "level16", 5)


def test_stale_table_fails():
    table = {"tt": 0.05e-3}
    shift.check_table("tt", 0.05e-3 + shift.TABLE_TOLERANCE * 0.9, table)
    shift.check_table("tt", 0.01e-3, table)
    with pytest.raises(rig.RunError):
        shift.check_table("tt", 0.05e-3 + shift.TABLE_TOLERANCE * 1.1, table)
    with pytest.raises(rig.RunError):
        shift.check_table("ss_cold", 0.01e-3, table)
    assert shift.TABLE_TOLERANCE == pytest.approx(25e-6)


def pwl_points(text, name):
    line = re.search(rf"(?m)^{name} \S+ 0 pwl\((.*)\)$", text)[1].split()
    return [(float(line[index]), float(line[index + 1])) for index in range(0, len(line), 2)]


def test_code_lines_change_at_the_controller_edges():
    text = shift.sources(1.8, shift.trial_codes(16))
    # bit 9 is set for comparison 1 only, so it falls at the edge of comparison 2
    msb = pwl_points(text, "Vcode9")
    assert msb[0] == (0, 1.8)
    assert msb[1] == (pytest.approx(rig.edge_time(2)), 1.8)
    assert msb[2] == (pytest.approx(rig.edge_time(2) + rig.EDGE), 0)
    # bit 3 rises for comparison 7 (code 24) and falls for comparison 8 (code 20)
    bit3 = pwl_points(text, "Vcode3")
    assert [point[1] for point in bit3] == [0, 0, 1.8, 1.8, 0]
    assert bit3[1][0] == pytest.approx(rig.edge_time(7))
    assert bit3[3][0] == pytest.approx(rig.edge_time(8))
    switch = pwl_points(text, "Vsamp_top")
    assert switch[2] == (pytest.approx(rig.edge_time(0) + rig.EDGE), 1.8)
    assert switch[3] == (pytest.approx(rig.edge_time(1)), 1.8)
    assert switch[4] == (pytest.approx(rig.edge_time(1) + rig.EDGE), 0)
    trims = [re.search(rf"(?m)^Vtrim{bit} \S+ 0 (\S+)$", text)[1] for bit in range(7, -1, -1)]
    assert trims == ["1.8"] + ["0"] * 7


def test_reading_falls_in_the_reset_phase_before_the_decision():
    for comparison in (1, 10):
        read, decide, stop = shift.instants(comparison)
        edge = rig.edge_time(comparison)
        assert edge < read < edge + rig.HIGH < decide < stop <= rig.edge_time(comparison + 1)
