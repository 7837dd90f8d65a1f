"""The noise bench's impulse method held at one point against trnoise: the starving devices'
noise as a white source of the design file's density in each input port, which is what the
trnoise bench's long form simulates, at ff_hot in mode 7."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from gougeline import revision
from gougeline.benches import clock, noise, noiselong

CASE = Path("tests/cases/devicenoise/port_source.json")
FOLDER = Path("build/device-noise-case")
NETLIST = Path("build/extracted/tdc_comparator.spice")
LONG_FORM = Path("doc/noise-long.md")
CORNER = "ff_hot"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
ROW = re.compile(r"^\|\s*(\w+)\s*\|\s*(\d)\s*\|\s*([-+\d.]+)\s*\|\s*([-+\d.]+)\s*\|")
RUN = re.compile(r"^Run: .*?simulated at commit (\w+)")


class CaseError(Exception):
    pass


def figures(text):
    """The first value printed under each name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) not in found:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise CaseError(f"not a number for {match.group(1)}: {match.group(2)!r}") from None
    return found


def long_form(text, corner, mode=7, source=LONG_FORM):
    """The long form's noise and standard error of one corner and mode, and its commit."""
    commit = None
    found = None
    for line in text.splitlines():
        run = RUN.match(line)
        if run:
            commit = run.group(1)
        match = ROW.match(line)
        if match and match.group(1) == corner and int(match.group(2)) == mode:
            found = (float(match.group(3)), float(match.group(4)))
    if commit is None:
        raise CaseError(f"{source}: no line naming the commit of the run")
    if found is None:
        raise CaseError(f"{source}: no row of {corner}, mode {mode}")
    if not (found[0] > 0 and found[1] > 0):
        raise CaseError(f"{source}: the row of {corner}, mode {mode} is not positive")
    return found[0], found[1], commit


def corner_of(name, limits="signoff/comparator.limits.toml"):
    table = tomllib.loads(Path(limits).read_text())
    for entry in table.get("corner", []):
        if entry.get("name") == name:
            return noiselong_corner(name, entry)
    raise CaseError(f"{limits}: no corner {name}")


def noiselong_corner(name, entry):
    from types import SimpleNamespace
    return SimpleNamespace(name=name, process=entry["process"], vdd=entry["vdd"], temp=entry["temp"])


def run_bench(corner, folder, netlist, design, records=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CaseError("PDK_ROOT is not set")
    (folder / "header.spice").write_text(noiselong.header(corner, Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/models"))
    env = dict(os.environ, SIGNOFF_CORNER=corner.name, SIGNOFF_VDD=f"{corner.vdd:g}", SIGNOFF_DIR=str(folder.resolve()),
               SIGNOFF_HEADER=str((folder / "header.spice").resolve()), SIGNOFF_NETLIST=str(Path(netlist).resolve()),
               GOUGELINE_DESIGN=str(Path(design).resolve()))
    again = ["--records", str(Path(records).resolve())] if records else []
    done = subprocess.run([sys.executable, "-m", "gougeline.benches.devicenoise", *again], env=env,
                          capture_output=True, text=True)
    (folder / "command.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CaseError(f"the noise bench exited {done.returncode}; see {folder / 'command.log'}")
    return figures(done.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gougeline.checks.devicenoisecase")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--design", default="design/comparator.json")
    parser.add_argument("--out", default=str(FOLDER))
    parser.add_argument("--case", default=str(CASE))
    parser.add_argument("--long-form", default=str(LONG_FORM))
    parser.add_argument("--records", help="judge the noise bench's records in this folder again")
    options = parser.parse_args(argv)
    try:
        corner = corner_of(CORNER)
        trnoise_uv, trnoise_se, long_commit = long_form(Path(options.long_form).read_text(), CORNER,
                                                         source=options.long_form)
        data = clock.design_data(options.design)
        bias = noise.interpolation_bias_pct(noise.corner_data(data, CORNER, options.design))
        impulse = run_bench(corner, Path(options.out) / CORNER, options.netlist, options.design, options.records)
        wanted = ("port_source_m7_uv", "starving_m7_uv", "thermal_m7_uv", "noise_m7_uv")
        missing = [key for key in wanted if key not in impulse or not math.isfinite(impulse[key])]
        if missing:
            raise CaseError(f"the noise bench printed no {', '.join(missing)}")
    except (CaseError, OSError, clock.ClockError, noise.NoiseError) as err:
        print(f"gougeline.checks.devicenoisecase: {err}", file=sys.stderr)
        return 1
    case = {
        "generator": "make device-noise-case (python -m gougeline.checks.devicenoisecase)",
        "commit": revision.commit(),
        "corner": CORNER,
        "mode": 7,
        "impulse_port_source_uv": impulse["port_source_m7_uv"],
        "impulse_starving_uv": impulse["starving_m7_uv"],
        "impulse_thermal_uv": impulse["thermal_m7_uv"],
        "impulse_every_device_uv": impulse["noise_m7_uv"],
        "trnoise_long_form_uv": trnoise_uv,
        "trnoise_long_form_se_pct": trnoise_se,
        "trnoise_long_form_commit": long_commit,
        "trnoise_interpolation_bias_pct": round(bias, 3),
    }
    Path(options.case).parent.mkdir(parents=True, exist_ok=True)
    Path(options.case).write_text(json.dumps(case, indent=2) + "\n")
    print(json.dumps(case, indent=2))
    return 0


if __name__ == "__main__":
    sys.exit(main())
