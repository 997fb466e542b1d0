"""kabir.phases: edge figures of the phase generator on synthetic gate waveforms of
known answer (trapezoid pulses whose vdd/2 crossings sit exactly at set times)."""

import numpy as np
import pytest

from kabir import phases as P
from kabir.raw import write_raw

VDD = 1.2
F5 = 1.75e9  # clk5
T = 5 / F5  # LO period
SLOT = T / 10
RAMP = 20e-12  # 0-to-vdd ramp; its midpoint is the vdd/2 crossing
DT = 1e-12


def gate_waves(t, dr=None, df=None, t_on=1e-9, order=None):
    """Ten gates: phase s high from s T/10 + dr[s] to (s+1) T/10 + df[s] in every
    period from t_on; `order` permutes which waveform lands on which gate."""
    dr = np.zeros(10) if dr is None else np.asarray(dr, float)
    df = np.zeros(10) if df is None else np.asarray(df, float)
    waves = []
    for s in range(10):
        v = np.zeros_like(t)
        k0 = int(np.floor((t[0] - t_on) / T)) - 1
        k1 = int(np.ceil((t[-1] - t_on) / T)) + 1
        for k in range(max(k0, 0), k1):
            tr = t_on + k * T + s * SLOT + dr[s]
            tf = t_on + k * T + (s + 1) * SLOT + df[s]
            up = np.clip((t - (tr - RAMP / 2)) / RAMP, 0, 1)
            dn = np.clip(((tf + RAMP / 2) - t) / RAMP, 0, 1)
            v = np.maximum(v, VDD * np.minimum(up, dn))
        waves.append(v)
    if order is not None:
        waves = [waves[i] for i in order]
    return waves


def grid(t_end=1e-9 + 8 * T):
    return np.arange(0, t_end + DT / 2, DT)


def figs(**kw):
    t = grid()
    return P.phase_figures(t, gate_waves(t, **kw), VDD, F5, periods=4)


def test_ideal_with_gap():
    f = figs(df=np.full(10, -5e-12))
    assert f["phases_present"] == 10
    assert f["gap_ps"] == pytest.approx(5.0, abs=0.01)
    assert f["gap_max_ps"] == pytest.approx(5.0, abs=0.01)
    assert f["eo_width_ps"] == pytest.approx(0.0, abs=0.01)
    assert f["skew_ps"] == pytest.approx(0.0, abs=0.01)
    assert f["period_ps"] == pytest.approx(T * 1e12, abs=0.01)
    assert f["width_even_ps"] == pytest.approx(SLOT * 1e12 - 5, abs=0.01)


@pytest.mark.parametrize("d", [7e-12, -7e-12])
def test_ring_b_delay_sign_and_factor(d):
    # ring B late by d: even phases end late, odd phases start late -> even - odd = 2 d
    dr = np.array([0 if s % 2 == 0 else d for s in range(10)])
    df = np.array([d if s % 2 == 0 else 0 for s in range(10)]) - 20e-12
    f = figs(dr=dr, df=df)
    assert f["eo_width_ps"] == pytest.approx(2 * d * 1e12, abs=0.01)
    # the same-parity grids stay straight
    assert f["skew_ps"] == pytest.approx(0.0, abs=0.01)
    assert f["skew_fall_ps"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("even_odd", [(3e-12, 2e-12), (2e-12, 3e-12)])
def test_skew_worst_parity_both_orders(even_odd):
    e, o = even_odd
    dr = np.zeros(10)
    dr[4] = e  # even spread e
    dr[3] = -o  # odd spread o
    f = figs(dr=dr, df=np.full(10, -10e-12))
    assert f["skew_ps"] == pytest.approx(max(e, o) * 1e12, abs=0.01)
    assert f["skew_fall_ps"] == pytest.approx(0.0, abs=0.01)
    assert f["rise_off4_ps"] == pytest.approx(e * 1e12 * 4 / 5, abs=0.01)
    assert f["rise_off3_ps"] == pytest.approx(-o * 1e12 * 4 / 5, abs=0.01)


def test_fall_skew():
    df = np.full(10, -10e-12)
    df[7] += 4e-12
    f = figs(df=df)
    assert f["skew_ps"] == pytest.approx(0.0, abs=0.01)
    assert f["skew_fall_ps"] == pytest.approx(4.0, abs=0.01)


@pytest.mark.parametrize("which", [6, 9])
def test_overlap_is_negative_gap(which):
    # phase `which` ends 8 ps after the next one starts (9 -> 0 wraps the period)
    df = np.full(10, -5e-12)
    df[which] = 8e-12
    f = figs(df=df)
    assert f["gap_ps"] == pytest.approx(-8.0, abs=0.01)
    assert f["gap_max_ps"] == pytest.approx(5.0, abs=0.01)


def test_swapped_phases_fail():
    order = list(range(10))
    order[3], order[4] = order[4], order[3]
    t = grid()
    with pytest.raises(P.PhaseError, match="out of order"):
        P.phase_figures(t, gate_waves(t, df=np.full(10, -5e-12), order=order), VDD, F5, periods=4)


def test_wrong_period_factor_two():
    t = grid()
    w = gate_waves(t, df=np.full(10, -5e-12))
    assert P.phase_figures(t, w, VDD, 2 * F5, periods=4) == {"phases_present": 0}
    assert P.phase_figures(t, w, VDD, F5 / 2, periods=2) == {"phases_present": 0}


def test_missing_phase():
    t = grid()
    w = gate_waves(t, df=np.full(10, -5e-12))
    w[7] = np.zeros_like(t)
    assert P.phase_figures(t, w, VDD, F5, periods=4) == {"phases_present": 9}


def test_short_run_fails():
    t = grid(t_end=3 * T)
    with pytest.raises(P.PhaseError, match="shorter"):
        P.phase_figures(t, gate_waves(t), VDD, F5, periods=4)


def _phasegen_raw(path, t, waves, f=F5):
    vec = {"time": t, "v(vdd)": np.full_like(t, VDD), "v(fref)": np.full_like(t, f / 1e9)}
    for s, w in enumerate(waves):
        vec[f"v(xcore.g{s})"] = w
    write_raw(path, vec)


def test_main_prints_figures(tmp_path, capsys, monkeypatch):
    t = grid()
    dr = np.array([0 if s % 2 == 0 else 5e-12 for s in range(10)])
    df = np.array([5e-12 if s % 2 == 0 else 0 for s in range(10)]) - 15e-12
    _phasegen_raw(tmp_path / "phasegen.raw", t, gate_waves(t, dr=dr, df=df))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert P.main(["phasegen"]) == 0
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines())
    assert int(out["phases_present"]) == 10
    assert float(out["eo_width_ps"]) == pytest.approx(10.0, abs=0.01)
    assert float(out["gap_ps"]) == pytest.approx(15.0, abs=0.01)


def test_main_missing_phase_fails(tmp_path, capsys):
    t = grid()
    w = gate_waves(t)
    w[2] = np.zeros_like(t)
    _phasegen_raw(tmp_path / "p.raw", t, w)
    assert P.main(["phasegen", "--raw", str(tmp_path / "p.raw")]) == 1
    cap = capsys.readouterr()
    assert "phases_present = 9" in cap.out
    assert "gap_ps" not in cap.out and "only 9 of 10" in cap.err


def test_main_missing_and_garbled_raw(tmp_path, capsys):
    assert P.main(["phasegen", "--raw", str(tmp_path / "none.raw")]) == 1
    assert "no such raw file" in capsys.readouterr().err
    bad = tmp_path / "bad.raw"
    bad.write_text("Title: x\nNo. Variables: two\nBinary:\n")
    assert P.main(["phasegen", "--raw", str(bad)]) == 1
    err = capsys.readouterr()
    assert "garbled" in err.err and err.out == ""


def test_main_missing_vector(tmp_path, capsys):
    t = grid()
    vec = {"time": t, "v(vdd)": np.full_like(t, VDD)}
    for s, w in enumerate(gate_waves(t)):
        vec[f"v(xcore.g{s})"] = w
    write_raw(tmp_path / "p.raw", vec)
    assert P.main(["phasegen", "--raw", str(tmp_path / "p.raw")]) == 1
    assert "fref" in capsys.readouterr().err


# ---- pause ---------------------------------------------------------------------

F_P = 1.5e9
T_P = 5 / F_P


def pause_case(swap_after=None, drop=None):
    """clk5 at 1.5 GHz from 0; held from 10 to 30 ns and from 40 to 60 ns; the phases
    run in order when clk5 runs (phase s rises at clk5 edges), with phases 3 and 4
    exchanged after `swap_after` or phase `drop` missing."""
    t = np.arange(0, 80e-9, 2e-12)
    hold = ((t >= 10e-9) & (t < 30e-9)) | ((t >= 40e-9) & (t < 60e-9))
    tc = 1 / F_P
    clk = np.where(np.mod(t, tc) < tc / 2, VDD, 0.0)
    clk[hold] = 0.0
    run = ~hold
    gates = [np.zeros_like(t) for _ in range(10)]
    slot = T_P / 10
    for s in range(10):
        ph = np.mod(t, T_P)
        on = (ph >= s * slot + 20e-12) & (ph < (s + 1) * slot - 20e-12) & run
        gates[s] = np.where(on, VDD, 0.0)
    if swap_after is not None:
        late = t > swap_after
        g3, g4 = gates[3].copy(), gates[4].copy()
        gates[3] = np.where(late, g4, g3)
        gates[4] = np.where(late, g3, g4)
    if drop is not None:
        gates[drop] = np.zeros_like(t)
    return t, gates, clk, np.where(hold, VDD, 0.0)


def test_pause_in_order():
    t, g, c, h = pause_case()
    assert P.order_errors(t, g, c, h, VDD) == (0, 2)


def test_pause_swapped_after_restart():
    t, g, c, h = pause_case(swap_after=65e-9)
    err, n = P.order_errors(t, g, c, h, VDD)
    # each exchanged period: 2 -> 4 -> 3 -> 5 breaks three steps
    periods = len([x for x in np.arange(0, 80e-9, T_P) if 65e-9 < x < 80e-9 - T_P])
    assert err >= 3 * periods and err > 0


def test_pause_missing_phase():
    t, g, c, h = pause_case(drop=6)
    err, _ = P.order_errors(t, g, c, h, VDD)
    assert err > 0


def test_pause_errors_before_heal_not_counted():
    # a swap only inside the heal time after the first restart counts nothing
    t, g, c, h = pause_case()
    w = (t > 30e-9) & (t < 30e-9 + 2 / F_P)
    g3, g4 = g[3].copy(), g[4].copy()
    g[3] = np.where(w, g4, g3)
    g[4] = np.where(w, g3, g4)
    assert P.order_errors(t, g, c, h, VDD)[0] == 0


def test_pause_no_hold_fails():
    t, g, c, h = pause_case()
    with pytest.raises(P.PhaseError, match="no pause"):
        P.order_errors(t, g, c, np.zeros_like(t), VDD)


def test_pause_main(tmp_path, capsys):
    t, g, c, h = pause_case(swap_after=65e-9)
    vec = {"time": t, "v(vdd)": np.full_like(t, VDD), "v(clk5)": c, "v(hold)": h}
    for s, w in enumerate(g):
        vec[f"v(xcore.g{s})"] = w
    write_raw(tmp_path / "pause.raw", vec)
    assert P.main(["pause", "--raw", str(tmp_path / "pause.raw")]) == 0
    out = capsys.readouterr().out
    assert "pause_windows = 2" in out
    assert "pause_order_errors = 0" not in out
