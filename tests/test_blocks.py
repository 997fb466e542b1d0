"""Block runs that parameterise the closed form: parsing with known values, the
Thevenin de-embedding, failures on missing or garbled output, and the decks run by
ngspice on a synthetic analog level of ideal parts (tests/cases/blocks_fake_*)."""

import dataclasses
import math
import os
import re
import shutil

import numpy as np
import pytest

from conftest import CASES
from kabir import blocks
from kabir.blocks import BlockError
from kabir.raw import write_raw

LO, IF = 300e6, 15e6
T = 1 / LO
ROOT = os.path.dirname(CASES.rstrip("/").rsplit("/", 1)[0])

# Known values of the synthetic analog level (tests/cases/blocks_fake_analog.spice).
FAKE_G = {"A": 2.0, "B": 3.2, "C": 2.1}
FAKE_RTH = {"A": 300.0, "B": 310.0, "C": 330.0}
FAKE_CL = {"A": 200e-15, "B": 280e-15, "C": 220e-15}
FAKE_CM = {"A": 0.25, "B": 0.26, "C": 0.24}
FAKE_ER = [0, 1.5, -2, 0.5, 3, -1, 2, -0.5, 1, -2.5]  # ps
FAKE_EF = [-1, 2, 0.5, -1.5, 1, 2.5, -2, 0, 1.5, -3]  # ps


def fake_ron(s, ti, side):
    return 100.0 + 2 * s + 10 * ti + side


def w(n):
    return 2 * math.pi * (n * LO + IF)


def freqs():
    return np.array([n * LO + IF for n in blocks.TONES])


# ---- Thevenin de-embedding ---------------------------------------------------------


def test_thevenin_gives_back_g_rth_cline():
    """A line g / (1 + j w R C) with admittance 1/R + j w C gives back g, R, C."""
    g = {1: 7.5 * np.exp(-0.3j), 3: 4.9 * np.exp(-0.9j), 7: 2.8 * np.exp(-1.2j)}
    R, C = 304.0, 225e-15
    v_line = {n: g[n] / (1 + 1j * w(n) * R * C) for n in g}
    y = {n: 1 / R + 1j * w(n) * C for n in g}
    g2, r2, c2 = blocks.thevenin(v_line, y, LO, IF)
    assert r2 == pytest.approx(R, rel=1e-12)
    assert c2 == pytest.approx(C, rel=1e-12)
    for n in g:
        assert abs(g2[n] / g[n] - 1) < 1e-12


def test_thevenin_uses_the_reference_tone_only():
    """R_th and C_line come from LO+IF; another tone's admittance does not move them."""
    v_line = {1: 1.0 + 0j, 3: 0.5 + 0j}
    y = {1: 1 / 300 + 1j * w(1) * 200e-15, 3: 1 / 100 + 1j * w(3) * 900e-15}
    _, r, c = blocks.thevenin(v_line, y, LO, IF)
    assert r == pytest.approx(300.0) and c == pytest.approx(200e-15)


def test_split_line_model_takes_r_at_if_and_c_at_high_frequency():
    """split: R_th from Re Y at IF, C_line from Im Y at 100 LO; tone: both at LO+IF."""
    y = {1: 1 / 300 + 1j * w(1) * 300e-15}
    y_if = 1 / 330 + 1j * 2 * math.pi * IF * 1.3e-12
    y_hf = 1 / 250 + 1j * 2 * math.pi * 100 * LO * 170e-15
    r, c = blocks.line_rc(y, y_if, y_hf, LO, IF, "split")
    assert r == pytest.approx(330.0, rel=1e-12) and c == pytest.approx(170e-15, rel=1e-12)
    r, c = blocks.line_rc(y, y_if, y_hf, LO, IF, "tone")
    assert r == pytest.approx(300.0, rel=1e-12) and c == pytest.approx(300e-15, rel=1e-12)
    with pytest.raises(BlockError, match="needs the admittance"):
        blocks.line_rc(y, None, y_hf, LO, IF, "split")
    with pytest.raises(BlockError, match="not one of"):
        blocks.line_rc(y, y_if, y_hf, LO, IF, "fit")


@pytest.mark.parametrize("y, msg", [(-1 / 300 + 1e-3j, "no positive real part"), (1 / 300 - 1e-3j, "not positive")])
def test_thevenin_rejects_unphysical_admittance(y, msg):
    with pytest.raises(BlockError, match=msg):
        blocks.thevenin({1: 1.0}, {1: y}, LO, IF)


# ---- taps: synthetic raw files ------------------------------------------------------


def taps_vectors(g=FAKE_G, rth=FAKE_RTH, cl=FAKE_CL, cm=FAKE_CM, flip=None, gate_high=None):
    """(op, emf, {tap: inj}) vectors of the taps deck for known lines."""
    f = freqs()
    op = {"v(vdd)": np.array([1.2])}
    emf = {"frequency": f.astype(complex)}
    inj = {}
    h = 0.5 * np.exp(-0.2j * np.arange(1, 8))  # some source transfer to rf_in
    emf["v(xana.lp)"] = 5 * h
    emf["v(xana.ln)"] = -5 * h
    emf["v(rf_in)"] = h
    for tap, (pn, nn) in blocks.TAP_NODES.items():
        op[f"v({pn})"] = np.array([cm[tap] + 0.001])
        op[f"v({nn})"] = np.array([cm[tap] - 0.001])
        wn = 2 * np.pi * f
        vl = g[tap] * h / (1 + 1j * wn * rth[tap] * cl[tap])
        if tap == flip:
            vl = -vl
        emf[f"v({pn})"] = vl / 2
        emf[f"v({nn})"] = -vl / 2
        y = 1 / rth[tap] + 1j * wn * cl[tap]
        inj[tap] = {"frequency": f.astype(complex), f"v({pn})": 1 / y, f"v({nn})": -1 / y}
    for s, gn in enumerate(blocks.GATES):
        op[f"v({gn})"] = np.array([1.2 if s == gate_high else 1e-6])
    return op, emf, inj, h


def test_parse_taps_known_lines(tmp_path):
    op, emf, inj, h = taps_vectors()
    for name, vec in [("op", op), ("emf", emf)] + [(f"inj_{t}", v) for t, v in inj.items()]:
        write_raw(tmp_path / f"taps_{name}.raw", vec)
    res = blocks.parse_taps(
        blocks._read(str(tmp_path), "taps_op.raw"),
        blocks._read(str(tmp_path), "taps_emf.raw"),
        {t: blocks._read(str(tmp_path), f"taps_inj_{t}.raw") for t in "ABC"},
        LO,
        IF,
    )
    for tap in "ABC":
        assert res[tap].r_th == pytest.approx(FAKE_RTH[tap], rel=1e-9)
        assert res[tap].c_line == pytest.approx(FAKE_CL[tap], rel=1e-9)
        assert res[tap].cm == pytest.approx(FAKE_CM[tap], abs=1e-12)
        for i, n in enumerate(blocks.TONES):
            assert abs(res[tap].g[n] / (FAKE_G[tap] * h[i]) - 1) < 1e-9, (tap, n)


def test_parse_taps_inverted_line_fails():
    op, emf, inj, _ = taps_vectors(flip="C")
    with pytest.raises(BlockError, match="tap C.*inverted"):
        blocks.parse_taps(op, emf, inj, LO, IF)


def test_parse_taps_gate_high_fails():
    op, emf, inj, _ = taps_vectors(gate_high=3)
    with pytest.raises(BlockError, match="g3 .*not low"):
        blocks.parse_taps(op, emf, inj, LO, IF)


def test_parse_taps_missing_tone_and_vector_fail():
    op, emf, inj, _ = taps_vectors()
    short = dict(emf, frequency=emf["frequency"][:3])
    short = {k: v[:3] for k, v in short.items()}
    with pytest.raises(BlockError, match="no point at"):
        blocks.parse_taps(op, short, inj, LO, IF)
    del emf["v(xana.bn)"]
    with pytest.raises(BlockError, match="missing vector 'xana.bn'"):
        blocks.parse_taps(op, emf, inj, LO, IF)
    op2, emf2, inj2, _ = taps_vectors()
    del inj2["B"]
    with pytest.raises(BlockError, match="no injection run for tap B"):
        blocks.parse_taps(op2, emf2, inj2, LO, IF)


# ---- switches ------------------------------------------------------------------------


def switch_runs(r):
    """Per-phase vectors: v(pin) - v(line) = R for the six pins of phase s (1 A each)."""
    runs = {}
    rng = np.random.default_rng(7)
    for s in range(10):
        vec = {"frequency": np.array([1e3 + 0j])}
        for tap, (pn, nn) in blocks.TAP_NODES.items():
            vec[f"v({pn})"] = np.array([rng.normal() + 1e-3j])
            vec[f"v({nn})"] = np.array([rng.normal() + 1e-3j])
        for p in blocks.PINS:
            vec[f"v({p})"] = np.array([1e6 + 0j])  # floating pins: large, never read
        for ph, tap, side, line, pin in blocks.switch_pins():
            if ph == s:
                vec[f"v({pin})"] = vec[f"v({line})"] + r[s, "ABC".index(tap), 0 if side == "p" else 1]
        runs[s] = vec
    return runs


def test_parse_switches_known_resistances():
    r = np.array([[[fake_ron(s, ti, side) for side in range(2)] for ti in range(3)] for s in range(10)])
    got = blocks.parse_switches(switch_runs(r))
    np.testing.assert_allclose(got, r, rtol=1e-12)


def test_parse_switches_off_switch_fails():
    r = np.full((10, 3, 2), 100.0)
    runs = switch_runs(r)
    runs[4]["v(bb0p)"] = runs[4]["v(xana.cp)"] - 5.0  # phase 4 tap C p -> bb0p: negative
    with pytest.raises(BlockError, match="phase 4: switch xana.cp -> bb0p"):
        blocks.parse_switches(runs)
    runs = switch_runs(r)
    del runs[9]
    with pytest.raises(BlockError, match="no run for phase 9"):
        blocks.parse_switches(runs)


def test_switch_pins_follow_the_core_netlist():
    """The deck's switch list is the wiring of cells/npath_core.spice, switch by switch."""
    path = os.path.join(ROOT, "cells", "npath_core.spice")
    net = {}
    for m in re.finditer(r"(?m)^Xs(\d)([abc])([pn]) (\w+) g(\d) (\w+) vss sg13_lv_nmos", open(path).read()):
        s, tap, side, line, g, pin = m.groups()
        assert s == g
        net[(int(s), tap.upper(), side)] = (line, pin)
    assert len(net) == 60
    for s, tap, side, line, pin in blocks.switch_pins():
        assert net[(s, tap, side)] == (line.split(".")[-1], pin), (s, tap, side)


# ---- hold capacitors -----------------------------------------------------------------


def hold_runs(ch, cg, f=IF):
    wf = 2 * np.pi * f
    runs = {}
    for side, other in (("p", "n"), ("n", "p")):
        vec = {"frequency": np.array([f + 0j])}
        for k in range(5):
            drv = 1j * wf * (ch[k] + cg[f"bb{k}{side}"])  # into the driven pin
            oth = -1j * wf * ch[k]  # into the other pin
            vec[f"i(vh_bb{k}{side})"] = np.array([-drv])
            vec[f"i(vh_bb{k}{other})"] = np.array([-oth])
        runs[side] = vec
    return runs


def test_parse_hold_known_capacitances():
    ch = [2.50e-12, 2.51e-12, 2.52e-12, 2.53e-12, 2.54e-12]
    cg = {p: 0.55e-12 + 0.001e-12 * i for i, p in enumerate(blocks.PINS)}
    runs = hold_runs(ch, cg)
    got_ch, got_cg = blocks.parse_hold(runs["p"], runs["n"], IF)
    np.testing.assert_allclose(got_ch, ch, rtol=1e-12)
    for p in blocks.PINS:
        assert got_cg[p] == pytest.approx(cg[p], rel=1e-12), p


def test_parse_hold_sign_error_fails():
    ch = [2.5e-12] * 5
    cg = {p: 0.55e-12 for p in blocks.PINS}
    runs = hold_runs(ch, cg)
    runs["n"]["i(vh_bb2p)"] = -runs["n"]["i(vh_bb2p)"]  # wrong sign: negative hold capacitance
    with pytest.raises(BlockError, match="path 2"):
        blocks.parse_hold(runs["p"], runs["n"], IF)


# ---- edges ---------------------------------------------------------------------------


def trapezoid(t, rises, falls, vdd=1.2, edge=40e-12):
    """High between each rise and fall centre (50 % points), linear edges of `edge`."""
    v = np.zeros_like(t)
    for r, f in zip(rises, falls):
        up = np.clip((t - (r - edge / 2)) / edge, 0, 1)
        down = np.clip((t - (f - edge / 2)) / edge, 0, 1)
        v += up - down
    return vdd * np.clip(v, 0, 1)


def gate_waves(er_ps, ef_ps, t0=0.7e-9, periods=5, step=1e-12):
    t = np.arange(0, t0 + periods * T, step)
    gates = []
    for s in range(10):
        starts = t0 + np.arange(-1, periods + 1) * T
        r = starts + s * T / 10 + er_ps[s] * 1e-12
        f = starts + (s + 1) * T / 10 + ef_ps[s] * 1e-12
        gates.append(trapezoid(t, r, f))
    return t, gates


def test_parse_edges_known_offsets():
    """Unequal rise and fall errors, g9 falling just before and after g0's next rise."""
    for ef9 in (-3.0, +2.0):
        ef = list(FAKE_EF[:9]) + [ef9]
        t, gates = gate_waves(FAKE_ER, ef)
        rise, fall = blocks.parse_edges(t, gates, 1.2, LO)
        s = np.arange(10)
        np.testing.assert_allclose((rise - s * T / 10) * 1e12, FAKE_ER, atol=0.01)
        np.testing.assert_allclose((fall - (s + 1) * T / 10) * 1e12, ef, atol=0.01)


def test_parse_edges_failures():
    t, gates = gate_waves([0] * 10, [0] * 10)
    with pytest.raises(BlockError, match="do not match 1/LO"):
        blocks.parse_edges(t, gates, 1.2, 1.05 * LO)
    swapped = list(gates)
    swapped[3], swapped[4] = gates[4], gates[3]
    with pytest.raises(BlockError, match="g3 rise.*half a slot"):
        blocks.parse_edges(t, swapped, 1.2, LO)
    flat = [np.zeros_like(t)] + gates[1:]
    with pytest.raises(BlockError, match="g0 rises 0 times"):
        blocks.parse_edges(t, flat, 1.2, LO)
    with pytest.raises(BlockError, match="need 10 gate waveforms"):
        blocks.parse_edges(t, gates[:9], 1.2, LO)


# ---- missing or garbled output ----------------------------------------------------------


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(BlockError, match="no such raw file"):
        blocks._read(str(tmp_path), "taps_op.raw")


def test_garbled_raw_file_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "garbled_header.txt"), tmp_path / "hold_p.raw")
    with pytest.raises(BlockError, match="hold_p.raw: garbled"):
        blocks._read(str(tmp_path), "hold_p.raw")


def test_bench_needs_its_files(tmp_path):
    with pytest.raises(BlockError, match="no such file"):
        blocks.Bench([str(tmp_path / "none.sp")], [os.path.join(CASES, "blocks_fake_analog.spice")], str(tmp_path))
    with pytest.raises(BlockError, match="no netlist"):
        blocks.Bench([os.path.join(CASES, "blocks_fake_header.sp")], [], str(tmp_path))


# ---- ngspice on the synthetic analog level ----------------------------------------------

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")


@pytest.fixture
def fake_bench(tmp_path):
    return blocks.Bench(
        [os.path.join(CASES, "blocks_fake_header.sp")],
        [os.path.join(CASES, "blocks_fake_analog.spice")],
        str(tmp_path / "blocks"),
        LO,
        IF,
    )


@needs_ngspice
def test_ngspice_taps_deck_gives_the_lines(fake_bench):
    """Thevenin lines of known R_th, C_line and gain g (times the source's 50 ohm /
    100 pF divider) come back from the real taps deck."""
    by_model = blocks.run_taps(fake_bench, blocks.LINE_MODELS)
    for model, res in by_model.items():  # one R and one C: every line model gives them
        for tap in "ABC":
            assert res[tap].r_th == pytest.approx(FAKE_RTH[tap], rel=1e-6), model
            assert res[tap].c_line == pytest.approx(FAKE_CL[tap], rel=1e-6), model
            assert res[tap].cm == pytest.approx(FAKE_CM[tap], abs=1e-9)
            for n in blocks.TONES:
                h = 50 / (100 + 1 / (1j * w(n) * 100e-12))
                assert abs(res[tap].g[n] / (FAKE_G[tap] * h) - 1) < 1e-6, (model, tap, n)


@needs_ngspice
def test_ngspice_switch_hold_edge_decks(fake_bench):
    r = blocks.run_switches(fake_bench)
    want = np.array([[[fake_ron(s, ti, side) for side in range(2)] for ti in range(3)] for s in range(10)])
    np.testing.assert_allclose(r, want, rtol=1e-6)
    ch, cg = blocks.run_hold(fake_bench, 0.25)
    np.testing.assert_allclose(ch, [2.5e-12 + 0.01e-12 * k for k in range(5)], rtol=1e-6)
    for i, p in enumerate(blocks.PINS):
        assert cg[p] == pytest.approx(0.5e-12 + 0.05e-12 + 0.001e-12 * i, rel=1e-6), p
    rise, fall = blocks.run_edges(fake_bench)
    s = np.arange(10)
    np.testing.assert_allclose((rise - s * T / 10) * 1e12, FAKE_ER, atol=0.05)
    np.testing.assert_allclose((fall - (s + 1) * T / 10) * 1e12, FAKE_EF, atol=0.05)


@needs_ngspice
def test_ngspice_failure_is_reported(fake_bench, tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt kabir_fold_analog a b\nR1 a b 1k\n.ends\n")
    bench = blocks.Bench(fake_bench.header, [str(bad)], str(tmp_path / "bad"), LO, IF)
    with pytest.raises(BlockError, match="block run taps failed"):
        blocks.run_taps(bench)


# ---- tools/crosscheck.py: the transistor figures and the taps' factors --------------------

import sys  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "tools"))
import crosscheck  # noqa: E402

MIXER_LOG = """Circuit: * mixer at tt
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
idd_avg = -1.0e-02 from= 1.0e-07 to= 2.0e-07
phase_err_deg = 0.5000
cg_db = 14.1000
hrr3_db = 41.2000
hrr7_db = 47.3000
pdc_mw = 13.9
worst_path_cg = 2
"""


def test_read_mixer_log_known_figures(tmp_path):
    p = tmp_path / "post.log"
    p.write_text("cg_db = 99\n" + MIXER_LOG)  # the last line of a name counts
    got = crosscheck.read_mixer_log(str(p))
    assert got["cg_db"] == 14.1 and got["hrr3_db"] == 41.2 and got["hrr7_db"] == 47.3
    assert got["phase_err_deg"] == 0.5 and got["worst_path_cg"] == 2


def test_read_mixer_log_missing_or_bad(tmp_path):
    with pytest.raises(crosscheck.CrosscheckError, match="no such mixer log"):
        crosscheck.read_mixer_log(str(tmp_path / "none.log"))
    p = tmp_path / "run.log"
    p.write_text(MIXER_LOG.replace("hrr7_db = 47.3000\n", ""))
    with pytest.raises(crosscheck.CrosscheckError, match="no hrr7_db line"):
        crosscheck.read_mixer_log(str(p))
    p.write_text(MIXER_LOG.replace("hrr3_db = 41.2000", "hrr3_db = nan"))
    with pytest.raises(crosscheck.CrosscheckError, match="hrr3_db not finite"):
        crosscheck.read_mixer_log(str(p))


def test_taps_k_from_the_netlist(tmp_path):
    p = tmp_path / "taps.spice"
    p.write_text(".subckt taps a b\n.param ka=0.955 kc=1.045\n.param wu=11u\n.ends\n")
    assert crosscheck.taps_k(str(p)) == (0.955, 1.045)
    p.write_text(".subckt taps a b\n.param wu=11u\n.ends\n")
    assert crosscheck.taps_k(str(p)) is None


def test_closed_form_figures_follow_the_post_definitions():
    """Worst path of the closed form, as kabir.post mixer picks it: a tap A gain error
    of +3 % gives the HRR3 of the formula (a -> 0), every path alike."""
    from kabir import closedform as cf

    net = cf.with_a(cf.Network(c_line={"A": 0.0, "B": 0.0, "C": 0.0}, g={"A": 2.06, "B": 2 * cf.PHI, "C": 2.0}), 1e-6)
    fig = crosscheck.closed_form_figures(net)
    assert fig["hrr3_db"] == pytest.approx(cf.gain_error_hrr_db(3, 0.03), abs=0.05)
    assert fig["hrr7_db"] == pytest.approx(cf.gain_error_hrr_db(7, 0.03), abs=0.05)
    assert fig["cg_db"] == pytest.approx(cf.cg(net)[0], abs=1e-9)
    assert fig["phase_err_deg"] < 1e-6


@needs_ngspice
def test_record_of_the_synthetic_level(fake_bench):
    """The record labels each figure and gives closed form minus transistors."""
    net, det = blocks.measure_network(fake_bench)
    cf_fig = {m: crosscheck.closed_form_figures(blocks.set_lines(dataclasses.replace(net), det["taps_by_model"][m]))
              for m in blocks.LINE_MODELS}
    tr = {"cg_db": cf_fig["tone"]["cg_db"] - 1.5, "hrr3_db": 40.0, "hrr7_db": 50.0, "phase_err_deg": 0.25}
    text = crosscheck.record_text(net, det, cf_fig, tr, "a test log", fake_bench)
    assert "closed form, line model `tone` (block runs of the schematic)" in text
    assert "transistors (whole-circuit schematic transient)" in text
    row = next(line for line in text.splitlines() if line.startswith("| cg_db |"))
    assert row.split("|")[-3].strip() == "+1.50"  # difference `tone` = closed form - transistors
    assert "| rise | +0.00 | +1.50 | -2.00 |" in text  # the fake's edge errors
