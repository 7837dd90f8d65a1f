"""Schematic-level checks of the noise bench at tt, kept as committed cases in tests/cases/noise."""

import argparse
import hashlib
import json
import math
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize, special

from gougeline import design, parasitics, revision, spice
from gougeline.benches import function, noise, noiselong
from gougeline.checks import steps

GENERATOR = "python -m gougeline.checks.noisecase"
CORNER = "tt"
TAPS = noise.TAPS
SIDES = noise.SIDES

# both placements run the bench's plan with this form. 160 cycles keep the combined standard
# error of the two mode-7 figures near 2.1 %, and the 400 runs stopped at tap 1 hold the
# mode-1 estimate near 2.4 %
FORM = noise.Form(cycles=160, gain_runs=4, first_runs=400)
AGREEMENT_PCT = 10.0
COMBINED_SE_PCT = 3.0

# decisions at ΔV_in of these multiples of the predicted mode-1 noise, in both signs
MULTIPLES = (1.0, 1.5, 2.0)
DECISIONS = 1200
DECISION_SESSIONS = 2
PROBIT_SIGMAS = 3.0
PROBIT_MODE = 1
OUTPUTS = ("outp", "outn")
DECISION_NAMES = ("clk", "outp", "outn", "tapp1", "tapn1")

VARIANT_LINE = "tdc_line_gates"
VARIANT_TOP = "tdc_comparator_gates"
HEADER = "header.inc"
NETLIST = "tdc_comparator.spice"
VARIANT = "tdc_comparator_gates.spice"
COST = "cost.json"


class NoiseCaseError(Exception):
    pass


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def header(corner, root):
    """Models, options and supply of a corner, included first by every deck, as the long form
    of the noise bench writes them."""
    return noiselong.header(corner, Path(root) / "ihp-sg13g2/libs.tech/ngspice/models")


# the netlist with a source at each starving gate

logical_lines = parasitics.logical_lines


def subckt_blocks(lines):
    """(first, last) line of each subcircuit, by name."""
    blocks, start = {}, None
    for index, line in enumerate(lines):
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise NoiseCaseError(f"line {index + 1}: a .subckt without a name")
            start, name = index, words[1].lower()
        elif words[:1] and words[0].lower() == ".ends" and start is not None:
            blocks[name] = (start, index)
            start = None
    return blocks


def block_of(lines, blocks, name):
    if name not in blocks:
        raise NoiseCaseError(f"the netlist has no subckt {name}")
    first, last = blocks[name]
    return lines[first].split()[2:], [line for line in lines[first + 1:last] if line.strip()[:1] not in ("", "*")]


def gate_netlist(text):
    """The netlist with tdc_line and tdc_comparator replaced by variants in which each of the
    seven stages of a line has its starving gate on a net of its own (vin1 to vin7, and vinp1
    to vinp7 and vinn1 to vinn7 at the top), while the dummy stage stays on the line's vin."""
    lines = logical_lines(text)
    blocks = subckt_blocks(lines)
    stage_ports, _ = block_of(lines, blocks, "delay_stage")
    line_ports, line_body = block_of(lines, blocks, "tdc_line")
    top_ports, top_body = block_of(lines, blocks, "tdc_comparator")
    if "vin" not in stage_ports or "vin" not in line_ports or "vinn" not in top_ports:
        raise NoiseCaseError("delay_stage and tdc_line need a vin port and tdc_comparator a vinn port")
    gates = [f"vin{stage}" for stage in range(1, TAPS + 1)]

    body, stages, dummies = [], set(), 0
    for line in line_body:
        words = line.split()
        nodes = words[1:-1]
        if words[-1].lower() != "delay_stage":
            if "vin" in nodes:
                raise NoiseCaseError(f"tdc_line: {words[0]} is on vin, where only delay stages are expected")
            body.append(line)
            continue
        position = 1 + stage_ports.index("vin")
        if words[position] != "vin":
            raise NoiseCaseError(f"tdc_line: {words[0]} has {words[position]} for its vin")
        found = re.fullmatch(r"xs(\d+)", words[0].lower())
        if found and 1 <= int(found.group(1)) <= TAPS:
            stages.add(int(found.group(1)))
            words[position] = f"vin{found.group(1)}"
        else:
            dummies += 1
        body.append(" ".join(words))
    if stages != set(range(1, TAPS + 1)) or dummies != 1:
        raise NoiseCaseError(f"tdc_line: stages {sorted(stages)} and {dummies} dummy, "
                             f"not xs1 to xs{TAPS} and one dummy")
    position = line_ports.index("vin")
    ports = line_ports[:position + 1] + gates + line_ports[position + 1:]
    new_line = [f".subckt {VARIANT_LINE} {' '.join(ports)}", *body, ".ends"]

    body, sides = [], set()
    for line in top_body:
        words = line.split()
        if words[-1].lower() == "tdc_line":
            position = 1 + line_ports.index("vin")
            net = words[position]
            if net not in ("vinp", "vinn"):
                raise NoiseCaseError(f"tdc_comparator: {words[0]} has {net} for its vin")
            sides.add(net)
            words[position + 1:position + 1] = [f"{net}{stage}" for stage in range(1, TAPS + 1)]
            words[-1] = VARIANT_LINE
        body.append(" ".join(words))
    if sides != {"vinp", "vinn"}:
        raise NoiseCaseError("tdc_comparator: the two lines are not on vinp and vinn")
    position = top_ports.index("vinn")
    ports = (top_ports[:position + 1] + [f"vinp{stage}" for stage in range(1, TAPS + 1)]
             + [f"vinn{stage}" for stage in range(1, TAPS + 1)] + top_ports[position + 1:])
    new_top = [f".subckt {VARIANT_TOP} {' '.join(ports)}", *body, ".ends"]

    replaced = {blocks["tdc_line"]: new_line, blocks["tdc_comparator"]: new_top}
    out, index = [], 0
    while index < len(lines):
        span = next((key for key in replaced if key[0] == index), None)
        if span:
            out += replaced[span]
            index = span[1] + 1
        else:
            out.append(lines[index])
            index += 1
    return "\n".join(out) + "\n"


def gate_nets():
    return [f"vin{side}{stage}" for side in SIDES for stage in range(1, TAPS + 1)]


# decks

def replace_lines(text, changes):
    """text with each line that is a key of changes replaced by its list of lines; every key
    must stand in text exactly once."""
    lines = text.split("\n")
    for old in changes:
        count = lines.count(old)
        if count != 1:
            raise NoiseCaseError(f"the bench's deck has {count} lines {old!r}, not one")
    out = []
    for line in lines:
        out += changes.get(line, [line])
    return "\n".join(out)


def line_of(lines, start):
    found = [line for line in lines if line.startswith(start)]
    if len(found) != 1:
        raise NoiseCaseError(f"the bench's sources have {len(found)} lines starting {start!r}, not one")
    return found[0]


def gate_changes(vdd, corner=None):
    """The bench's input sources and comparator, each with the lines that replace it: the
    port sources stay for the dummy stages without noise, and a copy of each, with the noise
    where the bench has it, drives every starving gate."""
    bench = noise.sources(vdd, corner)
    quiet = noise.sources(vdd)
    changes = {}
    for side in SIDES:
        net = f"vin{side}"
        source = line_of(bench, f"{net} {net} ")
        copies = [source.replace(f"{net} {net} ", f"{net}{stage} {net}{stage} ", 1) for stage in range(1, TAPS + 1)]
        changes[source] = [line_of(quiet, f"{net} {net} "), *copies]
    comparator = line_of(bench, "xdut ")
    words = comparator.split()
    position = words.index("vinn") + 1
    words[position:position] = gate_nets()
    words[-1] = VARIANT_TOP
    changes[comparator] = [" ".join(words)]
    return changes


def titled(text, note):
    first, rest = text.split("\n", 1)
    return f"{first}\n* {note}\n{rest}"


def gate_decks(header_path, netlist, vdd, corner, runs):
    """The bench's operating and session decks with a source at each starving gate."""
    note = "Every starving gate has an input source of its own; the dummy stages' sources carry no noise."
    operating = replace_lines(noise.operating_deck(header_path, netlist, vdd), gate_changes(vdd))
    session = replace_lines(noise.session_deck(header_path, netlist, vdd, corner, runs), gate_changes(vdd, corner))
    return titled(operating, note), titled(session, note)


def mode_changes(vdd, mode):
    """The bench's set sources changed to a mode."""
    bench = noise.sources(vdd)
    changes = {}
    for bit, value in enumerate(function.Cycle(mode, 0.0).bits):
        source = line_of(bench, f"vset{bit} ")
        wanted = f"vset{bit} set{bit} 0 {value * vdd:g}"
        if source != wanted:
            changes[source] = [wanted]
    return changes


@dataclass(frozen=True)
class Decision:
    index: int
    difference_mv: float

    @property
    def record(self):
        return f"decision{self.index:04d}.txt"

    @property
    def label(self):
        return f"decision {self.index} ({self.difference_mv:+g} mV)"


def levels_mv(predicted_v):
    """ΔV_in of the decisions in mV, to 0.1 uV, in both signs."""
    found = []
    for multiple in MULTIPLES:
        value = round(multiple * predicted_v * 1e3, 4)
        found += [value, -value]
    return tuple(found)


def decision_plan(levels, count, sessions):
    """count decisions cycling through the levels, split into sessions of consecutive runs."""
    runs = [Decision(index + 1, levels[index % len(levels)]) for index in range(count)]
    size = math.ceil(count / sessions)
    return [runs[number * size:(number + 1) * size] for number in range(sessions)]


def decision_operating_deck(header_path, netlist, vdd):
    text = replace_lines(noise.operating_deck(header_path, netlist, vdd), mode_changes(vdd, PROBIT_MODE))
    return titled(text, f"Mode {PROBIT_MODE} for the decisions at the outputs.")


def decision_session_deck(header_path, netlist, vdd, corner, runs):
    level = vdd / 2
    probes = " ".join(noise.probe(name) for name in DECISION_NAMES)
    sources = [line for old in noise.sources(vdd, corner)
               for line in mode_changes(vdd, PROBIT_MODE).get(old, [old])]
    bound_ns = noise.CLK_START_NS + noise.BOUND * corner.delay_s[PROBIT_MODE] * 1e9
    lines = [
        f"* tdc_comparator decisions at {corner.name}: {len(runs)} noisy mode-{PROBIT_MODE} runs from the "
        "operating point",
        "* Each run starts from the operating point with clk low, clk rises once and stays high, and",
        "* the run stops once an output has risen. ngspice's reset between runs draws new noise.",
        f"* trnoise NA = {corner.amplitude_v * 1e6:.4g} uV and NT = {corner.interval_s * 1e12:.4g} ps in both input "
        "sources, as in the noise bench.",
        f".include {header_path}",
        f".include {netlist}",
        f".include {noise.NODESET}",
        ".option noinit",
        f".param dv={noise.SMALL_MV:g}m",
        *sources,
        "bdecided decided 0 v=max(v(outp),v(outn))",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale"]
    for run in runs:
        lines += noise.run_control(run, probes, f"{probes} v(decided)", "decided", level, bound_ns)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# running

def simulate(folder, operating, session, driven=()):
    """The operating point, then the noisy runs in one session, as the bench runs them; the
    nodeset leaves out the nets in driven. Returns the Newton iterations and CPU seconds of
    both ngspice runs."""
    folder = Path(folder)
    shutil.copy(noise.spiceinit(), folder / ".spiceinit")
    (folder / "operating.sp").write_text(operating)
    _, first_iterations, first_cpu = noise.ngspice(folder, "operating.sp", "operating.log")
    try:
        text = (folder / noise.OPERATING).read_text()
    except FileNotFoundError:
        raise NoiseCaseError(f"{folder / noise.OPERATING}: the operating point wrote nothing") from None
    held = [line for line in noise.nodeset(text, folder / noise.OPERATING).splitlines()
            if not any(line.startswith(f".nodeset v({net})=") for net in driven)]
    (folder / noise.NODESET).write_text("\n".join(held) + "\n")
    (folder / "session.sp").write_text(session)
    _, iterations, cpu = noise.ngspice(folder, "session.sp", noise.SESSION_LOG)
    return first_iterations + iterations, first_cpu + cpu


def cost(folder, kinds, cpu_s):
    """Newton iterations and CPU seconds of the runs of a session, by kind; kinds gives each
    run's kind in order. A run's CPU time is its share of the session's by iterations."""
    folder = Path(folder)
    session = [int(value) for value in noise.ITERATIONS.findall((folder / noise.SESSION_LOG).read_text())]
    operating = [int(value) for value in noise.ITERATIONS.findall((folder / "operating.log").read_text())]
    if len(session) != len(kinds):
        raise NoiseCaseError(f"{folder / noise.SESSION_LOG}: {len(session)} iteration counts for {len(kinds)} runs")
    total = sum(session) + sum(operating)
    per_iteration = cpu_s / total
    found = {"iterations": total, "cpu_s": cpu_s, "operating_iterations": sum(operating), "runs": {}}
    for kind in dict.fromkeys(kinds):
        counts = [value for value, other in zip(session, kinds) if other == kind]
        mean = sum(counts) / len(counts)
        found["runs"][kind] = {"runs": len(counts), "iterations": mean, "cpu_s": mean * per_iteration}
    return found


# decisions

def decision(record, level):
    """The output that first stands above level while clk is high and its time from clk's
    rise, or None for both when neither does; and tap n1's rise less tap p1's (nan if one
    never rises)."""
    edges = function.crossings(record.time, record.vectors["clk"], level, True)
    if len(edges) != 1:
        raise NoiseCaseError(f"{record.source}: clk rises {len(edges)} times, not once")
    start, stop = edges[0], record.time[-1]
    risen = {}
    for name in OUTPUTS:
        found = function.first_above(record, name, level, start, stop)
        if found == start:
            raise NoiseCaseError(f"{record.source}: {name} stands above vdd/2 as clk rises")
        if found is not None:
            risen[name] = found
    taps = {}
    for side in SIDES:
        rises = [moment for moment in function.crossings(record.time, record.vectors[f"tap{side}1"], level, True)
                 if moment > start]
        taps[side] = rises[0] if rises else math.nan
    apart = taps["n"] - taps["p"]
    if not risen:
        return None, None, apart
    winner = min(risen, key=risen.get)
    return winner, risen[winner] - start, apart


def read_decisions(folder, runs, level):
    found = []
    for run in runs:
        record = function.read(Path(folder) / run.record, DECISION_NAMES)
        found.append((run, *decision(record, level)))
    return found


def tally(decisions, levels):
    """Decisions and outp wins at each level, in the levels' order, and the undecided runs."""
    table = {value: [0, 0] for value in sorted(levels)}
    undecided = 0
    for run, winner, _, _ in decisions:
        if winner is None:
            undecided += 1
            continue
        table[run.difference_mv][0] += 1
        table[run.difference_mv][1] += winner == "outp"
    found = [{"difference_mv": value, "decisions": count, "outp": wins} for value, (count, wins) in table.items()]
    return found, undecided


def tap_figures(decisions):
    """Tap 1 in the decision runs: the gain from a straight line through tap n1 less tap p1
    against ΔV_in, the spread about it, and that spread referred to the input. Tap 1 drives the
    multiplexer in mode 1 only, so this gain is not the one the bench takes from its mode-7 runs."""
    pairs = np.array([(run.difference_mv * 1e-3, apart) for run, _, _, apart in decisions if math.isfinite(apart)])
    if len(pairs) < 3:
        raise NoiseCaseError("fewer than three decision runs in which both taps 1 rose")
    matrix = np.column_stack([pairs[:, 0], np.ones(len(pairs))])
    coefficients, *_ = np.linalg.lstsq(matrix, pairs[:, 1], rcond=None)
    residuals = pairs[:, 1] - matrix @ coefficients
    freedom = len(pairs) - 2
    sigma = math.sqrt(float(residuals @ residuals) / freedom)
    gain = float(coefficients[0])
    gain_se = sigma * math.sqrt(np.linalg.inv(matrix.T @ matrix)[0, 0]) / gain
    return {"runs": len(pairs), "gain_ps_per_mv": gain * 1e9, "gain_se_pct": gain_se * 100,
            "sigma_ps": sigma * 1e12, "noise_uv": sigma / gain * 1e6,
            "noise_se_pct": math.hypot(gain_se, 1 / math.sqrt(2 * freedom)) * 100}


# probit

@dataclass(frozen=True)
class Fit:
    offset_v: float
    sigma_v: float
    offset_se_v: float
    sigma_se_v: float


def information(x, n, offset, sigma):
    """Fisher information of (offset, sigma) over levels x with n decisions each."""
    z = (np.asarray(x, dtype=float) - offset) / sigma
    weight = np.asarray(n, dtype=float) * np.exp(-z ** 2) / (2 * math.pi) / (special.ndtr(z) * special.ndtr(-z))
    return np.array([[weight.sum(), (weight * z).sum()],
                     [(weight * z).sum(), (weight * z ** 2).sum()]]) / sigma ** 2


def probit(x, n, k):
    """Maximum-likelihood fit of P(outp) = Φ((ΔV_in - offset) / sigma) to k outp wins out of
    n decisions at each ΔV_in in x (V), with standard errors from the Fisher information."""
    x, n, k = (np.asarray(values, dtype=float) for values in (x, n, k))
    if not (len(x) == len(n) == len(k)) or len(x) < 2 or np.any(n < 1) or np.any(k < 0) or np.any(k > n):
        raise NoiseCaseError("a probit fit needs two levels or more, each with decisions and 0 to all of them won")
    losses, wins = x[k < n], x[k > 0]
    if len(losses) == 0 or len(wins) == 0 or losses.max() <= wins.min():
        raise NoiseCaseError("the decisions are separated by ΔV_in, so no probit fits them")
    scale = np.abs(x).max()

    def misfit(point):
        offset, sigma = point[0] * scale, math.exp(point[1]) * scale
        z = (x - offset) / sigma
        return -float(np.sum(k * special.log_ndtr(z) + (n - k) * special.log_ndtr(-z)))

    start = np.array([0.0, math.log(0.5)])
    found = optimize.minimize(misfit, start, method="Nelder-Mead",
                              options={"xatol": 1e-9, "fatol": 1e-12, "maxiter": 20000})
    if not found.success:
        raise NoiseCaseError(f"the probit fit did not converge: {found.message}")
    offset, sigma = found.x[0] * scale, math.exp(found.x[1]) * scale
    if not (math.isfinite(sigma) and sigma > 1e-3 * scale):
        raise NoiseCaseError(f"the probit fit gave sigma = {sigma:.3g} V")
    covariance = np.linalg.inv(information(x, n, offset, sigma))
    return Fit(float(offset), float(sigma), float(math.sqrt(covariance[0, 0])), float(math.sqrt(covariance[1, 1])))


# cases

def sizes(data):
    return {cell: value["devices"] for cell, value in data.items() if isinstance(value, dict) and "devices" in value}


def source_of(data, corner=CORNER):
    return data["predictions"]["corners"][corner]["noise_source"]


def placement_entry(result, cpu):
    modes = result.modes
    return {
        "noise_m7_uv": modes[TAPS].noise_v * 1e6,
        "noise_m7_se_pct": modes[TAPS].noise_se * 100,
        "spread_m7_uv": modes[TAPS].spread_v * 1e6,
        "spread_m7_se_pct": modes[TAPS].spread_se * 100,
        "gain_m7_ps_per_mv": modes[TAPS].gain_s_per_v * 1e9,
        "noise_m1_uv": modes[1].noise_v * 1e6,
        "noise_m1_se_pct": modes[1].noise_se * 100,
        "gain_m1_ps_per_mv": modes[1].gain_s_per_v * 1e9,
        "noise_uv": [modes[mode].noise_v * 1e6 for mode in sorted(modes)],
        "noise_se_pct": [modes[mode].noise_se * 100 for mode in sorted(modes)],
        "stage_sigma_ps": {side: [math.sqrt(result.stages[(side, stage)].variance) * 1e12
                                  for stage in range(1, TAPS + 1)] for side in SIDES},
        "pooled_correlation": result.pooled_correlation,
        "pooled_correlation_se": result.correlation_se,
        "counts": result.counts,
        "cost": cpu,
    }


def agreement(case):
    """The gate placement's mode-7 noise over the port placement's less one, and the combined
    relative standard error of the two, both in percent."""
    port, gates = case["placements"]["port"], case["placements"]["gates"]
    difference = (gates["noise_m7_uv"] / port["noise_m7_uv"] - 1) * 100
    return difference, math.hypot(port["noise_m7_se_pct"], gates["noise_m7_se_pct"])


def comparison(case):
    """The probit sigma less the estimator's mode-1 noise and their combined standard error, in uV."""
    fit, estimator = case["fit"], case["estimator"]
    estimator_se = estimator["noise_m1_uv"] * estimator["noise_m1_se_pct"] / 100
    return fit["sigma_uv"] - estimator["noise_m1_uv"], math.hypot(fit["sigma_se_uv"], estimator_se)


def refit(case):
    levels = case["levels"]
    return probit([level["difference_mv"] * 1e-3 for level in levels], [level["decisions"] for level in levels],
                  [level["outp"] for level in levels])


# judging the committed cases

REQUIRED = {
    "placement": ("generated", "netlist_sha256", "corner", "mode", "noise_source", "sizes", "form",
                  "placements.port.noise_m7_uv", "placements.port.noise_m7_se_pct",
                  "placements.gates.noise_m7_uv", "placements.gates.noise_m7_se_pct",
                  "difference_pct", "combined_se_pct"),
    "probit": ("generated", "netlist_sha256", "corner", "mode", "noise_source", "sizes", "predicted_m1_uv",
               "levels", "decisions", "undecided", "fit.offset_uv", "fit.sigma_uv", "fit.offset_se_uv",
               "fit.sigma_se_uv", "estimator.noise_m1_uv", "estimator.noise_m1_se_pct",
               "difference_uv", "combined_se_uv"),
}


def load(path, kind):
    """A committed case, with every key that its judges read."""
    path = Path(path)
    try:
        case = json.loads(path.read_text())
    except FileNotFoundError:
        raise NoiseCaseError(f"{path}: no such case; run `{GENERATOR}`") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as err:
        raise NoiseCaseError(f"{path}: unreadable ({err})") from None
    if not isinstance(case, dict):
        raise NoiseCaseError(f"{path}: not a JSON object")
    for key in REQUIRED[kind]:
        value = case
        for part in key.split("."):
            if not isinstance(value, dict) or part not in value:
                raise NoiseCaseError(f"{path}: no {key}")
            value = value[part]
        if isinstance(value, float) and not math.isfinite(value):
            raise NoiseCaseError(f"{path}: {key} is not finite")
    return case


def stale_faults(case, data):
    """Where the case was made from another noise source or other sizes than the design file's."""
    found = []
    try:
        source = source_of(data, case["corner"])
    except (KeyError, TypeError):
        return [f"the design file has no noise source at {case['corner']}"]
    if case["noise_source"] != source:
        found.append(f"the case's noise source {case['noise_source']} is not the design file's {source}")
    if case["sizes"] != sizes(data):
        changed = sorted(cell for cell in set(case["sizes"]) | set(sizes(data))
                         if case["sizes"].get(cell) != sizes(data).get(cell))
        found.append(f"the sizes of {', '.join(changed)} differ from the design file's")
    return found


def placement_faults(case):
    """Where the two mode-7 figures differ by more than AGREEMENT_PCT, or their combined standard
    error is not under COMBINED_SE_PCT, or the written comparison is not that of the figures."""
    difference, combined = agreement(case)
    found = []
    if not (abs(case["difference_pct"] - difference) < 1e-3 and abs(case["combined_se_pct"] - combined) < 1e-3):
        found.append("the written difference or standard error is not that of the figures")
    if not combined < COMBINED_SE_PCT:
        found.append(f"the combined standard error is {combined:.3f} %, not under {COMBINED_SE_PCT:g} %")
    if not abs(difference) <= AGREEMENT_PCT:
        found.append(f"the gate placement's mode-7 noise is {difference:+.3f} % off the port placement's, "
                     f"beyond {AGREEMENT_PCT:g} %")
    return found


def probit_faults(case):
    """Where the probit sigma and the estimator's mode-1 noise lie more than PROBIT_SIGMAS combined
    standard errors apart, a run made no decision, or the written figures are not those of the counts."""
    difference, combined = comparison(case)
    found = []
    if not (abs(case["difference_uv"] - difference) < 1e-3 and abs(case["combined_se_uv"] - combined) < 1e-3):
        found.append("the written difference or standard error is not that of the figures")
    if case["decisions"] != sum(level["decisions"] for level in case["levels"]):
        found.append("the decisions written are not the sum over the levels")
    if case["undecided"]:
        found.append(f"{case['undecided']} runs made no decision")
    if not abs(difference) <= PROBIT_SIGMAS * combined:
        found.append(f"the probit sigma is {difference:+.2f} uV off the estimator's mode-1 noise, beyond "
                     f"{PROBIT_SIGMAS:g} times their combined standard error of {combined:.2f} uV")
    return found


# generator

@dataclass(frozen=True)
class Job:
    folder: Path
    work: object   # () -> (iterations, CPU s)
    kinds: tuple


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--design", default="design/comparator.json")
    parser.add_argument("--netlist", default="build/netlist/tdc_comparator.spice")
    parser.add_argument("--limits", default="signoff/comparator.limits.toml")
    parser.add_argument("--runs", default="build/noisecase")
    parser.add_argument("--out", default="tests/cases/noise")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--records", action="store_true",
                        help="write the cases from the runs already in --runs, without simulating")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    began = time.monotonic()

    try:
        if not Path(args.netlist).is_file():
            raise NoiseCaseError(f"{args.netlist}: no schematic netlist; run make all")
        written = Path(args.design).read_bytes()
        try:
            data = json.loads(written)
        except (UnicodeDecodeError, json.JSONDecodeError) as err:
            raise NoiseCaseError(f"{args.design}: unreadable ({err})") from None
        design.check(data)
        bench = noise.corner_data(data, CORNER, args.design)
        corners = {corner.name: corner for corner in spice.corners(args.limits)}
        if CORNER not in corners:
            raise NoiseCaseError(f"{args.limits} has no corner {CORNER}")
        corner = corners[CORNER]
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise NoiseCaseError("PDK_ROOT is not set")
        runs = Path(args.runs).resolve()
        runs.mkdir(parents=True, exist_ok=True)
        header_path = runs / HEADER
        header_path.write_text(header(corner, root))
        # the sessions read copies, so that a rebuild of the netlist during the runs cannot reach them
        netlist, variant = runs / NETLIST, runs / VARIANT
        stamp = {"netlist_sha256": digest(args.netlist), "design_sha256": hashlib.sha256(written).hexdigest()}
        commit = revision.commit()
        if args.records:
            commits = set()
            for name in ("port", "gates", *(f"decisions{number}" for number in range(1, DECISION_SESSIONS + 1))):
                try:
                    made = json.loads((runs / name / COST).read_text())
                    commits.add(made["commit"])
                except (OSError, KeyError, TypeError, json.JSONDecodeError) as err:
                    raise NoiseCaseError(f"{runs / name / COST}: unreadable ({err})") from None
                if made.get("made_from") != stamp:
                    raise NoiseCaseError(f"the runs in {runs / name} were made from another netlist or design file")
            if len(commits) != 1:
                raise NoiseCaseError(f"the runs in {runs} were made at commits {', '.join(sorted(commits))}")
            commit = commits.pop()
        else:
            shutil.copy(args.netlist, netlist)
            variant.write_text(gate_netlist(netlist.read_text()))
        heading = {"generated": f"by `{GENERATOR}` from {args.netlist} at commit {commit}; "
                                "rerun it rather than edit this file",
                   "netlist_sha256": digest(netlist)}
    except (NoiseCaseError, noise.NoiseError, design.DesignError, spice.SimulationError,
            revision.RevisionError, OSError) as err:
        print(f"noisecase: {err}", file=sys.stderr)
        return 1

    plan = noise.plan(FORM)
    kinds = tuple(run.kind for run in plan)
    levels = levels_mv(bench.noise_v[PROBIT_MODE])
    shares = decision_plan(levels, DECISIONS, DECISION_SESSIONS)
    jobs = {}
    folder = runs / "port"
    jobs["port"] = Job(folder, lambda folder=folder: noise.simulate(folder, header_path, netlist, corner.vdd,
                                                                     bench, plan), kinds)
    folder = runs / "gates"
    operating, session = gate_decks(header_path, variant, corner.vdd, bench, plan)
    jobs["gates"] = Job(folder, lambda folder=folder, operating=operating, session=session:
                        simulate(folder, operating, session, gate_nets()), kinds)
    for number, share in enumerate(shares, start=1):
        folder = runs / f"decisions{number}"
        operating = decision_operating_deck(header_path, netlist, corner.vdd)
        session = decision_session_deck(header_path, netlist, corner.vdd, bench, share)
        jobs[f"decisions{number}"] = Job(folder, lambda folder=folder, operating=operating, session=session:
                                         simulate(folder, operating, session), ("decision",) * len(share))

    def work(name):
        job = jobs[name]
        if args.records:
            try:
                return json.loads((job.folder / COST).read_text())
            except (OSError, json.JSONDecodeError) as err:
                raise NoiseCaseError(f"{job.folder / COST}: unreadable ({err})") from None
        job.folder.mkdir(parents=True, exist_ok=True)
        for stale in [*job.folder.glob("*.txt"), job.folder / COST]:
            stale.unlink(missing_ok=True)
        _, cpu = job.work()
        found = {**cost(job.folder, job.kinds, cpu), "made_from": stamp, "commit": commit}
        (job.folder / COST).write_text(json.dumps(found, indent=1) + "\n")
        return found

    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for name, future in [(name, pool.submit(work, name)) for name in jobs]:
            try:
                results[name] = future.result()
                print(f"noisecase: {name} done, {results[name]['iterations']} iterations, "
                      f"{results[name]['cpu_s']:.0f} s CPU", flush=True)
            except (NoiseCaseError, function.RecordError, OSError) as err:
                failures.append(f"{name}: {err}")
    if failures:
        for failure in failures:
            print(f"noisecase: {failure}", file=sys.stderr)
        return 1

    level = corner.vdd / 2
    common = {**heading, "corner": CORNER, "vdd": corner.vdd,
              "noise_source": source_of(data), "sizes": sizes(data)}
    try:
        estimates = {name: noise.estimate(noise.read_arrivals(runs / name, plan, level)) for name in ("port", "gates")}
        decisions = [item for number, share in enumerate(shares, start=1)
                     for item in read_decisions(runs / f"decisions{number}", share, level)]
        table, undecided = tally(decisions, levels)
        fit = refit({"levels": table})
    except (NoiseCaseError, function.RecordError) as err:
        print(f"noisecase: {err}", file=sys.stderr)
        return 1

    placement = {**common, "mode": TAPS, "variant_sha256": digest(variant),
                 "form": {"cycles": FORM.cycles, "gain_runs": FORM.gain_runs, "first_runs": FORM.first_runs},
                 "sources": {"port": "trnoise in vinp and vinn, as the noise bench places it",
                             "gates": "trnoise in a source of its own at each of the 14 starving gates, "
                                      "the dummy stages on vinp and vinn without noise"},
                 "placements": {name: placement_entry(estimates[name], results[name]) for name in ("port", "gates")}}
    placement["difference_pct"], placement["combined_se_pct"] = agreement(placement)

    port = placement["placements"]["port"]
    times = [moment * 1e9 for _, winner, moment, _ in decisions if winner is not None]
    against = sum(1 for _, winner, _, apart in decisions
                  if winner is not None and apart != 0 and (winner == "outp") != (apart > 0))
    probit_case = {**common, "mode": PROBIT_MODE, "predicted_m1_uv": bench.noise_v[PROBIT_MODE] * 1e6,
                   "multiples": list(MULTIPLES),
                   "decision": "the output first above vdd/2 after clk rises, clk high to the end of the run",
                   "levels": table, "decisions": sum(entry["decisions"] for entry in table), "undecided": undecided,
                   "against_tap1": against,
                   "tap1": tap_figures(decisions),
                   "decision_ns": {"mean": sum(times) / len(times), "max": max(times)},
                   "fit": {"offset_uv": fit.offset_v * 1e6, "sigma_uv": fit.sigma_v * 1e6,
                           "offset_se_uv": fit.offset_se_v * 1e6, "sigma_se_uv": fit.sigma_se_v * 1e6},
                   "estimator": {"from": "the port placement's noise bench runs in placement.json",
                                 "noise_m1_uv": port["noise_m1_uv"], "noise_m1_se_pct": port["noise_m1_se_pct"],
                                 "gain_m1_ps_per_mv": port["gain_m1_ps_per_mv"],
                                 "first_runs": FORM.first_runs, "cycles": FORM.cycles},
                   "cost": [results[f"decisions{number}"] for number in range(1, len(shares) + 1)]}
    probit_case["difference_uv"], probit_case["combined_se_uv"] = comparison(probit_case)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, case in (("placement", placement), ("probit", probit_case)):
        (out / f"{name}.json").write_text(json.dumps(steps.rounded(case), indent=1) + "\n")
    print(summary(placement, probit_case))
    print(f"noisecase: {time.monotonic() - began:.0f} s wall")
    return 0


def summary(placement, probit_case):
    lines = []
    for name, entry in placement["placements"].items():
        lines.append(f"{name}: noise_m7 {entry['noise_m7_uv']:.2f} uV ± {entry['noise_m7_se_pct']:.2f} %, "
                     f"noise_m1 {entry['noise_m1_uv']:.2f} uV ± {entry['noise_m1_se_pct']:.2f} %, "
                     f"pooled correlation {entry['pooled_correlation']:+.3f}")
    lines.append(f"placement: {placement['difference_pct']:+.2f} % apart, combined standard error "
                 f"{placement['combined_se_pct']:.2f} %: {'; '.join(placement_faults(placement)) or 'pass'}")
    fit = probit_case["fit"]
    estimator = probit_case["estimator"]
    lines.append(f"probit: {probit_case['decisions']} decisions, sigma {fit['sigma_uv']:.2f} ± "
                 f"{fit['sigma_se_uv']:.2f} uV, offset {fit['offset_uv']:+.2f} ± {fit['offset_se_uv']:.2f} uV; "
                 f"estimator {estimator['noise_m1_uv']:.2f} uV ± {estimator['noise_m1_se_pct']:.2f} %; "
                 f"{probit_case['difference_uv']:+.2f} uV apart against {probit_case['combined_se_uv']:.2f} uV: "
                 f"{'; '.join(probit_faults(probit_case)) or 'pass'}")
    return "\n".join(lines)


if __name__ == "__main__":
    sys.exit(main())
