"""Device and stage constants of the sizing laws, simulated per corner and cached."""

import argparse
import dataclasses
import hashlib
import json
import math
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from gougeline import design, spice
from gougeline.cells import delay_stage
from gougeline.characterise.stage import V_COM
from gougeline.engine import laws

INPUT_STEP = 5e-3

SWEEP_STEP = 5e-3
DIODE_STEP = 5e-3
TRANSFER_STEP = 1e-3
SWEEP_QUANTITIES = ("gm", "gds", "cgg", "cgsol", "cgdol", "vth", "vdss")
OPERATING_QUANTITIES = ("gm", "gds", "ids", "vdss", "cgg", "cgsol", "cgdol")

# lengths of the starving device that the sizing may choose, swept at this width
CANDIDATE_LENGTHS = (0.5, 0.75, 1.0, 1.5, 2.0)
CANDIDATE_WIDTH = 1.0

# noise sweep and the plateau read from it
NOISE_START = 1e3
NOISE_STOP = 1e10
NOISE_POINTS_PER_DECADE = 10
PLATEAU_DROP = 0.9
PLATEAU_POINTS = 20
PLATEAU_FLATNESS = 1.1

# the bias and noise decks widen the pull-up by this many fingers
PULLUP_SCALE = 4

# the noise bias may leave node a this far from the switching point
BIAS_TOLERANCE = 0.02

# transient of one evaluation and one reset
START_NS = 1
HIGH_NS = 6
PERIOD_NS = 12
TSTEP = "20p"

# the stage delay's sensitivity to its own gate: contiguous pulses of SENSITIVITY_MV, each an
# eighth of the stage delay wide, from half a delay before the input's edge to a quarter past
# the output's, at a step fine enough to resolve a fraction of a picosecond
SENSITIVITY_MV = 10.0
SENSITIVITY_PULSES = 14
SENSITIVITY_LEAD = 0.5
SENSITIVITY_TSTEP = "5p"
# the pulses' summed sensitivity must give the A_t of the two-input runs within this share
SENSITIVITY_AGREEMENT = 0.05

KIT = "ihp-sg13g2"
RAW = "deck.raw"
DECK = "deck.sp"
RECORD = "run.json"
CPU_FILE = "cpu_seconds"

# spicelib keeps the ngspice process to itself, so a small parent starts it with the kit's
# environment and writes its CPU time beside the deck. The figure stays exact while other
# runs go on in parallel, which a difference of this process's own rusage would not.
CPU_WRAPPER = """\
import os, resource, subprocess, sys
environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
done = subprocess.run(sys.argv[1:], env=environment)
usage = resource.getrusage(resource.RUSAGE_CHILDREN)
with open("cpu_seconds", "w") as file:
    file.write(repr(usage.ru_utime + usage.ru_stime))
sys.exit(done.returncode)
"""


class CalibrationError(spice.SimulationError):
    pass


class RunError(CalibrationError):
    pass


class RawFileError(CalibrationError):
    pass


class ExtractionError(CalibrationError):
    pass


class SaturationError(ExtractionError):
    pass


class KitNgspice(NGspiceSimulator):
    # the kit's decks are plain ngspice, so no compatibility mode is given
    spice_exe = [sys.executable, "-c", CPU_WRAPPER, "ngspice"]
    process_name = "ngspice"
    _compatibility_mode = None


# kit files

def kit_ngspice():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CalibrationError("PDK_ROOT is not set")
    return Path(pdk_root) / KIT / "libs.tech/ngspice"


def read_kit_file(path):
    try:
        return path.read_bytes()
    except OSError as err:
        raise CalibrationError(f"{path}: kit file unreadable ({err.strerror})") from None


def _library_section(path, section):
    lines = read_kit_file(path).decode(errors="replace").splitlines()
    inside, found = False, []
    for line in lines:
        words = line.split()
        if words[:1] and words[0].lower() == ".lib" and len(words) == 2:
            inside = words[1].lower() == section.lower()
            continue
        if words[:1] and words[0].lower() == ".endl":
            if inside:
                return found
            continue
        if inside:
            found.append(line)
    raise CalibrationError(f"{path}: no section {section}")


def _kit_path(folder, name):
    # symbolic links are kept, so that a kit copied beside its OSDI folder names its files alike
    return Path(os.path.normpath(Path(folder).absolute() / name))


def _referenced_files(lines, folder, found):
    for line in lines:
        words = line.split()
        if len(words) < 2 or words[0].lower() not in (".lib", ".include", ".inc"):
            continue
        path = _kit_path(folder, words[1].strip("'\""))
        section = words[2].lower() if words[0].lower() == ".lib" and len(words) >= 3 else None
        if (path, section) in found:
            continue
        found[(path, section)] = path
        if section is None:
            text = read_kit_file(path).decode(errors="replace").splitlines()
        else:
            text = _library_section(path, section)
        _referenced_files(text, path.parent, found)


def kit_files(deck_text):
    """Every kit file that ngspice reads for the deck: the start-up file, the OSDI models it
    loads, and the model files reached from the deck's .lib and .include lines."""
    ngspice_folder = kit_ngspice()
    spiceinit = ngspice_folder / ".spiceinit"
    files = {_kit_path(ngspice_folder, ".spiceinit")}
    for line in read_kit_file(spiceinit).decode(errors="replace").splitlines():
        match = re.match(r"\s*osdi\s+'?([^'\s]+)'?", line)
        if match:
            named = match.group(1).replace("$PDK_ROOT", os.environ["PDK_ROOT"]).replace("$PDK", KIT)
            files.add(_kit_path(ngspice_folder, named))
    found = {}
    _referenced_files(deck_text.splitlines(), ngspice_folder / "models", found)
    files.update(found.values())
    return sorted(files)


def kit_name(path):
    """A kit file's name inside the kit's ngspice folder, so that a copied kit keys alike."""
    try:
        return path.relative_to(_kit_path(kit_ngspice(), ".")).as_posix()
    except ValueError:
        return path.as_posix()


def run_key(deck_text):
    """sha256 of the deck and of the content of every kit file it reads."""
    digest = hashlib.sha256(deck_text.encode())
    for path in kit_files(deck_text):
        digest.update(b"\0" + kit_name(path).encode() + b"\0")
        digest.update(hashlib.sha256(read_kit_file(path)).digest())
    return digest.hexdigest()


# running and reading

def simulate(deck_text, folder):
    """Run one deck through spicelib in its own folder; the CPU seconds of ngspice."""
    if shutil.which("ngspice") is None:
        raise RunError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / DECK
    logs = [deck.with_suffix(".log"), deck.with_suffix(".exe.log")]
    for stale in [folder / RAW, folder / RECORD, folder / CPU_FILE] + logs:
        stale.unlink(missing_ok=True)
    shutil.copy(kit_ngspice() / ".spiceinit", folder / ".spiceinit")
    deck.write_text(deck_text)

    code = KitNgspice.run(deck.resolve(), cwd=folder.resolve(), exe_log=True)
    output = "".join(path.read_text(errors="replace") for path in logs if path.is_file())
    errors = spice.error_lines(output)
    if code != 0:
        raise RunError(f"{deck}: ngspice exited {code}" + (f" ({errors[0]})" if errors else ""))
    if errors:
        raise RunError(f"{deck}: {errors[0]}")
    try:
        return float((folder / CPU_FILE).read_text())
    except (OSError, ValueError) as err:
        raise RunError(f"{folder / CPU_FILE}: no CPU time ({err})") from None


def _vector_name(name):
    name = name.strip().lower()
    # spicelib wraps some device quantities as v(@...) or i(@...)
    match = re.fullmatch(r"[vi]\((@.*)\)", name)
    return match.group(1) if match else name


def _plot_count(path, data):
    # spicelib stops quietly before a short remainder, so the layout is walked here first:
    # every plot's header, then exactly its points times variables in doubles
    offset, count = 0, 0
    while offset < len(data):
        marker = data.find(b"Binary:\n", offset)
        if marker < 0:
            raise RawFileError(f"{path}: {len(data) - offset} bytes after plot {count} hold no plot")
        header = data[offset:marker].decode("ascii", errors="replace")
        fields = dict(re.findall(r"^(Flags|No\. Variables|No\. Points):[ \t]*(\S+)", header,
                                 re.MULTILINE))
        if not header.startswith("Title:") or len(fields) != 3:
            raise RawFileError(f"{path}: plot {count + 1} has no ngspice binary header")
        try:
            size = int(fields["No. Variables"]) * int(fields["No. Points"])
        except ValueError:
            raise RawFileError(f"{path}: plot {count + 1} gives no sizes") from None
        offset = marker + len(b"Binary:\n") + size * (16 if fields["Flags"] == "complex" else 8)
        count += 1
    if offset != len(data):
        raise RawFileError(f"{path}: truncated, {offset - len(data)} bytes short of plot {count}")
    return count


def read_raw(path):
    """The plots of an ngspice raw file, each a dict of vector name to a real array."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise RawFileError(f"{path}: no raw file") from None
    except OSError as err:
        raise RawFileError(f"{path}: unreadable ({err.strerror})") from None
    count = _plot_count(path, data)
    if count == 0:
        raise RawFileError(f"{path}: empty raw file")
    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
        plots = [{_vector_name(name): np.asarray(plot.get_wave(name)) for name in plot.get_trace_names()}
                 for plot in raw.plots]
    except Exception as err:
        raise RawFileError(f"{path}: unreadable raw file ({type(err).__name__}: {err})") from None
    if len(plots) != count:
        raise RawFileError(f"{path}: spicelib read {len(plots)} of {count} plots")
    for vectors in plots:
        for name, wave in vectors.items():
            if np.iscomplexobj(wave):
                if np.any(wave.imag != 0):
                    raise RawFileError(f"{path}: {name} is complex")
                wave = vectors[name] = wave.real
            if not np.all(np.isfinite(wave)):
                raise RawFileError(f"{path}: {name} holds NaN or infinite values")
    return plots


def single_plot(outcome):
    if len(outcome.plots) != 1:
        raise RawFileError(f"{outcome.raw}: {len(outcome.plots)} plots, expected one")
    return outcome.plots[0]


def vector(plot, name, path=""):
    try:
        return plot[_vector_name(name)]
    except KeyError:
        raise RawFileError(f"{path}: no vector {name}") from None


@dataclass(frozen=True)
class Outcome:
    plots: list
    cpu_seconds: float
    simulated: bool
    raw: Path


def cached_run(deck_text, folder):
    """A deck's plots, simulated only when no result is stored under the same key."""
    folder = Path(folder)
    key = run_key(deck_text)
    record = folder / RECORD
    stored = None
    if record.is_file():
        try:
            stored = json.loads(record.read_text())
        except json.JSONDecodeError:
            stored = None
    if isinstance(stored, dict) and stored.get("key") == key:
        cpu = stored.get("cpu_seconds")
        if not isinstance(cpu, (int, float)) or not math.isfinite(cpu) or cpu < 0:
            raise RawFileError(f"{record}: no usable cpu_seconds")
        try:
            plots = read_raw(folder / RAW)
        except RawFileError as err:
            raise RawFileError(f"{err} (a stored result; remove {folder} to run it again)") from None
        return Outcome(plots, float(cpu), False, folder / RAW)

    cpu = simulate(deck_text, folder)
    plots = read_raw(folder / RAW)
    names = [kit_name(path) for path in kit_files(deck_text)]
    record.write_text(json.dumps({"key": key, "cpu_seconds": cpu, "kit_files": names}, indent=2) + "\n")
    return Outcome(plots, cpu, True, folder / RAW)


# device sweeps

@dataclass(frozen=True)
class Size:
    kind: str
    w: float
    l: float
    ng: int

    @property
    def model(self):
        return {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}[self.kind]

    @property
    def folder(self):
        return f"{self.kind}_w{self.w:g}_l{self.l:g}_ng{self.ng}"


@dataclass(frozen=True)
class OperatingPoint:
    v_gs: float
    v_ds: float
    current: float
    gm: float
    gds: float
    c_gg: float
    v_dsat: float

    @property
    def gm_over_current(self):
        return self.gm / self.current

    @property
    def saturated(self):
        return self.v_ds > self.v_dsat


@dataclass(frozen=True, eq=False)
class DeviceSweep:
    """One size swept in V_GS at fixed V_DS, all as magnitudes.

    current, gm, gds and c_gg come from PSP's operating-point probes (c_gg with the overlaps
    cgsol and cgdol added, which PSP reports apart), v_th from the sweep itself and
    v_th_model from PSP's vth probe at V_GS = V_com.
    """
    size: Size
    v_ds: float
    v_gs: np.ndarray
    current: np.ndarray
    gm: np.ndarray
    gds: np.ndarray
    c_gg: np.ndarray
    v_dsat: np.ndarray
    v_th: float
    v_th_model: float

    def at(self, v_gs):
        if not self.v_gs[0] <= v_gs <= self.v_gs[-1]:
            raise ExtractionError(f"{self.size.folder}: V_GS = {v_gs} V is outside the sweep")

        def value(array):
            return float(np.interp(v_gs, self.v_gs, array))

        return OperatingPoint(v_gs, self.v_ds, value(self.current), value(self.gm),
                              value(self.gds), value(self.c_gg), value(self.v_dsat))


def threshold(v_gs, current, label=""):
    """V_th where the tangent of sqrt(I_D) at its steepest point reaches zero current."""
    root = np.sqrt(np.clip(current, 0, None))
    slope = np.gradient(root, v_gs)
    steepest = int(np.argmax(slope))
    if steepest in (0, len(v_gs) - 1) or not slope[steepest] > 0:
        raise ExtractionError(f"{label}: sqrt(I_D) is steepest at an end of the sweep "
                              f"(V_GS = {v_gs[steepest]:.3f} V), so V_th can't be found")
    found = v_gs[steepest] - root[steepest] / slope[steepest]
    if not 0 < found < v_gs[steepest]:
        raise ExtractionError(f"{label}: V_th extrapolates to {found:.3f} V, below zero or past "
                              f"the steepest point")
    return float(found)


def sweep_deck(size, corner):
    return spice.render("calibration_sweep.sp.j2", size=size, corner=corner, v_ds=corner.vdd / 2,
                        sign=1 if size.kind == "nmos" else -1, step=SWEEP_STEP,
                        quantities=SWEEP_QUANTITIES, raw=RAW)


def read_sweep(size, corner, outcome):
    plot = single_plot(outcome)
    probe = f"@n.xdevice.n{size.model}"

    def get(name):
        return vector(plot, name, outcome.raw)

    v_gs = np.abs(get("v(v-sweep)"))
    current = np.abs(get("i(vdrain)"))
    quantities = {name: np.abs(get(f"{probe}[{name}]")) for name in SWEEP_QUANTITIES}
    if len(v_gs) < 3 or np.any(np.diff(v_gs) <= 0):
        raise RawFileError(f"{outcome.raw}: V_GS does not rise through the sweep")
    v_th = threshold(v_gs, current, f"{outcome.raw}")
    c_gg = quantities["cgg"] + quantities["cgsol"] + quantities["cgdol"]
    return DeviceSweep(size, corner.vdd / 2, v_gs, current, quantities["gm"], quantities["gds"],
                       c_gg, quantities["vdss"], v_th,
                       float(np.interp(V_COM, v_gs, quantities["vth"])))


@dataclass(frozen=True, eq=False)
class DiodeSweep:
    """Drain current of one size with its gate on its drain, against |V_GS| = |V_DS|."""
    size: Size
    voltage: np.ndarray
    current: np.ndarray

    def at(self, voltage):
        if not self.voltage[0] <= voltage <= self.voltage[-1]:
            raise ExtractionError(f"diode {self.size.folder}: {voltage} V is outside the sweep")
        return float(np.interp(voltage, self.voltage, self.current))


def diode_size(device):
    return Size(device.kind, CANDIDATE_WIDTH, device.l, 1)


def diode_deck(size, corner):
    return spice.render("calibration_diode.sp.j2", size=size, corner=corner,
                        sign=1 if size.kind == "nmos" else -1, step=DIODE_STEP, raw=RAW)


def read_diode(size, outcome):
    plot = single_plot(outcome)
    voltage = np.abs(vector(plot, "v(v-sweep)", outcome.raw))
    current = np.abs(vector(plot, "i(vdrain)", outcome.raw))
    if len(voltage) < 3 or np.any(np.diff(voltage) <= 0):
        raise RawFileError(f"{outcome.raw}: the diode voltage does not rise through the sweep")
    if np.any(np.diff(current) < 0):
        raise ExtractionError(f"{outcome.raw}: the diode current falls as its voltage rises")
    return DiodeSweep(size, voltage, current)


def candidate_sizes():
    return [Size("nmos", CANDIDATE_WIDTH, length, 1) for length in CANDIDATE_LENGTHS]


# stage runs

def rise_time(time, wave, level, after, label=""):
    """First time after `after` at which wave rises through level."""
    return _crossing(time, wave, level, after, label, rising=True)


def fall_time(time, wave, level, after, label=""):
    """First time after `after` at which wave falls through level."""
    return _crossing(time, wave, level, after, label, rising=False)


def _crossing(time, wave, level, after, label, rising):
    above = wave >= level if rising else wave <= level
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        if above[index] and not above[index - 1]:
            earlier, later = wave[index - 1], wave[index]
            fraction = (level - earlier) / (later - earlier)
            return float(time[index - 1] + fraction * (time[index] - time[index - 1]))
    edge = "rise" if rising else "fall"
    raise ExtractionError(f"{label}: no {edge} through {level:.3f} V after {after * 1e9:.2f} ns")


@dataclass(frozen=True)
class Transition:
    """One evaluation and one reset of the stage under test.

    delay runs from its input's rise through vdd/2 to its output's, window from the same
    point to node a's fall through V_M, reset from its input's fall through vdd/2 to its
    output's, and rise is the output's rise from 10 % to 90 % of vdd.
    """
    vin: float
    delay: float
    charge: float
    window: float
    reset: float
    rise: float


def stage_deck(cell, corner, vin, c_out, c_a=0.0):
    return spice.render("calibration_stage.sp.j2", corner=corner, devices=cell.devices, vin=vin,
                        c_out=c_out, c_a=c_a, start_ns=START_NS, high_ns=HIGH_NS,
                        period_ns=PERIOD_NS, tstep=TSTEP, raw=RAW)


def read_transition(vin, corner, outcome, switching_point):
    plot = single_plot(outcome)
    time = vector(plot, "time", outcome.raw)
    level = corner.vdd / 2
    start = START_NS * 1e-9
    stage_in = vector(plot, "v(t0)", outcome.raw)
    stage_out = vector(plot, "v(t1)", outcome.raw)
    rise_in = rise_time(time, stage_in, level, start, outcome.raw)
    rise_out = rise_time(time, stage_out, level, rise_in, outcome.raw)
    fall_a = fall_time(time, vector(plot, "v(xdut.a)", outcome.raw), switching_point, rise_in,
                       f"{outcome.raw}: node a")
    rise_low = rise_time(time, stage_out, 0.1 * corner.vdd, start, outcome.raw)
    rise_high = rise_time(time, stage_out, 0.9 * corner.vdd, rise_out, outcome.raw)
    fall_in = fall_time(time, stage_in, level, rise_out, outcome.raw)
    fall_out = fall_time(time, stage_out, level, fall_in, outcome.raw)
    current = vector(plot, "i(vdut)", outcome.raw)

    # one evaluation and one reset: the clock's rise to the next rise
    window = (time >= start) & (time <= start + PERIOD_NS * 1e-9)
    if np.count_nonzero(window) < 2 or time[-1] < start + PERIOD_NS * 1e-9 * (1 - 1e-9):
        raise ExtractionError(f"{outcome.raw}: the run ends before one clock period is over")
    charge = -float(np.trapezoid(current[window], time[window]))
    if not charge > 0:
        raise ExtractionError(f"{outcome.raw}: the stage drew {charge:.3e} C from its supply")
    return Transition(vin, rise_out - rise_in, charge, fall_a - rise_in, fall_out - fall_in,
                      rise_high - rise_low)


def sensitivity_deck(cell, corner, c_out, c_a, pulse=None, stop_ns=START_NS + HIGH_NS):
    """The stage under test at V_com with its gate alone moved by a pulse (start, width) in s,
    or held at V_com for the reference run, which runs as long as the stage decks' high phase."""
    level = V_COM + SENSITIVITY_MV * 1e-3
    if pulse is None:
        gate, description = f"vgate gate 0 {V_COM:g}", "reference"
    else:
        start, width = (value * 1e9 for value in pulse)
        gate = (f"vgate gate 0 pwl(0 {V_COM:g} {start:.6g}n {V_COM:g} {start + 0.001:.6g}n {level:g} "
                f"{start + width:.6g}n {level:g} {start + width + 0.001:.6g}n {V_COM:g})")
        description = f"{SENSITIVITY_MV:g} mV from {start:.4g} ns for {width:.4g} ns"
    return spice.render("calibration_sensitivity.sp.j2", corner=corner, devices=cell.devices, vin=V_COM,
                        gate=gate, c_out=c_out, c_a=c_a, start_ns=START_NS, tstep=SENSITIVITY_TSTEP,
                        stop_ns=f"{stop_ns:.6g}", description=description,
                        raw=RAW)


def read_edges(corner, outcome):
    """The input's and the output's rise through vdd/2 of the stage under test."""
    plot = single_plot(outcome)
    time = vector(plot, "time", outcome.raw)
    level = corner.vdd / 2
    rise_in = rise_time(time, vector(plot, "v(t0)", outcome.raw), level, START_NS * 1e-9, outcome.raw)
    rise_out = rise_time(time, vector(plot, "v(t1)", outcome.raw), level, rise_in, outcome.raw)
    return rise_in, rise_out


def sensitivity_pulses(rise_in, delay):
    width = (SENSITIVITY_LEAD + 1.25) * delay / SENSITIVITY_PULSES
    first = rise_in - SENSITIVITY_LEAD * delay
    return [(first + index * width, width) for index in range(SENSITIVITY_PULSES)]


def noise_window(reference_delay, delays, width, step):
    """T_n = (∫h)² / ∫h² of the delay's sensitivity h to the gate, from the delays under
    contiguous pulses of one width and height step; with ∫h, which is A_t."""
    if not (width > 0 and step > 0):
        raise ExtractionError("the sensitivity pulses need a positive width and height")
    sensitivity = [(reference_delay - delay) / (step * width) for delay in delays]
    area = sum(sensitivity) * width
    energy = sum(value**2 for value in sensitivity) * width
    if not (area > 0 and energy > 0):
        raise ExtractionError(f"the delay's sensitivity to the gate sums to {area:.3e} s/V, not a positive gain")
    return area**2 / energy, area


def delay_gain(transitions, label=""):
    """A_t in s/V from transitions at two inputs, positive when the higher input is faster."""
    low, high = sorted(transitions, key=lambda item: item.vin)
    if not high.vin > low.vin:
        raise ExtractionError(f"{label}: A_t needs two different inputs")
    try:
        return laws.stage_gain(low.delay, high.delay, low.vin, high.vin)
    except ValueError as err:
        raise ExtractionError(f"{label}: {err}") from None


def switching_deck(cell, corner):
    inverter = [cell.device("mp2"), cell.device("mn2")]
    return spice.render("calibration_switching_point.sp.j2", corner=corner, devices=inverter,
                        step=TRANSFER_STEP, raw=RAW)


def level_crossing(x, y, level, label):
    """x where y passes level, by linear interpolation between sweep points."""
    offset = y - level
    changes = np.nonzero(np.sign(offset[:-1]) * np.sign(offset[1:]) <= 0)[0]
    if len(changes) != 1:
        raise ExtractionError(f"{label}: {len(changes)} crossings of {level:.4f} V, expected one")
    index = changes[0]
    if offset[index] == offset[index + 1]:
        return float(x[index])
    fraction = offset[index] / (offset[index] - offset[index + 1])
    return float(x[index] + fraction * (x[index + 1] - x[index]))


def read_switching_point(outcome):
    plot = single_plot(outcome)
    a = vector(plot, "v(a)", outcome.raw)
    out = vector(plot, "v(out)", outcome.raw)
    return level_crossing(a, out - a, 0.0, f"{outcome.raw}: out = a")


def _with_split_pullup(cell):
    # in stays high as in evaluation, so the pull-up takes its own gate to hold a at V_M;
    # with in driving both gates, mst would sit in triode there. It is made wider than the
    # stage's so that it can hold a at V_M against a wide starving device; mst's noise
    # referred to its own gate does not depend on the load it drives.
    return [dataclasses.replace(device, gate="pullup", w=device.w * PULLUP_SCALE,
                                ng=device.ng * PULLUP_SCALE)
            if device.name == "mpu" else device for device in cell.devices]


def bias_deck(cell, corner):
    return spice.render("calibration_bias.sp.j2", corner=corner, devices=_with_split_pullup(cell),
                        vin=V_COM, step=TRANSFER_STEP, raw=RAW)


def read_bias(outcome, switching_point):
    plot = single_plot(outcome)
    pullup = vector(plot, "v(v-sweep)", outcome.raw)
    a = vector(plot, "v(a)", outcome.raw)
    return level_crossing(pullup, a, switching_point, f"{outcome.raw}: a = V_M")


@dataclass(frozen=True)
class NoiseResult:
    density: float
    corner_frequency: float
    pullup: float
    a: float
    starving: OperatingPoint


def noise_sources(starving):
    # channel thermal noise of mst: PSP's main and edge transistors
    return [f"onoise_n.x{starving.name}.n{starving.model}_{source}" for source in ("idid", "ididedge")]


def noise_deck(cell, corner, pullup):
    starving = cell.device("mst")
    return spice.render("calibration_noise.sp.j2", corner=corner, devices=_with_split_pullup(cell),
                        vin=V_COM, pullup=pullup, starving=starving, sources=noise_sources(starving),
                        quantities=OPERATING_QUANTITIES, points_per_decade=NOISE_POINTS_PER_DECADE,
                        start=NOISE_START, stop=NOISE_STOP, raw=RAW)


def read_noise(cell, outcome, switching_point, pullup):
    if len(outcome.plots) != 2:
        raise RawFileError(f"{outcome.raw}: {len(outcome.plots)} plots, expected noise and operating point")
    spectra, operating = outcome.plots

    def get(plot, name):
        return vector(plot, name, outcome.raw)

    starving = cell.device("mst")
    probe = f"@n.x{starving.name}.n{starving.model}"
    a = float(get(operating, "v(a)")[0])
    if abs(a - switching_point) > BIAS_TOLERANCE:
        raise ExtractionError(f"{outcome.raw}: node a sits at {a:.3f} V, "
                              f"not at V_M = {switching_point:.3f} V")
    values = {name: float(abs(get(operating, f"{probe}[{name}]")[0])) for name in OPERATING_QUANTITIES}
    point = OperatingPoint(V_COM, float(get(operating, "v(n2)")[0]), values["ids"], values["gm"],
                           values["gds"], values["cgg"] + values["cgsol"] + values["cgdol"], values["vdss"])
    if not point.saturated:
        raise SaturationError(f"{outcome.raw}: mst is not in saturation "
                              f"(V_DS {point.v_ds:.3f} V, V_DSsat {point.v_dsat:.3f} V)")

    frequency = np.abs(get(spectra, "frequency"))
    output = get(spectra, "onoise_spectrum")
    referred = get(spectra, "inoise_spectrum")
    if np.any(referred <= 0) or np.any(output <= 0):
        raise ExtractionError(f"{outcome.raw}: a noise spectrum is not positive")
    gain_squared = (output / referred) ** 2
    thermal = sum(get(spectra, name) ** 2 for name in noise_sources(starving))
    if not thermal[0] > 0:
        raise ExtractionError(f"{outcome.raw}: mst shows no thermal noise at {frequency[0]:g} Hz")

    # the plateau holds every point below node a's pole, where mst's output density is still
    # within 10 % of its low-frequency value
    flat = thermal >= PLATEAU_DROP * thermal[0]
    plateau = int(np.argmin(flat)) if not flat.all() else len(flat)
    if plateau < PLATEAU_POINTS:
        raise ExtractionError(f"{outcome.raw}: the thermal plateau spans {plateau} points, "
                              f"fewer than {PLATEAU_POINTS}")
    if flat.all():
        raise ExtractionError(f"{outcome.raw}: mst's output density does not roll off "
                              f"below {frequency[-1]:g} Hz")
    density = thermal[:plateau] / gain_squared[:plateau]
    if density.max() > PLATEAU_FLATNESS * density.min():
        raise ExtractionError(f"{outcome.raw}: the input-referred plateau varies by "
                              f"{density.max() / density.min():.2f} times")
    corner = level_crossing(np.log10(frequency), thermal, thermal[0] / 2, f"{outcome.raw}: pole")
    return NoiseResult(float(np.mean(density)), 10 ** corner, pullup, a, point)


# the whole calibration

@dataclass(frozen=True, eq=False)
class Calibration:
    """Constants of one corner.

    delay_gain is A_t = (t(V_com - 5 mV) - t(V_com + 5 mV)) / 10 mV, positive because a
    higher input speeds the stage. The driving and the loading stage share vin with the
    stage under test, as in a line, so A_t holds the change of the input edge as well.
    stage_energy is E_stage = Q · vdd over one evaluation and one reset, the mean of the two
    inputs. starving is mst at V_GS = V_com and V_DS = vdd/2 from its sweep. noise_density
    is S_v, single-sided in V²/Hz: mst's own channel noise at node a over the squared gain
    from its gate, averaged over the points below node a's pole. noise_window is T_n, over which
    a white gate noise moves the delay as one of that density averaged over T_n would: (∫h)²/∫h²
    of the delay's sensitivity h to the stage's own gate.
    """
    corner: spice.Corner
    sweeps: dict
    roles: dict
    starving: OperatingPoint
    v_th: float
    switching_point: float
    transitions: tuple
    delay_gain: float
    stage_energy: float
    noise: NoiseResult
    noise_window: float
    candidates: dict
    diodes: dict
    cpu_seconds: dict
    simulated: tuple
    device_noise: object = None   # stagenoise.StageNoise of every device of the stage

    @property
    def stage_delay(self):
        """t_stage at V_com, the mean of the two inputs."""
        return sum(item.delay for item in self.transitions) / len(self.transitions)

    @property
    def window(self):
        """Node a's fall from the input's edge to V_M, at V_com."""
        return sum(item.window for item in self.transitions) / len(self.transitions)

    @property
    def reset_delay(self):
        return sum(item.reset for item in self.transitions) / len(self.transitions)

    @property
    def output_rise(self):
        """The output's rise from 10 % to 90 % of vdd, at V_com."""
        return sum(item.rise for item in self.transitions) / len(self.transitions)

    @property
    def noise_density(self):
        return self.noise.density

    @property
    def noise_gm(self):
        return self.noise.starving.gm


def device_sizes(cell):
    roles = {device.name: Size(device.kind, device.w, device.l, device.ng) for device in cell.devices}
    return roles, sorted(set(roles.values()), key=lambda size: (size.kind, size.w, size.l, size.ng))


def stage_inputs():
    return (round(V_COM - INPUT_STEP, 6), round(V_COM + INPUT_STEP, 6))


def calibrate(sizing, corners, root="build/calibration", jobs=3, c_out=0.0, c_a=0.0):
    """Constants of every corner by name, from cached or new runs under root. c_out and
    c_a are the drawn line's wiring on each stage's output and on its node a."""
    if jobs < 1:
        raise ValueError(f"jobs must be 1 or more, got {jobs}")
    for name, value in (("c_out", c_out), ("c_a", c_a)):
        if not (math.isfinite(value) and value >= 0):
            raise ValueError(f"{name} must be zero or more, got {value}")
    cell = delay_stage.build(sizing)
    roles, sizes = device_sizes(cell)
    swept = {size.folder: size for size in sizes + candidate_sizes()}
    diodes = {device: diode_size(cell.device(device)) for device in ("mp2", "mn2")}
    root = Path(root)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        first = {}
        for corner in corners:
            folder = root / corner.name
            decks = {folder: sweep_deck(size, corner) for folder, size in swept.items()}
            decks.update({f"diode_{size.folder}": diode_deck(size, corner) for size in diodes.values()})
            decks["switching_point"] = switching_deck(cell, corner)
            decks["bias"] = bias_deck(cell, corner)
            for vin in stage_inputs():
                decks[f"stage_vin_{vin:.3f}"] = stage_deck(cell, corner, vin, c_out, c_a)
            decks["sensitivity_reference"] = sensitivity_deck(cell, corner, c_out, c_a)
            first[corner.name] = {name: pool.submit(cached_run, deck, folder / name)
                                  for name, deck in decks.items()}
        outcomes = {name: {run: future.result() for run, future in runs.items()}
                    for name, runs in first.items()}

        biases, second = {}, {}
        for corner in corners:
            done = outcomes[corner.name]
            switching_point = read_switching_point(done["switching_point"])
            pullup = read_bias(done["bias"], switching_point)
            biases[corner.name] = (switching_point, pullup)
            runs = {"noise": pool.submit(cached_run, noise_deck(cell, corner, pullup), root / corner.name / "noise")}
            rise_in, rise_out = read_edges(corner, done["sensitivity_reference"])
            # a pulse moves the output by picoseconds, so a delay past the reference's is room enough
            stop_ns = (2 * rise_out - rise_in) * 1e9
            for index, pulse in enumerate(sensitivity_pulses(rise_in, rise_out - rise_in)):
                runs[f"sensitivity_{index:02d}"] = pool.submit(
                    cached_run, sensitivity_deck(cell, corner, c_out, c_a, pulse, stop_ns),
                    root / corner.name / f"sensitivity_{index:02d}")
            second[corner.name] = runs
        for corner in corners:
            outcomes[corner.name].update({name: future.result() for name, future in second[corner.name].items()})
        # stagenoise runs its decks through this module's cache
        from gougeline.engine import stagenoise
        device_noise = {corner.name: stagenoise.characterise(cell, corner, pool, root / corner.name / "stage_noise",
                                                             c_out, c_a)
                        for corner in corners}

    found = {}
    for corner in corners:
        done = outcomes[corner.name]
        switching_point, pullup = biases[corner.name]
        every_sweep = {folder: read_sweep(size, corner, done[folder]) for folder, size in swept.items()}
        sweeps = {size: every_sweep[size.folder] for size in sizes}
        candidates = {size.l: every_sweep[size.folder] for size in candidate_sizes()}
        diode_sweeps = {device: read_diode(size, done[f"diode_{size.folder}"])
                        for device, size in diodes.items()}
        starving_sweep = sweeps[roles["mst"]]
        starving = starving_sweep.at(V_COM)
        if not starving.saturated:
            raise SaturationError(f"{corner.name}: mst is not saturated at V_GS = {V_COM} V, "
                                  f"V_DS = {starving.v_ds} V (V_DSsat {starving.v_dsat:.3f} V)")
        transitions = tuple(read_transition(vin, corner, done[f"stage_vin_{vin:.3f}"], switching_point)
                            for vin in stage_inputs())
        gain = delay_gain(transitions, corner.name)
        energy = corner.vdd * sum(item.charge for item in transitions) / len(transitions)
        window = stage_noise_window(corner, done, gain)
        found[corner.name] = Calibration(
            corner, sweeps, roles, starving, starving_sweep.v_th, switching_point, transitions, gain,
            energy, read_noise(cell, done["noise"], switching_point, pullup), window, candidates, diode_sweeps,
            {**{name: outcome.cpu_seconds for name, outcome in done.items()}, **device_noise[corner.name].cpu_seconds},
            tuple(name for name, outcome in done.items() if outcome.simulated) + device_noise[corner.name].simulated,
            device_noise[corner.name])
    return found


def stage_noise_window(corner, done, gain):
    rise_in, rise_out = read_edges(corner, done["sensitivity_reference"])
    pulses = sensitivity_pulses(rise_in, rise_out - rise_in)
    delays = []
    for index in range(len(pulses)):
        start, end = read_edges(corner, done[f"sensitivity_{index:02d}"])
        delays.append(end - start)
    window, area = noise_window(rise_out - rise_in, delays, pulses[0][1], SENSITIVITY_MV * 1e-3)
    if abs(area / gain - 1) > SENSITIVITY_AGREEMENT:
        raise ExtractionError(f"{corner.name}: the gate pulses give A_t = {area * 1e9:.3f} ps/mV against "
                              f"{gain * 1e9:.3f} ps/mV from the two inputs, more than "
                              f"{SENSITIVITY_AGREEMENT:.0%} apart")
    return window


# report

def report_rows(results):
    header = ("| corner | V_th (V) | I_D (uA) | g_m (uS) | g_m/I_D (1/V) | g_ds (uS) | C_gg (fF) "
              "| V_M (V) | t_stage (ns) | T_w (ns) | reset (ns) | A_t (ps/mV) | E_stage (fJ) "
              "| S_v (nV/√Hz) | T_n (ns) | noise pole (MHz) | CPU (s) |")
    rows = [header, "|" + "---|" * 17]
    for item in results.values():
        point = item.starving
        rows.append(
            f"| {item.corner.name} | {item.v_th:.3f} | {point.current * 1e6:.2f} | {point.gm * 1e6:.1f} "
            f"| {point.gm_over_current:.2f} | {point.gds * 1e6:.3f} | {point.c_gg * 1e15:.2f} "
            f"| {item.switching_point:.3f} | {item.stage_delay * 1e9:.4f} | {item.window * 1e9:.4f} "
            f"| {item.reset_delay * 1e9:.4f} | {item.delay_gain * 1e9:.3f} "
            f"| {item.stage_energy * 1e15:.1f} | {math.sqrt(item.noise_density) * 1e9:.2f} "
            f"| {item.noise_window * 1e9:.4f} | {item.noise.corner_frequency / 1e6:.0f} | {sum(item.cpu_seconds.values()):.2f} |")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gougeline.engine.calibration",
                                     description="device and stage constants per corner, through the cache")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    parser.add_argument("--design", default="design/comparator.json")
    parser.add_argument("--limits", default="signoff/comparator.limits.toml")
    parser.add_argument("--root", default="build/calibration")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--c-out", type=float, default=0.0, help="tap wiring on out, in farad")
    parser.add_argument("--c-a", type=float, default=0.0, help="wiring on node a, in farad")
    args = parser.parse_args(argv)

    try:
        sizing = design.load(args.design)
        results = calibrate(sizing, spice.named_corners(args.limits, args.corners), args.root, args.jobs,
                            args.c_out, args.c_a)
    except (spice.SimulationError, design.DesignError, ValueError) as err:
        print(f"calibration: {err}", file=sys.stderr)
        return 1

    print("\n".join(report_rows(results)))
    runs = sum(len(item.cpu_seconds) for item in results.values())
    total = sum(sum(item.cpu_seconds.values()) for item in results.values())
    fresh = sum(item.cpu_seconds[name] for item in results.values() for name in item.simulated)
    simulated = sum(len(item.simulated) for item in results.values())
    print(f"\nngspice CPU: {total:.2f} s over {runs} runs, of which {simulated} ran now ({fresh:.2f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
