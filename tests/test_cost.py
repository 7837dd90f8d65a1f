import pytest

from conftest import ROOT
from gougeline import design, spice
from gougeline.checks import cost

CORNER = spice.Corner("tt", "tt", 1.2, 27)


@pytest.fixture(scope="module")
def sizing():
    return design.load(ROOT / "design/comparator.json")


def test_decision_runs_from_the_clk_edge():
    assert cost.decision_ns("decided             =  5.259e-08\n") == pytest.approx(52.59 - 40.05)


@pytest.mark.parametrize("output", ["", "decided = failed\n", "decided = 5e-08\ndecided = 6e-08\n",
                                    "tran done\n", "decided = nan\n"])
def test_missing_or_garbled_output_fails(output):
    with pytest.raises(spice.SimulationError):
        cost.decision_ns(output)


@pytest.mark.parametrize("mode, bits", [(1, "1.2 0 0"), (7, "1.2 1.2 1.2")])
def test_deck_sets_the_mode_and_the_step(sizing, mode, bits):
    text = cost.deck(sizing, "netlist.spice", CORNER, mode)
    levels = [line.split()[-1] for line in text.splitlines() if line.startswith("vset")]
    assert " ".join(f"{float(level):g}" for level in levels) == bits
    assert "\ntran 20p 80n\n" in text and ".option klu" in text
    assert "vinp vinp 0 0.605" in text and "vinn vinn 0 0.595" in text


def test_report_divides_by_the_budget():
    text = cost.report([cost.Cost(1, 30.0, 2.8), cost.Cost(7, 96.0, 12.6)], CORNER, "net.spice", "abc1234")
    assert "| 7 | 96.0 | 12.60 | 32.0 |" in text and "| 1 | 30.0 | 2.80 | 10.0 |" in text
    assert "commit abc1234" in text
