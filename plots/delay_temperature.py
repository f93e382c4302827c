import argparse
import sys
import tomllib
from pathlib import Path

import numpy as np

from plots import figure, runs

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "gurvtc.limits.toml"
REFERENCE_C = 27.0


def delays(values):
    """Zero-input delay in ns against temperature, sorted by temperature."""
    points = sorted((runs.temperature(value.where), value.value) for value in runs.of_row(values, "delay_half_bit"))
    temperatures = [temperature for temperature, _ in points]
    if len(set(temperatures)) != len(temperatures):
        raise ValueError("two delays at one temperature")
    if REFERENCE_C not in temperatures:
        raise ValueError(f"no delay at {REFERENCE_C:g} C to refer the drift to")
    return np.array(temperatures), np.array([delay for _, delay in points])


def worst_drift(temperatures, delay):
    """Signed drift in percent of largest magnitude against the 27 C delay, with its temperature."""
    drift = (delay / delay[temperatures == REFERENCE_C][0] - 1) * 100
    index = int(np.argmax(np.abs(drift)))
    return float(drift[index]), float(temperatures[index])


def drift_limit():
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return next(row["max"] for row in rows if row["name"] == "delay_drift")


def draw(temperatures, delay, netlist, path):
    reference = delay[temperatures == REFERENCE_C][0]
    limit = drift_limit() / 100
    drift, where = worst_drift(temperatures, delay)

    plot, (axis,) = figure.new()
    axis.fill_between([temperatures[0], temperatures[-1]], reference * (1 - limit), reference * (1 + limit),
                      color="tab:green", alpha=0.12, label=f"27 C value \u00b1{limit * 100:g}%")
    axis.plot(temperatures, delay, marker="o", color="tab:blue", label="zero-input delay")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("delay (ns)")
    axis.set_title(f"comparator at tt, {netlist}: largest drift {drift:+.2f}% at {where:g} C")
    axis.legend(loc="upper right")
    axis.grid(alpha=0.3)
    figure.save(plot, path)
    return drift, where


def main():
    parser = argparse.ArgumentParser(description="comparator zero-input delay against temperature")
    parser.add_argument("values", help="spec/values.csv of a delay run swept over temperature")
    parser.add_argument("png")
    arguments = parser.parse_args()

    values = runs.read_values(arguments.values)
    temperatures, delay = delays(values)
    reference = next(value.where for value in runs.of_row(values, "delay_half_bit")
                     if runs.temperature(value.where) == REFERENCE_C)
    netlist = runs.netlist(Path(arguments.values).parent / "delay" / runs.folder_name(reference) / "cells.spice")
    drift, where = draw(temperatures, delay, netlist, arguments.png)
    for temperature, nanoseconds in zip(temperatures, delay):
        print(f"{temperature:6.1f} C  {nanoseconds:8.2f} ns")
    print(f"largest drift {drift:+.2f}% at {where:g} C")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"plots.delay_temperature: {error}")
