import re
import numpy as np
import pytest

from measure import moving, rig

GAIN = 0.93
LEVELS = moving.LEVELS


def readings(delays, offset=0.0, static=None, gain=GAIN):
    """Readings of the deck's plan for given delays per (level, direction) in seconds."""
    samples = moving.plan()
    values = []
    for level, direction in samples:
        base = 0.4e-3 - 0.7e-3 * level if static is None else static[level]
        if direction:
            base += offset + gain * moving.slope(level, direction) * delays[(level, direction)]
        values.append(base)
    return samples, np.array(values)


def table(rising, falling):
    return {**{(level, 1): delay for level, delay in zip(LEVELS, rising)},
            **{(level, -1): delay for level, delay in zip(LEVELS, falling)}}


def test_slopes_of_the_model_sine():
    # largest slope 0.448 mV/ns at the centre, rising positive
    assert moving.slope(0.8, 1) == pytest.approx(0.448e6, rel=2e-3)
    assert moving.slope(0.8, -1) == pytest.approx(-0.448e6, rel=2e-3)
    assert moving.slope(1.5, 1) < moving.slope(1.1, 1) < moving.slope(0.8, 1)
    with pytest.raises(ValueError):
        moving.slope(1.6, 1)


def test_phase_passes_the_level():
    for level in LEVELS:
        for direction in (1, -1):
            value = 0.8 + 0.8 * 10 ** (-1 / 20) * np.sin(moving.phase(level, direction))
            assert value == pytest.approx(level, abs=1e-12)


def test_known_delays_come_back():
    rising = [5.13e-9, 5.22e-9, 5.58e-9, 7.35e-9, 7.54e-9, 6.99e-9]
    falling = [delay - 1.3e-9 for delay in rising]
    samples, values = readings(table(rising, falling))
    found = moving.analyse(samples, values, GAIN)
    assert found["rising_s"] == pytest.approx(rising, abs=1e-13)
    assert found["falling_s"] == pytest.approx(falling, abs=1e-13)
    assert found["levels_v"] == list(LEVELS)


def test_offset_is_fitted_and_left_in():
    samples, values = readings(table([5e-9] * 6, [5e-9] * 6), offset=37e-6)
    found = moving.analyse(samples, values, GAIN)
    assert found["offset_v"] == pytest.approx(37e-6, abs=1e-12)
    assert found["constant_s"] == pytest.approx(5e-9, abs=1e-14)
    assert found["rising_s"][2] > 5.05e-9 > 4.95e-9 > found["falling_s"][2]


def test_constant_delay_is_the_mean_and_gain_scales():
    samples, values = readings(table([4e-9] * 6, [4e-9] * 6), gain=0.5)
    assert moving.analyse(samples, values, 0.5)["constant_s"] == pytest.approx(4e-9, abs=1e-14)
    # the wrong gain by a factor of 2 doubles every delay
    assert moving.analyse(samples, values, 0.25)["rising_s"] == pytest.approx([8e-9] * 6, abs=1e-14)


def test_direction_and_sign_are_kept():
    rising = [1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9]
    falling = [6e-9, 5e-9, 4e-9, 3e-9, 2e-9, 1e-9]
    samples, values = readings(table(rising, falling))
    found = moving.analyse(samples, values, GAIN)
    assert found["rising_s"] == pytest.approx(rising, abs=1e-13)
    assert found["falling_s"] == pytest.approx(falling, abs=1e-13)

    # a reading taken late on the slope is a negative delay
    samples, values = readings(table([-2e-9] * 6, [-2e-9] * 6))
    assert moving.analyse(samples, values, GAIN)["rising_s"] == pytest.approx([-2e-9] * 6, abs=1e-13)


def test_static_readings_cancel():
    delays = table([3e-9] * 6, [2e-9] * 6)
    samples, plain = readings(delays)
    rng = np.random.default_rng(4)
    static = dict(zip(sorted({level for level, _ in samples}), rng.normal(0, 5e-3, 7)))
    _, shifted = readings(delays, static=static)
    for values in (plain, shifted):
        found = moving.analyse(samples, values, GAIN)
        assert found["rising_s"] == pytest.approx([3e-9] * 6, abs=1e-13)
        assert found["falling_s"] == pytest.approx([2e-9] * 6, abs=1e-13)


def test_missing_or_garbled_readings_fail():
    samples, values = readings(table([3e-9] * 6, [3e-9] * 6))
    with pytest.raises(ValueError):
        moving.analyse(samples, values[:-1], GAIN)
    broken = values.copy()
    broken[3] = np.nan
    with pytest.raises(ValueError):
        moving.analyse(samples, broken, GAIN)
    with pytest.raises(ValueError):
        moving.analyse(samples, values, 0.0)
    without_static = [(level, direction or 1) for level, direction in samples]
    with pytest.raises(ValueError):
        moving.analyse(without_static, values, GAIN)
    with pytest.raises(ValueError):
        moving.analyse([sample for sample in samples if sample != (1.1, -1)], values[:-1], GAIN)


def test_readings_from_the_table():
    count = 3
    time = np.linspace(0, moving.read_instant(count - 1) + 20e-9, 20001)
    hold = np.full(time.size, 0.9)
    top = 0.9 + 1e-3 * np.floor((time - moving.START) / moving.SPACING)
    data = {"time": time, "xadc.top": top, "xadc.hold": hold}
    found = moving.readings(data, count)
    assert found == pytest.approx([0.0, 1e-3, 2e-3], abs=1e-9)

    with pytest.raises(rig.RunError):
        moving.readings({"time": time, "xadc.top": top}, count)
    with pytest.raises(rig.RunError):
        moving.readings({**data, "xadc.hold": np.where(time > 1e-6, np.nan, hold)}, count)
    with pytest.raises(rig.RunError):
        moving.readings({name: values[:1000] for name, values in data.items()}, count)


def test_unwritten_table_fails(tmp_path):
    with pytest.raises(rig.RunError):
        rig.read_table(tmp_path / "moving.txt")


def test_source_follows_the_sine_around_each_sampling_instant():
    samples = moving.plan()
    text = moving.phase_source(samples)
    numbers = [float(word) for word in text[4:-1].split()]
    times, phases = np.array(numbers[::2]), np.array(numbers[1::2])
    assert np.all(np.diff(times) > 0)
    for index, (level, direction) in enumerate(samples):
        when = moving.sampling_instant(index)
        value = 0.8 + 0.8 * 10 ** (-1 / 20) * np.sin(np.interp(when, times, phases))
        assert value == pytest.approx(level, abs=1e-9)
        later = 0.8 + 0.8 * 10 ** (-1 / 20) * np.sin(np.interp(when + 0.1e-9, times, phases))
        expected = moving.slope(level, direction) * 0.1e-9 if direction else 0.0
        assert later - value == pytest.approx(expected, rel=1e-3, abs=1e-12)


@pytest.mark.parametrize("level, direction", [(1.5, 1), (0.1, -1), (0.8, 1)])
def test_history_code_is_the_sine_one_sample_earlier(level, direction):
    # 2047 cycles in 4096 samples: the sample before lies near the mirror of the level
    amplitude = 0.8 * 10 ** (-1 / 20)
    earlier = moving.phase(level, direction) - 2 * np.pi * 2047 / 4096
    expected = 0.8 + amplitude * np.sin(earlier)
    assert moving.history_code(level, direction) == round(expected / (1.6 / 1024))
    assert abs(moving.history_code(level, direction) * 1.6 / 1024 - (1.6 - level)) < 0.01
    assert moving.history_code(level, 0) == moving.history_code(level, 1)


def pwl_level(deck, name, when):
    found = re.search(rf"(?m)^{name} \S+ \S+ pwl\(([^)]*)\)", deck)
    numbers = [float(word) for word in found[1].split()]
    return np.interp(when, numbers[0::2], numbers[1::2])


def test_each_sample_tracks_from_its_history_and_is_read_at_its_own_code():
    samples = moving.plan()
    deck = moving.sources(1.8, samples)
    for index, sample in enumerate(samples):
        for when, expected in ((moving.track_start(index) - 1e-9, moving.history_code(*sample)),
                               (moving.read_instant(index), moving.ideal_code(sample[0]))):
            code = sum(int(pwl_level(deck, f"Vcode{bit}", when) > 0.9) << bit for bit in range(10))
            assert code == expected
