"""Delay and energy of the comparator's fixed path, the multiplexers, the detector and the
decoder after the lines, per corner and through the calibration cache."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gougeline import design, spice
from gougeline.benches import devicenoise
from gougeline.cells import mode_decoder, phase_detector, tap_mux
from gougeline.connectivity import Cell
from gougeline.engine import stagenoise
from gougeline.engine.calibration import (HIGH_NS, PERIOD_NS, RAW, START_NS, TSTEP, ExtractionError,
                                          cached_run, fall_time, rise_time, single_plot, vector)

STAGES = tap_mux.TAPS
SIDES = phase_detector.SIDES
MODE = 1
FOLDER = "fixed_path"

# edges in ns: tapp1 starts to rise this long after clk, tapn1 later by the skew,
# and both start to fall this long after clk has started to fall
CLK_EDGE_NS = 0.05
TAP_DELAY_NS = 1.0
TAP_SKEW_NS = 0.5
TAP_RESET_NS = 0.2
EDGE_PS = 100

RESET_FRACTION = 0.1
# the slope of linep is the secant between vdd/2 ± this fraction of vdd
SLEW_SPAN = 0.1

SAVED = ("v(clk)", "v(tapp1)", "v(tapn1)", "v(linep)", "v(linen)", "v(outp)", "v(outn)",
         "i(vfixed)", "i(vtapp1)", "i(vtapn1)")


def ports():
    directions = {"clk": "input"}
    directions.update({f"set{bit}": "input" for bit in range(3)})
    directions.update({f"tap{side}{i}": "input" for side in SIDES for i in range(1, STAGES + 1)})
    directions.update({"outp": "output", "outn": "output", "vdd": "inout", "vss": "inout"})
    return directions


def build(sizing):
    """The decoder, both multiplexers and the detector, wired as in tdc_comparator."""
    directions = ports()
    cell = Cell("fixed_path", list(directions), directions)
    rails = {"vdd": "vdd", "vss": "vss"}

    decoded = {f"ctl{i}": f"ctl{i}" for i in range(1, STAGES + 1)}
    selects = {f"sel{i}": f"sel{i}" for i in range(0, STAGES + 1)}
    selects.update({f"selb{i}": f"selb{i}" for i in range(1, STAGES + 1)})
    cell.add_instance("xdec", mode_decoder.build(sizing), set0="set0", set1="set1", set2="set2",
                      **decoded, **selects, **rails)

    mux = tap_mux.build(sizing)
    for side in SIDES:
        taps = {f"tap{i}": f"tap{side}{i}" for i in range(1, STAGES + 1)}
        cell.add_instance(f"xmux{side}", mux, **taps, **selects, out=f"line{side}", **rails)
    cell.add_instance("xpd", phase_detector.build(sizing), inp="linep", inn="linen", clk="clk",
                      outp="outp", outn="outn", **rails)
    return cell


# deck

def tap_sources(edge_ps):
    """(tap, delay in ns, width in ns) of the two driven taps."""
    fall = START_NS + CLK_EDGE_NS + HIGH_NS + TAP_RESET_NS
    found = []
    for index, side in enumerate(SIDES):
        delay = START_NS + TAP_DELAY_NS + index * TAP_SKEW_NS
        width = fall - delay - edge_ps / 1000
        if not width > 0:
            raise ValueError(f"a tap edge of {edge_ps} ps does not end before the taps fall")
        found.append((f"tap{side}1", round(delay, 6), round(width, 6)))
    return found


def fixed_deck(sizing, corner, c_line=0.0, c_tap=0.0, edge_ps=EDGE_PS, wiring=None):
    """The deck of one corner. wiring maps nets of the fixed path to the drawn wiring on
    them, in farad, added to c_line on linep and linen."""
    if not c_line >= 0 or not c_tap >= 0:
        raise ValueError(f"c_line and c_tap must be zero or more, got {c_line} and {c_tap}")
    wiring = dict(wiring or {})
    nets = {net for device in build(sizing).flat() for net in (device.drain, device.gate, device.source)}
    for net, value in wiring.items():
        if net not in nets:
            raise ValueError(f"the fixed path has no net {net} to take wiring")
        if not value >= 0:
            raise ValueError(f"wiring on {net} must be zero or more, got {value}")
    if not edge_ps > 0:
        raise ValueError(f"edge_ps must be positive, got {edge_ps}")
    # the driven taps are ideal sources, so c_tap moves no figure here; the stage's c_out
    # is where that wiring slows an edge
    settings = [(f"set{bit}", (MODE >> bit) & 1) for bit in range(3)]
    held = [f"tap{side}{i}" for side in SIDES for i in range(2, STAGES + 1)]
    return spice.render("calibration_fixed_path.sp.j2", corner=corner, mode=MODE,
                        devices=build(sizing).flat(), settings=settings, taps=tap_sources(edge_ps),
                        held=held, lines=[f"line{side}" for side in SIDES], c_line=c_line,
                        wiring=sorted(wiring.items()),
                        c_tap=c_tap, edge_ps=edge_ps, start_ns=START_NS, clk_edge_ns=CLK_EDGE_NS, high_ns=HIGH_NS,
                        period_ns=PERIOD_NS, tstep=TSTEP, saved=SAVED, raw=RAW)


# reading

@dataclass(frozen=True)
class FixedPath:
    corner: str
    t_mux: float
    t_pd: float
    e_fixed: float
    t_reset: float
    line_slew: float
    cpu_seconds: float


def settled_time(time, wave, level, after, label=""):
    """The time after `after` from which wave stays below level to the end of the record."""
    late = time > after
    above = np.flatnonzero(late & (wave >= level))
    if len(above) == 0:
        return after
    index = above[-1]
    if index == len(time) - 1:
        raise ExtractionError(f"{label}: still above {level:.3f} V as the record ends")
    earlier, later = wave[index], wave[index + 1]
    fraction = (earlier - level) / (earlier - later)
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def read_fixed(corner, outcome):
    plot = single_plot(outcome)
    label = str(outcome.raw)

    def get(name):
        return vector(plot, name, outcome.raw)

    time = get("time")
    waves = {name: get(name) for name in SAVED}
    half = corner.vdd / 2
    start = START_NS * 1e-9
    stop = start + PERIOD_NS * 1e-9
    if np.count_nonzero((time >= start) & (time <= stop)) < 2 or time[-1] < stop * (1 - 1e-9):
        raise ExtractionError(f"{label}: the run ends before one clock period is over")

    # evaluation
    clk_rise = rise_time(time, waves["v(clk)"], half, 0.0, f"{label}: clk")
    clk_fall = fall_time(time, waves["v(clk)"], half, clk_rise, f"{label}: clk")
    tap_rise = rise_time(time, waves["v(tapp1)"], half, clk_rise, f"{label}: tapp1")
    line_rise = rise_time(time, waves["v(linep)"], half, clk_rise, f"{label}: linep")
    out_rise = rise_time(time, waves["v(outp)"], half, line_rise, f"{label}: outp")
    if not tap_rise < line_rise:
        raise ExtractionError(f"{label}: linep rises {(tap_rise - line_rise) * 1e12:.1f} ps "
                              f"before tapp1")
    if not out_rise < clk_fall:
        raise ExtractionError(f"{label}: outp rises only after clk falls")
    high = (time >= clk_rise) & (time <= clk_fall)
    loser = float(np.max(waves["v(outn)"][high]))
    if loser >= half:
        raise ExtractionError(f"{label}: outn reaches {loser:.3f} V while clk is high, "
                              f"in the same evaluation as outp")

    # slope of linep
    lower = rise_time(time, waves["v(linep)"], half - SLEW_SPAN * corner.vdd, clk_rise, f"{label}: linep")
    upper = rise_time(time, waves["v(linep)"], half + SLEW_SPAN * corner.vdd, lower, f"{label}: linep")
    line_slew = 2 * SLEW_SPAN * corner.vdd / (upper - lower)

    # reset
    floor = RESET_FRACTION * corner.vdd
    settled = max(settled_time(time, waves[name], floor, clk_fall, f"{label}: {name}")
                  for name in ("v(linep)", "v(linen)", "v(outp)", "v(outn)"))

    # one evaluation and one reset: the clock's rise to the next rise
    window = (time >= start) & (time <= stop)
    charge = -float(np.trapezoid(waves["i(vfixed)"][window], time[window]))
    if not charge > 0:
        raise ExtractionError(f"{label}: the fixed path drew {charge:.3e} C from its supply")
    # the selected transmission gates and node m of each multiplexer are charged from the
    # taps, which in the comparator the stages draw from vdd; the charge that flows back into
    # a tap as it falls goes to vss through the stage, so only the delivered part counts
    charge += sum(float(np.trapezoid(np.clip(-waves[f"i(vtap{side}1)"][window], 0, None), time[window]))
                  for side in SIDES)

    return FixedPath(corner.name, line_rise - tap_rise, out_rise - line_rise, corner.vdd * charge,
                     settled - clk_fall, line_slew, outcome.cpu_seconds)


# the whole characterisation

def characterise(sizing, corners, root="build/calibration", jobs=3, c_line=0.0, c_tap=0.0, wiring=None,
                 edges=None):
    """FixedPath of every corner by name, from cached or new runs under root. edges gives
    the taps' ramp in ps by corner name, EDGE_PS where it names none."""
    if jobs < 1:
        raise ValueError(f"jobs must be 1 or more, got {jobs}")
    edges = edges or {}
    decks = {corner.name: fixed_deck(sizing, corner, c_line, c_tap, edges.get(corner.name, EDGE_PS), wiring)
             for corner in corners}
    root = Path(root)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {corner.name: pool.submit(cached_run, decks[corner.name], root / corner.name / FOLDER)
                   for corner in corners}
        outcomes = {name: future.result() for name, future in futures.items()}
    return {corner.name: read_fixed(corner, outcomes[corner.name]) for corner in corners}


# report

def report_rows(results):
    rows = ["| corner | t_mux (ps) | t_pd (ps) | E_fixed (fJ) | t_reset (ps) | linep slew (V/ns) | CPU (s) |",
            "|" + "---|" * 7]
    for item in results.values():
        rows.append(f"| {item.corner} | {item.t_mux * 1e12:.1f} | {item.t_pd * 1e12:.1f} "
                    f"| {item.e_fixed * 1e15:.1f} | {item.t_reset * 1e12:.1f} "
                    f"| {item.line_slew * 1e-9:.2f} | {item.cpu_seconds:.2f} |")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gougeline.engine.fixedpath",
                                     description="delay and energy of the fixed path per corner, "
                                                 "through the cache")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    parser.add_argument("--design", default="design/comparator.json")
    parser.add_argument("--limits", default="signoff/comparator.limits.toml")
    parser.add_argument("--root", default="build/calibration")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--c-line", type=float, default=0.0, help="wiring on linep and linen, in farad")
    parser.add_argument("--c-tap", type=float, default=0.0, help="wiring on the driven taps, in farad")
    args = parser.parse_args(argv)

    try:
        sizing = design.load(args.design)
        results = characterise(sizing, spice.named_corners(args.limits, args.corners), args.root, args.jobs,
                               args.c_line, args.c_tap)
    except (spice.SimulationError, design.DesignError, ValueError) as err:
        print(f"fixedpath: {err}", file=sys.stderr)
        return 1

    print("\n".join(report_rows(results)))
    total = sum(item.cpu_seconds for item in results.values())
    print(f"\nngspice CPU: {total:.2f} s over {len(results)} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())


# noise of the p line's multiplexer

# the taps are ideal sources here, so a charge on the selected tap moves nothing and the
# transmission gate's noise is seen from node m alone
MUX_NETS = (devicenoise.Net("m", "xmuxp_m", "xmuxp_m", "linep", "mux"),
            devicenoise.Net("mb", "xmuxp_mb", "xmuxp_mb", "linep", "mux"),
            devicenoise.Net("line", "linep", "linep", "linep", "mux"))


@dataclass(frozen=True)
class MuxNoise:
    thermal_s2: float
    flicker_s2: float
    cpu_seconds: float

    @property
    def total_s2(self):
        return self.thermal_s2 + self.flicker_s2


def mux_devices(sizing):
    keys = {net.net: net.key for net in MUX_NETS}
    return [devicenoise.Device(f"x{device.name}", device.kind, device.name, "mux", keys.get(device.drain),
                               keys.get(device.source))
            for device in build(sizing).flat() if device.name.startswith("xmuxp_")]


def mux_noise(sizing, corner, pool, root, band, c_line=0.0, c_tap=0.0, edge_ps=EDGE_PS, wiring=None):
    """The delay variance of the p line's multiplexer from every device's noise, in s², by
    impulse sensitivity, with its flicker counted over band."""
    found = mux_devices(sizing)
    level = corner.vdd / 2
    densities = [devicenoise.opvar(device, name, "") for device in found
                 for name in devicenoise.THERMAL + devicenoise.FLICKER + devicenoise.OPERATING]
    root = Path(root)

    def deck(saved, impulse="", stop_ns=None, runs=()):
        text = fixed_deck(sizing, corner, c_line, c_tap, edge_ps, wiring).replace(" ".join(SAVED), " ".join(saved))
        if not impulse:
            return text
        head = text[:text.index(".control")]
        control = [".control", "set num_threads=1", "set appendwrite"]
        for alters in runs:
            control += [*(f"alterparam {item}" for item in alters), "reset", f"save {' '.join(saved)}",
                        f"tran {TSTEP} {stop_ns:.6g}n", f"write {RAW} {' '.join(saved)}", "destroy all"]
        return head + impulse + "\n" + "\n".join(control + ["quit", ".endc", ".end", ""])

    reference = cached_run(deck(list(SAVED) + densities), root / "mux_noise_reference")
    plot = single_plot(reference)
    time = vector(plot, "time", reference.raw)
    vectors = {name: [float(value) for value in vector(plot, name, reference.raw)] for name in densities}
    record = devicenoise.function.Record(str(reference.raw), [float(value) for value in time], vectors)
    t_tap = rise_time(time, vector(plot, "v(tapp1)", reference.raw), level, START_NS * 1e-9, f"{reference.raw}: tapp1")
    t_line = rise_time(time, vector(plot, "v(linep)", reference.raw), level, t_tap, f"{reference.raw}: linep")
    impulses = devicenoise.mux_impulses(MUX_NETS, (t_tap, t_line))
    stop_ns = (t_line + 0.5 * (t_line - t_tap)) * 1e9
    nodes = {net.key: net for net in MUX_NETS}
    # one ngspice session per net, as in the stage's calibration
    grouped = stagenoise.sessions(impulses, MUX_NETS)
    futures = {key: pool.submit(cached_run, deck(["v(linep)"], stagenoise.pulse(nodes[key].node), stop_ns,
                                                 [alters for _, alters in runs]),
                                root / f"mux_impulses_{key}")
               for key, runs in grouped.items()}
    crossing, cpu = {}, reference.cpu_seconds
    for key, runs in grouped.items():
        outcome = futures[key].result()
        cpu += outcome.cpu_seconds
        crossing.update(stagenoise.session_crossings(outcome, runs, level, START_NS * 1e-9))
    sensitivity = stagenoise.sensitivities(impulses, crossing, f"{corner.name}: multiplexer")
    thermal = flicker = 0.0
    try:
        for device in found:
            item = devicenoise.contribution(device, record, sensitivity, band, prefix="")
            thermal += item.thermal_s2
            flicker += item.flicker_s2
    except devicenoise.DeviceNoiseError as err:
        raise ExtractionError(str(err)) from None
    return MuxNoise(thermal, flicker, cpu)
