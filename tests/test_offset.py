import numpy as np
import pytest

from measure import offset, rig


def bisection_log(true_offset, span, steps, name="trimmed"):
    """What the deck's loop echoes for a noiseless comparator with this offset."""
    low, high, lines = -span, span, []
    for _ in range(steps):
        middle = (low + high) / 2
        fires = middle > true_offset
        lines.append(f"{name} {middle:.6g} {int(fires)}")
        if fires:
            high = middle
        else:
            low = middle
    return "\n".join(["noise before", *lines, "after"])


@pytest.mark.parametrize("true_offset", [0.37e-3, -0.52e-3, 1.9e-3])
def test_residual_finds_a_known_offset_with_its_sign(true_offset):
    found = offset.residual(bisection_log(true_offset, 2e-3, 7), "trimmed", 7)
    assert found == pytest.approx(true_offset, abs=4e-3 / 2**7)


def test_large_offset_in_the_wide_span():
    found = offset.residual(bisection_log(-23.4e-3, 48e-3, 10, "untrimmed"), "untrimmed", 10)
    assert found == pytest.approx(-23.4e-3, abs=96e-3 / 2**10)


def test_two_bisections_in_one_log_are_kept_apart():
    log = bisection_log(0.3e-3, 2e-3, 7) + "\n" + bisection_log(-11e-3, 48e-3, 10, "untrimmed")
    assert offset.residual(log, "trimmed", 7) == pytest.approx(0.3e-3, abs=4e-3 / 2**7)
    assert offset.residual(log, "untrimmed", 10) == pytest.approx(-11e-3, abs=96e-3 / 2**10)


def test_offset_outside_the_span_is_reported_as_such():
    with pytest.raises(offset.OutsideSpan):
        offset.residual(bisection_log(9e-3, 2e-3, 7), "trimmed", 7)


def test_missing_steps_fail():
    log = bisection_log(0.1e-3, 2e-3, 7)
    with pytest.raises(rig.RunError):
        offset.residual("\n".join(log.splitlines()[:-3]), "trimmed", 7)


def test_garbled_or_non_monotonic_record_fails():
    with pytest.raises(rig.RunError):
        offset.residual(bisection_log(0.1e-3, 2e-3, 7).replace("trimmed 0 0", "trimmed zz 0"), "trimmed", 7)
    lines = [f"trimmed {value} {fired}" for value, fired in [(0.0, 0), (2e-3, 1), (1e-3, 1), (1.5e-3, 0)]]
    with pytest.raises(rig.RunError):
        offset.residual("\n".join(lines), "trimmed", 4)
    with pytest.raises(rig.RunError):
        offset.residual("trimmed 0 0.5\n" * 7, "trimmed", 7)


def test_trim_code_read_msb_first_after_calibration():
    time = np.linspace(0, 40e-6, 4001)
    data = {"time": time, "cal_done": 1.8 * (time > 37e-6)}
    for index in range(8):
        data[f"trim{index}"] = np.full_like(time, 1.8 * ((120 >> index) & 1))
    assert offset.trim_code(data, 1.8) == 120
    data["cal_done"] = np.zeros_like(time)
    with pytest.raises(rig.RunError):
        offset.trim_code(data, 1.8)


def test_worst_adds_the_shift_the_worse_way_for_either_sign():
    table = {"tt": 0.04e-3, "ss_cold": -0.06e-3}
    assert offset.worst(0.3e-3, "tt", table) == pytest.approx(0.34e-3)
    assert offset.worst(-0.3e-3, "tt", table) == pytest.approx(0.34e-3)
    assert offset.worst(0.3e-3, "ss_cold", table) == pytest.approx(0.36e-3)
    with pytest.raises(rig.RunError):
        offset.worst(0.3e-3, "ff_hot", table)


def test_every_locked_corner_has_a_shift():
    assert set(offset.SHIFT) >= {"tt", "ss_cold", "ff_hot"}


def test_votes_are_counted_per_trim_bit_at_the_voting_edges():
    time = np.arange(0, rig.edge_time(offset.CAL_EDGES + 2), 1e-9)
    cmp = np.zeros_like(time)
    # bit 7 gets all nine votes, bit 6 four of them, bit 0 five
    plan = {0: range(9), 1: range(4), 7: range(5)}
    for position, keep in plan.items():
        first = offset.FIRST_TRIM_EDGE + (offset.VOTES + 1) * position + 2
        for vote in keep:
            edge = rig.edge_time(first + vote)
            cmp[(time > edge - 100e-9) & (time < edge)] = 1.8
    counts = offset.votes({"time": time, "cmp": cmp}, 1.8)
    assert counts == [9, 4, 0, 0, 0, 0, 0, 5]
