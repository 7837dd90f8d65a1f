import klayout.db as db

from gougeline.cells import phase_detector
from gougeline.layout import primitives as pr
from gougeline.layout import rows

# nets of a half that leave its rows towards the axis
EXITS = (("n", "q"), ("n", "qo"), ("n", "clk"))
PORTS = ("in", "out")
# Metal3 columns kept free for wires from outside, in tdc_comparator
COLUMNS = (("p", "in", "up"), ("n", "in", "down"), ("n", "clk", "down"))

# nm from the axis: the inner and outer Metal3 columns of the cross-coupling
INNER = 250
OUTER = INNER + rows.LINK_PITCH
PAD = rows.VIA // 2 + rows.VIA_END


def groups(cell):
    """Output inverter, clk gate, filter and arbiter, so that the arbiter sits next to the axis."""
    found = dict(cell.flat_groups())
    order = [("xout", found.pop("xout")), ("xgate", found.pop("xgate")),
             ("filter", found.pop("mfp") + found.pop("mfn")), ("xarb", found.pop("xarb"))]
    if found:
        raise pr.LayoutError(f"detector_half: instances {sorted(found)} have no place")
    return order


def renamed(side, nets):
    """Half nets as the detector names them. Only the p half's clk keeps its name, so that
    the clk pin has one track to go on."""
    found = {}
    for net in nets:
        if net in PORTS:
            found[net] = f"{net}{side}"
        elif net == "clk" and side == "p":
            found[net] = net
        else:
            found[net] = f"xh{side}_{net}"
    return found


def _bar(cell, kit, layer, x1, y1, x2, y2, width):
    left, right = sorted((x1, x2))
    bottom, top = sorted((y1, y2))
    half = width // 2
    # a short piece grows about its middle to the metal's minimum area
    if layer == "metal2" and right - left < rows.MIN_TRACK:
        grow = -(-(rows.MIN_TRACK - (right - left)) // 10) * 5
        left, right = left - grow, right + grow
    if layer == "metal3" and top - bottom < rows.MIN_TRACK:
        grow = -(-(rows.MIN_TRACK - (top - bottom)) // 10) * 5
        bottom, top = bottom - grow, top + grow
    if layer == "metal2":
        pr.rect(cell, kit, layer, db.Box(left, bottom - half, right, top + half))
    else:
        pr.rect(cell, kit, layer, db.Box(left - half, bottom, right + half, top))


def _jog(cell, kit, start, column, across, column_far, finish, y_from, y_to):
    """A net from one half's track end at y_from to the other half's at y_to: Metal2 to
    column, Metal3 to the crossing height across, Metal2 to column_far, Metal3 down to y_to
    and Metal2 on to the track's end at finish."""
    _bar(cell, kit, "metal2", start, y_from, column, y_from, rows.TRACK)
    rows._via2(cell, kit, column, y_from)
    _bar(cell, kit, "metal3", column, y_from, column, across, rows.LINK)
    rows._via2(cell, kit, column, across)
    _bar(cell, kit, "metal2", column, across, column_far, across, rows.TRACK)
    rows._via2(cell, kit, column_far, across)
    _bar(cell, kit, "metal3", column_far, across, column_far, y_to, rows.LINK)
    rows._via2(cell, kit, column_far, y_to)
    _bar(cell, kit, "metal2", column_far, y_to, finish, y_to, rows.TRACK)


def parts(layout, sizing, kit):
    """The detector without pins, its body in its own coordinates and its two rings.

    The p half is drawn once, and the n half as its mirror image about a vertical axis at
    the arbiter's side. The cross-coupled nets swap sides in the gap between the halves,
    each on one Metal2 jog and two Metal3 columns, so both carry the same wiring."""
    cell = phase_detector.build(sizing)
    half = cell.instance("xhp").cell
    scratch = layout.create_cell(half.name)
    body = rows.body(scratch, kit, half.name, groups(half), exits=EXITS, columns=COLUMNS)

    ends = {body.tracks[key].right for key in EXITS}
    if len(ends) != 1:
        raise pr.LayoutError(f"{half.name}: the exit tracks end at {sorted(ends)}")
    end = ends.pop()
    # the outer column's Metal2 pads keep a track space from the halves' own tracks
    axis = -(-(end + rows.TRACK_SPACE + PAD + OUTER) // 5) * 5

    top = layout.create_cell(cell.name)
    placed = {"p": db.Trans(0, 0), "n": db.Trans(db.Trans.M90, 2 * axis, 0)}
    for trans in placed.values():
        top.insert(db.CellInstArray(scratch.cell_index(), trans))
    top.flatten(True)

    nets = {net for _, net in body.tracks}
    bodies = {side: body.transformed(trans, renamed(side, nets)) for side, trans in placed.items()}
    joined = bodies["p"].merged(bodies["n"], cell.name)

    # the crossing runs at the heights of two tracks that stop short of the gap, chosen
    # so that both nets get the same length of Metal3, and as little as can be
    y = {net: body.tracks["n", net].center().y for net in ("q", "qo", "clk")}
    taken = set(y.values()) | {body.supplies["n", "vss"].center().y}
    free = [height for height in body.ys["n"] if height not in taken]

    def riser(height):
        return abs(y["q"] - height) + abs(height - y["qo"])

    pairs = [(abs(riser(first) - riser(second)), riser(first) + riser(second), first, second)
             for first in free for second in free if first < second]
    if not pairs:
        raise pr.LayoutError(f"{half.name}: channel n has no two tracks free for the crossing")
    _, _, cross_p, cross_n = min(pairs)
    mirror = 2 * axis - end

    _bar(top, kit, "metal2", end, y["clk"], mirror, y["clk"], rows.TRACK)
    # qp to the n half's qo, and qn to the p half's qo
    _jog(top, kit, end, axis - INNER, cross_p, axis + OUTER, mirror, y["q"], y["qo"])
    _jog(top, kit, mirror, axis + INNER, cross_n, axis - OUTER, end, y["q"], y["qo"])

    n_ring, p_ring = rows.rings(top, kit, joined)
    return top, joined, n_ring, p_ring


def draw(layout, sizing, kit):
    top, joined, n_ring, p_ring = parts(layout, sizing, kit)
    rows.pins(top, kit, top.name, phase_detector.ports(), joined, n_ring, p_ring)
    return top
