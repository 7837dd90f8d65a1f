import math

import numpy as np
import pytest

from gougeline import waveform
from gougeline.characterise import detector
from gougeline.characterise.detector import Cycle, CycleResult, Decision, DetectorRun
from gougeline.waveform import Record, WaveformError

VDD = 1.2
PS = 1e-12
TIME = np.arange(4001) * PS
START, STOP = 200 * PS, 2200 * PS
NAMES = {"inp": detector.INPUTS["p"], "inn": detector.INPUTS["n"],
         "outp": detector.OUTPUTS["p"], "outn": detector.OUTPUTS["n"],
         "qp": detector.ARBITER["p"], "qn": detector.ARBITER["n"], "clk": detector.CLK}


def pwl(*points):
    return np.interp(TIME, [at * PS for at, _ in points], [value for _, value in points])


def rise(at_ps, top=VDD):
    # a 50 ps edge, so a full swing crosses vdd/2 at at_ps + 25
    return pwl((at_ps, 0), (at_ps + 50, top))


def record(**waves):
    return Record("made", TIME, {NAMES[key]: wave for key, wave in waves.items()})


def result(kind="decide", first="p", winner="p", loser=0.0, overlap=0.0, clk_low=(0.0, 0.0),
           arbiter_low=None, separation=20, falls_first=None, delay=100 * PS, held=VDD):
    made = Decision(winner, delay if winner else math.nan, delay / 2 if winner else math.nan, loser, overlap,
                    held if winner else math.nan)
    return CycleResult(Cycle(kind, first, separation, falls_first), made,
                       dict(zip(detector.SIDES, clk_low)), arbiter_low or {})


# rising output

@pytest.mark.parametrize("top, found", [(0.599, None), (0.601, 1000 + 100 * 0.6 / 0.601)])
def test_output_just_under_half_vdd_has_not_risen(top, found):
    wave = record(outp=pwl((1000, 0), (1100, top), (1200, 0)))
    time = detector.rising_output(wave, "p", VDD, START, STOP)
    assert time == (None if found is None else pytest.approx(found * PS, abs=0.1 * PS))


@pytest.mark.parametrize("start, stop, found", [(START, 2024.9 * PS, None), (START, 2025.1 * PS, 2025),
                                                (2025.1 * PS, STOP, None), (2024.9 * PS, STOP, 2025)])
def test_output_rise_counts_only_inside_the_window(start, stop, found):
    time = detector.rising_output(record(outn=rise(2000)), "n", VDD, start, stop)
    assert time == (None if found is None else pytest.approx(found * PS, abs=0.1 * PS))


# decision

def loser_bump(at_ps):
    # peaks at 0.9 V and crosses vdd/2 at at_ps + 40
    return pwl((at_ps, 0), (at_ps + 60, 0.9), (at_ps + 120, 0.9), (at_ps + 180, 0))


@pytest.mark.parametrize("waves, winner, first_ps, later_ps", [
    (dict(inp=rise(800), inn=rise(830), outp=rise(900), outn=loser_bump(1300)), "p", 100, 70),
    (dict(inn=rise(800), inp=rise(870), outn=rise(950), outp=loser_bump(1500)), "n", 150, 80),
    (dict(inp=rise(800), inn=rise(820), outn=rise(1000), outp=loser_bump(1100)), "n", 200, 180),
], ids=["inp first", "inn first", "later input wins"])
def test_decision_takes_the_output_that_crosses_first(waves, winner, first_ps, later_ps):
    made = detector.decision(record(**waves), VDD, START, STOP)
    assert made.winner == winner
    assert made.delay_first_s == pytest.approx(first_ps * PS, abs=0.1 * PS)
    assert made.delay_later_s == pytest.approx(later_ps * PS, abs=0.1 * PS)
    assert made.loser_peak_v == pytest.approx(0.9)
    assert made.overlap_v == pytest.approx(0.9)
    assert made.held_v == pytest.approx(VDD)


def test_winner_that_falls_back_is_read_at_the_window_end():
    # outp crosses vdd/2 and sinks to 0.2 V before clk falls
    wave = record(inp=rise(800), inn=rise(830), outp=pwl((900, 0), (950, 0.8), (1000, 0.2)), outn=pwl((0, 0)))
    made = detector.decision(wave, VDD, START, STOP)
    assert made.winner == "p" and made.held_v == pytest.approx(0.2)
    assert result(held=made.held_v).misses(VDD, 0.1) == ["outp stands at 0.200 V as clk falls"]


@pytest.mark.parametrize("tops", [(0.2, 0.3), (0.3, 0.2)])
def test_no_output_rising_is_no_decision(tops):
    wave = record(inp=rise(800), inn=rise(830), outp=pwl((900, 0), (1000, tops[0]), (1100, 0)),
                  outn=pwl((900, 0), (1050, tops[1]), (1200, 0)))
    made = detector.decision(wave, VDD, START, STOP)
    assert made.winner is None
    assert math.isnan(made.delay_first_s) and math.isnan(made.delay_later_s)
    assert made.loser_peak_v == pytest.approx(0.3)


@pytest.mark.parametrize("side", detector.SIDES)
def test_input_that_never_rises_is_refused(side):
    inputs = {"inp": rise(800), "inn": rise(830), f"in{side}": pwl((0, 0))}
    with pytest.raises(WaveformError, match=rf"v\(in{side}\) does not rise"):
        detector.decision(record(**inputs, outp=rise(900), outn=pwl((0, 0))), VDD, START, STOP)


@pytest.mark.parametrize("side", detector.SIDES)
@pytest.mark.parametrize("late_ps, refused", [(-0.1, False), (0.1, True)])
def test_input_rising_after_the_window_is_refused(side, late_ps, refused):
    inputs = {"inp": rise(800), "inn": rise(830), f"in{side}": rise(2175 + late_ps)}
    wave = record(**inputs, outp=rise(900), outn=pwl((0, 0)))
    if refused:
        with pytest.raises(WaveformError, match=f"in{side} rises at .* after the window ends"):
            detector.decision(wave, VDD, START, STOP)
    else:
        assert detector.decision(wave, VDD, START, STOP).winner == "p"


# overlap

EARLY_LOW = pwl((800, 0), (1000, 0.3), (1100, 0.3), (1200, 0.1), (1600, 0.1), (1700, 0))
LATE_HIGH = pwl((1300, 0), (1500, 0.5), (1700, 0))


@pytest.mark.parametrize("outp, outn", [(EARLY_LOW, LATE_HIGH), (LATE_HIGH, EARLY_LOW)])
def test_overlap_is_the_highest_level_held_by_both(outp, outn):
    assert detector.overlap(record(outp=outp, outn=outn), START, STOP) == pytest.approx(0.1)


@pytest.mark.parametrize("outp, outn, start, stop", [
    (pwl((1000, 0), (1100, 0.4)), pwl((1000, 0), (1100, 0.2)), START, 1050.5 * PS),
    (pwl((1000, 0.4), (1100, 0)), pwl((1000, 0.2), (1100, 0)), 1049.5 * PS, STOP),
], ids=["stop", "start"])
def test_overlap_interpolates_the_window_ends(outp, outn, start, stop):
    assert detector.overlap(record(outp=outp, outn=outn), start, stop) == pytest.approx(0.101)


def test_overlap_counts_outputs_crossing_between_time_points():
    time = np.array([0, 10, 20, 30]) * PS
    wave = Record("made", time, {detector.OUTPUTS["p"]: np.array([VDD, VDD, 0, 0]),
                                 detector.OUTPUTS["n"]: np.array([0, 0, VDD, VDD])})
    assert waveform.level(wave, detector.OUTPUTS["p"], 15 * PS) == pytest.approx(0.6)
    assert waveform.level(wave, detector.OUTPUTS["n"], 15 * PS) == pytest.approx(0.6)
    assert detector.overlap(wave, 0, 30 * PS) == pytest.approx(0.6)


def test_overlap_counts_a_crossing_of_unequal_slopes_in_the_other_order():
    time = np.array([0, 10, 20, 30]) * PS
    wave = Record("made", time, {detector.OUTPUTS["p"]: np.array([0, 0, 0.9, 0.9]),
                                 detector.OUTPUTS["n"]: np.array([0.3, 0.3, 0, 0])})
    # outp rises 0.9 V and outn falls 0.3 V in one step: they meet at 0.225 V
    assert detector.overlap(wave, 0, 30 * PS) == pytest.approx(0.225)
    assert detector.overlap(wave, 0, 11 * PS) == pytest.approx(0.09)


def test_empty_overlap_window_is_refused():
    with pytest.raises(ValueError, match="empty"):
        detector.overlap(record(outp=pwl((0, 0)), outn=pwl((0, 0))), STOP, START)


# levels while clk is low

def test_clk_low_peaks_interpolate_the_window_ends():
    wave = record(outp=pwl((2400, 0.3), (2600, 0.1)), outn=pwl((2500, 0), (2600, 0.2)))
    peaks = detector.clk_low_peaks(wave, 2450.5 * PS, 2550.5 * PS)
    assert peaks == {"p": pytest.approx(0.2495), "n": pytest.approx(0.101)}


def test_arbiter_lows_interpolate_the_window_ends():
    wave = record(qp=pwl((2400, 1.2), (2600, 0.8)), qn=pwl((2400, 0.5), (2600, 1.1)))
    lows = detector.arbiter_lows(wave, 2450.5 * PS, 2550.5 * PS)
    assert lows == {"p": pytest.approx(0.899), "n": pytest.approx(0.6515)}


def test_arbiter_low_inside_the_window():
    wave = record(qp=pwl((2400, 1.2), (2500, 0.3), (2600, 1.2)), qn=pwl((0, 1.2)))
    assert detector.arbiter_lows(wave, 2450 * PS, 2550 * PS) == {"p": pytest.approx(0.3), "n": pytest.approx(1.2)}


# misses

@pytest.mark.parametrize("level, count", [(0.119, 0), (0.121, 1)])
@pytest.mark.parametrize("fields", [
    lambda level: dict(loser=level), lambda level: dict(first="n", winner="n", loser=level),
    lambda level: dict(overlap=level), lambda level: dict(clk_low=(level, 0.0)),
    lambda level: dict(clk_low=(0.0, level)),
], ids=["outn loses", "outp loses", "overlap", "outp clk low", "outn clk low"])
def test_level_just_over_a_tenth_of_vdd_is_a_miss(fields, level, count):
    assert len(result(**fields(level)).misses(VDD, 0.1)) == count


@pytest.mark.parametrize("first, winner, text", [("p", "n", "outn rose"), ("n", "p", "outp rose"),
                                                 ("p", None, "neither output rose"),
                                                 ("n", None, "neither output rose")])
def test_wrong_or_no_winner_is_a_miss(first, winner, text):
    assert result(first=first, winner=winner).misses(VDD, 0.1) == [f"out{first} should win, {text}"]


@pytest.mark.parametrize("held, count", [(1.081, 0), (1.079, 1)])
@pytest.mark.parametrize("side", detector.SIDES)
def test_winner_just_under_its_rail_at_the_window_end_is_a_miss(held, count, side):
    assert len(result(first=side, winner=side, held=held).misses(VDD, 0.1)) == count


def test_together_without_a_winner_is_no_miss():
    assert result(kind="together", first=None, winner=None, separation=0, loser=0.05).misses(VDD, 0.1) == []


# redecided in reset

@pytest.mark.parametrize("first", detector.SIDES)
@pytest.mark.parametrize("level, taken", [(0.599, True), (0.601, False)])
def test_loser_arbiter_below_half_vdd_is_redecided(first, level, taken):
    loser = "n" if first == "p" else "p"
    found = result(kind="reset", first=first, winner=first, separation=100, falls_first=first,
                   arbiter_low={first: 0.0, loser: level})
    assert found.redecided(VDD) is taken


def test_decide_cycle_is_never_redecided():
    assert result(arbiter_low={"p": 0.0, "n": 0.0}).redecided(VDD) is False


# resolution and t_pd

def run(missed=()):
    results = [result(first=first, winner=("n" if first == "p" else "p") if (first, separation) in missed else first,
                      separation=separation, delay=(separation + (50 if first == "p" else 60)) * PS)
               for separation in detector.SEPARATIONS_PS for first in detector.SIDES]
    return DetectorRun("tt", VDD, results, 0.0)


@pytest.mark.parametrize("missed, found", [
    ((), 0.1),
    ((("p", 1),), 5), ((("n", 1),), 5),
    ((("p", 5), ("p", 1)), 20), ((("n", 5), ("n", 1)), 20),
    ((("p", 5), ("n", 5), ("p", 1), ("n", 1)), 20),
    ((("p", 1), ("n", 5), ("n", 1), ("n", 20), ("p", 100)), None),
    (tuple((first, separation) for separation in detector.SEPARATIONS_PS for first in detector.SIDES), None),
    # a miss at a larger separation ends the count, whatever the smaller ones do
    ((("n", 20),), 100), ((("p", 20),), 100), ((("p", 100),), None),
])
def test_resolution_is_the_least_separation_decided_in_both_orders(missed, found):
    assert run(missed).resolved_ps(0.1) == found


def test_t_pd_is_the_hundred_picosecond_delay_of_each_side():
    found = run()
    assert found.t_pd_s("p") == pytest.approx(150 * PS) and found.t_pd_s("n") == pytest.approx(160 * PS)


# schedule

def test_later_input_rises_by_the_separation():
    changes = detector.input_changes(Cycle("decide", "n", 20), 4.0)
    assert changes["n"] == [(pytest.approx(4.8), 1), (pytest.approx(6.6), 0)]
    assert changes["p"] == [(pytest.approx(4.82), 1), (pytest.approx(6.6), 0)]


def test_schedule_places_each_cycle_in_its_period():
    plan = [Cycle("together", None, 0), Cycle("decide", "n", 20), Cycle("reset", "n", 100, "p")]
    sources, stop = detector.schedule(VDD, plan)
    texts = dict(sources)
    assert stop == pytest.approx(12.3)
    # together
    assert "0.8n 0 0.85n 1.2" in texts["inp"] and "0.8n 0 0.85n 1.2" in texts["inn"]
    # inn 20 ps first
    assert "4.8n 0 4.85n 1.2" in texts["inn"] and "4.82n 0 4.87n 1.2" in texts["inp"]
    assert "4.8n 0" not in texts["inp"]
    # inp falls first in reset
    assert "10.6n 1.2 10.65n 0" in texts["inp"] and "11.2n 1.2 11.25n 0" in texts["inn"]
    assert "10.6n 1.2" not in texts["inn"]
    assert "8.2n 0 8.25n 1.2" in texts["clk"] and "10.2n 1.2 10.25n 0" in texts["clk"]


# garbled input

@pytest.mark.parametrize("data", [None, b"", bytes(range(256)) * 4], ids=["missing", "empty", "junk"])
def test_unreadable_raw_file_is_refused(tmp_path, data):
    path = tmp_path / "detector.raw"
    if data is not None:
        path.write_bytes(data)
    with pytest.raises(WaveformError, match="detector.raw"):
        waveform.read(path, list(detector.OUTPUTS.values()))


def test_output_holding_nan_is_refused():
    outp = rise(900)
    outp[1000] = math.nan
    with pytest.raises(WaveformError, match=r"v\(outp\) holds NaN"):
        record(inp=rise(800), inn=rise(830), outp=outp, outn=pwl((0, 0)))


def test_decision_without_outn_is_refused():
    with pytest.raises(WaveformError, match=r"no vector v\(outn\)"):
        detector.decision(record(inp=rise(800), inn=rise(830), outp=rise(900)), VDD, START, STOP)


# function summary

@pytest.mark.parametrize("order", [(0.004, 0.009), (0.009, 0.004)])
def test_function_rows_take_the_greatest_level_in_either_order(order):
    first, second = order
    results = [result(loser=first, overlap=second, clk_low=(first, second)),
               result(first="n", winner="n", loser=second, overlap=first, clk_low=(second, first)),
               result(kind="together", first=None, winner=None, separation=0),
               result(kind="reset", first="p", falls_first="p", arbiter_low={"p": 0.0, "n": 0.1}),
               result(kind="reset", first="p", falls_first="n", arbiter_low={"p": 0.0, "n": 1.1})]
    row = detector.function_rows([DetectorRun("tt", VDD, results, 0.0)])[2]
    assert row == "| tt | 9.0 | 9.0 | 9.0 | neither output rose | 1 of 2 cycles |"
