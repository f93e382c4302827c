"""Behavioural model of the converter, fed from the results of its blocks."""

import argparse
import json
import math
from dataclasses import dataclass, field
from numbers import Real
from pathlib import Path
from typing import NamedTuple

import numpy as np

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

VREF = 1.6
BITS = 10
LSB = VREF / 2 ** BITS

TRIM_BITS = 8
TRIM_MID = 128
VOTES = 9
MAJORITY = VOTES // 2 + 1

SAMPLE_RATE = 200e3
SINE_SAMPLES = 4096
SINE_CYCLES = 2047
SINE_CENTRE = 0.8
SINE_AMPLITUDE = 0.8 * 10 ** (-1 / 20)
RAMP_POINTS_PER_LSB = 64
SINE_ERROR_POINTS = 4096

SCALARS = ("input_gain", "top_cap_f", "hold_cap_f", "noise_v", "offset_v", "trim_step_v", "temperature_c")
PARAMETERS = ("weights_v", "sampling_delay") + SCALARS
DELAY_KEYS = ("levels_v", "rising_s", "falling_s")
POSITIVE = ("input_gain", "top_cap_f", "hold_cap_f", "trim_step_v")


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise ValueError(f"{name} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite ({value})")
    return value


def _delay_table(table):
    if not isinstance(table, dict):
        raise ValueError("sampling_delay must map " + ", ".join(DELAY_KEYS) + " to lists of numbers")
    if sorted(table) != sorted(DELAY_KEYS):
        raise ValueError(f"sampling_delay has keys {', '.join(sorted(table))}, expected {', '.join(DELAY_KEYS)}")
    checked = {}
    for key in DELAY_KEYS:
        values = table[key]
        if isinstance(values, (str, bytes, dict)) or not hasattr(values, "__len__"):
            raise ValueError(f"sampling_delay {key} must be a list of numbers")
        checked[key] = tuple(_finite(f"sampling_delay {key}[{index}]", value) for index, value in enumerate(values))
    levels = checked["levels_v"]
    if len(levels) < 2 or any(len(checked[key]) != len(levels) for key in DELAY_KEYS):
        raise ValueError("sampling_delay needs two or more levels, each with a rising and a falling delay")
    if any(upper <= lower for lower, upper in zip(levels, levels[1:])):
        raise ValueError("sampling_delay levels must rise")
    return checked


@dataclass(frozen=True)
class Blocks:
    weights_v: tuple
    input_gain: float
    top_cap_f: float
    hold_cap_f: float
    noise_v: float
    offset_v: float
    trim_step_v: float
    temperature_c: float
    sampling_delay: dict
    sources: dict = field(default_factory=dict)

    def __post_init__(self):
        if isinstance(self.weights_v, (str, bytes, dict)) or not hasattr(self.weights_v, "__len__"):
            raise ValueError(f"weights_v must be a list of {BITS} numbers, bit 9 first")
        if len(self.weights_v) != BITS:
            raise ValueError(f"weights_v has {len(self.weights_v)} entries, expected {BITS}")
        weights = tuple(_finite(f"weights_v[{index}]", weight) for index, weight in enumerate(self.weights_v))
        for index, weight in enumerate(weights):
            if weight <= 0:
                raise ValueError(f"weights_v[{index}] (bit {BITS - 1 - index}) must be positive, got {weight}")
        object.__setattr__(self, "weights_v", weights)
        object.__setattr__(self, "sampling_delay", _delay_table(self.sampling_delay))

        for name in SCALARS:
            object.__setattr__(self, name, _finite(name, getattr(self, name)))
        for name in POSITIVE:
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive, got {getattr(self, name)}")
        if self.noise_v < 0:
            raise ValueError(f"noise_v must not be negative, got {self.noise_v}")
        if self.temperature_c < -ZERO_CELSIUS:
            raise ValueError(f"temperature_c {self.temperature_c} is below absolute zero")

        if not isinstance(self.sources, dict):
            raise ValueError("sources must map parameter names to text")
        for name, text in self.sources.items():
            if name not in PARAMETERS:
                raise ValueError(f"sources names an unknown parameter {name!r}")
            if not isinstance(text, str) or not text.strip() or "\n" in text:
                raise ValueError(f"source of {name} must be one line of text")
        object.__setattr__(self, "sources", dict(self.sources))

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ValueError("block results must be a dict")
        missing = [name for name in PARAMETERS + ("sources",) if name not in data]
        if missing:
            raise ValueError(f"block results lack {', '.join(missing)}")
        unknown = sorted(set(data) - set(PARAMETERS) - {"sources"})
        if unknown:
            raise ValueError(f"block results carry unknown keys {', '.join(unknown)}")
        return cls(**data)

    def to_dict(self):
        data = {name: getattr(self, name) for name in SCALARS}
        data["weights_v"] = list(self.weights_v)
        data["sampling_delay"] = {key: list(self.sampling_delay[key]) for key in DELAY_KEYS}
        data["sources"] = dict(self.sources)
        return data


def read_blocks(path):
    text = Path(path).read_text()
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: unreadable JSON ({error})") from error
    try:
        return Blocks.from_dict(data)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error


def write_blocks(blocks, path):
    Path(path).write_text(json.dumps(blocks.to_dict(), indent=2) + "\n")


def ideal_blocks(*, input_gain, noise_v, top_cap_f, hold_cap_f, trim_step_v, offset_v=0.0, temperature_c=27.0):
    weights = [input_gain * VREF * 2 ** bit / 2 ** BITS for bit in range(BITS - 1, -1, -1)]
    sources = {name: "given to ideal_blocks" for name in SCALARS}
    sources["weights_v"] = "ideal binary weights scaled by input_gain"
    sources["sampling_delay"] = "no sampling delay in ideal_blocks"
    delay = {"levels_v": [0.0, VREF], "rising_s": [0.0, 0.0], "falling_s": [0.0, 0.0]}
    return Blocks(weights, input_gain, top_cap_f, hold_cap_f, noise_v, offset_v, trim_step_v,
                  temperature_c, delay, sources)


def sampled_noise_v(blocks):
    """Rms of the held difference, kT/C of the top plate and of the hold capacitor."""
    kt = BOLTZMANN * (blocks.temperature_c + ZERO_CELSIUS)
    return math.sqrt(kt / blocks.top_cap_f + kt / blocks.hold_cap_f)


def threshold_v(blocks, code, cal):
    if not 0 <= code < 2 ** TRIM_BITS or cal not in (0, 1):
        raise ValueError(f"trim code {code} or cal {cal} out of range")
    return blocks.offset_v - blocks.trim_step_v * (code - TRIM_MID) + cal * blocks.trim_step_v / 2


def _noise(name, values, shape):
    values = np.asarray(values, dtype=float)
    if values.shape != shape:
        raise ValueError(f"{name} has shape {values.shape}, expected {shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} is not finite")
    return values


# trim search

def search_given(blocks, held_v, compare_v):
    """Trim search for given noise, held_v per trim bit and compare_v per bit and vote."""
    held_v = _noise("held_v", held_v, (TRIM_BITS,))
    compare_v = _noise("compare_v", compare_v, (TRIM_BITS, VOTES))

    code = 0
    for index, bit in enumerate(range(TRIM_BITS - 1, -1, -1)):
        trial = code | 1 << bit
        cmp = held_v[index] + compare_v[index] < threshold_v(blocks, trial, 1)
        if np.count_nonzero(cmp) >= MAJORITY:
            code = trial

    return code, threshold_v(blocks, code, 0)


def search(blocks, rng):
    held_v = rng.normal(0.0, sampled_noise_v(blocks), TRIM_BITS)
    compare_v = rng.normal(0.0, blocks.noise_v, (TRIM_BITS, VOTES))
    return search_given(blocks, held_v, compare_v)


def noise_free_threshold(blocks):
    return search_given(blocks, np.zeros(TRIM_BITS), np.zeros((TRIM_BITS, VOTES)))[1]


# conversion

def _voltages(vin):
    vin = np.asarray(vin, dtype=float)
    if vin.ndim != 1 or vin.size == 0:
        raise ValueError("vin must be a non-empty one-dimensional array")
    if not np.all(np.isfinite(vin)):
        raise ValueError("vin is not finite")
    return vin


def _conversion(blocks, vin, threshold, held_v, compare_v):
    vin = _voltages(vin)
    threshold = _finite("threshold", threshold)
    held_v = np.broadcast_to(_noise("held_v", held_v, np.shape(held_v)), vin.shape)
    compare_v = np.broadcast_to(_noise("compare_v", compare_v, np.shape(compare_v)), (BITS,) + vin.shape)

    difference = held_v - blocks.input_gain * vin
    code = np.zeros(vin.shape, dtype=np.int64)
    for index, weight in enumerate(blocks.weights_v):
        trial = difference + weight
        keep = trial + compare_v[index] < threshold
        difference = np.where(keep, trial, difference)
        code |= keep.astype(np.int64) << (BITS - 1 - index)

    return code, trial


def convert_given(blocks, vin, threshold, held_v, compare_v):
    """Codes for given noise, held_v per sample and compare_v per bit (bit 9 first) and sample."""
    return _conversion(blocks, vin, threshold, held_v, compare_v)[0]


def last_residue_given(blocks, vin, threshold, held_v, compare_v):
    """Top-to-hold difference at the last decision, against the one held after sampling, in volts."""
    return _conversion(blocks, vin, threshold, held_v, compare_v)[1]


def convert(blocks, vin, threshold, rng):
    vin = _voltages(vin)
    held_v = rng.normal(0.0, sampled_noise_v(blocks), vin.shape)
    compare_v = rng.normal(0.0, blocks.noise_v, (BITS,) + vin.shape)
    return convert_given(blocks, vin, threshold, held_v, compare_v)


# dynamic test

def sine_phases(rng, samples=SINE_SAMPLES, cycles=SINE_CYCLES):
    phase = rng.uniform(0.0, 2 * np.pi)
    return 2 * np.pi * cycles * np.arange(samples) / samples + phase


def sine_input(rng, samples=SINE_SAMPLES, cycles=SINE_CYCLES):
    return SINE_CENTRE + SINE_AMPLITUDE * np.sin(sine_phases(rng, samples, cycles))


def sampling_delay_s(blocks, vin, slope):
    """Delay of the front end at each input level, interpolated in level for the slope's direction.

    Beyond the measured levels the end values hold. A sample without slope has no delay.
    """
    vin, slope = np.broadcast_arrays(np.asarray(vin, dtype=float), np.asarray(slope, dtype=float))
    table = blocks.sampling_delay
    rising = np.interp(vin, table["levels_v"], table["rising_s"])
    falling = np.interp(vin, table["levels_v"], table["falling_s"])
    return np.where(slope > 0, rising, np.where(slope < 0, falling, 0.0))


def sampled_sine(blocks, phases):
    """The model's sine as the front end takes it: each sample its own delay early."""
    angular = 2 * np.pi * SAMPLE_RATE * SINE_CYCLES / SINE_SAMPLES
    phases = np.asarray(phases, dtype=float)
    delay = sampling_delay_s(blocks, SINE_CENTRE + SINE_AMPLITUDE * np.sin(phases), np.cos(phases))
    return SINE_CENTRE + SINE_AMPLITUDE * np.sin(phases - angular * delay)


def sine_error_lsb(blocks, points=SINE_ERROR_POINTS):
    """Rms input error over the model's sine from the level-dependent delay, in LSB.

    The mean error, an offset, and the constant delay that fits best, weighted by the slope
    squared, a phase shift, are removed first.
    """
    angular = 2 * np.pi * SAMPLE_RATE * SINE_CYCLES / SINE_SAMPLES
    phases = 2 * np.pi * (np.arange(points) + 0.5) / points
    slope = SINE_AMPLITUDE * angular * np.cos(phases)
    delay = sampling_delay_s(blocks, SINE_CENTRE + SINE_AMPLITUDE * np.sin(phases), slope)
    constant = np.sum(slope ** 2 * delay) / np.sum(slope ** 2)
    error = slope * (delay - constant)
    error -= np.mean(error)
    return float(np.sqrt(np.mean(error ** 2)) / LSB)


def sinad_db(codes, cycles):
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or not np.all(np.isfinite(codes)):
        raise ValueError("codes must be a finite one-dimensional array")
    if not 0 < cycles < codes.size / 2:
        raise ValueError(f"{cycles} cycles do not fit below Nyquist for {codes.size} samples")

    # one-sided power, the Nyquist bin of an even record is not doubled
    power = np.abs(np.fft.rfft(codes)) ** 2
    power[1:(codes.size + 1) // 2] *= 2

    signal = power[cycles]
    rest = np.sum(power[1:]) - signal
    if not rest > 0:
        raise ValueError("no noise or distortion in the record")
    return 10 * np.log10(signal / rest)


def sine_record(blocks, seed):
    rng = np.random.default_rng(seed)

    # the trim code is decided once at start-up
    _, threshold = search(blocks, rng)

    return convert(blocks, sampled_sine(blocks, sine_phases(rng)), threshold, rng)


def enob_of(codes):
    return (sinad_db(codes, SINE_CYCLES) - 1.76) / 6.02


def enob(blocks, seed):
    return enob_of(sine_record(blocks, seed))


# static linearity

class Linearity(NamedTuple):
    codes: np.ndarray
    dnl: np.ndarray
    inl: np.ndarray
    worst_dnl: float
    worst_inl: float


def transition_levels(blocks, threshold):
    """Noise-free input at which each code 1 to 1023 is first reached, from a fine ramp."""
    weights = np.array(blocks.weights_v)

    # code 0 needs every trial rejected and the last code every trial kept
    lowest = (np.min(weights) - threshold) / blocks.input_gain - LSB
    highest = (np.sum(weights) - threshold) / blocks.input_gain + LSB
    step = LSB / RAMP_POINTS_PER_LSB
    vin = lowest + step * (np.arange(int(np.ceil((highest - lowest) / step))) + 0.5)

    codes = convert_given(blocks, vin, threshold, 0.0, 0.0)
    first = np.searchsorted(codes, np.arange(1, 2 ** BITS))
    return vin[first] - step / 2


def worst(values):
    """Signed entry of largest magnitude."""
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])


def linearity(blocks):
    levels = transition_levels(blocks, noise_free_threshold(blocks))
    codes = np.arange(1, 2 ** BITS - 1)
    width = (levels[-1] - levels[0]) / codes.size

    dnl = np.diff(levels) / width - 1
    inl = (levels[:-1] - levels[0]) / width - (codes - 1)
    return Linearity(codes, dnl, inl, worst(dnl), worst(inl))


def main():
    parser = argparse.ArgumentParser(description="ENOB of the converter for a file of block results")
    parser.add_argument("blocks", help="block results (JSON)")
    parser.add_argument("--seed", type=int, required=True)
    arguments = parser.parse_args()

    blocks = read_blocks(arguments.blocks)
    print(f"enob {enob(blocks, arguments.seed):.3f} bit (seed {arguments.seed})")
    for name in PARAMETERS:
        print(f"{name}: {blocks.sources.get(name, 'no source given')}")


if __name__ == "__main__":
    main()
