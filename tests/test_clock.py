import re

import pytest

from conftest import ROOT
from gougeline import design
from gougeline.benches import clock, decision, decks, function, modes

MODES = range(1, 8)
DELAYS_NS = {mode: 1.0 + 0.5 * mode for mode in MODES}
RESETS_NS = {mode: 0.8 + 0.4 * mode for mode in MODES}
TIMING = clock.Timing(DELAYS_NS, RESETS_NS, {mode: "ss_cold" for mode in MODES},
                      {mode: "ss_cold" for mode in MODES}, 1.0, 5.0)
PLAN = (function.Cycle(7, 10.0), function.Cycle(7, -10.0), function.Cycle(2, 10.0))


def moved(schedule, index, change=0.0, rise=0.0, fall=0.0):
    phases = list(schedule.phases)
    phase = phases[index]
    phases[index] = clock.Phase(phase.change_ns + change, phase.rise_ns + rise, phase.fall_ns + fall)
    return clock.Schedule(tuple(phases), schedule.stop_ns)


def stretched(schedule, index, by_ns):
    """The high phase of cycle index longer by by_ns, and everything after it later."""
    phases = list(schedule.phases[:index])
    phase = schedule.phases[index]
    phases.append(clock.Phase(phase.change_ns, phase.rise_ns, phase.fall_ns + by_ns))
    phases += [clock.Phase(later.change_ns + by_ns, later.rise_ns + by_ns, later.fall_ns + by_ns)
               for later in schedule.phases[index + 1:]]
    return clock.Schedule(tuple(phases), schedule.stop_ns + by_ns)


@pytest.fixture(scope="module")
def committed():
    return clock.timing(ROOT / "design/comparator.json")


# the rule

def test_high_phase_holds_the_slowest_decision_with_margin():
    schedule = clock.schedule(PLAN, TIMING)
    assert schedule.fall_ns(0) - schedule.rise_ns(0) == pytest.approx(clock.up(1.3 * DELAYS_NS[7]))
    # mode 2 is short, so the receiver's pulse after the decision sets its phase
    assert schedule.fall_ns(2) - schedule.rise_ns(2) == pytest.approx(DELAYS_NS[2] + 1.0)


@pytest.mark.parametrize("shift_ns, fails", [(-0.011, True), (0.0, False), (0.001, False)])
def test_high_phase_just_under_the_rule_fails(shift_ns, fails):
    schedule = clock.schedule(PLAN, TIMING)
    least = 1.3 * DELAYS_NS[7]
    changed = stretched(schedule, 0, least - (schedule.fall_ns(0) - schedule.rise_ns(0)) + shift_ns)
    if fails:
        with pytest.raises(clock.ClockError, match=r"cycle 1 \(mode 7, \+10 mV\): the high phase"):
            clock.check(PLAN, changed, TIMING)
    else:
        clock.check(PLAN, changed, TIMING)


@pytest.mark.parametrize("shift_ns, fails", [(-0.01, True), (0.0, False)])
def test_change_before_the_reset_of_the_mode_just_evaluated_fails(shift_ns, fails):
    schedule = clock.schedule(PLAN, TIMING)
    held = schedule.change_ns(1) - schedule.fall_ns(0)
    changed = moved(schedule, 1, change=1.3 * RESETS_NS[7] - held + shift_ns)
    if fails:
        with pytest.raises(clock.ClockError, match=r"cycle 2 .*reset of mode 7"):
            clock.check(PLAN, changed, TIMING)
    else:
        clock.check(PLAN, changed, TIMING)


def test_clk_rising_before_the_decoder_settles_fails():
    schedule = clock.schedule(PLAN, TIMING)
    # mode 7 to mode 2 changes set, so clk waits for the decoder
    assert schedule.rise_ns(2) - schedule.change_ns(2) == pytest.approx(clock.up(clock.DECODER_SETTLE_NS))
    assert schedule.rise_ns(1) - schedule.change_ns(1) == pytest.approx(clock.INPUT_SETTLE_NS)
    with pytest.raises(clock.ClockError, match="cycle 3 .*settle"):
        clock.check(PLAN, moved(schedule, 2, change=1.0), TIMING)


def test_record_ending_before_the_last_reset_fails():
    schedule = clock.schedule(PLAN, TIMING)
    cut = clock.Schedule(schedule.phases, schedule.fall_ns(2) + 1.3 * RESETS_NS[2] - 0.01)
    with pytest.raises(clock.ClockError, match="before the reset of mode 2"):
        clock.check(PLAN, cut, TIMING)


def test_power_down_is_clocked_as_mode_seven():
    plan = (function.Cycle(0, 10.0), function.Cycle(7, 10.0))
    schedule = clock.schedule(plan, TIMING)
    assert schedule.fall_ns(0) - schedule.rise_ns(0) == pytest.approx(schedule.fall_ns(1) - schedule.rise_ns(1))


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_the_slowest_corner_sets_each_phase_in_either_order(tmp_path, order):
    import json
    slow = {"delay_ns": 3.0, "reset_ns": 2.0, "energy_pj": 1.0}
    fast = {"delay_ns": 1.0, "reset_ns": 4.0, "energy_pj": 1.0}
    corners = {order[0]: {"modes": {str(mode): slow for mode in MODES}},
               order[1]: {"modes": {str(mode): fast for mode in MODES}}}
    path = tmp_path / "design.json"
    path.write_text(json.dumps({"predictions": {"receiver_pulse_ns": 1.0, "rows": {"decision_m1": {"limit": 5.0}},
                                                "corners": corners}}))
    found = clock.timing(path)
    assert (found.delay_ns[4], found.delay_corner[4]) == (3.0, order[0])
    assert (found.reset_ns[4], found.reset_corner[4]) == (4.0, order[1])


# the design file

def test_design_without_a_mode_is_refused_with_the_mode_named(design_file):
    path = design_file(lambda sizing: sizing["predictions"]["corners"]["ff_hot"]["modes"].pop("5"))
    with pytest.raises(clock.ClockError, match="mode 5 at ff_hot"):
        clock.timing(path)


def test_benches_command_exits_with_the_mode_named(design_file, gougeline, tmp_path, nothing_written):
    path = design_file(lambda sizing: sizing["predictions"]["corners"]["tt"]["modes"]["3"].pop("reset_ns"))
    done = gougeline("benches", "--design", path, "--out", tmp_path / "decks")
    assert done.returncode == 1
    assert "reset_ns of mode 3 at tt" in done.stderr
    nothing_written(tmp_path / "decks")


@pytest.mark.parametrize("text, message", [("", "unreadable"), ('{"predictions": {}}', "no predictions")])
def test_garbled_design_fails(tmp_path, text, message):
    path = tmp_path / "design.json"
    path.write_text(text)
    with pytest.raises(clock.ClockError, match=message):
        clock.timing(path)


def test_missing_design_fails(tmp_path):
    with pytest.raises(clock.ClockError, match="no such design file"):
        clock.timing(tmp_path / "none.json")


# the committed decks

def _clock_of(deck):
    match = re.search(r"(?ms)^vclk clk 0 pwl\((.*?)\)", deck)
    words = match[1].replace("+", " ").split()
    points = [(float(at.rstrip("n")), level) for at, level in zip(words[::2], words[1::2])]
    rises = [at for (at, level), (_, before) in zip(points[1:], points) if level == "{vdd}" and before == "0"]
    falls = [at for (at, level), (_, before) in zip(points[1:], points) if level == "0" and before == "{vdd}"]
    return rises, falls


def _changes_of(deck, node):
    match = re.search(rf"(?ms)^{node} {node} 0 pwl\((.*?)\)", deck)
    words = match[1].replace("+", " ").split()
    return [float(at.rstrip("n")) for at in words[2::4]]


@pytest.mark.parametrize("name, plan", [("function", function.cycles()), ("modes", modes.PLAN),
                                        ("decision", decision.PLAN)])
def test_committed_deck_follows_the_predictions(committed, name, plan):
    deck = (ROOT / "benches" / f"{name}.sp").read_text()
    rises, falls = _clock_of(deck)
    assert len(rises) == len(falls) == len(plan)
    for index, cycle in enumerate(plan):
        mode = cycle.mode or 7
        high = falls[index] - rises[index]
        assert high >= 1.3 * committed.delay_ns[mode] - 1e-6
        if name == "decision":
            assert high >= 1.3 * committed.limit_ns - 1e-6
    # every change of the inputs waits for the reset of the mode just evaluated
    changes = _changes_of(deck, "vinp")
    for at in changes:
        before = max(index for index, fall in enumerate(falls) if fall < at)
        mode = plan[before].mode or 7
        assert at - (falls[before] - clock.EDGE_NS) >= 1.3 * committed.reset_ns[mode] - 1e-6
        assert rises[before + 1] - at >= clock.INPUT_SETTLE_NS - 1e-6


def test_decision_bench_high_phase_is_at_least_six_and_a_half_nanoseconds():
    rises, falls = _clock_of((ROOT / "benches/decision.sp").read_text())
    assert min(fall - rise for rise, fall in zip(rises, falls)) >= 6.5 - 1e-6


def test_deck_names_the_figures_that_set_its_clock(committed):
    deck = decks.modes_deck(design.load(ROOT / "design/comparator.json"))
    assert f"mode 7: high {clock.up(1.3 * committed.delay_ns[7]):g} ns from {committed.delay_ns[7]:g} ns" in deck
    assert f"({committed.delay_corner[7]})" in deck
