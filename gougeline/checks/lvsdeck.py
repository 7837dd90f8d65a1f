"""The kit's KLayout LVS deck run on drawn cells against xschem's LVS netlists, and judged."""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from gougeline import revision

DECK = "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
TIMEOUT_S = 1800
FIELDS = ("Status", "Outcome", "Errors")


class DeckError(Exception):
    pass


@dataclass(frozen=True)
class Result:
    cell: str
    passed: bool
    reason: str
    run_dir: str


def deck_path():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise DeckError("PDK_ROOT is not set")
    path = Path(pdk_root) / DECK
    if not path.is_file():
        raise DeckError(f"{path}: the kit's LVS deck is missing")
    return path


def summary(text):
    """Status, Outcome and Errors from the summary table that the deck prints."""
    found = {}
    for field in FIELDS:
        values = re.findall(rf"\|\s*{field}\s*\|\s*(.*?)\s*\|\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise DeckError(f"the deck's summary has {len(values)} {field} lines, not one")
        found[field] = values[0]
    if not re.fullmatch(r"\d+", found["Errors"]):
        raise DeckError(f"the deck's error count is not a number: {found['Errors']!r}")
    return found


def judge(cell, returncode, text, run_dir, database):
    """A pass needs the deck to end cleanly, report PASS with matching netlists and no
    error, and leave its database (named after the layout file). Anything else, the
    unreadable included, fails."""
    if returncode != 0:
        errors = [line.split("|")[-1].strip() for line in text.splitlines() if "ERROR" in line]
        detail = "; ".join(error for error in errors if error and error != "Key errors:")
        return Result(cell, False, f"the deck exited {returncode}" + (f": {detail}" if detail else ""), str(run_dir))
    try:
        fields = summary(text)
    except DeckError as err:
        return Result(cell, False, str(err), str(run_dir))
    if fields["Status"] != "PASS" or "netlists match" not in fields["Outcome"]:
        return Result(cell, False, f"{fields['Status']}: {fields['Outcome']}", str(run_dir))
    if fields["Errors"] != "0":
        return Result(cell, False, f"the deck reports {fields['Errors']} errors", str(run_dir))
    if not (Path(run_dir) / database).is_file():
        return Result(cell, False, f"no {database} in {run_dir}", str(run_dir))
    return Result(cell, True, fields["Outcome"], str(run_dir))


def run(cell, layout, netlist, run_dir, python=sys.executable):
    """One cell through the deck, in a run folder of its own."""
    run_dir = Path(run_dir)
    for path, what in ((layout, "layout"), (netlist, "netlist")):
        if not Path(path).is_file():
            return Result(cell, False, f"no {what} {path}", str(run_dir))
    run_dir.mkdir(parents=True, exist_ok=True)
    command = [str(python), str(deck_path()), f"--layout={Path(layout).resolve()}",
               f"--netlist={Path(netlist).resolve()}", f"--run_dir={run_dir.resolve()}", f"--topcell={cell}"]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        return Result(cell, False, f"the deck ran past {TIMEOUT_S} s", str(run_dir))
    text = done.stdout + done.stderr
    (run_dir / "deck.out").write_text(text)
    return judge(cell, done.returncode, text, run_dir, f"{Path(layout).stem}.lvsdb")


def report(results, deck):
    try:
        named = revision.commit()
    except revision.RevisionError as err:
        named = f"unknown ({err})"
    lines = ["# LVS with the kit's KLayout deck", "",
             f"Deck: {deck}", f"Project commit: {named}", "",
             "| cell | result | reason |", "|---|---|---|"]
    for item in results:
        lines.append(f"| {item.cell} | {'pass' if item.passed else 'FAIL'} | {item.reason} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gougeline.checks.lvsdeck")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--layouts", default="build/gds")
    parser.add_argument("--netlists", default="build/lvs/netlist")
    parser.add_argument("--out", default="build/lvs")
    args = parser.parse_args(argv)
    try:
        deck = deck_path()
    except DeckError as err:
        print(f"lvs-deck: {err}", file=sys.stderr)
        return 1
    results = [run(cell, Path(args.layouts) / f"{cell}.gds", Path(args.netlists) / f"{cell}.spice",
                   Path(args.out) / cell) for cell in args.cells]
    text = report(results, deck)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / "report.md").write_text(text)
    print(text, end="")
    return 0 if all(item.passed for item in results) else 1


if __name__ == "__main__":
    sys.exit(main())
