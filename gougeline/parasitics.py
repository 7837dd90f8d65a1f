"""A reduced RC netlist of Magic's flat extraction of tdc_comparator.

Three steps, each the same for both delay lines, so that the lines stay mirror images:
- the nets that hold still while clk is high (the mode inputs, the decoder, its enables and
  selects) become one node each;
- every bulk terminal on vdd or vss moves to the port, since only junction currents flow there;
- wire nodes that no device terminal or net name holds are eliminated when their time constant
  is far under the benches' step. The node's conductances become a mesh between its neighbours
  (g_i g_j / G) and its capacitors are shared among them in proportion g_i / G, which keeps the
  DC resistance between the remaining nodes and the Elmore delays to first order.

The supply wires to the sources stay as Magic drew them: shorting them made the lines 1.5 %
faster in the modes bench at tt.
"""

import argparse
import heapq
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

GENERATOR = "python -m gougeline.parasitics"

# the benches step at 20 ps to 40 ps, and a wire node of the comparator has a time constant of
# a few femtoseconds; a node whose elimination would add more than MAX_FILL resistors is kept
TAU_S = 0.1e-12
MAX_FILL = 10
# nets that hold still while clk is high
MERGED = r"set\d|ctl\d|sel\d|selb\d|xdec_\w+"
# nets whose bulk terminals go to the port
BULK = r"vdd|vss"
# Magic ties a floating piece to ground through 1e15 ohm; that is no wire
WIRE_OHM = 1e9

UNITS = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


class ParasiticsError(Exception):
    pass


def value_of(word, where):
    found = VALUE.match(word)
    if found is None:
        raise ParasiticsError(f"{where}: not a value: {word!r}")
    return float(found.group(1)) * UNITS[(found.group(2) or "").lower()]


def logical_lines(text):
    found = []
    for line in text.splitlines():
        if line.startswith("+") and found:
            found[-1] += " " + line[1:].strip()
        else:
            found.append(line)
    return found


@dataclass(frozen=True)
class Reduced:
    text: str
    nodes: tuple          # before, after
    resistors: tuple      # before, after
    capacitance_f: tuple  # before, after


def pair(first, second):
    return (first, second) if first <= second else (second, first)


def net_of(node):
    return node.split("__")[0]


def reduce(text, cell, tau_s=TAU_S, max_fill=MAX_FILL, merged=MERGED, bulk=BULK, source="netlist"):
    lines = logical_lines(text)
    start = next((index for index, line in enumerate(lines)
                  if line.split()[:2] == [".subckt", cell]), None)
    if start is None:
        raise ParasiticsError(f"{source}: no .subckt {cell}")
    end = next((index for index in range(start + 1, len(lines)) if lines[index].split()[:1] == [".ends"]), None)
    if end is None:
        raise ParasiticsError(f"{source}: .subckt {cell} has no .ends")
    ports = lines[start].split()[2:]

    # parse
    still = re.compile(rf"(?:{merged})$") if merged else None

    def node_of(name):
        return net_of(name) if still is not None and still.match(net_of(name)) else name

    tied = re.compile(rf"(?:{bulk})$") if bulk else None
    kept = set(ports) | {"0"}
    devices, others = [], []
    conductance = {}
    capacitance = {}
    nodes_before = set()
    resistors_before = 0
    capacitance_before = 0.0
    for number, line in enumerate(lines[start + 1:end], start=start + 2):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].upper()
        where = f"{source}, line {number}"
        if kind in "RC":
            if len(words) < 4:
                raise ParasiticsError(f"{where}: {words[0]} has no value")
            value = value_of(words[3], where)
            if value <= 0:
                raise ParasiticsError(f"{where}: {words[0]} is not positive")
            nodes_before.update(words[1:3])
            first, second = node_of(words[1]), node_of(words[2])
            if kind == "R":
                resistors_before += 1
                if value >= WIRE_OHM:
                    kept.update((first, second))
                    others.append(" ".join([words[0], first, second, *words[3:]]))
                elif first != second:
                    key = pair(first, second)
                    conductance[key] = conductance.get(key, 0.0) + 1.0 / value
            else:
                capacitance_before += value
                if first != second:
                    key = pair(first, second)
                    capacitance[key] = capacitance.get(key, 0.0) + value
        elif kind == "X":
            if len(words) < 6:
                raise ParasiticsError(f"{where}: {words[0]} has fewer than four terminals and a model")
            nodes_before.update(words[1:5])
            terminals = [node_of(name) for name in words[1:5]]
            if tied is not None and tied.match(net_of(terminals[3])):
                terminals[3] = net_of(terminals[3])
            kept.update(terminals)
            devices.append(" ".join([words[0], *terminals, *words[5:]]))
        else:
            raise ParasiticsError(f"{where}: an element of kind {kind} is not expected in an extraction")

    # a net's own name stays, since benches probe it
    kept.update(node for node in nodes_before if "__" not in node)

    # adjacency
    wires = {}
    couplings = {}
    for (first, second), value in conductance.items():
        wires.setdefault(first, {})[second] = value
        wires.setdefault(second, {})[first] = value
    for (first, second), value in capacitance.items():
        couplings.setdefault(first, {})[second] = value
        couplings.setdefault(second, {})[first] = value

    def fill(node):
        degree = len(wires.get(node, ()))
        return degree * (degree - 1) // 2

    def quick(node):
        total = sum(wires[node].values())
        return sum(couplings.get(node, {}).values()) / total < tau_s

    # eliminate, fewest new resistors first
    queue = [(fill(node), node) for node in wires if node not in kept]
    heapq.heapify(queue)
    done = set()
    while queue:
        count, node = heapq.heappop(queue)
        if node in done or node not in wires:
            continue
        if count != fill(node):
            heapq.heappush(queue, (fill(node), node))
            continue
        if count > max_fill or not quick(node):
            continue
        neighbours = wires.pop(node)
        total = sum(neighbours.values())
        for other in neighbours:
            del wires[other][node]
        names = sorted(neighbours)
        for index, first in enumerate(names):
            for second in names[index + 1:]:
                added = neighbours[first] * neighbours[second] / total
                wires[first][second] = wires[first].get(second, 0.0) + added
                wires[second][first] = wires[second].get(first, 0.0) + added
        attached = couplings.pop(node, {})
        for other in attached:
            del couplings[other][node]
        for other, value in attached.items():
            for first in names:
                if first == other:
                    continue
                shared = value * neighbours[first] / total
                couplings.setdefault(first, {})[other] = couplings.get(first, {}).get(other, 0.0) + shared
                couplings.setdefault(other, {})[first] = couplings[first][other]
        done.add(node)
        for other in names:
            if other not in kept:
                heapq.heappush(queue, (fill(other), other))

    # write
    out = list(devices) + list(others)
    written = set()
    resistors_after = 0
    for first in sorted(wires):
        for second, value in sorted(wires[first].items()):
            if (second, first) in written:
                continue
            written.add((first, second))
            resistors_after += 1
            out.append(f"Rr{resistors_after} {first} {second} {1.0 / value:.6g}")
    capacitance_after = 0.0
    count = 0
    written = set()
    for first in sorted(couplings):
        for second, value in sorted(couplings[first].items()):
            if (second, first) in written:
                continue
            written.add((first, second))
            count += 1
            capacitance_after += value
            out.append(f"Cr{count} {first} {second} {value:.6g}")

    nodes_after = set()
    for line in out:
        words = line.split()
        nodes_after.update(words[1:5] if words[0][0].upper() == "X" else words[1:3])
    nodes_after.discard("0")
    nodes_before.discard("0")
    header = [f"* {cell}, reduced by `{GENERATOR}` from Magic's extraction in {source}: wire nodes",
              f"* with a time constant under {tau_s * 1e12:g} ps eliminated; {len(nodes_before)} nodes to "
              f"{len(nodes_after)}, {resistors_before} resistors to {resistors_after + len(others)},",
              f"* {capacitance_after / capacitance_before * 100 if capacitance_before else 100:.2f} % of the "
              f"capacitance kept"]
    text = "\n".join(header + [lines[start], *out, lines[end], ""])
    return Reduced(text, (len(nodes_before), len(nodes_after)), (resistors_before, resistors_after + len(others)),
                   (capacitance_before, capacitance_after))


# GOUGELINE_NETLIST=full keeps Magic's extraction, for make reduction-case
WHOLE = "full"
REDUCED = "reduced.spice"


def prepare(netlist, folder, cell="tdc_comparator"):
    """The netlist that a command bench simulates: signoff's extraction in netlist, reduced into
    folder, or the extraction itself under GOUGELINE_NETLIST=full."""
    if os.environ.get("GOUGELINE_NETLIST", "") == WHOLE:
        return str(netlist)
    try:
        text = Path(netlist).read_text()
    except (OSError, UnicodeDecodeError) as err:
        raise ParasiticsError(f"{netlist}: unreadable ({err})") from None
    lines = logical_lines(text)
    start = next((index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]), None)
    end = next((index for index in range(start + 1, len(lines)) if lines[index].split()[:1] == [".ends"]),
               None) if start is not None else None
    result = reduce(text, cell, source=str(netlist))
    # lines around the cell stay as they are
    around_before = lines[:start] if start is not None else []
    around_after = lines[end + 1:] if end is not None else []
    out = Path(folder) / REDUCED
    out.write_text("\n".join([*around_before, result.text.rstrip("\n"), *around_after, ""]))
    return str(out.resolve())


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("netlist")
    parser.add_argument("out")
    parser.add_argument("--cell", default="tdc_comparator")
    parser.add_argument("--tau-ps", type=float, default=TAU_S * 1e12)
    parser.add_argument("--merged", default=MERGED)
    parser.add_argument("--bulk", default=BULK)
    options = parser.parse_args(argv)
    try:
        try:
            text = Path(options.netlist).read_text()
        except (OSError, UnicodeDecodeError) as err:
            raise ParasiticsError(f"{options.netlist}: unreadable ({err})") from None
        result = reduce(text, options.cell, options.tau_ps * 1e-12, merged=options.merged, bulk=options.bulk, source=options.netlist)
    except ParasiticsError as err:
        print(f"{GENERATOR}: {err}", file=sys.stderr)
        return 1
    out = Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(result.text)
    print(f"{options.cell}: {result.nodes[0]} nodes to {result.nodes[1]}, {result.resistors[0]} resistors to "
          f"{result.resistors[1]}, {result.capacitance_f[1] * 1e15:.1f} fF of "
          f"{result.capacitance_f[0] * 1e15:.1f} fF kept")
    return 0


if __name__ == "__main__":
    sys.exit(main())
