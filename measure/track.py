"""Offset held by the controller's tracking requests after a step that stands for a temperature change.

The front end of the offset bench (sampler switches, array load, comparator, interlock) runs the
start-up search in d_cosim with a series source of CENTRE - STEP/2 on the hold side. Right after
calibration the source steps to CENTRE + STEP/2, and a tracking request is raised in every slot
after that. The trim code after each tracking slot is read where cal_slot marks the slot. Each
code held over the last requests is then bisected with the trim fixed, and its residual is the
distance of the source's final value from that code's threshold.
"""
import math
import sys

import numpy as np

from measure import offset, rig

CAL_EDGES = offset.CAL_EDGES
SLOT = 11

# The largest change of the residual between 27 C and either end of the temperature range,
# over the mismatch seeds and processes of the drift record ("Offset drift over temperature"):
# 0.5625 mV, seed 2 at ff process from 27 to -40 C and seed 8 at tt from 27 to 85 C.
STEP = 0.6e-3

# Smallest trim step at each locked corner (trim_monotonic, signoff sim of the trim bench at
# commit 58d40bb); another corner takes the smallest. A side that moved the code is tested
# again, so the step's codes take one request each, then one request turns to the other
# side and the settled ones follow.
SMALLEST_STEP = {"tt": 0.3209e-3, "ss_cold": 0.3097e-3, "ff_hot": 0.3209e-3}
SETTLED = 4

# The tracking deck's largest step and device bypass. A step of 5 ns moves the firing skew by
# less than 10 ps (see rig.STEP). Bypass cut the device evaluation time by a third and moved a
# held code's threshold by about 0.03 mV at tt, a fifth of the half step that the votes
# decide. The held codes' residuals are bisected without either.
TRACK_STEP = 5e-9

# Centre of the step at each locked corner, about the nominal design's offset there, so that
# the code crosses the trim DAC's main carry (127 to 128). With the step centred on 0 V the
# code went from 125 to 127, 126 to 128 and 123 to 125 at tt, ss_cold and ff_hot (signoff sim
# of this bench at commit bd4e940). Another corner takes 0 V.
CENTRE = {"tt": 0.5e-3, "ss_cold": 0.3e-3, "ff_hot": 1.1e-3}

# requests rise this many cycles into each slot, so every one waits for the next boundary
REQUEST_CYCLE = 5

# bisection span about the source's final value and its steps: 31 uV
SPAN = (2e-3, 7)


def requests(corner):
    """Tracking requests that a corner needs to follow STEP and then hold for SETTLED requests."""
    step = SMALLEST_STEP.get(corner, min(SMALLEST_STEP.values()))
    return math.ceil(STEP / step) + 1 + SETTLED


def request_edges(count):
    """Clock edges at which a request rises: one in the first conversion slot and each tracking slot after it."""
    return [CAL_EDGES + SLOT * index + REQUEST_CYCLE for index in range(count)]


def levels(corner):
    """The series source before and after the step."""
    centre = CENTRE.get(corner, 0.0)
    return centre - STEP / 2, centre + STEP / 2


def sources(vdd, count, corner):
    """The series source's step and the request pulses, one clock period wide."""
    step_at = rig.edge_time(CAL_EDGES + 1) + 20e-9
    before, after = levels(corner)
    difference = (f"pwl(0 {before:.6g} {step_at:.9g} {before:.6g} "
                  f"{step_at + rig.EDGE:.9g} {after:.6g})")
    points = ["0 0"]
    for edge in request_edges(count):
        rise = rig.edge_time(edge) + 20e-9
        fall = rise + rig.PERIOD
        points += [f"{rise:.9g} 0", f"{rise + rig.EDGE:.9g} {vdd}",
                   f"{fall:.9g} {vdd}", f"{fall + rig.EDGE:.9g} 0"]
    return difference, f"Vrequest cal_req 0 pwl({' '.join(points)})"


def track_deck(run):
    count = requests(run.name)
    difference, request = sources(run.vdd, count, run.name)
    stop = rig.edge_time(CAL_EDGES + SLOT * (count + 1)) + 20e-9
    trims = " ".join(f"v(trim{i})" for i in range(7, -1, -1))
    saved = f"v(cal_done) v(cal_slot) v(busy) {trims}"
    return f"""* gurvtc trim tracking after a step at {run.name}
{offset.frontend(run, difference)}
{rig.reset_source(run.vdd)}
{request}
{rig.controller(run.vdd, request="cal_req")}

* The charge floor of the converter decks cuts a third of the iterations. It moves the sampled
* top-to-hold difference by about 0.01 mV, a tenth of the bisection's step here.
.option chgtol=5e-14 bypass=1

.control
set num_threads=1
save {saved}
tran {TRACK_STEP} {stop:.6g}
set wr_singlescale
set wr_vecnames
wrdata track.txt {saved}
rusage time
.endc
.end
"""


def tracked_codes(data, vdd):
    """Trim code at the end of the search, then in the cycle before each cal_slot pulse.

    The edge that marks a slot also sets the code that the next tracking slot tests, so the
    tracked code is read in the slot's last cycle, after the vote has kept or lowered it.
    """
    done = rig.crossings(data["time"], data["cal_done"], vdd / 2)
    if len(done) != 1:
        raise rig.RunError("cal_done never rose")
    marks = rig.crossings(data["time"], data["cal_slot"], vdd / 2)
    marks = marks[marks > done[0]]
    names = [f"trim{i}" for i in range(7, -1, -1)]
    return ([rig.word(data, names, done[0] + rig.PERIOD / 2, vdd)]
            + [rig.word(data, names, mark - rig.PERIOD / 2, vdd) for mark in marks])


def settled(codes, last=SETTLED):
    """Requests taken to converge, and the codes held over the last requests.

    codes[0] is the search's code and codes[n] the code after request n. The code has converged
    at the first request from which it stays among the codes of the last `last` requests, and
    those requests must all come after it.
    """
    if len(codes) < last + 2:
        raise rig.RunError(f"{len(codes) - 1} tracking slots marked, at least {last + 1} needed")
    held = set(codes[-last:])
    if max(held) - min(held) > 1:
        raise rig.RunError(f"the code still moved over the last {last} requests: {codes[-last:]}")
    start = len(codes) - last
    while codes[start - 1] in held:
        start -= 1
        if start == 0:
            raise rig.RunError("the code never left the search's code: the step did not reach the comparator")
    return start, sorted(held)


def worst(thresholds, final):
    """Largest distance of the source's final value from the held codes' thresholds."""
    if not thresholds:
        raise rig.RunError("no threshold to judge")
    return float(np.max(np.abs(final - np.asarray(thresholds))))


def main():
    run = rig.corner()
    rig.run(track_deck(run), "track", run.folder)
    codes = tracked_codes(rig.read_table(run.folder / "track.txt"), run.vdd)
    converged, held = settled(codes)

    final = levels(run.name)[1]
    loops = [(code, *SPAN, f"code{code}", final) for code in held]
    log = rig.run(offset.bisect_deck(run, loops), "bisect", run.folder)
    thresholds = [offset.residual(log, f"code{code}", SPAN[1]) for code in held]

    print(f"trim code after the search: {codes[0]}")
    print("trim code after each tracking request: " + " ".join(str(code) for code in codes[1:]))
    crossed = min(codes) <= offset.MID_CODE - 1 < offset.MID_CODE <= max(codes)
    print(f"main carry (127 to 128) crossed: {'yes' if crossed else 'no'}")
    for code, threshold in zip(held, thresholds):
        print(f"code {code}: residual {(final - threshold) * 1e3:+.4f} mV")
    print(f"requests_to_converge = {converged}")
    print(f"residual_mv = {worst(thresholds, final) * 1e3:.4g}")


if __name__ == "__main__":
    try:
        main()
    except rig.RunError as error:
        sys.exit(f"track: {error}")
