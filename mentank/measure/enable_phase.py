# Enable-phase figures

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .waveform import MeasureError, crossings, first_crossing, print_figures, read_table

# The synthesised state register is one-hot, with state_0 the IDLE bit.
STATE_BITS = tuple(f"xseq.state_{bit}" for bit in range(5))
COLUMNS = ("en", "det_arm", "div_run", "ready", "det") + STATE_BITS
CASES = 16
# The idle tank leaves the sequencer waiting in WAIT, so the last 5 ns must show det_arm
# high, div_run low and exactly one state bit high.
END_WINDOW_S = 5e-9


def judge(time, columns, vdd):
    """Enable-to-arm time of one case and the reasons it fails, if any."""
    half = vdd / 2
    t_en = first_crossing(time, columns["en"], half, what="en")
    reasons = []
    armed = crossings(time, columns["det_arm"], half)
    armed = armed[armed > t_en]
    arm_s = armed[0] - t_en if len(armed) else None
    if arm_s is None:
        reasons.append("det_arm never rises")
    if np.max(columns["ready"]) > half:
        reasons.append("ready rises")
    if np.max(columns["det"]) > half:
        reasons.append("det rises on the idle tank")
    end = time >= time[-1] - END_WINDOW_S
    if np.count_nonzero(end) < 2:
        raise MeasureError("too few points in the final window")
    if np.min(columns["det_arm"][end]) < half:
        reasons.append("det_arm low at the end (state left WAIT or all-zero)")
    if np.max(columns["div_run"][end]) > half:
        reasons.append("div_run high at the end")
    high_bits = sum((columns[bit][end] > half).astype(int) for bit in STATE_BITS)
    if np.any(high_bits == 0):
        reasons.append("state all-zero at the end")
    elif np.any(high_bits > 1):
        reasons.append("more than one state bit high at the end")
    return arm_s, reasons


def figures(folder, vdd, cases=CASES):
    failures = 0
    arm_times = []
    for case in range(cases):
        time, columns = read_table(Path(folder) / f"enable_phase_{case}.txt", COLUMNS)
        arm_s, reasons = judge(time, columns, vdd)
        if arm_s is not None:
            arm_times.append(arm_s)
        arm_text = f"{arm_s * 1e9:.2f} ns" if arm_s is not None else "never"
        verdict = "fails: " + ", ".join(reasons) if reasons else "passes"
        print(f"enable_phase: case {case}, det_arm after {arm_text}, {verdict}", file=sys.stderr)
        failures += bool(reasons)
    found = {"failures": failures, "cases": cases}
    if arm_times:
        found["arm_first_ns"] = min(arm_times) * 1e9
        found["arm_last_ns"] = max(arm_times) * 1e9
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="failures of the enable-phase bench's cases")
    parser.add_argument("folder")
    parser.add_argument("--cases", type=int, default=CASES)
    args = parser.parse_args(argv)
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        found = figures(args.folder, vdd, args.cases)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"enable_phase: error: {error}", file=sys.stderr)
        return 1
    print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
