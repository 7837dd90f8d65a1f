import math
import os
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import constants

from gougeline import spice
from gougeline.cells import delay_stage
from gougeline.characterise import stage
from gougeline.engine import calibration

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ff_hot")

# doc/comparator.md, Measured figures: the extracted stage at vin = 0.6 V and, at ss_cold,
# at 0.35 V and 0.85 V
EXTRACTED_DELAY_TT = 0.475e-9
EXTRACTED_DELAY_SS_COLD = {0.35: 27.722e-9, 0.60: 0.669e-9, 0.85: 0.331e-9}

NOISE_BAND = (1 / 1.5, 1.5)
FACTOR_OF_TWO = (0.5, 2.0)
# the sqrt(I_D) extrapolation and PSP's own vth differ in definition
THRESHOLD_TOLERANCE = 0.04
GM_TOLERANCE = 0.05


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return tmp_path_factory.mktemp("calibration")


@pytest.fixture(scope="module")
def results(comparator_sizing, corners, runs):
    found = calibration.calibrate(comparator_sizing, [corners[name] for name in CORNERS], runs, jobs=3)
    print("\n" + "\n".join(calibration.report_rows(found)))
    total = sum(sum(item.cpu_seconds.values()) for item in found.values())
    print(f"ngspice CPU over {len(CORNERS)} corners: {total:.2f} s")
    return found


@pytest.fixture
def cell(comparator_sizing):
    return delay_stage.build(comparator_sizing)


def copy_run(runs, corner, name, destination):
    target = destination / corner / name
    shutil.copytree(runs / corner / name, target)
    return target


# raw files

def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(calibration.RawFileError, match="no raw file"):
        calibration.read_raw(tmp_path / "deck.raw")


def test_cached_run_without_its_raw_file_fails(results, runs, tmp_path):
    folder = copy_run(runs, "tt", "switching_point", tmp_path)
    (folder / calibration.RAW).unlink()
    with pytest.raises(calibration.RawFileError, match="no raw file"):
        calibration.cached_run((folder / calibration.DECK).read_text(), folder)


@pytest.mark.parametrize("garble", ["junk", "short_by_one", "one_extra", "half"])
def test_garbled_raw_file_fails(results, runs, tmp_path, garble):
    folder = copy_run(runs, "tt", "nmos_w1_l1_ng1", tmp_path)
    raw = folder / calibration.RAW
    data = raw.read_bytes()
    calibration.read_raw(raw)
    changed = {"junk": bytes(range(256)) * (len(data) // 256 + 1),
               "short_by_one": data[:-1],
               "one_extra": data + b"\0",
               "half": data[:len(data) // 2]}[garble]
    raw.write_bytes(changed)
    with pytest.raises(calibration.RawFileError):
        calibration.read_raw(raw)
    # the key still matches, so the cache reads the garbled file and must refuse it
    with pytest.raises(calibration.RawFileError):
        calibration.cached_run((folder / calibration.DECK).read_text(), folder)


def test_noise_raw_file_cut_after_its_first_plot_fails(results, runs, cell, tmp_path):
    folder = copy_run(runs, "tt", "noise", tmp_path)
    raw = folder / calibration.RAW
    data = raw.read_bytes()
    second = data.index(b"Title:", 1)
    raw.write_bytes(data[:second])
    plots = calibration.read_raw(raw)
    assert len(plots) == 1
    outcome = calibration.Outcome(plots, 0.0, False, raw)
    with pytest.raises(calibration.RawFileError, match="1 plots"):
        calibration.read_noise(cell, outcome, results["tt"].switching_point, 0.5)


def test_nan_in_raw_file_fails(results, runs, tmp_path):
    folder = copy_run(runs, "tt", "stage_vin_0.595", tmp_path)
    raw = folder / calibration.RAW
    data = bytearray(raw.read_bytes())
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    data[start + 8:start + 16] = struct.pack("<d", math.nan)
    raw.write_bytes(bytes(data))
    with pytest.raises(calibration.RawFileError, match="NaN"):
        calibration.read_raw(raw)


def test_missing_vector_fails(results, runs, corners):
    size = calibration.Size("nmos", 1.0, 1.0, 1)
    raw = runs / "tt" / size.folder / calibration.RAW
    plots = calibration.read_raw(raw)
    del plots[0]["i(vdrain)"]
    outcome = calibration.Outcome(plots, 0.0, False, raw)
    with pytest.raises(calibration.RawFileError, match=r"no vector i\(vdrain\)"):
        calibration.read_sweep(size, corners["tt"], outcome)


# ngspice runs

def test_ngspice_run_that_exits_with_an_error_fails(tmp_path):
    deck = ("* unknown device\n.lib cornerMOSlv.lib mos_tt\nxdevice d g 0 0 no_such_device w=1u l=1u\n"
            "vd d 0 0.6\nvg g 0 0.6\n.control\nop\nwrite deck.raw\nquit\n.endc\n.end\n")
    with pytest.raises(calibration.RunError):
        calibration.simulate(deck, tmp_path / "run")


def test_ngspice_run_that_reports_an_error_but_exits_cleanly_fails(tmp_path):
    deck = ("* write of a vector that does not exist\n.lib cornerMOSlv.lib mos_tt\n"
            "xdevice d g 0 0 sg13_lv_nmos w=1u l=1u\nvd d 0 0.6\nvg g 0 0.6\n"
            ".control\nop\nwrite deck.raw v(nothing)\nquit\n.endc\n.end\n")
    with pytest.raises(calibration.RunError, match="rror"):
        calibration.simulate(deck, tmp_path / "run")


def test_errors_are_simulation_errors():
    for error in (calibration.RunError, calibration.RawFileError, calibration.ExtractionError):
        assert issubclass(error, spice.SimulationError)


# threshold extraction

def rising_slopes(slopes):
    v_gs = np.linspace(0, 1, len(slopes) + 1)
    root = np.concatenate([[0.0], np.cumsum(slopes)]) * (v_gs[1] - v_gs[0])
    return v_gs, root ** 2


def test_threshold_of_a_square_law_with_falling_mobility():
    v_gs = np.linspace(0, 1.2, 241)
    overdrive = np.clip(v_gs - 0.35, 0, None)
    current = 1e-4 * overdrive ** 2 / (1 + 0.5 * overdrive)
    assert calibration.threshold(v_gs, current) == pytest.approx(0.35, abs=0.01)


def test_threshold_with_steepest_point_at_the_end_of_the_sweep_fails():
    v_gs, current = rising_slopes([0, 0, 0, 1, 2, 3, 4, 5, 6, 7])
    with pytest.raises(calibration.ExtractionError, match="steepest at an end"):
        calibration.threshold(v_gs, current)


def test_threshold_with_steepest_point_one_before_the_end_is_found():
    v_gs, current = rising_slopes([0, 0, 0, 1, 2, 3, 4, 5, 6, 8, 7])
    slope = np.gradient(np.sqrt(current), v_gs)
    assert int(np.argmax(slope)) == len(v_gs) - 2
    assert 0 < calibration.threshold(v_gs, current) < 1


def test_threshold_with_steepest_point_at_the_start_fails():
    v_gs, current = rising_slopes([7, 6, 5, 4, 3, 2, 1, 1, 1, 1])
    with pytest.raises(calibration.ExtractionError):
        calibration.threshold(v_gs, current)


# stage figures from synthetic records

def transitions(first, second):
    return (calibration.Transition(0.595, first, 1e-14, first / 2, 0.3e-9, 0.2e-9),
            calibration.Transition(0.605, second, 1e-14, second / 2, 0.3e-9, 0.2e-9))


def test_delay_gain_is_positive_when_the_higher_input_is_faster():
    assert calibration.delay_gain(transitions(1.0e-9, 0.9e-9)) == pytest.approx(1e-8)
    assert calibration.delay_gain(tuple(reversed(transitions(1.0e-9, 0.9e-9)))) == pytest.approx(1e-8)


@pytest.mark.parametrize("delays", [(0.9e-9, 1.0e-9), (1.0e-9, 1.0e-9)])
def test_delay_gain_of_a_stage_not_faster_at_the_higher_input_fails(delays):
    with pytest.raises(calibration.ExtractionError, match="not faster"):
        calibration.delay_gain(transitions(*delays))


def ramp(time, start, stop, rise=0.1e-9):
    """0 to 1.2 V from start, back to 0 V from stop, each edge rise long."""
    up = np.clip((time - start) / rise, 0, 1)
    down = np.clip((time - stop) / rise, 0, 1)
    return (up - down) * 1.2


def transient(out_rises=True, stop_ns=13.0, a_falls=True, out_falls=True):
    time = np.linspace(0, stop_ns * 1e-9, 1301)
    clock = 1e-9
    t0 = ramp(time, clock + 0.2e-9, clock + 6.2e-9)
    if out_rises:
        t1 = ramp(time, clock + 1.1e-9, clock + 6.6e-9 if out_falls else 2 * stop_ns * 1e-9)
    else:
        t1 = np.zeros_like(time)
    # node a falls from 1.2 V at 2 V/ns from the input's midpoint, back up in reset
    a = np.clip(1.2 - (time - clock - 0.25e-9) * 2e9, 0, 1.2) if a_falls else np.full_like(time, 1.2)
    a = np.where(time > clock + 6.3e-9, 1.2, a)
    current = np.where((time > clock) & (time < clock + 2e-9), -10e-6, 0.0)
    plot = {"time": time, "v(t0)": t0, "v(t1)": t1, "v(xdut.a)": a, "i(vdut)": current}
    return calibration.Outcome([plot], 0.0, False, Path("synthetic.raw"))


def test_transition_of_a_synthetic_record(corners):
    item = calibration.read_transition(0.6, corners["tt"], transient(), 0.7)
    assert item.delay == pytest.approx(0.9e-9, rel=1e-3)
    assert item.charge == pytest.approx(20e-15, rel=2e-2)
    # node a reaches 0.7 V 0.25 ns after its fall began, the input's midpoint
    assert item.window == pytest.approx(0.25e-9, rel=1e-2)
    assert item.reset == pytest.approx(0.4e-9, rel=1e-2)
    # the output's 0.1 ns ramp, from 10 % to 90 %
    assert item.rise == pytest.approx(0.08e-9, rel=2e-2)


def test_window_follows_the_switching_point(corners):
    high = calibration.read_transition(0.6, corners["tt"], transient(), 0.9)
    low = calibration.read_transition(0.6, corners["tt"], transient(), 0.5)
    assert high.window < low.window
    assert low.window - high.window == pytest.approx(0.2e-9, rel=1e-2)


def test_transition_whose_output_never_rises_fails(corners):
    with pytest.raises(calibration.ExtractionError, match="no rise through"):
        calibration.read_transition(0.6, corners["tt"], transient(out_rises=False), 0.7)


def test_transition_whose_node_a_never_reaches_the_switching_point_fails(corners):
    with pytest.raises(calibration.ExtractionError, match="node a: no fall through"):
        calibration.read_transition(0.6, corners["tt"], transient(a_falls=False), 0.7)


def test_transition_whose_output_never_resets_fails(corners):
    with pytest.raises(calibration.ExtractionError, match="no fall through"):
        calibration.read_transition(0.6, corners["tt"], transient(out_falls=False), 0.7)


def test_transition_shorter_than_a_period_fails(corners):
    with pytest.raises(calibration.ExtractionError, match="before one clock period"):
        calibration.read_transition(0.6, corners["tt"], transient(stop_ns=12.5), 0.7)


def test_transfer_with_two_crossings_fails():
    x = np.linspace(0, 1, 11)
    with pytest.raises(calibration.ExtractionError, match="2 crossings"):
        calibration.level_crossing(x, np.abs(x - 0.5), 0.2, "transfer")


# noise read from synthetic records

V_M = 0.689


def noise_outcome(plateau=30, flatness=1.0, a=V_M, v_ds=0.5, v_dsat=0.3, points=71):
    frequency = np.logspace(3, 10, points)
    thermal = np.ones(points)
    thermal[plateau:] = 0.8 * 0.5 ** np.arange(points - plateau)
    gain = np.full(points, 7.0)
    gain[:plateau] *= np.sqrt(np.linspace(1, flatness, plateau))
    output = np.sqrt(thermal) * 1e-7
    spectra = {"frequency": frequency, "onoise_spectrum": output * 1.5,
               "inoise_spectrum": output * 1.5 / gain,
               "onoise_n.xmst.nsg13_lv_nmos_idid": output,
               "onoise_n.xmst.nsg13_lv_nmos_ididedge": np.zeros(points)}
    operating = {"v(a)": np.array([a]), "v(n2)": np.array([v_ds]),
                 "@n.xmst.nsg13_lv_nmos[ids]": np.array([19e-6]),
                 "@n.xmst.nsg13_lv_nmos[gm]": np.array([108e-6]),
                 "@n.xmst.nsg13_lv_nmos[gds]": np.array([1e-6]),
                 "@n.xmst.nsg13_lv_nmos[vdss]": np.array([v_dsat]),
                 "@n.xmst.nsg13_lv_nmos[cgg]": np.array([7e-15]),
                 "@n.xmst.nsg13_lv_nmos[cgsol]": np.array([0.6e-15]),
                 "@n.xmst.nsg13_lv_nmos[cgdol]": np.array([0.6e-15])}
    return calibration.Outcome([spectra, operating], 0.0, False, Path("synthetic.raw"))


def test_noise_plateau_read_below_the_pole(cell):
    found = calibration.read_noise(cell, noise_outcome(), V_M, 0.5)
    assert found.density == pytest.approx(1e-14 / 49)
    assert 10 ** 3 < found.corner_frequency < 10 ** 10


def test_noise_plateau_of_the_least_points_passes(cell):
    calibration.read_noise(cell, noise_outcome(plateau=calibration.PLATEAU_POINTS), V_M, 0.5)


def test_noise_plateau_one_point_short_fails(cell):
    with pytest.raises(calibration.ExtractionError, match="plateau spans"):
        calibration.read_noise(cell, noise_outcome(plateau=calibration.PLATEAU_POINTS - 1), V_M, 0.5)


def test_noise_without_a_pole_in_the_sweep_fails(cell):
    with pytest.raises(calibration.ExtractionError, match="does not roll off"):
        calibration.read_noise(cell, noise_outcome(plateau=71), V_M, 0.5)


@pytest.mark.parametrize("flatness", [1.09, 1 / 1.09])
def test_noise_plateau_within_its_flatness_passes(cell, flatness):
    calibration.read_noise(cell, noise_outcome(flatness=flatness), V_M, 0.5)


@pytest.mark.parametrize("flatness", [1.11, 1 / 1.11])
def test_noise_plateau_past_its_flatness_fails(cell, flatness):
    with pytest.raises(calibration.ExtractionError, match="varies"):
        calibration.read_noise(cell, noise_outcome(flatness=flatness), V_M, 0.5)


@pytest.mark.parametrize("offset", [0.0199, -0.0199])
def test_noise_bias_within_tolerance_passes(cell, offset):
    calibration.read_noise(cell, noise_outcome(a=V_M + offset), V_M, 0.5)


@pytest.mark.parametrize("offset", [0.0201, -0.0201])
def test_noise_bias_off_the_switching_point_fails(cell, offset):
    with pytest.raises(calibration.ExtractionError, match="not at V_M"):
        calibration.read_noise(cell, noise_outcome(a=V_M + offset), V_M, 0.5)


def test_noise_bias_just_in_saturation_passes(cell):
    calibration.read_noise(cell, noise_outcome(v_ds=0.301, v_dsat=0.3), V_M, 0.5)


def test_noise_bias_just_out_of_saturation_fails(cell):
    with pytest.raises(calibration.ExtractionError, match="not in saturation"):
        calibration.read_noise(cell, noise_outcome(v_ds=0.299, v_dsat=0.3), V_M, 0.5)


# the cache

def change_one_byte(path):
    data = bytearray(path.read_bytes())
    assert data[:1] == b"*", f"{path} does not begin with a comment line"
    end = data.index(b"\n")
    data[end - 1] = ord("#") if data[end - 1] != ord("#") else ord("*")
    path.write_bytes(bytes(data))


def test_cache_reruns_exactly_the_runs_that_depend_on_a_change(results, runs, comparator_sizing, corners,
                                                               tmp_path, monkeypatch):
    kit = tmp_path / "pdk"
    shutil.copytree(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice",
                    kit / "ihp-sg13g2/libs.tech/ngspice", symlinks=True)
    monkeypatch.setenv("PDK_ROOT", str(kit))
    models = kit / "ihp-sg13g2/libs.tech/ngspice/models"
    root = tmp_path / "runs"
    shutil.copytree(runs / "tt", root / "tt")

    ran = []
    simulate = calibration.simulate

    def counted(deck_text, folder):
        ran.append(Path(folder).name)
        return simulate(deck_text, folder)

    monkeypatch.setattr(calibration, "simulate", counted)
    tt = [corners["tt"]]
    every_run = sorted(results["tt"].cpu_seconds)

    # the same content in another place
    first = calibration.calibrate(comparator_sizing, tt, root, jobs=3)["tt"]
    assert ran == []
    assert first.stage_delay == results["tt"].stage_delay

    # a model file that no deck reads
    change_one_byte(models / "sg13g2_moslv_mismatch.lib")
    calibration.calibrate(comparator_sizing, tt, root, jobs=3)
    assert ran == []

    # a model file that every deck reads, changed in a comment only
    change_one_byte(models / "sg13g2_moslv_parm.lib")
    again = calibration.calibrate(comparator_sizing, tt, root, jobs=3)["tt"]
    assert sorted(ran) == every_run
    assert again.stage_delay == pytest.approx(first.stage_delay, rel=1e-9)
    assert again.noise_density == pytest.approx(first.noise_density, rel=1e-9)
    assert sorted(again.simulated) == every_run

    # tap wiring reaches the stage and sensitivity decks only
    sensitivity = ["sensitivity_reference"] + [f"sensitivity_{index:02d}"
                                                for index in range(calibration.SENSITIVITY_PULSES)]
    # and to the every-device noise runs, whose chain carries it as well
    ran.clear()
    loaded = calibration.calibrate(comparator_sizing, tt, root, jobs=3, c_out=5e-15)["tt"]
    impulses = sorted(name for name in loaded.cpu_seconds if name.startswith("impulse"))
    assert impulses == ["impulse_reference", "impulses_a", "impulses_n1", "impulses_n2", "impulses_out"]
    assert sorted(ran) == sorted(["stage_vin_0.595", "stage_vin_0.605"] + sensitivity + impulses)
    assert loaded.stage_delay > first.stage_delay

    # a resized mn2 reaches its own sweep and every deck that holds the second inverter
    ran.clear()
    resized = {**comparator_sizing, "delay_stage": {"devices": {
        **comparator_sizing["delay_stage"]["devices"], "mn2": {"w": 0.4, "l": 1.0, "ng": 1}}}}
    again = calibration.calibrate(resized, tt, root, jobs=3, c_out=5e-15)["tt"]
    impulses = sorted(name for name in again.cpu_seconds if name.startswith("impulse"))
    assert sorted(ran) == sorted(["bias", "nmos_w0.4_l1_ng1", "noise", "stage_vin_0.595", "stage_vin_0.605",
                                  "switching_point"] + sensitivity + impulses)

    ran.clear()
    calibration.calibrate(resized, tt, root, jobs=3, c_out=5e-15)
    assert ran == []


def test_run_key_names_the_model_files_of_the_deck(corners):
    deck = calibration.sweep_deck(calibration.Size("nmos", 1.0, 1.0, 1), corners["ss_cold"])
    names = [path.name for path in calibration.kit_files(deck)]
    for name in ("cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib", "psp103.osdi",
                 ".spiceinit"):
        assert name in names
    assert "sg13g2_moslv_mismatch.lib" not in names
    assert calibration.run_key(deck) != calibration.run_key(deck.replace("mos_ss", "mos_ff"))


def test_deck_of_a_missing_corner_section_fails(corners):
    deck = calibration.sweep_deck(calibration.Size("nmos", 1.0, 1.0, 1), corners["tt"])
    with pytest.raises(calibration.CalibrationError, match="no section mos_zz"):
        calibration.run_key(deck.replace("mos_tt", "mos_zz"))


# constants against their references

def test_every_delay_stage_size_is_swept(results, comparator_sizing):
    sizes = {(entry["w"], entry["l"], entry.get("ng", 1))
             for entry in comparator_sizing["delay_stage"]["devices"].values()}
    for item in results.values():
        assert {(size.w, size.l, size.ng) for size in item.sweeps} == sizes
        assert sorted(item.candidates) == sorted(calibration.CANDIDATE_LENGTHS)
        assert {sweep.size.w for sweep in item.candidates.values()} == {calibration.CANDIDATE_WIDTH}
        assert {device: sweep.size.l for device, sweep in item.diodes.items()} == {
            "mp2": comparator_sizing["delay_stage"]["devices"]["mp2"]["l"],
            "mn2": comparator_sizing["delay_stage"]["devices"]["mn2"]["l"]}
        assert set(item.roles) == set(comparator_sizing["delay_stage"]["devices"])


def test_noise_density_at_tt_against_thermal_noise_of_the_starving_device(results):
    item = results["tt"]
    estimate = 4 * constants.k * (item.corner.temp + 273.15) * (2 / 3) / item.noise_gm
    ratio, inside = stage.ratio_within(item.noise_density, estimate, *NOISE_BAND)
    assert inside, (f"S_v {item.noise_density:.3e} V²/Hz against 4kT(2/3)/g_m = {estimate:.3e} V²/Hz "
                    f"(ratio {ratio:.2f})")


def test_threshold_at_tt_against_the_model_probe(results):
    for size, sweep in results["tt"].sweeps.items():
        assert abs(sweep.v_th - sweep.v_th_model) <= THRESHOLD_TOLERANCE, (
            f"{size.folder}: V_th {sweep.v_th:.3f} V from the sweep, {sweep.v_th_model:.3f} V from PSP")


def test_gm_probe_against_the_slope_of_the_current(results):
    for name, item in results.items():
        sweep = item.sweeps[item.roles["mst"]]
        slope = np.gradient(sweep.current, sweep.v_gs)
        numeric = float(np.interp(calibration.V_COM, sweep.v_gs, slope))
        assert item.starving.gm == pytest.approx(numeric, rel=GM_TOLERANCE), name


def test_starving_device_is_saturated_at_every_corner(results):
    for name, item in results.items():
        assert item.starving.saturated, name
        assert item.noise.starving.saturated, name


def test_delay_gain_at_tt_against_two_stage_runs(results, comparator_sizing, tmp_path):
    item = results["tt"]
    cell = delay_stage.build(comparator_sizing)
    netlist = tmp_path / "delay_stage.spice"
    netlist.write_text("\n".join(
        [".subckt delay_stage in out vin ctl vdd vss"]
        + [f"X{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model} "
           f"w={device.w}u l={device.l}u ng={device.ng}" for device in cell.devices]
        + [".ends", ""]))
    low, high = (stage.transition(item.corner, netlist, tmp_path / f"vin_{vin}", vin=vin)
                 for vin in (0.595, 0.605))
    numeric = (low.tstage_s - high.tstage_s) / 0.01
    print(f"\ntt: A_t {item.delay_gain * 1e9:.3f} ps/mV, stage bench {numeric * 1e9:.3f} ps/mV, "
          f"t_stage {item.stage_delay * 1e9:.4f} ns")
    assert item.delay_gain > 0
    ratio, inside = stage.ratio_within(item.delay_gain, numeric, *FACTOR_OF_TWO)
    assert inside, f"A_t {item.delay_gain:.3e} s/V against {numeric:.3e} s/V (ratio {ratio:.2f})"
    ratio, inside = stage.ratio_within(item.stage_delay, EXTRACTED_DELAY_TT, *FACTOR_OF_TWO)
    assert inside, f"t_stage {item.stage_delay * 1e9:.3f} ns against the extracted 0.475 ns"


def test_delay_gain_at_ss_cold_between_the_extracted_secants(results):
    # the delay falls ever more slowly with the input, so its slope at 0.6 V lies between
    # the secants below and above that input
    delays = EXTRACTED_DELAY_SS_COLD
    steeper = (delays[0.35] - delays[0.60]) / 0.25
    flatter = (delays[0.60] - delays[0.85]) / 0.25
    gain = results["ss_cold"].delay_gain
    assert flatter < gain < steeper, (f"A_t {gain * 1e9:.2f} ps/mV outside the secants "
                                      f"{flatter * 1e9:.2f} to {steeper * 1e9:.2f} ps/mV")


def test_constants_are_finite_and_positive(results):
    for name, item in results.items():
        values = (item.v_th, item.switching_point, item.delay_gain, item.stage_energy, item.noise_density,
                  item.starving.current, item.starving.gm, item.starving.gds, item.starving.c_gg)
        assert all(math.isfinite(value) and value > 0 for value in values), name
        assert all(seconds > 0 for seconds in item.cpu_seconds.values()), name


# the command

def test_command_prints_the_constants_through_the_cache(results, runs):
    done = subprocess.run([sys.executable, "-m", "gougeline.engine.calibration", "--root", str(runs)],
                          cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONDONTWRITEBYTECODE="1"))
    assert done.returncode == 0, done.stderr
    for name in CORNERS:
        assert f"| {name} |" in done.stdout
    assert "of which 0 ran now" in done.stdout


def test_command_with_an_unknown_corner_fails(runs):
    done = subprocess.run([sys.executable, "-m", "gougeline.engine.calibration", "--corners", "tt,fast",
                           "--root", str(runs)],
                          cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONDONTWRITEBYTECODE="1"))
    assert done.returncode == 1
    assert "no corner fast" in done.stderr


# noise window from the gate pulses

def pulse_delays(shape, width=50e-12, step=10e-3, reference=0.8e-9):
    """Delays under contiguous gate pulses for a sensitivity of the given values in s/(V·s)."""
    return [reference - value * step * width for value in shape], width, step, reference


def test_flat_sensitivity_gives_its_span():
    delays, width, step, reference = pulse_delays([4.0] * 10)
    window, area = calibration.noise_window(reference, delays, width, step)
    assert window == pytest.approx(10 * width, rel=1e-9)
    assert area == pytest.approx(4.0 * 10 * width, rel=1e-9)


def test_triangular_sensitivity_gives_three_quarters_of_its_span():
    # (T/2)² / (T/3) = 3T/4 in the limit of fine pulses
    count = 400
    delays, width, step, reference = pulse_delays([(index + 0.5) / count for index in range(count)], width=1e-12)
    window, _ = calibration.noise_window(reference, delays, width, step)
    assert window == pytest.approx(0.75 * count * width, rel=1e-4)


def test_zero_or_negative_sensitivity_fails():
    for shape in ([0.0] * 5, [-1.0] * 5):
        delays, width, step, reference = pulse_delays(shape)
        with pytest.raises(calibration.ExtractionError, match="not a positive gain"):
            calibration.noise_window(reference, delays, width, step)


def test_pulses_cover_the_stage_from_before_its_input():
    pulses = calibration.sensitivity_pulses(1.0e-9, 0.8e-9)
    assert len(pulses) == calibration.SENSITIVITY_PULSES
    assert pulses[0][0] == pytest.approx(1.0e-9 - calibration.SENSITIVITY_LEAD * 0.8e-9)
    end = pulses[-1][0] + pulses[-1][1]
    assert end == pytest.approx(1.0e-9 + 1.25 * 0.8e-9)
    for before, after in zip(pulses, pulses[1:]):
        assert after[0] == pytest.approx(before[0] + before[1])


def test_sensitivity_deck_moves_only_the_gate_of_the_stage_under_test(cell, corners):
    text = calibration.sensitivity_deck(cell, corners["tt"], 35e-15, 13e-15, (1.2e-9, 0.1e-9), 3.0)
    assert "xdut t0 t1 gate ctl vdd vss delay_stage" in text
    assert "xdrive clk t0 vin ctl vdd vss delay_stage" in text
    assert "vgate gate 0 pwl(0 0.6 1.2n 0.6 1.201n 0.61 1.3n 0.61 1.301n 0.6)" in text
    assert "tran 5p 3n" in text
