"""A reduced RC netlist of Magic's flat extraction: every wire resistor under a threshold is
shorted, so that the pieces it joins become one node, and the capacitance that lands inside one
node is dropped. Devices, the larger resistors and every other capacitor are kept as they are."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

GENERATOR = "python -m gougeline.parasitics"
# At 30 ohm the extracted tdc_comparator keeps 478 of its 1,280 nets' pieces and 732 of its
# 2,044 resistors, and an iteration costs a third of the full netlist's; the lines rise about
# 1.6 % earlier in mode 1 at tt.
SHORT_OHM = 30.0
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
    pieces: int           # distinct nodes before
    nodes: int            # distinct nodes after
    resistors: tuple      # before, after
    capacitance_f: tuple  # before, after


def reduce(text, cell, short_ohm=SHORT_OHM, source="netlist"):
    lines = logical_lines(text)
    start = next((index for index, line in enumerate(lines)
                  if line.split()[:2] == [".subckt", cell]), None)
    if start is None:
        raise ParasiticsError(f"{source}: no .subckt {cell}")
    end = next((index for index in range(start + 1, len(lines)) if lines[index].split()[:1] == [".ends"]), None)
    if end is None:
        raise ParasiticsError(f"{source}: .subckt {cell} has no .ends")
    ports = lines[start].split()[2:]

    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            parent[node] = parent.get(parent[node], parent[node])
            node = parent[node]
        return node

    def rank(node):
        # a port names its node first, then a net's own name, then its shortest piece
        return (node not in ports, "__" in node, len(node), node)

    def join(first, second):
        first, second = root(first), root(second)
        if first == second:
            return
        if first in ports and second in ports:
            raise ParasiticsError(f"{source}: ports {first} and {second} are joined under {short_ohm:g} ohm")
        keep, drop = sorted((first, second), key=rank)
        parent[drop] = keep

    body = lines[start + 1:end]
    elements = []
    for number, line in enumerate(body, start=start + 2):
        words = line.split()
        if not words or words[0].startswith("*"):
            elements.append((None, line))
            continue
        kind = words[0][0].upper()
        where = f"{source}, line {number}"
        if kind in "RC":
            if len(words) < 4:
                raise ParasiticsError(f"{where}: {words[0]} has no value")
            elements.append((kind, words, value_of(words[3], where)))
            if kind == "R" and value_of(words[3], where) < short_ohm:
                join(words[1], words[2])
        elif kind == "X":
            if len(words) < 6:
                raise ParasiticsError(f"{where}: {words[0]} has fewer than four terminals and a model")
            elements.append((kind, words, None))
        else:
            raise ParasiticsError(f"{where}: an element of kind {kind} is not expected in an extraction")

    pieces, nodes = set(), set()
    resistors = [0, 0]
    capacitance = [0.0, 0.0]
    out = []
    for element in elements:
        if element[0] is None:
            out.append(element[1])
            continue
        kind, words, value = element
        terminals = words[1:3] if kind in "RC" else words[1:5]
        pieces.update(terminals)
        mapped = [root(node) for node in terminals]
        if kind == "R":
            resistors[0] += 1
            if value < short_ohm or mapped[0] == mapped[1]:
                continue
            resistors[1] += 1
        elif kind == "C":
            capacitance[0] += value
            if mapped[0] == mapped[1]:
                continue
            capacitance[1] += value
        nodes.update(mapped)
        out.append(" ".join([words[0], *mapped, *words[1 + len(terminals):]]))

    header = [f"* {cell}, reduced by `{GENERATOR}` from Magic's extraction in {source}: wire resistors under",
              f"* {short_ohm:g} ohm shorted; {len(pieces)} nodes to {len(nodes)}, {resistors[0]} resistors to {resistors[1]},",
              f"* {capacitance[1] / capacitance[0] * 100 if capacitance[0] else 100:.1f} % of the capacitance kept"]
    text = "\n".join(header + [lines[start], *out, lines[end], ""])
    return Reduced(text, len(pieces), len(nodes), tuple(resistors), tuple(capacitance))


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("netlist")
    parser.add_argument("out")
    parser.add_argument("--cell", default="tdc_comparator")
    parser.add_argument("--short-ohm", type=float, default=SHORT_OHM)
    options = parser.parse_args(argv)
    try:
        try:
            text = Path(options.netlist).read_text()
        except (OSError, UnicodeDecodeError) as err:
            raise ParasiticsError(f"{options.netlist}: unreadable ({err})") from None
        result = reduce(text, options.cell, options.short_ohm, options.netlist)
    except ParasiticsError as err:
        print(f"{GENERATOR}: {err}", file=sys.stderr)
        return 1
    out = Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(result.text)
    print(f"{options.cell}: {result.pieces} nodes to {result.nodes}, {result.resistors[0]} resistors to "
          f"{result.resistors[1]}, {result.capacitance_f[1] * 1e15:.1f} fF of {result.capacitance_f[0] * 1e15:.1f} fF kept")
    return 0


if __name__ == "__main__":
    sys.exit(main())
