"""Block runs that parameterise the closed form: parsing with known values, the
six-port of the front end, failures on missing or garbled output, and the decks run by
ngspice on a synthetic analog level of ideal parts (tests/cases/blocks_fake_*)."""

import dataclasses
import difflib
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


# ---- the six-port (taps run) ------------------------------------------------------


def sixport_y(f):
    """A known six-port: each line R // C to ground, plus a conductance and a capacitance
    from every line to the next (the shared LNA outputs), so Y is full."""
    wf = 2 * np.pi * f
    y = np.zeros((6, 6), dtype=complex)
    for i, x in enumerate(blocks.LINES):
        tap = x[0].upper()
        y[i, i] += 1 / FAKE_RTH[tap] + 1j * wf * FAKE_CL[tap]
    for i in range(6):
        j = (i + 1) % 6
        yc = 1 / 4000 + 1j * wf * 5e-15
        y[i, i] += yc
        y[j, j] += yc
        y[i, j] -= yc
        y[j, i] -= yc
    return y


def voc_known(n):
    v = []
    for tap in "ABC":
        g = FAKE_G[tap] * np.exp(-1j * 0.1 * n)
        v += [g / 2, -g / 2]
    return np.array(v)


def taps_runs(msb=8, gate_high=None, invert=None):
    op = {"v(vdd)": np.array([1.2 + 0j])}
    for i, x in enumerate(blocks.LINES):
        op[f"v(xana.{x})"] = np.array([FAKE_CM[x[0].upper()] + 0j])
    for s, g in enumerate(blocks.GATES):
        op[f"v({g})"] = np.array([0.9 if s == gate_high else 0.0]) + 0j
    f = freqs()
    emf = {"frequency": f + 0j}
    volts = np.array([voc_known(n) for n in blocks.TONES])
    for i, x in enumerate(blocks.LINE_NODES):
        emf[f"v({x})"] = volts[:, i]
    if invert is not None:
        ti = "ABC".index(invert)
        emf[f"v({blocks.LINE_NODES[2 * ti]})"], emf[f"v({blocks.LINE_NODES[2 * ti + 1]})"] = (
            emf[f"v({blocks.LINE_NODES[2 * ti + 1]})"], emf[f"v({blocks.LINE_NODES[2 * ti]})"])
    emf["v(xana.lp)"] = 5 * np.exp(-1j * 0.02 * np.arange(1, 8))
    emf["v(xana.ln)"] = -emf["v(xana.lp)"]
    zpos, zneg = {}, {}
    for runs, fs in ((zpos, IF + np.arange(msb + 1) * LO), (zneg, np.arange(1, msb + 1) * LO - IF)):
        Z = np.array([np.linalg.inv(sixport_y(ff)) for ff in fs])
        for j, x in enumerate(blocks.LINES):
            vec = {"frequency": fs + 0j}
            for i, node in enumerate(blocks.LINE_NODES):
                vec[f"v({node})"] = Z[:, i, j]
            runs[x] = vec
    return op, emf, zpos, zneg


def test_parse_taps_known_six_port():
    """Y = Z^-1 at every sideband, Y(-f) = conj Y(f), the open line voltages per tone."""
    msb = 8
    fe, summ = blocks.parse_taps(*taps_runs(msb), LO, IF, msb)
    assert fe.M == msb
    for m in range(-msb, msb + 1):
        f = IF + m * LO
        want = sixport_y(f) if f > 0 else np.conj(sixport_y(-f))
        np.testing.assert_allclose(fe.y_at(m), want, rtol=1e-9, atol=1e-12)
    for n in blocks.TONES:
        np.testing.assert_allclose(fe.voc[n], voc_known(n), rtol=1e-12)
    for tap in "ABC":
        assert summ[tap].cm == pytest.approx(FAKE_CM[tap])


def test_parse_taps_failures():
    with pytest.raises(BlockError, match="g3 at 0.900 V"):
        blocks.parse_taps(*taps_runs(gate_high=3), LO, IF, 8)
    with pytest.raises(BlockError, match="tap B: line voltage .* inverted or absent"):
        blocks.parse_taps(*taps_runs(invert="B"), LO, IF, 8)
    op, emf, zpos, zneg = taps_runs()
    del zpos["cn"]
    with pytest.raises(BlockError, match="no run with line cn driven"):
        blocks.parse_taps(op, emf, zpos, zneg, LO, IF, 8)
    op, emf, zpos, zneg = taps_runs()
    with pytest.raises(BlockError, match="are not the sidebands"):
        blocks.parse_taps(op, emf, zpos, zneg, LO, IF, 9)  # runs hold 8 sidebands
    op, emf, zpos, zneg = taps_runs()
    del emf["v(xana.bn)"]
    with pytest.raises(BlockError, match="missing vector 'xana.bn'"):
        blocks.parse_taps(op, emf, zpos, zneg, LO, IF, 8)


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
        msb=12,
    )


@needs_ngspice
def test_ngspice_taps_deck_gives_the_six_port(fake_bench):
    """Lines of known R_th and C_line, no coupling, gain g (times the source's 50 ohm /
    100 pF divider) come back from benches/blk_taps.sp as a six-port."""
    fe, summ = blocks.run_taps(fake_bench)
    assert fe.M == fake_bench.msb
    for m in (-fe.M, -3, -1, 0, 1, 7, fe.M):
        f = IF + m * LO
        want = np.zeros((6, 6), dtype=complex)
        for i, x in enumerate(blocks.LINES):
            tap = x[0].upper()
            want[i, i] = 1 / FAKE_RTH[tap] + 1j * 2 * np.pi * f * FAKE_CL[tap]
        np.testing.assert_allclose(fe.y_at(m), want, rtol=1e-6, atol=1e-9)
    for n in blocks.TONES:
        h = 50 / (100 + 1 / (1j * w(n) * 100e-12))
        for ti, tap in enumerate("ABC"):
            d = 1 + 1j * w(n) * FAKE_RTH[tap] * FAKE_CL[tap]
            assert abs(fe.voc[n][2 * ti] / (0.5 * FAKE_G[tap] * h / d) - 1) < 1e-6, (tap, n)
            assert abs(fe.voc[n][2 * ti + 1] / (-0.5 * FAKE_G[tap] * h / d) - 1) < 1e-6, (tap, n)
    for tap in "ABC":
        assert summ[tap].cm == pytest.approx(FAKE_CM[tap], abs=1e-9)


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
def test_ngspice_closed_form_on_the_fake_level(fake_bench):
    """The closed form on the measured six-port of RC lines equals the closed form on
    the RC lines themselves (the Network's time-domain solution), within 0.05 dB."""
    from kabir import closedform as cf

    net, det = blocks.measure_network(dataclasses.replace(fake_bench, msb=cf.CM_SIDEBANDS))
    rc = dataclasses.replace(net, frontend=None, r_th=dict(FAKE_RTH), c_line=dict(FAKE_CL),
                             g={t: {n: FAKE_G[t] * 50 / (100 + 1 / (1j * w(n) * 100e-12)) for n in (1, 3, 7)}
                                for t in "ABC"})
    for n in (3, 7):
        assert cf.hrr_db(net, n)[0] == pytest.approx(cf.hrr_db(rc, n)[0], abs=0.05), n
    assert cf.cg(net)[0] == pytest.approx(cf.cg(rc)[0], abs=0.01)


@needs_ngspice
def test_ngspice_failure_is_reported(fake_bench, tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt kabir_fold_analog a b\nR1 a b 1k\n.ends\n")
    bench = blocks.Bench(fake_bench.header, [str(bad)], str(tmp_path / "bad"), LO, IF, msb=8)
    with pytest.raises(BlockError, match="block run blk_taps failed"):
        blocks.run_taps(bench)


@needs_ngspice
def test_ngspice_edges_op_checked(tmp_path):
    """A phase high at the operating point (the clock gate not closed) fails the edges run."""
    text = open(os.path.join(CASES, "blocks_fake_analog.spice")).read()
    text = text.replace("Bph4 ph4 vss V = v(clk_en,vss)*v(p4,vss)", "Bph4 ph4 vss V = 1.2")
    bad = tmp_path / "stuck.spice"
    bad.write_text(text)
    bench = blocks.Bench([os.path.join(CASES, "blocks_fake_header.sp")], [str(bad)], str(tmp_path / "b"), LO, IF, msb=8)
    with pytest.raises(BlockError, match="edges op: xana.ph4 at 1.200 V"):
        blocks.run_edges(bench)


# ---- the decks themselves ---------------------------------------------------------------

DECKS = ("blk_taps", "blk_switches", "blk_hold", "blk_edges", "blk_tran")


def test_every_deck_instantiates_the_analog_level_once_alike():
    """Same instance line (so the same leaves in the same order: seed i is one chip)."""
    lines = {}
    for d in DECKS:
        text = open(os.path.join(ROOT, "benches", f"{d}.sp")).read()
        inst = re.findall(r"(?m)^xana .*(?:\n\+.*)*", text)
        assert len(inst) == 1, d
        assert inst[0].rstrip().endswith("kabir_fold_analog"), d
        assert len(re.findall(r"(?mi)^x", text)) == 1, d  # nothing else instantiated
        # the pins' DC path that makes the operating point converge at ss_cold [R21]
        assert "Vpin pin_cm 0 {vpin}" in text, d
        assert len(re.findall(r"(?m)^Rb\d[pn] bb\d[pn] pin_cm 1g$", text)) == 10, d
        lines[d] = inst[0]
    assert len(set(lines.values())) == 1


def test_switch_deck_follows_the_switch_map():
    """benches/blk_switches.sp drives, per phase, the gate net of that phase and injects
    into exactly the six hold pins that the switch map connects."""
    text = open(os.path.join(ROOT, "benches", "blk_switches.sp")).read()
    ctl = text[text.index(".control"):]
    blocks_ = re.split(r"(?m)^alter vg(\d) dc = \$vddval$", ctl)
    got = {}
    for s, body in zip(blocks_[1::2], blocks_[2::2]):
        on = re.findall(r"(?m)^alter ir_(bb\d[pn]) acmag=1$", body)
        raw = re.findall(r"(?m)^write blk_switches_ph(\d)\.raw", body)
        assert raw == [s]
        got[int(s)] = sorted(on)
    want = {}
    for s, _, _, _, pin in blocks.switch_pins():
        want.setdefault(s, []).append(pin)
    assert got == {s: sorted(p) for s, p in want.items()}


def test_corner_headers(tmp_path):
    for corner, mos, res in (("tt", "mos_tt", "res_typ"), ("ss_cold", "mos_ss", "res_wcs"), ("ff_hot", "mos_ff", "res_bcs")):
        text = open(blocks.corner_header(corner, str(tmp_path / f"{corner}.sp"))).read()
        assert f"cornerMOSlv.lib {mos}" in text and f"cornerRES.lib {res}" in text, corner
    text = open(blocks.corner_header("ss_cold", str(tmp_path / "c.sp"))).read()
    assert ".temp -40" in text and ".param vdd=1.08" in text
    with pytest.raises(BlockError, match="not one of"):
        blocks.corner_header("sf_warm", str(tmp_path / "x.sp"))
    bad = tmp_path / "limits.toml"
    bad.write_text("[[corner]]\nname = 'tt'\n")
    with pytest.raises(BlockError, match="lacks name, process"):
        blocks.corner_header("tt", str(tmp_path / "y.sp"), limits=str(bad))


def test_transient_op_checked(tmp_path):
    """tran_figures refuses a transient whose operating point had a phase high."""
    op = {"v(vdd)": np.array([1.2]), **{f"v({p})": np.array([0.0]) for p in blocks.PHASES}}
    op["v(xana.ph7)"] = np.array([1.1])
    write_raw(str(tmp_path / "blk_tran_op.raw"), op)
    with pytest.raises(BlockError, match="transient op: xana.ph7 at 1.100 V"):
        blocks.tran_figures(str(tmp_path), LO, IF)


def test_transient_figures_without_en(tmp_path):
    """The analog-level transient starts from an operating point and has no en: its figures
    are the mixer bench's without settle_ns (known answer: mixer_case's HRR3 and gain)."""
    from conftest import mixer_case

    op = {"v(vdd)": np.array([1.2]), **{f"v({p})": np.array([0.0]) for p in blocks.PHASES}}
    write_raw(str(tmp_path / "blk_tran_op.raw"), op)
    vec, expect = mixer_case()
    del vec["en"]
    write_raw(str(tmp_path / "blk_tran.raw"), vec)
    figs = blocks.tran_figures(str(tmp_path), LO, IF)
    assert figs["hrr3_db"] == pytest.approx(expect["hrr3_db"], abs=0.02)
    assert figs["cg_db"] == pytest.approx(expect["cg_db"], abs=0.01)
    assert "settle_ns" not in figs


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
    fig = crosscheck.closed_form_figures(net)
    tr = {"cg_db": fig["cg_db"] - 1.5, "hrr3_db": 40.0, "hrr7_db": 50.0, "phase_err_deg": 0.25}
    text = crosscheck.record_text(net, det, fig, tr, "a test log", fake_bench)
    row = next(line for line in text.splitlines() if line.startswith("| cg_db |"))
    assert row.split("|")[-2].strip() == "+1.50"  # closed form - transistors
    assert "| rise | +0.00 | +1.50 | -2.00 |" in text  # the fake's edge errors


# ---- the planted perturbations ------------------------------------------------------------


@pytest.mark.parametrize("name,cell,count", [("tap_gain", "taps", 2), ("tap_load", "taps", 2), ("edge", "npath_core", 1),
                                             ("switch_w", "npath_core", 1)])
def test_perturbation_patches_apply_and_say_so(tmp_path, name, cell, count):
    """Each patch says in its first lines that it is a deliberate perturbation applied to
    a copy, applies with patch -p1 to a copy of the cells, and changes or adds `count` device lines."""
    patch = os.path.join(CASES, f"perturb_{name}.patch")
    head = open(patch).read().split("\n", 2)
    assert "deliberate perturbation" in head[0].lower() and "copy" in (head[0] + head[1]).lower()
    snap = tmp_path / "snap"
    (snap / "cells").mkdir(parents=True)
    (snap / "benches").mkdir()
    shutil.copy(os.path.join(ROOT, "cells", f"{cell}.spice"), snap / "cells")
    d = crosscheck.make_case(name, str(snap), patch, base=str(tmp_path))
    old = open(os.path.join(ROOT, "cells", f"{cell}.spice")).read().splitlines()
    new = open(os.path.join(d, "cells", f"{cell}.spice")).read().splitlines()
    changed = [ln for ln in difflib.unified_diff(old, new, lineterm="", n=0) if ln.startswith("+") and not ln.startswith("+++")]
    assert len(changed) == count, changed


def test_garbled_patch_fails(tmp_path):
    snap = tmp_path / "snap"
    (snap / "cells").mkdir(parents=True)
    (snap / "benches").mkdir()
    shutil.copy(os.path.join(ROOT, "cells", "taps.spice"), snap / "cells")
    bad = tmp_path / "bad.patch"
    bad.write_text(open(os.path.join(CASES, "perturb_tap_gain.patch")).read().replace("-XMAP ap gan", "-XMAP zz gan"))
    with pytest.raises(crosscheck.CrosscheckError, match="did not apply"):
        crosscheck.make_case("bad", str(snap), str(bad), base=str(tmp_path))
    with pytest.raises(crosscheck.CrosscheckError, match="no such patch"):
        crosscheck.make_case("none", str(snap), str(tmp_path / "none.patch"), base=str(tmp_path))


def test_signoff_bench_needs_signoffs_variables(tmp_path, monkeypatch):
    """The command benches' Bench: an unset variable or a missing file is an error."""
    from kabir.blocks import ANALOG, signoff_bench

    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(BlockError, match="SIGNOFF_HEADER is not set"):
        signoff_bench(300e6, 15e6)
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(BlockError, match="none.spice: no such file"):
        signoff_bench(300e6, 15e6)
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    b = signoff_bench(300e6, 15e6)
    assert b.header == [str(header)] and b.netlist == [str(cells), ANALOG] and b.workdir == str(tmp_path)
