import argparse
import sys
from pathlib import Path

import numpy as np

from model import sar
from plots import figure, runs

SAMPLE_RATE = 200e3
FULL_SCALE = 2 ** sar.BITS / 2


def dbfs(codes):
    """One-sided amplitude of each bin against a full-scale sine, DC dropped."""
    amplitude = np.abs(np.fft.rfft(codes)) / codes.size
    amplitude[1:(codes.size + 1) // 2] *= 2
    return 20 * np.log10(np.maximum(amplitude[1:], 1e-12) / FULL_SCALE)


def worst_run(out):
    """Blocks file, seed and place of the lowest ENOB among the model runs of a sign-off."""
    lowest = runs.lowest(runs.read_values(Path(out) / "spec" / "values.csv"), "enob")
    return runs.blocks_of(out, lowest.where), runs.seed(lowest.where), lowest.where, lowest.value


def draw(blocks, seed, place, path):
    codes = sar.sine_record(blocks, seed)
    enob = sar.enob_of(codes)

    level = dbfs(codes)
    frequency = SAMPLE_RATE * np.arange(1, level.size + 1) / codes.size
    plot, (axis,) = figure.new()
    axis.plot(frequency / 1e3, level, linewidth=0.6, color="tab:blue")
    axis.set_xlim(0, SAMPLE_RATE / 2e3)

    # a bin that is empty to rounding sits near -300 dBFS, so the axis follows the noise floor
    axis.set_ylim(min(-140, 10 * np.floor((np.median(level) - 30) / 10)), 5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dBFS")
    axis.set_title(f"model, {place} (seed {seed}): ENOB {enob:.2f} bit")
    axis.text(0.02, 0.96, f"-1 dBFS sine at {SAMPLE_RATE * sar.SINE_CYCLES / codes.size / 1e3:.2f} kHz, "
              f"{codes.size} samples at {SAMPLE_RATE / 1e3:.0f} kS/s", transform=axis.transAxes, va="top")
    axis.grid(alpha=0.3)
    figure.save(plot, path)
    return enob


def main():
    parser = argparse.ArgumentParser(description="model spectrum of the -1 dBFS sine near Nyquist")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--blocks", help="blocks.json of a model run, with --seed")
    source.add_argument("--run", help="sign-off output folder, whose model run of lowest ENOB is plotted")
    parser.add_argument("--seed", type=int, help="the ENOB run's seed, its sample number")
    parser.add_argument("png")
    arguments = parser.parse_args()

    if arguments.blocks:
        if arguments.seed is None:
            parser.error("--blocks needs --seed")
        path, seed = Path(arguments.blocks), arguments.seed
        place = runs.place(path.parent.name)
    else:
        path, seed, place, listed = worst_run(arguments.run)
        print(f"lowest enob {listed:.4f} bit at {place}")

    enob = draw(sar.read_blocks(path), seed, place, arguments.png)
    if not arguments.blocks and abs(enob - listed) > 1e-4:
        raise ValueError(f"{path} gives {enob:.4f} bit, the run listed {listed:.4f}")
    print(f"enob {enob:.4f} bit, {place}, seed {seed}, from {path}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"plots.spectrum: {error}")
