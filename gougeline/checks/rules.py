"""LU.b and the wide-metal spacing rules of IHP SG13G2, measured on the flattened top cell of a layout."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from gougeline import kit as kits

# further layers, from sg13g2.lyp
LAYERS = {
    **kits.SG13G2_LAYERS,
    "nsd_block": (7, 21),
    "ind": (27, 0),
    "pwell_block": (46, 21),
    "metal4": (50, 0),
    "digisub": (60, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}


@dataclass(frozen=True)
class Rule:
    name: str
    title: str
    layer: str
    limit: float  # um: longest tie distance for LU.b, else minimum space
    wider_than: float = 0.0  # um
    run_over: float = 0.0  # um of parallel run


# values of the kit's DRC deck
RULES = (
    Rule("LU.b", "N+ to substrate tie", "activ", 20.0),
    Rule("M1.e", "Metal1 wide spacing", "metal1", 0.22, 0.30, 1.0),
    Rule("M1.f", "Metal1 10 um spacing", "metal1", 0.60, 10.0, 10.0),
    Rule("M2.e", "Metal2 wide spacing", "metal2", 0.24, 0.39, 1.0),
    Rule("M2.f", "Metal2 10 um spacing", "metal2", 0.60, 10.0, 10.0),
    Rule("M3.e", "Metal3 wide spacing", "metal3", 0.24, 0.39, 1.0),
    Rule("M3.f", "Metal3 10 um spacing", "metal3", 0.60, 10.0, 10.0),
    Rule("M4.e", "Metal4 wide spacing", "metal4", 0.24, 0.39, 1.0),
    Rule("M4.f", "Metal4 10 um spacing", "metal4", 0.60, 10.0, 10.0),
    Rule("M5.e", "Metal5 wide spacing", "metal5", 0.24, 0.39, 1.0),
    Rule("M5.f", "Metal5 10 um spacing", "metal5", 0.60, 10.0, 10.0),
    Rule("TM2.bR", "TopMetal2 wide spacing", "topmetal2", 5.0, 5.0, 50.0),
)

# sides of the circle polygon
DISC_SIDES = 256

# layers that the rules read
READ = ("activ", "psd", "nsd_block", "nwell", "pwell_block", "digisub", "ind",
        "metal1", "metal2", "metal3", "metal4", "metal5", "topmetal2")


class RulesError(Exception):
    pass


@dataclass(frozen=True)
class Violation:
    value: float  # um: the spacing, or the distance to the nearest substrate tie
    x: float
    y: float


@dataclass(frozen=True)
class Finding:
    rule: Rule
    count: int
    worst: Violation = None

    def line(self, cell):
        head = f"{cell} {self.rule.name} {self.rule.title}: {self.count} violation{'' if self.count == 1 else 's'}"
        if not self.count:
            return head
        at = f"at ({self.worst.x:.3f}, {self.worst.y:.3f})"
        if self.rule.name != "LU.b":
            return f"{head}, worst {self.worst.value:.3f} um {at}"
        if math.isinf(self.worst.value):
            return f"{head}, no substrate tie in the layout, N+ {at}"
        return f"{head}, worst {self.worst.value:.3f} um from a substrate tie {at}"


@dataclass(frozen=True)
class Report:
    cell: str
    findings: tuple

    @property
    def passed(self):
        return all(finding.count == 0 for finding in self.findings)


def read(path):
    """The layout at path and its only top cell."""
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise RulesError(f"{path}: KLayout can't read it: {err}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise RulesError(f"{path}: the rules need one top cell, found {len(tops)} ({names})")
    return layout, tops[0]


def regions(layout, cell):
    flat = {}
    for name in READ:
        index = layout.find_layer(*LAYERS[name])
        flat[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    return flat


def disc(radius):
    """A polygon whose sides touch the circle of radius (dbu), so that it holds the whole circle."""
    corner = radius / math.cos(math.pi / DISC_SIDES)
    points = []
    for step in range(DISC_SIDES):
        angle = (2 * step + 1) * math.pi / DISC_SIDES
        points.append(db.Point(round(corner * math.cos(angle)), round(corner * math.sin(angle))))
    return db.Polygon(points)


def grown(region, distance):
    """region grown by distance (dbu) in Euclidean measure."""
    # A band along each edge and a disc on each corner make the same shape as a Minkowski
    # sum with the disc, some thirty times faster in KLayout.
    circle = disc(distance)
    pieces = db.Region()
    for polygon in region.merged().each():
        for edge in polygon.each_edge():
            length = edge.length()
            across = db.Vector(round(-edge.dy() / length * distance), round(edge.dx() / length * distance))
            pieces.insert(db.Polygon([edge.p1 + across, edge.p2 + across, edge.p2 - across, edge.p1 - across]))
            pieces.insert(circle.moved(edge.p1.x, edge.p1.y))
    return (pieces + region).merged()


def center(box, dbu):
    return box.center().x * dbu, box.center().y * dbu


def latchup(rule, flat, dbu):
    # wells and implants
    digisub_edge = flat["digisub"] - flat["digisub"].sized(-max(1, round(0.001 / dbu)))
    outside_pwell = flat["nwell"] + flat["pwell_block"] + digisub_edge
    nplus = flat["activ"] - flat["psd"] - flat["nsd_block"] - outside_pwell
    ties = (flat["activ"] & flat["psd"]) - outside_pwell

    # Every part of N+ beyond the limit in Euclidean distance counts, as the rule is worded.
    # The kit's deck grows the ties in 0.5 um octagon steps and flags only N+ polygons that
    # miss them whole, so it passes parts of N+ up to about 21.7 um from a tie.
    limit = round(rule.limit / dbu)
    far = (nplus - grown(ties, limit)).merged()
    if far.is_empty():
        return Finding(rule, 0)
    if ties.is_empty():
        return Finding(rule, far.count(), Violation(math.inf, *center(far.bbox(), dbu)))

    # farthest N+ from a tie
    reach = far.bbox() + ties.bbox()
    near, beyond, left = limit, math.ceil(math.hypot(reach.width(), reach.height())), far
    while beyond - near > 1:
        middle = (near + beyond) // 2
        rest = far - grown(ties, middle)
        if rest.is_empty():
            beyond = middle
        else:
            near, left = middle, rest
    return Finding(rule, far.count(), Violation(beyond * dbu, *center(left.bbox(), dbu)))


def wide_spacing(rule, flat, dbu):
    metal = flat[rule.layer]
    # no TM2.bR within IND
    source = metal - flat["ind"] if rule.layer == "topmetal2" else metal
    half = round(rule.wider_than / 2 / dbu)
    wide = source.sized(-half).sized(half)
    if wide.is_empty():
        return Finding(rule, 0)

    # Shielding stays off, unlike in the kit's deck: there the wide line's own edges shield
    # the wide region's copy of them, and two wide lines facing each other go unflagged.
    pairs = metal.separation_check(wide, round(rule.limit / dbu), min_projection=round(rule.run_over / dbu) + 1,
                                   shielded=False)

    # each gap once, as two wide lines give it from either side
    distinct = {}
    for pair in pairs.each():
        key = frozenset((edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in (pair.first, pair.second))
        distinct.setdefault(key, pair)
    if not distinct:
        return Finding(rule, 0)
    worst = min(distinct.values(), key=lambda pair: (pair.distance(), pair.bbox().center().x, pair.bbox().center().y))
    return Finding(rule, len(distinct), Violation(worst.distance() * dbu, *center(worst.bbox(), dbu)))


def check(path):
    layout, cell = read(path)
    flat = regions(layout, cell)
    if all(region.is_empty() for region in flat.values()):
        raise RulesError(f"{path}: {cell.name} holds no shape on a layer that the rules read")
    findings = []
    for rule in RULES:
        measure = latchup if rule.name == "LU.b" else wide_spacing
        findings.append(measure(rule, flat, layout.dbu))
    return Report(cell.name, tuple(findings))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m gougeline.checks.rules",
        description="Measures LU.b and the wide-metal spacing rules on each layout's top cell. "
                    "Exits 1 on a violation and 2 when a layout can't be checked.")
    parser.add_argument("layouts", nargs="+", metavar="GDS")
    args = parser.parse_args(argv)

    status = 0
    for path in args.layouts:
        try:
            report = check(path)
        except RulesError as err:
            print(f"rules: {err}", file=sys.stderr)
            status = 2
            continue
        except Exception as err:
            print(f"rules: {path}: the check failed: {type(err).__name__}: {err}", file=sys.stderr)
            status = 2
            continue
        for finding in report.findings:
            print(finding.line(report.cell))
        if not report.passed and status == 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
