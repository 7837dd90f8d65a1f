from pathlib import Path

import pytest

from gougeline.benches import deckrun

ROOT = Path(__file__).parents[1]
DECK = """* tdc_comparator modes
vdd vdd 0 {vdd}
xdut clk vinp vinn set0 set1 set2 outp outn vdd vss tdc_comparator
.control
tran 100p 10n
.endc
.end
"""


def test_the_header_and_the_netlist_follow_the_title_line():
    lines = deckrun.compose(DECK, "/run/header.spice", "/run/reduced.spice").splitlines()
    assert lines[:3] == ["* tdc_comparator modes", ".include /run/header.spice", ".include /run/reduced.spice"]
    assert lines[3:] == DECK.splitlines()[1:]


def test_every_committed_deck_composes():
    for name in ("function", "decision", "modes"):
        text = (ROOT / "benches" / f"{name}.sp").read_text()
        assert deckrun.compose(text, "h", "n").count(".include") == 2


@pytest.mark.parametrize("broken, message", [
    ("", "no title line"),
    (".include models.lib\n" + DECK, "no title line"),
    (DECK.replace(".end\n", ""), "no .end"),
    (DECK.replace(".control\n", ""), "no .control"),
    (DECK.replace("vdd vdd 0 {vdd}", ".lib cornerMOSlv.lib mos_tt"), "includes its own .lib"),
])
def test_a_deck_without_its_parts_or_with_its_own_models_fails(broken, message):
    with pytest.raises(deckrun.DeckError, match=message):
        deckrun.compose(broken, "h", "n")


def test_a_failed_analysis_is_found_in_the_log():
    assert deckrun.FAILED.search("doAnalyses: TRAN:  Timestep too small; time = 1e-9")
    assert deckrun.FAILED.search("Error: no such vector xdut.linep")
    assert not deckrun.FAILED.search("Warning: singular matrix: check node x\nTotal iterations = 800")


def test_a_missing_deck_post_script_or_folder_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    assert deckrun.main(["--deck", str(tmp_path / "none.sp"), "--post", "gougeline.benches.modes"]) == 1
    assert "unreadable" in capsys.readouterr().err
    assert deckrun.main(["--deck", str(ROOT / "benches" / "modes.sp"), "--post", "gougeline.benches.nokit"]) == 1
    assert "no such post script" in capsys.readouterr().err
    # the netlist that signoff gives is missing
    assert deckrun.main(["--deck", str(ROOT / "benches" / "modes.sp"), "--post", "gougeline.benches.modes"]) == 1
    assert "none.spice" in capsys.readouterr().err
