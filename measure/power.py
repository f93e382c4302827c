"""Power at 200 kS/s over two conversions after calibration.

The converter runs with the controller in d_cosim, and the supply and reference power is
averaged over two conversions. The controller's own power comes from its synthesised
sky130_fd_sc_hd netlist in transistors, driven by the clock and the cmp decisions that the
first run recorded. The replay reaches the end of calibration with a 40 ns clock, because
the controller is fully synchronous and its state depends only on the decisions it saw;
the two conversions are then replayed with the bench clock and the recorded cmp edges.
"""
import sys

import numpy as np

from measure import rig

CAL_EDGES = 82
WINDOW = 22
# The synthesised netlist is not buffered, and at 20 ns its first trim bit took 18 edges
# instead of 10 in transistors (the replay deck of the clean-clone sign-off of 684ea33, rerun
# by hand to 2.2 us)
FAST_PERIOD = 40e-9
LEAD = 10e-9
REPLAY_STEP = 20e-9

# The supply current does not follow a race decided by picoseconds, so the converter deck keeps
# the 10 ns step that the other converter decks refine to rig.STEP.
CONVERTER_STEP = 10e-9
LEVELS = (515, 259)
NETLIST = rig.ROOT / "build/synth/sar_ctrl.spice"


def vin_source():
    change = rig.edge_time(CAL_EDGES + WINDOW / 4)
    first, second = ((level + 0.5) * rig.LSB for level in LEVELS)
    return (f"Vin vin_source 0 pwl(0 {first:.9g} {change:.9g} {first:.9g} {change + 5e-9:.9g} {second:.9g})\n"
            "Rin vin_source vin 1k")


def converter_deck(run):
    stop = rig.edge_time(CAL_EDGES + WINDOW) + 20e-9
    start, end = (rig.edge_time(CAL_EDGES) - LEAD, rig.edge_time(CAL_EDGES + WINDOW) - LEAD)
    return f"""* gurvtc power at {run.name}
{rig.converter(run, vin_source())}
.control
set num_threads=1
save v(cmp) v(cal_done) v(vref) i(vdd) i(vref)
tran {CONVERTER_STEP} {stop:.6g}
meas tran supply_amps avg i(vdd) from={start:.9g} to={end:.9g}
let reference_power = v(vref) * i(vref)
meas tran reference_watts avg reference_power from={start:.9g} to={end:.9g}
echo supply_watts $&supply_amps {run.vdd}
echo reference_draw $&reference_watts
set wr_singlescale
set wr_vecnames
wrdata power.txt v(cmp) v(cal_done)
rusage all
.endc
.end
"""


def decisions(data, vdd):
    """cmp as the controller saw it at each rising edge, and its edges within the window."""
    time, cmp = data["time"], data["cmp"]
    seen = [rig.value_at(time, cmp, rig.edge_time(edge) - 2e-9) > vdd / 2
            for edge in range(1, CAL_EDGES + WINDOW + 1)]
    start, end = rig.edge_time(CAL_EDGES), rig.edge_time(CAL_EDGES + WINDOW)

    # each recorded edge is replayed as a 1 ns ramp rather than as every recorded sample,
    # which would put a breakpoint on each of them
    edges = sorted([(when, vdd) for when in rig.crossings(time, cmp, vdd / 2, True)]
                   + [(when, 0.0) for when in rig.crossings(time, cmp, vdd / 2, False)])
    points = [(0.0, vdd * (rig.value_at(time, cmp, start) > vdd / 2))]
    for when, after in edges:
        if start < when < end:
            points += [(when - start - rig.EDGE / 2, vdd - after), (when - start + rig.EDGE / 2, after)]
    return seen, np.array([when for when, _ in points]), np.array([level for _, level in points])


def replay_deck(run, seen, window_time, window_cmp):
    """Gate-level controller: 82 fast cycles to the end of calibration, then the recorded window."""
    vdd = run.vdd
    clock, stimulus = [(0.0, 0.0)], [(0.0, vdd * seen[0])]
    edge = lambda index: rig.FIRST_EDGE + index * FAST_PERIOD
    for index in range(1, CAL_EDGES + 1):
        rise = edge(index)
        clock += [(rise - rig.EDGE / 2, 0.0), (rise + rig.EDGE / 2, vdd),
                  (rise + FAST_PERIOD / 4 - rig.EDGE / 2, vdd), (rise + FAST_PERIOD / 4 + rig.EDGE / 2, 0.0)]
        if index < CAL_EDGES:
            level = vdd * seen[index]
            middle = rise + FAST_PERIOD / 2
            stimulus += [(middle, stimulus[-1][1]), (middle + rig.EDGE, level)]
    offset = edge(CAL_EDGES)
    for index in range(1, WINDOW + 1):
        rise = offset + index * rig.PERIOD
        clock += [(rise - rig.EDGE / 2, 0.0), (rise + rig.EDGE / 2, vdd),
                  (rise + rig.HIGH - rig.EDGE / 2, vdd), (rise + rig.HIGH + rig.EDGE / 2, 0.0)]
    stimulus += [(offset + t, v) for t, v in zip(window_time, window_cmp) if offset + t > stimulus[-1][0]]
    stop = offset + WINDOW * rig.PERIOD + 20e-9
    pwl = lambda points: " ".join(f"{t:.9g} {v:.6g}" for t, v in points)
    outputs = " ".join(rig.CONTROL + rig.STATUS)
    loads = "\n".join(f"Xload_{name} {name} 0 0 vdd_load vdd_load load_{name} sky130_fd_sc_hd__buf_1"
                      for name in rig.CONTROL + rig.STATUS)
    return f"""* gurvtc controller replay at {run.name}
.include {run.header}
.include {rig.kit_cells('', run.folder)}
.include {NETLIST}

Vctrl vdd_ctrl 0 {vdd}
Vload vdd_load 0 {vdd}
Vclk clk_source 0 pwl({pwl(clock)})
Rclk clk_source clk 50
Vreset rst_n 0 pwl(0 0 {rig.FIRST_EDGE - 5e-9} 0 {rig.FIRST_EDGE - 4e-9} {vdd})
Vcmp cmp 0 pwl({pwl(stimulus)})
Vcal_req cal_req 0 0
Xctrl clk rst_n cmp cal_req {outputs} vdd_ctrl 0 sar_ctrl
{loads}

* the replayed decisions are fixed, so the default tolerance serves the energy of the logic
.option reltol=1e-3 klu

.control
set num_threads=1
save i(vctrl) v(cal_done)
tran {REPLAY_STEP} {stop:.6g}
meas tran control_amps avg i(vctrl) from={offset - LEAD:.9g} to={offset + WINDOW * rig.PERIOD - LEAD:.9g}
meas tran done_at when v(cal_done)={vdd / 2} rise=1
echo control_watts $&control_amps {vdd}
echo control_done $&done_at {offset:.9g}
rusage all
.endc
.end
"""


def reading(log, key, count):
    for line in log.splitlines():
        words = line.split()
        if words[:1] == [key] and len(words) == count + 1:
            try:
                return [float(word) for word in words[1:]]
            except ValueError:
                break
    raise rig.RunError(f"no readable '{key}' line in the log")


def total(converter_log, replay_log):
    """Supply, reference and controller power in microwatts; sources deliver negative current."""
    amps, volts = reading(converter_log, "supply_watts", 2)
    supply = -amps * volts
    reference = -reading(converter_log, "reference_draw", 1)[0]
    control_amps, control_volts = reading(replay_log, "control_watts", 2)
    control = -control_amps * control_volts
    done, fast_end = reading(replay_log, "control_done", 2)
    if not fast_end - FAST_PERIOD < done <= fast_end + FAST_PERIOD:
        raise rig.RunError("the replayed controller did not finish calibration with the recorded decisions")
    parts = {"supply": supply * 1e6, "reference": reference * 1e6, "controller": control * 1e6}
    if min(parts.values()) <= 0:
        raise rig.RunError(f"a power reading is not positive: {parts}")
    return parts


def main():
    run = rig.corner()
    if not NETLIST.is_file():
        raise rig.RunError(f"{NETLIST} is missing: run make synth")
    converter_log = rig.run(converter_deck(run), "converter", run.folder)
    seen, window_time, window_cmp = decisions(rig.read_table(run.folder / "power.txt"), run.vdd)
    replay_log = rig.run(replay_deck(run, seen, window_time, window_cmp), "replay", run.folder)
    parts = total(converter_log, replay_log)
    for name, value in parts.items():
        print(f"{name} power {value:.4g} uW")
    print(f"total_uw = {sum(parts.values()):.4g}")


if __name__ == "__main__":
    try:
        main()
    except rig.RunError as error:
        sys.exit(f"power: {error}")
