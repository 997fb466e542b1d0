"""kabir.noise: the noise folded through the switched network, and the noise deck's reader.

Known answers come from the averaged (a -> 0) network of kabir.closedform's docstring:
the differential hold voltage of a path obeys (C_h + C_L/2) v' = (LO_eff u - d v) / (2 R),
R = R_th + R_on, d = 0.6 (six slots of ten), so a voltage on the lines at sideband m
reaches IF with the path's slot-pattern coefficient W(m) / (d + j w_if 2 R (C_h + C_L/2)),
and a resistor in the branch while it is connected gives each hold node a current noise
d 4kT R_noisy / R^2.
"""

import math
import os
import shutil

import numpy as np
import pytest

from kabir import closedform as cf
from kabir import noise as nz
from kabir.raw import write_raw

from conftest import CASES

K = nz.K_B
PHI = cf.PHI
M = 12
D = 0.6


def _net(r_th=100.0, r_on=400.0, c_hold=20e-12, f_if=1e6):
    """Averaged-limit network: no line capacitance, large hold capacitors (a ~ 0.02)."""
    return cf.Network(f_if=f_if, r_th={t: r_th for t in cf.TAPS}, c_line={t: 0.0 for t in cf.TAPS},
                      r_on=r_on, c_hold=c_hold, c_load=0.5e-12,
                      g={t: {n: (2 * PHI if t == "B" else 2.0) for n in range(1, M + 1)} for t in cf.TAPS})


def _pole2(net):
    R = net.r_th["A"] + float(np.mean(net.switch_r()))
    tau = 2 * R * (net.c_hold + net.c_load / 2)
    return abs(D + 2j * math.pi * net.f_if * tau) ** 2


def _v_emf(net, M=M):
    """Open line voltages per volt of EMF at every sideband, from the RC lines' Thevenin
    sources +-g/2 (conjugates below m = 0)."""
    v = np.zeros((2 * M + 1, 6), dtype=complex)
    for m in range(1, M + 1):
        for ti, t in enumerate(cf.TAPS):
            g = net.tap_gain(t, m)
            v[M + m, 2 * ti], v[M + m, 2 * ti + 1] = g / 2, -g / 2
            v[M - m, 2 * ti], v[M - m, 2 * ti + 1] = np.conj(g / 2), -np.conj(g / 2)
    return v


def _fn(net, e2=None, s_own=None, temp=nz.T0):
    S = 2 * M + 1
    return nz.FrontEndNoise(net.f_lo, net.f_if, _v_emf(net),
                            np.zeros(S) if e2 is None else e2,
                            np.zeros((S, 3)) if s_own is None else s_own, temp)


def test_path_transfers_give_the_closed_forms_gain():
    net = cf.Network()
    A, _, fe = cf.conversion_system(net, M)
    rhs = np.zeros(A.shape[0], dtype=complex)
    rhs[(M + 1) * cf.NNODE + 10:(M + 2) * cf.NNODE] = fe.norton(1)
    x = np.linalg.solve(A, rhs)
    mine = np.array([x[M * cf.NNODE + 2 * k] - x[M * cf.NNODE + 2 * k + 1] for k in range(5)])
    ref = cf._conversion_matrix(net, 1, M)
    assert np.allclose(mine, ref, rtol=1e-10, atol=0)
    # the adjoint rows give the same gain
    Z = nz.path_transfers(A, M)
    assert np.allclose(Z[:, M + 1, 10:] @ fe.norton(1), ref, rtol=1e-9, atol=0)


def test_switch_thermal_noise_folded_through_ideal_slots():
    """Switches of 400 ohm behind noiseless 100 ohm lines: each hold node gets
    d 4kT R_on / R^2 against its conductance d / R, so the differential output is
    8 kT R_on d / |d + j w_if 2 R (C_h + C_L/2)|^2 (8 kT R_on / d at low IF). (With R_th
    >> R_on and no line capacitance the line nodes follow the switch edges and the
    sidebands converge slowly; the measured lines have their capacitance.)"""
    net = _net()
    res = nz.fold(net, _fn(net))
    want = 8 * K * nz.T0 * 400.0 * D / _pole2(net)
    assert np.allclose(res.switches, want, rtol=0.03)
    assert np.all(res.taps == 0) and np.all(res.lna == 0)


def test_tap_own_noise_at_lo_sidebands():
    """Each tap's own differential noise s at LO +- IF only: every path gets
    3 taps x 2 sidebands x |2 sin(pi/10)/pi|^2 s over the pole (one tap's slot pair)."""
    net = _net(r_th=400.0, r_on=50.0)
    s = np.zeros((2 * M + 1, 3))
    s[M + 1] = s[M - 1] = 1e-17
    res = nz.fold(net, _fn(net, s_own=s))
    w1 = 2 * math.sin(math.pi / 10) / math.pi
    want = 3 * 2 * w1 ** 2 * 1e-17 / _pole2(net)
    assert np.allclose(res.taps, want, rtol=0.03)
    # one tap alone: a third
    s1 = s.copy()
    s1[:, 0] = s1[:, 2] = 0
    assert np.allclose(nz.fold(net, _fn(net, s_own=s1)).taps, want / 3, rtol=0.03)


def _without_switches(res, ssb=False):
    """F less the switches' share (they are always folded)."""
    den = res.src_t0_sig + (0 if ssb else res.src_t0_img)
    return (res.f_ssb() if ssb else res.f_dsb()) - res.switches / den


def test_source_folding_sets_the_noise_figure():
    """The source alone (4kT0 50 ohm at the EMF) at LO +- IF gives F = 1 (F_ssb = 2), the
    switches add their 8 kT0 R_on d against the source's 2 |W(1)|^2 4 kT0 50 ohm."""
    net = _net()
    e2 = np.zeros(2 * M + 1)
    e2[[M - 1, M + 1]] = 4 * K * nz.T0 * 50.0
    res = nz.fold(net, _fn(net, e2=e2))
    assert np.allclose(_without_switches(res), 1.0, rtol=1e-9)
    assert np.allclose(_without_switches(res, ssb=True), 2.0, rtol=0.01)
    # the switches: 8 kT0 R_on / d over the pole, against the source's 2 |W(1)|^2 4 kT0 50 ohm over it
    w = (2.0, 2 * PHI, 2.0)
    w1 = abs(cf.weighted_pulse_coefficient(1, w))
    assert np.allclose(res.f_dsb() - _without_switches(res), 8 * 400.0 * D / (2 * w1 ** 2 * 4 * 50.0), rtol=0.03)
    # the gain: |W(1)| / d, EMF to IF
    assert np.allclose(np.abs(res.cg), w1 / math.sqrt(_pole2(net)), rtol=0.03)


def test_source_folding_from_the_5th_harmonic():
    """The source at LO + IF and 5 LO + IF (upper sidebands only): F_ssb = 1 + |c(5)|^2 /
    |c(1)|^2, with c(n) the per-slot exponentials' exact solution (kabir.closedform,
    RC lines of 150 fF so that 40 sidebands hold the conversion within ~4%)."""
    Mc = 40
    net = cf.Network(f_if=1e6, c_hold=20e-12)
    fe = cf.FrontEnd.from_rc(net, Mc, tones=range(1, 6))
    v = np.zeros((2 * Mc + 1, 6), dtype=complex)
    for n in (1, 5):
        v[Mc + n] = fe.voc[n]
    e2 = np.zeros(2 * Mc + 1)
    e2[[Mc + 1, Mc + 5]] = 4 * K * nz.T0 * 50.0
    fn = nz.FrontEndNoise(net.f_lo, net.f_if, v, e2, np.zeros((2 * Mc + 1, 3)), nz.T0)
    res = nz.fold(net, fn)
    c1, c5 = (np.abs(cf.baseband_td(net, n)) for n in (1, 5))
    assert np.allclose(_without_switches(res, ssb=True), 1 + (c5 / c1) ** 2, rtol=0.06)
    assert np.allclose(np.abs(res.cg), c1, rtol=0.01)


def test_source_at_run_temperature_is_replaced_by_t0():
    """A source simulated at 233 K reads as the standard 290 K: F stays 1."""
    net = _net(r_th=400.0, r_on=50.0)
    e2 = np.zeros(2 * M + 1)
    e2[:] = 4 * K * 233.15 * 50.0
    res = nz.fold(net, _fn(net, e2=e2, temp=233.15))
    e2[:] = 4 * K * nz.T0 * 50.0
    ref = nz.fold(net, _fn(net, e2=e2))
    assert np.allclose(_without_switches(res), _without_switches(ref), rtol=1e-9)
    assert np.all(_without_switches(res) > 1.1)  # the other sidebands fold in


def _result(f_values):
    n = len(f_values)
    one = np.ones(n)
    return nz.NoiseResult(lna=np.asarray(f_values, float), taps=0 * one, switches=0 * one, src_run=0 * one,
                          src_t0_all=0 * one, src_t0_sig=0.5 * one, src_t0_img=0.5 * one, cg=one + 0j)


@pytest.mark.parametrize("vals, k", [((2.0, 1.0, 1.0, 4.0, 1.0), 3), ((4.0, 1.0, 1.0, 2.0, 1.0), 0)])
def test_figures_take_the_worst_path(vals, k):
    out = dict(nz.figures(_result(vals)))
    assert out["worst_path_nf"] == k
    assert out["nf_db"] == pytest.approx(10 * math.log10(4.0), abs=1e-9)


# ---- the noise deck's reader ---------------------------------------------------------


F_LO, F_IF, MSB = 300e6, 15e6, 3


def _deck_outputs(own=3e-18, e=1e-9, gain_lpln=4.0):
    fpos = F_IF + np.arange(MSB + 1) * F_LO
    fneg = np.arange(1, MSB + 1) * F_LO - F_IF
    op = {"vdd": np.array([1.2]), "tk": np.array([300.15])}
    op.update({f"xana.xcore.g{s}": np.array([0.0]) for s in range(10)})

    def emf(f):
        v = {"frequency": f}
        for ti, t in enumerate("abc"):
            v[f"xana.{t}p"] = (1.0 + ti) * np.ones(f.size) + 0.5j
            v[f"xana.{t}n"] = -(1.0 + ti) * np.ones(f.size) - 0.5j
        v["xana.lp"] = gain_lpln / 2 * np.ones(f.size, dtype=complex)
        v["xana.ln"] = -gain_lpln / 2 * np.ones(f.size, dtype=complex)
        return v

    def lpln(f):
        return {"frequency": f, "inoise_spectrum": e * np.ones(f.size), "onoise_spectrum": e * gain_lpln * np.ones(f.size)}

    def tap(f, ti):
        vd2 = abs(2 * (1.0 + ti) + 1j) ** 2
        return {"frequency": f, "onoise_spectrum": np.sqrt(vd2 * e ** 2 + own) * np.ones(f.size),
                "inoise_spectrum": np.ones(f.size)}

    return (op, (emf(fpos), emf(fneg)), (lpln(fpos), lpln(fneg)),
            {t: (tap(fpos, ti), tap(fneg, ti)) for ti, t in enumerate(cf.TAPS)})


def test_parse_noise_splits_own_from_lp_ln():
    op, emf, lpln, taps = _deck_outputs()
    fn = nz.parse_noise(op, emf, lpln, taps, F_LO, F_IF, MSB)
    assert fn.M == MSB and fn.temp_k == pytest.approx(300.15)
    assert np.allclose(fn.e2, 1e-18)
    assert np.allclose(fn.s_own, 3e-18, rtol=1e-9)
    # lower sidebands are conjugates
    assert np.allclose(fn.v_emf[MSB - 1, 0], 1.0 - 0.5j)
    assert np.allclose(fn.v_emf[MSB + 1, 0], 1.0 + 0.5j)


def test_parse_noise_rejects_wrong_sidebands():
    op, emf, lpln, taps = _deck_outputs()
    bad = dict(emf[0])
    bad["frequency"] = bad["frequency"] * 1.01
    with pytest.raises(nz.NoiseError, match="sidebands"):
        nz.parse_noise(op, (bad, emf[1]), lpln, taps, F_LO, F_IF, MSB)


def test_parse_noise_rejects_disagreeing_runs():
    op, emf, lpln, taps = _deck_outputs(own=-5e-18)  # tap totals below the lp-ln share
    with pytest.raises(nz.NoiseError, match="own density"):
        nz.parse_noise(op, emf, lpln, taps, F_LO, F_IF, MSB)
    op, emf, lpln, taps = _deck_outputs()
    lp = dict(lpln[0])
    lp["onoise_spectrum"] = 2 * lp["onoise_spectrum"]  # output over input is not the gain
    with pytest.raises(nz.NoiseError, match="disagree"):
        nz.parse_noise(op, emf, (lp, lpln[1]), taps, F_LO, F_IF, MSB)


def test_parse_noise_needs_every_vector():
    op, emf, lpln, taps = _deck_outputs()
    bad = dict(emf[0])
    del bad["xana.bn"]
    with pytest.raises(nz.NoiseError, match="xana.bn"):
        nz.parse_noise(op, (bad, emf[1]), lpln, taps, F_LO, F_IF, MSB)
    del taps["C"]
    with pytest.raises(nz.NoiseError, match="tap C"):
        nz.parse_noise(op, emf, lpln, taps, F_LO, F_IF, MSB)
    op2 = dict(op)
    op2["xana.xcore.g4"] = np.array([1.2])  # a switch gate high: not the bench's state
    with pytest.raises(nz.NoiseError, match="g4"):
        nz.parse_noise(op2, emf, lpln, taps, F_LO, F_IF, MSB)


def _write_deck(folder):
    op, emf, lpln, taps = _deck_outputs()
    write_raw(os.path.join(folder, "noise_op.raw"), op)
    for side, i in (("pos", 0), ("neg", 1)):
        write_raw(os.path.join(folder, f"noise_emf_{side}.raw"), emf[i])
        write_raw(os.path.join(folder, f"noise_lpln_{side}.raw"), lpln[i])
        for t in cf.TAPS:
            write_raw(os.path.join(folder, f"noise_{t.lower()}b_{side}.raw"), taps[t][i])


def test_read_noise_missing_and_garbled_files(tmp_path):
    _write_deck(tmp_path)
    assert np.allclose(nz.read_noise(str(tmp_path), F_LO, F_IF, MSB).s_own, 3e-18)
    os.remove(tmp_path / "noise_bb_neg.raw")
    with pytest.raises(nz.NoiseError, match="noise_bb_neg.raw"):
        nz.read_noise(str(tmp_path), F_LO, F_IF, MSB)
    shutil.copy(os.path.join(CASES, "noise_garbled.txt"), tmp_path / "noise_bb_neg.raw")
    with pytest.raises(nz.NoiseError, match="noise_bb_neg.raw: garbled"):
        nz.read_noise(str(tmp_path), F_LO, F_IF, MSB)


def test_front_end_noise_rejects_negative_or_nan():
    net = _net()
    s = np.zeros((2 * M + 1, 3))
    s[3, 1] = -1e-18
    with pytest.raises(nz.NoiseError, match="negative"):
        _fn(net, s_own=s)
    e2 = np.zeros(2 * M + 1)
    e2[0] = np.nan
    with pytest.raises(nz.NoiseError, match="non-finite"):
        _fn(net, e2=e2)


def test_bench_needs_signoff_variables(monkeypatch, capsys):
    for v in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(v, raising=False)
    assert nz.main([]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err
