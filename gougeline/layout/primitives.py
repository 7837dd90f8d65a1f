import math
from dataclasses import dataclass

import klayout.db as db

from gougeline.kit import GridError


class LayoutError(ValueError):
    pass


def insert(cell, kit, layer, shape, purpose=None):
    spec = kit.layer(layer) if purpose is None else kit.layer(layer, purpose)
    cell.shapes(cell.layout().layer(*spec)).insert(shape)


def check_grid(kit, values, what):
    step = round(kit.grid / kit.dbu)
    for value in values:
        if value % step:
            raise GridError(f"{what} at {value * kit.dbu:g} um is off the {step} nm grid")


def check_box(kit, box, what):
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise LayoutError(f"{what} is an empty box")
    check_grid(kit, (box.left, box.bottom, box.right, box.top), what)


def cut_row(start, stop, size, space, grid=5):
    """Lower edges of as many cuts as fit between start and stop, centred on the grid."""
    count = (stop - start + space) // (size + space)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    first = start + (stop - start - used) // 2 // grid * grid
    return [first + n * (size + space) for n in range(count)]


def area_side(kit, rule, width):
    """Length of a shape of this width that meets the minimum area rule."""
    need = kit.rule(rule) / kit.dbu ** 2
    return kit.snap_up(math.ceil(need / width - 1e-9))


def rect(cell, kit, layer, box):
    check_box(kit, box, layer)
    insert(cell, kit, layer, box)
    return box


def wire(cell, kit, layer, start, end, width):
    """A Manhattan wire along the centre line from start to end, squared off half a width past each end."""
    if start.x != end.x and start.y != end.y:
        raise LayoutError(f"{layer} wire from {start} to {end} is not horizontal or vertical")
    half = width // 2
    box = db.Box(min(start.x, end.x) - half, min(start.y, end.y) - half,
                 max(start.x, end.x) + half, max(start.y, end.y) + half)
    return rect(cell, kit, layer, box)


# mos transistor

@dataclass(frozen=True)
class MosSize:
    kind: str
    w: float
    l: float
    ng: int
    finger: int
    length: int


def check_mos(kit, kind, w, l, ng=1):
    if kind not in ("nmos", "pmos"):
        raise LayoutError(f"device kind must be nmos or pmos, got {kind!r}")
    if isinstance(ng, bool) or not isinstance(ng, int) or ng < 1:
        raise LayoutError(f"finger count ng must be a positive integer, got {ng!r}")
    for name, value in (("w", w), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise LayoutError(f"{kind} {name} must be a positive number of um, got {value!r}")
    length = kit.to_dbu(l, f"{kind} gate length l")
    finger = kit.to_dbu(w / ng, f"{kind} width w" if ng == 1 else f"{kind} finger width w/ng = {w:g}/{ng}")
    if length < kit.nm("Gat.a"):
        raise LayoutError(f"{kind} gate length {l:g} um is under the {kit.rule('Gat.a'):g} um of Gat.a")
    least = kit.nm("Cnt.a") + 2 * kit.nm("Cnt.c")
    if finger < least:
        raise LayoutError(f"{kind} finger width {finger * kit.dbu:g} um is under the "
                          f"{least * kit.dbu:g} um that a contacted diffusion strip needs")
    return MosSize(kind, w, l, ng, finger, length)


@dataclass
class Mos:
    size: MosSize
    activ: db.Box
    channels: list
    strips: list
    gate: db.Box
    poly: db.Region
    drain_first: bool
    bbox: db.Box

    @property
    def sources(self):
        return self.strips[1::2] if self.drain_first else self.strips[0::2]

    @property
    def drains(self):
        return self.strips[0::2] if self.drain_first else self.strips[1::2]

    def ports(self):
        """Terminals as {name: [(layer, box)]}, all on metal1."""
        return {"gate": [("metal1", self.gate)],
                "drain": [("metal1", box) for box in self.drains],
                "source": [("metal1", box) for box in self.sources]}


def mos(cell, kit, kind, w, l, ng=1, origin=(0, 0), gate="top", drain_first=False, well=True):
    """A transistor of ng fingers, total width w and length l in um. origin is the lower left corner
    of its Activ in database units; the gate contacts sit on a poly bar above or below it."""
    size = check_mos(kit, kind, w, l, ng)
    if gate not in ("top", "bottom"):
        raise LayoutError(f"gate side must be top or bottom, got {gate!r}")
    x0, y0 = origin
    check_grid(kit, (x0, y0), f"{kind} origin")

    cont, space = kit.nm("Cnt.a"), kit.nm("Cnt.b")
    activ_cont, poly_cont = kit.nm("Cnt.c"), kit.nm("Cnt.d")
    gate_cont = kit.nm("Cnt.f")
    endcap = kit.nm("M1.c1")
    finger, length = size.finger, size.length
    pitch = cont + 2 * gate_cont + length
    width = 2 * (activ_cont + cont + gate_cont) + ng * length + (ng - 1) * (2 * gate_cont + cont)

    activ = db.Box(x0, y0, x0 + width, y0 + finger)
    rows = cut_row(y0 + activ_cont, y0 + finger - activ_cont, cont, space)

    # gate bar
    gap = max(kit.nm("M1.b") - (activ_cont - endcap), kit.nm("Cnt.e") - poly_cont, kit.nm("Gat.d"))
    bar_height = cont + 2 * poly_cont
    if gate == "top":
        bar_bottom = activ.top + gap
        fingers_from, fingers_to = activ.bottom - kit.nm("Gat.c"), bar_bottom + bar_height
    else:
        bar_bottom = activ.bottom - gap - bar_height
        fingers_from, fingers_to = bar_bottom, activ.top + kit.nm("Gat.c")
    first = x0 + activ_cont + cont + gate_cont
    lefts = [first + n * pitch for n in range(ng)]
    bar_left, bar_right = lefts[0], lefts[-1] + length
    if bar_right - bar_left < bar_height:
        extra = bar_height - (bar_right - bar_left)
        bar_left -= extra // 2 // 5 * 5
        bar_right = bar_left + bar_height
    bar = db.Box(bar_left, bar_bottom, bar_right, bar_bottom + bar_height)

    # diffusion strips
    strips, contacts = [], []
    for n in range(ng + 1):
        left = x0 + activ_cont + n * pitch
        contacts += [db.Box(left, y, left + cont, y + cont) for y in rows]
        strip = db.Box(left - endcap, rows[0] - endcap, left + cont + endcap, rows[-1] + cont + endcap)
        tall = area_side(kit, "M1.d", strip.width())
        if strip.height() < tall:
            if gate == "top":
                strip = db.Box(strip.left, strip.top - tall, strip.right, strip.top)
            else:
                strip = db.Box(strip.left, strip.bottom, strip.right, strip.bottom + tall)
        strips.append(strip)

    contacts += [db.Box(x, bar.bottom + poly_cont, x + cont, bar.bottom + poly_cont + cont)
                 for x in cut_row(bar.left + poly_cont, bar.right - poly_cont, cont, space)]

    poly = db.Region(bar)
    poly.insert([db.Box(left, fingers_from, left + length, fingers_to) for left in lefts])
    poly.merge()
    channels = [db.Box(left, activ.bottom, left + length, activ.top) for left in lefts]

    insert(cell, kit, "activ", activ)
    insert(cell, kit, "gatpoly", poly)
    for box in contacts:
        insert(cell, kit, "cont", box)
    for box in strips + [bar]:
        insert(cell, kit, "metal1", box)
    shapes = [activ, poly.bbox(), *strips]
    if kind == "pmos":
        implant = activ.enlarged(kit.nm("pSD.c"), kit.nm("pSD.i"))
        insert(cell, kit, "psd", implant)
        shapes.append(implant)
        if well:
            nwell = activ.enlarged(kit.nm("NW.c"), kit.nm("NW.c"))
            insert(cell, kit, "nwell", nwell)
            shapes.append(nwell)

    bbox = db.Box()
    for box in shapes:
        bbox += box
    return Mos(size, activ, channels, strips, bar, poly, drain_first, bbox)


def dummy_gates(cell, kit, device, side="both", count=1, l=None):
    """Unconnected poly lines beside the ends of a device's Activ, at its gate length unless l is given."""
    if side not in ("left", "right", "both"):
        raise LayoutError(f"dummy side must be left, right or both, got {side!r}")
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise LayoutError(f"dummy count must be a positive integer, got {count!r}")
    length = device.size.length if l is None else kit.to_dbu(l, "dummy gate length")
    if length < kit.nm("Gat.a"):
        raise LayoutError(f"dummy gate length {length * kit.dbu:g} um is under Gat.a")

    bottom, top = device.activ.bottom - kit.nm("Gat.c"), device.activ.top + kit.nm("Gat.c")
    tall = area_side(kit, "Gat.e", length)
    if top - bottom < tall:
        grow = tall - (top - bottom)
        bottom -= grow // 2 // 5 * 5
        top = bottom + tall
    step = length + kit.nm("Gat.b")
    lefts = []
    if side in ("left", "both"):
        start = device.activ.left - kit.nm("Gat.d") - length
        lefts += [start - n * step for n in range(count)]
    if side in ("right", "both"):
        start = device.activ.right + kit.nm("Gat.d")
        lefts += [start + n * step for n in range(count)]
    boxes = [db.Box(left, bottom, left + length, top) for left in sorted(lefts)]
    for box in boxes:
        insert(cell, kit, "gatpoly", box)
    return boxes


# guard rings

@dataclass
class Ring:
    kind: str
    outer: db.Box
    inner: db.Box
    sides: dict
    well: db.Box

    @property
    def metal(self):
        return db.Region(self.outer) - db.Region(self.inner)


def guard_ring(cell, kit, kind, outer, width=None):
    """A closed tie ring whose outer edge is the box outer (database units): kind "p" ties the
    substrate through P+ Activ, kind "n" ties an NWell, drawn to cover the ring and all inside it."""
    if kind not in ("p", "n"):
        raise LayoutError(f"guard ring kind must be p (substrate tie) or n (NWell tie), got {kind!r}")
    check_box(kit, outer, f"{kind} guard ring")
    cont, space, activ_cont = kit.nm("Cnt.a"), kit.nm("Cnt.b"), kit.nm("Cnt.c")
    least = cont + 2 * activ_cont
    band = least if width is None else kit.to_dbu(width, "guard ring width")
    if band < least:
        raise LayoutError(f"guard ring width {band * kit.dbu:g} um is under the {least * kit.dbu:g} um its contacts need")
    inner = outer.enlarged(-band, -band)
    hole = kit.nm("Act.b")
    if inner.empty() or inner.width() < hole or inner.height() < hole:
        raise LayoutError(f"guard ring {outer} is too small to leave an opening inside a {band * kit.dbu:g} um band")

    ring = db.Region(outer) - db.Region(inner)
    offset = (band - cont) // 2 // 5 * 5
    contacts = []
    for y in (outer.bottom + offset, outer.top - offset - cont):
        contacts += [db.Box(x, y, x + cont, y + cont)
                     for x in cut_row(outer.left + offset, outer.right - offset, cont, space)]
    for x in (outer.left + offset, outer.right - offset - cont):
        contacts += [db.Box(x, y, x + cont, y + cont)
                     for y in cut_row(outer.bottom + offset + cont + space, outer.top - offset - cont - space, cont, space)]

    insert(cell, kit, "activ", ring)
    insert(cell, kit, "metal1", ring)
    for box in contacts:
        insert(cell, kit, "cont", box)
    well = None
    if kind == "p":
        edge = kit.nm("pSD.c1")
        insert(cell, kit, "psd", db.Region(outer.enlarged(edge, edge)) - db.Region(inner.enlarged(-edge, -edge)))
    else:
        edge = kit.nm("NW.e")
        well = outer.enlarged(edge, edge)
        insert(cell, kit, "nwell", well)

    sides = {"bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
             "top": db.Box(outer.left, inner.top, outer.right, outer.top),
             "left": db.Box(outer.left, outer.bottom, inner.left, outer.top),
             "right": db.Box(inner.right, outer.bottom, outer.right, outer.top)}
    return Ring(kind, outer, inner, sides, well)


# contacts and vias

LEVELS = ("activ", "gatpoly", "metal1", "metal2", "metal3")
CUTS = {"metal1": ("cont", "Cnt.a"), "metal2": ("via1", "V1.a"), "metal3": ("via2", "V2.a")}
ENCLOSURES = {("activ", "cont"): "Cnt.c", ("gatpoly", "cont"): "Cnt.d", ("metal1", "cont"): "M1.c1",
              ("metal1", "via1"): "V1.c1", ("metal2", "via1"): "M2.c1", ("metal2", "via2"): "V2.c1",
              ("metal3", "via2"): "M3.c1"}
AREAS = {"activ": "Act.d", "gatpoly": "Gat.e", "metal1": "M1.d", "metal2": "M2.d", "metal3": "M3.d"}


def via_stack(cell, kit, center, bottom="metal1", top="metal3", min_area=True):
    """Cuts and landing pads from bottom up to top, centred on a point in database units.
    Returns {layer: pad}. Pads meet each layer's minimum area unless min_area is off, for
    stacks that a wire joins anyway. An Activ bottom gets no implant."""
    if bottom not in LEVELS or top not in LEVELS[2:]:
        raise LayoutError(f"a via stack runs from activ, gatpoly or a metal up to metal1..metal3, not {bottom} to {top}")
    check_grid(kit, (center.x, center.y), "via stack centre")
    if bottom in ("activ", "gatpoly"):
        layers = [bottom] + [name for name in LEVELS[2:] if LEVELS.index(name) <= LEVELS.index(top)]
    else:
        layers = [name for name in LEVELS[2:] if LEVELS.index(bottom) <= LEVELS.index(name) <= LEVELS.index(top)]
    if len(layers) < 2:
        raise LayoutError(f"a via stack from {bottom} to {top} has no cut")

    cuts = [CUTS[upper] for upper in layers[1:]]
    pads = {}
    for index, layer in enumerate(layers):
        near = cuts[max(index - 1, 0):index + 1]
        side = max(kit.nm(size) + 2 * kit.nm(ENCLOSURES[layer, cut]) for cut, size in near)
        if min_area:
            side = max(side, math.ceil(math.sqrt(kit.rule(AREAS[layer]) / kit.dbu ** 2) - 1e-6))
        side = -(-side // 10) * 10
        pads[layer] = db.Box(center.x - side // 2, center.y - side // 2, center.x + side // 2, center.y + side // 2)

    for cut, size in cuts:
        half = kit.nm(size) // 2
        insert(cell, kit, cut, db.Box(center.x - half, center.y - half, center.x + half, center.y + half))
    for layer, pad in pads.items():
        insert(cell, kit, layer, pad)
    return pads


# pins

def pin(cell, kit, name, metal, box):
    """Metal, its pin shape and the net's label, all in the top cell, which is where the kit's
    decks and Magic look for ports."""
    kit.check_metal(metal)
    check_box(kit, box, f"pin {name}")
    if not name or any(char.isspace() for char in name):
        raise LayoutError(f"pin name {name!r} must be one word")
    if not cell.is_top():
        raise LayoutError(f"pin {name} must go in the top cell, not in {cell.name}")
    insert(cell, kit, metal, box)
    cell.shapes(cell.layout().layer(*kit.pin_layer(metal))).insert(box)
    cell.shapes(cell.layout().layer(*kit.label_layer(metal))).insert(db.Text(name, db.Trans(box.center())))
    return box
