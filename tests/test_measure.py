import math

import pytest

from gougeline import spice
from gougeline.characterise import stage

TRANSITION = ["tstage", "treset", "qeval", "qreset"]


# ngspice measures

def test_measures_of_good_output(cases):
    values = spice.measures((cases / "transition_good.out").read_text(), TRANSITION)
    assert values == {"tstage": 1.23456e-10, "treset": 4.56789e-11,
                      "qeval": -2.34567e-14, "qreset": -1.2345e-14}


def test_failed_measure_is_refused(cases):
    with pytest.raises(spice.SimulationError, match="measure tstage was not printed"):
        spice.measures((cases / "transition_failed.out").read_text(), TRANSITION)


@pytest.mark.parametrize("value", ["failed", "nan", "1e999", "1.2.3e-10", "4.2e-10s", "inf"])
def test_garbled_measure_is_refused(value):
    with pytest.raises(spice.SimulationError, match="tstage"):
        spice.measures(f"tstage = {value}\n", ["tstage"])


@pytest.mark.parametrize("output", ["", "\n\n", "Error: no such vector tstage\n", "tstage: 1.2e-10\n"])
def test_missing_measure_is_refused(output):
    with pytest.raises(spice.SimulationError, match="tstage was not printed"):
        spice.measures(output, ["tstage"])


def test_measure_name_is_not_a_prefix():
    with pytest.raises(spice.SimulationError, match="tstage was not printed"):
        spice.measures("tstage_late = 1.2e-10\n", ["tstage"])


def test_empty_measure_is_refused():
    with pytest.raises(spice.SimulationError):
        spice.measures("tstage =\n4.2e-10\n", ["tstage"])


def test_repeated_measure_is_refused():
    with pytest.raises(spice.SimulationError):
        spice.measures("tstage = 1.0e-10\ntstage = 2.0e-10\n", ["tstage"])


# ratio band

LOW, HIGH = 1 / math.sqrt(2), math.sqrt(2)
PREDICTED = 2.5e-10


@pytest.mark.parametrize("factor, inside", [(LOW * (1 - 1e-6), False), (LOW * (1 + 1e-6), True),
                                            (HIGH * (1 - 1e-6), True), (HIGH * (1 + 1e-6), False),
                                            (1.0, True)])
def test_ratio_band_edges(factor, inside):
    ratio, within = stage.ratio_within(PREDICTED * factor, PREDICTED, LOW, HIGH)
    assert ratio == pytest.approx(factor, rel=1e-12)
    assert within is inside


def test_ratio_band_holds_its_limits():
    assert stage.ratio_within(2.0, 1.0, 0.5, 2.0) == (2.0, True)
    assert stage.ratio_within(0.5, 1.0, 0.5, 2.0) == (0.5, True)


def test_ratio_of_unusable_measurement_is_outside():
    assert stage.ratio_within(math.nan, PREDICTED, LOW, HIGH)[1] is False
    assert stage.ratio_within(math.inf, PREDICTED, LOW, HIGH)[1] is False


@pytest.mark.parametrize("measured, predicted", [(0.0, 1e-10), (1e-10, 0.0), (-1e-10, 1e-10)])
def test_ratio_of_non_positive_figures_is_refused(measured, predicted):
    with pytest.raises(ValueError, match="positive"):
        stage.ratio_within(measured, predicted, LOW, HIGH)


# extracted wiring capacitance

def test_wiring_capacitance_sums_net_pieces(cases):
    text = (cases / "extracted.spice").read_text()
    assert stage.wiring_capacitance(text, "a") == pytest.approx(2.2e-15, rel=1e-9)
    assert stage.wiring_capacitance(text, "out") == pytest.approx(0.9e-15, rel=1e-9)
    assert stage.wiring_capacitance(text, "n1") == pytest.approx(3e-15, rel=1e-9)


def test_wiring_capacitance_ignores_piece_order(cases):
    lines = (cases / "extracted.spice").read_text().splitlines()
    forward = stage.wiring_capacitance("\n".join(lines), "a")
    backward = stage.wiring_capacitance("\n".join(reversed(lines)), "a")
    assert forward == backward == pytest.approx(2.2e-15, rel=1e-9)


@pytest.mark.parametrize("first, second", [("1.5f", "0.5f"), ("0.5f", "1.5f")])
def test_wiring_capacitance_of_unequal_pieces(first, second):
    text = f"C0 a vss {first}\nC1 a__1 vss {second}\n"
    assert stage.wiring_capacitance(text, "a") == pytest.approx(2e-15, rel=1e-9)


@pytest.mark.parametrize("net", ["ctl", "a_1", "vin"])
def test_wiring_capacitance_of_missing_net_is_refused(cases, net):
    with pytest.raises(spice.SimulationError, match=f"no extracted capacitance on net {net}"):
        stage.wiring_capacitance((cases / "extracted.spice").read_text(), net)


@pytest.mark.parametrize("line", ["C9 a vss bogus", "C9 a vss", "C9 a vss f1"])
def test_wiring_capacitance_of_garbled_line_is_refused(cases, line):
    text = (cases / "extracted.spice").read_text().replace(".ends", f"{line}\n.ends")
    with pytest.raises(spice.SimulationError):
        stage.wiring_capacitance(text, "a")


def test_wiring_capacitance_of_empty_netlist_is_refused():
    with pytest.raises(spice.SimulationError):
        stage.wiring_capacitance("", "a")


def test_wiring_capacitance_ignores_case():
    assert stage.wiring_capacitance("C0 A__1 vss 1f\nC1 a vss 1f\n", "a") == pytest.approx(2e-15, rel=1e-9)


def test_empty_ratio_band_is_refused():
    with pytest.raises(ValueError, match="empty"):
        stage.ratio_within(1.0, 1.0, HIGH, LOW)


def test_spread_is_one_for_equal_figures():
    assert stage.spread([0.5e-9, 0.5e-9]) == 1.0


@pytest.mark.parametrize("order", [(0.5e-9, 0.6e-9, 0.55e-9), (0.6e-9, 0.55e-9, 0.5e-9)])
def test_spread_takes_greatest_over_least_in_either_order(order):
    assert stage.spread(order) == pytest.approx(1.2)


@pytest.mark.parametrize("values", [[], [1e-9], [1e-9, 0.0], [-1e-9, 1e-9], [math.nan, 1e-9]])
def test_spread_refuses_too_few_or_non_positive_figures(values):
    with pytest.raises(ValueError):
        stage.spread(values)


def test_spread_just_past_a_tenth_is_seen():
    assert stage.spread([0.5e-9, 0.5e-9 * 1.1001]) > 1.1
    assert stage.spread([0.5e-9 * 1.0999, 0.5e-9]) <= 1.1


# ngspice's operating-point search

SEARCH = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
"""


def test_stepping_that_a_later_stepping_completes_is_no_error():
    assert spice.error_lines(SEARCH + "Note: Source stepping completed\n") == []


def test_stepping_that_no_later_stepping_completes_is_an_error():
    found = spice.error_lines(SEARCH + "Warning: source stepping failed\n")
    assert found == ["Warning: Dynamic gmin stepping failed", "Warning: True gmin stepping failed",
                     "Warning: source stepping failed"]


def test_other_failures_and_errors_stay_errors():
    output = "Note: Source stepping completed\nError: no such vector v(x)\ndoAnalyses: TRAN:  Timestep too small; failed\n"
    assert spice.error_lines(output) == ["Error: no such vector v(x)",
                                         "doAnalyses: TRAN:  Timestep too small; failed"]
