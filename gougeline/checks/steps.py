"""The benches' time steps, chosen against a 5 ps reference on the extracted comparator, and
the mode decoder's settling time, kept as committed cases in tests/cases/steps."""

import argparse
import hashlib
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np

from gougeline import design, revision, spice, waveform
from gougeline.benches import decks, function
from gougeline.cells import mode_decoder, tdc_comparator

GENERATOR = "make step-case"

# each bench's tstep and what it judges
STEPS = {
    # the order of the lines at 1 mV in mode 1, 1.7 ps to 6 ps apart, and the decision time
    "decision": "20p",
    # only the winner at 10 mV, where the lines are at least 21 ps apart in mode 1 at ff_hot;
    # 150 ps and 200 ps let the wrong line win there
    "function": "100p",
    # delay and energy of each mode against a row of 30 %
    "modes": "100p",
    # time differences at the taps and lines, for the noise bench; the offset benches hold their
    # own step against 5 ps in tests/cases/offset
    "time_difference": "20p",
}

# what the committed cases must show of those steps
TAP_ERROR_PS = 0.2
LINE_ERROR_PS = 0.2
DECISION_ERROR_PS = 5.0
WINNER_ERROR_SHARE = 0.25
MODES_ERROR_PCT = 3.0
# the steps refused for the function and modes benches, each of which lets outn win the finding-5 cycle
COARSE_STEPS = ("150p", "200p")

REFERENCE_STEP = "5p"
READINGS = ("linear", "cubic")
OUTPUTS = ("outp", "outn")
TAPS = 7
RECORD = "wave.txt"
TIMEOUT_S = 3600

# one cycle from the operating point with clk low
RISE_NS = 0.5
EDGE_NS = 0.1
CYCLE_PROBES = ("v(clk)", "v(outp)", "v(outn)", "v(xdut.linep)", "v(xdut.linen)",
                *(f"v(xdut.tap{side}{index})" for side in "pn" for index in range(1, TAPS + 1)), "i(vdd)")


@dataclass(frozen=True)
class Sweep:
    name: str
    corner: str
    mode: int
    differences_mv: tuple
    steps: tuple
    stop_ns: float


SWEEPS = (
    Sweep("reference", "tt", 7, (1.0, -1.0), ("5p", "10p", "20p", "25p", "40p", "50p", "100p", "150p", "200p"), 9.0),
    # the function bench's first cycle, where a step of 200 ps let outn win
    Sweep("finding5", "ff_hot", 1, (10.0,), ("5p", "20p", "100p", "150p", "200p"), 4.0),
)

# decoder settling, clk low
DECODER_CORNERS = ("ss_cold", "tt")
CHANGES = ((0, 7), (7, 0), (3, 4), (4, 3), (6, 7), (1, 2), (7, 1))
DECODER_STEP = "10p"
SET_NS = 1.0
DECODER_STOP_NS = 7.0
BAND = 0.1
QUIET_NS = 1.0
DECODER_NET = re.compile(r"(ctl[1-7]|selb[1-7]|sel[0-7])(?:__\w+)?")

# the inputs' settling, clk low: the function bench's step from +250 mV to -250 mV at ss_cold,
# judged within INPUT_BAND_V of the final level
INPUT_CORNER = "ss_cold"
INPUT_STEP_MV = (250.0, -250.0)
INPUT_BAND_V = 0.001
INPUT_STEP = "2p"
INPUT_STOP_NS = 3.0
INPUT_NET = re.compile(r"(vin[pn])(?:__\w+)?")

COUNTS = {"Total iterations": "iterations", "Transient timepoints": "timepoints",
          "Total analysis time (seconds)": "analysis_cpu_s"}


class StepError(spice.SimulationError):
    pass


def seconds(step):
    """A step such as 20p in seconds."""
    found = re.fullmatch(r"(\d+(?:\.\d+)?)p", step)
    if not found:
        raise ValueError(f"a step is given in ps, as 20p (got {step!r})")
    return float(found.group(1)) * 1e-12


# records

def read(path):
    """A wrdata record with one time column and a header, read by the benches' reader; vectors
    are named without v() and the xdut prefix, currents as i(source)."""
    path = Path(path)
    try:
        with path.open() as text:
            header = [function.vector_name(word) for word in text.readline().split()]
    except FileNotFoundError:
        raise StepError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as err:
        raise StepError(f"{path}: unreadable ({err})") from None
    names = header[1:]
    if len(set(names)) != len(names):
        raise StepError(f"{path}: the header names a vector twice")
    try:
        found = function.read(path, names)
    except function.RecordError as err:
        raise StepError(str(err)) from None
    return waveform.Record(found.source, np.asarray(found.time),
                           {name: np.asarray(values) for name, values in found.vectors.items()})


# crossings

def interpolate(time, values, index, level):
    """Where the straight line between points index and index + 1 meets level."""
    before, after = values[index], values[index + 1]
    return float(time[index] + (time[index + 1] - time[index]) * (level - before) / (after - before))


def cubic(time, values, index, level):
    """Where the cubic through points index - 1 to index + 2 meets level between points index
    and index + 1; of several such roots, the one nearest the straight line's."""
    if index < 1 or index + 2 >= len(time):
        raise StepError(f"a crossing at {time[index]:.6g} s lies too near the record's end for a cubic")
    span = time[index + 1] - time[index]
    scaled = (time[index - 1:index + 3] - time[index]) / span
    coefficients = np.linalg.solve(np.vander(scaled, 4), values[index - 1:index + 3] - level)
    inside = [root.real for root in np.roots(coefficients)
              if abs(root.imag) < 1e-6 and -1e-6 <= root.real <= 1 + 1e-6]
    if not inside:
        raise StepError(f"the cubic around {time[index]:.6g} s does not meet {level:.4g} V between its middle points")
    straight = (interpolate(time, values, index, level) - time[index]) / span
    nearest = min(inside, key=lambda root: abs(root - straight))
    return float(time[index] + min(max(nearest, 0.0), 1.0) * span)


def first_rise(time, values, level, reading="linear", after=-math.inf):
    """The first time at or after `after` at which values rise through level, read linearly
    or from a cubic through four points; None if they never do."""
    if reading not in READINGS:
        raise ValueError(f"reading must be one of {READINGS}, got {reading!r}")
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    for index in np.flatnonzero((values[:-1] < level) & (values[1:] >= level)):
        found = (interpolate if reading == "linear" else cubic)(time, values, int(index), level)
        if found >= after:
            return found
    return None


def rise(record, name, level, reading="linear", after=-math.inf):
    """first_rise of a vector of a record; a vector that never rises fails."""
    found = first_rise(record.time, record[name], level, reading, after)
    if found is None:
        raise StepError(f"{record.source}: {name} does not rise through {level:.4g} V after {after:.6g} s")
    return found


def winner(record, level, after):
    """The output that rises through level first after a time."""
    risen = {}
    for name in OUTPUTS:
        found = first_rise(record.time, record[name], level, "linear", after)
        if found is not None:
            risen[name] = found
    if not risen:
        raise StepError(f"{record.source}: neither outp nor outn rises through {level:.4g} V")
    return min(risen, key=risen.get)


def cycle_figures(record, vdd, mode):
    """Winner, time differences at the lines and at the mode's tap (p side less n side) and
    decision time in ps by both readings, and the energy drawn from vdd over the record in pJ."""
    level = vdd / 2
    # clk is a ramp from its source, which a straight line reads exactly
    edge = rise(record, "clk", level)
    won = winner(record, level, edge)
    figures = {"winner": won}
    for key, (early, late) in {"line_ps": ("linep", "linen"), "tap_ps": (f"tapp{mode}", f"tapn{mode}")}.items():
        figures[key] = {reading: (rise(record, early, level, reading, edge)
                                  - rise(record, late, level, reading, edge)) * 1e12 for reading in READINGS}
    figures["decision_ps"] = {reading: (rise(record, won, level, reading, edge) - edge) * 1e12
                              for reading in READINGS}
    figures["energy_pj"] = -vdd * float(np.trapezoid(record["i(vdd)"], record.time)) * 1e12
    return figures


# settling of the decoder's outputs and of the inputs, clk low

def net_pieces(netlist, pattern, nets):
    """Every piece of each of nets in an extracted netlist, by net; pattern matches a piece and
    names its net as group 1."""
    path = Path(netlist)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise StepError(f"{path}: no extracted netlist") from None
    except (OSError, UnicodeDecodeError) as err:
        raise StepError(f"{path}: unreadable ({err})") from None
    found = {net: set() for net in nets}
    for line in lines:
        if line[:1].upper() not in ("R", "C", "X"):
            continue
        for word in line.split()[1:]:
            matched = pattern.fullmatch(word.lower())
            if matched and matched.group(1) in found:
                found[matched.group(1)].add(word.lower())
    missing = sorted(net for net, names in found.items() if not names)
    if missing:
        raise StepError(f"{path}: no piece of {', '.join(missing)}")
    return {net: sorted(names) for net, names in sorted(found.items())}


def decoder_pieces(netlist):
    """Every piece of each ctl, sel and selb net in an extracted netlist, by net."""
    return net_pieces(netlist, DECODER_NET, mode_decoder.expected(0))


def input_pieces(netlist):
    """Every piece of vinp and vinn in an extracted netlist, by net."""
    return net_pieces(netlist, INPUT_NET, ("vinp", "vinn"))


def decoder_levels(code, vdd):
    """The level in volts of each decoder output in a mode."""
    return {net: level * vdd for net, level in mode_decoder.expected(code).items()}


def settle_times(record, pieces, before, after, band, start_s):
    """The time in ns after start_s at which each piece last enters the band of band volts
    around its final level; None for a piece that never leaves it after start_s. before and
    after give each net's level in volts. A piece off its level at start_s or at the end, or
    still outside its band QUIET_NS before the end, fails."""
    time = record.time
    found = {}
    for net, names in pieces.items():
        for name in names:
            values = record[name]
            final = float(values[-1])
            start = waveform.level(record, name, start_s)
            if abs(start - before[net]) > band:
                raise StepError(f"{record.source}: {name} stands at {start:.3f} V before the change, "
                                f"off its level of {before[net]:.3f} V")
            if abs(final - after[net]) > band:
                raise StepError(f"{record.source}: {name} ends at {final:.3f} V, off its level of {after[net]:.3f} V")
            away = np.flatnonzero((np.abs(values - final) > band) & (time >= start_s))
            if not len(away):
                found[name] = None
                continue
            last = int(away[-1])
            edge = final + math.copysign(band, values[last] - final)
            entered = interpolate(time, values, last, edge)
            if time[-1] - entered < QUIET_NS * 1e-9:
                raise StepError(f"{record.source}: {name} is still outside its band at "
                                f"{entered * 1e9:.3f} ns, under {QUIET_NS:g} ns before the end")
            found[name] = (entered - start_s) * 1e9
    return found


def slowest(settles):
    """(ns, piece) of the piece that settles last; pieces with None never moved."""
    timed = [(ns, name) for name, ns in settles.items() if ns is not None]
    if not timed:
        raise StepError("no piece left its band")
    return max(timed)


# decks

def deck(title, corner, netlist, sources, loads, probes, tstep, stop_ns):
    lines = [f"* {title}",
             f".lib cornerMOSlv.lib mos_{corner.process}",
             f".temp {corner.temp:g}",
             ".option klu",
             f".include {Path(netlist).resolve()}",
             "",
             f"vdd vdd 0 {corner.vdd:g}",
             f"vload vload 0 {corner.vdd:g}",
             "vss vss 0 0"]
    lines += [f"{node if node.startswith('v') else 'v' + node} {node} 0 {value}" for node, value in sources.items()]
    lines.append(f"xdut {' '.join(tdc_comparator.ports())} tdc_comparator")
    lines += [f"X{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model} "
              f"w={device.w:g}u l={device.l:g}u ng={device.ng}" for device in loads]
    lines += ["",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              f"save {' '.join(probes)}",
              # without tmax ngspice steps no further than a fiftieth of the run, which caps a short
              # run's step but not a bench's
              f"tran {tstep} {stop_ns:g}n 0 {tstep}",
              f"wrdata {RECORD} {' '.join(probes)}",
              "rusage totiter tranpoints time",
              "quit",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def load_devices(sizing):
    """The benches' output loads, fed by vload so that i(vdd) is the comparator's alone."""
    return decks.load_devices(sizing, "vload")


def cycle_deck(corner, mode, difference_mv, step, stop_ns, netlist, loads):
    cycle = function.Cycle(mode, difference_mv)
    sources = {"clk": f"pwl(0 0 {RISE_NS:g}n 0 {RISE_NS + EDGE_NS:g}n {corner.vdd:g})",
               **{f"set{bit}": f"{value * corner.vdd:g}" for bit, value in enumerate(cycle.bits)},
               "vinp": f"{cycle.vinp:g}", "vinn": f"{cycle.vinn:g}"}
    title = f"step case: mode {mode} at {corner.name}, {difference_mv:+g} mV, tstep {step}, one cycle from clk low"
    return deck(title, corner, netlist, sources, loads, CYCLE_PROBES, step, stop_ns)


def settle_deck(corner, change, netlist, loads, pieces):
    sources = {"clk": "0"}
    for bit in range(3):
        before, after = (((code >> bit) & 1) * corner.vdd for code in change)
        sources[f"set{bit}"] = f"pwl(0 {before:g} {SET_NS:g}n {before:g} {SET_NS + EDGE_NS:g}n {after:g})"
    sources["vinp"] = sources["vinn"] = f"{function.VCOM:g}"
    probes = [probe(name) for names in pieces.values() for name in names]
    title = f"step case: mode decoder settling at {corner.name}, set {change[0]} to {change[1]} with clk low"
    return deck(title, corner, netlist, sources, loads, probes, DECODER_STEP, DECODER_STOP_NS)


def probe(piece):
    """A piece of a net inside the comparator, or a port by its own name."""
    return f"v(xdut.{piece})" if "__" in piece or piece not in tdc_comparator.ports() else f"v({piece})"


def input_levels(difference_mv):
    cycle = function.Cycle(TAPS, difference_mv)
    return {"vinp": cycle.vinp, "vinn": cycle.vinn}


def input_deck(corner, netlist, loads, pieces):
    """The inputs stepping from the first to the second of INPUT_STEP_MV with clk low in mode 7."""
    before, after = (input_levels(difference) for difference in INPUT_STEP_MV)
    sources = {"clk": "0", **{f"set{bit}": f"{corner.vdd:g}" for bit in range(3)}}
    for net in ("vinp", "vinn"):
        sources[net] = (f"pwl(0 {before[net]:g} {SET_NS:g}n {before[net]:g} "
                        f"{SET_NS + EDGE_NS:g}n {after[net]:g})")
    probes = [probe(name) for names in pieces.values() for name in names]
    title = (f"step case: input settling at {corner.name}, {INPUT_STEP_MV[0]:+g} mV to "
             f"{INPUT_STEP_MV[1]:+g} mV with clk low")
    return deck(title, corner, netlist, sources, loads, probes, INPUT_STEP, INPUT_STOP_NS)


def simulate(text, run_dir):
    """Runs a deck in its own folder; its record and ngspice's counts."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / RECORD).unlink(missing_ok=True)
    output = spice.run(text, run_dir, "deck.sp", TIMEOUT_S)
    counts = spice.measures(output, list(COUNTS))
    return read(run_dir / RECORD), {COUNTS[name]: value for name, value in counts.items()}


# cases

def run_name(sweep, difference_mv, step):
    return f"{sweep.name}/{'p' if difference_mv > 0 else 'n'}{abs(difference_mv):g}mv_{step}"


def label(run):
    return f"{run['step']}, {run['difference_mv']:+g} mV"


def reference_run(case, run):
    """The run at the reference step with the same input."""
    for other in case["runs"]:
        if other["step"] == case["reference_step"] and other["difference_mv"] == run["difference_mv"]:
            return other
    raise StepError(f"no {case['reference_step']} run beside {label(run)}")


def error(case, run, key, reading):
    """A figure of a run less the reference run's, read with a cubic."""
    return run[key][reading] - reference_run(case, run)[key]["cubic"]


def sweep_case(sweep, corner, results, heading):
    runs = []
    for difference in sweep.differences_mv:
        for step in sweep.steps:
            figures, counts = results[run_name(sweep, difference, step)]
            runs.append({"step": step, "difference_mv": difference,
                         "expected": "outp" if difference > 0 else "outn", **figures, **counts})
    case = {**heading, "corner": corner.name, "mode": sweep.mode, "tap": sweep.mode,
            "clk_ns": [RISE_NS, RISE_NS + EDGE_NS], "reference_step": REFERENCE_STEP,
            "reading": "crossings of vdd/2, linear or by the cubic through four points; "
                       "errors are against the reference run read with a cubic",
            "runs": runs}
    for run in runs:
        for key in ("line_ps", "tap_ps", "decision_ps"):
            run[key.replace("_ps", "_error_ps")] = {reading: error(case, run, key, reading) for reading in READINGS}
        energy = reference_run(case, run)["energy_pj"]
        run["energy_error_pct"] = 100 * (run["energy_pj"] / energy - 1)
    return case


def decoder_case(results, corners, heading):
    case = {**heading, "step": DECODER_STEP, "set_change_ns": [SET_NS, SET_NS + EDGE_NS],
            "settle": f"last entry into {BAND:g} vdd around the final level, after the set edge starts; "
                      "null for a piece that never left it",
            "corners": {}}
    for corner in corners:
        changes = []
        for change in CHANGES:
            settles, counts = results[f"decoder/{corner.name}_{change[0]}to{change[1]}"]
            ns, piece = slowest(settles)
            changes.append({"change": list(change), "slowest_ns": ns, "piece": piece, **counts, "settle_ns": settles})
        worst = max(changes, key=lambda entry: entry["slowest_ns"])
        case["corners"][corner.name] = {"vdd": corner.vdd, "slowest_ns": worst["slowest_ns"],
                                        "piece": worst["piece"], "change": worst["change"], "changes": changes}
    return case


def input_case(results, corner, heading):
    settles, counts = results["inputs"]
    ns, piece = slowest(settles)
    return {**heading, "corner": corner.name, "mode": TAPS, "step": INPUT_STEP,
            "difference_mv": list(INPUT_STEP_MV), "input_change_ns": [SET_NS, SET_NS + EDGE_NS],
            "settle": f"last entry into {INPUT_BAND_V * 1000:g} mV around the final level, after the "
                      "inputs' edge starts; null for a piece that never left it",
            "slowest_ns": ns, "piece": piece, **counts, "settle_ns": settles}


def rounded(value):
    if isinstance(value, float):
        return round(value, 4)
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    if isinstance(value, list):
        return [rounded(item) for item in value]
    return value


# judging the committed cases

def _runs_at(case, step):
    return [run for run in case["runs"] if run["step"] == step]


def _missing(case, step):
    return [] if _runs_at(case, step) else [f"no run at {step}"]


def _worst_error(case, run, key):
    return max(abs(error(case, run, key, reading)) for reading in READINGS)


def time_difference_faults(case, step):
    """Where the mode's tap at step is further than TAP_ERROR_PS from the reference."""
    found = _missing(case, step)
    for run in _runs_at(case, step):
        for reading in READINGS:
            off = error(case, run, "tap_ps", reading)
            if not abs(off) <= TAP_ERROR_PS:
                found.append(f"{label(run)}: tap {case['tap']} off by {off:+.3f} ps ({reading})")
    return found


def decision_faults(case, step):
    """Where step gives the wrong winner, or the lines or the decision stray from the reference
    by more than LINE_ERROR_PS or DECISION_ERROR_PS."""
    found = _missing(case, step)
    for run in _runs_at(case, step):
        if run["winner"] != run["expected"]:
            found.append(f"{label(run)}: {run['winner']} won")
            continue
        for key, limit in (("line_ps", LINE_ERROR_PS), ("decision_ps", DECISION_ERROR_PS)):
            for reading in READINGS:
                off = error(case, run, key, reading)
                if not abs(off) <= limit:
                    found.append(f"{label(run)}: {key.removesuffix('_ps')} off by {off:+.3f} ps ({reading})")
    return found


def winner_faults(case, step):
    """Where step gives the wrong winner, or a line difference off by WINNER_ERROR_SHARE of the
    reference's or more."""
    found = _missing(case, step)
    for run in _runs_at(case, step):
        if run["winner"] != run["expected"]:
            found.append(f"{label(run)}: {run['winner']} won")
            continue
        allowed = WINNER_ERROR_SHARE * abs(reference_run(case, run)["line_ps"]["cubic"])
        off = _worst_error(case, run, "line_ps")
        if not off < allowed:
            found.append(f"{label(run)}: the lines are off by {off:.3f} ps, not under {allowed:.3f} ps")
    return found


def coarse_faults(case, coarse, chosen):
    """Where the coarse step picks the right winner with the lines no further off than at the
    chosen step, so that the case no longer shows why the coarse step was refused."""
    found = _missing(case, coarse)
    for run in _runs_at(case, coarse):
        if run["winner"] != run["expected"]:
            continue
        beside = [other for other in _runs_at(case, chosen) if other["difference_mv"] == run["difference_mv"]]
        if not beside:
            found.append(f"{label(run)}: no run at {chosen} beside it")
        elif not _worst_error(case, run, "line_ps") > _worst_error(case, beside[0], "line_ps"):
            found.append(f"{label(run)}: the right winner, and the lines no further off than at {chosen}")
    return found


def modes_faults(case, step):
    """Where the decision time or the energy at step is MODES_ERROR_PCT or more off the reference."""
    found = _missing(case, step)
    for run in _runs_at(case, step):
        reference = reference_run(case, run)
        for reading in READINGS:
            off = 100 * error(case, run, "decision_ps", reading) / reference["decision_ps"]["cubic"]
            if not abs(off) < MODES_ERROR_PCT:
                found.append(f"{label(run)}: the decision is off by {off:+.2f} % ({reading})")
        off = 100 * (run["energy_pj"] / reference["energy_pj"] - 1)
        if not abs(off) < MODES_ERROR_PCT:
            found.append(f"{label(run)}: the energy is off by {off:+.2f} %")
    return found


def settle_faults(case, corner, limit_ns):
    """Where a piece at corner settles later than limit_ns after set changes."""
    if corner not in case["corners"]:
        return [f"no decoder run at {corner}"]
    found = []
    for change in case["corners"][corner]["changes"]:
        ns, piece = slowest(change["settle_ns"])
        if not ns <= limit_ns:
            found.append(f"{corner}, set {change['change'][0]} to {change['change'][1]}: {piece} settles "
                         f"{ns:.3f} ns after set, over {limit_ns:g} ns")
    return found


def input_settle_faults(case, limit_ns):
    """Where an input piece settles later than limit_ns after the inputs start to change."""
    ns, piece = slowest(case["settle_ns"])
    return [] if ns <= limit_ns else [f"{piece} settles {ns:.3f} ns after the inputs change, over {limit_ns:g} ns"]


# generator

@dataclass(frozen=True)
class Job:
    step_s: float
    text: str
    measure: object  # record -> figures


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gougeline.checks.steps")
    parser.add_argument("--design", default="design/comparator.json")
    parser.add_argument("--netlist", default="build/extracted/tdc_comparator.spice")
    parser.add_argument("--limits", default="signoff/comparator.limits.toml")
    parser.add_argument("--runs", default="build/steps")
    parser.add_argument("--out", default="tests/cases/steps")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        if not Path(args.netlist).is_file():
            raise StepError(f"{args.netlist}: no extracted netlist")
        loads = load_devices(design.load(args.design))
        corners = {corner.name: corner for corner in spice.corners(args.limits)}
        pieces = decoder_pieces(args.netlist)
        inputs = input_pieces(args.netlist)
        heading = {"generated": f"by `{GENERATOR}` from {args.netlist} at commit {revision.commit()}; "
                                "rerun it rather than edit this file",
                   "netlist_sha256": digest(args.netlist)}
        missing = sorted(({sweep.corner for sweep in SWEEPS} | set(DECODER_CORNERS) | {INPUT_CORNER}) - set(corners))
        if missing:
            raise StepError(f"{args.limits} has no corner {', '.join(missing)}")
    except (spice.SimulationError, design.DesignError, revision.RevisionError) as err:
        print(f"steps: {err}", file=sys.stderr)
        return 1

    jobs = {}
    for sweep in SWEEPS:
        corner = corners[sweep.corner]
        for difference in sweep.differences_mv:
            for step in sweep.steps:
                text = cycle_deck(corner, sweep.mode, difference, step, sweep.stop_ns, args.netlist, loads)
                jobs[run_name(sweep, difference, step)] = Job(
                    seconds(step), text, partial(cycle_figures, vdd=corner.vdd, mode=sweep.mode))
    for name in DECODER_CORNERS:
        for change in CHANGES:
            text = settle_deck(corners[name], change, args.netlist, loads, pieces)
            jobs[f"decoder/{name}_{change[0]}to{change[1]}"] = Job(
                seconds(DECODER_STEP), text,
                partial(settle_times, pieces=pieces, before=decoder_levels(change[0], corners[name].vdd),
                        after=decoder_levels(change[1], corners[name].vdd), band=BAND * corners[name].vdd,
                        start_s=SET_NS * 1e-9))

    corner = corners[INPUT_CORNER]
    levels = [input_levels(difference) for difference in INPUT_STEP_MV]
    jobs["inputs"] = Job(seconds(INPUT_STEP), input_deck(corner, args.netlist, loads, inputs),
                         partial(settle_times, pieces=inputs, before=levels[0], after=levels[1],
                                 band=INPUT_BAND_V, start_s=SET_NS * 1e-9))

    def work(name):
        record, counts = simulate(jobs[name].text, Path(args.runs) / name)
        return jobs[name].measure(record), counts

    # the finest steps first, so that the longest runs do not end the batch
    order = sorted(jobs, key=lambda name: jobs[name].step_s)
    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for name, future in [(name, pool.submit(work, name)) for name in order]:
            try:
                results[name] = future.result()
                print(f"steps: {name} done", flush=True)
            except (spice.SimulationError, ValueError, np.linalg.LinAlgError) as err:
                failures.append(f"{name}: {err}")
    if failures:
        for failure in failures:
            print(f"steps: {failure}", file=sys.stderr)
        return 1

    cases = {sweep.name: sweep_case(sweep, corners[sweep.corner], results, heading) for sweep in SWEEPS}
    cases["decoder"] = decoder_case(results, [corners[name] for name in DECODER_CORNERS], heading)
    cases["inputs"] = input_case(results, corners[INPUT_CORNER], heading)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, case in cases.items():
        (out / f"{name}.json").write_text(json.dumps(rounded(case), indent=1) + "\n")
    print(summary(cases))
    return 0


def summary(cases):
    lines = []
    for name in (sweep.name for sweep in SWEEPS):
        lines.append(f"{name}: step, mV, winner, error of line, tap, decision (ps, linear/cubic), "
                     "energy (%), iterations, CPU (s)")
        for run in cases[name]["runs"]:
            errors = "  ".join(f"{run[key]['linear']:+8.3f}/{run[key]['cubic']:+8.3f}"
                               for key in ("line_error_ps", "tap_error_ps", "decision_error_ps"))
            lines.append(f"  {run['step']:>5} {run['difference_mv']:+5g} {run['winner']}  {errors}  "
                         f"{run['energy_error_pct']:+6.2f}  {run['iterations']:6.0f}  {run['analysis_cpu_s']:6.1f}")
    for corner, entry in cases["decoder"]["corners"].items():
        lines.append(f"decoder at {corner}: slowest {entry['slowest_ns']:.3f} ns, {entry['piece']}, "
                     f"set {entry['change'][0]} to {entry['change'][1]}")
    entry = cases["inputs"]
    lines.append(f"inputs at {entry['corner']}: slowest {entry['slowest_ns']:.3f} ns, {entry['piece']}")
    return "\n".join(lines)


if __name__ == "__main__":
    sys.exit(main())
