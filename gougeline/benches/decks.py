"""The benches' decks, written from the design file for signoff to run."""

from pathlib import Path

from gougeline import spice
from gougeline.benches import clock, decision, function, modes
from gougeline.cells import gates, tdc_comparator

GENERATOR = "python -m gougeline benches"
# Each step was chosen against a 5 ps reference (tests/cases/steps/, make step-case, whose
# STEPS tests/test_steps.py holds these to). At 20 ps a mode-7 cycle at 1 mV kept the lines'
# time difference within 0.11 ps of it, which the decision bench needs at 1 mV in mode 1,
# where the lines are 1.7 ps to 6 ps apart. The function and modes benches judge only the
# winner at 10 mV, where the lines are at least 21 ps apart, and delays against 30 %: at
# 100 ps the lines' difference was within 4.8 ps and the decision 59 ps late, at a third of
# the cost of 20 ps, while 150 ps let the wrong line win the function bench's first cycle.
TSTEP = "100p"
DECISION_TSTEP = "20p"


def load_devices(sizing, supply="vdd"):
    """An inverter at the logic drive size on each output."""
    inverter = gates.library(sizing)["inv_drive"]
    found = []
    for side in function.SIDES:
        nets = {"a": f"out{side}", "y": f"load{side}", "vdd": supply, "vss": "vss"}
        found += [device.renamed(f"load{side}_{device.name}", nets) for device in inverter.devices]
    return found


def _points(changes):
    """PWL points of (start in ns, level) changes, the first at time 0. A level is a number
    or a parameter in braces."""
    points = [(0.0, changes[0][1])]
    for start, level in changes[1:]:
        if level != points[-1][1]:
            points += [(start, points[-1][1]), (start + function.EDGE_NS, level)]
    # ten digits, as spice.pwl writes them
    return [f"{time:.10g}n {level}" for time, level in points]


def sources(plan, schedule):
    """PWL points of clk, set0 to set2, vinp and vinn through the cycles of plan, by node."""
    high = "{vdd}"
    clk = [(0.0, 0)]
    for index in range(len(plan)):
        clk += [(schedule.rise_ns(index), high), (schedule.fall_ns(index), 0)]
    found = {"clk": clk}
    for bit in range(3):
        found[f"set{bit}"] = [(schedule.change_ns(index), high if cycle.bits[bit] else 0)
                              for index, cycle in enumerate(plan)]
    found["vinp"] = [(schedule.change_ns(index), f"{cycle.vinp:g}") for index, cycle in enumerate(plan)]
    found["vinn"] = [(schedule.change_ns(index), f"{cycle.vinn:g}") for index, cycle in enumerate(plan)]
    return {name: _points(changes) for name, changes in found.items()}


def comparator_deck(sizing, module, title, notes, plan, schedule, record, names, tstep=TSTEP, load_supply="vdd"):
    points = sources(plan, schedule)
    clk = points.pop("clk")
    inputs = [(node if node.startswith("v") else f"v{node}", node, values) for node, values in points.items()]
    return spice.render("comparator_bench.sp.j2", generator=GENERATOR, module=module, title=title,
                        notes=notes, ports=list(tdc_comparator.ports()), clk=clk, inputs=inputs,
                        loads=load_devices(sizing, load_supply), load_supply=load_supply, tstep=tstep,
                        stop_ns=f"{schedule.stop_ns:g}", cycles=len(plan), record=record,
                        probes=[function.PROBES.get(name, name) for name in names])


def clock_notes(plan, timing, high_ns=None):
    """The deck's comment on its clock: the rule, and the predictions that set each phase."""
    return [f"Each high phase holds {clock.MARGIN:g} times the slowest predicted decision of its mode, and",
            f"at least that decision and the receiver's {timing.pulse_ns:g} ns pulse. After clk falls, set and",
            f"the inputs wait {clock.MARGIN:g} times the slowest predicted reset of the mode just evaluated,",
            f"then clk waits {clock.up(clock.DECODER_SETTLE_NS):g} ns for the decoder where set changed (its slowest",
            f"piece within 10 % of vdd at ss_cold) and {clock.INPUT_SETTLE_NS:g} ns where only the inputs did.",
            "Mode 0 is clocked as mode 7.",
            *clock.notes(plan, timing, high_ns)]


def function_deck(sizing):
    plan = function.cycles()
    timing = clock.timing_of(sizing)
    notes = clock_notes(plan, timing) + [
        "The counter prints the slowest decision and reset it saw, as slowest_decision_ns and",
        "slowest_reset_ns."]
    return comparator_deck(sizing, "function", "tdc_comparator function: modes 0 to 7, changes of set in "
                           "reset, a step across the input range", notes, plan, clock.schedule(plan, timing),
                           function.RECORD, function.NAMES)


def decision_deck(sizing):
    timing = clock.timing_of(sizing)
    high = decision.high_ns(timing)
    notes = clock_notes(decision.PLAN, timing, high) + [
        f"The high phase of {high:g} ns holds {clock.MARGIN:g} times the {timing.limit_ns:g} ns limit of decision_m1, so that",
        "a decision which misses the row is measured rather than cut off."]
    return comparator_deck(sizing, "decision", "tdc_comparator decision: mode 1 at +1 mV and -1 mV", notes,
                           decision.PLAN, clock.schedule(decision.PLAN, timing, high), decision.RECORD,
                           decision.NAMES, DECISION_TSTEP)


def modes_deck(sizing):
    timing = clock.timing_of(sizing)
    notes = clock_notes(modes.PLAN, timing) + [
        "A cycle's energy is read from its clk edge to the next change of set and the inputs.",
        "The output loads have a supply of their own, so that i(vdd) is the comparator's."]
    return comparator_deck(sizing, "modes", "tdc_comparator modes: modes 1 to 7 at +10 mV and -10 mV", notes,
                           modes.PLAN, clock.schedule(modes.PLAN, timing), modes.RECORD, modes.NAMES,
                           load_supply="vload")


def write(sizing, out):
    decks = {"function.sp": function_deck(sizing), "decision.sp": decision_deck(sizing),
             "modes.sp": modes_deck(sizing)}
    folder = Path(out)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in decks.items():
        (folder / name).write_text(text)
