"""The benches' clock, written from the sizing's predicted decision delays and resets.

signoff runs the post scripts with the system python3, so this module uses the standard library only.
"""

import json
import math
from dataclasses import dataclass
from pathlib import Path

MODES = 7
MARGIN = 1.3
EDGE_NS = 0.1
GRID_NS = 0.01
DESIGN = "design/comparator.json"

# The decoder's slowest output on the extracted tdc_comparator at ss_cold: the last ctl, sel
# or selb piece enters 10 % of vdd around its final level 4.032 ns after set starts to change
# (a piece of sel1, mode 7 to 0), in tests/cases/steps/decoder.json. clk waits this, rounded up to the grid,
# without the 1.3 of the delays and resets, since the 10 % band is itself the margin: the
# pieces cross vdd/2 well before it, and the sel and selb lines are needed only when the
# taps arrive, a stage delay or more after clk rises.
DECODER_SETTLE_NS = 4.05
# The inputs, which reach the starving gates through wiring alone, settle within 1 mV
# 0.103 ns after they start their 0.1 ns edge, on the function bench's 500 mV step at
# ss_cold (tests/cases/steps/inputs.json); clk waits 0.2 ns.
INPUT_SETTLE_NS = 0.2


class ClockError(Exception):
    pass


@dataclass(frozen=True)
class Timing:
    """The slowest predicted decision delay and reset of each mode over the corners, with the
    corner that gives each, and the output pulse that a receiver needs."""
    delay_ns: dict
    reset_ns: dict
    delay_corner: dict
    reset_corner: dict
    pulse_ns: float
    limit_ns: float   # decision_m1's limit


def _positive(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value) and value > 0


def design_data(path=DESIGN):
    """The content of a design file."""
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise ClockError(f"{path}: no such design file") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as err:
        raise ClockError(f"{path}: unreadable ({err})") from None


def timing(path=DESIGN):
    return timing_of(design_data(path), Path(path))


def timing_of(data, path=DESIGN):
    """The timing of a design file's content; path names it in messages."""
    try:
        predictions = data["predictions"]
        corners = predictions["corners"]
        pulse = predictions["receiver_pulse_ns"]
        limit = predictions["rows"]["decision_m1"]["limit"]
    except (KeyError, TypeError):
        raise ClockError(f"{path}: no predictions, receiver pulse or decision_m1 limit") from None
    if not isinstance(corners, dict) or not corners:
        raise ClockError(f"{path}: predictions name no corner")
    if not (_positive(pulse) and _positive(limit)):
        raise ClockError(f"{path}: receiver pulse {pulse!r} or decision_m1 limit {limit!r} is not positive")

    found = {"delay_ns": {}, "reset_ns": {}}
    where = {"delay_ns": {}, "reset_ns": {}}
    for mode in range(1, MODES + 1):
        for corner, entry in corners.items():
            try:
                figures = entry["modes"][str(mode)]
            except (KeyError, TypeError):
                raise ClockError(f"{path}: no prediction of mode {mode} at {corner}") from None
            for key in found:
                value = figures.get(key) if isinstance(figures, dict) else None
                if not _positive(value):
                    raise ClockError(f"{path}: no {key} of mode {mode} at {corner}")
                if value > found[key].get(mode, 0.0):
                    found[key][mode], where[key][mode] = float(value), corner
    return Timing(found["delay_ns"], found["reset_ns"], where["delay_ns"], where["reset_ns"],
                  float(pulse), float(limit))


def up(value):
    """value rounded up to the grid."""
    return math.ceil(value / GRID_NS - 1e-6) * GRID_NS


def evaluated(mode):
    """Mode 0 is clocked as mode 7, so that a stage or tap that wrongly fires in power-down
    has the whole line's time to show, and to reset."""
    return mode or MODES


def least_high_ns(timing, mode):
    """The shortest high phase the rule allows: 1.3 times the slowest predicted decision,
    and the decision with the receiver's pulse after it."""
    delay = timing.delay_ns[evaluated(mode)]
    return max(MARGIN * delay, delay + timing.pulse_ns)


def least_hold_ns(timing, mode):
    """The shortest wait after clk falls before set and the inputs may change."""
    return MARGIN * timing.reset_ns[evaluated(mode)]


def settle_ns(before, after):
    """The wait after a change before clk rises: the decoder's where set changes, and the
    inputs' where only they do."""
    return up(DECODER_SETTLE_NS) if before.bits != after.bits else INPUT_SETTLE_NS


@dataclass(frozen=True)
class Phase:
    change_ns: float   # set and the inputs take this cycle's values
    rise_ns: float     # start of the clk edge that opens the cycle
    fall_ns: float


@dataclass(frozen=True)
class Schedule:
    phases: tuple
    stop_ns: float

    def rise_ns(self, index):
        return self.phases[index].rise_ns

    def fall_ns(self, index):
        return self.phases[index].fall_ns

    def change_ns(self, index):
        return self.phases[index].change_ns

    def closing_ns(self, index):
        """Where the cycle's energy window closes: the next change, or the record's end."""
        return self.phases[index + 1].change_ns if index + 1 < len(self.phases) else self.stop_ns


def schedule(plan, timing, high_ns=None):
    """The clk phases of plan, from the predictions; high_ns, where given, is the high phase of
    every cycle and must hold the rule's."""
    phases = []
    now = 0.0
    for index, cycle in enumerate(plan):
        if index:
            change = now + up(least_hold_ns(timing, plan[index - 1].mode))
            rise = change + settle_ns(plan[index - 1], cycle)
        else:
            change, rise = 0.0, INPUT_SETTLE_NS
        high = up(least_high_ns(timing, cycle.mode)) if high_ns is None else high_ns
        change, rise = round(change, 6), round(rise, 6)
        phases.append(Phase(change, rise, round(rise + high, 6)))
        now = phases[-1].fall_ns
    stop = round(now + up(least_hold_ns(timing, plan[-1].mode)), 6)
    found = Schedule(tuple(phases), stop)
    check(plan, found, timing)
    return found


def check(plan, schedule, timing):
    """Fails, with the cycle named, where a phase is shorter than the rule."""
    tolerance = 1e-6
    if len(schedule.phases) != len(plan) or not plan:
        raise ClockError(f"the clock has {len(schedule.phases)} cycles, the sequence {len(plan)}")
    for index, (cycle, phase) in enumerate(zip(plan, schedule.phases)):
        name = f"cycle {index + 1} ({cycle.label})"
        high = phase.fall_ns - phase.rise_ns
        if high < least_high_ns(timing, cycle.mode) - tolerance:
            delay = timing.delay_ns[evaluated(cycle.mode)]
            raise ClockError(f"{name}: the high phase of {high:.3f} ns is under {MARGIN:g} times the predicted "
                             f"decision of mode {evaluated(cycle.mode)} ({delay:g} ns) or that decision "
                             f"and the {timing.pulse_ns:g} ns pulse")
        if index:
            before = plan[index - 1]
            held = phase.change_ns - schedule.phases[index - 1].fall_ns
            if held < least_hold_ns(timing, before.mode) - tolerance:
                raise ClockError(f"{name}: set and the inputs change {held:.3f} ns after clk falls, under "
                                 f"{MARGIN:g} times the predicted reset of mode {evaluated(before.mode)} "
                                 f"({timing.reset_ns[evaluated(before.mode)]:g} ns)")
            waited = phase.rise_ns - phase.change_ns
            if waited < settle_ns(before, cycle) - tolerance:
                raise ClockError(f"{name}: clk rises {waited:.3f} ns after set and the inputs change, "
                                 f"under the {settle_ns(before, cycle):g} ns they need to settle")
        elif phase.rise_ns < INPUT_SETTLE_NS - tolerance:
            raise ClockError(f"{name}: clk rises at {phase.rise_ns:.3f} ns, before the inputs settle")
    held = schedule.stop_ns - schedule.phases[-1].fall_ns
    if held < least_hold_ns(timing, plan[-1].mode) - tolerance:
        raise ClockError(f"the record ends {held:.3f} ns after the last fall of clk, before the reset "
                         f"of mode {evaluated(plan[-1].mode)} is judged")


def notes(plan, timing, high_ns=None):
    """The figures that set the phases, a line each, for the deck's comment."""
    lines = []
    for mode in sorted({evaluated(cycle.mode) for cycle in plan}):
        delay, reset = timing.delay_ns[mode], timing.reset_ns[mode]
        high = (f"high {up(least_high_ns(timing, mode)):g} ns from {delay:g} ns ({timing.delay_corner[mode]})"
                if high_ns is None else f"decision {delay:g} ns ({timing.delay_corner[mode]})")
        lines.append(f"mode {mode}: {high}, reset hold {up(least_hold_ns(timing, mode)):g} ns "
                     f"from {reset:g} ns ({timing.reset_corner[mode]})")
    return lines
