# Divided clock figures

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .waveform import MeasureError, crossings, first_crossing, read_table

# The clock bench runs code 0 at 0.2 V at every corner, and code 4 at 0.6 V first at the typical
# supply only, where the centre frequency is specified.
TYPICAL_VDD = 1.2
CENTRE_FILE = "clock_centre.txt"
TOP_FILE = "clock_top.txt"


def default_files(vdd):
    if abs(vdd - TYPICAL_VDD) < 1e-6:
        return [CENTRE_FILE, TOP_FILE]
    return [TOP_FILE]


def output_edges(time, out, vdd, start):
    """Rising edges of the divided output through vdd/2 after start."""
    edges = crossings(time, out, vdd / 2, rising=True)
    edges = edges[edges > start]
    if len(edges) < 3:
        raise MeasureError(f"the divided output has {len(edges)} rising edges after {start:g} s, fewer than 3")
    return edges


def out_frequency(time, out, vdd, start):
    """Mean frequency of the divided output over its rising edges after start, in Hz."""
    edges = output_edges(time, out, vdd, start)
    return (len(edges) - 1) / (edges[-1] - edges[0])


def divide_error(time, vdiff, out, vdd, start):
    """Worst |T_out - two tank periods| / two tank periods over single output periods, in percent.

    The two tank periods are the tank cycle in which an output period begins and the one after it,
    from the rising zero crossings of the differential tank voltage.
    """
    edges = output_edges(time, out, vdd, start)
    tank = crossings(time, vdiff, 0.0, rising=True)
    if len(tank) < 3:
        raise MeasureError("the tank has fewer than three rising zero crossings")

    worst, counted = 0.0, 0
    for begin, end in zip(edges[:-1], edges[1:]):
        cycle = np.searchsorted(tank, begin, side="right") - 1
        if cycle < 0 or cycle + 2 >= len(tank):
            continue
        pair = tank[cycle + 2] - tank[cycle]
        worst = max(worst, abs((end - begin) - pair) / pair * 100)
        counted += 1
    if counted == 0:
        raise MeasureError("no output period lies within the tank's record")
    return worst


def file_figures(path, vdd, start_s, out_column):
    """Output frequency and divide error of one wrdata file; start_s None starts where ready rises."""
    wanted = ["vdiff", out_column] + (["ready"] if start_s is None else [])
    time, columns = read_table(path, wanted)
    start = first_crossing(time, columns["ready"], vdd / 2, what="ready") if start_s is None else start_s
    return (out_frequency(time, columns[out_column], vdd, start),
            divide_error(time, columns["vdiff"], columns[out_column], vdd, start))


def main(argv=None):
    parser = argparse.ArgumentParser(description="divided clock figures from wrdata files")
    parser.add_argument("folder")
    parser.add_argument("files", nargs="*", help="wrdata files; by default the clock bench's for the supply")
    parser.add_argument("--start-ns", type=float, help="window start; by default where ready rises")
    parser.add_argument("--out", default="clk_out", help="column of the divided output")
    parser.add_argument("--vdd", type=float, help="supply; by default SIGNOFF_VDD")
    args = parser.parse_args(argv)
    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        start = None if args.start_ns is None else args.start_ns * 1e-9
        names = args.files or default_files(vdd)
        found = []
        for name in names:
            print(f"clock: reading {name}", file=sys.stderr)
            found.append(file_figures(Path(args.folder) / name, vdd, start, args.out))
    except (MeasureError, KeyError, ValueError) as error:
        print(f"clock: error: {error}", file=sys.stderr)
        return 1
    frequency_name = "top_mhz" if names == [TOP_FILE] and not args.files else "out_mhz"
    print(f"{frequency_name} = {found[0][0] / 1e6:.6g}")
    print(f"divide_error_pct = {max(error for _, error in found):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
