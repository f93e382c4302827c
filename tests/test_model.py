import json
import math
from dataclasses import replace

import numpy as np
import pytest

from model import sar

LSB = 1.6 / 1024
ABSOLUTE_ZERO = -273.15
STEP = 0.4e-3


def blocks_for(input_gain=1.0, noise_v=0.0, top_cap_f=1e-12, hold_cap_f=1e-12, offset_v=0.0,
               trim_step_v=STEP, temperature_c=ABSOLUTE_ZERO):
    return sar.ideal_blocks(input_gain=input_gain, noise_v=noise_v, top_cap_f=top_cap_f,
                            hold_cap_f=hold_cap_f, trim_step_v=trim_step_v, offset_v=offset_v,
                            temperature_c=temperature_c)


def with_units(blocks, units):
    """Blocks whose bit weights are the given numbers of units, bit 9 first."""
    return replace(blocks, weights_v=[blocks.input_gain * LSB * unit for unit in units])


def ideal_units():
    return [2.0 ** bit for bit in range(9, -1, -1)]


def valid_dict():
    return blocks_for(input_gain=0.9, noise_v=0.2e-3, temperature_c=27.0).to_dict()


def with_delay(blocks, levels, rising, falling):
    return replace(blocks, sampling_delay={"levels_v": levels, "rising_s": rising, "falling_s": falling})


def linear_delay(blocks, constant, per_volt):
    """Delay constant + per_volt x (vin - centre) in both directions, exact over the whole sine."""
    levels = [0.0, 1.6]
    delays = [constant + per_volt * (level - 0.8) for level in levels]
    return with_delay(blocks, levels, delays, delays)


ANGULAR = 2 * np.pi * 200e3 * 2047 / 4096
AMPLITUDE = 0.8 * 10 ** (-1 / 20)


def sine_power_lsb():
    return (0.8 * 10 ** (-1 / 20) / LSB) ** 2 / 2


def enob_of(noise_lsb2):
    return (10 * np.log10(sine_power_lsb() / noise_lsb2) - 1.76) / 6.02


# sampled noise

def test_sampled_noise_known_value():
    blocks = blocks_for(top_cap_f=2e-12, hold_cap_f=1e-12, temperature_c=27.0)
    assert sar.sampled_noise_v(blocks) == pytest.approx(78.842e-6, rel=1e-4)


def test_sampled_noise_vanishes_at_absolute_zero():
    assert sar.sampled_noise_v(blocks_for()) == 0.0


# enob

def test_ideal_enob():
    blocks = blocks_for(input_gain=0.8)
    for seed in (1, 2, 3):
        assert sar.enob(blocks, seed) == pytest.approx(9.83, abs=0.02)


def test_enob_repeatable_from_seed():
    blocks = blocks_for(noise_v=LSB, temperature_c=27.0)
    assert sar.enob(blocks, 7) == sar.enob(blocks, 7)
    assert sar.enob(blocks, 7) != sar.enob(blocks, 8)


def test_held_noise_enob():
    # kT/C set so that the held noise is 1 LSB rms at the input, through a gain of 0.5
    gain = 0.5
    capacitance = 2 * sar.BOLTZMANN * (27.0 + 273.15) / (gain * LSB) ** 2
    blocks = blocks_for(input_gain=gain, top_cap_f=capacitance, hold_cap_f=capacitance, temperature_c=27.0)
    measured = np.mean([sar.enob(blocks, seed) for seed in (1, 2, 3, 4)])
    assert measured == pytest.approx(enob_of(1 / 12 + 1), abs=0.05)


def code_moments(v, sigma):
    """Mean and variance of the code of an ideal converter, input v in LSB, comparator noise sigma in LSB."""
    paths = {0: 1.0}
    for bit in range(9, -1, -1):
        following = {}
        for partial, probability in paths.items():
            trial = partial | 1 << bit
            keep = 0.5 * (1 + math.erf((v - trial) / (sigma * math.sqrt(2))))
            for code, share in ((trial, probability * keep), (partial, probability * (1 - keep))):
                if share > 1e-15:
                    following[code] = following.get(code, 0.0) + share
        paths = following
    codes = np.array(list(paths))
    weights = np.array(list(paths.values()))
    mean = np.sum(weights * codes) / np.sum(weights)
    return mean, np.sum(weights * (codes - mean) ** 2) / np.sum(weights)


def test_comparator_noise_enob_matches_decision_tree():
    # a noisy comparison only costs its own residue, so the expected SINAD comes from the decision tree
    gain = 0.5
    blocks = blocks_for(input_gain=gain, noise_v=gain * LSB)
    rng = np.random.default_rng(5)
    vin = sar.sine_input(rng)

    moments = np.array([code_moments(v / LSB, 1.0) for v in vin])
    spectrum = np.abs(np.fft.fft(moments[:, 0])) ** 2 + np.sum(moments[:, 1])
    signal = spectrum[2047] + spectrum[4096 - 2047]
    expected = (10 * np.log10(signal / (np.sum(spectrum) - spectrum[0] - signal)) - 1.76) / 6.02

    measured = np.mean([sar.sinad_db(sar.convert(blocks, vin, 0.0, rng), 2047) for _ in range(4)])
    assert (measured - 1.76) / 6.02 == pytest.approx(expected, abs=0.05)
    assert expected < 8.4


def test_sinad_of_known_record():
    n = np.arange(64)
    record = 100 * np.sin(2 * np.pi * 5 * n / 64) + 3 * np.sin(2 * np.pi * 11 * n / 64) + 7
    assert sar.sinad_db(record, 5) == pytest.approx(20 * np.log10(100 / 3), abs=1e-9)
    assert sar.sinad_db(record, 11) == pytest.approx(20 * np.log10(3 / 100), abs=1e-9)


def test_sinad_counts_nyquist_bin_once():
    n = np.arange(64)
    record = 100 * np.sin(2 * np.pi * 5 * n / 64) + 3 * np.cos(np.pi * n)
    assert sar.sinad_db(record, 5) == pytest.approx(10 * np.log10(100 ** 2 / 2 / 3 ** 2), abs=1e-9)


def test_sinad_rejects_cycles_beyond_nyquist():
    with pytest.raises(ValueError):
        sar.sinad_db(np.arange(64.0), 32)


# sampling delay

def test_ideal_blocks_have_no_delay():
    blocks = blocks_for(input_gain=0.8)
    phases = sar.sine_phases(np.random.default_rng(3))
    assert np.array_equal(sar.sampled_sine(blocks, phases), sar.sine_input(np.random.default_rng(3)))
    assert sar.sine_error_lsb(blocks) == 0.0


def test_delay_picks_the_direction():
    blocks = with_delay(blocks_for(), [0.0, 1.6], [3e-9, 3e-9], [1e-9, 1e-9])
    assert sar.sampling_delay_s(blocks, [0.5, 0.5, 0.5], [1.0, -1.0, 0.0]).tolist() == [3e-9, 1e-9, 0.0]
    blocks = with_delay(blocks_for(), [0.0, 1.6], [1e-9, 1e-9], [3e-9, 3e-9])
    assert sar.sampling_delay_s(blocks, [0.5, 0.5], [1.0, -1.0]).tolist() == [1e-9, 3e-9]


def test_delay_interpolates_in_level():
    blocks = with_delay(blocks_for(), [0.1, 0.5, 1.5], [1e-9, 3e-9, 8e-9], [0.0, 0.0, 0.0])
    assert sar.sampling_delay_s(blocks, [0.0, 0.3, 1.0, 1.6], 1.0) == pytest.approx([1e-9, 2e-9, 5.5e-9, 8e-9])


def test_delayed_sample_is_the_earlier_value():
    blocks = linear_delay(blocks_for(), 10e-9, 0.0)
    phases = np.array([0.0, np.pi, np.pi / 2])
    taken = sar.sampled_sine(blocks, phases)
    assert taken == pytest.approx(0.8 + AMPLITUDE * np.sin(phases - ANGULAR * 10e-9), abs=1e-12)
    assert taken[0] < 0.8 < taken[1]


def test_constant_delay_is_no_error():
    blocks = linear_delay(blocks_for(input_gain=0.8), 7e-9, 0.0)
    assert sar.sine_error_lsb(blocks) == pytest.approx(0.0, abs=1e-9)
    assert sar.enob(blocks, 2) == pytest.approx(sar.enob(blocks_for(input_gain=0.8), 2), abs=0.02)


def test_sine_error_of_a_delay_linear_in_level():
    # the error is amplitude^2 x angular x slope / 2 x sin(2 phase), its rms that over root 2
    blocks = linear_delay(blocks_for(), 5e-9, 1e-9)
    expected = AMPLITUDE ** 2 * ANGULAR * 1e-9 / (2 * math.sqrt(2)) / LSB
    assert sar.sine_error_lsb(blocks) == pytest.approx(expected, rel=1e-3)
    assert expected == pytest.approx(0.0722, abs=1e-3)


def test_sine_error_of_a_delay_in_one_direction():
    # half the delay is fitted out and amplitude x angular x (|cos| / 2 - 1 / pi) is left
    expected = AMPLITUDE * ANGULAR * 1e-9 * math.sqrt(1 / 8 - 1 / math.pi ** 2) / LSB
    for rising, falling in ((1e-9, 0.0), (0.0, 1e-9)):
        blocks = with_delay(blocks_for(), [0.0, 1.6], [rising] * 2, [falling] * 2)
        assert sar.sine_error_lsb(blocks) == pytest.approx(expected, rel=1e-3)


def test_offset_on_a_moving_input_is_no_error():
    # delays that put the same error on every moving sample at the measured levels
    levels = np.linspace(0.1, 1.5, 281)
    slope = AMPLITUDE * ANGULAR * np.sqrt(1 - ((levels - 0.8) / AMPLITUDE) ** 2)
    blocks = with_delay(blocks_for(), levels.tolist(), (1e-4 / slope).tolist(), (-1e-4 / slope).tolist())
    # what is left comes from the peaks beyond the outer levels, where the table holds its ends
    assert sar.sine_error_lsb(blocks) < 0.2 * 1e-4 / LSB


def test_enob_includes_the_delay():
    ideal = blocks_for(input_gain=0.8)
    blocks = linear_delay(ideal, 5e-9, 4e-9)
    error = sar.sine_error_lsb(blocks)
    assert error == pytest.approx(0.289, abs=1e-3)
    measured = np.mean([sar.enob(blocks, seed) for seed in (1, 2, 3)])
    assert measured == pytest.approx(enob_of(1 / 12 + error ** 2), abs=0.05)
    assert measured < np.mean([sar.enob(ideal, seed) for seed in (1, 2, 3)]) - 0.2


def test_dc_conversion_ignores_the_delay():
    blocks = linear_delay(blocks_for(input_gain=0.5), 5e-9, 4e-9)
    levels = np.array([3, 200, 517, 1000])
    assert sar.convert(blocks, (levels + 0.5) * LSB, 0.0, np.random.default_rng(0)).tolist() == levels.tolist()


# conversion

def test_codes_rise_with_input():
    blocks = blocks_for(input_gain=0.5)
    levels = np.array([3, 200, 517, 1000])
    codes = sar.convert(blocks, (levels + 0.5) * LSB, 0.0, np.random.default_rng(0))
    assert codes.tolist() == levels.tolist()


def test_threshold_sign_in_conversion():
    gain = 0.5
    blocks = blocks_for(input_gain=gain)
    rng = np.random.default_rng(0)
    assert sar.convert(blocks, [(517 + 0.9) * LSB], 0.25 * gain * LSB, rng)[0] == 518
    assert sar.convert(blocks, [(517 + 0.1) * LSB], -0.25 * gain * LSB, rng)[0] == 516


def test_input_on_a_level_gives_the_code_below():
    unit = 2.0 ** -10
    blocks = replace(blocks_for(), weights_v=[unit * weight for weight in ideal_units()])
    codes = sar.convert(blocks, [5 * unit, 5.5 * unit, 6 * unit], 0.0, np.random.default_rng(0))
    assert codes.tolist() == [4, 5, 5]


@pytest.mark.parametrize("level, residue", [(516, 0.5), (517, -0.5), (16, 0.5), (1007, -0.5)])
def test_last_residue_of_a_level_half_an_lsb_up(level, residue):
    # the last trial sets bit 0: an even code tests the code above its input and rejects it
    gain = 0.5
    blocks = blocks_for(input_gain=gain)
    found = sar.last_residue_given(blocks, [(level + 0.5) * LSB], 0.0, 0.0, 0.0)
    assert found[0] == pytest.approx(residue * gain * LSB, rel=1e-9)


def test_last_residue_moves_with_a_bit_weight():
    gain = 0.5
    units = ideal_units()
    units[-1] = 1.2
    blocks = with_units(blocks_for(input_gain=gain), units)
    found = sar.last_residue_given(blocks, [516.5 * LSB], 0.0, 0.0, 0.0)
    assert found[0] == pytest.approx(0.7 * gain * LSB, rel=1e-9)


def test_convert_rejects_garbled_input():
    blocks = blocks_for()
    rng = np.random.default_rng(0)
    with pytest.raises(ValueError):
        sar.convert(blocks, [0.5, np.nan], 0.0, rng)
    with pytest.raises(ValueError):
        sar.convert(blocks, [0.5], np.nan, rng)
    with pytest.raises(ValueError):
        sar.convert(blocks, [], 0.0, rng)


# static linearity

def test_transition_levels_of_ideal_converter():
    # the ramp starts a whole LSB below the first level, so every ideal level lies midway between two points
    gain = 0.6
    levels = sar.transition_levels(blocks_for(input_gain=gain), 0.3 * gain * LSB)
    assert levels == pytest.approx((np.arange(1, 1024) - 0.3) * LSB, abs=1e-3 * LSB)


def test_ideal_linearity_ignores_noise():
    result = sar.linearity(blocks_for(noise_v=10 * LSB, temperature_c=85.0))
    assert result.codes.tolist() == list(range(1, 1023))
    assert np.max(np.abs(result.dnl)) < 0.02
    assert np.max(np.abs(result.inl)) < 0.02


def test_swapped_bits_four_and_five():
    units = ideal_units()
    units[9 - 4], units[9 - 5] = units[9 - 5], units[9 - 4]
    result = sar.linearity(with_units(blocks_for(input_gain=0.7), units))

    # in every 64 codes, 16 to 31 are missing and 47 spans 17 LSB
    offset = result.codes % 64
    dnl = np.where((offset >= 16) & (offset <= 31), -1.0, 0.0)
    dnl[offset == 47] = 16.0
    assert result.dnl == pytest.approx(dnl, abs=0.05)
    assert result.worst_dnl == pytest.approx(16.0, abs=0.05)

    # codes 32 to 47 sit 16 LSB low, the missing ones ramp down to them
    inl = np.zeros(result.codes.size)
    ramp = (offset >= 17) & (offset <= 31)
    inl[ramp] = 16 - offset[ramp]
    inl[(offset >= 32) & (offset <= 47)] = -16.0
    assert result.inl == pytest.approx(inl, abs=0.05)
    assert result.worst_inl == pytest.approx(-16.0, abs=0.05)


def test_low_bits_with_missing_code():
    # bits 1 and 0 of 1.4 and 1.5 units give widths 1.4, 0, 1.5 and 1.1 in every four codes
    units = ideal_units()
    units[8], units[9] = 1.4, 1.5
    result = sar.linearity(with_units(blocks_for(), units))

    width = (1022.9 - 1.4) / 1022
    expected = np.array([1.4, 0.0, 1.5, 1.1])[result.codes % 4] / width - 1
    assert result.dnl == pytest.approx(expected, abs=0.05)
    assert result.worst_dnl == pytest.approx(-1.0, abs=0.01)


def test_worst_keeps_sign_in_both_orders():
    assert sar.worst([0.5, -1.0]) == -1.0
    assert sar.worst([-1.0, 0.5]) == -1.0
    assert sar.worst([-0.5, 1.0]) == 1.0
    assert sar.worst([1.0, -0.5]) == 1.0


# trim search

def quiet_search(blocks):
    return sar.search_given(blocks, np.zeros(8), np.zeros((8, 9)))


@pytest.mark.parametrize("offset_steps, code", [
    (0.0, 128), (3.3, 131), (-3.3, 125), (0.6, 129), (-0.6, 127), (127.0, 255), (-127.6, 0),
])
def test_search_lands_within_half_step(offset_steps, code):
    final, residual = quiet_search(blocks_for(offset_v=offset_steps * STEP))
    assert final == code
    assert residual == pytest.approx((offset_steps - (code - 128)) * STEP, abs=1e-12)
    assert -STEP / 2 < residual <= STEP / 2


def test_search_half_step_edges():
    step = 2.0 ** -11
    assert quiet_search(blocks_for(offset_v=step / 2, trim_step_v=step)) == (128, step / 2)
    assert quiet_search(blocks_for(offset_v=-step / 2, trim_step_v=step)) == (127, step / 2)


@pytest.mark.parametrize("offset_steps, code, residual_steps", [(200.0, 255, 73.0), (-200.0, 0, -72.0)])
def test_search_saturates(offset_steps, code, residual_steps):
    final, residual = quiet_search(blocks_for(offset_v=offset_steps * STEP))
    assert final == code
    assert residual == pytest.approx(residual_steps * STEP, rel=1e-9)


def test_search_with_rng_matches_noise_free():
    blocks = blocks_for(offset_v=3.3 * STEP)
    assert sar.search(blocks, np.random.default_rng(0)) == quiet_search(blocks)


@pytest.mark.parametrize("keeping, code", [(4, 127), (5, 128)])
def test_search_majority(keeping, code):
    blocks = blocks_for()
    for votes in (np.arange(9) < keeping, np.arange(9) >= 9 - keeping):
        compare = np.zeros((8, 9))
        compare[0] = np.where(votes, -1.0, 1.0)
        assert sar.search_given(blocks, np.zeros(8), compare)[0] == code


def test_search_held_noise_moves_every_vote():
    blocks = blocks_for()
    held = np.zeros(8)
    held[0] = 1.0
    assert sar.search_given(blocks, held, np.zeros((8, 9)))[0] == 127
    held[0] = -1.0
    assert sar.search_given(blocks, held, np.zeros((8, 9)))[0] == 128


def residual_spread(keep_probability):
    """Exact rms of the residual of a search at zero offset, given P(keep) as a function of the threshold."""
    paths = {0: 1.0}
    for bit in range(7, -1, -1):
        following = {}
        for partial, probability in paths.items():
            trial = partial | 1 << bit
            keep = keep_probability((128 - trial + 0.5) * STEP)
            following[trial] = following.get(trial, 0.0) + probability * keep
            following[partial] = following.get(partial, 0.0) + probability * (1 - keep)
        paths = following
    residuals = (128 - np.array(list(paths))) * STEP
    weights = np.array(list(paths.values()))
    mean = np.sum(weights * residuals)
    return math.sqrt(np.sum(weights * (residuals - mean) ** 2))


def normal_below(threshold, sigma):
    return 0.5 * (1 + math.erf(threshold / (sigma * math.sqrt(2))))


def majority_below(threshold, sigma):
    vote = normal_below(threshold, sigma)
    return sum(math.comb(9, count) * vote ** count * (1 - vote) ** (9 - count) for count in range(5, 10))


def search_residuals(blocks):
    return np.array([sar.search(blocks, np.random.default_rng(seed))[1] for seed in range(400)])


def test_search_spread_from_held_noise():
    # one held sample is shared by the nine votes of a trim bit, so the votes cannot average it
    sigma = 16 * STEP
    capacitance = 2 * sar.BOLTZMANN * (27.0 + 273.15) / sigma ** 2
    blocks = blocks_for(top_cap_f=capacitance, hold_cap_f=capacitance, temperature_c=27.0)
    expected = residual_spread(lambda threshold: normal_below(threshold, sigma))
    assert np.std(search_residuals(blocks)) == pytest.approx(expected, rel=0.12)


def test_search_spread_from_comparator_noise():
    sigma = 16 * STEP
    expected = residual_spread(lambda threshold: majority_below(threshold, sigma))
    assert np.std(search_residuals(blocks_for(noise_v=sigma))) == pytest.approx(expected, rel=0.12)


def test_search_rejects_wrong_noise_shape():
    with pytest.raises(ValueError):
        sar.search_given(blocks_for(), np.zeros(8), np.zeros((8, 8)))


# block results

def test_round_trip(tmp_path):
    blocks = sar.Blocks.from_dict(valid_dict())
    path = tmp_path / "blocks.json"
    sar.write_blocks(blocks, path)
    assert sar.read_blocks(path) == blocks


def test_negative_offset_is_accepted():
    data = valid_dict()
    data["offset_v"] = -5e-3
    assert sar.Blocks.from_dict(data).offset_v == -5e-3


@pytest.mark.parametrize("name, value", [
    ("weights_v", [1e-3] * 9),
    ("weights_v", [1e-3] * 9 + [float("nan")]),
    ("weights_v", [1e-3] * 9 + [-1e-3]),
    ("weights_v", "0.001"),
    ("input_gain", 0.0),
    ("top_cap_f", -1e-12),
    ("hold_cap_f", float("inf")),
    ("noise_v", -1e-6),
    ("noise_v", "0.0002"),
    ("offset_v", float("nan")),
    ("trim_step_v", 0.0),
    ("temperature_c", -300.0),
    ("temperature_c", None),
    ("sampling_delay", [0.0, 1e-9]),
    ("sampling_delay", {"levels_v": [0.1, 1.5], "rising_s": [1e-9, 1e-9]}),
    ("sampling_delay", {"levels_v": [0.1, 1.5], "rising_s": [1e-9, 1e-9], "falling_s": [1e-9]}),
    ("sampling_delay", {"levels_v": [1.5, 0.1], "rising_s": [1e-9, 1e-9], "falling_s": [1e-9, 1e-9]}),
    ("sampling_delay", {"levels_v": [0.8], "rising_s": [1e-9], "falling_s": [1e-9]}),
    ("sampling_delay", {"levels_v": [0.1, 1.5], "rising_s": [1e-9, float("nan")], "falling_s": [1e-9, 1e-9]}),
    ("sampling_delay", {"levels_v": [0.1, 1.5], "rising_s": "1e-9", "falling_s": [1e-9, 1e-9]}),
    ("sampling_delay", {"levels_v": [0.1, 1.5], "rising_s": [1e-9, 1e-9], "falling_s": [1e-9, 1e-9],
                        "delay_s": [0.0, 0.0]}),
    ("sources", {"weight": "typo in the name"}),
    ("sources", {"noise_v": "two\nlines"}),
])
def test_garbled_field_fails(name, value):
    data = valid_dict()
    data[name] = value
    with pytest.raises(ValueError):
        sar.Blocks.from_dict(data)


@pytest.mark.parametrize("name", sar.PARAMETERS + ("sources",))
def test_missing_field_fails(name):
    data = valid_dict()
    del data[name]
    with pytest.raises(ValueError, match=name):
        sar.Blocks.from_dict(data)


def test_unknown_field_fails():
    data = valid_dict()
    data["gain"] = 1.0
    with pytest.raises(ValueError, match="gain"):
        sar.Blocks.from_dict(data)


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(valid_dict())[:-5])
    with pytest.raises(ValueError):
        sar.read_blocks(path)
    path.write_text("NaN")
    with pytest.raises(ValueError):
        sar.read_blocks(path)
    with pytest.raises(OSError):
        sar.read_blocks(tmp_path / "absent.json")
