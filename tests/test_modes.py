import json
import math

import pytest

from conftest import ROOT, timing_design
from gougeline.benches import clock, function, modes

VDD = 1.2
EDGE_NS = function.EDGE_NS
PREDICTED = {mode: (1e-9 * (1 + mode), 1e-12 * (0.5 + 0.4 * mode)) for mode in range(1, 8)}
# a receiver pulse of 3 ns gives every high phase room for a decision 30 % past its
# prediction, and the lines reset within 1.3 ns
PULSE_NS = 3.0
RESET_NS = 1.0
SCHEDULE = clock.schedule(modes.PLAN, clock.Timing(
    {mode: delay * 1e9 for mode, (delay, _) in PREDICTED.items()}, {mode: RESET_NS for mode in PREDICTED},
    {mode: "tt" for mode in PREDICTED}, {mode: "tt" for mode in PREDICTED}, PULSE_NS, 5.0))


class Record:
    """Ideal waveforms of the modes bench: each cycle's correct output at a set delay, and
    a supply current pulse that carries a set charge within the cycle."""

    def __init__(self, delays_ns, energies_pj, schedule=None):
        self.schedule = schedule or SCHEDULE
        self.corners = {name: [(0.0, 0.0)] for name in modes.NAMES}
        self.current = []   # (start ns, stop ns, amps)
        for index, cycle in enumerate(modes.PLAN):
            rise, fall = self.schedule.rise_ns(index), self.schedule.fall_ns(index)
            self.pulse("clk", rise, fall)
            delay = delays_ns[index]
            for side in ("p", "n"):
                self.pulse(f"line{side}", rise + (delay or 5.0) - 0.3 + (0 if side == cycle.winner else 0.01),
                           fall + 1.0)
            if delay is not None:
                self.pulse(f"out{cycle.winner}", rise + delay, fall)
            # the charge flows over 2 ns inside the cycle
            amps = energies_pj[index] * 1e-12 / VDD / 2e-9
            self.current.append((rise + 1.0, rise + 3.0, amps))

    def pulse(self, name, up_ns, down_ns):
        self.corners[name] += [(up_ns, 0.0), (up_ns + EDGE_NS, VDD), (down_ns, VDD), (down_ns + EDGE_NS, 0.0)]
        self.corners[name].sort()

    def level(self, name, at):
        corners = self.corners[name]
        for (before_ns, before), (after_ns, after) in zip(corners, corners[1:]):
            if before_ns <= at <= after_ns and after_ns > before_ns:
                return before + (after - before) * (at - before_ns) / (after_ns - before_ns)
        return corners[-1][1] if at >= corners[-1][0] else corners[0][1]

    def supply(self, at):
        return -sum(amps for start, stop, amps in self.current if start <= at < stop)

    def write(self, path):
        stop = self.schedule.stop_ns
        edges = {round(at, 9) for points in self.corners.values() for at, _ in points if at <= stop}
        edges |= {round(at + shift, 9) for start, end, _ in self.current for at in (start, end)
                  for shift in (-1e-6, 0.0)}
        times = sorted({round(index * 0.1, 6) for index in range(int(stop / 0.1) + 1)} | edges | {round(stop, 6)})
        header = ["time"] + [function.PROBES.get(name, name) for name in modes.NAMES]
        lines = [" ".join(header)]
        for at in times:
            values = [self.level(name, at) for name in modes.NAMES[:-1]] + [self.supply(at)]
            lines.append(" ".join([f"{at * 1e-9:.12e}"] + [f"{value:.8e}" for value in values]))
        path.write_text("\n".join(lines) + "\n")
        return path


def plain(delay_scale=1.0, energy_scale=1.0):
    """Both cycles of every mode at its prediction times a scale."""
    delays = [PREDICTED[cycle.mode][0] * 1e9 * delay_scale for cycle in modes.PLAN]
    energies = [PREDICTED[cycle.mode][1] * 1e12 * energy_scale for cycle in modes.PLAN]
    return delays, energies


def design_file(tmp_path, predicted=PREDICTED, corner="tt"):
    return timing_design(tmp_path / "design.json", {mode: delay * 1e9 for mode, (delay, _) in predicted.items()},
                         {mode: RESET_NS for mode in predicted}, (corner,), PULSE_NS,
                         energies_pj={mode: energy * 1e12 for mode, (_, energy) in predicted.items()})


def run_main(monkeypatch, capsys, folder, design, corner="tt"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("GOUGELINE_DESIGN", str(design))
    code = modes.main([])
    out, err = capsys.readouterr()
    return code, out, err


def printed(out, name):
    return [float(line.split("=")[1]) for line in out.splitlines() if line.startswith(f"{name} = ")]


def test_delay_and_energy_of_each_mode(tmp_path, monkeypatch, capsys):
    Record(*plain()).write(tmp_path / modes.RECORD)
    code, out, _ = run_main(monkeypatch, capsys, tmp_path, design_file(tmp_path))
    assert code == 0
    assert printed(out, "delay_ns") == pytest.approx([PREDICTED[mode][0] * 1e9 for mode in range(1, 8)], rel=1e-3)
    assert printed(out, "energy_pj") == pytest.approx([PREDICTED[mode][1] * 1e12 for mode in range(1, 8)], rel=1e-3)
    assert printed(out, "energy_m7_pj") == pytest.approx([PREDICTED[7][1] * 1e12], rel=1e-3)
    assert printed(out, "delay_error_pct") == pytest.approx([0.0] * 7, abs=0.1)


@pytest.mark.parametrize("scale, expected", [(1.301, 30.1), (0.699, -30.1), (1.299, 29.9), (0.701, -29.9)])
def test_errors_just_past_and_just_inside_thirty_percent(tmp_path, monkeypatch, capsys, scale, expected):
    Record(*plain(delay_scale=scale, energy_scale=scale)).write(tmp_path / modes.RECORD)
    _, out, _ = run_main(monkeypatch, capsys, tmp_path, design_file(tmp_path))
    for name in ("delay_error_pct", "energy_error_pct"):
        errors = printed(out, name)
        assert len(errors) == 7
        assert errors == pytest.approx([expected] * 7, abs=0.02)
        assert all(abs(error) > 30 for error in errors) == (abs(expected) > 30)


@pytest.mark.parametrize("mode", [1, 4, 7])
def test_a_mode_without_a_decision_prints_nan_in_its_own_place(tmp_path, monkeypatch, capsys, mode):
    delays, energies = plain()
    delays[2 * (mode - 1) + 1] = None
    Record(delays, energies).write(tmp_path / modes.RECORD)
    code, out, _ = run_main(monkeypatch, capsys, tmp_path, design_file(tmp_path))
    assert code == 0
    errors = printed(out, "delay_error_pct")
    assert [math.isnan(error) for error in errors] == [other == mode for other in range(1, 8)]
    assert math.isnan(printed(out, "energy_error_pct")[mode - 1])
    assert f"mode {mode}, -10 mV: outn did not rise" in out


@pytest.mark.parametrize("order", [(3, 5), (5, 3)])
def test_unequal_errors_are_each_printed_for_their_own_mode(tmp_path, monkeypatch, capsys, order):
    delays, energies = plain()
    for mode, scale in zip(order, (1.2, 0.9)):
        for offset in (0, 1):
            delays[2 * (mode - 1) + offset] *= scale
    Record(delays, energies).write(tmp_path / modes.RECORD)
    _, out, _ = run_main(monkeypatch, capsys, tmp_path, design_file(tmp_path))
    errors = printed(out, "delay_error_pct")
    assert errors[order[0] - 1] == pytest.approx(20.0, abs=0.05)
    assert errors[order[1] - 1] == pytest.approx(-10.0, abs=0.05)


def test_missing_prediction_fails(tmp_path, monkeypatch, capsys):
    Record(*plain()).write(tmp_path / modes.RECORD)
    predicted = dict(PREDICTED)
    del predicted[4]
    code, _, err = run_main(monkeypatch, capsys, tmp_path, design_file(tmp_path, predicted))
    assert code == 1 and "mode 4" in err


def test_corner_the_design_lacks_fails(tmp_path, monkeypatch, capsys):
    Record(*plain()).write(tmp_path / modes.RECORD)
    code, _, err = run_main(monkeypatch, capsys, tmp_path, design_file(tmp_path), corner="ss_cold")
    assert code == 1 and "corner 'ss_cold'" in err


def test_missing_log_fails(tmp_path, monkeypatch, capsys):
    code, _, err = run_main(monkeypatch, capsys, tmp_path, design_file(tmp_path))
    assert code == 1 and "no such file" in err


def test_garbled_log_fails(tmp_path, monkeypatch, capsys):
    path = Record(*plain()).write(tmp_path / modes.RECORD)
    lines = path.read_text().splitlines()
    lines[100] = lines[100] + " 1.0"
    path.write_text("\n".join(lines) + "\n")
    code, _, err = run_main(monkeypatch, capsys, tmp_path, design_file(tmp_path))
    assert code == 1 and "values under" in err


def test_garbled_design_fails(tmp_path, monkeypatch, capsys):
    Record(*plain()).write(tmp_path / modes.RECORD)
    design = tmp_path / "design.json"
    design.write_text('{"predictions": ')
    code, _, err = run_main(monkeypatch, capsys, tmp_path, design)
    assert code == 1 and "unreadable" in err


def test_energy_window_closes_at_the_next_change(tmp_path):
    # charge drawn after the next change of set belongs to the decoder, not to the cycle
    delays, energies = plain()
    record = Record(delays, energies)
    record.current.append((SCHEDULE.change_ns(1) + 0.05, SCHEDULE.change_ns(1) + 0.5, 1e-3))
    path = record.write(tmp_path / modes.RECORD)
    found = modes.cycles(function.read(path, modes.NAMES), VDD, SCHEDULE)
    assert found[0][2] == pytest.approx(energies[0] * 1e-12, rel=1e-3)
    record.current[-1] = (SCHEDULE.change_ns(1) - 0.5, SCHEDULE.change_ns(1) - 0.05, 1e-3)
    found = modes.cycles(function.read(record.write(tmp_path / modes.RECORD), modes.NAMES), VDD, SCHEDULE)
    assert found[0][2] > energies[0] * 1e-12 * 1.5


def test_mode_7_delay_at_tt_against_the_measured_stage_multiplexer_and_detector():
    # the function bench on the extracted comparator at tt (signoff sim of the working tree after
    # commit 0a83d90, function at tt), cycle 13, mode 7 at +10 mV: tapp1 at 0.881 ns and tapp7 at
    # 6.051 ns after clk, so 0.862 ns a stage, linep 0.453 ns after tapp7 and outp 0.295 ns after linep
    hand = 7 * 0.8615 + 0.4533 + 0.2954
    corners = json.loads((ROOT / "design/comparator.json").read_text())["predictions"]["corners"]
    assert corners["tt"]["modes"]["7"]["delay_ns"] == pytest.approx(hand, rel=0.10)
