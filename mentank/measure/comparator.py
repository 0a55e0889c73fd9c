# Comparator decision figures

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .waveform import MeasureError, crossings, print_figures, read_table, value_at

COLUMNS = ("v(clk)", "v(arm)", "v(det)", "v(diff)", "v(cm)")
# The latch passes the gated clock from the second clk fall after arm rises.
ENABLE_FALLS = 2
# A decision is judged only when both inputs have held for SETTLE_S before its clock rise,
# which is almost four time constants of the bench's 8 ns filter.
SETTLE_S = 30e-9
READ_S = 18e-9
DIFF_TOLERANCE = 0.02
CM_TOLERANCE_V = 1e-3
LEAST_DIFF_V = 1e-3
LEAST_EACH = 2
# The threshold ramp steps the input by 2 mV at each decision.
RAMP_STEP_V = (0.5e-3, 3e-3)
RAMP_LEAST = 5


class ThresholdOutOfRange(MeasureError):
    pass


def held(time, value, start, stop, tolerance):
    """True when value stays within tolerance of its value at stop, over start to stop."""
    inside = value[(time >= start) & (time <= stop)]
    final = value_at(time, value, stop)
    return bool(np.all(np.abs(inside - final) <= tolerance))


def decisions(time, columns, vdd):
    """(clock rise, input differential, det level read after it, judged) of every decision."""
    arm_rise = crossings(time, columns["v(arm)"], vdd / 2, rising=True)
    if len(arm_rise) == 0:
        raise MeasureError("arm never rises")
    armed = arm_rise[0]
    falls = crossings(time, columns["v(clk)"], vdd / 2, rising=False)
    falls = falls[falls > armed]
    if len(falls) < ENABLE_FALLS:
        raise MeasureError("the clock does not fall twice after arm")
    rises = crossings(time, columns["v(clk)"], vdd / 2, rising=True)
    rises = rises[(rises > falls[ENABLE_FALLS - 1]) & (rises + READ_S <= time[-1])]

    found = []
    for rise in rises:
        start = rise - SETTLE_S
        diff = value_at(time, columns["v(diff)"], rise)
        judged = (start >= time[0]
                  and held(time, columns["v(diff)"], start, rise, DIFF_TOLERANCE * abs(diff))
                  and held(time, columns["v(cm)"], start, rise, CM_TOLERANCE_V))
        if judged and abs(diff) < LEAST_DIFF_V:
            raise MeasureError(f"input differential {1e3 * diff:.3g} mV at {rise:g} s is too small to judge")
        found.append((rise, diff, value_at(time, columns["v(det)"], rise + READ_S), judged))
    return found


def ramp(found):
    """Longest run of consecutive decisions whose input rises by a small step each time."""
    best, run = [], found[:1]
    for previous, current in zip(found[:-1], found[1:]):
        step = current[1] - previous[1]
        if RAMP_STEP_V[0] <= step <= RAMP_STEP_V[1]:
            run.append(current)
        else:
            run = [current]
        if len(run) > len(best):
            best = list(run)
    if len(best) < RAMP_LEAST:
        raise MeasureError(f"no input ramp of {RAMP_LEAST} decisions")
    return best


def threshold(found, vdd):
    """Input differential midway between the last decision with det not high and the next one,
    from which det stays high to the end of the ramp."""
    steps = ramp(found)
    high = [det > 0.8 * vdd for _, _, det, _ in steps]
    if high[0]:
        raise ThresholdOutOfRange(f"det is high from the start of the ramp at {1e3 * steps[0][1]:.3g} mV")
    if not high[-1]:
        raise ThresholdOutOfRange(f"det is not high at the end of the ramp at {1e3 * steps[-1][1]:.3g} mV")
    last_low = max(index for index, value in enumerate(high) if not value)
    return (steps[last_low][1] + steps[last_low + 1][1]) / 2


def figures(time, columns, vdd):
    found = decisions(time, columns, vdd)
    judged = [entry for entry in found if entry[3]]
    positive = sum(1 for _, diff, _, _ in judged if diff > 0)
    negative = len(judged) - positive
    if positive < LEAST_EACH or negative < LEAST_EACH:
        raise MeasureError(f"{positive} judged decisions above and {negative} below, "
                           f"fewer than {LEAST_EACH} of each")

    # A det level between 20% and 80% of vdd counts as wrong
    wrong = 0
    for rise, diff, det, _ in judged:
        if diff > 0:
            right = det > 0.8 * vdd
        else:
            right = det < 0.2 * vdd
        if not right:
            wrong += 1
            print(f"comparator: wrong decision at {1e9 * rise:.1f} ns, input {1e3 * diff:+.1f} mV, "
                  f"det {det:.3f} V", file=sys.stderr)

    # A threshold beyond the ramp leaves threshold_mv out, which carries no row; the decisions
    # at the margin are still judged.
    try:
        level = 1e3 * threshold(found, vdd)
    except ThresholdOutOfRange as error:
        print(f"comparator: no threshold: {error}", file=sys.stderr)
        level = None
    return {"wrong_decisions": wrong, "decisions": len(judged), "threshold_mv": level}


def main(argv=None):
    parser = argparse.ArgumentParser(description="comparator figures from the comparator bench")
    parser.add_argument("folder")
    parser.add_argument("--file", default="comparator.txt")
    args = parser.parse_args(argv)
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        print(f"comparator: reading {args.file} at vdd = {vdd:g} V", file=sys.stderr)
        time, columns = read_table(Path(args.folder) / args.file, COLUMNS)
        found = figures(time, columns, vdd)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"comparator: error: {error}", file=sys.stderr)
        return 1
    print_figures({name: value for name, value in found.items() if value is not None})
    return 0


if __name__ == "__main__":
    sys.exit(main())
