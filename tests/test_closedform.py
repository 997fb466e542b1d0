"""Closed form of the switched network: limits, nulls, injected errors, conventions."""

import dataclasses

import numpy as np
import pytest
import scipy.linalg

from kabir import closedform as cf
from kabir import measure
from kabir.closedform import PHI, Network, baseband, hrr_db, weighted_pulse_coefficient, with_a

NO_LINE = {"A": 0.0, "B": 0.0, "C": 0.0}
G_NOM = (2.0, 2.0 * PHI, 2.0)  # tap gains A, B, C (1 : 1.618 : 1)


def limit_net(a=1e-6, **kw):
    """The a -> 0 limit: no line capacitance, C_hold so large that a = 1e-6."""
    return with_a(Network(c_line=dict(NO_LINE), **kw), a)


def ideal_net(a):
    """Ideal parts at a given a: no line capacitance, a negligible pin load."""
    return with_a(Network(c_line=dict(NO_LINE), c_load=1e-18), a)


def hrr37(net):
    """(HRR3, HRR7) worst path, from one fundamental solve."""
    c1 = np.abs(baseband(net, 1))
    return tuple(float(np.min(20 * np.log10(c1 / np.abs(baseband(net, n))))) for n in (3, 7))


def ideal_edges(T):
    s = np.arange(10)
    return s * T / 10, ((s + 1) % 10) * T / 10


@pytest.fixture(scope="module")
def nominal():
    net = Network()
    k_a, k_c = cf.compensation(net)
    return net, k_a, k_c


# --- the a -> 0 limit ------------------------------------------------------------

def test_weighted_pulse_formula():
    """The function follows the architecture's formula (path 0) and path shift."""
    for n in range(1, 12):
        W0 = weighted_pulse_coefficient(n, (1.0, PHI, 1.0))
        want = 0.0 if n % 2 == 0 else 2 * 1j**n * np.sin(np.pi * n / 10) / (np.pi * n) * (PHI + 2 * np.cos(np.radians(72 * n)))
        assert abs(W0 - want) < 1e-12
        for k in range(5):
            Wk = weighted_pulse_coefficient(n, (1.0, PHI, 1.0), path=k)
            assert abs(Wk - np.exp(1j * np.radians(72 * n * k)) * W0) < 1e-12


def test_a0_limit_equals_weighted_pulse():
    """c_k(n) = W_k(n) / (d + j w_if 2 R (C_hold + C_L/2)), d = 0.6, in magnitude and phase."""
    net = limit_net()
    R = 400.0 + 130.0
    ref = 1 / (0.6 + 1j * 2 * np.pi * net.f_if * 2 * R * (net.c_hold + net.c_load / 2))
    for n in (1, 5, 9):
        c = baseband(net, n)
        for k in range(5):
            W = weighted_pulse_coefficient(n, G_NOM, path=k)
            assert abs(c[k] / W / ref - 1) < 1e-5, (n, k)


def test_ideal_nulls_and_published_hrr5_hrr9():
    net = limit_net()
    for n in (2, 3, 7, 8):
        assert hrr_db(net, n)[0] > 100, n
    assert hrr_db(net, 5)[0] == pytest.approx(-0.4, abs=0.05)
    assert hrr_db(net, 9)[0] == pytest.approx(19.0, abs=0.15)  # 20 log10(9) = 19.08


# --- hold order [R6] ---------------------------------------------------------------

def test_hold_order_a012():
    """Ideal parts, a = 0.12: HRR3 ~ 38 dB, HRR7 ~ 47 dB (architecture, R6)."""
    h3, h7 = hrr37(ideal_net(0.12))
    assert h3 == pytest.approx(38.0, abs=1.5)
    assert h7 == pytest.approx(47.0, abs=1.5)


def test_hold_order_a024():
    """Ideal parts, a = 0.24: HRR3 ~ 33 dB (design review, R6)."""
    assert hrr37(ideal_net(0.24))[0] == pytest.approx(33.0, abs=1.5)


def test_compensation_direction(nominal):
    """Tap A is made weaker and tap C stronger."""
    _, k_a, k_c = nominal
    assert k_a < 1.0 < k_c


def test_single_null_is_exact():
    """Solved for HRR3 alone, the two load factors null it outright."""
    net = Network()
    k_a, k_c = cf.compensation(net, harmonics=(3,))
    assert hrr_db(dataclasses.replace(net, k_a=k_a, k_c=k_c), 3)[0] > 100


@pytest.mark.xfail(
    strict=True,
    reason="two real load factors cannot null both complex residuals: at the nominal point "
    "(a = 0.121, C_line 150 fF) the least-squares compensation gives HRR3 58.9 dB, HRR7 52.6 dB "
    "(ideal parts at a = 0.12: 63.4 dB, 56.6 dB)",
)
def test_compensation_restores_null(nominal):
    net, k_a, k_c = nominal
    h3, h7 = hrr37(dataclasses.replace(net, k_a=k_a, k_c=k_c))
    assert h3 > 60 and h7 > 60


def test_compensation_improves_worst(nominal):
    net, k_a, k_c = nominal
    before = min(hrr37(net))
    after = min(hrr37(dataclasses.replace(net, k_a=k_a, k_c=k_c)))
    assert after > before + 5


@pytest.mark.parametrize("fa", [0.75, 1.0, 1.25])
@pytest.mark.parametrize("fl", [0.75, 1.0, 1.25])
def test_compensated_null_over_spread(nominal, fa, fl):
    """With the nominal factors, HRR3 and HRR7 >= 47 dB over +-25 % of a and line charge."""
    net, k_a, k_c = nominal
    spread = dataclasses.replace(net, k_a=k_a, k_c=k_c, c_line={t: v * fl for t, v in net.c_line.items()})
    spread = with_a(spread, cf.a_factor(net) * fa)
    assert min(hrr37(spread)) >= 47.0


# --- injected errors ----------------------------------------------------------------

@pytest.mark.parametrize("eps", [0.01, -0.02])
def test_gain_error_tap_a(eps):
    net = limit_net(g={"A": G_NOM[0] * (1 + eps), "B": G_NOM[1], "C": G_NOM[2]})
    h3, h7 = hrr37(net)
    assert h3 == pytest.approx(cf.gain_error_hrr_db(3, eps), abs=0.2)
    assert h7 == pytest.approx(cf.gain_error_hrr_db(7, eps), abs=0.2)


@pytest.mark.parametrize(
    "phase, which, shift, worst",
    [(0, "rise", 3e-12, 4), (0, "fall", -2e-12, 4), (2, "rise", 2e-12, 0), (2, "fall", -3e-12, 0)],
)
def test_edge_error(phase, which, shift, worst):
    """One edge of one phase moved (a gap opens next to it): in the a -> 0 limit each
    path's HRR3 is |W_k(1)| / |W_k(3)| of its effective LO with that edge moved. The
    phase drives three paths, one per tap; the path on tap B (weight 1.618) is the
    worst: path 4 for phase 0, path 0 for phase 2 (switch map)."""
    net = limit_net()
    T = net.period
    rise, fall = ideal_edges(T)
    (rise if which == "rise" else fall)[phase] += shift
    per = hrr_db(dataclasses.replace(net, edges=(rise, fall)), 3)[1]
    hit = {int(cf.SWITCH_MAP[tap][phase][1]) for tap in cf.TAPS}
    for k in range(5):
        w1 = weighted_pulse_coefficient(1, G_NOM, k, (rise, fall), T)
        w3 = weighted_pulse_coefficient(3, G_NOM, k, (rise, fall), T)
        if k in hit:
            assert per[k] == pytest.approx(20 * np.log10(abs(w1) / abs(w3)), abs=0.2), k
            assert per[k] < 60
        else:
            assert per[k] > 100, k
    assert int(np.argmin(per)) == worst
    assert hrr_db(dataclasses.replace(net, edges=(rise, fall)), 3)[0] == pytest.approx(per[worst])


def test_ring_skew_keeps_nulls():
    """Ring B late by 8 ps: even slots wider, odd narrower, no gap or overlap; the nulls hold."""
    net = limit_net()
    rise, fall = ideal_edges(net.period)
    d = 8e-12
    rise[1::2] += d  # odd phases start on ring B
    fall[0::2] += d  # even phases end on ring B
    skew = dataclasses.replace(net, edges=(rise, fall))
    assert min(hrr37(skew)) > 100
    assert hrr_db(skew, 2)[0] > 100


def test_overlap_is_handled():
    """Every phase 5 ps wider at each end (overlaps of 10 ps): two paths share each tap
    line then; the symmetric overlap keeps the nulls, but changes the gain."""
    net = limit_net()
    rise, fall = ideal_edges(net.period)
    wide = dataclasses.replace(net, edges=(rise - 5e-12, fall + 5e-12))
    assert min(hrr37(wide)) > 100
    assert abs(cf.cg(wide)[0] - cf.cg(net)[0]) > 0.01


# --- conventions ------------------------------------------------------------------

@pytest.mark.parametrize("n", [1, 3, 7])
def test_path_phase_progression(n):
    """Path k carries exp(+j n 72k deg): +72k at n = 1, -144k at n = 3, +144k at n = 7."""
    c = baseband(Network(), n)
    step = {1: 72.0, 3: -144.0, 7: 144.0}[n]
    err = measure.wrap_deg(np.degrees(np.angle(c / c[0])) - step * np.arange(5))
    assert np.max(np.abs(err)) < 1e-6
    if n == 1:
        assert measure.phase_err_deg(c)[0] < 1e-6  # agrees with kabir.measure


def _time_domain(net, n, periods, per_slot=10):
    """Independent check: the real circuit with the real input cos(w t), integrated
    exactly slot by slot from rest (the input as a two-state oscillator), sampled
    per_slot times a slot. Returns (t, [v_k(t)])."""
    C, G0, b = cf._matrices(net, n)
    w = 2 * np.pi * (n * net.f_lo + net.f_if)
    N = C.shape[0]
    Cinv = np.linalg.inv(C)
    h = net.period / 10 / per_slot
    steps = []
    for s in range(10):
        G = G0.copy()
        for ph, _, _, i, j, r in net.switches():
            if ph == s:
                cf._stamp(G, i, j, r)
        F = np.zeros((N + 2, N + 2))
        F[:N, :N] = -Cinv @ G
        F[:N, N] = Cinv @ b.real  # u = cos(w t) = first oscillator state
        F[N:, N:] = [[0.0, -w], [w, 0.0]]
        steps.append(scipy.linalg.expm(F * h))
    z = np.zeros(N + 2)
    z[N] = 1.0
    out = [z.copy()]
    for _ in range(periods):
        for s in range(10):
            for _ in range(per_slot):
                z = steps[s] @ z
                out.append(z.copy())
    out = np.array(out)
    t = np.arange(len(out)) * h
    return t, [out[:, 2 * k] - out[:, 2 * k + 1] for k in range(5)]


@pytest.mark.parametrize("n", [1, 3])
def test_against_time_domain(n):
    """The periodic solution's phasors equal bin 1 (kabir.measure) of a transient."""
    net = Network()
    t, vk = _time_domain(net, n, periods=70)
    t0 = 50 * net.period  # settled; a whole number of LO periods
    c = baseband(net, n)
    for k in range(5):
        x = measure.bin1(t, vk[k], t0, 1 / net.f_if)
        want = c[k] * np.exp(2j * np.pi * net.f_if * t0)
        assert abs(x - want) < 2e-3 * abs(c).max(), (n, k, x, want)


# --- detectability ----------------------------------------------------------------

def test_straight_for_crossed_swap_detected():
    net = limit_net()
    bad_map = dict(cf.SWITCH_MAP)
    row = list(bad_map["A"])
    row[5] = "p0+"  # phase 5 tap A: crossed -> straight
    bad_map["A"] = tuple(row)
    bad = dataclasses.replace(net, switch_map=bad_map)
    assert hrr_db(bad, 3)[1][0] < 40
    good = baseband(net, 1)[0]
    assert abs(baseband(bad, 1)[0] - good) > 0.2 * abs(good)


def test_taps_a_c_exchanged_detected(nominal):
    net, k_a, k_c = nominal
    comp = dataclasses.replace(net, k_a=k_a, k_c=k_c)
    swapped = dataclasses.replace(comp, switch_map={"A": cf.SWITCH_MAP["C"], "B": cf.SWITCH_MAP["B"],
                                                    "C": cf.SWITCH_MAP["A"]})
    assert hrr_db(swapped, 3)[0] < hrr_db(comp, 3)[0] - 10


def test_phase_edges_exchanged_detected():
    """Phases 1 and 2 exchanged (each fires in the other's slot)."""
    net = limit_net()
    rise, fall = ideal_edges(net.period)
    rise[[1, 2]] = rise[[2, 1]]
    fall[[1, 2]] = fall[[2, 1]]
    assert hrr_db(dataclasses.replace(net, edges=(rise, fall)), 3)[0] < 40


def test_one_switch_resistance():
    """R_on of one switch (phase 0, tap A, p side) 20 % high: only path 0 loses its null,
    and the flat 60-value form indexes [phase][tap][side] like the 10 x 3 x 2 form."""
    net = limit_net()
    r = np.full((10, 3, 2), 130.0)
    r[0, 0, 0] = 156.0
    per = hrr_db(dataclasses.replace(net, r_on=r), 3)[1]
    assert per[0] < 60 and np.all(per[1:] > 100)
    flat = hrr_db(dataclasses.replace(net, r_on=r.ravel()), 3)[1]
    np.testing.assert_allclose(flat, per)


def test_gain_factor_two():
    net = Network()
    double = dataclasses.replace(net, g={t: 2 * v for t, v in net.g.items()})
    assert cf.cg(double)[0] - cf.cg(net)[0] == pytest.approx(20 * np.log10(2), abs=1e-6)


def test_front_end_rolloff_per_tone():
    """Gains given per harmonic: equal roll-off on every tap moves HRR3 by the roll-off alone."""
    net = Network()
    roll = dataclasses.replace(net, g={t: {1: v, 3: 0.9 * v, 7: 0.5 * v} for t, v in net.g.items()})
    assert hrr_db(roll, 3)[0] - hrr_db(net, 3)[0] == pytest.approx(-20 * np.log10(0.9), abs=1e-6)
    assert hrr_db(roll, 7)[0] - hrr_db(net, 7)[0] == pytest.approx(-20 * np.log10(0.5), abs=1e-6)
    with pytest.raises(ValueError, match="harmonic 5"):
        baseband(roll, 5)


def test_bad_inputs():
    with pytest.raises(ValueError, match="10 x 3 x 2"):
        baseband(Network(r_on=np.ones(59)), 1)
    with pytest.raises(ValueError, match="positive integer"):
        baseband(Network(), 0)
    T = Network().period
    rise, fall = ideal_edges(T)
    fall[3] = rise[3]
    with pytest.raises(ValueError, match="zero width"):
        baseband(Network(edges=(rise, fall)), 1)


# --- the measured six-port and the conversion matrix [R10] ------------------------

def odd_edges(T, shift=35e-12):
    """Odd phases start and end `shift` late (the rings' even/odd offset)."""
    rise, fall = ideal_edges(T)
    rise = rise + np.where(np.arange(10) % 2 == 1, shift, 0.0)
    fall = fall + np.where(np.arange(10) % 2 == 0, shift, 0.0)
    return rise, fall


def rough_net():
    """Unequal taps, one slow switch, the rings' odd-phase offset: nothing symmetric."""
    r = np.full((10, 3, 2), 108.0)
    r[0, 0, 0] = 120.0
    net = Network(r_th={"A": 300.0, "B": 330.0, "C": 370.0}, c_line={"A": 180e-15, "B": 170e-15, "C": 165e-15},
                  g={"A": 7.3, "B": 13.0, "C": 9.0}, r_on=r)
    return dataclasses.replace(net, edges=odd_edges(net.period))


def test_conversion_matrix_reduces_to_rc_lines():
    """One R and one C per line: the conversion matrix equals the per-slot exponentials
    (fundamental within 0.05 %, the harmonics within 2e-5 of it: HRR within 0.02 dB)."""
    net = rough_net()
    c1 = cf.baseband_td(net, 1)
    for n in (1, 3, 7):
        td = cf.baseband_td(net, n)
        cm = cf.baseband_cm(net, n)
        assert np.max(np.abs(cm - td)) < (5e-4 if n == 1 else 2e-5) * np.max(np.abs(c1)), n
    h_td = [float(np.min(20 * np.log10(np.abs(c1) / np.abs(cf.baseband_td(net, n))))) for n in (3, 7)]
    fe_net = dataclasses.replace(net, frontend=cf.FrontEnd.from_rc(net, tones=[1, 3, 7]))
    assert hrr37(fe_net) == pytest.approx(h_td, abs=0.02)


def test_six_port_load_factors_match_the_rc_lines():
    """k_a, k_c on a measured six-port of RC lines act as on the RC lines themselves."""
    net = dataclasses.replace(Network(), k_a=0.9, k_c=1.1)
    fe_net = dataclasses.replace(Network(), frontend=cf.FrontEnd.from_rc(Network(), tones=[1, 3, 7]), k_a=0.9, k_c=1.1)
    assert hrr37(fe_net) == pytest.approx(hrr37(net), abs=0.02)


def test_conversion_matrix_a0_limit_equals_weighted_pulse():
    """a -> 0, resistive lines: c_k(n) = W_k(n) / (d + j w_if 2 R (C_hold + C_L/2))."""
    net = limit_net()
    R = 400.0 + 130.0
    ref = 1 / (0.6 + 1j * 2 * np.pi * net.f_if * 2 * R * (net.c_hold + net.c_load / 2))
    for n in (1, 3, 5):
        c = cf.baseband_cm(net, n)
        for k in range(5):
            W = weighted_pulse_coefficient(n, G_NOM, path=k)
            if abs(W) < 1e-9:  # the null: only the truncation residue, far below the fundamental
                assert abs(c[k]) < 1e-4 * abs(ref * weighted_pulse_coefficient(1, G_NOM)), (n, k)
            else:
                assert abs(c[k] / W / ref - 1) < 2e-3, (n, k)


@pytest.mark.parametrize("eps", [-0.02, 0.03, 0.02j])
def test_six_port_injected_tap_gain_error(eps):
    """Tap A's open line voltages scaled by (1 + eps) (gain, or phase for imaginary eps),
    a -> 0: every path's HRR3 and HRR7 as the closed formula gives them."""
    net = limit_net()
    fe = cf.FrontEnd.from_rc(net, tones=[1, 3, 7])
    fe.voc = {n: v * np.array([1 + eps] * 2 + [1] * 4) for n, v in fe.voc.items()}
    h3, h7 = hrr37(dataclasses.replace(net, frontend=fe))
    assert h3 == pytest.approx(cf.gain_error_hrr_db(3, eps), abs=0.1)
    assert h7 == pytest.approx(cf.gain_error_hrr_db(7, eps), abs=0.1)


def test_six_port_factor_two_and_swapped_line():
    """Every open line voltage doubled: +6.02 dB, nulls kept; tap B's p and n lines
    swapped (an inverted tap): the fundamental falls and HRR3 collapses."""
    net = Network()
    fe = cf.FrontEnd.from_rc(net, tones=[1, 3, 7])
    base = dataclasses.replace(net, frontend=fe)
    dbl = dataclasses.replace(net, frontend=cf.FrontEnd(fe.f_lo, fe.f_if, fe.y, {n: 2 * v for n, v in fe.voc.items()}))
    assert cf.cg(dbl)[0] - cf.cg(base)[0] == pytest.approx(20 * np.log10(2), abs=1e-6)
    assert hrr37(dbl) == pytest.approx(hrr37(base), abs=1e-6)
    swap = {n: v[[0, 1, 3, 2, 4, 5]] for n, v in fe.voc.items()}
    bad = dataclasses.replace(net, frontend=cf.FrontEnd(fe.f_lo, fe.f_if, fe.y, swap))
    assert cf.cg(bad)[0] < cf.cg(base)[0] - 6
    assert hrr37(bad)[0] < 20


def test_six_port_coupling_moves_the_residue():
    """A conductance between tap A's and tap C's p lines (the shared LNA outputs) changes
    HRR3: the six-port's off-diagonal terms are used."""
    net = Network()
    fe = cf.FrontEnd.from_rc(net, tones=[1, 3, 7])
    y = fe.y.copy()
    gc = 1 / 5000.0
    for i, j in ((0, 4), (1, 5)):
        y[:, i, i] += gc
        y[:, j, j] += gc
        y[:, i, j] -= gc
        y[:, j, i] -= gc
    jn = {n: fe.norton(n) for n in fe.voc}
    cpl = cf.FrontEnd(fe.f_lo, fe.f_if, y, {n: np.linalg.solve(y[n + fe.M], jn[n]) for n in jn})
    h0 = hrr37(dataclasses.replace(net, frontend=fe))
    h1 = hrr37(dataclasses.replace(net, frontend=cpl))
    assert abs(h1[0] - h0[0]) > 0.5


def test_six_port_garbled_inputs_fail():
    net = Network()
    fe = cf.FrontEnd.from_rc(net, M=10, tones=[1, 3])
    with pytest.raises(ValueError, match=r"\(2M\+1, 6, 6\)"):
        cf.FrontEnd(fe.f_lo, fe.f_if, fe.y[:-1], fe.voc)
    with pytest.raises(ValueError, match=r"\(2M\+1, 6, 6\)"):
        cf.FrontEnd(fe.f_lo, fe.f_if, fe.y[:, :5, :5], fe.voc)
    y = fe.y.copy()
    y[3, 2, 2] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        cf.FrontEnd(fe.f_lo, fe.f_if, y, fe.voc)
    with pytest.raises(ValueError, match="6 finite values"):
        cf.FrontEnd(fe.f_lo, fe.f_if, fe.y, {1: fe.voc[1][:5]})
    y = fe.y.copy()
    y[fe.M, 3, 3] = -1e-3
    with pytest.raises(ValueError, match="no positive conductance"):
        cf.FrontEnd(fe.f_lo, fe.f_if, y, fe.voc)
    with pytest.raises(ValueError, match="no open line voltages at tone 7"):
        baseband(dataclasses.replace(net, frontend=fe), 7)
    other = cf.FrontEnd(2 * fe.f_lo, fe.f_if, fe.y, fe.voc)
    with pytest.raises(ValueError, match="another LO"):
        baseband(dataclasses.replace(net, frontend=other), 1)
    with pytest.raises(ValueError, match="up to 10"):
        cf.baseband_cm(dataclasses.replace(net, frontend=fe), 1, M=20)


def test_conversion_matrix_with_coupled_lines_equals_time_domain():
    """Lines coupled to each other (p to n of a tap through the shared tail, A to C through
    the shared LNA outputs; conductance and capacitance): the conversion matrix on the
    six-port equals the per-slot exponentials on the same coupled network."""
    net = rough_net()
    gx = np.zeros((6, 6))
    cx = np.zeros((6, 6))
    for i, j, g, c in ((0, 1, 3e-4, 5e-15), (2, 3, 3e-4, 8e-15), (4, 5, 2.5e-4, 5e-15), (0, 4, 2e-5, 3e-15),
                       (1, 5, 2e-5, 3e-15), (2, 4, 1e-5, 0.0)):
        for M_, v in ((gx, g), (cx, c)):
            M_[i, i] += v
            M_[j, j] += v
            M_[i, j] -= v
            M_[j, i] -= v
    cpl = dataclasses.replace(net, line_g=gx, line_c=cx)
    h_td = hrr37(cpl)
    h_rc = hrr37(net)
    assert abs(h_td[0] - h_rc[0]) > 0.3  # the coupling matters
    fe = cf.FrontEnd.from_rc(cpl, tones=[1, 3, 7])
    assert hrr37(dataclasses.replace(cpl, frontend=fe)) == pytest.approx(h_td, abs=0.05)
