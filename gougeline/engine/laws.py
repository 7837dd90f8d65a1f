"""The laws of the equation engine, as sympy expressions and as functions of calibrated constants.

ΔV_in is vinp − vinn in every law, so each starving gate sits at V_com ± ΔV_in/2
(gougeline architecture, section "Laws").
"""

import math
from numbers import Integral

import sympy

N = sympy.Symbol("N", integer=True, positive=True)
delta_V_in = sympy.Symbol("delta_V_in", real=True)

# gain
k_A = sympy.Symbol("k_A", positive=True)
C_L = sympy.Symbol("C_L", positive=True)
vdd = sympy.Symbol("vdd", positive=True)
G_m = sympy.Symbol("G_m", positive=True)
V_ov = sympy.Symbol("V_ov", positive=True)
A_t = sympy.Symbol("A_t", positive=True)
A_T = sympy.Symbol("A_T", positive=True)
delta_t = sympy.Symbol("delta_t", real=True)

# delay and energy
t_stage = sympy.Symbol("t_stage", positive=True)
t_mux = sympy.Symbol("t_mux", nonnegative=True)
t_pd = sympy.Symbol("t_pd", nonnegative=True)
t_d = sympy.Symbol("t_d", positive=True)
E_pair = sympy.Symbol("E_pair", nonnegative=True)
E_fixed = sympy.Symbol("E_fixed", nonnegative=True)
E = sympy.Symbol("E", nonnegative=True)

# noise
S_v = sympy.Symbol("S_v", nonnegative=True)
V_M = sympy.Symbol("V_M", positive=True)
I_D = sympy.Symbol("I_D", positive=True)
T_w = sympy.Symbol("T_w", positive=True)
T_n = sympy.Symbol("T_n", positive=True)
v_stage = sympy.Symbol("v_stage", nonnegative=True)
v_n = sympy.Symbol("v_n", nonnegative=True)
sigma_t_stage = sympy.Symbol("sigma_t_stage", nonnegative=True)
sigma_t_mux = sympy.Symbol("sigma_t_mux", nonnegative=True)
v_all = sympy.Symbol("v_all", nonnegative=True)

# another input common mode
I_c = sympy.Symbol("I_c", positive=True)
u_D = sympy.Symbol("u_D", positive=True)
u_c = sympy.Symbol("u_c", positive=True)
t_stage_c = sympy.Symbol("t_stage_c", positive=True)
A_t_c = sympy.Symbol("A_t_c", positive=True)

# offset
A_VT = sympy.Symbol("A_VT", positive=True)
W = sympy.Symbol("W", positive=True)
L = sympy.Symbol("L", positive=True)
sigma_stage = sympy.Symbol("sigma_stage", nonnegative=True)
sigma_t_det = sympy.Symbol("sigma_t_det", nonnegative=True)
sigma_os = sympy.Symbol("sigma_os", nonnegative=True)

# clock
t_w = sympy.Symbol("t_w", nonnegative=True)
t_reset = sympy.Symbol("t_reset", nonnegative=True)
F_max = sympy.Symbol("F_max", positive=True)

SYMBOLS = {
    N: ("1", "stages per line in the decision, the mode"),
    delta_V_in: ("V", "input difference vinp − vinn"),
    k_A: ("1", "calibration constant of the gain law"),
    C_L: ("F", "capacitance of node a of one stage"),
    vdd: ("V", "supply"),
    G_m: ("A/V", "transconductance of the starving device at the corner"),
    V_ov: ("V", "overdrive V_com − V_th of the starving device at the corner"),
    A_t: ("s/V", "delay change of one stage per volt at its own gate"),
    A_T: ("s/V", "time difference between the lines per volt of ΔV_in"),
    delta_t: ("s", "delay of the n line minus that of the p line"),
    t_stage: ("s", "delay of one stage"),
    t_mux: ("s", "delay of the tap multiplexer"),
    t_pd: ("s", "delay of the phase detector"),
    t_d: ("s", "decision delay, clk to output"),
    E_pair: ("J", "energy of one stage pair, stage i of both lines, per decision"),
    E_fixed: ("J", "energy of the multiplexers, the detector and the decoder per decision"),
    E: ("J", "energy per decision"),
    S_v: ("V²/Hz", "single-sided input-referred thermal density of the starving device"),
    V_M: ("V", "switching point of the second inverter"),
    I_D: ("A", "current of the pull-down stack"),
    T_w: ("s", "window in which node a falls from vdd to V_M"),
    T_n: ("s", "noise window of one stage, (∫h)²/∫h² of its delay's sensitivity h to its gate"),
    v_stage: ("V", "rms noise of one stage at its own gate"),
    v_n: ("V", "rms input-referred noise of the line pair from the starving devices alone"),
    sigma_t_stage: ("s", "rms delay noise of one stage from the noise of every device in it"),
    sigma_t_mux: ("s", "rms delay noise of one tap multiplexer from the noise of every device in it"),
    v_all: ("V", "rms input-referred noise of the comparator from every device of the stages and multiplexers"),
    I_c: ("A", "current of the starving device with its gate at another common mode V_c"),
    u_D: ("1/V", "g_m/I_D of the starving device at V_com"),
    u_c: ("1/V", "g_m/I_D of the starving device at V_c"),
    t_stage_c: ("s", "delay of one stage at V_c"),
    A_t_c: ("s/V", "A_t at V_c"),
    A_VT: ("V·m", "Pelgrom coefficient of one device's threshold"),
    W: ("m", "width of the starving device"),
    L: ("m", "length of the starving device"),
    sigma_stage: ("V", "offset sigma of one stage at its own gate"),
    sigma_t_det: ("s", "time offset sigma of the phase detector"),
    sigma_os: ("V", "input-referred offset sigma of the comparator"),
    t_w: ("s", "shortest output pulse that a receiver needs"),
    t_reset: ("s", "reset of the lines and the detector while clk is low"),
    F_max: ("Hz", "highest rate of the 50 % clock"),
}

LAWS = {
    A_T: k_A * N * C_L * vdd / (G_m * (V_ov**2 - (delta_V_in / 2)**2)),
    delta_t: N * A_t * delta_V_in,
    t_d: N * t_stage + t_mux + t_pd,
    E: N * E_pair + E_fixed,
    T_w: C_L * (vdd - V_M) / I_D,
    v_stage: sympy.sqrt(S_v / (2 * T_n)),
    v_n: v_stage * sympy.sqrt(2 / N),
    v_all: sympy.sqrt(2 * N * sigma_t_stage**2 + 2 * sigma_t_mux**2) / (N * A_t),
    t_stage_c: t_stage + T_w * (I_D / I_c - 1),
    A_t_c: A_t * (I_D / I_c) * (u_c / u_D),
    sigma_stage: A_VT / sympy.sqrt(W * L),
    sigma_os: sympy.sqrt(2 / N * sigma_stage**2 + (sigma_t_det / (N * A_t))**2),
    F_max: 1 / (2 * sympy.Max(t_d + t_w, t_reset)),
}

# k_A at which A_T equals N · A_t at the given ΔV_in
GAIN_CONSTANT = sympy.solve(sympy.Eq(LAWS[A_T], N * A_t), k_A)[0]

_BY_NAME = {symbol.name: symbol for symbol in SYMBOLS}


def gain(N, k_A, C_L, vdd, G_m, V_ov, delta_V_in=0.0):
    """A_T(N) in s/V, the paper's voltage-to-phase gain of a line pair. Once k_A comes from
    gain_constant, it equals N · A_t at small ΔV_in."""
    _stages(N)
    _positive(k_A=k_A, C_L=C_L, vdd=vdd, G_m=G_m)
    _overdrive(V_ov, delta_V_in)
    return _evaluate(LAWS[A_T], N=N, k_A=k_A, C_L=C_L, vdd=vdd, G_m=G_m, V_ov=V_ov,
                     delta_V_in=delta_V_in)


def gain_constant(A_t, C_L, vdd, G_m, V_ov, delta_V_in=0.0):
    """The k_A that makes the gain law give N · A_t at delta_V_in, for a measured A_t."""
    _positive(A_t=A_t, C_L=C_L, vdd=vdd, G_m=G_m)
    _overdrive(V_ov, delta_V_in)
    return _evaluate(GAIN_CONSTANT, A_t=A_t, C_L=C_L, vdd=vdd, G_m=G_m, V_ov=V_ov,
                     delta_V_in=delta_V_in)


def stage_gain(delay_low, delay_high, gate_low, gate_high):
    """A_t from the delays of one stage at two voltages on its own gate, positive when the
    higher gate is faster. The gates are the stage's own, not vinp and vinn of a pair."""
    _positive(delay_low=delay_low, delay_high=delay_high)
    if not gate_high > gate_low:
        raise ValueError(f"gate_high must lie above gate_low, got {gate_high} V and {gate_low} V")
    gain = (delay_low - delay_high) / (gate_high - gate_low)
    if not gain > 0:
        raise ValueError(f"A_t must be positive: the stage is not faster at the higher gate "
                         f"({delay_low:.6g} s at {gate_low} V, {delay_high:.6g} s at {gate_high} V)")
    return gain


def time_difference(N, A_t, delta_V_in):
    """Δt = N · A_t · ΔV_in, the delay of the n line minus that of the p line, so positive
    when vinp > vinn."""
    _stages(N)
    _positive(A_t=A_t)
    _finite(delta_V_in=delta_V_in)
    return _evaluate(LAWS[delta_t], N=N, A_t=A_t, delta_V_in=delta_V_in)


def decision_delay(N, t_stage, t_mux, t_pd):
    """t_d(N) = N · t_stage + t_mux + t_pd, from the rising clk edge to the output."""
    _stages(N)
    _positive(t_stage=t_stage)
    _not_negative(t_mux=t_mux, t_pd=t_pd)
    return _evaluate(LAWS[t_d], N=N, t_stage=t_stage, t_mux=t_mux, t_pd=t_pd)


def energy(N, E_pair, E_fixed):
    """E(N) = N · E_pair + E_fixed per decision. E_pair is one stage pair, stage i of both
    lines over one evaluation and one reset, so twice the energy of one characterised stage."""
    _stages(N)
    _not_negative(E_pair=E_pair, E_fixed=E_fixed)
    return _evaluate(LAWS[E], N=N, E_pair=E_pair, E_fixed=E_fixed)


def window(C_L, vdd, V_M, I_D):
    """T_w = C_L · (vdd − V_M) / I_D, the starved fall of node a from vdd to V_M."""
    _positive(C_L=C_L, vdd=vdd, I_D=I_D)
    if not 0 < V_M < vdd:
        raise ValueError(f"V_M must lie between 0 and vdd = {vdd} V, got {V_M} V")
    return _evaluate(LAWS[T_w], C_L=C_L, vdd=vdd, V_M=V_M, I_D=I_D)


def stage_delay_at(t_stage, T_w, I_D, I_c):
    """t_stage at another common mode V_c: node a's starved fall T_w scales with the starving
    current, I_D at V_com and I_c at V_c, and the rest of the stage stays."""
    _positive(t_stage=t_stage, T_w=T_w, I_D=I_D, I_c=I_c)
    if not T_w < t_stage:
        raise ValueError(f"T_w must lie within t_stage, got {T_w} s and {t_stage} s")
    return _evaluate(LAWS[t_stage_c], t_stage=t_stage, T_w=T_w, I_D=I_D, I_c=I_c)


def stage_gain_at(A_t, I_D, I_c, u_D, u_c):
    """A_t at another common mode V_c. The delay moves with the gate as T_w · g_m/I_D does,
    so A_t scales with the window, I_D / I_c, and with g_m/I_D, u_c / u_D."""
    _positive(A_t=A_t, I_D=I_D, I_c=I_c, u_D=u_D, u_c=u_c)
    return _evaluate(LAWS[A_t_c], A_t=A_t, I_D=I_D, I_c=I_c, u_D=u_D, u_c=u_c)


def stage_noise(S_v, T_n):
    """v_stage = √(S_v / (2 · T_n)). S_v is single-sided, so a white gate noise moves the
    delay by h over the stage's sensitivity h with the variance (S_v/2) · ∫h², which is
    that of the noise averaged over T_n = (∫h)²/∫h² and referred through A_t = ∫h. A
    sensitivity flat over node a's fall gives T_n = T_w."""
    _not_negative(S_v=S_v)
    _positive(T_n=T_n)
    return _evaluate(LAWS[v_stage], S_v=S_v, T_n=T_n)


def input_noise(N, v_stage):
    """v_n(N) = v_stage · √(2/N): the 2N stages of both lines add independently and are
    referred to the input through N · A_t."""
    _stages(N)
    _not_negative(v_stage=v_stage)
    return _evaluate(LAWS[v_n], N=N, v_stage=v_stage)


def comparator_noise(N, sigma_t_stage, sigma_t_mux, A_t):
    """v_all(N) = √(2N · σ_t,stage² + 2 · σ_t,mux²) / (N · A_t): the 2N stages and the two
    multiplexers of a decision add their delay noise independently, and the time difference is
    referred to the input through N · A_t."""
    _stages(N)
    _not_negative(sigma_t_stage=sigma_t_stage, sigma_t_mux=sigma_t_mux)
    _positive(A_t=A_t)
    return _evaluate(LAWS[v_all], N=N, sigma_t_stage=sigma_t_stage, sigma_t_mux=sigma_t_mux, A_t=A_t)


def stage_offset(A_VT, W, L):
    """σ_stage = A_VT / √(W · L) of the starving device. A_VT is the coefficient of one
    device's threshold, as the kit's mismatch models apply it to each instance
    (sg13g2_lv_nmos_delvto_mm, 3.9 mV·um), not the √2 larger coefficient of a pair."""
    _positive(A_VT=A_VT, W=W, L=L)
    return _evaluate(LAWS[sigma_stage], A_VT=A_VT, W=W, L=L)


def offset_sigma(N, sigma_stage, sigma_t_det, A_t):
    """σ_os(N) = √((2/N) · σ_stage² + (σ_t,det / (N · A_t))²), the detector's time offset
    referred through N · A_t with N counted once."""
    _stages(N)
    _not_negative(sigma_stage=sigma_stage, sigma_t_det=sigma_t_det)
    _positive(A_t=A_t)
    return _evaluate(LAWS[sigma_os], N=N, sigma_stage=sigma_stage, sigma_t_det=sigma_t_det,
                     A_t=A_t)


def max_frequency(t_d, t_w, t_reset):
    """F_max = 1 / (2 · max(t_d + t_w, t_reset)) for the 50 % clock, whose high phase must
    hold the decision and the output pulse and whose low phase the reset."""
    _positive(t_d=t_d)
    _not_negative(t_w=t_w, t_reset=t_reset)
    return _evaluate(LAWS[F_max], t_d=t_d, t_w=t_w, t_reset=t_reset)


_COMPILED = {}


def _evaluate(expression, **values):
    # the sizing evaluates the laws many thousand times, so each is compiled once
    names = tuple(sorted(values))
    key = (expression, names)
    if key not in _COMPILED:
        _COMPILED[key] = sympy.lambdify([_BY_NAME[name] for name in names], expression,
                                        modules=[{"Max": max}, "math"])
    return float(_COMPILED[key](*(values[name] for name in names)))


def _stages(N):
    if isinstance(N, bool) or not isinstance(N, Integral) or N < 1:
        raise ValueError(f"N must be a whole number of stages, at least 1, got {N!r}")


def _finite(**values):
    for name, value in values.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} must be finite, got {value}{_unit(name)}")


def _positive(**values):
    _finite(**values)
    for name, value in values.items():
        if not value > 0:
            raise ValueError(f"{name} must be positive, got {value}{_unit(name)}")


def _not_negative(**values):
    _finite(**values)
    for name, value in values.items():
        if value < 0:
            raise ValueError(f"{name} must not be negative, got {value}{_unit(name)}")


def _overdrive(V_ov, delta_V_in):
    _positive(V_ov=V_ov)
    _finite(delta_V_in=delta_V_in)
    if not V_ov**2 > (delta_V_in / 2)**2:
        raise ValueError(f"V_ov must exceed |ΔV_in|/2, got V_ov = {V_ov} V and "
                         f"ΔV_in = {delta_V_in} V")


def _unit(name):
    unit = SYMBOLS[_BY_NAME[name]][0] if name in _BY_NAME else "1"
    return "" if unit == "1" else f" {unit}"
