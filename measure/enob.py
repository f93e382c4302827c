"""Model bench: block simulations at the run's corner and seed feed the behavioural model."""
import os
import sys

from measure import blocks, moving, rig, threshold
from model import sar


def sample_seed():
    """The mismatch sample's number seeds the model's noise, so a run repeats; 0 without mismatch."""
    text = os.environ.get("SIGNOFF_SEED") or "0"
    try:
        return int(text)
    except ValueError:
        raise rig.RunError(f"SIGNOFF_SEED is {text!r}, not a number") from None


def collect(run, moving_input=True):
    """Every parameter of the model from this run's own simulations.

    Without moving_input the sampling delay is left at zero, which only DC conversions may use.
    """
    array = blocks.array(run)
    comparator = blocks.noise(run)
    trim = threshold.measure(run)
    if moving_input:
        delay = moving.measure(run, array["input_gain"])
        delay_source = blocks.source("transient of the converter core on pieces of the sine", run)
    else:
        delay = {"levels_v": [0.0, 1.6], "rising_s": [0.0, 0.0], "falling_s": [0.0, 0.0]}
        delay_source = "not measured, zero: DC levels have no slope"

    origin = blocks.source("bisection of the comparator behind the front end", run)
    data = {
        "weights_v": array["weights_v"],
        "input_gain": array["input_gain"],
        "top_cap_f": array["top_cap_f"],
        "hold_cap_f": array["hold_cap_f"],
        "noise_v": comparator["noise_v"],
        "offset_v": trim["offset_v"],
        "trim_step_v": trim["trim_step_v"],
        "temperature_c": run.temp,
        "sampling_delay": delay,
        "sources": {**array["sources"], **comparator["sources"],
                    "offset_v": origin, "trim_step_v": origin,
                    "sampling_delay": delay_source,
                    "temperature_c": f"the run's temperature at {run.name}"},
    }
    try:
        found = sar.Blocks.from_dict(data)
    except ValueError as error:
        raise rig.RunError(f"block results: {error}") from None
    missing = [name for name in sar.PARAMETERS if name not in found.sources]
    if missing:
        raise rig.RunError("no source for " + ", ".join(missing))
    return found


def report(found):
    for name in sar.PARAMETERS:
        print(f"{name} from {found.sources[name]}")
    print("bit weights, mV: " + " ".join(f"{weight * 1e3:.4f}" for weight in found.weights_v))
    print(f"input gain {found.input_gain:.6f}, top {found.top_cap_f * 1e15:.1f} fF, "
          f"hold {found.hold_cap_f * 1e15:.1f} fF")
    print(f"comparator noise {found.noise_v * 1e3:.4f} mV rms, sampled kT/C "
          f"{sar.sampled_noise_v(found) * 1e3:.4f} mV rms")
    print(f"untrimmed threshold {found.offset_v * 1e3:+.4f} mV, trim step "
          f"{found.trim_step_v * 1e3:.4f} mV")
    table = found.sampling_delay
    print("sampling delay, ns (level V: rising falling): " + ", ".join(
        f"{level:.2f}: {rising * 1e9:.3f} {falling * 1e9:.3f}"
        for level, rising, falling in zip(table["levels_v"], table["rising_s"], table["falling_s"])))


def main():
    run = rig.corner()
    found = collect(run)
    sar.write_blocks(found, run.folder / "blocks.json")
    report(found)

    seed = sample_seed()
    linear = sar.linearity(found)
    print(f"worst dnl {linear.worst_dnl:+.3f} LSB, worst inl {linear.worst_inl:+.3f} LSB (noise-free)")
    print(f"enob_bits = {sar.enob(found, seed):.4f}")
    print(f"sine_error_lsb = {sar.sine_error_lsb(found):.4f}")


if __name__ == "__main__":
    try:
        main()
    except rig.RunError as error:
        sys.exit(f"model: {error}")
