"""Connectivity of the comparator's cells.

Every view (xschem schematic, klayout.db layout, benches) is written from the
cells built here, so a change of wiring reaches all of them at once.
"""

from dataclasses import dataclass, field

from gougeline.design import DesignError


@dataclass(frozen=True)
class Device:
    name: str
    kind: str  # nmos or pmos
    drain: str
    gate: str
    source: str
    bulk: str
    w: float  # total width, um
    l: float  # um
    ng: int = 1

    @property
    def model(self):
        return {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}[self.kind]

    @property
    def finger_width(self):
        return self.w / self.ng


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    placement: dict = field(default_factory=dict)

    def device(self, name):
        for dev in self.devices:
            if dev.name == name:
                return dev
        raise KeyError(name)

    def nets(self):
        found = []
        for dev in self.devices:
            for net in (dev.drain, dev.gate, dev.source, dev.bulk):
                if net not in found:
                    found.append(net)
        return found


# role: (kind, drain, gate, source, bulk)
DELAY_STAGE_WIRING = {
    "mpu": ("pmos", "a", "in", "vdd", "vdd"),
    "mnin": ("nmos", "a", "in", "n1", "vss"),
    "men": ("nmos", "n1", "ctl", "n2", "vss"),
    "mst": ("nmos", "n2", "vin", "vss", "vss"),
    "mkp": ("pmos", "a", "ctl", "vdd", "vdd"),
    "mp2": ("pmos", "out", "a", "vdd", "vdd"),
    "mn2": ("nmos", "out", "a", "vss", "vss"),
    "mcl": ("nmos", "vss", "a", "vss", "vss"),
}

DELAY_STAGE_PORTS = ["in", "out", "vin", "ctl", "vdd", "vss"]

# schematic places: the first inverter's stack in one column, the second inverter to its right
DELAY_STAGE_PLACEMENT = {
    "mkp": (0, 0), "mpu": (240, 0), "mnin": (240, 200), "men": (240, 400), "mst": (240, 600),
    "mcl": (480, 300), "mp2": (720, 100), "mn2": (720, 300),
}


def delay_stage(sizing):
    """The delay stage from the sizing's delay_stage section."""
    try:
        sizes = sizing["delay_stage"]["devices"]
    except (KeyError, TypeError) as err:
        raise DesignError(f"sizing has no delay_stage devices ({err})") from None

    cell = Cell("delay_stage", list(DELAY_STAGE_PORTS), placement=dict(DELAY_STAGE_PLACEMENT))
    for role, (kind, drain, gate, source, bulk) in DELAY_STAGE_WIRING.items():
        if role not in sizes:
            raise DesignError(f"delay_stage: device {role} has no size")
        size = sizes[role]
        cell.devices.append(
            Device(role, kind, drain, gate, source, bulk,
                   size["w"], size["l"], size.get("ng", 1)))

    extra = set(sizes) - set(DELAY_STAGE_WIRING)
    if extra:
        raise DesignError(f"delay_stage: unknown devices {sorted(extra)}")
    return cell
