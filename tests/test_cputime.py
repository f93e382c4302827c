import json

import pytest

from measure import cputime

RUSAGE = """No. of Data Rows : 9245
Total analysis time (seconds) = 12.5
Transient iterations = 1000
Total analysis time (seconds) = 90
"""


def bench_run(out, bench, run, name, text):
    folder = out / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / name).write_text(text)
    (folder / f"{name}.cmd").write_text("cd . && true\n")
    return folder


def signoff_out(tmp_path, name="gurvtc"):
    out = tmp_path / name
    out.mkdir(parents=True)
    (out / "report.json").write_text(json.dumps({"verdict": "OPEN"}))
    return out


def test_script_children_are_added(tmp_path):
    out = signoff_out(tmp_path)
    folder = bench_run(out, "power", "tt", "command.log",
                       "cpu converter 600.0 s\nsupply power 45 uW\ncpu replay 300.0 s\ntotal_uw = 50\n")
    assert cputime.run_seconds(folder) == pytest.approx(900.0)


def test_deck_takes_the_last_running_total(tmp_path):
    out = signoff_out(tmp_path)
    folder = bench_run(out, "delay", "tt", "run.log", RUSAGE)
    assert cputime.run_seconds(folder) == pytest.approx(90.0)


def test_total_and_longest_in_either_order(tmp_path):
    for first, second in ((120.0, 600.0), (600.0, 120.0)):
        out = signoff_out(tmp_path / f"{first:g}")
        bench_run(out, "convert", "ss_cold", "command.log", f"cpu convert {first} s\n")
        bench_run(out, "convert", "tt", "command.log", f"cpu convert {second} s\n")
        _, total, longest = cputime.summary([out])
        assert total == pytest.approx(12.0)
        assert longest == f"gurvtc/convert/{'tt' if second > first else 'ss_cold'}"


def test_run_without_cpu_time_fails(tmp_path):
    out = signoff_out(tmp_path)
    bench_run(out, "convert", "tt", "command.log", "cpu convert 60 s\n")
    bench_run(out, "sampler", "tt", "run.log", "No. of Data Rows : 10\nsample_error_lsb = 0.004\n")
    with pytest.raises(cputime.Missing, match="sampler"):
        cputime.summary([out])


def test_garbled_cpu_time_fails(tmp_path):
    out = signoff_out(tmp_path)
    folder = bench_run(out, "convert", "tt", "command.log", "cpu convert 1.2.3 s\n")
    with pytest.raises(cputime.Missing):
        cputime.run_seconds(folder)


def test_unfinished_signoff_fails(tmp_path):
    out = signoff_out(tmp_path)
    (out / "report.json").unlink()
    bench_run(out, "convert", "tt", "command.log", "cpu convert 60 s\n")
    with pytest.raises(cputime.Missing, match="report.json"):
        cputime.summary([out])
