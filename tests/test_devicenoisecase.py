import json
import math
from pathlib import Path

import pytest

from gougeline.checks import devicenoisecase

CASE = Path("tests/cases/devicenoise/port_source.json")

LONG = """# Noise bench, long form

Run: `make noise-long`, simulated at commit 615ca55 (the run started from HEAD 5dde811), 100 mode-7 cycles.

| corner | mode | noise (uV) | SE (%) | predicted (uV) | law error (%) | spread at tap (uV) | short-form SE (%) |
|---|---|---|---|---|---|---|---|
| tt | 7 | 85.0 | 1.9 | 81.5 | +4.3 | 83.9 | 5.2 |
| ff_hot | 1 | 287.7 | 3.3 | 295.7 | -2.7 | 273.3 | 8.5 |
| ff_hot | 7 | 114.4 | 1.9 | 111.8 | +2.3 | 106.9 | 5.2 |
"""


def test_the_impulse_method_gives_the_port_source_that_trnoise_simulates():
    # the two methods simulate the same source on the same extraction; trnoise reads low by its
    # linear interpolation, and three of its standard errors bound the difference
    case = json.loads(CASE.read_text())
    expected = case["trnoise_long_form_uv"] / (1 + case["trnoise_interpolation_bias_pct"] / 100)
    allowed = 3 * case["trnoise_long_form_se_pct"] / 100
    assert abs(case["impulse_port_source_uv"] / expected - 1) <= allowed
    assert case["corner"] == "ff_hot" and case["mode"] == 7
    assert case["generator"].startswith("make device-noise-case")


def test_every_device_is_more_than_the_starving_devices_alone():
    case = json.loads(CASE.read_text())
    assert case["impulse_every_device_uv"] > case["impulse_thermal_uv"] > case["impulse_starving_uv"] > 0


def test_the_long_form_row_and_its_commit_are_read():
    assert devicenoisecase.long_form(LONG, "ff_hot") == (114.4, 1.9, "615ca55")
    assert devicenoisecase.long_form(LONG, "ff_hot", mode=1) == (287.7, 3.3, "615ca55")
    assert devicenoisecase.long_form(LONG, "tt") == (85.0, 1.9, "615ca55")


@pytest.mark.parametrize("text, message", [
    (LONG.replace("| ff_hot | 7 |", "| ff_hot | 6 |"), "no row of ff_hot"),
    (LONG.replace("Run: ", "Ran: "), "no line naming the commit"),
    (LONG.replace("| 114.4 | 1.9 |", "| 114.4 | 0 |"), "not positive"),
    ("", "no line naming the commit"),
])
def test_a_long_form_without_its_row_or_commit_fails(text, message):
    with pytest.raises(devicenoisecase.CaseError, match=message):
        devicenoisecase.long_form(text, "ff_hot")


def test_printed_figures_take_the_first_value_and_refuse_garbled_ones():
    assert devicenoisecase.figures("noise_uv = 696.6\nnoise_uv = 497.4\nport_source_m7_uv = 114.9\n") == {
        "noise_uv": 696.6, "port_source_m7_uv": 114.9}
    assert math.isnan(devicenoisecase.figures("noise_m7_uv = nan\n")["noise_m7_uv"])
    with pytest.raises(devicenoisecase.CaseError, match="not a number"):
        devicenoisecase.figures("noise_m7_uv = 12x\n")
