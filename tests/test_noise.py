import math
import random

import pytest

from conftest import ROOT
from gougeline.benches import function, noise
from gougeline.checks import steps
from gougeline.engine import noisesource

VDD = 1.2
STAGE_NS = 0.8
# stage-delay spreads of each line, in s, unequal so that a stage or line taken twice shows
SIGMA = {(side, stage): (0.5 + 0.1 * stage + (0.05 if side == "n" else 0)) * 1e-12
         for side in noise.SIDES for stage in range(1, noise.TAPS + 1)}
GAIN = {tap: 3e-9 * tap for tap in range(1, noise.TAPS + 1)}   # s/V of the time difference at tap k


def hadamard(order):
    rows = [[1]]
    while len(rows) < order:
        rows = [row + row for row in rows] + [row + [-value for value in row] for row in rows]
    return rows


def columns(order):
    """Zero-mean, mutually orthogonal ±1 columns of a Hadamard matrix, as lists."""
    rows = hadamard(order)
    return [[row[index] for row in rows] for index in range(1, order)]


def arrivals(form, sigma=SIGMA, correlation=0.0, gain=GAIN, drop=None):
    """Synthetic arrivals whose stage delays have exactly the spreads of sigma within each sign,
    adjacent stages correlated by exactly correlation, and time differences at ±10 mV that give
    exactly the gains of gain, where each sign holds 16 runs of a kind."""
    runs = noise.plan(form)
    found = []
    for kind in ("cycle", "first"):
        for sign in (1, -1):
            members = [run for run in runs if run.kind == kind and run.sign == sign]
            if not members:
                continue
            if len(members) == 16:
                basis = columns(16)
            else:
                # too few runs for the orthogonal columns: seeded draws
                draw = random.Random(len(members) * sign)
                basis = [[draw.gauss(0, 1) for _ in members] for _ in range(2 * noise.TAPS)]
            for number, run in enumerate(members):
                times = {}
                for line, side in enumerate(noise.SIDES):
                    previous, total = 0.0, 0.0
                    for stage in range(1, run.last_tap + 1):
                        unit = basis[line * noise.TAPS + stage - 1][number]
                        shaped = unit if stage == 1 else correlation * previous + math.sqrt(1 - correlation ** 2) * unit
                        previous = shaped
                        total += STAGE_NS * 1e-9 + sigma[(side, stage)] * shaped
                        times[(side, stage)] = total
                found.append(noise.Arrival(run, times))
    for run in runs:
        if run.kind != "gain":
            continue
        times = {}
        for tap in range(1, noise.TAPS + 1):
            times[("p", tap)] = tap * STAGE_NS * 1e-9
            times[("n", tap)] = tap * STAGE_NS * 1e-9 + gain[tap] * run.difference_mv * 1e-3
        found.append(noise.Arrival(run, times))
    if drop:
        found = [item for item in found if not drop(item)]
    return found


def sample_variance(form, side, stage):
    """The pooled within-sign variance of the synthetic record by hand: ±1 columns of n
    entries have a sample variance of n/(n - 1)."""
    runs = [run for run in noise.plan(form) if run.kind in ("cycle", "first") and run.last_tap >= stage]
    groups = [sum(1 for run in runs if run.sign == sign) for sign in (1, -1)]
    return sigma_sq(side, stage) * sum(groups) / (sum(groups) - 2)


def sigma_sq(side, stage):
    return SIGMA[(side, stage)] ** 2


FORM = noise.Form(cycles=32, gain_runs=2, first_runs=32)


def test_estimator_returns_the_variances_by_hand():
    result = noise.estimate(arrivals(FORM))
    for tap in range(1, noise.TAPS + 1):
        by_hand = sum(sample_variance(FORM, side, stage) for side in noise.SIDES for stage in range(1, tap + 1))
        assert result.modes[tap].variance_s2 == pytest.approx(by_hand, rel=0.01)
        assert result.modes[tap].gain_s_per_v == pytest.approx(GAIN[tap], rel=1e-6)
        assert result.modes[tap].noise_v == pytest.approx(math.sqrt(by_hand) / GAIN[tap], rel=0.01)
    assert result.pooled_correlation == pytest.approx(0.0, abs=1e-9)
    assert result.counts == {"cycle": 32, "gain": 4, "first": 32}


def test_stage_one_takes_the_first_runs_and_later_stages_do_not():
    result = noise.estimate(arrivals(FORM))
    assert result.stages[("p", 1)].freedom == 32 + 32 - 2
    assert result.stages[("p", 2)].freedom == 32 - 2


def test_standard_error_of_mode_seven_follows_the_stage_count():
    form = noise.Form(cycles=32, gain_runs=64, first_runs=0)
    result = noise.estimate(arrivals(form, sigma={key: 1e-12 for key in SIGMA}))
    # 14 equal stages of 30 degrees of freedom: the variance's relative error is
    # sqrt(14 · 2 / 30) / 14, half that on the rms, and the gain's share is small
    expected = math.sqrt(14 * 2 / 30) / 14 / 2
    assert result.modes[7].noise_se == pytest.approx(expected, rel=0.05)


def test_spread_at_the_tap_matches_the_estimator_when_stages_are_independent():
    result = noise.estimate(arrivals(FORM))
    for tap in range(2, noise.TAPS + 1):
        assert result.modes[tap].spread_v == pytest.approx(result.modes[tap].noise_v, rel=0.01)


def test_correlated_stages_show_in_the_spread_and_the_correlation():
    result = noise.estimate(arrivals(FORM, correlation=0.25))
    assert result.pooled_correlation == pytest.approx(0.25, abs=1e-6)
    assert result.modes[7].spread_v > result.modes[7].noise_v


def test_correlation_just_inside_its_bound_passes_and_just_past_fails():
    inside = noise.LARGEST_CORRELATION - 0.005
    assert noise.estimate(arrivals(FORM, correlation=inside)).pooled_correlation == pytest.approx(inside, abs=1e-6)
    with pytest.raises(noise.NoiseError, match="correlate"):
        noise.estimate(arrivals(FORM, correlation=noise.LARGEST_CORRELATION + 0.005))
    with pytest.raises(noise.NoiseError, match="correlate"):
        noise.estimate(arrivals(FORM, correlation=-noise.LARGEST_CORRELATION - 0.005))


def test_fewest_samples_pass_and_one_fewer_fails():
    least = noise.LEAST_SAMPLES
    form = noise.Form(cycles=2 * least, gain_runs=1, first_runs=0)
    assert noise.estimate(arrivals(form)).stages[("n", 7)].freedom == 2 * least - 2
    short = noise.Form(cycles=2 * least - 1, gain_runs=1, first_runs=0)
    with pytest.raises(noise.NoiseError, match=f"fewer than the {least}"):
        noise.estimate(arrivals(short))


def test_missing_gain_sign_fails():
    with pytest.raises(noise.NoiseError, match="both"):
        noise.estimate(arrivals(FORM, drop=lambda item: item.run.kind == "gain" and item.run.sign < 0))


def test_a_gain_that_is_not_positive_gives_nan_for_its_mode_alone():
    gain = dict(GAIN)
    gain[3] = -GAIN[3]
    result = noise.estimate(arrivals(FORM, gain=gain))
    assert math.isnan(result.modes[3].noise_v)
    assert all(math.isfinite(result.modes[tap].noise_v) for tap in result.modes if tap != 3)
    printed = noise.lines(result, corner())
    assert [line for line in printed if line.startswith("noise_error_pct")][2] == "noise_error_pct = nan"
    assert any(line.startswith("mode 3: the gain") for line in printed)


def corner(noise_uv=None):
    predicted = noise_uv or {mode: 100e-6 for mode in range(1, noise.TAPS + 1)}
    return noise.Corner("tt", 519.4e-6, 45.6e-12, 0.456e-9,
                        {mode: value for mode, value in predicted.items()}, {1: 2e-9, 7: 8e-9})


def printed(lines, name):
    return [float(line.split("=")[1]) for line in lines if line.split("=")[0].strip() == name]


@pytest.mark.parametrize("larger", [2, 6])
def test_unequal_modes_are_printed_each_for_its_own_mode(larger):
    sigma = dict(SIGMA)
    sigma[("p", larger)] = 5e-12
    result = noise.estimate(arrivals(FORM, sigma=sigma))
    lines = noise.lines(result, corner())
    values = printed(lines, "noise_uv")
    assert len(values) == noise.TAPS
    for mode, value in zip(range(1, noise.TAPS + 1), values):
        assert value == pytest.approx(result.modes[mode].noise_v * 1e6, rel=1e-3)
    # the jump of variance sits at the larger stage, whichever that is
    jumps = [values[index] * GAIN[index + 1] - values[index - 1] * GAIN[index] for index in range(1, noise.TAPS)]
    assert jumps.index(max(jumps)) + 2 == larger
    errors = printed(lines, "noise_error_pct")
    assert errors == pytest.approx([(value / 100 - 1) * 100 for value in values], abs=0.05)
    assert printed(lines, "noise_m7_uv") == [pytest.approx(values[-1], rel=1e-3)]
    assert printed(lines, "noise_m1_uv") == [pytest.approx(values[0], rel=1e-3)]


def test_errors_against_unequal_predictions_in_both_orders():
    result = noise.estimate(arrivals(FORM))
    rising = {mode: 50e-6 * mode for mode in range(1, noise.TAPS + 1)}
    falling = {mode: 50e-6 * (noise.TAPS + 1 - mode) for mode in range(1, noise.TAPS + 1)}
    for predicted in (rising, falling):
        errors = printed(noise.lines(result, corner(predicted)), "noise_error_pct")
        expected = [(result.modes[mode].noise_v / predicted[mode] - 1) * 100 for mode in range(1, noise.TAPS + 1)]
        assert errors == pytest.approx(expected, rel=1e-3)


# records

def record(run, rise_ns, missing=()):
    """A record of clk and the taps on a 1 ps grid: each tap rises linearly over 20 ps from its time."""
    time = [index * 1e-12 for index in range(int((max(rise_ns.values()) + 1) / 0.001))]

    def ramp(at_ns):
        return [min(VDD, max(0.0, (moment - at_ns * 1e-9) / 20e-12 * VDD)) for moment in time]

    vectors = {"clk": ramp(noise.CLK_START_NS)}
    for name in noise.PROBES[1:]:
        vectors[name] = [0.0] * len(time) if name in missing else ramp(rise_ns[name])
    return function.Record(f"{run.record}", time, vectors)


def rises(last_tap):
    return {f"tap{side}{tap}": noise.CLK_START_NS + 0.8 * tap + (0.004 if side == "n" else 0)
            for side in noise.SIDES for tap in range(1, last_tap + 1)}


def test_arrival_reads_each_tap_from_the_clk_edge():
    run = noise.Run(5, "cycle", 1.0)
    found = noise.arrival(run, record(run, rises(7)), VDD / 2)
    assert found.times[("p", 1)] == pytest.approx(0.8e-9, abs=1e-14)
    assert found.times[("n", 7)] - found.times[("p", 7)] == pytest.approx(4e-12, abs=1e-14)


def test_a_cycle_without_tap_seven_fails_with_the_cycle_named():
    run = noise.Run(12, "cycle", -1.0)
    with pytest.raises(noise.NoiseError, match=r"run 12 \(cycle, -1 mV\): tapn7 never rose"):
        noise.arrival(run, record(run, rises(7), missing=("tapn7",)), VDD / 2)


def test_a_stage_one_run_needs_only_tap_one():
    run = noise.Run(40, "first", 1.0)
    found = noise.arrival(run, record(run, rises(1), missing=tuple(f"tap{s}{t}" for s in "pn" for t in range(2, 8))),
                          VDD / 2)
    assert set(found.times) == {("p", 1), ("n", 1)}


def write_record(path, rows, header="time v(clk) " + " ".join(f"v(xdut.{name})" for name in noise.PROBES[1:])):
    path.write_text(header + "\n" + "\n".join(" ".join(value if isinstance(value, str) else f"{value:.6e}" for value in row) for row in rows) + "\n")


def test_missing_and_garbled_records_fail(tmp_path):
    runs = noise.plan(noise.Form(cycles=1, gain_runs=0, first_runs=0))
    with pytest.raises(function.RecordError, match="no such file"):
        noise.read_arrivals(tmp_path, runs, VDD / 2)
    write_record(tmp_path / runs[0].record, [[0.0] * 15, [1e-12] + ["x"] * 14])
    with pytest.raises(function.RecordError):
        noise.read_arrivals(tmp_path, runs, VDD / 2)
    write_record(tmp_path / runs[0].record, [[0.0] * 15, [1e-12] * 15], header="time v(clk)")
    with pytest.raises(function.RecordError, match="lacks"):
        noise.read_arrivals(tmp_path, runs, VDD / 2)


# design file and decks

def test_corner_data_reads_the_source_and_predictions(comparator_sizing):
    found = noise.corner_data(comparator_sizing, "tt")
    source = comparator_sizing["predictions"]["corners"]["tt"]["noise_source"]
    assert found.amplitude_v == pytest.approx(source["na_uv"] * 1e-6)
    assert found.interval_s == pytest.approx(source["nt_ps"] * 1e-12)
    assert found.interval_s == pytest.approx(found.window_s / 10, rel=1e-3)


@pytest.mark.parametrize("key", ["noise_source", "constants", "modes"])
def test_corner_data_without_a_part_fails(comparator_sizing, key):
    import copy
    data = copy.deepcopy(comparator_sizing)
    del data["predictions"]["corners"]["ff_hot"][key]
    with pytest.raises(noise.NoiseError, match="ff_hot"):
        noise.corner_data(data, "ff_hot")
    with pytest.raises(noise.NoiseError, match="nokit"):
        noise.corner_data(data, "nokit")


def test_sources_hold_the_density_of_the_calibration(comparator_sizing):
    for name, entry in comparator_sizing["predictions"]["corners"].items():
        found = noise.corner_data(comparator_sizing, name)
        density = 2 * found.amplitude_v ** 2 * found.interval_s
        assert density == pytest.approx((entry["constants"]["s_v_nv_per_rthz"] * 1e-9) ** 2, rel=2e-3)
        assert noisesource.density(found.amplitude_v, found.interval_s, 0) == pytest.approx(density)


def test_interpolation_bias_of_a_tenth():
    assert noise.interpolation_bias_pct(corner()) == pytest.approx((math.sqrt(1 - 0.047) - 1) * 100, rel=1e-3)


def test_plan_alternates_signs_and_counts_each_kind():
    runs = noise.plan(noise.Form(cycles=5, gain_runs=2, first_runs=3))
    kinds = [run.kind for run in runs]
    assert kinds == ["gain"] * 4 + ["cycle"] * 5 + ["first"] * 3
    assert [run.difference_mv for run in runs if run.kind == "cycle"] == [1, -1, 1, -1, 1]
    assert [run.difference_mv for run in runs if run.kind == "gain"] == [10, -10, 10, -10]
    assert [run.index for run in runs] == list(range(1, 13))


def test_session_deck_runs_each_plan_entry_once():
    runs = noise.plan(noise.Form(cycles=2, gain_runs=1, first_runs=1))
    text = noise.session_deck("header.spice", "cells.spice", VDD, corner(), runs)
    assert text.count("trnoise(0.0005194 4.56e-11 0 0)") == 2
    assert text.count("\ntran 20p ") == len(runs)
    assert text.count("\nreset\n") == len(runs)
    assert "stop when v(first) > 0.6" in text and text.count("stop when v(last) > 0.6") == 4
    assert ".include cells.spice" in text and ".include nodeset.inc" in text
    # delete all clears the save list, so every run saves its probes again after it
    assert text.count("\ndelete all\nsave v(clk) ") == len(runs)


def test_step_is_the_time_difference_step():
    assert noise.TSTEP == steps.STEPS["time_difference"]


def test_nodeset_leaves_out_driven_nets_and_currents():
    text = "vdd v(xdut.a) clk vinp#branch xdut.net_1\n1.2 0.3 0 1e-6 0.55\n"
    assert noise.nodeset(text) == ".nodeset v(xdut.a)=0.3\n.nodeset v(xdut.net_1)=0.55\n"


@pytest.mark.parametrize("text", ["", "vdd xdut.a\n", "vdd xdut.a\n1.2\n", "vdd xdut.a\n1.2 nope\n"])
def test_garbled_operating_point_fails(text):
    with pytest.raises(noise.NoiseError):
        noise.nodeset(text)


def test_the_trnoise_bench_is_the_long_form_and_not_the_configuration():
    # the noise bench in signoff counts every device (gougeline/benches/devicenoise.py); this
    # one stays the starving devices' trnoise method of make noise-long and the device-noise case
    text = (ROOT / "signoff/comparator.toml").read_text()
    assert 'command = "python3 -m gougeline.benches.devicenoise"' in text
    assert "gougeline.benches.noise " in (ROOT / "Makefile").read_text() or "gougeline.benches.noiselong" in (ROOT / "Makefile").read_text()


def test_projected_errors_of_the_same_form_are_the_estimate_own():
    result = noise.estimate(arrivals(FORM))
    projected = noise.projected_errors(result, noise.Form(FORM.cycles, FORM.gain_runs, FORM.first_runs))
    for tap, mode in result.modes.items():
        assert projected[tap] == pytest.approx(mode.noise_se, rel=1e-9)


def test_projected_errors_shrink_with_more_cycles():
    result = noise.estimate(arrivals(FORM))
    short = noise.projected_errors(result, noise.Form(12, 1, 40))
    long = noise.projected_errors(result, noise.Form(100, 4, 200))
    assert all(long[tap] < short[tap] for tap in short)
    with pytest.raises(noise.NoiseError, match="no degree"):
        noise.projected_errors(result, noise.Form(2, 1, 0))
