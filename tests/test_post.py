import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, IF, LO, VDD, add_paths, enable_case, grid, iip3_case, mixer_case
from kabir import post

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOL = {"cg_db": 0.01, "hrr3_db": 0.02, "hrr7_db": 0.02, "phase_err_deg": 0.02, "pdc_mw": 1e-6,
       "settle_ns": 0.1, "iip3_dbm": 0.01}


def _run(capsys, argv):
    rc = post.main(argv)
    out, err = capsys.readouterr()
    figs = {}
    for line in out.splitlines():
        name, _, value = line.partition(" = ")
        figs[name] = float(value)
    return rc, figs, out, err


def _check(figs, expect):
    for name, want in expect.items():
        assert name in figs, name
        if name.startswith("worst_path"):
            assert figs[name] == want, name
        else:
            assert figs[name] == pytest.approx(want, abs=TOL[name]), name


# --- mixer ----------------------------------------------------------------------

@pytest.mark.parametrize("binary", [True, False])
def test_mixer_known(write_case, capsys, binary):
    vec, expect = mixer_case()
    raw = write_case("mixer.raw", vec, binary=binary)
    rc, figs, _, err = _run(capsys, ["mixer", "--raw", str(raw)])
    assert rc == 0, err
    _check(figs, expect)
    worst = ("worst_path_cg", "worst_path_hrr3", "worst_path_hrr7", "worst_path_phase")
    assert tuple(figs[w] for w in worst) == (0, 4, 0, 1)


def test_mixer_worst_paths_reversed(write_case, capsys):
    """The same case with the paths' values in the reverse order: worst first <-> last."""
    amp1 = (0.10, 0.105, 0.095, 0.11, 0.09)
    hrr3 = (37.0, 43.0, 42.0, 41.0, 40.0)
    hrr7 = (48.0, 47.0, 46.0, 41.0, 38.5)
    vec, expect = mixer_case(amp1=amp1, hrr3=hrr3, hrr7=hrr7, phase_err=(0, -1.0, 0.0, 0.5, 2.5))
    rc, figs, _, err = _run(capsys, ["mixer", "--raw", str(write_case("m.raw", vec))])
    assert rc == 0, err
    _check(figs, expect)
    worst = ("worst_path_cg", "worst_path_hrr3", "worst_path_hrr7", "worst_path_phase")
    assert tuple(figs[w] for w in worst) == (4, 0, 4, 4)


@pytest.mark.parametrize("t_ph, t1", [(10e-9, 150e-9), (120e-9, 0.0)])
def test_mixer_window_after_later_of_phases_and_tone(write_case, capsys, t_ph, t1):
    """The window starts 100 ns after the later of ph0's start and the tone step; the
    baseband is zero before both, so a window taken from the earlier one reads zero."""
    vec, expect = mixer_case(t_ph=t_ph, t1=t1, t3=400e-9, t7=600e-9, t_end=800e-9)
    rc, figs, _, err = _run(capsys, ["mixer", "--raw", str(write_case("m.raw", vec))])
    assert rc == 0, err
    _check(figs, expect)


def test_mixer_cli_default_raw_from_signoff_dir(write_case, tmp_path):
    vec, expect = mixer_case()
    write_case("mixer.raw", vec)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PYTHONPATH=ROOT)
    res = subprocess.run([sys.executable, "-m", "kabir.post", "mixer"], env=env, capture_output=True,
                         text=True, timeout=60)
    assert res.returncode == 0, res.stderr
    lines = dict(line.split(" = ") for line in res.stdout.splitlines())
    assert float(lines["cg_db"]) == pytest.approx(expect["cg_db"], abs=0.01)
    assert lines["worst_path_cg"] == "0"


def _fails(capsys, argv, match):
    rc, figs, out, err = _run(capsys, argv)
    assert rc != 0
    assert out == ""  # no figure printed
    assert match in err
    return err


def test_no_signoff_dir(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    _fails(capsys, ["mixer"], "SIGNOFF_DIR is not set")


def test_missing_raw(capsys, tmp_path):
    _fails(capsys, ["mixer", "--raw", str(tmp_path / "none.raw")], "no such raw file")


def test_garbled_raw(capsys):
    _fails(capsys, ["enable", "--raw", os.path.join(CASES, "garbled_header.txt")], "not a number")


def test_missing_vector(write_case, capsys):
    vec, _ = mixer_case()
    del vec["bb3n"]
    _fails(capsys, ["mixer", "--raw", str(write_case("m.raw", vec))], "missing vector 'bb3n'")


def test_window_off_data(write_case, capsys):
    vec, _ = mixer_case(t_end=520e-9)  # the 7LO+IF window ends at 566.7 ns
    _fails(capsys, ["mixer", "--raw", str(write_case("m.raw", vec))], "leaves the data")


def test_wrong_lo(write_case, capsys):
    vec, _ = mixer_case()
    _fails(capsys, ["mixer", "--lo", "310e6", "--raw", str(write_case("m.raw", vec))], "does not match 1/LO")


def test_phases_not_running(write_case, capsys):
    vec, _ = mixer_case()
    vec["v(ph0)"] = np.zeros_like(vec["time"])
    _fails(capsys, ["mixer", "--raw", str(write_case("m.raw", vec))], "do not run")


def test_tone_changes_inside_window(write_case, capsys):
    vec, _ = mixer_case(t3=150e-9)  # the LO+IF window is 110-176.7 ns
    _fails(capsys, ["mixer", "--raw", str(write_case("m.raw", vec))], "tone marker leaves 1")


def test_tone_never_reaches_7(write_case, capsys):
    vec, _ = mixer_case()
    vec["tone"] = np.minimum(vec["tone"], 3.0)
    _fails(capsys, ["mixer", "--raw", str(write_case("m.raw", vec))], "never reaches 7")


def test_negative_supply_current(write_case, capsys):
    vec, _ = mixer_case(idd=-0.01)
    _fails(capsys, ["mixer", "--raw", str(write_case("m.raw", vec))], "not positive")


# --- enable ---------------------------------------------------------------------

@pytest.mark.parametrize("delay, tau", [(30e-9, 20e-9), (120e-9, 8e-9)])
def test_enable_known(write_case, capsys, delay, tau):
    vec, expect = enable_case(delay=delay, tau=tau)
    rc, figs, _, err = _run(capsys, ["enable", "--raw", str(write_case("enable.raw", vec))])
    assert rc == 0, err
    _check(figs, expect)
    assert figs["final_envelope_mv"] == pytest.approx(2.5 * 100, rel=1e-3)


def test_enable_never_enabled(write_case, capsys):
    vec, _ = enable_case()
    vec["en"] = np.zeros_like(vec["time"])
    _fails(capsys, ["enable", "--raw", str(write_case("e.raw", vec))], "no rising crossing")


def test_enable_not_settled(write_case, capsys):
    vec, _ = enable_case(delay=320e-9, tau=30e-9)  # starts rising inside the final 20 ns
    _fails(capsys, ["enable", "--raw", str(write_case("e.raw", vec))], "band")


# --- late_clk5 ------------------------------------------------------------------

def late_case(t_clk=150e-9, delay=40e-9, tau=10e-9, phase_err=(0.0, 1.0, 0.0, -2.5, 0.5), t_end=400e-9):
    """late_clk5.raw vectors: clk5 starts at t_clk; the path tones grow from t_clk + delay
    with time constant tau, path k at 72k degrees plus phase_err[k]."""
    t = grid(t_end)
    x = np.clip(t - t_clk - delay, 0, None)
    env = 0.1 * (1 - np.exp(-x / tau))
    vk = [env * np.cos(2 * np.pi * IF * t + np.radians(72 * k + phase_err[k])) for k in range(5)]
    vec = {"time": t}
    add_paths(vec, vk)
    vec["clk5"] = np.where((t >= t_clk) & (np.mod(t - t_clk, 1 / (5 * LO)) < 0.5 / (5 * LO)), VDD, 0.0)
    vec["vdd"] = np.full_like(t, VDD)
    half = 0.5 * (t[1] - t[0])
    settle = delay + tau * np.log(1 / (1 - 10 ** (-1 / 20))) + half
    worst = int(np.argmax(np.abs(phase_err)))
    return vec, {"settle_ns": settle * 1e9, "phase_err_deg": abs(phase_err[worst])}, worst


def test_late_clk5_settle_from_clock(write_case, capsys):
    """Settle counts from clk5's first edge (150 ns), not from t = 0."""
    vec, expect, _ = late_case(phase_err=(0.0,) * 5)
    rc, figs, _, err = _run(capsys, ["late_clk5", "--raw", str(write_case("late_clk5.raw", vec))])
    assert rc == 0, err
    _check(figs, expect)
    assert figs["t_clk5_ns"] == pytest.approx(150.0, abs=0.2)


@pytest.mark.parametrize("phase_err", [(0.0, 1.0, 0.0, -2.5, 0.5), (0.0, 2.5, 0.0, -1.0, 0.5)])
def test_late_clk5_phase_error(write_case, capsys, phase_err):
    """The worst phase error in either order; a phase error leaves a 2 IF ripple on the
    envelope, which moves the settle time by under 1 ns here."""
    vec, expect, worst = late_case(phase_err=phase_err)
    rc, figs, _, err = _run(capsys, ["late_clk5", "--raw", str(write_case("late_clk5.raw", vec))])
    assert rc == 0, err
    assert figs["phase_err_deg"] == pytest.approx(expect["phase_err_deg"], abs=0.02)
    assert figs["worst_path_phase"] == worst
    assert figs["settle_ns"] == pytest.approx(expect["settle_ns"], abs=1.0)


def test_late_clk5_window_before_settling(write_case, capsys):
    vec, _, _ = late_case(t_clk=250e-9, delay=80e-9, t_end=400e-9)
    _fails(capsys, ["late_clk5", "--raw", str(write_case("l.raw", vec))], "before the baseband settles")


def test_late_clk5_no_clock(write_case, capsys):
    vec, _, _ = late_case()
    del vec["clk5"]
    _fails(capsys, ["late_clk5", "--raw", str(write_case("l.raw", vec))], "missing vector 'clk5'")


# --- iip3 -----------------------------------------------------------------------

def test_iip3_known(write_case, capsys):
    vec, expect = iip3_case()
    rc, figs, _, err = _run(capsys, ["iip3", "--raw", str(write_case("iip3.raw", vec))])
    assert rc == 0, err
    _check(figs, expect)
    assert figs["worst_path_iip3"] == 4


def test_iip3_worst_order_reversed(write_case, capsys):
    vec, expect = iip3_case(a1=(0.205, 0.2, 0.19, 0.21, 0.2), im_lo=(1e-3, 1e-3, 1.5e-3, 1e-3, 2e-3),
                            im_hi=(4e-3, 1.2e-3, 1e-3, 1.5e-3, 1e-3), pin=-20.0)
    rc, figs, _, err = _run(capsys, ["iip3", "--pin-dbm", "-20", "--raw", str(write_case("i.raw", vec))])
    assert rc == 0, err
    _check(figs, expect)
    assert figs["worst_path_iip3"] == 0


def test_iip3_spacing_not_coherent(write_case, capsys):
    vec, _ = iip3_case()
    _fails(capsys, ["iip3", "--f2", "21e6", "--raw", str(write_case("i.raw", vec))], "whole multiples")
