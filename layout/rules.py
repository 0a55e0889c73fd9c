"""Latch-up tie distance and wide-line spacing on a drawn GDS."""

import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db

LU_B_UM = 20.0
RUN_UM = 1.0
# layer, wider than (um), run above (um), spacing below (um)
WIDE_SPACING = [
    ("Metal1", 0.3, RUN_UM, 0.22),
    ("Metal2", 0.39, RUN_UM, 0.24),
    ("Metal3", 0.39, RUN_UM, 0.24),
    ("Metal4", 0.39, RUN_UM, 0.24),
    ("Metal5", 0.39, RUN_UM, 0.24),
    ("Metal2", 10.0, 10.0, 0.6),
    ("Metal3", 10.0, 10.0, 0.6),
    ("Metal4", 10.0, 10.0, 0.6),
    ("Metal5", 10.0, 10.0, 0.6),
    ("TopMetal2", 5.0, 50.0, 5.0),
]
NAMES = ("Activ", "pSD", "NWell", "Cont", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2")


class RuleError(Exception):
    pass


def kit_layers(lyp):
    """GDS layer and datatype of each drawing layer, from the kit's KLayout layer properties."""
    try:
        text = Path(lyp).read_text()
    except OSError as error:
        raise RuleError(f"cannot read the layer properties: {error}") from None
    found = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>([^<]*)</name>", block)
        source = re.search(r"<source>(\d+)/(\d+)", block)
        if name and source and name.group(1).endswith(".drawing"):
            found[name.group(1)[: -len(".drawing")]] = (int(source.group(1)), int(source.group(2)))
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise RuleError(f"no drawing layer for {', '.join(missing)} in {lyp}")
    return found


def load(gds, layers):
    path = Path(gds)
    if not path.is_file() or path.stat().st_size == 0:
        raise RuleError(f"{gds} is missing or empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {gds}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{gds} has {len(tops)} top cells")
    top = tops[0]
    regions = {}
    for name in NAMES:
        index = layout.find_layer(*layers[name])
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged()
    if all(region.is_empty() for region in regions.values()):
        raise RuleError(f"{gds} holds nothing on the measured layers")
    return layout.dbu, regions


def lu_b(dbu, regions):
    """N+ areas outside an n-well that reach further than 20 um from every substrate tie."""
    outside = regions["Activ"] - regions["NWell"]
    nplus = outside - regions["pSD"]
    ties = (outside & regions["pSD"]).interacting(regions["Cont"])
    # Grow the ties by a disc, not a square, so that the 20 um also holds along diagonals
    radius = round(LU_B_UM / dbu)
    disc = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), 128)
    reach = ties.minkowski_sum(disc).merged()
    return (nplus - reach).count()


def wide_spacing(dbu, metal, wider, run, space):
    """Gaps narrower than space, with a parallel run above run, beside parts wider than wider."""
    half = round(wider / dbu / 2) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return 0
    pairs = metal.isolated_check(round(space / dbu), False, db.Metrics.Projection, None,
                                 round(run / dbu) + 1)
    gaps = pairs.polygons().sized(1)
    return gaps.interacting(wide).count()


def figures(gds, lyp):
    dbu, regions = load(gds, kit_layers(lyp))
    found = {"lu_b_violations": lu_b(dbu, regions)}
    total = 0
    for name, wider, run, space in WIDE_SPACING:
        count = wide_spacing(dbu, regions[name], wider, run, space)
        print(f"rules: {name} wider than {wider} um, run above {run} um, under {space} um: {count}", file=sys.stderr)
        total += count
    found["wide_space_violations"] = total
    return found


def main(argv=None):
    default_lyp = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--lyp", default=str(default_lyp))
    parser.add_argument("--strict", action="store_true", help="exit 2 when any rule is violated")
    args = parser.parse_args(argv)
    try:
        found = figures(args.gds, args.lyp)
    except RuleError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    if args.strict and any(found.values()):
        print(f"rules: {args.gds} violates LU.b or the wide-line spacing")
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
