import copy
import math

import pytest

from conftest import ROOT
from gougeline.benches import offset

VDD = 1.2
TT7 = offset.Corner("tt", 7, 5.4e-9, 17e-9)        # 17 ps/mV
TT1 = offset.Corner("tt", 1, 1.3e-9, 2.5e-9)


def arrival(difference_mv, linep_ns, linen_ns, tapp_ns=None, tapn_ns=None):
    def seconds(value):
        return None if value is None else value * 1e-9
    taps = {"p": seconds(tapp_ns if tapp_ns is not None else linep_ns),
            "n": seconds(tapn_ns if tapn_ns is not None else linen_ns)}
    return offset.Arrival(difference_mv, {"p": seconds(linep_ns), "n": seconds(linen_ns)}, taps)


# estimator

def test_two_signs_give_the_zero_by_hand():
    # +10 mV: n 60 ps late, -10 mV: n 20 ps early; the line crosses zero at -5 mV
    result = offset.estimate([arrival(10, 1.0, 1.06), arrival(-10, 1.0, 0.98)], TT1)
    assert result.offset_mv == pytest.approx(-5.0)
    assert result.gain_ps_per_mv == pytest.approx(4.0)


def test_the_two_signs_in_either_order_give_the_same_zero():
    first = offset.estimate([arrival(10, 1.0, 1.06), arrival(-10, 1.0, 0.98)], TT1)
    second = offset.estimate([arrival(-10, 1.0, 0.98), arrival(10, 1.0, 1.06)], TT1)
    assert first.offset_mv == pytest.approx(second.offset_mv)


def test_shortcut_is_the_difference_over_the_gain():
    # n 34 ps late at 0 mV, 17 ps/mV: the p line is favoured by 2 mV, so the zero lies at -2 mV
    result = offset.estimate([arrival(0, 5.0, 5.034)], TT7)
    assert result.offset_mv == pytest.approx(-2.0)
    assert result.differences_ps == pytest.approx((34.0,))


def test_a_late_p_line_gives_a_positive_offset():
    result = offset.estimate([arrival(0, 5.034, 5.0)], TT7)
    assert result.offset_mv == pytest.approx(2.0)


def test_stages_are_read_at_the_last_tap_apart_from_the_lines():
    result = offset.estimate([arrival(0, 5.0, 5.034, tapp_ns=4.5, tapn_ns=4.517)], TT7)
    assert result.offset_mv == pytest.approx(-2.0)
    assert result.stages_mv == pytest.approx(-1.0)


@pytest.mark.parametrize("zero_mv", [249.9, -249.9])
def test_a_zero_just_inside_the_range_is_printed_as_it_is(zero_mv):
    late_ns = -zero_mv * 17e-3
    result = offset.estimate([arrival(0, 5.0, 5.0 + late_ns)], TT7)
    assert result.offset_mv == pytest.approx(zero_mv)


@pytest.mark.parametrize("zero_mv, printed", [(250.1, 250.0), (-250.1, -250.0)])
def test_a_zero_just_past_the_range_is_clipped_to_the_bound(zero_mv, printed):
    late_ns = -zero_mv * 17e-3
    result = offset.estimate([arrival(0, 5.0, 5.0 + late_ns)], TT7)
    assert result.offset_mv == printed
    assert result.unbounded_mv == pytest.approx(zero_mv)
    text = "\n".join(offset.lines(result, TT7, offset.FORMS[7]))
    assert "outside the input range" in text


def test_clipped_samples_still_differ():
    values = {offset.estimate([arrival(0, 5.0 + late, 5.0)], TT7).offset_mv for late in (1.2, 1.3, 1.4)}
    assert len(values) == 3


@pytest.mark.parametrize("which", ["p", "n"])
def test_a_line_that_never_rose_prints_nan(which):
    times = {"p": 5.0, "n": 5.03}
    times[which] = None
    result = offset.estimate([arrival(0, times["p"], times["n"])], TT7)
    assert math.isnan(result.offset_mv)
    text = "\n".join(offset.lines(result, TT7, offset.FORMS[7]))
    assert "offset_mv = nan" in text
    assert f"line{which} at +0 mV never rose" in text


def test_a_two_point_sample_with_one_line_missing_prints_nan():
    result = offset.estimate([arrival(10, 1.0, 1.06), arrival(-10, None, 0.98)], TT1)
    assert math.isnan(result.offset_mv)


def test_a_slope_that_is_not_positive_gives_nan():
    result = offset.estimate([arrival(10, 1.0, 0.98), arrival(-10, 1.0, 1.06)], TT1)
    assert math.isnan(result.offset_mv)


def test_two_runs_at_one_level_fail():
    with pytest.raises(offset.OffsetError):
        offset.estimate([arrival(10, 1.0, 1.06), arrival(10, 1.0, 0.98)], TT1)


# records

def rising(start_ns, level=VDD):
    """Time points of a ramp from 0 V to level that passes vdd/2 at start_ns."""
    return [(start_ns - 0.05, 0.0), (start_ns + 0.05, level)]


def write_record(path, rises, header=None, end_ns=12.0):
    names = offset.NAMES
    header = header or "time " + " ".join(offset.probe(name) for name in names)
    # two points on each side of every crossing lie on its straight ramp, so the cubic reads it exactly
    times = sorted({0.0, end_ns, *(round(edge, 6) for start in rises.values() if start is not None
                                   for edge in (start - 0.05, start - 0.02, start + 0.02, start + 0.05))})
    rows = []
    for moment in times:
        row = [moment * 1e-9]
        for name in names:
            start = rises.get(name)
            if start is None:
                row.append(0.0)
            elif moment <= start - 0.05:
                row.append(0.0)
            elif moment >= start + 0.05:
                row.append(VDD)
            else:
                row.append(VDD * (moment - start + 0.05) / 0.1)
        rows.append(row)
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.9g}" for value in row) for row in rows) + "\n")


def rises(linep, linen, clk=0.15):
    found = {"clk": clk, "linep": linep, "linen": linen}
    for side, last in (("p", linep), ("n", linen)):
        for tap in range(1, offset.TAPS + 1):
            found[f"tap{side}{tap}"] = None if last is None else last - 0.5 + tap * 0.01
    return found


def test_arrivals_are_read_from_the_clk_edge(tmp_path):
    write_record(tmp_path / offset.record_name(1), rises(5.0, 5.04))
    found, = offset.read_arrivals(tmp_path, offset.FORMS[7], VDD / 2, 7)
    assert found.lines["p"] == pytest.approx(4.85e-9)
    assert found.lines["n"] - found.lines["p"] == pytest.approx(40e-12)


def test_a_line_that_never_rose_in_the_record_reads_none(tmp_path):
    write_record(tmp_path / offset.record_name(1), rises(5.0, None))
    found, = offset.read_arrivals(tmp_path, offset.FORMS[7], VDD / 2, 7)
    assert found.lines["n"] is None
    assert math.isnan(offset.estimate([found], TT7).offset_mv)


@pytest.mark.parametrize("dropped", ["linep", "linen"])
def test_a_record_without_a_line_fails(tmp_path, dropped):
    names = [name for name in offset.NAMES if name != dropped]
    header = "time " + " ".join(offset.probe(name) for name in names)
    path = tmp_path / offset.record_name(1)
    write_record(path, rises(5.0, 5.04))
    text = path.read_text().splitlines()
    column = offset.NAMES.index(dropped) + 1
    body = [" ".join(word for index, word in enumerate(line.split()) if index != column) for line in text[1:]]
    path.write_text(header + "\n" + "\n".join(body) + "\n")
    with pytest.raises(offset.function.RecordError, match="lacks"):
        offset.read_arrivals(tmp_path, offset.FORMS[7], VDD / 2, 7)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(offset.function.RecordError, match="no such file"):
        offset.read_arrivals(tmp_path, offset.FORMS[7], VDD / 2, 7)


def test_a_garbled_record_fails(tmp_path):
    path = tmp_path / offset.record_name(1)
    write_record(path, rises(5.0, 5.04))
    lines = path.read_text().splitlines()
    lines[2] = lines[2].replace(lines[2].split()[3], "x1.2", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(offset.function.RecordError, match="not a number"):
        offset.read_arrivals(tmp_path, offset.FORMS[7], VDD / 2, 7)


def test_main_fails_on_a_missing_record_and_prints_nan_for_a_line_that_never_rose(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.chdir(ROOT)
    assert offset.main(["--mode", "7", "--records", str(tmp_path)]) == 1
    write_record(tmp_path / offset.record_name(1), rises(5.0, None))
    assert offset.main(["--mode", "7", "--records", str(tmp_path)]) == 0
    assert "offset_mv = nan" in capsys.readouterr().out


def test_main_fails_without_a_corner_of_the_design(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.chdir(ROOT)
    write_record(tmp_path / offset.record_name(1), rises(5.0, 5.04))
    assert offset.main(["--mode", "7", "--records", str(tmp_path)]) == 1


# cubic reading

def test_cubic_reading_finds_a_curved_rise_that_the_straight_line_misses():
    # v = 0.6 + 0.2 (t - 1) + (t - 1)^3 crosses 0.6 at t = 1 exactly, sampled unevenly around it
    time = [0.0, 0.5, 0.9, 1.3, 1.6, 2.0]
    values = [0.6 + 0.2 * (moment - 1) + (moment - 1) ** 3 for moment in time]
    found = offset.cubic_rise(time, values, 0.6, -1.0)
    assert found == pytest.approx(1.0, abs=1e-9)
    straight = offset.function.crossings(time, values, 0.6, True)[0]
    assert abs(straight - 1.0) > 0.02


def test_cubic_reading_takes_the_straight_line_at_the_record_end():
    time, values = [0.0, 1.0, 2.0], [0.0, 0.2, 1.0]
    assert offset.cubic_rise(time, values, 0.6, -1.0) == pytest.approx(1.5)


def test_cubic_reading_skips_rises_before_the_edge_and_gives_none_without_one():
    time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    values = [0.0, 1.0, 0.0, 0.0, 1.0, 1.0, 1.0]
    assert offset.cubic_rise(time, values, 0.5, 2.5) == pytest.approx(3.5, abs=0.2)
    assert offset.cubic_rise(time, values, 0.5, 4.5) is None


# decks

def test_session_deck_runs_each_level_once_and_stops_on_both_lines():
    corner = offset.Corner("tt", 1, 1.3e-9, 2.5e-9)
    sizes = {"n": (1.0, 0.13, 1), "p": (2.0, 0.13, 1)}
    text = offset.session_deck("h.spice", "c.spice", VDD, corner, offset.FORMS[1], sizes)
    assert text.count("tran ") == 2
    assert "alterparam dv=10m" in text and "alterparam dv=-10m" in text
    assert "bboth both 0 v=min(v(xdut.linep),v(xdut.linen))" in text
    assert "stop when v(both) > 1.08" in text
    # ten times the predicted 1.3 ns after the clk start
    assert "tran 40p 13.1n" in text
    assert "vset0 set0 0 1.2" in text and "vset1 set1 0 0" in text


def test_both_benches_and_the_extremes_row_are_in_the_configuration():
    text = (ROOT / "signoff/comparator.toml").read_text()
    assert 'command = "python3 -m gougeline.benches.offset --mode 7"' in text
    assert 'command = "python3 -m gougeline.benches.offset --mode 1"' in text
    assert 'corners = ["ss_cold", "ff_hot"]' in text


def test_corner_data_reads_the_mode_prediction(comparator_sizing):
    corner = offset.corner_data(comparator_sizing, "tt", 7)
    assert corner.gain_s_per_v > 0 and corner.delay_s > 0


def test_corner_data_without_a_gain_fails(comparator_sizing):
    # the design is shared by the session's tests, so a copy loses the gain
    comparator_sizing = copy.deepcopy(comparator_sizing)
    del comparator_sizing["predictions"]["corners"]["tt"]["modes"]["7"]["gain_ps_per_mv"]
    with pytest.raises(offset.OffsetError):
        offset.corner_data(comparator_sizing, "tt", 7)


# operating point

def fake_ngspice(outcomes, calls):
    """An ngspice stand-in that fails or writes an operating point, in the order of outcomes."""
    def run(folder, deck, log):
        calls.append(deck)
        if deck == "session.sp":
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


def test_the_operating_point_takes_ngspice_s_own_order_and_is_counted(environment, monkeypatch):
    calls = []
    monkeypatch.setattr(offset.noise, "ngspice", fake_ngspice(["ok"], calls))
    sizes = {"n": (1.0, 0.13, 1), "p": (2.0, 0.13, 1)}
    iterations, cpu = offset.simulate(environment, "h", "c", VDD, TT7, offset.FORMS[7], sizes)
    assert calls == ["operating1.sp", "session.sp"]
    assert (iterations, cpu) == (90 + 100, 1.5 + 1.0)
    deck = (environment / "operating1.sp").read_text()
    assert ".option noopiter noinit" in deck and "gminsteps" not in deck
    assert ".nodeset v(xdut.a)=0.5" in (environment / offset.NODESET).read_text()


def test_an_operating_point_that_fails_fails_the_sample(environment, monkeypatch):
    calls = []
    monkeypatch.setattr(offset.noise, "ngspice", fake_ngspice(["fail", "fail"], calls))
    sizes = {"n": (1.0, 0.13, 1), "p": (2.0, 0.13, 1)}
    with pytest.raises(offset.OffsetError, match="no operating point"):
        offset.simulate(environment, "h", "c", VDD, TT7, offset.FORMS[7], sizes)
    assert "session.sp" not in calls
