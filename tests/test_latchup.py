# Substrate-tie reach of the drawn blocks

import klayout.db as db
import pytest

from mentank.measure import latchup
from mentank.measure.waveform import MeasureError


def write_gds(path, shapes, child_shapes=(), child_at=(0, 0)):
    """A GDS of boxes (layer, x1, y1, x2, y2 in um) in its top cell and in a child turned by 90 degrees."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    child = layout.create_cell("child")
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(*child_at))))
    for cell, boxes in ((top, shapes), (child, child_shapes)):
        for layer, x1, y1, x2, y2 in boxes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def nplus(x1, y1, x2, y2):
    return (latchup.ACTIV, x1, y1, x2, y2)


def tie(x1, y1, x2, y2):
    return [(latchup.ACTIV, x1, y1, x2, y2), (latchup.PSD, x1, y1, x2, y2)]


def test_long_diffusion_with_a_tie_at_one_end(tmp_path):
    # A shape that reaches a tie at one end still fails beyond 20 um along it
    found = latchup.measure(write_gds(tmp_path / "a.gds", [nplus(0, 0, 1, 30)] + tie(0, -1, 1, 0)))
    assert found["beyond_um2"] == pytest.approx(10.0, rel=1e-3)
    assert found["farthest_um"] == pytest.approx(30.0, abs=0.02)
    assert found["nplus_um2"] == pytest.approx(30.0, rel=1e-6)


def test_shape_within_reach(tmp_path):
    found = latchup.measure(write_gds(tmp_path / "a.gds", [nplus(0, 0, 1, 19)] + tie(0, -1, 1, 0)))
    assert found["beyond_um2"] == 0
    assert found["farthest_um"] == pytest.approx(19.0, abs=0.02)


def test_distance_is_euclidean(tmp_path):
    # 15 um off in x and in y is 21.2 um away, which a square grow would pass
    found = latchup.measure(write_gds(tmp_path / "a.gds", [nplus(16, 16, 17, 17)] + tie(0, 0, 1, 1)))
    assert found["beyond_um2"] == pytest.approx(1.0, rel=1e-3)
    assert found["farthest_um"] == pytest.approx(16 * 2 ** 0.5, abs=0.02)


def test_wells_hold_neither_nplus_nor_ties(tmp_path):
    # N+ in an n-well is a tap, and p+ in an n-well is no substrate tie
    shapes = [nplus(0, 0, 1, 1), (latchup.NWELL, 40, -5, 60, 5), nplus(45, 0, 46, 1)]
    shapes += tie(-2, 0, -1, 1) + tie(50, 0, 51, 1)
    found = latchup.measure(write_gds(tmp_path / "a.gds", shapes))
    assert found["beyond_um2"] == 0
    assert found["nplus_um2"] == pytest.approx(1.0, rel=1e-6)

    shapes = [nplus(30, 0, 31, 1), (latchup.NWELL, 40, -5, 60, 5)] + tie(-2, 0, -1, 1) + tie(45, 0, 46, 1)
    found = latchup.measure(write_gds(tmp_path / "b.gds", shapes))
    assert found["beyond_um2"] == pytest.approx(1.0, rel=1e-3)


def test_pwell_block_is_no_pwell(tmp_path):
    shapes = [nplus(30, 0, 31, 1), (latchup.PWELL_BLOCK, 25, -5, 35, 5)] + tie(0, 0, 1, 1)
    found = latchup.measure(write_gds(tmp_path / "a.gds", shapes))
    assert found["nplus_um2"] == 0
    assert found["beyond_um2"] == 0


@pytest.mark.parametrize("first, second", [((25, 26), (30, 31)), ((30, 31), (25, 26))])
def test_unequal_parts_in_both_orders(tmp_path, first, second):
    shapes = [nplus(first[0], 0, first[1], 1), nplus(second[0], 0, second[1], 1)] + tie(-1, 0, 0, 1)
    found = latchup.measure(write_gds(tmp_path / "a.gds", shapes))
    assert found["beyond_um2"] == pytest.approx(2.0, rel=1e-3)
    assert found["farthest_um"] == pytest.approx(31.0, abs=0.02)


def test_child_cells_are_flattened(tmp_path):
    # Turned and moved up by 25 um, the child's shape lies 25 to 26 um from the tie
    path = write_gds(tmp_path / "a.gds", tie(0, -1, 1, 0), child_shapes=[nplus(0, -1, 1, 0)], child_at=(0, 25))
    found = latchup.measure(path)
    assert found["beyond_um2"] == pytest.approx(1.0, rel=1e-3)
    assert found["farthest_um"] == pytest.approx(26.0, abs=0.02)
    assert found["nplus_um2"] == pytest.approx(1.0, rel=1e-6)


def test_no_tie_fails(tmp_path):
    with pytest.raises(MeasureError, match="no substrate tie"):
        latchup.measure(write_gds(tmp_path / "a.gds", [nplus(0, 0, 1, 1)]))


def test_missing_and_garbled_layouts_fail(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        latchup.measure(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(MeasureError):
        latchup.measure(garbled)
    with pytest.raises(MeasureError, match="no Activ"):
        latchup.measure(write_gds(tmp_path / "empty.gds", [(latchup.PSD, 0, 0, 1, 1)]))


def test_main_prints_each_block(tmp_path, capsys):
    write_gds(tmp_path / "near.gds", [nplus(0, 0, 1, 19)] + tie(0, -1, 1, 0))
    write_gds(tmp_path / "far.gds", [nplus(0, 0, 1, 30)] + tie(0, -1, 1, 0))
    assert latchup.main(["--layout", str(tmp_path), "near", "far"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["near_beyond_um2"]) == 0
    assert float(printed["far_beyond_um2"]) == pytest.approx(10.0, rel=1e-3)
    assert float(printed["far_farthest_um"]) == pytest.approx(30.0, abs=0.02)
    assert latchup.main(["--layout", str(tmp_path), "near", "none"]) == 1
