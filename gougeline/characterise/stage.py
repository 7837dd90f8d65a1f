"""One delay stage: its simulated transition and the hand calculation beside it."""

import re
from dataclasses import dataclass
from pathlib import Path

from gougeline import connectivity, spice
from gougeline.cells import delay_stage

V_COM = 0.6

# bias of the load devices in the operating-point deck; every node sits at vdd/2
LOAD_NET = "out"
STARVED_NET = "a"


@dataclass
class Transition:
    corner: str
    tstage_s: float
    treset_s: float
    qeval_c: float
    qreset_c: float
    cpu_s: float
    twindow_s: float = None

    def energy_j(self, vdd):
        return (self.qeval_c + self.qreset_c) * vdd


@dataclass
class HandCalc:
    corner: str
    vdd: float
    v_trip: float
    current_a: float
    c_starved_f: float
    c_out_f: float

    @property
    def delay_s(self):
        """C_L (vdd - V_M) / I_D: the starved node falls from vdd to the next inverter's threshold."""
        return swing_delay(self.c_starved_f, self.vdd - self.v_trip, self.current_a)

    @property
    def energy_j(self):
        return (self.c_starved_f + self.c_out_f) * self.vdd ** 2


def hand_delay(capacitance, vdd, current):
    """C_L * vdd / (2 I_D): the starved node falls by vdd/2 at a constant current."""
    if capacitance <= 0 or current <= 0 or vdd <= 0:
        raise ValueError(f"hand delay needs positive C, vdd and I "
                         f"(got {capacitance}, {vdd}, {current})")
    return capacitance * vdd / (2 * current)


def swing_delay(capacitance, swing, current):
    if capacitance <= 0 or current <= 0 or swing <= 0:
        raise ValueError(f"swing delay needs positive C, swing and I "
                         f"(got {capacitance}, {swing}, {current})")
    return capacitance * swing / current


def ratio_within(measured, predicted, low, high):
    """measured/predicted and whether it lies in [low, high]."""
    if not low < high:
        raise ValueError(f"ratio band [{low}, {high}] is empty")
    if predicted <= 0 or measured <= 0:
        raise ValueError(f"ratio needs positive figures (got {measured}, {predicted})")
    ratio = measured / predicted
    return ratio, low <= ratio <= high


def wiring_capacitance(netlist_text, net):
    """Sum of the extracted capacitors that touch any piece of one net, in farad."""
    pieces = re.compile(rf"^{re.escape(net)}(__\S*)?$", re.IGNORECASE)
    total = 0.0
    found = False
    for line in netlist_text.splitlines():
        fields = line.split()
        if not fields or not fields[0][0] in "cC":
            continue
        if len(fields) < 4:
            raise spice.SimulationError(f"unreadable capacitor line: {line!r}")
        node_a, node_b, value = fields[1], fields[2], fields[3]
        if pieces.match(node_a) or pieces.match(node_b):
            total += spice_number(value)
            found = True
    if not found:
        raise spice.SimulationError(f"no extracted capacitance on net {net}")
    return total


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                         text.strip().lower())
    if match is None:
        raise spice.SimulationError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2)]
    return value


def _load_devices(stage):
    # the next stage's input devices, gates on out
    loads = []
    for role in ("mpu", "mnin"):
        device = stage.device(role)
        source = "vdd" if device.kind == "pmos" else "vss"
        loads.append(connectivity.Device(f"load_{role}", device.kind, "next", LOAD_NET, source,
                                  device.bulk, device.w, device.l, device.ng))
    return loads


def trip_voltage(stage, corner, run_dir):
    """Switching threshold of the stage's second inverter, from a DC sweep."""
    inverter = [stage.device("mp2"), stage.device("mn2")]
    deck = spice.render("stage_trip.sp.j2", corner=corner, devices=inverter)
    output = spice.run(deck, run_dir, "stage_trip.sp")
    return spice.measures(output, ["vtrip"])["vtrip"]


def _capacitance_probes(devices):
    # gate charge of every device on a signal node, junctions of every drain or source on one
    # the Miller term counts each gate-drain overlap between a and out twice, since out swings
    # the full supply while a falls
    on_starved, on_out, probes = [], [], []

    def probe(device, quantity, net):
        key = f"@n.x{device.name}.n{device.model}[{quantity}]"
        probes.append((device.name, device.model, quantity))
        (on_starved if net == STARVED_NET else on_out).append(key)

    for device in devices:
        if device.gate in (STARVED_NET, LOAD_NET):
            probe(device, "cgg", device.gate)
            if device.gate == STARVED_NET and device.drain == LOAD_NET:
                probe(device, "cgdol", STARVED_NET)
        for pin, quantity in (("drain", "cjd"), ("source", "cjs")):
            net = getattr(device, pin)
            if net in (STARVED_NET, LOAD_NET):
                probe(device, quantity, net)
    return on_starved, on_out, probes


def hand_calculation(stage, corner, run_dir, wiring_a_f=0.0, wiring_out_f=0.0):
    """I_D and node capacitances from an operating point halfway down the starved swing."""
    run_dir = Path(run_dir)
    v_trip = trip_voltage(stage, corner, run_dir / "trip")
    v_starved = (corner.vdd + v_trip) / 2

    loads = _load_devices(stage)
    on_starved, on_out, probes = _capacitance_probes(stage.devices + loads)
    deck = spice.render("stage_op.sp.j2", corner=corner, vin=V_COM, v_starved=v_starved,
                        devices=stage.devices, loads=loads, probes=probes)
    output = spice.run(deck, run_dir / "op", "stage_op.sp")
    values = spice.measures(output, ["-i(va)"] + on_starved + on_out)

    c_starved = sum(abs(values[key]) for key in on_starved) + wiring_a_f
    c_out = sum(abs(values[key]) for key in on_out) + wiring_out_f
    return HandCalc(corner.name, corner.vdd, v_trip, values["-i(va)"], c_starved, c_out)


def transition(corner, netlist, run_dir, tstep="20p", high_ns=6, period_ns=12, vin=V_COM, v_trip=None):
    """Simulate one starved transition of the stage in netlist, driven and loaded by copies;
    with v_trip, also the window from the input's edge to node a's fall through it."""
    deck = spice.render("stage_transition.sp.j2", corner=corner, vin=vin,
                        netlist=str(Path(netlist).resolve()), tstep=tstep,
                        high_ns=high_ns, period_ns=period_ns, v_trip=v_trip)
    output, cpu = spice.run_timed(deck, run_dir, "stage_transition.sp")
    names = ["tstage", "treset", "qeval", "qreset"] + (["twindow"] if v_trip is not None else [])
    values = spice.measures(output, names)
    return Transition(corner.name, values["tstage"], values["treset"],
                      -values["qeval"], -values["qreset"], cpu, values.get("twindow"))


def reset_delays(corner, netlist, run_dir, inputs, high_ns=120, tstep="20p"):
    """Reset delay of the stage after a completed starved edge, at each line input in volt.

    The default high phase holds two starved edges at ss_cold and vin = 0.35 V (41 ns
    each, extracted); an edge that does not complete leaves its measure unprinted, and
    the run fails.
    """
    return {vin: transition(corner, netlist, Path(run_dir) / f"vin_{vin:.3f}", tstep,
                            high_ns, 2 * high_ns, vin)
            for vin in inputs}


def spread(values):
    """Greatest over least of positive figures: 1 when they agree."""
    values = list(values)
    if len(values) < 2:
        raise ValueError(f"a spread needs two figures or more (got {values})")
    if any(not value > 0 for value in values):
        raise ValueError(f"a spread needs positive figures (got {values})")
    return max(values) / min(values)


@dataclass
class Characterisation:
    corner: str
    hand: HandCalc
    transition: Transition
    wiring_a_f: float
    wiring_out_f: float

    @property
    def delay_ratio(self):
        """Node a's window, simulated, over C_L (vdd - V_M) / I_D."""
        return self.transition.twindow_s / self.hand.delay_s

    @property
    def energy_ratio(self):
        return self.transition.energy_j(self.hand.vdd) / self.hand.energy_j


def characterise(sizing, netlist, corner, run_dir, tstep="20p"):
    """One starved transition of an extracted stage beside its hand calculation."""
    run_dir = Path(run_dir)
    text = Path(netlist).read_text()
    wiring_a = wiring_capacitance(text, STARVED_NET)
    wiring_out = wiring_capacitance(text, LOAD_NET)
    stage = delay_stage.build(sizing)
    hand = hand_calculation(stage, corner, run_dir / "hand", wiring_a, wiring_out)
    simulated = transition(corner, netlist, run_dir / "tran", tstep, v_trip=hand.v_trip)
    return Characterisation(corner.name, hand, simulated, wiring_a, wiring_out)


def report_rows(results):
    header = ("| corner | I_D (uA) | C_a (fF) | C_out (fF) | hand C·(vdd-V_M)/I (ns) | window (ns) "
              "| ratio | t_stage (ns) | reset (ns) | E (fJ) | C·vdd² (fJ) | ratio |")
    rows = [header, "|" + "---|" * 12]
    for item in results:
        hand, tran = item.hand, item.transition
        rows.append(
            f"| {item.corner} | {hand.current_a * 1e6:.1f} | {hand.c_starved_f * 1e15:.1f} "
            f"| {hand.c_out_f * 1e15:.1f} | {hand.delay_s * 1e9:.3f} "
            f"| {tran.twindow_s * 1e9:.3f} | {item.delay_ratio:.2f} | {tran.tstage_s * 1e9:.3f} "
            f"| {tran.treset_s * 1e9:.3f} "
            f"| {tran.energy_j(hand.vdd) * 1e15:.1f} | {hand.energy_j * 1e15:.1f} "
            f"| {item.energy_ratio:.2f} |")
    return rows
