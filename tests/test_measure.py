import numpy as np
import pytest

from kabir import measure as m

P = 1 / 15e6  # one IF period


def _nonuniform(t_end, n=3000, seed=1):
    rng = np.random.default_rng(seed)
    t = np.sort(rng.uniform(0, t_end, n))
    return np.concatenate(([0.0], t, [t_end]))


# --- bin1 -----------------------------------------------------------------------

def test_bin1_peak_phasor_and_sign():
    t = _nonuniform(3 * P, 20000)
    t0 = 0.7 * P
    x = 2 * np.pi * (t - t0) / P
    v = 0.3 + 0.05 * np.cos(x + np.radians(40)) + 0.02 * np.cos(2 * x) + 0.01 * np.sin(5 * x)
    c = m.bin1(t, v, t0, P)
    assert abs(c) == pytest.approx(0.05, rel=2e-4)  # peak, not rms nor half
    assert np.degrees(np.angle(c)) == pytest.approx(40.0, abs=0.05)  # +phase, not conjugate


def test_tone_bin_higher_bin():
    t = np.linspace(0, 2 * P, 8001)
    v = 0.1 * np.cos(2 * np.pi * 3 * t / P - np.radians(100)) + 0.2 * np.cos(2 * np.pi * t / P)
    c = m.tone_bin(t, v, 0.0, P, 3)
    assert abs(c) == pytest.approx(0.1, rel=1e-3)
    assert np.degrees(np.angle(c)) == pytest.approx(-100, abs=0.1)


@pytest.mark.parametrize("t0", [-1e-9, 1.5 * P])
def test_bin1_window_off_data(t0):
    t = np.linspace(0, 2.4 * P, 1000)
    with pytest.raises(ValueError, match="leaves the data"):
        m.bin1(t, np.sin(t), t0, P)


def test_bin1_shape_mismatch():
    with pytest.raises(ValueError, match="differ in shape"):
        m.bin1(np.linspace(0, P, 10), np.zeros(9), 0.0, P)


def test_window_mean():
    t = np.linspace(0, 2 * P, 4001)
    assert m.window_mean(t, 1.5 + np.sin(2 * np.pi * t / P), 0.3 * P, P) == pytest.approx(1.5, abs=1e-6)


# --- worst-pickers ----------------------------------------------------------------

@pytest.mark.parametrize("order", ["worst_first", "worst_last"])
def test_cg_worst(order):
    mags = [0.05, 0.1, 0.12, 0.11, 0.2]
    if order == "worst_last":
        mags = mags[::-1]
    X = np.array(mags) * np.exp(1j * np.radians(72 * np.arange(5)))
    val, k = m.cg_db(X, 0.02)
    assert val == pytest.approx(20 * np.log10(0.05 / 0.02), abs=1e-9)
    assert k == (0 if order == "worst_first" else 4)


def test_cg_bad_emf():
    with pytest.raises(ValueError):
        m.cg_db(np.ones(5), 0.0)


@pytest.mark.parametrize("order", ["worst_first", "worst_last"])
def test_hrr_worst(order):
    fund = np.array([1.0, 0.9, 1.1, 1.0, 1.2])
    hrr = np.array([31.0, 40.0, 45.0, 38.0, 50.0])  # path 0 worst
    if order == "worst_last":
        fund, hrr = fund[::-1], hrr[::-1]
    harm = fund / 10 ** (hrr / 20) * np.exp(1j * 0.4)
    val, k = m.hrr_db(fund, harm)
    assert val == pytest.approx(31.0, abs=1e-9)
    assert k == (0 if order == "worst_first" else 4)


def test_hrr_orientation():
    # fundamental over harmonic, not the reverse
    assert m.hrr_db(np.full(5, 1.0), np.full(5, 0.01))[0] == pytest.approx(40.0)


def test_hrr_shape_mismatch():
    with pytest.raises(ValueError):
        m.hrr_db(np.ones(5), np.ones(4))


def test_wrap():
    np.testing.assert_allclose(m.wrap_deg([180, -180, 190, -190, 540, 0, 359]), [180, 180, -170, 170, 180, 0, -1])


@pytest.mark.parametrize("worst", [1, 4])
def test_phase_err_worst(worst):
    err = np.array([0.0, 0.5, -1.0, 2.0, -0.7])
    err[worst] = -6.0
    X = 0.1 * np.exp(1j * np.radians(25 + 72 * np.arange(5) + err))
    val, k = m.phase_err_deg(X)
    assert val == pytest.approx(6.0, abs=1e-9)
    assert k == worst


def test_phase_err_sign():
    """Path k must lead path 0: a lagging progression (-72k) is far off."""
    lead = np.exp(1j * np.radians(72 * np.arange(5)))
    assert m.phase_err_deg(lead)[0] == pytest.approx(0.0, abs=1e-9)
    val, k = m.phase_err_deg(np.conj(lead))
    assert val == pytest.approx(144.0, abs=1e-9)


def test_phase_err_zero_phasor():
    with pytest.raises(ValueError, match="zero"):
        m.phase_err_deg(np.array([1, 1j, 0, 1, 1]))


# --- envelope ---------------------------------------------------------------------

T_LO = 1 / 300e6


def test_envelope_flat_two_and_a_half():
    t = _nonuniform(200e-9, 40000, seed=3)
    A = 0.08
    vk = [A * np.cos(2 * np.pi * 15e6 * t + np.radians(72 * k + 10))
          + 0.003 * np.cos(2 * np.pi * 300e6 * t + np.radians(36 * k)) for k in range(5)]
    env = m.envelope(t, vk, T_LO)
    mid = (t > 10e-9) & (t < 190e-9)
    # the LO-period average leaves ~5 % of the ripple at LO +- IF: 0.2 % here
    assert np.max(np.abs(env[mid] / (2.5 * A) - 1)) < 4e-3


def test_envelope_rejects_common_mode():
    t = np.linspace(0, 100e-9, 5001)
    v = 0.1 * np.cos(2 * np.pi * 15e6 * t)
    env = m.envelope(t, [v] * 5, T_LO)
    assert np.max(env) < 1e-12


def test_envelope_needs_five_paths():
    t = np.linspace(0, 1e-8, 10)
    with pytest.raises(ValueError, match="5 path"):
        m.envelope(t, [t] * 4, T_LO)


# --- settle_time ------------------------------------------------------------------

def _grid(t_end=400e-9, n=40001):
    return np.linspace(0, t_end, n)


def test_settle_rising_exponential():
    t = _grid()
    tau, t_on, t_start = 20e-9, 80e-9, 50e-9
    env = 1 - np.exp(-np.clip(t - t_on, 0, None) / tau)
    expect = t_on - t_start + tau * np.log(1 / (1 - 10 ** (-1 / 20)))  # 74.37 ns
    assert m.settle_time(t, env, t_start) == pytest.approx(expect, abs=0.05e-9)


def test_settle_falling_from_above():
    t = _grid()
    tau = 15e-9
    env = 1 + 2 * np.exp(-t / tau)
    expect = tau * np.log(2 / (10 ** (1 / 20) - 1))  # enters the +1 dB edge
    assert m.settle_time(t, env, 0.0) == pytest.approx(expect, abs=0.05e-9)


def test_settle_last_entry_after_dip():
    """Inside at 60 ns, out again in a dip 150-170 ns: settled at the re-entry, 170 ns."""
    t = _grid()
    env = np.where(t < 60e-9, 0.5, 1.0)
    env = np.where((t > 150e-9) & (t < 170e-9), 0.6, env)
    assert m.settle_time(t, env, 20e-9) == pytest.approx(150e-9, abs=0.02e-9)


def test_settle_inside_from_start_is_zero():
    t = _grid()
    env = 1 + 0.05 * np.sin(2 * np.pi * t / 37e-9)  # 0.4 dB ripple
    assert m.settle_time(t, env, 30e-9) == 0.0


def test_settle_not_settled():
    t = _grid()
    env = np.where(t > 390e-9, 2.0, 1.0)  # jumps inside the final window
    with pytest.raises(ValueError, match="final window|end of the data"):
        m.settle_time(t, env, 0.0)


def test_settle_zero_final():
    t = _grid()
    with pytest.raises(ValueError, match="not positive"):
        m.settle_time(t, np.zeros_like(t), 0.0)


# --- first_crossing ----------------------------------------------------------------

def test_first_crossing_edges():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0, 1.0])
    assert m.first_crossing(t, v, 0.25) == pytest.approx(0.25)
    assert m.first_crossing(t, v, 0.25, rising=False) == pytest.approx(1.75)
    assert m.first_crossing(t, v, 0.25, after=0.3) == pytest.approx(2.25)
    np.testing.assert_allclose(m.rising_crossings(t, v, 0.5), [0.5, 2.5, 4.5])


def test_first_crossing_none():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError, match="no rising crossing"):
        m.first_crossing(t, np.full(11, 0.2), 0.5)
    with pytest.raises(ValueError, match="after"):
        m.first_crossing(t, t, 0.5, after=0.8)


def test_edge_offset_nearest_and_window():
    """The crossing nearest t0 + nominal, as an offset from t0; beyond the window it fails."""
    from kabir.measure import edge_offset
    tc = [1.0e-9, 1.34e-9, 1.70e-9]
    assert edge_offset(tc, 1.0e-9, 0.333e-9, 0.1e-9) == pytest.approx(0.34e-9, abs=1e-15)
    assert edge_offset(tc, 1.0e-9, 0.7e-9, 0.1e-9) == pytest.approx(0.70e-9, abs=1e-15)
    with pytest.raises(ValueError, match="not within"):
        edge_offset(tc, 1.0e-9, 0.52e-9, 0.1e-9)
    with pytest.raises(ValueError, match="no crossing"):
        edge_offset([], 0.0, 0.3e-9, 0.1e-9)
