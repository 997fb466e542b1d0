import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, IF, LO, VDD, add_paths, grid, iip3_case, mixer_case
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
    _fails(capsys, ["mixer", "--raw", os.path.join(CASES, "garbled_header.txt")], "not a number")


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


# --- enable to 1 dB, from the mixer run ------------------------------------------

@pytest.mark.parametrize("delay, tau, t_ph, t3, t7, t_end", [
    (30e-9, 8e-9, 10e-9, 200e-9, 400e-9, 600e-9),
    (160e-9, 5e-9, 150e-9, 350e-9, 525e-9, 700e-9),
])
def test_mixer_settle_known(write_case, capsys, delay, tau, t_ph, t3, t7, t_end):
    """settle_ns from en rising to the envelope's last entry into +-1 dB of its final value,
    the final value over the last 20 ns of the LO+IF tone: the 3LO+IF tone that follows is
    ~40 dB smaller, so a final window that ran past the tone change would read it."""
    vec, expect = mixer_case(amp1=(0.1,) * 5, phase_err=(0.0,) * 5, delay=delay, tau=tau, t_ph=t_ph, t3=t3,
                             t7=t7, t_end=t_end)
    rc, figs, _, err = _run(capsys, ["mixer", "--raw", str(write_case("m.raw", vec))])
    assert rc == 0, err
    _check(figs, {k: v for k, v in expect.items() if not k.startswith("worst_path")})


def test_mixer_settle_final_value_before_the_tone_changes(write_case):
    """The final value is the LO+IF tone's: 2.5 times the paths' amplitude (the envelope of
    five tones at 72-degree steps), not the next tone's."""
    amp1 = (0.1,) * 5
    vec, _ = mixer_case(amp1=amp1, delay=30e-9, tau=8e-9, phase_err=(0.0,) * 5)
    from kabir.raw import read_raw
    settle, t_en, final = post.mixer_settle(read_raw(str(write_case("m.raw", vec))), LO)
    assert final == pytest.approx(2.5 * 0.1, rel=2e-3)
    assert t_en == pytest.approx(5e-9, abs=0.1e-9)


def test_mixer_settle_never_enabled(write_case, capsys):
    vec, _ = mixer_case(delay=30e-9)
    vec["en"] = np.zeros_like(vec["time"])
    _fails(capsys, ["mixer", "--raw", str(write_case("m.raw", vec))], "no rising crossing")


def test_mixer_settle_not_settled(write_case, capsys):
    """Still growing in the last 20 ns of the LO+IF tone (but settled by its HRR window)."""
    vec, _ = mixer_case(delay=30e-9, t3=200e-9)
    grow = (vec["time"] > 185e-9) & (vec["tone"] == 1)
    for k in range(5):
        for side in "pn":
            cm = 0.35
            vec[f"bb{k}{side}"] = np.where(grow, cm + (vec[f"bb{k}{side}"] - cm) * 1.5, vec[f"bb{k}{side}"])
    _fails(capsys, ["mixer", "--raw", str(write_case("m.raw", vec))], "band")


def test_mixer_settle_missing_en(write_case, capsys):
    vec, _ = mixer_case()
    del vec["en"]
    _fails(capsys, ["mixer", "--raw", str(write_case("m.raw", vec))], "missing vector 'en'")


def test_mixer_settle_tone_never_first(write_case, capsys):
    vec, _ = mixer_case()
    vec["tone"] = np.maximum(vec["tone"], 3.0)  # the LO+IF tone never applied
    _fails(capsys, ["mixer", "--raw", str(write_case("m.raw", vec))], "never reaches 1")


# --- levels and LO from signoff's sweep -------------------------------------------

def _cli(env_extra, args, tmp_path):
    env = dict(os.environ, PYTHONPATH=ROOT, **env_extra)
    env.pop("SIGNOFF_EMF", None) if "SIGNOFF_EMF" not in env_extra else None
    return subprocess.run([sys.executable, "-m", "kabir.post", *args], env=env, capture_output=True,
                          text=True, timeout=60, cwd=tmp_path)


def test_mixer_emf_from_signoff(write_case, tmp_path):
    """The gain is referred to $SIGNOFF_EMF: twice the EMF reads 6.02 dB less gain."""
    vec, expect = mixer_case()
    raw = str(write_case("m.raw", vec))
    res = _cli({"SIGNOFF_EMF": "0.04"}, ["mixer", "--raw", raw], tmp_path)
    assert res.returncode == 0, res.stderr
    lines = dict(line.split(" = ") for line in res.stdout.splitlines())
    assert float(lines["cg_db"]) == pytest.approx(expect["cg_db"] - 20 * np.log10(2), abs=0.01)


@pytest.mark.parametrize("value", ["2 mV", "-0.02", "nan"])
def test_mixer_emf_garbled(write_case, tmp_path, value):
    vec, _ = mixer_case()
    res = _cli({"SIGNOFF_EMF": value}, ["mixer", "--raw", str(write_case("m.raw", vec))], tmp_path)
    assert res.returncode != 0
    assert res.stdout == ""
    assert "SIGNOFF_EMF" in res.stderr


def test_iip3_level_from_signoff(write_case, tmp_path):
    """-30 dBm per tone (EMF 20 mV) moves IIP3 by -5 dB against the -25 dBm default."""
    vec, expect = iip3_case(pin=-30.0)
    res = _cli({"SIGNOFF_EMF": "0.02"}, ["iip3", "--raw", str(write_case("i.raw", vec))], tmp_path)
    assert res.returncode == 0, res.stderr
    lines = dict(line.split(" = ") for line in res.stdout.splitlines())
    assert float(lines["iip3_dbm"]) == pytest.approx(expect["iip3_dbm"], abs=0.01)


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
    """The default level is the deck's, -34 dBm per tone."""
    vec, expect = iip3_case(pin=post._pin_dbm(post.IIP3_EMF))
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


# --- frontend: each tap's swing and compression -------------------------------------

FRF = 315e6
GAINS = {"a": 7.0, "b": 12.6, "c": 8.7, "lna": 5.1}  # small-signal, EMF to differential output


def frontend_raw(emf, comp_db, cm=0.245, t_end=100e-9):
    """frontend_EMF.raw vectors: each pair X is cm +- (g_X 10**(comp_X/20) emf / 2) cos(2 pi frf t),
    its n side 3 % smaller than its p side (so the larger side is p), with a second harmonic
    that the window's bin 20 must not read."""
    t = np.arange(int(round(t_end * FRF * 64)) + 1) / (FRF * 64)
    vec = {"time": t}
    names = {"a": ("ap", "an"), "b": ("bp", "bn"), "c": ("cp", "cn"), "lna": ("lp", "ln")}
    for x, (p, n) in names.items():
        amp = GAINS[x] * 10 ** (comp_db.get(x, 0.0) / 20) * emf / 2
        w = 2 * np.pi * FRF * t
        vec[p] = cm + amp * 1.03 * np.cos(w + 0.4) + 0.01 * np.cos(2 * w)
        vec[n] = cm - amp * 0.97 * np.cos(w + 0.4) + 0.01 * np.cos(2 * w)
    return vec


def _frontend_case(write_case, comp30, comp25):
    for emf, comp in ((0.002, {}), (0.02, comp30), (0.0356, comp25)):
        raw = write_case(f"frontend_{emf:g}.raw", frontend_raw(emf, comp))
    return str(raw.parent)


@pytest.mark.parametrize("comp30, worst30", [
    ({"a": -0.05, "b": -0.30, "c": 0.12}, ("b", -0.30)),
    ({"a": -0.30, "b": 0.05, "c": 0.45}, ("c", 0.45)),
])
def test_frontend_known(write_case, capsys, comp30, worst30):
    """Gains, compressions (signed, the worst the farthest from zero, either sign, either
    order), swings (the larger side) and common modes of a known case."""
    comp25 = {"a": -0.6, "b": -1.0, "c": -0.7, "lna": 0.02}
    folder = _frontend_case(write_case, comp30, comp25)
    rc, figs, _, err = _run(capsys, ["frontend", "--dir", folder])
    assert rc == 0, err
    for x, g in GAINS.items():
        assert figs[f"gain_{x}_db"] == pytest.approx(20 * np.log10(g), abs=0.01)
    for x in "abc":
        assert figs[f"comp30_{x}_db"] == pytest.approx(comp30[x], abs=0.005)
        assert figs[f"comp25_{x}_db"] == pytest.approx(comp25[x], abs=0.005)
        swing = GAINS[x] * 10 ** (comp30[x] / 20) * 0.02 / 2 * 1.03
        assert figs[f"swing30_{x}_mv"] == pytest.approx(swing * 1e3, rel=1e-3)
        assert figs[f"vr_{x}_v"] == pytest.approx(0.245, abs=1e-4)
        assert figs[f"headroom30_{x}"] == pytest.approx(swing / 0.245, rel=1e-3)
    assert figs["comp30_db"] == pytest.approx(worst30[1], abs=0.005)
    assert figs["worst_tap_comp30"] == "abc".index(worst30[0])
    assert figs["comp25_db"] == pytest.approx(-1.0, abs=0.005)
    assert figs["comp25_lna_db"] == pytest.approx(0.02, abs=0.005)


def test_frontend_missing_level(write_case, capsys):
    folder = _frontend_case(write_case, {}, {})
    os.remove(os.path.join(folder, "frontend_0.0356.raw"))
    _fails(capsys, ["frontend", "--dir", folder], "no such raw file")


def test_frontend_missing_vector(write_case, capsys):
    folder = _frontend_case(write_case, {}, {})
    vec = frontend_raw(0.02, {})
    del vec["cn"]
    write_case("frontend_0.02.raw", vec)
    _fails(capsys, ["frontend", "--dir", folder], "missing vector 'cn'")


def test_frontend_short_run(write_case, capsys):
    """A run that ends before its window does: the window leaves the data."""
    folder = _frontend_case(write_case, {}, {})
    write_case("frontend_0.02.raw", frontend_raw(0.02, {}, t_end=80e-9))
    _fails(capsys, ["frontend", "--dir", folder], "data")


def test_frontend_no_folder(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    _fails(capsys, ["frontend"], "SIGNOFF_DIR is not set")


@pytest.mark.parametrize("deck, value", [("mixer.sp", post.MIXER_EMF), ("iip3.sp", post.IIP3_EMF)])
def test_post_default_emf_is_the_decks(deck, value):
    """The post's default level is the deck's own .param emf (where signoff does not sweep it)."""
    import re
    text = open(os.path.join(ROOT, "benches", deck)).read()
    found = re.findall(r"^\.param\b.*\bemf=([0-9.eE+-]+)", text, flags=re.M)
    assert found == [repr(value)] or [float(x) for x in found] == [value]


def test_iip3_default_level_is_minus_34():
    assert post._pin_dbm(post.IIP3_EMF) == pytest.approx(-34.0, abs=0.01)
