import importlib.util

import numpy as np
import pytest

from measure import power, rig

CONVERTER_LOG = """
supply_amps         =  -2.5e-05 from=  3.7e-05 to=  4.7e-05
supply_watts -2.5E-05 1.8
reference_draw -1.6E-06
"""


def replay_log(amps, done, fast_end):
    return f"control_watts {amps} 1.8\ncontrol_done {done} {fast_end}\n"


def test_parts_in_microwatts_with_source_sign():
    parts = power.total(CONVERTER_LOG, replay_log(-1.5e-6, 1.74e-6, 1.74e-6))
    assert parts["supply"] == pytest.approx(45.0)
    assert parts["reference"] == pytest.approx(1.6)
    assert parts["controller"] == pytest.approx(2.7)


def test_supply_and_reference_are_not_swapped():
    log = CONVERTER_LOG.replace("supply_watts -2.5E-05", "supply_watts -1.0E-05")
    parts = power.total(log, replay_log(-1.5e-6, 1.74e-6, 1.74e-6))
    assert parts["supply"] == pytest.approx(18.0)
    assert parts["reference"] == pytest.approx(1.6)


def test_missing_or_garbled_reading_fails():
    with pytest.raises(rig.RunError):
        power.total(CONVERTER_LOG.replace("reference_draw -1.6E-06", ""), replay_log(-1.5e-6, 1e-6, 1e-6))
    with pytest.raises(rig.RunError):
        power.total(CONVERTER_LOG.replace("-1.6E-06", "nan?"), replay_log(-1.5e-6, 1e-6, 1e-6))


def test_replay_that_missed_calibration_fails():
    with pytest.raises(rig.RunError):
        power.total(CONVERTER_LOG, replay_log(-1.5e-6, 3e-6, 1.74e-6))


def test_a_source_that_absorbs_power_fails():
    with pytest.raises(rig.RunError):
        power.total(CONVERTER_LOG, replay_log(1.5e-6, 1.74e-6, 1.74e-6))


def test_decisions_read_just_before_each_edge():
    time = np.arange(0, rig.edge_time(power.CAL_EDGES + power.WINDOW) + 50e-9, 1e-9)
    cmp = np.zeros_like(time)
    # cmp high during the evaluation phase that ends at edges 3 and 90 only
    for edge in (3, 90):
        cmp[(time > rig.edge_time(edge) - 200e-9) & (time < rig.edge_time(edge) + 50e-9)] = 1.8
    seen, window_time, window_cmp = power.decisions({"time": time, "cmp": cmp}, 1.8)
    assert len(seen) == power.CAL_EDGES + power.WINDOW
    assert [index + 1 for index, value in enumerate(seen) if value] == [3, 90]
    rise = rig.edge_time(90) - 200e-9 - rig.edge_time(power.CAL_EDGES)
    fall = rig.edge_time(90) + 50e-9 - rig.edge_time(power.CAL_EDGES)
    assert list(window_cmp) == [0.0, 0.0, 1.8, 1.8, 0.0]
    assert window_time[1:] == pytest.approx([rise - 0.5e-9, rise + 0.5e-9, fall - 0.5e-9, fall + 0.5e-9], abs=1e-9)


def test_replay_clock_has_fast_then_bench_edges(tmp_path):
    run = rig.Corner("tt", 1.8, 27.0, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    seen = [index % 3 == 0 for index in range(power.CAL_EDGES + power.WINDOW)]
    deck = power.replay_deck(run, seen, np.array([0.0, 1e-6]), np.array([0.0, 1.8]))
    line = next(line for line in deck.splitlines() if line.startswith("Vclk"))
    values = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
    time, volts = np.array(values[0::2]), np.array(values[1::2])
    rises = rig.crossings(time, volts, 0.9)
    assert len(rises) == power.CAL_EDGES + power.WINDOW
    assert np.diff(rises[:power.CAL_EDGES]) == pytest.approx(power.FAST_PERIOD)
    assert np.diff(rises[power.CAL_EDGES:]) == pytest.approx(rig.PERIOD)
    assert np.all(np.diff(time) >= 0)


def test_replay_wires_the_controller_in_the_subcircuit_order(tmp_path, monkeypatch):
    spec = importlib.util.spec_from_file_location("netlist_spice", rig.ROOT / "synth/netlist_spice.py")
    netlist_spice = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(netlist_spice)
    run = rig.Corner("tt", 1.8, 27.0, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    seen = [False] * (power.CAL_EDGES + power.WINDOW)
    deck = power.replay_deck(run, seen, np.array([0.0, 1e-6]), np.array([0.0, 1.8]))
    lines = deck.splitlines()
    nodes = next(line for line in lines if line.startswith("Xctrl")).split()[1:]
    assert nodes[:-3] == netlist_spice.port_list()[:-2]
    assert nodes[-3:] == ["vdd_ctrl", "0", "sar_ctrl"]
    assert "Vcal_req cal_req 0 0" in lines
