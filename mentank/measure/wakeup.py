# Wake-up figures

import argparse
import os
import sys
from pathlib import Path

from .waveform import (MeasureError, cycle_frequency, envelope, final_value, first_crossing, mean_over,
                       read_table, settle_time, value_at)

COLUMNS = ("vdiff", "en", "ready", "arm", "margin", "tail")
FINAL_WINDOW_S = 20e-9
AMPLITUDE_BAND = 0.10
FREQUENCY_BAND = 0.01
SWING_SHARE = 0.90
# The tail current carries a ripple at twice the tank frequency, so it is averaged over 1 ns.
TAIL_WINDOW_S = 1e-9
# The comparator decides first about 20 ns after det_arm rises; until then both detector
# outputs leave their reset together and the margin reads about zero.
FIRST_SAMPLE_S = 20e-9


def figures(time, columns, vdd, kick_s):
    half = vdd / 2
    t_en = first_crossing(time, columns["en"], half, what="en")
    t_ready = first_crossing(time, columns["ready"], half, after=t_en, what="ready")

    # Amplitude and frequency settling against their final values
    peak_times, peaks = envelope(time, columns["vdiff"])
    if len(peaks) < 8:
        raise MeasureError("the tank does not oscillate")
    final_swing = final_value(peak_times, peaks, FINAL_WINDOW_S)
    t_amplitude = settle_time(peak_times, peaks, final_swing, AMPLITUDE_BAND)
    cycle_times, frequency = cycle_frequency(time, columns["vdiff"])
    final_frequency = final_value(cycle_times, frequency, FINAL_WINDOW_S)
    t_frequency = settle_time(cycle_times, frequency, final_frequency, FREQUENCY_BAND)

    # Detector margins, at the first comparator decision and once the swing is at 90%
    t_arm = first_crossing(time, columns["arm"], half, after=t_en, what="det_arm")
    t_sample = t_arm + FIRST_SAMPLE_S
    reached = peak_times[peaks >= SWING_SHARE * final_swing]
    if not len(reached):
        raise MeasureError("the swing never reaches 90% of its final value")
    t_swing = max(reached[0], t_sample)

    # Tail current at the kick, against its final value
    final_tail = final_value(time, columns["tail"], FINAL_WINDOW_S)
    if final_tail <= 0:
        raise MeasureError("the final tail current is not positive")
    kick_start, kick_stop = kick_s - TAIL_WINDOW_S / 2, kick_s + TAIL_WINDOW_S / 2
    if kick_start < time[0] or kick_stop > time[-1]:
        raise MeasureError(f"the window around the kick at {kick_s:g} s lies outside the run")
    tail_at_kick = mean_over(time, columns["tail"], kick_start, kick_stop)
    return {
        "ready_ns": (t_ready - t_en) * 1e9,
        "ready_after_amplitude_ns": (t_ready - t_amplitude) * 1e9,
        "ready_after_frequency_ns": (t_ready - t_frequency) * 1e9,
        "amplitude_settled_ns": (t_amplitude - t_en) * 1e9,
        "frequency_settled_ns": (t_frequency - t_en) * 1e9,
        "final_swing_v": final_swing,
        "final_mhz": final_frequency / 1e6,
        "tail_ma": final_tail * 1e3,
        "tail_at_kick_pct": 100 * tail_at_kick / final_tail,
        "margin_first_sample_mv": 1e3 * value_at(time, columns["margin"], t_sample),
        "margin_swing_mv": 1e3 * value_at(time, columns["margin"], t_swing),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="wake-up figures from the wakeup bench's waveforms")
    parser.add_argument("folder")
    parser.add_argument("--kick-ns", type=float, required=True)
    parser.add_argument("--file", default="wakeup.txt")
    args = parser.parse_args(argv)
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        time, columns = read_table(Path(args.folder) / args.file, COLUMNS)
        found = figures(time, columns, vdd, args.kick_ns * 1e-9)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"wakeup: error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
