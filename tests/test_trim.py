import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import trim

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SLOPE = 250e-9
BASE_DELAY = 110e-9
LEAD = 5


def write_periods(path, correction_mv, slope=SLOPE, vdiff=5e-3, swap=False, outputs_reversed=False):
    """A trim_codes.txt as the deck writes it, for a given correction per code."""
    rows = []
    for period in range(LEAD):
        differential = {2: vdiff, 3: -vdiff}.get(period, 0.0)
        rows.append((period, 128, 0, differential, slope * differential))
    for step in range(trim.CODES):
        code = (step + 128) % trim.CODES
        mid = (correction_mv[127] + correction_mv[128]) / 2
        rows.append((LEAD + step, code, 1, 0.0, slope * (correction_mv[code] - mid) * 1e-3))
    lines = [" ".join(trim.COLUMNS)]
    for period, code, sweep, differential, skew in rows:
        delay_a = BASE_DELAY + skew / 2
        delay_b = BASE_DELAY - skew / 2
        if swap:
            delay_a, delay_b = delay_b, delay_a
        # outputs fire 20 ns after the ramps and are quantised to the 2 ns time step
        output_a = np.round((delay_a + 20e-9) / 2e-9) * 2e-9
        output_b = np.round((delay_b + 20e-9) / 2e-9) * 2e-9
        if outputs_reversed:
            output_a, output_b = output_b, output_a
        lines.append(f"{period} {code} {sweep} {differential:.9e} {delay_a:.12e} {delay_b:.12e} "
                     f"{output_a:.12e} {output_b:.12e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def linear(step_mv):
    return (np.arange(trim.CODES) - 127.5) * step_mv


def run_main(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "measure.trim"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def parse(output):
    values = {}
    for line in output.splitlines():
        name, _, number = line.partition("=")
        values[name.strip()] = float(number)
    return values


def test_ideal_dac_figures(tmp_path):
    write_periods(tmp_path / "trim_codes.txt", linear(0.4))
    result = run_main(tmp_path)
    assert result.returncode == 0, result.stderr
    values = parse(result.stdout)
    assert values["range_negative_mv"] == pytest.approx(51.0, abs=1e-3)
    assert values["range_positive_mv"] == pytest.approx(51.0, abs=1e-3)
    assert values["max_step_mv"] == pytest.approx(0.4, abs=1e-4)
    assert values["min_step_mv"] == pytest.approx(0.4, abs=1e-4)


def test_slope_uses_full_differential_input(tmp_path):
    # 10 mV between the two slope periods, so a half-step slope would double every figure
    write_periods(tmp_path / "trim_codes.txt", linear(0.4), slope=125e-9, vdiff=5e-3)
    correction = trim.corrections_mv(trim.read_periods(tmp_path / "trim_codes.txt"))
    assert correction[255] == pytest.approx(51.0, abs=1e-3)


def test_uneven_ranges_keep_their_sides(tmp_path):
    correction = linear(0.3)
    correction[128:] = (np.arange(128) + 0.5) * 0.45
    write_periods(tmp_path / "trim_codes.txt", correction)
    values = trim.figures(trim.corrections_mv(trim.read_periods(tmp_path / "trim_codes.txt")))
    mid = (-0.5 * 0.3 + 0.5 * 0.45) / 2
    assert values["range_negative_mv"] == pytest.approx(127.5 * 0.3 + mid, abs=1e-3)
    assert values["range_positive_mv"] == pytest.approx(127.5 * 0.45 - mid, abs=1e-3)


@pytest.mark.parametrize("wide, narrow", [(10, 200), (200, 10)])
def test_worst_steps_in_either_order(tmp_path, wide, narrow):
    steps = np.full(trim.CODES - 1, 0.4)
    steps[wide] = 1.1
    steps[narrow] = 0.05
    correction = np.concatenate([[0.0], np.cumsum(steps)])
    write_periods(tmp_path / "trim_codes.txt", correction)
    values = trim.figures(trim.corrections_mv(trim.read_periods(tmp_path / "trim_codes.txt")))
    assert values["max_step_mv"] == pytest.approx(1.1, abs=1e-4)
    assert values["min_step_mv"] == pytest.approx(0.05, abs=1e-4)


def test_non_monotonic_step_is_negative(tmp_path):
    steps = np.full(trim.CODES - 1, 0.4)
    steps[127] = -0.3
    correction = np.concatenate([[0.0], np.cumsum(steps)])
    write_periods(tmp_path / "trim_codes.txt", correction)
    values = trim.figures(trim.corrections_mv(trim.read_periods(tmp_path / "trim_codes.txt")))
    assert values["min_step_mv"] == pytest.approx(-0.3, abs=1e-4)
    assert values["max_step_mv"] == pytest.approx(0.4, abs=1e-4)


def test_swapped_converters_fail(tmp_path):
    write_periods(tmp_path / "trim_codes.txt", linear(0.4), swap=True)
    with pytest.raises(ValueError, match="slope"):
        trim.corrections_mv(trim.read_periods(tmp_path / "trim_codes.txt"))


def test_outputs_against_ramps_fail(tmp_path):
    write_periods(tmp_path / "trim_codes.txt", linear(0.4), outputs_reversed=True)
    with pytest.raises(ValueError, match="order"):
        trim.corrections_mv(trim.read_periods(tmp_path / "trim_codes.txt"))


def test_missing_file_fails(tmp_path):
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_garbled_header_fails():
    with pytest.raises(ValueError, match="header"):
        trim.read_periods(CASES / "trim_garbled_header.txt")


def test_missing_code_fails(tmp_path):
    path = write_periods(tmp_path / "trim_codes.txt", linear(0.4))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    result = run_main(tmp_path)
    assert result.returncode != 0


def test_converter_that_never_fired_fails(tmp_path):
    path = write_periods(tmp_path / "trim_codes.txt", linear(0.4))
    lines = path.read_text().splitlines()
    fields = lines[40].split()
    fields[4] = "-1"
    lines[40] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="fire"):
        trim.corrections_mv(trim.read_periods(path))


def test_missing_slope_periods_fail(tmp_path):
    path = write_periods(tmp_path / "trim_codes.txt", linear(0.4), vdiff=0.0)
    with pytest.raises(ValueError, match="slope"):
        trim.corrections_mv(trim.read_periods(path))


def test_testbench_output_at_tt():
    # recorded case: wrdata output of benches/trim.sp at tt, generated by
    # signoff sim signoff/gurvtc.toml trim --corner tt
    correction = trim.corrections_mv(trim.read_periods(CASES / "trim_codes_tt.txt"))
    values = trim.figures(correction)
    assert correction.size == trim.CODES
    assert values["range_negative_mv"] == pytest.approx(46.972, abs=1e-3)
    assert values["range_positive_mv"] == pytest.approx(46.972, abs=1e-3)
    assert values["max_step_mv"] == pytest.approx(0.3712, abs=1e-4)
    assert values["min_step_mv"] == pytest.approx(0.3666, abs=1e-4)
