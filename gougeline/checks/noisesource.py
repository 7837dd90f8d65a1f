"""The trnoise source of the noise bench against its sizing: the design file's source at every
corner against its own constants, and the Welch density of one simulated source at one corner."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import signal

from gougeline import spice
from gougeline.benches import clock
from gougeline.engine import calibration, noisesource

DESIGN = "design/comparator.json"
LIMITS = "signoff/comparator.limits.toml"
OUT = "build/checks/noisesource"
DECK = "source.sp"
RECORD = "source.raw"
PROBE = "v(a)"

# the design file keeps four significant digits, so each value may be off its exact figure by
# half a unit in the fourth digit, 0.05 % at most (at a mantissa of 1.000). 2 · NA² · NT against
# (√S_v)² compounds five such roundings, NT against T_w/10 two.
DIGITS = 4
ROUNDING = 0.5 * 10.0 ** (1 - DIGITS)
DENSITY_TOLERANCE = (1 + ROUNDING) ** 3 / (1 - ROUNDING) ** 2 - 1
INTERVAL_TOLERANCE = (1 + ROUNDING) / (1 - ROUNDING) - 1

# the judged band and its limits
BAND = 0.1
SHAPE_LIMIT = 0.10
PLATEAU_LIMIT = 0.05

# trnoise draws anew in every run. 150 000 intervals with 6 bins below 0.1/NT give a standard
# error of 1.5 % per bin and 0.83 % on the plateau, so a correct source misses a limit with a
# probability under 1e-8. The print step of NT/4 also bounds ngspice's step.
INTERVALS = 150_000
STEPS_PER_INTERVAL = 4
WINDOW = "hann"

# samples taken at a few fixed phases of each interval see a density that rises above sinc⁴,
# by 0.4 % at 0.1/NT for four phases, so the record is resampled at sixteen (0.03 %)
SAMPLES_PER_INTERVAL = 16
SEGMENT = 1024


class NoiseSourceError(Exception):
    pass


@dataclass(frozen=True)
class Source:
    corner: str
    amplitude: float  # NA in V
    interval: float   # NT in s
    density: float    # S_v in V²/Hz
    window: float     # T_w in s

    @property
    def level(self):
        return 2 * self.amplitude ** 2 * self.interval


@dataclass(frozen=True)
class Sizing:
    corner: str
    density_error: float
    interval_error: float

    @property
    def passed(self):
        return abs(self.density_error) <= DENSITY_TOLERANCE and abs(self.interval_error) <= INTERVAL_TOLERANCE


@dataclass(frozen=True)
class Spectrum:
    frequency: np.ndarray
    density: np.ndarray
    segments: int


@dataclass(frozen=True)
class Verdict:
    bins: int
    worst_error: float
    worst_frequency: float
    plateau: float
    plateau_error: float

    @property
    def shape_passed(self):
        return abs(self.worst_error) <= SHAPE_LIMIT

    @property
    def plateau_passed(self):
        return abs(self.plateau_error) <= PLATEAU_LIMIT

    @property
    def passed(self):
        return self.shape_passed and self.plateau_passed


# design file

def design_data(path):
    try:
        return clock.design_data(path)
    except clock.ClockError as err:
        raise NoiseSourceError(str(err)) from None


def source(data, corner, path=DESIGN):
    """The sized source of one corner and the constants it was sized from."""
    try:
        entry = data["predictions"]["corners"][corner]
    except (KeyError, TypeError):
        raise NoiseSourceError(f"{path}: no corner {corner} under predictions.corners") from None
    keys = {"na_uv": ("noise_source", "na_uv"), "nt_ps": ("noise_source", "nt_ps"),
            "s_v_nv_per_rthz": ("constants", "s_v_nv_per_rthz"), "t_w_ns": ("constants", "t_w_ns")}
    values = {}
    for name, (group, key) in keys.items():
        where = f"predictions.corners.{corner}.{group}.{key}"
        try:
            value = entry[group][key]
        except (KeyError, TypeError):
            raise NoiseSourceError(f"{path}: no {where}") from None
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise NoiseSourceError(f"{path}: {where} is not a number: {value!r}")
        if not (math.isfinite(value) and value > 0):
            raise NoiseSourceError(f"{path}: {where} is not positive: {value!r}")
        values[name] = float(value)
    return Source(corner, values["na_uv"] * 1e-6, values["nt_ps"] * 1e-12,
                  (values["s_v_nv_per_rthz"] * 1e-9) ** 2, values["t_w_ns"] * 1e-9)


def sizing(source):
    """2 · NA² · NT against S_v and NT against T_w/10, as relative errors."""
    return Sizing(source.corner, source.level / source.density - 1,
                  source.interval / (noisesource.INTERVAL_SHARE * source.window) - 1)


# judging

def spectrum(time, values, interval):
    """Single-sided Welch density of a record, resampled onto a grid of NT/SAMPLES_PER_INTERVAL."""
    step = interval / SAMPLES_PER_INTERVAL
    count = int(math.floor(time[-1] / step * (1 + 1e-9))) + 1
    if count < 2 * SEGMENT:
        raise NoiseSourceError(f"the record holds {count} samples, fewer than two segments of {SEGMENT}")
    grid = np.arange(count) * step
    uniform = np.interp(grid, time, values)
    # the segment mean is left in: removing it takes a sixth off the lowest bin under a Hann window
    frequency, density = signal.welch(uniform, fs=1 / step, window=WINDOW, nperseg=SEGMENT,
                                      noverlap=SEGMENT // 2, detrend=False, scaling="density")
    segments = (count - SEGMENT) // (SEGMENT - SEGMENT // 2) + 1
    return Spectrum(frequency, density, segments)


def band(frequency, interval):
    return (frequency > 0) & (frequency <= BAND / interval * (1 + 1e-9))


def judge(frequency, density, amplitude, interval, s_v):
    """Every bin of the band against 2 · NA² · NT · sinc⁴(f · NT), and the plateau against S_v.
    The plateau is the mean of the bins over their sinc⁴ shape, so it estimates 2 · NA² · NT
    without the shape's fall of up to 6 % at the band's edge."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1:
        raise NoiseSourceError("the spectrum's frequencies and densities differ in shape")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseSourceError("the spectrum holds NaN or infinite values")
    chosen = band(frequency, interval)
    if not chosen.any():
        raise NoiseSourceError(f"no Welch bin lies between 0 and {BAND / interval / 1e9:.4g} GHz")
    expected = np.array([noisesource.density(amplitude, interval, f) for f in frequency[chosen]])
    ratio = density[chosen] / expected
    worst = int(np.argmax(np.abs(ratio - 1)))
    level = np.mean(ratio) * 2 * amplitude ** 2 * interval
    return Verdict(int(chosen.sum()), float(ratio[worst] - 1), float(frequency[chosen][worst]),
                   float(level), float(level / s_v - 1))


def standard_errors(bins, segments):
    """Relative standard errors of one bin (the largest in the band) and of the mean of the
    band's bins, for a density that is smooth across a bin, under the Hann window with
    half-overlapping segments."""
    window = signal.get_window(WINDOW, SEGMENT)
    hop = SEGMENT - SEGMENT // 2
    power = np.sum(window ** 2)
    index = np.arange(1, bins + 1)
    difference = index[:, None] - index[None, :]
    total = index[:, None] + index[None, :]
    covariance = np.zeros((bins, bins))
    reach = -(-SEGMENT // hop) - 1
    for lag in range(-reach, reach + 1):
        shift = lag * hop
        overlap = np.zeros(SEGMENT)
        if shift >= 0:
            overlap[:SEGMENT - shift] = window[:SEGMENT - shift] * window[shift:]
        else:
            overlap[-shift:] = window[-shift:] * window[:SEGMENT + shift]
        transform = np.fft.fft(overlap) / power
        pairs = (segments - abs(lag)) / segments ** 2
        covariance += pairs * (np.abs(transform[difference % SEGMENT]) ** 2
                               + np.abs(transform[total % SEGMENT]) ** 2)
    return math.sqrt(np.max(np.diag(covariance))), math.sqrt(np.sum(covariance)) / bins


# simulation

def deck(amplitude, interval):
    step = interval / STEPS_PER_INTERVAL
    stop = interval * INTERVALS
    return "\n".join([
        f"* trnoise source alone into 1 kOhm, NA {amplitude * 1e6:.6g} uV, NT {interval * 1e12:.6g} ps",
        f"v1 a 0 dc 0 trnoise({amplitude:.10g} {interval:.10g} 0 0)",
        "r1 a 0 1k",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"tran {step:.10g} {stop:.10g}",
        f"write {RECORD} {PROBE}",
        "quit",
        ".endc",
        ".end",
        ""])


def read_record(path, interval):
    """Time and voltage of a record that covers the whole run in steps no longer than NT/4."""
    try:
        plots = calibration.read_raw(path)
        if len(plots) != 1:
            raise NoiseSourceError(f"{path}: {len(plots)} plots, expected one")
        time = calibration.vector(plots[0], "time", path)
        values = calibration.vector(plots[0], PROBE, path)
    except spice.SimulationError as err:
        raise NoiseSourceError(str(err)) from None
    if len(time) < 2 or len(values) != len(time):
        raise NoiseSourceError(f"{path}: {len(time)} time points and {len(values)} values")
    steps = np.diff(time)
    if time[0] != 0 or not np.all(steps > 0):
        raise NoiseSourceError(f"{path}: time does not rise from 0")
    stop = interval * INTERVALS
    if time[-1] < stop * (1 - 1e-9):
        raise NoiseSourceError(f"{path}: the record ends at {time[-1]:.6g} s, short of {stop:.6g} s")
    # ngspice's step never exceeds the print step, so the resampling loses none of the waveform
    largest = interval / STEPS_PER_INTERVAL * (1 + 1e-6)
    if steps.max() > largest:
        raise NoiseSourceError(f"{path}: a step of {steps.max():.6g} s is longer than {largest:.6g} s")
    return time, values


def simulate(source, folder):
    """The record of the sized source and ngspice's CPU seconds."""
    folder = Path(folder)
    (folder / RECORD).unlink(missing_ok=True)
    _, cpu = spice.run_timed(deck(source.amplitude, source.interval), folder, DECK)
    time, values = read_record(folder / RECORD, source.interval)
    return time, values, cpu


# report

def number(value, digits=4):
    return "nan" if not math.isfinite(value) else f"{value:.{digits}g}"


def sizing_lines(result):
    name = result.corner
    return [f"{name}_density_error_pct = {result.density_error * 100:.4f}",
            f"{name}_interval_error_pct = {result.interval_error * 100:.4f}"]


def verdict_lines(verdict, found, cpu):
    bin_error, plateau_error = standard_errors(verdict.bins, found.segments)
    return [f"intervals = {INTERVALS}",
            f"segments = {found.segments}",
            f"bins = {verdict.bins}",
            f"worst_bin_error_pct = {number(verdict.worst_error * 100, 3)}",
            f"worst_bin_ghz = {number(verdict.worst_frequency / 1e9)}",
            f"plateau_v2_per_hz = {number(verdict.plateau)}",
            f"plateau_error_pct = {number(verdict.plateau_error * 100, 3)}",
            f"bin_se_pct = {number(bin_error * 100, 3)}",
            f"plateau_se_pct = {number(plateau_error * 100, 3)}",
            f"noisesource_cpu_s = {cpu:.2f}"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gougeline.checks.noisesource")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--design", default=DESIGN)
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--out", default=OUT)
    options = parser.parse_args(argv)

    failures = []
    try:
        names = [corner.name for corner in spice.corners(options.limits)]
        if options.corner not in names:
            raise NoiseSourceError(f"{options.limits} has no corner {options.corner}")
        data = design_data(options.design)
        sources = {name: source(data, name, options.design) for name in names}

        print(f"density_tolerance_pct = {DENSITY_TOLERANCE * 100:.4f}")
        print(f"interval_tolerance_pct = {INTERVAL_TOLERANCE * 100:.4f}")
        for name in names:
            result = sizing(sources[name])
            print("\n".join(sizing_lines(result)))
            if not result.passed:
                failures.append(f"{name}: the source is off its constants by {result.density_error:+.3%} "
                                f"in density and {result.interval_error:+.3%} in NT")

        chosen = sources[options.corner]
        time, values, cpu = simulate(chosen, Path(options.out) / options.corner)
        found = spectrum(time, values, chosen.interval)
        verdict = judge(found.frequency, found.density, chosen.amplitude, chosen.interval, chosen.density)
    except (NoiseSourceError, spice.SimulationError) as err:
        print(f"noisesource: {err}", file=sys.stderr)
        return 1

    print(f"corner = {options.corner}")
    print("\n".join(verdict_lines(verdict, found, cpu)))
    if not verdict.shape_passed:
        failures.append(f"{options.corner}: a bin is {verdict.worst_error:+.2%} off the sinc⁴ shape at "
                        f"{verdict.worst_frequency / 1e9:.4g} GHz, beyond {SHAPE_LIMIT:.0%}")
    if not verdict.plateau_passed:
        failures.append(f"{options.corner}: the plateau is {verdict.plateau_error:+.2%} off S_v, "
                        f"beyond {PLATEAU_LIMIT:.0%}")
    for failure in failures:
        print(f"noisesource: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
