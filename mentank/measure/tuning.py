# Tuning range figures

import argparse
import sys
from pathlib import Path

import numpy as np

from .waveform import MeasureError, crossings, envelope, read_table

CODES = range(8)
TUNE_MV = (200, 600, 1000)
WINDOW_S = 10e-9
MIN_CYCLES = 8
MIN_SWING_V = 0.01
DECAY_RATIO = 0.8


def point_name(code, millivolt):
    return f"tuning_c{code}_v{millivolt}.txt"


def frequency_and_swing(time, vdiff, window=WINDOW_S):
    """Frequency and smallest half-cycle peak of vdiff over the last window seconds."""
    keep = time >= time[-1] - window
    time, vdiff = time[keep], vdiff[keep]
    edges = crossings(time, vdiff, 0.0, rising=True)
    if len(edges) < MIN_CYCLES + 1:
        raise MeasureError(f"only {max(len(edges) - 1, 0)} cycles in the last {window * 1e9:g} ns")
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])

    # Reject a ringing tank that decays through the window
    _, peaks = envelope(time, vdiff)
    if len(peaks) < 2 * MIN_CYCLES:
        raise MeasureError("too few half-cycles for the swing")
    if peaks.max() < MIN_SWING_V:
        raise MeasureError(f"swing below {MIN_SWING_V * 1e3:g} mV")
    if peaks[-4:].mean() < DECAY_RATIO * peaks[:4].mean():
        raise MeasureError("the swing decays, the core does not sustain oscillation")
    return float(frequency), float(peaks.min())


def smallest_overlap(ranges):
    """Smallest overlap of adjacent codes' (low, high) ranges; negative for a gap."""
    if len(ranges) < 2:
        raise MeasureError("fewer than two codes")
    overlaps = []
    for (low_a, high_a), (low_b, high_b) in zip(ranges[:-1], ranges[1:]):
        overlaps.append(min(high_a, high_b) - max(low_a, low_b))
    return min(overlaps)


def figures(folder, window=WINDOW_S):
    folder = Path(folder)
    ranges, swings, found = [], [], {}
    for code in CODES:
        frequencies = []
        for millivolt in TUNE_MV:
            path = folder / point_name(code, millivolt)
            time, columns = read_table(path, ("vdiff",))
            try:
                frequency, swing = frequency_and_swing(time, columns["vdiff"], window)
            except MeasureError as error:
                raise MeasureError(f"{path.name}: {error}") from None
            frequencies.append(frequency)
            swings.append(swing)
        low, high = min(frequencies), max(frequencies)
        ranges.append((low, high))
        found[f"code{code}_low_mhz"] = low / 1e6
        found[f"code{code}_high_mhz"] = high / 1e6

    found["lowest_mhz"] = min(low for low, _ in ranges) / 1e6
    found["highest_mhz"] = max(high for _, high in ranges) / 1e6
    found["overlap_mhz"] = smallest_overlap(ranges) / 1e6
    found["swing_v"] = float(np.min(swings))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="tuning range and swing from the tuning bench's waveforms")
    parser.add_argument("folder")
    parser.add_argument("--window-ns", type=float, default=WINDOW_S * 1e9)
    args = parser.parse_args(argv)
    try:
        found = figures(args.folder, args.window_ns * 1e-9)
    except MeasureError as error:
        print(f"tuning: error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
