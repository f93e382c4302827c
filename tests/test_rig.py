import re
from pathlib import Path

import pytest

from measure import cputime, rig

RC = """* rc
V1 a 0 pulse(0 1 0 1n 1n 5n 10n)
R1 a b 1k
C1 b 0 1p
.control
tran 0.1n 2u
rusage all
.endc
.end
"""


def test_run_prints_its_cpu_time_for_the_summary(tmp_path, capsys):
    log = rig.run(RC, "rc", tmp_path)
    assert "Total analysis time" in log
    printed = capsys.readouterr().out
    found = cputime.CHILD.findall(printed)
    assert [name for name, _ in found] == ["rc"]
    assert 0 <= float(found[0][1]) < 60


def test_failed_deck_raises(tmp_path):
    with pytest.raises(rig.RunError):
        rig.run(RC.replace("rusage all", "let lost = v(nothere)"), "rc", tmp_path)


CASES = Path(__file__).resolve().parent / "cases"


def cosim_inputs(deck):
    line = next(line for line in deck.splitlines() if line.startswith("Ainputs"))
    analog, digital = re.findall(r"\[([^\]]*)\]", line)
    return analog.split(), digital.split()


@pytest.fixture
def fake_cosim(tmp_path, monkeypatch):
    library = tmp_path / "sar_ctrl_cosim.so"
    library.write_bytes(b"")
    monkeypatch.setattr(rig, "COSIM", library)

    def use(header):
        monkeypatch.setattr(rig, "COSIM_HEADER", CASES / header)
    return use


def test_controller_holds_the_request_low_by_default(fake_cosim):
    fake_cosim("cosim_ports_request_second.h")
    deck = rig.controller(1.8)
    analog, digital = cosim_inputs(deck)
    assert digital == ["d_clk", "d_cal_req", "d_rst_n", "d_cmp"]
    assert analog == ["clk", "cal_req_low", "rst_n", "cmp"]
    assert "Vcal_req cal_req_low 0 0" in deck.splitlines()


def test_controller_takes_the_request_from_the_bench(fake_cosim):
    fake_cosim("cosim_ports_request_second.h")
    deck = rig.controller(1.8, cmp="decision", request="request_source")
    analog, _ = cosim_inputs(deck)
    assert analog == ["clk", "request_source", "rst_n", "decision"]
    assert "cal_req_low" not in deck


def test_controller_outputs_follow_the_header(fake_cosim):
    fake_cosim("cosim_ports_request_second.h")
    line = next(line for line in rig.controller(1.8).splitlines() if line.startswith("Aoutputs"))
    outputs = re.findall(r"\[([^\]]*)\]", line)[1].split()
    assert outputs[:2] == ["samp_top", "samp_bot"]
    assert outputs[2:10] == [f"trim{bit}" for bit in range(7, -1, -1)]
    assert outputs[13:15] == ["cal_slot", "busy"]
    assert outputs[15:17] == ["code9", "code8"]
    assert sorted(outputs) == sorted(rig.CONTROL + rig.STATUS)


def test_controller_without_the_new_ports_fails(fake_cosim):
    for header in ("cosim_ports_no_request.h", "cosim_ports_no_busy.h"):
        fake_cosim(header)
        with pytest.raises(rig.RunError):
            rig.controller(1.8)


def test_controller_without_its_library_fails(fake_cosim, monkeypatch, tmp_path):
    fake_cosim("cosim_ports_request_second.h")
    monkeypatch.setattr(rig, "COSIM", tmp_path / "missing.so")
    with pytest.raises(rig.RunError):
        rig.controller(1.8)
