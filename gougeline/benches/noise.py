"""The noise bench: tap arrivals of both lines under trnoise in the input sources, one noisy run
after another from the operating point, and the input-referred noise of each mode from them.

signoff runs it with the system python3, so this module uses the standard library only.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from gougeline import parasitics
from gougeline.benches import clock, function

TAPS = function.TAPS
SIDES = function.SIDES
VCOM = function.VCOM
SMALL_MV = 1.0
GAIN_MV = 10.0
# time differences at the taps, as chosen against the 5 ps reference (steps.STEPS)
TSTEP = "20p"
CLK_START_NS = 0.1
EDGE_NS = clock.EDGE_NS
# a run that has not passed its last tap by this many times its mode's slowest predicted
# decision is stopped, and its missing tap fails the bench
BOUND = 3.0
DESIGN = "design/comparator.json"
OPERATING = "operating.txt"
NODESET = "nodeset.inc"
SESSION_LOG = "session.log"

# the estimator's own limits: the fewest samples of a stage within one sign, and the largest
# pooled correlation of adjacent stage increments under which they count as independent
LEAST_SAMPLES = 3
LARGEST_CORRELATION = 0.3
# trnoise is interpolated linearly, so a window T_w integrates about 0.47 · NT/T_w less variance
# than white noise of the same density gives
INTERPOLATION_LOSS = 0.47


class NoiseError(function.RecordError):
    pass


@dataclass(frozen=True)
class Form:
    cycles: int       # mode-7 runs at ±SMALL_MV, stopped at tap 7
    gain_runs: int    # runs at each of ±GAIN_MV, stopped at tap 7
    first_runs: int   # runs at ±SMALL_MV, stopped at tap 1, for stage 1


# Eight short forms at ff_hot, four on Magic's extraction and four on the reduced netlist, gave
# mode 1 from 266.5 uV to 396.1 uV, a spread of 14 % against the 8.5 % standard error of 25
# stage-1 runs, and one of them failed noise_prediction at +34 %. 75 stage-1 runs, at about 420
# Newton iterations each, bring the standard error of mode 1 to about 5.5 %.
FORMS = {"short": Form(cycles=14, gain_runs=1, first_runs=75),
         "long": Form(cycles=100, gain_runs=4, first_runs=150)}


@dataclass(frozen=True)
class Run:
    index: int
    kind: str             # cycle, gain or first
    difference_mv: float  # vinp - vinn

    @property
    def last_tap(self):
        return 1 if self.kind == "first" else TAPS

    @property
    def record(self):
        return f"run{self.index:03d}.txt"

    @property
    def sign(self):
        return 1 if self.difference_mv > 0 else -1

    @property
    def label(self):
        return f"run {self.index} ({self.kind}, {self.difference_mv:+g} mV)"


def plan(form):
    """The runs of a form: the gain runs, the mode-7 cycles and the stage-1 runs, each kind
    alternating in sign."""
    found = []

    def add(kind, count, magnitude):
        for number in range(count):
            found.append(Run(len(found) + 1, kind, magnitude if number % 2 == 0 else -magnitude))

    add("gain", 2 * form.gain_runs, GAIN_MV)
    add("cycle", form.cycles, SMALL_MV)
    add("first", form.first_runs, SMALL_MV)
    return tuple(found)


# design file

@dataclass(frozen=True)
class Corner:
    name: str
    amplitude_v: float     # NA
    interval_s: float      # NT
    window_s: float        # T_w
    noise_v: dict          # predicted noise of each mode
    delay_s: dict          # slowest predicted decision of each mode over the corners


def corner_data(data, corner, path=DESIGN, prediction="noise_uv"):
    try:
        entry = data["predictions"]["corners"][corner]
        source = entry["noise_source"]
        amplitude = float(source["na_uv"]) * 1e-6
        interval = float(source["nt_ps"]) * 1e-12
        window = float(entry["constants"]["t_w_ns"]) * 1e-9
        noise = {mode: float(entry["modes"][str(mode)][prediction]) * 1e-6 for mode in range(1, TAPS + 1)}
    except (KeyError, TypeError, ValueError):
        raise NoiseError(f"{path}: no noise source, window or noise predictions for corner {corner!r}") from None
    values = [amplitude, interval, window, *noise.values()]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise NoiseError(f"{path}: a noise source, window or noise prediction at {corner} is not positive")
    try:
        timing = clock.timing_of(data, path)
    except clock.ClockError as err:
        raise NoiseError(str(err)) from None
    delay = {mode: timing.delay_ns[mode] * 1e-9 for mode in (1, TAPS)}
    return Corner(corner, amplitude, interval, window, noise, delay)


def interpolation_bias_pct(corner):
    """The expected shortfall of the rms noise from trnoise's linear interpolation, in percent."""
    return (math.sqrt(1 - INTERPOLATION_LOSS * corner.interval_s / corner.window_s) - 1) * 100


# decks

PROBES = ("clk", *(f"tap{side}{index}" for side in SIDES for index in range(1, TAPS + 1)))
DRIVEN = ("vdd", "vss", "clk", "set0", "set1", "set2", "vinp", "vinn", "first", "last")


def probe(name):
    return function.PROBES.get(name, f"v(xdut.{name})")


def sources(vdd, noise=None, mode=TAPS, fall_ns=None, resistance=None):
    """Supplies, clk rising once from low, the mode's set bits, and the inputs at V_com ± dv/2,
    with any noise written into the input sources themselves. Where given, clk falls again at
    fall_ns, and each input source drives its input through a resistance in ohms from a node
    of its own (sourcep, sourcen)."""
    tail = f" trnoise({noise.amplitude_v:.6g} {noise.interval_s:.6g} 0 0)" if noise else ""
    rise = CLK_START_NS + EDGE_NS
    fall = "" if fall_ns is None else f" {fall_ns:g}n {vdd:g} {fall_ns + EDGE_NS:g}n 0"
    inputs = []
    for side, sign in zip(SIDES, "+-"):
        node = f"vin{side}" if resistance is None else f"source{side}"
        inputs.append(f"vin{side} {node} 0 dc {{{VCOM:g}{sign}dv/2}}{tail}")
        if resistance is not None:
            inputs.append(f"rsource{side} {node} vin{side} {resistance:g}")
    return [f"vdd vdd 0 {vdd:g}",
            "vss vss 0 0",
            f"vclk clk 0 pwl(0 0 {CLK_START_NS:g}n 0 {rise:g}n {vdd:g}{fall})",
            *(f"vset{bit} set{bit} 0 {vdd if (mode >> bit) & 1 else 0:g}" for bit in range(3)),
            *inputs,
            "xdut clk vinp vinn set0 set1 set2 outp outn vdd vss tdc_comparator"]


def operating_control(record=OPERATING):
    """The control lines of a deck that writes its operating point to record, to the deck's end."""
    return [".control",
            "set num_threads=1",
            "set wr_vecnames",
            "set wr_singlescale",
            "op",
            "rusage totiter",
            f"wrdata {record} all",
            "quit",
            ".endc",
            ".end", ""]


def operating_deck(header, netlist, vdd):
    return "\n".join([
        "* tdc_comparator noise bench: operating point with clk low, for the noisy runs' nodeset",
        f".include {header}",
        f".include {netlist}",
        ".option noopiter noinit",
        f".param dv={SMALL_MV:g}m",
        *sources(vdd),
        *operating_control()])


def nodeset(text, source=OPERATING, driven=DRIVEN):
    """.nodeset lines from an operating point's wrdata, without the nets that sources drive,
    which KLU cannot hold."""
    lines = text.splitlines()
    if len(lines) < 2:
        raise NoiseError(f"{source}: no operating point")
    names, values = lines[0].split(), lines[1].split()
    if len(names) != len(values) or not names:
        raise NoiseError(f"{source}: {len(values)} values under {len(names)} names")
    found = []
    for name, value in zip(names, values):
        net = name.lower()
        if "#" in net or net.startswith("i("):
            continue
        if net.startswith("v(") and net.endswith(")"):
            net = net[2:-1]
        if net in driven:
            continue
        try:
            level = float(value)
        except ValueError:
            raise NoiseError(f"{source}: not a number for {name}: {value!r}") from None
        if not math.isfinite(level):
            raise NoiseError(f"{source}: {name} is not finite")
        found.append(f".nodeset v({net})={level:.9g}")
    if not found:
        raise NoiseError(f"{source}: no net to hold")
    return "\n".join(found) + "\n"


def session_deck(header, netlist, vdd, corner, runs):
    level = vdd / 2
    probes = " ".join(probe(name) for name in PROBES)
    lines = [
        f"* tdc_comparator noise bench at {corner.name}: {len(runs)} noisy runs from the operating point",
        "* Each run starts from the operating point with clk low, clk rises once in mode 7, and the run",
        "* stops once both lines have passed its last tap. ngspice's reset between runs draws new noise.",
        f"* trnoise NA = {corner.amplitude_v * 1e6:.4g} uV and NT = {corner.interval_s * 1e12:.4g} ps, so that",
        "* 2 NA^2 NT is the starving device's S_v and NT a tenth of the window T_w.",
        "* The outputs carry no load: every run stops before the multiplexers and the detector switch.",
        f".include {header}",
        f".include {netlist}",
        f".include {NODESET}",
        ".option noinit",
        f".param dv={SMALL_MV:g}m",
        *sources(vdd, corner),
        f"bfirst first 0 v=min({probe('tapp1')},{probe('tapn1')})",
        f"blast last 0 v=min({probe(f'tapp{TAPS}')},{probe(f'tapn{TAPS}')})",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale"]
    for run in runs:
        mode = 1 if run.kind == "first" else TAPS
        bound_ns = CLK_START_NS + BOUND * corner.delay_s[mode] * 1e9
        watched = "first" if run.kind == "first" else "last"
        lines += run_control(run, probes, f"{probes} v(first) v(last)", watched, level, bound_ns)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run_control(run, probes, saved, watched, level, bound_ns):
    """The control lines of one noisy run: new noise after reset, a stop once the watched net
    passes level, and the probes written to the run's record."""
    # delete all clears the save list with the breakpoints, so it is given again
    return [f"* {run.label}",
            f"alterparam dv={run.difference_mv:.10g}m",
            "reset",
            "delete all",
            f"save {saved}",
            f"stop when v({watched}) > {level:.6g}",
            f"tran {TSTEP} {bound_ns:.4g}n",
            "rusage totiter",
            f"wrdata {run.record} {probes}",
            # each run's plot would stay in memory to the session's end
            "destroy all"]


# running

ITERATIONS = re.compile(r"^\s*Total iterations\s*=\s*(\d+)\s*$", re.MULTILINE)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise NoiseError(f"{name} is not set")
    return value


def simulated_netlist(folder):
    """signoff's extraction of the comparator, reduced into the run's folder."""
    try:
        return parasitics.prepare(environment("SIGNOFF_NETLIST"), folder)
    except parasitics.ParasiticsError as err:
        raise NoiseError(str(err)) from None


def spiceinit():
    root = environment("PDK_ROOT")
    path = Path(root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not path.is_file():
        raise NoiseError(f"{path}: the kit's start-up file is missing")
    return path


def ngspice(folder, deck, log):
    """One ngspice run on one thread in folder; returns its output, Newton iterations and CPU s."""
    if shutil.which("ngspice") is None:
        raise NoiseError("ngspice is not on PATH")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    with open(folder / log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, env=env, stdout=stream,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    output = (folder / log).read_text(errors="replace")
    iterations = sum(int(value) for value in ITERATIONS.findall(output))
    cpu = usage.ru_utime + usage.ru_stime
    if process.returncode != 0:
        failure = NoiseError(f"{folder / deck}: ngspice exited {process.returncode}; see {folder / log}")
        # what the failed run spent, for a caller that tries again
        failure.spent = (iterations, cpu)
        raise failure
    return output, iterations, cpu


def simulate(folder, header, netlist, vdd, corner, runs):
    """The operating point, then every noisy run in one session. Returns the Newton iterations
    and CPU seconds of both ngspice runs."""
    folder = Path(folder)
    shutil.copy(spiceinit(), folder / ".spiceinit")
    for run in runs:
        (folder / run.record).unlink(missing_ok=True)
    (folder / "operating.sp").write_text(operating_deck(header, netlist, vdd))
    _, first_iterations, first_cpu = ngspice(folder, "operating.sp", "operating.log")
    try:
        text = (folder / OPERATING).read_text()
    except FileNotFoundError:
        raise NoiseError(f"{folder / OPERATING}: the operating point wrote nothing") from None
    (folder / NODESET).write_text(nodeset(text, folder / OPERATING))
    (folder / "session.sp").write_text(session_deck(header, netlist, vdd, corner, runs))
    _, iterations, cpu = ngspice(folder, "session.sp", SESSION_LOG)
    return first_iterations + iterations, first_cpu + cpu


# records

@dataclass(frozen=True)
class Arrival:
    run: Run
    times: dict   # (side, tap) -> time of the tap's rise through vdd/2 after clk's, in s


def arrival(run, record, level):
    """The rise of every tap up to the run's last one, from clk's rise through the same level."""
    time = record.time
    edges = function.crossings(time, record.vectors["clk"], level, True)
    if len(edges) != 1:
        raise NoiseError(f"{record.source}: {run.label}: clk rises {len(edges)} times, not once")
    start = edges[0]
    times = {}
    for side in SIDES:
        for tap in range(1, run.last_tap + 1):
            name = f"tap{side}{tap}"
            values = record.vectors[name]
            if values[0] > level:
                raise NoiseError(f"{record.source}: {run.label}: {name} stands above vdd/2 at the start")
            rises = [moment for moment in function.crossings(time, values, level, True) if moment > start]
            if not rises:
                raise NoiseError(f"{record.source}: {run.label}: {name} never rose "
                                 f"(the run ends at {time[-1] * 1e9:.4g} ns)")
            times[(side, tap)] = rises[0] - start
    return Arrival(run, times)


def read_arrivals(folder, runs, level):
    names = tuple(PROBES)
    found = []
    for run in runs:
        record = function.read(Path(folder) / run.record, names)
        found.append(arrival(run, record, level))
    return found


# estimator

def increments(item, side):
    """The delay of each stage of one line: tap 1 from clk, each later tap from the one before."""
    times = item.times
    last = item.run.last_tap
    return [times[(side, 1)]] + [times[(side, tap)] - times[(side, tap - 1)] for tap in range(2, last + 1)]


def pooled(groups):
    """Variance within groups, pooled, and its degrees of freedom."""
    freedom = sum(len(values) - 1 for values in groups if values)
    if freedom <= 0:
        return math.nan, 0
    total = 0.0
    for values in groups:
        if values:
            mean = sum(values) / len(values)
            total += sum((value - mean) ** 2 for value in values)
    return total / freedom, freedom


def pooled_correlation(pairs):
    """Correlation within groups of (x, y) pairs, pooled, and its degrees of freedom."""
    xx = yy = xy = 0.0
    freedom = 0
    for group in pairs:
        if len(group) < 2:
            continue
        mean_x = sum(x for x, _ in group) / len(group)
        mean_y = sum(y for _, y in group) / len(group)
        xx += sum((x - mean_x) ** 2 for x, _ in group)
        yy += sum((y - mean_y) ** 2 for _, y in group)
        xy += sum((x - mean_x) * (y - mean_y) for x, y in group)
        freedom += len(group) - 1
    if xx <= 0 or yy <= 0:
        return math.nan, freedom
    return xy / math.sqrt(xx * yy), freedom


@dataclass(frozen=True)
class Stage:
    variance: float   # s², of one line's stage delay
    freedom: int


@dataclass(frozen=True)
class Mode:
    mode: int
    noise_v: float
    noise_se: float       # relative
    spread_v: float       # from the spread of the time difference at the tap alone
    spread_se: float
    gain_s_per_v: float
    gain_se: float
    variance_s2: float    # the estimator's variance at the tap


@dataclass(frozen=True)
class Estimate:
    modes: dict
    stages: dict          # (side, stage) -> Stage
    correlations: dict    # (side, stage) -> correlation of stage and stage + 1
    pooled_correlation: float
    correlation_se: float
    counts: dict          # kind -> runs


def by_sign(items):
    groups = {1: [], -1: []}
    for item in items:
        groups[item.run.sign].append(item)
    return groups


def stage_variances(small):
    """Each line's stage variances within sign, stage 1 from every run at ±SMALL_MV and later
    stages from the mode-7 runs."""
    stages = {}
    for side in SIDES:
        for stage in range(1, TAPS + 1):
            groups = []
            for members in by_sign(item for item in small if item.run.last_tap >= stage).values():
                groups.append([increments(item, side)[stage - 1] for item in members])
            if any(len(group) < LEAST_SAMPLES for group in groups):
                counts = " and ".join(str(len(group)) for group in groups)
                raise NoiseError(f"stage {stage} of line {side} has {counts} samples in the two signs, "
                                 f"fewer than the {LEAST_SAMPLES} that the estimator needs in each")
            variance, freedom = pooled(groups)
            stages[(side, stage)] = Stage(variance, freedom)
    return stages


def difference(item, tap):
    return item.times[("n", tap)] - item.times[("p", tap)]


def estimate(arrivals):
    """The noise of every mode: the variance at tap k as the sum of the stage variances of both
    lines up to k, over the gain of tap k from the runs at ±GAIN_MV."""
    counts = {kind: sum(1 for item in arrivals if item.run.kind == kind) for kind in ("cycle", "gain", "first")}
    small = [item for item in arrivals if item.run.kind in ("cycle", "first")]
    large = by_sign(item for item in arrivals if item.run.kind == "gain")
    if counts["cycle"] == 0:
        raise NoiseError("no mode-7 cycle at ±1 mV")
    if any(len(members) == 0 for members in large.values()):
        raise NoiseError("the gain needs runs at both +10 mV and -10 mV")
    stages = stage_variances(small)

    correlations, pairs = {}, []
    cycles = by_sign(item for item in small if item.run.kind == "cycle")
    for side in SIDES:
        for stage in range(1, TAPS):
            groups = [[(increments(item, side)[stage - 1], increments(item, side)[stage]) for item in members]
                      for members in cycles.values()]
            value, freedom = pooled_correlation(groups)
            correlations[(side, stage)] = value
            pairs.append((value, freedom))
    finite = [(value, freedom) for value, freedom in pairs if math.isfinite(value)]
    if len(finite) != len(pairs):
        raise NoiseError("a stage increment does not vary, so its correlation is undefined")
    mean_correlation = sum(value for value, _ in finite) / len(finite)
    correlation_se = 1 / math.sqrt(sum(freedom for _, freedom in finite))
    if abs(mean_correlation) > LARGEST_CORRELATION:
        raise NoiseError(f"adjacent stage increments correlate by {mean_correlation:+.3f} on average, beyond "
                         f"±{LARGEST_CORRELATION:g}, so the stages cannot be summed as independent")

    modes = {}
    for tap in range(1, TAPS + 1):
        parts = [stages[(side, stage)] for side in SIDES for stage in range(1, tap + 1)]
        variance = sum(part.variance for part in parts)
        variance_se = math.sqrt(sum(2 * part.variance ** 2 / part.freedom for part in parts)) / variance

        means = {sign: sum(difference(item, tap) for item in members) / len(members)
                 for sign, members in large.items()}
        gain = (means[1] - means[-1]) / (2 * GAIN_MV * 1e-3)
        spread_in = [item for item in small if item.run.last_tap >= tap]
        spread, spread_freedom = pooled([[difference(item, tap) for item in members]
                                         for members in by_sign(spread_in).values()])
        if gain > 0:
            gain_se = math.sqrt(variance / len(large[1]) + variance / len(large[-1])) / (2 * GAIN_MV * 1e-3) / gain
            noise = math.sqrt(variance) / gain
            noise_se = math.hypot(variance_se / 2, gain_se)
            spread_v = math.sqrt(spread) / gain
            spread_se = math.hypot(1 / math.sqrt(2 * spread_freedom), gain_se)
        else:
            gain_se = noise = noise_se = spread_v = spread_se = math.nan
        modes[tap] = Mode(tap, noise, noise_se, spread_v, spread_se, gain, gain_se, variance)
    return Estimate(modes, stages, correlations, mean_correlation, correlation_se, counts)


def projected_errors(result, form):
    """The relative standard error of each mode's noise that a form would give, from the stage
    variances and gains of an estimate: stage 1 pooled over the mode-7 and stage-1 runs, later
    stages over the mode-7 runs, both within two signs."""
    freedom = {1: form.cycles + form.first_runs - 2}
    freedom.update({stage: form.cycles - 2 for stage in range(2, TAPS + 1)})
    if min(freedom.values()) < 1 or form.gain_runs < 1:
        raise NoiseError(f"{form} leaves no degree of freedom")
    found = {}
    for tap, mode in result.modes.items():
        parts = [result.stages[(side, stage)].variance for side in SIDES for stage in range(1, tap + 1)]
        variance = sum(parts)
        relative = math.sqrt(sum(2 * part ** 2 / freedom[stage] for part, stage in
                                 zip(parts, [stage for side in SIDES for stage in range(1, tap + 1)]))) / variance
        gain = math.sqrt(2 * variance / form.gain_runs) / (2 * GAIN_MV * 1e-3) / mode.gain_s_per_v
        found[tap] = math.hypot(relative / 2, gain)
    return found


# report

def number(value, digits=4):
    return "nan" if not math.isfinite(value) else f"{value:.{digits}g}"


def lines(result, corner):
    """The figures, each mode's under one name in mode order."""
    modes = result.modes
    out = [f"noise_cycles = {result.counts['cycle']}",
           f"noise_gain_runs = {result.counts['gain']}",
           f"noise_first_runs = {result.counts['first']}",
           f"noise_m7_uv = {number(modes[TAPS].noise_v * 1e6)}",
           f"noise_m7_se_pct = {number(modes[TAPS].noise_se * 100, 3)}",
           f"noise_m1_uv = {number(modes[1].noise_v * 1e6)}",
           f"noise_m1_se_pct = {number(modes[1].noise_se * 100, 3)}"]
    out += [f"noise_uv = {number(modes[mode].noise_v * 1e6)}" for mode in modes]
    out += [f"noise_se_pct = {number(modes[mode].noise_se * 100, 3)}" for mode in modes]
    out += [f"noise_error_pct = {number((modes[mode].noise_v / corner.noise_v[mode] - 1) * 100)}" for mode in modes]
    out += [f"spread_uv = {number(modes[mode].spread_v * 1e6)}" for mode in modes]
    out += [f"spread_se_pct = {number(modes[mode].spread_se * 100, 3)}" for mode in modes]
    out += [f"tap_gain_ps_per_mv = {number(modes[mode].gain_s_per_v * 1e9)}" for mode in modes]
    out += [f"adjacent_correlation = {number(result.correlations[(side, stage)], 3)}"
            for side in SIDES for stage in range(1, TAPS)]
    out += [f"pooled_correlation = {number(result.pooled_correlation, 3)}",
            f"pooled_correlation_se = {number(result.correlation_se, 3)}",
            f"interpolation_bias_pct = {number(interpolation_bias_pct(corner), 3)}"]
    for mode in modes.values():
        if not mode.gain_s_per_v > 0:
            out.append(f"mode {mode.mode}: the gain at tap {mode.mode} is {mode.gain_s_per_v * 1e9:.4g} ps/mV, "
                       "not positive, so its noise is nan")
    out.append(f"mode {TAPS} and mode 1 figures are the estimator's (stage variances summed); spread_uv is the "
               f"time difference at the tap alone. The rms reads about {-interpolation_bias_pct(corner):.2g} % "
               "low from trnoise's linear interpolation, which the figures do not correct.")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gougeline.benches.noise")
    parser.add_argument("--form", choices=sorted(FORMS), default="short")
    parser.add_argument("--records", help="judge the records already in this folder, without simulating")
    options = parser.parse_args(argv)
    runs = plan(FORMS[options.form])
    try:
        corner_name = environment("SIGNOFF_CORNER")
        design = os.environ.get("GOUGELINE_DESIGN", DESIGN)
        try:
            data = clock.design_data(design)
        except clock.ClockError as err:
            raise NoiseError(str(err)) from None
        # this bench puts the starving devices' noise alone into the input ports
        corner = corner_data(data, corner_name, design, "starving_noise_uv")
        vdd = function.supply()
        if options.records:
            folder = Path(options.records)
        else:
            folder = Path(environment("SIGNOFF_DIR"))
            header, netlist = environment("SIGNOFF_HEADER"), simulated_netlist(folder)
            iterations, cpu = simulate(folder, header, netlist, vdd, corner, runs)
            print(f"Total iterations = {iterations}")
            print(f"ngspice_cpu_s = {cpu:.1f}")
        result = estimate(read_arrivals(folder, runs, vdd / 2))
    except function.RecordError as err:
        print(f"gougeline.benches.noise: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines(result, corner)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
