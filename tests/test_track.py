import numpy as np
import pytest

from measure import offset, rig, track


def waveforms(search_code, codes, vdd=1.8):
    """cal_done after the search, then one cal_slot pulse per slot with the trim code of that slot."""
    time = np.arange(0, rig.edge_time(track.CAL_EDGES + track.SLOT * (len(codes) + 2)), 2e-9)
    done_at = rig.edge_time(track.CAL_EDGES)
    data = {"time": time, "cal_done": vdd * (time > done_at), "cal_slot": np.zeros_like(time)}
    value = np.full(time.shape, search_code)
    for index, code in enumerate(codes, start=1):
        mark = rig.edge_time(track.CAL_EDGES + track.SLOT * index)
        data["cal_slot"][(time > mark) & (time < mark + rig.PERIOD)] = vdd
        value[time > mark - rig.PERIOD] = code

        # the marking edge sets the next slot's tested code, one above
        value[time > mark] = code + 1
    for bit in range(8):
        data[f"trim{bit}"] = vdd * ((value.astype(int) >> bit) & 1)
    return data


def test_codes_are_read_after_the_search_and_at_each_marked_slot():
    codes = [127, 128, 128, 129, 130, 130, 130]
    assert track.tracked_codes(waveforms(126, codes), 1.8) == [126, *codes]


def test_a_missing_calibration_fails():
    data = waveforms(126, [127, 128])
    data["cal_done"] = np.zeros_like(data["time"])
    with pytest.raises(rig.RunError):
        track.tracked_codes(data, 1.8)


def test_convergence_counts_requests_until_the_code_stays_put():
    assert track.settled([125, 126, 127, 128, 129, 129, 129, 129]) == (4, [129])
    assert track.settled([125, 126, 127, 128, 129, 129, 129, 129, 129, 129]) == (4, [129])


def test_a_code_that_alternates_is_held_as_two_codes():
    assert track.settled([131, 130, 129, 128, 127, 128, 127, 128, 127]) == (3, [127, 128])


def test_the_search_code_alone_fails():
    with pytest.raises(rig.RunError):
        track.settled([128, 128, 128, 128, 128, 128])


def test_too_few_requests_fail():
    with pytest.raises(rig.RunError):
        track.settled([126, 127, 128, 128])


def test_worst_residual_in_either_order():
    assert track.worst([0.5e-3, 1.1e-3], 0.8e-3) == pytest.approx(0.3e-3)
    assert track.worst([1.1e-3, 0.5e-3], 0.8e-3) == pytest.approx(0.3e-3)
    assert track.worst([0.2e-3, 1.1e-3], 0.8e-3) == pytest.approx(0.6e-3)
    with pytest.raises(rig.RunError):
        track.worst([], 0.8e-3)


def test_a_code_still_moving_fails():
    with pytest.raises(rig.RunError):
        track.settled([120, 121, 122, 123, 124, 125, 126, 127])
    with pytest.raises(rig.RunError):
        track.settled([120, 121, 122, 123, 124, 126, 125, 124])


def test_requests_cover_the_step_at_the_corners_smallest_step():
    assert track.requests("ss_cold") >= track.requests("tt") >= track.requests("ff_hot")
    for corner, step in track.SMALLEST_STEP.items():
        assert (track.requests(corner) - track.SETTLED - 1) * step >= track.STEP
        assert (track.requests(corner) - track.SETTLED - 2) * step < track.STEP
    assert track.requests("unlisted_corner") == track.requests("ss_cold")


def test_requests_rise_inside_each_slot_after_calibration():
    edges = track.request_edges(7)
    assert len(edges) == 7
    assert edges[0] > track.CAL_EDGES
    assert np.all(np.diff(edges) == track.SLOT)


def test_the_series_source_steps_by_the_whole_drift_after_calibration():
    difference, request = track.sources(1.8, 9, "ff_hot")
    values = [float(word) for word in difference[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert levels[0] == pytest.approx(track.CENTRE["ff_hot"] - track.STEP / 2)
    assert levels[-1] - levels[0] == pytest.approx(track.STEP)
    assert track.levels("unlisted_corner") == pytest.approx((-track.STEP / 2, track.STEP / 2))
    assert times[-1] > rig.edge_time(track.CAL_EDGES)
    assert request.count(" 1.8 ") == 2 * 9


def test_bisection_about_a_centre():
    lines = offset.bisection(rig.Corner("tt", 1.8, 27, None, None, None), 130, 2e-3, 7, "code130", 0.8e-3)
    assert "set low = -0.0012" in lines
    assert "set high = 0.0028" in lines
