# Core swing at the corners of the code and tuning range

import argparse
import sys
from pathlib import Path

from .tuning import frequency_and_swing
from .waveform import MeasureError, print_figures, read_table

POINTS = ((0, 200), (0, 1000), (7, 200), (7, 1000))
WINDOW_S = 5e-9


def figures(folder):
    found = {}
    for code, millivolt in POINTS:
        path = Path(folder) / f"swing_c{code}_v{millivolt}.txt"
        time, columns = read_table(path, ("vdiff",))
        try:
            frequency, swing = frequency_and_swing(time, columns["vdiff"], WINDOW_S)
        except MeasureError as error:
            raise MeasureError(f"{path.name}: {error}") from None
        found[f"c{code}_v{millivolt}_swing_v"] = swing
        found[f"c{code}_v{millivolt}_mhz"] = frequency / 1e6
    found["swing_v"] = min(found[f"c{code}_v{millivolt}_swing_v"] for code, millivolt in POINTS)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="smallest differential peak swing from the core swing bench")
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    try:
        found = figures(args.folder)
    except MeasureError as error:
        print(f"swing: error: {error}", file=sys.stderr)
        return 1
    print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
