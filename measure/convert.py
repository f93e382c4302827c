"""Whole-converter bench: start-up calibration, then five DC levels, controller in d_cosim."""
import sys

import numpy as np

from measure import enob, rig
from model import sar

# codes 515, 259 and 764 rather than 512, 256 and 768, so that a wrong decision at the
# large DAC steps costs several LSB instead of hiding behind a code that ends in zeros
LEVELS = (515, 16, 1008, 259, 764)
CAL_EDGES = 82
CYCLES = 11
COMPARISONS = 10
READ_BEFORE_RELEASE = 5e-9


def vin_source(vdd):
    """Each level is set in the middle of the conversion before the one that samples it."""
    points = [(0.0, (LEVELS[0] + 0.5) * rig.LSB)]
    for index, level in enumerate(LEVELS[1:], start=1):
        change = rig.edge_time(CAL_EDGES + CYCLES * index - CYCLES / 2)
        points.append((change, points[-1][1]))
        points.append((change + 5e-9, (level + 0.5) * rig.LSB))
    pwl = " ".join(f"{t:.9g} {v:.9g}" for t, v in points)
    return f"Vin vin_source 0 pwl({pwl})\nRin vin_source vin 1k"


def deck(run):
    stop = rig.edge_time(CAL_EDGES + CYCLES * len(LEVELS)) + rig.PERIOD
    saved = " ".join(f"v({name})" for name in ["rst_n", "vin", "xadc.top", "xadc.hold"] + rig.STATUS)
    return f"""* gurvtc conversion at {run.name}
{rig.converter(run, vin_source(run.vdd))}
.control
set num_threads=1
save {saved}
tran {rig.STEP} {stop:.6g}
set wr_singlescale
set wr_vecnames
wrdata convert.txt {saved}
rusage all
.endc
.end
"""


def analyse(data, vdd):
    """Calibration time and the code of each level; every edge must be there."""
    time = data["time"]
    release = rig.crossings(time, data["rst_n"], vdd / 2)
    done = rig.crossings(time, data["cal_done"], vdd / 2)
    if len(release) != 1:
        raise rig.RunError(f"reset released {len(release)} times")
    if len(done) != 1 or done[0] < release[0]:
        raise rig.RunError("cal_done never rose after reset release")
    ends = rig.crossings(time, data["eoc"], vdd / 2)
    ends = ends[ends > done[0]]
    if len(ends) < len(LEVELS):
        raise rig.RunError(f"{len(ends)} conversions ended, {len(LEVELS)} expected")
    names = [f"dout{i}" for i in range(9, -1, -1)]
    codes = [rig.word(data, names, end + rig.PERIOD / 2, vdd) for end in ends[:len(LEVELS)]]
    errors = [code - level for code, level in zip(codes, LEVELS)]
    return {"cal_time_us": (done[0] - release[0]) * 1e6, "codes": codes, "errors": errors,
            "max_error_lsb": float(max(abs(error) for error in errors))}


def reset_read(edge):
    return rig.edge_time(edge) + rig.HIGH - READ_BEFORE_RELEASE


def residues(data, vdd):
    """Top-to-hold difference at the last decision of each level, against the sampled state.

    Each is read at the end of the reset phase of the level's tenth comparison. The pedestal
    of the top and hold switches is taken out with the difference read in the last
    comparison of calibration, where the DAC holds code 512 as it did while sampling, so that
    what remains is what the model's difference holds. A conversion that does not end in the
    cycle after its tenth comparison fails.
    """
    difference = data["xadc.top"] - data["xadc.hold"]
    time = data["time"]
    ends = rig.crossings(time, data["eoc"], vdd / 2)
    pedestal = rig.value_at(time, difference, reset_read(CAL_EDGES - 1))
    found = []
    for index in range(len(LEVELS)):
        last = CAL_EDGES + CYCLES * index + COMPARISONS
        when = reset_read(last)
        end = rig.edge_time(last + 1)
        if not np.any(np.abs(ends - end) < rig.PERIOD / 2):
            raise rig.RunError(f"level {index + 1} did not end at edge {last + 1}")
        found.append(rig.value_at(time, difference, when) - pedestal)
    return found


def model_residues(found):
    vin = (np.array(LEVELS) + 0.5) * rig.LSB
    return [float(value) for value in
            sar.last_residue_given(found, vin, sar.noise_free_threshold(found), 0.0, 0.0)]


def residue_error(measured, modelled, gain):
    """Largest difference of the two residues, in LSB at the top plate."""
    if len(measured) != len(modelled) or not measured:
        raise rig.RunError(f"{len(measured)} transistor residues against {len(modelled)} from the model")
    if not gain > 0:
        raise rig.RunError(f"input gain {gain} is not positive")
    return float(max(abs(value - model) for value, model in zip(measured, modelled)) / (gain * rig.LSB))


def model_codes(found):
    """The model's codes for the same levels, noise-free as the transient is."""
    vin = (np.array(LEVELS) + 0.5) * rig.LSB
    return [int(code) for code in sar.convert_given(found, vin, sar.noise_free_threshold(found), 0.0, 0.0)]


def disagreement(codes, modelled):
    if len(codes) != len(modelled) or not codes:
        raise rig.RunError(f"{len(codes)} transistor codes against {len(modelled)} from the model")
    return float(max(abs(code - model) for code, model in zip(codes, modelled)))


def main():
    run = rig.corner()
    rig.run(deck(run), "convert", run.folder)
    data = rig.read_table(run.folder / "convert.txt")
    result = analyse(data, run.vdd)
    measured = residues(data, run.vdd)

    found = enob.collect(run, moving_input=False)
    sar.write_blocks(found, run.folder / "blocks.json")
    enob.report(found)
    modelled = model_codes(found)
    expected = model_residues(found)
    scale = found.input_gain * rig.LSB

    for level, code, model, value, model_value in zip(LEVELS, result["codes"], modelled, measured, expected):
        print(f"level {level + 0.5} LSB: code {code} (error {code - level:+d}), model {model}; "
              f"last residue {value / scale:+.4f} LSB, model {model_value / scale:+.4f} LSB")
    print(f"max_error_lsb = {result['max_error_lsb']:g}")
    print(f"cal_time_us = {result['cal_time_us']:.4g}")
    print(f"model_error_lsb = {disagreement(result['codes'], modelled):g}")
    print(f"residue_error_lsb = {residue_error(measured, expected, found.input_gain):.4f}")


if __name__ == "__main__":
    try:
        main()
    except rig.RunError as error:
        sys.exit(f"convert: {error}")
