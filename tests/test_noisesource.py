import math
import struct

import numpy as np
import pytest

from conftest import ROOT
from gougeline import spice
from gougeline.checks import noisesource as check
from gougeline.engine import noisesource

LIMITS = ROOT / "signoff/comparator.limits.toml"

# the design file's source at tt
AMPLITUDE = 519.4e-6
INTERVAL = 45.6e-12
LEVEL = 2 * AMPLITUDE ** 2 * INTERVAL


def shape_spectrum(scales=None, level=LEVEL):
    """Welch-like bins at multiples of 1/(64 NT) on the sinc⁴ shape, bin k scaled by scales[k]."""
    frequency = np.arange(33) / (64 * INTERVAL)
    density = np.array([noisesource.density(AMPLITUDE, INTERVAL, f) for f in frequency]) * level / LEVEL
    for index, scale in (scales or {}).items():
        density[index] *= scale
    return frequency, density


def write_raw(path, time, values, names=("time", "v(a)")):
    header = "\n".join(["Title: test record", "Date: today", "Command: ngspice-45",
                        "Plotname: Transient Analysis", "Flags: real", "No. Variables: 2",
                        f"No. Points: {len(time)}", "Variables:",
                        f"\t0\t{names[0]}\ttime", f"\t1\t{names[1]}\tvoltage", "Binary:", ""])
    points = np.column_stack([time, values]).astype("<f8")
    path.write_bytes(header.encode("ascii") + points.tobytes())
    return path


def piecewise_record(seed=1, intervals=check.INTERVALS):
    knots = np.random.default_rng(seed).standard_normal(intervals + 1) * AMPLITUDE
    time = np.arange(check.STEPS_PER_INTERVAL * intervals + 1) * INTERVAL / check.STEPS_PER_INTERVAL
    return time, np.interp(time, np.arange(intervals + 1) * INTERVAL, knots)


# sizing of the source

def test_size_of_the_tt_source_by_hand():
    amplitude, interval = noisesource.size((4.96e-9) ** 2, 0.456e-9)
    assert amplitude == pytest.approx(519.4e-6, rel=1e-4)
    assert interval == pytest.approx(45.6e-12, rel=1e-12)
    assert 2 * amplitude ** 2 * interval == pytest.approx(24.6016e-18, rel=1e-12)


@pytest.mark.parametrize("density, window", [(0.0, 0.456e-9), (-1e-17, 0.456e-9), (math.nan, 0.456e-9),
                                             (2.46e-17, 0.0), (2.46e-17, math.inf)])
def test_size_of_a_source_from_no_density_or_window_fails(density, window):
    with pytest.raises(ValueError):
        noisesource.size(density, window)


@pytest.mark.parametrize("product, shape", [(0.0, 1.0), (0.5, (2 / math.pi) ** 4), (1.0, 0.0),
                                            (0.1, (math.sin(0.1 * math.pi) / (0.1 * math.pi)) ** 4)])
def test_density_of_the_interpolated_source_by_hand(product, shape):
    found = noisesource.density(AMPLITUDE, INTERVAL, product / INTERVAL)
    assert found == pytest.approx(LEVEL * shape, rel=1e-9, abs=1e-30)


def test_tolerances_come_from_four_significant_digits():
    assert check.DENSITY_TOLERANCE == pytest.approx(2.5e-3, rel=0.01)
    assert check.INTERVAL_TOLERANCE == pytest.approx(1.0e-3, rel=0.01)


def test_design_file_source_holds_its_constants_at_every_corner(sizing):
    for corner in spice.corners(LIMITS):
        result = check.sizing(check.source(sizing, corner.name))
        assert result.passed, result


@pytest.mark.parametrize("share, passed", [(1.01, False), (0.99, True)])
@pytest.mark.parametrize("sign", [1, -1])
def test_source_off_its_density_by_the_tolerance(share, passed, sign):
    density = LEVEL / (1 + sign * share * check.DENSITY_TOLERANCE)
    source = check.Source("tt", AMPLITUDE, INTERVAL, density, INTERVAL / noisesource.INTERVAL_SHARE)
    assert check.sizing(source).passed is passed


@pytest.mark.parametrize("share, passed", [(1.01, False), (0.99, True)])
@pytest.mark.parametrize("sign", [1, -1])
def test_source_off_its_window_by_the_tolerance(share, passed, sign):
    window = INTERVAL / noisesource.INTERVAL_SHARE / (1 + sign * share * check.INTERVAL_TOLERANCE)
    assert check.sizing(check.Source("tt", AMPLITUDE, INTERVAL, LEVEL, window)).passed is passed


@pytest.mark.parametrize("group, key", [("noise_source", "na_uv"), ("noise_source", "nt_ps"),
                                        ("constants", "s_v_nv_per_rthz"), ("constants", "t_w_ns")])
def test_missing_design_key_fails_naming_it(sizing, group, key):
    del sizing["predictions"]["corners"]["tt"][group][key]
    with pytest.raises(check.NoiseSourceError, match=f"no predictions.corners.tt.{group}.{key}"):
        check.source(sizing, "tt")


@pytest.mark.parametrize("value", [0, -519.4, "519.4", None, math.nan])
def test_unusable_design_value_fails_naming_it(sizing, value):
    sizing["predictions"]["corners"]["ss_cold"]["noise_source"]["na_uv"] = value
    with pytest.raises(check.NoiseSourceError, match="ss_cold.noise_source.na_uv"):
        check.source(sizing, "ss_cold")


def test_missing_corner_fails_naming_it(sizing):
    del sizing["predictions"]["corners"]["ff_hot"]
    with pytest.raises(check.NoiseSourceError, match="no corner ff_hot"):
        check.source(sizing, "ff_hot")


# judging a spectrum

def test_exact_shape_passes():
    verdict = check.judge(*shape_spectrum(), AMPLITUDE, INTERVAL, LEVEL)
    assert verdict.bins == 6
    assert verdict.worst_error == pytest.approx(0, abs=1e-12)
    assert verdict.plateau_error == pytest.approx(0, abs=1e-12)
    assert verdict.passed


@pytest.mark.parametrize("scale, passed", [(1.1005, False), (1.0995, True), (0.8995, False), (0.9005, True)])
@pytest.mark.parametrize("index", [1, 6])
def test_bin_off_the_shape_by_ten_percent(scale, passed, index):
    verdict = check.judge(*shape_spectrum({index: scale}), AMPLITUDE, INTERVAL, LEVEL)
    assert verdict.worst_frequency == pytest.approx(index / (64 * INTERVAL))
    assert verdict.shape_passed is passed
    assert verdict.plateau_passed


def test_bin_beyond_the_band_is_not_judged():
    verdict = check.judge(*shape_spectrum({0: 2.0, 7: 2.0}), AMPLITUDE, INTERVAL, LEVEL)
    assert verdict.passed


@pytest.mark.parametrize("scale, passed", [(1.0505, False), (1.0495, True), (0.9495, False), (0.9505, True)])
def test_plateau_off_the_noise_figure_by_five_percent(scale, passed):
    verdict = check.judge(*shape_spectrum(level=LEVEL * scale), AMPLITUDE, INTERVAL, LEVEL)
    assert verdict.plateau_error == pytest.approx(scale - 1)
    assert verdict.plateau_passed is passed
    assert verdict.shape_passed


@pytest.mark.parametrize("first, second, worst", [(1.04, 0.93, 4), (0.93, 1.04, 2), (0.96, 1.07, 4),
                                                  (1.07, 0.96, 2)])
def test_worst_of_two_bins_off(first, second, worst):
    verdict = check.judge(*shape_spectrum({2: first, 4: second}), AMPLITUDE, INTERVAL, LEVEL)
    assert verdict.worst_frequency == pytest.approx(worst / (64 * INTERVAL))
    assert verdict.worst_error == pytest.approx(max(first - 1, second - 1, key=abs))


def test_spectrum_with_nan_fails():
    frequency, density = shape_spectrum({3: math.nan})
    with pytest.raises(check.NoiseSourceError, match="NaN"):
        check.judge(frequency, density, AMPLITUDE, INTERVAL, LEVEL)


def test_synthetic_source_passes():
    time, values = piecewise_record()
    found = check.spectrum(time, values, INTERVAL)
    verdict = check.judge(found.frequency, found.density, AMPLITUDE, INTERVAL, LEVEL)
    assert (verdict.bins, found.segments) == (6, 4686)
    assert verdict.passed


def test_record_is_long_enough_for_a_negligible_false_failure():
    bins = int(check.band(np.arange(1, 64) / (64 * INTERVAL), INTERVAL).sum())
    segments = (check.SAMPLES_PER_INTERVAL * check.INTERVALS + 1 - check.SEGMENT // 2) // (check.SEGMENT // 2)
    bin_error, plateau_error = check.standard_errors(bins, segments)
    assert check.SHAPE_LIMIT > 6 * bin_error
    assert check.PLATEAU_LIMIT > 5.5 * plateau_error


# records

def test_record_reads_back(tmp_path):
    time, values = piecewise_record()
    read_time, read_values = check.read_record(write_raw(tmp_path / "source.raw", time, values), INTERVAL)
    assert np.array_equal(read_time, time) and np.array_equal(read_values, values)


def test_missing_record_fails(tmp_path):
    with pytest.raises(check.NoiseSourceError, match="no raw file"):
        check.read_record(tmp_path / "source.raw", INTERVAL)


@pytest.mark.parametrize("garble", ["junk", "short_by_one", "half", "empty"])
def test_garbled_record_fails(tmp_path, garble):
    raw = write_raw(tmp_path / "source.raw", *piecewise_record(intervals=1000))
    data = raw.read_bytes()
    raw.write_bytes({"junk": bytes(range(256)) * 64, "short_by_one": data[:-1],
                     "half": data[:len(data) // 2], "empty": b""}[garble])
    with pytest.raises(check.NoiseSourceError):
        check.read_record(raw, INTERVAL)


def test_record_with_nan_fails(tmp_path):
    time, values = piecewise_record(intervals=1000)
    raw = write_raw(tmp_path / "source.raw", time, values)
    data = bytearray(raw.read_bytes())
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    data[start + 24:start + 32] = struct.pack("<d", math.nan)
    raw.write_bytes(bytes(data))
    with pytest.raises(check.NoiseSourceError, match="NaN"):
        check.read_record(raw, INTERVAL)


def test_record_without_the_probe_fails(tmp_path):
    raw = write_raw(tmp_path / "source.raw", *piecewise_record(), names=("time", "v(b)"))
    with pytest.raises(check.NoiseSourceError, match=r"no vector v\(a\)"):
        check.read_record(raw, INTERVAL)


def test_record_that_ends_early_fails(tmp_path):
    time, values = piecewise_record()
    raw = write_raw(tmp_path / "source.raw", time[:-8], values[:-8])
    with pytest.raises(check.NoiseSourceError, match="short of"):
        check.read_record(raw, INTERVAL)


def test_record_with_a_long_step_fails(tmp_path):
    time, values = piecewise_record()
    raw = write_raw(tmp_path / "source.raw", np.delete(time, 1000), np.delete(values, 1000))
    with pytest.raises(check.NoiseSourceError, match="longer than"):
        check.read_record(raw, INTERVAL)


# command line

def test_missing_design_file_fails(tmp_path, capsys):
    assert check.main(["--design", str(tmp_path / "none.json"), "--out", str(tmp_path / "out")]) == 1
    assert "no such design file" in capsys.readouterr().err


def test_design_file_without_a_key_fails_before_simulating(design_file, tmp_path, capsys):
    path = design_file(lambda data: data["predictions"]["corners"]["ff_hot"]["constants"].pop("t_w_ns"))
    assert check.main(["--design", str(path), "--out", str(tmp_path / "out")]) == 1
    assert "ff_hot.constants.t_w_ns" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_unknown_corner_fails(tmp_path, capsys):
    assert check.main(["--corner", "tt_hot", "--out", str(tmp_path)]) == 1
    assert "no corner tt_hot" in capsys.readouterr().err


def test_missing_ngspice_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert check.main(["--out", str(tmp_path / "out")]) == 1
    assert "ngspice is not on PATH" in capsys.readouterr().err


def test_ngspice_error_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(check, "deck", lambda amplitude, interval: (
        "* write of a vector that does not exist\nv1 a 0 dc 0 trnoise(1m 10p 0 0)\nr1 a 0 1k\n"
        ".control\ntran 1p 100p\nwrite source.raw v(nothing)\nquit\n.endc\n.end\n"))
    assert check.main(["--out", str(tmp_path)]) == 1
    assert "source.sp: Error" in capsys.readouterr().err


def test_simulated_tt_source_matches_its_shape_and_noise_figure(tmp_path, capsys):
    code = check.main(["--corner", "tt", "--out", str(tmp_path)])
    out, err = capsys.readouterr()
    with capsys.disabled():
        print("\n" + out + err)
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert code == 0, err
    assert (figures["bins"], figures["segments"]) == ("6", "4686")
    assert abs(float(figures["worst_bin_error_pct"])) <= 10
    assert abs(float(figures["plateau_error_pct"])) <= 5
