"""The reset bench: the current drawn from vdd while clk is low, once a mode-7 decision has
reset, in mode 7 and in mode 0.

signoff runs it with the system python3, so this module uses the standard library only.
"""

import argparse
import math
import os
import shutil
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

from gougeline.benches import clock, function, modes, noise, offset

MODE = clock.MODES
MODES = (MODE, 0)
DIFFERENCE_MV = function.SMALL_MV
# At 100 ps the window's current stayed within 4.2 % of a run at 20 ps at tt, for under a
# third of its iterations.
TSTEP = "100p"
# clk stays low this long after 1.3 times the predicted reset, and the current is averaged
# over the last WINDOW_NS of the low phase
QUIET_NS = 10.0
WINDOW_NS = 5.0
# Stack nodes that clk's fall leaves floating, such as stage 1's n1 in mode 0 and the node
# inside the detector's clk gate, relax by leakage over microseconds, so the window read 18 %
# and 27 % above the operating point with clk low at tt, and within 3 % at ss_cold and ff_hot.
# Past this share the window is taken as unsettled and its figure prints nan.
AGREEMENT = 0.5
SUPPLY = modes.SUPPLY
NAMES = ("clk", "outp", "outn", "linep", "linen", SUPPLY)
DESIGN = "design/comparator.json"


class ResetError(function.RecordError):
    pass


# clock

@dataclass(frozen=True)
class Cycle:
    """One clk pulse from the operating point with clk low, in ns from the run's start."""
    corner: str
    delay_ns: float     # mode 7's predicted decision at the corner
    reset_ns: float     # mode 7's predicted reset at the corner
    fall_ns: float      # start of clk's falling edge
    settled_ns: float   # 1.3 times the predicted reset after it


def cycle(data, corner, path=DESIGN):
    """The clock rule for mode 7 with the predictions of one corner rather than the slowest."""
    try:
        entry = data["predictions"]["corners"][corner]
        own = dict(data, predictions=dict(data["predictions"], corners={corner: entry}))
    except (KeyError, TypeError, ValueError):
        raise ResetError(f"{path}: no predictions for corner {corner!r}") from None
    try:
        timing = clock.timing_of(own, path)
    except clock.ClockError as err:
        raise ResetError(str(err)) from None
    fall = noise.CLK_START_NS + clock.up(clock.least_high_ns(timing, MODE))
    settled = fall + clock.up(clock.least_hold_ns(timing, MODE))
    return Cycle(corner, timing.delay_ns[MODE], timing.reset_ns[MODE], round(fall, 6), round(settled, 6))


def stop_ns(timing):
    return round(timing.settled_ns + QUIET_NS, 6)


def window_s(timing):
    stop = stop_ns(timing) * 1e-9
    return stop - WINDOW_NS * 1e-9, stop


# operating point

def operating_point(folder, stem, deck, driven=noise.DRIVEN):
    """The offset bench's operating point with clk low, into stem.txt and its nodeset stem.inc."""
    return offset.operating_point(folder, stem, deck, driven=driven, error=ResetError)


def operating_current(text, source):
    """The current drawn from vdd at an operating point's wrdata, in A."""
    lines = text.splitlines()
    if len(lines) < 2:
        raise ResetError(f"{source}: no operating point")
    names = [function.vector_name(word) for word in lines[0].split()]
    values = lines[1].split()
    if len(names) != len(values) or not names:
        raise ResetError(f"{source}: {len(values)} values under {len(names)} names")
    if SUPPLY not in names:
        raise ResetError(f"{source}: no {SUPPLY}")
    word = values[names.index(SUPPLY)]
    try:
        value = float(word)
    except ValueError:
        raise ResetError(f"{source}: not a number for {SUPPLY}: {word!r}") from None
    if not math.isfinite(value):
        raise ResetError(f"{source}: {SUPPLY} is not finite")
    # ngspice's source current flows into its positive node
    return -value


# decks

def stem(mode):
    return f"operating_m{mode}"


def record_name(mode):
    return f"reset_m{mode}.txt"


def operating_deck(header, netlist, vdd, mode, timing, options, record):
    return "\n".join([
        f"* tdc_comparator reset bench, mode {mode}: operating point with clk low, for the run's nodeset",
        "* and the second reading of the current",
        f".include {header}",
        f".include {netlist}",
        f".option {options}",
        f".param dv={DIFFERENCE_MV:g}m",
        *noise.sources(vdd, mode=mode, fall_ns=timing.fall_ns),
        *noise.operating_control(record)])


def comment(text):
    """A deck's comment lines, text wrapped."""
    return [f"* {line}" for line in textwrap.wrap(text, 96)]


def run_deck(header, netlist, vdd, mode, timing):
    probes = " ".join(function.PROBES.get(name, name) for name in NAMES)
    start, stop = window_s(timing)
    clocked = " (mode 0 is clocked as mode 7)" if mode == 0 else ""
    return "\n".join([
        f"* tdc_comparator reset bench, mode {mode} at {timing.corner}: current from vdd with clk low",
        *comment(f"The run starts from the operating point with clk low. clk rises at {noise.CLK_START_NS:g} ns "
                 f"and falls at {timing.fall_ns:g} ns, the clock rule's high phase for mode 7's predicted "
                 f"decision of {timing.delay_ns:g} ns at the corner{clocked}. clk then stays low for 1.3 times "
                 f"the predicted reset of {timing.reset_ns:g} ns and {QUIET_NS:g} ns more, and the current "
                 f"from vdd is averaged from {start * 1e9:.6g} ns to {stop * 1e9:.6g} ns. The outputs carry no "
                 "load."),
        f".include {header}",
        f".include {netlist}",
        f".include {stem(mode)}.inc",
        # the trapezoidal rule rings on the supply current by a hundred times the leakage
        ".option noinit method=gear",
        f".param dv={DIFFERENCE_MV:g}m",
        *noise.sources(vdd, mode=mode, fall_ns=timing.fall_ns),
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        f"save {probes}",
        f"tran {TSTEP} {stop_ns(timing):g}n",
        "rusage totiter",
        f"wrdata {record_name(mode)} {probes}",
        "quit",
        ".endc",
        ".end", ""])


def simulate(folder, header, netlist, vdd, timing):
    """Each mode's operating point, then its run. Returns the Newton iterations and CPU
    seconds of every ngspice run."""
    folder = Path(folder)
    shutil.copy(noise.spiceinit(), folder / ".spiceinit")
    iterations = cpu = 0
    for mode in MODES:
        (folder / record_name(mode)).unlink(missing_ok=True)

        def deck(options, record):
            return operating_deck(header, netlist, vdd, mode, timing, options, record)

        spent, seconds = operating_point(folder, stem(mode), deck)
        iterations += spent
        cpu += seconds
        deck_name = f"reset_m{mode}.sp"
        (folder / deck_name).write_text(run_deck(header, netlist, vdd, mode, timing))
        _, spent, seconds = noise.ngspice(folder, deck_name, f"reset_m{mode}.log")
        iterations += spent
        cpu += seconds
    return iterations, cpu


# records

@dataclass(frozen=True)
class Reading:
    mode: int
    current_a: float     # over the window, nan where it could not be measured
    operating_a: float   # at the operating point with clk low
    window_s: tuple
    faults: tuple

    @property
    def difference(self):
        """The window's current against the operating point's, as a share of the latter."""
        if not math.isfinite(self.current_a) or self.operating_a == 0:
            return math.nan
        return self.current_a / self.operating_a - 1


def reading(record, operating_a, mode, timing, level):
    time, clk = record.time, record.vectors["clk"]
    rises = function.crossings(time, clk, level, True)
    falls = function.crossings(time, clk, level, False)
    if len(rises) != 1 or len(falls) != 1 or not rises[0] < falls[0]:
        raise ResetError(f"{record.source}: clk rises {len(rises)} times and falls {len(falls)} times, "
                         "where the bench drives one pulse")
    start, stop = window_s(timing)
    if time[-1] < stop * (1 - 1e-9):
        raise ResetError(f"{record.source}: ends at {time[-1] * 1e9:.6g} ns, before the window's end at "
                         f"{stop * 1e9:.6g} ns")

    faults = []
    if mode and function.first_above(record, "outp", level, rises[0], falls[0]) is None:
        faults.append(f"outp did not rise while clk was high at +{DIFFERENCE_MV:g} mV")
    for name in ("linep", "linen", "outp", "outn"):
        if function.first_above(record, name, level, start, stop) is not None:
            faults.append(f"{name} stands above vdd/2 in the window")
    current = modes.charge(record, start, stop) / (stop - start)
    found = Reading(mode, current, operating_a, (start, stop), tuple(faults))
    if not faults and abs(found.difference) > AGREEMENT:
        faults.append(f"the window's {current * 1e6:.4g} uA is {found.difference * 100:+.3g} % off the operating "
                      f"point's {operating_a * 1e6:.4g} uA, beyond {AGREEMENT * 100:g} %, so the window is "
                      "taken as unsettled")
    if faults:
        return Reading(mode, math.nan, operating_a, (start, stop), tuple(faults))
    return found


def read_readings(folder, timing, level):
    folder = Path(folder)
    found = []
    for mode in MODES:
        source = folder / f"{stem(mode)}.txt"
        try:
            text = source.read_text()
        except FileNotFoundError:
            raise ResetError(f"{source}: no such file") from None
        except (OSError, UnicodeDecodeError) as err:
            raise ResetError(f"{source}: unreadable ({err})") from None
        operating = operating_current(text, source)
        record = function.read(folder / record_name(mode), NAMES)
        found.append(reading(record, operating, mode, timing, level))
    return found


# report

def number(value, digits=4):
    return "nan" if not math.isfinite(value) else f"{value:.{digits}g}"


def lines(readings):
    """Each mode's current under one name, in the order of MODES, then each under its own."""
    out = [f"ireset_ua = {number(item.current_a * 1e6)}" for item in readings]
    out += [f"ireset_m{item.mode}_ua = {number(item.current_a * 1e6)}" for item in readings]
    out += [f"ireset_op_m{item.mode}_ua = {number(item.operating_a * 1e6)}" for item in readings]
    out += [f"ireset_op_difference_m{item.mode}_pct = {number(item.difference * 100, 3)}" for item in readings]
    for item in readings:
        start, stop = item.window_s
        out.append(f"mode {item.mode}: the window runs from {start * 1e9:.4g} ns to {stop * 1e9:.4g} ns, the last "
                   f"{WINDOW_NS:g} ns of clk's low phase, and the second reading is the operating point with clk low")
        out += [f"mode {item.mode}: {text}, so its current is nan" for text in item.faults]
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gougeline.benches.reset")
    parser.add_argument("--records", help="judge the records already in this folder, without simulating")
    options = parser.parse_args(argv)
    try:
        corner = noise.environment("SIGNOFF_CORNER")
        design = os.environ.get("GOUGELINE_DESIGN", DESIGN)
        try:
            data = clock.design_data(design)
        except clock.ClockError as err:
            raise ResetError(str(err)) from None
        timing = cycle(data, corner, design)
        vdd = function.supply()
        if options.records:
            folder = Path(options.records)
        else:
            folder = Path(noise.environment("SIGNOFF_DIR"))
            header, netlist = noise.environment("SIGNOFF_HEADER"), noise.simulated_netlist(folder)
            iterations, cpu = simulate(folder, header, netlist, vdd, timing)
            print(f"Total iterations = {iterations}")
            print(f"ngspice_cpu_s = {cpu:.1f}")
        readings = read_readings(folder, timing, vdd / 2)
    except function.RecordError as err:
        print(f"gougeline.benches.reset: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines(readings)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
