"""Vectors of an ngspice raw file and the levels, edges and delays read from them."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead
from spicelib.raw.raw_classes import SpiceReadException

from gougeline.spice import SimulationError

EDGES = ("rise", "fall")


class WaveformError(SimulationError):
    pass


@dataclass(frozen=True)
class Record:
    source: str
    time: np.ndarray
    vectors: dict

    def __post_init__(self):
        if len(self.time) < 2:
            raise WaveformError(f"{self.source}: fewer than two time points")
        if not np.all(np.isfinite(self.time)):
            raise WaveformError(f"{self.source}: time holds NaN or infinite values")
        if not np.all(np.diff(self.time) > 0):
            step = int(np.argmin(np.diff(self.time)))
            raise WaveformError(f"{self.source}: time does not increase at point {step + 1} "
                                f"({self.time[step]:.6g} s, then {self.time[step + 1]:.6g} s)")
        for name, values in self.vectors.items():
            if len(values) != len(self.time):
                raise WaveformError(f"{self.source}: {name} holds {len(values)} points, "
                                    f"time holds {len(self.time)}")
            if not np.all(np.isfinite(values)):
                raise WaveformError(f"{self.source}: {name} holds NaN or infinite values")

    def __getitem__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise WaveformError(f"{self.source}: no vector {name} "
                                f"(holds {', '.join(sorted(self.vectors))})") from None


def read(path, names):
    """Time and the named vectors of a transient raw file, named as ngspice writes them (v(out))."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such raw file")
    try:
        raw = RawRead(path, verbose=False)
        held = {name.lower(): name for name in raw.get_trace_names()}
        if "time" not in held:
            raise WaveformError(f"{path}: no time axis (empty, cut short or not from a transient)")
        missing = [name for name in names if name.lower() not in held]
        if missing:
            raise WaveformError(f"{path}: no vector {', '.join(missing)} "
                                f"(holds {', '.join(held.values())})")
        time = np.asarray(raw.get_trace(held["time"]).get_wave(), dtype=float)
        vectors = {name.lower(): np.asarray(raw.get_trace(held[name.lower()]).get_wave(), dtype=float)
                   for name in names}
    except WaveformError:
        raise
    except (SpiceReadException, ValueError, IndexError, KeyError, UnicodeDecodeError) as err:
        raise WaveformError(f"{path}: unreadable raw file ({err})") from None
    return Record(str(path), time, vectors)


def level(record, name, at):
    """Value of a vector at a time, interpolated linearly between points."""
    if not record.time[0] <= at <= record.time[-1]:
        raise WaveformError(f"{record.source}: {at:.6g} s lies outside the record "
                            f"({record.time[0]:.6g} s to {record.time[-1]:.6g} s)")
    return float(np.interp(at, record.time, record[name]))


def crossings(record, name, threshold, edge):
    """Times at which a vector passes threshold on rising or falling edges, in order."""
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, got {edge!r}")
    values = record[name] - threshold
    if edge == "fall":
        values = -values

    # a point exactly on the threshold ends the edge that reached it
    found = np.flatnonzero((values[:-1] < 0) & (values[1:] >= 0))
    times = []
    for index in found:
        before, after = values[index], values[index + 1]
        start, stop = record.time[index], record.time[index + 1]
        times.append(float(start + (stop - start) * (-before) / (after - before)))
    return times


def first_crossing(record, name, threshold, edge, after):
    """The first crossing at or after a time; none fails."""
    for time in crossings(record, name, threshold, edge):
        if time >= after:
            return time
    raise WaveformError(f"{record.source}: {name} does not {edge} through {threshold:.4g} V "
                        f"after {after:.6g} s")


def delay(record, trigger, target, threshold, trigger_edge, target_edge, after):
    """From trigger's first edge after a time to target's first edge after that one."""
    start = first_crossing(record, trigger, threshold, trigger_edge, after)
    return first_crossing(record, target, threshold, target_edge, start) - start


def _window(record, name, start, stop, what):
    if not start < stop:
        raise ValueError(f"{what} window [{start}, {stop}] is empty")
    inside = record[name][(record.time > start) & (record.time < stop)]
    return [level(record, name, start), level(record, name, stop)] + list(inside)


def peak(record, name, start, stop):
    """Greatest value of a vector between two times, the ends interpolated."""
    return float(max(_window(record, name, start, stop, "peak")))


def trough(record, name, start, stop):
    """Lowest value of a vector between two times, the ends interpolated."""
    return float(min(_window(record, name, start, stop, "trough")))


def near_rail(value, rail, vdd, fraction):
    """Whether a level lies within fraction of vdd of its rail (0 or vdd)."""
    return rail_error(value, rail, vdd) <= fraction


def rail_error(value, rail, vdd):
    """Distance from the rail as a fraction of vdd."""
    if vdd <= 0:
        raise ValueError(f"vdd must be positive, got {vdd}")
    if not math.isfinite(value):
        return math.inf
    return abs(value - rail) / vdd


def worst(delays):
    """The greatest of a set of delays."""
    values = list(delays)
    if not values:
        raise ValueError("worst of no delays")
    if any(not math.isfinite(value) for value in values):
        raise ValueError(f"delays must be finite (got {values})")
    return max(values)
