# SPDX-License-Identifier: Apache-2.0
"""No cell is a copy of a kit cell (issue 8, item 3): KLayout XOR of diff, tap, poly, licon,
li1 and met1 against every same-width cell of sky130_fd_sc_hd and sky130_fd_sc_hdll at every
boundary-aligned placement. Damaged copies: a kit cell's own GDS inside a 5.44 um cell must be
flagged as equal, in any of the placements, and also when one of its contacts is removed."""
import pytest

from trapeza.library.cells import CELLS
from trapeza.library import kitxor

pytestmark = [pytest.mark.klayout, pytest.mark.magic]

KIT_INV = "sky130_fd_sc_hd__inv_1"
H = 5440


@pytest.fixture(scope="module")
def kit():
    cells = kitxor.kit_cells()
    # Both libraries were read, with their real (LEF) boundaries, not the overhanging bbox.
    libs = {c.lib for c in cells}
    assert libs == set(kitxor.KIT_LIBS)
    inv = next(c for c in cells if c.name == KIT_INV)
    assert inv.box == (0, 0, 1380, 2720)
    return cells


@pytest.mark.parametrize("name", list(CELLS))
def test_cell_is_no_kit_cell(name, views_cache, kit, record_property):
    gds = views_cache(name) / f"{name}.gds"
    m = kitxor.compare(gds, name, kit)
    record_property("kitxor", kitxor._fmt(m))
    print(f"{name}: {kitxor._fmt(m)}")
    assert m.candidates > 0 and m.kit is not None, f"{name}: no same-width kit cell compared"
    assert m.xor_um2 >= kitxor.THRESHOLD_UM2, (
        f"{name} equals kit cell {m.kit} ({m.orient}, dy {m.dy_um} um): "
        f"XOR {m.xor_um2:.3f} um2 {m.per_layer}")


def _kit_copy(tmp_path, trans, drop_licon=False):
    """A 5.44 um high test cell holding the kit's own inv_1 GDS (read from $PDK_ROOT),
    placed by the klayout.db transformation `trans`, flattened."""
    import klayout.db as db
    src = db.Layout()
    src.read(str(kitxor.kit_gds("sky130_fd_sc_hd")))
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("damaged_kit_copy")
    inv = ly.create_cell(KIT_INV)
    inv.copy_tree(src.cell(KIT_INV))
    top.insert(db.CellInstArray(inv.cell_index(), trans))
    top.flatten(True)
    top.shapes(ly.layer(*kitxor.BOUNDARY)).insert(db.Box(0, 0, 1380, H))
    if drop_licon:
        shapes = top.shapes(ly.layer(66, 44))
        first = next(iter(shapes.each()))
        shapes.erase(first)
    out = tmp_path / "damaged_kit_copy.gds"
    ly.write(str(out))
    return out


@pytest.mark.parametrize("trans,orient,dy", [
    (("R0", 0, 0), "R0", 0.0),
    (("M0", 0, 2720), "MX", 0.0),          # flipped about x, kept in the lower half
    (("R180", 1380, H), "R180", 2.72),     # rotated, top at our top
    (("M90", 1380, 2720), "MY", 2.72),     # flipped left-right, top at our top
])
def test_kit_cell_copy_is_flagged_equal(trans, orient, dy, kit, tmp_path):
    import klayout.db as db
    t = db.Trans(getattr(db.Trans, trans[0]), trans[1], trans[2])
    m = kitxor.compare(_kit_copy(tmp_path, t), "damaged_kit_copy", kit)
    assert m.kit == KIT_INV
    assert (m.orient, m.dy_um) == (orient, dy)
    assert m.xor_um2 == 0.0
    assert not m.ok


def test_near_copy_is_flagged(kit, tmp_path):
    """One licon of the kit inverter removed: still equal within the threshold, but not 0."""
    import klayout.db as db
    m = kitxor.compare(_kit_copy(tmp_path, db.Trans(0, 0), drop_licon=True),
                       "damaged_kit_copy", kit)
    assert m.kit == KIT_INV
    assert 0 < m.per_layer["licon"] < kitxor.THRESHOLD_UM2
    assert m.xor_um2 == m.per_layer["licon"]
    assert not m.ok
