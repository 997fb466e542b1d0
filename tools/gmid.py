#!/usr/bin/env python3
"""gm/ID and switch tables for the sg13_lv devices, from ngspice sweeps.

Writes build/tables/gmid_<dev>_L<l>.csv (one DC sweep of VGS per length) and
build/tables/ron_nmos.csv (switch on-resistance times width against gate drive,
at each corner), and the summary docs/tables-gmid.md that the size comments in
cells/*.spice cite ("gmid nmos L=0.13 gm/ID=12").

Per point: gm/ID (1/V), ID/W (uA/um), fT = gm / (2 pi Cgg_total) (GHz, with the
overlap capacitances), intrinsic gain gm/gds, and VGS (V).  NMOS at VDS = 0.6 V,
PMOS at VSD = 0.6 V, source and bulk tied, W = 10 um, one finger.

Usage: python3 tools/gmid.py [--out build/tables] [--doc docs/tables-gmid.md]
"""
import argparse
import os
import subprocess
import sys
import tempfile

import numpy as np

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice")
LENGTHS = [0.13, 0.26, 0.5, 1.0]
W_UM = 10.0
VDS = 0.6
# Corner name -> (mos section, vdd, temp): the locked corners' process, supply, temperature.
CORNERS = {
    "tt": ("mos_tt", 1.2, 27),
    "ss_cold": ("mos_ss", 1.08, -40),
    "ss_hot": ("mos_ss", 1.08, 85),
    "ff_cold": ("mos_ff", 1.32, -40),
    "ff_hot": ("mos_ff", 1.32, 85),
}
# The rows printed in the summary, one per gm/ID target.
GMID_ROWS = [6, 8, 10, 12, 14, 16, 18, 20]

SPICEINIT = """set ngbehavior=hsa
set num_threads=1
osdi {kit}/osdi/psp103.osdi
osdi {kit}/osdi/psp103_nqs.osdi
osdi {kit}/osdi/r3_cmc.osdi
"""


class SweepError(RuntimeError):
    """An ngspice sweep that did not run or left no readable data."""


def run_deck(deck, workdir, outname):
    """Run one ngspice deck in workdir and return the wrdata table it wrote."""
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        f.write(SPICEINIT.format(kit=KIT))
    path = os.path.join(workdir, "sweep.sp")
    with open(path, "w") as f:
        f.write(deck)
    res = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=workdir,
                         capture_output=True, text=True, timeout=300)
    out = os.path.join(workdir, outname)
    if res.returncode != 0 or not os.path.exists(out):
        raise SweepError(f"ngspice failed ({res.returncode}):\n{res.stdout[-2000:]}\n{res.stderr[-2000:]}")
    data = np.loadtxt(out)
    if data.ndim != 2 or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise SweepError(f"{out}: no usable data")
    return data


def gmid_sweep(dev, l_um, workdir):
    """One VGS sweep of a device at tt, 27 C; returns a dict of columns."""
    name = f"n.xm1.nsg13_lv_{dev}"
    p = dev == "pmos"
    # PMOS: source and bulk at VDS, drain at 0, so VSD = 0.6 V; VSG swept by moving the gate down.
    if p:
        bias = (f"xm1 0 g s s sg13_lv_pmos w={W_UM}u l={l_um}u ng=1\n"
                f"vs s 0 {VDS}\nvg g 0 {VDS}\n.control\ndc vg {VDS} {VDS - 1.2} -0.005\n")
    else:
        bias = (f"xm1 d g 0 0 sg13_lv_nmos w={W_UM}u l={l_um}u ng=1\n"
                f"vd d 0 {VDS}\nvg g 0 0\n.control\ndc vg 0 1.2 0.005\n")
    cols = ["ids", "gm", "gds", "cgg", "cgsol", "cgdol"]
    lets = "\n".join(f"let {c}_v = @{name}[{c}]" for c in cols)
    deck = (f"* gm/ID sweep {dev} L={l_um}u\n"
            f".lib {KIT}/models/cornerMOSlv.lib mos_tt\n.temp 27\n"
            f".option savecurrents\n"
            + bias.replace(".control\n", "".join(f".save @{name}[{c}]\n" for c in cols) + ".control\n")
            + f"{lets}\nwrdata out.txt " + " ".join(f"{c}_v" for c in cols)
            + "\n.endc\n.end\n")
    data = run_deck(deck, workdir, "out.txt")
    # wrdata writes a (sweep value, vector value) pair per vector.
    vg = data[:, 0]
    vals = {c: data[:, 1 + 2 * i] for i, c in enumerate(cols)}
    ids = np.abs(vals["ids"])
    vgs = (VDS - vg) if p else vg
    cgg = np.abs(vals["cgg"]) + np.abs(vals["cgsol"]) + np.abs(vals["cgdol"])
    gm = np.abs(vals["gm"])
    return {
        "vgs": vgs,
        "gm_id": gm / np.maximum(ids, 1e-15),
        "id_w": ids / W_UM * 1e6,
        "ft_ghz": gm / (2 * np.pi * cgg) / 1e9,
        "gm_gds": gm / np.maximum(np.abs(vals["gds"]), 1e-15),
        "cgg_ff_um": cgg / W_UM * 1e15,
    }


def ron_sweep(corner, workdir, l_um=0.13):
    """NMOS switch: R_on * W (ohm um) against gate drive above a 0.3 V channel level."""
    sect, vdd, temp = CORNERS[corner]
    deck = (f"* switch on-resistance at {corner}\n"
            f".lib {KIT}/models/cornerMOSlv.lib {sect}\n.temp {temp}\n"
            f"xm1 d g s 0 sg13_lv_nmos w={W_UM}u l={l_um}u ng=1\n"
            "vs s 0 0.3\nvd d s 0.01\nvg g 0 1.2\n"
            ".control\ndc vg 0.6 1.32 0.01\nlet r = 0.01/abs(i(vd))\nwrdata out.txt r\n.endc\n.end\n")
    data = run_deck(deck, workdir, "out.txt")
    return data[:, 0], data[:, 1] * W_UM


def at_gmid(tab, target):
    """Interpolate a sweep at a gm/ID target, on the strong-inversion side of the peak."""
    g = tab["gm_id"]
    top = int(np.argmax(g))
    gs = g[top:][::-1]  # rising order from strong inversion up to the peak
    if target > gs[-1] or target < gs[0]:
        return None
    out = {}
    for key in ("vgs", "id_w", "ft_ghz", "gm_gds", "cgg_ff_um"):
        out[key] = float(np.interp(target, gs, tab[key][top:][::-1]))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/tables")
    ap.add_argument("--doc", default="docs/tables-gmid.md")
    args = ap.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    lines = ["# gm/ID and switch tables (generated by tools/gmid.py; do not edit)", "",
             "ngspice sweeps of sg13_lv_nmos and sg13_lv_pmos, W = 10 um, one finger, tt, 27 C, "
             f"|VDS| = {VDS} V, source and bulk tied. fT uses Cgg with the overlap capacitances. "
             "Cite a point as `gmid DEV L=LEN gm/ID=X`.", ""]
    with tempfile.TemporaryDirectory() as tmp:
        for dev in ("nmos", "pmos"):
            for l_um in LENGTHS:
                tab = gmid_sweep(dev, l_um, tmp)
                csv = os.path.join(args.out, f"gmid_{dev}_L{l_um}.csv")
                keys = list(tab)
                np.savetxt(csv, np.column_stack([tab[k] for k in keys]), delimiter=",",
                           header=",".join(keys), comments="", fmt="%.6g")
                lines += [f"## {dev} L={l_um} um", "",
                          "| gm/ID (1/V) | VGS (V) | ID/W (uA/um) | fT (GHz) | gm/gds | Cgg (fF/um) |",
                          "|---|---|---|---|---|---|"]
                for target in GMID_ROWS:
                    pt = at_gmid(tab, target)
                    if pt is None:
                        continue
                    lines.append(f"| {target} | {pt['vgs']:.3f} | {pt['id_w']:.2f} | {pt['ft_ghz']:.1f} "
                                 f"| {pt['gm_gds']:.1f} | {pt['cgg_ff_um']:.2f} |")
                lines.append("")
        lines += ["## NMOS switch, L=0.13 um: R_on x W (ohm um), channel at 0.3 V, VDS = 10 mV", "",
                  "| VG (V) | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|"]
        ron = {}
        for corner in CORNERS:
            vg, rw = ron_sweep(corner, tmp)
            ron[corner] = (vg, rw)
            np.savetxt(os.path.join(args.out, f"ron_nmos_{corner}.csv"), np.column_stack([vg, rw]),
                       delimiter=",", header="vg,ron_w_ohm_um", comments="", fmt="%.6g")
        for v in (0.9, 1.0, 1.08, 1.2, 1.32):
            row = [f"{np.interp(v, *ron[c]):.0f}" for c in CORNERS]
            lines.append(f"| {v:.2f} | " + " | ".join(row) + " |")
        lines.append("")
    with open(args.doc, "w") as f:
        f.write("\n".join(lines))
    print(f"wrote {args.doc} and {args.out}/")
    return 0


if __name__ == "__main__":
    sys.exit(main())
