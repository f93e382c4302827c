"""Shift of the comparator's threshold between the first and the last comparison of a conversion.

The converter core (sampler, capacitor DAC with its drivers, bias divider, comparator) runs one
sampling cycle and the ten comparisons of a conversion from sources at the controller's edge
timing, with the trial codes that the controller applies to a level. A series source between
hold and the comparator's second input is bisected for the point where one comparison's decision
changes, and the threshold on top minus that input is the top-to-hold difference read at the end
of that comparison's reset phase minus the bisected point. Comparison 10 is read in conversions
near both ends of the range, where the early bits take the top plate close to a rail, and
comparison 1 in a conversion at mid-scale. The trim code is held at 128.
"""
import re
import sys

import numpy as np

from measure import offset, rig

TRIM = 128
BITS = 10
LEVELS = (1008, 16)

# Series voltage at which comparison 1 flips, the centre of its window: the wide bisection
# (94 uV steps) of a signoff sim of this bench at each corner on the code before commit
# d79468c. Elsewhere, or outside the window, the wide bisection runs first.
CENTRE = {"tt": 0.70e-3, "ss_cold": 0.42e-3, "ff_hot": 1.58e-3}

# the top-to-hold difference is read this long before the reset phase ends
READ_BEFORE_RELEASE = 5e-9

# comparison 1 in 25 uV steps about its centre, comparison 10 likewise
FIRST = (0.8e-3, 6)
LAST = (0.4e-3, 5)

# comparison 1 without a centre: 94 uV steps over the untrimmed range
WIDE = (48e-3, 10)

# A measured shift may exceed the offset bench's table by one bisection step (25 uV), which
# the solver's rounding can decide between commits.
TABLE_TOLERANCE = 25e-6


def trial_codes(level):
    """Codes that the controller sets at each of the ten comparisons when it converts level."""
    codes = []
    for position in range(BITS - 1, -1, -1):
        kept = level >> (position + 1) << (position + 1)
        codes.append(kept | 1 << position)
    return codes


def sources(vdd, codes):
    """Sampling from edge 0 to edge 1, then trial code k from edge k, as the controller's bridges drive them."""
    rise, fall = rig.edge_time(0), rig.edge_time(1)
    switch = (f"pwl(0 0 {rise:.9g} 0 {rise + rig.EDGE:.9g} {vdd} "
              f"{fall:.9g} {vdd} {fall + rig.EDGE:.9g} 0)")
    lines = [f"Vsamp_top samp_top 0 {switch}", f"Vsamp_bot samp_bot 0 {switch}", "Vcal cal 0 0"]
    lines += [f"Vtrim{bit} trim{bit} 0 {vdd if (TRIM >> bit) & 1 else 0}" for bit in range(7, -1, -1)]
    for bit in range(BITS - 1, -1, -1):
        level = [vdd * ((code >> bit) & 1) for code in codes]
        points = [f"0 {level[0]}"]
        for comparison in range(1, len(codes)):
            if level[comparison] != level[comparison - 1]:
                when = rig.edge_time(comparison + 1)
                points += [f"{when:.9g} {level[comparison - 1]}", f"{when + rig.EDGE:.9g} {level[comparison]}"]
        lines.append(f"Vcode{bit} code{bit} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def core(run, vin, codes):
    """adc_core with the comparator's second input behind the series source vdiff.

    The charge floor of the converter decks (rig.OPTIONS) is left out: in a run of this deck at
    commit d79468c it moved comparison 1's flip by 0.5 mV at tt and by more than 0.8 mV at
    ff_hot, while the top-to-hold difference moved by 0.02 mV.
    """
    codes_in = " ".join(f"code{bit}" for bit in range(BITS - 1, -1, -1))
    trims_in = " ".join(f"trim{bit}" for bit in range(7, -1, -1))
    codes_out = " ".join(f"c{bit}" for bit in range(BITS - 1, -1, -1))
    trims_out = " ".join(f"t{bit}" for bit in range(7, -1, -1))
    bottoms = " ".join(f"bot{index}" for index in range(BITS, -1, -1))
    return f"""{rig.includes(run)}

Vdd vdd 0 {run.vdd}
Vref vref_source 0 1.6
Rref vref_source vref 50
Vin vin_source 0 {vin:.9g}
Rin vin_source vin 1k
{rig.clock_source(run.vdd)}
{sources(run.vdd, codes)}

Xinputs samp_top samp_bot {codes_in} {trims_in} cal
+ st sb {codes_out} {trims_out} cal_buf vdd 0 ctrl_inputs
Xclock clk top_sense clk_cmp vdd 0 comparator_clock
Xbias st vbias vdd 0 vbias
Xsampler vin vbias top hold {bottoms} st sb top_sense vdd 0 sampler
Xdac top {bottoms} {codes_out} sb vref vdd 0 cdac
Vdiff inn hold dc 0
Xcomparator top inn clk_cmp {trims_out} cal_buf cmp vdd 0 comparator
.ic v(xcomparator.q)=0
.option klu
"""


def instants(comparison):
    """End of the comparison's reset phase, its decision and the end of the run."""
    read = rig.edge_time(comparison) + rig.HIGH - READ_BEFORE_RELEASE
    return read, rig.edge_time(comparison + 1) - 10e-9, rig.edge_time(comparison + 1)


def bisect_deck(run, vin, codes, comparison, span, steps, name, centre):
    """Bisection of the series voltage at one comparison, each step a fresh sampling and conversion."""
    read, when, stop = instants(comparison)
    return f"""* gurvtc comparison {comparison} of a conversion at {run.name}
{core(run, vin, codes)}

.control
set num_threads=1
save v(cmp) v(top) v(hold)
set low = {centre - span:.6g}
set high = {centre + span:.6g}
repeat {steps}
  let middle = ($low + $high) / 2
  set value = $&middle
  alter vdiff dc = $value
  tran {rig.STEP} {stop:.6g}
  meas tran vote find v(cmp) at={when:.9g}
  let difference = v(top) - v(hold)
  meas tran reading find difference at={read:.9g}
  meas tran top_low min v(top) from={rig.edge_time(1):.9g}
  meas tran top_high max v(top) from={rig.edge_time(1):.9g}
  let fired = vote gt {run.vdd / 2}
  echo {name} $value $&fired
  echo {name}_read $&reading $&top_low $&top_high
  if fired
    set high = $value
  else
    set low = $value
  end
  destroy all
end
rusage time
.endc
.end
"""


def readings(log, name, steps):
    """Top-to-hold difference, lowest and highest top of each step, in volts."""
    records = re.findall(rf"(?m)^{name}_read\s+(\S+)\s+(\S+)\s+(\S+)\s*$", log)
    if len(records) != steps:
        raise rig.RunError(f"{len(records)} readings of {name} recorded, {steps} expected")
    try:
        values = np.array([[float(word) for word in record] for record in records])
    except ValueError:
        raise rig.RunError(f"unreadable reading of {name}") from None
    return values


def threshold(log, name, steps):
    """Threshold on top minus the comparator's second input, and the top plate's range."""
    flip = offset.residual(log, name, steps)
    values = readings(log, name, steps)
    return {"threshold": float(np.mean(values[:, 0])) - flip, "flip": flip,
            "reading": float(np.mean(values[:, 0])), "spread": float(np.ptp(values[:, 0])),
            "top_low": float(np.min(values[:, 1])), "top_high": float(np.max(values[:, 2]))}


def shifts(first, lasts):
    """Signed shift of each level's threshold at comparison 10 from comparison 1's, and the largest |shift|."""
    if not lasts:
        raise rig.RunError("no level to judge")
    signed = {level: value - first for level, value in lasts.items()}
    return signed, float(max(abs(value) for value in signed.values()))


def check_table(corner, measured, table=None, tolerance=TABLE_TOLERANCE):
    """The offset bench's shift for this corner must not under-report the measured one."""
    table = offset.SHIFT if table is None else table
    if corner not in table:
        raise rig.RunError(f"the offset bench has no shift for corner {corner}")
    if measured > table[corner] + tolerance:
        raise rig.RunError(f"measured shift {measured * 1e3:.4f} mV exceeds the offset bench's "
                           f"{table[corner] * 1e3:.4f} mV at {corner}")


def measure(run, vin, codes, comparison, window, name, centre):
    deck = bisect_deck(run, vin, codes, comparison, *window, name, centre)
    return rig.run(deck, name, run.folder)


def first_comparison(run):
    codes = trial_codes(512)
    vin = codes[0] * rig.LSB
    if run.name in CENTRE:
        try:
            return threshold(measure(run, vin, codes, 1, FIRST, "first", CENTRE[run.name]), "first", FIRST[1])
        except offset.OutsideSpan:
            pass
    wide = threshold(measure(run, vin, codes, 1, WIDE, "first_wide", 0.0), "first_wide", WIDE[1])
    return threshold(measure(run, vin, codes, 1, FIRST, "first_narrow", wide["flip"]), "first_narrow", FIRST[1])


def last_comparison(run, level, first):
    """Comparison 10 with vin at the level of its trial code, where top-to-hold ends about as at mid-scale.

    The window is first placed where comparison 1 flipped. A flip outside it is bisected again
    about the top-to-hold difference that the first run read, less comparison 1's threshold.
    """
    codes = trial_codes(level)
    vin = codes[-1] * rig.LSB
    name = f"level{level}"
    log = measure(run, vin, codes, BITS, LAST, name, first["flip"])
    try:
        return threshold(log, name, LAST[1])
    except offset.OutsideSpan:
        reading = float(np.mean(readings(log, name, LAST[1])[:, 0]))
    name = f"level{level}_centred"
    log = measure(run, vin, codes, BITS, LAST, name, reading - first["threshold"])
    return threshold(log, name, LAST[1])


def main():
    run = rig.corner()
    first = first_comparison(run)
    lasts = {level: last_comparison(run, level, first) for level in LEVELS}
    signed, largest = shifts(first["threshold"], {level: last["threshold"] for level, last in lasts.items()})

    print(f"threshold at comparison 1, mid-scale: {first['threshold'] * 1e3:+.4f} mV "
          f"(top-to-hold {first['reading'] * 1e3:+.4f} mV, series {first['flip'] * 1e3:+.4f} mV)")
    for level, last in lasts.items():
        print(f"threshold at comparison 10, level {level}: {last['threshold'] * 1e3:+.4f} mV "
              f"(top-to-hold {last['reading'] * 1e3:+.4f} mV, series {last['flip'] * 1e3:+.4f} mV, "
              f"top from {last['top_low']:.3f} to {last['top_high']:.3f} V)")
        print(f"shift_{level}_mv = {signed[level] * 1e3:.4g}")
    print(f"shift_mv = {largest * 1e3:.4g}")
    check_table(run.name, largest)


if __name__ == "__main__":
    try:
        main()
    except rig.RunError as error:
        sys.exit(f"shift: {error}")
