"""A second reading of one offset_m7 sample at tt, kept as a committed case in tests/cases/offset:
a search on the decision at the outputs, the two-point form beside the bench's shortcut, and
the shortcut at a 5 ps and a 20 ps step."""

import argparse
import json
import math
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from gougeline import revision
from gougeline.benches import clock, function, noise, offset

GENERATOR = "python -m gougeline.checks.offsetcase"
SAMPLE = Path("build/signoff/comparator.sim.offset_m7/spec/offset_m7/tt_sample_1")
RUNS = Path("build/offset-case")
CASE = Path("tests/cases/offset/sample.json")
MODE = 7

# the decision runs take the decision bench's step, and the search ends once its bracket is
# this narrow
SEARCH_TSTEP = "20p"
SEARCH_WIDTH_MV = 0.02
SEARCH_START_MV = 0.5
SEARCH_RUNS = 16
# the case's gates: the search against the bench's figure, and the bench's step against 5 ps
AGREEMENT_MV = 0.1
STEP_ERROR_MV = 0.05
TWO_POINT_MV = (10.0, 2.0)
STEPS = ("5p", "20p", offset.TSTEP)
FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$", re.MULTILINE)


class OffsetCaseError(Exception):
    pass


def bench_figures(path):
    """The figures that the bench printed into its command.log, by name, each a list."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise OffsetCaseError(f"{path}: no such log") from None
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            found.setdefault(name, []).append(float(value))
        except ValueError:
            raise OffsetCaseError(f"{path}: {name} is not a number: {value!r}") from None
    for name in ("offset_mv", "line_difference_ps"):
        if name not in found:
            raise OffsetCaseError(f"{path}: the bench printed no {name}")
    return found


# decks

def run_deck(corner, sizes, vdd, difference_mv, tstep, stop_on, names):
    """One run from the operating point, stopped once an output has risen through vdd/2, or
    once both lines have passed the bench's stop level."""
    probes = " ".join(offset.probe(name) for name in names)
    bound_ns = offset.CLK_START_NS + offset.BOUND * corner.delay_s * 1e9
    if stop_on == "outputs":
        watch, level = f"bwatch watch 0 v=max({offset.probe('outp')},{offset.probe('outn')})", vdd / 2
    else:
        watch, level = f"bwatch watch 0 v=min({offset.probe('linep')},{offset.probe('linen')})", offset.STOP * vdd
    return "\n".join([
        f"* tdc_comparator offset case, mode {corner.mode} at {corner.name}: {difference_mv:+.6g} mV at {tstep}, "
        f"stopped on the {stop_on}",
        ".include header.spice",
        ".include cells.spice",
        ".include nodeset.inc",
        ".option noinit",
        f".param dv={difference_mv:.10g}m",
        *offset.sources(vdd, corner.mode, sizes),
        watch,
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        f"save {probes} v(watch)",
        f"stop when v(watch) > {level:.6g}",
        f"tran {tstep} {bound_ns:.4g}n",
        "rusage totiter",
        f"wrdata record.txt {probes}",
        "quit",
        ".endc",
        ".end", ""])


def simulate(folder, text):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    for name in ("header.spice", "cells.spice", "nodeset.inc", ".spiceinit"):
        shutil.copy(folder.parent / name, folder / name)
    try:
        _, iterations, _ = noise.ngspice(folder, "run.sp", "run.log")
    except noise.NoiseError as err:
        raise OffsetCaseError(str(err)) from None
    return iterations


def line_run(folder, corner, sizes, vdd, difference_mv, tstep):
    """The lines' time difference of one run, in s."""
    simulate(folder, run_deck(corner, sizes, vdd, difference_mv, tstep, "lines", offset.NAMES))
    found = offset.arrival(function.read(Path(folder) / "record.txt", offset.NAMES), vdd / 2, difference_mv, corner.mode)
    delta = offset.difference(found.lines)
    if delta is None:
        raise OffsetCaseError(f"{folder}: a line never rose")
    return delta


def decision(folder, corner, sizes, vdd, difference_mv):
    """Which output rose first after clk: +1 for outp, -1 for outn."""
    names = ("clk", "outp", "outn")
    simulate(folder, run_deck(corner, sizes, vdd, difference_mv, SEARCH_TSTEP, "outputs", names))
    record = function.read(Path(folder) / "record.txt", names)
    start = function.crossings(record.time, record.vectors["clk"], vdd / 2, True)[0]
    rises = {}
    for sign, name in ((1, "outp"), (-1, "outn")):
        found = [moment for moment in function.crossings(record.time, record.vectors[name], vdd / 2, True)
                 if moment > start]
        if found:
            rises[sign] = found[0]
    if not rises:
        raise OffsetCaseError(f"{folder}: neither output rose")
    return min(rises, key=rises.get)


def search(folder, corner, sizes, vdd, centre_mv):
    """A bracket [low, high] of the input difference at which the decision turns from outn to
    outp, narrowed by halves; every trial with its decision."""
    trials = []

    def decide(level):
        result = decision(Path(folder) / f"search{len(trials) + 1:02d}", corner, sizes, vdd, level)
        trials.append({"difference_mv": level, "winner": "outp" if result > 0 else "outn"})
        return result

    low, high = centre_mv - SEARCH_START_MV, centre_mv + SEARCH_START_MV
    while decide(low) > 0:
        low -= 2 * SEARCH_START_MV
        if len(trials) >= SEARCH_RUNS:
            raise OffsetCaseError(f"outp still wins at {low:g} mV")
    while decide(high) < 0:
        high += 2 * SEARCH_START_MV
        if len(trials) >= SEARCH_RUNS:
            raise OffsetCaseError(f"outn still wins at {high:g} mV")
    while high - low > SEARCH_WIDTH_MV:
        if len(trials) >= SEARCH_RUNS:
            raise OffsetCaseError(f"the bracket is still {high - low:.3g} mV wide after {len(trials)} runs")
        middle = (low + high) / 2
        if decide(middle) > 0:
            high = middle
        else:
            low = middle
    return (low, high), trials


def crossing_points(record, name, level, start):
    """The two time points of the record around the first rise of name through level after start."""
    time, values = record.time, record.vectors[name]
    for index in range(1, len(time)):
        if time[index] > start and values[index - 1] <= level < values[index]:
            return [[time[index - 1], values[index - 1]], [time[index], values[index]]]
    raise OffsetCaseError(f"{record.source}: {name} never rose")


def make(sample, runs, design_path=offset.DESIGN):
    sample, runs = Path(sample), Path(runs)
    for name in ("header.spice", "cells.spice", "nodeset.inc", "command.log", offset.record_name(1)):
        if not (sample / name).is_file():
            raise OffsetCaseError(f"{sample / name}: missing; run `signoff sim signoff/comparator.toml offset_m7 "
                                  "--corner tt --samples 1` first")
    seed = re.search(r"seed=(\d+)", (sample / "header.spice").read_text())
    if seed is None:
        raise OffsetCaseError(f"{sample / 'header.spice'}: no seed")
    data = clock.design_data(design_path)
    corner = offset.corner_data(data, "tt", MODE, design_path)
    sizes = offset.load_sizes(data, design_path)
    vdd = float(data["vdd"])
    figures = bench_figures(sample / "command.log")

    if runs.exists():
        shutil.rmtree(runs)
    runs.mkdir(parents=True)
    for name in ("header.spice", "cells.spice", "nodeset.inc"):
        shutil.copy(sample / name, runs / name)
    shutil.copy(noise.spiceinit(), runs / ".spiceinit")

    jobs = {f"shortcut_{step}": (0.0, step) for step in STEPS}
    for magnitude in TWO_POINT_MV:
        for sign in (1, -1):
            jobs[f"two_point_{sign * magnitude:+g}"] = (sign * magnitude, offset.TSTEP)
    with ThreadPoolExecutor(max_workers=4) as pool:
        futures = {name: pool.submit(line_run, runs / name, corner, sizes, vdd, level, step)
                   for name, (level, step) in jobs.items()}
        differences = {name: future.result() for name, future in futures.items()}
    bracket, trials = search(runs, corner, sizes, vdd, figures["offset_mv"][0])

    record = function.read(sample / offset.record_name(1), offset.NAMES)
    start = function.crossings(record.time, record.vectors["clk"], vdd / 2, True)[0]
    shortcut = {step: -differences[f"shortcut_{step}"] / corner.gain_s_per_v * 1e3 for step in STEPS}
    two_point = {}
    for magnitude in TWO_POINT_MV:
        points = [(sign * magnitude, differences[f"two_point_{sign * magnitude:+g}"]) for sign in (1, -1)]
        two_point[f"{magnitude:g}"] = offset.zero_mv(points, corner.gain_s_per_v)
    return {
        "generated": f"by `{GENERATOR}` from {sample} at commit {revision.commit()}",
        "corner": "tt", "mode": MODE, "seed": int(seed.group(1)), "vdd": vdd,
        "bench": {"offset_mv": figures["offset_mv"][0], "line_difference_ps": figures["line_difference_ps"][0],
                  "step": offset.TSTEP, "gain_ps_per_mv": corner.gain_s_per_v * 1e9},
        "shortcut_mv": shortcut,
        "two_point_mv": two_point,
        "search": {"step": SEARCH_TSTEP, "bracket_mv": list(bracket), "trials": trials},
        "record": {"clk_rise_s": start,
                   "linep": crossing_points(record, "linep", vdd / 2, start),
                   "linen": crossing_points(record, "linen", vdd / 2, start)},
    }


# judging the committed case

def faults(case):
    """What the case shows against its gates, one line each; empty when it holds them."""
    found = []
    figure = case["bench"]["offset_mv"]
    low, high = case["search"]["bracket_mv"]
    if high - low > SEARCH_WIDTH_MV * 1.001:
        found.append(f"the search's bracket is {high - low:.3g} mV wide, over {SEARCH_WIDTH_MV:g} mV")
    distance = max(0.0, low - figure, figure - high)
    if distance > AGREEMENT_MV:
        found.append(f"the bench's {figure:.4g} mV lies {distance:.3g} mV outside the search's bracket "
                     f"[{low:.4g}, {high:.4g}] mV, over {AGREEMENT_MV:g} mV")
    reference = case["shortcut_mv"]["5p"]
    error = case["shortcut_mv"][case["bench"]["step"]] - reference
    if not abs(error) <= STEP_ERROR_MV:
        found.append(f"the shortcut at {case['bench']['step']} is {error:+.3g} mV off its 5 ps reading, "
                     f"beyond {STEP_ERROR_MV:g} mV")
    return found


def load(path=CASE):
    path = Path(path)
    try:
        case = json.loads(path.read_text())
    except FileNotFoundError:
        raise OffsetCaseError(f"{path}: no such case") from None
    except json.JSONDecodeError as err:
        raise OffsetCaseError(f"{path}: unreadable ({err})") from None
    try:
        values = [case["bench"]["offset_mv"], *case["search"]["bracket_mv"], *case["shortcut_mv"].values(),
                  *case["two_point_mv"].values()]
        case["bench"]["step"], case["shortcut_mv"]["5p"]
    except (KeyError, TypeError, AttributeError):
        raise OffsetCaseError(f"{path}: lacks a bench figure, a bracket, a shortcut or a two-point zero") from None
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise OffsetCaseError(f"{path}: a figure is not a finite number")
    return case


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--sample", default=str(SAMPLE))
    parser.add_argument("--runs", default=str(RUNS))
    parser.add_argument("--out", default=str(CASE))
    options = parser.parse_args(argv)
    try:
        case = make(options.sample, options.runs)
    except (OffsetCaseError, function.RecordError, clock.ClockError) as err:
        print(f"{GENERATOR}: {err}", file=sys.stderr)
        return 1
    out = Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(case, indent=1) + "\n")
    for line in faults(case) or ["the case holds its gates"]:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
