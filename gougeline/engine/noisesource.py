"""The trnoise source of each input port, sized from the starving device's thermal density."""

import math

# NT as a share of the window T_w: ngspice interpolates trnoise linearly, which costs a window
# about 0.47 · NT/T_w of its variance, 4.7 % at a tenth
INTERVAL_SHARE = 0.1


def size(S_v, T_w):
    """(NA in V, NT in s) of trnoise(NA NT 0 0) whose density 2 · NA² · NT equals S_v, the
    single-sided input-referred density in V²/Hz, with NT a tenth of T_w."""
    if not (math.isfinite(S_v) and S_v > 0):
        raise ValueError(f"S_v must be a positive density, got {S_v!r} V²/Hz")
    if not (math.isfinite(T_w) and T_w > 0):
        raise ValueError(f"T_w must be a positive time, got {T_w!r} s")
    interval = INTERVAL_SHARE * T_w
    return math.sqrt(S_v / (2 * interval)), interval


def density(amplitude, interval, frequency):
    """Single-sided density of the interpolated source at a frequency: 2 · NA² · NT · sinc⁴(f · NT)."""
    x = math.pi * frequency * interval
    shape = 1.0 if x == 0 else (math.sin(x) / x) ** 4
    return 2 * amplitude ** 2 * interval * shape
