"""Bench post-processors: figures from the benches' raw files.

    python3 -m kabir.post mixer  [--lo 300e6] [--if 15e6] [--emf 0.02] [--raw FILE]
    python3 -m kabir.post late_clk5 [--lo 300e6] [--if 15e6] [--raw FILE]
    python3 -m kabir.post iip3   [--lo 300e6] [--f1 15e6] [--f2 22.5e6] [--pin-dbm -34] [--raw FILE]
    python3 -m kabir.post frontend [--frf 315e6] [--dir FOLDER]

The raw file defaults to $SIGNOFF_DIR/<bench>.raw. Where signoff sweeps a deck's
parameter (a row's `at`, or `signoff sim --at`), it sets SIGNOFF_<NAME>: the defaults of
--emf and --lo are then $SIGNOFF_EMF and $SIGNOFF_FLO (the decks' .param emf and flo),
so that a figure is measured at the level and LO the deck ran at. Figures are printed one per
line as ``name = number``, with information lines (worst path indices) in the
same form. Any failure (missing or garbled raw file, missing vector, window off
the data, wrong LO period) prints a message on stderr, no figure, and exits 1.

Vectors (lower case, bare or as v(name)):
  mixer.raw : time, en, bb0p..bb4n, ph0, tone, vdd, idd
  late_clk5.raw: time, clk5, bb0p..bb4n, vdd
  iip3.raw  : time, bb0p..bb4n, ph0, vdd
  frontend_0.002.raw, frontend_0.02.raw, frontend_0.0356.raw: time, lp ln ap an bp bn cp cn
"""

from __future__ import annotations

import argparse
import math
import os
import sys

import numpy as np

from . import measure as m
from .raw import RawError, read_raw

SETTLE = 100e-9  # settling after the phases start or a tone changes, s
PERIOD_TOL = 0.01  # ph0 period must match 1/LO within 1 %
TONES = (1, 3, 7)  # harmonic index of the RF tone: LO+IF, 3LO+IF, 7LO+IF


class PostError(Exception):
    """A bench result that cannot be measured."""


def vector(vecs: dict, name: str) -> np.ndarray:
    """The vector `name`, bare or as v(name)."""
    for key in (name, f"v({name})"):
        if key in vecs:
            return np.real(np.asarray(vecs[key]))
    raise PostError(f"missing vector {name!r} in the raw file")


def paths(vecs: dict) -> list[np.ndarray]:
    """Differential baseband v(bbkp) - v(bbkn) of the five paths."""
    return [vector(vecs, f"bb{k}p") - vector(vecs, f"bb{k}n") for k in range(m.NPATH)]


def supply(vecs: dict) -> float:
    """Supply voltage: median of the vdd vector."""
    vdd = float(np.median(vector(vecs, "vdd")))
    if not vdd > 0:
        raise PostError(f"supply voltage {vdd:g} V is not positive")
    return vdd


def phase_start(vecs: dict, lo: float) -> float:
    """First rising crossing of ph0 through vdd/2; checks every ph0 period against 1/lo."""
    t = vector(vecs, "time")
    ph0 = vector(vecs, "ph0")
    tc = m.rising_crossings(t, ph0, supply(vecs) / 2)
    if tc.size < 2:
        raise PostError(f"ph0 has {tc.size} rising crossings of vdd/2: the phases do not run")
    periods = np.diff(tc)
    bad = np.abs(periods * lo - 1.0) > PERIOD_TOL
    if np.any(bad):
        i = int(np.argmax(bad))
        raise PostError(
            f"ph0 period {periods[i] * 1e9:.4f} ns at {tc[i] * 1e9:.3f} ns does not match "
            f"1/LO = {1e9 / lo:.4f} ns within {PERIOD_TOL:.0%}"
        )
    return float(tc[0])


def tone_start(t: np.ndarray, tone: np.ndarray, n: int) -> float:
    """Time the tone marker steps to n (t[0] if it starts there): entry into n +- 0.5."""
    near = np.abs(tone - n) <= 0.5
    if not np.any(near):
        raise PostError(f"tone marker never reaches {n}")
    i = int(np.argmax(near))
    if i == 0:
        return float(t[0])
    level = n - 0.5 if tone[i - 1] < n else n + 0.5
    return float(t[i - 1] + (t[i] - t[i - 1]) * (level - tone[i - 1]) / (tone[i] - tone[i - 1]))


def _bins(t, vk, t0, period, mbin=1):
    try:
        return np.array([m.tone_bin(t, v, t0, period, mbin) for v in vk])
    except ValueError as e:
        raise PostError(str(e)) from None


def tone_windows(vecs: dict, lo: float, f_if: float, tones=TONES, t_ph: float | None = None,
                 periods: int = 1) -> tuple[dict, dict]:
    """({n: IF phasors of the five paths}, {n: window start}) for each tone n: `periods`
    coherent IF periods (one, the benches' measurement) from SETTLE after the later of the
    phases' start and the tone marker's step to n, the IF's bin. The phases' start is
    ph0's first rise (phase_start), or t_ph where the caller knows it exactly (the
    model). Raises PostError if a vector is missing, the phases do not run at lo, or a
    window leaves the data or holds another tone."""
    t = vector(vecs, "time")
    tone = vector(vecs, "tone")
    vk = paths(vecs)
    if t_ph is None:
        t_ph = phase_start(vecs, lo)
    if int(periods) != periods or periods < 1:
        raise PostError(f"the window must be a whole number of IF periods, got {periods!r}")
    period = int(periods) / f_if
    X = {}
    starts = {}
    for n in tones:
        t0 = max(tone_start(t, tone, n), t_ph) + SETTLE
        inside = (t >= t0) & (t <= t0 + period)
        if np.any(np.abs(tone[inside] - n) > 0.5):
            raise PostError(f"tone marker leaves {n} inside its window [{t0:.4g}, {t0 + period:.4g}] s")
        X[n] = _bins(t, vk, t0, period, int(periods))
        starts[n] = t0
    return X, starts


def mixer(vecs: dict, lo: float, f_if: float, emf: float, enable: bool = True) -> list[tuple[str, float]]:
    """phase_err_deg, cg_db, hrr3_db, hrr7_db, pdc_mw (and the worst paths), and with
    `enable` settle_ns: the mixer bench's start is the enable. A run that starts from
    an operating point with no en (the analog-level transient, benches/blk_tran.sp)
    passes enable=False."""
    X, starts = tone_windows(vecs, lo, f_if)
    t = vector(vecs, "time")
    period = 1.0 / f_if
    perr, k_perr = m.phase_err_deg(X[1])
    cg, k_cg = m.cg_db(X[1], emf)
    h3, k_h3 = m.hrr_db(X[1], X[3])
    h7, k_h7 = m.hrr_db(X[1], X[7])
    try:
        p = m.window_mean(t, vector(vecs, "vdd") * vector(vecs, "idd"), starts[1], period)
    except ValueError as e:
        raise PostError(str(e)) from None
    if not p > 0:
        raise PostError(f"supply power {p:g} W is not positive: idd must be the current into the IP")
    figs = [
        ("phase_err_deg", perr),
        ("cg_db", cg),
        ("hrr3_db", h3),
        ("hrr7_db", h7),
        ("pdc_mw", p * 1e3),
    ]
    if enable:
        settle, _, _ = mixer_settle(vecs, lo)
        figs.append(("settle_ns", settle * 1e9))
    return figs + [
        ("worst_path_phase", k_perr),
        ("worst_path_cg", k_cg),
        ("worst_path_hrr3", k_h3),
        ("worst_path_hrr7", k_h7),
    ]


def _settle(vecs: dict, start: str, lo: float, tol_db: float, final_window: float, t_end: float | None = None):
    """(settle, t_start, final envelope): from `start` rising through vdd/2 to the
    five-path envelope's last entry into +-tol_db of its final value, the final value
    the envelope's mean over the last `final_window` of the data (of the data up to
    t_end, where given)."""
    if t_end is not None:
        keep = vector(vecs, "time") <= t_end
        if np.count_nonzero(keep) < 2:
            raise PostError(f"no data before {t_end:.6g} s")
        vecs = {k: np.asarray(v)[keep] for k, v in vecs.items()}
    t = vector(vecs, "time")
    vdd = supply(vecs)
    try:
        t_start = m.first_crossing(t, vector(vecs, start), vdd / 2, rising=True)
        env = m.envelope(t, paths(vecs), 1.0 / lo)
        settle = m.settle_time(t, env, t_start, tol_db=tol_db, final_window=final_window)
        final = m.window_mean(t, env, t[-1] - final_window, final_window)
    except ValueError as e:
        raise PostError(str(e)) from None
    return settle, t_start, final


def mixer_settle(vecs: dict, lo: float, tol_db: float = 1.0, final_window: float = 20e-9):
    """Enable to 1 dB from the mixer run, whose start is the enable: (settle, t_en, final)
    from en rising through vdd/2 to the five-path envelope's last entry into +-1 dB of
    its final value, the final value its mean over the last 20 ns of the first tone
    (LO+IF), before the tone marker leaves it."""
    t = vector(vecs, "time")
    tone = vector(vecs, "tone")
    on = np.abs(tone - TONES[0]) <= 0.5
    if not np.any(on):
        raise PostError(f"tone marker never reaches {TONES[0]}")
    first = int(np.argmax(on))
    off = np.nonzero(~on[first:])[0]
    t_end = float(t[first + off[0] - 1]) if off.size else float(t[-1])
    return _settle(vecs, "en", lo, tol_db, final_window, t_end)


def late_clk5(vecs: dict, lo: float, f_if: float, tol_db: float = 1.0, final_window: float = 20e-9):
    """Enable with the 5 x LO clock starting late [R19]: settle_ns from clk5's first rising
    crossing of vdd/2 (not from en), and phase_err_deg over the last whole IF period,
    which must start after the envelope has settled."""
    settle, t_clk, final = _settle(vecs, "clk5", lo, tol_db, final_window)
    t = vector(vecs, "time")
    period = 1.0 / f_if
    t0 = float(t[-1]) - period
    if t0 < t_clk + settle:
        raise PostError(
            f"the phase window [{t0 * 1e9:.1f}, {t[-1] * 1e9:.1f}] ns starts before the baseband "
            f"settles at {(t_clk + settle) * 1e9:.1f} ns: run longer"
        )
    perr, k = m.phase_err_deg(_bins(t, paths(vecs), t0, period))
    return [("settle_ns", settle * 1e9), ("phase_err_deg", perr), ("t_clk5_ns", t_clk * 1e9),
            ("worst_path_phase", k), ("final_envelope_mv", final * 1e3)]


def iip3(vecs: dict, lo: float, f1: float, f2: float, pin_dbm: float):
    """iip3_dbm = pin + (P_fund - P_im3)/2, worst (lowest) path; IM3 the larger of 2f1-f2, 2f2-f1."""
    if not 0 < f1 < f2:
        raise PostError(f"need 0 < f1 < f2, got f1 = {f1:g}, f2 = {f2:g}")
    df = f2 - f1
    m1, m2 = f1 / df, f2 / df
    if abs(m1 - round(m1)) > 1e-6 or abs(m2 - round(m2)) > 1e-6:
        raise PostError("f1 and f2 must be whole multiples of their spacing f2 - f1")
    m1, m2 = round(m1), round(m2)
    lo_bin, hi_bin = 2 * m1 - m2, 2 * m2 - m1
    if lo_bin < 1:
        raise PostError("2 f1 - f2 must be above zero")
    t = vector(vecs, "time")
    vk = paths(vecs)
    t0 = phase_start(vecs, lo) + SETTLE
    period = 1.0 / df
    fund = np.abs(_bins(t, vk, t0, period, m1))
    im3 = np.maximum(np.abs(_bins(t, vk, t0, period, lo_bin)), np.abs(_bins(t, vk, t0, period, hi_bin)))
    with np.errstate(divide="ignore"):
        dbc = 20 * np.log10(im3) - 20 * np.log10(fund)
    per_path = pin_dbm - dbc / 2
    k = int(np.argmin(per_path))
    return [("iip3_dbm", float(per_path[k])), ("worst_path_iip3", k), ("im3_dbc", float(dbc[k]))]


FRONT_LEVELS = ((50, 0.002), (30, 0.02), (25, 0.0356))  # (-dBm tag, EMF V peak): the reference first
FRONT_SETTLE = 36.5e-9  # the coupling networks settle (time constants <= 10 ns)
FRONT_PERIODS = 20  # the window: 20 periods of the tone
TAPS = "abc"
SIDES = {"a": ("ap", "an"), "b": ("bp", "bn"), "c": ("cp", "cn"), "lna": ("lp", "ln")}


def frontend_level(vecs: dict, frf: float, emf: float) -> dict:
    """One level of the frontend bench: {tap: (gain (V/V, EMF to differential output),
    side swing (V peak, the larger side), common mode (V))} from the window of
    FRONT_PERIODS periods of frf after FRONT_SETTLE."""
    t = vector(vecs, "time")
    period = FRONT_PERIODS / frf
    out = {}
    for x, (pos, neg) in SIDES.items():
        vp, vn = vector(vecs, pos), vector(vecs, neg)
        try:
            d = m.tone_bin(t, vp - vn, FRONT_SETTLE, period, FRONT_PERIODS)
            sp = m.tone_bin(t, vp, FRONT_SETTLE, period, FRONT_PERIODS)
            sn = m.tone_bin(t, vn, FRONT_SETTLE, period, FRONT_PERIODS)
            cm = m.window_mean(t, (vp + vn) / 2, FRONT_SETTLE, period)
        except ValueError as e:
            raise PostError(str(e)) from None
        if not abs(d) > 0:
            raise PostError(f"{pos} - {neg} has no output at {frf:g} Hz")
        out[x] = (abs(d) / emf, max(abs(sp), abs(sn)), cm)
    return out


def farthest_from_zero(values: dict) -> tuple[str, float]:
    """(key, value) of the value with the largest magnitude (signed)."""
    key = max(values, key=lambda k: abs(values[k]))
    return key, values[key]


def frontend(levels: dict, frf: float) -> list[tuple[str, float]]:
    """Figures of the frontend bench from {tag: its raw vectors} (tags 50, 30, 25)."""
    res = {tag: frontend_level(levels[tag], frf, emf) for tag, emf in FRONT_LEVELS}
    figs = []
    ref = res[FRONT_LEVELS[0][0]]
    for x in SIDES:
        figs.append((f"gain_{x}_db", 20 * math.log10(ref[x][0])))
    for tag, _ in FRONT_LEVELS[1:]:
        figs.append((f"comp{tag}_lna_db", 20 * math.log10(res[tag]["lna"][0] / ref["lna"][0])))
        comp = {x: 20 * math.log10(res[tag][x][0] / ref[x][0]) for x in TAPS}
        for x in TAPS:
            figs.append((f"comp{tag}_{x}_db", comp[x]))
            figs.append((f"swing{tag}_{x}_mv", res[tag][x][1] * 1e3))
        worst, value = farthest_from_zero(comp)
        figs.append((f"comp{tag}_db", value))
        figs.append((f"worst_tap_comp{tag}", TAPS.index(worst)))
    for x in TAPS:
        cm = res[FRONT_LEVELS[1][0]][x][2]
        if not cm > 0:
            raise PostError(f"tap {x}'s output common mode {cm:g} V is not positive")
        figs.append((f"vr_{x}_v", cm))
        figs.append((f"headroom30_{x}", res[FRONT_LEVELS[1][0]][x][1] / cm))
    return figs


def _env_float(name: str, default: float) -> float:
    """$name as a number where it is set (a swept .param), else the default; a value that
    is not a positive number is an error, never a silent default."""
    text = os.environ.get(name)
    if text is None or text.strip() == "":
        return default
    try:
        value = float(text)
    except ValueError:
        raise PostError(f"${name} = {text!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise PostError(f"${name} = {text!r} is not a positive number")
    return value


R_SOURCE = 50.0  # ohm
# The decks' own EMFs (V peak), where signoff does not sweep them: benches/mixer.sp's emf
# (-30 dBm available from 50 ohm) and benches/iip3.sp's emf per tone (-34 dBm, where IM3
# rises 3:1); tests/test_post.py reads both decks and checks these.
MIXER_EMF = 0.02
IIP3_EMF = 0.012619


def _pin_dbm(emf: float) -> float:
    """Available power (dBm) from a 50 ohm source of peak EMF `emf`: emf^2 / (8 R)."""
    return 10 * math.log10(emf ** 2 / (8 * R_SOURCE) / 1e-3)


def _parser():
    ap = argparse.ArgumentParser(prog="python3 -m kabir.post", description=__doc__.split("\n\n")[0])
    sub = ap.add_subparsers(dest="bench", required=True)
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--raw", help="raw file (default $SIGNOFF_DIR/<bench>.raw)")
    common.add_argument("--lo", type=float, default=_env_float("SIGNOFF_FLO", 300e6), help="LO frequency, Hz (default $SIGNOFF_FLO, else 300e6)")
    p = sub.add_parser("mixer", parents=[common], help="phase error, conversion gain, HRR3, HRR7, power")
    p.add_argument("--if", dest="f_if", type=float, default=15e6, help="IF, Hz")
    p.add_argument("--emf", type=float, default=_env_float("SIGNOFF_EMF", MIXER_EMF), help="source EMF, V peak (default $SIGNOFF_EMF, else the deck's 0.02)")
    p = sub.add_parser("late_clk5", parents=[common], help="settle from clk5's first edge, phase error")
    p.add_argument("--if", dest="f_if", type=float, default=15e6, help="IF, Hz")
    p = sub.add_parser("iip3", parents=[common], help="in-band IIP3 from two tones")
    p.add_argument("--f1", type=float, default=15e6, help="first tone offset from LO, Hz")
    p.add_argument("--f2", type=float, default=22.5e6, help="second tone offset from LO, Hz")
    p.add_argument("--pin-dbm", type=float, default=_pin_dbm(_env_float("SIGNOFF_EMF", IIP3_EMF)),
                   help="available power per tone, dBm (default from $SIGNOFF_EMF, else the deck's -34)")
    p = sub.add_parser("frontend", help="each tap's swing and compression at LO+IF")
    p.add_argument("--frf", type=float, default=315e6, help="the tone, Hz (LO+IF)")
    p.add_argument("--dir", help="folder of frontend_EMF.raw (default $SIGNOFF_DIR)")
    return ap


def run(args) -> list[tuple[str, float]]:
    if args.bench == "frontend":
        folder = args.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise PostError("SIGNOFF_DIR is not set and no --dir given")
        levels = {tag: read_raw(os.path.join(folder, f"frontend_{emf:g}.raw")) for tag, emf in FRONT_LEVELS}
        return _finite(frontend(levels, args.frf))
    path = args.raw
    if path is None:
        run_dir = os.environ.get("SIGNOFF_DIR")
        if not run_dir:
            raise PostError("SIGNOFF_DIR is not set and no --raw file given")
        path = os.path.join(run_dir, f"{args.bench}.raw")
    vecs = read_raw(path)
    if args.bench == "mixer":
        figures = mixer(vecs, args.lo, args.f_if, args.emf)
    elif args.bench == "late_clk5":
        figures = late_clk5(vecs, args.lo, args.f_if)
    else:
        figures = iip3(vecs, args.lo, args.f1, args.f2, args.pin_dbm)
    return _finite(figures)


def _finite(figures):
    for name, value in figures:
        if not math.isfinite(value):
            raise PostError(f"{name} is not finite ({value})")
    return figures


def main(argv=None) -> int:
    try:
        parser = _parser()
    except PostError as e:
        print(f"kabir.post: error: {e}", file=sys.stderr)
        return 1
    args = parser.parse_args(argv)
    try:
        figures = run(args)
    except (PostError, RawError, ValueError, KeyError) as e:
        msg = e.args[0] if e.args else repr(e)
        print(f"kabir.post {args.bench}: error: {msg}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
