import json
import math

import pytest

from conftest import ROOT, timing_design
from gougeline.benches import clock, decision, function

VDD = 1.2
EDGE_NS = function.EDGE_NS
DELAY_NS = 2.0
RESET_NS = 2.0
MODES = range(1, 8)
TIMING = clock.Timing({mode: DELAY_NS for mode in MODES}, {mode: RESET_NS for mode in MODES},
                      {mode: "tt" for mode in MODES}, {mode: "tt" for mode in MODES}, 1.0, 5.0)
SCHEDULE = clock.schedule(decision.PLAN, TIMING, decision.high_ns(TIMING))


class Record:
    """Ideal waveforms of the decision bench's two cycles, as (ns, V) corners."""

    def __init__(self, decisions_ns=(2.0, 2.5), lines_ns=(1.5, 1.8)):
        self.corners = {name: [(0.0, 0.0)] for name in decision.NAMES}
        for index, cycle in enumerate(decision.PLAN):
            rise, fall = SCHEDULE.rise_ns(index), SCHEDULE.fall_ns(index)
            self.pulse("clk", rise, fall)
            self.pulse(f"line{cycle.winner}", rise + lines_ns[index], fall + 1.0)
            self.pulse(f"line{'n' if cycle.winner == 'p' else 'p'}", rise + lines_ns[index] + 0.01, fall + 1.0)
            if decisions_ns[index] is not None:
                self.pulse(f"out{cycle.winner}", rise + decisions_ns[index], fall)

    def pulse(self, name, up_ns, down_ns):
        self.corners[name] += [(up_ns, 0.0), (up_ns + EDGE_NS, VDD), (down_ns, VDD), (down_ns + EDGE_NS, 0.0)]
        self.corners[name].sort()

    def level(self, name, at):
        corners = self.corners[name]
        for (before_ns, before), (after_ns, after) in zip(corners, corners[1:]):
            if before_ns <= at <= after_ns and after_ns > before_ns:
                return before + (after - before) * (at - before_ns) / (after_ns - before_ns)
        return corners[-1][1] if at >= corners[-1][0] else corners[0][1]

    def write(self, path):
        stop = SCHEDULE.stop_ns
        times = sorted({round(index * 0.05, 6) for index in range(int(stop / 0.05) + 1)} | {round(stop, 6)}
                       | {round(at, 9) for points in self.corners.values() for at, _ in points if at <= stop})
        lines = [" ".join(["time"] + [function.PROBES[name] for name in decision.NAMES])]
        for at in times:
            lines.append(" ".join([f"{at * 1e-9:.12e}"] + [f"{self.level(name, at):.8e}" for name in decision.NAMES]))
        path.write_text("\n".join(lines) + "\n")
        return path


def times(path):
    return [seconds for _, seconds, _ in decision.decisions(function.read(path, decision.NAMES), VDD, SCHEDULE)]


def run_main(monkeypatch, capsys, folder, vdd=str(VDD)):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    design = timing_design(folder / "design.json", {mode: DELAY_NS for mode in MODES},
                           {mode: RESET_NS for mode in MODES})
    monkeypatch.setenv("GOUGELINE_DESIGN", str(design))
    if vdd is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
    code = decision.main([])
    out, err = capsys.readouterr()
    return code, out, err


def test_two_decisions_from_the_clock_edge(tmp_path):
    found = times(Record((2.0, 2.5)).write(tmp_path / decision.RECORD))
    # clk passes vdd/2 half an edge after it starts, the outputs likewise
    assert found == [pytest.approx(2.0e-9, abs=1e-12), pytest.approx(2.5e-9, abs=1e-12)]


@pytest.mark.parametrize("decisions_ns", [(2.0, 4.5), (4.5, 2.0)])
def test_unequal_decisions_are_each_printed_for_their_own_cycle(tmp_path, monkeypatch, capsys, decisions_ns):
    Record(decisions_ns).write(tmp_path / decision.RECORD)
    code, out, _ = run_main(monkeypatch, capsys, tmp_path)
    assert code == 0
    assert out.splitlines()[:2] == [f"tdec_ns = {decisions_ns[0]:.4g}", f"tdec_ns = {decisions_ns[1]:.4g}"]


def test_a_decision_just_past_the_limit_is_printed_as_measured(tmp_path):
    found = times(Record((5.01, 2.0)).write(tmp_path / decision.RECORD))
    assert found[0] == pytest.approx(5.01e-9, abs=1e-12)


def test_a_missing_decision_is_nan(tmp_path, monkeypatch, capsys):
    Record((2.0, None)).write(tmp_path / decision.RECORD)
    code, out, _ = run_main(monkeypatch, capsys, tmp_path)
    assert code == 0
    assert "tdec_ns = nan" in out.splitlines()[1]
    assert "outn did not rise" in out


def test_the_wrong_output_makes_the_cycle_nan(tmp_path):
    record = Record()
    record.pulse("outn", SCHEDULE.rise_ns(0) + 2.2, SCHEDULE.fall_ns(0))
    found = times(record.write(tmp_path / decision.RECORD))
    assert math.isnan(found[0]) and not math.isnan(found[1])


def test_an_output_before_either_line_makes_the_cycle_nan(tmp_path):
    found = times(Record((1.0, 2.5), lines_ns=(1.5, 1.8)).write(tmp_path / decision.RECORD))
    assert math.isnan(found[0]) and not math.isnan(found[1])


def test_an_output_high_while_clk_is_low_makes_the_cycle_nan(tmp_path):
    record = Record()
    low = SCHEDULE.fall_ns(1) + 2.0
    record.pulse("outn", low, low + 0.5)
    found = times(record.write(tmp_path / decision.RECORD))
    assert not math.isnan(found[0]) and math.isnan(found[1])


def test_missing_record_fails(tmp_path, monkeypatch, capsys):
    code, _, err = run_main(monkeypatch, capsys, tmp_path)
    assert code == 1 and "no such file" in err


def test_garbled_record_fails(tmp_path, monkeypatch, capsys):
    path = Record().write(tmp_path / decision.RECORD)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, _, err = run_main(monkeypatch, capsys, tmp_path)
    assert code == 1 and "not a number" in err


def test_missing_supply_fails(tmp_path, monkeypatch, capsys):
    Record().write(tmp_path / decision.RECORD)
    code, _, err = run_main(monkeypatch, capsys, tmp_path, vdd=None)
    assert code == 1 and "SIGNOFF_VDD" in err


def test_record_that_ends_early_fails(tmp_path, monkeypatch, capsys):
    path = Record().write(tmp_path / decision.RECORD)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    code, _, err = run_main(monkeypatch, capsys, tmp_path)
    assert code == 1


def test_high_phase_holds_the_limit_with_margin():
    assert decision.high_ns(TIMING) == pytest.approx(6.5)
    assert SCHEDULE.fall_ns(0) - SCHEDULE.rise_ns(0) >= 1.3 * 5.0 - 1e-9


def test_high_phase_follows_a_slow_prediction_past_the_limit():
    slow = clock.Timing({mode: 6.0 for mode in MODES}, TIMING.reset_ns, TIMING.delay_corner,
                        TIMING.reset_corner, 1.0, 5.0)
    assert decision.high_ns(slow) == pytest.approx(7.8)
