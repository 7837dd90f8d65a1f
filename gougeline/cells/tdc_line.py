from gougeline.cells import delay_stage, tap_mux
from gougeline.connectivity import Cell

STAGES = 7


def ports():
    directions = {"clk": "input", "vin": "input"}
    directions.update({f"ctl{i}": "input" for i in range(1, STAGES + 1)})
    directions.update({f"sel{i}": "input" for i in range(0, STAGES + 1)})
    directions.update({f"selb{i}": "input" for i in range(1, STAGES + 1)})
    directions.update({f"tap{i}": "output" for i in range(1, STAGES + 1)})
    directions.update({"out": "output", "vdd": "inout", "vss": "inout"})
    return directions


def build(sizing):
    """Seven stages in a chain from clk, a dummy stage after the last, and the tap multiplexer.

    The dummy gives stage 7 the same load as the others. Its enable is sel0, which is high
    only in mode 0, when tap7 stays low, so the dummy never switches.
    """
    stage = delay_stage.build(sizing)
    mux = tap_mux.build(sizing)
    directions = ports()
    cell = Cell("tdc_line", list(directions), directions)
    rails = {"vdd": "vdd", "vss": "vss"}
    for i in range(1, STAGES + 1):
        source = "clk" if i == 1 else f"tap{i - 1}"
        cell.add_instance(f"xs{i}", stage, **{"in": source}, out=f"tap{i}", vin="vin", ctl=f"ctl{i}", **rails)
    cell.add_instance("xdummy", stage, **{"in": f"tap{STAGES}"}, out="dummy", vin="vin", ctl="sel0", **rails)
    selects = {f"sel{i}": f"sel{i}" for i in range(0, STAGES + 1)}
    selects.update({f"selb{i}": f"selb{i}" for i in range(1, STAGES + 1)})
    taps = {f"tap{i}": f"tap{i}" for i in range(1, STAGES + 1)}
    cell.add_instance("xmux", mux, **taps, **selects, out="out", **rails)
    return cell
