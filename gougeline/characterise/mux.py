"""The tap multiplexer: its simulated tap-to-out delay and the hand estimate beside it."""

import dataclasses
import math
from dataclasses import dataclass
from pathlib import Path

from gougeline import spice, waveform
from gougeline.cells import gates, tap_mux
from gougeline.characterise import stage

TAPS = tap_mux.TAPS
OUT = "v(out)"

# schedule in ns from the start of each select's slot
SLOT_NS = 5.0
EDGE_NS = 0.1
UNSELECTED_RISE = 1.0
UNSELECTED_FALL = 2.0
SELECTED_RISE = 3.0
SELECTED_FALL = 4.0

# last slot, no select. Tap 7 rises under select 7 first and is still high as the selects
# drop, so out falls only if mhold pulls m low.
HOLD_SELECT = 1.0
HOLD_TAP_FALL = 2.0
ALL_RISE = 3.0
ALL_FALL = 4.0

RISE_DEVICES = ("mn1", "mp2")
FALL_DEVICES = ("mp1", "mn2")
BUFFER = ("mn1", "mp1", "mn2", "mp2")
NODES = ("m", "mb", "out")
MILLER = BUFFER + ("load_mp", "load_mn")


def load_devices(sizing):
    """One inverter at the logic drive size, its gate on out."""
    inverter = gates.library(sizing)["inv_drive"]
    nets = {"a": "out", "y": "load", "vdd": "vdd", "vss": "vss"}
    return [device.renamed(f"load_{device.name}", nets) for device in inverter.devices]


def select_levels(select):
    """Levels of sel0, sel1..7 and selb1..7 with one tap selected, or none for 0."""
    levels = {"sel0": int(select == 0)}
    levels.update({f"sel{i}": int(select == i) for i in range(1, TAPS + 1)})
    levels.update({f"selb{i}": int(select != i) for i in range(1, TAPS + 1)})
    return levels


def schedule(vdd):
    """PWL text of every driven input and the run's end in ns."""
    changes = {name: [] for name in select_levels(0)}
    changes.update({f"tap{i}": [(0.0, 0)] for i in range(1, TAPS + 1)})

    for select in range(1, TAPS + 1):
        start = slot_start(select)
        for name, value in select_levels(select).items():
            changes[name].append((start, value))
        for tap in range(1, TAPS + 1):
            if tap == select:
                changes[f"tap{tap}"] += [(start + SELECTED_RISE, 1), (start + SELECTED_FALL, 0)]
            else:
                changes[f"tap{tap}"] += [(start + UNSELECTED_RISE, 1), (start + UNSELECTED_FALL, 0)]

    last = slot_start(0)
    changes[f"tap{TAPS}"] += [(last, 1), (last + HOLD_TAP_FALL, 0)]
    for name, value in select_levels(0).items():
        changes[name].append((last + HOLD_SELECT, value))
    for tap in range(1, TAPS + 1):
        changes[f"tap{tap}"] += [(last + ALL_RISE, 1), (last + ALL_FALL, 0)]

    return [(name, spice.pwl(steps, vdd, EDGE_NS)) for name, steps in changes.items()], last + SLOT_NS


def slot_start(select):
    """Start of a select's slot in ns; the no-select slot comes last."""
    return ((select or TAPS + 1) - 1) * SLOT_NS


@dataclass
class MuxRun:
    corner: str
    vdd: float
    rising_s: dict
    falling_s: dict
    unselected_peak_v: dict
    settled_high_v: dict
    settled_low_v: dict
    before_hold_v: float
    held_v: float
    noselect_peak_v: float
    cpu_s: float

    @property
    def t_rise_s(self):
        return waveform.worst(self.rising_s.values())

    @property
    def t_fall_s(self):
        return waveform.worst(self.falling_s.values())


def _tap_delay(record, tap, edge, start_ns, stop_ns, vdd):
    found = waveform.delay(record, f"v(tap{tap})", OUT, vdd / 2, edge, edge, start_ns * 1e-9)
    if found > (stop_ns - start_ns) * 1e-9:
        raise waveform.WaveformError(f"{record.source}: out does not {edge} through vdd/2 "
                                     f"before tap{tap} moves again")
    return found


def measure(record, corner_name, vdd, cpu_s=0.0):
    """Delays and levels of out over the whole schedule, from one record."""
    ns = 1e-9
    rising, falling, unselected, high, low = {}, {}, {}, {}, {}
    for tap in range(1, TAPS + 1):
        start = slot_start(tap)
        unselected[tap] = waveform.peak(record, OUT, (start + UNSELECTED_RISE) * ns,
                                        (start + SELECTED_RISE) * ns)
        rising[tap] = _tap_delay(record, tap, "rise", start + SELECTED_RISE,
                                 start + SELECTED_FALL, vdd)
        high[tap] = waveform.level(record, OUT, (start + SELECTED_FALL) * ns)
        falling[tap] = _tap_delay(record, tap, "fall", start + SELECTED_FALL,
                                  start + SLOT_NS, vdd)
        low[tap] = waveform.level(record, OUT, (start + SLOT_NS) * ns)

    last = slot_start(0)
    before_hold = waveform.level(record, OUT, (last + HOLD_SELECT) * ns)
    held = waveform.level(record, OUT, (last + HOLD_TAP_FALL) * ns)
    noselect = waveform.peak(record, OUT, (last + ALL_RISE) * ns, record.time[-1])
    return MuxRun(corner_name, vdd, rising, falling, unselected, high, low,
                  before_hold, held, noselect, cpu_s)


def transient(sizing, netlist, corner, run_dir, tstep="20p"):
    """One transient of the mux in netlist through every select and the no-select case."""
    sources, stop = schedule(corner.vdd)
    vectors = [OUT] + [f"v(tap{i})" for i in range(1, TAPS + 1)]
    deck = spice.render("mux_transient.sp.j2", corner=corner, tstep=tstep, stop_ns=stop,
                        netlist=str(Path(netlist).resolve()), sources=sources,
                        ports=list(tap_mux.ports()), loads=load_devices(sizing),
                        vectors=vectors, raw="mux.raw")
    _, cpu = spice.run_timed(deck, run_dir, "mux_transient.sp")
    record = waveform.read(Path(run_dir) / "mux.raw", vectors)
    return measure(record, corner.name, corner.vdd, cpu)


@dataclass
class MuxHand:
    corner: str
    vdd: float
    gate_current_a: dict  # edge -> transmission-gate current, tap at its rail and m at vdd/2
    current_a: dict
    c_m_f: float
    c_mb_f: float
    c_out_f: float
    wiring_f: dict
    cpu_s: float

    def r_on_ohm(self, edge):
        """Large-signal on-resistance of the selected gate as m passes vdd/2."""
        return self.vdd / 2 / self.gate_current_a[edge]

    def terms_s(self, edge):
        """Delay of the gate and of each inverter.

        The gate charges m as R_on C_m. Each inverter moves its load by vdd/2 at its drive
        current (C vdd / 2 I_D) once its input has switched, and its input's edge, which a
        constant current takes 2 C vdd / 2 I to cover, adds half its length in quadrature:
        t = sqrt(t_step^2 + (t_ramp/2)^2), an empirical rule for a ramp input.
        """
        first, second = {"rise": RISE_DEVICES, "fall": FALL_DEVICES}[edge]
        gate = self.r_on_ohm(edge) * self.c_m_f
        step_first = stage.hand_delay(self.c_mb_f, self.vdd, self.current_a[first])
        step_second = stage.hand_delay(self.c_out_f, self.vdd, self.current_a[second])
        return {"gate": gate,
                "step_first": step_first, "step_second": step_second,
                "first": math.hypot(step_first, gate),
                "second": math.hypot(step_second, step_first)}

    def delay_s(self, edge):
        terms = self.terms_s(edge)
        return terms["gate"] + terms["first"] + terms["second"]

    def step_delay_s(self, edge):
        """The same sum with every input taken as a step."""
        terms = self.terms_s(edge)
        return terms["gate"] + terms["step_first"] + terms["step_second"]


def _drive_copies(cell):
    # each buffer device again, at V_GS = vdd and V_DS = vdd/2 on its own drain source
    copies = []
    for role in BUFFER:
        device = cell.device(role)
        gate, source = ("vdd", "vss") if device.kind == "nmos" else ("vss", "vdd")
        copies.append(dataclasses.replace(device, name=f"id_{role}", drain=f"d_{role}",
                                          gate=gate, source=source))
    return copies


def _falling_gate(cell):
    # the selected gate again, passing m down to a tap at vss
    return [dataclasses.replace(device, name=f"fall_{device.name}", drain="m_fall", source="tap_fall")
            for device in cell.flat() if device.name.startswith("xtg1_")]


def hand_estimate(sizing, netlist, corner, run_dir):
    """Gate currents, buffer currents and node capacitances of the mux from one operating
    point with m, mb and out at vdd/2 and tap 1 selected and high. A copy of the selected
    gate carries the falling edge's current, from m at vdd/2 to a tap at vss."""
    cell = tap_mux.build(sizing)
    devices = cell.flat() + load_devices(sizing)
    half = corner.vdd / 2

    biases = [("tap1", corner.vdd), ("m", half), ("mb", half), ("out", half),
              ("m_fall", half), ("tap_fall", 0.0)]
    biases += [(f"tap{i}", 0.0) for i in range(2, TAPS + 1)]
    biases += [(name, level * corner.vdd) for name, level in select_levels(1).items()]
    biases += [(f"d_{role}", half) for role in BUFFER]

    probes = spice.capacitance_probes(devices, NODES, MILLER)

    # current leaves a source at its positive node, so i() is negative where it drives
    currents = {role: ("-" if role.startswith("mn") else "") + f"i(vd_{role})" for role in BUFFER}
    prints = ["-i(vtap1)", "i(vtap_fall)"] + list(currents.values())
    prints += sorted({key for net in NODES for key in probes[net]})
    deck = spice.render("hand_op.sp.j2", corner=corner, biases=biases,
                        devices=devices + _drive_copies(cell) + _falling_gate(cell), prints=prints)
    output, cpu = spice.run_timed(deck, run_dir, "mux_op.sp")
    values = spice.measures(output, prints)

    text = Path(netlist).read_text()
    extra = {net: stage.wiring_capacitance(text, net) for net in NODES}
    node = {net: sum(abs(values[key]) for key in probes[net]) + extra[net] for net in NODES}
    gate_current = {"rise": values["-i(vtap1)"], "fall": values["i(vtap_fall)"]}
    for edge, current in gate_current.items():
        if current <= 0:
            raise spice.SimulationError(f"{run_dir}: no {edge} current through the selected transmission gate")
    return MuxHand(corner.name, corner.vdd, gate_current,
                   {role: values[key] for role, key in currents.items()},
                   node["m"], node["mb"], node["out"], extra, cpu)


def report_rows(runs, hand):
    """t_mux per corner, the greatest over the seven selects, beside the hand estimate."""
    rows = ["| corner | t_mux rise (ps) | t_mux fall (ps) | hand rise (ps) | hand fall (ps) "
            "| ratio rise | ratio fall | ngspice CPU (s) |", "|" + "---|" * 8]
    for run in runs:
        cells = [run.corner, f"{run.t_rise_s * 1e12:.1f}", f"{run.t_fall_s * 1e12:.1f}"]
        if hand is not None and hand.corner == run.corner:
            rise, fall = hand.delay_s("rise"), hand.delay_s("fall")
            cells += [f"{rise * 1e12:.1f}", f"{fall * 1e12:.1f}",
                      f"{run.t_rise_s / rise:.2f}", f"{run.t_fall_s / fall:.2f}"]
        else:
            cells += ["", "", "", ""]
        cells.append(f"{run.cpu_s:.2f}")
        rows.append("| " + " | ".join(cells) + " |")
    return rows
