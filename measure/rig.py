"""Decks around the converter for the command benches: corner, controller in d_cosim, ngspice runs."""
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
HD_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
COSIM = ROOT / "build/cosim/sar_ctrl_cosim.so"
COSIM_HEADER = ROOT / "build/cosim/sar_ctrl_cosim_obj_dir/Vlng.h"

LSB = 1.6 / 1024
PERIOD = 454.5e-9
HIGH = 113.6e-9
FIRST_EDGE = 100e-9
RESET_RELEASE = 300e-9
EDGE = 1e-9

# largest transient step. The truncation-error control lets the step grow to 10 ns in the
# evaluation phase, which moves a converter's firing by 0.3 ns (2 mV at the input); from 5 ns
# down the firing skew holds within 10 ps.
STEP = 3e-9

# Transient settings of the decks that hold the whole converter. KLU factors its thousands of
# equations in a third of Sparse's time. The truncation error of small charges sets most steps,
# so the charge floor is five times ngspice's 1e-14 C: that cuts a third of the iterations and
# moves a close race by about 1 ps against a run at reltol=1e-5.
OPTIONS = ".option klu chgtol=5e-14"

# controller outputs, most significant bit first
CONTROL = (["samp_top", "samp_bot"] + [f"code{i}" for i in range(9, -1, -1)]
           + [f"trim{i}" for i in range(7, -1, -1)] + ["cal"])
STATUS = [f"dout{i}" for i in range(9, -1, -1)] + ["eoc", "cal_done", "cal_slot", "busy"]


class RunError(Exception):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    folder: Path
    header: Path
    netlist: Path


def corner():
    """The corner that signoff set for this run; every variable must be there."""
    names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER",
             "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RunError("not started by signoff: " + ", ".join(missing) + " unset")
    env = os.environ
    found = Corner(env["SIGNOFF_CORNER"], float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"]),
                   Path(env["SIGNOFF_DIR"]), Path(env["SIGNOFF_HEADER"]),
                   Path(env["SIGNOFF_NETLIST"]))
    for path in (found.header, found.netlist):
        if not path.is_file():
            raise RunError(f"{path} is missing")
    return found


def edge_time(index):
    """Rising clock edge number index; edge 1 is the first after reset release."""
    return FIRST_EDGE + index * PERIOD


def kit_cells(netlist_text, folder):
    """The kit's standard cells that the netlist does not define already, as a file in the run folder."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not (Path(pdk) / HD_SPICE).is_file():
        raise RunError("PDK_ROOT has no sky130_fd_sc_hd SPICE netlist")
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist_text)}
    text = (Path(pdk) / HD_SPICE).read_text()
    blocks = re.findall(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text)
    bodies = re.findall(r"(?ims)^\.subckt\s+\S+.*?^\.ends\b[^\n]*", text)
    keep = [body for name, body in zip(blocks, bodies) if name.lower() not in defined]
    path = folder / "kit_cells.spice"
    path.write_text("\n".join(keep) + "\n")
    return path


def includes(run, extra=()):
    netlist = run.netlist.read_text()
    files = [run.header, run.netlist, kit_cells(netlist, run.folder),
             ROOT / "spice/comparator.spice", ROOT / "spice/adc_core.spice", *extra]
    return "\n".join(f".include {path}" for path in files)


def clock_source(vdd, node="clk"):
    return (f"Vclk {node}_source 0 pulse(0 {vdd} {FIRST_EDGE - EDGE / 2} {EDGE} {EDGE} "
            f"{HIGH - EDGE} {PERIOD})\nRclk {node}_source {node} 50")


def reset_source(vdd, node="rst_n"):
    return f"Vreset {node} 0 pwl(0 0 {RESET_RELEASE - EDGE / 2} 0 {RESET_RELEASE + EDGE / 2} {vdd})"


def cosim_ports(header):
    """d_cosim's input and output order: Verilator's port order, each port's bits msb first."""
    ports = {"IN": [], "OUT": []}
    for direction, width, name, msb, lsb in re.findall(r"VL_(IN|OUT)(\w*)\(&(\w+),(\d+),(\d+)\)", header):
        if width in ("64", "W"):
            raise RunError(f"port {name} is wider than 32 bits, which d_cosim scrambles")
        msb, lsb = int(msb), int(lsb)
        if msb == lsb == 0 and width in ("", "8"):
            ports[direction].append(name)
        else:
            ports[direction] += [f"{name}{bit}" for bit in range(msb, lsb - 1, -1)]
    if not ports["IN"] or not ports["OUT"]:
        raise RunError("no ports found in the Verilated header")
    return ports["IN"], ports["OUT"]


def controller(vdd, clk="clk", rst="rst_n", cmp="cmp", request=None):
    """sar_ctrl in d_cosim; its outputs leave through bridges with 1 ns edges.

    cal_req is held low by its own source unless request names a node that the bench drives.
    """
    if not COSIM.is_file() or not COSIM_HEADER.is_file():
        raise RunError(f"{COSIM} is missing: run make cosim")
    inputs, outputs = cosim_ports(COSIM_HEADER.read_text())
    nodes = {"clk": clk, "rst_n": rst, "cmp": cmp, "cal_req": request or "cal_req_low"}
    if sorted(inputs) != sorted(nodes) or sorted(outputs) != sorted(CONTROL + STATUS):
        raise RunError("the controller's ports differ from the benches' list")
    digital_in = " ".join(f"d_{name}" for name in inputs)
    digital_out = " ".join(f"d_{name}" for name in outputs)
    lines = [] if request else ["Vcal_req cal_req_low 0 0"]
    return "\n".join(lines + [
        f"Ainputs [{' '.join(nodes[name] for name in inputs)}] [{digital_in}] to_digital",
        f".model to_digital adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)",
        f"Actrl [{digital_in}] [{digital_out}] sar_ctrl",
        f".model sar_ctrl d_cosim simulation=\"{COSIM}\" delay=1p",
        f"Aoutputs [{digital_out}] [{' '.join(outputs)}] to_analog",
        f".model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise={EDGE} t_fall={EDGE})",
    ])


def converter(run, vin):
    """The whole converter in its bench: supply, reference, clock and reset sources, vin and the controller."""
    return f"""{includes(run)}

Vdd vdd 0 {run.vdd}
Vref vref_source 0 1.6
Rref vref_source vref 50
{clock_source(run.vdd)}
{reset_source(run.vdd)}
{vin}

Xadc vin vref clk {' '.join(CONTROL)} cmp vdd 0 adc_core
.ic v(xadc.xcomparator.q)=0
{controller(run.vdd)}
{OPTIONS}
"""


def run(deck, name, folder):
    """Run one ngspice deck in the run folder; any error or abort fails the run.

    The CPU time of the ngspice process is printed as 'cpu NAME SECONDS s', which the sign-off
    summary adds up.
    """
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=folder, stdout=log_file,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    print(f"cpu {name} {usage.ru_utime + usage.ru_stime:.1f} s", flush=True)
    log = log_path.read_text()
    failed = re.search(r"(?im)^(error\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*|"
                       r".*fatal error.*|.*no such vector.*|.*measure .* failed.*)$", log)
    if process.returncode != 0 or failed:
        reason = failed[0] if failed else f"exit {process.returncode}"
        raise RunError(f"{name}: ngspice failed: {reason}")
    return log


def read_table(path):
    """wrdata with vector names and a single scale: columns by name."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise RunError(f"{path} holds no data")
    names = lines[0].split()
    try:
        values = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise RunError(f"{path}: {error}") from None
    if values.ndim != 2 or values.shape[1] != len(names):
        raise RunError(f"{path}: rows do not match the {len(names)} named columns")
    return {re.sub(r"^v\((.*)\)$", r"\1", name.lower()): values[:, index]
            for index, name in enumerate(names)}


def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level in one direction, interpolated."""
    above = signal >= level
    where = np.nonzero(above[1:] != above[:-1])[0]
    times = []
    for index in where:
        if above[index + 1] != rising:
            continue
        t0, t1, v0, v1 = time[index], time[index + 1], signal[index], signal[index + 1]
        times.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return np.array(times)


def value_at(time, signal, when):
    if when < time[0] or when > time[-1]:
        raise RunError(f"no data at {when:.3e} s")
    return float(np.interp(when, time, signal))


def word(data, names, when, vdd):
    """Binary word, most significant name first, read at one instant."""
    value = 0
    for name in names:
        level = value_at(data["time"], data[name], when)
        if vdd * 0.2 < level < vdd * 0.8:
            raise RunError(f"{name} is at {level:.3f} V, neither 0 nor 1, at {when:.3e} s")
        value = value * 2 + (level > vdd / 2)
    return value
