import json
import math

import pytest

from conftest import CASES, ROOT
from gougeline.benches import function, noise, reset

VDD = 1.2
# fall at 9.01 ns, settled at 17.32 ns, the window from 22.32 ns to 27.32 ns
TIMING = reset.Cycle("tt", 6.853, 6.385, 9.01, 17.32)
CASE = CASES / "reset"


def level_at(points, moment):
    """A piecewise-linear waveform through (ns, V) points, flat outside them."""
    if moment <= points[0][0]:
        return points[0][1]
    for (start, low), (end, high) in zip(points, points[1:]):
        if moment <= end:
            return low + (high - low) * (moment - start) / (end - start)
    return points[-1][1]


def write_record(path, current_a=30e-9, decided=True, line_fall_ns=10.84, end_ns=27.32, pulses=1):
    """A run of the bench: clk pulses, the lines rise and fall, outp rises while clk is high
    where decided, and vdd supplies current_a from 12 ns on after 1 uA in the decision."""
    clk = [(0.0, 0.0)]
    for number in range(pulses):
        offset = number * 10.0
        clk += [(0.1 + offset, 0.0), (0.2 + offset, VDD), (9.01 + offset, VDD), (9.11 + offset, 0.0)]
    waves = {
        "clk": clk,
        "outp": [(5.5, 0.0), (5.6, VDD), (9.14, VDD), (9.24, 0.0)] if decided else [(0.0, 0.0)],
        "outn": [(0.0, 0.0)],
        "linep": [(5.3, 0.0), (5.4, VDD), (line_fall_ns, VDD), (line_fall_ns + 0.1, 0.0)],
        "linen": [(5.4, 0.0), (5.5, VDD), (10.74, VDD), (10.84, 0.0)],
        reset.SUPPLY: [(0.0, -1e-6), (11.9, -1e-6), (12.0, -current_a)]}
    times = sorted({round(index * 0.05, 6) for index in range(int(end_ns / 0.05) + 1)} | {end_ns})
    header = "time " + " ".join(function.PROBES.get(name, name) for name in reset.NAMES)
    rows = [" ".join(f"{value:.9g}" for value in [moment * 1e-9] + [level_at(waves[name], moment)
                                                                    for name in reset.NAMES])
            for moment in times]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    return path


def write_operating(path, current_a):
    path.write_text(f" vdd             vdd#branch      clk\n 1.2 {-current_a:.9g} 0\n")
    return path


def read(path):
    return function.read(path, reset.NAMES)


# clock

def predictions(delays_ns, resets_ns):
    """A design's predictions with mode 7 of each corner as given and modes 1 to 6 at 1 ns."""
    corners = {}
    for corner, delay in delays_ns.items():
        modes = {str(mode): {"delay_ns": 1.0, "reset_ns": 1.0} for mode in range(1, 7)}
        modes["7"] = {"delay_ns": delay, "reset_ns": resets_ns[corner]}
        corners[corner] = {"modes": modes}
    return {"predictions": {"receiver_pulse_ns": 1.0, "rows": {"decision_m1": {"limit": 5.0}}, "corners": corners}}


def test_the_clock_takes_each_corner_own_prediction_with_the_rule_margin():
    data = predictions({"tt": 5.0, "ss_cold": 8.0}, {"tt": 6.0, "ss_cold": 7.0})
    typical, cold = reset.cycle(data, "tt"), reset.cycle(data, "ss_cold")
    # 1.3 times the decision, then 1.3 times the reset
    assert (typical.fall_ns, typical.settled_ns) == pytest.approx((6.6, 14.4))
    assert (cold.fall_ns, cold.settled_ns) == pytest.approx((10.5, 19.6))
    assert reset.window_s(typical) == pytest.approx((19.4e-9, 24.4e-9))


def test_the_receiver_pulse_holds_a_short_decision():
    data = predictions({"tt": 2.0}, {"tt": 2.0})
    # the decision and the 1 ns pulse outlast 1.3 times 2 ns
    assert reset.cycle(data, "tt").fall_ns == pytest.approx(3.1)


def test_the_clock_of_the_design_at_tt(sizing):
    assert reset.cycle(sizing, "tt") == TIMING


def test_a_corner_without_predictions_fails(sizing):
    with pytest.raises(reset.ResetError, match="nokit"):
        reset.cycle(sizing, "nokit")


def test_a_corner_without_a_reset_prediction_fails():
    data = predictions({"tt": 5.0}, {"tt": 6.0})
    del data["predictions"]["corners"]["tt"]["modes"]["7"]["reset_ns"]
    with pytest.raises(reset.ResetError, match="reset_ns"):
        reset.cycle(data, "tt")


# window

def test_the_window_current_is_its_charge_over_its_length(tmp_path):
    found = reset.reading(read(write_record(tmp_path / "run.txt", 30e-9)), 25e-9, 7, TIMING, VDD / 2)
    assert found.current_a == pytest.approx(30e-9)
    assert found.window_s == pytest.approx((22.32e-9, 27.32e-9))
    assert found.difference == pytest.approx(0.2)
    assert found.faults == ()


@pytest.mark.parametrize("current_na, measured", [(29.99, True), (30.01, False), (10.01, True), (9.99, False)])
def test_a_window_just_past_half_the_operating_point_off_prints_nan(tmp_path, current_na, measured):
    record = read(write_record(tmp_path / "run.txt", current_na * 1e-9))
    found = reset.reading(record, 20e-9, 7, TIMING, VDD / 2)
    assert math.isfinite(found.current_a) == measured
    if not measured:
        assert "unsettled" in found.faults[0]
        assert "ireset_m7_ua = nan" in reset.lines([found])


def test_a_mode_7_run_that_never_decided_prints_nan(tmp_path):
    record = read(write_record(tmp_path / "run.txt", decided=False))
    found = reset.reading(record, 30e-9, 7, TIMING, VDD / 2)
    assert math.isnan(found.current_a)
    assert found.faults == ("outp did not rise while clk was high at +10 mV",)


def test_mode_0_needs_no_decision(tmp_path):
    record = read(write_record(tmp_path / "run.txt", decided=False))
    assert reset.reading(record, 30e-9, 0, TIMING, VDD / 2).current_a == pytest.approx(30e-9)


@pytest.mark.parametrize("fall_ns, measured", [(22.1, True), (22.4, False)])
def test_a_line_still_high_in_the_window_prints_nan(tmp_path, fall_ns, measured):
    record = read(write_record(tmp_path / "run.txt", line_fall_ns=fall_ns))
    found = reset.reading(record, 30e-9, 7, TIMING, VDD / 2)
    assert math.isfinite(found.current_a) == measured


@pytest.mark.parametrize("end_ns, complete", [(27.32, True), (27.26, False)])
def test_a_record_that_ends_before_the_window_does_fails(tmp_path, end_ns, complete):
    record = read(write_record(tmp_path / "run.txt", end_ns=end_ns))
    if complete:
        reset.reading(record, 30e-9, 7, TIMING, VDD / 2)
    else:
        with pytest.raises(reset.ResetError, match="before the window"):
            reset.reading(record, 30e-9, 7, TIMING, VDD / 2)


def test_two_clk_pulses_fail(tmp_path):
    record = read(write_record(tmp_path / "run.txt", pulses=2))
    with pytest.raises(reset.ResetError, match="rises 2 times"):
        reset.reading(record, 30e-9, 7, TIMING, VDD / 2)


# operating point

def test_the_operating_point_current_is_the_one_drawn_from_vdd(tmp_path):
    path = write_operating(tmp_path / "op.txt", 22e-9)
    assert reset.operating_current(path.read_text(), path) == pytest.approx(22e-9)


@pytest.mark.parametrize("text, message", [
    ("", "no operating point"),
    (" vdd clk\n 1.2 0\n", "no i\\(vdd\\)"),
    (" vdd vdd#branch\n 1.2\n", "1 values under 2 names"),
    (" vdd vdd#branch\n 1.2 -2.2e-8x\n", "not a number"),
    (" vdd vdd#branch\n 1.2 nan\n", "not finite")])
def test_a_garbled_operating_point_fails(text, message):
    with pytest.raises(reset.ResetError, match=message):
        reset.operating_current(text, "op.txt")


# folder

def write_folder(folder, currents_a, operating_a):
    for mode, current, operating in zip(reset.MODES, currents_a, operating_a):
        write_record(folder / reset.record_name(mode), current)
        write_operating(folder / f"{reset.stem(mode)}.txt", operating)


@pytest.mark.parametrize("currents_na", [(30.0, 20.0), (20.0, 30.0)])
def test_each_mode_is_printed_under_its_own_name_in_either_order(tmp_path, currents_na):
    write_folder(tmp_path, [value * 1e-9 for value in currents_na], [25e-9, 25e-9])
    text = reset.lines(reset.read_readings(tmp_path, TIMING, VDD / 2))
    seven, zero = currents_na
    assert text[:2] == [f"ireset_ua = {seven / 1e3:.4g}", f"ireset_ua = {zero / 1e3:.4g}"]
    assert f"ireset_m7_ua = {seven / 1e3:.4g}" in text
    assert f"ireset_m0_ua = {zero / 1e3:.4g}" in text


@pytest.mark.parametrize("missing", ["reset_m7.txt", "reset_m0.txt", "operating_m7.txt", "operating_m0.txt"])
def test_a_missing_record_fails(tmp_path, missing):
    write_folder(tmp_path, [30e-9, 30e-9], [25e-9, 25e-9])
    (tmp_path / missing).unlink()
    with pytest.raises(function.RecordError, match="no such file"):
        reset.read_readings(tmp_path, TIMING, VDD / 2)


def test_a_garbled_record_fails(tmp_path):
    write_folder(tmp_path, [30e-9, 30e-9], [25e-9, 25e-9])
    path = tmp_path / reset.record_name(0)
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(lines[5].split()[2], "0.0.1", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(function.RecordError, match="not a number"):
        reset.read_readings(tmp_path, TIMING, VDD / 2)


def test_a_record_without_the_supply_fails(tmp_path):
    write_folder(tmp_path, [30e-9, 30e-9], [25e-9, 25e-9])
    path = tmp_path / reset.record_name(7)
    path.write_text(path.read_text().replace("i(vdd)", "i(vload)", 1))
    with pytest.raises(function.RecordError, match="lacks i\\(vdd\\)"):
        reset.read_readings(tmp_path, TIMING, VDD / 2)


@pytest.fixture
def tt(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.chdir(ROOT)


def test_main_fails_on_an_empty_folder(tmp_path, tt):
    assert reset.main(["--records", str(tmp_path)]) == 1


def test_main_prints_nan_for_a_run_that_never_decided(tmp_path, tt, capsys):
    write_folder(tmp_path, [30e-9, 30e-9], [25e-9, 25e-9])
    write_record(tmp_path / reset.record_name(7), decided=False)
    assert reset.main(["--records", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "ireset_m7_ua = nan" in out and "ireset_m0_ua = 0.03" in out


# the simulated case at tt: the window against the operating point, the second reading

def test_the_simulated_window_agrees_with_the_operating_point_at_tt(tt, capsys):
    printed = json.loads((CASE / "run.json").read_text())["printed"]
    assert reset.main(["--records", str(CASE)]) == 0
    out = capsys.readouterr().out
    values = {}
    for line in out.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values.setdefault(name, []).append(float(value))
    for name, value in printed.items():
        assert values[name] == [pytest.approx(value)]
    for mode in reset.MODES:
        window, operating = values[f"ireset_m{mode}_ua"][0], values[f"ireset_op_m{mode}_ua"][0]
        # leakage of tens of nA at tt, read both ways within the bench's agreement
        assert 0.005 < operating < 0.1
        assert abs(window / operating - 1) <= reset.AGREEMENT
    assert values["ireset_ua"] == [values["ireset_m7_ua"][0], values["ireset_m0_ua"][0]]


# decks

def test_the_run_deck_reads_the_supply_with_gear_and_states_the_window():
    text = reset.run_deck("h.spice", "c.spice", VDD, 0, TIMING)
    assert ".option noinit method=gear" in text
    assert "vclk clk 0 pwl(0 0 0.1n 0 0.2n 1.2 9.01n 1.2 9.11n 0)" in text
    assert "vset0 set0 0 0" in text and "vset2 set2 0 0" in text
    assert "tran 100p 27.32n" in text
    comment = " ".join(line[2:] for line in text.splitlines() if line.startswith("* "))
    assert "averaged from 22.32 ns to 27.32 ns" in comment
    assert "mode 0 is clocked as mode 7" in comment
    assert "wrdata reset_m0.txt v(clk) v(outp) v(outn) v(xdut.linep) v(xdut.linen) i(vdd)" in text


def test_the_operating_deck_has_clk_low_at_its_start_and_the_run_inputs():
    text = reset.operating_deck("h.spice", "c.spice", VDD, 7, TIMING, "noopiter", "operating_m7.txt")
    assert ".param dv=10m" in text and "vset1 set1 0 1.2" in text
    assert "wrdata operating_m7.txt all" in text


def fake_ngspice(outcomes, calls):
    """An ngspice stand-in that fails or writes an operating point, in the order of outcomes."""
    def run(folder, deck, log):
        calls.append(deck)
        if outcomes[len(calls) - 1] == "fail":
            failure = noise.NoiseError(f"{deck}: ngspice exited 1")
            failure.spent = (300, 2.0)
            raise failure
        record = deck.removesuffix(".sp")[:-1] + ".txt"
        (folder / record).write_text("v(xdut.a) v(sourcep) vdd#branch\n0.5 0.6 -2e-8\n")
        return "", 90, 1.5
    return run


def test_the_operating_point_is_counted_and_its_nodeset_leaves_the_sources_out(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(noise, "ngspice", fake_ngspice(["ok"], calls))
    spent = reset.operating_point(tmp_path, "operating_m7", lambda options, record: f"* {options} {record}",
                                  driven=(*noise.DRIVEN, "sourcep"))
    assert calls == ["operating_m71.sp"]
    assert spent == (90, 1.5)
    assert "gminsteps" not in (tmp_path / "operating_m71.sp").read_text()
    nodeset = (tmp_path / "operating_m7.inc").read_text()
    assert ".nodeset v(xdut.a)=0.5" in nodeset and "sourcep" not in nodeset


def test_an_operating_point_that_fails_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(noise, "ngspice", fake_ngspice(["fail", "fail"], []))
    with pytest.raises(reset.ResetError, match="no operating point"):
        reset.operating_point(tmp_path, "operating_m7", lambda options, record: "*")
