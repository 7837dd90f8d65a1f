"""The benches' decks, written from the design file for signoff to run."""

from pathlib import Path

from gougeline import spice
from gougeline.benches import decision, function, modes
from gougeline.cells import gates, tdc_comparator

GENERATOR = "python -m gougeline benches"
# ngspice never steps further than tstep, and the arbiter must see the lines' order. With
# the sized stage a mode-1 cycle at +10 mV and ff_hot brings linep 21 to 25 ps ahead of
# linen: at 200 ps the extracted comparator let outn win the first cycle, while 100, 50
# and 20 ps gave outp. At 100 ps every cycle at every corner had the winner of a 50 ps run
# and its decision within 57 ps, for 10 minutes of CPU per corner against 14 to 28.
TSTEP = "100p"
# at 1 mV in mode 1 the lines are 1.7 ps to 5.9 ps apart by the predictions
DECISION_TSTEP = "10p"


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


def sources(plan, clock=function.CLOCK):
    """PWL points of clk, set0 to set2, vinp and vinn through the cycles of plan, by node."""
    high = "{vdd}"
    clk = [(0.0, 0)]
    for index in range(len(plan)):
        clk += [(function.rise_ns(index, clock), high), (function.fall_ns(index, clock), 0)]
    found = {"clk": clk}
    for bit in range(3):
        found[f"set{bit}"] = [(function.change_ns(index, clock), high if cycle.bits[bit] else 0)
                              for index, cycle in enumerate(plan)]
    found["vinp"] = [(function.change_ns(index, clock), f"{cycle.vinp:g}") for index, cycle in enumerate(plan)]
    found["vinn"] = [(function.change_ns(index, clock), f"{cycle.vinn:g}") for index, cycle in enumerate(plan)]
    return {name: _points(changes) for name, changes in found.items()}


def comparator_deck(sizing, module, title, notes, plan, clock, record, names, tstep=TSTEP, load_supply="vdd"):
    points = sources(plan, clock)
    clk = points.pop("clk")
    inputs = [(node if node.startswith("v") else f"v{node}", node, values) for node, values in points.items()]
    return spice.render("comparator_bench.sp.j2", generator=GENERATOR, module=module, title=title,
                        notes=notes, ports=list(tdc_comparator.ports()), clk=clk, inputs=inputs,
                        loads=load_devices(sizing, load_supply), load_supply=load_supply, tstep=tstep, stop_ns=f"{function.stop_ns(plan, clock):g}",
                        cycles=len(plan), period_ns=f"{clock.period_ns:g}", record=record,
                        probes=[function.PROBES.get(name, name) for name in names])


def function_deck(sizing):
    notes = ["The slowest decision of the sequence, mode 7 at 10 mV at ss_cold, took 9.2 ns on the",
             f"extracted comparator, and the high phase of {function.HIGH_NS:g} ns holds more than twice that.",
             "The last tap of a mode-7 line fell 6.0 ns after clk at ss_cold, inside the low phase",
             f"of {function.LOW_NS:g} ns. The counter prints both, as slowest_decision_ns and slowest_reset_ns."]
    return comparator_deck(sizing, "function", "tdc_comparator function: modes 0 to 7, changes of set in "
                           "reset, a step across the input range", notes, function.cycles(), function.CLOCK,
                           function.RECORD, function.NAMES)


def decision_deck(sizing):
    clock = decision.CLOCK
    notes = [f"The high phase of {clock.high_ns:g} ns holds twice the 5 ns limit of decision_m1 and 4.5 times",
             "the slowest predicted mode-1 decision (2.21 ns at ss_cold); the low phase of",
             f"{clock.low_ns:g} ns holds 5 times the slowest predicted mode-1 reset (1.96 ns at ss_cold)."]
    return comparator_deck(sizing, "decision", "tdc_comparator decision: mode 1 at +1 mV and -1 mV", notes,
                           decision.PLAN, clock, decision.RECORD, decision.NAMES, DECISION_TSTEP)


def modes_deck(sizing):
    clock = modes.CLOCK
    notes = [f"The high phase of {clock.high_ns:g} ns holds twice the slowest predicted decision, mode 7 at ss_cold",
             f"(9.10 ns); the low phase of {clock.low_ns:g} ns holds the slowest predicted reset, mode 7 at",
             "ss_cold (6.28 ns), before set and the inputs change halfway through it.",
             "The output loads have a supply of their own, so that i(vdd) is the comparator's."]
    return comparator_deck(sizing, "modes", "tdc_comparator modes: modes 1 to 7 at +10 mV and -10 mV", notes,
                           modes.PLAN, clock, modes.RECORD, modes.NAMES, load_supply="vload")


def write(sizing, out):
    decks = {"function.sp": function_deck(sizing), "decision.sp": decision_deck(sizing),
             "modes.sp": modes_deck(sizing)}
    folder = Path(out)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in decks.items():
        (folder / name).write_text(text)
