import math
from pathlib import Path

import pytest

from conftest import extract
from gougeline import design, spice
from gougeline.characterise import stage

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ff_hot")

# a factor of 2 either way leaves these bands
DELAY_BAND = (1 / math.sqrt(2), math.sqrt(2))
# the supply never delivers less than C·vdd² per cycle, and a crowbar path that is not
# limited doubles it at ff_hot
ENERGY_BAND = (0.9, 2.0)
# second review, case 3: the reset of out must not depend on the line's input. A pull-down
# starved by vin would scale with the starved current, which changes about 77-fold between
# these inputs at ss_cold (extracted, 20.2 ns against 0.52 ns per stage, commit fec1982)
RESET_INPUTS = (0.35, 0.6, 0.85)
RESET_SPREAD = 1.1


@pytest.fixture(scope="module")
def extracted():
    return extract("delay_stage")["delay_stage"]


@pytest.fixture(scope="module")
def results(extracted, tmp_path_factory):
    sizing = design.load(ROOT / "design/comparator.json")
    table = {corner.name: corner for corner in spice.corners(ROOT / "signoff/comparator.limits.toml")}
    runs = tmp_path_factory.mktemp("stage")
    found = {name: stage.characterise(sizing, extracted, table[name], runs / name) for name in CORNERS}
    print("\n".join(stage.report_rows(found.values())))
    return found


def test_extracted_netlist_has_wiring(extracted):
    text = extracted.read_text()
    assert stage.wiring_capacitance(text, "a") > 0
    assert stage.wiring_capacitance(text, "out") > 0


@pytest.mark.parametrize("corner", CORNERS)
def test_starved_delay_matches_hand_calculation(results, corner):
    item = results[corner]
    # node a's window, which the noise law takes; the stage delay adds the output's rise
    ratio, inside = stage.ratio_within(item.transition.twindow_s, item.hand.delay_s, *DELAY_BAND)
    assert inside, (f"{corner}: node a's window {item.transition.twindow_s * 1e9:.3f} ns against "
                    f"C·(vdd - V_M)/I_D = {item.hand.delay_s * 1e9:.3f} ns (ratio {ratio:.2f})")
    assert item.transition.tstage_s > item.transition.twindow_s


# the hand sizing aimed at 0.5 ns to 1 ns for the bare cell; the present sizing's stage takes
# 0.589 ns there (0.862 ns in the drawn line, tests/test_modes.py), where the stage of commit
# fec1982 took 0.360 ns
def test_stage_delay_at_tt_is_on_target(results):
    delay = results["tt"].transition.tstage_s
    assert 0.5e-9 <= delay <= 1.0e-9, f"tt stage delay {delay * 1e9:.3f} ns is off the 0.5 ns to 1 ns aim"


def test_reset_is_faster_than_the_starved_edge(results):
    for corner, item in results.items():
        assert item.transition.treset_s < item.transition.tstage_s, corner


def test_supply_charge_at_ff_hot_shows_the_crowbar_limit(results):
    item = results["ff_hot"]
    energy = item.transition.energy_j(item.hand.vdd)
    ratio, inside = stage.ratio_within(energy, item.hand.energy_j, *ENERGY_BAND)
    assert inside, (f"ff_hot: {energy * 1e15:.1f} fJ per cycle against C·vdd² = "
                    f"{item.hand.energy_j * 1e15:.1f} fJ (ratio {ratio:.2f})")


def test_reset_does_not_depend_on_the_input_at_ss_cold(extracted, tmp_path):
    corner = {c.name: c for c in spice.corners(ROOT / "signoff/comparator.limits.toml")}["ss_cold"]
    found = stage.reset_delays(corner, extracted, tmp_path, RESET_INPUTS)
    print("\n".join(f"ss_cold vin {vin:.2f} V: starved {item.tstage_s * 1e9:.3f} ns, "
                     f"reset {item.treset_s * 1e9:.3f} ns" for vin, item in found.items()))
    ratio = stage.spread(item.treset_s for item in found.values())
    assert ratio <= RESET_SPREAD, f"reset delay spread {ratio:.2f} over inputs {RESET_INPUTS}"
