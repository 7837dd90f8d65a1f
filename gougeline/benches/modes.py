"""The modes bench's cycles, and each mode's delay and energy against the sizing's predictions.

signoff runs it with the system python3, so this module uses the standard library only.
"""

import math
import os
import sys
from pathlib import Path

from gougeline.benches import clock, decision, function

TAPS = function.TAPS
SMALL_MV = function.SMALL_MV
PLAN = tuple(function.Cycle(mode, sign * SMALL_MV) for mode in range(1, TAPS + 1) for sign in (1, -1))

RECORD = "modes.txt"
SUPPLY = "i(vdd)"
NAMES = decision.NAMES + (SUPPLY,)
DESIGN = "design/comparator.json"


class InputError(function.RecordError):
    pass


def predictions(path, corner):
    """Predicted delay in s and energy in J of each mode at the corner."""
    path = Path(path)
    try:
        data = clock.design_data(path)
    except clock.ClockError as err:
        raise InputError(str(err)) from None
    try:
        modes = data["predictions"]["corners"][corner]["modes"]
    except (KeyError, TypeError):
        raise InputError(f"{path}: no predictions for corner {corner!r}") from None
    found = {}
    for mode in range(1, TAPS + 1):
        entry = modes.get(str(mode)) if isinstance(modes, dict) else None
        try:
            delay, energy = float(entry["delay_ns"]) * 1e-9, float(entry["energy_pj"]) * 1e-12
        except (KeyError, TypeError, ValueError):
            raise InputError(f"{path}: no delay and energy of mode {mode} at {corner}") from None
        if not (math.isfinite(delay) and delay > 0 and math.isfinite(energy) and energy > 0):
            raise InputError(f"{path}: mode {mode} at {corner} has no positive delay and energy")
        found[mode] = (delay, energy)
    return found


def charge(record, start, stop):
    """Charge drawn from vdd between two times, by the trapezoid rule over stored points."""
    time, current = record.time, record.vectors[SUPPLY]
    total = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        slope = (current[index] - current[index - 1]) / (time[index] - time[index - 1])
        at_left = current[index - 1] + slope * (left - time[index - 1])
        at_right = current[index - 1] + slope * (right - time[index - 1])
        total += (at_left + at_right) / 2 * (right - left)
    # ngspice's source current flows into its positive node
    return -total


def design_schedule(design=None):
    return function.design_schedule(PLAN, design)


def cycles(record, vdd, schedule, plan=PLAN):
    """(cycle, delay in s or nan, energy in J or nan, faults) of every cycle. A cycle's energy
    runs from its clk edge to the change of set and the inputs after it, so the decoder's
    switching is left out."""
    level = vdd / 2
    found = []
    for index, (cycle, window) in enumerate(zip(plan, function.windows(record, level, plan, schedule))):
        wrong = decision.faults(record, level, cycle, window)
        decided = function.first_above(record, f"out{cycle.winner}", level, window.rise_s, window.fall_s)
        stop = schedule.closing_ns(index) * 1e-9
        energy = vdd * charge(record, window.rise_s - function.EDGE_NS * 1e-9, stop)
        if wrong:
            found.append((cycle, math.nan, math.nan, tuple(wrong)))
        else:
            found.append((cycle, decided - window.rise_s, energy, ()))
    return found


def per_mode(found):
    """Each mode's delay and energy, the mean of its two cycles; nan if either is nan."""
    modes = {}
    for cycle, delay, energy, _ in found:
        modes.setdefault(cycle.mode, []).append((delay, energy))
    return {mode: (sum(item[0] for item in pair) / len(pair), sum(item[1] for item in pair) / len(pair))
            for mode, pair in sorted(modes.items())}


def error_pct(measured, predicted):
    return (measured - predicted) / predicted * 100


def lines(found, predicted):
    """The figures, each mode's under the same name and in mode order."""
    modes = per_mode(found)
    out = []
    for mode, (delay, energy) in modes.items():
        out.append(f"delay_ns = {delay * 1e9:.4g}")
        out.append(f"energy_pj = {energy * 1e12:.4g}")
    out.append(f"energy_m7_pj = {modes[TAPS][1] * 1e12:.4g}")
    for mode, (delay, energy) in modes.items():
        out.append(f"delay_error_pct = {error_pct(delay, predicted[mode][0]):.4g}")
    for mode, (delay, energy) in modes.items():
        out.append(f"energy_error_pct = {error_pct(energy, predicted[mode][1]):.4g}")
    for cycle, _, _, wrong in found:
        if wrong:
            out.append(f"{cycle.label}: {'; '.join(wrong)}")
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        path = function.record_path(argv, RECORD)
        corner = os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise InputError("SIGNOFF_CORNER is not set")
        design = os.environ.get("GOUGELINE_DESIGN", DESIGN)
        predicted = predictions(design, corner)
        found = cycles(function.read(path, NAMES), function.supply(), design_schedule(design))
    except function.RecordError as err:
        print(f"gougeline.benches.modes: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines(found, predicted)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
