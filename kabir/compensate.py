"""One pair of A/C load factors for a set of (corner, LO) points [R6].

The cell sets taps A and C to R_A = ka R0 and R_C = kc R0 (cells/taps.spice); the
closed form (kabir.closedform) on a point's measured Network scales them further by
the relative factors (k_a, k_c) of the Network: `_loaded_frontend` divides the real
part of the tap's self block of Y by k and keeps its Norton current, so the tap's
open line voltage and its output resistance both scale by about k. This module picks
ONE relative pair for all the points given, by minimax:

    maximise  min over points p, paths j, harmonics n in (3, 7) of HRR_n(p, j),
    HRR_n(p, j) = -20 log10 |r_pjn|,   r_pjn = c_j(n) / c_j(1)  (point p's baseband),

i.e. minimise the largest residue |r_pjn|. The residues are smooth in (k_a, k_c); the
solver linearises them at the present pair (finite differences), minimises the largest
|r + J d| of the linear model over a grid inside a trust box |d_i| <= delta, and takes
the step if the exact worst improves (else halves delta); it stops when delta or the
step falls below TOL.

Each evaluation is one conversion matrix per point (the same matrix serves n = 1, 3, 7:
one LU, three right-hand sides) truncated at M_FAST sidebands and Richardson-extrapolated
from M_FAST and M_FAST/2 as kabir.closedform.baseband_cm does at its default M (the
front end's 80). On a measured front end that truncation alone is 0.2-0.7 dB off at
M 16-40 (tt 170 MHz), so the solve adds a per-point correction, the full-M residues
less the M_FAST ones at the present pair (about 20 x the fast solve's cost), and takes it
again at the new pair until the pair stays put; within +-0.05 of the pair the corrected
residues are within ~2e-4 of the full M's (`verify`). The figures reported are the full M's.

The cell's absolute factors are the relative ones times the ka, kc of the taps.spice
that the point's runs included (read from its blk_taps.sp); every point must share them.

The hold factor a = T_slot / (2 (R_th + R_on) C_hold) (kabir.closedform.a_factor), and
the baseband pole from the averaged hold equation (closedform's module doc),

    f_pole = d / (2 pi 2 (R_th + R_on) (C_hold + C_L/2)) = (6 / 2 pi) a f_lo C_hold / (C_hold + C_L/2),

d = 0.6 (a path is connected 6 of 10 slots); 6/(2 pi) = 0.955. `--hold-scale s` scales
every point's C_hold by s (a by 1/s) before the solve.

A point is a folder of block runs as kabir.model.sweep_point leaves them (header.sp,
blk_taps.sp and the blk_* raw files); its Network is cached in network.pkl in that
folder, keyed by the names, sizes and times of the files it was read from.

    python3 -m kabir.compensate FOLDER... [--hold-scale S] [--at KA_REL,KC_REL] [--verify]
                                          [--m M] [--record FILE.md] [--no-cache]
"""

from __future__ import annotations

import argparse
import dataclasses
import glob
import math
import os
import pickle
import re
import sys
from dataclasses import dataclass

import numpy as np
import scipy.linalg

from .blocks import ANALOG, BlockError, Bench, measure_network
from .closedform import (CM_ORDER, NNODE, NPATH, Network, _bb_node, a_factor, baseband_cm,
                         conversion_system)

HARMONICS = (3, 7)
M_FAST = 24  # sidebands of the fast solve, with the full-M correction (docs/runs/compensate.md)
CACHE = "network.pkl"
CACHE_VERSION = 1
D_SLOTS = 0.6  # a path is connected 6 of the 10 slots
TOL = 2e-5  # relative-factor resolution of the solve
FD_STEP = 1e-3  # finite-difference step of the Jacobian
GRID = 81  # grid points a side of the trust box (linear model)
K_BOUNDS = (0.7, 1.4)  # relative factors searched, when the cell's are not known
# The cell's absolute ka, kc: its bias-only units are (13/k - 8) WU wide, which must keep
# at least half a unit (two 2.75 um fingers): k <= 13/8.5; below 0.7 tap A/C would carry
# 1.86x tap B's tail current.
CELL_K_BOUNDS = (0.7, 13 / 8.5)
MAX_STEPS = 80  # trust-region steps (a solve takes ~15)
MAX_OUTER = 5  # truncation-correction rounds (two or three suffice)
TOL_OUTER = 1e-4  # the pair moved less than this in a round: done


class CompensateError(RuntimeError):
    """A point that cannot be read, or a set that cannot be solved."""


@dataclass
class Point:
    name: str  # folder name, e.g. tt_lo170
    net: Network
    cell_k: tuple  # (ka, kc) of the taps.spice its runs included


# ---- reading the points ------------------------------------------------------------


def _deck_params(path: str) -> dict:
    """The `.param name=value` overrides of a run wrapper (kabir.blocks.wrapper_text)."""
    out = {}
    for line in open(path):
        m = re.match(r"\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", line)
        if m:
            out[m.group(1)] = m.group(2)
    return out


def cell_factors(taps_spice: str) -> tuple:
    """(ka, kc) from the `.param ka=... kc=...` line of a taps cell."""
    if not os.path.isfile(taps_spice):
        raise CompensateError(f"{taps_spice}: no such taps cell")
    text = open(taps_spice).read()
    got = {}
    for name in ("ka", "kc"):
        m = re.search(rf"^\s*\.param\b[^\n]*?\b{name}\s*=\s*([0-9.eE+-]+)", text, re.M)
        if not m:
            raise CompensateError(f"{taps_spice}: no .param {name}= line")
        got[name] = float(m.group(1))
        if not got[name] > 0:
            raise CompensateError(f"{taps_spice}: {name} = {got[name]} is not positive")
    return got["ka"], got["kc"]


def _taps_include(deck: str) -> str:
    incs = re.findall(r'^\s*\.include\s+"([^"]+)"', open(deck).read(), re.M)
    taps = [p for p in incs if os.path.basename(p).startswith("taps") and p.endswith(".spice")]
    if len(taps) != 1:
        raise CompensateError(f"{deck}: expected one taps*.spice include, found {len(taps)}")
    return taps[0]


def _cache_key(folder: str) -> list:
    files = sorted(glob.glob(os.path.join(folder, "blk_*.raw")) + [os.path.join(folder, "blk_taps.sp"),
                                                                    os.path.join(folder, "header.sp")])
    return [CACHE_VERSION] + [(os.path.basename(f), os.path.getsize(f), os.stat(f).st_mtime_ns) for f in files]


def load_point(folder: str, use_cache: bool = True) -> Point:
    """The Network of the finished block runs in `folder` (read, never run), cached."""
    folder = os.path.abspath(folder)
    deck = os.path.join(folder, "blk_taps.sp")
    header = os.path.join(folder, "header.sp")
    for f in (deck, header):
        if not os.path.isfile(f):
            raise CompensateError(f"{folder}: no {os.path.basename(f)} (not a folder of block runs)")
    par = _deck_params(deck)
    try:
        f_lo, f_if = float(par["flo"]), float(par["fif"])
        msb = int(par["msb"])
    except (KeyError, ValueError):
        raise CompensateError(f"{deck}: no usable flo, fif, msb parameters") from None
    cell_k = cell_factors(_taps_include(deck))
    key = _cache_key(folder)
    cache = os.path.join(folder, CACHE)
    if use_cache and os.path.isfile(cache):
        try:
            with open(cache, "rb") as f:
                saved = pickle.load(f)
            if saved.get("key") == key:
                return Point(os.path.basename(folder), saved["net"], cell_k)
        except (pickle.UnpicklingError, EOFError, AttributeError, KeyError, TypeError):
            pass  # a stale or broken cache is read again from the runs
    try:
        bench = Bench([header], [ANALOG], folder, f_lo, f_if, msb=msb)
        net, _ = measure_network(bench, rerun=False)
    except (BlockError, OSError, ValueError) as e:
        raise CompensateError(f"{folder}: {e}") from None
    try:
        with open(cache, "wb") as f:
            pickle.dump({"key": key, "net": net}, f)
    except OSError:
        pass  # a read-only folder: no cache
    return Point(os.path.basename(folder), net, cell_k)


def common_cell_factors(points) -> tuple:
    ks = {p.cell_k for p in points}
    if len(ks) != 1:
        raise CompensateError(f"the points were run with different cell factors {sorted(ks)}: "
                              "relative factors would mean different cells")
    return ks.pop()


# ---- the closed form at a pair of relative factors ----------------------------------


def _solve(net: Network, M: int) -> dict:
    """{n: c (5,)} for n = 1, 3, 7 from one conversion matrix at M (one LU)."""
    A, _, fe = conversion_system(net, M)
    lu = scipy.linalg.lu_factor(A, check_finite=False)
    out = {}
    for n in (1,) + HARMONICS:
        rhs = np.zeros(A.shape[0], dtype=complex)
        rhs[(n + M) * NNODE + 2 * NPATH:(n + M + 1) * NNODE] = fe.norton(n)
        x = scipy.linalg.lu_solve(lu, rhs, check_finite=False)
        v0 = x[M * NNODE:(M + 1) * NNODE]
        out[n] = np.array([v0[_bb_node(k, 0)] - v0[_bb_node(k, 1)] for k in range(NPATH)])
    return out


def responses(net: Network, k_rel=(1.0, 1.0), M: int = M_FAST) -> dict:
    """{n: c (5,)}, n = 1, 3, 7, of net with relative load factors k_rel, at M sidebands
    Richardson-extrapolated from M and M/2 (as closedform.baseband_cm)."""
    if net.frontend is None:
        raise CompensateError("the Network has no measured front end")
    if M > net.frontend.M or M // 2 < max(HARMONICS) + 1:
        raise CompensateError(f"M = {M}: need {2 * (max(HARMONICS) + 1)} <= M <= {net.frontend.M}")
    trial = dataclasses.replace(net, k_a=float(k_rel[0]), k_c=float(k_rel[1]))
    full, half = _solve(trial, M), _solve(trial, M // 2)
    q = (M / (M // 2)) ** CM_ORDER
    return {n: (q * full[n] - half[n]) / (q - 1) for n in full}


def residues(resp: dict) -> np.ndarray:
    """r[n_index, path] = c_path(n) / c_path(1), n over HARMONICS."""
    return np.array([resp[n] / resp[1] for n in HARMONICS])


def hrr_table(resp: dict) -> np.ndarray:
    """HRR (dB) [n_index, path]."""
    return -20.0 * np.log10(np.abs(residues(resp)))


def worst(tables: dict):
    """Worst (lowest) HRR over {point: hrr[n_index, path]}: (dB, point, harmonic n, path).
    Per harmonic: worst_per_n[n] = (dB, point, path)."""
    best = None
    per_n = {}
    for name, t in tables.items():
        t = np.asarray(t, dtype=float)
        if t.shape != (len(HARMONICS), NPATH) or not np.all(np.isfinite(t)):
            raise CompensateError(f"{name}: HRR table must be {len(HARMONICS)} x {NPATH} finite values")
        for i, n in enumerate(HARMONICS):
            j = int(np.argmin(t[i]))
            if n not in per_n or t[i, j] < per_n[n][0]:
                per_n[n] = (float(t[i, j]), name, j)
            if best is None or t[i, j] < best[0]:
                best = (float(t[i, j]), name, n, j)
    if best is None:
        raise CompensateError("no points")
    return best, per_n


def scaled_hold(net: Network, scale: float) -> Network:
    """net with C_hold x scale (a / scale), as closedform.with_a sets it."""
    if not scale > 0:
        raise CompensateError(f"hold scale {scale!r} must be positive")
    return dataclasses.replace(net, c_hold=net.c_hold * scale)


def pole_hz(net: Network) -> float:
    """Baseband pole of the averaged hold equation (module doc)."""
    return D_SLOTS * 10 / (2 * math.pi) * a_factor(net) * net.f_lo * net.c_hold / (net.c_hold + net.c_load / 2)


# ---- the minimax -----------------------------------------------------------------


@dataclass
class Result:
    k_rel: tuple
    worst: tuple  # (dB, point, n, path)
    per_n: dict  # {n: (dB, point, path)}
    tables: dict  # {point: hrr[n_index, path]} at k_rel
    evals: int


def _evaluate(nets: dict, k, M, corr=None):
    """({name: residues}, largest |residue|) at relative pair k, M sidebands, plus the
    per-point truncation correction corr (full-M residues less M's, at the outer pair)."""
    res = {}
    for name, net in nets.items():
        r = residues(responses(net, k, M))
        res[name] = r + corr[name] if corr is not None else r
    return res, max(float(np.max(np.abs(r))) for r in res.values())


def _full_m(net: Network) -> int:
    return net.frontend.M if net.frontend is not None else 0


def _correction(nets: dict, k, M) -> dict:
    """{name: residues at the point's full M less those at M}, at pair k."""
    return {name: residues(responses(net, k, _full_m(net))) - residues(responses(net, k, M))
            for name, net in nets.items()}


def _trust_region(nets: dict, k, M, corr, delta: float, bounds):
    """The inner solve on the corrected fast residues (module doc): (k, evaluations)."""
    k = np.array(k, dtype=float)
    res, cur = _evaluate(nets, k, M, corr)
    evals = 1
    names = list(nets)
    for _ in range(MAX_STEPS):
        if delta <= TOL:
            break
        r0 = np.concatenate([res[nm].ravel() for nm in names])
        jac = []
        for i in range(2):
            kp = k.copy()
            kp[i] += FD_STEP
            rp, _ = _evaluate(nets, kp, M, corr)
            evals += 1
            jac.append((np.concatenate([rp[nm].ravel() for nm in names]) - r0) / FD_STEP)
        g = np.linspace(-delta, delta, GRID)
        da, dc = np.meshgrid(g, g, indexing="ij")
        model = np.abs(r0[None, None, :] + da[..., None] * jac[0] + dc[..., None] * jac[1]).max(axis=2)
        i, j = np.unravel_index(int(np.argmin(model)), model.shape)
        step = np.array([g[i], g[j]])
        trial = np.clip(k + step, bounds[0], bounds[1])
        rt, val = _evaluate(nets, trial, M, corr)
        evals += 1
        if val < cur:
            k, res, cur = trial, rt, val
            moved = float(np.max(np.abs(step)))
            if moved < TOL:
                break
            if moved < delta:  # the model's optimum lies inside the box: shrink to it
                delta = max(2 * moved, 2 * delta / (GRID - 1))
        else:
            delta /= 2
    return k, evals


def rel_bounds(cell_k=None):
    """(low[2], high[2]) of the relative factors: CELL_K_BOUNDS over the cell's ka, kc,
    or K_BOUNDS when they are not known."""
    if cell_k is None:
        return np.full(2, K_BOUNDS[0]), np.full(2, K_BOUNDS[1])
    ck = np.asarray(cell_k, dtype=float)
    return CELL_K_BOUNDS[0] / ck, CELL_K_BOUNDS[1] / ck


def choose(nets: dict, M: int = M_FAST, start=(1.0, 1.0), delta: float = 0.08, cell_k=None) -> Result:
    """The relative pair maximising the worst HRR3/HRR7 over {name: Network} (module doc).

    Outer loop: the truncation correction (full M less M) at the present pair, then the
    trust-region solve on the corrected M-sideband residues; again from the new pair
    until it moves less than TOL_OUTER. The figures returned are the full M's at the pair."""
    if not nets:
        raise CompensateError("no points to compensate")
    bounds = rel_bounds(cell_k)
    k = np.clip(np.array(start, dtype=float), *bounds)
    evals = 0
    for _ in range(MAX_OUTER):
        corr = _correction(nets, k, M)
        new, n = _trust_region(nets, k, M, corr, delta, bounds)
        evals += n
        moved = float(np.max(np.abs(new - k)))
        k = new
        delta = max(4 * moved, 50 * TOL)
        if moved < TOL_OUTER:
            break
    return fixed(nets, k, None, evals)


def fixed(nets: dict, k_rel, M: int | None = None, evals: int = 1) -> Result:
    """The figures at a given relative pair (no solve); M None: each point's full M."""
    tables = {nm: hrr_table(responses(net, k_rel, M or _full_m(net))) for nm, net in nets.items()}
    w, per_n = worst(tables)
    return Result((float(k_rel[0]), float(k_rel[1])), w, per_n, tables, evals)


def verify(nets: dict, k_rel, M: int = M_FAST, step: float = 0.01) -> float:
    """What the solve relies on: the corrected M-sideband HRR (correction taken at k_rel)
    against the full M's at k_rel +- step on each factor; the largest difference (dB).
    Also checks that the full-M solve is closedform.baseband_cm's at k_rel."""
    k = np.asarray(k_rel, dtype=float)
    corr = _correction(nets, k, M)
    worst_d = 0.0
    for name, net in nets.items():
        trial = dataclasses.replace(net, k_a=float(k[0]), k_c=float(k[1]))
        ref = hrr_table({n: baseband_cm(trial, n) for n in (1,) + HARMONICS})
        worst_d = max(worst_d, float(np.max(np.abs(hrr_table(responses(net, k, _full_m(net))) - ref))))
        for d in ((step, 0), (-step, 0), (0, step), (0, -step)):
            kk = k + np.array(d)
            fast = -20.0 * np.log10(np.abs(residues(responses(net, kk, M)) + corr[name]))
            full = hrr_table(responses(net, kk, _full_m(net)))
            worst_d = max(worst_d, float(np.max(np.abs(fast - full))))
    return worst_d


# ---- command -----------------------------------------------------------------------


def report(points, result: Result, cell_k, scale: float, M: int) -> str:
    ka, kc = cell_k
    kr = result.k_rel
    w = result.worst
    lo, hi = rel_bounds(cell_k)
    at_bound = [f"k_{t} at its bound" for i, t in enumerate("ac") if min(abs(kr[i] - lo[i]), abs(kr[i] - hi[i])) < 1e-4]
    lines = [f"points: {len(points)}; C_hold x {scale:g}; M = {M}; {result.evals} evaluations",
             f"relative k_a = {kr[0]:.4f}, k_c = {kr[1]:.4f}",
             f"cell ka = {ka * kr[0]:.4f}, kc = {kc * kr[1]:.4f}   (present ka = {ka:g}, kc = {kc:g})"
             + (f"   [{', '.join(at_bound)}: cell k in {CELL_K_BOUNDS[0]:g}..{CELL_K_BOUNDS[1]:.4f}]" if at_bound else ""),
             f"worst HRR = {w[0]:.2f} dB: HRR{w[2]} at {w[1]} path {w[3]}"]
    for n in HARMONICS:
        d, nm, j = result.per_n[n]
        lines.append(f"worst HRR{n} = {d:.2f} dB at {nm} path {j}")
    lines += ["", "| point | LO (MHz) | a | pole (MHz) | HRR3 (dB) | HRR7 (dB) |", "|---|---|---|---|---|---|"]
    for p in points:
        t = result.tables[p.name]
        lines.append(f"| {p.name} | {p.net.f_lo / 1e6:.0f} | {a_factor(p.net):.3f} | {pole_hz(p.net) / 1e6:.1f} | "
                     f"{t[0].min():.2f} | {t[1].min():.2f} |")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m kabir.compensate", description=__doc__.split("\n\n")[0])
    ap.add_argument("folders", nargs="+", help="folders of finished block runs (kabir.model sweep points)")
    ap.add_argument("--hold-scale", type=float, default=1.0, help="scale every point's C_hold (a / scale)")
    ap.add_argument("--at", help="KA_REL,KC_REL: evaluate this relative pair instead of choosing one")
    ap.add_argument("--m", type=int, default=M_FAST, help=f"sidebands of the fast solve (default {M_FAST})")
    ap.add_argument("--verify", action="store_true", help="re-solve the pair at the default M (slow)")
    ap.add_argument("--no-cache", action="store_true", help="read the runs again, ignoring network.pkl")
    ap.add_argument("--record", help="append the report to this markdown file")
    args = ap.parse_args(argv)
    try:
        points = [load_point(f, use_cache=not args.no_cache) for f in args.folders]
        if len({p.name for p in points}) != len(points):
            raise CompensateError("two folders share a name")
        cell_k = common_cell_factors(points)
        points = [Point(p.name, scaled_hold(p.net, args.hold_scale), p.cell_k) for p in points]
        nets = {p.name: p.net for p in points}
        if args.at:
            try:
                k = tuple(float(x) for x in args.at.split(","))
            except ValueError:
                k = ()
            if len(k) != 2 or not all(v > 0 for v in k):
                raise CompensateError(f"--at {args.at!r}: give two positive relative factors KA,KC")
            result = fixed(nets, k)
        else:
            result = choose(nets, args.m, cell_k=cell_k)
        text = report(points, result, cell_k, args.hold_scale, args.m)
        if args.verify:
            text += (f"\nverify: corrected M = {args.m} HRR within {verify(nets, result.k_rel, args.m):.3f} dB "
                     "of the default M at the pair +- 0.01\n")
    except (CompensateError, ValueError) as e:
        print(f"kabir.compensate: error: {e}", file=sys.stderr)
        return 1
    print(text, end="")
    if args.record:
        with open(args.record, "a") as f:
            f.write(f"\n`python3 -m kabir.compensate {' '.join(argv if argv is not None else sys.argv[1:])}`\n\n"
                    "```\n" + text + "```\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
