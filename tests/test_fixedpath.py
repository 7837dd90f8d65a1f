import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gougeline.characterise import stage
from gougeline.engine import calibration, fixedpath

ROOT = Path(__file__).resolve().parents[1]

# doc/comparator.md, Measured figures: the extracted detector at tt with 50 ps input ramps
EXTRACTED_T_PD_TT = 233e-12
FACTOR_OF_TWO = (0.5, 2.0)
LOADED_LINE = 50e-15

# hand estimate of E_fixed: C · vdd² of every node that vfixed or a driven tap charges once per
# decision, node m of each multiplexer included
SWITCHING = ("linep", "linen", "xmuxp_m", "xmuxn_m", "xmuxp_mb", "xmuxn_mb", "xpd_qp", "xpd_xhp_g",
             "xpd_xhp_x", "outp")
GATE_CAPACITANCE = 9e-15  # F per um² of thin-oxide gate
# overlap and junction per um of width of a drain or source on a switching node: about
# 0.45 fF/um of overlap (lov 29 nm under 2.24 nm of oxide) and 0.34 fF/um of junction
# (the 0.34 um of diffusion that the kit's subckt gives a schematic device, near 1 fF/um²)
DIFFUSION_CAPACITANCE = 0.8e-15


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return tmp_path_factory.mktemp("fixed_path")


@pytest.fixture(scope="module")
def results(comparator_sizing, corners, runs):
    found = fixedpath.characterise(comparator_sizing, [corners["tt"]], runs, jobs=1)
    print("\n" + "\n".join(fixedpath.report_rows(found)))
    return found


@pytest.fixture(scope="module")
def loaded(comparator_sizing, corners, tmp_path_factory):
    root = tmp_path_factory.mktemp("fixed_path_loaded")
    return fixedpath.characterise(comparator_sizing, [corners["tt"]], root, jobs=1, c_line=LOADED_LINE)


# synthetic records

VDD = 1.2


def evaluation(outp_rises=True, outn_rises=False):
    time = np.linspace(0, 13e-9, 13001)

    def ramp(*points):
        nanoseconds = [0.0] + [point[0] for point in points]
        levels = [points[0][1]] + [point[1] for point in points]
        return np.interp(time, np.array(nanoseconds) * 1e-9, np.array(levels) * VDD)

    low = np.zeros_like(time)
    plot = {
        "time": time,
        "v(clk)": ramp((1.0, 0), (1.05, 1), (7.05, 1), (7.1, 0)),
        "v(tapp1)": ramp((2.0, 0), (2.1, 1), (7.25, 1), (7.35, 0)),
        "v(tapn1)": ramp((2.5, 0), (2.6, 1), (7.25, 1), (7.35, 0)),
        "v(linep)": ramp((2.2, 0), (2.3, 1), (7.4, 1), (7.5, 0)),
        "v(linen)": ramp((2.7, 0), (2.8, 1), (7.4, 1), (7.45, 0)),
        "v(outp)": ramp((2.4, 0), (2.45, 1), (7.1, 1), (7.15, 0)) if outp_rises else low,
        "v(outn)": ramp((2.9, 0), (2.95, 1), (7.1, 1), (7.15, 0)) if outn_rises else low,
        "i(vfixed)": np.where((time >= 2e-9) & (time < 4e-9), -50e-6, 0.0),
        "i(vtapp1)": np.where((time >= 2e-9) & (time < 2.2e-9), -100e-6, 0.0),
        "i(vtapn1)": np.where((time >= 2.5e-9) & (time < 2.6e-9), -100e-6, 0.0),
    }
    return calibration.Outcome([plot], 3.5, False, Path("synthetic.raw"))


def test_figures_of_a_synthetic_record(corners):
    found = fixedpath.read_fixed(corners["tt"], evaluation())
    assert found.corner == "tt"
    assert found.t_mux == pytest.approx(0.2e-9, rel=1e-6)
    assert found.t_pd == pytest.approx(0.175e-9, rel=1e-6)
    # 100 fC from the supply and 30 fC into the multiplexers from the taps
    assert found.e_fixed == pytest.approx(VDD * 130e-15, rel=1e-3)
    assert found.t_reset == pytest.approx(7.49e-9 - 7.075e-9, rel=1e-6)
    assert found.line_slew == pytest.approx(VDD / 0.1e-9, rel=1e-6)
    assert found.cpu_seconds == 3.5


def test_record_whose_outp_never_rises_fails(corners):
    with pytest.raises(calibration.ExtractionError, match="outp: no rise"):
        fixedpath.read_fixed(corners["tt"], evaluation(outp_rises=False))


def test_record_where_outn_also_rises_fails(corners):
    with pytest.raises(calibration.ExtractionError, match="outn reaches"):
        fixedpath.read_fixed(corners["tt"], evaluation(outn_rises=True))


def test_record_without_the_supply_current_fails(corners):
    outcome = evaluation()
    del outcome.plots[0]["i(vfixed)"]
    with pytest.raises(calibration.RawFileError, match=r"no vector i\(vfixed\)"):
        fixedpath.read_fixed(corners["tt"], outcome)


def test_stored_run_without_its_raw_file_fails(results, runs, comparator_sizing, corners, tmp_path):
    shutil.copytree(runs / "tt", tmp_path / "tt")
    (tmp_path / "tt" / fixedpath.FOLDER / calibration.RAW).unlink()
    with pytest.raises(calibration.RawFileError, match="no raw file"):
        fixedpath.characterise(comparator_sizing, [corners["tt"]], tmp_path, jobs=1)


def test_resized_detector_changes_the_deck(comparator_sizing, corners):
    resized = {**comparator_sizing, "phase_detector": {"devices": {
        **comparator_sizing["phase_detector"]["devices"], "arbiter_n": {"w": 3.0, "l": 0.13, "ng": 1}}}}
    assert fixedpath.fixed_deck(resized, corners["tt"]) != fixedpath.fixed_deck(comparator_sizing, corners["tt"])


# runs at tt

def hand_energy(sizing, vdd, c_line):
    devices = fixedpath.build(sizing).flat()
    capacitance = 2 * c_line
    for net in SWITCHING:
        capacitance += GATE_CAPACITANCE * sum(device.w * device.l for device in devices if device.gate == net)
        capacitance += DIFFUSION_CAPACITANCE * sum(device.w for device in devices
                                                   if net in (device.drain, device.source))
    return capacitance * vdd ** 2


def test_delays_at_tt(results):
    found = results["tt"]
    assert 0 < found.t_mux < 1e-9
    ratio, inside = stage.ratio_within(found.t_pd, EXTRACTED_T_PD_TT, *FACTOR_OF_TWO)
    assert inside, f"t_pd {found.t_pd * 1e12:.1f} ps against the extracted 233 ps (ratio {ratio:.2f})"
    assert found.t_reset > 0 and found.line_slew > 0 and found.cpu_seconds > 0


@pytest.mark.parametrize("c_line", [0.0, LOADED_LINE])
def test_energy_at_tt_against_the_switched_capacitance(results, loaded, comparator_sizing, corners, c_line):
    found = (loaded if c_line else results)["tt"]
    estimate = hand_energy(comparator_sizing, corners["tt"].vdd, c_line)
    ratio, inside = stage.ratio_within(found.e_fixed, estimate, *FACTOR_OF_TWO)
    assert inside, (f"E_fixed {found.e_fixed * 1e15:.1f} fJ against {estimate * 1e15:.1f} fJ "
                    f"(ratio {ratio:.2f})")


def test_wiring_on_the_lines_slows_the_multiplexer(results, loaded):
    assert loaded["tt"].t_mux > results["tt"].t_mux
    assert loaded["tt"].line_slew < results["tt"].line_slew


def test_command_prints_the_table_through_the_cache(results, runs):
    done = subprocess.run([sys.executable, "-m", "gougeline.engine.fixedpath", "--corners", "tt",
                           "--root", str(runs)],
                          cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONDONTWRITEBYTECODE="1"))
    assert done.returncode == 0, done.stderr
    assert f"| tt | {results['tt'].t_mux * 1e12:.1f} |" in done.stdout


def test_wiring_reaches_its_net_in_the_deck(comparator_sizing, corners):
    deck = fixedpath.fixed_deck(comparator_sizing, corners["tt"], wiring={"xpd_qp": 17e-15})
    assert "cw_xpd_qp xpd_qp vss 1.7e-14" in deck
    assert fixedpath.fixed_deck(comparator_sizing, corners["tt"]) != deck


def test_wiring_on_a_net_the_fixed_path_lacks_is_refused(comparator_sizing, corners):
    with pytest.raises(ValueError, match="no net xpd_qz"):
        fixedpath.fixed_deck(comparator_sizing, corners["tt"], wiring={"xpd_qz": 1e-15})


def test_negative_wiring_is_refused(comparator_sizing, corners):
    with pytest.raises(ValueError, match="wiring on xmuxp_m"):
        fixedpath.fixed_deck(comparator_sizing, corners["tt"], wiring={"xmuxp_m": -1e-15})
