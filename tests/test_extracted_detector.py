import math
from pathlib import Path

import pytest

from conftest import extract
from gougeline import design, spice
from gougeline.characterise import detector, stage

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ff_hot")

# a logic level must lie within a tenth of vdd of its rail
RAIL = 0.1
# a factor of 2 either way leaves this band
DELAY_BAND = (1 / math.sqrt(2), math.sqrt(2))


@pytest.fixture(scope="module")
def netlist():
    return extract("phase_detector")["phase_detector"]


@pytest.fixture(scope="module")
def results(netlist, tmp_path_factory):
    sizing = design.load(ROOT / "design/comparator.json")
    table = {corner.name: corner for corner in spice.corners(ROOT / "signoff/comparator.limits.toml")}
    runs = tmp_path_factory.mktemp("detector")
    found = {name: detector.transient(sizing, netlist, table[name], runs / name) for name in CORNERS}
    hand = detector.hand_estimate(sizing, netlist, table["tt"], runs / "hand")
    print(f"\nphase_detector, netlist {netlist}")
    print("\n".join(detector.t_pd_rows(found.values(), hand)))
    print("\n".join(detector.resolution_rows(found.values(), RAIL)))
    print("\n".join(detector.function_rows(found.values())))
    print("tt hand estimate: " + ", ".join(
        f"{node} {hand.current_a[node] * 1e6:.0f} uA into {hand.capacitance_f[node] * 1e15:.2f} fF "
        f"(wiring {hand.wiring_f[node] * 1e15:.2f} fF), {term * 1e12:.1f} ps"
        for node, term in hand.terms_s().items()) + f", ngspice CPU {hand.cpu_s:.2f} s")
    for name, run in found.items():
        for result in run.results:
            misses = result.misses(run.vdd, RAIL)
            if misses:
                print(f"{name}, {result.cycle.label}: {'; '.join(misses)}")
    return found, hand


def _misses(run, kind):
    return [f"{run.corner}, {result.cycle.label}: {miss}"
            for result in run.results if result.cycle.kind == kind
            for miss in result.misses(run.vdd, RAIL)]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("first", detector.SIDES)
def test_earlier_input_wins(results, corner, first):
    run = results[0][corner]
    result = run.find("decide", first, detector.T_PD_SEPARATION_PS)
    misses = result.misses(run.vdd, RAIL)
    assert not misses, f"{corner}, {result.cycle.label}: {'; '.join(misses)}"


@pytest.mark.parametrize("corner", CORNERS)
def test_simultaneous_inputs_never_both_high(results, corner):
    run = results[0][corner]
    assert not _misses(run, "together"), "\n".join(_misses(run, "together"))


@pytest.mark.parametrize("corner", CORNERS)
def test_outputs_low_while_clk_low(results, corner):
    run = results[0][corner]
    assert not _misses(run, "reset"), "\n".join(_misses(run, "reset"))
    # where the winning input falls first, the arbiter takes the other side in reset,
    # which is the case that the clk gates must hide
    for result in run.results:
        if result.cycle.kind == "reset" and result.cycle.falls_first == result.cycle.first:
            assert result.redecided(run.vdd), f"{corner}, {result.cycle.label}: the arbiter did not decide again"


@pytest.mark.parametrize("corner", CORNERS)
def test_twenty_picoseconds_decided_in_both_orders(results, corner):
    run = results[0][corner]
    resolved = run.resolved_ps(RAIL)
    assert resolved is not None and resolved <= 20, f"{corner}: smallest separation decided is {resolved}"


@pytest.mark.parametrize("first", detector.SIDES)
def test_t_pd_matches_hand_estimate_at_tt(results, first):
    run, hand = results[0]["tt"], results[1]
    ratio, inside = stage.ratio_within(run.t_pd_s(first), hand.delay_s(), *DELAY_BAND)
    assert inside, (f"tt, in{first} first: t_pd {run.t_pd_s(first) * 1e12:.1f} ps against the hand "
                    f"estimate {hand.delay_s() * 1e12:.1f} ps (ratio {ratio:.2f})")
