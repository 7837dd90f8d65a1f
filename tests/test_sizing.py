import copy
import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from gougeline import design, kit, spice
from gougeline.engine import calibration, laws, sizing

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design/comparator.json"
LIMITS = ROOT / "signoff/comparator.limits.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")


def run_size(*arguments):
    return subprocess.run([sys.executable, "-m", "gougeline", "size", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


@pytest.fixture(scope="module")
def committed():
    return design.load(DESIGN)


@pytest.fixture(scope="module")
def runs():
    # the sizing's own cache: the refused sizing's first round is that of make all, so it is
    # read rather than simulated again
    return ROOT / "build/calibration"


# refusals

def test_decision_of_50_ps_is_refused_by_its_row_and_nothing_is_written(runs, tmp_path):
    limits = tmp_path / "limits.toml"
    text = LIMITS.read_text()
    row = text.index('name = "decision_m1"')
    limit = text.index("max = 5\n", row)
    limits.write_text(text[:limit] + "max = 0.05\n" + text[limit + len("max = 5\n"):])
    out = tmp_path / "sized.json"
    out.write_text("untouched\n")

    done = run_size("--limits", str(limits), "--out", str(out), "--root", str(runs))
    assert done.returncode == 1, done.stdout + done.stderr
    assert "decision_m1: no sizing meets 0.05 ns" in done.stderr
    assert "energy_m7" not in done.stderr
    assert out.read_text() == "untouched\n"


def test_kit_named_nokit_is_refused(tmp_path):
    data = json.loads(DESIGN.read_text())
    data["kit"] = "nokit"
    source = tmp_path / "nokit.json"
    source.write_text(json.dumps(data))
    before = source.read_text()
    done = run_size("--design", str(source), "--root", str(tmp_path / "runs"))
    assert done.returncode == 1
    assert "unknown kit 'nokit'" in done.stderr
    assert source.read_text() == before
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("margin", [0.09, 1.0, "0.1", None])
def test_margin_under_ten_percent_or_unreadable_is_refused(committed, margin):
    data = json.loads(json.dumps(committed))
    data["sizing"]["margins"]["noise_m7"] = margin
    with pytest.raises(sizing.SizingError, match="noise_m7"):
        sizing.margins(data)


def test_margin_of_exactly_ten_percent_is_taken(committed):
    data = json.loads(json.dumps(committed))
    data["sizing"]["margins"]["energy_m7"] = 0.1
    assert sizing.margins(data)["energy_m7"] == 0.1


def test_limits_in_si_units():
    found = sizing.limits(LIMITS)
    assert found["decision_m1"] == pytest.approx(5e-9)
    assert found["energy_m7"] == pytest.approx(5e-12)
    assert found["noise_m7"] == pytest.approx(150e-6)
    assert found["offset_m7"] == pytest.approx(15e-3)
    assert found["area"] == pytest.approx(30000)


def test_limits_without_a_row_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text().replace('name = "energy_m7"', 'name = "energy_m8"'))
    with pytest.raises(sizing.SizingError, match="no row energy_m7"):
        sizing.limits(limits)


def test_limits_in_another_unit_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    text = LIMITS.read_text()
    row = text.index('name = "noise_m7"')
    unit = text.index('unit = "uV"', row)
    limits.write_text(text[:unit] + 'unit = "mV"' + text[unit + len('unit = "uV"'):])
    with pytest.raises(sizing.SizingError, match="noise_m7 is in 'mV'"):
        sizing.limits(limits)


def test_garbled_limits_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text("[[spec]\nname = ")
    with pytest.raises(sizing.SizingError, match="not valid TOML"):
        sizing.limits(limits)


# the grid

def test_widths_are_snapped_to_whole_fingers_on_the_grid(committed):
    reference = committed["sizing"]["start"]
    table = sizing.Candidate(1.2345, 0.75, 3.3333, 0.4567, 2.7777).devices(reference)
    for entry in table.values():
        assert design.on_grid(entry["w"] / entry["ng"]) and design.on_grid(entry["l"])
    # the start's finger counts stay: mcl 3.3333/2 snaps to 1.665 um
    assert (table["mcl"]["ng"], table["mcl"]["w"]) == (2, pytest.approx(3.33))
    assert (table["mst"]["ng"], table["mst"]["w"], table["mst"]["l"]) == (1, pytest.approx(1.235), 0.75)
    assert (table["mn2"]["ng"], table["mn2"]["w"]) == (1, pytest.approx(0.455))
    assert table["mpu"] == reference["mpu"]
    # never below a contacted strip
    narrow = sizing.Candidate(1.0, 1.0, 0.4, 0.2, 2.0).devices(reference)
    assert (narrow["mn2"]["ng"], narrow["mn2"]["w"]) == (1, pytest.approx(0.3))
    assert (narrow["mcl"]["ng"], narrow["mcl"]["w"]) == (2, pytest.approx(0.6))


def test_committed_sizes_are_on_the_grid_and_of_a_characterised_length(committed):
    devices = committed["delay_stage"]["devices"]
    for role, entry in devices.items():
        assert design.on_grid(entry["w"] / entry["ng"]), role
        assert design.on_grid(entry["l"]), role
    assert devices["mst"]["l"] in calibration.CANDIDATE_LENGTHS


# worst corner

@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_worst_takes_the_greatest_figure_in_either_order(order):
    class Fixed:
        def __init__(self, rows):
            self._rows = rows

        def rows(self, x):
            return self._rows

    figures = {"tt": {"noise_m7": 120e-6, "energy_m7": 3e-12},
               "ff_hot": {"noise_m7": 130e-6, "energy_m7": 2e-12}}
    found = sizing.worst({name: Fixed(figures[name]) for name in order}, None)
    assert found["noise_m7"] == (130e-6, "ff_hot")
    assert found["energy_m7"] == (3e-12, "tt")


# the committed predictions

def test_predictions_hold_every_mode_and_corner(committed):
    corners = committed["predictions"]["corners"]
    assert sorted(corners) == sorted(CORNERS)
    for name, corner in corners.items():
        assert sorted(corner["modes"], key=int) == [str(mode) for mode in range(1, 8)]
        for mode, figures in corner["modes"].items():
            for key in ("delay_ns", "energy_pj", "noise_uv", "offset_sigma_mv", "reset_ns", "f_max_mhz"):
                assert figures[key] > 0 and math.isfinite(figures[key]), (name, mode, key)


def test_every_row_meets_its_margin_or_is_marked_out_of_reach_as_the_design_file_allows(committed):
    rows = committed["predictions"]["rows"]
    allowed = sizing.least_figure_rows(committed)
    assert set(rows) == set(sizing.ROWS)
    for name, row in rows.items():
        assert row["required"] >= 0.1
        if row.get("out_of_reach"):
            assert name in allowed
            assert row["margin"] < row["required"], name
            continue
        assert row["margin"] >= row["required"], name
        assert row["worst"] <= row["limit"] * (1 - row["required"]) * (1 + 1e-3), name


@pytest.mark.parametrize("names", [["area"], ["noise"], "noise_m7", [7]])
def test_least_figure_rows_other_than_the_sized_rows_are_refused(committed, names):
    trial = copy.deepcopy(committed)
    trial["sizing"]["least_figure"] = names
    with pytest.raises(sizing.SizingError, match="least_figure"):
        sizing.least_figure_rows(trial)


def test_mode_7_figures_at_tt_from_the_constants_by_hand(committed):
    # the laws at tt, the constants written beside them
    tt = committed["predictions"]["corners"]["tt"]
    constants, mode_7 = tt["constants"], tt["modes"]["7"]
    delay = 7 * constants["t_stage_ns"] + constants["t_mux_ns"] + constants["t_pd_ns"]
    assert mode_7["delay_ns"] == pytest.approx(delay, rel=2e-3)
    energy = (7 * 2 * constants["e_stage_fj"] + constants["e_fixed_fj"]) / 1000
    assert mode_7["energy_pj"] == pytest.approx(energy, rel=2e-3)
    starving = math.sqrt(constants["s_v_nv_per_rthz"] ** 2 * 1e-18 / (2 * constants["t_n_ns"] * 1e-9))
    assert constants["v_starving_uv"] == pytest.approx(starving * 1e6, rel=2e-3)
    # every device: 14 stages and 2 multiplexers over the mode's gain 7 A_t
    a_t = constants["a_t_ps_per_mv"] * 1e-9
    stage, mux = constants["stage_noise_fs"] * 1e-15, constants["mux_noise_fs"] * 1e-15
    assert constants["v_stage_uv"] == pytest.approx(stage / a_t * 1e6, rel=2e-3)
    noise = math.sqrt(14 * stage ** 2 + 2 * mux ** 2) / (7 * a_t)
    assert mode_7["noise_uv"] == pytest.approx(noise * 1e6, rel=2e-3)
    mode_1 = tt["modes"]["1"]
    assert mode_1["noise_uv"] == pytest.approx(math.sqrt(2 * stage ** 2 + 2 * mux ** 2) / a_t * 1e6, rel=2e-3)
    # twice as many stages per line as mode 1 halves nothing: the gain is N times A_t
    assert tt["modes"]["7"]["gain_ps_per_mv"] == pytest.approx(7 * constants["a_t_ps_per_mv"], rel=2e-3)


def test_f_max_at_tt_mode_7_from_its_delay_and_reset(committed):
    mode_7 = committed["predictions"]["corners"]["tt"]["modes"]["7"]
    pulse = committed["predictions"]["receiver_pulse_ns"]
    half = max(mode_7["delay_ns"] + pulse, mode_7["reset_ns"])
    assert mode_7["f_max_mhz"] == pytest.approx(1e3 / (2 * half), rel=2e-3)


# the model about its calibrated point

@pytest.fixture(scope="module")
def models(committed):
    corners = {corner.name: corner for corner in spice.corners(LIMITS)}
    sized = sizing.Candidate.of(committed["delay_stage"]["devices"])
    means = sizing.wiring.load(ROOT / sizing.WIRING)
    constants, _, found, _ = sizing.models_at(sized, committed, committed["sizing"]["start"],
                                           [corners[name] for name in CORNERS],
                                           means, ROOT / "build/calibration", 3,
                                           committed["phase_detector"]["devices"]["arbiter_n"])
    return sized, constants, found


def test_model_at_its_own_point_gives_the_calibrated_figures(models):
    sized, constants, found = models
    for name, model in found.items():
        item = constants[name]
        assert model.stage_delay(sized) == pytest.approx(item.stage_delay, rel=1e-9)
        assert model.window(sized) == pytest.approx(item.window, rel=1e-9)
        assert model.stage_energy(sized) == pytest.approx(item.stage_energy, rel=1e-9)
        assert model.noise_density(sized) == pytest.approx(item.noise_density, rel=1e-9)
        assert model.switching_point(sized) == pytest.approx(item.switching_point, abs=1e-5)


def test_committed_predictions_are_those_of_the_calibrated_sizing(models, committed):
    sized, _, found = models
    for name, model in found.items():
        for mode in (1, 7):
            figures = model.figures(sized, mode)
            written = committed["predictions"]["corners"][name]["modes"][str(mode)]
            assert written["delay_ns"] == pytest.approx(figures["delay"] * 1e9, rel=1e-3)
            assert written["energy_pj"] == pytest.approx(figures["energy"] * 1e12, rel=1e-3)
            assert written["noise_uv"] == pytest.approx(figures["noise"] * 1e6, rel=1e-3)


def test_model_at_its_own_point_gives_the_calibrated_device_noise(models):
    sized, constants, found = models
    for name, model in found.items():
        assert model.stage_variance(sized) == pytest.approx(constants[name].device_noise.total(), rel=1e-9)


def test_a_larger_load_lowers_the_noise_and_costs_energy(models):
    sized, _, found = models
    bigger = sizing.Candidate(sized.w_st, sized.l_st, sized.w_cl * 1.5, sized.w_n2, sized.w_p2)
    model = found["ff_hot"]
    assert model.stage_noise(bigger) < model.stage_noise(sized)
    assert model.comparator_noise(bigger, 7) < model.comparator_noise(sized, 7)
    assert model.stage_energy(bigger) > model.stage_energy(sized)
    assert model.stage_delay(bigger) > model.stage_delay(sized)


def test_a_stronger_second_nmos_lowers_the_switching_point(models):
    sized, _, found = models
    stronger = sizing.Candidate(sized.w_st, sized.l_st, sized.w_cl, sized.w_n2 * 2, sized.w_p2)
    for model in found.values():
        assert model.switching_point(stronger) < model.switching_point(sized) - 0.01


def test_pelgrom_coefficient_of_the_kit():
    assert sizing.pelgrom("nmos") == pytest.approx(0.0039)
    assert sizing.pelgrom("pmos") == pytest.approx(0.0022)
    # per device: 3.9 mV at 1 um2
    assert laws.stage_offset(sizing.pelgrom("nmos") * 1e-6, 1e-6, 1e-6) == pytest.approx(3.9e-3)


def test_unknown_kit_is_refused_before_any_run(committed, tmp_path):
    data = json.loads(json.dumps(committed))
    data["kit"] = "nokit"
    with pytest.raises(kit.KitError, match="nokit"):
        sizing.size(data, sizing.limits(LIMITS), [], tmp_path)


# a row out of reach

LIMITS_SI = {"decision_m1": 5e-9, "energy_m7": 5e-12, "noise_m7": 150e-6, "offset_m7": 15e-3, "area": 30000.0}
WANTED = {"decision_m1": 0.1, "energy_m7": 0.1, "noise_m7": 0.25, "offset_m7": 0.1, "area": 0.1}


def synthetic_round(noise_uv, decision_ns=2.0):
    rows = {"decision_m1": (decision_ns * 1e-9, "ss_cold"), "energy_m7": (3e-12, "ff_hot"),
            "noise_m7": (noise_uv * 1e-6, "ff_hot"), "offset_m7": (5e-3, "ff_hot")}
    return sizing.Round(None, {}, {}, {}, rows)


def test_stalled_after_two_rounds_above_the_least_and_not_before():
    falling = [synthetic_round(value) for value in (200, 190, 185, 195)]
    assert not sizing.stalled(falling, "noise_m7", LIMITS_SI, WANTED, ("noise_m7",))
    rising = [synthetic_round(value) for value in (200, 190, 195, 196)]
    assert sizing.stalled(rising, "noise_m7", LIMITS_SI, WANTED, ("noise_m7",))


def test_rounds_that_miss_another_row_do_not_count_towards_the_stall():
    rounds = [synthetic_round(200), synthetic_round(190), synthetic_round(180, decision_ns=4.6),
              synthetic_round(195)]
    assert not sizing.stalled(rounds, "noise_m7", LIMITS_SI, WANTED, ("noise_m7",))


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_a_row_out_of_reach_takes_its_least_round_that_meets_the_others(order):
    rounds = [synthetic_round(200), synthetic_round(170, decision_ns=4.6), synthetic_round(185)]
    ordered = [rounds[index] for index in order]
    chosen = sizing.best_round(ordered, LIMITS_SI, WANTED, ("noise_m7",))
    assert chosen.rows["noise_m7"][0] == pytest.approx(185e-6)
