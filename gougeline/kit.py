import math
from dataclasses import dataclass

GRID_UM = 0.005
DBU_UM = 0.001

# the kit's drawing purposes that its decks and Magic read
DRAWING = 0
PIN = 2
LABEL = 25


class KitError(Exception):
    pass


class GridError(ValueError):
    pass


def snap_check(value, what="dimension", grid=GRID_UM):
    """value in um as a whole number of database units, or GridError when it is off the grid."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise GridError(f"{what} must be a finite number of um, got {value!r}")
    steps = value / grid
    if abs(steps - round(steps)) > 1e-6:
        raise GridError(f"{what} = {value:g} um is off the {grid * 1000:g} nm grid")
    return round(steps) * round(grid / DBU_UM)


@dataclass(frozen=True)
class Kit:
    name: str
    layers: dict
    metals: tuple
    rules: dict
    grid: float = GRID_UM
    dbu: float = DBU_UM

    def layer(self, name, purpose=DRAWING):
        try:
            number, drawing = self.layers[name]
        except KeyError:
            raise KitError(f"{self.name} has no layer {name!r}") from None
        return number, drawing if purpose == DRAWING else purpose

    def pin_layer(self, metal):
        self.check_metal(metal)
        return self.layer(metal, PIN)

    def label_layer(self, metal):
        self.check_metal(metal)
        return self.layer(metal, LABEL)

    def check_metal(self, metal):
        if metal not in self.metals:
            raise KitError(f"{metal!r} is no routing metal of {self.name}; use one of {', '.join(self.metals)}")

    def rule(self, name):
        try:
            return self.rules[name]
        except KeyError:
            raise KitError(f"{self.name} has no rule {name!r}") from None

    def nm(self, name):
        """A rule in database units (1 nm)."""
        return round(self.rule(name) / self.dbu)

    def to_dbu(self, value, what="dimension"):
        return snap_check(value, what, self.grid)

    def snap_up(self, value_dbu):
        step = round(self.grid / self.dbu)
        return -(-value_dbu // step) * step


SG13G2_LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "nsd": (7, 0),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "psd": (14, 0),
    "via1": (19, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "nwell": (31, 0),
}

# minimum widths, spaces and enclosures in um, areas in um2, named as in the kit's rule tables
SG13G2_RULES = {
    "NW.a": 0.62, "NW.b": 0.62, "NW.c": 0.31, "NW.d": 0.31, "NW.e": 0.24, "NW.f": 0.24,
    "Act.a": 0.15, "Act.b": 0.21, "Act.d": 0.122,
    "Gat.a": 0.13, "Gat.b": 0.18, "Gat.c": 0.18, "Gat.d": 0.07, "Gat.e": 0.09,
    "pSD.a": 0.31, "pSD.b": 0.31, "pSD.c": 0.18, "pSD.c1": 0.03, "pSD.d": 0.18, "pSD.d1": 0.03,
    "pSD.i": 0.30, "pSD.j": 0.30,
    "Cnt.a": 0.16, "Cnt.b": 0.18, "Cnt.c": 0.07, "Cnt.d": 0.07, "Cnt.e": 0.14, "Cnt.f": 0.11,
    "Cnt.g1": 0.09, "Cnt.g2": 0.09,
    "M1.a": 0.16, "M1.b": 0.18, "M1.c1": 0.05, "M1.d": 0.09, "M1.e": 0.22,
    "V1.a": 0.19, "V1.b": 0.22, "V1.c": 0.01, "V1.c1": 0.05,
    "M2.a": 0.20, "M2.b": 0.21, "M2.c": 0.005, "M2.c1": 0.05, "M2.d": 0.144, "M2.e": 0.24,
    "V2.a": 0.19, "V2.b": 0.22, "V2.c": 0.005, "V2.c1": 0.05,
    "M3.a": 0.20, "M3.b": 0.21, "M3.c": 0.005, "M3.c1": 0.05, "M3.d": 0.144, "M3.e": 0.24,
    "LU.a": 20.0, "LU.b": 20.0,
}

KITS = {
    "ihp-sg13g2": Kit("ihp-sg13g2", SG13G2_LAYERS, ("metal1", "metal2", "metal3"), SG13G2_RULES),
}


def load(name):
    if not isinstance(name, str) or name not in KITS:
        raise KitError(f"unknown kit {name!r}: gougeline draws layouts for {', '.join(sorted(KITS))} only")
    return KITS[name]
