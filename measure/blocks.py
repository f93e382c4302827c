"""Figures of the capacitor array and the comparator for the behavioural model."""
import os
import re

import numpy as np

from measure import noise as comparator_noise
from measure import rig

BITS = 10
MID_CODE = 512
REFERENCE = 1.6

START = 200e-9
GAP = 100e-9
READ_BEFORE = 5e-9

VIN_MID = 0.8
VIN_STEP = 0.1
INPUTS = (VIN_MID, VIN_MID + VIN_STEP, VIN_MID - VIN_STEP, VIN_MID)

# Each node gives up half its charge, takes all of it and gives up half again, so the steps
# are centred on vbias and the nonlinear parasitics cancel to first order. The full charge
# moves the top plate by about 25 mV and the hold node by 45 mV.
TOP_CHARGE = 100e-15
HOLD_CHARGE = 50e-15
SHARES = (-0.5, 1, -0.5)
PULSE = 20e-9
COUNTER = 1e-12

NOISE_FILES = ("charging.txt", "noise_a.dat", "noise_b.dat", "threshold_a.dat", "threshold_b.dat")
COLUMNS = ("time", "xadc.top", "xadc.hold", "count", "cmp")


def source(analysis, run):
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    return f"{analysis} at {run.name} seed {seed}, netlist {run.netlist}"


def code_walk():
    """Codes in the order applied: every bit toggled from mid-scale, bit 9 down first, the others up."""
    codes = [MID_CODE]
    for bit in range(BITS - 1, -1, -1):
        codes += [MID_CODE ^ (1 << bit), MID_CODE]
    return codes


def timeline():
    """Instants at which the sources change, in order. Each is read just before the next one."""
    codes = code_walk()
    instants = {"codes": [START + GAP * index for index in range(1, len(codes))]}
    after = instants["codes"][-1]
    names = ("sample_bottom", "vin_up", "vin_down", "vin_back", "hold_bottom", "release",
             "top_out", "top_in", "top_back", "hold_out", "hold_in", "hold_back", "end")
    for index, name in enumerate(names, start=1):
        instants[name] = after + GAP * index
    return instants


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {value:.9g}" for time, value in points) + ")"


def steps(levels, instants):
    """Source levels that change at each instant with a 1 ns edge, starting at levels[0]."""
    points = [(0.0, levels[0])]
    for when, before, after in zip(instants, levels, levels[1:]):
        points += [(when, before), (when + rig.EDGE, after)]
    return pwl(points)


def pulses(charges, starts):
    """Current pulses, each a trapezoid of PULSE plus one edge that carries its charge."""
    points = [(0.0, 0.0)]
    for start, charge in zip(starts, charges):
        current = charge / (PULSE + rig.EDGE)
        points += [(start, 0.0), (start + rig.EDGE, current),
                   (start + rig.EDGE + PULSE, current), (start + 2 * rig.EDGE + PULSE, 0.0)]
    return pwl(points)


def injected(charge):
    return [share * charge for share in SHARES]


def array_sources(vdd):
    instants = timeline()
    codes = code_walk()
    lines = [f"Vdd vdd 0 {vdd}", f"Vref vref 0 {REFERENCE}", f"Vclk clk 0 {vdd}", "Vsamp_top samp_top 0 0"]

    # bit sources
    for bit in range(BITS - 1, -1, -1):
        levels = [vdd * ((code >> bit) & 1) for code in codes]
        lines.append(f"Vcode{bit} code{bit} 0 {steps(levels, instants['codes'])}")

    # bottom plates on vin for the gain, top still clamped
    bottom = [instants["sample_bottom"], instants["hold_bottom"]]
    lines.append(f"Vsamp_bot samp_bot 0 {steps([0, vdd, 0], bottom)}")
    moves = [instants["vin_up"], instants["vin_down"], instants["vin_back"]]
    lines.append(f"Vin vin 0 {steps(INPUTS, moves)}")

    # charge into the floating nodes
    top = [instants[name] for name in ("top_out", "top_in", "top_back")]
    hold = [instants[name] for name in ("hold_out", "hold_in", "hold_back")]
    lines.append(f"Itop 0 xadc.top {pulses(injected(TOP_CHARGE), top)}")
    lines.append(f"Ihold 0 xadc.hold {pulses(injected(HOLD_CHARGE), hold)}")

    # mid-range trim, comparator held in reset
    lines += [f"Vtrim{bit} trim{bit} 0 {vdd if bit == 7 else 0}" for bit in range(7, -1, -1)]
    lines.append("Vcal cal 0 0")
    return "\n".join(lines)


def clamps(vdd):
    """Top and hold held at vbias until the release, with the charge into the top clamp counted.

    Rcount gives the count a DC level and loses less than 1e-5 of it over the run.
    """
    release = timeline()["release"]
    return f"""Vrelease release 0 {steps([vdd, 0], [release])}
Vclamp_top clamp_top 0 {vdd / 2}
Stop xadc.top clamp_top release 0 clamp
Vclamp_hold clamp_hold 0 {vdd / 2}
Shold xadc.hold clamp_hold release 0 clamp
.model clamp sw vt={vdd / 2} vh=0 ron=1 roff=1e15
Fcount 0 count Vclamp_top 1
Ccount count 0 {COUNTER}
Rcount count 0 1e12"""


def array_deck(run):
    control = " ".join(rig.CONTROL)
    stop = timeline()["end"]
    saved = "v(xadc.top) v(xadc.hold) v(count) v(cmp)"
    return f"""* gurvtc capacitor array, sampler and comparator load at {run.name}
{rig.includes(run)}

{array_sources(run.vdd)}

Xadc vin vref clk {control} cmp vdd 0 adc_core

* With the sampler's switches open, top and hold have no DC path. Ideal switches hold them at
* vbias for the operating point and while the bits and the input step, so each bit's charge
* and the input's are counted at the level where the converter decides. They open before the
* floating steps.
{clamps(run.vdd)}
.ic v(xadc.xcomparator.q)=0
.option klu

.control
set num_threads=1
save {saved}
tran {rig.STEP} {stop:.9g}
set wr_singlescale
set wr_vecnames
wrdata array.txt {saved}
rusage time
.endc
.end
"""


def readings(data, name, instants):
    return np.array([rig.value_at(data["time"], data[name], when - READ_BEFORE) for when in instants])


def bit_charges(codes, levels):
    """Charge of each bit into the held top plate, bit 9 first, from the count read at each code.

    A change of a single bit is one estimate, signed by the bit's direction. A change of
    several bits is not used.
    """
    estimates = {bit: [] for bit in range(BITS)}
    for (before, after), step in zip(zip(codes, codes[1:]), np.diff(levels)):
        changed = before ^ after
        if not changed or changed & (changed - 1):
            continue
        bit = changed.bit_length() - 1
        estimate = step if after & changed else -step
        if estimate <= 0:
            raise rig.RunError(f"bit {bit} moved charge against its step ({step:+.4e} C)")
        estimates[bit].append(estimate)
    missing = [bit for bit, found in estimates.items() if not found]
    if missing:
        raise rig.RunError("no step of bit " + ", ".join(map(str, missing)))
    return [float(np.mean(estimates[bit])) for bit in range(BITS - 1, -1, -1)]


def input_charge(inputs, counted):
    """Charge into the clamped top plate per volt of the bottom plates, over every input step."""
    moved, stepped = np.diff(inputs), np.diff(counted)
    if np.any(stepped / moved <= 0):
        raise rig.RunError("the input moved charge against its step")
    return float(np.sum(np.abs(stepped)) / np.sum(np.abs(moved)))


def capacitance(charges, levels):
    """All the charge moved over all the steps that it caused. Each step must follow its charge."""
    charges, stepped = np.asarray(charges), np.diff(levels)
    if len(stepped) != len(charges) or np.any(charges * stepped <= 0):
        raise rig.RunError("an injected charge did not move its node its own way")
    return float(np.sum(np.abs(charges)) / np.sum(np.abs(stepped)))


def quiet(data, vdd):
    level = data["cmp"]
    if np.any(np.abs(level - level[0]) > vdd / 2):
        raise rig.RunError("the comparator changed its output while held in reset")


def analyse(data, vdd):
    """The array's figures from the table of the array deck.

    The bit weights and the input gain are the charges that the bits and the input move into
    the top plate held at vbias, each over the top plate's capacitance there. Their ratio is
    the one that the converter's charge balance uses, whatever that capacitance is. The top
    plate's capacitance is not linear (at tt a floating step of bit 9 is 0.7 % larger above
    vbias than below it), so a floating step of the input would give another gain.
    """
    missing = [name for name in COLUMNS if name not in data]
    if missing:
        raise rig.RunError("the array table lacks " + ", ".join(missing))
    if not all(np.all(np.isfinite(data[name])) for name in COLUMNS):
        raise rig.RunError("the array table holds values that are not finite")
    instants = timeline()
    quiet(data, vdd)
    counted = COUNTER * readings(data, "count", instants["codes"] + [instants["sample_bottom"]])
    charges = bit_charges(code_walk(), counted)
    moves = [instants[name] for name in ("vin_up", "vin_down", "vin_back", "hold_bottom")]
    per_volt = input_charge(INPUTS, COUNTER * readings(data, "count", moves))
    top = readings(data, "xadc.top", [instants[name] for name in ("top_out", "top_in", "top_back", "hold_out")])
    hold = readings(data, "xadc.hold", [instants[name] for name in ("hold_out", "hold_in", "hold_back", "end")])

    top_cap = capacitance(injected(TOP_CHARGE), top)
    return {
        "weights_v": [charge / top_cap for charge in charges],
        "input_gain": per_volt / top_cap,
        "top_cap_f": top_cap,
        "hold_cap_f": capacitance(injected(HOLD_CHARGE), hold),
    }


def array(run):
    (run.folder / "array.txt").unlink(missing_ok=True)
    rig.run(array_deck(run), "array", run.folder)
    result = analyse(rig.read_table(run.folder / "array.txt"), run.vdd)
    line = source("array: transient of cdac, sampler and comparator", run)
    result["sources"] = {name: line for name in result}
    return result


def noise_deck(run, bench):
    """The noise deck bench with the corner's models and netlist in place of its comparator include."""
    include = r"(?m)^\.include\s+spice/comparator\.spice[ \t]*$"
    if len(re.findall(include, bench)) != 1:
        raise rig.RunError("benches/noise.sp does not include spice/comparator.spice exactly once")
    return re.sub(include, lambda _: rig.includes(run), bench)


def noise_figure(folder):
    """Input-referred rms noise in volts from the files that the noise deck wrote."""
    try:
        total_mv, _ = comparator_noise.estimate(folder)
    except (OSError, ValueError) as error:
        raise rig.RunError(f"noise: {error}") from None
    return total_mv * 1e-3


def noise(run):
    for name in NOISE_FILES:
        (run.folder / name).unlink(missing_ok=True)
    bench = rig.ROOT / "benches/noise.sp"
    if not bench.is_file():
        raise rig.RunError(f"{bench} is missing")
    rig.run(noise_deck(run, bench.read_text()), "noise", run.folder)
    line = source("noise: .noise of the comparator over its charging interval", run)
    return {"noise_v": noise_figure(run.folder), "sources": {"noise_v": line}}
