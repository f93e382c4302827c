import csv
import math
import re
from pathlib import Path
from typing import NamedTuple

COLUMNS = ["row", "where", "value", "unit", "netlist"]


class Value(NamedTuple):
    row: str
    where: str
    value: float
    unit: str
    netlist: str


def read_values(path):
    """Rows of a spec/values.csv that signoff leaves after a run."""
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != COLUMNS:
        raise ValueError(f"{path}: header must be {','.join(COLUMNS)}")

    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise ValueError(f"{path} line {number}: expected {len(COLUMNS)} fields, got {len(fields)}")
        try:
            value = float(fields[2])
        except ValueError:
            raise ValueError(f"{path} line {number}: {fields[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path} line {number}: {fields[2]} is not finite")
        values.append(Value(fields[0], fields[1], value, fields[3], fields[4]))
    return values


def of_row(values, row):
    found = [value for value in values if value.row == row]
    if not found:
        raise ValueError(f"no value of row {row}")
    return found


def lowest(values, row):
    return min(of_row(values, row), key=lambda value: value.value)


def folder_name(where):
    """Run folder under spec/BENCH, named as signoff names it after the run's place."""
    return re.sub(r"[^\w.+-]", "_", where)


def place(folder):
    """Readable place of a run from its folder name (tt_sample_1 is tt sample 1)."""
    return folder.replace("_sample_", " sample ")


def seed(where):
    """Mismatch seed of a run, 0 for a run without mismatch."""
    match = re.search(r"\bsample (\d+)$", where)
    return int(match[1]) if match else 0


def temperature(where):
    match = re.search(r"\btemp=(\S+)", where)
    if not match:
        raise ValueError(f"run {where!r} names no temperature")
    return float(match[1])


def blocks_of(out, where):
    return Path(out) / "spec" / "model" / folder_name(where) / "blocks.json"


def extracted(cells):
    """Cells that a run simulated from their extraction, from the notes signoff writes in its cells.spice."""
    return re.findall(r"(?m)^\* (\S+), extracted by ", Path(cells).read_text())


def netlist(cells):
    """What a run simulated, for a plot's title."""
    found = extracted(cells)
    return "extracted " + ", ".join(found) if found else "schematic"
