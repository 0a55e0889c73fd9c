# Highest toggle frequency of the candidate divide-by-2 stages

import argparse
import os
import re
import sys
from pathlib import Path

from .clock import divide_error
from .waveform import MeasureError, print_figures, read_table

CELLS = ("dfrbp_1", "dfrbp_2", "latch_pair")
# Same bar as the clock_divider row
MAX_ERROR_PCT = 1.0
START_S = 1.5e-9
FILE_PATTERN = re.compile(r"toggle_f(\d+)\.txt$")


def point_errors(path, vdd):
    """Divide error of each cell at one input frequency, None where the output does not toggle."""
    wanted = ["clk_in"] + [f"q_{cell}" for cell in CELLS]
    time, columns = read_table(path, wanted)
    errors = {}
    for cell in CELLS:
        try:
            errors[cell] = divide_error(time, columns["clk_in"], columns[f"q_{cell}"], vdd, START_S)
        except MeasureError:
            errors[cell] = None
    return errors


def highest_toggle(points):
    """Highest input frequency of the unbroken run of dividing points from the lowest one up.

    points maps frequency in MHz to the divide error in percent (None for no toggling).
    Returns 0 when the lowest point already fails.
    """
    best = 0.0
    for mhz in sorted(points):
        error = points[mhz]
        if error is None or error > MAX_ERROR_PCT:
            break
        best = mhz
    return best


def figures(folder, vdd, log=sys.stderr):
    files = sorted(Path(folder).glob("toggle_f*.txt"))
    if len(files) < 2:
        raise MeasureError(f"{folder}: fewer than two toggle_f*.txt files")
    per_cell = {cell: {} for cell in CELLS}
    for path in files:
        match = FILE_PATTERN.search(path.name)
        if not match:
            raise MeasureError(f"{path.name}: no frequency in the name")
        mhz = float(match.group(1))
        for cell, error in point_errors(path, vdd).items():
            per_cell[cell][mhz] = error
            verdict = "no toggling" if error is None else f"divide error {error:.3g}%"
            print(f"divider_toggle: {cell} at {mhz:.0f} MHz: {verdict}", file=log)
    return {f"{cell}_max_mhz": highest_toggle(points) for cell, points in per_cell.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="highest toggle frequency of each divide-by-2 stage")
    parser.add_argument("folder")
    parser.add_argument("--vdd", type=float, help="supply; by default SIGNOFF_VDD")
    args = parser.parse_args(argv)
    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        found = figures(args.folder, vdd)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"divider_toggle: error: {error}", file=sys.stderr)
        return 1
    print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
