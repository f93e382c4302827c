import numpy as np
import pytest

from measure import convert, rig
from model import sar

VDD = 1.8
NAMES = [f"dout{i}" for i in range(9, -1, -1)]


def waveforms(codes, release=0.3e-6, done=37.5e-6, ends=None):
    """Digital lines with 1 ns edges: reset, cal_done, eoc pulses and dout words."""
    step = 1e-9
    time = np.arange(0, 70e-6, step)
    ends = ends if ends is not None else [done + (index + 1) * 5e-6 for index in range(len(codes))]
    data = {"time": time, "rst_n": VDD * (time > release), "cal_done": VDD * (time > done)}
    eoc = np.zeros_like(time)
    for end in ends:
        eoc[(time > end) & (time < end + rig.PERIOD)] = VDD
    data["eoc"] = eoc
    words = np.zeros((len(NAMES), len(time)))
    for end, code in zip(ends, codes):
        for bit, name in enumerate(NAMES):
            words[bit, time > end] = VDD * ((code >> (9 - bit)) & 1)
    for bit, name in enumerate(NAMES):
        data[name] = words[bit]
    return data


def test_exact_codes_give_zero_error():
    result = convert.analyse(waveforms(list(convert.LEVELS)), VDD)
    assert result["codes"] == list(convert.LEVELS)
    assert result["max_error_lsb"] == 0


def test_calibration_time_from_release_to_done():
    result = convert.analyse(waveforms(list(convert.LEVELS), release=1e-6, done=21e-6), VDD)
    assert result["cal_time_us"] == pytest.approx(20.0, abs=0.01)


def test_worst_error_picked_in_either_order():
    codes = list(convert.LEVELS)
    first = codes.copy()
    first[0] += 3
    first[4] -= 1
    second = codes.copy()
    second[0] += 1
    second[4] -= 3
    assert convert.analyse(waveforms(first), VDD)["max_error_lsb"] == 3
    assert convert.analyse(waveforms(second), VDD)["max_error_lsb"] == 3
    assert convert.analyse(waveforms(second), VDD)["errors"] == [1, 0, 0, 0, -3]


def test_bit_order_is_msb_first():
    codes = [512, 16, 1008, 256, 768]
    result = convert.analyse(waveforms(codes), VDD)
    assert result["codes"] == codes


def test_conversions_before_calibration_are_ignored():
    codes = [1, 2] + list(convert.LEVELS)
    ends = [10e-6, 20e-6] + [40e-6 + index * 5e-6 for index in range(5)]
    result = convert.analyse(waveforms(codes, done=30e-6, ends=ends), VDD)
    assert result["codes"] == list(convert.LEVELS)


def test_missing_calibration_fails():
    data = waveforms(list(convert.LEVELS))
    data["cal_done"] = np.zeros_like(data["time"])
    with pytest.raises(rig.RunError):
        convert.analyse(data, VDD)


def test_too_few_conversions_fail():
    with pytest.raises(rig.RunError):
        convert.analyse(waveforms(list(convert.LEVELS)[:3]), VDD)


def test_undecided_bit_fails():
    data = waveforms(list(convert.LEVELS))
    data["dout3"] = np.full_like(data["time"], VDD / 2)
    with pytest.raises(rig.RunError):
        convert.analyse(data, VDD)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "convert.txt"
    path.write_text("time v(eoc)\n0 0\n1e-9 zz\n2e-9 1.8\n")
    with pytest.raises(rig.RunError):
        rig.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(rig.RunError):
        rig.read_table(tmp_path / "convert.txt")


def test_level_changes_fall_mid_conversion():
    text = convert.vin_source(VDD)
    values = [float(word) for word in text.split("pwl(")[1].split(")")[0].split()]
    times, volts = values[0::2], values[1::2]
    assert volts[0] == pytest.approx(515.5 * rig.LSB)
    assert volts[-1] == pytest.approx(764.5 * rig.LSB)
    second = rig.edge_time(convert.CAL_EDGES + convert.CYCLES - convert.CYCLES / 2)
    assert times[1] == pytest.approx(second)


def test_table_columns_by_node_name(tmp_path):
    path = tmp_path / "convert.txt"
    path.write_text("time v(eoc) v(dout9)\n0 0 1.8\n1e-9 0.9 1.8\n2e-9 1.8 0\n")
    data = rig.read_table(path)
    assert list(data["eoc"]) == [0, 0.9, 1.8]
    assert list(data["dout9"]) == [1.8, 1.8, 0]


HEADER = """
    VL_IN8(&clk,0,0);
    VL_IN8(&rst_n,0,0);
    VL_OUT8(&trim,7,0);
    VL_OUT16(&code,9,0);
    VL_OUT8(&eoc,0,0);
"""


def test_cosim_ports_follow_the_header_msb_first():
    inputs, outputs = rig.cosim_ports(HEADER)
    assert inputs == ["clk", "rst_n"]
    assert outputs[:8] == [f"trim{bit}" for bit in range(7, -1, -1)]
    assert outputs[8:18] == [f"code{bit}" for bit in range(9, -1, -1)]
    assert outputs[18] == "eoc"


def test_wide_or_missing_cosim_ports_fail():
    with pytest.raises(rig.RunError):
        rig.cosim_ports(HEADER + "    VL_OUT64(&wide,32,0);\n")
    with pytest.raises(rig.RunError):
        rig.cosim_ports("class Vlng {};\n")


def model_blocks(offset_v=0.0, weights=None):
    blocks = sar.ideal_blocks(input_gain=0.95, noise_v=0.0, top_cap_f=1.0, hold_cap_f=1.0,
                              trim_step_v=0.37e-3, offset_v=offset_v, temperature_c=-273.15)
    if weights is None:
        return blocks
    data = blocks.to_dict()
    data["weights_v"] = weights
    return sar.Blocks.from_dict(data)


def test_ideal_model_codes_are_the_levels():
    assert convert.model_codes(model_blocks()) == list(convert.LEVELS)


def test_model_codes_follow_a_wrong_bit_weight():
    weights = list(model_blocks().weights_v)
    weights[9] *= 3
    # bit 0 worth three LSB is never kept half an LSB above a level
    assert convert.model_codes(model_blocks(weights=weights)) == [514, 16, 1008, 258, 764]


def test_disagreement_is_the_largest_difference_in_either_order():
    assert convert.disagreement([515, 16, 1008], [515, 18, 1007]) == 2
    assert convert.disagreement([515, 18, 1007], [515, 16, 1008]) == 2
    assert convert.disagreement([10, 20], [13, 19]) == 3


def test_disagreement_needs_matching_lists():
    with pytest.raises(rig.RunError):
        convert.disagreement([1, 2, 3], [1, 2])
    with pytest.raises(rig.RunError):
        convert.disagreement([], [])


def residue_table(values, pedestal=2.1e-3, shift=0.0):
    """top and hold with a known difference in each reset phase read, eoc after each level."""
    time = np.arange(0, 70e-6, 1e-9)
    difference = np.zeros_like(time)
    reference = convert.reset_read(convert.CAL_EDGES - 1)
    difference[np.abs(time - reference) < 20e-9] = pedestal
    eoc = np.zeros_like(time)
    for index, value in enumerate(values):
        last = convert.CAL_EDGES + convert.CYCLES * index + convert.COMPARISONS
        difference[np.abs(time - convert.reset_read(last)) < 20e-9] = pedestal + value
        end = rig.edge_time(last + 1) + shift
        eoc[(time > end) & (time < end + rig.PERIOD)] = VDD
    return {"time": time, "xadc.top": 0.9 + difference, "xadc.hold": np.full_like(time, 0.9), "eoc": eoc}


def test_residues_are_read_against_the_calibration_pedestal():
    values = [0.4e-3, -0.7e-3, 0.1e-3, -0.2e-3, 0.6e-3]
    found = convert.residues(residue_table(values), VDD)
    assert found == pytest.approx(values, abs=1e-12)


def test_residues_of_a_conversion_out_of_step_fail():
    with pytest.raises(rig.RunError, match="did not end"):
        convert.residues(residue_table([0.0] * 5, shift=rig.PERIOD), VDD)
    with pytest.raises(rig.RunError, match="did not end"):
        convert.residues(residue_table([0.0] * 4), VDD)


def test_ideal_model_residues_are_half_an_lsb_either_side():
    blocks = model_blocks()
    scale = blocks.input_gain * rig.LSB
    # odd codes keep their last trial, even ones reject the code above
    expected = [-0.5, 0.5, 0.5, -0.5, 0.5]
    assert np.array(convert.model_residues(blocks)) / scale == pytest.approx(expected, abs=1e-6)


def test_residue_error_in_lsb_in_either_order():
    gain = 0.8
    scale = gain * rig.LSB
    measured = [0.1 * scale, -0.45 * scale, 0.3 * scale]
    modelled = [0.12 * scale, -0.5 * scale, 0.05 * scale]
    assert convert.residue_error(measured, modelled, gain) == pytest.approx(0.25, rel=1e-9)
    assert convert.residue_error(modelled, measured, gain) == pytest.approx(0.25, rel=1e-9)
    assert convert.residue_error(measured, modelled, 2 * gain) == pytest.approx(0.125, rel=1e-9)


def test_residue_error_needs_matching_lists_and_a_gain():
    with pytest.raises(rig.RunError):
        convert.residue_error([1e-3, 2e-3], [1e-3], 0.9)
    with pytest.raises(rig.RunError):
        convert.residue_error([1e-3], [1e-3], 0.0)
