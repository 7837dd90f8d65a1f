from pathlib import Path

import numpy as np
import pytest

from gougeline.benches import devicenoise
from gougeline.engine import calibration, stagenoise

LEVEL = 0.6


def impulses():
    marks = (1.0e-9, 1.25e-9, 1.4e-9, 1.83e-9)
    return devicenoise.stage_impulses(stagenoise.NETS, marks, spacing=stagenoise.SPACING)


def test_every_impulse_goes_to_the_session_of_its_net_and_the_baselines_to_the_first():
    found = impulses()
    grouped = stagenoise.sessions(found, stagenoise.NETS)
    assert list(grouped) == ["a", "n1", "n2", "out"]
    baselines = [item for item, _ in grouped["a"] if item.net is None]
    assert sorted(item.observed for item in baselines) == ["t1", "t2"]
    for key, runs in grouped.items():
        assert all(item.net in (key, None) for item, _ in runs)
        for item, alters in runs:
            charge = devicenoise.CHARGE_C if item.net else 0.0
            assert alters == [f"tq={item.time_s:.9e}", f"q={charge:g}"]
    assert sum(len(runs) for runs in grouped.values()) == len(found)


def outcome(crossings, names=("v(t1)", "v(t2)")):
    plots = []
    for moment in crossings:
        time = np.array([0.0, moment - 1e-12, moment + 1e-12, 3e-9])
        wave = np.array([0.0, LEVEL - 0.01, LEVEL + 0.01, 1.2])
        plots.append({"time": time, **{name: wave for name in names}})
    return calibration.Outcome(plots, 1.0, True, Path("deck.raw"))


def test_each_plot_gives_the_crossing_of_its_run_in_order():
    runs = stagenoise.sessions(impulses(), stagenoise.NETS)["n1"]
    moments = [1.5e-9 + index * 1e-12 for index in range(len(runs))]
    found = stagenoise.session_crossings(outcome(moments), runs, LEVEL, 0.0)
    assert [found[item.index] for item, _ in runs] == pytest.approx(moments, abs=1e-16)


def test_a_session_with_a_plot_missing_or_a_run_that_never_rose_fails():
    runs = stagenoise.sessions(impulses(), stagenoise.NETS)["n1"]
    with pytest.raises(calibration.RawFileError, match="plots for"):
        stagenoise.session_crossings(outcome([1.5e-9] * (len(runs) - 1)), runs, LEVEL, 0.0)
    flat = outcome([1.5e-9] * len(runs))
    flat.plots[2]["v(t1)"] = np.zeros(4)
    with pytest.raises(calibration.ExtractionError, match="never rose"):
        stagenoise.session_crossings(flat, runs, LEVEL, 0.0)
