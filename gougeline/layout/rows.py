"""Cells drawn as one nmos row and one pmos row, wired from their flat connectivity.

Every device terminal leaves its row on Metal1 towards the middle of the cell: nmos
gates are contacted below their Activ and pmos gates above it, so that the source and
drain strips can run straight into the routing channel. Each net gets a Metal2 track in
the channel beside each row that it touches (channel n above the nmos row, channel p
below the pmos row), and a Metal3 link joins its two tracks. The pmos row and channel p
sit inside an NWell tie ring, and a substrate tie ring surrounds the cell. vss reaches
its ring on a track of channel n, vdd its ring on a track of channel p.
"""

from dataclasses import dataclass, field

import klayout.db as db

from gougeline.connectivity import SUPPLIES
from gougeline.layout import primitives as pr

# nm
RISER = 160
TRACK = 200
LINK = 200
TRACK_PITCH = 420
LINK_PITCH = 420
GATE_REACH = 400   # gate riser centre beyond the last strip centre
DEVICE_GAP = 300   # gate riser centre to the next device's Activ
GROUP_GAP = 400
CHANNEL_CLEAR = 400  # row metal to the first track
RING_MARGIN = 500
VIA = 190
VIA_SIDE = 10      # Metal1 enclosure of Via1 across a riser
VIA_END = 50       # endcap enclosures
TRACK_SPACE = 210
MIN_TRACK = 760    # Metal2 and Metal3 pieces long enough for their minimum area
SPLIT_GAP = 5000   # channel-p terminals of a split net this far apart get tracks of their own
PIECE = "~"


@dataclass
class Terminal:
    net: str
    x: int
    y: int          # where the Metal1 leaves the device
    device: str


@dataclass
class Channel:
    name: str
    terminals: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)   # net -> track index
    spans: dict = field(default_factory=dict)    # net -> [left, right] of via centres
    ys: list = field(default_factory=list)


def _draw_device(cell, kit, device, x, y):
    gate = "bottom" if device.kind == "nmos" else "top"
    return pr.mos(cell, kit, device.kind, device.w, device.l, device.ng,
                  origin=(x, y), gate=gate, well=False)


def _check(cell_name, devices):
    for device in devices:
        want = "vss" if device.kind == "nmos" else "vdd"
        if device.bulk != want:
            raise pr.LayoutError(f"{cell_name}: {device.name} has its bulk on {device.bulk}; "
                                 f"the row generator ties every {device.kind} bulk to {want}")
        if device.gate in SUPPLIES:
            raise pr.LayoutError(f"{cell_name}: {device.name} has its gate on {device.gate}, "
                                 f"which the row generator does not route")
        wrong = "vdd" if device.kind == "nmos" else "vss"
        for net in (device.drain, device.source):
            if net == wrong:
                raise pr.LayoutError(f"{cell_name}: {device.name} has a diffusion on {wrong}, "
                                     f"which the row generator does not route from the {device.kind} row")


def _place(kit, groups):
    """x of every device's Activ, group by group, nmos and pmos from the same left edge,
    and each device drawn there at a trial height of zero."""
    scratch = db.Layout()
    scratch.dbu = kit.dbu
    board = scratch.create_cell("scratch")
    places, trial = {}, {}
    x = 0
    for _, devices in groups:
        right = x
        for kind in ("nmos", "pmos"):
            cursor = x
            for device in devices:
                if device.kind != kind:
                    continue
                drawn = _draw_device(board, kit, device, cursor, 0)
                places[device.name] = cursor
                trial[device.name] = drawn
                cursor = _gate_x(drawn) + DEVICE_GAP
                right = max(right, cursor)
        x = right - DEVICE_GAP + GROUP_GAP
    return places, trial


def _gate_x(drawn):
    """Centre of the gate riser, beside the device's last strip."""
    last_strip = drawn.strips[-1]
    return (last_strip.left + last_strip.right) // 2 + GATE_REACH


def _terminals(device, drawn):
    found = []
    for strips, net in ((drawn.sources, device.source), (drawn.drains, device.drain)):
        for strip in strips:
            edge = strip.top if device.kind == "nmos" else strip.bottom
            found.append(Terminal(net, (strip.left + strip.right) // 2, edge, device.name))
    found.append(Terminal(device.gate, _gate_x(drawn), drawn.gate.center().y, device.name))
    return found


def _spread(spans, pad):
    left, right = spans
    if right - left + 2 * pad < MIN_TRACK:
        grow = (MIN_TRACK - (right - left + 2 * pad) + 1) // 2
        left, right = left - grow, right + grow
    return left - pad, right + pad


def _pack(channel, keep_first=()):
    """Left-edge packing of the channel's nets onto tracks; nets in keep_first get their own
    tracks first, in that order."""
    pad = VIA // 2 + VIA_END
    intervals = {net: _spread(span, pad) for net, span in channel.spans.items()}
    order = [net for net in keep_first if net in intervals]
    rest = sorted((net for net in intervals if net not in order), key=lambda net: (intervals[net][0], net))
    ends = []
    for net in order:
        channel.tracks[net] = len(ends)
        ends.append(None)
    for net in rest:
        left, right = intervals[net]
        for index, end in enumerate(ends):
            if end is not None and end + TRACK_SPACE <= left:
                channel.tracks[net] = index
                ends[index] = right
                break
        else:
            channel.tracks[net] = len(ends)
            ends.append(right)
    return len(ends), intervals


def _grid(columns_from, columns_to):
    start = columns_from - columns_from % 5
    return list(range(start, columns_to + 1, LINK_PITCH))


def _base(net):
    return net.split(PIECE)[0]


def _split(terminals, nets):
    """Channel-p terminals of each net in nets, grouped into pieces wherever two neighbours
    lie more than SPLIT_GAP apart, each piece named net~k for a track of its own."""
    for net in nets:
        own = sorted((terminal for terminal in terminals if terminal.net == net), key=lambda item: item.x)
        piece, last = 0, None
        for terminal in own:
            if last is not None and terminal.x - last > SPLIT_GAP:
                piece += 1
            last = terminal.x
            terminal.net = f"{net}{PIECE}{piece}"


def _links(channels, columns_from, columns_to, vias, blocked=()):
    """A Metal3 column for every net that has a track in both channels, and for every piece
    of a split net to its channel-n track, as near the middle of the two spans' overlap as
    a free column allows, and a pitch away from blocked ones. Keyed by the channel-p name."""
    lower, upper = channels
    both = [net for net in upper.spans if _base(net) in lower.spans]
    columns = [x for x in _grid(columns_from, columns_to)
               if all(abs(x - other) >= LINK_PITCH for other in blocked)]
    taken = set()
    links = {}

    def centre(net):
        left = max(lower.spans[_base(net)][0], upper.spans[net][0])
        right = min(lower.spans[_base(net)][1], upper.spans[net][1])
        return (left + right) / 2, right - left

    # nets with the narrowest overlap choose first
    for net in sorted(both, key=lambda net: (centre(net)[1], net)):
        middle, _ = centre(net)
        own = list(vias.get(net, ())) + list(vias.get(_base(net), ()))
        free = [x for x in columns if x not in taken
                and all(abs(x - via) >= TRACK_PITCH for via in own)]
        if not free:
            raise pr.LayoutError(f"no free Metal3 column for net {net}")
        best = min(free, key=lambda x: (abs(x - middle), x))
        taken.add(best)
        links[net] = best
        for channel, key in ((lower, _base(net)), (upper, net)):
            left, right = channel.spans[key]
            channel.spans[key] = [min(left, best), max(right, best)]
    return links


def _reserve(name, channels, columns_from, columns_to, vias, wanted):
    """A Metal3 column for each (channel, net, direction) in wanted, in which the net can
    leave the rows up or down, a pitch away from the others and from the net's own via1s."""
    found = {}
    for channel_name, net, direction in wanted:
        if direction not in ("up", "down"):
            raise pr.LayoutError(f"{name}: a column leaves up or down, not {direction!r}")
        channel = channels[channel_name]
        if net not in channel.spans:
            raise pr.LayoutError(f"{name}: net {net} has no track in channel {channel_name} to leave from")
        left, right = channel.spans[net]
        middle = (left + right) / 2
        free = [x for x in _grid(columns_from, columns_to)
                if all(abs(x - other) >= LINK_PITCH for other, _ in found.values())
                and all(abs(x - via) >= TRACK_PITCH for via in vias.get(net, ()))]
        if not free:
            raise pr.LayoutError(f"{name}: no free Metal3 column for net {net} to leave {direction}")
        best = min(free, key=lambda x: (abs(x - middle), x))
        found[channel_name, net] = (best, direction)
        channel.spans[net] = [min(left, best), max(right, best)]
    return found


def _via1(cell, kit, x, y):
    half = VIA // 2
    pr.rect(cell, kit, "via1", db.Box(x - half, y - half, x + half, y + half))
    pr.rect(cell, kit, "metal1", db.Box(x - half - VIA_SIDE, y - half - VIA_END, x + half + VIA_SIDE, y + half + VIA_END))
    pr.rect(cell, kit, "metal2", db.Box(x - half - VIA_END, y - TRACK // 2, x + half + VIA_END, y + TRACK // 2))


def _via2(cell, kit, x, y):
    half = VIA // 2
    pr.rect(cell, kit, "via2", db.Box(x - half, y - half, x + half, y + half))
    pr.rect(cell, kit, "metal2", db.Box(x - half - VIA_END, y - TRACK // 2, x + half + VIA_END, y + TRACK // 2))
    pr.rect(cell, kit, "metal3", db.Box(x - LINK // 2, y - half - VIA_END, x + LINK // 2, y + half + VIA_END))


def _snap(value, step=5):
    return value // step * step


@dataclass
class Body:
    """What the rows leave for the rings and pins: the extents that the rings enclose, the
    signal tracks by (channel, net), and the y of each supply track."""
    name: str
    pmos: db.Box
    everything: db.Box
    n_ring_bottom: int
    band: int
    tracks: dict = field(default_factory=dict)     # (channel, net) -> Box of Metal2
    supplies: dict = field(default_factory=dict)   # (channel, supply) -> Box across the rows
    ys: dict = field(default_factory=dict)         # channel -> y of every track
    columns: dict = field(default_factory=dict)    # (channel, net) -> (x, y of its track, up or down)

    def transformed(self, trans, nets=None):
        """The body of a copy placed by trans, which may mirror in x only, its nets
        passed through nets where named."""
        # angle counts quarter turns; a mirror in x is a mirror in y turned by two
        if (trans.angle, trans.is_mirror()) not in ((0, False), (2, True)):
            raise pr.LayoutError(f"{self.name}: a body can only be shifted or mirrored in x")
        nets = nets or {}
        moved = Body(self.name, self.pmos.transformed(trans), self.everything.transformed(trans),
                     self.n_ring_bottom + trans.disp.y, self.band)
        moved.tracks = {(channel, nets.get(net, net)): box.transformed(trans)
                        for (channel, net), box in self.tracks.items()}
        moved.supplies = {key: box.transformed(trans) for key, box in self.supplies.items()}
        moved.ys = {channel: [y + trans.disp.y for y in ys] for channel, ys in self.ys.items()}
        moved.columns = {(channel, nets.get(net, net)): ((trans * db.Point(x, y)).x, y + trans.disp.y, way)
                         for (channel, net), (x, y, way) in self.columns.items()}
        return moved

    def merged(self, other, name):
        """Two bodies side by side as one; their supplies join, their signal nets must differ."""
        common = set(self.tracks) & set(other.tracks)
        if common:
            raise pr.LayoutError(f"{name}: both halves hold tracks of {sorted(common)}")
        if self.n_ring_bottom != other.n_ring_bottom:
            raise pr.LayoutError(f"{name}: the halves' channels end at different heights")
        joined = Body(name, self.pmos + other.pmos, self.everything + other.everything,
                      self.n_ring_bottom, self.band)
        joined.tracks = {**self.tracks, **other.tracks}
        for key in set(self.supplies) | set(other.supplies):
            joined.supplies[key] = self.supplies.get(key, db.Box()) + other.supplies.get(key, db.Box())
        if self.ys != other.ys:
            raise pr.LayoutError(f"{name}: the halves' tracks lie at different heights")
        joined.ys = dict(self.ys)
        joined.columns = {**self.columns, **other.columns}
        return joined


def draw(layout, kit, cell, groups):
    """The layout of cell, whose flat devices come in groups placed left to right."""
    top = layout.create_cell(cell.name)
    found = body(top, kit, cell.name, groups)
    finish(top, kit, cell.name, cell.ports, found)
    return top


def body(top, kit, name, groups, exits=(), columns=(), dummies=False, split=()):
    """Both rows and their channels, without rings, supply runs or pins. Each net of exits
    is given as (channel, net), and its track runs on to the right end of the rows. Each of
    columns, given as (channel, net, up or down), gets a Metal3 column kept free from its
    track to the edge of the rows, for a wire from outside. dummies puts a dummy gate
    beside each end of both rows. A net of split runs its whole length in channel n only,
    with a short channel-p track and a link at each group of its pmos terminals."""
    devices = [device for _, members in groups for device in members]
    _check(name, devices)
    # the trial geometry gives the terminals and the rows' extents
    places, trial = _place(kit, groups)

    lower, upper = Channel("n"), Channel("p")
    for device in devices:
        (lower if device.kind == "nmos" else upper).terminals += _terminals(device, trial[device.name])
    _split(upper.terminals, split)

    for channel in (lower, upper):
        for terminal in channel.terminals:
            left, right = channel.spans.get(terminal.net, [terminal.x, terminal.x])
            channel.spans[terminal.net] = [min(left, terminal.x), max(right, terminal.x)]

    extent_left = min(trial[device.name].bbox.left for device in devices)
    extent_right = max(terminal.x + RISER for channel in (lower, upper) for terminal in channel.terminals)
    extent_right = max(extent_right, max(trial[device.name].bbox.right for device in devices))
    vias = {}
    for channel in (lower, upper):
        for terminal in channel.terminals:
            vias.setdefault(terminal.net, []).append(terminal.x)
    reserved = _reserve(name, {"n": lower, "p": upper}, extent_left, extent_right, vias, columns)
    links = _links((lower, upper), extent_left, extent_right, vias,
                   [x for x, _ in reserved.values()])

    # supplies span the whole channel and reach the ring sides
    for channel, supply in ((lower, "vss"), (upper, "vdd")):
        if supply in channel.spans:
            channel.spans[supply] = [extent_left, extent_right]
    for channel_name, net in exits:
        channel = {"n": lower, "p": upper}[channel_name]
        if net not in channel.spans:
            raise pr.LayoutError(f"{name}: net {net} has no track in channel {channel_name} to leave by")
        channel.spans[net][1] = extent_right
    n_tracks, n_intervals = _pack(lower, ["vss"])
    p_tracks, p_intervals = _pack(upper, ["vdd"])

    # heights
    band = kit.nm("Cnt.a") + 2 * kit.nm("Cnt.c")
    nmos_top = max(max(strip.top for strip in trial[d.name].strips) for d in devices if d.kind == "nmos")
    nmos_top = max(nmos_top, max(trial[d.name].poly.bbox().top for d in devices if d.kind == "nmos"))
    lower.ys = [_snap(nmos_top + CHANNEL_CLEAR + index * TRACK_PITCH, 10) for index in range(n_tracks)]
    channel_top = lower.ys[-1] if lower.ys else nmos_top
    n_ring_bottom = _snap(channel_top + CHANNEL_CLEAR, 10)
    upper_base = n_ring_bottom + band + CHANNEL_CLEAR
    upper.ys = [_snap(upper_base + index * TRACK_PITCH, 10) for index in range(p_tracks)]
    channel_top = upper.ys[-1] if upper.ys else upper_base
    pmos = [d for d in devices if d.kind == "pmos"]
    if not pmos or not [d for d in devices if d.kind == "nmos"]:
        raise pr.LayoutError(f"{name}: the row generator needs both nmos and pmos devices")
    strip_low = min(min(strip.bottom for strip in trial[d.name].strips) for d in pmos)
    p_row = _snap(channel_top + CHANNEL_CLEAR - strip_low, 10)

    # devices
    drawn = {}
    for device in devices:
        y = 0 if device.kind == "nmos" else p_row
        drawn[device.name] = _draw_device(top, kit, device, places[device.name], y)
    lower.terminals, upper.terminals = [], []
    for device in devices:
        (lower if device.kind == "nmos" else upper).terminals += _terminals(device, drawn[device.name])
    _split(upper.terminals, split)

    # dummy gates beside the outer devices of each row
    ends = []
    if dummies:
        for kind in ("nmos", "pmos"):
            row = sorted((d for d in devices if d.kind == kind), key=lambda d: places[d.name])
            ends += pr.dummy_gates(top, kit, drawn[row[0].name], side="left")
            ends += pr.dummy_gates(top, kit, drawn[row[-1].name], side="right")

    # one implant over the pmos row
    implant = db.Box()
    for device in pmos:
        item = drawn[device.name]
        implant += item.activ.enlarged(kit.nm("pSD.c"), kit.nm("pSD.i"))
    pr.rect(top, kit, "psd", implant)

    # risers from each terminal to its track, and gate extensions beside the Activ
    for channel, sign in ((lower, 1), (upper, -1)):
        for terminal in channel.terminals:
            y_track = channel.ys[channel.tracks[terminal.net]]
            device = drawn[terminal.device]
            if terminal.x > device.activ.right:
                bar = device.gate
                pr.rect(top, kit, "metal1", db.Box(bar.right - 10, terminal.y - RISER // 2 - 20,
                                                   terminal.x + RISER // 2, terminal.y + RISER // 2 + 20))
            start = terminal.y - sign * 10
            stop = y_track
            pr.rect(top, kit, "metal1", db.Box(terminal.x - RISER // 2, min(start, stop),
                                               terminal.x + RISER // 2, max(start, stop)))
            _via1(top, kit, terminal.x, y_track)

    # tracks; the supplies' are drawn once the rings are placed
    found = Body(name, db.Box(), db.Box(), n_ring_bottom, band)
    for channel, intervals in ((lower, n_intervals), (upper, p_intervals)):
        for net, (left, right) in intervals.items():
            y = channel.ys[channel.tracks[net]]
            box = db.Box(_snap(left), y - TRACK // 2, -(-right // 5) * 5, y + TRACK // 2)
            if net in SUPPLIES:
                found.supplies[channel.name, net] = box
            else:
                found.tracks[channel.name, net] = box
                pr.rect(top, kit, "metal2", box)
    found.ys = {"n": list(lower.ys), "p": list(upper.ys)}
    for (channel_name, net), (x, way) in reserved.items():
        channel = {"n": lower, "p": upper}[channel_name]
        found.columns[channel_name, net] = (x, channel.ys[channel.tracks[net]], way)

    # links between the two tracks of a net
    for net, x in links.items():
        y_low = lower.ys[lower.tracks[_base(net)]]
        y_high = upper.ys[upper.tracks[net]]
        _via2(top, kit, x, y_low)
        _via2(top, kit, x, y_high)
        pr.rect(top, kit, "metal3", db.Box(x - LINK // 2, y_low, x + LINK // 2, y_high))

    for device in pmos:
        found.pmos += drawn[device.name].bbox
    for item in drawn.values():
        found.everything += item.bbox
    for box in ends:
        found.everything += box
    return found


def finish(top, kit, name, ports, found):
    """Tie rings around a body, its supplies run on to them, and the pins; returns the
    NWell ring and the substrate ring."""
    n_ring, p_ring = rings(top, kit, found)
    pins(top, kit, name, ports, found, n_ring, p_ring)
    return n_ring, p_ring


def rings(top, kit, found):
    """The NWell tie ring around channel p and the pmos row, the substrate tie ring around
    everything, and the supply tracks run on to them."""
    inner = db.Box(found.pmos)
    for (channel, _), box in list(found.tracks.items()) + list(found.supplies.items()):
        if channel == "p":
            inner += box
    band = found.band
    n_inner = db.Box(inner.left - RING_MARGIN, found.n_ring_bottom + band,
                     inner.right + RING_MARGIN, inner.top + RING_MARGIN)
    n_ring = pr.guard_ring(top, kit, "n", n_inner.enlarged(band, band))

    everything = db.Box(n_ring.well) + found.everything
    for box in list(found.tracks.values()) + list(found.supplies.values()):
        everything += box
    p_ring = pr.guard_ring(top, kit, "p", everything.enlarged(RING_MARGIN + band, RING_MARGIN + band))

    for (channel, supply), box in found.supplies.items():
        ring = p_ring if supply == "vss" else n_ring
        y = box.center().y
        left = (ring.sides["left"].left + ring.sides["left"].right) // 2
        right = (ring.sides["right"].left + ring.sides["right"].right) // 2
        pr.rect(top, kit, "metal2", db.Box(_snap(left) - VIA // 2 - VIA_END, y - TRACK // 2,
                                           _snap(right) + VIA // 2 + VIA_END, y + TRACK // 2))
        for x in (_snap(left), _snap(right)):
            _via1(top, kit, x, y)
    return n_ring, p_ring


def pins(top, kit, name, ports, found, n_ring, p_ring):
    """Signal pins on a track of their net, vdd on the NWell ring, vss on the substrate ring."""
    for port in ports:
        if port == "vdd":
            pr.pin(top, kit, "vdd", "metal1", n_ring.sides["top"])
        elif port == "vss":
            pr.pin(top, kit, "vss", "metal1", p_ring.sides["bottom"])
        else:
            key = ("n", port) if ("n", port) in found.tracks else ("p", port)
            if key not in found.tracks:
                raise pr.LayoutError(f"{name}: port {port} touches no device")
            box = found.tracks[key]
            middle = _snap(box.center().x)
            pr.pin(top, kit, port, "metal2", db.Box(middle - 200, box.bottom, middle + 200, box.top))
