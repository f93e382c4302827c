"""Comparator offset before and after the controller's trim search, under the converter's own timing.

The comparator sits behind the sampler's top and hold switches with the capacitor array as
load, clocked through the same interlock as in the converter core. The controller runs its trim
search in d_cosim. With the trim code held, the residual at the first comparison of a conversion
is bisected with a differential voltage in series with the hold node, each step sampling anew
with the controller's edges. The trimmed figure adds the largest shift of the threshold between
the first and the tenth comparison of a conversion at the run's corner, which the shift bench
measures.
"""
import re
import sys

from measure import rig

CAL_EDGES = 82
FIRST_TRIM_EDGE = 2
VOTES = 9
MID_CODE = 128

# bisection spans and steps: 31 uV after trim, 94 uV before
TRIMMED = (2e-3, 7)
UNTRIMMED = (48e-3, 10)


# Largest |threshold shift| from comparison 1 to comparison 10 of a conversion on the nominal
# design, schematic front end and extracted comparator core, from shift_mv of the shift bench
# (signoff sim signoff/gurvtc.toml shift --corner CORNER). ss_cold 0.03981 mV and ff_hot
# 0.02433 mV are those of the clean-clone run of eaf6ac6, with the 300 kohm vbias keeper. tt
# keeps 0.04334 mV from the code of commit d9e9d4b, which had a 1.2 Mohm keeper, above the
# 0.04231 mV of that run. Both levels' shifts were negative at tt and ss_cold. The shift bench
# fails when it measures more than this.
SHIFT = {"tt": 0.04334e-3, "ss_cold": 0.03981e-3, "ff_hot": 0.02433e-3}


class OutsideSpan(rig.RunError):
    pass


def frontend(run, difference="dc 0"):
    """The comparator behind the sampler and the capacitor array, with a source between hold and inn.

    During calibration samp_bot stays low and the DAC holds code 512, so the array is placed
    here as its capacitors and its top-plate wire estimate, with the MSB plate on vref and the
    others on vss, and the DAC drivers, which would only hold those plates, are left out with the code lines' buffers.
    The sampler's bottom plates are separate nodes, so its bottom switches load vin as in the
    converter and move no plate.
    """
    bottoms = " ".join(f"bottom{index}" for index in range(10, -1, -1))
    return f"""{rig.includes(run)}

Vdd vdd 0 {run.vdd}
Vref vref_source 0 1.6
Rref vref_source vref 50
Vin vin_source 0 0.8
Rin vin_source vin 1k
{rig.clock_source(run.vdd)}

Xinputs samp_top samp_bot trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 cal
+ st sb t7 t6 t5 t4 t3 t2 t1 t0 cal_buf vdd 0 frontend_inputs
Xclock clk top_sense clk_cmp vdd 0 comparator_clock
Xbias st vbias vdd 0 vbias
Xsampler vin vbias top hold {bottoms} st sb top_sense vdd 0 sampler
Xmsb top vref sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2 mult=512 m=512
Xrest top 0 sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2 mult=513 m=513
Cwire top 0 50f
Vdiff inn hold {difference}
Xcomparator top inn clk_cmp t7 t6 t5 t4 t3 t2 t1 t0 cal_buf cmp vdd 0 comparator
.ic v(xcomparator.q)=0
.option klu
"""


def search_deck(run):
    stop = rig.edge_time(CAL_EDGES) + 20e-9
    trims = " ".join(f"v(trim{i})" for i in range(7, -1, -1))
    saved = f"v(cal_done) {trims} v(cmp)"
    return f"""* gurvtc trim search at {run.name}
{frontend(run)}
{rig.reset_source(run.vdd)}
{rig.controller(run.vdd)}

.control
set num_threads=1
save {saved}
tran {rig.STEP} {stop:.6g}
set wr_singlescale
set wr_vecnames
wrdata search.txt {saved}
rusage time
.endc
.end
"""


def held_sources(vdd):
    """One sampling cycle with the controller's edges, then one comparison; each bisection sets the trim."""
    lines = [f"Vtrim{index} trim{index} 0 0" for index in range(7, -1, -1)]
    for index in range(9, -1, -1):
        lines.append(f"Vcode{index} code{index} 0 {vdd if index == 9 else 0}")
    rise, fall = rig.edge_time(0), rig.edge_time(1)
    lines.append(f"Vsamp_top samp_top 0 pwl(0 0 {rise:.9g} 0 {rise + rig.EDGE:.9g} {vdd} "
                 f"{fall:.9g} {vdd} {fall + rig.EDGE:.9g} 0)")
    lines += ["Vsamp_bot samp_bot 0 0", "Vcal cal 0 0"]
    return "\n".join(lines)


def bisection(run, trim, span, steps, name, centre=0.0):
    """Control lines that bisect the series voltage for the point where cmp changes."""
    when = rig.edge_time(2) - 10e-9
    stop = rig.edge_time(2) + 20e-9
    held = "\n".join(f"alter vtrim{index} dc = {run.vdd if (trim >> index) & 1 else 0}"
                      for index in range(7, -1, -1))
    return f"""set low = {centre - span:.6g}
set high = {centre + span:.6g}
{held}
repeat {steps}
  let middle = ($low + $high) / 2
  set value = $&middle
  alter vdiff dc = $value
  tran {rig.STEP} {stop:.6g}
  meas tran vote find v(cmp) at={when:.9g}
  let fired = vote gt {run.vdd / 2}
  echo {name} $value $&fired
  if fired
    set high = $value
  else
    set low = $value
  end
  destroy all
end"""


def bisect_deck(run, loops):
    """loops: (trim, span, steps, name[, centre]) for each bisection, all in one ngspice session."""
    body = "\n".join(bisection(run, *loop) for loop in loops)
    return f"""* gurvtc offset bisection at {run.name}
{frontend(run)}
{held_sources(run.vdd)}

.control
set num_threads=1
save v(cmp)
{body}
rusage time
.endc
.end
"""


def residual(log, name, steps):
    """Offset from one bisection's record: where cmp turns from 1 to 0 as inn falls."""
    records = re.findall(rf"(?m)^{name}\s+(\S+)\s+(\S+)\s*$", log)
    if len(records) != steps:
        raise rig.RunError(f"{len(records)} steps of {name} recorded, {steps} expected")
    ones, zeros = [], []
    for value, fired in records:
        try:
            value, fired = float(value), float(fired)
        except ValueError:
            raise rig.RunError(f"unreadable bisection step: {value} {fired}") from None
        if fired not in (0, 1):
            raise rig.RunError(f"decision {fired} is neither 0 nor 1")
        (ones if fired else zeros).append(value)
    if not ones or not zeros:
        raise OutsideSpan(f"{name}: the comparator never changed its decision, offset outside the span")
    high, low = min(ones), max(zeros)
    if high <= low:
        raise rig.RunError(f"{name}: decisions are not monotonic in the series voltage")
    return (high + low) / 2


def trim_code(data, vdd):
    names = [f"trim{i}" for i in range(7, -1, -1)]
    done = rig.crossings(data["time"], data["cal_done"], vdd / 2)
    if len(done) != 1:
        raise rig.RunError("cal_done never rose")
    return rig.word(data, names, data["time"][-1], vdd)


def votes(data, vdd):
    """Comparisons that voted for keeping each trim bit, msb first, read just before each voting edge."""
    counts = []
    for position in range(8):
        first = FIRST_TRIM_EDGE + (VOTES + 1) * position + 2
        edges = range(first, first + VOTES)
        counts.append(sum(rig.value_at(data["time"], data["cmp"], rig.edge_time(edge) - 10e-9) > vdd / 2
                          for edge in edges))
    return counts


def worst(residual_first, corner, table=None):
    """|offset| over a conversion: the first comparison's residual moved the worse way by the corner's shift."""
    table = SHIFT if table is None else table
    if corner not in table:
        raise rig.RunError(f"no threshold shift recorded for corner {corner}")
    return abs(residual_first) + abs(table[corner])


def main():
    run = rig.corner()
    rig.run(search_deck(run), "search", run.folder)
    data = rig.read_table(run.folder / "search.txt")
    trim = trim_code(data, run.vdd)
    counts = votes(data, run.vdd)

    loops = [(trim, *TRIMMED, "trimmed"), (MID_CODE, *UNTRIMMED, "untrimmed")]
    log = rig.run(bisect_deck(run, loops), "bisect", run.folder)
    try:
        trimmed = residual(log, "trimmed", TRIMMED[1])
    except OutsideSpan:
        wide = [(trim, *UNTRIMMED, "trimmed_wide")]
        trimmed = residual(rig.run(bisect_deck(run, wide), "bisect_wide", run.folder),
                           "trimmed_wide", UNTRIMMED[1])
    untrimmed = residual(log, "untrimmed", UNTRIMMED[1])

    print(f"trim code after the search: {trim}")
    print("votes to keep each trim bit, bit 7 first: " + " ".join(f"{count}/{VOTES}" for count in counts))
    figure = worst(trimmed, run.name)
    print(f"residual at the first comparison: {trimmed * 1e3:+.4f} mV")
    print(f"threshold shift over a conversion at {run.name}: {SHIFT[run.name] * 1e3:.4f} mV")
    print(f"trimmed_mv = {figure * 1e3:.4g}")
    print(f"untrimmed_mv = {abs(untrimmed) * 1e3:.4g}")


if __name__ == "__main__":
    try:
        main()
    except rig.RunError as error:
        sys.exit(f"offset: {error}")
