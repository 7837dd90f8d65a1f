"""The datasheet of tdc_comparator, written from a finished signoff run."""

import argparse
import csv
import itertools
import json
import math
import re
import statistics
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from gougeline import revision

GENERATOR = "python -m gougeline.checks.datasheet"
CELL = "tdc_comparator"
MODES = tuple(range(1, 8))
FLOORPLAN = "floorplan.png"

# the rows whose figures the datasheet quotes outside its table of rows; a run without one of
# them can't make the datasheet, while any other row of the limits may be missing
OWN_ROWS = ("area", "decision_m1", "energy_m7", "noise_m7", "offset_m7", "offset_m7_extremes",
            "offset_sigma_m7", "offset_sigma_m1")

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
MAGIC = re.compile(r"^Magic (\d+(?:\.\d+)+) revision (\d+)", re.MULTILINE)
STRETCH_NOTE = re.compile(r"^stretch row (\w+), ([^:]+): (.*)$")
LIMIT_TEXT = re.compile(r"\((no limit|at least [^)]*|at most [^)]*)\)")
SAMPLE_FOLDER = re.compile(r"^(\w+?)_sample_(\d+)$")
OFFSET_BENCH = re.compile(r"^offset_m(\d)$")

# the noise bench's figures that the datasheet reads, with their counts per corner
NOISE_FIGURES = {"noise_uv": len(MODES), "noise_error_pct": len(MODES), "noise_m7_uv": 1, "noise_m1_uv": 1,
                 "thermal_m7_uv": 1, "starving_m7_uv": 1, "stage_thermal_fs": 1, "stage_flicker_fs": 1,
                 "mux_thermal_fs": 1, "mux_flicker_fs": 1, "flicker_band_mhz": 1}


class DatasheetError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    minimum: float
    maximum: float
    stretch: bool
    samples: int
    statistic: str
    about: str


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Config:
    name: str
    corners: tuple
    rows: tuple
    goals: tuple


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str


@dataclass(frozen=True)
class Run:
    folder: Path
    report: dict
    values: tuple
    modes: dict  # corner: {"delay_ns": [...], "energy_pj": [...]}
    noise: dict  # corner: {"noise_uv": [...], "noise_error_pct": [...], "noise_m7_uv": value, ...}
    offsets: dict  # (mode, corner): [offset_mv of each sample, in sample order]
    extractor: str
    extractor_logs: tuple
    netlist_title: str


@dataclass(frozen=True)
class Reading:
    row: Row
    corner: str
    place: str
    values: tuple
    worst: float
    margin: float
    share: float
    state: str


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as err:
        raise DatasheetError(f"{path}: not valid TOML ({err})") from None


# the run folder

def read_run(folder):
    """Everything that the datasheet takes from a signoff run folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such run folder")
    return Run(folder=folder,
               report=read_report(folder / "report.json"),
               values=read_values(folder / "spec/values.csv"),
               modes=bench_by_corner(folder / "spec/modes", {"delay_ns": len(MODES), "energy_pj": len(MODES)}),
               noise=read_noise(folder / "spec/noise"),
               offsets=read_offsets(folder / "spec"),
               **read_extraction(folder))


def read_report(path):
    try:
        report = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such report") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as err:
        raise DatasheetError(f"{path}: garbled, not JSON ({err})") from None

    def need(table, key, kind, where):
        value = table.get(key) if isinstance(table, dict) else None
        if not isinstance(value, kind):
            raise DatasheetError(f"{path}: garbled, {where}{key} is missing or not a {kind.__name__}")
        return value

    for key, kind in (("name", str), ("version", str), ("verdict", str), ("release", bool),
                      ("not_run", list), ("figures", dict), ("checks", dict)):
        need(report, key, kind, "")
    spec = need(report["checks"], "spec", dict, "checks.")
    for item in need(spec, "items", list, "checks.spec."):
        for key in ("name", "status", "text"):
            need(item, key, str, "an item's ")
    for note in need(spec, "notes", list, "checks.spec."):
        if not isinstance(note, str):
            raise DatasheetError(f"{path}: garbled, a note of checks.spec is not text")
    for name, value in report["figures"].items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise DatasheetError(f"{path}: garbled, the figure {name} is not a number")
    for check in ("goals", "pex"):
        if check in report["checks"]:
            for item in need(report["checks"][check], "items", list, f"checks.{check}."):
                for key in ("name", "status", "text"):
                    need(item, key, str, f"an item of {check}'s ")
    return report


def read_values(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: garbled, the header is not {','.join(VALUES_HEADER)}")
    found = []
    for place, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER) or not line[0] or not line[1]:
            raise DatasheetError(f"{path}: garbled line {place}: {','.join(line)}")
        found.append(Value(line[0], line[1], number(line[2], f"{path} line {place}"), line[3]))
    if not found:
        raise DatasheetError(f"{path}: no values")
    return tuple(found)


def printed(folder):
    """The figures that a run printed as 'name = value', by name, each a list in printed order:
    a post script's and a command's output, or ngspice's log of a deck without either."""
    logs = [folder / name for name in ("post.log", "command.log") if (folder / name).is_file()]
    if not logs and (folder / "run.log").is_file():
        logs = [folder / "run.log"]
    if not logs:
        raise DatasheetError(f"{folder}: no post.log, command.log or run.log")
    found = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match:
                found.setdefault(match[1], []).append(number(match[2], f"{log}, {match[1]}"))
    return found


def bench_by_corner(folder, wanted):
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such bench folder in the run")
    found = {}
    for corner in sorted(path for path in folder.iterdir() if path.is_dir()):
        figures = printed(corner)
        for name, count in wanted.items():
            if len(figures.get(name, [])) != count:
                raise DatasheetError(f"{corner}: {len(figures.get(name, []))} values of {name}, not {count}")
        found[corner.name] = {name: figures[name] for name in wanted}
    if not found:
        raise DatasheetError(f"{folder}: no corner was run")
    return found


def read_noise(folder):
    """The noise bench's figures per corner, a single figure as a number and a figure per mode
    as a list."""
    found = {}
    for corner, figures in bench_by_corner(folder, NOISE_FIGURES).items():
        for name, values in figures.items():
            for value in values:
                if not math.isfinite(value):
                    raise DatasheetError(f"{folder / corner}: {name} = {value}, not a finite number")
        for name, mode in (("noise_m1_uv", 1), ("noise_m7_uv", 7)):
            if figures[name][0] != figures["noise_uv"][mode - 1]:
                raise DatasheetError(f"{folder / corner}: garbled, {name} is not the noise_uv of mode {mode}")
        found[corner] = {name: values if NOISE_FIGURES[name] > 1 else values[0] for name, values in figures.items()}
    return found


def read_offsets(spec):
    found = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir() and OFFSET_BENCH.match(path.name)):
        mode = int(OFFSET_BENCH.match(bench.name)[1])
        samples = {}
        for folder in bench.iterdir():
            match = SAMPLE_FOLDER.match(folder.name)
            if not match:
                raise DatasheetError(f"{folder}: not a sample's folder (CORNER_sample_N)")
            figures = printed(folder)
            if len(figures.get("offset_mv", [])) != 1:
                raise DatasheetError(f"{folder}: {len(figures.get('offset_mv', []))} values of offset_mv, not 1")
            samples.setdefault(match[1], {})[int(match[2])] = figures["offset_mv"][0]
        for corner, by_number in samples.items():
            if sorted(by_number) != list(range(1, len(by_number) + 1)):
                raise DatasheetError(f"{bench}: the samples at {corner} are not numbered 1 to {len(by_number)}")
            found[(mode, corner)] = [by_number[index] for index in sorted(by_number)]
    return found


def read_extraction(folder):
    """The extractor that the run's pex and lvs logs name, and the title of the netlist that the
    benches simulated."""
    logs = sorted(folder.glob("cells/*/rc/extract.log")) + sorted(folder.glob("cells/*/extract.log"))
    named = {}
    for log in logs:
        match = MAGIC.search(log.read_text(errors="replace"))
        if match:
            named.setdefault(f"Magic {match[1]} revision {match[2]}", []).append(log.relative_to(folder).as_posix())
    if not named:
        raise DatasheetError(f"{folder}: no pex or lvs log (cells/*/rc/extract.log, cells/*/extract.log) "
                             "names its extractor")
    if len(named) > 1:
        raise DatasheetError(f"{folder}: the logs name more than one extractor: {', '.join(sorted(named))}")
    netlist = folder / "netlists" / f"{CELL}.spice"
    try:
        first = netlist.read_text(errors="replace").splitlines()[:1]
    except FileNotFoundError:
        raise DatasheetError(f"{netlist}: no such netlist in the run") from None
    if not first or not first[0].startswith("*"):
        raise DatasheetError(f"{netlist}: no title line")
    [(extractor, found)] = named.items()
    return {"extractor": extractor, "extractor_logs": tuple(found), "netlist_title": first[0].lstrip("* ").strip()}


# the run's checkout

def tree_of(run_folder, tree=None):
    """The checkout that a run folder (TREE/build/signoff/NAME) belongs to."""
    if tree is not None:
        return Path(tree)
    folder = Path(run_folder).resolve()
    if len(folder.parents) < 3 or folder.parent.name != "signoff" or folder.parents[1].name != "build":
        raise DatasheetError(f"{run_folder} is not TREE/build/signoff/NAME, so give its checkout with --tree")
    return folder.parents[2]


def run_commit(tree, given=None):
    """The commit of the run, and how it was found."""
    if given:
        return given, "given with --commit"
    top = subprocess.run(["git", "rev-parse", "--show-toplevel"], cwd=tree, capture_output=True, text=True)
    if top.returncode != 0 or Path(top.stdout.strip()).resolve() != Path(tree).resolve():
        raise DatasheetError(f"{tree} is not the top of a git checkout, so give the run's commit with --commit")
    try:
        return revision.commit(tree), "from git rev-parse in the run's checkout when this page was written"
    except revision.RevisionError as err:
        raise DatasheetError(str(err)) from None


def read_config(tree, name):
    path = Path(tree) / "signoff" / f"{name}.toml"
    table = read_toml(path)
    included = table.get("include", [])
    tables = [read_toml(Path(tree) / item) for item in ([included] if isinstance(included, str) else included)]
    tables.append(table)
    rows, corners, goals = [], [], []
    for part in tables:
        for entry in part.get("spec", []):
            try:
                rows.append(Row(str(entry["name"]), str(entry["figure"]), str(entry.get("unit", "")),
                                float(entry["min"]) if "min" in entry else None,
                                float(entry["max"]) if "max" in entry else None,
                                bool(entry.get("stretch", False)),
                                int(entry["samples"]) if "samples" in entry else None,
                                entry.get("statistic"), str(entry.get("about", ""))))
            except (KeyError, TypeError, ValueError) as err:
                raise DatasheetError(f"{path}: unreadable row {entry.get('name', entry)!r} ({err})") from None
        for entry in part.get("corner", []):
            try:
                corners.append(Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]),
                                      float(entry["temp"])))
            except (KeyError, TypeError, ValueError) as err:
                raise DatasheetError(f"{path}: unreadable corner {entry!r} ({err})") from None
        goals += part.get("goal", [])
    if not corners:
        raise DatasheetError(f"{path}: no corners")
    return Config(name, tuple(corners), tuple(rows), tuple(goals))


def read_design(tree):
    path = Path(tree) / "design/comparator.json"
    try:
        design = json.loads(path.read_text())
        predictions = design["predictions"]
        float(predictions["receiver_pulse_ns"])
        for corner in predictions["corners"].values():
            for mode in MODES:
                for key in ("delay_ns", "energy_pj", "noise_uv", "reset_ns", "f_max_mhz"):
                    float(corner["modes"][str(mode)][key])
            float(corner["constants"]["v_stage_uv"])
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such design file") from None
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as err:
        raise DatasheetError(f"{path}: garbled design file ({err!r})") from None
    return design


# judging the rows

def split_where(where, corners):
    """The corner of a place in values.csv ("ff_hot", "tt, 3sigma of 40 samples", "ss_cold
    sample 7") and the rest of it."""
    head, _, rest = where.partition(", ")
    if head in corners:
        return head, rest
    first, _, tail = where.partition(" ")
    if first in corners:
        return first, tail
    return None, where


def worst(row, values):
    if any(math.isnan(value) for value in values):
        return math.nan
    if row.minimum is not None and row.maximum is not None:
        return min(values, key=lambda value: min(row.maximum - value, value - row.minimum))
    if row.maximum is not None:
        return max(values)
    if row.minimum is not None:
        return min(values)
    return values[0] if len(values) == 1 else None


def margin(row, value):
    """The distance of a value to its nearest bound, negative beyond it, and that distance as
    a share of the bound; None for a row without a bound."""
    if value is None or math.isnan(value):
        return None, None
    distances = []
    if row.maximum is not None:
        distances.append((row.maximum - value, row.maximum))
    if row.minimum is not None:
        distances.append((value - row.minimum, row.minimum))
    if not distances:
        return None, None
    distance, bound = min(distances)
    return distance, (distance / abs(bound) if bound else None)


def readings(config, run):
    corners = [corner.name for corner in config.corners]
    by_row = {}
    for value in run.values:
        by_row.setdefault(value.row, []).append(value)
    known = {row.name for row in config.rows}
    strays = sorted(set(by_row) - known)
    if strays:
        raise DatasheetError(f"the run has rows that the configuration lacks: {', '.join(strays)}; "
                             "is the checkout the run's?")
    found = {}
    for row in config.rows:
        groups = {}
        for value in by_row.get(row.name, []):
            corner, rest = split_where(value.where, corners)
            groups.setdefault((corner, re.sub(r",? ?\bsample \d+\b", "", rest)), []).append(value.value)
        ordered = sorted(groups.items(), key=lambda item: corners.index(item[0][0]) if item[0][0] else len(corners))
        found[row.name] = []
        for (corner, rest), values in ordered:
            extreme = worst(row, values)
            distance, share = margin(row, extreme)
            if extreme is not None and math.isnan(extreme):
                state = "missed"
            elif distance is None:
                state = "measured"
            else:
                state = "met" if distance >= 0 else "missed"
            place = ", ".join(part for part in (corner, rest) if part)
            found[row.name].append(Reading(row, corner, place, tuple(values), extreme, distance, share, state))
    return found


def report_states(report):
    """Each row's state in the report: an item of the spec check, or a stretch row's note."""
    states = {}
    spec = report["checks"]["spec"]
    for item in spec["items"]:
        states[item["name"]] = ({"pass": "met", "fail": "missed"}.get(item["status"], item["status"]), item["text"])
    for note in spec["notes"]:
        match = STRETCH_NOTE.match(note)
        if note.startswith("stretch row") and not match:
            raise DatasheetError(f"report.json: garbled note {note!r}")
        if match:
            states[match[1]] = (match[2], match[3])
    return states


def stated_limits(text):
    match = LIMIT_TEXT.search(text)
    if not match:
        return None
    if match[1] == "no limit":
        return None, None
    least = re.search(r"at least (\S+?)(?:,|$)", match[1])
    most = re.search(r"at most (\S+?)(?:,|$)", match[1])
    return (float(least[1]) if least else None, float(most[1]) if most else None)


def check_rows(config, run, found):
    """The run against the checkout's configuration: the datasheet's own rows present, the
    limits those of the report, and each row's state that of the report."""
    states = report_states(run.report)
    names = {row.name for row in config.rows}
    for name in OWN_ROWS:
        if name not in names:
            raise DatasheetError(f"the configuration has no row {name}, which the datasheet quotes")
        if name not in states or not found[name]:
            raise DatasheetError(f"the report has no row {name}, which the datasheet quotes")
    for row in config.rows:
        if row.name not in states:
            continue
        state, text = states[row.name]
        limits = stated_limits(text)
        if limits is not None and limits != (row.minimum, row.maximum):
            raise DatasheetError(f"{row.name}: the report's limits {text!r} are not the configuration's; "
                                 "is the checkout the run's?")
        missed = any(reading.state == "missed" for reading in found[row.name])
        if state in ("met", "missed", "measured") and not found[row.name]:
            raise DatasheetError(f"{row.name}: the report says {state}, but the run has no values")
        if state == "not measured":
            if found[row.name]:
                raise DatasheetError(f"{row.name}: the report says not measured, but the run has values")
        elif state in ("met", "missed", "measured") and (state == "missed") != missed:
            raise DatasheetError(f"{row.name}: the report says {state}, the run's values say otherwise")
    return states


# figures of the datasheet

def offset_statistics(samples):
    mean = statistics.fmean(samples)
    sigma = statistics.stdev(samples)
    return mean, sigma, abs(mean) + 3 * sigma


def check_offsets(config, run, found):
    """The statistics of the samples in the run folder against the run's own rows."""
    for row in config.rows:
        bench, _, name = row.figure.partition(".")
        match = OFFSET_BENCH.match(bench)
        if not match or name != "offset_mv" or not row.statistic:
            continue
        for reading in found[row.name]:
            samples = run.offsets.get((int(match[1]), reading.corner))
            if samples is None:
                raise DatasheetError(f"{row.name}: no samples of {bench} at {reading.corner} in the run folder")
            if row.samples is not None and len(samples) != row.samples:
                raise DatasheetError(f"{row.name}: {len(samples)} samples of {bench} at {reading.corner}, "
                                     f"not {row.samples}")
            mean, sigma, _ = offset_statistics(samples)
            expected = {"3sigma": [mean - 3 * sigma, mean + 3 * sigma], "sigma": [sigma],
                        "mean": [mean]}.get(row.statistic)
            if expected is None:
                raise DatasheetError(f"{row.name}: unknown statistic {row.statistic!r}")
            if len(expected) != len(reading.values) or any(
                    not math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-9)
                    for a, b in zip(sorted(expected), sorted(reading.values))):
                raise DatasheetError(f"{row.name} at {reading.corner}: the samples in the run folder give "
                                     f"{sorted(expected)}, the run's values {sorted(reading.values)}")


def f_max_mhz(predicted_ns, measured_ns, pulse_ns, reset_ns):
    """1/(2 max(t_d + t_w, t_reset)) with t_d the larger of the predicted and measured delay."""
    if math.isnan(measured_ns) or math.isnan(predicted_ns):
        return math.nan
    delay = max(predicted_ns, measured_ns)
    return 1e3 / (2 * max(delay + pulse_ns, reset_ns))


# writing

def fmt(value, digits=4):
    if value is None:
        return "none"
    if math.isnan(value):
        return "nan"
    text = f"{value:.{digits}g}"
    if "e" in text:
        text = f"{value:.{max(digits - 1 - int(math.floor(math.log10(abs(value)))), 0)}f}"
    return text.replace("-", "−")


def unit_text(unit):
    return {"um2": "um²"}.get(unit, unit)


def limit_text(row):
    unit = f" {unit_text(row.unit)}" if row.unit else ""
    if row.minimum is not None and row.maximum is not None:
        return f"{fmt(row.minimum)} to {fmt(row.maximum)}{unit}"
    if row.maximum is not None:
        return f"at most {fmt(row.maximum)}{unit}"
    if row.minimum is not None:
        return f"at least {fmt(row.minimum)}{unit}"
    return "none"


def statistic_text(row):
    if not row.samples:
        return ""
    names = {"3sigma": "mean ± 3σ", "sigma": "σ", "mean": "mean", "sigma/mean": "σ/mean"}
    if row.statistic:
        return f"{names.get(row.statistic, row.statistic)} of {row.samples} samples"
    return f"every one of {row.samples} samples"


def table(header, rows):
    def line(cells):
        return "| " + " | ".join(str(cell).replace("|", "\\|") for cell in cells) + " |"
    return [line(header), "|" + "---|" * len(header)] + [line(row) for row in rows]


def plots(folder, config, run, design):
    """The PNG figures beside the datasheet, by name."""
    folder.mkdir(parents=True, exist_ok=True)
    colours = dict(zip([corner.name for corner in config.corners], itertools.cycle(
        ["tab:green", "tab:blue", "tab:red", "tab:purple", "tab:orange"])))
    predictions = design["predictions"]["corners"]
    written = {}

    def save(figure, name):
        figure.tight_layout()
        figure.savefig(folder / name, dpi=110, metadata={"Software": None})
        plt.close(figure)
        written[name] = folder / name

    figure, (delay_axes, energy_axes) = plt.subplots(1, 2, figsize=(9, 3.6))
    for corner in config.corners:
        colour = colours[corner.name]
        law_delay = [predictions[corner.name]["modes"][str(mode)]["delay_ns"] for mode in MODES]
        law_energy = [predictions[corner.name]["modes"][str(mode)]["energy_pj"] for mode in MODES]
        delay_axes.plot(MODES, law_delay, "-", color=colour, label=f"{corner.name}, law")
        delay_axes.plot(MODES, run.modes[corner.name]["delay_ns"], "o", color=colour, label=f"{corner.name}, run")
        energy_axes.plot(MODES, law_energy, "-", color=colour, label=f"{corner.name}, law")
        energy_axes.plot(MODES, run.modes[corner.name]["energy_pj"], "o", color=colour, label=f"{corner.name}, run")
    delay_axes.set(xlabel="mode N", ylabel="decision delay at ±10 mV (ns)")
    energy_axes.set(xlabel="mode N", ylabel="energy per decision (pJ)")
    for axes in (delay_axes, energy_axes):
        axes.grid(alpha=0.3)
    delay_axes.legend(fontsize=7)
    save(figure, "delay_energy.png")

    figure, axes = plt.subplots(figsize=(6, 3.8))
    smooth = [1 + step / 20 for step in range(121)]
    for corner in config.corners:
        colour = colours[corner.name]
        v_stage = predictions[corner.name]["constants"]["v_stage_uv"]
        axes.plot(MODES, run.noise[corner.name]["noise_uv"], "o", color=colour, label=f"{corner.name}, run")
        axes.plot(smooth, [v_stage * math.sqrt(2 / mode) for mode in smooth], "-", color=colour, lw=1,
                  label=f"{corner.name}, stages alone")
    axes.set(xlabel="mode N", ylabel="input-referred noise, rms (uV)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, "noise.png")

    figure, axes = plt.subplots(figsize=(6, 3.6))
    series = [(corner.name, run.offsets[(7, corner.name)]) for corner in config.corners
              if (7, corner.name) in run.offsets]
    everything = [value for _, samples in series for value in samples]
    low, high = math.floor(min(everything)), math.ceil(max(everything))
    bins = [low + (high - low) * step / 24 for step in range(25)]
    for name, samples in series:
        axes.hist(samples, bins=bins, histtype="step", lw=1.5, color=colours[name],
                  label=f"{name}, {len(samples)} samples")
    axes.set(xlabel="mode-7 offset (mV)", ylabel="samples")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, "offset.png")
    return written


def greatest(values):
    """The greatest value, or nan where any is nan, since a figure that failed is the worst."""
    values = list(values)
    return math.nan if any(math.isnan(value) for value in values) else max(values)


def least(values):
    values = list(values)
    return math.nan if any(math.isnan(value) for value in values) else min(values)


def worst_of(items, figure, lowest=False):
    """The item whose figure is the greatest (or the least), an item whose figure is nan before any."""
    def key(item):
        value = figure(item)
        if math.isnan(value):
            return (0, 0.0) if lowest else (1, 0.0)
        return (1, value) if lowest else (0, value)
    return (min if lowest else max)(items, key=key)


def words(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def mode_header():
    return ["Corner", "Figure"] + [f"Mode {mode}" if mode == 1 else str(mode) for mode in MODES]


@dataclass(frozen=True)
class Sheet:
    run: Run
    config: Config
    design: dict
    found: dict
    states: dict
    corners: list
    f_max: dict
    image: dict
    commit: str

    def noise(self, corner, mode):
        return self.run.noise[corner]["noise_uv"][mode - 1]

    def predicted(self, corner, mode, key):
        return self.design["predictions"]["corners"][corner]["modes"][str(mode)][key]


def opening(sheet, commit, place):
    config = sheet.config
    lines = [f"Generated by `{GENERATOR}` (make datasheet) from the signoff run {place} at commit {commit}. "
             "Do not edit: run the generator again.", "",
             f"# {CELL}", "",
             f"{CELL} is a reconfigurable time-domain comparator on IHP SG13G2, built with sg13_lv_nmos and "
             "sg13_lv_pmos at 1.2 V. When clk rises, an edge travels down two delay lines of seven "
             "current-starved stages, each at a speed set by its own input, and a phase detector reports which "
             "line delivered its selected tap first. The mode N, the binary value of set[2:0], selects the tap "
             "of stage N in both lines, so a higher mode averages the noise and offset of more stages at the "
             "cost of delay and energy. While clk is low every node is reset.", "",
             "The figures are those of the signoff run described under Run, simulated on the extracted "
             "comparator at the corners below. ΔV_in is vinp − vinn throughout, around a common mode of 0.6 V. "
             "Every figure except the kickback is simulated with vinp and vinn driven from ideal voltage "
             "sources, and the kickback bench drives each through 10 kΩ. A source with resistance must settle "
             "the kick of each decision (kickback, under Specification) and any step of the input before clk "
             "rises again, and while the kick lasts the lines run faster with a lower gain. Through 10 kΩ, "
             "mode 1 of the sizing of commit e630082 decides wrongly at F_max in the cycle after a 250 mV step "
             "(a run of eight cycles at tt and ss_cold outside the signoff run, given in doc/comparator.md under "
             "Ports).",
             ""]
    lines += table(["Corner", "Process", "vdd (V)", "Temperature (°C)"],
                   [[corner.name, corner.process, fmt(corner.vdd), fmt(corner.temp)] for corner in config.corners])
    return lines


def summary(sheet):
    run, corners, found = sheet.run, sheet.corners, sheet.found
    pulse = float(sheet.design["predictions"]["receiver_pulse_ns"])
    slowest = worst_of(corners, lambda corner: run.modes[corner]["delay_ns"][-1])
    slowest_clock = worst_of(corners, lambda corner: sheet.f_max[corner][-1], lowest=True)
    noisiest = worst_of(corners, lambda corner: run.noise[corner]["noise_m7_uv"])
    offset = worst_of(found["offset_m7"] + found["offset_m7_extremes"], lambda reading: abs(reading.worst))
    energy = worst_of(found["energy_m7"], lambda reading: reading.worst)
    decision = worst_of(found["decision_m1"], lambda reading: reading.worst)
    lines = ["", "## Summary", ""]
    lines += table(["Figure", "Value", "Condition"], [
        ["Area", f"{fmt(run.report['figures'][f'{CELL}.area_um2'])} um²", "bounding box of the layout"],
        ["Decision time, mode 1", f"{fmt(decision.worst)} ns", f"ΔV_in = ±1 mV, {decision.corner}"],
        ["Decision delay, mode 7", f"{fmt(run.modes[slowest]['delay_ns'][-1])} ns", f"ΔV_in = ±10 mV, {slowest}"],
        ["Energy per decision, mode 7", f"{fmt(energy.worst)} pJ", energy.corner],
        ["Input noise, mode 7", f"{fmt(run.noise[noisiest]['noise_m7_uv'])} uV rms",
         f"every device of the stages and multiplexers, {noisiest}"],
        ["Offset, mode 7", f"{fmt(abs(offset.worst))} mV",
         f"|mean| + 3σ of {len(run.offsets[(7, offset.corner)])} samples, {offset.corner}"],
        ["F_max, mode 7", f"{fmt(sheet.f_max[slowest_clock][-1])} MHz",
         f"{slowest_clock}, with a {fmt(pulse)} ns output pulse"],
    ])
    return lines


def ports_and_modes(sheet):
    run, corners = sheet.run, sheet.corners
    lines = ["", "## Ports", ""]
    lines += table(["Port", "Direction", "Function"], [
        ["vdd, vss", "supply", "1.2 V supply and ground"],
        ["clk", "input", "reset when low, evaluate when high"],
        ["vinp, vinn", "input", "differential analog input"],
        ["set0, set1, set2", "input", "mode select, set0 the least significant bit, changed only while clk is low"],
        ["outp", "output", "rises when vinp > vinn, low while clk is low"],
        ["outn", "output", "rises when vinn > vinp, low while clk is low"],
    ])
    lines += ["", "## Modes", "",
              "Mode 0 is power-down: no stage is enabled, no tap is selected and both outputs stay low. In mode "
              "N stages 1 to N of each line are enabled and tap N is selected. The table gives each mode's "
              "largest delay and energy over the corners (modes bench), its largest noise over the corners "
              "(noise bench) and its least F_max over the corners (Maximum clock frequency).", ""]
    rows = [["000", "0", "none", "not run", "not run", "not run", "not run"]]
    for mode in MODES:
        rows.append([f"{mode:03b}", str(mode), f"1 to {mode}" if mode > 1 else "1",
                     fmt(greatest(run.modes[corner]["delay_ns"][mode - 1] for corner in corners)),
                     fmt(greatest(run.modes[corner]["energy_pj"][mode - 1] for corner in corners)),
                     fmt(greatest(sheet.noise(corner, mode) for corner in corners)),
                     fmt(least(sheet.f_max[corner][mode - 1] for corner in corners))])
    lines += table(["set[2:0]", "N", "Stages per line", "Delay (ns)", "Energy (pJ)", "Noise (uV rms)",
                    "F_max (MHz)"], rows)
    return lines


def specification(sheet):
    config, run, found, states = sheet.config, sheet.run, sheet.found, sheet.states
    lines = ["", "## Specification", "",
             "Every row of the run is given at each corner, or other place, where the run judged it, with its "
             "worst value there. The margin is the distance to the nearest bound, and in parentheses its share "
             "of that bound. A stretch row gates nothing. A row with samples gives its statistic over "
             "mismatch samples with fixed seeds, and for mean ± 3σ the end nearer a bound.", ""]
    rows = []
    for row in config.rows:
        name = row.name + (" (stretch)" if row.stretch else "")
        if not found[row.name]:
            _, text = states.get(row.name, ("", "the report does not name this row"))
            reason = re.sub(r"^not measured: ", "", text)
            rows.append([name, "", "not measured", limit_text(row), "", f"not measured ({reason})"])
            continue
        for reading in found[row.name]:
            parts = (reading.corner, statistic_text(row)) if row.samples else (reading.place,)
            where = ", ".join(part for part in parts if part)
            if reading.worst is None:
                value = f"{fmt(min(reading.values))} to {fmt(max(reading.values))}"
            else:
                value = fmt(reading.worst)
            if row.unit:
                value += f" {unit_text(row.unit)}"
            distance = ""
            if reading.margin is not None:
                distance = fmt(reading.margin) + {"": "", "%": " points"}.get(row.unit, f" {unit_text(row.unit)}")
                if reading.share is not None:
                    distance += f" ({fmt(reading.share * 100, 3)} %)"
            rows.append([name, where, value, limit_text(row), distance, reading.state])
    lines += table(["Row", "Where", "Value", "Limit", "Margin", "State"], rows)

    goals = {item["name"]: item for item in run.report["checks"].get("goals", {}).get("items", [])}
    for goal in config.goals:
        name = str(goal.get("figure", ""))
        if name not in goals or name not in run.report["figures"]:
            lines += ["", f"The run's report has no figure of the goal {name}."]
            continue
        bounds = [f"{word} {fmt(goal[key])}" for key, word in (("min", "at least"), ("max", "at most"))
                  if key in goal]
        state = {"pass": "met", "fail": "missed"}.get(goals[name]["status"], goals[name]["status"])
        lines += ["", f"The goal {name} = {goal.get('value', '')}, {' and '.join(bounds) or 'without a bound'}, "
                      f"reads {fmt(run.report['figures'][name])} in the run ({state})."]
    missing = [row.name for row in config.rows if not found[row.name]]
    if missing:
        lines += ["", f"The run has no figure of {words(missing)}, so "
                      f"{'that row is' if len(missing) == 1 else 'those rows are'} listed as not measured."]
    return lines


def delay_and_energy(sheet):
    run = sheet.run
    lines = ["", "## Delay and energy", "",
             "The modes bench runs every mode at ΔV_in = +10 mV and −10 mV and prints each mode's mean delay, "
             "from clk to the correct output at vdd/2, and its energy over one evaluation and one reset. "
             "The laws are the sizing's predictions in the design file, N · t_stage + t_mux + t_pd and "
             "N · E_pair + E_fixed.", ""]
    rows = []
    for corner in sheet.corners:
        rows.append([corner, "delay, run (ns)"] + [fmt(value) for value in run.modes[corner]["delay_ns"]])
        rows.append([corner, "delay, law (ns)"] + [fmt(sheet.predicted(corner, mode, "delay_ns")) for mode in MODES])
        rows.append([corner, "energy, run (pJ)"] + [fmt(value) for value in run.modes[corner]["energy_pj"]])
        rows.append([corner, "energy, law (pJ)"] + [fmt(sheet.predicted(corner, mode, "energy_pj"))
                                                    for mode in MODES])
    lines += table(mode_header(), rows)
    lines += ["", f"![Delay and energy against the mode, with the laws' lines]({sheet.image['delay_energy.png']})"]
    return lines


def noise_section(sheet):
    run, corners = sheet.run, sheet.corners
    lines = ["", "## Noise", "",
             "The noise bench counts the thermal and flicker noise of every device of a delay stage and of a tap "
             "multiplexer, each referred to the input by its impulse sensitivity on the extracted comparator. "
             "One stage stands for all 2N stages of mode N and one multiplexer for both, so the noise of mode N "
             "is √(2N · σ_stage² + 2 · σ_mux²) over the mode's tap gain. The bench is deterministic, "
             "so its figures carry no standard error. The law rows are noise_uv of the design file, "
             "the sizing's v_all = √(2N · σ_t,stage² + 2 · σ_t,mux²)/(N · A_t), which counts every device of the "
             "stages and multiplexers (doc/comparator.md, Laws and calibration).", ""]
    rows = []
    for corner in corners:
        rows.append([corner, "run (uV)"] + [fmt(value) for value in run.noise[corner]["noise_uv"]])
        rows.append([corner, "law (uV)"] + [fmt(sheet.predicted(corner, mode, "noise_uv")) for mode in MODES])
        rows.append([corner, "error (%)"] + [fmt(value) for value in run.noise[corner]["noise_error_pct"]])
    lines += table(mode_header(), rows)
    lines += ["", "The thermal noise of every device and that of the starving devices alone are given below "
                  "beside the whole, with the jitter of one stage and of one multiplexer.", ""]
    lines += table(["Corner", "Thermal, mode 7 (uV)", "Starving devices, mode 7 (uV)", "All, mode 7 (uV)",
                    "All, mode 1 (uV)", "Stage thermal (fs)", "Stage flicker (fs)", "Multiplexer thermal (fs)",
                    "Multiplexer flicker (fs)"],
                   [[corner] + [fmt(run.noise[corner][name]) for name in
                                ("thermal_m7_uv", "starving_m7_uv", "noise_m7_uv", "noise_m1_uv", "stage_thermal_fs",
                                 "stage_flicker_fs", "mux_thermal_fs", "mux_flicker_fs")] for corner in corners])
    bands = [f"{fmt(run.noise[corner]['flicker_band_mhz'])} MHz at {corner}" for corner in corners]
    lines += ["", "The flicker noise is counted as a quasi-static current from 1 Hz up to 1/(2 t_stage), which is "
                  f"{words(bands)}. The phase detector's noise is not counted.", "",
              "The lines of the figure are v_stage · √(2/N) with each corner's v_stage_uv of the design file, "
              "the noise of one stage at its own gate with every device of the stage counted, so they leave out "
              "the multiplexers.", "",
              f"![Noise against the mode, with v_stage · √(2/N) of the stages alone]({sheet.image['noise.png']})"]
    return lines


def offset_section(sheet):
    corners = sheet.corners
    lines = ["", "## Offset", "",
             "Each offset sample is one mismatch draw with a fixed seed, the same draws at every corner and in "
             "both benches. Mode 7 reads the lines' time difference at ΔV_in = 0 over the predicted mode-7 "
             "gain, and mode 1 the zero of the straight line through runs at ±10 mV. σ is the sample standard "
             "deviation.", ""]
    rows = []
    order = sorted(sheet.run.offsets, key=lambda key: (-key[0], corners.index(key[1]) if key[1] in corners
                                                       else len(corners)))
    for mode, corner in order:
        samples = sheet.run.offsets[(mode, corner)]
        mean, sigma, bound = offset_statistics(samples)
        rows.append([str(mode), corner, str(len(samples)), fmt(mean), fmt(sigma), fmt(bound)])
    lines += table(["Mode", "Corner", "Samples", "Mean (mV)", "σ (mV)", "|mean| + 3σ (mV)"], rows)
    lines += ["", f"![Offset samples of mode 7]({sheet.image['offset.png']})"]
    return lines


def clock_section(sheet):
    pulse = float(sheet.design["predictions"]["receiver_pulse_ns"])
    lines = ["", "## Maximum clock frequency", "",
             "With a 50 % clock, F_max = 1/(2 · max(t_d + t_w, t_reset)). t_d is the larger of the predicted "
             f"and the measured decision delay of the mode (modes bench), t_w = {fmt(pulse)} ns is the output "
             "pulse that the receiving flip-flop is assumed to need (receiver_pulse_ns of the design file), "
             "and t_reset is the sizing's prediction, since the run measures no reset. The prediction of the "
             "design file, with the predicted t_d alone, is given beside it. F_max is given for the corners "
             "of the table alone. At ss with 1.08 V and 125 °C the mode-7 lines of the sizing of commit "
             "e630082 do not reset within the low phase at 47.13 MHz, and mode 7 decides wrongly there at that "
             "rate (doc/comparator.md, Crossings).", ""]
    rows = []
    for corner in sheet.corners:
        rows.append([corner, "F_max (MHz)"] + [fmt(value) for value in sheet.f_max[corner]])
        rows.append([corner, "predicted (MHz)"] + [fmt(sheet.predicted(corner, mode, "f_max_mhz")) for mode in MODES])
    lines += table(mode_header(), rows)
    return lines


def area_section(sheet):
    figures = sheet.run.report["figures"]
    lines = ["", "## Area and floorplan", ""]
    lines += table(["Cell", "Area (um²)"], [[cell, fmt(figures[f"{cell}.area_um2"])] for cell in
                                          ("delay_stage", "tap_mux", "mode_decoder", "phase_detector", CELL)
                                          if f"{cell}.area_um2" in figures])
    lines += ["", "The areas are the bounding boxes that the run's lvs check measured. The floorplan below is "
                  "described in tdc_comparator, Floorplan.", "",
              f"![{CELL} as drawn]({FLOORPLAN})"]
    return lines


def reduction(folder):
    """What the run's bench folders say of the reduced netlist that each bench simulates."""
    runs = [path for path in Path(folder, "spec").glob("*/*") if (path / "command.log").is_file()]
    held = [path for path in runs if (path / "reduced.spice").is_file()]
    if not runs:
        raise DatasheetError(f"{folder}: no bench run with a command.log")
    return (f"Every bench reduces that netlist with gougeline/parasitics.py into reduced.spice in its own "
            f"folder before it simulates, and {len(held)} of the run's {len(runs)} bench runs hold one.")


def extraction_and_run(sheet, commit, how, place):
    run = sheet.run
    pex = {item["name"]: item["text"] for item in run.report["checks"].get("pex", {}).get("items", [])}
    pex_text = re.sub(r"in \S*/(netlists/\S+)", r"in \1 of the run folder", pex.get(CELL, "no item"))
    logs = "pex and lvs logs" if any("/rc/" in log for log in run.extractor_logs) else "lvs logs"
    command = f"signoff run signoff/{run.report['name']}.toml" + (" --release" if run.report["release"] else "")
    left = f" It left out {words(run.report['not_run'])}." if run.report["not_run"] else ""
    return ["", "## Extraction", "",
            f"The layouts were extracted by {run.extractor}, as the run's {logs} name it "
            f"({len(run.extractor_logs)} logs under cells in the run folder). For {CELL} the pex check reports "
            f"{pex_text}, titled \"{run.netlist_title}\". {reduction(run.folder)}",
            "", "## Run", "",
            f"The run is {place} of commit {commit} ({how}), made by `{command}` with signoff "
            f"{run.report['version']}. Its verdict is {run.report['verdict']}.{left}"]


def build(run, config, design, commit, how, place, out):
    out = Path(out)
    found = readings(config, run)
    states = check_rows(config, run, found)
    check_offsets(config, run, found)
    corners = [corner.name for corner in config.corners]
    for corner in corners:
        if corner not in run.modes or corner not in run.noise:
            raise DatasheetError(f"the run has no modes or noise bench at {corner}")
        if corner not in design["predictions"]["corners"]:
            raise DatasheetError(f"the design file has no predictions at {corner}")
    if (7, "tt") not in run.offsets:
        raise DatasheetError("the run has no offset_m7 samples at tt")
    floorplan = out.parent / FLOORPLAN
    if not floorplan.is_file():
        raise DatasheetError(f"{floorplan}: no floorplan beside the datasheet (python doc/floorplan.py)")

    predictions = design["predictions"]
    pulse = float(predictions["receiver_pulse_ns"])
    f_max = {corner: [f_max_mhz(predictions["corners"][corner]["modes"][str(mode)]["delay_ns"],
                                run.modes[corner]["delay_ns"][mode - 1], pulse,
                                predictions["corners"][corner]["modes"][str(mode)]["reset_ns"]) for mode in MODES]
             for corner in corners}
    images = plots(out.parent / out.stem, config, run, design)
    sheet = Sheet(run, config, design, found, states, corners, f_max, {name: f"{out.stem}/{name}" for name in images},
                  commit)
    lines = opening(sheet, commit, place)
    for section in (summary, ports_and_modes, specification, delay_and_energy, noise_section, offset_section,
                    clock_section, area_section):
        lines += section(sheet)
    lines += extraction_and_run(sheet, commit, how, place)
    out.write_text("\n".join(lines) + "\n")
    return out, images


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR,
                                     description="Writes the datasheet of tdc_comparator from a signoff run.")
    parser.add_argument("--run", required=True, help="a finished signoff run folder, TREE/build/signoff/NAME")
    parser.add_argument("--out", required=True, help="the datasheet; its figures go into a folder of its name")
    parser.add_argument("--commit", help="the run's commit, where its checkout can't name it")
    parser.add_argument("--tree", help="the run's checkout (default: three folders above the run)")
    args = parser.parse_args(argv)
    try:
        tree = tree_of(args.run, args.tree)
        run = read_run(args.run)
        config = read_config(tree, run.report["name"])
        design = read_design(tree)
        commit, how = run_commit(tree, args.commit)
        folder = Path(args.run).resolve()
        place = folder.relative_to(Path(tree).resolve()).as_posix() if folder.is_relative_to(
            Path(tree).resolve()) else folder.name
        out, images = build(run, config, design, commit, how, place, args.out)
    except DatasheetError as err:
        print(f"datasheet: {err}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {out} and {len(images)} figures in {out.parent / out.stem}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
