import klayout.db as db
import pytest

from gougeline.kit import GridError, KitError
from gougeline.layout import primitives


def region(cell, layer):
    return db.Region(cell.shapes(cell.layout().layer(*layer)))


# mos transistors

@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("ng, w, l", [(1, 1.0, 0.13), (2, 1.6, 0.5), (3, 2.4, 1.0)])
def test_drawn_gate_matches_request(layout, kit, kind, ng, w, l):
    cell = layout.create_cell("top")
    device = primitives.mos(cell, kit, kind, w, l, ng)

    channels = (region(cell, kit.layer("gatpoly")) & region(cell, kit.layer("activ"))).merged()
    pieces = sorted(channels.each(), key=lambda piece: piece.bbox().left)
    assert len(pieces) == ng == device.size.ng
    for piece in pieces:
        assert piece.is_box()
        assert piece.bbox().height() * kit.dbu == pytest.approx(w / ng, abs=1e-9)
        assert piece.bbox().width() * kit.dbu == pytest.approx(l, abs=1e-9)


@pytest.mark.parametrize("w, ng", [(1.0025, 1), (1.0, 3)])
def test_width_off_grid_is_refused(layout, kit, w, ng):
    with pytest.raises(GridError, match="5 nm grid"):
        primitives.mos(layout.create_cell("top"), kit, "nmos", w, 0.13, ng)


def test_length_under_minimum_is_refused(layout, kit):
    with pytest.raises(primitives.LayoutError, match="Gat.a"):
        primitives.mos(layout.create_cell("top"), kit, "nmos", 1.0, 0.12)


# guard rings

@pytest.mark.parametrize("kind", ["p", "n"])
def test_guard_ring_is_closed(layout, kit, kind):
    cell = layout.create_cell("top")
    primitives.guard_ring(cell, kit, kind, db.Box(0, 0, 6000, 4000))

    for layer in ("activ", "metal1"):
        ring = region(cell, kit.layer(layer)).merged()
        assert ring.count() == 1, layer
        assert next(ring.each()).holes() == 1, layer


# vias

def test_via_stack_metal1_to_metal3(layout, kit):
    cell = layout.create_cell("top")
    pads = primitives.via_stack(cell, kit, db.Point(0, 0), "metal1", "metal3")

    via1 = region(cell, kit.layer("via1"))
    via2 = region(cell, kit.layer("via2"))
    assert via1.count() == 1 and via2.count() == 1
    assert region(cell, kit.layer("cont")).is_empty()

    enclosures = [("metal1", via1, "V1.c1"), ("metal2", via1, "M2.c1"),
                  ("metal2", via2, "V2.c1"), ("metal3", via2, "M3.c1")]
    for metal, cut, rule in enclosures:
        margin = kit.nm(rule)
        assert (cut.sized(margin) - db.Region(pads[metal])).is_empty(), (metal, rule)
        assert (db.Region(pads[metal]) - region(cell, kit.layer(metal))).is_empty(), metal


# pins

@pytest.mark.parametrize("metal, number", [("metal1", 8), ("metal2", 10), ("metal3", 30)])
def test_pin_shapes_and_label(layout, kit, metal, number):
    cell = layout.create_cell("top")
    box = db.Box(0, 0, 400, 400)
    primitives.pin(cell, kit, "vin", metal, box)

    assert [shape.box for shape in cell.shapes(layout.layer(number, 0)).each()] == [box]
    assert [shape.box for shape in cell.shapes(layout.layer(number, 2)).each()] == [box]
    labels = [shape.text for shape in cell.shapes(layout.layer(number, 25)).each()]
    assert [label.string for label in labels] == ["vin"]
    assert box.contains(labels[0].trans.disp.to_p())


def test_pin_outside_top_cell_is_refused(layout, kit):
    top = layout.create_cell("top")
    child = layout.create_cell("child")
    top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    with pytest.raises(primitives.LayoutError, match="top cell"):
        primitives.pin(child, kit, "vin", "metal1", db.Box(0, 0, 400, 400))
    assert child.shapes(layout.layer(8, 2)).is_empty()


def test_pin_on_unknown_metal_is_refused(layout, kit):
    with pytest.raises(KitError, match="metal9"):
        primitives.pin(layout.create_cell("top"), kit, "vin", "metal9", db.Box(0, 0, 400, 400))
