"""The noise of every device of one delay stage at schematic level, by impulse sensitivity in
a chain of four stages with the drawn wiring, as the noise bench counts it on the extracted
comparator (gougeline/benches/devicenoise.py)."""

import math
from dataclasses import dataclass
from pathlib import Path

from gougeline import spice
from gougeline.benches import devicenoise, function
from gougeline.characterise.stage import V_COM
from gougeline.engine import calibration

START_NS = 1
STOP_NS = 16
TSTEP = "20p"
# a quarter of the stage delay apart, coarser than the bench; halving the bench's impulses
# moved its figures by about 2 %
SPACING = 1 / 4

# the stage under test is xdut between t0 and t1; a charge on t1 is timed at t2
NETS = (devicenoise.Net("a", "a", "xdut.a", "t1", "stage"),
        devicenoise.Net("n1", "n1", "xdut.n1", "t1", "stage"),
        devicenoise.Net("n2", "n2", "xdut.n2", "t1", "stage"),
        devicenoise.Net("out", "out", "t1", "t2", "stage"))
PROBES = ("t0", "t1", "t2", "xdut.a")


@dataclass(frozen=True)
class StageNoise:
    """Each device's variance of the stage delay, s², by role, with the band of its flicker."""
    thermal: dict
    flicker: dict
    band_hz: float
    stage_delay_s: float
    cpu_seconds: dict   # run folder name: CPU seconds
    simulated: tuple    # run folders simulated now, not read from the cache

    def total(self, roles=None):
        return sum(self.thermal[role] + self.flicker[role] for role in self.thermal
                   if roles is None or role in roles)


def devices(cell):
    keys = {net.net: net.key for net in NETS}
    found = []
    for device in cell.devices:
        found.append(devicenoise.Device(f"x{device.name}", device.kind, device.name, "stage",
                                        keys.get(device.drain), keys.get(device.source)))
    return found


def impulse_deck(cell, corner, c_out, c_a, saved, impulse="", description="reference", stop_ns=STOP_NS, runs=()):
    return spice.render("calibration_impulse.sp.j2", corner=corner, devices=cell.devices, vin=V_COM,
                        c_out=c_out, c_a=c_a, start_ns=START_NS, tstep=TSTEP, stop_ns=f"{stop_ns:.6g}",
                        description=description, impulse=impulse, saved=saved, raw=calibration.RAW,
                        runs=list(runs))


def pulse(node):
    """A charge q on node, a triangle centred on tq, both parameters of the session."""
    half = devicenoise.PULSE_S
    return f".param tq=1n q=0\niq 0 {node} pwl(0 0 {{tq-{half:g}}} 0 {{tq}} {{q/{half:g}}} {{tq+{half:g}}} 0)"


def sessions(impulses, nets):
    """The impulses grouped into one session per net, each run as its alterparam lines; the
    runs without a charge go with the first net."""
    groups = {net.key: [] for net in nets}
    for item in impulses:
        key = item.net or nets[0].key
        charge = devicenoise.CHARGE_C if item.net else 0.0
        groups[key].append((item, [f"tq={item.time_s:.9e}", f"q={charge:g}"]))
    return {key: runs for key, runs in groups.items() if runs}


def session_crossings(outcome, runs, level, start):
    """The rise of each run's observed net through level, one plot per run in order."""
    if len(outcome.plots) != len(runs):
        raise calibration.RawFileError(f"{outcome.raw}: {len(outcome.plots)} plots for {len(runs)} runs")
    found = {}
    for (item, _), plot in zip(runs, outcome.plots):
        time = [float(value) for value in calibration.vector(plot, "time", outcome.raw)]
        wave = [float(value) for value in calibration.vector(plot, f"v({item.observed})", outcome.raw)]
        moments = [moment for moment in function.crossings(time, wave, level, True) if moment > start]
        if not moments:
            raise calibration.ExtractionError(f"{outcome.raw}: {item.observed} never rose through vdd/2 in "
                                              f"the run at {item.time_s * 1e9:.4f} ns")
        found[item.index] = moments[0]
    return found


def record_of(outcome, names):
    plot = calibration.single_plot(outcome)
    time = calibration.vector(plot, "time", outcome.raw)
    vectors = {name: [float(value) for value in calibration.vector(plot, name, outcome.raw)] for name in names}
    return function.Record(str(outcome.raw), [float(value) for value in time], vectors)


def rise(record, name, level, after):
    found = [moment for moment in function.crossings(record.time, record.vectors[name], level, True)
             if moment > after]
    if not found:
        raise calibration.ExtractionError(f"{record.source}: {name} never rose through vdd/2")
    return found[0]


def sensitivities(impulses, crossing, where):
    """h(t) of every net, in s/C, from each run's crossing against its net's baseline, each
    held by the bench's rule for a sensitivity that starts too late."""
    baseline = {item.observed: crossing[item.index] for item in impulses if item.net is None}
    found = {}
    for item in impulses:
        if item.net is not None:
            shift = (crossing[item.index] - baseline[item.observed]) / devicenoise.CHARGE_C
            found.setdefault(item.net, []).append((item.time_s, shift))
    for net, points in found.items():
        peak = max(abs(value) for _, value in points)
        if not peak > 0:
            raise calibration.ExtractionError(f"{where}: no impulse on {net} moved the crossing")
        try:
            devicenoise.tail(points, peak, f"{where}: net {net}")
        except devicenoise.DeviceNoiseError as err:
            raise calibration.ExtractionError(str(err)) from None
    return found


def characterise(cell, corner, pool, root, c_out, c_a):
    """The stage's noise at one corner, from cached or new runs under root."""
    found = devices(cell)
    level = corner.vdd / 2
    densities = [devicenoise.opvar(device, name) for device in found
                 for name in devicenoise.THERMAL + devicenoise.FLICKER + devicenoise.OPERATING]
    probes = [f"v({name})" for name in PROBES]
    root = Path(root)
    reference = calibration.cached_run(impulse_deck(cell, corner, c_out, c_a, probes + densities),
                                       root / "impulse_reference")
    record = record_of(reference, [*(f"v({name})" for name in PROBES), *densities])
    record = function.Record(record.source, record.time,
                             {function.vector_name(name): values for name, values in record.vectors.items()})
    start = START_NS * 1e-9
    t_in = rise(record, "t0", level, start)
    falls = [moment for moment in function.crossings(record.time, record.vectors["a"], level, False) if moment > t_in]
    if not falls:
        raise calibration.ExtractionError(f"{record.source}: node a never fell through vdd/2")
    t_out = rise(record, "t1", level, t_in)
    t_next = rise(record, "t2", level, t_out)
    impulses = devicenoise.stage_impulses(NETS, (t_in, falls[0], t_out, t_next), spacing=SPACING)
    stop_ns = (t_next + 0.5 * (t_next - t_in)) * 1e9
    nodes = {net.key: net for net in NETS}

    # one ngspice session per net, since a separate run per impulse spends most of its time
    # starting ngspice and loading the models
    grouped = sessions(impulses, NETS)
    observed = sorted({f"v({net.observed})" for net in NETS})
    futures = {key: pool.submit(calibration.cached_run,
                                impulse_deck(cell, corner, c_out, c_a, observed, pulse(nodes[key].node),
                                             f"charges on {key}", stop_ns, [alters for _, alters in runs]),
                                root / f"impulses_{key}")
               for key, runs in grouped.items()}
    crossing = {}
    cpu = {"impulse_reference": reference.cpu_seconds}
    simulated = ["impulse_reference"] if reference.simulated else []
    for key, runs in grouped.items():
        outcome = futures[key].result()
        cpu[f"impulses_{key}"] = outcome.cpu_seconds
        if outcome.simulated:
            simulated.append(f"impulses_{key}")
        crossing.update(session_crossings(outcome, runs, level, start))
    sensitivity = sensitivities(impulses, crossing, corner.name)

    band = 1 / (2 * (t_out - t_in))
    thermal, flicker = {}, {}
    for device in found:
        try:
            item = devicenoise.contribution(device, record, sensitivity, band)
        except devicenoise.DeviceNoiseError as err:
            raise calibration.ExtractionError(f"{corner.name}: {err}") from None
        thermal[device.role] = item.thermal_s2
        flicker[device.role] = item.flicker_s2
    return StageNoise(thermal, flicker, band, t_out - t_in, cpu, tuple(simulated))
