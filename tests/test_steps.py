import json
import math

import numpy as np
import pytest

from conftest import CASES
from gougeline import spice, waveform
from gougeline.cells import mode_decoder
from gougeline.checks import steps

STEP_CASES = CASES / "steps"


def load(name):
    return json.loads((STEP_CASES / f"{name}.json").read_text())


def record(time, **vectors):
    return waveform.Record("test", np.asarray(time, dtype=float),
                           {name: np.asarray(values, dtype=float) for name, values in vectors.items()})


def figures(value):
    return {reading: value for reading in steps.READINGS}


def run(step, line=-20.0, tap=-20.0, decision=1000.0, energy=1.0, difference=1.0, winner=None):
    expected = "outp" if difference > 0 else "outn"
    return {"step": step, "difference_mv": difference, "expected": expected,
            "winner": winner or expected, "line_ps": figures(line), "tap_ps": figures(tap),
            "decision_ps": figures(decision), "energy_pj": energy}


def case(*runs):
    return {"mode": 7, "tap": 7, "reference_step": "5p", "runs": [run("5p"), *runs]}


# crossings

def test_a_ramp_is_read_exactly_both_ways():
    time = np.arange(6) * 1e-12
    values = np.arange(6) * 0.2
    for reading in steps.READINGS:
        assert steps.first_rise(time, values, 0.5, reading) == pytest.approx(2.5e-12)


def test_the_cubic_finds_a_cubic_root_that_the_straight_line_misses():
    time = np.array([0.0, 0.5, 1.0, 1.5, 2.0])
    values = time ** 3
    exact = 0.5 ** (1 / 3)
    assert steps.first_rise(time, values, 0.5, "cubic") == pytest.approx(exact, abs=1e-12)
    assert abs(steps.first_rise(time, values, 0.5, "linear") - exact) > 0.02


def test_a_rise_before_the_given_time_is_passed_over():
    time = np.arange(8.0)
    values = np.array([0, 1, 0, 0, 1, 1, 1, 1], dtype=float)
    assert steps.first_rise(time, values, 0.5) == pytest.approx(0.5)
    assert steps.first_rise(time, values, 0.5, after=2.0) == pytest.approx(3.5)


def test_a_level_never_crossed_gives_none_and_fails_by_name():
    flat = record([0, 1, 2, 3], clk=[0, 0.1, 0.2, 0.1])
    assert steps.first_rise(flat.time, flat["clk"], 0.6) is None
    with pytest.raises(spice.SimulationError, match="clk does not rise"):
        steps.rise(flat, "clk", 0.6)


def test_a_cubic_needs_a_point_either_side():
    with pytest.raises(spice.SimulationError, match="too near"):
        steps.first_rise([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 1.0, 1.0], 0.5, "cubic")


def test_an_unknown_reading_fails():
    with pytest.raises(ValueError):
        steps.first_rise([0.0, 1.0], [0.0, 1.0], 0.5, "spline")


@pytest.mark.parametrize("outp, outn, expected", [([0, 0, 1, 1], [0, 0, 0, 1], "outp"),
                                                  ([0, 0, 0, 1], [0, 0, 1, 1], "outn")])
def test_the_earlier_output_wins(outp, outn, expected):
    assert steps.winner(record([0, 1, 2, 3], outp=outp, outn=outn), 0.5, 0.0) == expected


def test_no_output_rising_fails():
    with pytest.raises(spice.SimulationError, match="neither"):
        steps.winner(record([0, 1, 2], outp=[0, 0, 0], outn=[0, 0.1, 0]), 0.5, 0.0)


def test_cycle_figures_read_lines_tap_decision_and_energy():
    time = np.arange(0, 101) * 1e-11
    ramp = lambda start: np.clip((time - start) / 1e-10, 0, 1) * 1.2
    found = steps.cycle_figures(record(time, clk=ramp(1e-10), outp=ramp(6e-10), outn=0 * time,
                                       linep=ramp(4e-10), linen=ramp(4.2e-10),
                                       tapp3=ramp(3e-10), tapn3=ramp(3.05e-10),
                                       **{"i(vdd)": -1e-3 * np.ones_like(time)}), 1.2, 3)
    assert found["winner"] == "outp"
    for reading in steps.READINGS:
        assert found["line_ps"][reading] == pytest.approx(-20.0, abs=1e-6)
        assert found["tap_ps"][reading] == pytest.approx(-5.0, abs=1e-6)
        assert found["decision_ps"][reading] == pytest.approx(500.0, abs=1e-6)
    assert found["energy_pj"] == pytest.approx(1.2 * 1e-3 * 1e-9 * 1e12)


# records

def test_a_wrdata_record_is_read_with_plain_names(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(clk) v(xdut.linep) vdd#branch\n 0 0 0 -1e-6\n 1e-12 0.1 0.2 -2e-6\n")
    found = steps.read(path)
    assert list(found.time) == [0, 1e-12]
    assert list(found["linep"]) == [0, 0.2] and list(found["i(vdd)"]) == [-1e-6, -2e-6]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("v(clk) time\n0 0\n1 1\n", "does not start with time"),
    ("time v(clk)\n0 0\n1 x\n", "not a number"),
    ("time v(clk)\n0 0\n1\n", "1 values under 2 names"),
    ("time v(clk)\n0 0\n", "fewer than two"),
    ("time v(clk)\n0 0\n0 1\n", "does not increase"),
    ("time v(clk)\n0 0\n1 nan\n", "NaN"),
    ("time v(clk) v(clk)\n0 0 0\n1 1 1\n", "twice"),
])
def test_a_garbled_record_fails(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(spice.SimulationError, match=message):
        steps.read(path)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="no such file"):
        steps.read(tmp_path / "wave.txt")


def test_a_missing_vector_fails():
    with pytest.raises(spice.SimulationError, match="no vector outp"):
        steps.winner(record([0, 1], outn=[0, 1]), 0.5, 0.0)


# decoder settling

def decoder_nets(**overrides):
    """Every decoder net as one piece, at its level in codes 3 and then 4, the ones that change
    switching at 1.1 ns; a piece's override replaces its wave."""
    time = np.arange(0, 61) * 1e-10
    before, after = mode_decoder.expected(3), mode_decoder.expected(4)
    vectors = {net: np.where(time < 1.1e-9, before[net], after[net]) * 1.2 for net in before}
    vectors.update(overrides)
    return record(time, **vectors), {net: [net] for net in before}


def settle(**overrides):
    found, pieces = decoder_nets(**overrides)
    return steps.settle_times(found, pieces, steps.decoder_levels(3, 1.2), steps.decoder_levels(4, 1.2),
                              0.12, 1.0e-9)


def test_a_settle_is_read_where_the_piece_enters_its_band():
    time = np.arange(0, 61) * 1e-10
    slow = np.clip((time - 1.0e-9) / 2.0e-9, 0, 1) * 1.2
    found = settle(sel4=slow)
    # within 10 % of vdd of the final level at 0.9 of each ramp, from the start of the change
    assert found["sel4"] == pytest.approx(1.8)
    assert found["ctl4"] == pytest.approx(0.09)
    assert found["sel0"] is None
    assert steps.slowest(found) == (pytest.approx(1.8), "sel4")


def test_an_input_settle_is_read_in_volts():
    time = np.arange(0, 31) * 1e-10
    vinp = 0.725 - np.clip((time - 1.0e-9) / 0.5e-9, 0, 1) * 0.25
    vinn = 0.475 + np.clip((time - 1.0e-9) / 0.1e-9, 0, 1) * 0.25
    found = steps.settle_times(record(time, vinp=vinp, vinn=vinn), {"vinp": ["vinp"], "vinn": ["vinn"]},
                               steps.input_levels(250.0), steps.input_levels(-250.0), 0.001, 1.0e-9)
    # 1 mV from the end of a 0.25 V ramp of 0.5 ns
    assert found["vinp"] == pytest.approx(0.5 * (1 - 0.001 / 0.25))
    assert steps.slowest(found) == (pytest.approx(0.498), "vinp")
    with pytest.raises(spice.SimulationError, match="off its level of 0.725 V"):
        steps.settle_times(record(time, vinp=vinn, vinn=vinn), {"vinp": ["vinp"]},
                           steps.input_levels(250.0), steps.input_levels(-250.0), 0.001, 1.0e-9)


def test_a_piece_still_moving_near_the_end_fails():
    time = np.arange(0, 61) * 1e-10
    with pytest.raises(spice.SimulationError, match="still outside"):
        settle(sel4=np.clip((time - 1.0e-9) / 4.5e-9, 0, 1) * 1.2)


@pytest.mark.parametrize("wave, message", [(np.full(61, 0.0), "before the change"),
                                           (np.full(61, 1.2), "ends at")])
def test_a_piece_off_the_decoders_table_fails(wave, message):
    with pytest.raises(spice.SimulationError, match=message):
        settle(sel3=wave)


@pytest.mark.parametrize("settles, expected", [({"a": 1.0, "b": 2.0, "c": None}, (2.0, "b")),
                                               ({"a": 2.0, "b": 1.0, "c": None}, (2.0, "a"))])
def test_the_slowest_piece_is_picked(settles, expected):
    assert steps.slowest(settles) == expected


def test_no_piece_moving_fails():
    with pytest.raises(spice.SimulationError):
        steps.slowest({"a": None})


def test_decoder_pieces_are_found_by_net(tmp_path):
    nets = list(mode_decoder.expected(0))
    lines = [f"R{index} {net} {net}__a_1_2n0 1.0" for index, net in enumerate(nets)]
    device = "X0 ctl1__a_3_4t0 set0 vss vss sg13_lv_nmos w=1u l=0.13u"
    path = tmp_path / "netlist.spice"
    path.write_text("\n".join([".subckt tdc_comparator", *lines, device, ".ends"]))
    found = steps.decoder_pieces(path)
    assert found["ctl1"] == ["ctl1", "ctl1__a_1_2n0", "ctl1__a_3_4t0"]
    assert found["selb1"] == ["selb1", "selb1__a_1_2n0"] and found["sel1"] == ["sel1", "sel1__a_1_2n0"]

    path.write_text("\n".join([".subckt tdc_comparator", *lines, "C1 vinp__a_5_6n0 vss 1f", "C2 vinn vss 1f", ".ends"]))
    assert steps.input_pieces(path) == {"vinn": ["vinn"], "vinp": ["vinp__a_5_6n0"]}

    path.write_text("\n".join([".subckt tdc_comparator", *lines[1:], ".ends"]))
    with pytest.raises(spice.SimulationError, match=f"no piece of {nets[0]}"):
        steps.decoder_pieces(path)
    with pytest.raises(spice.SimulationError, match="no extracted netlist"):
        steps.decoder_pieces(tmp_path / "missing.spice")


# decks

CORNER = spice.Corner("ff_hot", "ff", 1.32, 125)


def test_a_cycle_deck_holds_the_step_as_its_longest(comparator_sizing):
    text = steps.cycle_deck(CORNER, 1, 10.0, "200p", 4.0, "netlist.spice", steps.load_devices(comparator_sizing))
    lines = text.splitlines()
    assert lines[0].startswith("* ") and ".lib cornerMOSlv.lib mos_ff" in lines and ".temp 125" in lines
    assert "tran 200p 4n 0 200p" in lines
    assert "vclk clk 0 pwl(0 0 0.5n 0 0.6n 1.32)" in lines
    assert {"vset0 set0 0 1.32", "vset1 set1 0 0", "vset2 set2 0 0", "vinp vinp 0 0.605", "vinn vinn 0 0.595"} <= set(lines)
    # the loads have a supply of their own, so that i(vdd) is the comparator's
    loads = [line for line in lines if line.startswith("Xload")]
    assert len(loads) == 4 and all("vload" in line or "vss vss" in line for line in loads)


def test_a_settle_deck_changes_set_once_with_clk_low(comparator_sizing):
    pieces = {"sel1": ["sel1", "sel1__a_1_2t0"]}
    text = steps.settle_deck(CORNER, (3, 4), "netlist.spice", steps.load_devices(comparator_sizing), pieces)
    lines = text.splitlines()
    assert "vclk clk 0 0" in lines and "tran 10p 7n 0 10p" in lines
    assert "vset0 set0 0 pwl(0 1.32 1n 1.32 1.1n 0)" in lines and "vset2 set2 0 pwl(0 0 1n 0 1.1n 1.32)" in lines
    assert "wrdata wave.txt v(xdut.sel1) v(xdut.sel1__a_1_2t0)" in lines


def test_an_input_deck_steps_both_inputs_with_clk_low(comparator_sizing):
    pieces = {"vinn": ["vinn"], "vinp": ["vinp", "vinp__a_1_2t0"]}
    text = steps.input_deck(CORNER, "netlist.spice", steps.load_devices(comparator_sizing), pieces)
    lines = text.splitlines()
    assert "vclk clk 0 0" in lines and "tran 2p 3n 0 2p" in lines
    assert "vinp vinp 0 pwl(0 0.725 1n 0.725 1.1n 0.475)" in lines
    assert "vinn vinn 0 pwl(0 0.475 1n 0.475 1.1n 0.725)" in lines
    assert {"vset0 set0 0 1.32", "vset1 set1 0 1.32", "vset2 set2 0 1.32"} <= set(lines)
    assert "wrdata wave.txt v(vinn) v(vinp) v(xdut.vinp__a_1_2t0)" in lines


def test_steps_are_given_in_ps():
    assert steps.seconds("20p") == pytest.approx(2e-11)
    with pytest.raises(ValueError):
        steps.seconds("20n")


# the judges, a case each side of every limit

def test_tap_error_limit():
    assert steps.time_difference_faults(case(run("20p", tap=-20.0 + steps.TAP_ERROR_PS)), "20p") == []
    assert steps.time_difference_faults(case(run("20p", tap=-20.0 - steps.TAP_ERROR_PS - 1e-4)), "20p")
    assert steps.time_difference_faults(case(), "20p") == ["no run at 20p"]


def test_decision_limits():
    limit = steps.LINE_ERROR_PS
    assert steps.decision_faults(case(run("20p", line=-20.0 + limit, decision=1000.0 + steps.DECISION_ERROR_PS)),
                                 "20p") == []
    assert steps.decision_faults(case(run("20p", line=-20.0 + limit + 1e-4)), "20p")
    assert steps.decision_faults(case(run("20p", decision=1000.0 - steps.DECISION_ERROR_PS - 1e-3)), "20p")
    assert steps.decision_faults(case(run("20p", winner="outn")), "20p") == ["20p, +1 mV: outn won"]


def test_winner_limits():
    allowed = steps.WINNER_ERROR_SHARE * 20.0
    assert steps.winner_faults(case(run("100p", line=-20.0 + allowed - 1e-3)), "100p") == []
    assert steps.winner_faults(case(run("100p", line=-20.0 + allowed)), "100p")
    assert steps.winner_faults(case(run("100p", winner="outn")), "100p")


def test_the_coarse_step_must_show_its_fault():
    chosen = run("100p", line=-21.0)
    assert steps.coarse_faults(case(chosen, run("200p", winner="outn")), "200p", "100p") == []
    assert steps.coarse_faults(case(chosen, run("200p", line=-18.9)), "200p", "100p") == []
    assert steps.coarse_faults(case(chosen, run("200p", line=-19.0)), "200p", "100p")
    assert steps.coarse_faults(case(chosen, run("200p", line=-20.5)), "200p", "100p")
    assert steps.coarse_faults(case(chosen), "200p", "100p") == ["no run at 200p"]


def test_modes_limits():
    share = steps.MODES_ERROR_PCT / 100
    assert steps.modes_faults(case(run("100p", decision=1000.0 * (1 + share) - 1e-3,
                                       energy=1 - share + 1e-6)), "100p") == []
    assert steps.modes_faults(case(run("100p", decision=1000.0 * (1 + share))), "100p")
    assert steps.modes_faults(case(run("100p", energy=1 + share + 1e-6)), "100p")


def test_input_settle_limit():
    entry = {"settle_ns": {"vinp": 0.2, "vinn": 0.1, "vinp__a": None}}
    assert steps.input_settle_faults(entry, 0.2) == []
    assert steps.input_settle_faults(entry, 0.1999) == ["vinp settles 0.200 ns after the inputs change, over 0.1999 ns"]
    entry = {"settle_ns": {"vinp": 0.1, "vinn": 0.2}}
    assert steps.input_settle_faults(entry, 0.1999)


def test_settle_limit():
    entry = {"corners": {"ss_cold": {"changes": [{"change": [3, 4], "settle_ns": {"a": 3.5, "b": None}}]}}}
    assert steps.settle_faults(entry, "ss_cold", 3.5) == []
    assert steps.settle_faults(entry, "ss_cold", 3.4999)
    assert steps.settle_faults(entry, "tt", 3.5) == ["no decoder run at tt"]


# the committed cases

@pytest.mark.parametrize("name", ["reference", "finding5", "decoder", "inputs"])
def test_each_case_names_its_generator_netlist_and_commit(name):
    text = (STEP_CASES / f"{name}.json").read_text()
    first = next(iter(json.loads(text)))
    assert first == "generated"
    assert json.loads(text)["generated"].startswith(f"by `{steps.GENERATOR}` from build/extracted/tdc_comparator.spice "
                                                    "at commit ")


@pytest.mark.parametrize("name", ["reference", "finding5"])
def test_the_errors_written_are_the_figures_less_the_reference(name):
    found = load(name)
    for entry in found["runs"]:
        for key in ("line_ps", "tap_ps", "decision_ps"):
            for reading in steps.READINGS:
                written = entry[key.replace("_ps", "_error_ps")][reading]
                assert written == pytest.approx(steps.error(found, entry, key, reading), abs=2e-4)


def test_every_chosen_step_was_run():
    ran = {entry["step"] for entry in load("reference")["runs"]}
    assert set(steps.STEPS.values()) <= ran
    assert {steps.STEPS["function"], steps.STEPS["modes"], *steps.COARSE_STEPS} <= {
        entry["step"] for entry in load("finding5")["runs"]}


def test_the_time_difference_step_holds_tap_7():
    reference = load("reference")
    assert reference["tap"] == 7 and {entry["difference_mv"] for entry in reference["runs"]} == {1.0, -1.0}
    assert steps.time_difference_faults(reference, steps.STEPS["time_difference"]) == []


def test_the_decision_step_holds_the_lines_and_the_decision():
    assert steps.decision_faults(load("reference"), steps.STEPS["decision"]) == []


@pytest.mark.parametrize("bench", ["function", "modes"])
def test_the_winner_benches_step_gives_the_right_winner(bench):
    assert steps.winner_faults(load("finding5"), steps.STEPS[bench]) == []


@pytest.mark.parametrize("bench", ["function", "modes"])
@pytest.mark.parametrize("coarse", ["150p", "200p"])
def test_the_case_shows_why_the_coarser_steps_were_refused(bench, coarse):
    assert coarse in steps.COARSE_STEPS
    assert steps.coarse_faults(load("finding5"), coarse, steps.STEPS[bench]) == []


def test_the_modes_step_holds_delay_and_energy():
    assert steps.modes_faults(load("reference"), steps.STEPS["modes"]) == []


def test_the_decoder_case_covers_every_change_and_net():
    found = load("decoder")
    for corner in steps.DECODER_CORNERS:
        entry = found["corners"][corner]
        assert [tuple(change["change"]) for change in entry["changes"]] == list(steps.CHANGES)
        for change in entry["changes"]:
            nets = {piece.split("__")[0] for piece in change["settle_ns"]}
            assert nets == set(mode_decoder.expected(0))
            # the case is rounded to 0.1 ps, so two pieces can tie there
            assert steps.slowest(change["settle_ns"])[0] == change["slowest_ns"]
            assert change["settle_ns"][change["piece"]] == change["slowest_ns"]
        assert entry["slowest_ns"] == max(change["slowest_ns"] for change in entry["changes"])
        assert math.isfinite(entry["slowest_ns"])


def test_the_bench_clock_waits_for_the_decoder():
    from gougeline.benches.clock import DECODER_SETTLE_NS

    assert steps.settle_faults(load("decoder"), "ss_cold", DECODER_SETTLE_NS) == []


def test_the_bench_clock_waits_for_the_inputs():
    from gougeline.benches.clock import INPUT_SETTLE_NS

    found = load("inputs")
    assert found["corner"] == "ss_cold" and found["difference_mv"] == [250.0, -250.0]
    assert {piece.split("__")[0] for piece in found["settle_ns"]} == {"vinp", "vinn"}
    assert steps.input_settle_faults(found, INPUT_SETTLE_NS) == []


def test_the_bench_decks_use_the_chosen_steps():
    from gougeline.benches import decks

    assert decks.DECISION_TSTEP == steps.STEPS["decision"]
    assert decks.TSTEP == steps.STEPS["function"] == steps.STEPS["modes"]
