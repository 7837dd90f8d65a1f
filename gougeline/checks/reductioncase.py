"""The reduced netlist against Magic's full extraction: the modes bench and four samples of
each offset bench at tt on both, written to tests/cases/reduction with the gates they hold."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

GENERATOR = "python -m gougeline.checks.reductioncase"
CONFIG = Path("signoff/comparator.toml")
REDUCED_CONFIG = Path("build/reduction-case/reduced.toml")
REDUCED_NETLIST = "build/reduced/tdc_comparator.spice"
OUT = Path("build/reduction-case")
CASE = Path("tests/cases/reduction/comparison.json")
CORNER = "tt"
SAMPLES = 4
OFFSET_BENCHES = ("offset_m7", "offset_m1")

# gates: the delay and energy of every mode, and every sample's offset
DELAY_PCT = 1.0
ENERGY_PCT = 1.0
OFFSET_MV = 0.05

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
CELL = re.compile(r'^(\[\[cell\]\]\nname = "tdc_comparator"\n(?:[a-z]+ = .*\n)*)', re.MULTILINE)


class ReductionCaseError(Exception):
    pass


def reduced_config(text):
    """The project's configuration with the reduced netlist in place of signoff's extraction,
    for the plain decks."""
    found, count = CELL.subn(lambda match: match.group(1) + f'extracted = "{REDUCED_NETLIST}"\n', text)
    if count != 1:
        raise ReductionCaseError(f"{CONFIG}: {count} cells named tdc_comparator, where one is expected")
    return found


def figures(text, source):
    """Every `name = number` of a log, by name in order."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ReductionCaseError(f"{source}: {match.group(1)} is not a number: {match.group(2)!r}") from None
        found.setdefault(match.group(1), []).append(value)
    return found


def read_modes(folder):
    """Delay and energy of modes 1 to 7, and the iterations, from a modes run."""
    post = Path(folder) / "post.log"
    run = Path(folder) / "run.log"
    try:
        printed = figures(post.read_text(), post)
        iterations = figures(run.read_text().replace("Total iterations", "total_iterations"), run)
    except OSError as err:
        raise ReductionCaseError(f"{folder}: no modes run ({err})") from None
    delays, energies = printed.get("delay_ns", []), printed.get("energy_pj", [])
    if len(delays) != 7 or len(energies) != 7:
        raise ReductionCaseError(f"{post}: {len(delays)} delays and {len(energies)} energies, where 7 each are expected")
    return {"delay_ns": delays, "energy_pj": energies, "iterations": int(iterations["total_iterations"][-1])}


def read_offsets(folder, bench, samples=SAMPLES):
    found = []
    for sample in range(1, samples + 1):
        log = Path(folder) / f"{CORNER}_sample_{sample}" / "command.log"
        try:
            printed = figures(log.read_text().replace("Total iterations", "total_iterations"), log)
        except OSError as err:
            raise ReductionCaseError(f"{bench}: no sample {sample} ({err})") from None
        if "offset_mv" not in printed or "total_iterations" not in printed:
            raise ReductionCaseError(f"{log}: no offset_mv or iterations")
        found.append({"offset_mv": printed["offset_mv"][0], "iterations": int(printed["total_iterations"][0]),
                      "cpu_s": printed.get("ngspice_cpu_s", [math.nan])[0]})
    return found


def sim(label, config, bench, samples=None, full=False):
    """One signoff sim into build/reduction-case/LABEL/BENCH; the command benches keep Magic's
    extraction where full is set."""
    out = OUT / label / bench
    command = ["taskset", "-c", os.environ.get("REDUCTION_CORES", "2-7"), "signoff", "sim", str(config), bench,
               "--corner", CORNER, "--out", str(out)]
    if samples:
        command += ["--samples", str(samples)]
    env = dict(os.environ)
    env.pop("GOUGELINE_NETLIST", None)
    if full:
        env["GOUGELINE_NETLIST"] = "full"
    done = subprocess.run(command, capture_output=True, text=True, env=env)
    if done.returncode != 0:
        raise ReductionCaseError(f"{' '.join(command[3:])} exited {done.returncode}: {done.stdout[-400:]}{done.stderr[-400:]}")
    return ("GOUGELINE_NETLIST=full " if full else "") + " ".join(command[3:])


def make():
    REDUCED_CONFIG.parent.mkdir(parents=True, exist_ok=True)
    REDUCED_CONFIG.write_text(reduced_config(CONFIG.read_text()))
    jobs = [("full", CONFIG, "modes", None, False), ("reduced", REDUCED_CONFIG, "modes", None, False)]
    jobs += [(label, CONFIG, bench, SAMPLES, label == "full") for label in ("full", "reduced")
             for bench in OFFSET_BENCHES]
    with ThreadPoolExecutor(max_workers=3) as pool:
        commands = list(pool.map(lambda job: sim(*job), jobs))
    case = {"generator": GENERATOR, "commit": revision(), "commands": commands, "corner": CORNER,
            "gates": {"delay_pct": DELAY_PCT, "energy_pct": ENERGY_PCT, "offset_mv": OFFSET_MV}}
    for label in ("full", "reduced"):
        case[label] = {"modes": read_modes(OUT / label / "modes" / "spec" / "modes" / CORNER),
                       **{bench: read_offsets(OUT / label / bench / "spec" / bench, bench) for bench in OFFSET_BENCHES}}
    return case


def revision():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


def faults(case):
    """What the reduced netlist misses against the full one, one line each."""
    try:
        full, reduced, gates = case["full"], case["reduced"], case["gates"]
        found = []
        for key, gate in (("delay_ns", gates["delay_pct"]), ("energy_pj", gates["energy_pct"])):
            pairs = list(zip(full["modes"][key], reduced["modes"][key], strict=True))
            if len(pairs) != 7:
                found.append(f"{key}: {len(pairs)} modes, where 7 are expected")
            for mode, (first, second) in enumerate(pairs, start=1):
                change = (second - first) / first * 100
                if not abs(change) <= gate:
                    found.append(f"mode {mode} {key}: {second:g} against {first:g}, {change:+.2f} % (gate {gate:g} %)")
        for bench in OFFSET_BENCHES:
            pairs = list(zip(full[bench], reduced[bench], strict=True))
            if not pairs:
                found.append(f"{bench}: no samples")
            for sample, (first, second) in enumerate(pairs, start=1):
                change = second["offset_mv"] - first["offset_mv"]
                if not abs(change) <= gates["offset_mv"]:
                    found.append(f"{bench} sample {sample}: {second['offset_mv']:g} mV against {first['offset_mv']:g} mV "
                                 f"(gate {gates['offset_mv']:g} mV)")
    except (KeyError, TypeError, ValueError, ZeroDivisionError) as err:
        return [f"the case is garbled ({err!r})"]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--out", default=str(CASE))
    parser.add_argument("--check", help="judge a case already written, without simulating")
    options = parser.parse_args(argv)
    try:
        if options.check:
            case = json.loads(Path(options.check).read_text())
        else:
            case = make()
            out = Path(options.out)
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(json.dumps(case, indent=1) + "\n")
    except (ReductionCaseError, OSError, json.JSONDecodeError) as err:
        print(f"{GENERATOR}: {err}", file=sys.stderr)
        return 1
    missed = faults(case)
    for line in missed or ["the reduced netlist holds every gate"]:
        print(line)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
