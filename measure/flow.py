"""Controller through the sky130hd OpenROAD flow, then worst slack at each Liberty corner alone."""
import os
import resource
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build/flow"
RESULTS = WORK / "results/sky130hd/sar_ctrl/base"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
CORNERS = {"slow": "ss_n40C_1v60", "fast": "ff_n40C_1v95"}


class FlowError(Exception):
    pass


def route_violations(log):
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        raise FlowError("the routing log reports no violation count")
    return int(counts[-1])


def worst_slacks(report):
    found = {}
    for kind, value in re.findall(r"(?m)^worst slack (max|min) (\S+)\s*$", report):
        try:
            found[kind] = float(value)
        except ValueError:
            raise FlowError(f"unreadable slack {value!r}") from None
    if set(found) != {"max", "min"}:
        raise FlowError("the timing report lacks a setup or a hold slack")
    return found["max"], found["min"]


def run(command, log, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=WORK, stdout=out, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise FlowError(f"{' '.join(map(str, command[:2]))} failed, see {log}")
    return Path(log).read_text()


def main():
    pdk, flow = os.environ.get("PDK_ROOT"), os.environ.get("FLOW_HOME")
    if not pdk or not flow:
        raise FlowError("PDK_ROOT and FLOW_HOME must be set")
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    # abc hangs where TERM is unset or dumb and TMPDIR is long
    env = dict(os.environ, TMPDIR="/tmp", TERM="xterm")
    run(["make", "-f", f"{flow}/Makefile", f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"PROJECT_ROOT={ROOT}",
         f"WORK_HOME={WORK}", f"NUM_CORES={os.cpu_count() or 2}"], WORK / "flow.log", env)
    routed = (WORK / "logs/sky130hd/sar_ctrl/base/5_2_route.log")
    if not routed.is_file():
        raise FlowError(f"{routed} is missing")
    print(f"route_violations = {route_violations(routed.read_text())}")

    for corner, name in CORNERS.items():
        env = dict(os.environ, RESULTS=str(RESULTS), LIBERTY=str(Path(pdk) / LIBERTY.format(name)),
                   SDC=str(ROOT / "flow/sar_ctrl.sdc"))
        report = run(["openroad", "-exit", "-no_init", str(ROOT / "flow/slack.tcl")], WORK / f"slack_{corner}.log", env)
        setup, hold = worst_slacks(report)
        print(f"{corner}_setup_slack_ns = {setup:g}")
        print(f"{corner}_hold_slack_ns = {hold:g}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu flow {usage.ru_utime + usage.ru_stime:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
