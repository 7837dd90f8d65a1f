"""The mode decoder stepped through every code, its outputs judged against the table."""

from dataclasses import dataclass
from pathlib import Path

from gougeline import spice, waveform
from gougeline.cells import mode_decoder

CODES = 8
BITS = 3
CODE_NS = 5.0
EDGE_NS = 0.1

OUTPUTS = [port for port, direction in mode_decoder.ports().items() if direction == "output"]


def schedule(vdd, code_ns=CODE_NS):
    """PWL text of set0..set2 counting from code 0 to 7, and the run's end in ns."""
    sources = []
    for bit in range(BITS):
        changes = [(code * code_ns, (code >> bit) & 1) for code in range(CODES)]
        sources.append((f"set{bit}", spice.pwl(changes, vdd, EDGE_NS)))
    return sources, CODES * code_ns


def sample_ns(code, code_ns=CODE_NS):
    """End of a code, one edge before the next code starts."""
    return (code + 1) * code_ns - EDGE_NS


@dataclass
class DecoderRun:
    corner: str
    vdd: float
    levels: dict  # code -> {output: volts}
    cpu_s: float

    def errors(self):
        """Distance of every output from its expected rail, as a fraction of vdd."""
        found = {}
        for code, levels in self.levels.items():
            expected = mode_decoder.expected(code)
            for output, value in levels.items():
                found[code, output] = waveform.rail_error(value, expected[output] * self.vdd, self.vdd)
        return found

    def worst(self):
        """The code, output and rail error farthest from the table."""
        errors = self.errors()
        code, output = max(errors, key=errors.get)
        return code, output, errors[code, output]

    def misses(self, fraction):
        expected = {code: mode_decoder.expected(code) for code in self.levels}
        return [(code, output, self.levels[code][output], expected[code][output])
                for (code, output), error in self.errors().items() if error > fraction]


def measure(record, corner_name, vdd, code_ns=CODE_NS, cpu_s=0.0):
    levels = {code: {output: waveform.level(record, f"v({output})", sample_ns(code, code_ns) * 1e-9)
                     for output in OUTPUTS}
              for code in range(CODES)}
    return DecoderRun(corner_name, vdd, levels, cpu_s)


def transient(netlist, corner, run_dir, tstep="20p", code_ns=CODE_NS):
    """One transient of the decoder in netlist through codes 0 to 7, outputs unloaded."""
    sources, stop = schedule(corner.vdd, code_ns)
    vectors = [f"v({output})" for output in OUTPUTS]
    deck = spice.render("decoder_transient.sp.j2", corner=corner, tstep=tstep, stop_ns=stop,
                        netlist=str(Path(netlist).resolve()), sources=sources,
                        ports=list(mode_decoder.ports()), vectors=vectors, raw="decoder.raw")
    _, cpu = spice.run_timed(deck, run_dir, "decoder_transient.sp")
    record = waveform.read(Path(run_dir) / "decoder.raw", vectors)
    return measure(record, corner.name, corner.vdd, code_ns, cpu)


def report_rows(runs, fraction):
    rows = ["| corner | worst output | code | off its rail (mV) | margin to the limit (% of vdd) "
            "| ngspice CPU (s) |", "|" + "---|" * 6]
    for run in runs:
        code, output, error = run.worst()
        rows.append(f"| {run.corner} | {output} | {code} | {error * run.vdd * 1e3:.2f} "
                    f"| {(fraction - error) * 100:.2f} | {run.cpu_s:.2f} |")
    return rows
