"""The benches' decks, written from the design file for signoff to run."""

from pathlib import Path

from gougeline import function, spice
from gougeline.cells import gates, tdc_comparator

GENERATOR = "python -m gougeline benches"
# ngspice never steps further than tstep, and the arbiter must see the lines' order. With
# the sized stage a mode-1 cycle at +10 mV and ff_hot brings linep 21 to 25 ps ahead of
# linen: at 200 ps the extracted comparator let outn win the first cycle, while 100, 50
# and 20 ps gave outp. At 100 ps every cycle at every corner had the winner of a 50 ps run
# and its decision within 57 ps, for 10 minutes of CPU per corner against 14 to 28.
TSTEP = "100p"


def load_devices(sizing):
    """An inverter at the logic drive size on each output."""
    inverter = gates.library(sizing)["inv_drive"]
    found = []
    for side in function.SIDES:
        nets = {"a": f"out{side}", "y": f"load{side}", "vdd": "vdd", "vss": "vss"}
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


def function_sources(plan):
    """PWL points of clk, set0 to set2, vinp and vinn through the cycles of plan, by node."""
    high = "{vdd}"
    clk = [(0.0, 0)]
    for index in range(len(plan)):
        clk += [(function.rise_ns(index), high), (function.fall_ns(index), 0)]
    sources = {"clk": clk}
    for bit in range(3):
        sources[f"set{bit}"] = [(function.change_ns(index), high if cycle.bits[bit] else 0)
                                for index, cycle in enumerate(plan)]
    sources["vinp"] = [(function.change_ns(index), f"{cycle.vinp:g}") for index, cycle in enumerate(plan)]
    sources["vinn"] = [(function.change_ns(index), f"{cycle.vinn:g}") for index, cycle in enumerate(plan)]
    return {name: _points(changes) for name, changes in sources.items()}


def function_deck(sizing):
    plan = function.cycles()
    sources = function_sources(plan)
    clk = sources.pop("clk")
    inputs = [(node if node.startswith("v") else f"v{node}", node, points) for node, points in sources.items()]
    return spice.render("function.sp.j2", generator=GENERATOR, ports=list(tdc_comparator.ports()),
                        clk=clk, inputs=inputs, loads=load_devices(sizing), tstep=TSTEP,
                        stop_ns=f"{function.stop_ns(plan):g}", cycles=len(plan),
                        period_ns=f"{function.PERIOD_NS:g}", high_ns=f"{function.HIGH_NS:g}",
                        low_ns=f"{function.LOW_NS:g}", record=function.RECORD,
                        probes=list(function.PROBES.values()))


def write(sizing, out):
    decks = {"function.sp": function_deck(sizing)}
    folder = Path(out)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in decks.items():
        (folder / name).write_text(text)
