import collections
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db
import pytest

from gougeline import kit as kits
from gougeline import layout as layouts
from gougeline.checks import rules

ROOT = Path(__file__).resolve().parent.parent


def draw(folder, shapes, name="planted"):
    """A one-cell GDS of (layer, left, bottom, right, top) boxes in um, drawn in the order given."""
    drawing = db.Layout()
    drawing.dbu = kits.DBU_UM
    cell = drawing.create_cell(name)
    for layer, *box in shapes:
        cell.shapes(drawing.layer(*rules.LAYERS[layer])).insert(db.DBox(*box))
    path = Path(folder) / f"{name}.gds"
    drawing.write(str(path))
    return path


def found(path, name):
    return next(item for item in rules.check(path).findings if item.rule.name == name)


@pytest.fixture
def run_rules():
    def run(*paths):
        env = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
        return subprocess.run([sys.executable, "-m", "gougeline.checks.rules", *map(str, paths)],
                              cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    return run


# LU.b

def tie(left, bottom, right, top):
    return [("activ", left, bottom, right, top), ("psd", left, bottom, right, top)]


@pytest.mark.parametrize("reach, count", [(20.1, 1), (19.9, 0)])
def test_nplus_past_20_um_from_a_tie_fails(tmp_path, reach, count):
    # the N+ strip's far side lies reach um beyond the tie
    path = draw(tmp_path, tie(0, 0, 1, 1) + [("activ", 1 + reach - 0.5, 0, 1 + reach, 1)])

    finding = found(path, "LU.b")
    assert finding.count == count
    if count:
        assert finding.worst.value == pytest.approx(reach, abs=0.002)
        assert finding.worst.x == pytest.approx(1 + reach, abs=0.01)
        assert finding.worst.y == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("step, count", [(14.15, 1), (14.1, 0)])
def test_tie_distance_is_euclidean(tmp_path, step, count):
    # the N+ corner sits step um beyond the tie corner in x and in y: 20.01 um and 19.94 um
    # as the crow flies, but within 20 um in x and y alone
    path = draw(tmp_path, tie(0, 0, 1, 1) + [("activ", 1 + step - 0.3, 1 + step - 0.3, 1 + step, 1 + step)])

    assert found(path, "LU.b").count == count


def test_any_part_of_nplus_counts(tmp_path):
    # a strip from 10 um to 25 um beyond the tie, so partly within reach
    path = draw(tmp_path, tie(0, 0, 1, 1) + [("activ", 11, 0, 26, 1)])

    finding = found(path, "LU.b")
    assert finding.count == 1
    assert finding.worst.value == pytest.approx(25, abs=0.002)


@pytest.mark.parametrize("order", [1, -1])
def test_tie_worst_is_the_farthest_nplus(tmp_path, order):
    near = ("activ", -21, 0, -20.5, 1)
    far = ("activ", 23.5, 0, 24, 1)
    path = draw(tmp_path, tie(0, 0, 1, 1) + [near, far][::order])

    finding = found(path, "LU.b")
    assert finding.count == 2
    assert finding.worst.value == pytest.approx(23, abs=0.002)
    assert finding.worst.x == pytest.approx(24, abs=0.01)


def test_wells_and_implants_decide_nplus_and_ties(tmp_path):
    path = draw(tmp_path, tie(0, 0, 1, 1) + [
        # Activ inside NWell or under nSD.block is no N+, and Activ under pSD is a tie
        ("activ", 40, 0, 41, 1), ("nwell", 39, -1, 42, 2),
        ("activ", 50, 0, 51, 1), ("psd", 50, 0, 51, 1),
        ("activ", -60, 0, -59, 1), ("nsd_block", -60, 0, -59, 1),
    ])
    assert found(path, "LU.b").count == 0

    # pSD Activ inside NWell ties no substrate
    path = draw(tmp_path, tie(0, 0, 1, 1) + [("nwell", -1, -1, 2, 2), ("activ", 5, 0, 6, 1)], name="welltie")
    finding = found(path, "LU.b")
    assert finding.count == 1
    assert finding.worst.value == float("inf")


# wide metal spacing

def pair(metal, wide, space, neighbour=0.2, run=5.0, length=5.0):
    """A line wide um across and length um long, and a neighbour space um to its right
    that runs beside it for run um."""
    return [(metal, 0, 0, wide, length),
            (metal, wide + space, length - run, wide + space + neighbour, 2 * length - run)]


@pytest.mark.parametrize("wide, space, count", [(0.31, 0.21, 1), (0.31, 0.23, 0), (0.30, 0.21, 0)])
def test_metal1_wide_spacing(tmp_path, wide, space, count):
    path = draw(tmp_path, pair("metal1", wide, space, neighbour=0.16))

    finding = found(path, "M1.e")
    assert finding.count == count
    if count:
        assert finding.worst.value == pytest.approx(space, abs=1e-6)


@pytest.mark.parametrize("metal, name", [("metal2", "M2.e"), ("metal3", "M3.e"),
                                         ("metal4", "M4.e"), ("metal5", "M5.e")])
@pytest.mark.parametrize("wide, space, run, count", [
    (0.40, 0.23, 5.0, 1), (0.40, 0.25, 5.0, 0), (0.39, 0.23, 5.0, 0),
    (0.40, 0.23, 0.9, 0), (0.40, 0.23, 1.0, 0), (0.40, 0.23, 1.1, 1),
])
def test_upper_metal_wide_spacing(tmp_path, metal, name, wide, space, run, count):
    path = draw(tmp_path, pair(metal, wide, space, run=run))

    finding = found(path, name)
    assert finding.count == count
    if count:
        assert finding.worst.value == pytest.approx(space, abs=1e-6)


@pytest.mark.parametrize("metal, name", [("metal1", "M1.f"), ("metal2", "M2.f"), ("metal3", "M3.f"),
                                         ("metal4", "M4.f"), ("metal5", "M5.f")])
@pytest.mark.parametrize("wide, space, run, count", [
    (10.1, 0.59, 12.0, 1), (10.1, 0.61, 12.0, 0), (10.0, 0.59, 12.0, 0), (10.1, 0.59, 10.0, 0),
])
def test_10_um_spacing(tmp_path, metal, name, wide, space, run, count):
    path = draw(tmp_path, pair(metal, wide, space, neighbour=0.4, run=run, length=12.0))

    assert found(path, name).count == count


@pytest.mark.parametrize("space, count", [(4.9, 1), (5.1, 0)])
def test_topmetal2_wide_spacing(tmp_path, space, count):
    path = draw(tmp_path, pair("topmetal2", 5.1, space, neighbour=2.0, run=55.0, length=60.0))

    finding = found(path, "TM2.bR")
    assert finding.count == count
    if count:
        assert finding.worst.value == pytest.approx(space, abs=1e-6)


def test_topmetal2_under_ind_is_not_judged(tmp_path):
    shapes = pair("topmetal2", 5.1, 4.9, neighbour=2.0, run=55.0, length=60.0)
    path = draw(tmp_path, shapes + [("ind", -1, -1, 6, 61)])

    assert found(path, "TM2.bR").count == 0


@pytest.mark.parametrize("order", [1, -1])
def test_wider_line_sets_the_rule_in_either_order(tmp_path, order):
    wide_and_narrow = [("metal2", 0, 0, 0.5, 5), ("metal2", 0.73, 0, 0.93, 5)]
    very_wide_and_wide = [("metal1", 10, 0, 20.1, 12), ("metal1", 20.6, 0, 20.91, 12)]
    path = draw(tmp_path, wide_and_narrow[::order] + very_wide_and_wide[::order])

    assert found(path, "M2.e").count == 1
    assert found(path, "M1.f").count == 1
    assert found(path, "M1.e").count == 0


def test_two_narrow_lines_are_not_judged(tmp_path):
    path = draw(tmp_path, [("metal2", 0, 0, 0.39, 5), ("metal2", 0.62, 0, 1.01, 5)])

    assert found(path, "M2.e").count == 0


def test_two_wide_lines_count_once(tmp_path):
    path = draw(tmp_path, [("metal2", 0, 0, 0.5, 5), ("metal2", 0.73, 0, 1.23, 5)])

    finding = found(path, "M2.e")
    assert finding.count == 1
    assert finding.worst.value == pytest.approx(0.23, abs=1e-6)


@pytest.mark.parametrize("left, right", [(0.22, 0.23), (0.23, 0.22)])
@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_smallest_space(tmp_path, left, right, order):
    neighbours = [("metal2", -left - 0.2, 0, -left, 5), ("metal2", 0.5 + right, 0, 0.7 + right, 5)]
    path = draw(tmp_path, [("metal2", 0, 0, 0.5, 5)] + neighbours[::order])

    finding = found(path, "M2.e")
    assert finding.count == 2
    assert finding.worst.value == pytest.approx(0.22, abs=1e-6)
    gap = -0.11 if left < right else 0.61
    assert (finding.worst.x, finding.worst.y) == pytest.approx((gap, 2.5), abs=1e-6)


# the kit's deck

def test_counts_agree_with_the_kit_deck(tmp_path):
    root = os.environ.get("PDK_ROOT")
    deck = Path(root or "", "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py")
    if not root or not deck.is_file():
        pytest.fail(f"no run_drc.py of the kit under PDK_ROOT={root}")
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH, so the kit's deck can't run")

    # The kit's sep is shielded, so it misses two wide lines that face each other; every
    # planted gap therefore faces a narrow line.
    path = draw(tmp_path, [
        ("metal1", 0, 0, 0.31, 5), ("metal1", 0.52, 0, 0.68, 5), ("metal1", -0.36, 0, -0.2, 5),
        ("metal1", 10, 0, 20.1, 12), ("metal1", 20.69, 0, 21.09, 12),
        ("metal2", 0, 20, 0.4, 25), ("metal2", 0.63, 20, 0.83, 25), ("metal2", 5, 20, 5.4, 25),
        ("metal2", 5.63, 24.1, 5.83, 30),
        ("metal5", 0, 40, 0.4, 45), ("metal5", 0.62, 40, 0.82, 45),
        ("topmetal2", 30, 0, 35.1, 60), ("topmetal2", 40, 5, 42, 60),
    ])
    ours = {item.rule.name: item.count for item in rules.check(path).findings if item.rule.name != "LU.b"}
    assert ours == {"M1.e": 2, "M1.f": 1, "M2.e": 1, "M2.f": 0, "M3.e": 0, "M3.f": 0, "M4.e": 0, "M4.f": 0,
                    "M5.e": 1, "M5.f": 0, "TM2.bR": 1}

    run_dir = tmp_path / "kit"
    done = subprocess.run([sys.executable, str(deck), f"--path={path}", "--table=metal1", "--table=metaln",
                           "--table=topmetal2", f"--run_dir={run_dir}"],
                          capture_output=True, text=True, timeout=600)
    reports = list(run_dir.glob("*.lyrdb"))
    assert done.returncode == 1 and len(reports) == 1, done.stdout + done.stderr
    items = ElementTree.parse(reports[0]).getroot().find("items")
    markers = collections.Counter(item.findtext("category").strip("'") for item in items)
    assert {name: markers[name] for name in ours} == ours


# command line

def test_clean_layout_passes(tmp_path, run_rules):
    path = draw(tmp_path, tie(0, 0, 1, 1) + [("activ", 5, 0, 6, 1)] + pair("metal2", 0.4, 0.25))
    done = run_rules(path)

    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert len(lines) == len(rules.RULES)
    assert "planted LU.b N+ to substrate tie: 0 violations" in lines
    assert "planted M2.e Metal2 wide spacing: 0 violations" in lines


def test_violation_fails_and_is_located(tmp_path, run_rules):
    path = draw(tmp_path, pair("metal1", 0.31, 0.21, neighbour=0.16))
    done = run_rules(path)

    assert done.returncode == 1
    assert "planted M1.e Metal1 wide spacing: 1 violation, worst 0.210 um at (0.415, 2.500)" in done.stdout


def test_missing_layout_fails(tmp_path, run_rules):
    done = run_rules(tmp_path / "absent.gds")

    assert done.returncode == 2
    assert "Traceback" not in done.stderr
    assert done.stderr.startswith("rules: ") and "absent.gds: no such layout" in done.stderr


@pytest.mark.parametrize("garble", ["cut", "noise"])
def test_garbled_layout_fails(tmp_path, run_rules, garble):
    whole = draw(tmp_path, pair("metal1", 0.31, 0.23, neighbour=0.16)).read_bytes()
    path = tmp_path / "garbled.gds"
    path.write_bytes(whole[:len(whole) // 2] if garble == "cut" else bytes(range(256)) * 8)
    done = run_rules(path)

    assert done.returncode == 2
    assert "Traceback" not in done.stderr
    assert "garbled.gds: KLayout can't read it" in done.stderr


def test_two_top_cells_fail(tmp_path, run_rules):
    drawing = db.Layout()
    drawing.create_cell("one")
    drawing.create_cell("two")
    path = tmp_path / "two.gds"
    drawing.write(str(path))
    done = run_rules(path)

    assert done.returncode == 2
    assert "the rules need one top cell, found 2 (one, two)" in done.stderr


def test_layout_without_cells_fails(tmp_path, run_rules):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    done = run_rules(path)

    assert done.returncode == 2
    assert "found 0" in done.stderr


def test_layout_without_shapes_fails(tmp_path, run_rules):
    path = draw(tmp_path, [])
    done = run_rules(path)

    assert done.returncode == 2
    assert "holds no shape on a layer that the rules read" in done.stderr


def test_one_bad_layout_fails_the_run(tmp_path, run_rules):
    path = draw(tmp_path, pair("metal1", 0.31, 0.23, neighbour=0.16))
    done = run_rules(path, tmp_path / "absent.gds")

    assert done.returncode == 2
    assert len(done.stdout.splitlines()) == len(rules.RULES)
    assert "absent.gds: no such layout" in done.stderr


# the project's layouts and the kit module

def test_rules_agree_with_the_kit_module():
    shared = [item for item in rules.RULES if item.name in kits.SG13G2_RULES]
    assert {item.name for item in shared} >= {"LU.b", "M1.e", "M2.e", "M3.e"}
    for item in shared:
        assert item.limit == kits.SG13G2_RULES[item.name], item.name


def test_drawn_layouts_pass():
    paths = [ROOT / "build" / "gds" / f"{name}.gds" for name in layouts.DRAWERS]
    missing = [str(path) for path in paths if not path.is_file()]
    assert not missing, f"make all draws {', '.join(missing)}"
    for path in paths:
        report = rules.check(path)
        assert report.passed, [item.line(report.cell) for item in report.findings if item.count]
