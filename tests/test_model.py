"""The real-number model's parameter code (kabir.model) and the model itself against
the closed form on one parameter set (tests/cases/model_tt.params, written by
`python3 -m kabir.model --params-from` from block runs at tt)."""

import dataclasses
import math
import os
import shutil

import numpy as np
import pytest

from kabir import measure as mm
from kabir import model as km
from kabir.closedform import FrontEnd, Network, baseband

CASES = os.path.join(os.path.dirname(__file__), "cases")
PARAMS = os.path.join(CASES, "model_tt.params")


def _figs(c):
    out = {"cg_db": mm.cg_db(c[1], 1.0)[0], "phase_err_deg": mm.phase_err_deg(c[1])[0]}
    for n in (3, 7):
        if n in c:
            out[f"hrr{n}_db"] = mm.hrr_db(c[1], c[n])[0]
    return out


# ---- the six-port fit ----

def _coupled_frontend():
    """A front end with coupled lines and one internal pole (a known Y(s))."""
    net = Network()
    fe = FrontEnd.from_rc(net, M=20, tones=[1, 3])
    ms = np.arange(-fe.M, fe.M + 1)
    s = 2j * np.pi * (fe.f_if + ms * fe.f_lo)
    r1 = np.full((6, 6), 1e7)  # a pole at 2 GHz coupling every line (~5e-4 S at 2 GHz)
    p1 = -2 * np.pi * 2e9
    y = fe.y + r1[None] / (s[:, None, None] - p1)
    return dataclasses.replace(fe, y=y)


def test_fit_reproduces_a_known_six_port():
    fe = _coupled_frontend()
    fit = km.fit_frontend(fe)
    assert fit.err < 1e-4
    ms = np.arange(-fe.M, fe.M + 1)
    yf = fit.y(fe.f_if + ms * fe.f_lo)
    assert np.max(np.abs(yf - fe.y)) < 1e-4 * np.max(np.abs(fe.y))


def test_fit_too_few_poles_is_seen():
    fe = _coupled_frontend()
    fit = km.fit_frontend(fe, npole=1, f_min=1e7, f_max=2e7)  # no pole near 2 GHz
    assert fit.err > 1e-2


def test_fit_that_is_not_passive_is_refused():
    """One pole far above the 2 GHz one leaves D negative: refused, not used."""
    with pytest.raises(km.ModelError, match="not passive"):
        km.fit_frontend(_coupled_frontend(), npole=1, f_min=5e10, f_max=6e10)


def test_fit_bad_arguments():
    with pytest.raises(km.ModelError):
        km.fit_frontend(_coupled_frontend(), npole=0)


def test_fitted_frontend_keeps_the_norton_currents():
    fe = _coupled_frontend()
    fe2 = km.fitted_frontend(fe, km.fit_frontend(fe))
    for n in (1, 3):
        assert np.allclose(fe2.norton(n), fe.norton(n), rtol=1e-9, atol=0)


# ---- gate delays ----

def test_gate_delays_known():
    T = 1 / 300e6
    s = np.arange(10)
    rise = s * T / 10 + np.where(s == 3, 2e-12, 0.0)
    fall = (s + 1) * T / 10 - 5e-12
    fall[9] -= T  # phase 9 falls at the next period's start, measured modulo T
    dr, df = km.gate_delays(rise, fall, 500e-12, 300e6)
    assert dr[3] == pytest.approx(502e-12, abs=1e-15)
    assert dr[0] == pytest.approx(500e-12, abs=1e-15)
    assert np.allclose(df, 495e-12, atol=1e-15)


def test_gate_delays_count_from_an_earlier_clk5_edge():
    """An edge that would precede its clk5 edge (L known modulo a clk5 period) is counted
    from the clk5 edge one period earlier: every delay moves by that period."""
    s = np.arange(10)
    T = 1 / 300e6
    dr, df = km.gate_delays(s * T / 10, (s + 1) * T / 10 - 20e-12, 10e-12, 300e6)
    assert np.allclose(dr, 10e-12 + T / 5, atol=1e-15)
    assert np.allclose(df, -10e-12 + T / 5, atol=1e-15)


def test_gate_delays_beyond_three_periods_are_refused():
    s = np.arange(10)
    T = 1 / 300e6
    with pytest.raises(km.ModelError):
        km.gate_delays(s * T / 10 - 0.8 * T, (s + 1) * T / 10, 10e-12, 300e6)


def _clock_and_gate(lat, f_lo=300e6, n=4000):
    t = np.linspace(0, 12e-9, n)
    tck = 1 / (5 * f_lo)
    clk = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * (t - 1e-9) / tck + 1e-9))  # rises at 1 ns + k tck
    # g0 rises lat after clk5's falls at 1 ns + (k + 1/2) tck, once per LO period
    g0 = np.zeros_like(t)
    for k in range(0, 8, 5):
        t0 = 1e-9 + (k + 0.5) * tck + lat
        g0[(t >= t0) & (t < t0 + 0.1 / f_lo)] = 1.2
    return t, clk, g0


@pytest.mark.parametrize("lat", [150e-12, 420e-12])
def test_gate_latency_known(lat):
    t, clk, g0 = _clock_and_gate(lat)
    got = km.gate_latency(t, clk, g0, 1.2, 300e6)
    assert got == pytest.approx(lat, abs=5e-12)  # the sample step is 3 ps


def test_gate_latency_no_gate():
    t, clk, g0 = _clock_and_gate(150e-12)
    with pytest.raises(km.ModelError):
        km.gate_latency(t, clk, 0 * g0, 1.2, 300e6)


# ---- the enable path ----

def _enable_run(t_en, tau, amp=0.2, f=315e6):
    t = np.arange(0, 160e-9, 20e-12)
    ben = np.where(t >= 2.1e-9, 1.2, 0.0)
    g = np.where(t > 2.1e-9 + t_en, 1 - np.exp(-(t - 2.1e-9 - t_en) / tau), 0.0)
    d = amp * g * np.sin(2 * np.pi * f * t)
    return t, ben, 0.3 + d / 2, 0.3 - d / 2


@pytest.mark.parametrize("t_en,tau", [(50e-9, 20e-9), (20e-9, 10e-9)])
def test_enable_start_recovers_a_delayed_first_order(t_en, tau):
    t, ben, vp, vn = _enable_run(t_en, tau)
    got_t, got_tau = km.enable_start(t, ben, vp, vn, 1.2, 315e6)
    assert got_tau == pytest.approx(tau, rel=0.05)
    assert got_t == pytest.approx(t_en, abs=2e-9)


def test_enable_start_tone_before_bias_is_an_error():
    t, ben, vp, vn = _enable_run(50e-9, 20e-9)
    d = 0.2 * np.sin(2 * np.pi * 315e6 * t)
    with pytest.raises(km.ModelError):
        km.enable_start(t, ben, 0.3 + d / 2, 0.3 - d / 2, 1.2, 315e6)


def test_enable_start_no_tone_is_an_error():
    t, ben, vp, vn = _enable_run(50e-9, 20e-9, amp=0.0)
    with pytest.raises(km.ModelError):
        km.enable_start(t, ben, vp, vn, 1.2, 315e6)


# ---- the parameter file ----

def test_read_params_gives_the_closed_form_network():
    net, scal = km.read_params(PARAMS)
    assert scal["f_lo"] == 300e6
    assert net.switch_r().shape == (10, 3, 2)
    f = _figs({n: baseband(net, n) for n in (1, 3, 7)})
    assert 10 < f["cg_db"] < 20 and f["hrr3_db"] > 35


def test_params_round_trip(tmp_path):
    """params_text -> read_params keeps every number the closed form uses."""
    net, scal = km.read_params(PARAMS)
    fit = km.fit_frontend(net.frontend)
    text = km.params_text(net, fit, scal["vcm"], scal["vdd"], 0.0, (scal["t_en"], scal["tau_en"]), "test")
    p = tmp_path / "p.params"
    p.write_text(text)
    net2, _ = km.read_params(str(p))
    a = _figs({n: baseband(net, n) for n in (1, 3, 7)})
    b = _figs({n: baseband(net2, n) for n in (1, 3, 7)})
    for k in a:
        assert b[k] == pytest.approx(a[k], abs=0.01)


@pytest.mark.parametrize("bad", ["drop:c_hold", "drop:sw 3 ", "garble:d_rise 4"])
def test_read_params_incomplete_or_garbled(tmp_path, bad):
    kind, what = bad.split(":")
    lines = open(PARAMS).read().splitlines()
    if kind == "drop":
        lines = [ln for ln in lines if not ln.startswith(what)]
    else:
        lines = [ln + " x" if ln.startswith(what) else ln for ln in lines]
    p = tmp_path / "bad.params"
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(km.ModelError):
        km.read_params(str(p))


# ---- the model's table ----

def test_read_table_garbled(tmp_path):
    p = tmp_path / "t.txt"
    p.write_text("time bb0p\n0 1\n1e-9 abc\n")
    with pytest.raises(km.ModelError):
        km.read_table(str(p))
    p.write_text("time bb0p\n0 1\n1e-9\n")
    with pytest.raises(km.ModelError):
        km.read_table(str(p))
    with pytest.raises(km.ModelError):
        km.read_table(str(tmp_path / "none.txt"))


# ---- the model (Verilator, `make model`) against the closed form ----

def _binary():
    if not os.path.isfile(km.MODEL_BIN):
        pytest.fail(f"{km.MODEL_BIN}: the model is not built (make model)")
    return km.MODEL_BIN


def test_model_agrees_with_the_closed_form(tmp_path):
    """One parameter set, two solutions: the model's discrete-time state update and the
    closed form's conversion matrix give the same HRR3, HRR7, gain and phase error."""
    _binary()
    net, _ = km.read_params(PARAMS)
    cf = _figs({n: baseband(net, n) for n in (1, 3, 7)})
    vecs = km.run_model(PARAMS, str(tmp_path), 300e6, 15e6, 0.02)
    md = km.model_figures(vecs, 300e6, 15e6, 0.02)
    assert md["cg_db"] == pytest.approx(cf["cg_db"], abs=0.02)
    assert md["hrr3_db"] == pytest.approx(cf["hrr3_db"], abs=0.2)
    assert md["hrr7_db"] == pytest.approx(cf["hrr7_db"], abs=0.2)
    assert md["phase_err_deg"] == pytest.approx(cf["phase_err_deg"], abs=0.05)


def test_model_sees_a_tap_gain_error(tmp_path):
    """Tap C's Norton currents 15% high in the file: the model's HRR3 falls as the closed
    form's does."""
    _binary()
    lines = []
    for ln in open(PARAMS).read().splitlines():
        p = ln.split()
        if p and p[0] == "norton" and p[2] in ("4", "5"):
            ln = f"norton {p[1]} {p[2]} {float(p[3]) * 1.15:.12g} {float(p[4]) * 1.15:.12g}"
        lines.append(ln)
    path = tmp_path / "c_high.params"
    path.write_text("\n".join(lines) + "\n")
    net, _ = km.read_params(str(path))
    cf = _figs({n: baseband(net, n) for n in (1, 3)})
    md = km.model_figures(km.run_model(str(path), str(tmp_path), 300e6, 15e6, 0.02, tones=(1, 3)),
                          300e6, 15e6, 0.02, tones=(1, 3))
    base = _figs({n: baseband(km.read_params(PARAMS)[0], n) for n in (1, 3)})
    assert cf["hrr3_db"] < base["hrr3_db"] - 5
    assert md["hrr3_db"] == pytest.approx(cf["hrr3_db"], abs=0.3)


def test_model_refuses_another_lo(tmp_path):
    _binary()
    with pytest.raises(km.ModelError, match="clk5"):
        km.run_model(PARAMS, str(tmp_path), 250e6, 15e6, 0.02, tones=(1,))


def test_model_refuses_an_incomplete_file(tmp_path):
    _binary()
    p = tmp_path / "no_hold.params"
    p.write_text("\n".join(ln for ln in open(PARAMS).read().splitlines() if not ln.startswith("c_hold")) + "\n")
    with pytest.raises(km.ModelError, match="lacks a parameter"):
        km.run_model(str(p), str(tmp_path), 300e6, 15e6, 0.02, tones=(1,))


def test_model_refuses_a_missing_file(tmp_path):
    _binary()
    with pytest.raises(km.ModelError, match="cannot open"):
        km.run_model(str(tmp_path / "none.params"), str(tmp_path), 300e6, 15e6, 0.02, tones=(1,))
