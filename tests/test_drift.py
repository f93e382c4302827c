from pathlib import Path

import pytest

from measure import drift, rig

CASES = Path(__file__).parent / "cases"


def test_header_gets_the_new_temperature_and_keeps_the_rest():
    text = (CASES / "drift_header.spice").read_text()
    moved = drift.header_at(text, -40)
    assert ".temp -40" in moved.splitlines()
    assert ".temp 27" not in moved
    assert ".option seed=3 reltol=1e-4" in moved
    assert len(moved.splitlines()) == len(text.splitlines())


def test_header_without_or_with_two_temperatures_fails():
    text = (CASES / "drift_header.spice").read_text()
    with pytest.raises(rig.RunError):
        drift.header_at(text.replace(".temp 27\n", ""), 85)
    with pytest.raises(rig.RunError):
        drift.header_at(text + ".temp 50\n", 85)


def test_run_moved_to_a_temperature_keeps_seed_netlist_and_supply(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text((CASES / "drift_header.spice").read_text())
    run = rig.Corner("tt", 1.8, 27.0, tmp_path, header, tmp_path / "cells.spice")
    moved = drift.at_temperature(run, 85)
    assert moved.temp == 85 and moved.vdd == 1.8 and moved.netlist == run.netlist
    assert moved.header != header and moved.header.parent == tmp_path
    assert ".temp 85" in moved.header.read_text().splitlines()
    assert ".option seed=3 reltol=1e-4" in moved.header.read_text()
    assert ".temp 27" in header.read_text()


def test_drift_is_the_signed_slope_from_cold_to_hot():
    residuals = {-40: -1.55e-3, 27: 0.02e-3, 85: 1.27e-3}
    assert drift.drift(residuals) == pytest.approx(22.56e-6, rel=1e-3)
    falling = {85: -1.02e-3, 27: -0.05e-3, -40: 0.70e-3}
    assert drift.drift(falling) == pytest.approx(-13.76e-6, rel=1e-3)


def test_drift_needs_two_temperatures():
    with pytest.raises(rig.RunError):
        drift.drift({27: 0.1e-3})


def test_worst_picks_the_largest_magnitude_in_either_order():
    assert drift.worst({-40: 0.42e-3, 27: -0.02e-3, 85: -0.48e-3}) == (85, -0.48e-3)
    assert drift.worst({85: -0.48e-3, 27: -0.02e-3, -40: 0.42e-3}) == (85, -0.48e-3)
    assert drift.worst({-40: -1.55e-3, 85: 1.27e-3}) == (-40, -1.55e-3)
    assert drift.worst({85: 1.27e-3, -40: -1.55e-3}) == (-40, -1.55e-3)
    with pytest.raises(rig.RunError):
        drift.worst({})
