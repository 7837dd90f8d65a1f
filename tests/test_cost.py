import os
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import CASES
from gougeline.checks import cost

CASE = CASES / "cost"


@pytest.fixture
def project(monkeypatch):
    # the configuration includes its limits file from the project's root
    monkeypatch.chdir(CASE)
    return lambda name="comparator.toml": cost.load_project(name)


@pytest.fixture
def budget():
    return cost.load_budget(CASE / "budget.toml")


# git ignores *.log, so the cases keep ngspice's logs as .out and a run gets its run.log here
@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE / "run", folder)
    for log in folder.rglob("run.out"):
        log.rename(log.with_suffix(".log"))
    return folder


def put(run, log, bench, corner, fault=""):
    shutil.copy(CASE / "logs" / log, cost.spec_folder(run, fault) / bench / corner / "run.log")


def status(result, name):
    return next(status for line, _, _, status in result.lines if line.name == name)


def test_the_transients_of_a_log_add_up(project, budget, run):
    text = (CASE / "logs/three_transients.out").read_text()
    assert cost.count_iterations(text, "log") == 95 + 1400 + 2

    result = cost.count(budget, project(), run)
    function_tt = [item for item in result.runs if item.key == ("", "function", "tt")]
    assert [item.iterations for item in function_tt] == [120 + 180]


def test_a_line_met_exactly_passes_and_an_unbuilt_line_is_no_failure(project, budget, run):
    result = cost.count(budget, project(), run)
    assert result.problems == [] and result.over == []
    assert status(result, "decision") == "within, 0 to spare"
    assert status(result, "noise") == "not built"
    assert status(result, "ctl swap, modes bench") == "within, 60 to spare"


def test_one_iteration_over_fails(project, budget, run):
    put(run, "one_over.out", "decision", "tt")
    result = cost.count(budget, project(), run)
    assert result.over == ["decision: 801 iterations, over its 800 by 1"]


@pytest.mark.parametrize("config", ["comparator.toml", "reversed.toml"])
def test_every_line_over_is_named_in_a_fixed_order(project, budget, run, config):
    put(run, "far_over.out", "modes", "tt")
    put(run, "far_over.out", "function", "ss_cold")
    result = cost.count(budget, project(config), run)
    assert result.over == [
        "Comparator simulation: 10,440 iterations, over its 9,000 by 1,440",
        "function, decision and modes benches: 9,900 iterations, over its 3,000 by 6,900",
        "function: 4,600 iterations, over its 1,200 by 3,400",
        "modes: 4,500 iterations, over its 1,000 by 3,500",
    ]


@pytest.mark.parametrize("log, says", [
    ("no_count.out", "has no 'Total iterations' line"),
    ("garbled.out", "has a garbled line 'Total iterations = 3.0e+02'"),
])
def test_an_unreadable_log_fails(project, budget, run, log, says):
    put(run, log, "modes", "ss_cold")
    result = cost.count(budget, project(), run)
    assert len(result.problems) == 1
    assert result.problems[0].startswith("modes at ss_cold: ") and says in result.problems[0]
    assert status(result, "modes") == "incomplete"


def test_a_run_without_log_or_folder_fails(project, budget, run):
    (run / "spec/decision/ff_hot/run.log").unlink()
    shutil.rmtree(run / "spec/function/tt")
    result = cost.count(budget, project(), run)
    assert result.problems == [f"decision at ff_hot: no run.log or command.log in {run / 'spec/decision/ff_hot'}",
                               f"function at tt: no run folder in {run / 'spec/function'}"]


def test_missing_fault_runs_fail_their_line(project, budget, run):
    shutil.rmtree(run / "faults")
    result = cost.count(budget, project(), run)
    assert result.problems == [f"modes at {corner} under fault ctl_swap: no run folder in "
                               f"{run / 'faults/ctl_swap/run/spec/modes'}" for corner in ("ff_hot", "ss_cold", "tt")]
    assert status(result, "ctl swap, modes bench") == "incomplete"


def test_a_bench_that_no_line_counts_fails(project, budget, run):
    result = cost.count(budget, project("unlisted.toml"), run)
    assert result.problems == ["settling: no line of the budget counts this bench"]


def test_samples_and_conditions_belong_to_their_corner():
    corners = ("tt", "ss_cold", "ff_hot")
    assert cost.corner_of("ss_cold_sample_3", corners) == "ss_cold"
    assert cost.corner_of("tt_vcom_0.4_sample_12", corners) == "tt"
    assert cost.corner_of("ss_hot", corners) is None


def test_a_rerun_must_repeat_the_logged_count():
    run = cost.Run("", "modes", "tt", Path("run"), iterations=1000)
    with pytest.raises(cost.CostError, match="not the run that CI made"):
        cost.same_run(run, 1001, "vin in 0 pulse(0 1 0 1n 1n 5n 10n)\n")
    cost.same_run(run, 1001, "vn n 0 trnoise(1u 50p 0 0)\n")


def arguments(run, out, step_cases=CASES / "steps"):
    return ["--run", str(run), "--config", "comparator.toml", "--budget", "budget.toml", "--no-rerun",
            "--steps", str(step_cases), "--offset-case", str(CASES / "offset" / "sample.json"), "--out", str(out)]


def test_the_report_names_the_commit_and_the_unmeasured_figures(project, run, tmp_path):
    out = tmp_path / "cost.md"
    assert cost.main(arguments(run, out)) == 0
    text = out.read_text()
    assert "Generated by `make cost` at commit " in text
    assert "| of which decision | 800 | 800 | not measured | within, 0 to spare |" in text
    assert "| ctl_swap | modes | tt | 1 | 180 | not measured | not measured |" in text
    assert "| CPU of an iteration, two runs side by side (taskset -c 0,1) | not measured | | |" in text
    assert "hold 559,140 iterations at 11.16 ms each" in text


def test_the_report_gives_each_chosen_step_with_its_error(project, run, tmp_path):
    out = tmp_path / "cost.md"
    assert cost.main(arguments(run, out)) == 0
    text = out.read_text()
    assert "## Steps" in text
    rows = {line.split(" | ")[0].removeprefix("| "): line for line in text.splitlines() if line.startswith("| ")}
    assert rows["decision"].startswith("| decision | 20p | lines ")
    assert rows["time differences (noise)"].startswith("| time differences (noise) | 20p | tap 7 ")
    assert rows["offset (mode 7, tests/cases/offset)"].startswith("| offset (mode 7, tests/cases/offset) | 40p | offset +0.015 mV")
    assert "| function | 100p | winner outp in the finding-5 cycle" in text
    # on the sizing of the committed case 200 ps keeps outp but moves the lines by 14.5 ps
    assert "| refused | 200p | winner outp in the finding-5 cycle, its lines 14.512 ps off" in text


def test_a_missing_offset_case_fails(project, run, tmp_path):
    out = tmp_path / "cost.md"
    words = arguments(run, out)
    words[words.index("--offset-case") + 1] = str(tmp_path / "none.json")
    assert cost.main(words) == 2
    assert not out.exists()


def test_the_steps_quoted_are_those_of_the_case():
    cases = cost.load_step_cases(CASES / "steps")
    reference = cases["reference"]
    by_hand = max(abs(run["tap_error_ps"][reading]) for run in reference["runs"] if run["step"] == "20p"
                  for reading in ("linear", "cubic"))
    assert cost.worst_step_error(reference, "20p", "tap_ps") == pytest.approx(by_hand, abs=2e-4)


@pytest.mark.parametrize("damage", ["missing", "garbled", "no run"])
def test_a_missing_or_garbled_step_case_fails(project, run, tmp_path, damage):
    folder = tmp_path / "steps"
    shutil.copytree(CASES / "steps", folder)
    if damage == "missing":
        (folder / "finding5.json").unlink()
    elif damage == "garbled":
        (folder / "reference.json").write_text("{\"runs\": [")
    else:
        text = (folder / "reference.json").read_text().replace('"step": "20p"', '"step": "21p"')
        (folder / "reference.json").write_text(text)
    assert cost.main(arguments(run, tmp_path / "cost.md", folder)) == 2


def test_a_line_over_exits_1_and_a_failure_2(project, run, tmp_path, capsys):
    put(run, "one_over.out", "decision", "tt")
    assert cost.main(arguments(run, tmp_path / "cost.md")) == 1
    put(run, "garbled.out", "function", "tt")
    assert cost.main(arguments(run, tmp_path / "cost.md")) == 2
    assert cost.main(arguments(tmp_path / "absent", tmp_path / "cost.md")) == 2
    assert "no signoff run; run `make signoff` first" in capsys.readouterr().err


def test_a_rerun_needs_the_deck_and_its_cells(tmp_path):
    shutil.copy(CASE / "ladder/run.sp", tmp_path / "run.sp")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    run = cost.Run("", "ladder", "tt", tmp_path, iterations=1000)
    with pytest.raises(cost.CostError, match="ladder at tt: no .*cells.spice"):
        cost.rerun(run, tmp_path / ".spiceinit", tmp_path / "copy")


def test_the_cpu_of_a_run_agrees_with_time(tmp_path, monkeypatch):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    folder = tmp_path / "run"
    shutil.copytree(CASE / "ladder", folder)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)

    # the runner starts time, which runs ngspice, so both measure one run; two runs apart
    # differ by up to 30 % on a loaded virtual machine
    wrapper = tmp_path / "bin/ngspice"
    wrapper.parent.mkdir()
    wrapper.write_text(f'#!/bin/sh\nexec /usr/bin/time -f "%U %S" -o time.txt {ngspice} "$@"\n')
    wrapper.chmod(0o755)
    monkeypatch.setenv("PATH", f"{wrapper.parent}:{os.environ['PATH']}")
    output, cpu_s = cost.run_alone(folder, timeout_s=600)

    timed_s = sum(map(float, (folder / "time.txt").read_text().split()))
    assert timed_s > 2.0
    assert cpu_s == pytest.approx(timed_s, rel=0.1)
    assert cost.count_iterations(output, "the run") > 100000


def test_the_budget_holds_a_line_for_every_bench_and_fault(monkeypatch, root):
    monkeypatch.chdir(root)
    budget = cost.load_budget(cost.BUDGET)
    project = cost.load_project("signoff/comparator.toml")
    assert cost.placement_problems(budget, project, [], [], root / "build/signoff/comparator") == []
    assert sum(line.limit for line in budget.lines if not line.part_of) == 470000


def test_the_report_names_the_commit_of_the_run(tmp_path):
    root = tmp_path / "clone"
    (root / "build/signoff/comparator").mkdir(parents=True)
    assert cost.run_words(root / "build/signoff/comparator") == (
        "the signoff run build/signoff/comparator of a folder that is no git checkout, so its commit can't be named")
    git = ["git", "-C", str(root), "-c", "user.name=cost", "-c", "user.email=cost@example.invalid"]
    subprocess.run([*git, "init", "-q"], check=True)
    (root / "file").write_text("one\n")
    subprocess.run([*git, "add", "file"], check=True)
    subprocess.run([*git, "commit", "-q", "-m", "one"], check=True)
    head = subprocess.run([*git, "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    words = cost.run_words(root / "build/signoff/comparator")
    assert words == f"the signoff run build/signoff/comparator of a checkout at commit {head}"
    assert str(tmp_path) not in words


def command_run(tmp_path, text):
    folder = tmp_path / "spec/noise/tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    return cost.Run("", "noise", "tt", folder)


def test_a_command_bench_counts_from_its_own_output(tmp_path):
    run = command_run(tmp_path, "Total iterations = 41250\nngspice_cpu_s = 512.5\nnoise_m7_uv = 98\n")
    assert cost.read_iterations(run) == 41250
    assert cost.is_command(run)
    assert cost.command_cpu(run) == 512.5


@pytest.mark.parametrize("text, says", [
    ("Total iterations = 10\n", "0 'ngspice_cpu_s' lines"),
    ("Total iterations = 10\nngspice_cpu_s = 5\nngspice_cpu_s = 6\n", "2 'ngspice_cpu_s' lines"),
    ("Total iterations = 10\nngspice_cpu_s = five\n", "garbled"),
    ("Total iterations = 10\nngspice_cpu_s = 0\n", "gives 0.0 CPU seconds"),
])
def test_a_command_bench_without_one_readable_cpu_figure_fails(tmp_path, text, says):
    with pytest.raises(cost.CostError, match=says):
        cost.command_cpu(command_run(tmp_path, text))


def test_a_command_bench_without_iterations_fails(tmp_path):
    with pytest.raises(cost.CostError, match="noise at tt: .*no 'Total iterations'"):
        cost.read_iterations(command_run(tmp_path, "ngspice_cpu_s = 5\n"))
