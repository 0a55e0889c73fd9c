"""Add the resistor markers that Magic leaves out of its GDS."""

import sys

import klayout.db as db

EXTBLOCK = (111, 0)
NSD = (7, 0)


def main(gds_path, resistor_path):
    layout = db.Layout()
    layout.read(gds_path)
    top = layout.top_cell()
    extblock = top.shapes(layout.layer(*EXTBLOCK))
    nsd = top.shapes(layout.layer(*NSD))
    count = 0
    with open(resistor_path) as handle:
        for line in handle:
            if not line.strip():
                continue
            kind, x1, y1, x2, y2 = line.split()
            # grow the whole resistor by 0.18 um, as the kit's PCells do
            box = db.DBox(float(x1) - 0.18, float(y1) - 0.18, float(x2) + 0.18, float(y2) + 0.18)
            extblock.insert(box)
            if kind == "xres":
                nsd.insert(box)
            count += 1
    if count == 0:
        sys.exit(f"finish_gds: no resistors listed in {resistor_path}")
    layout.write(gds_path)
    print(f"finish_gds: marked {count} resistor segments in {gds_path}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
