import json
import math

import pytest

from conftest import CASES, ROOT
from gougeline.benches import function, kickback, reset

VDD = 1.2
TIMING = reset.Cycle("tt", 6.853, 6.385, 9.01, 17.32)
CASE = CASES / "kickback"


def level_at(points, moment):
    """A piecewise-linear waveform through (ns, V) points, flat outside them."""
    if moment <= points[0][0]:
        return points[0][1]
    for (start, low), (end, high) in zip(points, points[1:]):
        if moment <= end:
            return low + (high - low) * (moment - start) / (end - start)
    return points[-1][1]


def bump(base, size, at_ns):
    """base, with a triangular excursion of size peaking at at_ns."""
    return [(at_ns - 0.3, base), (at_ns, base + size), (at_ns + 0.3, base)]


def write_record(path, difference_mv=10.0, kicks=None, winner="p", loser_rises=False, line_end_v=0.0,
                 end_ns=17.32, pulses=1):
    """A run of the bench: the sources at 0.6 V plus or minus half the difference, each input
    with the excursions of kicks ({side: [(size in V, peak in ns)]}) on its source's level."""
    half = difference_mv / 2000
    source = {"p": 0.6 + half, "n": 0.6 - half}
    kicks = kicks or {"p": [(0.09, 1.1)], "n": [(0.08, 1.2)]}
    clk = [(0.0, 0.0)]
    for number in range(pulses):
        offset = number * 5.0
        clk += [(0.1 + offset, 0.0), (0.2 + offset, VDD), (9.01 + offset, VDD), (9.11 + offset, 0.0)]
    rise = [(5.5, 0.0), (5.6, VDD), (9.14, VDD), (9.24, 0.0)]
    waves = {"clk": clk,
             f"out{winner}": rise,
             f"out{'n' if winner == 'p' else 'p'}": rise if loser_rises else [(0.0, 0.0)],
             "linep": [(5.3, 0.0), (5.4, VDD), (10.84, VDD), (10.94, line_end_v)],
             "linen": [(5.4, 0.0), (5.5, VDD), (10.84, VDD), (10.94, 0.0)],
             "sourcep": [(0.0, source["p"])],
             "sourcen": [(0.0, source["n"])]}
    times = sorted({round(index * 0.02, 6) for index in range(int(end_ns / 0.02) + 1)} | {end_ns})

    def value(name, moment):
        if name in ("vinp", "vinn"):
            side = name[-1]
            return source[side] + sum(level_at(bump(0.0, size, at), moment) for size, at in kicks.get(side, []))
        return level_at(waves[name], moment)

    header = "time " + " ".join(kickback.probe(name) for name in kickback.NAMES)
    rows = [" ".join(f"{number:.9g}" for number in [moment * 1e-9] + [value(name, moment) for name in kickback.NAMES])
            for moment in times]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    return path


def excursion(path, difference_mv=10.0):
    return kickback.excursion(function.read(path, kickback.NAMES), difference_mv, TIMING, VDD / 2)


# the largest excursion

@pytest.mark.parametrize("values, largest", [([0.003, -0.005], -0.005), ([-0.005, 0.003], -0.005),
                                             ([0.005, -0.003], 0.005), ([-0.003, 0.005], 0.005)])
def test_the_peak_is_the_largest_magnitude_in_either_order(values, largest):
    found = kickback.peak([1e-9, 2e-9], values)
    assert found.value_v == largest
    assert found.time_s == [1e-9, 2e-9][values.index(largest)]


def test_the_excursions_are_read_from_the_sources(tmp_path):
    found = excursion(write_record(tmp_path / "run.txt"))
    assert found.faults == ()
    assert found.inputs["p"].value_v == pytest.approx(0.09)
    assert found.inputs["n"].value_v == pytest.approx(0.08)
    assert found.inputs["p"].time_s == pytest.approx(1.1e-9)
    # the inputs' difference strays furthest where only vinp has moved: 90 mV by 1.1 ns,
    # less the 80 mV triangle of vinn then two thirds up its own
    assert found.differential.value_v == pytest.approx(0.09 - 0.08 * 2 / 3)
    assert found.differential.time_s == pytest.approx(1.1e-9)


@pytest.mark.parametrize("kicks, largest", [({"p": [(0.004, 2.0), (-0.006, 4.0)]}, -0.006),
                                            ({"p": [(-0.006, 2.0), (0.004, 4.0)]}, -0.006),
                                            ({"n": [(0.004, 2.0), (-0.006, 4.0)]}, 0.006),
                                            ({"n": [(0.006, 2.0), (-0.004, 4.0)]}, -0.006)])
def test_the_differential_picks_the_larger_of_unequal_excursions_in_either_order(tmp_path, kicks, largest):
    found = excursion(write_record(tmp_path / "run.txt", kicks=kicks))
    assert found.differential.value_v == pytest.approx(largest)


def test_the_sources_difference_is_taken_out_at_minus_ten_millivolts(tmp_path):
    found = excursion(write_record(tmp_path / "run.txt", difference_mv=-10.0, winner="n",
                                   kicks={"p": [(0.002, 3.0)]}), -10.0)
    assert found.differential.value_v == pytest.approx(0.002)
    assert found.inputs["n"].value_v == pytest.approx(0.0, abs=1e-12)


# runs that can't be measured

def test_a_run_that_never_decided_prints_nan(tmp_path):
    # at +10 mV outp must rise, and here only outn does
    found = excursion(write_record(tmp_path / "run.txt", winner="n"))
    assert math.isnan(found.differential.value_v)
    assert "outp did not rise while clk was high" in found.faults
    text = kickback.lines([found])
    assert text[0] == "kickback_mv = nan"
    assert "kickback_vinp_mv = nan" in text and "kickback_vinn_mv = nan" in text


def test_a_run_where_both_outputs_rose_prints_nan(tmp_path):
    found = excursion(write_record(tmp_path / "run.txt", loser_rises=True))
    assert found.faults == ("outn rose while clk was high",)
    assert math.isnan(found.inputs["p"].value_v)


@pytest.mark.parametrize("end_v, measured", [(0.599, True), (0.601, False)])
def test_a_line_still_above_half_vdd_at_the_end_prints_nan(tmp_path, end_v, measured):
    found = excursion(write_record(tmp_path / "run.txt", line_end_v=end_v))
    assert math.isfinite(found.differential.value_v) == measured


@pytest.mark.parametrize("end_ns, complete", [(17.32, True), (17.26, False)])
def test_a_record_that_ends_before_the_reset_has_settled_fails(tmp_path, end_ns, complete):
    path = write_record(tmp_path / "run.txt", end_ns=end_ns)
    if complete:
        excursion(path)
    else:
        with pytest.raises(kickback.KickbackError, match="before the reset has settled"):
            excursion(path)


def test_two_clk_pulses_fail(tmp_path):
    with pytest.raises(kickback.KickbackError, match="rises 2 times"):
        excursion(write_record(tmp_path / "run.txt", pulses=2))


def write_folder(folder):
    for index, difference in enumerate(kickback.DIFFERENCES_MV, start=1):
        write_record(folder / kickback.record_name(index), difference, winner="p" if difference > 0 else "n")


def test_each_sign_is_printed_as_a_magnitude_in_the_order_of_the_runs(tmp_path):
    write_record(tmp_path / kickback.record_name(1), 10.0, kicks={"p": [(0.005, 2.0)]})
    write_record(tmp_path / kickback.record_name(2), -10.0, winner="n", kicks={"p": [(-0.007, 2.0)]})
    text = kickback.lines(kickback.read_excursions(tmp_path, TIMING, VDD / 2))
    assert text[:2] == ["kickback_mv = 5", "kickback_mv = 7"]
    assert text[2:4] == ["kickback_vinp_mv = 5", "kickback_vinp_mv = 7"]
    assert "-10 mV: vinp - vinn strays furthest from the sources' difference by -7 mV at 2 ns" in text[-1]


@pytest.mark.parametrize("missing", [1, 2])
def test_a_missing_record_fails(tmp_path, missing):
    write_folder(tmp_path)
    (tmp_path / kickback.record_name(missing)).unlink()
    with pytest.raises(function.RecordError, match="no such file"):
        kickback.read_excursions(tmp_path, TIMING, VDD / 2)


def test_a_garbled_record_fails(tmp_path):
    write_folder(tmp_path)
    path = tmp_path / kickback.record_name(2)
    lines = path.read_text().splitlines()
    lines[40] = " ".join(lines[40].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(function.RecordError, match="values under"):
        kickback.read_excursions(tmp_path, TIMING, VDD / 2)


def test_a_record_without_a_source_fails(tmp_path):
    write_folder(tmp_path)
    path = tmp_path / kickback.record_name(1)
    path.write_text(path.read_text().replace("v(sourcen)", "v(other)", 1))
    with pytest.raises(function.RecordError, match="lacks sourcen"):
        kickback.read_excursions(tmp_path, TIMING, VDD / 2)


@pytest.fixture
def tt(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.chdir(ROOT)


def test_main_fails_on_an_empty_folder_and_reads_a_full_one(tmp_path, tt, capsys):
    assert kickback.main(["--records", str(tmp_path)]) == 1
    write_folder(tmp_path)
    assert kickback.main(["--records", str(tmp_path)]) == 0
    assert "kickback_vinp_mv = 90" in capsys.readouterr().out


def test_main_fails_without_a_corner_of_the_design(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.chdir(ROOT)
    write_folder(tmp_path)
    assert kickback.main(["--records", str(tmp_path)]) == 1


# decks

def test_the_inputs_are_driven_through_ten_kilohm_in_the_bench():
    text = kickback.session_deck("h.spice", "c.spice", VDD, TIMING)
    assert "vinp sourcep 0 dc {0.6+dv/2}" in text and "rsourcep sourcep vinp 10000" in text
    assert "vinn sourcen 0 dc {0.6-dv/2}" in text and "rsourcen sourcen vinn 10000" in text
    assert "xdut clk vinp vinn set0 set1 set2 outp outn vdd vss tdc_comparator" in text
    assert "alterparam dv=10m" in text and "alterparam dv=-10m" in text
    assert text.count("tran 40p 17.32n") == 2
    assert "vclk clk 0 pwl(0 0 0.1n 0 0.2n 1.2 9.01n 1.2 9.11n 0)" in text


def test_the_nodeset_leaves_out_the_sources():
    text = "v(sourcep) v(sourcen) v(vinp) v(xdut.a)\n0.6 0.6 0.6 0.3\n"
    nodeset = kickback.noise.nodeset(text, "op.txt", kickback.DRIVEN)
    assert nodeset == ".nodeset v(xdut.a)=0.3\n"


# hand calculation at tt, +10 mV

EPSILON_0 = 8.854e-12
OXIDE_RELATIVE = 3.9
# sg13_lv_nmos in the kit's model card: oxide 2.2404 nm over the channel and the overlaps, and
# an overlap of each junction of lov = 29.423 nm less 9 nm in a drawn device (pre_layout=0)
OXIDE_M = 2.2404e-9
OVERLAP_M = 29.423e-9 - 9e-9
# The input wire in the reduced netlist that the case ran on, its capacitors summed: 48.89 fF
# in all, of which 16.07 fF to tapp1, which runs beside it along the line to the multiplexer.
# vinn and tapn1 are alike.
WIRE_F = 48.89e-15
TAP1_F = 16.07e-15
SOURCE_OHMS = 10e3


def hand_kickback(sizing):
    """The largest excursion of one input from its source, in V, with each part by name.

    Every gate on the input is in strong inversion with its drain at vss while clk is low, so the
    input carries the wire and the full gate capacitance of its seven starving devices and the
    dummy's. A firing stage lifts its drain n2 to about V_com - V_th, which moves the gate's
    charge through the overlap, and takes mst from the linear region into saturation, which
    gives up a third of the channel's charge (the Miller part). The charge returns as n2 falls,
    so only one stage's charge counts at a time. Tap 1 rises by vdd beside the wire. The charge is taken as
    a step into the input capacitance, against the 10 kohm that drains it with a time constant
    of about 3 ns, several times tap 1's edge."""
    mst = sizing["delay_stage"]["devices"]["mst"]
    width, length = mst["w"] * 1e-6, mst["l"] * 1e-6
    threshold = sizing["predictions"]["corners"]["tt"]["constants"]["v_th_v"]
    oxide = EPSILON_0 * OXIDE_RELATIVE / OXIDE_M   # F/m2
    overlap = oxide * OVERLAP_M * width
    channel = oxide * width * length
    gates = function.TAPS + 1
    overdrive = function.VCOM - threshold

    input_f = WIRE_F + gates * (channel + 2 * overlap)
    gate_c = overlap * overdrive + channel * overdrive / 3
    wire_c = TAP1_F * VDD
    return {"input_f": input_f, "gate_c": gate_c, "wire_c": wire_c,
            "time_constant_s": SOURCE_OHMS * input_f,
            "gates_v": gate_c / input_f, "excursion_v": (gate_c + wire_c) / input_f}


def test_the_hand_calculation_meets_the_simulated_excursion_within_a_factor_of_one_and_a_half(sizing):
    hand = hand_kickback(sizing)
    printed = json.loads((CASE / "run.json").read_text())["printed"]
    found = excursion(CASE / kickback.record_name(1))
    simulated = found.inputs["p"].value_v
    assert simulated * 1e3 == pytest.approx(printed["kickback_vinp_mv"][0], abs=0.005)
    assert 1 / 1.5 < hand["excursion_v"] / simulated < 1.5
    # 302 fF on the input and 3.0 ns through 10 kohm; the starving gates' charge of 3.8 fC is
    # a sixth of the whole, against 19.3 fC from tap 1. The figures are compared in fF and fC,
    # since approx's absolute tolerance of 1e-12 would pass any value in farads or coulombs.
    assert hand["input_f"] * 1e15 == pytest.approx(301.9, rel=0.01)
    assert hand["time_constant_s"] * 1e9 == pytest.approx(3.02, rel=0.01)
    assert hand["gate_c"] * 1e15 == pytest.approx(3.82, rel=0.01)
    assert hand["wire_c"] * 1e15 == pytest.approx(19.28, rel=0.01)
    assert hand["gates_v"] < 0.15 * simulated


def test_the_simulated_case_prints_what_the_bench_printed(tt, capsys):
    printed = json.loads((CASE / "run.json").read_text())["printed"]
    assert kickback.main(["--records", str(CASE)]) == 0
    values = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values.setdefault(name, []).append(float(value))
    assert values == {name: pytest.approx(value) for name, value in printed.items()}


def test_the_shared_sources_keep_their_form_without_a_fall_or_a_resistance():
    text = kickback.noise.sources(VDD)
    assert "vclk clk 0 pwl(0 0 0.1n 0 0.2n 1.2)" in text
    assert "vinp vinp 0 dc {0.6+dv/2}" in text and "vinn vinn 0 dc {0.6-dv/2}" in text
    assert not any(line.startswith("rsource") for line in text)
