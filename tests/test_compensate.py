"""One load-factor pair for a set of points: known answers, order, worst, inputs."""

import dataclasses
import os
import pickle

import numpy as np
import pytest

from kabir import compensate as cp
from kabir import closedform as cf
from kabir.closedform import Network


def six_port(net=None, M=40, **kw):
    """A Network whose front end is the six-port of its own RC lines (M sidebands: 40
    keeps the solves' tests quick; the full-M correction is then M 40 less M 24)."""
    net = net or Network(**kw)
    return dataclasses.replace(net, frontend=cf.FrontEnd.from_rc(net, M=M, tones=[1, 3, 7]))


@pytest.fixture(scope="module")
def nominal():
    """The nominal network at typical (a = 0.121) and closedform's own compensation of it."""
    net = Network()
    return six_port(net), cf.compensation(net)


def hrr_at(net, k, M=cp.M_FAST):
    return cp.hrr_table(cp.responses(net, k, M))


# ---- the fast solve --------------------------------------------------------------

def test_fast_solve_equals_baseband_cm_at_the_same_m(nominal):
    """One LU for n = 1, 3, 7 gives closedform's own conversion-matrix answer."""
    net, _ = nominal
    k = (0.93, 1.07)
    got = cp.responses(net, k, 24)
    trial = dataclasses.replace(net, k_a=k[0], k_c=k[1])
    for n in (1, 3, 7):
        want = cf.baseband_cm(trial, n, 24)
        assert np.max(np.abs(got[n] - want)) < 1e-9 * np.max(np.abs(got[1])), n


def test_corrected_fast_m_within_0p1_db_of_default_m():
    """M = M_FAST with the full-M correction against the default M = 80, 0.01 off the
    pair it was taken at (at a = 0.24 and the landed pair: HRR ~35-45 dB)."""
    net = six_port(cf.with_a(Network(), 0.24), M=80)
    assert cp.verify({"p": net}, (1.0, 1.0)) < 0.1


def test_m_out_of_range_fails(nominal):
    net, _ = nominal
    with pytest.raises(cp.CompensateError):
        cp.responses(net, (1, 1), 81)  # beyond the measured sidebands
    with pytest.raises(cp.CompensateError):
        cp.responses(net, (1, 1), 12)  # M/2 would not hold tone 7
    with pytest.raises(cp.CompensateError):
        cp.responses(Network(), (1, 1))  # no front end


# ---- the minimax: known answers ----------------------------------------------------

def test_single_point_finds_closedforms_compensation(nominal):
    """On one symmetric point the minimax pair is closedform.compensation's (0.912, 1.128
    of the nominal network, the cell's values), within 0.01, and at least as good."""
    net, k = nominal
    res = cp.choose({"p": net})
    assert res.k_rel == pytest.approx(k, abs=0.01)
    assert res.worst[0] >= hrr_at(net, k).min() - 0.05
    assert res.worst[0] > 50
    # A/C swapped or the factor doubled is far worse: the test would see it
    assert hrr_at(net, (k[1], k[0])).min() < res.worst[0] - 15
    assert hrr_at(net, (2 * k[0] - 1, 2 * k[1] - 1)).min() < res.worst[0] - 10


def test_load_already_scaled_is_divided_out(nominal):
    """A point whose taps A and C are already loaded 1.05 and 0.95 (R_th and gain both
    scaled, as the cell does): the chosen relative pair is the unloaded one divided by
    them (multiplying, or A and C exchanged, would miss by ~10 %)."""
    _, k = nominal
    plain = cp.choose({"p": six_port(Network())})
    pre = cp.choose({"p": six_port(Network(k_a=1.05, k_c=0.95))})
    assert pre.k_rel[0] == pytest.approx(plain.k_rel[0] / 1.05, abs=5e-4)
    assert pre.k_rel[1] == pytest.approx(plain.k_rel[1] / 0.95, abs=5e-4)
    assert pre.worst[0] == pytest.approx(plain.worst[0], abs=0.05)


def test_injected_tap_gain_error_moves_k_a_down():
    """Tap A's gain 3 % high: k_a falls (by more than 3 %: the load moves the tap's
    weight less than its gain, the switch resistance being in series), k_c moves less
    than a third as much, and the worst HRR comes back above 50 dB."""
    plain = cp.choose({"p": six_port(Network())})
    erred = cp.choose({"p": six_port(Network(g={"A": 2.0 * 1.03, "B": 2.0 * cf.PHI, "C": 2.0}))})
    assert erred.k_rel[0] < plain.k_rel[0] / 1.03
    assert erred.k_rel[0] > 0.8 * plain.k_rel[0]
    assert abs(erred.k_rel[1] / plain.k_rel[1] - 1) < abs(erred.k_rel[0] / plain.k_rel[0] - 1) / 3
    assert erred.worst[0] > 50


@pytest.fixture(scope="module")
def two_points():
    """Two points with different optimum pairs: a = 0.12 and a = 0.24."""
    lo = six_port(Network())
    hi = six_port(cf.with_a(Network(), 0.24))
    return lo, hi


def test_two_points_in_both_orders(two_points):
    """The same pair, worst and place whichever order the points come in; the minimax
    beats each point's own optimum over the set; the worst is the table's minimum."""
    lo, hi = two_points
    r1 = cp.choose({"low_a": lo, "high_a": hi})
    r2 = cp.choose({"high_a": hi, "low_a": lo})
    assert r1.k_rel == pytest.approx(r2.k_rel, abs=2e-4)
    assert r1.worst[0] == pytest.approx(r2.worst[0], abs=0.01)
    assert r1.worst[1] == r2.worst[1]
    assert r1.worst[0] == pytest.approx(min(t.min() for t in r1.tables.values()), abs=1e-9)
    for own in (cp.choose({"x": lo}).k_rel, cp.choose({"x": hi}).k_rel):
        assert r1.worst[0] >= cp.fixed({"a": lo, "b": hi}, own).worst[0] - 0.01
    # the two optimum pairs differ, so the set is a real trade: the minimax is below both single optima
    assert r1.worst[0] < cp.choose({"x": hi}).worst[0]


def test_worst_picks_the_lowest_in_both_orders():
    base = np.full((2, 5), 50.0)
    a = base.copy()
    a[0, 3] = 41.0  # HRR3 path 3
    b = base.copy()
    b[1, 1] = 40.0  # HRR7 path 1
    for tables in ({"a": a, "b": b}, {"b": b, "a": a}):
        w, per_n = cp.worst(tables)
        assert w == (40.0, "b", 7, 1)
        assert per_n[3] == (41.0, "a", 3) and per_n[7] == (40.0, "b", 1)
    with pytest.raises(cp.CompensateError):
        cp.worst({})
    with pytest.raises(cp.CompensateError):
        cp.worst({"a": np.full((2, 4), 50.0)})
    with pytest.raises(cp.CompensateError):
        cp.worst({"a": np.array([[np.nan] * 5, [50.0] * 5])})


# ---- hold factor and pole ---------------------------------------------------------

def test_hold_scale_and_pole():
    """C_hold x 1.25 -> a x 0.8; pole = 0.955 a f_lo without pin load, x 2/3 with C_L = C_hold."""
    net = Network(c_load=1e-20)
    a = cf.a_factor(net)
    assert cf.a_factor(cp.scaled_hold(net, 1.25)) == pytest.approx(0.8 * a, rel=1e-12)
    assert cp.pole_hz(net) == pytest.approx(6 / (2 * np.pi) * a * net.f_lo, rel=1e-6)
    assert 6 / (2 * np.pi) == pytest.approx(0.955, abs=5e-4)
    loaded = dataclasses.replace(net, c_load=net.c_hold)
    assert cp.pole_hz(loaded) == pytest.approx(cp.pole_hz(net) * 2 / 3, rel=1e-6)
    with pytest.raises(cp.CompensateError):
        cp.scaled_hold(net, 0.0)


# ---- reading points ---------------------------------------------------------------

def fake_point(tmp_path, name="tt_lo300", ka="0.9", kc="1.1", flo="300000000"):
    """A folder as sweep_point leaves it (no raw files): header, blk_taps.sp, a taps cell."""
    d = tmp_path / name
    d.mkdir()
    taps = tmp_path / "taps.spice"
    taps.write_text(f"* taps\n.subckt taps a b\n.param ka={ka} kc={kc}\n.ends\n")
    (d / "header.sp").write_text("* header\n")
    (d / "blk_taps.sp").write_text(f'* blk_taps\n.include "{d}/header.sp"\n.include "{taps}"\n'
                                   f".param flo={flo}\n.param fif=15000000\n.param msb=80\n.end\n")
    (d / "blk_taps_op.raw").write_text("x")
    return d


def test_load_point_caches_and_reads_again_when_stale(tmp_path, monkeypatch):
    d = fake_point(tmp_path)
    calls = []

    def fake_measure(bench, rerun=True):
        assert rerun is False and bench.f_lo == 300e6 and bench.f_if == 15e6
        calls.append(bench.workdir)
        return six_port(Network()), {}

    monkeypatch.setattr(cp, "measure_network", fake_measure)
    p = cp.load_point(str(d))
    assert p.cell_k == (0.9, 1.1) and p.name == "tt_lo300" and len(calls) == 1
    assert os.path.isfile(d / cp.CACHE)
    cp.load_point(str(d))
    assert len(calls) == 1  # from the cache
    os.utime(d / "blk_taps_op.raw", ns=(1, 1))  # a raw file changed
    cp.load_point(str(d))
    assert len(calls) == 2
    (d / cp.CACHE).write_bytes(b"garbled")
    cp.load_point(str(d))
    assert len(calls) == 3


def test_missing_or_garbled_point_fails(tmp_path):
    with pytest.raises(cp.CompensateError, match="blk_taps.sp"):
        cp.load_point(str(tmp_path / "nothing"))
    d = fake_point(tmp_path)  # no raw files to read: the real reader fails
    (d / "blk_taps_op.raw").unlink()
    with pytest.raises(cp.CompensateError):
        cp.load_point(str(d), use_cache=False)
    e = fake_point(tmp_path, name="ss_lo300", flo="garbled")
    with pytest.raises(cp.CompensateError, match="flo"):
        cp.load_point(str(e))


def test_cell_factors_read_and_must_agree(tmp_path):
    f = tmp_path / "taps.spice"
    f.write_text(".param ka=0.912 kc=1.128\n.param wu=11u\n")
    assert cp.cell_factors(str(f)) == (0.912, 1.128)
    f.write_text(".param kc=1.128\n")
    with pytest.raises(cp.CompensateError, match="ka"):
        cp.cell_factors(str(f))
    net = Network()
    with pytest.raises(cp.CompensateError, match="different cell factors"):
        cp.common_cell_factors([cp.Point("a", net, (0.9, 1.1)), cp.Point("b", net, (0.91, 1.1))])


def test_cli_prints_absolute_factors_and_fails_on_missing(tmp_path, monkeypatch, capsys):
    d = fake_point(tmp_path)
    net = Network()
    k = cf.compensation(net)
    monkeypatch.setattr(cp, "measure_network", lambda bench, rerun=True: (six_port(net), {}))
    assert cp.main([str(d), "--at", f"{k[0]},{k[1]}"]) == 0
    out = capsys.readouterr().out
    assert f"cell ka = {0.9 * k[0]:.4f}, kc = {1.1 * k[1]:.4f}" in out
    assert "| tt_lo300 | 300 |" in out
    assert cp.main([str(tmp_path / "missing")]) == 1
    assert cp.main([str(d), "--at", "1.0"]) == 1
    assert "error" in capsys.readouterr().err


def test_bounds_follow_the_cell():
    """Relative bounds are the cell's absolute limits over its present factors; a solve
    whose optimum lies past a bound stops on it."""
    lo, hi = cp.rel_bounds((0.912, 1.128))
    assert lo * np.array([0.912, 1.128]) == pytest.approx([0.7, 0.7])
    assert hi * np.array([0.912, 1.128]) == pytest.approx([13 / 8.5, 13 / 8.5])
    net = six_port(Network())  # own optimum ~ (0.912, 1.128) relative
    res = cp.choose({"p": net}, cell_k=(1.0, 1.45))  # kc may rise only to 1.529/1.45 = 1.055
    assert res.k_rel[1] == pytest.approx(13 / 8.5 / 1.45, abs=1e-6)
