import json
import math
import re

import pytest

from conftest import ROOT
from gougeline.benches import driftbench, offset
from gougeline.checks import driftcase
from gougeline.engine import sizing
from test_offset import rises, write_record

VDD = 1.2
SIZES = {"n": (1.0, 0.13, 1), "p": (2.0, 0.13, 1)}
CORNERS = {"0.4": offset.Corner("tt", 7, 16.24e-9, 184.1e-9),
           "0.6": offset.Corner("tt", 7, 5.431e-9, 16.95e-9),
           "0.8": offset.Corner("tt", 7, 3.943e-9, 4.053e-9)}


# linen late by 36.82 ps and 33.9 ps at 0 mV: -0.2 mV at 0.4 V and -2 mV at 0.6 V; by 63.8 ps at
# +10 mV and 5.8 ps at -10 mV at 0.8 V: a slope of 2.9 ps/mV, zero at -12 mV
LATE = ((5.03682,), (5.0339,), (5.0638, 5.0058))


def write_records(folder, linen_ns=LATE):
    """The records of each V_com's runs, linep rising at 5 ns and linen at the given time, or never."""
    for level, runs in zip(driftbench.COMMON_MODES, linen_ns):
        assert len(runs) == len(driftbench.FORMS[level].differences_mv)
        for index, late in enumerate(runs, start=1):
            write_record(folder / driftbench.record_name(level, index), rises(5.0, late), end_ns=20.0)


# drift

@pytest.mark.parametrize("offsets", [(1.5, -2.0, 0.25), (0.25, -2.0, 1.5), (-2.0, 1.5, 0.25)])
def test_drift_is_the_same_in_any_order(offsets):
    assert driftbench.drift(offsets) == pytest.approx(3.5)
    assert driftbench.drift(reversed(offsets)) == pytest.approx(3.5)


@pytest.mark.parametrize("where", range(3))
def test_a_nan_at_one_common_mode_gives_nan(where):
    offsets = [1.5, -2.0, 0.25]
    offsets[where] = math.nan
    assert math.isnan(driftbench.drift(offsets))


def test_equal_offsets_drift_by_zero():
    assert driftbench.drift([-1.25, -1.25, -1.25]) == 0.0


def test_one_offset_is_no_drift():
    with pytest.raises(driftbench.DriftError):
        driftbench.drift([1.0])


# records

def test_only_08_takes_the_two_point_form():
    assert [driftbench.FORMS[level].differences_mv for level in driftbench.COMMON_MODES] == [
        (0.0,), (0.0,), (10.0, -10.0)]


def test_offsets_are_read_in_the_form_of_each_common_mode(tmp_path):
    write_records(tmp_path)
    found = driftbench.read_estimates(tmp_path, CORNERS, VDD / 2)
    assert [found[level].offset_mv for level in driftbench.COMMON_MODES] == pytest.approx([-0.2, -2.0, -12.0])
    text = "\n".join(driftbench.lines(found, CORNERS))
    assert "offset_04_mv = -0.2\n" in text and "offset_08_mv = -12\n" in text
    assert "drift_mv = 11.8\n" in text
    assert text.count("drift_mv =") == 1


def test_the_two_point_zero_at_08_by_hand(tmp_path):
    write_records(tmp_path)
    found = driftbench.read_estimates(tmp_path, CORNERS, VDD / 2)["0.8"]
    plus, minus = found.differences_ps
    assert (plus, minus) == pytest.approx((63.8, 5.8))
    # the line through (+10 mV, 63.8 ps) and (-10 mV, 5.8 ps) rises 2.9 ps/mV and meets zero at
    # -10 mV - 5.8 ps / 2.9 ps/mV; the predicted 4.053 ps/mV plays no part
    slope = (plus - minus) / 20.0
    assert slope == pytest.approx(2.9)
    assert found.offset_mv == pytest.approx(-10.0 - minus / slope)
    assert found.gain_ps_per_mv == pytest.approx(slope)


def test_each_run_prints_its_line_difference_and_each_v_com_its_form(tmp_path):
    write_records(tmp_path)
    text = "\n".join(driftbench.lines(driftbench.read_estimates(tmp_path, CORNERS, VDD / 2), CORNERS))
    assert "line_difference_08_ps = 63.8\nline_difference_08_ps = 5.8\n" in text
    assert text.count("line_difference_04_ps =") == 1 and text.count("line_difference_06_ps =") == 1
    assert "V_com 0.4 V, the shortcut: the lines' time difference at 0 mV over the predicted gain of 184.1" in text
    assert "V_com 0.6 V, the shortcut:" in text
    assert ("V_com 0.8 V, the two-point form: the zero of the lines' time difference through +10 mV and -10 mV, "
            "slope 2.9 ps/mV against the predicted 4.053 ps/mV at tt") in text


def test_a_line_that_never_rose_at_one_common_mode_prints_nan(tmp_path):
    write_records(tmp_path, ((5.03682,), (None,), (5.0638, 5.0058)))
    found = driftbench.read_estimates(tmp_path, CORNERS, VDD / 2)
    text = "\n".join(driftbench.lines(found, CORNERS))
    assert "offset_06_mv = nan" in text and "drift_mv = nan" in text
    assert "offset_04_mv = -0.2\n" in text
    assert "at V_com 0.6 V, linen at +0 mV never rose" in text


def test_a_line_that_never_rose_in_the_second_run_at_08_prints_nan(tmp_path):
    write_records(tmp_path, ((5.03682,), (5.0339,), (5.0638, None)))
    found = driftbench.read_estimates(tmp_path, CORNERS, VDD / 2)
    text = "\n".join(driftbench.lines(found, CORNERS))
    assert "offset_08_mv = nan" in text and "drift_mv = nan" in text
    assert "line_difference_08_ps = 63.8\nline_difference_08_ps = nan\n" in text
    assert "at V_com 0.8 V, linen at -10 mV never rose" in text
    assert "slope nan ps/mV" in text


@pytest.mark.parametrize("runs", [(5.0058, 5.0638), (5.0058, 5.0058)])
def test_a_slope_at_08_that_does_not_rise_prints_nan(tmp_path, runs):
    write_records(tmp_path, ((5.03682,), (5.0339,), runs))
    found = driftbench.read_estimates(tmp_path, CORNERS, VDD / 2)
    text = "\n".join(driftbench.lines(found, CORNERS))
    assert "offset_08_mv = nan" in text and "drift_mv = nan" in text
    assert "at V_com 0.8 V the lines' time difference does not grow with the input difference" in text


def test_a_clipped_offset_is_stated(tmp_path):
    # 1.1 ns at +10 mV and 1.05 ns at -10 mV meet zero at -430 mV, past the input range
    write_records(tmp_path, ((5.03682,), (5.0339,), (6.1, 6.05)))
    found = driftbench.read_estimates(tmp_path, CORNERS, VDD / 2)
    assert found["0.8"].unbounded_mv == pytest.approx(-430.0)
    assert found["0.8"].offset_mv == -offset.RANGE_MV
    assert "lies outside the input range" in "\n".join(driftbench.lines(found, CORNERS))


@pytest.mark.parametrize("level, index", [("0.4", 1), ("0.8", 1), ("0.8", 2)])
def test_a_missing_record_fails(tmp_path, level, index):
    write_records(tmp_path)
    (tmp_path / driftbench.record_name(level, index)).unlink()
    with pytest.raises(offset.function.RecordError, match="no such file"):
        driftbench.read_estimates(tmp_path, CORNERS, VDD / 2)


def test_a_garbled_record_fails(tmp_path):
    write_records(tmp_path)
    path = tmp_path / driftbench.record_name("0.4")
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace(lines[3].split()[2], "x0.1", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(offset.function.RecordError, match="not a number"):
        driftbench.read_estimates(tmp_path, CORNERS, VDD / 2)


@pytest.fixture
def bench(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.chdir(ROOT)


def test_main_prints_the_figures_and_fails_on_a_missing_record(tmp_path, bench, capsys):
    write_records(tmp_path)
    assert driftbench.main(["--records", str(tmp_path)]) == 0
    assert "drift_mv = " in capsys.readouterr().out
    (tmp_path / driftbench.record_name("0.8", 2)).unlink()
    assert driftbench.main(["--records", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err


# predictions

def design_without(tmp_path, change):
    data = json.loads((ROOT / driftbench.DESIGN).read_text())
    change(data["predictions"]["corners"]["tt"]["vcom"])
    path = tmp_path / "design.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("change", [
    lambda table: table.pop("0.4"),
    lambda table: table["0.8"].pop("gain_ps_per_mv"),
    lambda table: table["0.6"].update(delay_ns=0),
    lambda table: table["0.4"].update(gain_ps_per_mv="many"),
    lambda table: table["0.8"].update(mode=1),
])
def test_predictions_missing_or_wrong_for_a_common_mode_fail(tmp_path, bench, monkeypatch, capsys, change):
    write_records(tmp_path)
    monkeypatch.setenv("GOUGELINE_DESIGN", str(design_without(tmp_path, change)))
    assert driftbench.main(["--records", str(tmp_path)]) == 1
    assert "V_com" in capsys.readouterr().err


def test_predictions_without_a_vcom_table_fail(comparator_sizing):
    data = json.loads(json.dumps(comparator_sizing))
    del data["predictions"]["corners"]["ss_cold"]["vcom"]
    with pytest.raises(driftbench.DriftError, match="V_com = 0.4 V at corner 'ss_cold'"):
        driftbench.corner_data(data, "ss_cold", "0.4")


def test_the_design_holds_every_common_mode_of_the_bench(comparator_sizing):
    assert tuple(f"{level:g}" for level in sizing.COMMON_MODES) == driftbench.COMMON_MODES
    assert sizing.DRIFT_MODE == driftbench.MODE
    for corner, entry in comparator_sizing["predictions"]["corners"].items():
        nominal = entry["vcom"][driftbench.NOMINAL]
        assert nominal["delay_ns"] == entry["modes"]["7"]["delay_ns"]
        assert nominal["gain_ps_per_mv"] == entry["modes"]["7"]["gain_ps_per_mv"]
        for level in driftbench.COMMON_MODES:
            driftbench.corner_data(comparator_sizing, corner, level)


def test_the_ss_cold_prediction_at_04_by_hand(comparator_sizing):
    entry = comparator_sizing["predictions"]["corners"]["ss_cold"]
    constants, low = entry["constants"], entry["vcom"]["0.4"]
    ratio = constants["i_d_ua"] / low["i_d_ua"]
    # 7 × (t_stage + T_w × (I_D / I_c − 1)) + t_mux + t_pd
    stage = constants["t_stage_ns"] + constants["t_w_ns"] * (ratio - 1)
    delay = 7 * stage + constants["t_mux_ns"] + constants["t_pd_ns"]
    assert low["delay_ns"] == pytest.approx(delay, rel=2e-3)
    # 7 × A_t × I_D / I_c × (g_m/I_D at 0.4 V over g_m/I_D at 0.6 V), per mV
    gain = 7 * constants["a_t_ps_per_mv"] * ratio * low["gm_over_id_per_v"] / constants["gm_over_id_per_v"]
    assert low["gain_ps_per_mv"] == pytest.approx(gain, rel=2e-3)
    # the few microamps of 40 mV of overdrive make the decision eight times slower
    assert 7 < low["delay_ns"] / entry["modes"]["7"]["delay_ns"] < 9


# decks

def test_sources_take_the_common_mode_and_leave_the_rest():
    nominal = offset.sources(VDD, 7, SIZES)
    low = driftbench.sources(VDD, "0.4", SIZES)
    assert driftbench.sources(VDD, "0.6", SIZES) == nominal
    changed = [line for line in low if line not in nominal]
    assert changed == ["vinp vinp 0 dc {0.4+dv/2}", "vinn vinn 0 dc {0.4-dv/2}"]


def test_each_run_is_bounded_at_ten_times_its_own_prediction():
    for level, corner in CORNERS.items():
        text = driftbench.session_deck("h.spice", "c.spice", VDD, level, corner, SIZES)
        bound_ns = 0.1 + 10 * corner.delay_s * 1e9
        runs = len(driftbench.FORMS[level].differences_mv)
        assert text.count(driftbench.STEPPING[level].tran(bound_ns) + "\n") == runs
        assert text.count("stop when v(both) > 1.08\n") == runs
        assert f"vinp vinp 0 dc {{{level}+dv/2}}" in text
        assert ".include nodeset.inc" in text
    low = driftbench.session_deck("h.spice", "c.spice", VDD, "0.4", CORNERS["0.4"], SIZES)
    assert "tran 40p 162.5n 0 1n" in low
    assert ".option noinit reltol=1e-4 trtol=1" in low


def test_08_runs_both_points_in_one_session():
    text = driftbench.session_deck("h.spice", "c.spice", VDD, "0.8", CORNERS["0.8"], SIZES)
    runs = [line for line in text.splitlines() if line.startswith(("alterparam", "wrdata", "tran"))]
    assert [line.split()[:2] for line in runs] == [
        ["alterparam", "dv=10m"], ["tran", "20p"], ["wrdata", "run_08_1.txt"],
        ["alterparam", "dv=-10m"], ["tran", "20p"], ["wrdata", "run_08_2.txt"]]
    assert text.count("\nreset\n") == 2 and text.count("\nquit\n") == 1
    nominal = driftbench.session_deck("h.spice", "c.spice", VDD, "0.6", CORNERS["0.6"], SIZES)
    assert "alterparam dv=0m\n" in nominal and "wrdata run_06_1.txt" in nominal
    assert nominal.count("\ntran ") == 1


def test_the_reference_deck_differs_only_in_its_step():
    for level, tran in (("0.4", "tran 5p 162.5n"), ("0.8", "tran 5p 39.53n")):
        bench = driftbench.session_deck("h.spice", "c.spice", VDD, level, CORNERS[level], SIZES)
        reference = driftbench.session_deck("h.spice", "c.spice", VDD, level, CORNERS[level], SIZES,
                                            stepping=driftbench.REFERENCE)
        changed = [second for first, second in zip(bench.splitlines(), reference.splitlines()) if first != second]
        expected = ["* at this V_com; the step is 5p. The sample's mismatch holds across reset."]
        if driftbench.STEPPING[level].options:
            expected.append(".option noinit")
        expected += [tran] * len(driftbench.FORMS[level].differences_mv)
        assert changed == expected


# running

def fake_ngspice(outcomes, calls, silent=()):
    """An ngspice stand-in: operating points fail or succeed in the order of outcomes, every
    run spends 100 iterations and a second, and a session writes its records unless named in
    silent."""
    def run(folder, deck, log):
        calls.append(deck)
        if deck.startswith("session"):
            if deck not in silent:
                for name in re.findall(r"^wrdata (\S+)", (folder / deck).read_text(), re.MULTILINE):
                    (folder / name).write_text("")
            return "", 100, 1.0
        if outcomes[len(calls) - 1] == "fail":
            failure = offset.noise.NoiseError(f"{deck}: ngspice exited 1")
            failure.spent = (300, 2.0)
            raise failure
        (folder / offset.OPERATING).write_text("v(xdut.a) v(xdut.b)\n0.5 1.2\n")
        return "", 90, 1.5
    return run


@pytest.fixture
def environment(tmp_path, monkeypatch):
    kit = tmp_path / "kit" / "ihp-sg13g2/libs.tech/ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    run = tmp_path / "run"
    run.mkdir()
    return run


def test_one_operating_point_serves_the_three_runs(environment, monkeypatch):
    calls = []
    monkeypatch.setattr(offset.noise, "ngspice", fake_ngspice(["ok"], calls))
    spent = driftbench.simulate(environment, "h", "c", VDD, CORNERS, SIZES)
    assert calls == ["operating1.sp", "session_04.sp", "session_06.sp", "session_08.sp"]
    assert spent.operating == 90 and spent.runs == {"0.4": 100, "0.6": 100, "0.8": 100}
    assert spent.iterations == 390 and spent.cpu_s == pytest.approx(4.5)
    assert "{0.6+dv/2}" in (environment / "operating1.sp").read_text()
    assert ".nodeset v(xdut.a)=0.5" in (environment / offset.NODESET).read_text()
    write_records(environment)
    text = "\n".join(driftbench.lines(driftbench.read_estimates(environment, CORNERS, VDD / 2), CORNERS, spent))
    assert "operating point with clk low at V_com 0.6 V: 90 Newton iterations" in text
    assert "at tt; 100 Newton iterations" in text


def test_a_run_at_04_without_its_record_runs_again_at_the_default_reltol(environment, monkeypatch):
    calls = []
    monkeypatch.setattr(offset.noise, "ngspice", fake_ngspice(["ok"], calls, silent=("session_04.sp",)))
    spent = driftbench.simulate(environment, "h", "c", VDD, CORNERS, SIZES)
    assert calls == ["operating1.sp", "session_04.sp", "session_04_relaxed.sp", "session_06.sp", "session_08.sp"]
    assert spent.relaxed == ("0.4",) and spent.runs["0.4"] == 200
    relaxed = (environment / "session_04_relaxed.sp").read_text()
    assert ".option noinit trtol=1\n" in relaxed and "reltol" not in relaxed
    write_records(environment)
    text = "\n".join(driftbench.lines(driftbench.read_estimates(environment, CORNERS, VDD / 2), CORNERS, spent))
    assert "V_com 0.4 V: the run at reltol=1e-4 trtol=1 wrote no record, so it ran again with trtol=1 alone" in text


def test_a_run_at_06_without_its_record_is_not_run_again(environment, monkeypatch):
    calls = []
    monkeypatch.setattr(offset.noise, "ngspice", fake_ngspice(["ok"], calls, silent=("session_06.sp",)))
    spent = driftbench.simulate(environment, "h", "c", VDD, CORNERS, SIZES)
    assert "session_06_relaxed.sp" not in calls and spent.relaxed == ()


def test_no_operating_point_fails_the_sample(environment, monkeypatch):
    calls = []
    monkeypatch.setattr(offset.noise, "ngspice", fake_ngspice(["fail", "fail"], calls))
    with pytest.raises(driftbench.DriftError, match="no operating point"):
        driftbench.simulate(environment, "h", "c", VDD, CORNERS, SIZES)
    assert not any(deck.startswith("session") for deck in calls)


# the committed case of sample 1

CASE = ROOT / "tests/cases/drift/sample.json"


@pytest.fixture
def case():
    return driftcase.load(CASE)


def test_the_committed_case_holds_its_gates(case):
    assert driftcase.faults(case) == []
    assert {"tt", "ss_cold"} <= set(case["corners"])


@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_the_shortcut_at_04_against_the_two_point_form_by_hand(case, corner):
    item = case["corners"][corner]["levels"]["0.4"]
    late = item["line_difference_ps"]
    # the line through (+10 mV, plus) and (-10 mV, minus) meets zero at minus the mean of the
    # two time differences over its slope
    slope = (late["plus"] - late["minus"]) / 20.0
    middle = (late["plus"] + late["minus"]) / 2
    assert item["slope_ps_per_mv"] == pytest.approx(slope, rel=1e-9)
    assert item["two_point_mv"] == pytest.approx(-middle / slope, rel=1e-9)
    # the shortcut takes the time difference at 0 mV over the predicted gain
    assert item["shortcut_mv"] == pytest.approx(-late["zero"] / item["gain_ps_per_mv"], rel=1e-9)
    assert abs(item["shortcut_mv"] - item["two_point_mv"]) < 0.5
    assert item["form"] == "shortcut" and item["printed_mv"] == pytest.approx(item["shortcut_mv"], abs=1e-3)


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_the_printed_offset_at_08_is_the_two_point_zero_by_hand(case, corner):
    item = case["corners"][corner]["levels"]["0.8"]
    late = item["line_difference_ps"]
    slope = (late["plus"] - late["minus"]) / 20.0
    zero = 10.0 - late["plus"] / slope
    assert item["form"] == "two_point"
    assert item["two_point_mv"] == pytest.approx(zero, rel=1e-9)
    assert item["printed_mv"] == pytest.approx(zero, abs=1e-3)
    # the shortcut stays in the case as a record of its error there
    assert item["shortcut_mv"] == pytest.approx(-late["zero"] / item["gain_ps_per_mv"], rel=1e-9)


@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_the_step_at_04_against_5_ps(case, corner):
    item = case["corners"][corner]["levels"]["0.4"]
    assert abs(item["shortcut_mv"] - item["reference_mv"]) <= driftcase.STEP_ERROR_MV
    assert item["stepping"] == driftbench.STEPPING["0.4"].describe()


def test_the_step_at_08_against_5_ps_takes_both_points(case):
    for entry in case["corners"].values():
        item = entry["levels"]["0.8"]
        assert sorted(item["reference_ps"]) == ["minus", "plus"]
        assert abs(item["two_point_mv"] - item["reference_mv"]) <= driftcase.STEP_ERROR_MV


def moved(case, corner="tt", level="0.4", **changes):
    found = json.loads(json.dumps(case))
    found["corners"][corner]["levels"][level].update(changes)
    return found


@pytest.mark.parametrize("side", [-1, 1])
def test_a_step_error_just_past_its_bound_fails(case, side):
    reference = case["corners"]["tt"]["levels"]["0.4"]["reference_mv"]
    inside = moved(case, shortcut_mv=reference + side * (driftcase.STEP_ERROR_MV - 0.001),
                   printed_mv=reference + side * (driftcase.STEP_ERROR_MV - 0.001))
    outside = moved(case, shortcut_mv=reference + side * (driftcase.STEP_ERROR_MV + 0.001),
                    printed_mv=reference + side * (driftcase.STEP_ERROR_MV + 0.001))
    assert driftcase.faults(inside) == []
    assert any("5 ps" in line for line in driftcase.faults(outside))


@pytest.mark.parametrize("level", ["0.4", "0.6"])
def test_the_predicted_gain_holds_at_04_and_06(case, level):
    for entry in case["corners"].values():
        item = entry["levels"][level]
        assert abs(item["slope_ps_per_mv"] / item["gain_ps_per_mv"] - 1) <= driftcase.GAIN_AGREEMENT


def test_the_predicted_gain_at_08_reads_high(case):
    # mst leaves saturation before node a reaches V_M at 0.8 V, where the sweep at vdd/2
    # overstates its g_m/I_D, so offset_08_mv reads low in magnitude
    for entry in case["corners"].values():
        item = entry["levels"]["0.8"]
        assert item["slope_ps_per_mv"] < item["gain_ps_per_mv"]
        assert abs(item["shortcut_mv"]) < abs(item["two_point_mv"])


@pytest.mark.parametrize("side", [-1, 1])
def test_a_slope_just_past_the_gain_agreement_is_marked(case, side):
    gain = case["corners"]["ss_cold"]["levels"]["0.6"]["gain_ps_per_mv"]
    inside = moved(case, "ss_cold", "0.6", slope_ps_per_mv=gain * (1 + side * (driftcase.GAIN_AGREEMENT - 0.001)))
    outside = moved(case, "ss_cold", "0.6", slope_ps_per_mv=gain * (1 + side * (driftcase.GAIN_AGREEMENT + 0.001)))

    def marked(found):
        return [line for line in driftcase.gain_errors(found) if line.startswith("ss_cold at V_com 0.6 V")
                and "beyond 30%" in line]

    assert marked(inside) == []
    assert len(marked(outside)) == 1


@pytest.mark.parametrize("level", ["0.6", "0.8"])
def test_a_case_that_does_not_reproduce_the_bench_fails(case, level):
    printed = case["corners"]["ff_hot"]["levels"][level]["printed_mv"]
    assert any("the bench printed" in line
               for line in driftcase.faults(moved(case, "ff_hot", level, printed_mv=printed + 0.01)))


def test_a_case_of_the_other_form_fails(case):
    found = driftcase.faults(moved(case, "tt", "0.8", form="shortcut"))
    assert any("the bench takes the two_point form" in line for line in found)


def test_the_case_names_its_commit_and_sample(case):
    assert "at commit " in case["generated"]
    assert "offset_drift" in case["corners"]["tt"]["sample"]


def test_a_case_made_outside_a_checkout_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises((driftcase.DriftCaseError, driftcase.revision.RevisionError)):
        driftcase.provenance("python -m gougeline.checks.driftcase")


def test_a_missing_case_fails(tmp_path):
    with pytest.raises(driftcase.DriftCaseError, match="no such case"):
        driftcase.load(tmp_path / "sample.json")


@pytest.mark.parametrize("change", [
    lambda text: text[:len(text) // 2],
    lambda text: text.replace('"two_point_mv": 10.0', '"two_point_mv": NaN', 1),
    lambda text: text.replace('"0.8"', '"0.9"'),
    lambda text: text.replace('"reference_mv"', '"references_mv"', 1),
    lambda text: text.replace('"form": "two_point"', '"form": "three_point"', 1),
    lambda text: text.replace('"reference_ps": {\n      "plus"', '"reference_ps": {\n      "plu"', 1),
])
def test_a_garbled_case_fails(tmp_path, change):
    path = tmp_path / "sample.json"
    garbled = change(CASE.read_text())
    assert garbled != CASE.read_text()
    path.write_text(garbled)
    with pytest.raises(driftcase.DriftCaseError):
        driftcase.load(path)


def test_the_bench_log_is_read_once_per_figure(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("offset_04_mv = 0.2\noffset_06_mv = -1.9\n")
    names = ["offset_04_mv", "offset_06_mv", "offset_08_mv"]
    with pytest.raises(driftcase.DriftCaseError, match="printed no offset_08_mv"):
        driftcase.bench_figures(log, names)
    log.write_text("offset_04_mv = 0.2\noffset_06_mv = -1.9\noffset_08_mv = -9.5\noffset_08_mv = -9.6\n")
    with pytest.raises(driftcase.DriftCaseError, match="twice"):
        driftcase.bench_figures(log, names)


def test_the_committed_common_modes_are_those_of_the_calibrated_sizing(comparator_sizing, corners):
    sized = sizing.Candidate.of(comparator_sizing["delay_stage"]["devices"])
    means = sizing.wiring.load(ROOT / sizing.WIRING)
    _, fixed, models, _ = sizing.models_at(sized, comparator_sizing, comparator_sizing["sizing"]["start"],
                                        [corners[name] for name in ("tt", "ss_cold", "ff_hot")], means,
                                        ROOT / "build/calibration", 2,
                                        comparator_sizing["phase_detector"]["devices"]["arbiter_n"])
    for name, model in models.items():
        written = comparator_sizing["predictions"]["corners"][name]["vcom"]
        assert sizing.common_modes(model, sized, fixed[name]) == written
