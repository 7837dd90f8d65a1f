import klayout.db as db

from gougeline.cells import tdc_comparator, tdc_line
from gougeline.layout import mode_decoder, phase_detector
from gougeline.layout import primitives as pr
from gougeline.layout import rows

STAGES = tdc_line.STAGES

# every net that the decoder drives, and the clock of the lines, leave a line towards the axis
SHARED = ([f"ctl{i}" for i in range(1, STAGES + 1)] + [f"sel{i}" for i in range(0, STAGES + 1)]
          + [f"selb{i}" for i in range(1, STAGES + 1)])
LINE_COLUMNS = tuple([("n", net, "down") for net in SHARED if not net.startswith("selb")]
                     + [("p", net, "down") for net in SHARED if net.startswith("selb")]
                     + [("n", "clk", "down"), ("p", "out", "up")])

# nm
GAP = 2000            # between the rings of neighbouring blocks
CLEAR = 600           # ring edge to the nearest channel track
RAIL = 600            # vdd rails on Metal2
RAIL_SPACE = 300
PITCH = rows.TRACK_PITCH


def line_groups(cell):
    """The stages in order from the input end, the dummy stage, then the multiplexer."""
    found = dict(cell.flat_groups())
    order = [(f"xs{i}", found.pop(f"xs{i}")) for i in range(1, STAGES + 1)]
    order += [("xdummy", found.pop("xdummy")), ("xmux", found.pop("xmux"))]
    if found:
        raise pr.LayoutError(f"tdc_line: instances {sorted(found)} have no place")
    return order


def line_parts(layout, sizing, kit):
    """One line with its dummy stage and multiplexer, with rings and without pins, in a
    cell of its own at the place of the p line, the body and the two rings."""
    line = tdc_line.build(sizing)
    half = layout.create_cell(line.name)
    # each tap runs to the multiplexer at the far end on one channel only
    taps = tuple(f"tap{i}" for i in range(1, STAGES + 1))
    body = rows.body(half, kit, line.name, line_groups(line), columns=LINE_COLUMNS, dummies=True, split=taps)
    n_ring, p_ring = rows.rings(half, kit, body)
    return half, body, n_ring, p_ring


def _box(trans, box):
    return box.transformed(trans)


def _metal3(cell, kit, x, y1, y2):
    bottom, top = sorted((y1, y2))
    pr.rect(cell, kit, "metal3", db.Box(x - rows.LINK // 2, bottom, x + rows.LINK // 2, top))


def _metal2(cell, kit, y, x1, x2, width=rows.TRACK):
    left, right = sorted((x1, x2))
    pad = rows.VIA // 2 + rows.VIA_END
    pr.rect(cell, kit, "metal2", db.Box(left - pad, y - width // 2, right + pad, y + width // 2))


def _drop(cell, kit, x, y_from, y_to):
    """A Metal3 column with a via2 at each end."""
    _metal3(cell, kit, x, y_from, y_to)
    rows._via2(cell, kit, x, y_from)
    rows._via2(cell, kit, x, y_to)


def _tie(cell, kit, x, y, y_to):
    """From a ring's Metal1 up to Metal3, and on along Metal3 to y_to."""
    pr.via_stack(cell, kit, db.Point(x, y), "metal1", "metal3")
    _metal3(cell, kit, x, y, y_to)


def _middle(box):
    return db.Point(rows._snap(box.center().x), rows._snap(box.center().y))


def draw(layout, sizing, kit):
    """Both lines mirrored about the axis, with the starving devices of each next to it, the
    decoder at the input end above the axis and the detector on the axis at the output end.
    The decoder's outputs and clk run in the channel on the axis, and every shared net
    crosses it in one Metal3 column from stage i of one line to stage i of the other."""
    cell = tdc_comparator.build(sizing)

    # blocks, each in a cell of its own for now
    half, body, line_n_ring, line_p_ring = line_parts(layout, sizing, kit)
    decoder, dec_body, dec_n_ring, dec_p_ring = mode_decoder.parts(layout, sizing, kit)
    detector, det_body, det_n_ring, det_p_ring = phase_detector.parts(layout, sizing, kit)

    # x: decoder, lines, detector from left to right
    x_line = 0
    x_dec = line_p_ring.outer.left - GAP - dec_p_ring.outer.right
    x_det = line_p_ring.outer.right + GAP - det_p_ring.outer.left
    x_gap = line_p_ring.outer.right + GAP // 2

    # the axis channel's tracks, from the columns that land on them
    # a line's port lands on the track of the net that the connectivity joins it to
    shared = SHARED + ["clk"]
    joined = {net: cell.instance("xlinep").pins[net] for net in shared}
    if any({net: cell.instance(f"xline{side}").pins[net] for net in shared} != joined for side in ("p", "n")):
        raise pr.LayoutError(f"{cell.name}: both lines must join their shared ports to the same nets")
    line_x = {joined[net]: body.columns[channel, net][0] + x_line for channel, net, _ in LINE_COLUMNS
              if net in joined}
    dec_x = {net: x + x_dec for (_, net), (x, _, _) in dec_body.columns.items()}
    axis = rows.Channel("axis")
    for net in SHARED + ["clk"]:
        xs = [line_x[net]] + ([dec_x[net]] if net in dec_x else []) + ([x_gap] if net == "clk" else [])
        axis.spans[net] = [min(xs), max(xs)]
    n_tracks, intervals = rows._pack(axis)
    height = (n_tracks - 1) * PITCH + 2 * CLEAR
    half_height = -(-height // 20) * 10

    # y: the p line and the decoder above the axis, the n line its mirror image below
    y_line = half_height - line_p_ring.outer.bottom
    y_dec = half_height - dec_p_ring.outer.bottom
    y_det = -rows._snap((det_p_ring.outer.top + det_p_ring.outer.bottom) // 2)
    placed = {"p": db.Trans(x_line, y_line), "n": db.Trans(db.Trans.M0, x_line, -y_line)}
    dec_trans = db.Trans(x_dec, y_dec)
    det_trans = db.Trans(x_det, y_det)

    top = layout.create_cell(cell.name)
    for trans in placed.values():
        top.insert(db.CellInstArray(half.cell_index(), trans))
    top.insert(db.CellInstArray(decoder.cell_index(), dec_trans))
    top.insert(db.CellInstArray(detector.cell_index(), det_trans))
    top.flatten(True)

    def track(trans, found, channel, net):
        return _box(trans, found.tracks[channel, net])

    def column(trans, found, channel, net):
        x, y, _ = found.columns[channel, net]
        point = trans * db.Point(x, y)
        return point.x, point.y

    # axis channel
    axis_y = {net: half_height - CLEAR - axis.tracks[net] * PITCH for net in axis.tracks}
    for net, (left, right) in intervals.items():
        pr.rect(top, kit, "metal2", db.Box(rows._snap(left), axis_y[net] - rows.TRACK // 2,
                                           -(-right // 5) * 5, axis_y[net] + rows.TRACK // 2))
    for channel, net, way in LINE_COLUMNS:
        if way != "down":
            continue
        x, y_p = column(placed["p"], body, channel, net)
        _, y_n = column(placed["n"], body, channel, net)
        _drop(top, kit, x, y_p, y_n)
        rows._via2(top, kit, x, axis_y[joined[net]])
    for (channel, net), _ in dec_body.columns.items():
        x, y = column(dec_trans, dec_body, channel, net)
        _drop(top, kit, x, y, axis_y[net])

    # top and bottom channels
    line_top = max(_box(placed["p"], line_p_ring.outer).top, _box(dec_trans, dec_p_ring.outer).top,
                   _box(det_trans, det_p_ring.outer).top)
    rail_offset = rows.TRACK // 2 + RAIL_SPACE + RAIL // 2
    y_linep = line_top + CLEAR
    y_vdd_top = y_linep + rail_offset
    y_linen, y_clk = -y_linep, -y_linep - PITCH
    y_vdd_bottom = y_clk - rail_offset

    # linep and linen into the detector
    for side, y_channel in (("p", y_linep), ("n", y_linen)):
        x_out, y_out = column(placed[side], body, "p", "out")
        x_in, y_in = column(det_trans, det_body, "p" if side == "p" else "n", f"in{side}")
        _drop(top, kit, x_out, y_out, y_channel)
        _drop(top, kit, x_in, y_in, y_channel)
        _metal2(top, kit, y_channel, x_out, x_in)

    # clk from the axis channel down the gap and into the detector
    x_clk, y_clk_det = column(det_trans, det_body, "n", "clk")
    _drop(top, kit, x_gap, axis_y["clk"], y_clk)
    _drop(top, kit, x_clk, y_clk_det, y_clk)
    _metal2(top, kit, y_clk, x_gap, x_clk)

    # vss: the lines' substrate rings joined across the axis at both ends, and Metal1
    # straps across the gaps to the decoder and the detector
    p_low = _box(placed["p"], line_p_ring.sides["bottom"])
    n_high = _box(placed["n"], line_p_ring.sides["bottom"])
    for side in ("left", "right"):
        x = _middle(_box(placed["p"], line_p_ring.sides[side])).x
        pr.via_stack(top, kit, db.Point(x, _middle(p_low).y), "metal1", "metal3")
        pr.via_stack(top, kit, db.Point(x, _middle(n_high).y), "metal1", "metal3")
        _metal3(top, kit, x, _middle(p_low).y, _middle(n_high).y)
    dec_ring = _box(dec_trans, dec_p_ring.outer)
    det_ring = _box(det_trans, det_p_ring.outer)
    p_ring_box = _box(placed["p"], line_p_ring.outer)
    n_ring_box = _box(placed["n"], line_p_ring.outer)
    band = line_p_ring.sides["left"].width()
    pr.rect(top, kit, "metal1", db.Box(dec_ring.right - band, p_ring_box.bottom,
                                       p_ring_box.left + band, p_ring_box.bottom + band))
    for ring_box in (p_ring_box, n_ring_box):
        low, high = max(det_ring.bottom, ring_box.bottom), min(det_ring.top, ring_box.top)
        if high - low < band + rows.TRACK:
            raise pr.LayoutError(f"{cell.name}: the detector's ring and a line's ring share no height for a strap")
        level = rows._snap((low + high) // 2, 10)
        pr.rect(top, kit, "metal1", db.Box(ring_box.right - band, level - rows.TRACK // 2,
                                           det_ring.left + band, level + rows.TRACK // 2))

    # vdd: rails above and below, joined at both ends so that both lines see the same
    # supply resistance, and each NWell ring tied to its rail. With the rails joined at one
    # end only, the n line's supply ran twice the comparator's length, and the droop as its
    # taps rose made it about 25 ps slower than the p line in mode 1.
    left_edge = dec_ring.left - GAP // 2
    x_spine = _box(det_trans, det_p_ring.outer).right + GAP // 2
    _metal2(top, kit, y_vdd_top, left_edge, x_spine, RAIL)
    _metal2(top, kit, y_vdd_bottom, left_edge, x_spine, RAIL)
    for x in (left_edge, x_spine):
        _drop(top, kit, x, y_vdd_top, y_vdd_bottom)
    ties = [(_box(placed["p"], line_n_ring.sides["top"]), "left", y_vdd_top),
            (_box(placed["p"], line_n_ring.sides["top"]), "right", y_vdd_top),
            (_box(placed["n"], line_n_ring.sides["top"]), "left", y_vdd_bottom),
            (_box(placed["n"], line_n_ring.sides["top"]), "right", y_vdd_bottom),
            (_box(dec_trans, dec_n_ring.sides["top"]), "left", y_vdd_top),
            (_box(det_trans, det_n_ring.sides["top"]), "right", y_vdd_top)]
    for side_box, end, rail in ties:
        x = side_box.left + 2 * band if end == "left" else side_box.right - 2 * band
        x = rows._snap(x)
        _tie(top, kit, x, _middle(side_box).y, rail)
        rows._via2(top, kit, x, rail)

    # pins
    def pin(name, box):
        middle = rows._snap(box.center().x)
        pr.pin(top, kit, name, "metal2", db.Box(middle - 200, box.bottom, middle + 200, box.top))

    for side, trans in placed.items():
        pin(f"vin{side}", track(trans, body, "n", "vin"))
        pin(f"line{side}", track(trans, body, "p", "out"))
        for i in range(1, STAGES + 1):
            pin(f"tap{side}{i}", track(trans, body, "n", f"tap{i}"))
        pin(f"out{side}", track(det_trans, det_body, "n", f"out{side}"))
    for bit in range(3):
        key = ("n", f"set{bit}") if ("n", f"set{bit}") in dec_body.tracks else ("p", f"set{bit}")
        pin(f"set{bit}", track(dec_trans, dec_body, *key))
    left, right = intervals["clk"]
    pin("clk", db.Box(left, axis_y["clk"] - rows.TRACK // 2, right, axis_y["clk"] + rows.TRACK // 2))
    # vdd enters halfway down the join at the input end, so that the supply reaches the rail
    # of each line through the same length of Metal3. On the top rail the n line's first
    # stage saw 18 ohm more than the p line's, and its tap rose about 1.6 ps later.
    y_feed = rows._snap((y_vdd_top + y_vdd_bottom) // 2, 10)
    pr.pin(top, kit, "vdd", "metal3", db.Box(left_edge - rows.LINK // 2, y_feed - 200,
                                             left_edge + rows.LINK // 2, y_feed + 200))
    pr.pin(top, kit, "vss", "metal1", p_low)
    return top
