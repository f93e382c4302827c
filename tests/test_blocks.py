import re
from pathlib import Path

import numpy as np
import pytest

from measure import blocks, noise, rig

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

VDD = 1.8
VBIAS = 0.9
UNIT = 3.64e-15
TOP_CAP = 3.9e-12
HOLD_CAP = 1.13e-12
INPUT_CHARGE = 1024.3 * UNIT

# charges of bits 9 .. 0, each off by its own amount so that a bit read in the wrong place shows
CHARGES = [1.6 * UNIT * 2 ** bit * (1 + 0.001 * (bit + 1)) for bit in range(9, -1, -1)]


def waveform(start, changes):
    """Breakpoints of a level that moves by each change at its instant, over one edge."""
    points, level = [(0.0, start)], start
    for when, change in changes:
        points += [(when, level), (when + rig.EDGE, level + change)]
        level += change
    return points


def write_table(path, charges=CHARGES, top_cap=TOP_CAP, hold_cap=HOLD_CAP, input_charge=INPUT_CHARGE,
                cmp_toggles=False):
    instants = blocks.timeline()
    codes = blocks.code_walk()
    charge_of = dict(zip(range(9, -1, -1), charges))

    count = []
    for when, before, after in zip(instants["codes"], codes, codes[1:]):
        bit = (before ^ after).bit_length() - 1
        sign = 1 if after > before else -1
        count.append((when, sign * charge_of[bit] / blocks.COUNTER))

    # the bottom plates go from code 512 to the input and back while the top is clamped
    count.append((instants["sample_bottom"], 0.3 * UNIT / blocks.COUNTER))
    for name, moved in (("vin_up", 0.1), ("vin_down", -0.2), ("vin_back", 0.1)):
        count.append((instants[name], input_charge * moved / blocks.COUNTER))
    count.append((instants["hold_bottom"], -0.3 * UNIT / blocks.COUNTER))

    top = [(instants["release"], 1e-3)]
    for name, charge in zip(("top_out", "top_in", "top_back"), blocks.injected(blocks.TOP_CHARGE)):
        top.append((instants[name], charge / top_cap))
    hold = [(instants[name], charge / hold_cap)
            for name, charge in zip(("hold_out", "hold_in", "hold_back"), blocks.injected(blocks.HOLD_CHARGE))]
    comparator = [(instants["vin_up"], VDD)] if cmp_toggles else []

    columns = {"v(xadc.top)": waveform(VBIAS, top), "v(xadc.hold)": waveform(VBIAS, hold),
               "v(count)": waveform(0.0, count), "v(cmp)": waveform(0.0, comparator)}
    time = sorted({when for points in columns.values() for when, _ in points} | {instants["end"]})
    rows = [time] + [np.interp(time, *zip(*points)) for points in columns.values()]
    lines = [" ".join(["time", *columns])]
    lines += [" ".join(f"{value:.15e}" for value in row) for row in zip(*rows)]
    path.write_text("\n".join(lines) + "\n")
    return path


def analysed(path):
    return blocks.analyse(rig.read_table(path), VDD)


def test_known_array_figures(tmp_path):
    result = analysed(write_table(tmp_path / "array.txt"))
    assert result["weights_v"] == pytest.approx([charge / TOP_CAP for charge in CHARGES], rel=1e-9, abs=0)
    assert result["input_gain"] == pytest.approx(INPUT_CHARGE / TOP_CAP, rel=1e-9, abs=0)
    assert result["top_cap_f"] == pytest.approx(TOP_CAP, rel=1e-9, abs=0)
    assert result["hold_cap_f"] == pytest.approx(HOLD_CAP, rel=1e-9, abs=0)


def test_weights_follow_the_top_capacitance(tmp_path):
    result = analysed(write_table(tmp_path / "array.txt", top_cap=2 * TOP_CAP))
    assert result["weights_v"][0] == pytest.approx(CHARGES[0] / (2 * TOP_CAP), rel=1e-9, abs=0)
    assert result["input_gain"] == pytest.approx(INPUT_CHARGE / (2 * TOP_CAP), rel=1e-9, abs=0)
    assert result["top_cap_f"] == pytest.approx(2 * TOP_CAP, rel=1e-9, abs=0)


@pytest.mark.parametrize("top_cap", [TOP_CAP, 0.5 * TOP_CAP])
def test_ideal_binary_array_balances_1023_of_1024(tmp_path, top_cap):
    ideal = [1.6 * UNIT * 2 ** bit for bit in range(9, -1, -1)]
    result = analysed(write_table(tmp_path / "array.txt", charges=ideal, top_cap=top_cap,
                                  input_charge=1024 * UNIT))
    ratio = sum(result["weights_v"]) / (result["input_gain"] * 1.6)
    assert ratio == pytest.approx(1023 / 1024, abs=1e-5)


@pytest.mark.parametrize("base", [0, 1023])
def test_bit_steps_are_averaged_whichever_way_they_go_first(base):
    codes, levels = [base], [0.0]
    for bit in range(9, -1, -1):
        up, down = CHARGES[9 - bit], 1.2 * CHARGES[9 - bit]
        first, second = (up, -down) if base == 0 else (-down, up)
        codes += [base ^ (1 << bit), base]
        levels += [levels[-1] + first, levels[-1] + first + second]
    assert blocks.bit_charges(codes, levels) == pytest.approx([1.1 * charge for charge in CHARGES], rel=1e-9, abs=0)


def test_step_against_its_bit_fails(tmp_path):
    charges = list(CHARGES)
    charges[3] = -charges[3]
    with pytest.raises(rig.RunError, match="bit 6"):
        analysed(write_table(tmp_path / "array.txt", charges=charges))


def test_missing_bit_fails():
    codes = [512, 0, 512, 768, 512]
    with pytest.raises(rig.RunError, match="no step"):
        blocks.bit_charges(codes, [0.0, -2.0, 0.0, 1.0, 0.0])


@pytest.mark.parametrize("node", ["top", "hold"])
def test_capacitance_from_a_known_charge(node):
    charge, capacitance = (blocks.TOP_CHARGE, TOP_CAP) if node == "top" else (blocks.HOLD_CHARGE, HOLD_CAP)
    step = charge / capacitance
    levels = [VBIAS, VBIAS - step / 2, VBIAS + step / 2, VBIAS]
    assert blocks.capacitance(blocks.injected(charge), levels) == pytest.approx(capacitance, rel=1e-9, abs=0)
    with pytest.raises(rig.RunError):
        blocks.capacitance(blocks.injected(charge), [2 * VBIAS - level for level in levels])


def test_gain_against_the_input_fails(tmp_path):
    with pytest.raises(rig.RunError, match="against"):
        analysed(write_table(tmp_path / "array.txt", input_charge=-INPUT_CHARGE))


def test_comparator_that_fires_fails(tmp_path):
    with pytest.raises(rig.RunError, match="comparator"):
        analysed(write_table(tmp_path / "array.txt", cmp_toggles=True))


def test_missing_garbled_or_short_table_fails(tmp_path):
    with pytest.raises(rig.RunError):
        analysed(tmp_path / "array.txt")
    with pytest.raises(rig.RunError):
        analysed(CASES / "blocks_array_garbled.txt")

    path = write_table(tmp_path / "array.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(rig.RunError, match="no data"):
        analysed(path)


def test_missing_column_or_nan_fails(tmp_path):
    path = write_table(tmp_path / "array.txt")
    text = path.read_text()
    path.write_text(text.replace("v(count)", "v(counter)", 1))
    with pytest.raises(rig.RunError, match="lacks count"):
        analysed(path)
    lines = text.splitlines()
    lines[5] = re.sub(r"\S+$", "nan", lines[5])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(rig.RunError, match="finite"):
        analysed(path)


def pwl_points(deck, name):
    found = re.search(rf"(?m)^{name} \S+ \S+ pwl\(([^)]*)\)", deck)
    numbers = [float(word) for word in found[1].split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


@pytest.fixture
def deck(monkeypatch):
    monkeypatch.setattr(rig, "includes", lambda run, extra=(): "* includes")
    run = rig.Corner("tt", VDD, 27.0, Path("."), Path("header.spice"), Path("cells.spice"))
    return blocks.array_deck(run)


def test_deck_sources_hold_each_code_and_input_at_its_reading(deck):
    instants = blocks.timeline()
    reads = np.array(instants["codes"] + [instants["sample_bottom"]]) - blocks.READ_BEFORE
    codes = np.zeros(len(reads), dtype=int)
    for bit in range(10):
        time, level = pwl_points(deck, f"Vcode{bit}")
        codes += (np.interp(reads, time, level) > VDD / 2).astype(int) << bit
    assert list(codes) == blocks.code_walk()

    time, level = pwl_points(deck, "Vin")
    reads = [instants[name] - blocks.READ_BEFORE for name in ("vin_up", "vin_down", "vin_back", "hold_bottom")]
    assert np.interp(reads, time, level) == pytest.approx([0.8, 0.9, 0.7, 0.8])
    assert "set num_threads=1" in deck


@pytest.mark.parametrize("name, charge", [("Itop", blocks.TOP_CHARGE), ("Ihold", blocks.HOLD_CHARGE)])
def test_deck_injects_known_charges_into_the_node(deck, name, charge):
    instants = blocks.timeline()
    node = "top" if name == "Itop" else "hold"
    assert re.search(rf"(?m)^{name} 0 xadc\.{node} ", deck)
    time, current = pwl_points(deck, name)
    reads = [instants[f"{node}_{step}"] - blocks.READ_BEFORE for step in ("out", "in", "back")]
    reads.append(instants["hold_out" if node == "top" else "end"] - blocks.READ_BEFORE)
    carried = [np.trapezoid(np.interp(grid, time, current), grid)
               for grid in (np.linspace(start, stop, 20001) for start, stop in zip(reads, reads[1:]))]
    assert carried == pytest.approx([-charge / 2, charge, -charge / 2], rel=1e-6, abs=0)


def test_noise_deck_takes_the_corner_in_place_of_the_comparator(monkeypatch):
    monkeypatch.setattr(rig, "includes", lambda run, extra=(): ".include header\n.include cells")
    bench = (ROOT / "benches/noise.sp").read_text()
    deck = blocks.noise_deck(None, bench)
    assert "spice/comparator.spice" not in deck
    assert deck == bench.replace(".include spice/comparator.spice", ".include header\n.include cells")
    with pytest.raises(rig.RunError):
        blocks.noise_deck(None, bench.replace(".include spice/comparator.spice\n", ""))


def white_noise(folder, density=100e-9, interval=70e-9, gain=20e-6):
    frequency = np.logspace(1, 9, 161)
    for side in ("a", "b"):
        flat = np.full_like(frequency, density)
        np.savetxt(folder / f"noise_{side}.dat", np.column_stack([frequency, flat * gain, frequency, flat]))
        np.savetxt(folder / f"threshold_{side}.dat", np.column_stack([frequency, flat * 5e-14, frequency, flat * 1e-8]))
    values = {"interval_a": interval, "interval_b": interval, "trip_a": 0.75, "trip_b": 0.75,
              "current_a": 10e-6, "current_b": 10e-6, "threshold_current_a": 2e-6,
              "threshold_current_b": 2e-6, "temperature": 27.0, "race_slope": gain * interval / 10e-6}
    (folder / "charging.txt").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))


def test_noise_figure_in_volts(tmp_path):
    white_noise(tmp_path)
    branch = 2 * (100e-9) ** 2 / (2 * 70e-9)
    figure = blocks.noise_figure(tmp_path)
    assert figure == pytest.approx(noise.estimate(tmp_path)[0] * 1e-3, rel=1e-12, abs=0)
    assert np.sqrt(branch) < figure < 1.1 * np.sqrt(branch)


@pytest.mark.parametrize("name", ["charging.txt", "threshold_b.dat"])
def test_noise_figure_without_its_files_fails(tmp_path, name):
    white_noise(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(rig.RunError):
        blocks.noise_figure(tmp_path)


def test_noise_figure_from_a_ragged_spectrum_fails(tmp_path):
    white_noise(tmp_path)
    (tmp_path / "noise_a.dat").write_text((CASES / "blocks_noise_ragged.dat").read_text())
    with pytest.raises(rig.RunError):
        blocks.noise_figure(tmp_path)


@pytest.mark.parametrize("seed, shown", [("", "none"), ("7", "7")])
def test_source_names_corner_seed_and_netlist(monkeypatch, seed, shown):
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    run = rig.Corner("ss_hot", 1.62, 125.0, Path("."), Path("header.spice"), Path("/runs/cells.spice"))
    line = blocks.source("array: transient", run)
    assert line == f"array: transient at ss_hot seed {shown}, netlist /runs/cells.spice"
