"""The offset benches: one mismatch sample per command, read from the time difference at linep
and linen, which is what the phase detector decides on.

signoff runs it with the system python3, so this module uses the standard library only.
"""

import argparse
import math
import os
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from gougeline.benches import clock, function, noise

TAPS = function.TAPS
SIDES = function.SIDES
RANGE_MV = 250.0
DESIGN = "design/comparator.json"
# Read with a cubic through four points, 40 ps kept the mode-7 offset of the first sample
# within 0.015 mV of a 5 ps reference at tt (tests/cases/offset), and within 0.07 mV at
# ss_cold, ff_hot and under the quarter-width fault, where the straight line erred by up to
# 0.16 mV. Each run goes on until both lines pass STOP of vdd, so that two points follow
# every crossing of vdd/2.
TSTEP = "40p"
STOP = 0.9
CLK_START_NS = noise.CLK_START_NS
# a run whose lines have not both risen by this many times the mode's predicted delay at the
# corner is stopped; its sample prints nan
BOUND = 10.0
OPERATING = "operating.txt"
NODESET = "nodeset.inc"
SESSION_LOG = "session.log"
NAMES = ("clk", "linep", "linen", *(f"tap{side}{tap}" for side in SIDES for tap in range(1, TAPS + 1)))


class OffsetError(function.RecordError):
    pass


@dataclass(frozen=True)
class Form:
    """The runs of one sample: the input differences, in mV. One run at 0 mV is the shortcut,
    read over the mode's predicted gain; two runs at +d and -d give the zero of the line
    through them."""
    differences_mv: tuple

    @property
    def shortcut(self):
        return len(self.differences_mv) == 1


# Mode 7 takes the shortcut, since two runs per sample at three corners would cost about
# 150,000 Newton iterations against the 110,000 of the offset line. Mode 1 costs a quarter as
# much per run and its predicted gain reads 13 % under the drawn comparator's, so it takes
# the two-point form; the slope of its lines' time difference stayed within 3 % of 2.95 ps/mV
# from -30 mV to +30 mV in the first sample at tt.
FORMS = {7: Form((0.0,)), 1: Form((10.0, -10.0))}


@dataclass(frozen=True)
class Corner:
    name: str
    mode: int
    delay_s: float        # predicted decision delay of the mode at the corner
    gain_s_per_v: float   # predicted gain of the mode's last tap at the corner


def corner_data(data, corner, mode, path=DESIGN):
    try:
        entry = data["predictions"]["corners"][corner]["modes"][str(mode)]
        delay = float(entry["delay_ns"]) * 1e-9
        gain = float(entry["gain_ps_per_mv"]) * 1e-9
    except (KeyError, TypeError, ValueError):
        raise OffsetError(f"{path}: no predicted delay or gain of mode {mode} at corner {corner!r}") from None
    if not all(math.isfinite(value) and value > 0 for value in (delay, gain)):
        raise OffsetError(f"{path}: the predicted delay or gain of mode {mode} at {corner} is not positive")
    return Corner(corner, mode, delay, gain)


def load_sizes(data, path=DESIGN):
    """The logic drive inverter's nmos and pmos (w, l, ng) that loads each output."""
    try:
        devices = data["logic"]["devices"]
        found = {kind: tuple(float(devices[f"{kind}_drive"][key]) for key in ("w", "l")) +
                 (int(devices[f"{kind}_drive"]["ng"]),) for kind in ("n", "p")}
    except (KeyError, TypeError, ValueError):
        raise OffsetError(f"{path}: no logic drive sizes") from None
    return found


# decks

def probe(name):
    return function.PROBES.get(name, f"v(xdut.{name})")


def sources(vdd, mode, sizes):
    """The noise bench's sources without noise, in the mode, and an inverter of the logic drive
    size on each output."""
    found = noise.sources(vdd, mode=mode)
    for side in SIDES:
        for kind, rail in (("p", "vdd"), ("n", "vss")):
            width, length, fingers = sizes[kind]
            found.append(f"xload{side}_m{kind} load{side} out{side} {rail} {rail} sg13_lv_{kind}mos "
                         f"w={width:g}u l={length:g}u ng={fingers}")
    return found


# ngspice's own order: gmin stepping, then source stepping. Source stepping alone was cheaper
# (116 iterations on average against 167 over 36 samples), but where it failed ngspice went on
# to its transient operating point, which ran 27 minutes without an end on one ss_cold sample
# of the reduced netlist; gmin stepping found that point in 160 iterations.
OPERATING_OPTIONS = ("noopiter noinit",)


def operating_deck(header, netlist, vdd, mode, sizes, options=OPERATING_OPTIONS[0]):
    return "\n".join([
        f"* tdc_comparator offset bench, mode {mode}: operating point with clk low, for the runs' nodeset",
        f".include {header}",
        f".include {netlist}",
        f".option {options}",
        ".param dv=0",
        *sources(vdd, mode, sizes),
        *noise.operating_control(OPERATING)])


def record_name(index):
    return f"run{index:02d}.txt"


def session_deck(header, netlist, vdd, corner, form, sizes):
    probes = " ".join(probe(name) for name in NAMES)
    bound_ns = CLK_START_NS + BOUND * corner.delay_s * 1e9
    lines = [
        f"* tdc_comparator offset bench, mode {corner.mode} at {corner.name}: one mismatch sample",
        "* Each run starts from the operating point with clk low, clk rises once, and the run stops",
        f"* once both lines have passed {STOP:g} vdd, or at {bound_ns:.4g} ns, ten times the mode's predicted delay.",
        "* The sample's mismatch holds across reset.",
        f".include {header}",
        f".include {netlist}",
        f".include {NODESET}",
        ".option noinit",
        ".param dv=0",
        *sources(vdd, corner.mode, sizes),
        f"bboth both 0 v=min({probe('linep')},{probe('linen')})",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale"]
    for index, difference in enumerate(form.differences_mv, start=1):
        # delete all clears the save list with the breakpoints, so it is given again
        lines += [f"* run {index}: {difference:+g} mV",
                  f"alterparam dv={difference:.10g}m",
                  "reset",
                  "delete all",
                  f"save {probes} v(both)",
                  f"stop when v(both) > {STOP * vdd:.6g}",
                  f"tran {TSTEP} {bound_ns:.4g}n",
                  "rusage totiter",
                  f"wrdata {record_name(index)} {probes}",
                  "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def operating_point(folder, stem, deck, nodeset=None, driven=noise.DRIVEN, error=None):
    """The operating point that deck(options, record) writes into stem.txt, by each of
    OPERATING_OPTIONS in turn. Writes its nodeset into nodeset (stem.inc unless named) and
    returns the Newton iterations and CPU seconds of every attempt."""
    folder = Path(folder)
    record = folder / f"{stem}.txt"
    iterations = cpu = 0
    failure = None
    for attempt, options in enumerate(OPERATING_OPTIONS, start=1):
        record.unlink(missing_ok=True)
        name = f"{stem}{attempt}"
        (folder / f"{name}.sp").write_text(deck(options, record.name))
        try:
            _, spent, seconds = noise.ngspice(folder, f"{name}.sp", f"{name}.log")
        except noise.NoiseError as err:
            failure = str(err)
            spent, seconds = getattr(err, "spent", (0, 0.0))
        else:
            failure = None
        iterations += spent
        cpu += seconds
        if failure is None and record.is_file():
            break
    else:
        raise (error or OffsetError)(f"{folder}: no operating point with {' or '.join(OPERATING_OPTIONS)}"
                                     + (f" ({failure})" if failure else ""))
    (folder / (nodeset or f"{stem}.inc")).write_text(noise.nodeset(record.read_text(), record, driven))
    return iterations, cpu


def simulate(folder, header, netlist, vdd, corner, form, sizes):
    """The operating point, then the sample's runs in one session. Returns the Newton
    iterations and CPU seconds of both ngspice runs."""
    folder = Path(folder)
    shutil.copy(noise.spiceinit(), folder / ".spiceinit")
    for index in range(1, len(form.differences_mv) + 1):
        (folder / record_name(index)).unlink(missing_ok=True)
    first_iterations, first_cpu = operating_point(
        folder, Path(OPERATING).stem,
        lambda options, record: operating_deck(header, netlist, vdd, corner.mode, sizes, options), NODESET)
    (folder / "session.sp").write_text(session_deck(header, netlist, vdd, corner, form, sizes))
    _, iterations, cpu = noise.ngspice(folder, "session.sp", SESSION_LOG)
    return first_iterations + iterations, first_cpu + cpu


# records

@dataclass(frozen=True)
class Arrival:
    difference_mv: float
    lines: dict   # side -> rise of the line after clk's, in s; None if it never rose
    taps: dict    # side -> rise of the mode's last tap after clk's, in s; None if it never rose


def cubic_rise(time, values, level, after):
    """The first rise through level after `after`, where the cubic through the two points on
    either side meets it; the straight line between the middle two where a record's end leaves
    fewer points. None if the values never rise."""
    for index in range(1, len(time)):
        if time[index] <= after or not values[index - 1] <= level < values[index]:
            continue
        low, high = index - 1, index
        straight = time[low] + (level - values[low]) / (values[high] - values[low]) * (time[high] - time[low])
        if low < 1 or high + 1 >= len(time):
            return straight
        points = list(zip(time[low - 1:high + 2], values[low - 1:high + 2]))

        def curve(moment):
            total = 0.0
            for number, (here, value) in enumerate(points):
                term = value
                for other, (there, _) in enumerate(points):
                    if other != number:
                        term *= (moment - there) / (here - there)
                total += term
            return total

        # the cubic may leave the interval's ends on either side of level; then the line stands
        below, above = time[low], time[high]
        if not curve(below) <= level <= curve(above):
            return straight
        for _ in range(60):
            middle = (below + above) / 2
            if curve(middle) < level:
                below = middle
            else:
                above = middle
        return (below + above) / 2
    return None


def arrival(record, level, difference_mv, mode):
    edges = function.crossings(record.time, record.vectors["clk"], level, True)
    if len(edges) != 1:
        raise OffsetError(f"{record.source}: clk rises {len(edges)} times, not once")
    start = edges[0]

    def risen(name):
        values = record.vectors[name]
        if values[0] > level:
            raise OffsetError(f"{record.source}: {name} stands above vdd/2 at the start")
        found = cubic_rise(record.time, values, level, start)
        return None if found is None else found - start

    return Arrival(difference_mv, {side: risen(f"line{side}") for side in SIDES},
                   {side: risen(f"tap{side}{mode}") for side in SIDES})


def read_arrivals(folder, form, level, mode):
    found = []
    for index, difference in enumerate(form.differences_mv, start=1):
        record = function.read(Path(folder) / record_name(index), NAMES)
        found.append(arrival(record, level, difference, mode))
    return found


# estimator

def bounded(value_mv):
    """An offset held to the input range, so that a large one still prints a finite value."""
    if not math.isfinite(value_mv):
        return math.nan
    return max(-RANGE_MV, min(RANGE_MV, value_mv))


def difference(times):
    """linen's rise less linep's, positive when the p line wins; None if either never rose."""
    if times["p"] is None or times["n"] is None:
        return None
    return times["n"] - times["p"]


def slope(points):
    """The time difference's slope through two points, in s per mV."""
    if len(points) != 2:
        raise OffsetError(f"{len(points)} runs, where the estimator takes one or two")
    (first_mv, first), (second_mv, second) = sorted(points)
    if first_mv == second_mv:
        raise OffsetError(f"both runs are at {first_mv:g} mV")
    return (second - first) / (second_mv - first_mv)


def zero_mv(points, gain_s_per_v):
    """The input difference, in mV, at which the time difference vanishes: the time difference
    at 0 mV over the gain for one point, the zero of the line through two points. nan where a
    line never rose or the two points give no positive slope."""
    if any(delta is None for _, delta in points):
        return math.nan
    if len(points) == 1:
        (difference_mv, delta), = points
        return difference_mv - delta / gain_s_per_v * 1e3
    rate = slope(points)
    if not rate > 0:
        return math.nan
    first_mv, first = min(points)
    return first_mv - first / rate


@dataclass(frozen=True)
class Estimate:
    offset_mv: float          # at the lines, bounded
    unbounded_mv: float
    stages_mv: float          # at the mode's last tap, bounded: the stages without the multiplexers
    gain_ps_per_mv: float     # used by the shortcut, or the slope of the two points at the lines
    differences_ps: tuple     # at the lines, one per run
    missing: tuple            # lines that never rose


def estimate(arrivals, corner):
    line_points = [(item.difference_mv, difference(item.lines)) for item in arrivals]
    tap_points = [(item.difference_mv, difference(item.taps)) for item in arrivals]
    unbounded = zero_mv(line_points, corner.gain_s_per_v)
    stages = zero_mv(tap_points, corner.gain_s_per_v)
    if len(line_points) == 2 and all(delta is not None for _, delta in line_points):
        gain = slope(line_points) * 1e12
    else:
        gain = corner.gain_s_per_v * 1e9
    missing = tuple(f"line{side} at {item.difference_mv:+g} mV" for item in arrivals for side in SIDES
                    if item.lines[side] is None)
    differences = tuple(math.nan if delta is None else delta * 1e12 for _, delta in line_points)
    return Estimate(bounded(unbounded), unbounded, bounded(stages), gain, differences, missing)


# report

def number(value, digits=5):
    return "nan" if not math.isfinite(value) else f"{value:.{digits}g}"


def lines(result, corner, form):
    out = [f"offset_mv = {number(result.offset_mv)}",
           f"offset_stages_mv = {number(result.stages_mv)}"]
    if not form.shortcut:
        out.append(f"offset_gain_ps_per_mv = {number(result.gain_ps_per_mv, 4)}")
    out += [f"line_difference_ps = {number(value)}" for value in result.differences_ps]
    if form.shortcut:
        out.append(f"mode {corner.mode}: the lines' time difference at 0 mV over the predicted gain of "
                   f"{corner.gain_s_per_v * 1e9:.4g} ps/mV at {corner.name}")
    else:
        levels = " and ".join(f"{value:+g} mV" for value in form.differences_mv)
        out.append(f"mode {corner.mode}: the zero of the lines' time difference through {levels}")
    if abs(result.unbounded_mv) > RANGE_MV:
        out.append(f"the zero at {result.unbounded_mv:.4g} mV lies outside the input range and is printed "
                   f"as {result.offset_mv:g} mV")
    for text in result.missing:
        out.append(f"{text} never rose, so the offset is nan")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gougeline.benches.offset")
    parser.add_argument("--mode", type=int, choices=sorted(FORMS), required=True)
    parser.add_argument("--records", help="judge the records already in this folder, without simulating")
    options = parser.parse_args(argv)
    form = FORMS[options.mode]
    try:
        corner_name = noise.environment("SIGNOFF_CORNER")
        design = os.environ.get("GOUGELINE_DESIGN", DESIGN)
        try:
            data = clock.design_data(design)
        except clock.ClockError as err:
            raise OffsetError(str(err)) from None
        corner = corner_data(data, corner_name, options.mode, design)
        vdd = function.supply()
        if options.records:
            folder = Path(options.records)
        else:
            folder = Path(noise.environment("SIGNOFF_DIR"))
            header, netlist = noise.environment("SIGNOFF_HEADER"), noise.simulated_netlist(folder)
            iterations, cpu = simulate(folder, header, netlist, vdd, corner, form, load_sizes(data, design))
            print(f"Total iterations = {iterations}")
            print(f"ngspice_cpu_s = {cpu:.1f}")
        result = estimate(read_arrivals(folder, form, vdd / 2, options.mode), corner)
    except function.RecordError as err:
        print(f"gougeline.benches.offset: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines(result, corner, form)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
