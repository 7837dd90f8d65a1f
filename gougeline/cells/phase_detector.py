from gougeline.cells import gates
from gougeline.connectivity import Cell, sizes

ROLES = ("arbiter_n", "arbiter_p", "filter_n", "filter_p", "gate_n", "gate_p", "out_n", "out_p")
SIDES = ("p", "n")


def ports():
    return {"inp": "input", "inn": "input", "clk": "input",
            "outp": "output", "outn": "output", "vdd": "inout", "vss": "inout"}


def half(sizing):
    """One side of the detector: its arbiter NAND, its filter and its clk gate.

    The NAND's output q falls when in rises while the other side's qo is still high.
    The filter's pmos takes its source from qo, so g rises only once qo sits a threshold
    above q, and a metastable pair (q near qo) leaves g low. out = g and clk.
    """
    table = sizes(sizing, "phase_detector", ROLES)
    arbiter = gates.nand("nand2_arbiter", ["a", "b"], table["arbiter_n"], table["arbiter_p"])
    gate = gates.nand("nand2_clk", ["a", "b"], table["gate_n"], table["gate_p"])
    output = gates.inverter("inv_out", table["out_n"], table["out_p"])
    directions = {"in": "input", "qo": "input", "clk": "input",
                  "q": "output", "out": "output", "vdd": "inout", "vss": "inout"}
    cell = Cell("detector_half", list(directions), directions)
    rails = {"vdd": "vdd", "vss": "vss"}

    # the input sits next to the output, where the arriving edge meets the least charge
    cell.add_instance("xarb", arbiter, a="in", b="qo", y="q", **rails)
    cell.add_device("pmos", "mfp", "g", "q", "qo", "vdd", table["filter_p"])
    cell.add_device("nmos", "mfn", "g", "q", "vss", "vss", table["filter_n"])
    cell.add_instance("xgate", gate, a="g", b="clk", y="x", **rails)
    cell.add_instance("xout", output, a="x", y="out", **rails)
    return cell


def nets(side):
    """The detector's nets that a half of side p or n connects to its ports."""
    other = "n" if side == "p" else "p"
    return {"in": f"in{side}", "qo": f"q{other}", "clk": "clk", "q": f"q{side}",
            "out": f"out{side}", "vdd": "vdd", "vss": "vss"}


def build(sizing):
    """Two identical halves, cross-coupled through q and qo."""
    one = half(sizing)
    directions = ports()
    cell = Cell("phase_detector", list(directions), directions)
    for side in SIDES:
        cell.add_instance(f"xh{side}", one, **nets(side))
    return cell
