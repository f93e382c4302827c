"""Sampling delay of the front end on the model's sine, from the converter core in transistors.

Each sample is one sampling cycle of the controller's length and the reset phase of the first
comparison, in which the top-to-hold difference is read. During a moving sample's tracking
window the source follows the piece of the sine that passes through the sample's level, rising
or falling, at the nominal sampling instant, and it jumps to the next piece while the bottom
switches are open. A static sample at each level takes the same cycle with the source held at
the level, so every static effect cancels in the difference of the two readings.
"""
import math

import numpy as np

from measure import rig
from model import sar

LEVELS = (0.1, 0.5, 0.8, 1.1, 1.3, 1.5)
DIRECTIONS = (1, -1)
TRIM_MID = 128

# the first sample only brings vbias and the array to their periodic state
WARM_UP_LEVEL = 0.8

READ_BEFORE_RELEASE = 5e-9
START = rig.FIRST_EDGE

# After each read the DAC takes the code of the sine one sample earlier for this long, so that
# every sample starts tracking from the bottom-plate voltages that a conversion of the real
# sine leaves, about the mirror of its level. The moving samples' mean offset against the
# static ones at ss_cold (about 0.16 mV) was the same without it.
HISTORY = 40e-9
SPACING = rig.PERIOD + rig.HIGH + HISTORY

# the phase jumps this long after the bottom switches were told to open, and it is back on
# the next piece this long before they close again
JUMP_AFTER = 60e-9
JUMP_BEFORE = 20e-9

# The comparator decides nothing here, so the step may grow past the 3 ns that its race needs.
# At 10 ns the moving-minus-static differences moved by about 1 % and the run took a third less.
STEP = 10e-9

SAMPLE_RATE = 200e3
FREQUENCY = SAMPLE_RATE * sar.SINE_CYCLES / sar.SINE_SAMPLES
ANGULAR = 2 * math.pi * FREQUENCY


def plan():
    """Samples in the order taken: (level, direction), direction 0 for a static sample."""
    samples = [(WARM_UP_LEVEL, 0)]
    for level in LEVELS:
        samples += [(level, 0)] + [(level, direction) for direction in DIRECTIONS]
    return samples


def phase(level, direction):
    """Phase of the model's sine at which it passes level in the given direction."""
    ratio = (level - sar.SINE_CENTRE) / sar.SINE_AMPLITUDE
    if not -1 < ratio < 1:
        raise ValueError(f"level {level} V is outside the sine")
    angle = math.asin(ratio)
    return angle if direction > 0 else math.pi - angle


def slope(level, direction):
    """Slope of the model's sine at level in V/s, signed by the direction."""
    return sar.SINE_AMPLITUDE * ANGULAR * math.cos(phase(level, direction))


def track_start(index):
    return START + SPACING * index


def track_end(index):
    """samp_top and samp_bot start to fall here, one period after they rose."""
    return track_start(index) + rig.PERIOD


def sampling_instant(index):
    return track_end(index) + rig.EDGE / 2


def read_instant(index):
    return track_end(index) + rig.HIGH - READ_BEFORE_RELEASE


def history_code(level, direction):
    """Code of the sine one sample before the one at level; a static sample takes the rising one's."""
    earlier = phase(level, direction or 1) - 2 * math.pi * sar.SINE_CYCLES / sar.SINE_SAMPLES
    return ideal_code(sar.SINE_CENTRE + sar.SINE_AMPLITUDE * math.sin(earlier))


def ideal_code(level):
    return min(max(int(round(level / rig.LSB)), 0), 2 ** sar.BITS - 1)


def phase_source(samples):
    """Phase of the source's sine over time: a straight line through each moving sample's phase at
    its sampling instant, held for a static one."""
    points = []
    for index, (level, direction) in enumerate(samples):
        centre = phase(level, direction or 1)
        rate = ANGULAR if direction else 0.0
        start = track_start(index) - JUMP_BEFORE
        end = track_end(index) + JUMP_AFTER
        for when in (start, end):
            points.append((when, centre + rate * (when - sampling_instant(index))))
    points.insert(0, (0.0, points[0][1]))
    return "pwl(" + " ".join(f"{time:.12g} {value:.12g}" for time, value in points) + ")"


def edges(vdd, levels, changes):
    """Control line that starts at levels[0] and takes each next level at the edge of its change."""
    points = [(0.0, levels[0])]
    for when, before, after in zip(changes, levels, levels[1:]):
        if after != before:
            points += [(when, before), (when + rig.EDGE, after)]
    return "pwl(" + " ".join(f"{time:.9g} {value:.9g}" for time, value in points) + ")"


def sources(vdd, samples):
    count = len(samples)
    lines = [f"Vdd vdd 0 {vdd}", "Vref vref_source 0 1.6", "Rref vref_source vref 50"]

    # The clock is held high. The comparator's reset then starts at the interlock, as in the
    # converter, and lasts past the read, and the next sample can start right after it. The
    # evaluation phases that this leaves out come after each read and cost half the run.
    lines.append(f"Vclk clk 0 {vdd}")

    # sampling lines high for one period
    changes, levels = [], [0.0]
    for index in range(count):
        changes += [track_start(index), track_end(index)]
        levels += [vdd, 0.0]
    for name in ("samp_top", "samp_bot"):
        lines.append(f"V{name} {name} 0 {edges(vdd, levels, changes)}")

    # The trial code is the level's own code rather than the controller's 512. It puts top
    # within an LSB of hold, where the converter decides, so the nonlinear top-plate
    # capacitance scales the moving and the static reading alike.
    codes, changes = [history_code(*samples[0])], []
    for index, (level, direction) in enumerate(samples):
        codes.append(ideal_code(level))
        changes.append(track_end(index))
        if index + 1 < count:
            codes.append(history_code(*samples[index + 1]))
            changes.append(read_instant(index) + READ_BEFORE_RELEASE)
    for bit in range(sar.BITS - 1, -1, -1):
        bits = [vdd * ((code >> bit) & 1) for code in codes]
        lines.append(f"Vcode{bit} code{bit} 0 {edges(vdd, bits, changes)}")

    lines += [f"Vtrim{bit} trim{bit} 0 {vdd * ((TRIM_MID >> bit) & 1)}" for bit in range(7, -1, -1)]
    lines.append("Vcal cal 0 0")

    # input through the source resistance
    lines.append(f"Vphase phase 0 {phase_source(samples)}")
    lines.append(f"Bsource vin_source 0 v = {sar.SINE_CENTRE} + {sar.SINE_AMPLITUDE!r} * sin(v(phase))")
    lines.append("Rin vin_source vin 1k")
    return "\n".join(lines)


def deck(run, samples):
    stop = read_instant(len(samples) - 1) + 10e-9
    saved = "v(xadc.top) v(xadc.hold)"
    return f"""* gurvtc front end on a moving input at {run.name}
{rig.includes(run)}

{sources(run.vdd, samples)}

Xadc vin vref clk {' '.join(rig.CONTROL)} cmp vdd 0 adc_core
.ic v(xadc.xcomparator.q)=0
{rig.OPTIONS}

.control
set num_threads=1
save {saved}
tran {STEP} {stop:.9g}
set wr_singlescale
set wr_vecnames
wrdata moving.txt {saved}
rusage time
.endc
.end
"""


def readings(data, count):
    """Top-to-hold difference of each sample just before its comparison's reset phase ends."""
    missing = [name for name in ("time", "xadc.top", "xadc.hold") if name not in data]
    if missing:
        raise rig.RunError("the moving-input table lacks " + ", ".join(missing))
    difference = data["xadc.top"] - data["xadc.hold"]
    if not np.all(np.isfinite(difference)):
        raise rig.RunError("the moving-input table holds values that are not finite")
    return np.array([rig.value_at(data["time"], difference, read_instant(index)) for index in range(count)])


def analyse(samples, values, gain):
    """Sampling delay of every moving sample from the readings, in seconds.

    The held difference falls by gain times the sampled input, so a sample taken a delay early
    on a slope reads gain x slope x delay above the static sample at its level.
    """
    values = np.asarray(values, dtype=float)
    if values.shape != (len(samples),) or not np.all(np.isfinite(values)):
        raise ValueError(f"{values.size} readings for {len(samples)} samples, or some not finite")
    gain = float(gain)
    if not gain > 0:
        raise ValueError(f"input gain must be positive, got {gain}")

    static = {level: value for (level, direction), value in zip(samples, values) if direction == 0}
    moving = [(level, direction, value) for (level, direction), value in zip(samples, values) if direction]
    keys = [(level, direction) for level, direction, _ in moving]
    if len(set(keys)) != len(keys):
        raise ValueError("a level and direction is sampled twice")
    for level in LEVELS:
        for direction in DIRECTIONS:
            if (level, direction) not in keys:
                raise ValueError(f"no {'rising' if direction > 0 else 'falling'} sample at {level} V")
        if level not in static:
            raise ValueError(f"no static sample at {level} V")

    # A constant offset of the moving readings would pass for a falling delay shorter than the
    # rising one by twice offset / (gain x slope), and the falling delay is shorter in fact. The
    # offset is therefore fitted with the constant delay as a check but left in the delays.
    errors = np.array([value - static[level] for level, _, value in moving])
    moved = np.array([gain * slope(level, direction) for level, direction, _ in moving])
    matrix = np.column_stack([np.ones_like(moved), moved])
    (offset, constant), *_ = np.linalg.lstsq(matrix, errors, rcond=None)
    delays = errors / moved

    found = {key: float(delay) for key, delay in zip(keys, delays)}
    return {
        "levels_v": list(LEVELS),
        "rising_s": [found[(level, 1)] for level in LEVELS],
        "falling_s": [found[(level, -1)] for level in LEVELS],
        "offset_v": float(offset),
        "constant_s": float(constant),
    }


def measure(run, gain):
    """Sampling delay table for the model, and its source line."""
    samples = plan()
    (run.folder / "moving.txt").unlink(missing_ok=True)
    rig.run(deck(run, samples), "moving", run.folder)
    values = readings(rig.read_table(run.folder / "moving.txt"), len(samples))
    try:
        found = analyse(samples, values, gain)
    except ValueError as error:
        raise rig.RunError(f"moving input: {error}") from None
    print(f"moving input: fitted offset {found['offset_v'] * 1e6:+.2f} uV, "
          f"constant delay {found['constant_s'] * 1e9:.3f} ns")
    table = {name: found[name] for name in ("levels_v", "rising_s", "falling_s")}
    return table
