"""The noise bench's long form on the extracted comparator at every corner, and the checks that
the short form in CI cannot make: the independence of the stages and the sizing's noise margins."""

import argparse
import concurrent.futures
import math
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from gougeline import revision, spice
from gougeline.benches import clock, noise

RUN_NOTE = "run.txt"
LIMIT_UV = 150.0
PREDICTION_PCT = 30.0
SIGMAS = 3.0


class LongError(Exception):
    pass


def header(corner, kit_models):
    return "\n".join([
        f"* {corner.name}",
        f".lib {kit_models}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {kit_models}/cornerRES.lib res_typ",
        f".lib {kit_models}/cornerCAP.lib cap_typ",
        ".option seed=1 klu",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}", ""])


def run_corner(corner, netlist, folder, form, design):
    """The bench at one corner as signoff would run it, in folder; returns its output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise LongError("PDK_ROOT is not set")
    (folder / "header.spice").write_text(header(corner, Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/models"))
    env = dict(os.environ, SIGNOFF_CORNER=corner.name, SIGNOFF_VDD=f"{corner.vdd:g}", SIGNOFF_DIR=str(folder.resolve()),
               SIGNOFF_HEADER=str((folder / "header.spice").resolve()), SIGNOFF_NETLIST=str(Path(netlist).resolve()),
               GOUGELINE_DESIGN=str(Path(design).resolve()))
    done = subprocess.run([sys.executable, "-m", "gougeline.benches.noise", "--form", form], env=env,
                          capture_output=True, text=True)
    (folder / "command.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LongError(f"{corner.name}: the noise bench exited {done.returncode}; see {folder / 'command.log'}")
    return done.stdout


@dataclass(frozen=True)
class Check:
    corner: str
    what: str
    figure: str
    bound: str
    held: bool


def checks(corner, result, short):
    """The margins of the sizing against the short form, and the independence of the stages."""
    projected = noise.projected_errors(result, short)
    found = []
    mode7 = result.modes[noise.TAPS]
    worst = mode7.noise_v * 1e6 * (1 + SIGMAS * projected[noise.TAPS])
    found.append(Check(corner.name, "noise_m7 with three short-form standard errors",
                       f"{mode7.noise_v * 1e6:.1f} uV × (1 + 3 × {projected[noise.TAPS]:.1%}) = {worst:.1f} uV",
                       f"≤ {LIMIT_UV:g} uV", worst <= LIMIT_UV))
    for tap, mode in result.modes.items():
        error = (mode.noise_v / corner.noise_v[tap] - 1) * 100
        reach = abs(error) + SIGMAS * projected[tap] * 100
        found.append(Check(corner.name, f"mode {tap}: law error and three short-form standard errors",
                           f"|{error:+.1f} %| + 3 × {projected[tap]:.1%} = {reach:.1f} %",
                           f"≤ {PREDICTION_PCT:g} %", reach <= PREDICTION_PCT))
    bound = SIGMAS * result.correlation_se
    found.append(Check(corner.name, "pooled correlation of adjacent stage increments",
                       f"{result.pooled_correlation:+.3f} (standard error {result.correlation_se:.3f})",
                       f"within ±{bound:.3f}", abs(result.pooled_correlation) <= bound))
    for tap, mode in result.modes.items():
        if tap == 1:
            continue
        apart = mode.spread_v / mode.noise_v - 1
        combined = math.hypot(mode.noise_se, mode.spread_se)
        found.append(Check(corner.name, f"mode {tap}: spread at the tap against the estimator",
                           f"{apart:+.1%} (combined standard error {combined:.1%})",
                           f"within ±{SIGMAS * combined:.1%}", abs(apart) <= SIGMAS * combined))
    return found


def table(results, corners, short, long_form, commit, command):
    lines = [f"Run: `{command}`, simulated at commit {commit}, {long_form.cycles} mode-7 cycles, "
             f"{2 * long_form.gain_runs} gain runs and {long_form.first_runs} stage-1 runs per corner. "
             f"Short-form standard errors are projected for {short.cycles} mode-7 cycles, {2 * short.gain_runs} gain runs "
             f"and {short.first_runs} stage-1 runs.", "",
             "| corner | mode | noise (uV) | SE (%) | predicted (uV) | law error (%) | spread at tap (uV) "
             "| short-form SE (%) |",
             "|---|---|---|---|---|---|---|---|"]
    for name, result in results.items():
        projected = noise.projected_errors(result, short)
        for tap, mode in result.modes.items():
            predicted = corners[name].noise_v[tap] * 1e6
            lines.append(f"| {name} | {tap} | {mode.noise_v * 1e6:.1f} | {mode.noise_se * 100:.1f} | {predicted:.1f} "
                         f"| {(mode.noise_v * 1e6 / predicted - 1) * 100:+.1f} | {mode.spread_v * 1e6:.1f} "
                         f"| {projected[tap] * 100:.1f} |")
    return lines


def publish(summary, doc, records):
    """The summary as a committed document: a line naming its generator, a title, then the
    summary from its run line on."""
    text = Path(summary).read_text()
    if not text.startswith("Run: "):
        raise LongError(f"{summary} does not start with its run line")
    Path(doc).write_text("Generated by `make noise-long` (gougeline/benches/noiselong.py) from the records in "
                         f"{records}. Do not edit: run `make noise-long` again.\n\n"
                         f"# Noise bench, long form\n\n{text}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gougeline.benches.noiselong")
    parser.add_argument("--netlist", default="build/extracted/tdc_comparator.spice")
    parser.add_argument("--design", default=noise.DESIGN)
    parser.add_argument("--limits", default="signoff/comparator.limits.toml")
    parser.add_argument("--out", default="build/noise-long")
    parser.add_argument("--form", default="long", choices=sorted(noise.FORMS))
    parser.add_argument("--judge", action="store_true", help="judge the records in --out without simulating")
    parser.add_argument("--doc", help="also write the summary here, as a document")
    args = parser.parse_args(argv)
    out = Path(args.out)
    form = noise.FORMS[args.form]
    try:
        if not Path(args.netlist).is_file():
            raise LongError(f"{args.netlist}: no extracted netlist (signoff extract signoff/comparator.toml "
                            "tdc_comparator)")
        data = clock.design_data(args.design)
        corners = spice.corners(args.limits)
        if args.judge:
            try:
                simulated = (out / RUN_NOTE).read_text().strip()
            except FileNotFoundError:
                raise LongError(f"{out / RUN_NOTE}: no note of the commit that the records were simulated at") from None
            if not simulated:
                raise LongError(f"{out / RUN_NOTE} is empty")
        else:
            simulated = revision.commit()
            out.mkdir(parents=True, exist_ok=True)
            (out / RUN_NOTE).write_text(simulated + "\n")
            with concurrent.futures.ThreadPoolExecutor(max_workers=len(corners)) as pool:
                outputs = list(pool.map(lambda corner: run_corner(corner, args.netlist, out / corner.name, args.form,
                                                                  args.design), corners))
            for corner, output in zip(corners, outputs):
                print(f"## {corner.name}\n{output}")
        results, by_name = {}, {}
        for corner in corners:
            by_name[corner.name] = noise.corner_data(data, corner.name, args.design, "starving_noise_uv")
            results[corner.name] = noise.estimate(noise.read_arrivals(out / corner.name, noise.plan(form),
                                                                      corner.vdd / 2))
    except (LongError, noise.NoiseError, clock.ClockError, spice.SimulationError) as err:
        print(f"noise-long: {err}", file=sys.stderr)
        return 1
    except noise.function.RecordError as err:
        print(f"noise-long: {err}", file=sys.stderr)
        return 1

    short = noise.FORMS["short"]
    found = [check for corner in corners for check in checks(by_name[corner.name], results[corner.name], short)]
    command = "make noise-long"
    lines = table(results, by_name, short, form, simulated, command)
    lines += ["", "| corner | check | figure | bound | held |", "|---|---|---|---|---|"]
    lines += [f"| {check.corner} | {check.what} | {check.figure} | {check.bound} | {'yes' if check.held else 'no'} |"
              for check in found]
    (out / "summary.md").write_text("\n".join(lines) + "\n")
    if args.doc:
        publish(out / "summary.md", args.doc, args.out)
    print("\n".join(lines))
    missed = [check for check in found if not check.held]
    if missed:
        print(f"noise-long: {len(missed)} of {len(found)} checks not held", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
