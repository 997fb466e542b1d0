"""The noise figure estimate [R15]: the front end's noise and the switches' thermal
noise folded through the switched network by the conversion matrix.

ngspice has no periodic noise analysis, so the estimate is built from parts that it
can measure, each folded exactly by the closed form's periodic steady state
(kabir.closedform, "the conversion matrix"):

* The front end (LNA and taps, every switch off) is linear and time-invariant. Its
  noise is stationary, so its components at different sidebands f_m = f_if + m f_lo
  are uncorrelated, and each is a Norton current Y(f_m) v(f_m) into the six tap lines
  (v: the open line noise voltages, Y: the measured six-port). Of v:
  - what reaches the taps through the shared LNA outputs lp, ln (the 50 ohm source,
    the LNA, the bias lines, and what the taps put back on lp and ln) is one density
    e2(f) at the EMF (the input-referred density of .noise with output v(lp, ln)),
    carried to the lines as the signal is: v = v_emf(f) e, with v_emf the open line
    voltages per volt of EMF. So it is fully correlated across the three taps, with
    the gains and phases of each tap (rank one).
  - each tap's own devices (pair, load, tail, gate bias resistors) give the rest of
    that tap's differential output noise: s_X = S_X - |v_emf,X,diff|^2 e2 (S_X from
    .noise with output v(xp, xn)), applied differentially (+1/2, -1/2 on the tap's
    p and n lines) and independent between the taps.
* Each switch s, of resistance R while its phase is on, is a noise current
  p_s(t) w(t) across it (p_s: its 0/1 on window, w: white, 4kT/R one-sided); its
  component at sideband q comes from w at every sideband through p_s's Fourier
  coefficients P_l, so its IF output density is (4kT/R) sum_{m,m'} u_m conj(u_m')
  P_(m-m'), u_m: the transfer from a unit current across the switch at sideband m.
* The transfers to path k's IF output from a unit current at any node and sideband are
  one row of the inverse conversion matrix: A^T z_k = e_k (one solve for the five
  paths), A from kabir.closedform.conversion_system.

With one-sided densities the IF output density of path k is N_k = sum over m of the
folded terms (m from -M to M; a negative m is the lower sideband |m| f_lo - f_if, at
which v_emf and Y are the conjugates). The noise figure, DSB, as a noise figure meter
reads one path of a mixer whose image (LO - IF) converts as the signal does:

    F_k = (N_k - N_src,k(T) + N_src,k(T0)) / (N_src,k(T0) at m = +1 and -1),

N_src,k(T) = 4 k T 50 ohm sum_m |transfer of the EMF at f_m|^2: the source at the
run's temperature T as simulated, replaced by the standard T0 = 290 K. nf_db is the
worst path; nf_ssb_db counts the source at LO + IF alone in the denominator.

Left out (the bench says so too): the switches' noise during their edges (ideal slots:
edge times not measured, R_on constant while on, no conductance while off); the
front end's time variance beyond the switches' load (the taps' devices see the line
voltage ripple); the cross term between a tap's own sources and the noise they put on
lp and ln (counted once in each); the lines' common-mode noise (cancelled in the
differential baseband only as far as the switches match); the phase generator's
noise (LO jitter) and the gate drive's noise on R_on; the baseband pins' 1 Gohm
bench resistors; sidebands beyond |m| = M (nf_trunc_db: the change from M/2 to M).
The hold capacitors have no noise of their own: their kT/C is the resistances' noise,
which is folded.

    python3 -m kabir.noise [--lo 300e6] [--if 15e6] [--msb 40]       (signoff command bench)
    python3 -m kabir.noise --corner tt [--cells cells] [--workdir D]  (outside signoff)
"""

from __future__ import annotations

import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy as np
import scipy.linalg

from .blocks import (ROOT, Bench, BlockError, GATES, _read, _vec, cell_files, check_op, corner_header,
                     measure_network, run_deck, signoff_bench)
from .closedform import NNODE, NPATH, TAPS, Network, _bb_node, conversion_system

__all__ = ["NoiseError", "FrontEndNoise", "parse_noise", "path_transfers",
           "NoiseResult", "fold", "figures", "main"]

K_B = 1.380649e-23
T0 = 290.0  # K, the standard noise temperature of the source
R_SOURCE = 50.0
MSB = 40  # sidebands of the noise bench (nf_trunc_db shows the change from M/2)
OWN_TOL = 0.05  # a tap's own density below -5% of its total means the inputs disagree
LINES = ("ap", "an", "bp", "bn", "cp", "cn")


class NoiseError(RuntimeError):
    """Noise inputs missing, garbled or inconsistent."""


@dataclass
class FrontEndNoise:
    """The front end's noise at the sidebands f_m = f_if + m f_lo, m = -M..M.

    v_emf: (2M+1, 6) complex open line voltages (LINES order) per volt of EMF.
    e2: (2M+1,) V^2/Hz, one-sided, at the EMF: what reaches the lines through lp, ln.
    s_own: (2M+1, 3) V^2/Hz, one-sided: each tap's own differential open-line noise.
    temp_k: the run's absolute temperature.
    """

    f_lo: float
    f_if: float
    v_emf: np.ndarray
    e2: np.ndarray
    s_own: np.ndarray
    temp_k: float

    def __post_init__(self):
        self.v_emf = np.asarray(self.v_emf, dtype=complex)
        self.e2 = np.asarray(self.e2, dtype=float)
        self.s_own = np.asarray(self.s_own, dtype=float)
        S = self.v_emf.shape[0]
        if self.v_emf.ndim != 2 or self.v_emf.shape[1] != 6 or S % 2 != 1 or S < 3:
            raise NoiseError(f"noise: open line voltages must be (2M+1, 6), got {self.v_emf.shape}")
        if self.e2.shape != (S,) or self.s_own.shape != (S, len(TAPS)):
            raise NoiseError(f"noise: densities must be ({S},) and ({S}, 3), got {self.e2.shape}, {self.s_own.shape}")
        for name, x in (("v_emf", self.v_emf), ("e2", self.e2), ("s_own", self.s_own)):
            if not np.all(np.isfinite(x)):
                raise NoiseError(f"noise: {name} has non-finite values")
        if np.any(self.e2 < 0) or np.any(self.s_own < 0):
            raise NoiseError("noise: a density is negative")
        if not (self.temp_k > 0 and math.isfinite(self.temp_k)):
            raise NoiseError(f"noise: temperature {self.temp_k!r} K is not positive")

    @property
    def M(self) -> int:
        return (self.v_emf.shape[0] - 1) // 2

    def truncated(self, M: int) -> "FrontEndNoise":
        if M > self.M:
            raise NoiseError(f"noise: holds sidebands up to {self.M}, asked for {M}")
        sl = slice(self.M - M, self.M + M + 1)
        return FrontEndNoise(self.f_lo, self.f_if, self.v_emf[sl], self.e2[sl], self.s_own[sl], self.temp_k)


# ---- reading the noise deck ----------------------------------------------------------


def _sidebands(vec: dict, freqs, what: str, name: str) -> np.ndarray:
    f = np.real(_vec(vec, "frequency", what))
    if f.size != len(freqs) or np.any(np.abs(f - freqs) > 1e-6 * np.maximum(freqs, 1.0)):
        raise NoiseError(f"{what}: frequencies {f[:3]}... are not the sidebands {np.asarray(freqs)[:3]}...")
    return np.asarray(_vec(vec, name, what))


def parse_noise(op: dict, emf: tuple, lpln: tuple, taps: dict, f_lo: float, f_if: float, msb: int) -> FrontEndNoise:
    """FrontEndNoise from the noise deck's outputs: op, (pos, neg) runs of the EMF .ac,
    of .noise with output v(lp, ln), and {tap: (pos, neg)} of .noise with output
    v(xp, xn); pos at f_if + m f_lo (m = 0..msb), neg at m f_lo - f_if (m = 1..msb)."""
    try:
        check_op(op, GATES, "noise op")
        temp_k = float(np.real(_vec(op, "tk", "noise op")[0]))
        fpos = f_if + np.arange(msb + 1) * f_lo
        fneg = np.arange(1, msb + 1) * f_lo - f_if

        def both(pair, name, what, cplx):
            pos = _sidebands(pair[0], fpos, f"{what} (upper sidebands)", name)
            neg = _sidebands(pair[1], fneg, f"{what} (lower sidebands)", name)
            if cplx:  # sideband -m is the conjugate of |f|
                return np.concatenate((np.conj(neg[::-1]), pos))
            return np.real(np.concatenate((neg[::-1], pos)))

        v_emf = np.stack([both(emf, f"xana.{x}", "noise EMF run", True) for x in LINES], axis=1)
        v_lpln = both(emf, "xana.lp", "noise EMF run", True) - both(emf, "xana.ln", "noise EMF run", True)
        e = both(lpln, "inoise_spectrum", "noise lp-ln run", False)
        e_out = both(lpln, "onoise_spectrum", "noise lp-ln run", False)
        if np.any(np.abs(e_out - e * np.abs(v_lpln)) > 1e-3 * e_out + 1e-30):
            raise NoiseError("noise lp-ln run: output over input density is not the EMF run's gain to lp - ln "
                             "(the runs disagree)")
        s_own = np.zeros((2 * msb + 1, len(TAPS)))
        for ti, tap in enumerate(TAPS):
            if tap not in taps:
                raise NoiseError(f"noise: no run with tap {tap}'s output")
            s_tot = both(taps[tap], "onoise_spectrum", f"noise tap {tap} run", False) ** 2
            vd = v_emf[:, 2 * ti] - v_emf[:, 2 * ti + 1]
            own = s_tot - np.abs(vd) ** 2 * e ** 2
            worst = float(np.min(own / s_tot))
            if worst < -OWN_TOL:
                raise NoiseError(f"noise: tap {tap}'s own density is {100 * worst:.1f}% of its total at one "
                                 "sideband (less than the noise through lp, ln: the runs disagree)")
            s_own[:, ti] = np.maximum(own, 0.0)
    except BlockError as err:
        raise NoiseError(str(err)) from None
    return FrontEndNoise(f_lo, f_if, v_emf, e ** 2, s_own, temp_k)


def read_noise(folder: str, f_lo: float, f_if: float, msb: int) -> FrontEndNoise:
    """parse_noise on the raw files of a finished noise deck in `folder`."""
    try:
        return parse_noise(
            _read(folder, "noise_op.raw"),
            (_read(folder, "noise_emf_pos.raw"), _read(folder, "noise_emf_neg.raw")),
            (_read(folder, "noise_lpln_pos.raw"), _read(folder, "noise_lpln_neg.raw")),
            {t: (_read(folder, f"noise_{t.lower()}b_pos.raw"), _read(folder, f"noise_{t.lower()}b_neg.raw"))
             for t in TAPS},
            f_lo, f_if, msb,
        )
    except BlockError as err:
        raise NoiseError(str(err)) from None


# ---- the conversion matrix and its transfers --------------------------------------------


def path_transfers(A: np.ndarray, M: int) -> np.ndarray:
    """Z[k, m + M, node]: path k's IF output (v_bbkp - v_bbkn at m = 0) per unit current
    injected into `node` at sideband m; the rows of A^-1, from A^T z_k = e_k."""
    NN = NNODE
    E = np.zeros((A.shape[0], NPATH), dtype=complex)
    for k in range(NPATH):
        E[M * NN + _bb_node(k, 0), k] = 1.0
        E[M * NN + _bb_node(k, 1), k] = -1.0
    Z = scipy.linalg.solve(A.T, E)
    return Z.T.reshape(NPATH, 2 * M + 1, NN)


@dataclass
class NoiseResult:
    """Per-path IF output densities (V^2/Hz, one-sided) and gains."""

    lna: np.ndarray  # through lp, ln (source included, at the run's temperature)
    taps: np.ndarray  # the taps' own devices
    switches: np.ndarray
    src_run: np.ndarray  # the source alone, all sidebands, at the run's temperature
    src_t0_all: np.ndarray  # the source at T0, all sidebands
    src_t0_sig: np.ndarray  # the source at T0, LO + IF
    src_t0_img: np.ndarray  # the source at T0, LO - IF
    cg: np.ndarray  # complex conversion gain EMF (LO + IF) -> path IF output

    @property
    def added(self) -> np.ndarray:
        return self.lna + self.taps + self.switches - self.src_run

    def f_dsb(self) -> np.ndarray:
        return (self.added + self.src_t0_all) / (self.src_t0_sig + self.src_t0_img)

    def f_ssb(self) -> np.ndarray:
        return (self.added + self.src_t0_all) / self.src_t0_sig


def fold(net: Network, fn: FrontEndNoise, M: int | None = None) -> NoiseResult:
    """Fold the front end's noise (fn) and the switches' thermal noise through the
    switched network (net, with its measured six-port or RC lines) at sidebands |m| <= M."""
    M = fn.M if M is None else int(M)
    if M > fn.M:
        raise NoiseError(f"noise holds sidebands up to {fn.M}, asked for {M}")
    if abs(fn.f_lo - net.f_lo) > 1e-6 * net.f_lo or abs(fn.f_if - net.f_if) > 1e-6 * net.f_if:
        raise NoiseError("noise measured at another LO or IF than the network's")
    fn = fn.truncated(M)
    try:
        A, P, fe = conversion_system(net, M)
    except ValueError as e:
        raise NoiseError(str(e)) from None
    Z = path_transfers(A, M)
    L0 = 2 * NPATH
    ms = np.arange(-M, M + 1)
    # w[k, m, line]: path k's output per volt of open line voltage (Norton current Y v)
    Y = np.stack([fe.y_at(int(m)) for m in ms])  # (S, 6, 6)
    w = np.einsum("smi,ksm->ksi", Y, Z[:, :, L0:])
    g_emf = np.einsum("ksi,si->ks", w, fn.v_emf)  # EMF at sideband m -> path k
    a2 = np.abs(g_emf) ** 2
    lna = a2 @ fn.e2
    taps = np.zeros(NPATH)
    for ti in range(len(TAPS)):
        d = 0.5 * (w[:, :, 2 * ti] - w[:, :, 2 * ti + 1])
        taps += (np.abs(d) ** 2) @ fn.s_own[:, ti]
    sw = np.zeros(NPATH)
    D = ms[:, None] - ms[None, :] + 2 * M
    kt4 = 4 * K_B * fn.temp_k
    for s, _, _, i, j, r in net.switches():
        Pm = P[s][D]
        u = Z[:, :, i] - Z[:, :, j]  # (5, S)
        sw += kt4 / r * np.real(np.einsum("km,mn,kn->k", u, Pm, np.conj(u)))
    src = 4 * K_B * R_SOURCE * a2
    # the signal: the EMF's Norton current at m = +1 (v_emf's own), as kabir.closedform drives it
    return NoiseResult(
        lna=lna, taps=taps, switches=sw,
        src_run=fn.temp_k * src.sum(axis=1),
        src_t0_all=T0 * src.sum(axis=1),
        src_t0_sig=T0 * src[:, M + 1],
        src_t0_img=T0 * src[:, M - 1],
        cg=g_emf[:, M + 1],
    )


def figures(res: NoiseResult, res_half: NoiseResult | None = None):
    """[(name, value)]: the worst path's DSB and SSB noise figure, and the shares of the
    added noise at that path."""
    f = res.f_dsb()
    k = int(np.argmax(f))
    nf = 10 * math.log10(f[k])
    out = [("nf_db", nf), ("nf_ssb_db", 10 * math.log10(res.f_ssb()[k])), ("worst_path_nf", k)]
    tot = res.lna[k] + res.taps[k] + res.switches[k] + res.src_t0_all[k] - res.src_run[k]
    out += [
        ("noise_lna_pct", 100 * (res.lna[k] - res.src_run[k]) / tot),
        ("noise_fold_pct", 100 * (res.src_t0_all[k] - res.src_t0_sig[k] - res.src_t0_img[k]) / tot),
        ("noise_taps_pct", 100 * res.taps[k] / tot),
        ("noise_switch_pct", 100 * res.switches[k] / tot),
        ("cg_nf_db", float(np.min(20 * np.log10(np.abs(res.cg))))),
    ]
    if res_half is not None:
        out.append(("nf_trunc_db", nf - 10 * math.log10(float(np.max(res_half.f_dsb())))))
    for name, value in out:
        if not math.isfinite(value):
            raise NoiseError(f"{name} is not finite ({value})")
    return out


# ---- the bench ---------------------------------------------------------------------------


def estimate(bench: Bench):
    """Block runs (six-port, switches, hold capacitors; ideal slots) and the noise deck on
    one bench, folded: [(name, value)]."""
    net, _ = measure_network(bench, ("taps", "switches", "hold"))
    run_deck(bench, "noise", {"flo": float(bench.f_lo), "fif": float(bench.f_if), "msb": int(bench.msb)})
    fn = read_noise(bench.workdir, bench.f_lo, bench.f_if, int(bench.msb))
    for n, voc in net.frontend.voc.items():  # the two decks' EMF runs must agree
        v = fn.v_emf[fn.M + n]
        if np.max(np.abs(v - voc)) > 1e-3 * np.max(np.abs(voc)):
            raise NoiseError(f"noise: open line voltages at tone {n} differ from the six-port run's")
    res = fold(net, fn)
    half = fold(net, fn, fn.M // 2)
    return figures(res, half)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m kabir.noise", description=__doc__.split("\n\n")[0])
    ap.add_argument("--lo", type=float, default=300e6, help="LO frequency, Hz")
    ap.add_argument("--if", dest="f_if", type=float, default=15e6, help="IF, Hz")
    ap.add_argument("--msb", type=int, default=MSB, help="highest sideband folded")
    ap.add_argument("--corner", help="outside signoff: write this locked corner's header")
    ap.add_argument("--cells", default=os.path.join(ROOT, "cells"), help="with --corner: the cells folder")
    ap.add_argument("--workdir", default=os.path.join("build", "noise"), help="with --corner: the run folder")
    args = ap.parse_args(argv)
    try:
        if args.corner:
            header = [corner_header(args.corner, os.path.join(args.workdir, f"header_{args.corner}.sp"))]
            bench = Bench(header, cell_files(args.cells), args.workdir, args.lo, args.f_if, msb=args.msb)
        else:
            bench = signoff_bench(args.lo, args.f_if, msb=args.msb)
        out = estimate(bench)
    except (NoiseError, BlockError, ValueError, OSError) as e:
        print(f"kabir.noise: error: {e}", file=sys.stderr)
        return 1
    for name, value in out:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    for name in bench.runtimes:
        print(f"cputime_{name}_s = {bench.cputimes[name]:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
