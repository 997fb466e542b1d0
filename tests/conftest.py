"""Shared helpers: synthetic bench waveforms with known figures, written as raw files
into a temporary folder at run time."""

import os
import sys

for _var in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_var, "1")

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import numpy as np  # noqa: E402
import pytest  # noqa: E402

from kabir.raw import write_raw  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
LO = 300e6
IF = 15e6
VDD = 1.2
STEPS_PER_LO = 40  # time step T_LO / 40: every window below holds whole samples


def grid(t_end, lo=LO):
    """Uniform time grid 0..t_end with step T_LO / 40."""
    n = int(round(t_end * lo * STEPS_PER_LO))
    return np.arange(n + 1) / (lo * STEPS_PER_LO)


def ph0_wave(t, t_ph, lo=LO, vdd=VDD):
    """Phase 0: high for the first tenth of each LO period from t_ph (one-sample edges).

    Its first rising crossing of vdd/2 is half a sample before t_ph.
    """
    x = np.mod((t - t_ph) * lo, 1.0)
    x = np.where(np.isclose(x, 1.0, atol=1e-9), 0.0, x)
    return np.where((t >= t_ph - 1e-15) & (x < 0.1 - 1e-9), vdd, 0.0)


def first_rise(t, t_ph):
    """Where the first rising crossing of ph0_wave lies: half a sample before t_ph."""
    return t_ph - 0.5 * (t[1] - t[0])


def pins(v, cm=0.35):
    """Single-ended pins of a differential waveform v around a common mode."""
    return cm + v / 2, cm - v / 2


def path_tones(t, amp, phase_deg, freq=IF):
    """Five path waveforms amp_k cos(2 pi f t + phase_k)."""
    return [a * np.cos(2 * np.pi * freq * t + np.radians(p)) for a, p in zip(amp, phase_deg)]


def add_paths(vec, vk):
    for k, v in enumerate(vk):
        vec[f"bb{k}p"], vec[f"bb{k}n"] = pins(v)
    return vec


def mixer_case(
    amp1=(0.09, 0.11, 0.095, 0.105, 0.10),
    hrr3=(40.0, 41.0, 42.0, 43.0, 37.0),
    hrr7=(38.5, 41.0, 46.0, 47.0, 48.0),
    phase_err=(0.0, 3.0, 0.0, 0.5, -1.0),
    t_ph=10e-9,
    t1=0.0,
    t3=200e-9,
    t7=400e-9,
    t_end=600e-9,
    idd=0.01,
    t_en=5e-9,
    delay=None,
    tau=8e-9,
):
    """mixer.raw vectors with known figures.

    en rises at t_en. The tone marker is 0 before t1 (if t1 > 0), then 1, 3 and 7 from
    t1, t3, t7. Path k's baseband is zero before the phases start (t_ph) and before t1,
    then A_k(n) cos(2 pi IF t + phi_k(n)) with phi_k(1) = 72k + phase_err_k and
    phi_k(n) = n 72k for n = 3, 7, and A_k(n) = A_k(1) / 10**(HRRn_k / 20). Where delay
    is given, the LO+IF tone grows as 1 - exp(-(t - t_en - delay) / tau), so settle_ns is known: delay + tau ln(1 / (1 - 10**(-1/20))) and half
    a sample (en's crossing); otherwise the tones step on at t_ph.
    Returns (vectors, expected figures).
    """
    t = grid(t_end)
    tone = np.where(t < t1, 0.0, np.where(t < t3, 1.0, np.where(t < t7, 3.0, 7.0)))
    live = (t >= t_ph) & (t >= t1)
    vk = [np.zeros_like(t) for _ in range(5)]
    for n, hrr in ((1, None), (3, hrr3), (7, hrr7)):
        sel = live & (tone == n)
        for k in range(5):
            a = amp1[k] if hrr is None else amp1[k] / 10 ** (hrr[k] / 20)
            ph = 10.0 + n * 72.0 * k + (phase_err[k] if n == 1 else 0.0)
            grow = 1.0
            if n == 1 and delay is not None:
                grow = 1 - np.exp(-np.clip(t[sel] - t_en - delay, 0, None) / tau)
            vk[k][sel] = a * grow * np.cos(2 * np.pi * IF * t[sel] + np.radians(ph))
    vec = {"time": t}
    vec["en"] = np.where(t >= t_en, VDD, 0.0)
    add_paths(vec, vk)
    vec["v(ph0)"] = ph0_wave(t, t_ph)
    vec["tone"] = tone
    vec["vdd"] = np.full_like(t, VDD)
    vec["idd"] = np.full_like(t, idd)
    expect = {
        "cg_db": min(20 * np.log10(a / 0.02) for a in amp1),
        "worst_path_cg": int(np.argmin(amp1)),
        "hrr3_db": min(hrr3),
        "worst_path_hrr3": int(np.argmin(hrr3)),
        "hrr7_db": min(hrr7),
        "worst_path_hrr7": int(np.argmin(hrr7)),
        "phase_err_deg": max(abs(p) for p in phase_err),
        "worst_path_phase": int(np.argmax(np.abs(phase_err))),
        "pdc_mw": VDD * idd * 1e3,
    }
    if delay is not None:
        half = 0.5 * (t[1] - t[0])
        expect["settle_ns"] = (delay + tau * np.log(1 / (1 - 10 ** (-1 / 20))) + half) * 1e9
    return vec, expect


def iip3_case(a1=(0.2, 0.21, 0.19, 0.2, 0.205), im_lo=(2e-3, 1e-3, 1.5e-3, 1e-3, 1e-3),
              im_hi=(1e-3, 1.5e-3, 1e-3, 1.2e-3, 4e-3), pin=-25.0, t_ph=10e-9, t_end=300e-9):
    """iip3.raw vectors: per path tones at 15 and 22.5 MHz and IM3 at 7.5 and 30 MHz."""
    t = grid(t_end)
    vk = []
    for k in range(5):
        ph = np.radians(72 * k)
        vk.append(
            a1[k] * np.cos(2 * np.pi * 15e6 * t + ph)
            + a1[k] * np.cos(2 * np.pi * 22.5e6 * t + 2 * ph)
            + im_lo[k] * np.cos(2 * np.pi * 7.5e6 * t + 0.3)
            + im_hi[k] * np.cos(2 * np.pi * 30e6 * t - 0.7)
        )
    vec = {"time": t}
    add_paths(vec, vk)
    vec["ph0"] = ph0_wave(t, t_ph)
    vec["vdd"] = np.full_like(t, VDD)
    per = [pin + (20 * np.log10(a1[k]) - 20 * np.log10(max(im_lo[k], im_hi[k]))) / 2 for k in range(5)]
    return vec, {"iip3_dbm": min(per), "worst_path_iip3": int(np.argmin(per))}


@pytest.fixture
def write_case(tmp_path):
    """write_case(name, vectors, binary=True) -> path of a raw file in a temporary folder."""

    def _write(name, vectors, binary=True):
        path = tmp_path / name
        write_raw(path, vectors, binary=binary)
        return path

    return _write
