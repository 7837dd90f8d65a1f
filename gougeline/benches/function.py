"""The function bench's sequence of cycles, and the counter that judges its waveforms.

signoff runs the counter with the system python3, so this module uses the standard library only.
"""

import bisect
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from gougeline.benches import clock

TAPS = 7
SIDES = ("p", "n")
VCOM = 0.6
SMALL_MV = 10.0
LARGE_MV = 250.0
EDGE_NS = clock.EDGE_NS

# The outputs fall for a gate delay after the clk gate closes, so the reset window opens
# this long after clk falls.
RESET_SETTLE_NS = 0.5

RECORD = "function.txt"
NAMES = ("clk", "outp", "outn", "linep", "linen",
         *(f"tap{side}{index}" for side in SIDES for index in range(1, TAPS + 1)))
# the inner nets as the deck probes them
PROBES = {name: f"v({name})" if name in ("clk", "outp", "outn") else f"v(xdut.{name})" for name in NAMES}


@dataclass(frozen=True)
class Cycle:
    mode: int
    difference_mv: float  # vinp - vinn

    @property
    def bits(self):
        """set0, set1, set2."""
        return tuple((self.mode >> bit) & 1 for bit in range(3))

    @property
    def vinp(self):
        return VCOM + self.difference_mv / 2000

    @property
    def vinn(self):
        return VCOM - self.difference_mv / 2000

    @property
    def winner(self):
        return "p" if self.difference_mv > 0 else "n"

    @property
    def finishing(self):
        """The lines that must reach the tap of the mode before clk falls. At 250 mV the
        losing line's input is 0.475 V, where a stage took 4.1 ns at ss_cold in the
        schematic-level run of this bench, so its seven stages outlast the high phase."""
        return SIDES if abs(self.difference_mv) <= SMALL_MV else (self.winner,)

    @property
    def label(self):
        return f"mode {self.mode}, {self.difference_mv:+g} mV"


def cycles():
    """Every mode in both signs, mode 1 and 7 again in the other order, power-down, then a
    step across the whole input range between two mode-7 cycles. Each change of mode falls
    in a reset, so each must take effect in the cycle after it."""
    found = []
    for mode in range(1, TAPS + 1):
        found += [Cycle(mode, SMALL_MV), Cycle(mode, -SMALL_MV)]
    found.append(Cycle(0, SMALL_MV))
    for mode in (TAPS, 1):
        found += [Cycle(mode, -SMALL_MV), Cycle(mode, SMALL_MV)]
    found += [Cycle(TAPS, LARGE_MV), Cycle(TAPS, -LARGE_MV)]
    return tuple(found)


class RecordError(Exception):
    pass


def design_schedule(plan, design=None, high=None):
    """The clock of plan from the design file that the deck was written from; high, where
    given, gives the high phase of every cycle from the timing."""
    try:
        timing = clock.timing(design or os.environ.get("GOUGELINE_DESIGN", clock.DESIGN))
        return clock.schedule(plan, timing, high(timing) if high else None)
    except clock.ClockError as err:
        raise RecordError(str(err)) from None


@dataclass(frozen=True)
class Record:
    source: str
    time: list
    vectors: dict


def vector_name(word):
    name = word.lower()
    if name.endswith("#branch"):
        return f"i({name.removesuffix('#branch')})"
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name.removeprefix("xdut.")


def read(path, names=NAMES):
    """Time and the vectors of names from a wrdata file with one time column and a header."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise RecordError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as err:
        raise RecordError(f"{path}: unreadable ({err})") from None
    if not lines:
        raise RecordError(f"{path}: empty")

    header = [vector_name(word) for word in lines[0].split()]
    if not header or header[0] != "time":
        raise RecordError(f"{path}: the header does not start with time: {lines[0].strip()!r}")
    missing = [PROBES.get(name, name) for name in names if name not in header]
    if missing:
        raise RecordError(f"{path}: the header lacks {', '.join(missing)}")
    columns = [[] for _ in header]
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(header):
            raise RecordError(f"{path}, line {number}: {len(words)} values under {len(header)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RecordError(f"{path}, line {number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}, line {number}: NaN or infinite value in {line.strip()!r}")
        for column, value in zip(columns, values):
            column.append(value)

    time = columns[0]
    if len(time) < 2:
        raise RecordError(f"{path}: fewer than two time points")
    for index in range(1, len(time)):
        if not time[index] > time[index - 1]:
            raise RecordError(f"{path}: time does not increase at line {index + 2} "
                              f"({time[index - 1]:.6g} s, then {time[index]:.6g} s)")
    return Record(str(path), time, {name: columns[header.index(name)] for name in names})


def crossings(time, values, level, rising):
    """Times at which values pass level, by linear interpolation."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if (before <= level < after) if rising else (before > level >= after):
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def first_above(record, name, level, start, stop):
    """First time in [start, stop] at which a vector stands above level; start itself if it
    is already there, None if it never is."""
    time, values = record.time, record.vectors[name]
    for index in range(bisect.bisect_left(time, start), bisect.bisect_right(time, stop)):
        if values[index] > level:
            if index == 0 or values[index - 1] > level:
                return start
            before = values[index - 1]
            share = (level - before) / (values[index] - before)
            return max(start, time[index - 1] + share * (time[index] - time[index - 1]))
    return None


@dataclass(frozen=True)
class Window:
    rise_s: float   # clk through vdd/2, opening the high phase
    fall_s: float
    end_s: float    # the next rise, or the record's end


def windows(record, level, plan, schedule):
    """The clk phases of each cycle of plan, from clk's crossings of level, held to the
    schedule that the deck was written with."""
    time, clk = record.time, record.vectors["clk"]
    rises = crossings(time, clk, level, True)
    falls = crossings(time, clk, level, False)
    if len(rises) != len(plan) or len(falls) != len(plan):
        raise RecordError(f"{record.source}: clk rises {len(rises)} times and falls {len(falls)} times, "
                          f"the sequence has {len(plan)} cycles")
    if time[-1] < schedule.stop_ns * 1e-9 * (1 - 1e-9):
        raise RecordError(f"{record.source}: ends at {time[-1] * 1e9:.6g} ns, "
                          f"the sequence needs {schedule.stop_ns:.6g} ns")
    found = []
    for index, (rise, fall) in enumerate(zip(rises, falls)):
        expected = (schedule.rise_ns(index) + EDGE_NS / 2) * 1e-9
        end = rises[index + 1] if index + 1 < len(plan) else time[-1]
        if abs(rise - expected) > EDGE_NS * 1e-9 or not rise < fall < end:
            raise RecordError(f"{record.source}: clk rises at {rise * 1e9:.6g} ns in cycle {index + 1}, "
                              f"the sequence at {expected * 1e9:.6g} ns")
        found.append(Window(rise, fall, end))
    return found


def cycle_faults(record, level, cycle, window):
    """What went wrong in one cycle while clk was high."""
    def risen(name):
        return first_above(record, name, level, window.rise_s, window.fall_s)

    faults = []
    if cycle.mode == 0:
        for name in NAMES[1:]:
            if risen(name) is not None:
                faults.append(f"{name} rose in power-down")
        return faults

    expected = f"out{cycle.winner}"
    other = "outn" if cycle.winner == "p" else "outp"
    outputs = {expected: risen(expected), other: risen(other)}
    if outputs[expected] is None:
        faults.append(f"{expected} did not rise")
    if outputs[other] is not None:
        faults.append(f"{other} rose")
    lines = [time for time in (risen("linep"), risen("linen")) if time is not None]
    for name, time in outputs.items():
        if time is not None and (not lines or time < min(lines)):
            faults.append(f"{name} rose before either line")
    for side in SIDES:
        if side in cycle.finishing and risen(f"tap{side}{cycle.mode}") is None:
            faults.append(f"tap{side}{cycle.mode} did not rise")
        if cycle.mode < TAPS and risen(f"tap{side}{cycle.mode + 1}") is not None:
            faults.append(f"tap{side}{cycle.mode + 1} rose")
    return faults


def reset_faults(record, level, window):
    """Outputs above level at any stored point of the low phase after a cycle."""
    start = window.fall_s + RESET_SETTLE_NS * 1e-9
    points = range(bisect.bisect_left(record.time, start), bisect.bisect_right(record.time, window.end_s))
    faults = []
    for name in ("outp", "outn"):
        values = record.vectors[name]
        for index in points:
            if values[index] > level:
                at = record.time[index]
                faults.append(f"{name} at {values[index]:.3f} V {(at - window.fall_s) * 1e9:.3f} ns after clk fell")
                break
    return faults


def reset_s(record, level, window):
    """How long after clk falls the last of the lines and taps falls below level for good,
    or None if one is still above it when clk rises again."""
    start = bisect.bisect_left(record.time, window.fall_s)
    stop = bisect.bisect_right(record.time, window.end_s)
    last = window.fall_s
    for name in NAMES[3:]:
        values = record.vectors[name]
        if stop > start and values[stop - 1] > level:
            return None
        for index in range(stop - 1, start - 1, -1):
            if values[index] > level:
                after = crossings(record.time[index:index + 2], values[index:index + 2], level, False)
                last = max(last, after[0] if after else record.time[index])
                break
    return last - window.fall_s


@dataclass(frozen=True)
class Count:
    function_errors: int
    outputs_in_reset: int
    lines: tuple   # one per faulty cycle
    slowest_decision_s: float
    slowest_reset_s: float


def count(record, vdd, plan, schedule):
    level = vdd / 2
    function_errors = outputs_in_reset = 0
    lines = []
    decisions, resets = [], []
    for index, (cycle, window) in enumerate(zip(plan, windows(record, level, plan, schedule))):
        faults = cycle_faults(record, level, cycle, window)
        in_reset = reset_faults(record, level, window)
        if cycle.mode:
            decided = first_above(record, f"out{cycle.winner}", level, window.rise_s, window.fall_s)
            if decided is not None:
                decisions.append(decided - window.rise_s)
        reset = reset_s(record, level, window)
        if reset is None:
            faults.append("a line or tap is still high as clk rises again")
        else:
            resets.append(reset)
        function_errors += bool(faults)
        outputs_in_reset += bool(in_reset)
        if faults or in_reset:
            words = faults + [f"in reset {text}" for text in in_reset]
            lines.append(f"cycle {index + 1} at {window.rise_s * 1e9:.2f} ns ({cycle.label}): {'; '.join(words)}")
    # a sequence without one decision prints nan, and its missing decisions count as errors
    return Count(function_errors, outputs_in_reset, tuple(lines),
                 max(decisions, default=math.nan), max(resets, default=math.nan))


def supply():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise RecordError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise RecordError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not (math.isfinite(vdd) and vdd > 0):
        raise RecordError(f"SIGNOFF_VDD is not a positive supply: {text!r}")
    return vdd


def record_path(argv, record):
    """The record named on the command line, or the one in SIGNOFF_DIR."""
    if argv:
        return Path(argv[0])
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / record
    raise RecordError(f"SIGNOFF_DIR is not set and no {record} was named")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        path = record_path(argv, RECORD)
        plan = cycles()
        result = count(read(path), supply(), plan, design_schedule(plan))
    except RecordError as err:
        print(f"gougeline.benches.function: {err}", file=sys.stderr)
        return 1
    print(f"function_errors = {result.function_errors}")
    print(f"outputs_in_reset = {result.outputs_in_reset}")
    print(f"slowest_decision_ns = {result.slowest_decision_s * 1e9:.4g}")
    print(f"slowest_reset_ns = {result.slowest_reset_s * 1e9:.4g}")
    for line in result.lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
