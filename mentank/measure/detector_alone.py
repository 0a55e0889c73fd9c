# Detector swing margin on an ideal tank drive

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .waveform import MeasureError, print_figures, read_table

COLUMNS = ("v(arm)", "margin", "drive", "common")
SWING_V = 0.36
SWING_TOLERANCE_V = 0.01
# The filter's 8 ns settles well within 30 ns of arming, as on the macro's detector bench
SETTLE_S = 30e-9
MIN_WINDOW_S = 10e-9


def armed_window(time, arm, vdd):
    """(start, stop) of the one stretch where arm is high, cut at the end of the run."""
    high = arm > vdd / 2
    if high[0]:
        raise MeasureError("arm is high at the start of the run")
    rises = np.flatnonzero(~high[:-1] & high[1:]) + 1
    falls = np.flatnonzero(high[:-1] & ~high[1:]) + 1
    if len(rises) != 1 or len(falls) > 1:
        raise MeasureError(f"expected one armed window, found {len(rises)} rises and {len(falls)} falls")
    stop = time[falls[0]] if len(falls) else time[-1]
    return time[rises[0]], stop


def figures(time, columns, vdd):
    start, stop = armed_window(time, columns["v(arm)"], vdd)
    start += SETTLE_S
    if stop - start < MIN_WINDOW_S:
        raise MeasureError(f"only {1e9 * (stop - start):.1f} ns armed after settling")
    inside = (time >= start) & (time <= stop)

    # Check the drive, so that a bench at another swing fails
    peak = np.max(np.abs(columns["drive"][inside]))
    if abs(peak - SWING_V) > SWING_TOLERANCE_V:
        raise MeasureError(f"differential peak {peak:.4f} V, not {SWING_V} V")

    # Worst margin over every point once the filter has settled
    return {
        "swing_margin_mv": 1e3 * float(columns["margin"][inside].min()),
        "drive_peak_v": float(peak),
        "tank_cm_v": float(columns["common"][inside].mean()),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="detector swing margin from the detector_alone bench")
    parser.add_argument("folder")
    parser.add_argument("--file", default="detector_alone.txt")
    args = parser.parse_args(argv)
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        print(f"detector_alone: reading {args.file} at vdd = {vdd:g} V", file=sys.stderr)
        time, columns = read_table(Path(args.folder) / args.file, COLUMNS)
        found = figures(time, columns, vdd)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"detector_alone: error: {error}", file=sys.stderr)
        return 1
    print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
