"""A committed plain deck run as a command bench on the reduced netlist, then its post script.

signoff would run a plain deck on its own extraction of the comparator, which costs about
twice as much per Newton iteration as the reduction that the command benches simulate. The
deck itself is the one in benches/, which signoff compares with the one just built.

signoff runs it with the system python3, so this module uses the standard library only.
"""

import argparse
import importlib
import re
import shutil
import sys
from pathlib import Path

from gougeline.benches import function, noise

DECK = "deck.sp"
LOG = "ngspice.log"
# ngspice can end a failed analysis with exit status 0
FAILED = re.compile(r"^\s*(?:Error\b|ERROR\b|doAnalyses:|.*[Tt]imestep too small)", re.MULTILINE)


class DeckError(function.RecordError):
    pass


def compose(text, header, netlist, source="deck"):
    """The deck with the header and the netlist included after its title line."""
    lines = text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith((".", "+")):
        raise DeckError(f"{source}: no title line")
    body = [line for line in lines[1:] if line.strip()]
    if not body or body[-1].strip().lower() != ".end":
        raise DeckError(f"{source}: no .end")
    if not any(line.strip().lower() == ".control" for line in body):
        raise DeckError(f"{source}: no .control section")
    for line in body:
        words = line.split()
        if words and words[0].lower() in (".include", ".lib", ".inc"):
            raise DeckError(f"{source}: includes its own {words[0]} {words[1:2]}, where signoff's header stands")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:], ""])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gougeline.benches.deckrun")
    parser.add_argument("--deck", required=True, help="the committed deck, from the project's root")
    parser.add_argument("--post", required=True, help="the module whose main() reads the deck's record")
    options = parser.parse_args(argv)
    try:
        try:
            post = importlib.import_module(options.post)
        except ImportError as err:
            raise DeckError(f"{options.post}: no such post script ({err})") from None
        try:
            text = Path(options.deck).read_text()
        except (OSError, UnicodeDecodeError) as err:
            raise DeckError(f"{options.deck}: unreadable ({err})") from None
        folder = Path(noise.environment("SIGNOFF_DIR"))
        header = noise.environment("SIGNOFF_HEADER")
        netlist = noise.simulated_netlist(folder)
        (folder / DECK).write_text(compose(text, header, netlist, options.deck))
        shutil.copy(noise.spiceinit(), folder / ".spiceinit")
        output, iterations, cpu = noise.ngspice(folder, DECK, LOG)
        failed = FAILED.search(output)
        if failed:
            raise DeckError(f"{folder / LOG}: {failed.group(0).strip()}")
    except function.RecordError as err:
        print(f"gougeline.benches.deckrun: {err}", file=sys.stderr)
        return 1
    print(f"Total iterations = {iterations}")
    print(f"ngspice_cpu_s = {cpu:.1f}")
    sys.stdout.flush()
    return post.main([])


if __name__ == "__main__":
    sys.exit(main())
