"""A second reading of the first offset_drift sample, kept as a committed case in
tests/cases/drift: at each V_com the shortcut beside the two-point form, whichever the bench
takes, and the bench's form at its step against a fixed 5 ps step."""

import argparse
import json
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from gougeline import parasitics, revision
from gougeline.benches import clock, driftbench, function, noise, offset
from gougeline.checks import offsetcase

GENERATOR = "python -m gougeline.checks.driftcase"
SAMPLES = Path("build/signoff/comparator.sim.offset_drift/spec/offset_drift")
RUNS = Path("build/drift-case")
CASE = Path("tests/cases/drift/sample.json")
SAMPLE = 1
# ff_hot joins the two corners of the step check because its gain at 0.8 V is the lowest
CORNERS = ("tt", "ss_cold", "ff_hot")
TWO_POINT_MV = 10.0
JOBS = 2
# the case's runs at each V_com: one ngspice session per form
SHORTCUT = offset.Form((0.0,))
TWO_POINT = offset.Form((TWO_POINT_MV, -TWO_POINT_MV))
FORM_NAMES = ("shortcut", "two_point")
RUN_NAMES = {0.0: "zero", TWO_POINT_MV: "plus", -TWO_POINT_MV: "minus"}
# the files whose uncommitted changes the case names beside its commit
SOURCES = ("gougeline/benches/driftbench.py", "gougeline/benches/offset.py", "gougeline/benches/noise.py",
           "gougeline/parasitics.py", "gougeline/checks/driftcase.py")

# the case's gates: the bench's step against 5 ps, as for the offset benches, and the case's own
# run against the figure that the bench printed
STEP_ERROR_MV = offsetcase.STEP_ERROR_MV
REPRODUCTION_MV = 0.001
# every prediction is held to the benches within this share
GAIN_AGREEMENT = 0.3


class DriftCaseError(Exception):
    pass


def bench_figures(path, names):
    """The named figures that the bench printed into its command.log, each once."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise DriftCaseError(f"{path}: no such log") from None
    found = {}
    for name, value in offsetcase.FIGURE.findall(text):
        if name in names:
            if name in found:
                raise DriftCaseError(f"{path}: {name} is printed twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise DriftCaseError(f"{path}: {name} is not a number: {value!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise DriftCaseError(f"{path}: the bench printed no {', '.join(missing)}")
    return found


def form_name(form):
    return FORM_NAMES[0] if form.shortcut else FORM_NAMES[1]


def run(folder, text, level, form, vdd):
    """One session of the form in its own folder: the lines' time difference of each run, in s,
    keyed by the run's name, and the Newton iterations of each run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    for name in (".spiceinit", offset.NODESET):
        shutil.copy(folder.parent.parent / name, folder / name)
    try:
        output, _, _ = noise.ngspice(folder, "run.sp", "run.log")
    except noise.NoiseError as err:
        raise DriftCaseError(str(err)) from None
    counts = [int(value) for value in noise.ITERATIONS.findall(output)]
    if len(counts) != len(form.differences_mv):
        raise DriftCaseError(f"{folder / 'run.log'}: {len(counts)} iteration counts for "
                             f"{len(form.differences_mv)} runs")
    deltas, iterations = {}, {}
    for index, (difference_mv, count) in enumerate(zip(form.differences_mv, counts), start=1):
        record = function.read(folder / driftbench.record_name(level, index), offset.NAMES)
        delta = offset.difference(offset.arrival(record, vdd / 2, difference_mv, driftbench.MODE).lines)
        if delta is None:
            raise DriftCaseError(f"{folder}: a line never rose at {difference_mv:+g} mV")
        deltas[RUN_NAMES[difference_mv]] = delta
        iterations[RUN_NAMES[difference_mv]] = count
    return deltas, iterations


def zero(form, deltas, gain):
    """The offset of one form's runs, in mV."""
    return offset.zero_mv([(difference_mv, deltas[RUN_NAMES[difference_mv]]) for difference_mv in form.differences_mv],
                          gain)


def bench_mv(item):
    """The case's reading of the form that the bench took."""
    return item["shortcut_mv"] if item["form"] == FORM_NAMES[0] else item["two_point_mv"]


def corner_case(sample, runs, data, corner_name, vdd, sizes, pool):
    """The runs of one corner at every V_com, from the bench's sample folder."""
    sample, runs = Path(sample), Path(runs)
    for name in ("header.spice", parasitics.REDUCED, offset.NODESET, "command.log"):
        if not (sample / name).is_file():
            raise DriftCaseError(f"{sample / name}: missing; run the offset_drift bench at {corner_name} "
                                 "with one sample first")
    seed = re.search(r"seed=(\d+)", (sample / "header.spice").read_text())
    if seed is None:
        raise DriftCaseError(f"{sample / 'header.spice'}: no seed")
    figures = bench_figures(sample / "command.log",
                            [f"offset_{driftbench.tag(level)}_mv" for level in driftbench.COMMON_MODES])
    if runs.exists():
        shutil.rmtree(runs)
    runs.mkdir(parents=True)
    for name in ("header.spice", parasitics.REDUCED, offset.NODESET):
        shutil.copy(sample / name, runs / name)
    shutil.copy(noise.spiceinit(), runs / ".spiceinit")
    header, netlist = (runs / "header.spice").resolve(), (runs / parasitics.REDUCED).resolve()

    corners = {level: driftbench.corner_data(data, corner_name, level) for level in driftbench.COMMON_MODES}
    jobs = {}
    for level, corner in corners.items():
        # the bench's own form object, so that its deck is the bench's
        bench = driftbench.FORMS[level]
        if not set(bench.differences_mv) <= set(RUN_NAMES):
            raise DriftCaseError(f"the bench runs {bench.differences_mv} mV at V_com {level} V, where the case "
                                 f"reads {sorted(RUN_NAMES)} mV")
        forms = {"shortcut": SHORTCUT, "two_point": TWO_POINT, form_name(bench): bench}
        plans = {name: (form, None) for name, form in forms.items()}
        plans["reference"] = (bench, driftbench.REFERENCE)
        for name, (form, stepping) in plans.items():
            text = driftbench.session_deck(header, netlist, vdd, level, corner, sizes, form, stepping)
            jobs[(level, name)] = pool.submit(run, runs / driftbench.tag(level) / name, text, level, form, vdd)
    done = {key: future.result() for key, future in jobs.items()}

    levels = {}
    for level, corner in corners.items():
        bench = driftbench.FORMS[level]
        gain = corner.gain_s_per_v
        deltas = {**done[(level, "shortcut")][0], **done[(level, "two_point")][0]}
        reference = done[(level, "reference")][0]
        points = [(TWO_POINT_MV, deltas["plus"]), (-TWO_POINT_MV, deltas["minus"])]
        levels[level] = {
            "form": form_name(bench),
            "stepping": driftbench.STEPPING[level].describe(),
            "bound_ns": offset.CLK_START_NS + offset.BOUND * corner.delay_s * 1e9,
            "gain_ps_per_mv": gain * 1e9,
            "printed_mv": figures[f"offset_{driftbench.tag(level)}_mv"],
            "shortcut_mv": zero(SHORTCUT, deltas, gain),
            "two_point_mv": zero(TWO_POINT, deltas, gain),
            "reference_mv": zero(bench, reference, gain),
            "slope_ps_per_mv": offset.slope(points) * 1e12,
            "line_difference_ps": {name: value * 1e12 for name, value in deltas.items()},
            "reference_ps": {name: value * 1e12 for name, value in reference.items()},
            "iterations": {**done[(level, "shortcut")][1], **done[(level, "two_point")][1],
                           "reference": sum(done[(level, "reference")][1].values())},
        }
    return {"seed": int(seed.group(1)), "sample": str(sample), "levels": levels}


def make(samples, runs, corners=CORNERS, design_path=offset.DESIGN):
    data = clock.design_data(design_path)
    sizes = offset.load_sizes(data, design_path)
    found = {}
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        for corner in corners:
            sample = Path(samples) / f"{corner}_sample_{SAMPLE}"
            vdd = supply(sample)
            found[corner] = {"vdd": vdd, **corner_case(sample, Path(runs) / corner, data, corner, vdd, sizes, pool)}
    return {"mode": driftbench.MODE, "two_point_mv": TWO_POINT_MV, "reference": driftbench.REFERENCE.describe(),
            "corners": found}


def provenance(command):
    """The command and commit that made the case, with the sources that differ from that commit."""
    try:
        status = subprocess.run(["git", "status", "--porcelain", "--", *SOURCES], capture_output=True, text=True)
    except OSError as err:
        raise DriftCaseError(f"the sources' state can't be read: {err}") from None
    if status.returncode != 0:
        raise DriftCaseError(f"git status failed: {status.stderr.strip()}")
    changed = sorted(line[3:] for line in status.stdout.splitlines())
    text = f"by `{command}` at commit {revision.commit()}"
    if changed:
        text += f", where {', '.join(changed)} differ from that commit or are not in it"
    return text


def supply(sample):
    """vdd of a sample from the .param line of its header."""
    path = Path(sample) / "header.spice"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DriftCaseError(f"{path}: missing; run the offset_drift bench with one sample first") from None
    match = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.MULTILINE)
    if match is None:
        raise DriftCaseError(f"{path}: no vdd")
    return float(match.group(1))


# judging the committed case

def faults(case):
    """What the case shows against its gates, one line each; empty when it holds them."""
    found = []
    for corner, entry in case["corners"].items():
        for level, item in entry["levels"].items():
            where = f"{corner} at V_com {level} V"
            taken = form_name(driftbench.FORMS[level])
            if item["form"] != taken:
                found.append(f"{where}: the case holds the {item['form']} form, the bench takes the {taken} form")
            reading = bench_mv(item)
            error = reading - item["reference_mv"]
            if not abs(error) <= STEP_ERROR_MV:
                found.append(f"{where}: the bench's step reads {error:+.3g} mV off the 5 ps step, "
                             f"beyond {STEP_ERROR_MV:g} mV")
            if not abs(reading - item["printed_mv"]) <= REPRODUCTION_MV + 1e-5 * abs(item["printed_mv"]):
                found.append(f"{where}: the case's run reads {reading:.5g} mV, the bench printed "
                             f"{item['printed_mv']:.5g} mV")
    return found


def gain_errors(case):
    """The slope through the two points against the predicted gain, and the shortcut's error
    against the two-point zero, one line for each corner and V_com."""
    found = []
    for corner, entry in case["corners"].items():
        for level, item in entry["levels"].items():
            ratio = item["slope_ps_per_mv"] / item["gain_ps_per_mv"] - 1
            note = "" if abs(ratio) <= GAIN_AGREEMENT else f", beyond {GAIN_AGREEMENT:.0%}"
            found.append(f"{corner} at V_com {level} V ({item['form']}): slope {item['slope_ps_per_mv']:.4g} ps/mV "
                         f"against the predicted {item['gain_ps_per_mv']:.4g} ps/mV ({ratio:+.0%}{note}), shortcut "
                         f"{item['shortcut_mv']:.4g} mV against the two-point {item['two_point_mv']:.4g} mV")
    return found


NUMBERS = ("gain_ps_per_mv", "printed_mv", "shortcut_mv", "reference_mv", "two_point_mv", "slope_ps_per_mv")


def load(path=CASE):
    path = Path(path)
    try:
        case = json.loads(path.read_text())
    except FileNotFoundError:
        raise DriftCaseError(f"{path}: no such case") from None
    except json.JSONDecodeError as err:
        raise DriftCaseError(f"{path}: unreadable ({err})") from None
    try:
        values = [case["two_point_mv"]]
        for entry in case["corners"].values():
            if sorted(entry["levels"]) != sorted(driftbench.COMMON_MODES):
                raise DriftCaseError(f"{path}: the levels are {sorted(entry['levels'])}, "
                                     f"not {list(driftbench.COMMON_MODES)}")
            for item in entry["levels"].values():
                if item["form"] not in FORM_NAMES:
                    raise DriftCaseError(f"{path}: {item['form']!r} is no form of the bench")
                form = SHORTCUT if item["form"] == FORM_NAMES[0] else TWO_POINT
                values += [item[name] for name in NUMBERS]
                values += [item["line_difference_ps"][name] for name in RUN_NAMES.values()]
                values += [item["reference_ps"][RUN_NAMES[difference]] for difference in form.differences_mv]
    except (KeyError, TypeError, AttributeError):
        raise DriftCaseError(f"{path}: lacks a reading of a run, a gain or a slope") from None
    if not case["corners"]:
        raise DriftCaseError(f"{path}: no corner")
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
               for value in values):
        raise DriftCaseError(f"{path}: a figure is not a finite number")
    return case


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--samples", default=str(SAMPLES), help="the bench's folder of sample folders")
    parser.add_argument("--runs", default=str(RUNS))
    parser.add_argument("--out", default=str(CASE))
    options = parser.parse_args(argv)
    command = " ".join([GENERATOR, *(argv if argv is not None else sys.argv[1:])])
    try:
        generated = provenance(command)
        case = {"generated": generated, **make(options.samples, options.runs)}
    except (DriftCaseError, function.RecordError, clock.ClockError, revision.RevisionError) as err:
        print(f"{GENERATOR}: {err}", file=sys.stderr)
        return 1
    out = Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(case, indent=1) + "\n")
    for line in gain_errors(case) + (faults(case) or ["the case holds its gates"]):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
