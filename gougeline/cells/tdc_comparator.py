from gougeline.cells import mode_decoder, phase_detector, tdc_line
from gougeline.connectivity import Cell

STAGES = tdc_line.STAGES
SIDES = ("p", "n")


def ports():
    return {"clk": "input", "vinp": "input", "vinn": "input",
            "set0": "input", "set1": "input", "set2": "input",
            "outp": "output", "outn": "output", "vdd": "inout", "vss": "inout"}


def build(sizing):
    """Both lines, the decoder that drives them and the detector that compares them."""
    line = tdc_line.build(sizing)
    directions = ports()
    cell = Cell("tdc_comparator", list(directions), directions)
    rails = {"vdd": "vdd", "vss": "vss"}

    decoded = {f"ctl{i}": f"ctl{i}" for i in range(1, STAGES + 1)}
    decoded.update({f"sel{i}": f"sel{i}" for i in range(0, STAGES + 1)})
    decoded.update({f"selb{i}": f"selb{i}" for i in range(1, STAGES + 1)})
    cell.add_instance("xdec", mode_decoder.build(sizing), set0="set0", set1="set1", set2="set2",
                      **decoded, **rails)
    for side in SIDES:
        taps = {f"tap{i}": f"tap{side}{i}" for i in range(1, STAGES + 1)}
        cell.add_instance(f"xline{side}", line, clk="clk", vin=f"vin{side}", **decoded, **taps,
                          out=f"line{side}", **rails)
    cell.add_instance("xpd", phase_detector.build(sizing), inp="linep", inn="linen", clk="clk",
                      outp="outp", outn="outn", **rails)
    return cell
