#!/usr/bin/env python3
"""Delay tables for the logic of phasegen, from ngspice transient sweeps.

Writes build/tables/delay_inv_<corner>.csv and build/tables/delay_tspc_<corner>.csv
and the summary docs/tables-delay.md that the size comments in cells/phasegen.spice
cite ("delay inv FO4 ss_hot: 28 ps", "delay tspcr 10f tt: rise 41 ps").

Inverter: unit Wn = 1 um, Wp = 2 um, L = 0.13 um. The device under test is driven
by two unit inverters that carry the same fan-out (so its input edge is the edge
of a stage at that fan-out) and drives FO unit inverters, each of which drives FO
more (so its load carries the Miller charge of switching gates). Delay is from
input to output at vdd/2, rise and fall apart and their mean; slew is 10-90% of
the output edge.

TSPC flops: the two flops of cells/phasegen.spice, pg_tspcr (ring A, on gck) and
pg_tspcrb (ring B, on gckb, the inverse of gck), read from that file. Clock edge from a unit
inverter chain at FO4, data toggled every cycle in the middle of the opposite clock
phase, output Qb loaded by a plain capacitor; clock to Qb at vdd/2, both edges.

Corners: the locked corners' process section, supply and temperature (MOS only).

Usage: python3 tools/delays.py [--out build/tables] [--doc docs/tables-delay.md]
"""
import argparse
import os
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice")
CELL = os.path.join(ROOT, "cells", "phasegen.spice")
# Corner name -> (mos section, vdd, temp), as the locked corners.
CORNERS = {
    "tt": ("mos_tt", 1.2, 27),
    "ss_cold": ("mos_ss", 1.08, -40),
    "ss_hot": ("mos_ss", 1.08, 85),
    "ff_cold": ("mos_ff", 1.32, -40),
    "ff_hot": ("mos_ff", 1.32, 85),
}
FANOUTS = [1, 2, 4, 8]
LOADS_FF = [2, 5, 10, 20]
# Ring A's flop (pg_tspcr, on gck) and ring B's (pg_tspcrb, on gckb, the inverse of
# gck, so it samples on gck's falling edge): both rising-edge flops on their own clock.
FLOPS = {"tspcr": "rising", "tspcrb": "rising"}
PERIOD = 1e-9  # 1 GHz test clock: every stage settles well inside half a period

SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi {kit}/osdi/psp103.osdi
osdi {kit}/osdi/psp103_nqs.osdi
osdi {kit}/osdi/r3_cmc.osdi
"""

UNIT_INV = """.subckt dl_inv a y vdd vss
Xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends dl_inv
"""


class SweepError(RuntimeError):
    """An ngspice run that failed or left no usable waveform."""


def header(corner):
    sect, vdd, temp = CORNERS[corner]
    return f".lib {KIT}/models/cornerMOSlv.lib {sect}\n.temp {temp}\n.param vdd={vdd}\n"


def run_deck(deck, workdir, outname="out.txt"):
    """Run one deck in workdir; return the wrdata columns (time, v1, time, v2, ...)."""
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        f.write(SPICEINIT.format(kit=KIT))
    out = os.path.join(workdir, outname)
    if os.path.exists(out):
        os.remove(out)
    with open(os.path.join(workdir, "deck.sp"), "w") as f:
        f.write(deck)
    res = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=workdir, capture_output=True,
                         text=True, timeout=600)
    if res.returncode != 0 or not os.path.exists(out):
        raise SweepError(f"ngspice failed ({res.returncode}):\n{res.stdout[-2000:]}\n{res.stderr[-2000:]}")
    data = np.loadtxt(out)
    if data.ndim != 2 or data.shape[0] < 50 or not np.all(np.isfinite(data)):
        raise SweepError(f"{out}: no usable data")
    return data


def crossings(t, v, level):
    """Times where v crosses level, and whether each crossing rises."""
    above = v > level
    i = np.nonzero(above[1:] != above[:-1])[0]
    tc = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    return tc, above[i + 1]


def edge_delays(t, vin, vout, vdd, t_from, out_inverts=True):
    """Mean delay of output rises and of output falls after t_from (s).

    Each output crossing is paired with the input crossing just before it; an
    inverting stage rises after an input fall.
    """
    ti, ui = crossings(t, vin, vdd / 2)
    to, uo = crossings(t, vout, vdd / 2)
    rise, fall = [], []
    for tx, up in zip(to, uo):
        if tx < t_from:
            continue
        want = (not up) if out_inverts else up
        prev = ti[(ti < tx) & (ui == want)]
        if len(prev):
            (rise if up else fall).append(tx - prev[-1])
    if not rise or not fall:
        raise SweepError("no complete output edges to measure")
    return float(np.mean(rise)), float(np.mean(fall))


def slews(t, v, vdd, t_from):
    """Mean 10-90% rise and fall times after t_from (s)."""
    t10, u10 = crossings(t, v, 0.1 * vdd)
    t90, u90 = crossings(t, v, 0.9 * vdd)
    rise = [b - a for a, ua in zip(t10, u10) if ua and a > t_from
            for b in t90[(t90 > a) & u90][:1]]
    fall = [b - a for a, ua in zip(t90, u90) if not ua and a > t_from
            for b in t10[(t10 > a) & ~u10][:1]]
    if not rise or not fall:
        raise SweepError("no complete output edges for the slew")
    return float(np.mean(rise)), float(np.mean(fall))


def inverter_deck(corner, fo):
    """Unit inverter at fan-out fo, input edge from two stages at the same fan-out."""
    lines = [f"* inverter FO{fo} at {corner}", header(corner), UNIT_INV,
             "vdd vdd 0 {vdd}",
             f"vin src 0 pulse(0 {{vdd}} 0.2n 50p 50p {PERIOD / 2 - 50e-12} {PERIOD})",
             "xs1 src s1 vdd 0 dl_inv", "xs2 s1 in vdd 0 dl_inv"]
    # The shaping stages carry fo - 1 more unit inputs each, so each sees fan-out fo.
    for k in range(fo - 1):
        lines += [f"xl1_{k} s1 nc1_{k} vdd 0 dl_inv", f"xl2_{k} in nc2_{k} vdd 0 dl_inv"]
    lines.append("xdut in out vdd 0 dl_inv")
    for k in range(fo):
        lines.append(f"xo{k} out o{k} vdd 0 dl_inv")
        for j in range(fo):
            lines.append(f"xoo{k}_{j} o{k} oo{k}_{j} vdd 0 dl_inv")
    lines += [".control", f"tran 0.2p {3 * PERIOD} 0 0.5p",
              "wrdata out.txt v(in) v(out)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def flop_deck(corner, flop, load_ff):
    """A phasegen TSPC flop, clocked from a unit chain at FO4, Qb loaded by a capacitor."""
    rising = FLOPS[flop] == "rising"
    # Data changes in the middle of the phase in which the flop does not sample.
    t_clk = 0.3e-9
    t_d = t_clk + (0.75 if rising else 0.25) * PERIOD
    lines = [f"* {flop} clock to Qb, {load_ff} fF, at {corner}", header(corner), UNIT_INV,
             f".include {CELL}", "vdd vdd 0 {vdd}",
             f"vck src 0 pulse(0 {{vdd}} {t_clk - 60e-12} 50p 50p {PERIOD / 2 - 50e-12} {PERIOD})",
             "xc1 src c1 vdd 0 dl_inv", "xc2 c1 ck vdd 0 dl_inv"]
    for k in range(3):
        lines += [f"xl1_{k} c1 nc1_{k} vdd 0 dl_inv", f"xl2_{k} ck nc2_{k} vdd 0 dl_inv"]
    lines.append(f"vd dsrc 0 pulse(0 {{vdd}} {t_d} 50p 50p {PERIOD - 50e-12} {2 * PERIOD})")
    lines.append("rd dsrc d 1k")
    lines.append(f"xdut d ck qb n2 vdd 0 pg_{flop}")
    lines += [f"cl qb 0 {load_ff}f", ".control", f"tran 0.2p {6 * PERIOD} 0 0.5p",
              "wrdata out.txt v(ck) v(qb)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def flop_delays(t, ck, qb, vdd, rising, t_from):
    """Clock edge (rising or falling) to Qb rise and to Qb fall (s)."""
    tc, uc = crossings(t, ck, vdd / 2)
    to, uo = crossings(t, qb, vdd / 2)
    edges = tc[uc] if rising else tc[~uc]
    rise, fall = [], []
    for tx, up in zip(to, uo):
        if tx < t_from:
            continue
        prev = edges[edges < tx]
        if len(prev):
            (rise if up else fall).append(tx - prev[-1])
    if not rise or not fall:
        raise SweepError("the flop did not toggle")
    return float(np.mean(rise)), float(np.mean(fall))


def ps(x):
    return f"{x * 1e12:.1f}"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "tables"))
    ap.add_argument("--doc", default=os.path.join(ROOT, "docs", "tables-delay.md"))
    args = ap.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    inv, flop = {}, {}
    with tempfile.TemporaryDirectory() as tmp:
        for corner, (_, vdd, _) in CORNERS.items():
            rows = []
            for fo in FANOUTS:
                d = run_deck(inverter_deck(corner, fo), tmp)
                t, vin, vout = d[:, 0], d[:, 1], d[:, 3]
                tr, tf = edge_delays(t, vin, vout, vdd, PERIOD)
                sr, sf = slews(t, vout, vdd, PERIOD)
                rows.append((fo, tr, tf, (tr + tf) / 2, sr, sf))
            inv[corner] = rows
            np.savetxt(os.path.join(args.out, f"delay_inv_{corner}.csv"),
                       np.array(rows) * [1, 1e12, 1e12, 1e12, 1e12, 1e12], delimiter=",",
                       header="fanout,t_rise_ps,t_fall_ps,t_mean_ps,slew_rise_ps,slew_fall_ps",
                       comments="", fmt="%.4g")
            rows = []
            for name in FLOPS:
                for load in LOADS_FF:
                    d = run_deck(flop_deck(corner, name, load), tmp)
                    t, ck, qb = d[:, 0], d[:, 1], d[:, 3]
                    tr, tf = flop_delays(t, ck, qb, vdd, FLOPS[name] == "rising", 1.5 * PERIOD)
                    rows.append((name, load, tr, tf))
            flop[corner] = rows
            with open(os.path.join(args.out, f"delay_tspc_{corner}.csv"), "w") as f:
                f.write("flop,load_ff,ck_to_qb_rise_ps,ck_to_qb_fall_ps\n")
                for name, load, tr, tf in rows:
                    f.write(f"{name},{load},{tr * 1e12:.4g},{tf * 1e12:.4g}\n")
    names = list(CORNERS)
    lines = ["# Delay tables (generated by tools/delays.py; do not edit)", "",
             "ngspice transients of the sg13_lv devices at the locked corners (process section, "
             "supply and temperature; MOS only). Cite a point as `delay inv FO4 ss_hot: 28 ps` or "
             "`delay tspcr 10f tt: rise 41 ps`.", "",
             "## Inverter, Wn = 1 um, Wp = 2 um, L = 0.13 um", "",
             "Input edge from a stage at the same fan-out; each load inverter drives FO more. "
             "Delay at vdd/2 (mean of rise and fall; rise / fall), slew 10-90% (rise / fall), ps.", "",
             "| FO | " + " | ".join(f"{c} delay" for c in names) + " |", "|---" * (len(names) + 1) + "|"]
    for i, fo in enumerate(FANOUTS):
        cells = [f"{ps(inv[c][i][3])} ({ps(inv[c][i][1])} / {ps(inv[c][i][2])})" for c in names]
        lines.append(f"| {fo} | " + " | ".join(cells) + " |")
    lines += ["", "| FO | " + " | ".join(f"{c} slew" for c in names) + " |",
              "|---" * (len(names) + 1) + "|"]
    for i, fo in enumerate(FANOUTS):
        cells = [f"{ps(inv[c][i][4])} / {ps(inv[c][i][5])}" for c in names]
        lines.append(f"| {fo} | " + " | ".join(cells) + " |")
    lines += ["", "## TSPC flops of phasegen, clock to Qb against load", "",
              "pg_tspcr (ring A, on gck) and pg_tspcrb (ring B, on gckb) sample on the rising edge of their own clock; both give "
              "Qb = not D. Clock edge from a unit chain at FO4; load a plain capacitor on Qb. "
              "Delay at vdd/2, Qb rise / Qb fall, ps.", "",
              "| flop | load (fF) | " + " | ".join(names) + " |", "|---" * (len(names) + 2) + "|"]
    for i, (name, load, _, _) in enumerate(flop["tt"]):
        cells = [f"{ps(flop[c][i][2])} / {ps(flop[c][i][3])}" for c in names]
        lines.append(f"| {name} | {load} | " + " | ".join(cells) + " |")
    lines.append("")
    with open(args.doc, "w") as f:
        f.write("\n".join(lines))
    print(f"wrote {args.doc} and {args.out}/")
    return 0


if __name__ == "__main__":
    sys.exit(main())
