import math
import os
import stat

import pytest

from conftest import ROOT
from gougeline.checks import crossings

LIMITS = {"function_errors": 0.0, "outputs_in_reset": 0.0, "tdec_ns": 5.0}
CORNER = crossings.spice.Corner("ss_hot_low", "ss", 1.08, 125.0)
FUNCTION_HELD = ("function_errors = 0\noutputs_in_reset = 0\n"
                 "slowest_decision_ns = 8.1\nslowest_reset_ns = 6.9\n")
ITERATIONS = "Total iterations = 2914\nngspice_cpu_s = 20.5\n"


def decision_log(plus, minus):
    return f"tdec_ns = {plus}\ntdec_ns = {minus}\n"


def finished(tmp_path, bench, post, log=ITERATIONS, returncode=0, corner=CORNER.name):
    """A run as signoff sim leaves it, read back."""
    run = crossings.Run(corner, bench, tmp_path / corner / bench, returncode=returncode)
    folder = crossings.spec_folder(run)
    folder.mkdir(parents=True)
    # a command bench prints its iterations, then its post script's figures
    if post is not None or log is not None:
        (folder / "command.log").write_text((log or "") + (post or ""))
    crossings.read_run(run)
    return run


def row(tmp_path, function_post=FUNCTION_HELD, decision_post=decision_log(2.9, 2.7), **given):
    function_run = finished(tmp_path, "function", function_post, **given.get("function", {}))
    decision_run = finished(tmp_path, "decision", decision_post, **given.get("decision", {}))
    return crossings.judge(CORNER, LIMITS, function_run, decision_run)


def test_figures_within_the_limits_hold(tmp_path):
    found = row(tmp_path, decision_post=decision_log(5, 4.2))
    assert found.held, found.reasons
    assert found.tdec_ns == (5.0, 4.2) and found.worst_ns == 5.0


@pytest.mark.parametrize("name", ["function_errors", "outputs_in_reset"])
def test_one_faulty_cycle_misses(tmp_path, name):
    post = FUNCTION_HELD.replace(f"{name} = 0", f"{name} = 1")
    post += "cycle 21 at 311.36 ns (mode 7, -250 mV): outn did not rise\n"
    found = row(tmp_path, function_post=post)
    assert not found.held
    assert found.reasons == [f"{name} = 1, over 0"]


@pytest.mark.parametrize("plus, minus", [(5.001, 2.7), (2.7, 5.001)])
def test_a_decision_just_past_the_limit_misses(tmp_path, plus, minus):
    found = row(tmp_path, decision_post=decision_log(plus, minus))
    assert not found.held
    assert found.reasons == ["tdec_ns = 5.001, over 5 ns"]


@pytest.mark.parametrize("values", [(1.731, 4.9), (4.9, 1.731)])
def test_the_worst_decision_is_the_same_in_either_order(values):
    assert crossings.worst(values) == 4.9


def test_a_decision_of_one_sign_only_has_no_worst():
    assert math.isnan(crossings.worst([2.0, math.nan]))
    assert math.isnan(crossings.worst([math.nan, 2.0]))
    assert math.isnan(crossings.worst([2.0]))


def test_a_cycle_without_a_decision_misses(tmp_path):
    post = decision_log(2.9, "nan") + "mode 1, -1 mV: outn did not rise\n"
    found = row(tmp_path, decision_post=post)
    assert not found.held
    assert found.reasons == ["no decision time of both signs"]


@pytest.mark.parametrize("post, says", [
    (None, "0 'function_errors' lines, not 1"),
    ("outputs_in_reset = 0\nslowest_decision_ns = 8.1\nslowest_reset_ns = 6.9\n", "0 'function_errors' lines, not 1"),
    ("", "0 'function_errors' lines, not 1"),
])
def test_a_missing_figure_misses(tmp_path, post, says):
    found = row(tmp_path, function_post=post)
    assert not found.held
    assert any(says in reason for reason in found.reasons), found.reasons
    assert "no function_errors" in found.reasons


@pytest.mark.parametrize("post, says", [
    (decision_log("2.9ns", 2.7), "tdec_ns is not a number"),
    (decision_log(2.9, 2.7) + "Traceback (most recent call last):\n", "an unread line"),
    (decision_log(2.9, 2.7) + "tdec_ns = 3.0\n", "3 'tdec_ns' lines, not 2"),
    ("tdec_ns = 2.9\n", "1 'tdec_ns' lines, not 2"),
])
def test_a_garbled_decision_log_misses(tmp_path, post, says):
    found = row(tmp_path, decision_post=post)
    assert not found.held
    assert any(says in reason for reason in found.reasons), found.reasons


def test_a_fraction_of_a_cycle_is_garbled(tmp_path):
    found = row(tmp_path, function_post=FUNCTION_HELD.replace("function_errors = 0", "function_errors = 0.5"))
    assert not found.held
    assert any("is no count of cycles" in reason for reason in found.reasons), found.reasons


@pytest.mark.parametrize("log, says", [
    (None, "no 'Total iterations' line"),
    ("ngspice_cpu_s = 20.5\n", "no 'Total iterations' line"),
    ("Total iterations = many\n", "garbled line"),
])
def test_a_command_log_without_its_iterations_misses(tmp_path, log, says):
    found = row(tmp_path, function={"log": log})
    assert not found.held
    assert any(says in reason for reason in found.reasons), found.reasons


@pytest.mark.parametrize("returncode, says", [
    (1, "decision: signoff sim exited 1, though its figures hold"),
    (2, "decision: signoff sim exited 2"),
])
def test_a_failing_signoff_with_holding_figures_misses(tmp_path, returncode, says):
    found = row(tmp_path, decision={"returncode": returncode})
    assert not found.held
    assert says in found.reasons


def test_the_configuration_holds_the_five_crossings_and_the_locked_limits():
    corners, limits = crossings.load(ROOT / crossings.CONFIG)
    assert list(corners) == list(crossings.CROSSINGS)
    assert (corners["ss_hot_low"].process, corners["ss_hot_low"].vdd, corners["ss_hot_low"].temp) == ("ss", 1.08, 125)
    assert (corners["ff_cold_high"].process, corners["ff_cold_high"].vdd, corners["ff_cold_high"].temp) == ("ff", 1.32, -40)
    assert limits == LIMITS


@pytest.mark.parametrize("change, says", [
    (lambda text: text.replace('name = "fs"', 'name = "fs_other"'), "has no corner fs"),
    (lambda text: text.replace('figure = "decision.tdec_ns"', 'figure = "decision.other_ns"'),
     "needs exactly one row with a lone max on decision.tdec_ns"),
    (lambda text: text.replace("[[corner]]", "[[corner", 1), "not valid TOML"),
])
def test_a_configuration_without_a_crossing_or_a_row_fails(tmp_path, change, says):
    path = tmp_path / "crossings.toml"
    path.write_text(change((ROOT / crossings.CONFIG).read_text()))
    with pytest.raises(crossings.CrossingsError, match=says):
        crossings.load(path)


def test_a_missing_configuration_fails(tmp_path):
    with pytest.raises(crossings.CrossingsError, match="no such configuration"):
        crossings.load(tmp_path / "nokit.toml")


FAKE_SIGNOFF = """#!/bin/sh
# signoff sim CONFIG BENCH --corner NAME -j 1 --out FOLDER
bench=$3; corner=$5; out=$9
mkdir -p "$out/spec/$bench/$corner"
echo "Total iterations = 100" > "$out/spec/$bench/$corner/command.log"
if [ "$bench" = function ]; then
  printf 'function_errors = 0\\noutputs_in_reset = 0\\nslowest_decision_ns = 5\\nslowest_reset_ns = 5\\n' \\
    >> "$out/spec/$bench/$corner/command.log"
elif [ "$corner" = "$SLOW_CORNER" ]; then
  printf 'tdec_ns = 5.001\\ntdec_ns = 1\\n' >> "$out/spec/$bench/$corner/command.log"
  exit 1
else
  printf 'tdec_ns = 1\\ntdec_ns = 1\\n' >> "$out/spec/$bench/$corner/command.log"
fi
"""


@pytest.fixture
def fake_signoff(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "signoff"
    fake.write_text(FAKE_SIGNOFF)
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")

    def run(slow_corner):
        monkeypatch.setenv("SLOW_CORNER", slow_corner)
        # CI may offer fewer cores than the make target's 2 to 7
        cores = ",".join(map(str, sorted(os.sched_getaffinity(0))))
        out = tmp_path / "out"
        returncode = crossings.main(["--config", str(ROOT / crossings.CONFIG), "--out", str(out), "--cores", cores])
        table = (out / "table.md").read_text()
        statuses = {line.split("|")[1].strip(): line.split("|")[-2].strip() for line in table.splitlines()
                    if line.startswith("| ") and line.count("|") == 10 and not line.startswith("| Corner")}
        return returncode, table, statuses
    return run


def test_a_missed_crossing_stays_a_row_and_fails_the_run(fake_signoff, capsys):
    returncode, table, statuses = fake_signoff("sf")
    assert returncode == 1
    assert capsys.readouterr().out == table
    assert statuses == {name: "missed" if name == "sf" else "held" for name in crossings.CROSSINGS}
    assert "sf: tdec_ns = 5.001, over 5 ns" in table


def test_every_crossing_held_passes(fake_signoff):
    returncode, table, statuses = fake_signoff("none")
    assert returncode == 0
    assert set(statuses.values()) == {"held"} and len(statuses) == len(crossings.CROSSINGS)
    assert "## Missed" not in table


def test_a_hung_signoff_is_stopped_and_misses(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "signoff"
    fake.write_text("#!/bin/sh\nsleep 61\n")
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")

    cores = ",".join(map(str, sorted(os.sched_getaffinity(0))))
    run = crossings.Run("sf", "decision", tmp_path / "sf" / "decision")
    crossings.run_one(run, ROOT / crossings.CONFIG, cores, timeout_s=1)
    assert run.problems == ["signoff sim was stopped after 0.0166667 minutes"]
    found = crossings.judge(CORNER, LIMITS, finished(tmp_path, "function", FUNCTION_HELD), run)
    assert not found.held


def test_a_run_without_its_command_log_misses(tmp_path):
    found = row(tmp_path, function_post=None, function={"log": None})
    assert not found.held
    assert any("command.log is missing" in reason for reason in found.reasons), found.reasons
