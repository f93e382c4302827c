"""Input-referred comparator noise, an estimate from .noise over the charging interval."""

import os
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGING_KEYS = ("interval_a", "interval_b", "trip_a", "trip_b", "current_a", "current_b",
                 "threshold_current_a", "threshold_current_b", "temperature", "race_slope")
POINTS_PER_DECADE = 400


def read_spectrum(path):
    """Frequency, output density (A/rtHz) and input-referred density (V/rtHz) from wrdata."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 4 or data.shape[0] < 2:
        raise ValueError(f"{path}: expected four columns and at least two rows")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")
    frequency, output, input_referred = data[:, 0], data[:, 1], data[:, 3]
    if not np.array_equal(frequency, data[:, 2]):
        raise ValueError(f"{path}: the two frequency columns differ")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequencies must be positive and increasing")
    if np.any(output <= 0) or np.any(input_referred <= 0):
        raise ValueError(f"{path}: noise densities must be positive")
    return frequency, output, input_referred


def read_charging(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        name, separator, number = line.partition("=")
        if not separator:
            raise ValueError(f"{path}: unreadable line {line!r}")
        values[name.strip()] = float(number)
    missing = [key for key in CHARGING_KEYS if key not in values]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    for key in CHARGING_KEYS:
        if not np.isfinite(values[key]):
            raise ValueError(f"{path}: {key} is not finite")
        if key != "temperature" and values[key] <= 0:
            raise ValueError(f"{path}: {key} must be positive")
    return values


def window_power(frequency, density, interval):
    """Power of a one-sided density seen through an averaging window of length interval."""
    decades = np.log10(frequency[-1] / frequency[0])
    fine = np.logspace(np.log10(frequency[0]), np.log10(frequency[-1]), int(decades * POINTS_PER_DECADE) + 2)
    power = np.exp(np.interp(np.log(fine), np.log(frequency), np.log(density ** 2)))

    # past the main lobe the sinc^2 ripple is finer than the grid, so its mean is used
    x = fine * interval
    weight = np.where(x < 1, np.sinc(x) ** 2, 1 / (2 * (np.pi * x) ** 2))
    integrand = power * weight
    return float(np.sum((integrand[1:] + integrand[:-1]) / 2 * np.diff(fine)))


def side_power(charging_spectrum, threshold_spectrum, interval, trip, current, threshold_current, temperature,
               race_slope):
    """Branch, reset and threshold noise power of one side, in V^2 at the input.

    The ramp integrates its current for the charging interval, so the branch noise is
    weighted by an integrate-and-dump window of that length (white noise sees 1/(2T)).
    MN2 integrates its own drain current on the dynamic node for about I / (gm slope)
    before the output flips, so its gate-referred noise gets a window of that length.
    A ramp voltage error (kT/C and MN2) moves the firing by itself over the ramp's slope
    (trip / T), which the race's slope in the transient (seconds per volt between the
    inputs) refers to the input.
    """
    frequency, output, input_referred = charging_spectrum
    gain = output[0] / input_referred[0]
    branch = window_power(frequency, output / gain, interval)

    capacitance = current * interval / trip
    to_input = interval / (trip * race_slope)
    reset = BOLTZMANN * (temperature + 273.15) / capacitance * to_input ** 2

    frequency, output, input_referred = threshold_spectrum
    transconductance = output[0] / input_referred[0]
    window = threshold_current / (transconductance * trip / interval)
    threshold = window_power(frequency, input_referred, window) * to_input ** 2
    return branch, reset, threshold


def estimate(folder):
    folder = Path(folder)
    charging = read_charging(folder / "charging.txt")
    parts = {}
    for side in ("a", "b"):
        parts[side] = side_power(read_spectrum(folder / f"noise_{side}.dat"),
                                 read_spectrum(folder / f"threshold_{side}.dat"),
                                 charging[f"interval_{side}"], charging[f"trip_{side}"],
                                 charging[f"current_{side}"], charging[f"threshold_current_{side}"],
                                 charging["temperature"], charging["race_slope"])
    total = sum(sum(side) for side in parts.values())
    return np.sqrt(total) * 1e3, parts


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("noise: no run folder (SIGNOFF_DIR unset)")
    total_mv, parts = estimate(folder)
    with open(Path(folder) / "noise_summary.txt", "w") as summary:
        for side, (branch, reset, threshold) in parts.items():
            summary.write(f"side {side}: branch {np.sqrt(branch) * 1e3:.4f}, reset kT/C {np.sqrt(reset) * 1e3:.4f}, "
                          f"MN2 threshold {np.sqrt(threshold) * 1e3:.4f} mV rms (.noise estimate)\n")
    print(f"input_mv_rms = {total_mv:.5g}")


if __name__ == "__main__":
    main(sys.argv)
