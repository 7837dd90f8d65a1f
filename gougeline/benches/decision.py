"""The decision bench's cycles, and the decision times that it prints.

signoff runs it with the system python3, so this module uses the standard library only.
"""

import math
import sys

from gougeline.benches import clock, function

MODE = 1
DIFFERENCE_MV = 1.0
PLAN = (function.Cycle(MODE, DIFFERENCE_MV), function.Cycle(MODE, -DIFFERENCE_MV))

RECORD = "decision.txt"
NAMES = ("clk", "outp", "outn", "linep", "linen")


def high_ns(timing):
    """1.3 times the row's limit, so that a decision which misses the row is measured rather
    than cut off, and never under the clock's rule for mode 1."""
    return max(clock.up(clock.MARGIN * timing.limit_ns), clock.up(clock.least_high_ns(timing, MODE)))


def design_schedule(design=None):
    return function.design_schedule(PLAN, design, high_ns)


def faults(record, level, cycle, window):
    """What keeps one cycle from being a decision: a missing or wrong output, an output
    before either line, or an output standing above level while clk is low after it."""
    def risen(name):
        return function.first_above(record, name, level, window.rise_s, window.fall_s)

    expected = f"out{cycle.winner}"
    other = "outn" if cycle.winner == "p" else "outp"
    found = []
    decided, wrong = risen(expected), risen(other)
    if decided is None:
        found.append(f"{expected} did not rise")
    if wrong is not None:
        found.append(f"{other} rose")
    lines = [time for time in (risen("linep"), risen("linen")) if time is not None]
    for name, time in ((expected, decided), (other, wrong)):
        if time is not None and (not lines or time < min(lines)):
            found.append(f"{name} rose before either line")
    found += [f"in reset {text}" for text in function.reset_faults(record, level, window)]
    return found


def decisions(record, vdd, schedule, plan=PLAN):
    """(cycle, time from clk to the correct output in s or nan, faults) of every cycle."""
    level = vdd / 2
    found = []
    for cycle, window in zip(plan, function.windows(record, level, plan, schedule)):
        wrong = faults(record, level, cycle, window)
        decided = function.first_above(record, f"out{cycle.winner}", level, window.rise_s, window.fall_s)
        found.append((cycle, math.nan if wrong else decided - window.rise_s, tuple(wrong)))
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        path = function.record_path(argv, RECORD)
        found = decisions(function.read(path, NAMES), function.supply(), design_schedule())
    except function.RecordError as err:
        print(f"gougeline.benches.decision: {err}", file=sys.stderr)
        return 1
    for cycle, seconds, wrong in found:
        print(f"tdec_ns = {seconds * 1e9:.4g}")
    for cycle, seconds, wrong in found:
        if wrong:
            print(f"{cycle.label}: {'; '.join(wrong)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
