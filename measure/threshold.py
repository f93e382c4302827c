"""Comparator threshold behind the front end at trim code 128, and the trim step, for the model.

Both come from the offset bench's held-code bisection: the series voltage between hold and inn
at which cmp changes, at code 128 and at code 192 (bit 6 added, so no cell turns off), each step
a sampling cycle with the controller's edge timing and one comparison.
"""
import sys

from measure import offset, rig

MID_CODE = 128
RAISED_CODE = 192

# 94 uV resolution over the untrimmed range
SPAN = 48e-3
STEPS = 10


def thresholds(series_mid, series_raised):
    """The model's terms: cmp is 1 when top - hold is below the threshold, and inn = hold + series.

    A comparison at balanced inputs keeps the trial bit when the series voltage exceeds the
    bisected point, so the threshold on top - hold is minus that point.
    """
    step = (series_raised - series_mid) / (RAISED_CODE - MID_CODE)
    if not step > 0:
        raise rig.RunError(f"the trim step is {step * 1e3:.4g} mV, not positive")
    return {"offset_v": -series_mid, "trim_step_v": step}


def measure(run):
    loops = [(MID_CODE, SPAN, STEPS, "mid"), (RAISED_CODE, SPAN, STEPS, "raised")]
    log = rig.run(offset.bisect_deck(run, loops), "threshold", run.folder)
    return thresholds(offset.residual(log, "mid", STEPS), offset.residual(log, "raised", STEPS))


def main():
    result = measure(rig.corner())
    print(f"offset_mv = {result['offset_v'] * 1e3:.4g}")
    print(f"trim_step_mv = {result['trim_step_v'] * 1e3:.4g}")


if __name__ == "__main__":
    try:
        main()
    except rig.RunError as error:
        sys.exit(f"threshold: {error}")
