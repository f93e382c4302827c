import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import noise

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

BOLTZMANN = 1.380649e-23


def write_spectrum(path, frequency, output, input_referred):
    rows = np.column_stack([frequency, output, frequency, input_referred])
    np.savetxt(path, rows)


def write_charging(path, **values):
    path.write_text("".join(f"{name} = {value}\n" for name, value in values.items()))


def white_case(folder, density_a, density_b, interval_a=70e-9, interval_b=70e-9, gain=20e-6,
               temperature=85.0, current=10e-6, trip=0.75, threshold_density=0.0,
               threshold_current=2e-6, transconductance=5e-6, race_slope=None):
    # by default the race's slope is the small-signal one, gain T / I
    if race_slope is None:
        race_slope = gain * interval_a / current
    frequency = np.logspace(1, 9, 161)
    for side, density in (("a", density_a), ("b", density_b)):
        output = np.full_like(frequency, density * gain)
        write_spectrum(folder / f"noise_{side}.dat", frequency, output, np.full_like(frequency, density))
        gate = np.full_like(frequency, threshold_density or 1e-15)
        write_spectrum(folder / f"threshold_{side}.dat", frequency, gate * transconductance, gate)
    write_charging(folder / "charging.txt", interval_a=interval_a, interval_b=interval_b,
                   trip_a=trip, trip_b=trip, current_a=current, current_b=current,
                   threshold_current_a=threshold_current, threshold_current_b=threshold_current,
                   temperature=temperature, race_slope=race_slope)


def reset_power(interval, gain=20e-6, temperature=85.0, current=10e-6, trip=0.75):
    capacitance = current * interval / trip
    return BOLTZMANN * (temperature + 273.15) / capacitance * (capacitance / (gain * interval)) ** 2


def test_white_noise_sees_half_over_interval(tmp_path):
    density = 100e-9
    interval = 70e-9
    white_case(tmp_path, density, density, interval_a=interval, interval_b=interval)
    total_mv, parts = noise.estimate(tmp_path)

    branch_expected = density ** 2 / (2 * interval)
    for branch, reset, threshold in parts.values():
        assert branch == pytest.approx(branch_expected, rel=0.01)
        assert reset == pytest.approx(reset_power(interval), rel=1e-6)
        assert threshold < 1e-6 * branch
    expected = np.sqrt(2 * (branch_expected + reset_power(interval))) * 1e3
    assert total_mv == pytest.approx(expected, rel=0.01)


def test_reset_noise_known_value(tmp_path):
    # 10 uA for 70 ns to 0.75 V is 0.933 pF; 20 uS gain gives C / (gain T) = 0.667
    white_case(tmp_path, 1e-12, 1e-12)
    reset = noise.estimate(tmp_path)[1]["a"][1]
    kelvin = 358.15
    expected = BOLTZMANN * kelvin / 0.9333e-12 * 0.6667 ** 2
    assert reset == pytest.approx(expected, rel=1e-3)


def test_threshold_noise_window(tmp_path):
    # window = 2 uA / (5 uS * 0.75 V / 70 ns) = 37.3 ns, ramp variance e^2 / (2 window)
    density = 100e-9
    white_case(tmp_path, 1e-12, 1e-12, threshold_density=density)
    threshold = noise.estimate(tmp_path)[1]["b"][2]
    window = 2e-6 / (5e-6 * 0.75 / 70e-9)
    expected = density ** 2 / (2 * window) * (10e-6 / (20e-6 * 0.75)) ** 2
    assert threshold == pytest.approx(expected, rel=0.01)

    white_case(tmp_path, 1e-12, 1e-12, threshold_density=density, threshold_current=8e-6)
    assert noise.estimate(tmp_path)[1]["b"][2] == pytest.approx(expected / 4, rel=0.01)


def test_longer_interval_is_quieter(tmp_path):
    short = tmp_path / "short"
    long = tmp_path / "long"
    short.mkdir()
    long.mkdir()
    white_case(short, 100e-9, 100e-9, interval_a=50e-9, interval_b=50e-9)
    white_case(long, 100e-9, 100e-9, interval_a=200e-9, interval_b=200e-9)
    branch_short = noise.estimate(short)[1]["a"][0]
    branch_long = noise.estimate(long)[1]["a"][0]
    assert branch_short / branch_long == pytest.approx(4, rel=0.02)


@pytest.mark.parametrize("first, second", [(50e-9, 150e-9), (150e-9, 50e-9)])
def test_sides_add_in_power_in_either_order(tmp_path, first, second):
    white_case(tmp_path, first, second)
    total_mv, parts = noise.estimate(tmp_path)
    assert parts["a"][0] / parts["b"][0] == pytest.approx((first / second) ** 2, rel=0.01)
    expected = np.sqrt(sum(sum(side) for side in parts.values())) * 1e3
    assert total_mv == pytest.approx(expected, rel=1e-9)
    larger = max(first, second)
    assert total_mv > np.sqrt(larger ** 2 / (2 * 70e-9)) * 1e3


def test_flicker_follows_sinc_window(tmp_path):
    interval = 100e-9
    frequency = np.logspace(1, 9, 161)
    corner = 1e6
    density = 50e-9 * np.sqrt(1 + corner / frequency)
    window = noise.window_power(frequency, density, interval)

    # independent sum on a fine grid with the exact sinc^2 up to 10 GHz
    fine = np.logspace(1, 10, 2_000_001)
    exact = (50e-9) ** 2 * (1 + corner / fine) * np.sinc(fine * interval) ** 2
    reference = np.sum((exact[1:] + exact[:-1]) / 2 * np.diff(fine))
    assert window == pytest.approx(reference, rel=0.02)
    assert window > 2 * (50e-9) ** 2 / (2 * interval)


def test_ramp_errors_follow_the_race_slope(tmp_path):
    # 0.14 ns/mV against the small-signal 0.14 ns/mV x 1.25: 1.25 more in amplitude
    small_signal = 20e-6 * 70e-9 / 10e-6
    white_case(tmp_path, 100e-9, 100e-9, threshold_density=100e-9)
    reference = noise.estimate(tmp_path)[1]["a"]
    white_case(tmp_path, 100e-9, 100e-9, threshold_density=100e-9, race_slope=small_signal / 1.25)
    slower = noise.estimate(tmp_path)[1]["a"]
    assert slower[0] == pytest.approx(reference[0], rel=1e-9)
    assert slower[1] / reference[1] == pytest.approx(1.25 ** 2, rel=1e-6)
    assert slower[2] / reference[2] == pytest.approx(1.25 ** 2, rel=1e-6)


def test_reset_noise_from_a_known_race_slope(tmp_path):
    # T / (trip S) = 70 ns / (0.75 V x 0.2 ns/mV) = 0.4667
    white_case(tmp_path, 1e-12, 1e-12, race_slope=0.2e-6)
    reset = noise.estimate(tmp_path)[1]["b"][1]
    expected = BOLTZMANN * 358.15 / 0.9333e-12 * 0.46667 ** 2
    assert reset == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("slope", [-0.2e-6, 0.0])
def test_race_slope_that_is_not_positive_fails(tmp_path, slope):
    white_case(tmp_path, 100e-9, 100e-9, race_slope=slope)
    with pytest.raises(ValueError, match="race_slope"):
        noise.estimate(tmp_path)


def test_command_prints_figure(tmp_path):
    white_case(tmp_path, 100e-9, 100e-9)
    result = subprocess.run([sys.executable, "-m", "measure.noise", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, check=True)
    name, _, value = result.stdout.strip().partition(" = ")
    assert name == "input_mv_rms"
    assert float(value) == pytest.approx(noise.estimate(tmp_path)[0], rel=1e-4)


@pytest.mark.parametrize("name", ["noise_b.dat", "threshold_a.dat", "charging.txt"])
def test_missing_file_fails(tmp_path, name):
    white_case(tmp_path, 100e-9, 100e-9)
    (tmp_path / name).unlink()
    result = subprocess.run([sys.executable, "-m", "measure.noise", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "input_mv_rms" not in result.stdout


def test_missing_run_folder_fails(tmp_path):
    env = {"PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, "-m", "measure.noise"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0


@pytest.mark.parametrize("target", ["noise_a.dat", "threshold_b.dat"])
@pytest.mark.parametrize("case", ["noise_garbled", "noise_three_columns", "noise_negative"])
def test_garbled_spectrum_fails(tmp_path, case, target):
    white_case(tmp_path, 100e-9, 100e-9)
    (tmp_path / target).write_text((CASES / f"{case}.dat").read_text())
    with pytest.raises(ValueError):
        noise.estimate(tmp_path)


def test_empty_charging_value_fails(tmp_path):
    white_case(tmp_path, 100e-9, 100e-9)
    text = (tmp_path / "charging.txt").read_text().replace("interval_b = 7e-08", "interval_b = ")
    (tmp_path / "charging.txt").write_text(text)
    with pytest.raises(ValueError):
        noise.estimate(tmp_path)


def test_missing_charging_value_fails(tmp_path):
    white_case(tmp_path, 100e-9, 100e-9)
    lines = (tmp_path / "charging.txt").read_text().splitlines()
    (tmp_path / "charging.txt").write_text("\n".join(line for line in lines if not line.startswith("temperature")))
    with pytest.raises(ValueError):
        noise.estimate(tmp_path)
