"""Figures from transient waveforms (architecture, "Measurement and closed form").

Conventions
-----------
* A phasor is a PEAK phasor c over a window starting at t0: the waveform holds
  Re{c * exp(j 2 pi m (t - t0) / P)} at bin m of a window of length P.
* The baseband of path k is v(bbkp) - v(bbkn), k = 0..4.
* For RF at LO + IF, path k leads path 0 by +72k degrees.
* Every worst-picker returns (value, index of the worst path); the worst is the
  lowest value for gains and rejections, the largest for phase errors. Ties go to
  the lowest path index.
"""

from __future__ import annotations

import numpy as np

__all__ = [
    "NPATH",
    "tone_bin",
    "bin1",
    "baseband",
    "cg_db",
    "hrr_db",
    "wrap_deg",
    "phase_err_deg",
    "envelope",
    "settle_time",
    "first_crossing",
    "crossings",
    "rising_crossings",
    "edge_offset",
    "window_mean",
]

NPATH = 5
PATH_STEP_DEG = 360.0 / NPATH  # 72 degrees between neighbouring paths


def _check_tv(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v)
    if t.ndim != 1 or v.shape != t.shape:
        raise ValueError(f"time and value vectors differ in shape: {t.shape} vs {v.shape}")
    if t.size < 2:
        raise ValueError("need at least two samples")
    return t, v


def _resample(t, v, t0, period, n):
    """v at n uniform points t0 + i*period/n, i = 0..n-1 (linear interpolation)."""
    t, v = _check_tv(t, v)
    if not period > 0:
        raise ValueError(f"window length must be positive, got {period!r}")
    tol = 1e-9 * period
    if t0 < t[0] - tol or t0 + period > t[-1] + tol:
        raise ValueError(
            f"window [{t0:.6g}, {t0 + period:.6g}] s leaves the data [{t[0]:.6g}, {t[-1]:.6g}] s"
        )
    tu = t0 + period * np.arange(n) / n
    if np.iscomplexobj(v):
        return np.interp(tu, t, v.real) + 1j * np.interp(tu, t, v.imag)
    return np.interp(tu, t, v)


def tone_bin(t, v, t0, period, m=1, n=4096):
    """Peak phasor of bin m over the window [t0, t0 + period).

    v is resampled at n uniform points (linear interpolation) and
    c = (2/n) * sum_i v_i exp(-j 2 pi m i / n), so that
    v ~ Re{c exp(j 2 pi m (t - t0) / period)} + other bins.
    Raises ValueError if the window leaves the data.
    """
    m = int(m)
    if m < 1 or n < 2 * m + 2:
        raise ValueError(f"bin {m} needs m >= 1 and n > 2m + 1 points (n = {n})")
    vu = _resample(t, v, t0, period, n)
    kernel = np.exp(-2j * np.pi * m * np.arange(n) / n)
    return 2.0 * np.dot(vu, kernel) / n


def bin1(t, v, t0, period, n=4096):
    """Peak phasor of the fundamental (bin 1) of v over [t0, t0 + period)."""
    return tone_bin(t, v, t0, period, 1, n)


def window_mean(t, v, t0, period, n=4096):
    """Time average of v over [t0, t0 + period) from n uniform samples."""
    return float(np.mean(_resample(t, v, t0, period, n)))


def baseband(vectors: dict, k: int):
    """Differential baseband of path k: v(bbkp) - v(bbkn)."""
    try:
        return vectors[f"bb{k}p"] - vectors[f"bb{k}n"]
    except KeyError as e:
        raise KeyError(f"missing vector {e.args[0]!r} (need bb{k}p and bb{k}n)") from None


def _worst_low(values):
    values = np.asarray(values, dtype=float)
    k = int(np.argmin(values))
    return float(values[k]), k


def cg_db(X, emf_peak):
    """Conversion gain 20 log10(|X_k| / emf_peak), worst (lowest) path: (dB, k)."""
    if not emf_peak > 0:
        raise ValueError(f"EMF amplitude must be positive, got {emf_peak!r}")
    X = np.asarray(X)
    with np.errstate(divide="ignore"):
        return _worst_low(20.0 * np.log10(np.abs(X) / emf_peak))


def hrr_db(X_fund, X_harm):
    """Harmonic rejection 20 log10(|X_fund_k| / |X_harm_k|), worst (lowest) path: (dB, k)."""
    X_fund = np.asarray(X_fund)
    X_harm = np.asarray(X_harm)
    if X_fund.shape != X_harm.shape:
        raise ValueError(f"fundamental and harmonic phasors differ in shape: {X_fund.shape} vs {X_harm.shape}")
    with np.errstate(divide="ignore"):
        return _worst_low(20.0 * np.log10(np.abs(X_fund)) - 20.0 * np.log10(np.abs(X_harm)))


def wrap_deg(x):
    """Wrap degrees to (-180, 180]."""
    x = np.asarray(x, dtype=float)
    return x - 360.0 * np.ceil((x - 180.0) / 360.0)


def phase_err_deg(X):
    """Worst |wrap(arg(X_k / X_0) - 72k deg)| over the paths: (degrees, k).

    For RF at LO + IF path k should lead path 0 by +72k degrees.
    """
    X = np.asarray(X, dtype=complex)
    if np.any(X == 0):
        raise ValueError("a baseband phasor is zero: phase undefined")
    k = np.arange(X.size)
    err = np.abs(wrap_deg(np.degrees(np.angle(X / X[0])) - PATH_STEP_DEG * k))
    i = int(np.argmax(err))
    return float(err[i]), i


def envelope(t, vk_list, lo_period):
    """|sum_k v_k exp(-j 72k deg)| averaged over one LO period, on the grid t.

    For baseband tones v_k = A cos(theta + 72k deg) the sum is 2.5 A exp(j theta):
    the envelope is flat at 2.5 A in steady state. The average is centred (one LO
    period, t - T/2 .. t + T/2, trapezoid integral of the non-uniform samples) and
    is shortened to the data at both ends.
    """
    t = np.asarray(t, dtype=float)
    if len(vk_list) != NPATH:
        raise ValueError(f"need {NPATH} path waveforms, got {len(vk_list)}")
    z = np.zeros(t.shape, dtype=complex)
    for k, v in enumerate(vk_list):
        _check_tv(t, v)
        z += np.asarray(v) * np.exp(-1j * np.radians(PATH_STEP_DEG * k))
    mag = np.abs(z)
    if not lo_period > 0:
        raise ValueError(f"LO period must be positive, got {lo_period!r}")
    cum = np.concatenate(([0.0], np.cumsum(0.5 * (mag[1:] + mag[:-1]) * np.diff(t))))
    lo = np.clip(t - lo_period / 2, t[0], t[-1])
    hi = np.clip(t + lo_period / 2, t[0], t[-1])
    return (np.interp(hi, t, cum) - np.interp(lo, t, cum)) / (hi - lo)


def settle_time(t, env, t_start, tol_db=1.0, final_window=20e-9):
    """Settling time of env after t_start, to +-tol_db of its final value.

    final = time average of env over its last `final_window` seconds. The band is
    final * 10**(+-tol_db/20). The settling time is the instant after which env
    stays inside the band for good, minus t_start: the last entry into the band
    (the crossing linearly interpolated between the last sample outside and the
    next one), which is the end of the last excursion outside. A signal already
    inside at t_start and never outside later returns 0 (it entered at t_start).
    Samples before t_start are ignored (but for the one just before it, so that an
    entry between two samples around t_start is interpolated).

    Raises ValueError if env leaves the band inside the final window (not settled:
    the final value is not final) or if the final value is not positive.
    """
    t, env = _check_tv(t, env)
    env = np.asarray(env, dtype=float)
    if not final_window > 0 or t[-1] - final_window < t[0]:
        raise ValueError("final window does not fit in the data")
    if t_start < t[0] or t_start >= t[-1] - final_window:
        raise ValueError(f"start {t_start:.6g} s is outside the data before the final window")
    final = window_mean(t, env, t[-1] - final_window, final_window)
    if not final > 0:
        raise ValueError(f"final envelope value {final:g} is not positive")
    hi = final * 10 ** (tol_db / 20)
    lo = final * 10 ** (-tol_db / 20)
    # The sample just before t_start takes part so that a crossing between it and
    # the first sample after t_start is found; the result is clamped at t_start.
    first = int(np.searchsorted(t, t_start, side="left"))
    after = np.arange(t.size) >= max(first - 1, 0)
    outside = after & ((env > hi) | (env < lo))
    if not np.any(outside):
        return 0.0
    i = int(np.nonzero(outside)[0][-1])
    if i == t.size - 1:
        raise ValueError("envelope is outside the band at the end of the data")
    if t[i + 1] > t[-1] - final_window:
        raise ValueError(
            f"envelope leaves the +-{tol_db} dB band at {t[i]:.6g} s, inside the final window"
        )
    level = hi if env[i] > hi else lo
    t_in = t[i] + (t[i + 1] - t[i]) * (level - env[i]) / (env[i + 1] - env[i])
    return float(max(t_in, t_start) - t_start)


def crossings(t, v, level, rising):
    """Times where v crosses `level` upward (rising) or downward, linearly interpolated
    between the samples on either side, in time order."""
    t, v = _check_tv(t, v)
    s = np.asarray(v, dtype=float) - level
    if rising:
        idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * (-s[idx]) / (s[idx + 1] - s[idx])


def rising_crossings(t, v, level):
    """All rising crossings of level (linear interpolation), in time order."""
    return crossings(t, v, level, True)


def edge_offset(tc, t0, nominal, tol):
    """The crossing in `tc` nearest to t0 + nominal, as its offset from t0; ValueError if
    there is none, or the nearest lies more than `tol` from t0 + nominal."""
    tc = np.asarray(tc, dtype=float)
    if tc.size == 0:
        raise ValueError("no crossing")
    d = tc - t0
    j = int(np.argmin(np.abs(d - nominal)))
    if abs(d[j] - nominal) > tol:
        raise ValueError(f"nearest crossing {d[j] * 1e12:.1f} ps, not within {tol * 1e12:.1f} ps of {nominal * 1e12:.1f} ps")
    return float(d[j])


def first_crossing(t, v, level, rising=True, after=None):
    """Time of the first crossing of `level` (rising or falling) at or after `after`.

    The crossing is linearly interpolated between the samples on either side.
    Raises ValueError if there is none.
    """
    tc = crossings(t, v, level, rising)
    if after is not None:
        tc = tc[tc >= after]
    if tc.size == 0:
        edge = "rising" if rising else "falling"
        where = "" if after is None else f" after {after:.6g} s"
        raise ValueError(f"no {edge} crossing of {level:g}{where}")
    return float(tc[0])
