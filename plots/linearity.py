import argparse
import sys
from pathlib import Path

from model import sar
from plots import figure, runs


def draw(blocks, title, path):
    linear = sar.linearity(blocks)
    plot, (upper, lower) = figure.new(2)
    upper.plot(linear.codes, linear.dnl, linewidth=0.7, color="tab:blue")
    upper.set_ylabel("DNL (LSB)")
    upper.set_title(f"{title}: worst DNL {linear.worst_dnl:+.3f} LSB, worst INL {linear.worst_inl:+.3f} LSB")
    lower.plot(linear.codes, linear.inl, linewidth=0.7, color="tab:red")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    lower.set_xlim(0, 2 ** sar.BITS)
    for axis in (upper, lower):
        axis.axhline(0, color="grey", linewidth=0.5)
        axis.grid(alpha=0.3)
    figure.save(plot, path)
    return linear


def main():
    parser = argparse.ArgumentParser(description="noise-free DNL and INL of the model for one file of block results")
    parser.add_argument("blocks", help="blocks.json of a model run")
    parser.add_argument("png")
    arguments = parser.parse_args()

    title = "model, " + runs.place(Path(arguments.blocks).parent.name)
    linear = draw(sar.read_blocks(arguments.blocks), title, arguments.png)
    print(f"worst dnl {linear.worst_dnl:+.4f} LSB at code {linear.codes[abs(linear.dnl).argmax()]}")
    print(f"worst inl {linear.worst_inl:+.4f} LSB at code {linear.codes[abs(linear.inl).argmax()]}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"plots.linearity: {error}")
