"""Edge figures of the phase generator at the switch gates.

    python3 -m kabir.phases phasegen [--raw FILE] [--periods 4]
    python3 -m kabir.phases pause    [--raw FILE] [--heal 5]

The raw file defaults to <bench>.raw in $SIGNOFF_DIR (or the current folder).
Figures are printed one per line as ``name = number``. Any failure (missing or
garbled raw file, missing vector, no usable window) prints a message on stderr
and exits 1; a figure that cannot be measured is never printed as zero.

phasegen.raw: time, vdd, fref (the clk5 frequency in GHz, a bench source),
xcore.g0 .. xcore.g9 (the ten switch gates). The LO period is T = 5 / f_clk5 and
slot s of each period starts at s T / 10. Edges are crossings of vdd/2, linearly
interpolated, in the last `periods` whole periods of the run.

  phases_present  gates that toggle once per LO period at the right period (each
                  rising-to-rising interval within 1% of T) with one high pulse
                  per period: 10 expected.
  gap_ps          the smallest gap between consecutive phases at vdd/2,
                  rise(s+1) - fall(s) (9 -> 0 across the period), over every pair
                  and period; negative = overlap. gap_max_ps: the largest.
  eo_width_ps     mean width of the even phases minus that of the odd phases, over
                  the window (signed).
  skew_ps         same-parity rising-edge skew: the rising edge of phase s less
                  s T / 10 (averaged over the window), spread (max - min) within the
                  even phases and within the odd phases; the larger spread.
  skew_fall_ps    the same for the falling edges (less (s + 1) T / 10).
  rise_off<s>_ps, fall_off<s>_ps   each edge against the ideal grid, relative to
                  the mean of its parity's edges of the same kind (information).
  period_ps       the measured LO period (information).

pause.raw: time, vdd, clk5 (the bench's clk5 pin), hold (a bench marker, vdd/2
or more while clk5 is held), xcore.g0 .. xcore.g9.

  pause_order_errors   after each restart of clk5 (the end of a hold window) and
                  the ring's heal time (`heal` clk5 periods), the rising edges of
                  all ten gates up to the next hold (or the end) are put in time
                  order; every step from phase s to a phase other than s + 1
                  (mod 10), and every missing edge against the clk5 edges in that
                  window (two phase rises per clk5 period), counts one error.
  pause_windows   the number of restarts measured (information).
"""

from __future__ import annotations

import argparse
import os
import sys

import numpy as np

from .measure import crossings, edge_offset
from .raw import RawError, read_raw

NPHASE = 10
PERIOD_TOL = 0.01  # rising-to-rising intervals within 1% of T
GATES = [f"xcore.g{s}" for s in range(NPHASE)]


class PhaseError(Exception):
    """A phase generator result that cannot be measured."""


def vector(vecs: dict, name: str) -> np.ndarray:
    for key in (name, f"v({name})"):
        if key in vecs:
            return np.real(np.asarray(vecs[key], dtype=complex if np.iscomplexobj(vecs[key]) else float))
    raise PhaseError(f"missing vector {name!r} in the raw file")


def supply(vecs: dict) -> float:
    vdd = float(np.median(vector(vecs, "vdd")))
    if not vdd > 0:
        raise PhaseError(f"supply voltage {vdd:g} V is not positive")
    return vdd


# ---- phasegen ------------------------------------------------------------------


def _present(t, g, level, T, t0, t1):
    """(present, rises, falls) of one gate in [t0, t1]: once high per period, period T."""
    r = crossings(t, g, level, True)
    f = crossings(t, g, level, False)
    r = r[(r >= t0) & (r <= t1)]
    f = f[(f >= t0) & (f <= t1)]
    n_expect = (t1 - t0) / T
    if r.size < max(2, int(np.floor(n_expect)) - 1):
        return False, r, f
    per = np.diff(r)
    if np.any(np.abs(per / T - 1) > PERIOD_TOL):
        return False, r, f
    # one high pulse per period: rises and falls alternate
    if abs(r.size - f.size) > 1:
        return False, r, f
    return True, r, f


def phase_figures(t, gates, vdd: float, f_clk5: float, periods: int = 4) -> dict:
    """Figures of the ten gate waveforms (see the module text).

    Raises PhaseError if the window is not in the data; if some phases are absent,
    returns only phases_present (the caller fails on the rest)."""
    t = np.asarray(t, dtype=float)
    if len(gates) != NPHASE:
        raise PhaseError(f"need {NPHASE} gate waveforms, got {len(gates)}")
    gates = [np.real(np.asarray(g)) for g in gates]
    for s, g in enumerate(gates):
        if g.shape != t.shape:
            raise PhaseError(f"g{s} has {g.size} points, time has {t.size}")
    if not f_clk5 > 0:
        raise PhaseError(f"clk5 frequency {f_clk5:g} Hz is not positive")
    if periods < 1:
        raise PhaseError("need at least one period")
    T = 5.0 / f_clk5
    level = vdd / 2
    t_end = float(t[-1])
    # window: the last `periods` + 1 whole periods (one period of margin at the start)
    t0 = t_end - (periods + 1.5) * T
    if t0 < float(t[0]):
        raise PhaseError(
            f"the run ({(t_end - t[0]) * 1e9:.3f} ns) is shorter than {periods + 1.5} LO periods of {T * 1e9:.4f} ns"
        )
    present = [_present(t, g, level, T, t0, t_end) for g in gates]
    n_present = sum(1 for p in present if p[0])
    out = {"phases_present": n_present}
    if n_present < NPHASE:
        return out
    # periods anchored on g0's rises: the last `periods` whole ones before t_end - T/2
    r0 = present[0][1]
    starts = r0[r0 <= t_end - 1.05 * T]
    if starts.size < periods:
        raise PhaseError(f"g0 rises {starts.size} times in the window; need {periods}")
    starts = starts[-periods:]
    rise = np.zeros((periods, NPHASE))
    fall = np.zeros((periods, NPHASE))
    for s in range(NPHASE):
        _, r, f = present[s]
        for i, a in enumerate(starts):
            for arr, tc, nominal, kind in ((rise, r, s * T / NPHASE, "rise"), (fall, f, (s + 1) * T / NPHASE, "fall")):
                if tc.size == 0:
                    raise PhaseError(f"g{s} has no {kind} in the window")
                try:
                    arr[i, s] = edge_offset(tc, a, nominal, T / (2 * NPHASE))
                except ValueError as e:
                    raise PhaseError(f"g{s} {kind} after g0's rise: {e}, half a slot (phases out of order)") from None
    width = fall - rise
    # gap from phase s's fall to phase s+1's rise; 9 -> 0 of the next period
    nxt = np.roll(rise, -1, axis=1)
    nxt[:, -1] += T
    gap = nxt - fall
    even = np.arange(0, NPHASE, 2)
    odd = np.arange(1, NPHASE, 2)
    r_off = rise.mean(axis=0) - np.arange(NPHASE) * T / NPHASE
    f_off = fall.mean(axis=0) - np.arange(1, NPHASE + 1) * T / NPHASE

    def spread(x):
        return max(np.ptp(x[even]), np.ptp(x[odd]))

    out.update(
        {
            "gap_ps": float(gap.min() * 1e12),
            "gap_max_ps": float(gap.max() * 1e12),
            "eo_width_ps": float((width[:, even].mean() - width[:, odd].mean()) * 1e12),
            "skew_ps": float(spread(r_off) * 1e12),
            "skew_fall_ps": float(spread(f_off) * 1e12),
            "period_ps": float(np.mean(np.diff(starts)) * 1e12) if periods > 1 else float(T * 1e12),
            "width_even_ps": float(width[:, even].mean() * 1e12),
            "width_odd_ps": float(width[:, odd].mean() * 1e12),
        }
    )
    for s in range(NPHASE):
        par = even if s % 2 == 0 else odd
        out[f"rise_off{s}_ps"] = float((r_off[s] - r_off[par].mean()) * 1e12)
        out[f"fall_off{s}_ps"] = float((f_off[s] - f_off[par].mean()) * 1e12)
    return out


def phasegen(vecs: dict, periods: int = 4) -> dict:
    t = vector(vecs, "time")
    vdd = supply(vecs)
    fref = float(np.median(vector(vecs, "fref")))
    if not 0.1 < fref < 10:
        raise PhaseError(f"fref {fref:g} (clk5 in GHz) is not a clock frequency")
    gates = [vector(vecs, g) for g in GATES]
    return phase_figures(t, gates, vdd, fref * 1e9, periods)


# ---- pause ---------------------------------------------------------------------


def order_errors(t, gates, clk5, hold, vdd: float, heal: int = 5) -> tuple[int, int]:
    """(errors, windows) of the pause run (see the module text)."""
    t = np.asarray(t, dtype=float)
    level = vdd / 2
    held = np.asarray(hold) >= level
    if not held.any():
        raise PhaseError("the hold marker never rises: no pause in the run")
    # restarts: hold falls; windows run to the next hold rise or the end
    ends = crossings(t, np.asarray(hold, dtype=float), level, False)
    begins = crossings(t, np.asarray(hold, dtype=float), level, True)
    if ends.size == 0:
        raise PhaseError("clk5 is never restarted after its hold")
    ck = crossings(t, np.asarray(clk5, dtype=float), level, True)
    rises = [crossings(t, np.asarray(g, dtype=float), level, True) for g in gates]
    errors = 0
    for e in ends:
        nb = begins[begins > e]
        w1 = float(nb[0]) if nb.size else float(t[-1])
        ck_w = ck[(ck > e) & (ck < w1)]
        if ck_w.size < heal + 3:
            raise PhaseError(
                f"after the restart at {e * 1e9:.3f} ns only {ck_w.size} clk5 rises before "
                f"{w1 * 1e9:.3f} ns; need the heal time ({heal}) and three more"
            )
        a = float(ck_w[heal])  # heal time: `heal` clk5 periods after the restart
        b = float(ck_w[-1])  # up to the last whole clk5 period in the window
        ev = sorted((float(x), s) for s, r in enumerate(rises) for x in r if a <= x < b)
        expect = 2 * (ck_w.size - 1 - heal)
        errors += max(0, expect - len(ev))
        for (_, s0), (_, s1) in zip(ev, ev[1:]):
            if s1 != (s0 + 1) % NPHASE:
                errors += 1
    return errors, int(ends.size)


def pause(vecs: dict, heal: int = 5) -> dict:
    t = vector(vecs, "time")
    vdd = supply(vecs)
    gates = [vector(vecs, g) for g in GATES]
    err, n = order_errors(t, gates, vector(vecs, "clk5"), vector(vecs, "hold"), vdd, heal)
    return {"pause_order_errors": err, "pause_windows": n}


# ---- command -------------------------------------------------------------------


def _fmt(v):
    if isinstance(v, (int, np.integer)):
        return str(int(v))
    return f"{v:.4f}"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m kabir.phases", description=__doc__.split("\n\n")[0])
    ap.add_argument("bench", choices=("phasegen", "pause"))
    ap.add_argument("--raw", help="raw file (default $SIGNOFF_DIR/<bench>.raw, else ./<bench>.raw)")
    ap.add_argument("--periods", type=int, default=4)
    ap.add_argument("--heal", type=int, default=5)
    a = ap.parse_args(argv)
    path = a.raw or os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{a.bench}.raw")
    try:
        vecs = read_raw(path)
        if a.bench == "phasegen":
            fig = phasegen(vecs, a.periods)
        else:
            fig = pause(vecs, a.heal)
    except (RawError, PhaseError) as e:
        print(f"kabir.phases {a.bench}: {e}", file=sys.stderr)
        return 1
    for k, v in fig.items():
        print(f"{k} = {_fmt(v)}")
    if a.bench == "phasegen" and fig["phases_present"] < NPHASE:
        print(
            f"kabir.phases phasegen: only {fig['phases_present']} of {NPHASE} phases run at the clk5 period; "
            "no edge figures",
            file=sys.stderr,
        )
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
