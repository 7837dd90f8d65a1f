"""The kickback bench: each input driven through 10 kohm from an ideal source, and how far the
inputs stray from their sources during a mode-7 decision and its reset.

signoff runs it with the system python3, so this module uses the standard library only.
"""

import argparse
import math
import os
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from gougeline.benches import clock, function, noise, reset

SIDES = function.SIDES
MODE = reset.MODE
# the modes bench's amplitude, in both signs
DIFFERENCES_MV = (function.SMALL_MV, -function.SMALL_MV)
RESISTANCE = 10e3
# Against a 5 ps reference, 40 ps kept kickback_mv within 1.8 % and the inputs' excursions
# within 0.1 % at the three corners, for a sixth of the iterations; 100 ps read kickback_mv
# 5.9 % low at tt.
TSTEP = "40p"
INPUTS = ("vinp", "vinn", "sourcep", "sourcen")
NAMES = ("clk", "outp", "outn", "linep", "linen", *INPUTS)
DRIVEN = (*noise.DRIVEN, "sourcep", "sourcen")
OPERATING = "operating"
SESSION_LOG = "session.log"
DESIGN = "design/comparator.json"


class KickbackError(function.RecordError):
    pass


def probe(name):
    return f"v({name})" if name in INPUTS else function.PROBES[name]


def record_name(index):
    return f"run{index:02d}.txt"


# decks

def operating_deck(header, netlist, vdd, timing, options, record):
    return "\n".join([
        f"* tdc_comparator kickback bench, mode {MODE}: operating point with clk low, for the runs' nodeset",
        f".include {header}",
        f".include {netlist}",
        f".option {options}",
        ".param dv=0",
        *noise.sources(vdd, mode=MODE, fall_ns=timing.fall_ns, resistance=RESISTANCE),
        *noise.operating_control(record)])


def session_deck(header, netlist, vdd, timing):
    probes = " ".join(probe(name) for name in NAMES)
    levels = " and ".join(f"{value:+g} mV" for value in DIFFERENCES_MV)
    lines = [
        f"* tdc_comparator kickback bench, mode {MODE} at {timing.corner}: a decision and its reset at {levels}",
        *reset.comment(f"Each input is driven through {RESISTANCE / 1e3:g} kohm from an ideal source at "
                       f"{function.VCOM:g} V plus or minus dv/2. Each run starts from the operating point with clk "
                       f"low. clk rises at {noise.CLK_START_NS:g} ns and falls at {timing.fall_ns:g} ns, the clock "
                       f"rule's high phase for the predicted decision of {timing.delay_ns:g} ns at the corner, and "
                       f"the run stops at {timing.settled_ns:g} ns, 1.3 times the predicted reset of "
                       f"{timing.reset_ns:g} ns later. The outputs carry no load."),
        f".include {header}",
        f".include {netlist}",
        f".include {OPERATING}.inc",
        ".option noinit",
        ".param dv=0",
        *noise.sources(vdd, mode=MODE, fall_ns=timing.fall_ns, resistance=RESISTANCE),
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale"]
    for index, difference in enumerate(DIFFERENCES_MV, start=1):
        lines += [f"* run {index}: {difference:+g} mV",
                  f"alterparam dv={difference:.10g}m",
                  "reset",
                  f"save {probes}",
                  f"tran {TSTEP} {timing.settled_ns:g}n",
                  "rusage totiter",
                  f"wrdata {record_name(index)} {probes}",
                  "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, header, netlist, vdd, timing):
    """The operating point, then both runs in one session. Returns the Newton iterations and
    CPU seconds of every ngspice run."""
    folder = Path(folder)
    shutil.copy(noise.spiceinit(), folder / ".spiceinit")
    for index in range(1, len(DIFFERENCES_MV) + 1):
        (folder / record_name(index)).unlink(missing_ok=True)

    def deck(options, record):
        return operating_deck(header, netlist, vdd, timing, options, record)

    first_iterations, first_cpu = reset.operating_point(folder, OPERATING, deck, DRIVEN)
    (folder / "session.sp").write_text(session_deck(header, netlist, vdd, timing))
    _, iterations, cpu = noise.ngspice(folder, "session.sp", SESSION_LOG)
    return first_iterations + iterations, first_cpu + cpu


# records

@dataclass(frozen=True)
class Peak:
    value_v: float   # signed, nan where the run could not be measured
    time_s: float


def peak(time, values):
    """The value of largest magnitude and its time."""
    index = max(range(len(values)), key=lambda number: abs(values[number]))
    return Peak(values[index], time[index])


@dataclass(frozen=True)
class Excursion:
    difference_mv: float
    differential: Peak   # (vinp - vinn) less the sources' difference
    inputs: dict         # side -> each input less its source
    faults: tuple


def excursion(record, difference_mv, timing, level):
    time, clk, vectors = record.time, record.vectors["clk"], record.vectors
    rises = function.crossings(time, clk, level, True)
    falls = function.crossings(time, clk, level, False)
    if len(rises) != 1 or len(falls) != 1 or not rises[0] < falls[0]:
        raise KickbackError(f"{record.source}: clk rises {len(rises)} times and falls {len(falls)} times, "
                            "where the bench drives one pulse")
    if time[-1] < timing.settled_ns * 1e-9 * (1 - 1e-9):
        raise KickbackError(f"{record.source}: ends at {time[-1] * 1e9:.6g} ns, before the reset has settled at "
                            f"{timing.settled_ns:g} ns")

    winner = "p" if difference_mv > 0 else "n"
    loser = "n" if winner == "p" else "p"
    faults = []
    if function.first_above(record, f"out{winner}", level, rises[0], falls[0]) is None:
        faults.append(f"out{winner} did not rise while clk was high")
    if function.first_above(record, f"out{loser}", level, rises[0], falls[0]) is not None:
        faults.append(f"out{loser} rose while clk was high")
    for name in ("linep", "linen", "outp", "outn"):
        if vectors[name][-1] > level:
            faults.append(f"{name} still stands above vdd/2 at the run's end")

    if faults:
        missing = Peak(math.nan, math.nan)
        return Excursion(difference_mv, missing, {side: missing for side in SIDES}, tuple(faults))
    strays = {side: [value - source for value, source in zip(vectors[f"vin{side}"], vectors[f"source{side}"])]
              for side in SIDES}
    differential = [positive - negative for positive, negative in zip(strays["p"], strays["n"])]
    return Excursion(difference_mv, peak(time, differential),
                     {side: peak(time, values) for side, values in strays.items()}, ())


def read_excursions(folder, timing, level):
    found = []
    for index, difference in enumerate(DIFFERENCES_MV, start=1):
        record = function.read(Path(folder) / record_name(index), NAMES)
        found.append(excursion(record, difference, timing, level))
    return found


# report

def number(value, digits=4):
    return "nan" if not math.isfinite(value) else f"{value:.{digits}g}"


def lines(excursions):
    """The figures as magnitudes, each sign's under one name in the order of DIFFERENCES_MV."""
    out = [f"kickback_mv = {number(abs(item.differential.value_v) * 1e3)}" for item in excursions]
    for side in SIDES:
        out += [f"kickback_vin{side}_mv = {number(abs(item.inputs[side].value_v) * 1e3)}" for item in excursions]
    for item in excursions:
        label = f"{item.difference_mv:+g} mV"
        if item.faults:
            out += [f"{label}: {text}, so its figures are nan" for text in item.faults]
            continue
        parts = [f"vin{side} from its source by {item.inputs[side].value_v * 1e3:+.4g} mV at "
                 f"{item.inputs[side].time_s * 1e9:.4g} ns" for side in SIDES]
        out.append(f"{label}: vinp - vinn strays furthest from the sources' difference by "
                   f"{item.differential.value_v * 1e3:+.4g} mV at {item.differential.time_s * 1e9:.4g} ns, "
                   + ", ".join(parts))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gougeline.benches.kickback")
    parser.add_argument("--records", help="judge the records already in this folder, without simulating")
    options = parser.parse_args(argv)
    try:
        corner = noise.environment("SIGNOFF_CORNER")
        design = os.environ.get("GOUGELINE_DESIGN", DESIGN)
        try:
            data = clock.design_data(design)
        except clock.ClockError as err:
            raise KickbackError(str(err)) from None
        timing = reset.cycle(data, corner, design)
        vdd = function.supply()
        if options.records:
            folder = Path(options.records)
        else:
            folder = Path(noise.environment("SIGNOFF_DIR"))
            header, netlist = noise.environment("SIGNOFF_HEADER"), noise.simulated_netlist(folder)
            iterations, cpu = simulate(folder, header, netlist, vdd, timing)
            print(f"Total iterations = {iterations}")
            print(f"ngspice_cpu_s = {cpu:.1f}")
        excursions = read_excursions(folder, timing, vdd / 2)
    except function.RecordError as err:
        print(f"gougeline.benches.kickback: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines(excursions)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
