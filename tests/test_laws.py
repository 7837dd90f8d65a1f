import math

import numpy as np
import pytest
import sympy

from gougeline.engine import laws

NS = 1e-9
MV = 1e-3


def agrees(value, hand):
    assert value == pytest.approx(hand, rel=1e-6, abs=0)
    assert value != pytest.approx(2 * hand, rel=0.25, abs=0)
    assert value != pytest.approx(hand / 2, rel=0.25, abs=0)


def test_decision_delay():
    # 7 × 0.93 + 0.249 + 0.233 = 6.992 ns
    agrees(laws.decision_delay(7, 0.93 * NS, 0.249 * NS, 0.233 * NS), 6.992 * NS)


def test_energy_counts_stage_pairs():
    # 7 × 180 fJ + 250 fJ = 1510 fJ
    agrees(laws.energy(7, 180e-15, 250e-15), 1510e-15)


def test_time_difference_takes_the_full_input_difference():
    # 7 × 3.7 ps/mV × 10 mV = 259 ps
    difference = laws.time_difference(7, 3.7e-9, 10 * MV)
    agrees(difference, 259e-12)
    assert difference == pytest.approx(7 * 3.7e-9 * 10 * MV, rel=1e-6, abs=0)
    assert difference != pytest.approx(7 * 3.7e-9 * 5 * MV, rel=0.25, abs=0)


def test_time_difference_follows_the_sign():
    assert laws.time_difference(7, 3.7e-9, -10 * MV) == pytest.approx(-259e-12, rel=1e-6, abs=0)


def test_gain_takes_half_the_difference_at_each_gate():
    # 1 × 7 × 30 fF × 1.2 V / (50 uA/V × (0.2² − (0.1/2)²) V²) = 2.52e-13 / 1.875e-6
    gain = laws.gain(7, 1.0, 30e-15, 1.2, 50e-6, 0.2, 0.1)
    agrees(gain, 1.344e-7)
    # the paper's reading, 0.1 V at each gate: 2.52e-13 / 1.5e-6
    assert gain != pytest.approx(1.68e-7, rel=0.1, abs=0)


def test_gain_constant():
    # 3.7 ps/mV × 50 uA/V × 0.04 V² / (30 fF × 1.2 V) = 7.4e-15 / 3.6e-14
    agrees(laws.gain_constant(3.7e-9, 30e-15, 1.2, 50e-6, 0.2), 0.2055556)


def test_calibrated_gain_reduces_to_n_times_a_t():
    constant = laws.gain_constant(3.7e-9, 30e-15, 1.2, 50e-6, 0.2)
    small = laws.gain(7, constant, 30e-15, 1.2, 50e-6, 0.2, 1e-6)
    agrees(small, 7 * 3.7e-9)
    assert small == pytest.approx(laws.time_difference(7, 3.7e-9, 1e-6) / 1e-6, rel=1e-6, abs=0)


def test_gain_constant_at_a_large_difference():
    constant = laws.gain_constant(3.7e-9, 30e-15, 1.2, 50e-6, 0.2, 0.1)
    agrees(laws.gain(7, constant, 30e-15, 1.2, 50e-6, 0.2, 0.1), 7 * 3.7e-9)
    assert laws.gain(7, constant, 30e-15, 1.2, 50e-6, 0.2) < 7 * 3.7e-9


def test_stage_gain_from_two_gate_voltages():
    # ss_cold stage: (1.431 − 0.513) ns / (0.85 − 0.60) V
    agrees(laws.stage_gain(1.431 * NS, 0.513 * NS, 0.60, 0.85), 3.672e-9)


def test_window():
    # 30 fF × (1.2 − 0.7) V / 20 uA
    agrees(laws.window(30e-15, 1.2, 0.7, 20e-6), 0.75 * NS)


def test_stage_at_another_common_mode_by_hand():
    # a tenth of the current: 1.0 ns + 0.6 ns × (50 uA / 5 uA − 1) = 6.4 ns
    agrees(laws.stage_delay_at(1.0 * NS, 0.6 * NS, 50e-6, 5e-6), 6.4 * NS)
    # 5 ps/mV × 10 × (24 / 8) = 150 ps/mV
    agrees(laws.stage_gain_at(5e-9, 50e-6, 5e-6, 8.0, 24.0), 150e-9)


def test_stage_at_its_own_common_mode_is_unchanged():
    assert laws.stage_delay_at(1.0 * NS, 0.6 * NS, 50e-6, 50e-6) == pytest.approx(1.0 * NS, rel=1e-12, abs=0)
    assert laws.stage_gain_at(5e-9, 50e-6, 50e-6, 8.0, 8.0) == pytest.approx(5e-9, rel=1e-12, abs=0)


def test_a_window_longer_than_the_stage_is_refused():
    with pytest.raises(ValueError, match="T_w must lie within t_stage"):
        laws.stage_delay_at(0.6 * NS, 0.6 * NS, 50e-6, 5e-6)


@pytest.mark.parametrize("S_v, T_n, hand", [
    (1e-15, 0.5 * NS, 1 * MV),          # √(1e-15 / 1e-9)
    (1.5e-15, 0.75 * NS, 1 * MV),       # √(1.5e-15 / 1.5e-9)
    (4e-16, 0.5 * NS, 0.6324555 * MV),  # √(4e-16 / 1e-9)
])
def test_stage_noise(S_v, T_n, hand):
    agrees(laws.stage_noise(S_v, T_n), hand)


def test_input_noise_falls_as_root_of_two_over_n():
    one, seven = laws.input_noise(1, 1 * MV), laws.input_noise(7, 1 * MV)
    # 1 mV × √2 and 1 mV × √(2/7)
    agrees(one, 1.4142136 * MV)
    agrees(seven, 0.5345225 * MV)
    assert seven == pytest.approx(one * math.sqrt(1 / 7), rel=1e-9, abs=0)


def test_input_noise_from_the_density():
    v_stage = laws.stage_noise(1e-15, laws.window(30e-15, 1.2, 0.7, 30e-6))
    # T_w = 0.5 ns, so v_stage = 1 mV and v_n(7) = 1 mV × √(2/7)
    agrees(laws.input_noise(7, v_stage), 0.5345225 * MV)


def test_stage_offset_from_pelgrom():
    # 3.9 mV·um / √(1 um × 1 um)
    agrees(laws.stage_offset(3.9e-9, 1e-6, 1e-6), 3.9 * MV)
    # 3.9 mV·um / √(4 um × 1 um)
    agrees(laws.stage_offset(3.9e-9, 4e-6, 1e-6), 1.95 * MV)


def test_offset_with_the_detector_negligible():
    # stage 3.9 mV × √(2/7) = 2.0846377 mV, detector 0.1 ps / (7 × 3.7 ps/mV) = 3.861 uV
    sigma = laws.offset_sigma(7, 3.9 * MV, 0.1e-12, 3.7e-9)
    agrees(sigma, 2.0846413 * MV)
    assert sigma == pytest.approx(3.9 * MV * math.sqrt(2 / 7), rel=1e-5, abs=0)


def test_offset_with_the_detector_dominating():
    # stage 0.39 mV × √(2/7) = 0.2084638 mV, detector 100 ps / (7 × 3.7 ps/mV) = 3.8610039 mV
    sigma = laws.offset_sigma(7, 0.39 * MV, 100e-12, 3.7e-9)
    agrees(sigma, 3.8666275 * MV)
    assert sigma == pytest.approx(100e-12 / (7 * 3.7e-9), rel=2e-3, abs=0)
    assert sigma != pytest.approx(100e-12 / (49 * 3.7e-9), rel=0.5, abs=0)


def test_max_frequency_held_by_the_reset():
    # 1 / (2 × 12.3 ns), since 12.3 ns > 6.992 ns + 0.5 ns
    frequency = laws.max_frequency(6.992 * NS, 0.5 * NS, 12.3 * NS)
    agrees(frequency, 40.650407e6)
    assert frequency != pytest.approx(1 / (6.992 * NS + 12.3 * NS), rel=0.1, abs=0)


def test_max_frequency_held_by_the_decision():
    # 1 / (2 × (6.992 + 0.5) ns), since 7.492 ns > 5 ns
    agrees(laws.max_frequency(6.992 * NS, 0.5 * NS, 5 * NS), 66.737854e6)


def test_every_symbol_has_a_unit():
    used = set(laws.LAWS) | set().union(*(law.free_symbols for law in laws.LAWS.values()))
    assert used | laws.GAIN_CONSTANT.free_symbols <= set(laws.SYMBOLS)
    assert all(unit and meaning for unit, meaning in laws.SYMBOLS.values())


def test_laws_lambdify_and_differentiate():
    noise = sympy.lambdify([laws.N, laws.v_stage], laws.LAWS[laws.v_n], "numpy")
    modes = np.arange(1, 8)
    expected = [laws.input_noise(int(mode), 1 * MV) for mode in modes]
    assert noise(modes, 1 * MV) == pytest.approx(expected, rel=1e-12, abs=0)
    assert sympy.diff(laws.LAWS[laws.t_d], laws.N) == laws.t_stage
    rate = laws.LAWS[laws.F_max].subs(laws.t_d, laws.LAWS[laws.t_d])
    at = {laws.N: 7, laws.t_stage: 0.93 * NS, laws.t_mux: 0.249 * NS, laws.t_pd: 0.233 * NS,
          laws.t_w: 0.5 * NS, laws.t_reset: 5 * NS}
    assert float(rate.subs(at)) == pytest.approx(66.737854e6, rel=1e-6, abs=0)


@pytest.mark.parametrize("call, name", [
    (lambda: laws.decision_delay(0, 0.93 * NS, 0.249 * NS, 0.233 * NS), "N"),
    (lambda: laws.decision_delay(-1, 0.93 * NS, 0.249 * NS, 0.233 * NS), "N"),
    (lambda: laws.input_noise(2.5, 1 * MV), "N"),
    (lambda: laws.energy(7.0, 180e-15, 250e-15), "N"),
    (lambda: laws.offset_sigma(True, 3.9 * MV, 0.1e-12, 3.7e-9), "N"),
    (lambda: laws.stage_noise(1e-15, 0.0), "T_n"),
    (lambda: laws.stage_noise(1e-15, -0.5 * NS), "T_n"),
    (lambda: laws.stage_noise(-1e-15, 0.5 * NS), "S_v"),
    (lambda: laws.stage_noise(float("nan"), 0.5 * NS), "S_v"),
    (lambda: laws.window(30e-15, 1.2, 1.2, 20e-6), "V_M"),
    (lambda: laws.window(30e-15, 1.2, 0.7, 0.0), "I_D"),
    (lambda: laws.gain(7, 1.0, 30e-15, 1.2, 50e-6, 0.1, 0.2), "V_ov"),
    (lambda: laws.gain(7, 1.0, 30e-15, 1.2, 50e-6, 0.1, -0.3), "V_ov"),
    (lambda: laws.gain(7, 1.0, 30e-15, 1.2, 50e-6, -0.2, 0.0), "V_ov"),
    (lambda: laws.gain_constant(3.7e-9, 30e-15, 1.2, 50e-6, 0.05, 0.1), "V_ov"),
    (lambda: laws.time_difference(7, 0.0, 10 * MV), "A_t"),
    (lambda: laws.offset_sigma(7, 3.9 * MV, 0.1e-12, -3.7e-9), "A_t"),
    (lambda: laws.stage_offset(3.9e-9, 0.0, 1e-6), "W"),
    (lambda: laws.max_frequency(6.992 * NS, -0.5 * NS, 5 * NS), "t_w"),
    (lambda: laws.stage_gain(1.431 * NS, 0.513 * NS, 0.85, 0.60), "gate_high"),
])
def test_nonsense_is_refused_by_name(call, name):
    with pytest.raises(ValueError, match=rf"^{name}\b"):
        call()


@pytest.mark.parametrize("slow, fast", [(1.0e-9, 1.1e-9), (1.0e-9, 1.0e-9)])
def test_stage_that_is_not_faster_at_the_higher_gate_is_refused(slow, fast):
    with pytest.raises(ValueError, match="A_t must be positive"):
        laws.stage_gain(slow, fast, 0.595, 0.605)


def test_comparator_noise_counts_2n_stages_and_two_multiplexers():
    stage, mux, a_t = 600e-15, 300e-15, 2.4e-9
    assert laws.comparator_noise(7, stage, mux, a_t) == pytest.approx(
        math.sqrt(14 * stage ** 2 + 2 * mux ** 2) / (7 * a_t), rel=1e-12)
    # the stages weigh 2N times, the multiplexers twice, so swapping them moves mode 7 only
    assert laws.comparator_noise(1, mux, stage, a_t) == pytest.approx(laws.comparator_noise(1, stage, mux, a_t))
    assert laws.comparator_noise(7, mux, stage, a_t) < laws.comparator_noise(7, stage, mux, a_t)


def test_comparator_noise_refuses_a_negative_jitter_or_a_gain_that_is_not_positive():
    with pytest.raises(ValueError):
        laws.comparator_noise(7, -1e-15, 0.0, 2e-9)
    with pytest.raises(ValueError):
        laws.comparator_noise(7, 1e-15, 0.0, 0.0)
