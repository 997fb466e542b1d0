"""Exact periodic steady state of the five-path switched network [R4, R6].

The network (single-ended nodes, one LO period T = 1/f_lo of ten phases):

* ten hold nodes bbkp, bbkn (k = 0..4): a floating hold capacitor C_hold between
  bbkp and bbkn, and the next stage's load C_L from each pin to ground;
* six tap-line nodes ap, an, bp, bn, cp, cn: C_line to ground, driven through the
  tap's output resistance R_th from the Thevenin source +-g_X u / 2 (g_X: gain
  from the source EMF u to tap X's open-circuit differential output, complex,
  given per tone so that the front end's roll-off is in it);
* sixty switches of resistance R_on, phase s closing six of them per the switch
  map ("+" straight: ap -> bbkp, an -> bbkn; "-" crossed: ap -> bbkn, an -> bbkp).

Nodal equations, C x' = -G(t) x + b u(t), with G(t) piecewise constant between
the phase edges. For u(t) = Re{U exp(j w t)}, w = 2 pi (n f_lo + f_if), the
response is Re{x}, x(t) = exp(j w t) q(t) with q T-periodic:

    C q' = -(G_i + j w C) q + b U            on interval i.

Nodes without capacitance (C_line = 0) are algebraic and are eliminated per
interval (Kron reduction). Each interval is propagated exactly by one matrix
exponential (Van Loan) of the augmented system, which also integrates the
baseband Fourier kernel:

    expm([[F + j W I, I], [0, 0]] h) = [[exp((F + j W I) h), int_0^h exp((F + j W I) s) ds], [0, I]],
    F = [[A_i, B_i], [0, 0]],  W = n w_lo,

and q(T) = q(0) closes the period. The IF output of path k is the Fourier
coefficient of its differential hold voltage that lands on +f_if,

    c_k = (1/T) int_0^T exp(j n w_lo t) (q_bbkp(t) - q_bbkn(t)) dt,

a peak phasor with the convention of kabir.measure: the baseband of path k is
Re{c_k exp(j w_if t)} (time origin: the start of slot 0; u's phase at t = 0).
For n = 1 path k leads path 0 by +72k degrees; in general by n * 72k degrees (the
network is invariant under a shift of two slots that moves path k to path k+1).

In the limit a = T_slot / (2 (R_th + R_on) C_hold) -> 0 with no line capacitance
the hold voltage follows the averaged equation

    (C_hold + C_L/2) v' = (LO_eff(t) u(t) - d(t) v) / (2 (R_th + R_on)),

LO_eff = sum over the path's slots of +-g_X, d = 1 while connected; so

    c_k(n) = W_k(n) U / (d_avg + j w_if 2 (R_th + R_on) (C_hold + C_L/2)),

with W_k(n) the weighted-pulse coefficient (`weighted_pulse_coefficient`).

The measured front end [R10]. A tap line is not one R and one C (drain-gate feedback
through a gate that the LNA drives, and the taps share the LNA outputs), so the block
runs give the front end as a six-port seen from ap, an, bp, bn, cp, cn (`FrontEnd`):
its admittance Y(f) at every sideband f_if + m f_lo, |m| <= M, and its open line
voltages per volt of EMF at the tones. With it, `baseband` solves the conversion
matrix (`baseband_cm`): KCL at the ten hold nodes and six lines for every sideband,
the switches' conductance waveforms (1/R_on between their measured edges) as Fourier
series coupling sideband m' to m, the six-port's Norton current Y(f_n) v_oc(n) driving
sideband n; the IF output is the m = 0 difference of each path's hold nodes. The
truncation at M (80) is Richardson-extrapolated from M and M/2; with one R and one C
per line (`FrontEnd.from_rc`, also with coupled lines through line_g, line_c) it
equals the per-slot exponentials within 2e-5 of the fundamental (tests).
"""

from __future__ import annotations

import argparse
import dataclasses
import math
import sys
from dataclasses import dataclass, field

import numpy as np
import scipy.linalg
import scipy.optimize

__all__ = [
    "TAPS",
    "PHI",
    "SWITCH_MAP",
    "Network",
    "baseband",
    "hrr_db",
    "cg",
    "a_factor",
    "with_a",
    "compensation",
    "weighted_pulse_coefficient",
    "path_slots",
    "gain_error_hrr_db",
    "LINES",
    "CM_SIDEBANDS",
    "FrontEnd",
    "baseband_td",
    "baseband_cm",
    "pulse_fourier",
    "main",
]

TAPS = ("A", "B", "C")
NPATH = 5
NPHASE = 10
PHI = 2.0 * math.cos(math.pi / 5)  # 1.6180339887: B/A weight that nulls n = 3 and 7

# Switch map: SWITCH_MAP[tap][s] = "p<path><sign>" (architecture, switch map).
SWITCH_MAP = {
    "A": ("p0+", "p3-", "p1+", "p4-", "p2+", "p0-", "p3+", "p1-", "p4+", "p2-"),
    "B": ("p4+", "p2-", "p0+", "p3-", "p1+", "p4-", "p2+", "p0-", "p3+", "p1-"),
    "C": ("p3+", "p1-", "p4+", "p2-", "p0+", "p3-", "p1+", "p4-", "p2+", "p0-"),
}


def _parse_entry(entry: str):
    """'p3-' -> (3, -1)."""
    if len(entry) != 3 or entry[0] != "p" or entry[2] not in "+-" or not entry[1].isdigit():
        raise ValueError(f"bad switch map entry {entry!r}")
    path = int(entry[1])
    if path >= NPATH:
        raise ValueError(f"switch map entry {entry!r} names path {path}")
    return path, (1 if entry[2] == "+" else -1)


@dataclass
class Network:
    """The switched network at one operating point (defaults: nominal at typical).

    r_on: one value, or the sixty switch resistances as an array [phase s][tap A/B/C]
    [line side p/n] (10 x 3 x 2, or 60 values in that order); side p is the switch
    on the tap's p line (ap -> bbkp if straight, ap -> bbkn if crossed).
    edges: None (ideal: phase s on over [sT/10, (s+1)T/10)) or (rise[10], fall[10])
    in seconds, taken modulo T; a phase whose fall precedes its rise wraps around.
    g: per tap, a (complex) gain or a dict {harmonic n: gain}.
    k_a, k_c: load factors of taps A and C (R_th and gain of the tap both scale).
    """

    f_lo: float = 300e6
    f_if: float = 15e6
    r_th: dict = field(default_factory=lambda: {"A": 400.0, "B": 400.0, "C": 400.0})
    c_line: dict = field(default_factory=lambda: {"A": 150e-15, "B": 150e-15, "C": 150e-15})
    r_on: object = 130.0
    c_hold: float = 2.6e-12
    c_load: float = 0.5e-12
    edges: object = None
    g: dict = field(default_factory=lambda: {"A": 2.0, "B": 2.0 * PHI, "C": 2.0})
    k_a: float = 1.0
    k_c: float = 1.0
    switch_map: dict = field(default_factory=lambda: dict(SWITCH_MAP))
    frontend: object = None  # FrontEnd: the measured six-port; then baseband() takes the conversion matrix
    line_g: object = None  # optional 6 x 6 conductance matrix among the lines (LINES order), added to the RC lines
    line_c: object = None  # optional 6 x 6 capacitance matrix among the lines, added likewise

    @property
    def period(self) -> float:
        return 1.0 / self.f_lo

    def load_factor(self, tap: str) -> float:
        return {"A": self.k_a, "B": 1.0, "C": self.k_c}[tap]

    def tap_gain(self, tap: str, n: int) -> complex:
        g = self.g[tap]
        if isinstance(g, dict):
            if n not in g:
                raise ValueError(f"no gain given for tap {tap} at harmonic {n}")
            g = g[n]
        return complex(g) * self.load_factor(tap)

    def tap_rth(self, tap: str) -> float:
        return float(self.r_th[tap]) * self.load_factor(tap)

    def switch_r(self) -> np.ndarray:
        r = np.asarray(self.r_on, dtype=float)
        if r.ndim == 0:
            r = np.full((NPHASE, 3, 2), float(r))
        elif r.size == NPHASE * 3 * 2:
            r = r.reshape(NPHASE, 3, 2)  # [phase s][tap][line side], C order
        else:
            raise ValueError(f"r_on must be a scalar or 10 x 3 x 2 (60 values), got shape {r.shape}")
        if np.any(r <= 0):
            raise ValueError("switch resistances must be positive")
        return r

    def phase_edges(self):
        """(rise[10], fall[10]) in [0, T)."""
        T = self.period
        if self.edges is None:
            s = np.arange(NPHASE)
            return s * T / NPHASE, ((s + 1) % NPHASE) * T / NPHASE
        rise, fall = (np.mod(np.asarray(e, dtype=float), T) for e in self.edges)
        if rise.shape != (NPHASE,) or fall.shape != (NPHASE,):
            raise ValueError("edges must be (rise[10], fall[10])")
        return rise, fall

    def switches(self):
        """List of (phase s, tap index, line side, tap node, hold node, R)."""
        r = self.switch_r()
        out = []
        for ti, tap in enumerate(TAPS):
            row = self.switch_map[tap]
            if len(row) != NPHASE:
                raise ValueError(f"switch map row {tap} has {len(row)} entries")
            for s, entry in enumerate(row):
                path, sign = _parse_entry(entry)
                for side in (0, 1):
                    hold_side = side if sign > 0 else 1 - side
                    out.append((s, ti, side, _tap_node(ti, side), _bb_node(path, hold_side), r[s, ti, side]))
        return out


def _bb_node(k, side):
    return 2 * k + side


def _tap_node(ti, side):
    return 2 * NPATH + 2 * ti + side


NNODE = 2 * NPATH + 2 * len(TAPS)


def _is_on(rise, fall, t):
    """Phase on over [rise, fall), wrapping past T when fall < rise."""
    if rise < fall:
        return rise <= t < fall
    return t >= rise or t < fall


def _intervals(net: Network):
    """Split one period at every edge: list of (t_start, length, phases on)."""
    T = net.period
    rise, fall = net.phase_edges()
    if np.any(np.isclose(rise, fall, rtol=0, atol=1e-9 * T)):
        raise ValueError("a phase has zero width (rise equals fall modulo T)")
    cuts = np.unique(np.concatenate(([0.0, T], rise, fall)))
    out = []
    for a, b in zip(cuts[:-1], cuts[1:]):
        if b - a <= 1e-12 * T:
            continue
        m = 0.5 * (a + b)
        on = [s for s in range(NPHASE) if _is_on(rise[s], fall[s], m)]
        out.append((a, b - a, frozenset(on)))
    return out


def _matrices(net: Network, n: int):
    """Capacitance matrix, base conductance matrix, source vector (U = 1)."""
    if net.c_hold <= 0 or net.c_load <= 0:
        raise ValueError("c_hold and c_load must be positive")
    C = np.zeros((NNODE, NNODE))
    for k in range(NPATH):
        p, q = _bb_node(k, 0), _bb_node(k, 1)
        C[p, p] += net.c_hold + net.c_load
        C[q, q] += net.c_hold + net.c_load
        C[p, q] -= net.c_hold
        C[q, p] -= net.c_hold
    G = np.zeros((NNODE, NNODE))
    b = np.zeros(NNODE, dtype=complex)
    for ti, tap in enumerate(TAPS):
        rth = net.tap_rth(tap)
        g = net.tap_gain(tap, n)
        cl = float(net.c_line[tap])
        if rth <= 0 or cl < 0:
            raise ValueError(f"tap {tap}: R_th must be positive and C_line not negative")
        for side, sgn in ((0, 0.5), (1, -0.5)):
            i = _tap_node(ti, side)
            C[i, i] += cl
            G[i, i] += 1.0 / rth
            b[i] = sgn * g / rth
    L0 = 2 * NPATH
    for extra, M_ in ((net.line_g, G), (net.line_c, C)):
        if extra is not None:
            x = np.asarray(extra, dtype=float)
            if x.shape != (6, 6) or not np.allclose(x, x.T):
                raise ValueError("line_g and line_c must be symmetric 6 x 6 matrices")
            M_[L0:, L0:] += x
    return C, G, b


def _stamp(G, i, j, r):
    y = 1.0 / r
    G[i, i] += y
    G[j, j] += y
    G[i, j] -= y
    G[j, i] -= y


def _interval_system(M, b, Cd_inv, dyn, alg):
    """A_i, B_i of q' = A_i q + B_i U on the dynamic nodes, from
    C q' = -M q + b U with M = G_i + j w C; the algebraic nodes (no capacitance,
    so their rows of M are those of G_i) are eliminated: q_a = M_aa^-1 (b_a U - M_ad q_d)."""
    Mdd = M[np.ix_(dyn, dyn)]
    beta = b[dyn]
    if alg:
        Mda = M[np.ix_(dyn, alg)]
        Maa_inv = np.linalg.inv(M[np.ix_(alg, alg)])
        Mdd = Mdd - Mda @ Maa_inv @ M[np.ix_(alg, dyn)]
        beta = beta - Mda @ Maa_inv @ b[alg]
    return -Cd_inv @ Mdd, Cd_inv @ beta


def _propagators(A, B, W, t0, h):
    """Exact propagation of xi = [q; U] over [t0, t0 + h] (Van Loan):
    Phi = exp(F h) and Psi = int_0^h exp(j W (t0 + s)) exp(F s) ds, F = [[A, B], [0, 0]]."""
    N = A.shape[0]
    F = np.zeros((N + 1, N + 1), dtype=complex)
    F[:N, :N] = A
    F[:N, N] = B
    big = np.zeros((2 * (N + 1), 2 * (N + 1)), dtype=complex)
    big[: N + 1, : N + 1] = F + 1j * W * np.eye(N + 1)
    big[: N + 1, N + 1 :] = np.eye(N + 1)
    E = scipy.linalg.expm(big * h)
    Phi = E[: N + 1, : N + 1] * np.exp(-1j * W * h)
    Psi = E[: N + 1, N + 1 :] * np.exp(1j * W * t0)
    return Phi, Psi


def _state(net: Network, n: int):
    """Per-interval propagators [(Phi_i, Psi_i)] over one period, and the dynamic nodes."""
    if int(n) != n or n < 1:
        raise ValueError(f"harmonic index must be a positive integer, got {n!r}")
    n = int(n)
    C, G0, b = _matrices(net, n)
    w = 2 * np.pi * (n * net.f_lo + net.f_if)  # input tone
    W = 2 * np.pi * n * net.f_lo  # Fourier kernel exp(+j n w_lo t): lands on +f_if
    dyn = [i for i in range(NNODE) if np.any(C[i] != 0)]
    alg = [i for i in range(NNODE) if i not in dyn]
    Cd_inv = np.linalg.inv(C[np.ix_(dyn, dyn)])
    sw = net.switches()
    steps = []
    for t0, h, on in _intervals(net):
        G = G0.copy()
        for s, _, _, i, j, r in sw:
            if s in on:
                _stamp(G, i, j, r)
        A, B = _interval_system(G + 1j * w * C, b, Cd_inv, dyn, alg)
        steps.append(_propagators(A, B, W, t0, h))
    return steps, dyn


def baseband(net: Network, n: int) -> np.ndarray:
    """IF peak phasors c_k (k = 0..4) of the differential hold voltages, per volt of
    source EMF at n*f_lo + f_if (phase referred to t = 0, the start of slot 0).

    With a measured front end (net.frontend, a FrontEnd) the conversion matrix
    (`baseband_cm`); with one R and one C per line the time-domain solution (`baseband_td`)."""
    if net.frontend is not None:
        return baseband_cm(net, n)
    return baseband_td(net, n)


def baseband_td(net: Network, n: int) -> np.ndarray:
    """`baseband` by the per-slot matrix exponentials, lines as one R and one C each."""
    steps, dyn = _state(net, n)
    N = len(dyn)
    P = np.eye(N + 1, dtype=complex)  # one period: xi(T) = P xi(0)
    for Phi, _ in steps:
        P = Phi @ P
    q0 = np.linalg.solve(np.eye(N) - P[:N, :N], P[:N, N])  # q(T) = q(0), U = 1
    xi = np.concatenate((q0, [1.0]))
    acc = np.zeros(N + 1, dtype=complex)
    for Phi, Psi in steps:
        acc += Psi @ xi
        xi = Phi @ xi
    coef = acc[:N] * net.f_lo  # (1/T) * integral
    pos = {node: i for i, node in enumerate(dyn)}
    return np.array([coef[pos[_bb_node(k, 0)]] - coef[pos[_bb_node(k, 1)]] for k in range(NPATH)])


def hrr_db(net: Network, n: int):
    """Harmonic rejection of harmonic n, per path and worst (lowest): (worst, per-path)."""
    c1 = np.abs(baseband(net, 1))
    cn = np.abs(baseband(net, n))
    with np.errstate(divide="ignore"):
        per = 20 * np.log10(c1) - 20 * np.log10(cn)
    return float(np.min(per)), per


def cg(net: Network):
    """Gain from source EMF to differential baseband at f_lo + f_if: (worst dB, per-path dB)."""
    per = 20 * np.log10(np.abs(baseband(net, 1)))
    return float(np.min(per)), per


def _r_total(net: Network) -> float:
    """Mean uncompensated tap resistance plus mean switch resistance."""
    return float(np.mean([net.r_th[t] for t in TAPS]) + np.mean(net.switch_r()))


def a_factor(net: Network) -> float:
    """a = T_slot / (2 (R_th + R_on) C_hold): the fraction of the way to its tap that
    a hold capacitor moves in one slot (R_th, R_on: means, uncompensated)."""
    return (net.period / NPHASE) / (2 * _r_total(net) * net.c_hold)


def with_a(net: Network, a: float) -> Network:
    """A copy of net with C_hold set for the given a."""
    return dataclasses.replace(net, c_hold=(net.period / NPHASE) / (2 * _r_total(net) * a))


def compensation(net: Network, harmonics=(3, 7)):
    """Load factors (k_a, k_c) of taps A and C that null HRR3 and HRR7 of path 0.

    Least squares over the real and imaginary parts of c_0(n) / c_0(1) for n in
    `harmonics`, everything else of `net` fixed; returns real factors.
    """

    def resid(k):
        trial = dataclasses.replace(net, k_a=k[0], k_c=k[1])
        c1 = baseband(trial, 1)[0]
        out = []
        for n in harmonics:
            r = baseband(trial, n)[0] / c1
            out += [r.real, r.imag]
        return np.array(out)

    sol = scipy.optimize.least_squares(
        resid, x0=[1.0, 1.0], bounds=([0.5, 0.5], [2.0, 2.0]), xtol=1e-14, ftol=1e-14, gtol=1e-14
    )
    if not sol.success:
        raise RuntimeError(f"compensation solve failed: {sol.message}")
    return float(sol.x[0]), float(sol.x[1])


def path_slots(path: int, switch_map=SWITCH_MAP):
    """[(phase s, tap, sign)] of the slots that connect `path` (from the switch map)."""
    out = []
    for tap in TAPS:
        for s, entry in enumerate(switch_map[tap]):
            p, sign = _parse_entry(entry)
            if p == path:
                out.append((s, tap, sign))
    return sorted(out)


def weighted_pulse_coefficient(n, weights, path=0, edges=None, period=1.0, switch_map=SWITCH_MAP):
    """Fourier coefficient W(n) = (1/T) int_0^T LO_eff(t) exp(+j 2 pi n t / T) dt
    of the effective LO of `path`: +-w_X over each slot where it meets tap X.

    weights: (w_A, w_B, w_C) or {tap: w}. edges: None (ideal slots) or
    (rise[10], fall[10]) in the units of `period`. For path 0 (A, B, C straight
    on slots 0, 2, 4, crossed on 5, 7, 9) and ideal slots,

        W(n) = (1 - (-1)^n) exp(j pi n / 2) sin(pi n / 10) / (pi n)
               * (w_B + w_A exp(-j 72 n deg) + w_C exp(+j 72 n deg)),

    which for weights 1 : 1.618 : 1 is 2 j^n sin(pi n/10)/(pi n) (1.618 + 2 cos 72n deg)
    for odd n: zero for n = 3, 7 and every even n. Path k carries exp(+j 72 n k deg) W_0(n).
    """
    if not isinstance(weights, dict):
        weights = dict(zip(TAPS, weights))
    T = float(period)
    if edges is None:
        s = np.arange(NPHASE)
        rise, fall = s * T / NPHASE, (s + 1) * T / NPHASE
    else:
        rise, fall = (np.mod(np.asarray(e, dtype=float), T) for e in edges)
    theta = 2 * np.pi * n / T
    total = 0j
    for s, tap, sign in path_slots(path, switch_map):
        r, f = rise[s], fall[s]
        if f <= r:
            f += T
        total += sign * weights[tap] * (np.exp(1j * theta * f) - np.exp(1j * theta * r)) / (1j * theta * T)
    return complex(total)


def gain_error_hrr_db(n: int, eps: float, b_weight: float = PHI) -> float:
    """HRR_n of every path, a -> 0, no line charge, tap A's gain off by (1 + eps).

    With weights (1 + eps) : b : 1 the effective LO of path 0 has (ideal slots)

        W(n) = 2 j^n sin(pi n/10)/(pi n) * (b + 2 cos(72 n deg) + eps exp(-j 72 n deg))

    for odd n, and path k only adds the phase exp(j 72 n k deg), so all paths share

        HRR_n = 20 log10( n sin(pi/10) |b + 2 cos 72 deg + eps exp(-j 72 deg)|
                          / ( |sin(pi n/10)| |b + 2 cos(72 n deg) + eps exp(-j 72 n deg)| ) ).

    For b = 1.618... and n = 3 or 7 the bracket below is eps exp(-j 72 n deg) alone:
    HRR_3 ~ 20 log10(2.56 / |eps|), HRR_7 ~ 20 log10(5.98 / |eps|).
    """

    def bracket(m):
        ang = np.radians(72.0 * m)
        return b_weight + 2 * np.cos(ang) + eps * np.exp(-1j * ang)

    num = n * math.sin(math.pi / 10) * abs(bracket(1))
    den = abs(math.sin(math.pi * n / 10)) * abs(bracket(n))
    return 20 * math.log10(num / den)


# ---- the measured front end and the conversion matrix [R10] -------------------------

LINES = ("ap", "an", "bp", "bn", "cp", "cn")  # the six-port's port order (tap nodes 10..15)
CM_SIDEBANDS = 80  # |m| <= 80: fundamental within 0.05%, HRR3/HRR7 within 0.01 dB (RC lines)


@dataclass
class FrontEnd:
    """The front end (LNA and taps) as a linear six-port seen from the tap lines
    ap, an, bp, bn, cp, cn (LINES order), with every switch off.

    y: (2M+1, 6, 6) complex admittance matrices Y(f_m) at the sidebands
       f_m = f_if + m f_lo, m = -M..M (negative f_m: Y(-f) = conj Y(f));
       the current into the front end is Y (v_line - v_oc u).
    voc: {n: (6,) complex} open-circuit line voltages per volt of source EMF at the
       tone n f_lo + f_if.
    """

    f_lo: float
    f_if: float
    y: np.ndarray
    voc: dict

    def __post_init__(self):
        y = np.asarray(self.y, dtype=complex)
        if y.ndim != 3 or y.shape[1:] != (6, 6) or y.shape[0] % 2 != 1 or y.shape[0] < 3:
            raise ValueError(f"front end: Y must be (2M+1, 6, 6) with M >= 1, got shape {y.shape}")
        if not np.all(np.isfinite(y)):
            raise ValueError("front end: Y has non-finite entries")
        self.y = y
        voc = {}
        for n, v in dict(self.voc).items():
            v = np.asarray(v, dtype=complex)
            if v.shape != (6,) or not np.all(np.isfinite(v)):
                raise ValueError(f"front end: open line voltages at tone {n} must be 6 finite values")
            voc[int(n)] = v
        self.voc = voc
        g = np.real(np.diagonal(y[self.M], axis1=0, axis2=1))
        if not np.all(g > 0):
            raise ValueError("front end: a line has no positive conductance at IF (Re Y_ii <= 0)")

    @property
    def M(self) -> int:
        return (self.y.shape[0] - 1) // 2

    def y_at(self, m: int) -> np.ndarray:
        if abs(m) > self.M:
            raise ValueError(f"front end: no admittance at sideband {m} (|m| <= {self.M})")
        return self.y[m + self.M]

    def norton(self, n: int) -> np.ndarray:
        """Short-circuit current into the lines per volt of EMF at tone n: Y(f_n) v_oc(n)."""
        if n not in self.voc:
            raise ValueError(f"front end: no open line voltages at tone {n} (have {sorted(self.voc)})")
        return self.y_at(n) @ self.voc[n]

    @classmethod
    def from_rc(cls, net: "Network", M: int = CM_SIDEBANDS, tones=None):
        """The six-port of one R and one C per line: Y = diag(1/R_th + j w C_line) (plus
        the Network's line_g + j w line_c, if given), driven by the Norton currents
        +-(g/2)/R_th of the Network's Thevenin lines (load factors included);
        v_oc = Y^-1 J (+-(g/2) / (1 + j w R_th C_line) for plain RC lines)."""
        ms = np.arange(-M, M + 1)
        y = np.zeros((ms.size, 6, 6), dtype=complex)
        w = 2 * np.pi * (net.f_if + ms * net.f_lo)
        for ti, tap in enumerate(TAPS):
            rth, cl = net.tap_rth(tap), float(net.c_line[tap])
            for side in (0, 1):
                i = 2 * ti + side
                y[:, i, i] = 1.0 / rth + 1j * w * cl
        if net.line_g is not None:
            y += np.asarray(net.line_g, dtype=float)[None, :, :]
        if net.line_c is not None:
            y += 1j * w[:, None, None] * np.asarray(net.line_c, dtype=float)[None, :, :]
        if tones is None:
            tones = sorted({n for t in TAPS for n in (net.g[t] if isinstance(net.g[t], dict) else range(1, M + 1))
                            if n <= M})
        voc = {}
        for n in tones:
            j = np.zeros(6, dtype=complex)  # Norton: +-(g/2) / R_th into each line
            for ti, tap in enumerate(TAPS):
                g = net.tap_gain(tap, n)
                j[2 * ti] = 0.5 * g / net.tap_rth(tap)
                j[2 * ti + 1] = -0.5 * g / net.tap_rth(tap)
            voc[n] = np.linalg.solve(y[n + M], j)
        return cls(net.f_lo, net.f_if, y, voc)


def pulse_fourier(rise: float, fall: float, period: float, kmax: int) -> np.ndarray:
    """P[k + kmax] = (1/T) int_0^T p(t) exp(-j k w0 t) dt, k = -kmax..kmax, of the unit
    pulse p on [rise, fall) (mod T; wraps when fall <= rise)."""
    T = float(period)
    if fall <= rise:
        fall += T
    k = np.arange(-kmax, kmax + 1)
    w0 = 2 * np.pi / T
    P = np.empty(k.size, dtype=complex)
    nz = k != 0
    P[nz] = (np.exp(-1j * k[nz] * w0 * rise) - np.exp(-1j * k[nz] * w0 * fall)) / (1j * k[nz] * w0 * T)
    P[~nz] = (fall - rise) / T
    return P


def _loaded_frontend(net: Network) -> FrontEnd:
    """net.frontend with the A/C load factors applied: the real part of tap X's 2 x 2
    self block of Y divided by k_X (R_th scales with the load, the line capacitance
    does not) and its Norton current kept, so that its open line voltage scales by
    about k_X (gain = gm R). Exact for RC lines; for a measured six-port the load's
    share of the output conductance is taken as all of it."""
    fe = net.frontend
    if net.k_a == 1.0 and net.k_c == 1.0:
        return fe
    y = fe.y.copy()
    jn = {n: fe.norton(n) for n in fe.voc if abs(n) <= fe.M}
    for ti, tap in enumerate(TAPS):
        k = net.load_factor(tap)
        sl = slice(2 * ti, 2 * ti + 2)
        y[:, sl, sl] = y[:, sl, sl].real / k + 1j * y[:, sl, sl].imag
    return FrontEnd(fe.f_lo, fe.f_if, y, {n: np.linalg.solve(y[n + fe.M], jn[n]) for n in jn})


CM_ORDER = 2.5  # the truncation error falls as M^-2.5 (hard switch edges): Richardson on M and M/2


def baseband_cm(net: Network, n: int, M: int | None = None, extrapolate: bool = True) -> np.ndarray:
    """`baseband` by the conversion matrix (`_conversion_matrix`), truncated at |m| <= M
    (default: all the front end's sidebands) and, with `extrapolate`, Richardson-
    extrapolated from M and M/2 with the error order CM_ORDER: against the exact
    solution of RC lines the harmonics' error falls from ~3e-5 to ~1e-5 of the
    fundamental at M = 80 (HRR within ~0.02 dB at 45 dB)."""
    if not extrapolate:
        return _conversion_matrix(net, n, M)
    full = _conversion_matrix(net, n, M)
    Mf = _cm_sidebands(net, M)
    if Mf // 2 < max(n, 1) + 1:
        return full
    half = _conversion_matrix(net, n, Mf // 2)
    q = (Mf / (Mf // 2)) ** CM_ORDER
    return (q * full - half) / (q - 1)


def _cm_sidebands(net: Network, M) -> int:
    if M is not None:
        return int(M)
    return net.frontend.M if net.frontend is not None else CM_SIDEBANDS


def conversion_system(net: Network, M: int):
    """(A, P, fe): the conversion matrix A of the network with its front end fe (the
    Network's measured six-port with its load factors, or its RC lines when it has
    none) over the sidebands |m| <= M (NNODE nodes per sideband, sideband-major), and
    each phase's on-window Fourier coefficients P[s][k + 2M], k = -2M..2M.

    KCL per sideband m:  (Y_fe(f_m) + j w_m C) V_m + sum_m' G(m - m') V_m' = J_m,
    with G(k) the switches' conductance Fourier coefficients stamped between line and hold
    node (kabir.noise solves A with other right-hand sides)."""
    if net.frontend is not None:
        fe = _loaded_frontend(net)
        if abs(net.frontend.f_lo - net.f_lo) > 1e-6 * net.f_lo or abs(net.frontend.f_if - net.f_if) > 1e-6 * net.f_if:
            raise ValueError("front end measured at another LO or IF than the Network's")
    else:
        fe = FrontEnd.from_rc(net, M, tones=[1])
    if M > fe.M:
        raise ValueError(f"front end holds sidebands up to {fe.M}, asked for {M}")
    C, _, _ = _matrices(net, 1)  # hold and line capacitances (the line part is replaced below)
    Ch = C.copy()
    Ch[2 * NPATH:, :] = 0
    Ch[:, 2 * NPATH:] = 0
    NN = NNODE
    ms = np.arange(-M, M + 1)
    S = ms.size
    A = np.zeros((NN * S, NN * S), dtype=complex)
    L0 = 2 * NPATH
    for mi, m in enumerate(ms):
        w = 2 * np.pi * (net.f_if + m * net.f_lo)
        blk = 1j * w * Ch
        blk[L0:, L0:] += fe.y_at(m)
        A[mi * NN:(mi + 1) * NN, mi * NN:(mi + 1) * NN] = blk
    rise, fall = net.phase_edges()
    if np.any(np.isclose(rise, fall, rtol=0, atol=1e-9 * net.period)):
        raise ValueError("a phase has zero width (rise equals fall modulo T)")
    P = [pulse_fourier(rise[s], fall[s], net.period, 2 * M) for s in range(NPHASE)]
    D = ms[:, None] - ms[None, :] + 2 * M
    for s, _, _, i, j, r in net.switches():
        Gm = P[s][D] / r
        A[i::NN, i::NN] += Gm
        A[j::NN, j::NN] += Gm
        A[i::NN, j::NN] -= Gm
        A[j::NN, i::NN] -= Gm
    return A, P, fe


def _conversion_matrix(net: Network, n: int, M: int | None = None) -> np.ndarray:
    """The conversion matrix (`conversion_system`): node voltages at every sideband
    f_if + m f_lo, |m| <= M, of the ten hold nodes and the six tap lines; each switch a
    conductance waveform (1/R_on while its phase is on, between the Network's edges)
    whose Fourier series couples sideband m' to m; the front end a six-port (net.frontend,
    or the Network's RC lines when None) whose Norton current drives sideband n. The IF
    output of path k is V_bbkp - V_bbkn at m = 0. Truncation: the sidebands beyond M
    carry only what the line capacitance leaves (CM_SIDEBANDS)."""
    if int(n) != n or n < 1:
        raise ValueError(f"harmonic index must be a positive integer, got {n!r}")
    n = int(n)
    if net.frontend is not None:
        M = net.frontend.M if M is None else int(M)
        A, _, fe = conversion_system(net, M)
    else:
        M = CM_SIDEBANDS if M is None else int(M)
        A, _, _ = conversion_system(net, M)
        fe = FrontEnd.from_rc(net, M, tones=[n])
    if n > M:
        raise ValueError(f"tone {n} lies outside the sidebands |m| <= {M}")
    NN = NNODE
    L0 = 2 * NPATH
    rhs = np.zeros(A.shape[0], dtype=complex)
    mi = n + M
    rhs[mi * NN + L0: mi * NN + NN] = fe.norton(n)
    x = np.linalg.solve(A, rhs)
    V0 = x[M * NN:(M + 1) * NN]
    return np.array([V0[_bb_node(k, 0)] - V0[_bb_node(k, 1)] for k in range(NPATH)])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(
        prog="python3 -m kabir.closedform",
        description="Hold factor, HRR3/HRR7 before and after the A/C load compensation, "
        "for the nominal network at typical.",
    )
    ap.add_argument("--lo", type=float, default=300e6, help="LO frequency, Hz")
    ap.add_argument("--if", dest="f_if", type=float, default=15e6, help="IF, Hz")
    args = ap.parse_args(argv)
    net = Network(f_lo=args.lo, f_if=args.f_if)
    h3, _ = hrr_db(net, 3)
    h7, _ = hrr_db(net, 7)
    k_a, k_c = compensation(net)
    comp = dataclasses.replace(net, k_a=k_a, k_c=k_c)
    c3, _ = hrr_db(comp, 3)
    c7, _ = hrr_db(comp, 7)
    g, _ = cg(net)
    gc, _ = cg(comp)
    lines = [
        ("a", a_factor(net)),
        ("hrr3_uncomp_db", h3),
        ("hrr7_uncomp_db", h7),
        ("k_a", k_a),
        ("k_c", k_c),
        ("hrr3_comp_db", c3),
        ("hrr7_comp_db", c7),
        ("network_gain_uncomp_db", g),
        ("network_gain_comp_db", gc),
    ]
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
