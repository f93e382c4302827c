import argparse
import sys
from pathlib import Path

import numpy as np

from measure import trim
from plots import figure, runs

PERIODS = "trim_codes.txt"


def transfer(folder):
    """Codes and their input-referred correction in mV from a trim run's per-period file."""
    correction = trim.corrections_mv(trim.read_periods(Path(folder) / PERIODS))
    return np.arange(trim.CODES), correction


def draw(codes, correction, title, path):
    steps = np.diff(correction)
    plot, (upper, lower) = figure.new(2)
    upper.plot(codes, correction, linewidth=0.9, color="tab:blue")
    upper.set_ylabel("correction (mV)")
    upper.set_title(title)
    lower.step(codes[1:], steps, where="mid", linewidth=0.7, color="tab:red")
    lower.set_ylabel("step (mV)")
    lower.set_xlabel("trim code")
    lower.set_xlim(0, trim.CODES - 1)
    lower.set_ylim(min(0.0, float(np.min(steps)) * 1.2), max(0.1, float(np.max(steps))) * 1.2)
    for axis in (upper, lower):
        axis.axhline(0, color="grey", linewidth=0.5)
        axis.grid(alpha=0.3)
    figure.save(plot, path)


def main():
    parser = argparse.ArgumentParser(description="trim DAC transfer from one trim run")
    parser.add_argument("folder", help="run folder of the trim bench, holding trim_codes.txt")
    parser.add_argument("png")
    arguments = parser.parse_args()

    codes, correction = transfer(arguments.folder)
    found = trim.figures(correction)
    netlist = runs.netlist(Path(arguments.folder) / "cells.spice")
    title = (f"trim transfer at {runs.place(Path(arguments.folder).name)}, {netlist}\n"
             f"{-found['range_negative_mv']:+.2f} to {found['range_positive_mv']:+.2f} mV, "
             f"steps {found['min_step_mv']:.3f} to {found['max_step_mv']:.3f} mV")
    draw(codes, correction, title, arguments.png)
    for name, value in found.items():
        print(f"{name} {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"plots.trim_transfer: {error}")
