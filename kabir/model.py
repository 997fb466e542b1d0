"""The real-number model's parameters, runs and figures [R4, R10, R21].

The model (model/kabir_fold_model.sv: rtl/seq.sv, model/pg_model.sv,
model/npath_model.sv; built by `make model` with Verilator) reads one parameter file
per corner and LO. This module writes it from block runs of that corner and LO only
(kabir.blocks: blk_taps, blk_switches, blk_hold, blk_edges, and blk_enable for the
enable path), runs the model, and measures its basebands with the mixer bench's own
code (kabir.post.tone_windows).

The front end in the model is its per-tone Norton currents (measured: N_n = Y(f_n)
v_oc(n) per volt of EMF at the tones n f_lo + f_if) and its six-port admittance fitted
to a state-space with real poles (`fit_frontend`):

    Y(s) ~ D + s E + sum_p R_p / (s - p),   p fixed on a log grid from F_MIN to the
                                            top sideband msb f_lo + f_if,

D, E, R_p real 6 x 6, by linear least squares over every measured sideband f_if +
m f_lo (|m| <= msb; Y(-f) = conj Y(f)). With NPOLE = 14 the fit is within ~1e-3 of
the largest entry at every sideband, and the closed form on the fitted six-port gives
HRR3 and HRR7 within ~0.01 dB of the measured one. Poles beyond the data leave D and
E unbound (a negative conductance at high frequency, and a growing state update): the
fit refuses a D or E that is not positive.

Gate delays (`gate_delays`): the model makes each phase's logic at the clk5 edges
(pg_model: slot 0 begins at a falling edge); switch gate s follows by

    d_rise[s] = L + rise[s] - s T/10,   d_fall[s] = L + fall[s] - (s+1) T/10,

with rise, fall the edge block run's times after g0's rise (kabir.blocks.parse_edges)
and L the delay of g0's rise after clk5's falling vdd/2 crossing in that run, modulo
one clk5 period (a common delay of every gate, which moves no figure; one clk5 period
is added where an edge would otherwise precede its clk5 edge).

The enable path (`enable_start`): blk_enable starts the front end with an RF tone
on; the envelope of tap B's differential line voltage after bias_en rises is taken as
a delayed first-order start, 1 - exp(-(t - t_en) / tau_en) from t_en (from its 10% and
90% points; at tt the bias's start-up makes most of t_en).

    python3 -m kabir.model                  the `model` bench (signoff command bench)
    python3 -m kabir.model --band ...       the band sweep (make model-band)
    python3 -m kabir.model --mismatch ...   the mismatch sweep (make model-mismatch)
    python3 -m kabir.model --params-from DIR --out FILE   a parameter file from finished runs

The bench prints, from the model's mixer bench (kabir_fold_model_tb) at f_lo:
cg_db, hrr3_db, hrr7_db, phase_err_deg (worst path, as the transistor mixer bench),
and fit_err (the six-port fit's worst relative error). Exits 1, printing no figure,
on any failure (a block run, the fit, the model binary, its table).
"""

from __future__ import annotations

import argparse
import math
import os
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

from . import measure as m
from . import post
from .blocks import (ROOT, BlockError, Bench, _read, _vec, check_op, run_deck, TAP_NODES, GATES)
from .closedform import LINES, NPHASE, TAPS, FrontEnd, Network
from .measure import crossings

NPOLE = 14
F_MIN = 3e7  # Hz, lowest pole of the fit (the highest: the top sideband)
MODEL_BIN = os.path.join(ROOT, "build", "model", "obj", "Vkabir_fold_model_tb")
EDGES_TCK = 1e-9  # blk_edges: clk5 starts at tck (its default) with 40 ps edges
ENABLE_TON = 2e-9  # blk_enable: bias_en rises at ton, 200 ps edge
ENABLE_FINAL = 20e-9  # blk_enable: final envelope from the last 20 ns
MODEL_TONES = (1, 3, 7)


class ModelError(BlockError):
    """A model parameter or run that cannot be made."""


@dataclass
class FrontEndFit:
    """Y(s) = D + s E + sum_p R[p] / (s - poles[p]) (real 6 x 6 D, E, R[p]; poles in rad/s)."""

    d: np.ndarray
    e: np.ndarray
    poles: np.ndarray
    r: np.ndarray
    err: float  # worst |Y_fit - Y| / max |Y| over the sidebands

    def y(self, f) -> np.ndarray:
        s = 2j * np.pi * np.asarray(f, dtype=float)
        out = self.d[None] + s[:, None, None] * self.e[None]
        for p, r in zip(self.poles, self.r):
            out = out + r[None] / (s[:, None, None] - p)
        return out


def fit_frontend(fe: FrontEnd, npole: int = NPOLE, f_min: float = F_MIN, f_max: float | None = None) -> FrontEndFit:
    """The six-port's state-space by least squares on fixed real poles (module doc);
    f_max defaults to the top sideband. ModelError if the fit is not passive at its
    ends (E or D with a negative eigenvalue of its symmetric part: the state update
    would grow)."""
    if f_max is None:
        f_max = fe.M * fe.f_lo + fe.f_if
    if npole < 1 or not (0 < f_min < f_max):
        raise ModelError(f"fit: need npole >= 1 and 0 < f_min < f_max, got {npole}, {f_min:g}, {f_max:g}")
    ms = np.arange(-fe.M, fe.M + 1)
    f = fe.f_if + ms * fe.f_lo
    s = 2j * np.pi * f
    poles = -2 * np.pi * np.logspace(math.log10(f_min), math.log10(f_max), npole)
    basis = np.stack([np.ones_like(s), s] + [1.0 / (s - p) for p in poles], axis=1)
    a = np.vstack([basis.real, basis.imag])
    scale = np.linalg.norm(a, axis=0)
    y = fe.y.reshape(len(f), 36)
    b = np.vstack([y.real, y.imag])
    coef, *_ = np.linalg.lstsq(a / scale, b, rcond=None)
    coef = coef / scale[:, None]
    if not np.all(np.isfinite(coef)):
        raise ModelError("fit: the six-port fit has non-finite coefficients")
    yf = (basis @ coef).reshape(len(f), 6, 6)
    err = float(np.max(np.abs(yf - fe.y).max(axis=(1, 2)) / np.abs(fe.y).max(axis=(1, 2))))
    d, e = coef[0].reshape(6, 6), coef[1].reshape(6, 6)
    for name, mat in (("E", e), ("D", d)):
        low = float(np.linalg.eigvalsh(0.5 * (mat + mat.T)).min())
        if low < 0:
            raise ModelError(f"fit: {name} has a negative eigenvalue ({low:.3g}): the fitted six-port is not "
                             "passive at high frequency")
    return FrontEndFit(d, e, poles, coef[2:].reshape(npole, 6, 6), err)


def fitted_frontend(fe: FrontEnd, fit: FrontEndFit) -> FrontEnd:
    """The measured FrontEnd with its admittance replaced by the fit, the Norton currents
    kept (the model's front end, for the closed form)."""
    ms = np.arange(-fe.M, fe.M + 1)
    yf = fit.y(fe.f_if + ms * fe.f_lo)
    voc = {n: np.linalg.solve(yf[n + fe.M], fe.norton(n)) for n in fe.voc if n <= fe.M}
    return FrontEnd(fe.f_lo, fe.f_if, yf, voc)


def gate_latency(t, clk5, g0, vdd: float, f_lo: float) -> float:
    """L: g0's last rise after the preceding falling vdd/2 crossing of clk5, modulo one
    clk5 period, in (0, T_clk5]."""
    t = np.asarray(t, dtype=float)
    level = vdd / 2
    tf = crossings(t, np.asarray(clk5, dtype=float), level, False)
    tr = crossings(t, np.asarray(g0, dtype=float), level, True)
    if tr.size == 0 or tf.size == 0:
        raise ModelError("edges run: no g0 rise or no clk5 fall (the phases do not run)")
    before = tf[tf < tr[-1]]
    if before.size == 0:
        raise ModelError("edges run: no clk5 fall before g0's last rise")
    tck = 1.0 / (5 * f_lo)
    lat = math.fmod(tr[-1] - before[-1], tck)
    return lat if lat > 0 else lat + tck


def gate_delays(rise, fall, lat: float, f_lo: float):
    """(d_rise[10], d_fall[10]) from the edge times after g0's rise and L (module doc)."""
    T = 1.0 / f_lo
    s = np.arange(NPHASE)
    dr = lat + np.asarray(rise, dtype=float) - s * T / NPHASE
    df = lat + np.asarray(fall, dtype=float) - (s + 1) * T / NPHASE
    # a fall that wraps past the period (phase 9) is measured modulo T
    df = np.where(df < -T / 2, df + T, df)
    # L is known modulo one clk5 period: where an edge would precede the clk5 edge that
    # causes it, count it from the clk5 edge one period earlier
    tck = T / 5
    for _ in range(3):
        if np.all(dr > 0) and np.all(df > 0):
            return dr, df
        dr, df = dr + tck, df + tck
    raise ModelError(f"gate delays must be positive: d_rise {dr * 1e12} ps, d_fall {df * 1e12} ps")


def enable_start(t, bias_en, vp, vn, vdd: float, f_rf: float) -> tuple[float, float]:
    """(t_en, tau_en) from the enable run: the envelope of vp - vn per RF period (half
    its peak-to-peak), its first reach of 10% (t10) and of 90% (t90) of the final
    envelope (the mean of the last ENABLE_FINAL), both counted from bias_en's 50% point,
    fitted by a delayed first-order start 1 - exp(-(t - t_en) / tau_en):

        tau_en = (t90 - t10) / ln 9,   t_en = t10 - tau_en ln(10/9)."""
    t = np.asarray(t, dtype=float)
    try:
        t_on = m.first_crossing(t, np.asarray(bias_en, dtype=float), vdd / 2, rising=True)
    except ValueError as e:
        raise ModelError(f"enable run: bias_en: {e}") from None
    d = np.asarray(vp, dtype=float) - np.asarray(vn, dtype=float)
    T = 1.0 / f_rf
    n = int((t[-1] - t[0]) / T)
    if n < 10:
        raise ModelError(f"enable run: {n} RF periods, need at least 10")
    edges = t[0] + np.arange(n + 1) * T
    env_t, env = [], []
    for a, b in zip(edges[:-1], edges[1:]):
        sel = (t >= a) & (t < b)
        if np.count_nonzero(sel) < 4:
            raise ModelError(f"enable run: fewer than 4 points in the RF period at {a:.4g} s")
        env_t.append(0.5 * (a + b))
        env.append(0.5 * (d[sel].max() - d[sel].min()))
    env_t, env = np.array(env_t), np.array(env)
    final = float(np.mean(env[env_t >= t[-1] - ENABLE_FINAL]))
    if not final > 0:
        raise ModelError("enable run: no tone on tap B's lines at the end")
    pre = env[env_t <= t_on]
    if pre.size and pre.max() > 0.1 * final:
        raise ModelError("enable run: the tone is on tap B's lines before bias_en rises (not off)")

    def reach(frac):
        hit = np.nonzero((env >= frac * final) & (env_t > t_on))[0]
        if hit.size == 0:
            raise ModelError(f"enable run: the envelope never reaches {frac:.0%} of its final value")
        i = int(hit[0])
        if i == 0:
            return float(env_t[0] - t_on)
        y0, y1 = env[i - 1], env[i]
        return float(env_t[i - 1] + (env_t[i] - env_t[i - 1]) * (frac * final - y0) / (y1 - y0) - t_on)

    t10, t90 = reach(0.1), reach(0.9)
    if not t90 > t10:
        raise ModelError(f"enable run: 90% reached at {t90:.4g} s, not after 10% at {t10:.4g} s")
    tau = (t90 - t10) / math.log(9.0)
    return max(t10 - tau * math.log(10.0 / 9.0), 0.0), tau


def run_enable(bench: Bench, rerun: bool = True) -> tuple[float, float]:
    if rerun:
        run_deck(bench, "blk_enable", {"flo": float(bench.f_lo), "fif": float(bench.f_if)})
    op = _read(bench, "blk_enable_op.raw")
    check_op(op, GATES + ["bias_en"], "enable op")
    v = _read(bench, "blk_enable.raw")
    vdd = float(np.median(np.real(_vec(v, "vdd", "enable run"))))
    t = np.real(_vec(v, "time", "enable run"))
    return enable_start(t, np.real(_vec(v, "bias_en", "enable run")), np.real(_vec(v, "xana.bp", "enable run")),
                        np.real(_vec(v, "xana.bn", "enable run")), vdd, bench.f_lo + bench.f_if)


def run_latency(bench: Bench) -> float:
    """L from the edge run already made in bench.workdir."""
    v = _read(bench, "blk_edges.raw")
    vdd = float(np.median(np.real(_vec(v, "vdd", "edges run"))))
    return gate_latency(np.real(_vec(v, "time", "edges run")), np.real(_vec(v, "clk5", "edges run")),
                        np.real(_vec(v, "xana.xcore.g0", "edges run")), vdd, bench.f_lo)


def params_text(net: Network, fit: FrontEndFit, vcm: float, vdd: float, lat: float, enable: tuple,
                source: str) -> str:
    """The model's parameter file (model/npath_model.sv reads it)."""
    fe = net.frontend
    if fe is None or net.edges is None:
        raise ModelError("the Network lacks its measured front end or edges")
    dr, df = gate_delays(*net.edges, lat, net.f_lo)
    lines = [
        "# kabir_fold_model parameters: written by kabir.model from block runs (not edited by hand)",
        f"# from: {source}",
        f"f_lo {net.f_lo:.12g}",
        f"f_if {net.f_if:.12g}",
        f"vdd {vdd:.12g}",
        f"vcm {vcm:.12g}",
        f"c_hold {net.c_hold:.12g}",
        f"c_load {net.c_load:.12g}",
        f"# enable path: gain 1 - exp(-(t - t_en) / tau_en) after bias_en rises (0: at once)",
        f"t_en {enable[0]:.12g}",
        f"tau_en {enable[1]:.12g}",
        f"# gate delays after the clk5 edge that begins the slot (L = {lat:.6g} s)",
    ]
    lines += [f"d_rise {s} {dr[s]:.12g}" for s in range(NPHASE)]
    lines += [f"d_fall {s} {df[s]:.12g}" for s in range(NPHASE)]
    lines.append(f"# six-port fit: {len(fit.poles)} real poles, worst relative error {fit.err:.3g}; lines {' '.join(LINES)}")
    lines += [f"pole {i} {p:.12g}" for i, p in enumerate(fit.poles)]
    lines += [f"d {i} {j} {fit.d[i, j]:.12g}" for i in range(6) for j in range(6)]
    lines += [f"e {i} {j} {fit.e[i, j]:.12g}" for i in range(6) for j in range(6)]
    lines += [f"r {k} {i} {j} {fit.r[k, i, j]:.12g}" for k in range(len(fit.poles)) for i in range(6) for j in range(6)]
    lines.append("# Norton current per volt of EMF at tone n: n line re im")
    for n in sorted(fe.voc):
        if n > fe.M:
            continue
        j = fe.norton(n)
        lines += [f"norton {n} {i} {j[i].real:.12g} {j[i].imag:.12g}" for i in range(6)]
    lines.append("# switches: phase line_node hold_node r_on (nodes: bbkp = 2k, bbkn = 2k+1, lines 10..15)")
    for s, _, _, i, jn, r in net.switches():
        lines.append(f"sw {s} {i} {jn} {r:.12g}")
    return "\n".join(lines) + "\n"


def read_params(path: str) -> tuple[Network, dict]:
    """A parameter file back as the closed form's Network (its front end the fitted
    six-port with the file's Norton currents; edges d_rise[s] + s T/10, d_fall[s] +
    (s+1) T/10, i.e. shifted by the common L) and {name: value} of the scalars."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such parameter file")
    scal, dr, df, poles, d, e, r, nort, sw = {}, {}, {}, {}, {}, {}, {}, {}, []
    with open(path) as f:
        for k, line in enumerate(f, start=1):
            parts = line.split()
            if not parts or parts[0].startswith("#"):
                continue
            key, vals = parts[0], parts[1:]
            try:
                if key in ("f_lo", "f_if", "vdd", "vcm", "c_hold", "c_load", "t_en", "tau_en") and len(vals) == 1:
                    scal[key] = float(vals[0])
                elif key in ("d_rise", "d_fall") and len(vals) == 2:
                    (dr if key == "d_rise" else df)[int(vals[0])] = float(vals[1])
                elif key == "pole" and len(vals) == 2:
                    poles[int(vals[0])] = float(vals[1])
                elif key in ("d", "e") and len(vals) == 3:
                    (d if key == "d" else e)[(int(vals[0]), int(vals[1]))] = float(vals[2])
                elif key == "r" and len(vals) == 4:
                    r[(int(vals[0]), int(vals[1]), int(vals[2]))] = float(vals[3])
                elif key == "norton" and len(vals) == 4:
                    nort[(int(vals[0]), int(vals[1]))] = complex(float(vals[2]), float(vals[3]))
                elif key == "sw" and len(vals) == 4:
                    sw.append((int(vals[0]), int(vals[1]), int(vals[2]), float(vals[3])))
                else:
                    raise ValueError
            except ValueError:
                raise ModelError(f"{path}:{k}: unreadable line {line.strip()!r}") from None
    need = ("f_lo", "f_if", "c_hold", "c_load")
    if any(x not in scal for x in need) or len(dr) != NPHASE or len(df) != NPHASE or not poles \
            or len(d) != 36 or len(e) != 36 or len(sw) != 60 or len(r) != 36 * len(poles):
        raise ModelError(f"{path}: incomplete (scalars, 10 + 10 gate delays, poles, D, E, R, 60 switches)")
    npole = len(poles)
    fit = FrontEndFit(np.array([[d[i, j] for j in range(6)] for i in range(6)]),
                      np.array([[e[i, j] for j in range(6)] for i in range(6)]),
                      np.array([poles[i] for i in range(npole)]),
                      np.array([[[r[k, i, j] for j in range(6)] for i in range(6)] for k in range(npole)]), 0.0)
    f_lo, f_if = scal["f_lo"], scal["f_if"]
    from .closedform import CM_SIDEBANDS, _bb_node, _tap_node

    ms = np.arange(-CM_SIDEBANDS, CM_SIDEBANDS + 1)
    yf = fit.y(f_if + ms * f_lo)
    tones = sorted({n for n, _ in nort})
    voc = {}
    for n in tones:
        if any((n, i) not in nort for i in range(6)):
            raise ModelError(f"{path}: tone {n} lacks a line's Norton current")
        voc[n] = np.linalg.solve(yf[n + CM_SIDEBANDS], np.array([nort[n, i] for i in range(6)]))
    T = 1.0 / f_lo
    s_ = np.arange(NPHASE)
    edges = (np.array([dr[i] for i in range(NPHASE)]) + s_ * T / NPHASE,
             np.array([df[i] for i in range(NPHASE)]) + (s_ + 1) * T / NPHASE)
    net = Network(f_lo=f_lo, f_if=f_if, c_hold=scal["c_hold"], c_load=scal["c_load"], edges=edges)
    # the switch list against the switch map: each (phase, line node, hold node) once
    r_on = np.zeros((NPHASE, 3, 2))
    index = {(ph, _tap_node(ti, side)): (ti, side) for ph in range(NPHASE) for ti in range(3) for side in (0, 1)}
    expect = {(s, i, j) for s, _, _, i, j, _ in net.switches()}
    got = set()
    for ph, line, hold, ron in sw:
        if (ph, line, hold) not in expect or (ph, line, hold) in got:
            raise ModelError(f"{path}: switch (phase {ph}, line node {line}, hold node {hold}) is not the switch map's")
        got.add((ph, line, hold))
        ti, side = index[ph, line]
        r_on[ph, ti, side] = ron
    net.r_on = r_on
    net.frontend = FrontEnd(f_lo, f_if, yf, voc)
    return net, scal


def read_table(path: str) -> dict:
    """The model bench's table -> {name: array}; ModelError if missing or garbled."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no model output (the model did not run)")
    with open(path) as f:
        head = f.readline().split()
        rows = []
        for k, line in enumerate(f, start=2):
            parts = line.split()
            if len(parts) != len(head):
                raise ModelError(f"{path}:{k}: {len(parts)} columns, the header has {len(head)}")
            try:
                rows.append([float(x) for x in parts])
            except ValueError:
                raise ModelError(f"{path}:{k}: not a number in {line.strip()!r}") from None
    if "time" not in head or len(rows) < 2:
        raise ModelError(f"{path}: no time column or fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: non-finite values")
    return {name: data[:, i] for i, name in enumerate(head)}


def run_model(params: str, workdir: str, f_lo: float, f_if: float, emf: float = 0.02, tones=MODEL_TONES,
              binary: str | None = None, extra=()) -> dict:
    """Run the model's mixer bench on a parameter file; its table as vectors."""
    binary = binary or os.environ.get("KABIR_MODEL_BIN", MODEL_BIN)
    if not os.path.isfile(binary):
        raise ModelError(f"{binary}: no model binary (run `make model`)")
    workdir = os.path.abspath(workdir)
    out = os.path.join(workdir, "model_table.txt")
    if os.path.exists(out):
        os.remove(out)
    args = [binary, f"+kabir_fold_params={os.path.abspath(params)}", f"+out={out}", f"+flo={f_lo:.12g}",
            f"+fif={f_if:.12g}", f"+emf={emf:.12g}", "+tones=" + ",".join(str(n) for n in tones), *extra]
    res = subprocess.run(args, cwd=workdir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(workdir, "model.log"), "w") as f:
        f.write(" ".join(args) + "\n" + res.stdout)
    if res.returncode != 0 or "%Error" in res.stdout or "%Fatal" in res.stdout:
        tail = res.stdout.strip().splitlines()[-3:]
        raise ModelError(f"model run failed (exit {res.returncode}): {' / '.join(tail)}")
    return read_table(out)


def window_periods(f_lo: float, f_if: float, most: int = 8) -> int:
    """The fewest IF periods (1 at LO 300 MHz, IF 15 MHz, as the benches measure) that
    also hold a whole number of LO periods, so that the LO-rate ripple on the basebands
    does not leak into the IF bin (at LO 170 MHz one IF period holds 11.33 LO periods,
    and the leak moved HRR3 by 1.4 dB at tt)."""
    ratio = f_lo / f_if
    for k in range(1, most + 1):
        if abs(k * ratio - round(k * ratio)) < 1e-6 * k * ratio:
            return k
    raise ModelError(f"no window of at most {most} IF periods holds whole LO periods (LO/IF = {ratio:.6g})")


def model_figures(vecs: dict, f_lo: float, f_if: float, emf: float, tones=MODEL_TONES, periods: int = 1) -> dict:
    """cg_db, hrr3_db, hrr7_db (those of `tones`), phase_err_deg, worst paths, as kabir.post,
    over `periods` IF periods."""
    t_ph = vecs.get("t_ph0")
    if t_ph is None or not np.any(t_ph > 0):
        raise ModelError("model table: gate 0 never rises (the phases do not run)")
    X, _ = post.tone_windows(vecs, f_lo, f_if, tones, t_ph=float(t_ph[t_ph > 0][0]), periods=periods)
    out = {}
    out["cg_db"], out["worst_path_cg"] = m.cg_db(X[1], emf)
    out["phase_err_deg"], out["worst_path_phase"] = m.phase_err_deg(X[1])
    for n in tones:
        if n != 1:
            out[f"hrr{n}_db"], out[f"worst_path_hrr{n}"] = m.hrr_db(X[1], X[n])
    return out


def tap_vcm(det: dict) -> float:
    return float(np.mean([det["taps"][t].cm for t in TAPS]))


def write_params(bench: Bench, net: Network, det: dict, enable: tuple, source: str, path: str) -> FrontEndFit:
    """The parameter file at `path` from the block runs in bench.workdir (the measured
    Network and its details, the edge run for vdd and L) and the enable start."""
    fit = fit_frontend(net.frontend)
    vdd = float(np.median(np.real(_vec(_read(bench, "blk_edges.raw"), "vdd", "edges run"))))
    text = params_text(net, fit, tap_vcm(det), vdd, run_latency(bench), enable, source)
    with open(path, "w") as f:
        f.write(text)
    return fit


def model_sample(bench: Bench, net: Network, det: dict, enable: tuple, tones=MODEL_TONES, emf: float = 0.02,
                 source: str = "") -> tuple[dict, FrontEndFit]:
    """Parameter file from a measured Network and the enable start (t_en, tau_en), then
    the model's figures."""
    path = os.path.join(bench.workdir, "kabir_fold_model.params")
    fit = write_params(bench, net, det, enable, source or bench.workdir, path)
    k = window_periods(net.f_lo, net.f_if)
    extra = () if k == 1 else (f"+t_first={350e-9 + (k - 1) / net.f_if:.6g}", f"+t_tone={175e-9 + (k - 1) / net.f_if:.6g}")
    vecs = run_model(path, bench.workdir, net.f_lo, net.f_if, emf, tones, extra=extra)
    try:
        figs = model_figures(vecs, net.f_lo, net.f_if, emf, tones, periods=k)
    except post.PostError as e:
        raise ModelError(f"model table: {e}") from None
    figs["fit_err"] = fit.err
    figs["window_periods"] = k
    return figs, fit


def bench_main(args) -> int:
    from .blocks import measure_network, signoff_bench

    try:
        bench = signoff_bench(args.lo, args.f_if)
        net, det = measure_network(bench)
        enable = run_enable(bench)
        figs, _ = model_sample(bench, net, det, enable, source=f"signoff run folder {bench.workdir}")
        figs["t_en_ns"] = enable[0] * 1e9
        figs["tau_en_ns"] = enable[1] * 1e9
    except (BlockError, ValueError, OSError) as e:
        print(f"kabir.model: error: {e}", file=sys.stderr)
        return 1
    for name in ("cg_db", "hrr3_db", "hrr7_db", "phase_err_deg", "fit_err", "t_en_ns", "tau_en_ns"):
        if not np.isfinite(figs[name]):
            print(f"kabir.model: error: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figs.items():
        print(f"{name} = {value}" if isinstance(value, (int, np.integer)) else f"{name} = {value:.4f}")
    return 0


def params_main(args) -> int:
    """Write a parameter file from the finished block runs in a folder (no run)."""
    import glob

    from .blocks import measure_network
    from .blocks import ANALOG

    try:
        folder = args.params_from
        headers = sorted(glob.glob(os.path.join(folder, "header*.sp*")))
        if not headers:
            raise ModelError(f"{folder}: no header file of the block runs")
        cells = args.cells or os.path.join(folder, "cells.spice")
        netlist = [cells, ANALOG] if os.path.isfile(cells) else None
        if netlist is None:
            from .blocks import cell_files
            netlist = cell_files(os.path.join(ROOT, "cells"))
        bench = Bench(headers[:1], netlist, folder, args.lo, args.f_if)
        net, det = measure_network(bench, rerun=False)
        enable = run_enable(bench, rerun=False)
        write_params(bench, net, det, enable, args.source or f"the block runs in {os.path.relpath(folder, ROOT)}",
                     args.out)
    except (BlockError, ValueError, OSError) as e:
        print(f"kabir.model: error: {e}", file=sys.stderr)
        return 1
    return 0


# ---- sweeps (make model-band, make model-mismatch): the model over the band and over
# mismatch, each point from its own block runs; every point recorded, failures too ----

SWEEP_COLUMNS = ("corner", "seed", "lo_hz", "cg_db", "hrr3_db", "hrr7_db", "phase_err_deg", "fit_err",
                 "worst_path_hrr3", "worst_path_hrr7", "cf_hrr3_db", "cf_hrr7_db", "status")


def sweep_netlist() -> list:
    """The netlist the CI benches simulate: the leaves (npath_core as its merged
    extraction, `make layout`) and the analog level."""
    from .blocks import CELLS
    from .blocks import ANALOG

    files = [os.path.join(ROOT, "cells", f"{c}.spice") for c in CELLS if c != "npath_core"]
    files.insert(CELLS.index("npath_core"), os.path.join(ROOT, "build", "extracted", "npath_core_merged.spice"))
    files.append(ANALOG)
    missing = [f for f in files if not os.path.isfile(f)]
    if missing:
        raise ModelError("missing netlists (run `make setup`): " + ", ".join(missing))
    return files


def sweep_point(corner: str, seed: int | None, lo: float, f_if: float, workdir: str, reuse: bool = False) -> dict:
    """Block runs at one corner (nominal, or mismatch sample `seed`) and LO, then the model.
    reuse: read the block runs finished in the folder for this header, if all are there."""
    from .blocks import corner_header, measure_network
    from .mismatch import sample_header

    os.makedirs(workdir, exist_ok=True)
    hpath = os.path.join(workdir, "header.sp")
    old = open(hpath).read() if os.path.isfile(hpath) else None
    header = sample_header(corner, seed, hpath) if seed else corner_header(corner, hpath)
    bench = Bench([header], sweep_netlist(), workdir, lo, f_if)
    net = None
    if reuse and old == open(hpath).read():
        try:
            net, det = measure_network(bench, rerun=False)
        except (BlockError, OSError):
            net = None
    if net is None:
        net, det = measure_network(bench)
    figs, _ = model_sample(bench, net, det, (0.0, 0.0),
                           source=f"{corner}{f' sample {seed}' if seed else ''}, LO {lo:g} Hz, in {workdir}")
    from .closedform import baseband

    c = {n: baseband(net, n) for n in (1, 3, 7)}
    from .blocks import logged_times

    cpu = sum((logged_times(workdir, d) or (0.0, 0.0))[1] for d in ("blk_taps", "blk_switches", "blk_hold", "blk_edges"))
    figs.update(corner=corner, seed=seed or 0, lo_hz=lo, status="ok", cpu_min=cpu / 60,
                cf_hrr3_db=m.hrr_db(c[1], c[3])[0], cf_hrr7_db=m.hrr_db(c[1], c[7])[0])
    return figs


def sweep_record(kind: str, points: list, command: str) -> str:
    import datetime

    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    title = {"band": "The model over the band", "mismatch": "The model over mismatch samples"}[kind]
    out = [f"# {title}", "", f"Date: {when}. Written by `{command}` (kabir.model).", "",
           "Each point: the block runs (blk_taps, blk_switches, blk_hold, blk_edges) at its corner (and mismatch "
           "sample) and LO, on the cells and the drawn core's merged extraction, then the real-number model's "
           "mixer bench on the parameter file written from them (IF 15 MHz, EMF 20 mV, measured over the fewest whole IF "
           "periods that hold whole LO periods: one at 300 MHz as the benches, three at 170, 200, 250 and 350 MHz, so "
           "that the LO-rate ripple does not leak into the IF bin; the enable path is not "
           "run: the front end starts at once, which no figure here sees). Figures are the model's "
           "(worst of the five paths); a failed point is listed with its error.", "",
           "| corner | sample | LO (MHz) | cg (dB) | HRR3 (dB) | HRR7 (dB) | phase error (deg) | fit error | "
           "closed form HRR3 / HRR7 (dB) | CPU-min | status |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for p in points:
        if p["status"] == "ok":
            out.append(f"| {p['corner']} | {p['seed'] or 'nominal'} | {p['lo_hz'] / 1e6:.0f} | {p['cg_db']:.2f} | "
                       f"{p['hrr3_db']:.2f} | {p['hrr7_db']:.2f} | {p['phase_err_deg']:.3f} | {p['fit_err']:.1e} | "
                       + (f"{p['cf_hrr3_db']:.2f} / {p['cf_hrr7_db']:.2f}" if "cf_hrr3_db" in p else "")
                       + f" | {p['cpu_min']:.1f} | ok |")
        else:
            out.append(f"| {p['corner']} | {p['seed'] or 'nominal'} | {p['lo_hz'] / 1e6:.0f} | | | | | | | | "
                       f"failed: {p['status']} |")
    ok = [p for p in points if p["status"] == "ok"]
    if ok:
        out += ["", f"Worst over the {len(ok)} finished points: HRR3 {min(p['hrr3_db'] for p in ok):.2f} dB, "
                f"HRR7 {min(p['hrr7_db'] for p in ok):.2f} dB, cg {min(p['cg_db'] for p in ok):.2f} dB; "
                f"{len(points) - len(ok)} failed."]
    return "\n".join(out) + "\n"


def sweep_csv(points: list) -> str:
    lines = ["# generated by kabir.model (make model-band / model-mismatch); the record beside it says the run",
             ",".join(SWEEP_COLUMNS)]
    for p in points:
        lines.append(",".join(str(p.get(c, "")) if not isinstance(p.get(c), float) else f"{p[c]:.6g}"
                              for c in SWEEP_COLUMNS))
    return "\n".join(lines) + "\n"


def parse_seed_range(text: str) -> list:
    """'1-48' or '3,5,9' -> seeds."""
    try:
        if "-" in text:
            a, b = (int(x) for x in text.split("-"))
            seeds = list(range(a, b + 1))
        else:
            seeds = [int(x) for x in text.split(",")]
    except ValueError:
        raise ModelError(f"seeds {text!r}: give A-B or a comma list of positive integers") from None
    if not seeds or min(seeds) < 1:
        raise ModelError(f"seeds {text!r}: give positive integers")
    return seeds


def sweep_main(args, kind: str) -> int:
    from concurrent.futures import ThreadPoolExecutor

    from .blocks import read_corners

    try:
        corners = list(read_corners()) if args.corners == "all" else args.corners.split(",")
        for c in corners:
            if c not in read_corners():
                raise ModelError(f"corner {c!r} is not a locked corner")
        los = [float(x) for x in args.los.split(",")]
        seeds = parse_seed_range(args.seeds) if kind == "mismatch" else [None]
        sweep_netlist()
        if not os.path.isfile(os.environ.get("KABIR_MODEL_BIN", MODEL_BIN)):
            raise ModelError("the model is not built (make model)")
    except (ModelError, ValueError) as e:
        print(f"kabir.model: error: {e}", file=sys.stderr)
        return 1
    jobs = [(c, sd, lo) for c in corners for lo in los for sd in seeds]

    def one(job):
        c, sd, lo = job
        wd = os.path.join(args.workdir, f"{c}{f'_seed{sd}' if sd else ''}_lo{lo / 1e6:.0f}")
        try:
            return sweep_point(c, sd, lo, args.f_if, wd, args.reuse)
        except (BlockError, ValueError, OSError, post.PostError) as e:
            return {"corner": c, "seed": sd or 0, "lo_hz": lo, "status": str(e).replace("|", "/")}

    points = []
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        for p in pool.map(one, jobs):
            points.append(p)
            tag = f"{p['corner']} {'sample ' + str(p['seed']) if p['seed'] else 'nominal'} LO {p['lo_hz'] / 1e6:.0f} MHz"
            if p["status"] == "ok":
                print(f"{tag}: cg {p['cg_db']:.2f} dB, HRR3 {p['hrr3_db']:.2f} dB, HRR7 {p['hrr7_db']:.2f} dB")
            else:
                print(f"{tag}: FAILED: {p['status']}")
            sys.stdout.flush()
    command = " ".join(["python3 -m kabir.model"] + list(args.argv))
    if args.record:
        with open(args.record, "w") as f:
            f.write(sweep_record(kind, points, command))
        with open(os.path.splitext(args.record)[0] + ".csv", "w") as f:
            f.write(sweep_csv(points))
    return 0 if all(p["status"] == "ok" for p in points) else 1


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m kabir.model", description=__doc__.split("\n\n")[0])
    ap.add_argument("--lo", type=float, default=300e6, help="LO frequency, Hz")
    ap.add_argument("--if", dest="f_if", type=float, default=15e6, help="IF, Hz")
    ap.add_argument("--params-from", help="write a parameter file from the finished block runs in this folder")
    ap.add_argument("--cells", help="--params-from: the cells netlist of those runs (default: FOLDER/cells.spice, "
                    "else cells/)")
    ap.add_argument("--out", help="--params-from: the parameter file to write")
    ap.add_argument("--source", help="--params-from: the 'from:' line of the file")
    ap.add_argument("--band", action="store_true", help="the band sweep (corners x LOs)")
    ap.add_argument("--mismatch", action="store_true", help="the mismatch sweep (corners x seeds, at --los)")
    ap.add_argument("--corners", default="all", help="sweeps: comma list of locked corners, or all")
    ap.add_argument("--los", default="170e6,200e6,250e6,300e6,350e6", help="sweeps: comma list of LOs, Hz")
    ap.add_argument("--seeds", default="1-16", help="--mismatch: A-B or a comma list of samples")
    ap.add_argument("--jobs", type=int, default=4, help="sweeps: points at a time (one ngspice each)")
    ap.add_argument("--workdir", default=os.path.join(ROOT, "build", "model-sweep"), help="sweeps: run folder")
    ap.add_argument("--record", help="sweeps: write the markdown record here (and a .csv beside it)")
    ap.add_argument("--reuse", action="store_true", help="sweeps: read a point's finished block runs (same header)")
    args = ap.parse_args(argv)
    args.argv = list(argv if argv is not None else sys.argv[1:])
    if args.band or args.mismatch:
        return sweep_main(args, "band" if args.band else "mismatch")
    if args.params_from:
        if not args.out:
            print("kabir.model: error: give --out with --params-from", file=sys.stderr)
            return 1
        return params_main(args)
    return bench_main(args)


if __name__ == "__main__":
    sys.exit(main())
