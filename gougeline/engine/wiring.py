"""Wiring capacitance of the drawn comparator, read from its extracted netlist."""

import argparse
import json
import sys
from pathlib import Path

from gougeline import design, spice
from gougeline.characterise import stage

STAGES = 7
LINES = ("p", "n")
GENERATOR = "python -m gougeline.engine.wiring"
NETLIST = "build/signoff/comparator.extract.tdc_comparator/netlists/tdc_comparator.spice"


def node_a(line, index):
    return f"xline{line}_xs{index}_a"


def tap(line, index):
    return f"tap{line}{index}"


# the fixed path's nets as gougeline.engine.fixedpath names them, and in the extracted comparator
FIXED_PATH = {f"xmux{line}_{net}": f"xline{line}_xmux_{net}" for line in LINES for net in ("m", "mb")}
FIXED_PATH.update({f"line{line}": f"line{line}" for line in LINES})
FIXED_PATH.update({net: net for net in (
    "xpd_qp", "xpd_qn", "xpd_xhp_x", "xpd_xhn_x", "xpd_xhp_g", "xpd_xhn_g",
    "xpd_xhp_xarb_n1", "xpd_xhn_xarb_n1", "xpd_xhp_xgate_n1", "xpd_xhn_xgate_n1")})


def measure(netlist_text):
    """Wiring per net in farad: each line's node a and taps by stage, linep and linen, and
    every internal net of the multiplexers and the detector."""
    def each(name):
        return stage.wiring_capacitance(netlist_text, name)

    return {
        "fixed_path_f": {net: each(extracted) for net, extracted in FIXED_PATH.items()},
        "node_a_f": {line: [each(node_a(line, index)) for index in range(1, STAGES + 1)]
                     for line in LINES},
        "tap_f": {line: [each(tap(line, index)) for index in range(1, STAGES + 1)] for line in LINES},
        "line_f": {line: each(f"line{line}") for line in LINES},
    }


def means(found):
    def mean(values):
        return sum(values) / len(values)

    return {
        "node_a_f": mean(found["node_a_f"]["p"] + found["node_a_f"]["n"]),
        "tap_f": mean(found["tap_f"]["p"] + found["tap_f"]["n"]),
        "line_f": mean(list(found["line_f"].values())),
    }


def record(netlist_path, stage_devices):
    """The wiring file's content, naming the stage sizes of the layout it was measured on."""
    text = Path(netlist_path).read_text()
    found = measure(text)
    return {"generator": GENERATOR, "netlist": str(netlist_path), "delay_stage": stage_devices,
            "mean": means(found), **found}


def load(path):
    """The means of a wiring file and its fixed-path table, each checked to be a finite,
    non-negative capacitance."""
    try:
        data = json.loads(Path(path).read_text())
    except OSError as err:
        raise spice.SimulationError(f"{path}: unreadable ({err.strerror})") from None
    except json.JSONDecodeError as err:
        raise spice.SimulationError(f"{path}: not JSON ({err})") from None
    mean = data.get("mean") if isinstance(data, dict) else None
    if not isinstance(mean, dict):
        raise spice.SimulationError(f"{path}: no mean wiring")
    found = {}
    for name in ("node_a_f", "tap_f", "line_f"):
        value = mean.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value < 1e-12:
            raise spice.SimulationError(f"{path}: mean {name} is {value!r}, not a capacitance below 1 pF")
        found[name] = float(value)
    table = data.get("fixed_path_f")
    if not isinstance(table, dict) or set(table) != set(FIXED_PATH):
        raise spice.SimulationError(f"{path}: the fixed path's wiring does not name exactly its nets")
    for net, value in table.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value < 1e-12:
            raise spice.SimulationError(f"{path}: wiring on {net} is {value!r}, not a capacitance below 1 pF")
    found["fixed_path_f"] = {net: float(value) for net, value in table.items()}
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR,
                                     description="wiring of the drawn lines, from signoff's extraction")
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--design", default="design/comparator.json")
    parser.add_argument("--out", default="design/wiring.json")
    args = parser.parse_args(argv)
    try:
        data = record(args.netlist, design.load(args.design)["delay_stage"]["devices"])
    except (OSError, spice.SimulationError, design.DesignError) as err:
        print(f"wiring: {err}", file=sys.stderr)
        return 1
    Path(args.out).write_text(json.dumps(data, indent=2) + "\n")
    mean = data["mean"]
    print(f"node a {mean['node_a_f'] * 1e15:.2f} fF, tap {mean['tap_f'] * 1e15:.2f} fF, "
          f"line output {mean['line_f'] * 1e15:.2f} fF, from {args.netlist}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
