"""Running ngspice decks and reading what they print."""

import math
import os
import re
import resource
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import jinja2

# a template is found by name in the templates folder of any part
PARTS = ("engine", "benches", "characterise", "checks")
TEMPLATES = jinja2.Environment(
    loader=jinja2.ChoiceLoader([jinja2.PackageLoader(f"gougeline.{part}", "templates") for part in PARTS]),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(limits_path):
    """The corners of a limits file, in its order."""
    path = Path(limits_path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SimulationError(f"{path}: no such limits file") from None
    except tomllib.TOMLDecodeError as err:
        raise SimulationError(f"{path}: not valid TOML ({err})") from None
    found = []
    for entry in table.get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"],
                                float(entry["vdd"]), float(entry["temp"])))
        except (KeyError, TypeError, ValueError) as err:
            raise SimulationError(f"{path}: unreadable corner {entry!r} ({err})") from None
    if not found:
        raise SimulationError(f"{path}: no corners")
    return found


def named_corners(limits_path, names):
    """The corners named in a comma-separated list, in its order, from the limits file."""
    table = {corner.name: corner for corner in corners(limits_path)}
    wanted = [name for name in names.split(",") if name]
    unknown = [name for name in wanted if name not in table]
    if unknown or not wanted:
        raise SimulationError(f"{limits_path} has no corner {', '.join(unknown) or '(none given)'}")
    return [table[name] for name in wanted]


def render(template, **values):
    return TEMPLATES.get_template(template).render(**values)


def pwl(changes, vdd, edge_ns):
    """PWL text of a logic input from (start in ns, level 0 or 1) pairs, the first at time 0."""
    points = [(0.0, changes[0][1])]
    for start, value in changes[1:]:
        if value != points[-1][1]:
            points += [(start, points[-1][1]), (start + edge_ns, value)]
    # ten digits keep a separation of 0.1 ps late in a long run
    return " ".join(f"{time:.10g}n {value * vdd:g}" for time, value in points)


def run(deck_text, run_dir, deck_name="deck.sp", timeout_s=900):
    """Run one deck in its own folder with one thread; returns ngspice's output."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not spiceinit.is_file():
        raise SimulationError(f"{spiceinit}: kit start-up file missing")
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")

    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, run_dir / ".spiceinit")
    (run_dir / deck_name).write_text(deck_text)

    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", deck_name], cwd=run_dir, env=env,
                              capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{run_dir / deck_name}: ngspice timed out") from None
    output = done.stdout + done.stderr
    (run_dir / "ngspice.log").write_text(output)
    if done.returncode != 0:
        raise SimulationError(f"{run_dir / deck_name}: ngspice exited {done.returncode}")
    errors = error_lines(output)
    if errors:
        raise SimulationError(f"{run_dir / deck_name}: {errors[0]}")
    return output


STEPPING = re.compile(r"\s*Warning: (Dynamic gmin|True gmin|gmin|Source) stepping failed", re.IGNORECASE)
STEPPED = re.compile(r"\s*Note: (Dynamic gmin|True gmin|gmin|Source) stepping completed", re.IGNORECASE)


def error_lines(output):
    """ngspice's error and failure lines. The operating point tries gmin stepping and then
    source stepping in turn, so a stepping that failed counts only when no later stepping
    of the same search completed."""
    lines = output.splitlines()
    found = []
    for index, line in enumerate(lines):
        if not (re.match(r"\s*(Error|ERROR)\b", line) or "failed" in line.lower()):
            continue
        if STEPPING.match(line) and any(STEPPED.match(later) for later in lines[index + 1:index + 8]):
            continue
        found.append(line.strip())
    return found


def run_timed(deck_text, run_dir, deck_name="deck.sp"):
    """run, and the CPU seconds of the children that ended meanwhile: those of this
    ngspice alone only while no other run ends in parallel."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = run(deck_text, run_dir, deck_name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return output, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def capacitance_probes(devices, nets, miller=()):
    """PSP capacitance probes of every device terminal on the named nets, by net.

    PSP's cgg, cjd and cjs leave out the overlap capacitances, which it reports apart as
    cgsol and cgdol. The gate-drain overlap of a device in miller counts twice, because
    its gate and drain swing apart.
    """
    probes = {net: [] for net in nets}
    for device in devices:
        terminals = (("gate", ("cgg", "cgsol", "cgdol")), ("drain", ("cjd", "cgdol")),
                     ("source", ("cjs", "cgsol")))
        if device.name in miller:
            terminals += (("gate", ("cgdol",)), ("drain", ("cgdol",)))
        for pin, quantities in terminals:
            net = getattr(device, pin)
            if net in probes:
                probes[net] += [f"@n.x{device.name}.n{device.model}[{quantity}]" for quantity in quantities]
    return probes


def measures(output, names):
    """Values printed as 'name = number' for each name; a missing or garbled one fails."""
    found = {}
    for name in names:
        pattern = re.compile(rf"^[ \t]*{re.escape(name)}[ \t]*=[ \t]*(\S*)", re.MULTILINE | re.IGNORECASE)
        printed = pattern.findall(output)
        if not printed:
            raise SimulationError(f"measure {name} was not printed")
        if len(set(printed)) > 1:
            raise SimulationError(f"measure {name} was printed with differing values {printed}")
        text = printed[0]
        if not re.fullmatch(NUMBER, text):
            raise SimulationError(f"measure {name} is not a number: {text!r}")
        value = float(text)
        if not math.isfinite(value):
            raise SimulationError(f"measure {name} is not finite: {text!r}")
        found[name] = value
    return found
