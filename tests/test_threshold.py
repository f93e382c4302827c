import pytest

from measure import enob, rig, threshold
from model import sar
from tests.test_offset import bisection_log


def comparator_log(series_mid, series_raised):
    return (bisection_log(series_mid, threshold.SPAN, threshold.STEPS, "mid") + "\n"
            + bisection_log(series_raised, threshold.SPAN, threshold.STEPS, "raised"))


def resolved(log):
    return threshold.thresholds(threshold.offset.residual(log, "mid", threshold.STEPS),
                                threshold.offset.residual(log, "raised", threshold.STEPS))


def test_threshold_is_minus_the_series_point_and_the_step_its_slope():
    result = resolved(comparator_log(6.1e-3, 29.6e-3))
    resolution = 2 * threshold.SPAN / 2**threshold.STEPS
    assert result["offset_v"] == pytest.approx(-6.1e-3, abs=resolution)
    assert result["trim_step_v"] == pytest.approx(23.5e-3 / 64, abs=2 * resolution / 64)


def test_negative_offset_keeps_its_sign():
    result = resolved(comparator_log(-20e-3, 3e-3))
    assert result["offset_v"] == pytest.approx(20e-3, abs=0.1e-3)
    assert result["trim_step_v"] == pytest.approx(23e-3 / 64, abs=0.01e-3)


def test_model_search_trims_the_measured_threshold_towards_zero():
    result = resolved(comparator_log(6.1e-3, 29.6e-3))
    blocks = sar.ideal_blocks(input_gain=0.95, noise_v=0.0, top_cap_f=1.0, hold_cap_f=1.0,
                              trim_step_v=result["trim_step_v"], offset_v=result["offset_v"],
                              temperature_c=-273.15)
    code, residual = sar.search_given(blocks, [0.0] * 8, [[0.0] * 9] * 8)
    assert code < 128
    assert abs(residual) <= result["trim_step_v"] / 2


@pytest.mark.parametrize("raised", [6.1e-3, -10e-3])
def test_a_step_that_is_not_positive_fails(raised):
    with pytest.raises(rig.RunError):
        resolved(comparator_log(6.1e-3, raised))


def test_a_missing_bisection_fails():
    log = bisection_log(6.1e-3, threshold.SPAN, threshold.STEPS, "mid")
    with pytest.raises(rig.RunError):
        resolved(log)


def test_sample_seed_from_the_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    assert enob.sample_seed() == 7
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert enob.sample_seed() == 0
    monkeypatch.setenv("SIGNOFF_SEED", "seven")
    with pytest.raises(rig.RunError):
        enob.sample_seed()
