"""The function and decision benches at the crossings of process, supply and temperature that the
three locked corners leave out, judged against the rows of signoff/crossings.toml."""

import argparse
import concurrent.futures
import math
import os
import re
import signal
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from gougeline import spice
from gougeline.benches import decision
from gougeline.checks import cost

CONFIG = "signoff/crossings.toml"
OUT = "build/crossings"
CROSSINGS = ("ss_hot_low", "ff_hot_low", "ff_cold_high", "sf", "fs")
BENCHES = ("function", "decision")
CORES = "2-7"
JOBS = 2

# signoff stops a deck after 30 minutes, so this only catches a hung signoff
TIMEOUT_S = 45 * 60

ROWS = {
    "function_errors": "function.function_errors",
    "outputs_in_reset": "function.outputs_in_reset",
    "tdec_ns": "decision.tdec_ns",
}
COUNTS = ("function_errors", "outputs_in_reset")
FIGURES = {
    "function": ("function_errors", "outputs_in_reset", "slowest_decision_ns", "slowest_reset_ns"),
    "decision": ("tdec_ns",),
}
SIGNS = tuple(f"{cycle.difference_mv:+g} mV" for cycle in decision.PLAN)

FIGURE = re.compile(r"^([A-Za-z_]\w*)[ \t]*=[ \t]*(\S+)$")
# the post scripts print a line for each faulty cycle after the figures
FAULT = re.compile(r"^(cycle \d+ at |mode \d, )")


class CrossingsError(Exception):
    pass


@dataclass
class Run:
    corner: str
    bench: str
    folder: Path
    returncode: int = None
    wall_s: float = None
    cpu_s: float = None
    iterations: int = None
    figures: dict = field(default_factory=dict)
    faults: list = field(default_factory=list)
    problems: list = field(default_factory=list)


@dataclass
class Row:
    corner: spice.Corner
    function_errors: float
    outputs_in_reset: float
    tdec_ns: tuple
    worst_ns: float
    reasons: list

    @property
    def held(self):
        return not self.reasons


# configuration

def load(config=CONFIG):
    """The crossings' corners, by name, and the limit of each row that the table judges."""
    config = Path(config)
    try:
        table = tomllib.loads(config.read_text())
        corners = {corner.name: corner for corner in spice.corners(config)}
    except FileNotFoundError:
        raise CrossingsError(f"{config}: no such configuration") from None
    except tomllib.TOMLDecodeError as err:
        raise CrossingsError(f"{config}: not valid TOML ({err})") from None
    except spice.SimulationError as err:
        raise CrossingsError(str(err)) from None

    missing = [name for name in CROSSINGS if name not in corners]
    if missing:
        raise CrossingsError(f"{config} has no corner {', '.join(missing)}")

    limits = {}
    for name, figure in ROWS.items():
        rows = [row for row in table.get("spec", []) if row.get("figure") == figure]
        if len(rows) != 1 or "max" not in rows[0] or "min" in rows[0] or rows[0].get("stretch"):
            raise CrossingsError(f"{config}: needs exactly one row with a lone max on {figure}")
        limits[name] = float(rows[0]["max"])
    return {name: corners[name] for name in CROSSINGS}, limits


# reading a run

def read_figures(text, source, bench):
    """The figures that a post script printed, by name, and its lines on faulty cycles."""
    figures, faults = {}, []
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if FAULT.match(line):
            faults.append(line)
            continue
        match = FIGURE.match(line)
        if not match:
            raise CrossingsError(f"{source}: an unread line {line!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise CrossingsError(f"{source}: {match[1]} is not a number in {line!r}") from None
        figures.setdefault(match[1], []).append(value)

    for name in FIGURES[bench]:
        count = len(SIGNS) if name == "tdec_ns" else 1
        if len(figures.get(name, ())) != count:
            raise CrossingsError(f"{source}: {len(figures.get(name, ()))} '{name}' lines, not {count}")
    for name in COUNTS:
        value = figures.get(name, [0.0])[0]
        if math.isfinite(value) and (value < 0 or value != int(value)):
            raise CrossingsError(f"{source}: {name} = {value:g} is no count of cycles")
    return figures, faults


def spec_folder(run):
    return run.folder / "spec" / run.bench / run.corner


def read_run(run):
    """The figures, faults and iterations of a finished run; a problem is added for each that
    can't be read, and for an exit of signoff that the figures do not explain."""
    folder = spec_folder(run)
    # the benches run as commands, which print the post script's figures and the iterations
    post = folder / "command.log"
    try:
        text = post.read_text(errors="replace")
        printed = "\n".join(line for line in text.splitlines() if not line.startswith("Total iterations"))
        run.figures, run.faults = read_figures(printed, post, run.bench)
    except FileNotFoundError:
        run.problems.append(f"no figure: {post} is missing")
    except CrossingsError as err:
        run.problems.append(str(err))

    log = folder / "command.log"
    try:
        run.iterations = cost.count_iterations(log.read_text(errors="replace"), log)
    except FileNotFoundError:
        run.problems.append(f"{log} is missing")
    except cost.CostError as err:
        run.problems.append(str(err))

    if run.returncode not in (0, 1):
        run.problems.append(f"signoff sim exited {run.returncode}")


# judgement

def worst(values):
    """The greater of the decision times, nan if either is missing or nan."""
    values = list(values)
    if len(values) != len(SIGNS) or not all(math.isfinite(value) for value in values):
        return math.nan
    return max(values)


def judge(corner, limits, function_run, decision_run):
    def figure(run, name):
        values = run.figures.get(name)
        return values[0] if values else math.nan

    errors = figure(function_run, "function_errors")
    in_reset = figure(function_run, "outputs_in_reset")
    tdec = tuple(decision_run.figures.get("tdec_ns", (math.nan,) * len(SIGNS)))
    longest = worst(tdec)

    misses = {"function": [], "decision": []}
    for name, value in (("function_errors", errors), ("outputs_in_reset", in_reset)):
        if not math.isfinite(value):
            misses["function"].append(f"no {name}")
        elif value > limits[name]:
            misses["function"].append(f"{name} = {value:g}, over {limits[name]:g}")
    if not math.isfinite(longest):
        misses["decision"].append("no decision time of both signs")
    elif longest > limits["tdec_ns"]:
        misses["decision"].append(f"tdec_ns = {longest:.4g}, over {limits['tdec_ns']:g} ns")

    reasons = []
    for run in (function_run, decision_run):
        reasons += [f"{run.bench}: {problem}" for problem in run.problems]
        # signoff's own verdict must agree with the figures
        if run.returncode == 1 and not run.problems and not misses[run.bench]:
            reasons.append(f"{run.bench}: signoff sim exited 1, though its figures hold")
        reasons += misses[run.bench]
    return Row(corner, errors, in_reset, tdec, longest, reasons)


# runs

def run_one(run, config, cores=CORES, timeout_s=TIMEOUT_S):
    """signoff sim of one bench at one corner, pinned to cores."""
    run.folder.parent.mkdir(parents=True, exist_ok=True)
    command = ["taskset", "-c", cores, "signoff", "sim", str(config), run.bench,
               "--corner", run.corner, "-j", "1", "--out", str(run.folder)]
    log = run.folder.parent / f"{run.bench}.out"
    start = time.monotonic()
    with open(log, "w") as stream:
        try:
            process = subprocess.Popen(command, stdout=stream, stderr=subprocess.STDOUT,
                                       env=dict(os.environ, PDK="ihp-sg13g2"), start_new_session=True)
        except OSError as err:
            run.problems.append(f"signoff sim could not start ({err})")
            return run

    deadline = start + timeout_s
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            break
        if time.monotonic() > deadline:
            # the group, so that signoff's ngspice goes too
            os.killpg(process.pid, signal.SIGKILL)
            os.wait4(process.pid, 0)
            process.returncode = -signal.SIGKILL
            run.problems.append(f"signoff sim was stopped after {timeout_s / 60:g} minutes")
            return run
        time.sleep(0.5)
    # reaped here, so Popen must not wait for it again
    process.returncode = run.returncode = os.waitstatus_to_exitcode(status)
    run.wall_s = time.monotonic() - start
    # children's CPU, ngspice, netgen and the post script included
    run.cpu_s = usage.ru_utime + usage.ru_stime
    read_run(run)
    return run


def run_all(crossings, config, out, cores=CORES, jobs=JOBS):
    runs = {(corner, bench): Run(corner, bench, Path(out) / "runs" / corner / bench)
            for corner in crossings for bench in BENCHES}
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=jobs)
    try:
        list(pool.map(lambda run: run_one(run, config, cores), runs.values()))
    finally:
        pool.shutdown(cancel_futures=True)
    return runs


# report

def number(value, form="{:.4g}"):
    return form.format(value) if math.isfinite(value) else "nan"


def count_text(value):
    return f"{value:g}" if math.isfinite(value) else "nan"


def table(rows, runs, limits, config):
    lines = [
        f"Written by `python -m gougeline.checks.crossings` from `signoff sim {config}` of the function "
        "and decision benches on the reduced extraction of tdc_comparator.",
        "",
        f"A row is held when function_errors is at most {limits['function_errors']:g}, outputs_in_reset "
        f"at most {limits['outputs_in_reset']:g} and the mode-1 decision time of both signs at most "
        f"{limits['tdec_ns']:g} ns.",
        "",
        "| Corner | Process | vdd (V) | Temp (C) | function_errors | outputs_in_reset | "
        + " | ".join(f"tdec_ns {sign}" for sign in SIGNS) + " | Status |",
        "|---|---|---|---|---|---|" + "---|" * len(SIGNS) + "---|",
    ]
    for row in rows:
        tdec = list(row.tdec_ns) + [math.nan] * (len(SIGNS) - len(row.tdec_ns))
        lines.append(f"| {row.corner.name} | {row.corner.process} | {row.corner.vdd:g} | {row.corner.temp:g} | "
                     f"{count_text(row.function_errors)} | {count_text(row.outputs_in_reset)} | "
                     + " | ".join(number(value) for value in tdec[:len(SIGNS)])
                     + f" | {'held' if row.held else 'missed'} |")

    lines += ["", "| Corner | Bench | Iterations | Wall (s) | CPU (s) | Slowest decision (ns) | Slowest reset (ns) |",
              "|---|---|---|---|---|---|---|"]
    for run in runs.values():
        slowest = [run.figures.get(name, [math.nan])[0] for name in ("slowest_decision_ns", "slowest_reset_ns")]
        slowest = [number(value) for value in slowest] if run.bench == "function" else ["", ""]
        lines.append(f"| {run.corner} | {run.bench} | "
                     f"{'' if run.iterations is None else f'{run.iterations:,}'} | "
                     f"{'' if run.wall_s is None else f'{run.wall_s:.0f}'} | "
                     f"{'' if run.cpu_s is None else f'{run.cpu_s:.0f}'} | {' | '.join(slowest)} |")

    missed = [row for row in rows if not row.held]
    if missed:
        lines += ["", "## Missed", ""]
        for row in missed:
            lines.append(f"{row.corner.name}: {'; '.join(row.reasons)}")
            for bench in BENCHES:
                lines += [f"    {fault}" for fault in runs[row.corner.name, bench].faults]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Runs the function and decision benches at the crossing corners and tables the rows.")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--cores", default=CORES, help="taskset's list of cores for every run (default: 2-7, outside CI's)")
    args = parser.parse_args(argv)

    try:
        crossings, limits = load(args.config)
    except CrossingsError as err:
        print(f"crossings: {err}", file=sys.stderr)
        return 1

    runs = run_all(crossings, args.config, args.out, args.cores)
    rows = [judge(corner, limits, runs[name, "function"], runs[name, "decision"])
            for name, corner in crossings.items()]
    text = table(rows, runs, limits, args.config)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / "table.md").write_text(text)
    print(text, end="")
    return 0 if all(row.held for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
