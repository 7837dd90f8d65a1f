import copy
import os
import subprocess

import klayout.db as db
import pytest

from conftest import ROOT
from gougeline import design, layout
from gougeline.checks import lvsdeck

FIXTURES = ROOT / "tests/fixtures/lvsdeck"
XSCHEMRC = f"{os.environ.get('PDK_ROOT', '')}/ihp-sg13g2/libs.tech/xschem/xschemrc"


def fixture(name):
    return (FIXTURES / name).read_text()


def database(folder, name="cell.lvsdb"):
    (folder / name).write_text("")
    return name


# judging the deck's output

def test_matching_netlists_pass(tmp_path):
    found = lvsdeck.judge("cell", 0, fixture("match.out"), tmp_path, database(tmp_path))
    assert found.passed, found.reason


def test_mismatch_fails_although_the_deck_exits_zero(tmp_path):
    found = lvsdeck.judge("cell", 0, fixture("mismatch.out"), tmp_path, database(tmp_path))
    assert not found.passed and "do not match" in found.reason


def test_deck_error_fails_with_its_message(tmp_path):
    found = lvsdeck.judge("cell", 1, fixture("missing_netlist.out"), tmp_path, database(tmp_path))
    assert not found.passed and "doesn't exist" in found.reason


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("| Errors           | 0 ", "| Errors           | 2 "), "2 errors"),
    (lambda text: text.replace("| Errors           | 0 ", "| Errors           | x "), "not a number"),
    (lambda text: "\n".join(line for line in text.splitlines() if "Outcome" not in line), "0 Outcome lines"),
    (lambda text: text + "\n| Status | PASS |\n", "2 Status lines"),
    (lambda text: "", "0 Status lines"),
])
def test_garbled_summary_fails(tmp_path, change, words):
    found = lvsdeck.judge("cell", 0, change(fixture("match.out")), tmp_path, database(tmp_path))
    assert not found.passed and words in found.reason


def test_missing_database_fails(tmp_path):
    found = lvsdeck.judge("cell", 0, fixture("match.out"), tmp_path, "cell.lvsdb")
    assert not found.passed and "no cell.lvsdb" in found.reason


# the deck itself on planted layouts

@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lvsnetlist")
    os.makedirs(os.path.expanduser("~/.xschem"), exist_ok=True)
    done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", XSCHEMRC, "--tcl",
                           "set undo_type memory; set top_is_subckt 1; set lvs_netlist 1",
                           "-o", str(folder), "-N", "delay_stage.spice", "delay_stage.sch"],
                          cwd=ROOT / "build/xschem", capture_output=True, text=True)
    path = folder / "delay_stage.spice"
    assert path.is_file() and path.stat().st_size, done.stdout + done.stderr
    return path


@pytest.fixture(scope="module")
def sizing():
    return design.load(ROOT / "design/comparator.json")


def test_drawn_stage_matches(tmp_path, netlist, sizing):
    gds = layout.write(layout.build("delay_stage", sizing), tmp_path / "delay_stage.gds")
    found = lvsdeck.run("delay_stage", gds, netlist, tmp_path / "run")
    assert found.passed, found.reason


def test_changed_width_fails(tmp_path, netlist, sizing):
    wider = copy.deepcopy(sizing)
    wider["delay_stage"]["devices"]["mst"]["w"] = 1.2
    gds = layout.write(layout.build("delay_stage", wider), tmp_path / "wider.gds")
    found = lvsdeck.run("delay_stage", gds, netlist, tmp_path / "run")
    assert not found.passed and "do not match" in found.reason


def test_shorted_nets_fail(tmp_path, netlist, sizing):
    drawing = layout.build("delay_stage", sizing)
    top = drawing.top_cell()
    places = {}
    for index in drawing.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                places[shape.text.string] = (shape.text.x, shape.text.y)
    # in and ctl are labelled on Metal2 at one height
    (x1, y), (x2, _) = places["in"], places["ctl"]
    top.shapes(drawing.layer(10, 0)).insert(db.Box(min(x1, x2) - 100, y - 100, max(x1, x2) + 100, y + 100))
    gds = layout.write(drawing, tmp_path / "short.gds")
    found = lvsdeck.run("delay_stage", gds, netlist, tmp_path / "run")
    assert not found.passed and "do not match" in found.reason


def test_missing_netlist_fails(tmp_path, sizing):
    gds = layout.write(layout.build("delay_stage", sizing), tmp_path / "delay_stage.gds")
    found = lvsdeck.run("delay_stage", gds, tmp_path / "nothing.spice", tmp_path / "run")
    assert not found.passed and "no netlist" in found.reason


def test_missing_kit_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert lvsdeck.main(["delay_stage", "--out", str(tmp_path / "out")]) == 1
    assert "LVS deck is missing" in capsys.readouterr().err
