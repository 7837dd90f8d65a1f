"""The offset_drift bench: the mode-7 offset of one mismatch sample at three input common modes,
read with the offset benches' estimator, and its drift across them.

signoff runs it with the system python3, so this module uses the standard library only.
"""

import argparse
import math
import os
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from gougeline.benches import clock, function, noise, offset

MODE = 7
# keys of the predictions in the design file, in V
COMMON_MODES = ("0.4", "0.6", "0.8")
NOMINAL = "0.6"
DESIGN = offset.DESIGN

SESSION_LOG = "session_{tag}.log"

# At 0.8 V the starving device leaves saturation before node a reaches V_M, so the slope through
# +10 mV and -10 mV lies 18 % to 37 % under the predicted gain, and the shortcut read the first
# sample's offset up to 5.2 mV low. There the offset is the zero of the line through the two
# points, run in one session. At 0.4 V and 0.6 V the shortcut stays within 0.3 mV of that zero.
FORMS = {
    "0.4": offset.Form((0.0,)),
    "0.6": offset.Form((0.0,)),
    "0.8": offset.Form((10.0, -10.0)),
}


class DriftError(offset.OffsetError):
    pass


def tag(level):
    """A common mode's name in files and figures: 04 for 0.4 V."""
    return level.replace(".", "")


def record_name(level, index=1):
    return f"run_{tag(level)}_{index}.txt"


def form_name(form):
    return "the shortcut" if form.shortcut else "the two-point form"


def corner_data(data, corner, level, path=DESIGN):
    """The predicted delay and last-tap gain of the mode at one common mode, as the offset
    benches take them."""
    try:
        entry = data["predictions"]["corners"][corner]["vcom"][level]
        mode = entry["mode"]
        delay = float(entry["delay_ns"]) * 1e-9
        gain = float(entry["gain_ps_per_mv"]) * 1e-9
    except (KeyError, TypeError, ValueError):
        raise DriftError(f"{path}: no predicted delay or gain at V_com = {level} V at corner {corner!r}") from None
    if mode != MODE:
        raise DriftError(f"{path}: the predictions at V_com = {level} V at {corner} are of mode {mode}, not {MODE}")
    if not all(math.isfinite(value) and value > 0 for value in (delay, gain)):
        raise DriftError(f"{path}: the predicted delay or gain at V_com = {level} V at {corner} is not positive")
    return offset.Corner(corner, MODE, delay, gain)


# decks

@dataclass(frozen=True)
class Stepping:
    tstep: str
    tmax: str = ""      # empty: ngspice's own, which is tstep here
    options: str = ""   # tolerances beside the header's

    def tran(self, bound_ns):
        return f"tran {self.tstep} {bound_ns:.4g}n" + (f" 0 {self.tmax}" if self.tmax else "")

    def describe(self):
        if self.tmax:
            return f"ngspice chooses the step, up to {self.tmax}" + (f", with {self.options}" if self.options else "")
        return f"the step is {self.tstep}" + (f", with {self.options}" if self.options else "")


# ngspice chooses the step on the slow ramps at 0.4 V, where a decision at ss_cold takes about
# 64 ns. reltol = 1e-5 held the lines' time difference there within 0.2 ps of a fixed 5 ps step
# at twice the iterations of 1e-4, whose 5 ps are 0.004 mV over the gain at 0.4 V. The short
# decisions take fixed steps, at half the iterations of a chosen step. The offset benches' 40 ps
# read 0.1 mV off at 0.6 V at ff_hot, so 0.6 V takes 30 ps, and 0.8 V, of the lowest gain,
# 20 ps. tests/cases/drift holds each against 5 ps.
STEPPING = {
    "0.4": Stepping("40p", "1n", "reltol=1e-4 trtol=1"),
    "0.6": Stepping("30p"),
    "0.8": Stepping("20p"),
}
REFERENCE = Stepping("5p")
# Under reltol = 1e-4 the operating point at 0.4 V of one ss_cold sample failed every way that
# ngspice has, while the default reltol found it in 572 iterations. A run at 0.4 V that writes
# no record is therefore run again at the default reltol, which read the first sample 0.10 mV
# to 0.23 mV off the 5 ps step at the three corners, and the bench says so.
RELAXED = {"0.4": Stepping("40p", "1n", "trtol=1")}


def sources(vdd, level, sizes):
    """The offset benches' sources in the mode, with the inputs about the common mode level."""
    found, moved = [], 0
    for line in offset.sources(vdd, MODE, sizes):
        name = line.split()[0]
        if name in ("vinp", "vinn"):
            sign = "+" if name == "vinp" else "-"
            line = f"{name} {name} 0 dc {{{level}{sign}dv/2}}"
            moved += 1
        found.append(line)
    if moved != 2:
        raise DriftError(f"the offset benches' sources hold {moved} input sources, not vinp and vinn")
    return found


def operating_deck(header, netlist, vdd, sizes, options):
    return "\n".join([
        f"* tdc_comparator offset_drift bench, mode {MODE} at V_com = {NOMINAL} V: operating point with clk low, "
        "for the runs' nodeset",
        f".include {header}",
        f".include {netlist}",
        f".option {options}",
        ".param dv=0",
        *sources(vdd, NOMINAL, sizes),
        *noise.operating_control(offset.OPERATING)])


def session_deck(header, netlist, vdd, level, corner, sizes, form=None, stepping=None):
    form = form or FORMS[level]
    stepping = stepping or STEPPING[level]
    probes = " ".join(offset.probe(name) for name in offset.NAMES)
    bound_ns = offset.CLK_START_NS + offset.BOUND * corner.delay_s * 1e9
    lines = [
        f"* tdc_comparator offset_drift bench, mode {MODE} at {corner.name} and V_com = {level} V: "
        "one mismatch sample",
        "* Each run starts from the operating point with clk low, clk rises once, and the run stops",
        f"* once both lines have passed {offset.STOP:g} vdd, or at {bound_ns:.4g} ns, ten times the predicted delay",
        f"* at this V_com; {stepping.describe()}. The sample's mismatch holds across reset.",
        f".include {header}",
        f".include {netlist}",
        f".include {offset.NODESET}",
        " ".join([".option noinit", stepping.options]).rstrip(),
        ".param dv=0",
        *sources(vdd, level, sizes),
        f"bboth both 0 v=min({offset.probe('linep')},{offset.probe('linen')})",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale"]
    for index, difference in enumerate(form.differences_mv, start=1):
        # delete all clears the save list with the breakpoints, so it is given again
        lines += [f"* run {index}: {difference:+g} mV",
                  f"alterparam dv={difference:.10g}m",
                  "reset",
                  "delete all",
                  f"save {probes} v(both)",
                  f"stop when v(both) > {offset.STOP * vdd:.6g}",
                  stepping.tran(bound_ns),
                  "rusage totiter",
                  f"wrdata {record_name(level, index)} {probes}",
                  "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# running

@dataclass(frozen=True)
class Spent:
    operating: int   # Newton iterations of the operating point, every attempt
    runs: dict       # V_com -> Newton iterations of its session, its runs' operating points included
    cpu_s: float
    relaxed: tuple = ()  # V_com run again at the default reltol

    @property
    def iterations(self):
        return self.operating + sum(self.runs.values())


def operating_point(folder, header, netlist, vdd, sizes):
    """The operating point with clk low at the nominal V_com, written as the runs' nodeset: the
    offset benches' source stepping first, then the default's gmin stepping. Returns the
    iterations and CPU s of every attempt."""
    return offset.operating_point(folder, Path(offset.OPERATING).stem,
                                  lambda options, record: operating_deck(header, netlist, vdd, sizes, options),
                                  offset.NODESET, error=DriftError)


# One operating point at the nominal V_com is the nodeset of every run. From it, each run's
# own operating point at 0.4 V and 0.8 V took as many iterations as from a nodeset of its own
# V_com, and the lines' time difference moved by 0.04 ps at most (sample 1 at ss_cold), so the
# two further operating points, about 450 iterations per sample at ss_cold, are not run.
def simulate(folder, header, netlist, vdd, corners, sizes):
    """The operating point, then one ngspice session per V_com with the runs of its form.
    Returns what they spent."""
    folder = Path(folder)
    shutil.copy(noise.spiceinit(), folder / ".spiceinit")
    for level in corners:
        for index in range(1, len(FORMS[level].differences_mv) + 1):
            (folder / record_name(level, index)).unlink(missing_ok=True)
    operating, cpu_s = operating_point(folder, header, netlist, vdd, sizes)
    runs, relaxed = {}, []
    for level, corner in corners.items():
        deck = f"session_{tag(level)}.sp"
        (folder / deck).write_text(session_deck(header, netlist, vdd, level, corner, sizes))
        _, runs[level], cpu = noise.ngspice(folder, deck, SESSION_LOG.format(tag=tag(level)))
        cpu_s += cpu
        records = [folder / record_name(level, index) for index in range(1, len(FORMS[level].differences_mv) + 1)]
        if level in RELAXED and not all(record.is_file() for record in records):
            relaxed.append(level)
            deck = f"session_{tag(level)}_relaxed.sp"
            (folder / deck).write_text(session_deck(header, netlist, vdd, level, corner, sizes,
                                                    stepping=RELAXED[level]))
            _, spent, cpu = noise.ngspice(folder, deck, SESSION_LOG.format(tag=f"{tag(level)}_relaxed"))
            runs[level] += spent
            cpu_s += cpu
    return Spent(operating, runs, cpu_s, tuple(relaxed))


# estimator

def read_arrivals(folder, level, form, threshold):
    found = []
    for index, difference in enumerate(form.differences_mv, start=1):
        record = function.read(Path(folder) / record_name(level, index), offset.NAMES)
        found.append(offset.arrival(record, threshold, difference, MODE))
    return found


def read_estimates(folder, corners, threshold):
    """The offset benches' estimate at each common mode in its form, from its records, with
    crossings of threshold."""
    return {level: offset.estimate(read_arrivals(folder, level, FORMS[level], threshold), corner)
            for level, corner in corners.items()}


def drift(offsets_mv):
    """The largest change of the offset across the common modes, max - min; nan where any is nan."""
    values = list(offsets_mv)
    if len(values) < 2:
        raise DriftError(f"{len(values)} offsets, where a drift takes two or more")
    if not all(math.isfinite(value) for value in values):
        return math.nan
    return max(values) - min(values)


# report

def lines(estimates, corners, spent=None):
    out = [f"offset_{tag(level)}_mv = {offset.number(estimates[level].offset_mv)}" for level in corners]
    out.append(f"drift_mv = {offset.number(drift(item.offset_mv for item in estimates.values()))}")
    out += [f"line_difference_{tag(level)}_ps = {offset.number(value)}"
            for level in corners for value in estimates[level].differences_ps]
    for level, corner in corners.items():
        form, result = FORMS[level], estimates[level]
        predicted = f"{corner.gain_s_per_v * 1e9:.4g} ps/mV at {corner.name}"
        if form.shortcut:
            text = (f"V_com {level} V, {form_name(form)}: the lines' time difference at 0 mV over the "
                    f"predicted gain of {predicted}")
        else:
            levels = " and ".join(f"{value:+g} mV" for value in form.differences_mv)
            slope = math.nan if result.missing else result.gain_ps_per_mv
            text = (f"V_com {level} V, {form_name(form)}: the zero of the lines' time difference through "
                    f"{levels}, slope {offset.number(slope, 4)} ps/mV against the predicted {predicted}")
        if spent:
            text += f"; {spent.runs[level]} Newton iterations"
        out.append(text)
    if spent:
        out.append(f"the operating point with clk low at V_com {NOMINAL} V: {spent.operating} Newton iterations")
        for level in spent.relaxed:
            out.append(f"V_com {level} V: the run at {STEPPING[level].options} wrote no record, so it ran again "
                       f"with {RELAXED[level].options} alone; its iterations include both")
    for level in corners:
        result = estimates[level]
        if abs(result.unbounded_mv) > offset.RANGE_MV:
            out.append(f"at V_com {level} V the zero at {result.unbounded_mv:.4g} mV lies outside the input range "
                       f"and is printed as {result.offset_mv:g} mV")
        for text in result.missing:
            out.append(f"at V_com {level} V, {text} never rose, so offset_{tag(level)}_mv and drift_mv are nan")
        if not FORMS[level].shortcut and not result.missing and not result.gain_ps_per_mv > 0:
            out.append(f"at V_com {level} V the lines' time difference does not grow with the input difference, "
                       f"so offset_{tag(level)}_mv and drift_mv are nan")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gougeline.benches.driftbench")
    parser.add_argument("--records", help="judge the records already in this folder, without simulating")
    options = parser.parse_args(argv)
    spent = None
    try:
        corner_name = noise.environment("SIGNOFF_CORNER")
        design = os.environ.get("GOUGELINE_DESIGN", DESIGN)
        try:
            data = clock.design_data(design)
        except clock.ClockError as err:
            raise DriftError(str(err)) from None
        corners = {level: corner_data(data, corner_name, level, design) for level in COMMON_MODES}
        vdd = function.supply()
        if options.records:
            folder = Path(options.records)
        else:
            folder = Path(noise.environment("SIGNOFF_DIR"))
            header, netlist = noise.environment("SIGNOFF_HEADER"), noise.simulated_netlist(folder)
            spent = simulate(folder, header, netlist, vdd, corners, offset.load_sizes(data, design))
            print(f"Total iterations = {spent.iterations}")
            print(f"ngspice_cpu_s = {spent.cpu_s:.1f}")
        estimates = read_estimates(folder, corners, vdd / 2)
    except function.RecordError as err:
        print(f"gougeline.benches.driftbench: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines(estimates, corners, spent)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
