import copy
import json

import pytest

from conftest import CASES
from gougeline.checks import offsetcase

CASE = CASES / "offset" / "sample.json"
# the tap-7 gain that the noise bench measured at tt from its runs at ±10 mV (.ci/run at 555aa0c)
HAND_GAIN_PS_PER_MV = 16.54


@pytest.fixture
def case():
    return offsetcase.load(CASE)


def test_the_committed_case_holds_its_gates(case):
    assert offsetcase.faults(case) == []


def test_one_sample_by_hand(case):
    # the lines' rises through vdd/2, each read between the two points around it
    level = case["vdd"] / 2

    def rise(points):
        (t0, v0), (t1, v1) = points
        return t0 + (level - v0) / (v1 - v0) * (t1 - t0)

    late_ps = (rise(case["record"]["linen"]) - rise(case["record"]["linep"])) * 1e12
    # the bench reads each rise from a cubic through four points, the hand from a straight line
    assert late_ps == pytest.approx(case["bench"]["line_difference_ps"], abs=2.0)
    # linen late: the p line is favoured, so the zero lies at a negative input difference
    by_hand = -late_ps / HAND_GAIN_PS_PER_MV
    assert by_hand == pytest.approx(case["bench"]["offset_mv"], rel=0.05)


def test_shortcut_against_the_two_point_forms_is_stated(case):
    shortcut = case["shortcut_mv"][case["bench"]["step"]]
    for zero in case["two_point_mv"].values():
        assert abs(shortcut - zero) < 0.5


def moved(case, **changes):
    found = copy.deepcopy(case)
    for key, value in changes.items():
        if key == "bracket":
            found["search"]["bracket_mv"] = value
        elif key == "step_reading":
            found["shortcut_mv"][found["bench"]["step"]] = value
        else:
            found["bench"][key] = value
    return found


@pytest.mark.parametrize("side", [-1, 1])
def test_a_figure_just_inside_the_agreement_holds_and_just_past_fails(case, side):
    low, high = case["search"]["bracket_mv"]
    edge = high if side > 0 else low
    inside = moved(case, offset_mv=edge + side * (offsetcase.AGREEMENT_MV - 0.001))
    outside = moved(case, offset_mv=edge + side * (offsetcase.AGREEMENT_MV + 0.001))
    assert offsetcase.faults(inside) == []
    assert any("outside the search's bracket" in line for line in offsetcase.faults(outside))


def test_a_wide_bracket_fails(case):
    low, _ = case["search"]["bracket_mv"]
    wide = moved(case, bracket=[low, low + 2 * offsetcase.SEARCH_WIDTH_MV], offset_mv=low)
    assert any("wide" in line for line in offsetcase.faults(wide))


@pytest.mark.parametrize("side", [-1, 1])
def test_a_step_error_just_past_its_bound_fails(case, side):
    reference = case["shortcut_mv"]["5p"]
    inside = moved(case, step_reading=reference + side * (offsetcase.STEP_ERROR_MV - 0.001))
    outside = moved(case, step_reading=reference + side * (offsetcase.STEP_ERROR_MV + 0.001))
    assert not any("5 ps" in line for line in offsetcase.faults(inside))
    assert any("5 ps" in line for line in offsetcase.faults(outside))


def test_missing_and_garbled_cases_fail(tmp_path, case):
    with pytest.raises(offsetcase.OffsetCaseError):
        offsetcase.load(tmp_path / "none.json")
    (tmp_path / "garbled.json").write_text("{")
    with pytest.raises(offsetcase.OffsetCaseError):
        offsetcase.load(tmp_path / "garbled.json")
    lacking = copy.deepcopy(case)
    del lacking["search"]
    (tmp_path / "lacking.json").write_text(json.dumps(lacking))
    with pytest.raises(offsetcase.OffsetCaseError):
        offsetcase.load(tmp_path / "lacking.json")
    text = json.dumps(case).replace(json.dumps(case["bench"]["offset_mv"]), '"x"', 1)
    (tmp_path / "text.json").write_text(text)
    with pytest.raises(offsetcase.OffsetCaseError):
        offsetcase.load(tmp_path / "text.json")


def test_a_log_without_the_figure_fails(tmp_path):
    (tmp_path / "command.log").write_text("Total iterations = 5\n")
    with pytest.raises(offsetcase.OffsetCaseError, match="offset_mv"):
        offsetcase.bench_figures(tmp_path / "command.log")
