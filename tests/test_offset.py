import numpy as np
import pytest

from measure import offset, rig


def bisection_log(true_offset, span, steps):
    """What the deck's loop echoes for a noiseless comparator with this offset."""
    low, high, lines = -span, span, []
    for _ in range(steps):
        middle = (low + high) / 2
        fires = middle > true_offset
        lines.append(f"bisect {middle:.6g} {int(fires)}")
        if fires:
            high = middle
        else:
            low = middle
    return "\n".join(["noise before", *lines, "after"])


@pytest.mark.parametrize("true_offset", [0.37e-3, -0.52e-3, 1.9e-3])
def test_residual_finds_a_known_offset_with_its_sign(true_offset):
    found = offset.residual(bisection_log(true_offset, 4e-3, 9), 9)
    assert found == pytest.approx(true_offset, abs=8e-3 / 2**9)


def test_large_offset_in_the_wide_span():
    found = offset.residual(bisection_log(-23.4e-3, 64e-3, 12), 12)
    assert found == pytest.approx(-23.4e-3, abs=128e-3 / 2**12)


def test_offset_outside_the_span_is_reported_as_such():
    with pytest.raises(offset.OutsideSpan):
        offset.residual(bisection_log(9e-3, 4e-3, 9), 9)


def test_missing_steps_fail():
    log = bisection_log(0.1e-3, 4e-3, 9)
    with pytest.raises(rig.RunError):
        offset.residual("\n".join(log.splitlines()[:-3]), 9)


def test_garbled_or_non_monotonic_record_fails():
    with pytest.raises(rig.RunError):
        offset.residual(bisection_log(0.1e-3, 4e-3, 9).replace("bisect 0 0", "bisect zz 0"), 9)
    lines = [f"bisect {value} {votes}" for value, votes in [(0.0, 0), (2e-3, 1), (1e-3, 1), (1.5e-3, 0)]]
    with pytest.raises(rig.RunError):
        offset.residual("\n".join(lines), 4)


def test_trim_code_read_msb_first_after_calibration():
    time = np.linspace(0, 40e-6, 4001)
    data = {"time": time, "cal_done": 1.8 * (time > 37e-6)}
    for index in range(8):
        data[f"trim{index}"] = np.full_like(time, 1.8 * ((120 >> index) & 1))
    assert offset.trim_code(data, 1.8) == 120
    data["cal_done"] = np.zeros_like(time)
    with pytest.raises(rig.RunError):
        offset.trim_code(data, 1.8)
