import re

import pytest

from conftest import ROOT, timing_design
from gougeline import design
from gougeline.benches import clock, decks, function

VDD = 1.2
HALF = VDD / 2
STEP_NS = 0.5
EDGE_NS = function.EDGE_NS
PLAN = function.cycles()

# Long predictions, so that the ideal waves below fit every phase: a high phase of 40.01 ns
# and a wait of 30.01 ns after clk falls before set and the inputs change.
PREDICTED_NS = 30.77
RESET_NS = 23.08


@pytest.fixture(scope="module")
def timing_file(tmp_path_factory):
    modes = range(1, function.TAPS + 1)
    return timing_design(tmp_path_factory.mktemp("design") / "design.json",
                         {mode: PREDICTED_NS for mode in modes}, {mode: RESET_NS for mode in modes})


@pytest.fixture(scope="module")
def schedule(timing_file):
    return function.design_schedule(PLAN, timing_file)


# ideal delays in ns from the clk edge
STAGE_NS = 1.0
MUX_NS = 0.3
DETECTOR_NS = 0.3
LOSER_EXTRA_NS = 0.2


def cross_ns(start_ns):
    """Where an edge that starts at start_ns passes vdd/2."""
    return start_ns + EDGE_NS / 2


class Waves:
    """Ideal waveforms of the whole sequence, each a list of (ns, V) corners, sampled on a
    coarse grid and at every corner."""

    def __init__(self, schedule, plan=PLAN):
        self.plan = plan
        self.schedule = schedule
        self.corners = {name: [(0.0, 0.0)] for name in function.NAMES}
        for index, cycle in enumerate(plan):
            rise, fall = schedule.rise_ns(index), schedule.fall_ns(index)
            self.pulse("clk", rise, fall)
            if cycle.mode == 0:
                continue
            arrival = {}
            for side in function.SIDES:
                late = 0.0 if side == cycle.winner else LOSER_EXTRA_NS
                for tap in range(1, cycle.mode + 1):
                    self.pulse(f"tap{side}{tap}", rise + tap * STAGE_NS + late, fall + 0.1 * tap)
                arrival[side] = rise + cycle.mode * STAGE_NS + late + MUX_NS
                self.pulse(f"line{side}", arrival[side], fall + 1.0)
            self.pulse(f"out{cycle.winner}", arrival[cycle.winner] + DETECTOR_NS, fall)

    def pulse(self, name, up_ns, down_ns, top=VDD):
        self.corners[name] += [(up_ns, 0.0), (up_ns + EDGE_NS, top), (down_ns, top), (down_ns + EDGE_NS, 0.0)]
        self.corners[name].sort()

    def remove(self, name, index):
        """Take out the pulse of a vector in one cycle."""
        start, stop = self.schedule.rise_ns(index), self.schedule.rise_ns(index + 1)
        self.corners[name] = [(at, value) for at, value in self.corners[name]
                              if not start <= at < stop] + [(start, 0.0)]
        self.corners[name].sort()

    def spike(self, name, at_ns, level):
        """One stored point at level, with the vector low at every other point."""
        width = 0.005
        self.corners[name] += [(at_ns - width, 0.0), (at_ns, level), (at_ns + width, 0.0)]
        self.corners[name].sort()

    def levels(self, name, times):
        """The vector at each of the sorted times."""
        corners, index, found = self.corners[name], 0, []
        for at in times:
            while index + 1 < len(corners) and corners[index + 1][0] <= at:
                index += 1
            (before_ns, before), (after_ns, after) = corners[index], corners[min(index + 1, len(corners) - 1)]
            if after_ns <= before_ns:
                found.append(before)
            else:
                found.append(before + (after - before) * (at - before_ns) / (after_ns - before_ns))
        return found

    def write(self, path, names=function.NAMES, stop_ns=None):
        stop_ns = self.schedule.stop_ns if stop_ns is None else stop_ns
        grid = {round(index * STEP_NS, 6) for index in range(int(stop_ns / STEP_NS) + 1)}
        corners = {round(at, 9) for points in self.corners.values() for at, _ in points}
        times = sorted(grid | {at for at in corners if at <= stop_ns} | {round(stop_ns, 6)})
        columns = [self.levels(name, times) for name in names]
        lines = [" ".join(["time"] + [function.PROBES[name] for name in names])]
        for row, at in enumerate(times):
            lines.append(" ".join([f"{at * 1e-9:.12e}"] + [f"{column[row]:.8e}" for column in columns]))
        path.write_text("\n".join(lines) + "\n")
        return path


def cycle_of(mode, difference_mv):
    return next(index for index, cycle in enumerate(PLAN)
                if cycle.mode == mode and cycle.difference_mv == difference_mv)


def run_main(monkeypatch, capsys, folder, design, vdd=str(VDD)):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("GOUGELINE_DESIGN", str(design))
    if vdd is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
    code = function.main([])
    out, err = capsys.readouterr()
    return code, out, err


@pytest.fixture
def waves(schedule):
    return Waves(schedule)


@pytest.fixture
def counted(schedule):
    def count(path):
        return function.count(function.read(path), VDD, PLAN, schedule)
    return count


@pytest.fixture
def record_path(tmp_path):
    return tmp_path / function.RECORD


# sequence

def test_sequence_covers_every_mode_in_both_signs():
    pairs = {(cycle.mode, cycle.difference_mv) for cycle in PLAN}
    for mode in range(1, function.TAPS + 1):
        assert {(mode, 10.0), (mode, -10.0)} <= pairs
    assert [cycle.mode for cycle in PLAN].count(0) == 1
    assert PLAN[-2:] == (function.Cycle(7, 250.0), function.Cycle(7, -250.0))
    assert len(PLAN) == 21


def test_modes_one_and_seven_run_in_both_orders():
    for mode in (1, 7):
        signs = [cycle.difference_mv for cycle in PLAN if cycle.mode == mode and abs(cycle.difference_mv) == 10]
        orders = {tuple(signs[index:index + 2]) for index in range(0, len(signs), 2)}
        assert orders == {(10.0, -10.0), (-10.0, 10.0)}


def test_inputs_sit_about_the_common_mode():
    cycle = function.Cycle(3, -10.0)
    assert cycle.vinp == pytest.approx(0.595)
    assert cycle.vinn == pytest.approx(0.605)
    assert cycle.bits == (1, 1, 0)


def test_changes_fall_while_clk_is_low(committed):
    for index in range(1, len(PLAN)):
        assert committed.fall_ns(index - 1) + EDGE_NS < committed.change_ns(index)
        assert committed.change_ns(index) + EDGE_NS < committed.rise_ns(index)


# counting

def test_clean_sequence_counts_nothing(counted, waves, record_path):
    result = counted(waves.write(record_path))
    assert (result.function_errors, result.outputs_in_reset, result.lines) == (0, 0, ())


def test_entry_point_prints_both_counts(timing_file, waves, tmp_path, monkeypatch, capsys):
    waves.write(tmp_path / function.RECORD)
    code, out, _ = run_main(monkeypatch, capsys, tmp_path, timing_file)
    assert code == 0
    assert out.splitlines() == ["function_errors = 0", "outputs_in_reset = 0",
                                "slowest_decision_ns = 7.6", "slowest_reset_ns = 1"]


def test_wrong_decision_counts_once(counted, schedule, waves, record_path, monkeypatch, capsys):
    index = cycle_of(4, 10.0)
    waves.remove("outp", index)
    waves.pulse("outn", schedule.rise_ns(index) + 5.0, schedule.fall_ns(index))
    result = counted(waves.write(record_path))
    assert (result.function_errors, result.outputs_in_reset) == (1, 0)
    assert "outp did not rise" in result.lines[0] and "outn rose" in result.lines[0]


def test_fault_lines_do_not_read_as_figures(timing_file, waves, tmp_path, monkeypatch, capsys):
    index = cycle_of(2, -10.0)
    waves.remove("outn", index)
    waves.write(tmp_path / function.RECORD)
    code, out, _ = run_main(monkeypatch, capsys, tmp_path, timing_file)
    assert code == 0
    figures = [line for line in out.splitlines() if re.match(r"\s*[A-Za-z_]\w*\s*=", line)]
    assert figures == ["function_errors = 1", "outputs_in_reset = 0",
                       "slowest_decision_ns = 7.6", "slowest_reset_ns = 1"]
    assert len(out.splitlines()) == 5


def test_output_high_at_one_reset_point_counts(counted, schedule, waves, record_path):
    index = cycle_of(5, 10.0)
    waves.spike("outn", cross_ns(schedule.fall_ns(index)) + 10.0, VDD)
    result = counted(waves.write(record_path))
    assert (result.function_errors, result.outputs_in_reset) == (0, 1)
    assert f"cycle {index + 1} " in result.lines[0]


def test_output_before_either_line_counts(counted, schedule, waves, record_path):
    index = cycle_of(6, -10.0)
    waves.remove("outn", index)
    # one gate delay after clk, as a stale arbiter state shows
    waves.pulse("outn", schedule.rise_ns(index) + 0.2, schedule.fall_ns(index))
    result = counted(waves.write(record_path))
    assert (result.function_errors, result.outputs_in_reset) == (1, 0)
    assert "outn rose before either line" in result.lines[0]


def test_tap_past_the_mode_counts(counted, schedule, waves, record_path):
    index = cycle_of(3, 10.0)
    waves.pulse("tapn4", schedule.rise_ns(index) + 4 * STAGE_NS, schedule.fall_ns(index))
    result = counted(waves.write(record_path))
    assert result.function_errors == 1
    assert "tapn4 rose" in result.lines[0]


def test_missing_tap_of_the_mode_counts(counted, waves, record_path):
    index = cycle_of(7, -10.0)
    waves.remove("tapp7", index)
    result = counted(waves.write(record_path))
    assert result.function_errors == 1
    assert "tapp7 did not rise" in result.lines[0]


@pytest.mark.parametrize("side, found", [("n", 0), ("p", 1)])
def test_only_the_winning_line_must_finish_across_the_range(counted, waves, record_path, side, found):
    index = cycle_of(7, 250.0)
    waves.remove(f"tap{side}7", index)
    assert counted(waves.write(record_path)).function_errors == found


def test_anything_rising_in_power_down_counts(counted, schedule, waves, record_path):
    index = cycle_of(0, 10.0)
    waves.pulse("linep", schedule.rise_ns(index) + 3.0, schedule.fall_ns(index))
    result = counted(waves.write(record_path))
    assert result.function_errors == 1
    assert "linep rose in power-down" in result.lines[0]


def test_several_faults_of_one_cycle_count_once(counted, schedule, waves, record_path):
    index = cycle_of(2, 10.0)
    waves.remove("outp", index)
    waves.remove("tapn2", index)
    waves.pulse("tapp3", schedule.rise_ns(index) + 3 * STAGE_NS, schedule.fall_ns(index))
    result = counted(waves.write(record_path))
    assert result.function_errors == 1
    assert len(result.lines) == 1


@pytest.mark.parametrize("top, found", [(HALF + 0.001, 1), (HALF - 0.001, 0)])
def test_reset_level_just_past_half_vdd(counted, schedule, waves, record_path, top, found):
    index = cycle_of(1, -10.0)
    waves.spike("outp", cross_ns(schedule.fall_ns(index)) + 5.0, top)
    assert counted(waves.write(record_path)).outputs_in_reset == found


@pytest.mark.parametrize("top, found", [(HALF + 0.001, 0), (HALF - 0.001, 1)])
def test_decision_level_just_past_half_vdd(counted, schedule, waves, record_path, top, found):
    index = cycle_of(5, -10.0)
    waves.remove("outn", index)
    waves.pulse("outn", schedule.rise_ns(index) + 10.0, schedule.fall_ns(index), top)
    assert counted(waves.write(record_path)).function_errors == found


@pytest.mark.parametrize("after_ns, found", [(0.49, 0), (0.51, 1)])
def test_reset_window_opens_half_a_nanosecond_after_clk_falls(counted, schedule, waves, record_path, after_ns, found):
    index = cycle_of(7, 250.0)
    waves.spike("outp", cross_ns(schedule.fall_ns(index)) + after_ns, VDD)
    assert counted(waves.write(record_path)).outputs_in_reset == found


def test_reset_window_closes_as_clk_rises(counted, schedule, waves, record_path):
    index = cycle_of(6, 10.0)
    waves.spike("outn", cross_ns(schedule.rise_ns(index + 1)) - 0.01, VDD)
    assert counted(waves.write(record_path)).outputs_in_reset == 1


def test_last_reset_is_judged(counted, schedule, waves, record_path):
    waves.spike("outn", cross_ns(schedule.fall_ns(len(PLAN) - 1)) + 10.0, VDD)
    result = counted(waves.write(record_path))
    assert result.outputs_in_reset == 1
    assert result.lines[0].startswith(f"cycle {len(PLAN)} ")


def _plant(waves, schedule, fault, index):
    cycle = PLAN[index]
    if fault == "decision":
        waves.remove(f"out{cycle.winner}", index)
    elif fault == "several":
        waves.remove(f"out{cycle.winner}", index)
        waves.remove(f"tapp{cycle.mode}", index)
        waves.spike("outp", cross_ns(schedule.fall_ns(index)) + 3.0, VDD)
        waves.spike("outn", cross_ns(schedule.fall_ns(index)) + 4.0, VDD)


@pytest.mark.parametrize("first, second", [("decision", "several"), ("several", "decision")])
def test_unequal_faults_count_alike_in_either_order(schedule, counted, waves, record_path, first, second):
    early, late = cycle_of(2, -10.0), cycle_of(6, 10.0)
    _plant(waves, schedule, first, early)
    _plant(waves, schedule, second, late)
    result = counted(waves.write(record_path))
    assert (result.function_errors, result.outputs_in_reset) == (2, 1)
    assert len(result.lines) == 2


# unreadable inputs

def test_missing_file_fails(timing_file, tmp_path, monkeypatch, capsys):
    code, out, err = run_main(monkeypatch, capsys, tmp_path, timing_file)
    assert code != 0 and "no such file" in err
    assert "function_errors" not in out


def test_garbled_line_fails(timing_file, waves, record_path, monkeypatch, capsys):
    lines = waves.write(record_path).read_text().splitlines()
    lines[100] = lines[100][:40] + "x" + lines[100][41:]
    record_path.write_text("\n".join(lines) + "\n")
    code, out, err = run_main(monkeypatch, capsys, record_path.parent, timing_file)
    assert code != 0 and "line 101" in err
    assert out == ""


def test_short_line_fails(waves, record_path):
    lines = waves.write(record_path).read_text().splitlines()
    lines[200] = " ".join(lines[200].split()[:-1])
    record_path.write_text("\n".join(lines) + "\n")
    with pytest.raises(function.RecordError, match="line 201"):
        function.read(record_path)


def test_nan_fails(waves, record_path):
    lines = waves.write(record_path).read_text().splitlines()
    words = lines[300].split()
    words[2] = "nan"
    lines[300] = " ".join(words)
    record_path.write_text("\n".join(lines) + "\n")
    with pytest.raises(function.RecordError, match="NaN"):
        function.read(record_path)


def test_missing_vector_fails(timing_file, waves, record_path, monkeypatch, capsys):
    waves.write(record_path, names=[name for name in function.NAMES if name != "tapn5"])
    code, _, err = run_main(monkeypatch, capsys, record_path.parent, timing_file)
    assert code != 0 and "v(xdut.tapn5)" in err


def test_record_cut_short_fails(counted, schedule, waves, record_path):
    waves.write(record_path, stop_ns=schedule.stop_ns - 10.0)
    with pytest.raises(function.RecordError, match="the sequence needs"):
        counted(record_path)


def test_record_missing_a_cycle_fails(counted, schedule, waves, record_path):
    waves.write(record_path, stop_ns=schedule.rise_ns(len(PLAN) - 1) - 1.0)
    with pytest.raises(function.RecordError, match="clk rises 20 times"):
        counted(record_path)


@pytest.mark.parametrize("vdd", [None, "", "1.2V", "nan"])
def test_missing_or_unparsable_supply_fails(timing_file, waves, tmp_path, monkeypatch, capsys, vdd):
    waves.write(tmp_path / function.RECORD)
    code, out, err = run_main(monkeypatch, capsys, tmp_path, timing_file, vdd)
    assert code != 0 and "SIGNOFF_VDD" in err
    assert out == ""


# deck

def _pwl(deck, node):
    """(ns, level) points of the PWL source on node, with {vdd} read as VDD."""
    match = re.search(rf"(?ms)^v\w* {node} 0 pwl\((.*?)\)", deck)
    assert match, f"no PWL source on {node}"
    words = match[1].replace("+", " ").replace("{vdd}", str(VDD)).split()
    return [(float(at.rstrip("n")), float(level)) for at, level in zip(words[::2], words[1::2])]


def _level(points, at_ns):
    for (before_ns, before), (after_ns, after) in zip(points, points[1:]):
        if before_ns <= at_ns <= after_ns:
            return before + (after - before) * (at_ns - before_ns) / (after_ns - before_ns)
    return points[-1][1]


@pytest.fixture(scope="module")
def deck():
    return decks.function_deck(design.load(ROOT / "design/comparator.json"))


@pytest.fixture(scope="module")
def committed():
    return function.design_schedule(PLAN, ROOT / "design/comparator.json")


@pytest.mark.parametrize("index", [0, 3, 13, 14, 15, 17, 19, 20])
def test_deck_holds_the_sequence(deck, committed, index):
    cycle = PLAN[index]
    sources = {node: _pwl(deck, node) for node in ("clk", "set0", "set1", "set2", "vinp", "vinn")}
    high = (committed.rise_ns(index) + committed.fall_ns(index)) / 2
    assert _level(sources["clk"], high) == pytest.approx(VDD)
    # the inputs finish their 0.1 ns edge 0.1 ns before clk rises where only they change
    before = committed.rise_ns(index) - 0.05
    assert _level(sources["clk"], before) == pytest.approx(0.0)
    # what the cycle reads is set before clk rises and held until it falls
    for at in (before, high, committed.fall_ns(index) + 1.0):
        assert tuple(round(_level(sources[f"set{bit}"], at) / VDD) for bit in range(3)) == cycle.bits
        assert _level(sources["vinp"], at) == pytest.approx(cycle.vinp)
        assert _level(sources["vinn"], at) == pytest.approx(cycle.vinn)


def test_deck_runs_the_whole_sequence_at_its_step(deck, committed):
    assert re.search(rf"(?m)^tran {decks.TSTEP} {committed.stop_ns:g}n$", deck)
    assert re.search(r"(?m)^set num_threads=1$", deck)
    assert re.search(r"(?m)^vdd vdd 0 \{vdd\}$", deck)
    assert re.search(r"(?m)^xdut clk vinp vinn set0 set1 set2 outp outn vdd vss tdc_comparator$", deck)
    written = re.search(rf"(?m)^wrdata {function.RECORD} (.*)$", deck)[1].split()
    assert written == list(function.PROBES.values())


def test_deck_starts_with_a_title_and_says_it_is_generated(deck):
    lines = deck.splitlines()
    assert lines[0].startswith("* tdc_comparator function")
    assert "python -m gougeline benches" in lines[1] and "Do not edit" in lines[2]


# slowest decision and reset

@pytest.mark.parametrize("late_ns", [(2.0, 1.0), (1.0, 2.0)])
def test_slowest_decision_is_the_greatest_in_either_order(counted, schedule, waves, record_path, late_ns):
    for (mode, difference), late in zip(((7, 10.0), (7, -10.0)), late_ns):
        index = cycle_of(mode, difference)
        name = "outp" if difference > 0 else "outn"
        waves.remove(name, index)
        rise = schedule.rise_ns(index) + 7 * STAGE_NS + MUX_NS + DETECTOR_NS + late
        waves.pulse(name, rise, schedule.fall_ns(index))
    found = counted(waves.write(record_path))
    assert found.function_errors == 0
    assert found.slowest_decision_s * 1e9 == pytest.approx(7 * STAGE_NS + MUX_NS + DETECTOR_NS + 2.0, abs=1e-3)


@pytest.mark.parametrize("late_ns", [(3.0, 1.5), (1.5, 3.0)])
def test_slowest_reset_is_the_greatest_in_either_order(counted, schedule, waves, record_path, late_ns):
    for side, late in zip(function.SIDES, late_ns):
        index = cycle_of(4, 10.0)
        waves.remove(f"line{side}", index)
        arrival = schedule.rise_ns(index) + 4 * STAGE_NS + (0.0 if side == "p" else LOSER_EXTRA_NS) + MUX_NS
        waves.pulse(f"line{side}", arrival, schedule.fall_ns(index) + late)
    assert counted(waves.write(record_path)).slowest_reset_s * 1e9 == pytest.approx(3.0, abs=1e-3)


def test_tap_still_high_at_the_next_clk_edge_is_an_error(counted, schedule, waves, record_path):
    index = cycle_of(3, 10.0)
    waves.remove("tapp2", index)
    waves.pulse("tapp2", schedule.rise_ns(index) + 2 * STAGE_NS, schedule.rise_ns(index + 1) + 0.2)
    found = counted(waves.write(record_path))
    assert found.function_errors >= 1
    assert any("still high" in line for line in found.lines)
