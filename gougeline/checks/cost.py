"""The Newton iterations and CPU time of every bench run of a signoff run, against the time budget."""

import argparse
import concurrent.futures
import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from gougeline import revision
from gougeline.checks import offsetcase, steps

BUDGET = Path(__file__).with_name("budget.toml")
STEP_CASES = ("reference", "finding5")
TOTAL = "Comparator simulation"
ITERATIONS = re.compile(r"^[ \t]*Total iterations\b(.*)$", re.MULTILINE)

# signoff stops a run after 30 minutes unless its bench sets minutes
RUN_MINUTES = 30
POLL_S = 0.2


class CostError(Exception):
    pass


@dataclass(frozen=True)
class Counted:
    bench: str
    fault: str = ""
    corners: tuple = ()


@dataclass(frozen=True)
class Line:
    name: str
    limit: int
    counted: tuple
    part_of: str = ""

    def counts(self, key):
        fault, bench, _ = key
        return any(item.fault == fault and item.bench == bench for item in self.counted)


@dataclass(frozen=True)
class Figure:
    value: float = None
    commit: str = ""
    command: str = ""


@dataclass(frozen=True)
class Budget:
    lines: tuple
    ci_minutes: float
    build_minutes: float
    cores: int
    side_by_side_factor: float
    iteration_alone: Figure
    iteration_side_by_side: Figure
    ci_all_cores: Figure
    ci_two_cores: Figure


@dataclass(frozen=True)
class Project:
    corners: tuple
    benches: dict  # minutes that signoff allows a run, by bench
    faults: tuple  # faults that run a bench in CI


@dataclass
class Run:
    fault: str
    bench: str
    corner: str
    folder: Path
    iterations: int = None
    cpu_s: float = None

    @property
    def key(self):
        return (self.fault, self.bench, self.corner)


@dataclass
class Count:
    runs: list
    missing: list  # keys of the runs that CI should have made
    lines: list  # (line, iterations, cpu seconds or None, status)
    total: tuple  # (limit, iterations, cpu seconds or None, status)
    problems: list
    over: list


def read_toml(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CostError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as err:
        raise CostError(f"{path}: not valid TOML ({err})") from None


# budget file

def positive(value, what, whole=False):
    kinds = (int,) if whole else (int, float)
    if isinstance(value, bool) or not isinstance(value, kinds) or value <= 0:
        raise CostError(f"{what} must be a positive {'whole ' * whole}number, not {value!r}")
    return value


def figure(table, name, unit):
    entry = table.get(name)
    if not isinstance(entry, dict):
        raise CostError(f"no [{name}]")
    if entry == {"measured": False}:
        return Figure()
    if set(entry) != {unit, "commit", "command"}:
        raise CostError(f"[{name}] needs {unit}, commit and command, or measured = false alone")
    return Figure(positive(entry[unit], f"{name}.{unit}"), str(entry["commit"]), str(entry["command"]))


def load_budget(path):
    table = read_toml(path)
    try:
        lines = []
        for entry in table["line"]:
            counted = tuple(Counted(str(item["bench"]), str(item.get("fault", "")), tuple(item.get("corners", [])))
                            for item in entry["runs"])
            if any(isinstance(item.get("corners"), str) for item in entry["runs"]):
                raise CostError(f"line {entry['name']!r}: corners must be a list")
            if not counted:
                raise CostError(f"line {entry['name']!r} counts no runs")
            limit = positive(entry["iterations"], f"the iterations of line {entry['name']!r}", whole=True)
            lines.append(Line(str(entry["name"]), limit, counted, str(entry.get("part_of", ""))))
        plan = table["plan"]
        budget = Budget(
            tuple(lines), positive(plan["ci_minutes"], "plan.ci_minutes"),
            positive(plan["build_minutes"], "plan.build_minutes"), positive(plan["cores"], "plan.cores", whole=True),
            positive(plan["side_by_side_factor"], "plan.side_by_side_factor"),
            figure(table, "iteration_alone", "ms"), figure(table, "iteration_side_by_side", "ms"),
            figure(table, "ci_all_cores", "minutes"), figure(table, "ci_two_cores", "minutes"))
    except CostError as err:
        raise CostError(f"{path}: {err}") from None
    except (KeyError, TypeError) as err:
        raise CostError(f"{path}: unreadable budget ({type(err).__name__}: {err})") from None

    names = [line.name for line in lines]
    if len(set(names)) < len(names):
        raise CostError(f"{path}: two lines have one name")
    groups = {line.name: line for line in lines if not line.part_of}
    orphans = [line.name for line in lines if line.part_of and line.part_of not in groups]
    if orphans:
        raise CostError(f"{path}: {orphans[0]!r} is part of no line without part_of")
    for group in groups.values():
        shares = sum(line.limit for line in lines if line.part_of == group.name)
        if shares > group.limit:
            raise CostError(f"{path}: the shares of {group.name!r} add up to {shares:,}, over its {group.limit:,}")
    if budget.ci_minutes <= budget.build_minutes:
        raise CostError(f"{path}: the build takes all of CI's {budget.ci_minutes:g} minutes")
    return budget


# signoff configuration

def fault_name(entry):
    """A fault's folder name, as signoff forms it."""
    return re.sub(r"[^\w.-]", "_", entry.get("name") or Path(entry.get("patch", "")).stem)


def load_project(config_path):
    """Corners, benches and faults of a signoff configuration and the files it includes, whose
    paths are taken from the project's root."""
    table = read_toml(config_path)
    included = table.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        for key, value in read_toml(path).items():
            if isinstance(value, list):
                table[key] = table.get(key, []) + value
    try:
        corners = tuple(str(entry["name"]) for entry in table.get("corner", []))
        benches = {str(entry["name"]): entry.get("minutes", RUN_MINUTES) for entry in table.get("bench", [])}
        # a fault aimed at a spec row runs that row's bench; one for releases only is not planted in CI
        faults = tuple(fault_name(entry) for entry in table.get("fault", [])
                       if not entry.get("release") and str(entry.get("fails", "")).partition(":")[0] == "spec")
    except (KeyError, TypeError) as err:
        raise CostError(f"{config_path}: unreadable entry ({type(err).__name__}: {err})") from None
    if not corners:
        raise CostError(f"{config_path}: no corners, in it or in the files it includes")
    return Project(corners, benches, faults)


def built(item, project):
    return item.fault in project.faults if item.fault else item.bench in project.benches


def expected_keys(budget, project):
    """The runs that CI must have made, as (fault, bench, corner)."""
    keys = [(item.fault, item.bench, corner) for line in budget.lines for item in line.counted
            if built(item, project) for corner in item.corners or project.corners]
    return list(dict.fromkeys(keys))


# run folders

def corner_of(folder_name, corners):
    """The corner of a run folder, which signoff names after the corner, then any conditions and sample."""
    matching = [corner for corner in corners if folder_name == corner or folder_name.startswith(corner + "_")]
    return max(matching, key=len) if matching else None


def spec_folder(run_root, fault):
    return Path(run_root) / "faults" / fault / "run" / "spec" if fault else Path(run_root) / "spec"


def find_runs(run_root, corners):
    """The run folders of the spec check and of every spec check that the faults check made,
    and the folders of no corner."""
    runs, strays = [], []
    places = [("", run_root / "spec")]
    if (run_root / "faults").is_dir():
        places += [(folder.name, folder / "run" / "spec") for folder in sorted((run_root / "faults").iterdir())]
    for fault, spec in places:
        if not spec.is_dir():
            continue
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
                corner = corner_of(folder.name, corners)
                if corner is None:
                    strays.append(f"{folder}: a run folder of no corner of the configuration")
                else:
                    runs.append(Run(fault, bench.name, corner, folder))
    return runs, strays


def label(key):
    fault, bench, corner = key
    if fault.startswith("clean-"):
        # the faults check runs a check again without a fault when the main run has no result of it
        return f"{bench} at {corner} in the faults check's run without a fault ({fault})"
    return f"{bench} at {corner}" + (f" under fault {fault}" if fault else "")


def count_iterations(text, source):
    """The sum of the 'Total iterations = N' lines that rusage totiter prints after each transient."""
    printed = ITERATIONS.findall(text)
    if not printed:
        raise CostError(f"{source} has no 'Total iterations' line (rusage totiter after each tran)")
    total = 0
    for rest in printed:
        value = re.fullmatch(r"[ \t]*=[ \t]*(\d+)[ \t]*", rest)
        if not value:
            raise CostError(f"{source} has a garbled line 'Total iterations{rest}'")
        total += int(value[1])
    return total


def log_of(run):
    """A deck's run.log, or the output of a command bench, which runs its own decks."""
    for name in ("run.log", "command.log"):
        if (run.folder / name).is_file():
            return run.folder / name
    raise CostError(f"{label(run.key)}: no run.log or command.log in {run.folder}")


def is_command(run):
    return log_of(run).name == "command.log"


def read_iterations(run):
    try:
        log = log_of(run)
        return count_iterations(log.read_text(errors="replace"), log)
    except CostError as err:
        message = str(err)
        raise CostError(message if message.startswith(label(run.key)) else f"{label(run.key)}: {message}") from None


COMMAND_CPU = re.compile(r"^[ \t]*ngspice_cpu_s[ \t]*=(.*)$", re.MULTILINE)


def command_cpu(run):
    """The CPU seconds that a command bench measured of its own ngspice runs, in CI."""
    log = log_of(run)
    printed = COMMAND_CPU.findall(log.read_text(errors="replace"))
    if len(printed) != 1:
        raise CostError(f"{label(run.key)}: {log} has {len(printed)} 'ngspice_cpu_s' lines, not one")
    try:
        value = float(printed[0])
    except ValueError:
        raise CostError(f"{label(run.key)}: {log} has a garbled line 'ngspice_cpu_s ={printed[0]}'") from None
    if not (math.isfinite(value) and value > 0):
        raise CostError(f"{label(run.key)}: {log} gives {value} CPU seconds")
    return value


# re-runs

def run_alone(folder, deck="run.sp", timeout_s=RUN_MINUTES * 60):
    """ngspice on a deck in its folder, one thread, with the folder's .spiceinit. Returns the output
    and the CPU seconds, user and system, of that process alone, from its own wait4, so that runs
    side by side do not mix."""
    folder = Path(folder)
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder))
    log = folder / "run.log"
    with open(log, "w") as stream:
        try:
            process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, env=env, stdout=stream,
                                       stderr=subprocess.STDOUT)
        except OSError as err:
            raise CostError(f"{folder / deck}: ngspice could not start ({err})") from None

    deadline = time.monotonic() + timeout_s
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            break
        if time.monotonic() > deadline:
            process.kill()
            os.wait4(process.pid, 0)
            process.returncode = -signal.SIGKILL
            raise CostError(f"{folder / deck}: ngspice was stopped after {timeout_s / 60:g} minutes")
        time.sleep(POLL_S)
    # reaped here, so Popen must not wait for it again
    process.returncode = os.waitstatus_to_exitcode(status)

    output = log.read_text(errors="replace")
    if process.returncode != 0:
        raise CostError(f"{folder / deck}: ngspice exited {process.returncode}; see {log}")
    return output, usage.ru_utime + usage.ru_stime


def has_trnoise(deck_text):
    return any("trnoise" in line.lower() for line in deck_text.splitlines() if not line.lstrip().startswith("*"))


def same_run(run, again, deck_text):
    # trnoise draws anew in every run, so such a run need not repeat its count
    if again != run.iterations and not has_trnoise(deck_text):
        raise CostError(f"{label(run.key)}: the re-run took {again:,} iterations against {run.iterations:,} "
                        f"in {run.folder / 'run.log'}, so it is not the run that CI made")


def rerun(run, spiceinit, copy, timeout_s=RUN_MINUTES * 60):
    """A logged run's deck run again in a copy folder; returns its CPU seconds."""
    copy = Path(copy)
    if copy.exists():
        shutil.rmtree(copy)
    copy.mkdir(parents=True)
    for source in (run.folder / "run.sp", run.folder / "cells.spice", Path(spiceinit)):
        if not source.is_file():
            raise CostError(f"{label(run.key)}: no {source}")
        shutil.copy(source, copy / source.name)

    output, cpu_s = run_alone(copy, "run.sp", timeout_s)
    same_run(run, count_iterations(output, copy / "run.log"), (copy / "run.sp").read_text())
    return cpu_s


def measure_cpu(runs, run_root, copies, project, jobs):
    """The CPU seconds of each run, re-run up to jobs at a time; returns why some could not be."""
    def one(run):
        # a command bench runs many decks of its own and measures their CPU itself
        try:
            if is_command(run):
                run.cpu_s = command_cpu(run)
                return None
        except CostError as err:
            return str(err)
        spiceinit = spec_folder(run_root, run.fault).parent / "spice" / ".spiceinit"
        copy = Path(copies) / (f"faults/{run.fault}" if run.fault else "") / run.bench / run.folder.name
        try:
            run.cpu_s = rerun(run, spiceinit, copy, project.benches.get(run.bench, RUN_MINUTES) * 60)
        except CostError as err:
            return str(err)
        except OSError as err:
            return f"{label(run.key)}: the re-run failed ({err})"
        return None

    pool = concurrent.futures.ThreadPoolExecutor(max_workers=jobs)
    try:
        return [problem for problem in pool.map(one, runs) if problem]
    finally:
        # after an interrupt no further run is started
        pool.shutdown(cancel_futures=True)


# judgement

def placement_problems(budget, project, runs, missing, run_root):
    problems = [f"{label(key)}: no run folder in {spec_folder(run_root, key[0]) / key[1]}" for key in missing]
    for run in runs:
        if not any(line.counts(run.key) for line in budget.lines):
            problems.append(f"{label(run.key)}: no line of the budget counts this run ({run.folder})")
        elif not built(Counted(run.bench, run.fault), project):
            what = f"fault {run.fault}" if run.fault else f"bench {run.bench}"
            problems.append(f"{label(run.key)}: the configuration has no {what}, so the run is older "
                            f"than the configuration ({run.folder})")

    counted = {(item.fault, item.bench) for line in budget.lines for item in line.counted}
    problems += [f"{bench}: no line of the budget counts this bench" for bench in project.benches
                 if ("", bench) not in counted]
    problems += [f"fault {fault}: no line of the budget counts its runs" for fault in project.faults
                 if fault not in {item_fault for item_fault, _ in counted}]
    return problems


def judge(name, limit, iterations, complete):
    """A line's status, and what make cost says if it is over."""
    if iterations > limit:
        excess = f"{iterations - limit:,}"
        return f"over by {excess}", f"{name}: {iterations:,} iterations, over its {limit:,} by {excess}"
    if not complete:
        return "incomplete", None
    return f"within, {limit - iterations:,} to spare", None


def cpu_of(runs):
    return sum(run.cpu_s for run in runs) if runs and all(run.cpu_s is not None for run in runs) else None


def count(budget, project, run_root, copies=None, jobs=2):
    """The iterations of every run against the lines; with copies, also the CPU of every run re-run there."""
    run_root = Path(run_root)
    if not (run_root / ".signoff").is_file():
        raise CostError(f"{run_root}: no signoff run; run `make signoff` first")
    unknown = sorted({corner for line in budget.lines for item in line.counted for corner in item.corners}
                     - set(project.corners))
    if unknown:
        raise CostError(f"the budget names corners that the configuration lacks: {', '.join(unknown)}")

    runs, problems = find_runs(run_root, project.corners)
    found = {run.key for run in runs}
    missing = [key for key in expected_keys(budget, project) if key not in found]
    problems += placement_problems(budget, project, runs, missing, run_root)
    for run in runs:
        try:
            run.iterations = read_iterations(run)
        except CostError as err:
            problems.append(str(err))
    if copies is not None:
        problems += measure_cpu([run for run in runs if run.iterations is not None], run_root, copies, project, jobs)

    lines, over = [], []
    for line in budget.lines:
        mine = [run for run in runs if line.counts(run.key)]
        iterations = sum(run.iterations or 0 for run in mine)
        if not mine and not any(built(item, project) for item in line.counted):
            lines.append((line, iterations, None, "not built"))
            continue
        complete = all(run.iterations is not None for run in mine) and not any(map(line.counts, missing))
        status, excess = judge(line.name, line.limit, iterations, complete)
        over += [excess] if excess else []
        lines.append((line, iterations, cpu_of(mine), status))

    limit = sum(line.limit for line in budget.lines if not line.part_of)
    iterations = sum(run.iterations or 0 for run in runs)
    status, excess = judge(TOTAL, limit, iterations, not problems)
    over += [excess] if excess else []
    return Count(runs, missing, lines, (limit, iterations, cpu_of(runs), status),
                 sorted(dict.fromkeys(problems)), sorted(over))


# report

def seconds(value):
    return "not measured" if value is None else f"{value:,.1f}"


def per_iteration(cpu_s, iterations):
    return "not measured" if cpu_s is None or not iterations else f"{cpu_s * 1000 / iterations:.2f}"


def grouped(result, project):
    """The runs by (fault, bench, corner), the missing ones too, in the configuration's order."""
    table = {}
    for run in result.runs:
        table.setdefault(run.key, []).append(run)
    for key in result.missing:
        table.setdefault(key, [])
    benches = list(project.benches)

    def order(key):
        fault, bench, corner = key
        return (fault, benches.index(bench) if bench in benches else len(benches), bench,
                project.corners.index(corner))
    return sorted(table.items(), key=lambda item: order(item[0]))


def run_row(key, runs):
    fault, bench, corner = key
    cells = [fault, bench, corner] if fault else [bench, corner]
    if not runs:
        cells += ["0", "no run", "", ""]
    elif any(run.iterations is None for run in runs):
        cells += [str(len(runs)), "no figure", "", ""]
    else:
        iterations = sum(run.iterations for run in runs)
        cpu_s = cpu_of(runs)
        cells += [str(len(runs)), f"{iterations:,}", seconds(cpu_s), per_iteration(cpu_s, iterations)]
    return "| " + " | ".join(cells) + " |"


def derivation(budget, limit):
    minutes = budget.ci_minutes - budget.build_minutes
    alone, side = budget.iteration_alone, budget.iteration_side_by_side
    if side.value is not None:
        ms, basis = side.value, "as measured with two runs side by side"
    elif alone.value is not None:
        ms = alone.value * budget.side_by_side_factor
        basis = (f"{alone.value:g} ms alone times the planning factor of {budget.side_by_side_factor:g}, "
                 f"because two runs side by side have not been measured")
    else:
        return "No cost of an iteration is measured, so the budget is not re-derived."
    fit = minutes * 60 * budget.cores * 1000 / ms
    margin = fit - limit
    if margin >= 0:
        verdict = f"so the {limit:,} iterations of the lines fit with {margin:,.0f} to spare ({margin / limit:.0%})"
    else:
        verdict = f"so the {limit:,} iterations of the lines are {-margin:,.0f} too many ({-margin / limit:.0%})"
    return (f"The {minutes:g} minutes of CI that the build leaves, on {budget.cores} cores, hold "
            f"{fit:,.0f} iterations at {ms:.2f} ms each ({basis}), {verdict}.")


def load_step_cases(folder, offset_case=None):
    """The committed step cases that the report quotes, with the offset case where one is named."""
    found = {}
    for name in STEP_CASES:
        path = Path(folder) / f"{name}.json"
        try:
            found[name] = json.loads(path.read_text())
        except FileNotFoundError:
            raise CostError(f"{path}: no step case; run `make step-case`") from None
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as err:
            raise CostError(f"{path}: unreadable ({err})") from None
    if offset_case is not None:
        try:
            found["offset"] = offsetcase.load(offset_case)
        except offsetcase.OffsetCaseError as err:
            raise CostError(str(err)) from None
    return found


def worst_step_error(case, step, key):
    """The largest error, either reading, of a figure over the runs of a case at step."""
    try:
        runs = [run for run in case["runs"] if run["step"] == step]
        errors = [abs(steps.error(case, run, key, reading)) for run in runs for reading in steps.READINGS]
    except (KeyError, TypeError, steps.StepError) as err:
        raise CostError(f"a step case can't be read at {step}: {err}") from None
    if not errors:
        raise CostError(f"no run at {step} in the step case of {case.get('corner', '?')}")
    return max(errors)


def winners(case, step):
    """The winners at step, each marked where it is the wrong one."""
    try:
        runs = [run for run in case["runs"] if run["step"] == step]
        found = [run["winner"] + ("" if run["winner"] == run["expected"] else " (wrong)") for run in runs]
    except (KeyError, TypeError) as err:
        raise CostError(f"a step case can't be read at {step}: {err}") from None
    if not found:
        raise CostError(f"no run at {step} in the step case of {case.get('corner', '?')}")
    return ", ".join(found)


def iterations_at(case, step):
    runs = [run for run in case["runs"] if run["step"] == step]
    return f"{sum(run['iterations'] for run in runs) / len(runs):,.0f}"


def steps_section(cases):
    """The chosen step of each bench with its error against the 5 ps reference."""
    reference, finding = cases["reference"], cases["finding5"]
    chosen = steps.STEPS
    rows = [
        ("decision", chosen["decision"],
         f"lines {worst_step_error(reference, chosen['decision'], 'line_ps'):.3f} ps "
         f"(at most {steps.LINE_ERROR_PS:g}), decision {worst_step_error(reference, chosen['decision'], 'decision_ps'):.2f} ps "
         f"(at most {steps.DECISION_ERROR_PS:g})", iterations_at(reference, chosen["decision"])),
        ("time differences (noise)", chosen["time_difference"],
         f"tap 7 {worst_step_error(reference, chosen['time_difference'], 'tap_ps'):.3f} ps "
         f"(at most {steps.TAP_ERROR_PS:g})", iterations_at(reference, chosen["time_difference"])),
    ]
    if "offset" in cases:
        case = cases["offset"]
        step = case["bench"]["step"]
        error = case["shortcut_mv"][step] - case["shortcut_mv"]["5p"]
        rows.append(("offset (mode 7, tests/cases/offset)", step,
                     f"offset {error:+.3f} mV (at most {offsetcase.STEP_ERROR_MV:g}), read with a cubic, "
                     f"of sample {case['seed']} at {case['corner']}", "not in the case"))
    for bench in ("function", "modes"):
        step = chosen[bench]
        rows.append((bench, step,
                     f"winner {winners(finding, step)} in the finding-5 cycle, its lines "
                     f"{worst_step_error(finding, step, 'line_ps'):.3f} ps off; at tt, mode 7, tap 7 "
                     f"{worst_step_error(reference, step, 'tap_ps'):.3f} ps and the decision "
                     f"{worst_step_error(reference, step, 'decision_ps'):.1f} ps off",
                     iterations_at(reference, step)))
    for step in steps.COARSE_STEPS:
        rows.append(("refused", step, f"winner {winners(finding, step)} in the finding-5 cycle, its lines "
                     f"{worst_step_error(finding, step, 'line_ps'):.3f} ps off", iterations_at(reference, step)))
    text = ["## Steps", "",
            f"Each step was chosen against a {reference['reference_step']} reference run of one cycle from the "
            f"operating point with clk low: {reference['corner']}, mode {reference['mode']}, at "
            f"{' and '.join(f'{run:+g} mV' for run in sorted({r['difference_mv'] for r in reference['runs']}, reverse=True))}, "
            f"and the first cycle of the function bench ({finding['corner']}, mode {finding['mode']}, "
            f"{finding['runs'][0]['difference_mv']:+g} mV), where a coarse step let the wrong line win on an "
            "earlier sizing (review table, found while sizing, finding 5). An error is the largest over both inputs and "
            "both readings of a crossing (linear and cubic) against the reference read with a cubic. "
            "`make step-case` wrote the cases in tests/cases/steps, "
            f"{reference['generated'].removeprefix('by `make step-case` ').split(';')[0]}.",
            "",
            "| Bench | Step | Error against the reference | Iterations of the tt cycle |",
            "|---|---|---|---|"]
    text += [f"| {bench} | {step} | {error} | {iterations} |" for bench, step, error, iterations in rows]
    text.append("")
    return text


def figure_row(name, entry, unit):
    if entry.value is None:
        return f"| {name} | not measured | | |"
    return f"| {name} | {entry.value:g} {unit} | {entry.commit} | `{entry.command}` |"


def run_words(run_root):
    """The signoff run in run_root (PROJECT/build/signoff/NAME), named by its place in its
    project and the commit that it was made from, without this machine's folders."""
    run_root = Path(run_root).resolve()
    root = run_root.parents[2]
    place = run_root.relative_to(root).as_posix()
    try:
        return f"the signoff run {place} of a checkout at commit {revision.commit(root)}"
    except (revision.RevisionError, OSError):
        return f"the signoff run {place} of a folder that is no git checkout, so its commit can't be named"


def report(result, budget, project, run_root, commit, jobs=None, step_cases=None):
    """doc/cost.md; jobs is None when nothing was re-run, and step_cases are the committed step
    cases that it quotes."""
    if jobs is None:
        how = "The CPU time was not measured for this page, which was made with --no-rerun."
    else:
        how = (f"The CPU time is that of ngspice alone when the same deck is run again, one thread, "
               f"{jobs} runs at a time, start-up included.")
    text = [
        "# Simulation cost",
        "",
        "The cost of a bench is counted in Newton iterations, the sum of what ngspice's `rusage totiter` "
        "prints after each transient of a run, operating point included. The count does not depend on "
        "the load of the machine, so CI's time budget is kept in iterations, with a line for each group "
        "of runs, and `make cost` fails when a line is exceeded. The iterations are those that the runs "
        f"of the signoff run logged. {how}",
        "",
        f"Generated by `make cost` at commit {commit} from {run_words(run_root)}. "
        "Do not edit: rerun `make cost`.",
        "",
        "## Budget",
        "",
        "Each line counts its runs at the three corners unless it names one. A share of a line is "
        "listed under it.",
        "",
        "| Line | Iterations allowed | Iterations | CPU (s) | Status |",
        "|---|---|---|---|---|",
    ]
    for line, iterations, cpu_s, status in result.lines:
        name = f"of which {line.name}" if line.part_of else line.name
        if status == "not built":
            text.append(f"| {name} | {line.limit:,} | | | not built |")
        else:
            text.append(f"| {name} | {line.limit:,} | {iterations:,} | {seconds(cpu_s)} | {status} |")
    limit, iterations, cpu_s, status = result.total
    text += [f"| {TOTAL} | {limit:,} | {iterations:,} | {seconds(cpu_s)} | {status} |", ""]

    rows = grouped(result, project)
    text += ["## Runs", "", "A bench with samples or conditions has several runs at a corner.", "",
             "| Bench | Corner | Runs | Iterations | CPU (s) | ms per iteration |", "|---|---|---|---|---|---|"]
    text += [run_row(key, runs) for key, runs in rows if not key[0]]
    timed = [run for run in result.runs if run.cpu_s is not None]
    if timed:
        rate = sum(run.cpu_s for run in timed) * 1000 / sum(run.iterations for run in timed)
        text += ["", f"Over all the runs, an iteration took {rate:.2f} ms."]
    text.append("")

    faults = [(key, runs) for key, runs in rows if key[0]]
    text += ["## Fault runs", ""]
    if faults:
        text += ["signoff plants each fault in a copy of the project and runs the bench of its row there.", "",
                 "| Fault | Bench | Corner | Runs | Iterations | CPU (s) | ms per iteration |",
                 "|---|---|---|---|---|---|---|"]
        text += [run_row(key, runs) for key, runs in faults]
    else:
        text.append("No fault of the configuration runs a bench.")
    text += ["", "## Derived budget", "", derivation(budget, limit), ""]
    if step_cases is not None:
        text += steps_section(step_cases)

    text += ["## Measured figures", "",
             "| Figure | Value | Commit | Command |", "|---|---|---|---|",
             figure_row("CPU of an iteration, one run alone", budget.iteration_alone, "ms"),
             figure_row("CPU of an iteration, two runs side by side (taskset -c 0,1)",
                        budget.iteration_side_by_side, "ms"),
             figure_row("Wall time of CI, all cores", budget.ci_all_cores, "minutes"),
             figure_row("Wall time of CI, two cores (taskset -c 0,1)", budget.ci_two_cores, "minutes"),
             ""]

    if result.problems:
        text += ["## Failures", "", "These runs could not be counted, so the figures above are incomplete.", ""]
        text += [f"- {problem}" for problem in result.problems]
        text.append("")
    return "\n".join(text)


def jobs_count(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError("must be 1 or more")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m gougeline.checks.cost",
        description="Counts the Newton iterations and CPU time of every bench run of a signoff run, "
                    "writes them beside the time budget, and exits 1 when a line is exceeded and 2 "
                    "when a run can't be counted.")
    parser.add_argument("--run", default="build/signoff/comparator", help="folder of a whole signoff run")
    parser.add_argument("--config", default="signoff/comparator.toml")
    parser.add_argument("--budget", default=str(BUDGET))
    parser.add_argument("--copies", default="build/cost", help="folder of the re-runs")
    parser.add_argument("--jobs", type=jobs_count, default=2, help="re-runs at a time")
    parser.add_argument("--no-rerun", action="store_true", help="count the iterations only")
    parser.add_argument("--steps", default="tests/cases/steps", help="folder of the committed step cases")
    parser.add_argument("--offset-case", default=str(offsetcase.CASE), help="the committed offset case")
    parser.add_argument("--out", default="doc/cost.md")
    args = parser.parse_args(argv)
    jobs = None if args.no_rerun else args.jobs

    try:
        budget = load_budget(args.budget)
        project = load_project(args.config)
        cases = load_step_cases(args.steps, args.offset_case)
        result = count(budget, project, args.run, None if args.no_rerun else args.copies, args.jobs)
        text = report(result, budget, project, args.run, revision.commit(), jobs, cases)
    except (CostError, revision.RevisionError) as err:
        print(f"cost: {err}", file=sys.stderr)
        return 2
    Path(args.out).write_text(text)
    print(f"cost: wrote {args.out}")

    for problem in result.problems:
        print(f"cost: {problem}", file=sys.stderr)
    for excess in result.over:
        print(f"cost: over budget: {excess}", file=sys.stderr)
    if result.problems:
        return 2
    return 1 if result.over else 0


if __name__ == "__main__":
    sys.exit(main())
