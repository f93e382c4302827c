"""Comparator offset before and after the controller's trim search.

The comparator sits behind the sampler's top and hold switches with the capacitor array
as load. The controller runs its trim search in d_cosim; then, with the trim code held,
the residual is bisected with a differential voltage in series with the hold node.
"""
import re
import sys

from measure import rig

CAL_EDGES = 82
MID_CODE = 128
GROUP = 2

# bisection spans and steps: 16 uV resolution after trim, 31 uV before
TRIMMED = (4e-3, 9)
UNTRIMMED = (64e-3, 12)


class OutsideSpan(rig.RunError):
    pass


def frontend(run):
    """The comparator behind the sampler and the capacitor array, with a source between hold and inn.

    During calibration samp_bot stays low and the DAC holds code 512, so the array is placed
    here as its capacitors with the MSB plate on vref and the others on vss, and the DAC
    drivers, which would only hold those plates, are left out.
    """
    control = " ".join(rig.CONTROL)
    return f"""{rig.includes(run)}

Vdd vdd 0 {run.vdd}
Vref vref_source 0 1.6
Rref vref_source vref 50
Vin vin_source 0 0.8
Rin vin_source vin 1k
{rig.clock_source(run.vdd)}

Xinputs {control}
+ st sb c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 t7 t6 t5 t4 t3 t2 t1 t0 cal_buf vdd 0 ctrl_inputs
Xbuf_clk clk 0 0 vdd vdd clk_buf sky130_fd_sc_hd__clkbuf_2
Xbias st vbias vdd 0 vbias
Xsampler vin vbias top hold vref 0 0 0 0 0 0 0 0 0 0 st sb vdd 0 sampler
Xmsb top vref sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2 mult=512 m=512
Xrest top 0 sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2 mult=513 m=513
Vdiff inn hold dc 0
Xcomparator top inn clk_buf t7 t6 t5 t4 t3 t2 t1 t0 cal_buf cmp vdd 0 comparator
.ic v(xcomparator.q)=0
"""


def search_deck(run):
    stop = rig.edge_time(CAL_EDGES) + 50e-9
    trims = " ".join(f"v(trim{i})" for i in range(7, -1, -1))
    return f"""* gurvtc trim search at {run.name}
{frontend(run)}
{rig.reset_source(run.vdd)}
{rig.controller(run.vdd)}

.control
set num_threads=1
save v(cal_done) {trims}
tran {rig.STEP} {stop:.6g}
set wr_singlescale
set wr_vecnames
wrdata search.txt v(cal_done) {trims}
.endc
.end
"""


def held_sources(vdd, trim):
    """Calibration's sequence with the trim held: one sampling cycle, then comparisons."""
    lines = []
    for index in range(7, -1, -1):
        level = vdd if (trim >> index) & 1 else 0
        lines.append(f"Vtrim{index} trim{index} 0 {level}")
    for index in range(9, -1, -1):
        lines.append(f"Vcode{index} code{index} 0 {vdd if index == 9 else 0}")
    start = rig.FIRST_EDGE - rig.EDGE / 2
    lines.append(f"Vsamp_top samp_top 0 pulse(0 {vdd} {start} {rig.EDGE} {rig.EDGE} "
                 f"{rig.PERIOD - rig.EDGE} {GROUP * rig.PERIOD})")
    lines += ["Vsamp_bot samp_bot 0 0", "Vcal cal 0 0"]
    return "\n".join(lines)


def bisect_deck(run, trim, span, steps):
    """Bisect the series voltage for the point where cmp changes; each step samples anew."""
    stop = rig.edge_time(GROUP) + 20e-9
    reads = [rig.edge_time(edge) - 10e-9 for edge in range(2, GROUP + 1)]
    measures = "\n".join(f"  meas tran vote{index} find v(cmp) at={when:.9g}" for index, when in enumerate(reads))
    votes = " + ".join(f"(vote{index} gt {run.vdd / 2})" for index in range(len(reads)))
    return f"""* gurvtc residual offset at {run.name}, trim {trim}
{frontend(run)}
{held_sources(run.vdd, trim)}

.control
set num_threads=1
save v(cmp)
set low = {-span}
set high = {span}
repeat {steps}
  let middle = ($low + $high) / 2
  set value = $&middle
  alter vdiff dc = $value
  tran {rig.STEP} {stop:.6g}
{measures}
  let votes = {votes}
  echo bisect $value $&votes
  if votes gt {len(reads) / 2}
    set high = $value
  else
    set low = $value
  end
  destroy all
end
.endc
.end
"""


def residual(log, steps, comparisons=GROUP - 1):
    """Offset from the bisection's record: where cmp turns from 1 to 0 as inn falls."""
    records = re.findall(r"(?m)^bisect\s+(\S+)\s+(\S+)\s*$", log)
    if len(records) != steps:
        raise rig.RunError(f"{len(records)} bisection steps recorded, {steps} expected")
    ones, zeros = [], []
    for value, votes in records:
        try:
            value, votes = float(value), float(votes)
        except ValueError:
            raise rig.RunError(f"unreadable bisection step: {value} {votes}") from None
        if votes not in range(comparisons + 1):
            raise rig.RunError(f"vote count {votes} out of range")
        (ones if votes > comparisons / 2 else zeros).append(value)
    if not ones or not zeros:
        raise OutsideSpan("the comparator never changed its decision: offset outside the span")
    high, low = min(ones), max(zeros)
    if high <= low:
        raise rig.RunError("decisions are not monotonic in the series voltage")
    return (high + low) / 2


def trim_code(data, vdd):
    names = [f"trim{i}" for i in range(7, -1, -1)]
    done = rig.crossings(data["time"], data["cal_done"], vdd / 2)
    if len(done) != 1:
        raise rig.RunError("cal_done never rose")
    return rig.word(data, names, data["time"][-1], vdd)


def main():
    run = rig.corner()
    rig.run(search_deck(run), "search", run.folder)
    trim = trim_code(rig.read_table(run.folder / "search.txt"), run.vdd)
    try:
        trimmed = residual(rig.run(bisect_deck(run, trim, *TRIMMED), "trimmed", run.folder), TRIMMED[1])
    except OutsideSpan:
        trimmed = residual(rig.run(bisect_deck(run, trim, *UNTRIMMED), "trimmed_wide", run.folder),
                           UNTRIMMED[1])
    untrimmed = residual(rig.run(bisect_deck(run, MID_CODE, *UNTRIMMED), "untrimmed", run.folder), UNTRIMMED[1])
    print(f"trim code after the search: {trim}")
    print(f"trimmed_mv = {abs(trimmed) * 1e3:.4g}")
    print(f"untrimmed_mv = {abs(untrimmed) * 1e3:.4g}")


if __name__ == "__main__":
    try:
        main()
    except rig.RunError as error:
        sys.exit(f"offset: {error}")
