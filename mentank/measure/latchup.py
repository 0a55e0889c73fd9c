# Substrate-tie reach of the drawn blocks

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

from .waveform import MeasureError, print_figures

ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
REACH_UM = 20.0
# The disc is an inscribed polygon, so its reach falls short of the radius by at most 0.01%
# and the check errs on the strict side.
DISC_SIDES = 256
BLOCKS = ("osc_core", "buffer", "detector", "comparator")


def read_layers(path):
    """N+ Activ outside the wells and the substrate ties, flattened from the top cell."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasureError(f"{path} is not a readable layout: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MeasureError(f"{path} has {len(tops)} top cells, not one")

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        found = db.Region(tops[0].begin_shapes_rec(index))
        found.merge()
        return found

    activ = region(ACTIV)
    if activ.is_empty():
        raise MeasureError(f"{path} holds no Activ")
    wells = region(NWELL) + region(PWELL_BLOCK)
    outside = activ - wells
    psd = region(PSD)
    nplus = (outside - psd - region(NSD_BLOCK)).merged()
    ties = (outside & psd).merged()
    return nplus, ties, layout.dbu


def disc(radius, dbu):
    points = [db.Point(round(radius / dbu * math.cos(2 * math.pi * k / DISC_SIDES)),
                       round(radius / dbu * math.sin(2 * math.pi * k / DISC_SIDES)))
              for k in range(DISC_SIDES)]
    return db.Polygon(points)


def beyond(nplus, ties, dbu, reach):
    """The N+ Activ farther than reach (um) from every tie."""
    if ties.is_empty():
        return nplus.dup()
    covered = ties.minkowski_sum(disc(reach, dbu)).merged()
    return (nplus - covered).merged()


def farthest(nplus, ties, dbu, resolution=0.005):
    """Largest distance in um from any part of the N+ Activ to its nearest tie, to within resolution."""
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        raise MeasureError("there is no substrate tie")
    box = (nplus + ties).bbox()
    low, high = 0.0, math.hypot(box.width(), box.height()) * dbu
    while high - low > resolution:
        middle = (low + high) / 2
        if beyond(nplus, ties, dbu, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def measure(path):
    """Area in um2 beyond the reach, its farthest part in um and the N+ area, for one GDS."""
    nplus, ties, dbu = read_layers(path)
    outside = beyond(nplus, ties, dbu, REACH_UM)
    return {
        "beyond_um2": outside.area() * dbu * dbu,
        "farthest_um": farthest(nplus, ties, dbu),
        "nplus_um2": nplus.area() * dbu * dbu,
        "parts": [box.transformed(db.CplxTrans(dbu)) for box in (polygon.bbox() for polygon in outside.each())],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="N+ Activ outside the wells beyond 20 um of every substrate tie, by block")
    parser.add_argument("--layout", default="build/layout", help="folder of the blocks' GDS")
    parser.add_argument("blocks", nargs="*", default=list(BLOCKS))
    args = parser.parse_args(argv)

    figures = {}
    for block in args.blocks:
        print(f"latchup: reading {block}", file=sys.stderr)
        try:
            found = measure(Path(args.layout) / f"{block}.gds")
        except MeasureError as error:
            print(f"latchup: error: {block}: {error}", file=sys.stderr)
            return 1

        # List the parts out of reach in the log
        for part in found["parts"]:
            print(f"latchup: {block}: beyond {REACH_UM:g} um from every tie: {part}", file=sys.stderr)
        print(f"latchup: {block}: N+ Activ {found['nplus_um2']:.3f} um2, farthest part {found['farthest_um']:.3f} um"
              f" from a tie, {found['beyond_um2']:.3f} um2 beyond {REACH_UM:g} um", file=sys.stderr)
        figures[f"{block}_beyond_um2"] = found["beyond_um2"]
        figures[f"{block}_farthest_um"] = found["farthest_um"]
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
