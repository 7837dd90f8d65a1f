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
NOISE_LONG = Path("doc/noise-long.md")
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
RUN_LINE = re.compile(r"^Run: `(?P<command>[^`]+)`, simulated at commit (?P<commit>[0-9a-f]{7,40})\b.*?"
                      r"(?P<plan>\d+ mode-7 cycles, \d+ gain runs and \d+ stage-1 runs per corner)")
LONG_HEADER = ("| corner | mode | noise (uV) | SE (%) | predicted (uV) | law error (%) | spread at tap (uV) "
               "| short-form SE (%) |")

# kit facts for the noise that the benches leave out: the PSP cards of sg13g2_moslv_parm.lib
# give toxo 2.2404 nm (sg13g2_lv_nmos) and 1.9704 nm (sg13g2_lv_pmos) with epsroxo 3.9, at the
# tt factor of 1
BOLTZMANN = 1.380649e-23
EPSILON_0 = 8.8541878128e-12
OXIDE_M = {"nmos": 2.2404e-9, "pmos": 1.9704e-9}
OXIDE_PERMITTIVITY = 3.9
# gate-referred flicker density of sg13_lv_nmos times f and W·L (V²·um²), from .noise of the kit's
# card at mst's size (flicker_deck); tests/test_datasheet.py runs the deck again
FLICKER_V2_UM2 = {"tt": 2.519e-10, "ss_cold": 1.900e-10, "ff_hot": 3.458e-10}
FLICKER_LOW_HZ = 1.0
GAMMA = 1.0
# the multiplexer's and the detector's nodes at tt, capacitance with wiring and slew time at full
# drive, from the hand estimates under Measured figures in the design document
MUX_GATE_TT = (30.97e-15, 105.1e-12)
MUX_BUFFER_TT = (14.00e-15, 50.8e-12)
MUX_OUTPUT_CELL_TT = (13.30e-15, 23.4e-12)
ARBITER_TT = (47.52e-15, 40.4e-12)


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
    noise: dict  # corner: {"noise_uv": [...], "noise_se_pct": [...]}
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


@dataclass(frozen=True)
class LongForm:
    command: str
    commit: str
    plan: str
    rows: dict  # (corner, mode): (noise_uv, se_pct, predicted_uv, error_pct, spread_uv, short_se_pct)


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
               noise=bench_by_corner(folder / "spec/noise", {"noise_uv": len(MODES), "noise_se_pct": len(MODES)},
                                     optional=("noise_cycles",)),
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


def bench_by_corner(folder, wanted, optional=()):
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such bench folder in the run")
    found = {}
    for corner in sorted(path for path in folder.iterdir() if path.is_dir()):
        figures = printed(corner)
        for name, count in wanted.items():
            if len(figures.get(name, [])) != count:
                raise DatasheetError(f"{corner}: {len(figures.get(name, []))} values of {name}, not {count}")
        found[corner.name] = {name: figures[name] for name in (*wanted, *optional) if name in figures}
    if not found:
        raise DatasheetError(f"{folder}: no corner was run")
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
                for key in ("delay_ns", "energy_pj", "noise_uv", "gain_ps_per_mv", "reset_ns", "f_max_mhz"):
                    float(corner["modes"][str(mode)][key])
            for key in ("v_th_v", "t_mux_ns", "t_pd_ns", "t_n_ns", "v_stage_uv"):
                float(corner["constants"][key])
        float(predictions["corners"]["tt"]["constants"]["t_mux_ns"])
        for key in ("line_f", "tap_f"):
            float(predictions["wiring_ff"][key])
        for part, devices in (("delay_stage", ("mst", "mpu", "mnin", "mp2")), ("tap_mux", ("buffer_p2",)),
                              ("phase_detector", ("arbiter_n", "arbiter_p"))):
            for device in devices:
                float(design[part]["devices"][device]["w"]) * float(design[part]["devices"][device]["l"])
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such design file") from None
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as err:
        raise DatasheetError(f"{path}: garbled design file ({err!r})") from None
    return design


def read_noise_long(path, corners):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file; copy the long form's summary there (make noise-long)") from None
    run_lines = [line for line in lines if line.startswith("Run: ")]
    if len(run_lines) != 1 or not RUN_LINE.match(run_lines[0]):
        raise DatasheetError(f"{path}: garbled, no single run line naming its command, commit and runs")
    match = RUN_LINE.match(run_lines[0])
    try:
        start = lines.index(LONG_HEADER)
    except ValueError:
        raise DatasheetError(f"{path}: garbled, no table of the long form's noise") from None
    rows = {}
    for line in lines[start + 2:]:
        if not line.strip():
            break
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise DatasheetError(f"{path}: garbled row {line!r}")
        try:
            key = (cells[0], int(cells[1]))
            figures = tuple(float(cell) for cell in cells[2:])
        except ValueError:
            raise DatasheetError(f"{path}: garbled row {line!r}") from None
        if key in rows:
            raise DatasheetError(f"{path}: garbled, two rows of {key[0]} mode {key[1]}")
        rows[key] = figures
    missing = [f"{corner} mode {mode}" for corner in corners for mode in MODES if (corner, mode) not in rows]
    if missing:
        raise DatasheetError(f"{path}: no noise of {', '.join(missing)}")
    return LongForm(match["command"], match["commit"], match["plan"], rows)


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


def fit_law(noise_uv, se_pct):
    """v_stage of v_n = v_stage √(2/N), weighted by the standard errors."""
    weights = [1 / (value * se / 100) ** 2 for value, se in zip(noise_uv, se_pct)]
    basis = [math.sqrt(2 / mode) for mode in MODES]
    return (sum(w * x * v for w, x, v in zip(weights, basis, noise_uv))
            / sum(w * x * x for w, x in zip(weights, basis)))


# the noise that the benches leave out

def oxide_f_per_um2(kind):
    return OXIDE_PERMITTIVITY * EPSILON_0 / OXIDE_M[kind] * 1e-12


def gate_f(kind, width_um, length_um):
    return oxide_f_per_um2(kind) * width_um * length_um


def jitter_s(slew_s, capacitance_f, excess, kt, vdd):
    """Thermal jitter of an edge through one node: its slew time times √(F·kT/C) over vdd/2."""
    return slew_s / (vdd / 2) * math.sqrt(excess * kt / capacitance_f)


def flicker_deck(corner, process, temp, width_um, length_um):
    """The .noise deck of one sg13_lv_nmos of mst's size at V_GS = 0.6 V and V_DS near 0.6 V,
    whose input noise at 1 Hz to 1 kHz gives FLICKER_V2_UM2."""
    return "\n".join([
        f"* flicker of the starving device at {corner}",
        f".lib cornerMOSlv.lib mos_{process}",
        f".temp {temp:g}",
        "vg g 0 dc 0.6 ac 1",
        "vd dd 0 dc 0.68",
        "rl dd d 1k noisy=0",
        f"xm d g 0 0 sg13_lv_nmos w={width_um:g}u l={length_um:g}u ng=1",
        ".control",
        "set num_threads=1",
        "noise v(d) vg dec 1 1 1e3 1",
        "setplot noise1",
        "print inoise_spectrum",
        ".endc",
        ".end", ""])


def left_out(design, corner, long_form):
    """Hand estimates of the noise that the benches leave out at one corner, referred to the
    input per mode (uV), with the figures of the calculation."""
    prediction = design["predictions"]["corners"]
    constants = prediction[corner.name]["constants"]
    typical = prediction["tt"]["constants"]
    stage = design["delay_stage"]["devices"]
    mux = design["tap_mux"]["devices"]
    detector = design["phase_detector"]["devices"]
    wiring = design["predictions"]["wiring_ff"]
    vdd = corner.vdd
    kt = BOLTZMANN * (corner.temp + 273.15)
    excess = 1 + 2 * GAMMA * vdd / (vdd - constants["v_th_v"])
    mux_scale = constants["t_mux_ns"] / typical["t_mux_ns"]
    detector_scale = constants["t_pd_ns"] / typical["t_pd_ns"]

    # multiplexer: node m through the gate's resistance, mb, and linep with the arbiter's gates
    line_f = wiring["line_f"] * 1e-15 + gate_f("nmos", detector["arbiter_n"]["w"], detector["arbiter_n"]["l"]) \
        + gate_f("pmos", detector["arbiter_p"]["w"], detector["arbiter_p"]["l"])
    cell_f, cell_s = MUX_OUTPUT_CELL_TT
    line_s = cell_s * line_f / cell_f
    mux_nodes = [jitter_s(MUX_GATE_TT[1] * mux_scale, MUX_GATE_TT[0], 1.0, kt, vdd),
                 jitter_s(MUX_BUFFER_TT[1] * mux_scale, MUX_BUFFER_TT[0], excess, kt, vdd),
                 jitter_s(line_s * mux_scale, line_f, excess, kt, vdd)]
    mux_s = math.sqrt(2 * sum(node ** 2 for node in mux_nodes))

    arbiter_s = math.sqrt(2) * jitter_s(ARBITER_TT[1] * detector_scale, ARBITER_TT[0], excess, kt, vdd)

    # each stage's second inverter: its tap, driven by mp2 at the output pmos's current per width
    tap_f = wiring["tap_f"] * 1e-15 + gate_f("pmos", stage["mpu"]["w"], stage["mpu"]["l"]) \
        + gate_f("nmos", stage["mnin"]["w"], stage["mnin"]["l"])
    tap_s = cell_s * (tap_f / cell_f) * (mux["buffer_p2"]["w"] / stage["mp2"]["w"]) * mux_scale
    inverter_s = jitter_s(tap_s, tap_f, excess, kt, vdd)

    area_um2 = stage["mst"]["w"] * stage["mst"]["l"]
    band = math.log(1 / (2 * constants["t_n_ns"] * 1e-9) / FLICKER_LOW_HZ)
    flicker_v = math.sqrt(FLICKER_V2_UM2[corner.name] / area_um2 * band)

    sources = {}
    for mode in MODES:
        gain = prediction[corner.name]["modes"][str(mode)]["gain_ps_per_mv"] * 1e-9
        sources[mode] = {
            "multiplexers": mux_s / gain * 1e6,
            "phase detector": arbiter_s / gain * 1e6,
            "second inverters": math.sqrt(2 * mode) * inverter_s / gain * 1e6,
            "flicker of mst": flicker_v * math.sqrt(2 / mode) * 1e6,
        }
        measured = long_form.rows[(corner.name, mode)][0]
        sources[mode]["total"] = math.sqrt(measured ** 2 + sum(value ** 2 for value in sources[mode].values()))
    workings = {"excess": excess, "line_ff": line_f * 1e15, "line_ps": line_s * 1e12,
                "mux_nodes_ps": [node * 1e12 for node in mux_nodes], "mux_ps": mux_s * 1e12,
                "arbiter_ps": arbiter_s * 1e12, "tap_ff": tap_f * 1e15, "tap_ps": tap_s * 1e12,
                "inverter_ps": inverter_s * 1e12, "band": band, "flicker_uv": flicker_v * 1e6,
                "area_um2": area_um2, "f_high_hz": 1 / (2 * constants["t_n_ns"] * 1e-9)}
    return sources, workings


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


def plots(folder, config, run, design, long_form, law):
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
        noise = [long_form.rows[(corner.name, mode)][0] for mode in MODES]
        errors = [long_form.rows[(corner.name, mode)][0] * long_form.rows[(corner.name, mode)][1] / 100
                  for mode in MODES]
        axes.errorbar(MODES, noise, yerr=errors, fmt="o", color=colour, capsize=2, label=f"{corner.name}, long form")
        axes.plot(MODES, run.noise[corner.name]["noise_uv"], "x", color=colour, label=f"{corner.name}, this run")
        axes.plot(smooth, [law[corner.name] * math.sqrt(2 / mode) for mode in smooth], "-", color=colour, lw=1)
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
    long_form: LongForm
    found: dict
    states: dict
    corners: list
    f_max: dict
    law: dict
    image: dict
    commit: str

    def noise(self, corner, mode):
        return self.long_form.rows[(corner, mode)][0]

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
             "comparator at the corners below, except the noise per mode, which is the noise bench's long form "
             "(Noise). ΔV_in is vinp − vinn throughout, around a common mode of 0.6 V.", ""]
    lines += table(["Corner", "Process", "vdd (V)", "Temperature (°C)"],
                   [[corner.name, corner.process, fmt(corner.vdd), fmt(corner.temp)] for corner in config.corners])
    return lines


def summary(sheet):
    run, corners, found = sheet.run, sheet.corners, sheet.found
    pulse = float(sheet.design["predictions"]["receiver_pulse_ns"])
    slowest = worst_of(corners, lambda corner: run.modes[corner]["delay_ns"][-1])
    slowest_clock = worst_of(corners, lambda corner: sheet.f_max[corner][-1], lowest=True)
    noisiest = worst_of(corners, lambda corner: sheet.noise(corner, MODES[-1]))
    offset = worst_of(found["offset_m7"] + found["offset_m7_extremes"], lambda reading: abs(reading.worst))
    energy = worst_of(found["energy_m7"], lambda reading: reading.worst)
    decision = worst_of(found["decision_m1"], lambda reading: reading.worst)
    lines = ["", "## Summary", ""]
    lines += table(["Figure", "Value", "Condition"], [
        ["Area", f"{fmt(run.report['figures'][f'{CELL}.area_um2'])} um²", "bounding box of the layout"],
        ["Decision time, mode 1", f"{fmt(decision.worst)} ns", f"ΔV_in = ±1 mV, {decision.corner}"],
        ["Decision delay, mode 7", f"{fmt(run.modes[slowest]['delay_ns'][-1])} ns", f"ΔV_in = ±10 mV, {slowest}"],
        ["Energy per decision, mode 7", f"{fmt(energy.worst)} pJ", energy.corner],
        ["Input noise, mode 7", f"{fmt(sheet.noise(noisiest, MODES[-1]))} uV rms", f"long form, {noisiest}"],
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
              "(long form) and its least F_max over the corners (Maximum clock frequency).", ""]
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
    run, long_form, corners = sheet.run, sheet.long_form, sheet.corners
    constants = {corner: sheet.design["predictions"]["corners"][corner]["constants"] for corner in corners}
    counts = {run.noise[corner].get("noise_cycles", [None])[0] for corner in corners}
    cycles = f" ({fmt(counts.pop())} mode-7 cycles)" if len(counts) == 1 and None not in counts else ""
    errors = [value for corner in corners for value in run.noise[corner]["noise_se_pct"]]
    apart = ""
    if not sheet.commit.startswith(long_form.commit):
        apart = (" The long form was simulated at another commit than this run, so its figures hold for the run "
                 "only while the sizing and the layout are the same at both.")
    lines = ["", "## Noise", "",
             "The noise per mode is that of the noise bench's long form (Noise bench, long form), run by "
             f"`{long_form.command}` at commit {long_form.commit} with {long_form.plan}. The bench places a "
             "trnoise source of each corner's starving-device noise in both input ports, so it counts the delay "
             "stages' starving devices alone. Each figure's standard error is given in the row below it. The "
             f"short form of this run{cycles} is given beside it, with standard errors of {fmt(min(errors), 2)} % "
             f"to {fmt(max(errors), 2)} %." + apart, ""]
    rows = []
    for corner in corners:
        rows.append([corner, "long form (uV)"] + [fmt(sheet.noise(corner, mode)) for mode in MODES])
        rows.append([corner, "standard error (%)"] + [f"{long_form.rows[(corner, mode)][1]:.1f}" for mode in MODES])
        rows.append([corner, "law (uV)"] + [fmt(sheet.predicted(corner, mode, "noise_uv")) for mode in MODES])
        rows.append([corner, "this run, short form (uV)"] + [fmt(value) for value in run.noise[corner]["noise_uv"]])
    lines += table(mode_header(), rows)
    fits = [f"{fmt(sheet.law[corner])} uV at {corner} (the sizing's {fmt(constants[corner]['v_stage_uv'])} uV)"
            for corner in corners]
    lines += ["", "The lines of the figure are the law v_n = v_stage · √(2/N), with v_stage fitted to each "
                  "corner's seven long-form figures by least squares weighted by their standard errors: "
              + words(fits) + ".", "",
              f"![Noise against the mode, with the fitted 1/√(2N) law]({sheet.image['noise.png']})"]
    return lines


def left_out_section(sheet):
    corners, long_form = sheet.corners, sheet.long_form
    estimates = {corner.name: left_out(sheet.design, corner, long_form) for corner in sheet.config.corners}
    first = corners[0]
    work = estimates[first][1]
    lines = ["", "### Noise that the benches leave out", "",
             "The benches add noise only at the inputs, standing for the channel noise of each stage's starving "
             "device, so they leave out the thermal noise of the multiplexers, of the phase detector and of "
             "each stage's second inverter, and all flicker noise. The hand estimates below refer each to the "
             "input of every mode and add it in quadrature to the long form's figure.", "",
             "An edge that crosses a node of capacitance C in its slew time t at full drive is delayed by "
             "thermal noise with σ_t = t/(vdd/2) · √(F · kT/C), where F = 1 + 2γ · vdd/(vdd − V_th) counts "
             "the driver's channel noise (F = 1 for node m, which the transmission gate's resistance "
             "charges). γ is taken as 1 for the 0.13 um devices and V_th as that of mst in the design file, "
             f"which gives F = {fmt(work['excess'], 3)} at {first}. The oxide capacitance is 3.9 ε0/toxo of "
             f"the kit's PSP cards, {fmt(oxide_f_per_um2('nmos') * 1e15, 3)} fF/um² for sg13_lv_nmos and "
             f"{fmt(oxide_f_per_um2('pmos') * 1e15, 3)} fF/um² for sg13_lv_pmos. Each jitter is referred to "
             "the input through the mode's gain N · A_t of the design file.", "",
             f"Multiplexers. Node m ({fmt(MUX_GATE_TT[0] * 1e15)} fF, {fmt(MUX_GATE_TT[1] * 1e12)} ps) and "
             f"node mb ({fmt(MUX_BUFFER_TT[0] * 1e15)} fF, {fmt(MUX_BUFFER_TT[1] * 1e12)} ps) are those of the "
             "multiplexer's hand estimate at tt (tdc_comparator, Measured figures, Tap multiplexer and mode "
             "decoder). linep carries the line wiring of the design file and the arbiter's gates, "
             f"{fmt(work['line_ff'], 3)} fF, which the output inverter moves in {fmt(work['line_ps'], 3)} ps at "
             f"the current that the same estimate gives it ({fmt(MUX_OUTPUT_CELL_TT[0] * 1e15)} fF in "
             f"{fmt(MUX_OUTPUT_CELL_TT[1] * 1e12)} ps). The three nodes give "
             f"{words(fmt(value, 2) + ' ps' for value in work['mux_nodes_ps'])} at {first}, and both lines "
             f"{fmt(work['mux_ps'], 2)} ps rms between them.", "",
             f"Phase detector. The arbiter's node qp ({fmt(ARBITER_TT[0] * 1e15)} fF, {fmt(ARBITER_TT[1] * 1e12)} "
             "ps, tdc_comparator, Measured figures, Phase detector) gives, for both halves, "
             f"{fmt(work['arbiter_ps'], 2)} ps rms at {first}.", "",
             "Second inverters. Each stage's out carries the tap wiring of the design file and the next "
             f"stage's gates, {fmt(work['tap_ff'], 3)} fF, which mp2 moves in {fmt(work['tap_ps'], 3)} ps at the "
             f"output inverter's current per width, so each stage adds {fmt(work['inverter_ps'], 2)} ps rms at "
             f"{first}, √(2N) times over both lines. The rise of out is slowed by the slow fall of node a, so "
             "the slew time at full drive is the short end, and the figure grows in proportion to a longer one.",
             "",
             "Flicker noise. A .noise run of one sg13_lv_nmos of mst's size at V_GS = 0.6 V and V_DS = 0.6 V "
             "with the kit's card (flicker_deck in the generator) gives a gate-referred density of K/(W·L·f) "
             f"with K = {fmt(FLICKER_V2_UM2[first] * 1e12, 3)} uV²·um² at {first}, which is taken to scale as "
             f"1/(W·L). A decision sees it from 1/(2 T_n) = {fmt(work['f_high_hz'] / 1e6, 3)} MHz down to "
             f"{fmt(FLICKER_LOW_HZ)} Hz, taken as the lowest frequency that is not offset (about a second of "
             f"operation), so mst's {fmt(work['area_um2'], 3)} um² give √(K/(W·L) · ln(f_high/f_low)) = "
             f"{fmt(work['flicker_uv'], 3)} uV per stage, with ln(f_high/f_low) = {fmt(work['band'], 3)}, "
             "averaged by √(2/N) like the channel noise. The flicker of the other devices is left out.", "",
             "At the other corners the node times scale with the design file's t_mux and t_pd, and kT, vdd, "
             "V_th and the flicker density with the corner.", ""]
    rows = []
    for source in ("multiplexers", "phase detector", "second inverters", "flicker of mst"):
        rows.append([source] + [fmt(estimates[corner][0][mode][source], 3) for corner in corners for mode in (1, 7)])
    rows.append(["long form, as simulated"] + [fmt(sheet.noise(corner, mode)) for corner in corners for mode in (1, 7)])
    rows.append(["all in quadrature"] + [fmt(estimates[corner][0][mode]["total"])
                                         for corner in corners for mode in (1, 7)])
    lines += table(["Source (uV rms)"] + [f"{corner}, mode {mode}" for corner in corners for mode in (1, 7)], rows)
    top = worst_of(corners, lambda corner: estimates[corner][0][7]["total"])
    total = estimates[top][0][7]["total"]
    lines += ["", f"With every estimate added, mode 7 reaches {fmt(total)} uV at {top}, "
                  f"{fmt((total / sheet.noise(top, 7) - 1) * 100, 2)} % above the long form there, against the "
                  "150 uV of noise_m7. These are hand estimates, and no bench measures them."]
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
             "design file, with the predicted t_d alone, is given beside it.", ""]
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


def build(run, config, design, long_form, commit, how, place, out):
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
    law = {corner: fit_law([long_form.rows[(corner, mode)][0] for mode in MODES],
                           [long_form.rows[(corner, mode)][1] for mode in MODES]) for corner in corners}
    f_max = {corner: [f_max_mhz(predictions["corners"][corner]["modes"][str(mode)]["delay_ns"],
                                run.modes[corner]["delay_ns"][mode - 1], pulse,
                                predictions["corners"][corner]["modes"][str(mode)]["reset_ns"]) for mode in MODES]
             for corner in corners}
    images = plots(out.parent / out.stem, config, run, design, long_form, law)
    sheet = Sheet(run, config, design, long_form, found, states, corners, f_max, law,
                  {name: f"{out.stem}/{name}" for name in images}, commit)
    lines = opening(sheet, commit, place)
    for section in (summary, ports_and_modes, specification, delay_and_energy, noise_section, left_out_section,
                    offset_section, clock_section, area_section):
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
    parser.add_argument("--noise-long", default=str(NOISE_LONG), help="the long form's summary")
    args = parser.parse_args(argv)
    try:
        tree = tree_of(args.run, args.tree)
        run = read_run(args.run)
        config = read_config(tree, run.report["name"])
        design = read_design(tree)
        long_form = read_noise_long(args.noise_long, [corner.name for corner in config.corners])
        commit, how = run_commit(tree, args.commit)
        folder = Path(args.run).resolve()
        place = folder.relative_to(Path(tree).resolve()).as_posix() if folder.is_relative_to(
            Path(tree).resolve()) else folder.name
        out, images = build(run, config, design, long_form, commit, how, place, args.out)
    except DatasheetError as err:
        print(f"datasheet: {err}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {out} and {len(images)} figures in {out.parent / out.stem}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
