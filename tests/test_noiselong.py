import math

import pytest

from gougeline.benches import noise, noiselong

SHORT = noise.FORMS["short"]
TAPS = noise.TAPS
VARIANCE = 1e-24   # s² of each line's stage delay


def estimate(noise_m7_uv=100.0, correlation=0.0, correlation_se=0.01, spread_share=1.0, noise_se=0.02):
    """An estimate of equal stages whose mode-7 noise is noise_m7_uv; every mode's spread is
    spread_share times its estimator."""
    stages = {(side, stage): noise.Stage(VARIANCE, 98) for side in noise.SIDES for stage in range(1, TAPS + 1)}
    gain7 = math.sqrt(2 * TAPS * VARIANCE) / (noise_m7_uv * 1e-6)
    modes = {}
    for tap in range(1, TAPS + 1):
        variance = 2 * tap * VARIANCE
        gain = gain7 * tap / TAPS
        value = math.sqrt(variance) / gain
        modes[tap] = noise.Mode(tap, value, noise_se, value * spread_share, noise_se, gain, 0.001, variance)
    return noise.Estimate(modes, stages, {}, correlation, correlation_se, {"cycle": 100, "gain": 8, "first": 200})


def corner(result, error_pct=0.0):
    predicted = {tap: mode.noise_v / (1 + error_pct / 100) for tap, mode in result.modes.items()}
    return noise.Corner("tt", 5e-4, 4.5e-11, 4.5e-10, predicted, {1: 2e-9, 7: 8e-9})


def held(found, what):
    return [check.held for check in found if check.what.startswith(what)]


def short_error(result, tap=TAPS):
    return noise.projected_errors(result, SHORT)[tap]


@pytest.mark.parametrize("side, expected", [(-1, True), (1, False)])
def test_mode_seven_margin_just_inside_and_just_past(side, expected):
    # the gain's share of the standard error grows with the noise, so the edge is found by bisection
    low, high = 50.0, noiselong.LIMIT_UV
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if middle * (1 + 3 * short_error(estimate(middle))) < noiselong.LIMIT_UV \
            else (low, middle)
    result = estimate(noise_m7_uv=low * (1 + side * 1e-4))
    assert held(noiselong.checks(corner(result), result, SHORT), "noise_m7") == [expected]


@pytest.mark.parametrize("side, expected", [(-1, True), (1, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_prediction_margin_just_inside_and_just_past_in_both_senses(side, expected, sign):
    result = estimate()
    reach = noiselong.PREDICTION_PCT - 3 * short_error(result, 1) * 100
    error = sign * (reach + side * 0.01)
    found = held(noiselong.checks(corner(result, error), result, SHORT), "mode 1: law error")
    assert found == [expected]


def test_every_mode_is_judged_for_its_prediction():
    result = estimate()
    found = noiselong.checks(corner(result), result, SHORT)
    assert len(held(found, "mode ")) == TAPS + (TAPS - 1)


@pytest.mark.parametrize("value, expected", [(0.0299, True), (0.0301, False), (-0.0299, True), (-0.0301, False)])
def test_correlation_within_three_standard_errors(value, expected):
    result = estimate(correlation=value, correlation_se=0.01)
    assert held(noiselong.checks(corner(result), result, SHORT), "pooled correlation") == [expected]


@pytest.mark.parametrize("share, expected", [(1 + 0.0848, True), (1 + 0.0849, False), (1 - 0.0848, True),
                                             (1 - 0.0849, False)])
def test_spread_against_the_estimator(share, expected):
    # combined standard error √2 × 2 % = 2.83 %, three of them 8.485 %
    result = estimate(spread_share=share)
    assert set(held(noiselong.checks(corner(result), result, SHORT), "mode 4: spread")) == {expected}


def test_the_header_names_the_corner_models():
    corner = noiselong.spice.Corner("ss_cold", "ss", 1.08, -40.0)
    text = noiselong.header(corner, "/kit/models")
    assert ".lib /kit/models/cornerMOSlv.lib mos_ss" in text
    assert ".temp -40" in text and ".param vdd=1.08" in text and "klu" in text


def test_a_missing_netlist_fails(tmp_path, capsys):
    assert noiselong.main(["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path)]) == 1
    assert "no extracted netlist" in capsys.readouterr().err


def test_judging_without_records_fails(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* empty\n")
    (tmp_path / noiselong.RUN_NOTE).write_text("abc1234\n")
    assert noiselong.main(["--netlist", str(netlist), "--out", str(tmp_path), "--judge"]) == 1
    assert "no such file" in capsys.readouterr().err


def test_judging_needs_the_note_of_the_simulated_commit(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* empty\n")
    out = tmp_path / "long"
    out.mkdir()
    assert noiselong.main(["--netlist", str(netlist), "--out", str(out), "--judge"]) == 1
    assert "no note of the commit" in capsys.readouterr().err
    (out / noiselong.RUN_NOTE).write_text("\n")
    assert noiselong.main(["--netlist", str(netlist), "--out", str(out), "--judge"]) == 1
    assert "is empty" in capsys.readouterr().err
