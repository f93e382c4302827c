from pathlib import Path

import numpy as np
import pytest
from matplotlib import image

from measure import trim
from model import sar
from plots import delay_temperature, linearity, runs, spectrum, trim_transfer

CASES = Path(__file__).resolve().parent / "cases"


def value(row, where, number):
    return runs.Value(row, where, number, "bit", "configured")


def small_blocks(**changes):
    blocks = sar.ideal_blocks(input_gain=0.97, noise_v=0.15e-3, top_cap_f=1.3e-12, hold_cap_f=1.0e-12,
                              trim_step_v=0.4e-3, offset_v=3e-3)
    fields = blocks.to_dict() | changes
    return sar.Blocks.from_dict(fields)


# values.csv

def test_values_read_in_order():
    values = runs.read_values(CASES / "plots_values_enob.csv")
    assert len(values) == 12
    assert values[3] == runs.Value("enob", "ss_cold sample 2", 9.2264, "bit", "configured")


@pytest.mark.parametrize("reverse", [False, True])
def test_lowest_enob_in_either_order(reverse):
    values = [value("enob", "tt sample 1", 9.61), value("enob", "ff_hot sample 2", 9.05),
              value("enob_stretch", "ss_cold sample 1", 8.0)]
    if reverse:
        values.reverse()
    assert runs.lowest(values, "enob").where == "ff_hot sample 2"


def test_missing_row_fails():
    with pytest.raises(ValueError, match="no value of row enob"):
        runs.lowest([value("delay_half_bit", "tt", 120.0)], "enob")


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="line 3"):
        runs.read_values(CASES / "plots_values_garbled.csv")


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\nenob,tt,9.5\n")
    with pytest.raises(ValueError, match="header"):
        runs.read_values(path)


def test_short_line_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nenob,tt sample 1,9.5,bit\n")
    with pytest.raises(ValueError, match="fields"):
        runs.read_values(path)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        runs.read_values(tmp_path / "values.csv")


def test_run_places():
    assert runs.folder_name("ss_cold sample 2") == "ss_cold_sample_2"
    assert runs.folder_name("tt temp=-40.0") == "tt_temp_-40.0"
    assert runs.seed("ss_cold sample 12") == 12
    assert runs.seed("tt") == 0
    assert runs.temperature("tt temp=-40.0") == -40.0
    with pytest.raises(ValueError, match="temperature"):
        runs.temperature("tt sample 1")


# spectrum

def test_worst_run_of_a_sign_off(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text((CASES / "plots_values_enob.csv").read_text())
    path, seed, where, listed = spectrum.worst_run(tmp_path)
    assert path == tmp_path / "spec" / "model" / "ss_cold_sample_2" / "blocks.json"
    assert (seed, where, listed) == (2, "ss_cold sample 2", 9.2264)


def test_full_scale_levels():
    samples, cycles = 4096, 301
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    codes = 512 + 512 * 10 ** (-1 / 20) * np.sin(phase) + 512 * 10 ** (-60 / 20) * np.cos(3 * phase)
    level = spectrum.dbfs(codes)
    assert level[cycles - 1] == pytest.approx(-1.0, abs=1e-6)
    assert level[3 * cycles - 1] == pytest.approx(-60.0, abs=1e-6)
    assert np.max(np.delete(level, [cycles - 1, 3 * cycles - 1])) < -200


def test_spectrum_is_the_enob_run(tmp_path):
    blocks = small_blocks()
    enob = spectrum.draw(blocks, 3, "tt sample 3", tmp_path / "spectrum.png")
    assert enob == pytest.approx(sar.enob(blocks, 3), abs=1e-12)
    assert enob != pytest.approx(sar.enob(blocks, 4), abs=1e-6)


# delay against temperature

def test_delays_sorted_by_temperature():
    temperatures, delay = delay_temperature.delays(runs.read_values(CASES / "plots_values_delay.csv"))
    assert list(temperatures) == [-40, 0, 27, 85]
    assert list(delay) == [125, 121, 120, 114]


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0]])
def test_worst_drift_in_either_order(order):
    temperatures = np.array([-40.0, 0.0, 27.0, 85.0])[order]
    delay = np.array([125.0, 121.0, 120.0, 114.0])[order]
    drift, where = delay_temperature.worst_drift(temperatures, delay)
    assert drift == pytest.approx(-5.0)
    assert where == 85.0


def test_delays_without_27_fail():
    values = [value("delay_half_bit", "tt temp=-40.0", 125.0), value("delay_half_bit", "tt temp=85.0", 114.0)]
    with pytest.raises(ValueError, match="27"):
        delay_temperature.delays(values)


def test_delays_twice_at_one_temperature_fail():
    values = [value("delay_half_bit", "tt temp=27.0", 120.0), value("delay_half_bit", "tt temp=27.0", 121.0)]
    with pytest.raises(ValueError, match="two delays"):
        delay_temperature.delays(values)


# trim transfer

def write_periods(path, correction_mv, slope=250e-9, vdiff=5e-3):
    """A per-period file as the trim deck writes it, for a given correction per code."""
    lines = [" ".join(trim.COLUMNS)]
    mid = (correction_mv[127] + correction_mv[128]) / 2
    rows = [(period, 128, 0, {2: vdiff, 3: -vdiff}.get(period, 0.0), None) for period in range(5)]
    rows += [(5 + step, (step + 128) % 256, 1, 0.0, (step + 128) % 256) for step in range(256)]
    for period, code, sweep, differential, swept in rows:
        skew = slope * differential if swept is None else slope * (correction_mv[swept] - mid) * 1e-3
        delay_a, delay_b = 110e-9 + skew / 2, 110e-9 - skew / 2
        lines.append(f"{period} {code} {sweep} {differential:.9e} {delay_a:.12e} {delay_b:.12e} "
                     f"{delay_a + 20e-9:.12e} {delay_b + 20e-9:.12e}")
    path.write_text("\n".join(lines) + "\n")


def test_transfer_of_a_known_dac(tmp_path):
    correction = (np.arange(256) - 127.5) * 0.4
    correction[200:] += 0.3
    write_periods(tmp_path / "trim_codes.txt", correction)
    codes, found = trim_transfer.transfer(tmp_path)
    assert list(codes) == list(range(256))
    assert found == pytest.approx(correction, abs=1e-6)
    trim_transfer.draw(codes, found, "trim transfer", tmp_path / "trim.png")
    assert (tmp_path / "trim.png").stat().st_size > 0


def test_transfer_without_periods_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        trim_transfer.transfer(tmp_path)


def test_transfer_of_garbled_periods_fails(tmp_path):
    write_periods(tmp_path / "trim_codes.txt", (np.arange(256) - 127.5) * 0.4)
    lines = (tmp_path / "trim_codes.txt").read_text().splitlines()
    fields = lines[40].split()
    fields[4] = fields[4][:4] + "x" + fields[4][5:]
    lines[40] = " ".join(fields)
    (tmp_path / "trim_codes.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        trim_transfer.transfer(tmp_path)


# linearity

def test_linearity_of_a_wide_msb(tmp_path):
    weights = list(small_blocks().weights_v)
    weights[0] += 0.5 * sar.LSB * 0.97
    linear = linearity.draw(small_blocks(weights_v=weights), "model", tmp_path / "linearity.png")
    assert linear.worst_dnl == pytest.approx(0.5, abs=0.05)
    assert linear.codes[np.argmax(np.abs(linear.dnl))] == 511
    assert image.imread(tmp_path / "linearity.png").shape[:2] == (500, 800)
