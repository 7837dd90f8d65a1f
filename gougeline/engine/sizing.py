"""The delay stage sized from the calibrated laws, and its predictions per mode and corner."""

import copy
import dataclasses
import functools
import hashlib
import json
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize
from concurrent.futures import ThreadPoolExecutor

from gougeline import design, kit
from gougeline.characterise.stage import V_COM
from gougeline.engine import calibration, fixedpath, laws, noisesource, wiring

MODES = range(1, 8)

# widths the sizing picks, in um, and the device of each
VARIABLES = ("w_st", "w_cl", "w_n2", "w_p2")
ROLES = {"w_st": "mst", "w_cl": "mcl", "w_n2": "mn2", "w_p2": "mp2"}
BOUNDS = {"w_st": (0.5, 6.0), "w_cl": (0.4, 12.0), "w_n2": (0.15, 2.0), "w_p2": (1.0, 6.0)}

# round k moves every width by at most a factor 1 + STEP · SHRINK^(k-1), since the model
# is taken about the round's own calibrated point and the energy is flat near its least;
# a round within SETTLE of its predecessor ends the sizing
STEP = 0.5
SHRINK = 0.7
SETTLE = 0.03
# a row out of reach ends the sizing once this many calibrated rounds in a row have not
# lowered its least figure
PATIENCE = 2

# the delay_stage drawer wires each device's strips for the finger count of the start, so
# the sizing keeps it and widens the fingers, never below a contacted diffusion strip
FINGER_NARROWEST = 0.3

# rows the sizing holds: the figure's worst over the corners against the limit
ROWS = {
    "decision_m1": ("ns", 1e-9),
    "energy_m7": ("pJ", 1e-12),
    "noise_m7": ("uV", 1e-6),
    "offset_m7": ("mV", 1e-3),
    "area": ("um2", 1.0),
}

# the multiplexer taps and line outputs see the wiring of the drawn comparator
WIRING = "design/wiring.json"

# rounds of calibrate, model, optimise before the sizing must have settled
ROUNDS = 12
SNAP_ALLOWANCE = 0.005

# mst must stay this far into saturation until node a reaches V_M, or the noise law and
# its calibration no longer hold
HEADROOM = 0.03
LENGTH_PREFERENCE = 0.01

# the objective adds this share of the stage's gate area, against its start, to the mode-7
# energy against its limit, so that the flat energy does not push widths to their bounds
AREA_WEIGHT = 0.1

# the arbiter's pair sets the detector's threshold offset
ARBITER = "arbiter_n"

PELGROM = re.compile(r"^\s*\.param\s+sg13g2_lv_(nmos|pmos)_delvto_mm\s*=\s*(\S+)", re.IGNORECASE)


class SizingError(design.DesignError):
    pass


class Unreachable(SizingError):
    pass


# inputs

def limits(path):
    """The maximum of every row the sizing holds, in SI units, from the limits file."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"{path}: no such limits file") from None
    except tomllib.TOMLDecodeError as err:
        raise SizingError(f"{path}: not valid TOML ({err})") from None
    found = {}
    for row in table.get("spec", []):
        name = row.get("name")
        if name not in ROWS:
            continue
        unit, scale = ROWS[name]
        if row.get("unit") != unit:
            raise SizingError(f"{path}: {name} is in {row.get('unit')!r}, the sizing reads {unit}")
        value = row.get("max")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise SizingError(f"{path}: {name} has no positive max ({value!r})")
        found[name] = value * scale
    missing = [name for name in ROWS if name not in found]
    if missing:
        raise SizingError(f"{path}: no row {', '.join(missing)}")
    return found


def margins(sizing):
    """The margin the design file asks of each row, as a fraction of its limit."""
    table = sizing.get("sizing", {}).get("margins")
    if not isinstance(table, dict):
        raise SizingError("design file states no sizing margins")
    found = {}
    for name in ROWS:
        value = table.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0.1 <= value < 1:
            raise SizingError(f"sizing margin of {name} must lie between 0.1 and 1, got {value!r}")
        found[name] = float(value)
    return found


def least_figure_rows(sizing):
    """The rows that the design file lets the sizing take at their least figure when the laws
    show that no sizing meets them together with the others."""
    names = sizing.get("sizing", {}).get("least_figure", [])
    if not isinstance(names, list) or any(name not in ROWS or name == "area" for name in names):
        raise SizingError(f"sizing.least_figure must list rows of {', '.join(row for row in ROWS if row != 'area')}, "
                          f"got {names!r}")
    return tuple(names)


def start(sizing):
    """The sizing's starting point, a full delay_stage device table."""
    devices = sizing.get("sizing", {}).get("start")
    if not isinstance(devices, dict):
        raise SizingError("design file states no sizing start")
    design.check({"kit": sizing["kit"], "vdd": sizing["vdd"], "delay_stage": {"devices": devices}})
    return devices


def pelgrom(kind):
    """A_VT of one device of the kit's low-voltage kind in V·um, from its mismatch models."""
    path = calibration.kit_ngspice() / "models/sg13g2_moslv_mismatch.lib"
    text = calibration.read_kit_file(path).decode(errors="replace")
    for line in text.splitlines():
        match = PELGROM.match(line)
        if match and match.group(1).lower() == kind:
            return spice_value(match.group(2), path)
    raise SizingError(f"{path}: no delvto mismatch of the {kind}")


def spice_value(text, path):
    try:
        return float(text)
    except ValueError:
        raise SizingError(f"{path}: {text!r} is not a number") from None


# one candidate

@dataclass(frozen=True)
class Candidate:
    """Widths in um of the sized devices and the starving device's length."""
    w_st: float
    l_st: float
    w_cl: float
    w_n2: float
    w_p2: float

    def devices(self, reference):
        """The delay_stage table with this candidate's sizes, each device with as many
        fingers as in reference and every finger on the kit's grid."""
        table = copy.deepcopy(reference)
        for variable, role in ROLES.items():
            table[role] = fingered(getattr(self, variable), reference[role].get("ng", 1),
                                   reference[role]["l"])
        table["mst"]["l"] = self.l_st
        return table

    @classmethod
    def of(cls, devices):
        return cls(devices["mst"]["w"], devices["mst"]["l"], devices["mcl"]["w"], devices["mn2"]["w"],
                   devices["mp2"]["w"])


def fingered(width, fingers, length):
    step = max(round(width / fingers / kit.GRID_UM), round(FINGER_NARROWEST / kit.GRID_UM))
    return {"w": round(step * fingers * kit.GRID_UM, 6), "l": length, "ng": fingers}


def on_grid(candidate, reference):
    return Candidate.of(candidate.devices(reference))


# the model about one calibrated point

def remembered(method):
    # the optimiser asks for the same candidate's figures many times over
    name = method.__name__

    @functools.wraps(method)
    def wrapper(self, *args):
        key = (name, *args)
        if key not in self.memo:
            self.memo[key] = method(self, *args)
        return self.memo[key]

    return wrapper


@dataclass(frozen=True, eq=False)
class StageModel:
    """The laws about the calibrated candidate `at`, scaled to a nearby one.

    I_D scales with W and with the current per width of the candidate lengths, g_m/I_D with
    the length, V_M with the second inverter's ratio through its diode-connected currents,
    and C_L by the gate capacitance of the devices on node a. At `at` itself every figure
    is the calibrated one.
    """
    at: Candidate
    constants: calibration.Calibration
    fixed: fixedpath.FixedPath
    c_out: float
    a_vt: float
    a_vt_arbiter: float
    arbiter_area: float
    mux_s2: float = 0.0
    memo: dict = dataclasses.field(default_factory=dict, repr=False)

    @property
    def vdd(self):
        return self.constants.corner.vdd

    @remembered
    def _per_width(self, length):
        sweep = self.constants.candidates.get(length)
        if sweep is None:
            raise SizingError(f"the starving device's length {length} um is not characterised")
        return sweep.at(V_COM)

    @remembered
    def current(self, x):
        reference = self.constants.starving.current / (self.at.w_st * self._per_width(self.at.l_st).current)
        return reference * x.w_st * self._per_width(x.l_st).current

    @remembered
    def gm_over_current(self, x):
        point = self._per_width(x.l_st)
        reference = self.constants.noise_gm / self.constants.noise.starving.current
        return reference * point.gm_over_current / self._per_width(self.at.l_st).gm_over_current

    @remembered
    def switching_point(self, x):
        pull_up, pull_down = self.constants.diodes["mp2"], self.constants.diodes["mn2"]
        vdd, v_m = self.vdd, self.constants.switching_point
        ratio = self.at.w_p2 * pull_up.at(vdd - v_m) / (self.at.w_n2 * pull_down.at(v_m))

        def balance(v):
            return x.w_p2 * pull_up.at(vdd - v) - ratio * x.w_n2 * pull_down.at(v)

        low, high = 0.05 * vdd, 0.95 * vdd
        if balance(low) * balance(high) > 0:
            raise SizingError(f"{self.constants.corner.name}: no switching point for mp2 {x.w_p2} um, "
                              f"mn2 {x.w_n2} um")
        return optimize.brentq(balance, low, high, xtol=1e-6)

    def _gate_per_area(self):
        sweep = self.constants.candidates[1.0]
        return sweep.c_gg[-1] / (sweep.size.w * sweep.size.l)

    def _pmos_off_per_width(self):
        size = self.constants.roles["mp2"]
        return self.constants.sweeps[size].c_gg[0] / size.w

    @remembered
    def load(self, x):
        """C_L of node a as the window sees it, I_D · T_w / (vdd − V_M) at the calibrated
        point, with the change of the gates on it."""
        reference = (self.constants.starving.current * self.constants.window
                     / (self.vdd - self.constants.switching_point))
        roles = self.constants.roles
        gates = (self._gate_per_area() * (roles["mcl"].l * (x.w_cl - self.at.w_cl)
                                          + roles["mn2"].l * (x.w_n2 - self.at.w_n2))
                 + self._pmos_off_per_width() * (x.w_p2 - self.at.w_p2))
        return reference + gates

    @remembered
    def window(self, x):
        return laws.window(self.load(x), self.vdd, self.switching_point(x), self.current(x))

    @remembered
    def stage_delay(self, x):
        rest = self.constants.stage_delay - self.constants.window
        return self.window(x) + rest * self.at.w_p2 / x.w_p2

    @remembered
    def stage_gain(self, x):
        return (self.constants.delay_gain * self.window(x) * self.gm_over_current(x)
                / (self.constants.window * self.gm_over_current(self.at)))

    def _input_load(self):
        roles = self.constants.roles
        return sum(self.constants.sweeps[roles[role]].c_gg[-1] for role in ("mpu", "mnin"))

    @remembered
    def stage_energy(self, x):
        vdd = self.vdd
        reference = self.constants.stage_energy
        charged = vdd**2 * (self.load(self.at) + self.c_out + self._input_load())
        crowbar = max(0.0, reference - charged)
        scale = (x.w_n2 / self.at.w_n2) * self.window(x) / self.constants.window
        return reference + vdd**2 * (self.load(x) - self.load(self.at)) + crowbar * (scale - 1)

    @remembered
    def noise_density(self, x):
        ratio = (self.gm_over_current(self.at) * self.current(self.at)
                 / (self.gm_over_current(x) * self.current(x)))
        return self.constants.noise_density * ratio

    @remembered
    def noise_window(self, x):
        """T_n at the calibrated point, scaled with node a's window."""
        return self.constants.noise_window * self.window(x) / self.constants.window

    @remembered
    def stage_noise(self, x):
        return laws.stage_noise(self.noise_density(x), self.noise_window(x))

    @remembered
    def slope(self, x):
        """C_L / I_D, the time node a takes to fall by one volt."""
        return self.load(x) / self.current(x)

    @remembered
    def stage_variance(self, x):
        """σ_t,stage² of every device of the stage: each device's calibrated variance, scaled to
        x. mst, mnin and men follow mst's law and mst's flicker its gate area through A_t²;
        the reset noise that mpu and mkp leave on node a goes as k T C_L / I_D²; the second
        inverter's noise is a threshold noise seen through node a's slope C_L / I_D, its
        density falling with each device's own width."""
        noise = self.constants.device_noise
        if noise is None:
            raise SizingError(f"{self.constants.corner.name}: the calibration holds no device noise")
        at = self.at
        starving = (self.stage_noise(x) * self.stage_gain(x) / (self.stage_noise(at) * self.stage_gain(at))) ** 2
        gate = (self.stage_gain(x) / self.stage_gain(at)) ** 2 * (at.w_st * at.l_st) / (x.w_st * x.l_st)
        reset = self.load(x) / self.load(at) * (self.current(at) / self.current(x)) ** 2
        slope = (self.slope(x) / self.slope(at)) ** 2
        scales = {"mst": (starving, gate), "men": (starving, starving), "mnin": (starving, starving),
                  "mpu": (reset, reset), "mkp": (reset, reset),
                  "mp2": (slope * at.w_p2 / x.w_p2,) * 2, "mn2": (slope * at.w_n2 / x.w_n2,) * 2,
                  "mcl": (0.0, 0.0)}
        missing = sorted(set(noise.thermal) - set(scales))
        if missing:
            raise SizingError(f"no noise scaling for {', '.join(missing)}")
        return sum(noise.thermal[role] * scales[role][0] + noise.flicker[role] * scales[role][1]
                   for role in noise.thermal)

    @remembered
    def comparator_noise(self, x, mode):
        return laws.comparator_noise(mode, math.sqrt(self.stage_variance(x)), math.sqrt(self.mux_s2),
                                     self.stage_gain(x))

    @remembered
    def headroom(self, x):
        """V_DS of mst over its V_DSsat when node a reaches V_M. The drop across mnin and men
        is taken from the noise bias; it hardly moves with the current (0.170 V at 19 uA and
        0.178 V at 42 uA at tt)."""
        noise = self.constants.noise
        drop = noise.a - noise.starving.v_ds
        return self.switching_point(x) - drop - self._per_width(x.l_st).v_dsat

    def detector_offset(self):
        sigma = math.sqrt(2) * self.a_vt_arbiter / math.sqrt(self.arbiter_area)
        return sigma / self.fixed.line_slew

    @remembered
    def figures(self, x, mode):
        delay = laws.decision_delay(mode, self.stage_delay(x), self.fixed.t_mux, self.fixed.t_pd)
        energy = laws.energy(mode, 2 * self.stage_energy(x), self.fixed.e_fixed)
        noise = self.comparator_noise(x, mode)
        sigma = laws.offset_sigma(mode, laws.stage_offset(self.a_vt, x.w_st * 1e-6, x.l_st * 1e-6),
                                  self.detector_offset(), self.stage_gain(x))
        return {"delay": delay, "energy": energy, "noise": noise, "offset_sigma": sigma}

    @remembered
    def rows(self, x):
        return {"decision_m1": self.figures(x, 1)["delay"],
                "energy_m7": self.figures(x, 7)["energy"],
                "noise_m7": self.figures(x, 7)["noise"],
                "offset_m7": 3 * self.figures(x, 7)["offset_sigma"]}


# the optimisation

def gate_area(x, reference):
    table = x.devices(reference)
    return sum(entry["w"] * entry["l"] for entry in table.values())


def worst(models, x):
    """Each row's greatest figure over the corners, and the corner where it lies."""
    found = {}
    for name, model in models.items():
        for row, value in model.rows(x).items():
            if row not in found or value > found[row][0]:
                found[row] = (value, name)
    return found


def optimise(models, limits, margins, reference, starting, step=STEP, beyond=(), allowed=()):
    """The next candidate and the rows out of reach: the least mode-7 energy (with a little
    gate area) that meets every row with its margin by the models, each width within a factor
    1 + step of starting; when no candidate so near does, the nearby one that misses the rows
    least. When SLSQP finds no candidate within the whole bounds, a row that the design file
    allows (allowed) and without which the others can be met is out of reach: the candidate
    is then the least figure of that row that meets the others, and the row is named in the
    result. Otherwise Unreachable names the rows."""
    targets = {row: limits[row] * (1 - margins[row]) for row in ROWS if row != "area" and row not in beyond}
    # the optimiser aims a little inside each target, so that snapping to the grid keeps it
    aims = {row: target * (1 - SNAP_ALLOWANCE) for row, target in targets.items()}
    search = Search(models, reference, targets, aims, limits["energy_m7"], gate_area(starting, reference))
    factor = 1 + step
    nearby = [(max(BOUNDS[name][0], getattr(starting, name) / factor),
               min(BOUNDS[name][1], getattr(starting, name) * factor)) for name in VARIABLES]
    lengths = search.neighbours(starting.l_st)
    if beyond:
        found = search.least_row(next(iter(beyond)), nearby, starting, lengths)
        return (found if found is not None else search.least_miss(nearby, starting, lengths)), tuple(beyond)
    found = search.least_energy(nearby, starting, lengths)
    if found is not None:
        return found, ()
    whole = [BOUNDS[name] for name in VARIABLES]
    if search.least_energy(whole, starting, search.lengths) is None:
        # the rows that the others leave room for, and of those the one that the sizing of
        # least miss misses by most
        held = []
        for row in (name for name in targets if name in allowed):
            others = {name: value for name, value in targets.items() if name != row}
            trial = Search(models, reference, others, {name: aims[name] for name in others}, limits["energy_m7"],
                           gate_area(starting, reference))
            if trial.least_energy(whole, starting, search.lengths) is not None:
                held.append(row)
        if not held:
            raise Unreachable(unreachable_rows(models, targets, limits, margins))
        missing = worst(models, search.least_miss(whole, starting, search.lengths))
        row = max(held, key=lambda name: missing[name][0] / targets[name])
        return optimise(models, limits, margins, reference, starting, step, (row,), allowed)
    return search.least_miss(nearby, starting, lengths), ()


class Search:
    def __init__(self, models, reference, targets, aims, energy_limit, area_scale):
        self.models = models
        self.reference = reference
        self.targets = targets
        self.aims = aims
        self.energy_limit = energy_limit
        self.area_scale = area_scale
        self.lengths = sorted(next(iter(models.values())).constants.candidates)

    def neighbours(self, length):
        """The length and the characterised lengths either side of it."""
        index = self.lengths.index(length)
        return self.lengths[max(0, index - 1):index + 2]

    @staticmethod
    def candidate(values, length):
        return Candidate(values[0], length, values[1], values[2], values[3])

    def objective(self, values, length):
        x = self.candidate(values, length)
        energy = sum(model.figures(x, 7)["energy"] for model in self.models.values()) / len(self.models)
        return energy / self.energy_limit + AREA_WEIGHT * gate_area(x, self.reference) / self.area_scale

    def slack(self, values, length, goals):
        x = self.candidate(values, length)
        try:
            rows = [1 - model.rows(x)[row] / goals[row] for model in self.models.values() for row in goals]
            saturated = [model.headroom(x) / HEADROOM - 1 for model in self.models.values()]
            return np.array(rows + saturated)
        except (SizingError, ValueError):
            return np.full(len(self.models) * (len(goals) + 1), -1.0)

    def least_energy(self, bounds, starting, lengths):
        begin = np.clip([getattr(starting, name) for name in VARIABLES], *np.transpose(bounds))
        best = None
        for length in lengths:
            result = optimize.minimize(self.objective, begin, args=(length,), method="SLSQP",
                                       bounds=bounds,
                                       constraints=[{"type": "ineq", "fun": self.slack,
                                                     "args": (length, self.aims)}],
                                       options={"maxiter": 200, "ftol": 1e-9})
            x = on_grid(self.candidate(result.x, length), self.reference)
            values = [getattr(x, name) for name in VARIABLES]
            if min(self.slack(values, length, self.targets)) < 0:
                continue
            score = self.objective(values, length)
            # another length must win clearly, since the model reaches it only through sweeps
            if length != starting.l_st:
                score *= 1 + LENGTH_PREFERENCE
            if best is None or score < best[0]:
                best = (score, x)
        return None if best is None else best[1]

    def least_row(self, row, bounds, starting, lengths):
        """The candidate of the least worst figure of row that meets the other rows with their
        margins, or None where none near starting does."""
        def figure(values, length):
            x = self.candidate(values, length)
            try:
                return max(model.rows(x)[row] for model in self.models.values()) / self.energy_limit_of(row)
            except (SizingError, ValueError):
                return math.inf

        begin = np.clip([getattr(starting, name) for name in VARIABLES], *np.transpose(bounds))
        best = None
        for length in lengths:
            result = optimize.minimize(figure, begin, args=(length,), method="SLSQP", bounds=bounds,
                                       constraints=[{"type": "ineq", "fun": self.slack,
                                                     "args": (length, self.aims)}],
                                       options={"maxiter": 200, "ftol": 1e-9})
            x = on_grid(self.candidate(result.x, length), self.reference)
            values = [getattr(x, name) for name in VARIABLES]
            if min(self.slack(values, length, self.targets)) < 0:
                continue
            score = figure(values, length)
            if length != starting.l_st:
                score *= 1 + LENGTH_PREFERENCE
            if best is None or score < best[0]:
                best = (score, x)
        return None if best is None else best[1]

    def energy_limit_of(self, row):
        # each row's figure in units of its own size, so that SLSQP sees numbers near 1
        return {"noise_m7": 1e-4, "decision_m1": 1e-9, "energy_m7": 1e-12, "offset_m7": 1e-3}[row]

    def least_miss(self, bounds, starting, lengths):
        def miss(values, length):
            shortfall = np.clip(-self.slack(values, length, self.aims), 0, None)
            return float(np.sum(shortfall**2))

        begin = np.clip([getattr(starting, name) for name in VARIABLES], *np.transpose(bounds))
        best = None
        for length in lengths:
            result = optimize.minimize(miss, begin, args=(length,), method="L-BFGS-B", bounds=bounds)
            if best is None or result.fun < best[0]:
                best = (result.fun, self.candidate(result.x, length))
        return on_grid(best[1], self.reference)


def least_figures(models, targets):
    """Each row's least worst figure over the variables and lengths, by the laws."""
    lengths = sorted(next(iter(models.values())).constants.candidates)
    low = np.array([BOUNDS[name][0] for name in VARIABLES])
    high = np.array([BOUNDS[name][1] for name in VARIABLES])
    found = {}
    for row in targets:
        least = math.inf
        for length in lengths:
            def figure(u):
                values = low + np.clip(u, 0, 1) * (high - low)
                x = Candidate(values[0], length, values[1], values[2], values[3])
                try:
                    return max(model.rows(x)[row] for model in models.values())
                except (SizingError, ValueError):
                    return math.inf
            for begin in (np.full(len(VARIABLES), 0.5), np.zeros(len(VARIABLES)), np.ones(len(VARIABLES))):
                result = optimize.minimize(figure, begin, method="L-BFGS-B", bounds=[(0, 1)] * len(VARIABLES))
                least = min(least, float(result.fun))
        found[row] = least
    return found


def unreachable_rows(models, targets, limits, margins):
    """Names each row whose own least figure over the variables misses its target."""
    lengths = sorted(next(iter(models.values())).constants.candidates)
    low = np.array([BOUNDS[name][0] for name in VARIABLES])
    high = np.array([BOUNDS[name][1] for name in VARIABLES])
    missed = []
    for row, target in targets.items():
        least = math.inf
        for length in lengths:
            def figure(u):
                values = low + np.clip(u, 0, 1) * (high - low)
                x = Candidate(values[0], length, values[1], values[2], values[3])
                try:
                    return max(model.rows(x)[row] for model in models.values())
                except (SizingError, ValueError):
                    return math.inf
            for begin in (np.full(len(VARIABLES), 0.5), np.zeros(len(VARIABLES)), np.ones(len(VARIABLES))):
                result = optimize.minimize(figure, begin, method="L-BFGS-B",
                                           bounds=[(0, 1)] * len(VARIABLES))
                least = min(least, float(result.fun))
        if least > target:
            unit, scale = ROWS[row]
            missed.append(f"{row}: no sizing meets {limits[row] / scale:g} {unit} with its "
                          f"{margins[row]:.0%} margin, the least the laws give is "
                          f"{least / scale:.4g} {unit}")
    if not missed:
        missed.append("no sizing meets " + ", ".join(targets) + " at once with their margins")
    return "; ".join(missed)


# the whole sizing

@dataclass
class Round:
    candidate: Candidate
    constants: dict
    fixed: dict
    models: dict
    rows: dict


def drawn_area(sizing):
    from gougeline import layout
    from gougeline.layout import primitives

    try:
        drawn = layout.build("tdc_comparator", sizing)
    except (primitives.LayoutError, kit.GridError) as err:
        raise SizingError(f"the sized comparator can't be drawn: {err}") from None
    top = drawn.top_cell()
    box = top.dbbox()
    return box.width() * box.height()


def fixed_path(sizing, corners, root, jobs, wiring_means, constants):
    """The multiplexers, the detector and the decoder with the drawn wiring on each net,
    their taps rising as the calibrated stage's output does (its 10 % to 90 % rise taken
    as 80 % of a linear ramp)."""
    edges = {name: round(item.output_rise / 0.8 * 1e12) for name, item in constants.items()}
    # the taps' own wiring is in the stage's energy, so the driven taps carry none here
    return fixedpath.characterise(sizing, corners, root, jobs, wiring=wiring_means["fixed_path_f"],
                                  edges=edges)


def round_folder(root, devices):
    """A folder of runs for each set of stage sizes, so that a sizing run again finds every
    round's runs in the cache."""
    tag = hashlib.sha256(json.dumps(devices, sort_keys=True).encode()).hexdigest()[:12]
    return Path(root) / "rounds" / tag


def multiplexer_noise(sizing, corners, root, jobs, wiring_means, constants):
    """σ_t,mux² of every corner by name, at the tap edges and stage delays of constants. The
    multiplexer is not sized, so the rounds take the first round's, and the predictions those
    of the chosen sizes."""
    edges = {name: round(item.output_rise / 0.8 * 1e12) for name, item in constants.items()}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return {corner.name: fixedpath.mux_noise(sizing, corner, pool, Path(root) / corner.name / "mux_noise",
                                                 1 / (2 * constants[corner.name].stage_delay),
                                                 wiring=wiring_means["fixed_path_f"],
                                                 edge_ps=edges[corner.name]).total_s2
                for corner in corners}


def models_at(x, sizing, reference, corners, wiring_means, root, jobs, arbiter, mux=None):
    trial = copy.deepcopy(sizing)
    trial["delay_stage"]["devices"] = x.devices(reference)
    folder = round_folder(root, trial["delay_stage"]["devices"])
    constants = calibration.calibrate(trial, corners, folder, jobs, c_out=wiring_means["tap_f"],
                                      c_a=wiring_means["node_a_f"])
    fixed = fixed_path(sizing, corners, folder, jobs, wiring_means, constants)
    if mux is None:
        mux = multiplexer_noise(sizing, corners, folder, jobs, wiring_means, constants)
    a_vt = pelgrom("nmos") * 1e-6
    models = {corner.name: StageModel(x, constants[corner.name], fixed[corner.name],
                                      wiring_means["tap_f"], a_vt, a_vt, arbiter["w"] * arbiter["l"] * 1e-12,
                                      mux[corner.name])
              for corner in corners}
    return constants, fixed, models, mux


def size(sizing, limits_table, corners, root="build/calibration", jobs=3, wiring_path=WIRING,
         log=print):
    """The sized design: the delay_stage table and the predictions, or Unreachable."""
    kit.load(sizing["kit"])
    wanted = margins(sizing)
    allowed = least_figure_rows(sizing)
    beginning = start(sizing)
    wiring_means = wiring.load(wiring_path)
    arbiter = sizing["phase_detector"]["devices"][ARBITER]

    reference = dict(beginning)
    x = on_grid(Candidate.of(beginning), reference)
    rounds, settled_at, beyond, mux = [], False, (), None
    for number in range(1, ROUNDS + 1):
        log(f"round {number}: {describe(x)}")
        try:
            constants, fixed, models, mux = models_at(x, sizing, reference, corners, wiring_means, root, jobs,
                                                      arbiter, mux)
        except calibration.SaturationError as err:
            # the model's headroom is an estimate, so a step that leaves mst in triode is
            # halved back towards the last calibrated round
            if not rounds:
                raise
            log(f"  {err}; halving the step")
            x = halfway(rounds[-1].candidate, x, reference)
            continue
        rows = worst(models, x)
        rounds.append(Round(x, constants, fixed, models, rows))
        log("  calibrated: " + ", ".join(
            f"{row} {value / ROWS[row][1]:.4g} {ROWS[row][0]} ({corner})" for row, (value, corner) in rows.items()))
        following, reached = optimise(models, limits_table, wanted, reference, x, STEP * SHRINK ** (number - 1),
                                      beyond, allowed)
        if reached and not beyond:
            log(f"  out of reach by the laws: {', '.join(reached)}; the sizing takes its least figure")
        beyond = reached
        if close(following, x) and all(value <= limits_table[row] * (1 - wanted[row])
                                       for row, (value, _) in rows.items() if row not in beyond):
            settled_at = True
            break
        if beyond and stalled(rounds, beyond[0], limits_table, wanted, beyond):
            log(f"  {beyond[0]} has not fallen for {PATIENCE} rounds")
            break
        x = following

    runs = [seconds for item in rounds for constants in item.constants.values()
            for seconds in constants.cpu_seconds.values()]
    runs += [path.cpu_seconds for item in rounds for path in item.fixed.values()]
    log(f"ngspice CPU over {len(rounds)} rounds: {sum(runs):.1f} s in {len(runs)} runs, "
        f"cached runs counted at their first CPU time")

    # a row out of reach takes the least figure of any calibrated round
    chosen = rounds[-1] if settled_at and not beyond else best_round(rounds, limits_table, wanted, beyond)
    # the predictions take the multiplexer's noise at the chosen sizes' own edges
    folder = round_folder(root, chosen.candidate.devices(reference))
    mux = multiplexer_noise(sizing, corners, folder, jobs, wiring_means, chosen.constants)
    models = {name: dataclasses.replace(model, mux_s2=mux[name], memo={}) for name, model in chosen.models.items()}
    chosen = Round(chosen.candidate, chosen.constants, chosen.fixed, models, worst(models, chosen.candidate))
    result = copy.deepcopy(sizing)
    result["delay_stage"]["devices"] = chosen.candidate.devices(reference)
    area = drawn_area(result)
    if area > limits_table["area"] * (1 - wanted["area"]):
        raise Unreachable(f"area: the sized comparator draws {area:.0f} um2, over "
                          f"{limits_table['area'] * (1 - wanted['area']):.0f} um2 with its margin")
    result["predictions"] = predictions(chosen, limits_table, wanted, area, wiring_means, len(rounds), beyond)
    return result


def halfway(first, second, reference):
    middle = Candidate(*((getattr(first, name) + getattr(second, name)) / 2 if name != "l_st"
                         else second.l_st for name in ("w_st", "l_st", "w_cl", "w_n2", "w_p2")))
    return on_grid(middle, reference)


def close(first, second):
    if first.l_st != second.l_st:
        return False
    return all(abs(getattr(first, name) / getattr(second, name) - 1) <= SETTLE for name in VARIABLES)


def stalled(rounds, row, limits_table, wanted, beyond):
    """Whether the last PATIENCE rounds that meet the other rows all lie above the least figure
    of row of the rounds before them."""
    targets = {name: limits_table[name] * (1 - wanted[name]) for name in ROWS
               if name != "area" and name not in beyond}
    figures = [item.rows[row][0] for item in rounds
               if all(item.rows[name][0] <= target for name, target in targets.items())]
    if len(figures) <= PATIENCE:
        return False
    return min(figures[-PATIENCE:]) >= min(figures[:-PATIENCE])


def best_round(rounds, limits_table, wanted, beyond=()):
    """The calibrated round of least mode-7 energy that meets every row with its margin, for
    a sizing that did not settle; with a row out of reach, the round of its least figure that
    meets the others."""
    targets = {row: limits_table[row] * (1 - wanted[row]) for row in ROWS if row != "area" and row not in beyond}

    def meets(item):
        return all(item.rows[row][0] <= target for row, target in targets.items())

    last = rounds[-1]
    passing = [item for item in rounds if meets(item)]
    if not passing:
        missed = [f"{row} {last.rows[row][0] / ROWS[row][1]:.4g} {ROWS[row][0]} at {last.rows[row][1]}"
                  for row, target in targets.items() if last.rows[row][0] > target]
        raise Unreachable(f"the sizing did not settle in {ROUNDS} rounds and no calibrated round meets "
                          f"every row with its margin (last: {', '.join(missed)})")
    key = next(iter(beyond)) if beyond else "energy_m7"
    return min(passing, key=lambda item: item.rows[key][0])


def describe(x):
    return (f"mst {x.w_st:g}/{x.l_st:g} um, mcl {x.w_cl:g} um, mn2 {x.w_n2:g} um, "
            f"mp2 {x.w_p2:g} um")


def significant(value, digits=4):
    if value == 0 or not math.isfinite(value):
        return value
    return float(f"{value:.{digits}g}")


def predictions(chosen, limits_table, wanted, area, wiring_means, rounds, beyond=()):
    x = chosen.candidate
    corners = {}
    for name, model in chosen.models.items():
        constants = model.constants
        fixed_path = chosen.fixed[name]
        a_t = model.stage_gain(x)
        modes = {}
        for mode in MODES:
            figures = model.figures(x, mode)
            reset = mode * constants.reset_delay + fixed_path.t_reset
            modes[str(mode)] = {
                "delay_ns": significant(figures["delay"] * 1e9),
                "energy_pj": significant(figures["energy"] * 1e12),
                "noise_uv": significant(figures["noise"] * 1e6),
                "starving_noise_uv": significant(laws.input_noise(mode, model.stage_noise(x)) * 1e6),
                "offset_sigma_mv": significant(figures["offset_sigma"] * 1e3),
                "gain_ps_per_mv": significant(laws.time_difference(mode, a_t, 1e-3) * 1e12),
                "reset_ns": significant(reset * 1e9),
                "f_max_mhz": significant(laws.max_frequency(figures["delay"], RECEIVER_PULSE, reset) / 1e6),
            }
        point = constants.starving
        amplitude, interval = noisesource.size(model.noise_density(x), model.window(x))
        corners[name] = {
            "constants": {
                "v_th_v": significant(constants.v_th),
                "i_d_ua": significant(point.current * 1e6),
                "gm_over_id_per_v": significant(point.gm_over_current),
                "v_m_v": significant(constants.switching_point),
                "c_l_from_window_ff": significant(model.load(x) * 1e15),
                "t_stage_ns": significant(constants.stage_delay * 1e9),
                "t_w_ns": significant(constants.window * 1e9),
                "t_n_ns": significant(model.noise_window(x) * 1e9),
                "t_reset_stage_ns": significant(constants.reset_delay * 1e9),
                "a_t_ps_per_mv": significant(a_t * 1e12 * 1e-3),
                "e_stage_fj": significant(constants.stage_energy * 1e15),
                "s_v_nv_per_rthz": significant(math.sqrt(constants.noise_density) * 1e9),
                "v_stage_uv": significant(math.sqrt(model.stage_variance(x)) / a_t * 1e6),
                "v_starving_uv": significant(model.stage_noise(x) * 1e6),
                "stage_noise_fs": significant(math.sqrt(model.stage_variance(x)) * 1e15),
                "mux_noise_fs": significant(math.sqrt(model.mux_s2) * 1e15),
                "t_mux_ns": significant(fixed_path.t_mux * 1e9),
                "t_pd_ns": significant(fixed_path.t_pd * 1e9),
                "e_fixed_fj": significant(fixed_path.e_fixed * 1e15),
                "t_reset_fixed_ns": significant(fixed_path.t_reset * 1e9),
                "sigma_stage_mv": significant(laws.stage_offset(model.a_vt, x.w_st * 1e-6, x.l_st * 1e-6)
                                              * 1e3),
                "sigma_t_detector_ps": significant(model.detector_offset() * 1e12),
                "k_a": significant(laws.gain_constant(a_t, model.load(x), model.vdd, point.gm,
                                                      V_COM - constants.v_th)),
            },
            "modes": modes,
            "noise_source": {"na_uv": significant(amplitude * 1e6), "nt_ps": significant(interval * 1e12)},
            "vcom": common_modes(model, x, fixed_path),
        }
    rows = {}
    for row, (value, corner) in chosen.rows.items():
        unit, scale = ROWS[row]
        rows[row] = {"limit": significant(limits_table[row] / scale), "unit": unit,
                     "worst": significant(value / scale), "corner": corner,
                     "margin": significant(1 - value / limits_table[row], 3),
                     "required": wanted[row]}
        if row in beyond:
            rows[row]["out_of_reach"] = True
    rows["area"] = {"limit": significant(limits_table["area"]), "unit": "um2", "worst": significant(area),
                    "corner": "drawn", "margin": significant(1 - area / limits_table["area"], 3),
                    "required": wanted["area"]}
    binding = min((row for row in rows), key=lambda row: rows[row]["margin"] - rows[row]["required"])
    slowest = min(corners[name]["modes"]["7"]["f_max_mhz"] for name in corners)
    return {
        "generator": "gougeline size",
        "rounds": rounds,
        "wiring_ff": {name: significant(wiring_means[name] * 1e15) for name in ("node_a_f", "tap_f", "line_f")},
        "receiver_pulse_ns": RECEIVER_PULSE * 1e9,
        "rows": rows,
        "binding": binding,
        "f_max_mhz": slowest,
        "corners": corners,
    }


# the shortest output pulse the receiving flip-flop needs, for F_max
RECEIVER_PULSE = 1e-9

# the offset_drift bench's input common modes, in V, and its mode. At 0.8 V mst leaves
# saturation before node a reaches V_M at every corner, where the sweep at vdd/2 overstates its
# g_m/I_D, so the drawn comparator's gain there is 18 % to 37 % under the prediction
# (tests/cases/drift).
COMMON_MODES = (0.4, 0.6, 0.8)
DRIFT_MODE = 7


def common_modes(model, x, fixed_path):
    """The drift mode's decision delay and last-tap gain at each input common mode, from the
    calibrated starving device's sweep: its current sets node a's fall, its g_m/I_D the gain."""
    constants = model.constants
    sweep = constants.sweeps[constants.roles["mst"]]
    nominal = sweep.at(V_COM)
    found = {}
    for level in COMMON_MODES:
        point = sweep.at(level)
        stage = laws.stage_delay_at(model.stage_delay(x), model.window(x), nominal.current, point.current)
        a_t = laws.stage_gain_at(model.stage_gain(x), nominal.current, point.current,
                                 nominal.gm_over_current, point.gm_over_current)
        delay = laws.decision_delay(DRIFT_MODE, stage, fixed_path.t_mux, fixed_path.t_pd)
        found[f"{level:g}"] = {
            "mode": DRIFT_MODE,
            "delay_ns": significant(delay * 1e9),
            "gain_ps_per_mv": significant(laws.time_difference(DRIFT_MODE, a_t, 1e-3) * 1e12),
            "i_d_ua": significant(point.current * 1e6),
            "gm_over_id_per_v": significant(point.gm_over_current),
        }
    return found


# the file

def dumps(data, indent=0):
    """JSON with every table of plain values on one line, as the design file is kept."""
    pad = "  " * indent
    if isinstance(data, dict):
        if all(not isinstance(value, (dict, list)) for value in data.values()):
            return json.dumps(data)
        items = [f"{pad}  {json.dumps(key)}: {dumps(value, indent + 1)}" for key, value in data.items()]
        return "{\n" + ",\n".join(items) + f"\n{pad}}}"
    return json.dumps(data)


# the trade about a sizing

TRADE = (("w_cl", (0.5, 1.5, 2.0)), ("w_n2", (0.5, 1.5)), ("w_st", (0.67, 1.5)), ("w_p2", (2.0,)))


def trade_rows(models, x, reference):
    """Each row's worst figure by the laws about x, with one width scaled at a time."""
    header = ("| Change | mst W (um) | mcl W (um) | mn2 W (um) | mp2 W (um) | V_M at ff_hot (V) "
              "| decision_m1 (ns) | energy_m7 (pJ) | noise_m7 (uV) |")
    rows = [header, "|" + "---|" * 9]
    variants = [("sized", x)]
    for variable, factors in TRADE:
        for factor in factors:
            changed = dataclasses.replace(x, **{variable: getattr(x, variable) * factor})
            variants.append((f"{ROLES[variable]} × {factor:g}", on_grid(changed, reference)))
    for label, y in variants:
        found = worst(models, y)
        rows.append(f"| {label} | {y.w_st:g} | {y.w_cl:g} | {y.w_n2:g} | {y.w_p2:g} "
                    f"| {models['ff_hot'].switching_point(y):.3f} | {found['decision_m1'][0] * 1e9:.3f} "
                    f"| {found['energy_m7'][0] * 1e12:.3f} | {found['noise_m7'][0] * 1e6:.1f} |")
    return rows


def trade(sizing, corners, root="build/calibration", jobs=3, wiring_path=WIRING):
    kit.load(sizing["kit"])
    reference = start(sizing)
    wiring_means = wiring.load(wiring_path)
    x = Candidate.of(sizing["delay_stage"]["devices"])
    _, _, models, _ = models_at(x, sizing, reference, corners, wiring_means, root, jobs,
                             sizing["phase_detector"]["devices"][ARBITER])
    return trade_rows(models, x, reference)
