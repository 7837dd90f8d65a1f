"""The noise bench: the noise of every device of a delay stage and of a tap multiplexer, each
referred to the input by its impulse sensitivity on the extracted comparator.

A charge put on a net at a time t moves the next crossing by h(t). A device whose channel
noise density S(t) flows from its drain to its source moves it by the integral of
i(t) (h_s - h_d), so its thermal noise gives the variance (S/2) times the integral of
(h_d - h_s)^2 and its flicker noise, slow against one decision, that of a quasi-static
current with the density sfl/f between FLICKER_LOW_HZ and 1/(2 t_stage).

signoff runs it with the system python3, so this module uses the standard library only.
"""

import argparse
import bisect
import math
import os
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from gougeline import parasitics
from gougeline.benches import clock, function, noise

TAPS = function.TAPS
SIDES = function.SIDES
VCOM = function.VCOM
DESIGN = noise.DESIGN
TSTEP = "20p"

# stage 2 of the p line stands for every stage, and the p line's multiplexer for both
LINE = "p"
STAGE = 2
SMALL_MV = 1.0
GAIN_MV = 10.0

# 1 fC moves node a by about 20 mV; twice the charge moved the crossing 2.001 times as far
CHARGE_C = 1e-15
PULSE_S = 2e-12

# impulse times, as shares of the stage delay (or of the multiplexer's), from the net's
# first time to the observed crossing
SPACING = 1 / 6
MUX_SPACING = 1 / 5
# Before a net's first impulse the comparator rests with clk high and the stage not yet
# reached, so a sensitivity still above EDGE_SHARE of its peak there must grow from the first
# impulse to the second: it is taken to decay further back as exp(t/tau) under the density of
# the first impulse's time. The last impulse sits at the observed crossing, past which a
# charge can no longer move it.
EDGE_SHARE = 0.1
FLICKER_LOW_HZ = 1.0

THERMAL = ("sid", "sidedge")
FLICKER = ("sfl", "sfledge")
OPERATING = ("gm",)


class DeviceNoiseError(function.RecordError):
    pass


# the nets and devices

@dataclass(frozen=True)
class Net:
    key: str          # a, n1, n2, out, tap, m, mb, line
    net: str          # logical net of the extracted netlist
    node: str         # the piece that the charge goes into
    observed: str     # the net whose rise through vdd/2 is timed
    part: str         # stage or mux


@dataclass(frozen=True)
class Device:
    name: str
    kind: str         # nmos or pmos
    role: str
    part: str
    drain: str        # net key or None for a net with no sensitivity
    source: str


def stage_nets(line=LINE, stage=STAGE):
    prefix = f"xline{line}_xs{stage}"
    return {"a": f"{prefix}_a", "n1": f"{prefix}_n1", "n2": f"{prefix}_n2", "out": f"tap{line}{stage}"}


def mux_nets(line=LINE):
    return {"tap": f"tap{line}1", "m": f"xline{line}_xmux_m", "mb": f"xline{line}_xmux_mb", "line": f"line{line}"}


def instances(text):
    """(name, drain, gate, source, model) of every transistor of a flat netlist."""
    found = []
    for line in parasitics.logical_lines(text):
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        if len(words) < 6 or not words[5].lower().startswith("sg13_lv_"):
            raise DeviceNoiseError(f"not an sg13_lv transistor: {line.strip()[:80]!r}")
        found.append((words[0], words[1], words[2], words[3], words[5].lower()))
    if not found:
        raise DeviceNoiseError("the netlist holds no transistor")
    return found


def stage_role(kind, gate, drain, source, nets):
    if gate == nets["a"]:
        if drain == source == "vss":
            return "mcl"
        return {"pmos": "mp2", "nmos": "mn2"}[kind]
    if gate.startswith("vin"):
        return "mst"
    if gate.startswith("ctl"):
        return {"pmos": "mkp", "nmos": "men"}[kind]
    return {"pmos": "mpu", "nmos": "mnin"}[kind]


def mux_role(kind, gate, nets):
    if gate == nets["m"]:
        return f"buffer_{kind[0]}1"
    if gate == nets["mb"]:
        return f"buffer_{kind[0]}2"
    if gate == "sel0":
        return "hold"
    if gate == "sel1" or gate == "selb1":
        return f"tg1_{kind[0]}"
    return f"tg_off_{kind[0]}"


def devices(text, line=LINE, stage=STAGE):
    """The stage's devices and the multiplexer's, each terminal as the key of its net.

    Raises when a net has no device terminal or a device of the signal path is missing, since
    the extraction then differs from the cells that the bench was written for."""
    stage_of, mux_of = stage_nets(line, stage), mux_nets(line)
    keys = {net: key for key, net in stage_of.items()}
    keys.update({net: key for key, net in mux_of.items()})
    inner = {stage_of[name] for name in ("a", "n1", "n2")}
    found, nodes = [], {}
    for name, drain, gate, source, model in instances(text):
        kind = "pmos" if model.endswith("pmos") else "nmos"
        d, g, s = (parasitics.net_of(node).lower() for node in (drain, gate, source))
        if d in inner or s in inner or g == stage_of["a"]:
            part, role = "stage", stage_role(kind, g, d, s, stage_of)
            terminals = {key: keys.get(net) if keys.get(net) in stage_of else None
                         for key, net in (("d", d), ("s", s))}
        elif d in set(mux_of.values()) - {mux_of["tap"]} or s in set(mux_of.values()) - {mux_of["tap"]}:
            part, role = "mux", mux_role(kind, g, mux_of)
            terminals = {key: keys.get(net) if keys.get(net) in mux_of else None
                         for key, net in (("d", d), ("s", s))}
        else:
            continue
        for node, key in ((drain, terminals["d"]), (source, terminals["s"])):
            if key is not None:
                nodes.setdefault(key, []).append(node)
        found.append(Device(name, kind, role, part, terminals["d"], terminals["s"]))
    wanted = {"mst", "men", "mnin", "mpu", "mp2", "mn2"}
    missing = sorted(wanted - {item.role for item in found if item.part == "stage"})
    missing += sorted({"tg1_n", "tg1_p", "buffer_n1", "buffer_p1", "buffer_n2", "buffer_p2"}
                      - {item.role for item in found if item.part == "mux"})
    if missing:
        raise DeviceNoiseError(f"no {', '.join(missing)} in the extracted netlist")
    nets = []
    for key, net in {**stage_of, **mux_of}.items():
        pieces = nodes.get(key)
        if not pieces:
            raise DeviceNoiseError(f"no device terminal on net {net}")
        # the piece most terminals share, the first by name where they tie
        node = min(set(pieces), key=lambda piece: (-pieces.count(piece), piece))
        part = "stage" if key in stage_of else "mux"
        if part == "mux":
            observed = mux_of["line"]
        elif key == "out":
            observed = f"tap{line}{stage + 1}"
        else:
            observed = stage_of["out"]
        nets.append(Net(key, net, node, observed, part))
    return tuple(found), tuple(nets)


# decks

def probe(net):
    return "v(clk)" if net == "clk" else f"v(xdut.{net})"


def opvar(device, name, prefix="xdut."):
    return f"@n.{prefix}{device.name.lower()}.nsg13_lv_{device.kind}[{name}]"


def header_lines(title, header, netlist, mode, extra=()):
    return [f"* {title}",
            f".include {header}",
            f".include {netlist}",
            f".include nodeset{mode}.inc",
            ".option noinit",
            f".param dv={SMALL_MV:g}m",
            *extra]


def operating_deck(header, netlist, vdd, mode):
    return "\n".join([
        f"* tdc_comparator device noise bench: operating point with clk low in mode {mode}",
        f".include {header}",
        f".include {netlist}",
        ".option noopiter noinit",
        f".param dv={SMALL_MV:g}m",
        *noise.sources(vdd, mode=mode),
        *noise.operating_control(f"operating{mode}.txt")])


def run_lines(label, saved, watched, level, bound_ns, record, alters=()):
    # delete all clears the save list with the breakpoints, so it is given again
    return [f"* {label}",
            *(f"alterparam {item}" for item in alters),
            "reset",
            "delete all",
            f"save {saved}",
            f"stop when {watched} > {level:.6g}",
            f"tran {TSTEP} {bound_ns:.4g}n",
            "rusage totiter",
            f"wrdata {record} {saved}",
            "destroy all"]


def control_open():
    return [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale"]


def stage_probes(line=LINE, stage=STAGE):
    nets = stage_nets(line, stage)
    return ["clk", f"tap{line}{stage - 1}", nets["out"], f"tap{line}{stage + 1}", nets["a"]]


def mux_probes(line=LINE):
    nets = mux_nets(line)
    return ["clk", nets["tap"], nets["m"], nets["line"]]


def reference_deck(header, netlist, vdd, mode, found, bound_ns):
    """The noiseless run that the devices' densities come from, and in mode 7 the runs at
    ±GAIN_MV that give the gain of every tap."""
    level = vdd / 2
    part = "stage" if mode == TAPS else "mux"
    names = stage_probes() if part == "stage" else mux_probes()
    densities = [opvar(device, name) for device in found if device.part == part
                 for name in THERMAL + FLICKER + OPERATING]
    saved = " ".join([probe(name) for name in names] + densities)
    watched = probe(f"tap{LINE}{STAGE + 1}" if part == "stage" else mux_nets()["line"])
    lines = header_lines(f"tdc_comparator device noise bench, reference runs in mode {mode}", header, netlist, mode,
                         noise.sources(vdd, mode=mode))
    lines += [f"blast last 0 v=min({probe(f'tapp{TAPS}')},{probe(f'tapn{TAPS}')})"] if mode == TAPS else []
    lines += control_open()
    lines += run_lines("reference", saved, watched, level, bound_ns, f"reference{mode}.txt", (f"dv={SMALL_MV:g}m",))
    if mode == TAPS:
        taps = " ".join(probe(f"tap{side}{tap}") for side in SIDES for tap in range(1, TAPS + 1))
        for sign, record in ((1, "gain_high.txt"), (-1, "gain_low.txt")):
            lines += run_lines(f"gain at {sign * GAIN_MV:+g} mV", f"v(clk) {taps} v(last)", "v(last)", level, bound_ns,
                               record, (f"dv={sign * GAIN_MV:g}m",))
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


@dataclass(frozen=True)
class Impulse:
    index: int
    net: str          # key, or None for the baseline of an observed net
    time_s: float
    observed: str

    @property
    def record(self):
        return f"impulse{self.index:03d}.txt"


def impulse_deck(header, netlist, vdd, mode, nets, impulses, bound_ns):
    """One run per impulse in one session: the charge CHARGE_C put on one net at the
    impulse's time, none on the others."""
    level = vdd / 2
    params = [f".param tq=1n {' '.join(f'q{net.key}=0' for net in nets)}"]
    half = PULSE_S
    sources = [f"iq{net.key} 0 xdut.{net.node} pwl(0 0 {{tq-{half:g}}} 0 {{tq}} {{q{net.key}/{half:g}}} "
               f"{{tq+{half:g}}} 0)" for net in nets]
    lines = header_lines(f"tdc_comparator device noise bench, {len(impulses)} impulse runs in mode {mode}",
                         header, netlist, mode, [*params, *noise.sources(vdd, mode=mode), *sources])
    lines += control_open()
    for item in impulses:
        alters = [f"tq={item.time_s:.6g}"]
        alters += [f"q{net.key}={CHARGE_C if net.key == item.net else 0:g}" for net in nets]
        label = f"impulse {item.index}: {item.net or 'none'} at {item.time_s * 1e9:.4f} ns"
        lines += run_lines(label, probe(item.observed), probe(item.observed), level, bound_ns, item.record, alters)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def times(start, stop, step):
    count = max(2, int(math.floor((stop - start) / step + 1e-9)) + 1)
    return [start + index * (stop - start) / (count - 1) for index in range(count)]


def stage_impulses(nets, marks, first_index=1, spacing=SPACING):
    """The impulses of the stage's nets from the reference's crossings: tap 1 rises at t_in,
    node a falls at t_a, tap 2 and tap 3 rise at t_out and t_next."""
    t_in, t_a, t_out, t_next = marks
    delay = t_out - t_in
    start = t_in - 0.75 * delay
    spans = {"a": (start, t_out), "n1": (start, t_out), "n2": (start, t_out), "out": (start, t_next)}
    return _impulses(nets, spans, delay * spacing, first_index)


def mux_impulses(nets, marks, first_index=1):
    """The impulses of the multiplexer's nets: its tap rises at t_tap and its output at t_line."""
    t_tap, t_line = marks
    delay = t_line - t_tap
    # the tap rises slowly through the multiplexer's load, so its sensitivity starts early
    start = t_tap - 1.25 * delay
    spans = {key: (start, t_line) for key in ("tap", "m", "mb", "line")}
    return _impulses(nets, spans, delay * MUX_SPACING, first_index)


def _impulses(nets, spans, step, first_index):
    # no impulse before clk has risen; the comparator rests at its operating point until then,
    # which the tail before the first impulse stands for
    floor = (noise.CLK_START_NS + noise.EDGE_NS) * 1e-9 + 2 * PULSE_S
    spans = {key: (max(start, floor), stop) for key, (start, stop) in spans.items()}
    found = []
    observed = sorted({net.observed for net in nets})
    for name in observed:
        middle = min(spans[net.key][0] for net in nets if net.observed == name)
        found.append(Impulse(first_index + len(found), None, middle, name))
    for net in nets:
        start, stop = spans[net.key]
        for moment in times(start, stop, step):
            found.append(Impulse(first_index + len(found), net.key, moment, net.observed))
    return found


# records

def rise(record, name, level, after):
    found = [moment for moment in function.crossings(record.time, record.vectors[name], level, True) if moment > after]
    if not found:
        raise DeviceNoiseError(f"{record.source}: {name} never rose through vdd/2 after {after * 1e9:.4g} ns")
    return found[0]


def fall(record, name, level, after):
    found = [moment for moment in function.crossings(record.time, record.vectors[name], level, False)
             if moment > after]
    if not found:
        raise DeviceNoiseError(f"{record.source}: {name} never fell through vdd/2 after {after * 1e9:.4g} ns")
    return found[0]


def clock_rise(record, level):
    edges = function.crossings(record.time, record.vectors["clk"], level, True)
    if len(edges) != 1:
        raise DeviceNoiseError(f"{record.source}: clk rises {len(edges)} times, not once")
    return edges[0]


def stage_marks(record, level, line=LINE, stage=STAGE):
    start = clock_rise(record, level)
    t_in = rise(record, f"tap{line}{stage - 1}", level, start)
    t_a = fall(record, stage_nets(line, stage)["a"], level, t_in)
    t_out = rise(record, f"tap{line}{stage}", level, t_in)
    t_next = rise(record, f"tap{line}{stage + 1}", level, t_out)
    if not t_in < t_a < t_out < t_next:
        raise DeviceNoiseError(f"{record.source}: the stage's crossings are out of order")
    return t_in, t_a, t_out, t_next


def mux_marks(record, level, line=LINE):
    start = clock_rise(record, level)
    nets = mux_nets(line)
    t_tap = rise(record, nets["tap"], level, start)
    return t_tap, rise(record, nets["line"], level, t_tap)


def sensitivities(folder, impulses, level):
    """h(t) of every net, in s/C, from the shift of its observed crossing against the baseline."""
    crossing = {}
    for item in impulses:
        record = function.read(Path(folder) / item.record, (item.observed,))
        moments = function.crossings(record.time, record.vectors[item.observed], level, True)
        if not moments:
            raise DeviceNoiseError(f"{record.source}: {item.observed} never rose through vdd/2")
        crossing[item.index] = moments[0]
    baseline = {item.observed: crossing[item.index] for item in impulses if item.net is None}
    found = {}
    for item in impulses:
        if item.net is None:
            continue
        if item.observed not in baseline:
            raise DeviceNoiseError(f"no baseline run for {item.observed}")
        found.setdefault(item.net, []).append((item.time_s, (crossing[item.index] - baseline[item.observed]) / CHARGE_C))
    for net, points in found.items():
        peak = max(abs(value) for _, value in points)
        if not peak > 0:
            raise DeviceNoiseError(f"net {net}: no impulse moved the crossing")
        tail(points, peak, f"net {net}")
    return found


def tail(points, peak, what):
    """The time constant of the decay before the first point, or 0 for a sensitivity that has
    fallen within EDGE_SHARE of peak there; raises where it neither has fallen nor grows."""
    (t0, h0), (t1, h1) = points[0], points[1]
    if abs(h0) <= EDGE_SHARE * peak:
        return 0.0
    if h0 * h1 <= 0 or abs(h1) <= abs(h0):
        raise DeviceNoiseError(f"{what}: the sensitivity at the first impulse is {abs(h0) / peak:.0%} of its peak "
                               "and does not grow towards the second, so the impulses start too late to cover it")
    return (t1 - t0) / math.log(abs(h1) / abs(h0))


class Piecewise:
    """Linear through (time, value) points, zero outside them."""

    def __init__(self, points):
        self.times = [moment for moment, _ in points]
        self.values = [value for _, value in points]

    def __call__(self, moment):
        times = self.times
        if not times or moment < times[0] or moment > times[-1]:
            return 0.0
        index = bisect.bisect_right(times, moment)
        if index >= len(times):
            return self.values[-1]
        t0, t1 = times[index - 1], times[index]
        v0, v1 = self.values[index - 1], self.values[index]
        return v0 if t1 == t0 else v0 + (v1 - v0) * (moment - t0) / (t1 - t0)


@dataclass(frozen=True)
class Contribution:
    device: Device
    thermal_s2: float
    flicker_s2: float
    port_s2: float    # the starving device's gate under a white source of the port's density


def contribution(device, reference, found, band, port_density=0.0, step=1e-12, prefix="xdut."):
    """The variance of the observed crossing from one device's channel noise."""
    nets = [key for key in (device.drain, device.source) if key is not None]
    if not nets:
        return Contribution(device, 0.0, 0.0, 0.0)
    for key in nets:
        if key not in found:
            raise DeviceNoiseError(f"{device.name} ({device.role}): no sensitivity of net {key}")
    start = min(found[key][0][0] for key in nets)
    stop = max(found[key][-1][0] for key in nets)
    series = {}
    for name in THERMAL + FLICKER + OPERATING:
        vector = opvar(device, name, prefix)
        if vector not in reference.vectors:
            raise DeviceNoiseError(f"{reference.source}: no {vector}")
        values = reference.vectors[vector]
        if name != "gm" and min(values) < 0:
            raise DeviceNoiseError(f"{reference.source}: {vector} is negative")
        series[name] = Piecewise(list(zip(reference.time, values)))
    drain = Piecewise(found[device.drain]) if device.drain else (lambda moment: 0.0)
    source = Piecewise(found[device.source]) if device.source else (lambda moment: 0.0)
    firsts = sorted({found[key][0][0] for key in nets})
    if len(firsts) != 1:
        raise DeviceNoiseError(f"{device.name} ({device.role}): its nets' impulses start at different times")
    seconds = [found[key][1][0] for key in nets]
    shifts = [(moment, drain(moment) - source(moment)) for moment in (firsts[0], min(seconds))]
    peak = max(abs(drain(moment) - source(moment)) for moment in
               sorted({moment for key in nets for moment, _ in found[key]}))
    decay = tail(shifts, peak, f"{device.name} ({device.role})") if peak > 0 else 0.0
    count = max(2, int((stop - start) / step) + 1)
    width = (stop - start) / (count - 1)
    thermal = port = 0.0
    flicker = {name: 0.0 for name in FLICKER}
    for index in range(count):
        moment = start + index * width
        weight = width * (0.5 if index in (0, count - 1) else 1.0)
        shift = drain(moment) - source(moment)
        if shift == 0.0:
            continue
        thermal += weight * sum(series[name](moment) for name in THERMAL) / 2 * shift ** 2
        for name in FLICKER:
            flicker[name] += weight * math.sqrt(series[name](moment)) * shift
        if port_density:
            port += weight * series["gm"](moment) ** 2 * port_density / 2 * shift ** 2
    if decay:
        # the exponential tail before the first impulse, at the density of that time
        head = shifts[0][1]
        thermal += sum(series[name](start) for name in THERMAL) / 2 * head ** 2 * decay / 2
        for name in FLICKER:
            flicker[name] += math.sqrt(series[name](start)) * head * decay
        if port_density:
            port += series["gm"](start) ** 2 * port_density / 2 * head ** 2 * decay / 2
    return Contribution(device, thermal, math.log(band / FLICKER_LOW_HZ) * sum(value ** 2 for value in flicker.values()),
                        port)


def gains(folder, level):
    """The time difference tap n minus tap p per volt of vinp - vinn, at every tap."""
    names = ("clk", *(f"tap{side}{tap}" for side in SIDES for tap in range(1, TAPS + 1)))
    differences = {}
    for sign, record in ((1, "gain_high.txt"), (-1, "gain_low.txt")):
        data = function.read(Path(folder) / record, names)
        start = clock_rise(data, level)
        differences[sign] = [rise(data, f"tapn{tap}", level, start) - rise(data, f"tapp{tap}", level, start)
                             for tap in range(1, TAPS + 1)]
    return [(high - low) / (2 * GAIN_MV * 1e-3) for high, low in zip(differences[1], differences[-1])]


# the whole bench

@dataclass(frozen=True)
class Result:
    contributions: tuple
    gains: list          # s/V at taps 1 to 7
    stage_delay_s: float
    mux_delay_s: float
    band_hz: float

    def variance(self, part, kinds=("thermal", "flicker"), roles=None):
        total = 0.0
        for item in self.contributions:
            if item.device.part != part or (roles is not None and item.device.role not in roles):
                continue
            total += (item.thermal_s2 if "thermal" in kinds else 0.0) + (item.flicker_s2 if "flicker" in kinds else 0.0)
        return total

    def noise_v(self, mode, stage_s2=None, mux_s2=None):
        """The input-referred noise of a mode: 2N stages and two multiplexers over the tap's gain."""
        stage_s2 = self.variance("stage") if stage_s2 is None else stage_s2
        mux_s2 = self.variance("mux") if mux_s2 is None else mux_s2
        gain = self.gains[mode - 1]
        if not gain > 0:
            return math.nan
        return math.sqrt(2 * mode * stage_s2 + 2 * mux_s2) / gain

    @property
    def port_s2(self):
        return sum(item.port_s2 for item in self.contributions)


def simulate(folder, header, netlist, vdd, corner, found, nets):
    """Operating points, reference runs and impulse runs of both modes. Returns the Newton
    iterations and CPU seconds, and the impulses of each mode."""
    folder = Path(folder)
    shutil.copy(noise.spiceinit(), folder / ".spiceinit")
    level = vdd / 2
    iterations = cpu = 0
    impulses = {}
    for mode in (TAPS, 1):
        (folder / f"operating{mode}.sp").write_text(operating_deck(header, netlist, vdd, mode))
        _, count, seconds = noise.ngspice(folder, f"operating{mode}.sp", f"operating{mode}.log")
        iterations, cpu = iterations + count, cpu + seconds
        try:
            text = (folder / f"operating{mode}.txt").read_text()
        except FileNotFoundError:
            raise DeviceNoiseError(f"{folder}: the operating point of mode {mode} wrote nothing") from None
        (folder / f"nodeset{mode}.inc").write_text(noise.nodeset(text, folder / f"operating{mode}.txt"))
        bound_ns = noise.CLK_START_NS + noise.BOUND * corner.delay_s[mode] * 1e9
        (folder / f"reference{mode}.sp").write_text(reference_deck(header, netlist, vdd, mode, found, bound_ns))
        _, count, seconds = noise.ngspice(folder, f"reference{mode}.sp", f"reference{mode}.log")
        iterations, cpu = iterations + count, cpu + seconds
        part = "stage" if mode == TAPS else "mux"
        mine = [net for net in nets if net.part == part]
        names = stage_probes() if part == "stage" else mux_probes()
        names = names + ([stage_nets()["a"]] if part == "stage" else [])
        record = function.read(folder / f"reference{mode}.txt", tuple(dict.fromkeys(names)))
        if part == "stage":
            marks = stage_marks(record, level)
            impulses[mode] = stage_impulses(mine, marks)
        else:
            impulses[mode] = mux_impulses(mine, mux_marks(record, level), first_index=1000)
        deck = f"impulses{mode}.sp"
        (folder / deck).write_text(impulse_deck(header, netlist, vdd, mode, mine, impulses[mode], bound_ns))
        _, count, seconds = noise.ngspice(folder, deck, f"impulses{mode}.log")
        iterations, cpu = iterations + count, cpu + seconds
    return iterations, cpu, impulses


def estimate(folder, vdd, corner, found, nets, impulses):
    level = vdd / 2
    folder = Path(folder)
    stage_record = function.read(folder / f"reference{TAPS}.txt", reference_names(found, "stage"))
    mux_record = function.read(folder / "reference1.txt", reference_names(found, "mux"))
    t_in, _, t_out, _ = stage_marks(stage_record, level)
    t_tap, t_line = mux_marks(mux_record, level)
    stage_delay, mux_delay = t_out - t_in, t_line - t_tap
    band = 1 / (2 * stage_delay)
    found_h = sensitivities(folder, impulses[TAPS], level)
    found_h.update(sensitivities(folder, impulses[1], level))
    port_density = 2 * corner.amplitude_v ** 2 * corner.interval_s
    contributions = []
    for device in found:
        record = stage_record if device.part == "stage" else mux_record
        density = port_density if device.role == "mst" else 0.0
        contributions.append(contribution(device, record, found_h, band, density))
    return Result(tuple(contributions), gains(folder, level), stage_delay, mux_delay, band)


def reference_names(found, part):
    names = stage_probes() if part == "stage" else mux_probes()
    vectors = [opvar(device, name) for device in found if device.part == part
               for name in THERMAL + FLICKER + OPERATING]
    return tuple(dict.fromkeys(names + vectors))


def number(value, digits=4):
    return "nan" if not math.isfinite(value) else f"{value:.{digits}g}"


def lines(result, corner):
    out = []
    modes = range(1, TAPS + 1)
    noise_of = {mode: result.noise_v(mode) for mode in modes}
    out += [f"noise_m7_uv = {number(noise_of[TAPS] * 1e6)}",
            f"noise_m1_uv = {number(noise_of[1] * 1e6)}"]
    out += [f"noise_uv = {number(noise_of[mode] * 1e6)}" for mode in modes]
    out += [f"noise_error_pct = {number((noise_of[mode] / corner.noise_v[mode] - 1) * 100)}" for mode in modes]
    out += [f"tap_gain_ps_per_mv = {number(gain * 1e9)}" for gain in result.gains]
    thermal = {mode: result.noise_v(mode, result.variance("stage", ("thermal",)), result.variance("mux", ("thermal",)))
               for mode in (1, TAPS)}
    starving = result.noise_v(TAPS, result.variance("stage", ("thermal",), {"mst"}), 0.0)
    port = result.noise_v(TAPS, result.port_s2, 0.0)
    out += [f"thermal_m7_uv = {number(thermal[TAPS] * 1e6)}",
            f"thermal_m1_uv = {number(thermal[1] * 1e6)}",
            f"starving_m7_uv = {number(starving * 1e6)}",
            f"port_source_m7_uv = {number(port * 1e6)}",
            f"stage_thermal_fs = {number(math.sqrt(result.variance('stage', ('thermal',))) * 1e15)}",
            f"stage_flicker_fs = {number(math.sqrt(result.variance('stage', ('flicker',))) * 1e15)}",
            f"mux_thermal_fs = {number(math.sqrt(result.variance('mux', ('thermal',))) * 1e15)}",
            f"mux_flicker_fs = {number(math.sqrt(result.variance('mux', ('flicker',))) * 1e15)}",
            f"stage_delay_ns = {number(result.stage_delay_s * 1e9)}",
            f"mux_delay_ns = {number(result.mux_delay_s * 1e9)}",
            f"flicker_band_mhz = {number(result.band_hz / 1e6)}"]
    for item in sorted(result.contributions, key=lambda item: (item.device.part, item.device.role, item.device.name)):
        if item.thermal_s2 or item.flicker_s2:
            out.append(f"{item.device.part} {item.device.role} ({item.device.name}): thermal "
                       f"{math.sqrt(item.thermal_s2) * 1e15:.1f} fs, flicker {math.sqrt(item.flicker_s2) * 1e15:.1f} fs")
    out.append(f"stage {STAGE} of line {LINE} stands for all 2N stages of mode N and the line's multiplexer, "
               "timed in mode 1, for both; the detector's noise is not counted")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gougeline.benches.devicenoise")
    parser.add_argument("--records", help="judge the records already in this folder, without simulating")
    options = parser.parse_args(argv)
    try:
        corner_name = noise.environment("SIGNOFF_CORNER")
        design = os.environ.get("GOUGELINE_DESIGN", DESIGN)
        try:
            data = clock.design_data(design)
        except clock.ClockError as err:
            raise DeviceNoiseError(str(err)) from None
        corner = noise.corner_data(data, corner_name, design)
        vdd = function.supply()
        if options.records:
            folder = Path(options.records)
            netlist = folder / parasitics.REDUCED
            if not netlist.is_file():
                netlist = Path(noise.environment("SIGNOFF_NETLIST"))
        else:
            folder = Path(noise.environment("SIGNOFF_DIR"))
            netlist = Path(noise.simulated_netlist(folder))
        try:
            text = netlist.read_text()
        except (OSError, UnicodeDecodeError) as err:
            raise DeviceNoiseError(f"{netlist}: unreadable ({err})") from None
        found, nets = devices(text)
        if options.records:
            impulses = planned(folder, vdd, nets)
        else:
            iterations, cpu, impulses = simulate(folder, noise.environment("SIGNOFF_HEADER"), netlist, vdd, corner,
                                                 found, nets)
            print(f"Total iterations = {iterations}")
            print(f"ngspice_cpu_s = {cpu:.1f}")
        result = estimate(folder, vdd, corner, found, nets, impulses)
    except function.RecordError as err:
        print(f"gougeline.benches.devicenoise: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines(result, corner)))
    return 0


def planned(folder, vdd, nets):
    """The impulses of both modes, planned again from the reference records in folder."""
    level = vdd / 2
    stage_record = function.read(Path(folder) / f"reference{TAPS}.txt",
                                 tuple(dict.fromkeys(stage_probes() + [stage_nets()["a"]])))
    mux_record = function.read(Path(folder) / "reference1.txt", tuple(mux_probes()))
    return {TAPS: stage_impulses([net for net in nets if net.part == "stage"], stage_marks(stage_record, level)),
            1: mux_impulses([net for net in nets if net.part == "mux"], mux_marks(mux_record, level), first_index=1000)}


if __name__ == "__main__":
    sys.exit(main())
