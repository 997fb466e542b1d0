"""npath_core layout: kit PCells, placed and wired by this script's own polygons.

Writes build/layout/npath_core.gds (run from the project's root: python3 layout/npath_core.py).
Device cells come from the kit's KLayout PCells (sg13_lv_nmos, sg13_lv_pmos, cap_cmim, ptap1,
ntap1), one `klayout -zz` run per PCell, kept in build/layout/pcells/.

Floorplan, bottom to top (um):
  drivers   y 0-10: ten npath_drv (NMOS over the vss rail, PMOS in one NWell under the vdd rail)
  gate bus  y 11-27: g0..g9, Metal3, across all five columns
  tap bus   y 28-38: ap an bp bn cp cn, Metal3, across all five columns (ports)
  switches  y 38.5-44: column k (x 40k .. 40k+37) holds path k's twelve switches in phase order;
            a substrate-tie rail under the row; one shorted dummy switch at each row end
  bb bus    y 44.5-61: bb0p bb0n .. bb4p bb4n, Metal3, across all five columns (ports)
  every bus line (0.3 um) has a vss shield line on each side, 0.53 um away
  caps      y 62-125: two mirrored rows of the ten 1.25 pF halves, D 0 1 2 3 4 D over D 4 3 2 1 0 D
            (path k's half a top row column k, half b bottom row column 4-k: every path's
            centroid is the array's); plates reach the bb bus on Metal4 tracks in the gaps;
            dummy halves (D) at the row ends, plates on vss.
Straps are Metal2 (vertical), buses Metal3 (horizontal), cap tracks Metal4.
"""
import math
import os
import subprocess
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout")
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")

ACT, GP, CONT, M1, V1, M2, V2, M3, V3, M4, V4, M5, TV1, TM1, NW = (
    (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0),
    (66, 0), (67, 0), (125, 0), (126, 0), (31, 0))

# name: (PCell, parameters); sizes as in cells/npath_core.spice
DEVICES = {
    "sw_n": ("nmos", "w=10u,l=0.13u,ng=4"),     # switch, 4 x 2.5 um
    "d1_n": ("nmos", "w=3u,l=0.13u,ng=2"),      # driver input stage
    "d1_p": ("pmos", "w=6u,l=0.13u,ng=3"),
    "d2_n": ("nmos", "w=15u,l=0.13u,ng=6"),     # driver output stage
    "d2_p": ("pmos", "w=24u,l=0.13u,ng=12"),
    "cmim": ("cmim", "w=28.9u,l=28.9u"),        # hold-capacitor half, 1.25 pF
    "ptap": ("ptap1", "w=1u,l=1u"),
    "ntap": ("ntap1", "w=1u,l=1u"),
}

KLAYOUT_SCRIPT = """
import pya
params = dict(kv.split("=") for kv in pcparams.split(","))
ly = pya.Layout()
cell = ly.create_cell(pcname, "SG13_dev", params)
if cell is None:
    raise SystemExit("no PCell " + pcname)
top = ly.create_cell("pcell_top")
top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
ly.write(out)
"""


def pcell(lib, name):
    """The kit's PCell `name` of DEVICES as a cell of that name (one klayout run each)."""
    path = os.path.join(OUT, "pcells", name + ".gds")
    if not os.path.exists(path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        script = os.path.join(OUT, "pcells", "pcell.py")
        with open(script, "w") as f:
            f.write(KLAYOUT_SCRIPT)
        env = dict(os.environ, KLAYOUT_PATH=f"{PDK}/ihp-sg13g2/libs.tech/klayout")
        pc, params = DEVICES[name]
        subprocess.run(["klayout", "-zz", "-n", "sg13g2", "-rd", f"pcname={pc}",
                        "-rd", f"pcparams={params}", "-rd", f"out={path}", "-r", script],
                       check=True, env=env)
    cells = [c for c in gdstk.read_gds(path).cells
             if not c.name.startswith("$$$") and c.name != "pcell_top"]
    if len(cells) != 1:
        sys.exit(f"{path}: expected one PCell, found {[c.name for c in cells]}")
    cells[0].name = name
    lib.add(cells[0])
    return cells[0]


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def via(cell, cut, lo, hi, x, y, size=0.19, enc=0.05):
    """A square cut at (x, y) with square pads on the metals below and above."""
    h = size / 2
    rect(cell, cut, x - h, y - h, x + h, y + h)
    for m in (lo, hi):
        if m:
            rect(cell, m, x - h - enc, y - h - enc, x + h + enc, y + h + enc)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=25))
    rect(cell, (layer[0], 2), x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def device(lib, name, nstrips, height):
    """A PCell MOS with its fingers joined: gates by a poly bar and Metal1 pad below
    (y -0.66..-0.20), even strips (source) by a Metal1 bar above (y H+0.3..H+0.6), odd
    strips (drain) by a Metal2 bar at mid height (y H/2 +- 0.145)."""
    c = gdstk.Cell(name + "_w")
    c.add(gdstk.Reference(pcell(lib, name)))
    strips = [0.07 + 0.51 * i for i in range(nstrips)]
    gates = [0.34 + 0.51 * i for i in range(nstrips - 1)]
    gx0, gx1 = gates[0], gates[-1] + 0.13
    rect(c, GP, gx0, -0.60, gx1, -0.18)
    for g in gates:
        x = min(max(g + 0.065, gx0 + 0.15), gx1 - 0.15)
        rect(c, CONT, x - 0.08, -0.47, x + 0.08, -0.31)
    rect(c, M1, gx0 - 0.05, -0.66, gx1 + 0.05, -0.20)
    h = height
    for x in strips[0::2]:
        rect(c, M1, x, h - 0.1, x + 0.16, h + 0.6)
    rect(c, M1, strips[0], h + 0.3, strips[-1 if nstrips % 2 else -2] + 0.16, h + 0.6)
    odd = [x + 0.08 for x in strips[1::2]]
    for x in odd:
        via(c, V1, M1, None, x, h / 2)
    rect(c, M2, odd[0] - 0.145, h / 2 - 0.145, odd[-1] + 0.145, h / 2 + 0.145)
    lib.add(c)
    return c


def build():
    lib = gdstk.Library("npath_core")
    top = gdstk.Cell("npath_core")
    lib.add(top)

    # ---- unit cells ----
    sw = device(lib, "sw_n", 5, 2.5)
    rect(sw, M1, 2.27 - 0.2, 2.8, 2.85, 3.1)               # source bar to the strap
    via(sw, V1, None, None, 2.65, 2.95)
    via(sw, V1, None, None, 0.45, -0.43)                   # gate pad to the strap
    dummy = gdstk.Cell("sw_dummy")                          # gate, source, drain on vss
    dummy.add(gdstk.Reference(sw))
    rect(dummy, M2, 0.3, -1.9, 2.8, 3.095)
    via(dummy, V1, None, None, 1.5, -1.5)
    lib.add(dummy)

    d1n, d2n = device(lib, "d1_n", 3, 1.5), device(lib, "d2_n", 7, 2.5)
    d1p, d2p = device(lib, "d1_p", 4, 2.0), device(lib, "d2_p", 13, 2.0)
    drv = gdstk.Cell("npath_drv")
    # NMOS mirrored (gate up, source down to the vss rail), bottoms at y 1.6
    drv.add(gdstk.Reference(d1n, (0, 3.1), x_reflection=True))
    drv.add(gdstk.Reference(d2n, (2.6, 4.1), x_reflection=True))
    drv.add(gdstk.Reference(d1p, (0, 6.5)))
    drv.add(gdstk.Reference(d2p, (2.6, 6.5)))
    # in: both first-stage gates, then a Via1 for the phase strap
    rect(drv, M1, -1.0, 3.3, 1.03, 3.76)
    rect(drv, M1, -1.0, 5.84, 1.54, 6.30)
    rect(drv, M1, -1.0, 3.3, -0.6, 6.30)
    via(drv, V1, None, None, -0.8, 3.53)
    # mid: first-stage drains (Metal2) to the second-stage gates (Metal1)
    rect(drv, M2, 0.515, 2.205, 0.805, 7.645)
    via(drv, V1, None, None, 0.66, 5.15)
    rect(drv, M1, 0.5, 5.0, 3.29, 5.3)
    rect(drv, M1, 2.89, 4.3, 3.29, 6.3)
    # out: second-stage drains, strap at x 4.9-5.2 up to the gate bus (drawn in the top cell)
    rect(drv, M2, 4.9, 2.705, 5.2, 7.645)
    lib.add(drv)

    cap = gdstk.Cell("cap_half")                            # minus (Metal5) and plus (TopMetal1) taps
    cap.add(gdstk.Reference(pcell(lib, "cmim")))
    rect(cap, M5, -3.6, 1.0, -0.5, 2.0)
    via(cap, V4, None, None, -3.2, 1.5)
    rect(cap, TM1, -2.9, 5.0, 0.5, 6.64)
    rect(cap, TV1, -2.21, 5.61, -1.79, 6.03)
    rect(cap, M5, -2.5, 4.8, -1.3, 6.2)
    via(cap, V4, None, None, -1.9, 5.05)
    lib.add(cap)
    ptap, ntap = pcell(lib, "ptap"), pcell(lib, "ntap")

    # ---- floorplan ----
    XL, XR = -6.0, 206.0                                    # bus extent
    P = 1.6                                                 # bus pitch: 0.3 line, 0.53, 0.24 shield, 0.53
    gate_y = {f"g{s}": 12.0 + P * s for s in range(10)}
    taps = ["ap", "an", "bp", "bn", "cp", "cn"]
    tap_y = {t: 29.0 + P * i for i, t in enumerate(taps)}
    bbs = [f"bb{k}{p}" for k in range(5) for p in "pn"]
    bb_y = {b: 45.5 + P * i for i, b in enumerate(bbs)}
    for name, y in {**gate_y, **tap_y, **bb_y}.items():
        rect(top, M3, XL, y - 0.15, XR, y + 0.15)
        if not name.startswith("g"):
            label(top, M3, name, XL + 0.5, y)
    # a vss shield line (0.24 um) beside every bus line: each line sees the same two
    # neighbours, and no line couples to another (tap weights, phase edges, paths)
    for bus in (gate_y, tap_y, bb_y):
        ys = sorted(bus.values())
        for y in [ys[0] - P / 2] + [v + P / 2 for v in ys]:
            rect(top, M3, XL, y - 0.12, XR, y + 0.12)
            via(top, V1, None, None, XL + 0.5, y)
            rect(top, M2, XL + 0.35, y - 0.25, XL + 0.65, y + 0.25)
            via(top, V2, None, None, XL + 0.5, y)
    rect(top, M1, XL, 0.0, XL + 1.0, bb_y["bb4n"] + P / 2 + 0.15)   # vss spine

    # Metal2 strap with a Via2 on its line; every strap crosses its whole bus (a stub past
    # its own line where needed), so all lines of a bus carry equal strap loads
    def strap(x, y0, y1, yline):
        rect(top, M2, x, min(y0, yline - 0.145), x + 0.3, max(y1, yline + 0.145))
        via(top, V2, None, None, x + 0.15, yline)

    # switches: path k in column k, phase order; switch map of the architecture
    ysw = 40.5
    rect(top, M1, XL, ysw - 2.0, XR, ysw - 1.0)            # substrate-tie rail (vss)
    for i in range(int((XR - XL) / 5)):
        top.add(gdstk.Reference(ptap, (XL + 1.0 + 5 * i, ysw - 2.0)))
    # tap t in slot s goes to path p(t, s): A 2k -> s, B 2k+2, C 2k+4; crossed in odd slots
    def path(t, s):
        return [k for k in range(5) if (s - {"a": 0, "b": 2, "c": 4}[t] - 2 * k) % 10 in (0, 5)][0]
    sw_x = []
    for k in range(5):
        i = 0
        for s in range(10):
            for t in "abc":
                if path(t, s) != k:
                    continue
                crossed = s % 2 == 1
                for side in "pn":
                    x = 40.0 * k + 3.1 * i
                    sw_x.append(x)
                    i += 1
                    bb = f"bb{k}{side if not crossed else {'p': 'n', 'n': 'p'}[side]}"
                    top.add(gdstk.Reference(sw, (x, ysw)))
                    strap(x + 0.3, gate_y["g0"] - 0.145, ysw - 0.285, gate_y[f"g{s}"])
                    strap(x + 2.5, tap_y["ap"] - 0.145, ysw + 3.095, tap_y[t + side])
                    strap(x + 0.9, ysw + 1.105, bb_y["bb4n"] + 0.145, bb_y[bb])
        assert i == 12, (k, i)
    for x in (-3.1, 4 * 40.0 + 3.1 * 12):                  # row-end dummies
        top.add(gdstk.Reference(dummy, (x, ysw)))

    # drivers: out strap placed between two switch gate straps (x_switch + 1.5)
    rect(top, M1, XL, 0.0, XR, 1.05)                        # vss
    rect(top, M1, -3.0, 8.75, XR, 10.0)                     # vdd
    rect(top, NW, -3.0, 6.19, XR, 10.3)
    for i in range(int((XR - XL) / 5)):
        top.add(gdstk.Reference(ptap, (XL + 1.0 + 5 * i, 0.03)))
        if XL + 1.0 + 5 * i > -2.0:
            top.add(gdstk.Reference(ntap, (XL + 1.0 + 5 * i, 9.0)))
    label(top, M1, "vss", XL + 0.5, 0.5)
    label(top, M1, "vdd", XR - 1.0, 9.4)
    for s in range(10):
        want = 20.0 * s + 5.0
        xs = min(sw_x, key=lambda x: abs(x + 1.5 - want)) + 1.5
        x0 = xs - 4.9
        top.add(gdstk.Reference(drv, (x0, 0)))
        strap(xs, 7.6, gate_y["g9"] + 0.145, gate_y[f"g{s}"])
        rect(top, M2, x0 - 0.95, 0.0, x0 - 0.65, 3.675)     # phase input strap
        label(top, M2, f"ph{s}", x0 - 0.8, 0.3)

    # hold capacitors: bottom row 4 3 2 1 0 (half b), top row 0 1 2 3 4 (half a, mirrored)
    ybot, ytop = 63.0, 95.0
    for c in range(5):
        x0 = 40.0 * c + 4.0
        kb, kt = 4 - c, c
        # half b of path kb: plus bbkn, minus bbkp; taps on the left
        top.add(gdstk.Reference(cap, (x0, ybot)))
        for (tx, ty, net) in ((x0 - 3.45, ybot + 2.0, f"bb{kb}p"), (x0 - 2.15, ybot + 5.3, f"bb{kb}n")):
            rect(top, M4, tx, bb_y[net] - 0.25, tx + 0.5, ty)
            via(top, V3, None, None, tx + 0.25, bb_y[net])
        # half a of path kt: plus bbkp, minus bbkn; mirrored, taps on the right
        top.add(gdstk.Reference(cap, (x0 + 28.9, ytop), rotation=math.pi, x_reflection=True))
        for (tx, ty, net) in ((x0 + 28.9 + 2.95, ytop + 2.0, f"bb{kt}n"),
                              (x0 + 28.9 + 1.65, ytop + 5.3, f"bb{kt}p")):
            rect(top, M4, tx, bb_y[net] - 0.25, tx + 0.5, ty)
            via(top, V3, None, None, tx + 0.25, bb_y[net])
    # dummy halves at both ends of both rows, plates joined and tied to the bb bus's top
    # shield (vss): every real half has a neighbour on each side
    dcap = gdstk.Cell("cap_dummy")
    dcap.add(gdstk.Reference(cap))
    rect(dcap, M5, -2.5, 1.0, -1.3, 6.2)
    rect(dcap, M4, -2.15, 4.8, -1.65, 5.3)
    lib.add(dcap)
    ysh = bb_y["bb4n"] + P / 2
    rect(top, M3, -40.0, ysh - 0.12, 237.0, ysh + 0.12)      # top shield, out to the dummies
    for x0 in (-36.0, 204.0):
        top.add(gdstk.Reference(dcap, (x0, ybot)))
        top.add(gdstk.Reference(dcap, (x0 + 28.9, ytop), rotation=math.pi, x_reflection=True))
        for tx, ty in ((x0 - 3.45, ybot + 2.0), (x0 + 28.9 + 2.95, ytop + 2.0)):
            rect(top, M4, tx, ysh - 0.12, tx + 0.5, ty)
            via(top, V3, None, None, tx + 0.25, ysh)
    return lib


if __name__ == "__main__":
    lib = build()
    os.makedirs(OUT, exist_ok=True)
    lib.write_gds(os.path.join(OUT, "npath_core.gds"))
    print(os.path.join(OUT, "npath_core.gds"))
