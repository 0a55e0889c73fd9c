# Core enable and power-down figures

import argparse
import os
import sys
from pathlib import Path

from .waveform import MeasureError, final_value, first_crossing, print_figures, read_table, running_mean, settle_time

FINAL_WINDOW_S = 10e-9
TAIL_BAND = 0.05
AVERAGE_S = 1e-9
AVERAGE_POINTS = 50
OFF_POINTS = ("core_off_c0_v200.txt", "core_off_c0_v1000.txt", "core_off_c7_v200.txt", "core_off_c7_v1000.txt")


def enable_figures(time, columns, vdd, kick_s):
    t_en = first_crossing(time, columns["tail_en"], vdd / 2, what="tail_en")
    if not time[0] < t_en < kick_s < time[-1] - FINAL_WINDOW_S:
        raise MeasureError("the kick must fall between enable and the final window")

    # Mirror gate against its final level
    after = time >= t_en
    final_gate = final_value(time[after], columns["gate"][after], FINAL_WINDOW_S)
    if final_gate <= 0:
        raise MeasureError("the final mirror gate voltage is not positive")
    t_gate = settle_time(time[after], columns["gate"][after], final_gate, TAIL_BAND)

    # Follow the tail current by the voltage across its series switch, which sits deep in triode
    # The extracted core renumbers its devices, so no device current can be probed. The
    # voltage is averaged over a few cycles, because it carries the oscillation's even harmonics,
    # and each mean is placed at the centre of its window.
    ends, tail = running_mean(time, columns["tail_sw"], AVERAGE_S, AVERAGE_POINTS)
    grid = ends - (AVERAGE_POINTS - 1) * AVERAGE_S / AVERAGE_POINTS / 2
    after = grid >= t_en
    final_tail = final_value(grid[after], tail[after], FINAL_WINDOW_S)
    if final_tail <= 0:
        raise MeasureError("the final tail switch voltage is not positive")
    t_settle = settle_time(grid[after], tail[after], final_tail, TAIL_BAND)
    before_kick = grid[after] <= kick_s
    if not before_kick.any():
        raise MeasureError("no averaged tail current before the kick")

    # Take the tail current from the core's own ground current
    return {
        "gate_settle_ns": (t_gate - t_en) * 1e9,
        "tail_settle_ns": (t_settle - t_en) * 1e9,
        "tail_at_kick_pct": 100 * tail[after][before_kick][-1] / final_tail,
        "tail_ma": final_value(time, columns["sink"], FINAL_WINDOW_S) * 1e3,
        "tail_switch_mv": final_tail * 1e3,
        "active_supply_ma": final_value(time, columns["supply"], FINAL_WINDOW_S) * 1e3,
    }


def off_current(folder):
    """Largest mean supply current over the last part of each power-down point."""
    worst = None
    for name in OFF_POINTS:
        time, columns = read_table(Path(folder) / name, ("supply",))
        current = final_value(time, columns["supply"], FINAL_WINDOW_S)
        worst = current if worst is None else max(worst, current)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="tail settling and power-down current from the core bench")
    parser.add_argument("folder")
    parser.add_argument("--kick-ns", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        time, columns = read_table(Path(args.folder) / "core_enable.txt", ("tail_en", "gate", "tail_sw", "supply", "sink"))
        found = enable_figures(time, columns, vdd, args.kick_ns * 1e-9)
        found["off_ua"] = off_current(args.folder) * 1e6
    except (MeasureError, KeyError, ValueError) as error:
        print(f"core: error: {error}", file=sys.stderr)
        return 1
    print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
