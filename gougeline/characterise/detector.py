"""The phase detector: which output a pair of input edges selects, how fast, and whether
anything leaks out while clk is low."""

import dataclasses
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gougeline import spice, waveform
from gougeline.cells import gates, phase_detector
from gougeline.characterise import stage

SIDES = phase_detector.SIDES
OUTPUTS = {side: f"v(out{side})" for side in SIDES}
INPUTS = {side: f"v(in{side})" for side in SIDES}
ARBITER = {side: f"v(xdut.q{side})" for side in SIDES}
CLK = "v(clk)"

# schedule in ns from the start of each cycle
CYCLE_NS = 4.0
EDGE_NS = 0.05
CLK_RISE = 0.2
INPUT_RISE = 0.8
CLK_FALL = 2.2
INPUT_FALL = 2.6
LATE_FALL = 3.2
# outputs are judged low from this long after clk falls, once their own fall is over
SETTLE_NS = 0.3

# below a picosecond the arbiter's own systematic offset shows
SEPARATIONS_PS = (100, 20, 5, 1, 0.5, 0.2, 0.1)
T_PD_SEPARATION_PS = 100


@dataclass(frozen=True)
class Cycle:
    """One clk period. first is the side whose input rises first (None: both at once),
    and falls_first the side whose input falls first in reset (None: both at once)."""
    kind: str            # decide, together or reset
    first: str | None
    separation_ps: float
    falls_first: str | None = None

    @property
    def label(self):
        if self.kind == "together":
            return "inputs together"
        text = f"in{self.first} {self.separation_ps:g} ps first"
        if self.kind == "reset":
            text += f", in{self.falls_first} falls first in reset"
        return text


def cycles():
    found = [Cycle("decide", first, separation)
             for separation in SEPARATIONS_PS for first in SIDES]
    found.append(Cycle("together", None, 0))
    found += [Cycle("reset", first, T_PD_SEPARATION_PS, falls)
              for first in SIDES for falls in (first, _other(first))]
    return found


def _other(side):
    return "n" if side == "p" else "p"


def input_changes(cycle, start):
    """(time in ns, level) changes of inp and inn in one cycle."""
    changes = {}
    for side in SIDES:
        rise = start + INPUT_RISE
        if cycle.first is not None and side != cycle.first:
            rise += cycle.separation_ps / 1000
        fall = start + INPUT_FALL
        if cycle.falls_first is not None and side != cycle.falls_first:
            fall = start + LATE_FALL
        changes[side] = [(rise, 1), (fall, 0)]
    return changes


def schedule(vdd, plan):
    """PWL text of clk, inp and inn through the cycles of plan, and the run's end in ns."""
    clk = [(0.0, 0)]
    inputs = {side: [(0.0, 0)] for side in SIDES}
    for index, cycle in enumerate(plan):
        start = index * CYCLE_NS
        clk += [(start + CLK_RISE, 1), (start + CLK_FALL, 0)]
        for side, changes in input_changes(cycle, start).items():
            inputs[side] += changes
    sources = [("clk", spice.pwl(clk, vdd, EDGE_NS))]
    sources += [(f"in{side}", spice.pwl(inputs[side], vdd, EDGE_NS)) for side in SIDES]
    # the record runs a little past the last window, which ends as clk would rise again
    return sources, len(plan) * CYCLE_NS + CLK_RISE + 0.1


@dataclass(frozen=True)
class Decision:
    winner: str | None       # side whose output rose first, None if neither rose
    delay_first_s: float     # from the earlier input to the winning output, nan without one
    delay_later_s: float     # from the later input
    loser_peak_v: float      # the other output's highest level while clk is high
    overlap_v: float         # highest level that both outputs held at once
    held_v: float            # the winning output's level as the window ends, nan without one


def rising_output(record, side, vdd, start, stop):
    """First rise of one output through vdd/2 in [start, stop], or None."""
    for time in waveform.crossings(record, OUTPUTS[side], vdd / 2, "rise"):
        if start <= time <= stop:
            return time
    return None


def overlap(record, start, stop):
    """The highest level that outp and outn both exceed at one moment in [start, stop]."""
    if not start < stop:
        raise ValueError(f"overlap window [{start}, {stop}] is empty")
    high, low = record[OUTPUTS["p"]], record[OUTPUTS["n"]]
    inside = (record.time > start) & (record.time < stop)
    found = list(np.minimum(high, low)[inside])
    found += [min(waveform.level(record, OUTPUTS[side], at) for side in SIDES) for at in (start, stop)]

    # where the two cross between points, the lower of them peaks at the crossing
    apart = high - low
    for index in np.flatnonzero(apart[:-1] * apart[1:] < 0):
        share = apart[index] / (apart[index] - apart[index + 1])
        at = record.time[index] + share * (record.time[index + 1] - record.time[index])
        if start < at < stop:
            found.append(float(high[index] + share * (high[index + 1] - high[index])))
    return float(max(found))


def decision(record, vdd, start, stop):
    """The decision made between start (before either input rises) and stop (clk falling)."""
    arrivals = {side: waveform.first_crossing(record, INPUTS[side], vdd / 2, "rise", start)
                for side in SIDES}
    for side, time in arrivals.items():
        if time > stop:
            raise waveform.WaveformError(f"{record.source}: in{side} rises at {time:.6g} s, "
                                         f"after the window ends at {stop:.6g} s")
    earlier, later = min(arrivals.values()), max(arrivals.values())
    rises = {side: rising_output(record, side, vdd, start, stop) for side in SIDES}
    risen = {side: time for side, time in rises.items() if time is not None}
    if risen:
        winner = min(risen, key=risen.get)
        t_win = risen[winner]
        loser = _other(winner)
        loser_peak = waveform.peak(record, OUTPUTS[loser], start, stop)
        return Decision(winner, t_win - earlier, t_win - later, loser_peak, overlap(record, start, stop),
                        waveform.level(record, OUTPUTS[winner], stop))
    peak = max(waveform.peak(record, OUTPUTS[side], start, stop) for side in SIDES)
    return Decision(None, math.nan, math.nan, peak, overlap(record, start, stop), math.nan)


def clk_low_peaks(record, start, stop):
    """The highest level of each output in [start, stop], a window in which clk is low."""
    return {side: waveform.peak(record, OUTPUTS[side], start, stop) for side in SIDES}


def arbiter_lows(record, start, stop):
    """The lowest level of each arbiter NAND output in [start, stop]."""
    return {side: waveform.trough(record, ARBITER[side], start, stop) for side in SIDES}


@dataclass
class CycleResult:
    cycle: Cycle
    decision: Decision
    clk_low_v: dict        # side -> highest output level while clk is low
    arbiter_low_v: dict    # side -> lowest arbiter output while clk is low, reset cycles only

    def misses(self, vdd, fraction):
        """What this cycle got wrong: an output off its rail by more than fraction of vdd."""
        found = []
        limit = fraction * vdd
        made = self.decision
        if self.cycle.kind in ("decide", "reset"):
            if made.winner != self.cycle.first:
                found.append(f"out{self.cycle.first} should win, "
                             f"{'out' + made.winner if made.winner else 'neither output'} rose")
            elif made.loser_peak_v > limit:
                found.append(f"out{_other(made.winner)} reaches {made.loser_peak_v:.3f} V while out{made.winner} wins")
            if made.winner is not None and not made.held_v >= vdd - limit:
                found.append(f"out{made.winner} stands at {made.held_v:.3f} V as clk falls")
        if made.overlap_v > limit:
            found.append(f"both outputs stand at {made.overlap_v:.3f} V at once")
        for side, peak in self.clk_low_v.items():
            if peak > limit:
                found.append(f"out{side} reaches {peak:.3f} V while clk is low")
        return found

    def redecided(self, vdd):
        """Whether the arbiter took the other side in reset, the event that the clk gates hide."""
        if self.cycle.kind != "reset":
            return False
        return self.arbiter_low_v[_other(self.cycle.first)] < vdd / 2


@dataclass
class DetectorRun:
    corner: str
    vdd: float
    results: list
    cpu_s: float

    def find(self, kind, first, separation_ps, falls_first=None):
        for result in self.results:
            if result.cycle == Cycle(kind, first, separation_ps, falls_first):
                return result
        raise KeyError(f"{self.corner}: no cycle {kind} {first} {separation_ps} ps")

    def t_pd_s(self, first):
        """From the earlier input to its output, with the other input 100 ps behind."""
        return self.find("decide", first, T_PD_SEPARATION_PS).decision.delay_first_s

    def resolved_ps(self, fraction):
        """The smallest separation that is decided correctly in both orders, with every
        larger one, or None."""
        found = None
        for separation in sorted(SEPARATIONS_PS, reverse=True):
            if any(self.find("decide", first, separation).misses(self.vdd, fraction) for first in SIDES):
                break
            found = separation
        return found


def measure(record, corner_name, vdd, plan, cpu_s=0.0):
    ns = 1e-9
    results = []
    for index, cycle in enumerate(plan):
        start = index * CYCLE_NS
        made = decision(record, vdd, (start + CLK_RISE) * ns, (start + CLK_FALL) * ns)
        low = ((start + CLK_FALL + SETTLE_NS) * ns, (start + CYCLE_NS + CLK_RISE) * ns)
        arbiter = arbiter_lows(record, *low) if cycle.kind == "reset" else {}
        results.append(CycleResult(cycle, made, clk_low_peaks(record, *low), arbiter))
    return DetectorRun(corner_name, vdd, results, cpu_s)


def load_devices(sizing):
    """An inverter at the logic drive size on each output."""
    inverter = gates.library(sizing)["inv_drive"]
    found = []
    for side in SIDES:
        nets = {"a": f"out{side}", "y": f"load{side}", "vdd": "vdd", "vss": "vss"}
        found += [device.renamed(f"load{side}_{device.name}", nets) for device in inverter.devices]
    return found


def transient(sizing, netlist, corner, run_dir, plan=None, tstep="10p"):
    """One transient of the detector in netlist through the cycles of plan."""
    plan = plan or cycles()
    sources, stop = schedule(corner.vdd, plan)
    vectors = [CLK] + list(INPUTS.values()) + list(OUTPUTS.values()) + list(ARBITER.values())
    deck = spice.render("detector_transient.sp.j2", corner=corner, tstep=tstep, stop_ns=stop,
                        netlist=str(Path(netlist).resolve()), sources=sources,
                        ports=list(phase_detector.ports()), loads=load_devices(sizing),
                        vectors=vectors, raw="detector.raw")
    _, cpu = spice.run_timed(deck, run_dir, "detector_transient.sp")
    record = waveform.read(Path(run_dir) / "detector.raw", vectors)
    return measure(record, corner.name, corner.vdd, plan, cpu)


# the winning path of the p half, node by node, with the devices that drive each edge
PATH = ("qp", "xhp_g", "xhp_x", "outp")
EDGES = {"qp": "fall", "xhp_g": "rise", "xhp_x": "fall", "outp": "rise"}
# devices whose gate and drain swing apart on the path, so their gate-drain overlap counts twice
MILLER = ("xhp_xarb_mpa", "xhp_xarb_mna", "xhp_mfp", "xhp_mfn", "xhp_xgate_mpa", "xhp_xgate_mna",
          "xhp_xout_mp", "xhp_xout_mn", "loadp_mp", "loadp_mn")


def _drive_copies(cell):
    """Copies of each path stage's driving devices on their own drain at vdd/2, gates fully on:
    the arbiter's nmos stack, the filter pmos fed through the other side's pull-ups, the clk
    gate's nmos stack and the output pmos."""
    flat = {device.name: device for device in cell.flat()}

    def copy(name, drain, gate, source):
        return dataclasses.replace(flat[name], name=f"drive_{name}", drain=drain, gate=gate, source=source)

    return {
        "qp": [copy("xhp_xarb_mna", "d_qp", "vdd", "s_qp"), copy("xhp_xarb_mnb", "s_qp", "vdd", "vss")],
        "xhp_g": [copy("xhn_xarb_mpa", "s_g", "vss", "vdd"), copy("xhn_xarb_mpb", "s_g", "vss", "vdd"),
                  copy("xhp_mfp", "d_g", "vss", "s_g")],
        "xhp_x": [copy("xhp_xgate_mna", "d_x", "vdd", "s_x"), copy("xhp_xgate_mnb", "s_x", "vdd", "vss")],
        "outp": [copy("xhp_xout_mp", "d_out", "vss", "vdd")],
    }


DRIVE_NODES = {"qp": "d_qp", "xhp_g": "d_g", "xhp_x": "d_x", "outp": "d_out"}


@dataclass
class DetectorHand:
    corner: str
    vdd: float
    current_a: dict      # path node -> drive current with that node at vdd/2
    capacitance_f: dict  # path node -> devices and wiring
    wiring_f: dict
    cpu_s: float

    def terms_s(self):
        """Each node moves by vdd/2 at its drive current once its input has switched
        (C vdd / 2 I). The input's edge adds half its length in quadrature, the same ramp
        rule as the multiplexer's estimate, with the 0 to 100 % input edge first."""
        terms = {}
        ramp_half = EDGE_NS * 1e-9 / 2
        for node in PATH:
            step = stage.hand_delay(self.capacitance_f[node], self.vdd, self.current_a[node])
            terms[node] = math.hypot(step, ramp_half)
            ramp_half = step
        return terms

    def delay_s(self):
        return sum(self.terms_s().values())


def hand_estimate(sizing, netlist, corner, run_dir):
    """Drive currents and node capacitances of the winning path of the p half, from one
    operating point with inp high, inn low, clk high and every path node at vdd/2."""
    cell = phase_detector.build(sizing)
    devices = cell.flat() + load_devices(sizing)
    half = corner.vdd / 2
    copies = _drive_copies(cell)

    biases = [("inp", corner.vdd), ("inn", 0.0), ("clk", corner.vdd), ("qn", corner.vdd),
              ("xhn_g", 0.0), ("xhn_x", corner.vdd), ("outn", 0.0)]
    biases += [(node, half) for node in PATH]
    biases += [(drain, half) for drain in DRIVE_NODES.values()]

    probes = spice.capacitance_probes(devices, PATH, MILLER)

    # current leaves a source at its positive node, so i() is negative where an nmos pulls down
    currents = {node: ("-" if EDGES[node] == "fall" else "") + f"i(v{drain})"
                for node, drain in DRIVE_NODES.items()}
    prints = list(currents.values()) + sorted({key for node in PATH for key in probes[node]})
    drivers = [device for group in copies.values() for device in group]
    deck = spice.render("hand_op.sp.j2", corner=corner, biases=biases, devices=devices + drivers,
                        prints=prints)
    output, cpu = spice.run_timed(deck, run_dir, "detector_op.sp")
    values = spice.measures(output, prints)

    text = Path(netlist).read_text()
    wiring = {node: stage.wiring_capacitance(text, node) for node in PATH}
    capacitance = {node: sum(abs(values[key]) for key in probes[node]) + wiring[node] for node in PATH}
    current = {node: values[key] for node, key in currents.items()}
    for node, value in current.items():
        if value <= 0:
            raise spice.SimulationError(f"{run_dir}: no drive current for the {EDGES[node]} of {node}")
    return DetectorHand(corner.name, corner.vdd, current, capacitance, wiring, cpu)


def resolution_rows(runs, fraction):
    """The delay from the later input to the winning output, each separation and order
    down, each corner across; a wrong or missing decision is named instead."""
    rows = ["| separation (ps) | earlier input | " + " | ".join(f"{run.corner} (ps)" for run in runs) + " |",
            "|" + "---|" * (2 + len(runs))]
    for separation in SEPARATIONS_PS:
        for first in SIDES:
            cells = [f"{separation:g}", f"in{first}"]
            for run in runs:
                result = run.find("decide", first, separation)
                misses = result.misses(run.vdd, fraction)
                cells.append("; ".join(misses) if misses else f"{result.decision.delay_later_s * 1e12:.1f}")
            rows.append("| " + " | ".join(cells) + " |")
    return rows


def t_pd_rows(runs, hand):
    """t_pd per corner in both orders, with the hand estimate where it was made."""
    rows = ["| corner | t_pd, inp first (ps) | t_pd, inn first (ps) | hand estimate (ps) | ratio "
            "| resolved in both orders (ps) | ngspice CPU (s) |", "|" + "---|" * 7]
    for run in runs:
        cells = [run.corner, f"{run.t_pd_s('p') * 1e12:.1f}", f"{run.t_pd_s('n') * 1e12:.1f}"]
        if hand is not None and hand.corner == run.corner:
            cells += [f"{hand.delay_s() * 1e12:.1f}", f"{run.t_pd_s('p') / hand.delay_s():.2f}"]
        else:
            cells += ["", ""]
        resolved = run.resolved_ps(0.1)
        cells += [f"{resolved:g}" if resolved is not None else "none", f"{run.cpu_s:.2f}"]
        rows.append("| " + " | ".join(cells) + " |")
    return rows


def function_rows(runs):
    """Per corner: the highest level of a losing output, of both outputs at once and of
    either output while clk is low, over every cycle, and how the inputs rising together ended."""
    rows = ["| corner | losing output (mV) | both at once (mV) | while clk is low (mV) "
            "| inputs together | arbiter decided again in reset |", "|" + "---|" * 6]
    for run in runs:
        decided = [result for result in run.results if result.decision.winner]
        together = run.find("together", None, 0).decision
        ending = (f"out{together.winner} after {together.delay_first_s * 1e12:.0f} ps"
                  if together.winner else "neither output rose")
        again = sum(result.redecided(run.vdd) for result in run.results)
        reset = sum(result.cycle.kind == "reset" for result in run.results)
        rows.append(f"| {run.corner} "
                    f"| {max(result.decision.loser_peak_v for result in decided) * 1e3:.1f} "
                    f"| {max(result.decision.overlap_v for result in run.results) * 1e3:.1f} "
                    f"| {max(max(result.clk_low_v.values()) for result in run.results) * 1e3:.1f} "
                    f"| {ending} | {again} of {reset} cycles |")
    return rows
