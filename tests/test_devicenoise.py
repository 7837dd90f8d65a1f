import math
import re

import pytest

from conftest import CASES
from gougeline.benches import devicenoise, function, noise

VDD = 1.2
LEVEL = VDD / 2
NETLIST = CASES / "devicenoise" / "stage_and_mux.spice"
GAIN = [3e-9 * tap for tap in range(1, devicenoise.TAPS + 1)]   # s/V at taps 1 to 7

# name: (kind, role, part, drain, source)
EXPECTED = {
    "X10": ("pmos", "mpu", "stage", "a", None),
    "X11": ("nmos", "mnin", "stage", "a", "n1"),
    "X12": ("nmos", "men", "stage", "n1", "n2"),
    "X13": ("nmos", "mst", "stage", "n2", None),
    "X14": ("pmos", "mkp", "stage", "a", None),
    "X15": ("pmos", "mp2", "stage", "out", None),
    "X16": ("nmos", "mn2", "stage", "out", None),
    "X17": ("nmos", "mcl", "stage", None, None),
    "X18": ("nmos", "mcl", "stage", None, None),
    "X20": ("nmos", "tg1_n", "mux", "tap", "m"),
    "X21": ("pmos", "tg1_p", "mux", "tap", "m"),
    "X22": ("nmos", "tg_off_n", "mux", None, "m"),
    "X23": ("pmos", "tg_off_p", "mux", None, "m"),
    "X24": ("nmos", "hold", "mux", "m", None),
    "X25": ("nmos", "buffer_n1", "mux", "mb", None),
    "X26": ("pmos", "buffer_p1", "mux", "mb", None),
    "X27": ("nmos", "buffer_n2", "mux", "line", None),
    "X28": ("pmos", "buffer_p2", "mux", "line", None),
}

# key: (net, piece, observed, part)
NETS = {
    "a": ("xlinep_xs2_a", "xlinep_xs2_a__a_1_2t0", "tapp2", "stage"),
    "n1": ("xlinep_xs2_n1", "xlinep_xs2_n1", "tapp2", "stage"),
    "n2": ("xlinep_xs2_n2", "xlinep_xs2_n2", "tapp2", "stage"),
    "out": ("tapp2", "tapp2", "tapp3", "stage"),
    "tap": ("tapp1", "tapp1", "linep", "mux"),
    "m": ("xlinep_xmux_m", "xlinep_xmux_m", "linep", "mux"),
    "mb": ("xlinep_xmux_mb", "xlinep_xmux_mb", "linep", "mux"),
    "line": ("linep", "linep", "linep", "mux"),
}


def netlist(drop=()):
    return "".join(line for line in NETLIST.read_text().splitlines(keepends=True)
                   if line.split()[:1] not in ([name] for name in drop))


# devices and nets

def test_devices_of_the_stage_and_the_multiplexer_take_their_roles_and_terminals():
    found, nets = devicenoise.devices(netlist())
    assert {item.name: (item.kind, item.role, item.part, item.drain, item.source) for item in found} == EXPECTED
    assert {net.key: (net.net, net.node, net.observed, net.part) for net in nets} == NETS


def test_the_clamp_devices_give_no_terminal():
    found, nets = devicenoise.devices(netlist())
    assert all(item.drain is None and item.source is None for item in found if item.role == "mcl")
    without = devicenoise.devices(netlist(drop=("X17", "X18")))
    assert without[1] == nets


def test_a_piece_shared_by_more_terminals_wins_and_a_tie_goes_to_the_first_name():
    # net a has two terminals on its piece and one on its own name
    assert {net.key: net.node for net in devicenoise.devices(netlist())[1]}["a"] == "xlinep_xs2_a__a_1_2t0"
    # mp2 and mn2 put one drain each on tapp2 and tapp2__2, in either order
    swapped = netlist().replace("X15 tapp2 ", "X15 tapp2__2 ").replace("X16 tapp2__2 ", "X16 tapp2 ")
    assert "X15 tapp2__2 " in swapped and "X16 tapp2 " in swapped
    for text in (netlist(), swapped):
        assert {net.key: net.node for net in devicenoise.devices(text)[1]}["out"] == "tapp2"


def test_a_missing_role_fails():
    with pytest.raises(devicenoise.DeviceNoiseError, match="no mst in the extracted netlist"):
        devicenoise.devices(netlist(drop=("X13",)))
    assert issubclass(devicenoise.DeviceNoiseError, function.RecordError)


def test_a_netlist_without_transistors_fails():
    text = "\n".join(line for line in netlist().splitlines() if not line.startswith(("X", "+")))
    with pytest.raises(devicenoise.DeviceNoiseError, match="no transistor"):
        devicenoise.devices(text)


def test_a_garbled_transistor_line_fails():
    text = netlist().replace("X13 xlinep_xs2_n2 vinp vss vss sg13_lv_nmos", "X13 xlinep_xs2_n2 vinp vss")
    with pytest.raises(devicenoise.DeviceNoiseError, match="not an sg13_lv transistor"):
        devicenoise.devices(text)


# piecewise

def test_piecewise_is_linear_between_points_zero_outside_and_exact_at_them():
    curve = devicenoise.Piecewise([(1.0, 2.0), (3.0, -2.0), (4.0, 6.0)])
    assert curve(2.0) == pytest.approx(0.0)
    assert curve(3.5) == pytest.approx(2.0)
    assert [curve(moment) for moment in (1.0, 3.0, 4.0)] == [2.0, -2.0, 6.0]
    assert curve(0.999) == 0.0 and curve(4.001) == 0.0
    assert devicenoise.Piecewise([])(1.0) == 0.0


# contribution

CURRENT_A = 20e-6
WINDOW_S = 60e-12
SID = 4e-24
SFL = 1e-17
BAND_HZ = 1 / (2 * 0.45e-9)
DEVICE = devicenoise.Device("X13", "nmos", "mst", "stage", "n2", "n1")


def reference(device=DEVICE, values=None, leave_out=None):
    """Constant densities over a record that runs past the window on both sides."""
    values = {"sid": SID, "sidedge": 0.0, "sfl": SFL, "sfledge": 0.0, "gm": 1e-4, **(values or {})}
    time = [-20e-12, WINDOW_S + 20e-12]
    vectors = {devicenoise.opvar(device, name): [value, value] for name, value in values.items() if name != leave_out}
    return function.Record("reference7.txt", time, vectors)


def step_sensitivity():
    """A node discharged by a constant current crosses q/I later for a charge q put on it."""
    edge = WINDOW_S * 1e-4
    return {"n2": [(-edge, 0.0), (0.0, 1 / CURRENT_A), (WINDOW_S, 1 / CURRENT_A)],
            "n1": [(-edge, 0.0), (0.0, 0.0), (WINDOW_S, 0.0)]}


def test_contribution_of_a_constant_current_discharge_matches_the_hand_calculation():
    result = devicenoise.contribution(DEVICE, reference(), step_sensitivity(), BAND_HZ)
    assert result.thermal_s2 == pytest.approx(SID / 2 * WINDOW_S / CURRENT_A ** 2, rel=0.01)
    assert result.flicker_s2 == pytest.approx(math.log(BAND_HZ / 1.0) * SFL * (WINDOW_S / CURRENT_A) ** 2, rel=0.01)
    assert result.port_s2 == 0.0


def test_a_negative_density_fails():
    with pytest.raises(devicenoise.DeviceNoiseError, match="negative"):
        devicenoise.contribution(DEVICE, reference(values={"sid": -SID}), step_sensitivity(), BAND_HZ)


def test_a_missing_operating_variable_fails():
    with pytest.raises(devicenoise.DeviceNoiseError, match=re.escape(devicenoise.opvar(DEVICE, "sfledge"))):
        devicenoise.contribution(DEVICE, reference(leave_out="sfledge"), step_sensitivity(), BAND_HZ)


def test_a_device_with_no_net_on_drain_or_source_contributes_nothing():
    clamp = devicenoise.Device("X17", "nmos", "mcl", "stage", None, None)
    result = devicenoise.contribution(clamp, reference(clamp), step_sensitivity(), BAND_HZ)
    assert (result.thermal_s2, result.flicker_s2, result.port_s2) == (0.0, 0.0, 0.0)


# records

RAMP_S = 20e-12


def ramps(rises, stop):
    """Vectors that rise from 0 to VDD over RAMP_S, centred on their times, on a grid holding
    every corner, so that interpolation between its points is exact."""
    grid = sorted({0.0, stop} | {at + side * RAMP_S / 2 for at in rises.values() for side in (-1, 1)})
    return grid, {name: [min(VDD, max(0.0, (moment - at + RAMP_S / 2) / RAMP_S * VDD)) for moment in grid]
                  for name, at in rises.items()}


def write_record(path, time, vectors):
    header = " ".join(["time", *(devicenoise.probe(name) for name in vectors)])
    rows = [" ".join(repr(value) for value in (moment, *(column[index] for column in vectors.values())))
            for index, moment in enumerate(time)]
    path.write_text("\n".join([header, *rows]) + "\n")


BASELINE_S = 1.0e-9


def impulse_records(folder, shifts, observed="tapp2"):
    """A baseline and one impulse on net a per shift, each record crossing BASELINE_S plus its shift."""
    impulses = [devicenoise.Impulse(1, None, 0.4e-9, observed)]
    impulses += [devicenoise.Impulse(index + 2, "a", 0.5e-9 + index * 0.1e-9, observed) for index in range(len(shifts))]
    for item, shift in zip(impulses, [0.0, *shifts]):
        write_record(folder / item.record, *ramps({observed: BASELINE_S + shift}, 2e-9))
    return impulses


def test_sensitivity_is_the_shift_per_coulomb(tmp_path):
    shifts = [0.05e-12, -1.2e-12, -0.3e-12]
    found = devicenoise.sensitivities(tmp_path, impulse_records(tmp_path, shifts), LEVEL)
    assert list(found) == ["a"]
    assert [moment for moment, _ in found["a"]] == pytest.approx([0.5e-9, 0.6e-9, 0.7e-9])
    assert [value for _, value in found["a"]] == pytest.approx([shift / devicenoise.CHARGE_C for shift in shifts],
                                                               rel=1e-6)


def test_a_first_impulse_just_under_its_share_of_the_peak_passes_and_just_over_fails(tmp_path):
    peak = -1.2e-12
    under = abs(peak) * devicenoise.EDGE_SHARE * (1 - 1e-3)
    devicenoise.sensitivities(tmp_path, impulse_records(tmp_path, [under, peak]), LEVEL)
    over = abs(peak) * devicenoise.EDGE_SHARE * (1 + 1e-3)
    with pytest.raises(devicenoise.DeviceNoiseError, match="start too late"):
        devicenoise.sensitivities(tmp_path, impulse_records(tmp_path, [-over, -over, peak]), LEVEL)


def test_a_first_impulse_over_its_share_that_grows_to_the_second_passes(tmp_path):
    over = 1.2e-12 * devicenoise.EDGE_SHARE * 2
    devicenoise.sensitivities(tmp_path, impulse_records(tmp_path, [-over, -2 * over, -1.2e-12]), LEVEL)


def test_the_tail_before_the_first_impulse_decays_as_fitted():
    # h doubles from the first impulse to the second, so tau = gap / ln 2, and the tail adds
    # (S/2) h0^2 tau/2 of thermal variance under the first impulse's density
    gap = 10e-12
    head = 0.5 / CURRENT_A
    found = {"n2": [(0.0, head), (gap, 2 * head), (WINDOW_S, 2 * head)],
             "n1": [(0.0, 0.0), (gap, 0.0), (WINDOW_S, 0.0)]}
    result = devicenoise.contribution(DEVICE, reference(), found, BAND_HZ, step=0.01e-12)
    tau = gap / math.log(2)
    window = (head ** 2 + head * 2 * head + (2 * head) ** 2) / 3 * gap + (2 * head) ** 2 * (WINDOW_S - gap)
    assert result.thermal_s2 == pytest.approx(SID / 2 * (window + head ** 2 * tau / 2), rel=1e-3)


def test_an_observed_net_that_never_rises_fails(tmp_path):
    impulses = impulse_records(tmp_path, [0.0, -1e-12])
    write_record(tmp_path / impulses[2].record, [0.0, 2e-9], {"tapp2": [0.0, 0.3]})
    with pytest.raises(devicenoise.DeviceNoiseError, match="tapp2 never rose"):
        devicenoise.sensitivities(tmp_path, impulses, LEVEL)


def test_a_missing_or_garbled_impulse_record_fails(tmp_path):
    impulses = impulse_records(tmp_path, [0.0, -1e-12])
    (tmp_path / impulses[1].record).unlink()
    with pytest.raises(function.RecordError, match="no such file"):
        devicenoise.sensitivities(tmp_path, impulses, LEVEL)
    (tmp_path / impulses[1].record).write_text("time v(xdut.tapp2)\n0 0\n1e-9 x\n2e-9 1.2\n")
    with pytest.raises(function.RecordError, match="not a number"):
        devicenoise.sensitivities(tmp_path, impulses, LEVEL)


# gains

def gain_record(path, sign, gain=GAIN, leave_out=()):
    clk_s = noise.CLK_START_NS * 1e-9
    rises = {"clk": clk_s}
    for tap in range(1, devicenoise.TAPS + 1):
        rises[f"tapp{tap}"] = clk_s + 0.8e-9 * tap
        rises[f"tapn{tap}"] = rises[f"tapp{tap}"] + sign * gain[tap - 1] * devicenoise.GAIN_MV * 1e-3
    time, vectors = ramps(rises, clk_s + 8e-9)
    write_record(path, time, {name: values for name, values in vectors.items() if name not in leave_out})


def test_gains_are_the_lag_of_tap_n_per_volt_at_every_tap(tmp_path):
    gain_record(tmp_path / "gain_high.txt", 1)
    gain_record(tmp_path / "gain_low.txt", -1)
    assert devicenoise.gains(tmp_path, LEVEL) == pytest.approx(GAIN, rel=1e-6)

    # swapped records turn every gain over
    gain_record(tmp_path / "gain_high.txt", -1)
    gain_record(tmp_path / "gain_low.txt", 1)
    assert devicenoise.gains(tmp_path, LEVEL) == pytest.approx([-gain for gain in GAIN], rel=1e-6)


def test_a_gain_record_without_a_tap_fails(tmp_path):
    gain_record(tmp_path / "gain_high.txt", 1, leave_out=("tapn7",))
    gain_record(tmp_path / "gain_low.txt", -1)
    with pytest.raises(function.RecordError, match="lacks v\\(xdut.tapn7\\)"):
        devicenoise.gains(tmp_path, LEVEL)


# the whole bench

def bench_result(stage_s2, mux_s2, gains=GAIN):
    stage = [devicenoise.Device("X13", "nmos", "mst", "stage", "n2", None),
             devicenoise.Device("X15", "pmos", "mp2", "stage", "out", None)]
    mux = [devicenoise.Device("X25", "nmos", "buffer_n1", "mux", "mb", None)]
    contributions = [devicenoise.Contribution(stage[0], 0.7 * stage_s2, 0.1 * stage_s2, 0.05 * stage_s2),
                     devicenoise.Contribution(stage[1], 0.2 * stage_s2, 0.0, 0.0),
                     devicenoise.Contribution(mux[0], 0.6 * mux_s2, 0.4 * mux_s2, 0.0)]
    return devicenoise.Result(tuple(contributions), list(gains), 0.45e-9, 0.3e-9, 1 / (2 * 0.45e-9))


STAGE_S2 = (160e-15) ** 2
MUX_S2 = (60e-15) ** 2


def test_noise_of_mode_n_counts_2n_stages_and_two_multiplexers():
    found = bench_result(STAGE_S2, MUX_S2)
    for mode in range(1, devicenoise.TAPS + 1):
        expected = math.sqrt(2 * mode * STAGE_S2 + 2 * MUX_S2) / GAIN[mode - 1]
        assert found.noise_v(mode) == pytest.approx(expected, rel=1e-12)


def test_a_gain_that_is_not_positive_gives_nan_for_its_mode_alone():
    gains = list(GAIN)
    gains[3] = 0.0
    found = bench_result(STAGE_S2, MUX_S2, gains)
    assert math.isnan(found.noise_v(4))
    assert all(math.isfinite(found.noise_v(mode)) for mode in range(1, devicenoise.TAPS + 1) if mode != 4)


def test_unequal_stage_and_multiplexer_variances_in_both_orders():
    first, second = bench_result(STAGE_S2, MUX_S2), bench_result(MUX_S2, STAGE_S2)
    # mode 1 counts two of each, mode 7 fourteen stages against two multiplexers
    assert first.noise_v(1) == pytest.approx(second.noise_v(1), rel=1e-12)
    assert first.noise_v(7) > second.noise_v(7)
    assert first.noise_v(7) ** 2 - second.noise_v(7) ** 2 == pytest.approx(
        12 * (STAGE_S2 - MUX_S2) / GAIN[6] ** 2, rel=1e-9)


def corner(predicted):
    return noise.Corner("tt", 519.4e-6, 45.6e-12, 0.456e-9, predicted, {1: 2e-9, 7: 8e-9})


def printed(lines, name):
    return [float(line.split("=")[1]) for line in lines if line.split("=")[0].strip() == name]


def test_errors_against_larger_and_smaller_predictions_in_both_orders():
    found = bench_result(STAGE_S2, MUX_S2)
    figures = {mode: found.noise_v(mode) for mode in range(1, devicenoise.TAPS + 1)}
    for larger in (1, 0):
        predicted = {mode: value * (1.25 if mode % 2 == larger else 0.8) for mode, value in figures.items()}
        errors = printed(devicenoise.lines(found, corner(predicted)), "noise_error_pct")
        assert errors == pytest.approx([(figures[mode] / predicted[mode] - 1) * 100 for mode in figures], rel=1e-3)
        assert errors[0] < 0 if larger else errors[0] > 0


def test_every_figure_line_is_a_name_and_a_number_or_nan():
    gains = list(GAIN)
    gains[2] = -GAIN[2]
    found = bench_result(STAGE_S2, MUX_S2, gains)
    lines = devicenoise.lines(found, corner({mode: 100e-6 for mode in range(1, devicenoise.TAPS + 1)}))
    figures = [line for line in lines if "=" in line]
    assert len(figures) == 2 + 3 * devicenoise.TAPS + 11
    pattern = re.compile(r"[a-z][a-z0-9_]* = (nan|[-+]?\d+(\.\d*)?(e[-+]?\d+)?)")
    assert [line for line in figures if not pattern.fullmatch(line)] == []
    assert math.isnan(printed(lines, "noise_uv")[2])
    assert [line for line in figures if line.startswith("noise_error_pct")][2] == "noise_error_pct = nan"


# impulse plans

STAGE_MARKS = (1.0e-9, 1.25e-9, 1.4e-9, 1.83e-9)  # t_in, t_a, t_out, t_next
MUX_MARKS = (1.0e-9, 1.3e-9)                       # t_tap, t_line


def test_impulses_run_from_each_span_start_to_the_observed_crossing():
    nets = devicenoise.devices(netlist())[1]
    t_in, _, t_out, t_next = STAGE_MARKS
    delay = t_out - t_in
    t_tap, t_line = MUX_MARKS
    mux_delay = t_line - t_tap
    spans = {"a": (t_in - 0.75 * delay, t_out), "n1": (t_in - 0.75 * delay, t_out),
             "n2": (t_in - 0.75 * delay, t_out), "out": (t_in - 0.75 * delay, t_next),
             "tap": (t_tap - 1.25 * mux_delay, t_line), "m": (t_tap - 1.25 * mux_delay, t_line),
             "mb": (t_tap - 1.25 * mux_delay, t_line), "line": (t_tap - 1.25 * mux_delay, t_line)}
    stage = devicenoise.stage_impulses([net for net in nets if net.part == "stage"], STAGE_MARKS)
    mux = devicenoise.mux_impulses([net for net in nets if net.part == "mux"], MUX_MARKS, first_index=1000)
    steps = {"stage": delay * devicenoise.SPACING, "mux": mux_delay * devicenoise.MUX_SPACING}
    for planned, part in ((stage, "stage"), (mux, "mux")):
        step = steps[part]
        mine = [net for net in nets if net.part == part]
        for net in mine:
            moments = [item.time_s for item in planned if item.net == net.key]
            assert moments[0] == pytest.approx(spans[net.key][0], abs=1e-18)
            assert moments[-1] == pytest.approx(spans[net.key][1], abs=1e-18)
            gaps = [later - earlier for earlier, later in zip(moments, moments[1:])]
            assert gaps == pytest.approx([gaps[0]] * len(gaps), rel=1e-9)
            assert step <= gaps[0] * (1 + 1e-9) < 2 * step
            assert {item.observed for item in planned if item.net == net.key} == {net.observed}
        baselines = [item.observed for item in planned if item.net is None]
        assert sorted(baselines) == sorted({net.observed for net in mine})
    indices = [item.index for item in stage + mux]
    assert len(set(indices)) == len(indices)
    assert len({item.record for item in stage + mux}) == len(indices)
