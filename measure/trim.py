"""Input-referred transfer of the trim DAC from the per-period delays of the trim bench.

The skew of a period is delay_a - delay_b, the times from the falling clock edge until the ramp of
each converter crosses a fixed level below the trip point. The converter outputs switch within a
fraction of the time step, so they only confirm which converter fires first where the skew is
large.

Two periods at code 128 carry a known differential input and give the delay slope in s/V. The
correction of a code is (skew(code) - mid) / slope, where mid is the mean skew of codes 127 and 128,
and a positive correction acts as if inp were raised. Figures, in mV:

    range_negative_mv   -correction(0)
    range_positive_mv   correction(255)
    max_step_mv         largest |correction(n + 1) - correction(n)|
    min_step_mv         smallest correction(n + 1) - correction(n), negative if not monotonic
"""

import os
import sys
from pathlib import Path

import numpy as np

CODES = 256
COLUMNS = ("period", "code", "sweep", "vdiff", "delay_a", "delay_b", "output_a", "output_b")
SLOPE_INPUT_MIN = 1e-3
ORDER_SKEW_MIN = 5e-9


def read_periods(path):
    """Rows of the deck's wrdata file as a dict of column arrays."""
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].split() != list(COLUMNS):
        raise ValueError(f"{path}: header must be {' '.join(COLUMNS)}")
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(COLUMNS) or data.shape[0] == 0:
        raise ValueError(f"{path}: expected {len(COLUMNS)} columns and some rows")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def delay_slope(periods):
    """Skew per volt of differential input, from the two periods with the largest inputs of each sign."""
    skew = periods["delay_a"] - periods["delay_b"]
    vdiff = periods["vdiff"]
    outside = periods["sweep"] == 0
    positive = np.flatnonzero(outside & (vdiff > SLOPE_INPUT_MIN))
    negative = np.flatnonzero(outside & (vdiff < -SLOPE_INPUT_MIN))
    if positive.size == 0 or negative.size == 0:
        raise ValueError("the slope needs one period of each input sign outside the sweep")
    high = positive[np.argmax(vdiff[positive])]
    low = negative[np.argmin(vdiff[negative])]
    slope = (skew[high] - skew[low]) / (vdiff[high] - vdiff[low])
    if not slope > 0:
        raise ValueError(f"delay slope {slope:.3e} s/V: a raised inp must slow converter a")
    return slope


def corrections_mv(periods):
    """Input-referred correction of every code, relative to the middle of codes 127 and 128."""
    for name in ("delay_a", "delay_b", "output_a", "output_b"):
        if np.any(periods[name] <= 0):
            raise ValueError(f"{name}: a converter did not fire in some period")
    ramp_skew = periods["delay_a"] - periods["delay_b"]
    output_skew = periods["output_a"] - periods["output_b"]
    large = np.abs(ramp_skew) > ORDER_SKEW_MIN
    if np.any(np.sign(ramp_skew[large]) != np.sign(output_skew[large])):
        raise ValueError("the outputs fire in the opposite order to the ramps")
    sweep = periods["sweep"] == 1
    codes = periods["code"][sweep]
    if codes.size != CODES or not np.array_equal(np.sort(codes), np.arange(CODES)):
        raise ValueError("the sweep must hold every code from 0 to 255 exactly once")
    order = np.argsort(codes)
    skew = (periods["delay_a"] - periods["delay_b"])[sweep][order]
    mid = (skew[127] + skew[128]) / 2
    return (skew - mid) / delay_slope(periods) * 1e3


def figures(correction):
    steps = np.diff(correction)
    return {
        "range_negative_mv": -correction[0],
        "range_positive_mv": correction[-1],
        "max_step_mv": float(np.max(np.abs(steps))),
        "min_step_mv": float(np.min(steps)),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    correction = corrections_mv(read_periods(folder / "trim_codes.txt"))
    np.savetxt(folder / "trim_correction_mv.txt", np.column_stack([np.arange(CODES), correction]),
               fmt=["%d", "%.5f"], header="code correction_mv")
    for name, value in figures(correction).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"measure.trim: {error}", file=sys.stderr)
        sys.exit(1)
