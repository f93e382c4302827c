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
