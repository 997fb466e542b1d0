"""Check the relative-load-factor approximation of kabir.compensate once [R6].

The closed form scales a tap's load on the measured six-port (real part of the tap's
self block of Y / k, Norton current kept). The cell does more: its coupling capacitor
follows k (CC_X = n CU (1 + MU (k - 1))), its bias-only units and tail are resized, so
the drain and gate loads move too. This runs the block runs of a copy of
cells/taps.spice with ka, kc set to the chosen absolute values (finger counts as the
cell's notes set them: bias-only ng = round(4 (13/k - 8)), tail ng = round(100/k)) at
one corner and LO, and compares

    closed form, relative factors (ka/ka0, kc/kc0), on the landed point's Network   with
    closed form, relative factors (1, 1), on the copy's Network.

    python3 tools/kcheck.py --landed build/model-band/tt_lo300 --ka 0.96 --kc 1.27 \
        [--corner tt] [--lo 300e6] [--workdir build/kcheck]
"""

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import numpy as np  # noqa: E402

from kabir import compensate as cp  # noqa: E402
from kabir.blocks import Bench, BlockError, corner_header, measure_network  # noqa: E402
from kabir.model import sweep_netlist  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def taps_copy(src: str, dst: str, ka: float, kc: float) -> str:
    """cells/taps.spice with .param ka, kc and the finger counts that follow them."""
    text = open(src).read()
    text, n = re.subn(r"^\.param ka=\S+ kc=\S+", f".param ka={ka:.4f} kc={kc:.4f}", text, flags=re.M)
    ng = {"XMAPB": round(4 * (13 / ka - 8)), "XMANB": round(4 * (13 / ka - 8)), "XMTA": round(100 / ka),
          "XMCPB": round(4 * (13 / kc - 8)), "XMCNB": round(4 * (13 / kc - 8)), "XMTC": round(100 / kc)}
    for dev, count in ng.items():
        text, m = re.subn(rf"^({dev}\b.*\bng=)\d+", rf"\g<1>{count}", text, flags=re.M)
        n += m
    if n != 1 + len(ng):
        raise SystemExit(f"kcheck: {src}: expected the ka/kc line and {len(ng)} devices, changed {n}")
    os.makedirs(os.path.dirname(dst), exist_ok=True)
    with open(dst, "w") as f:
        f.write(text)
    return dst


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--landed", required=True, help="the landed point's folder of block runs")
    ap.add_argument("--ka", type=float, required=True)
    ap.add_argument("--kc", type=float, required=True)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--lo", type=float, default=300e6)
    ap.add_argument("--workdir", default=os.path.join(ROOT, "build", "kcheck"))
    args = ap.parse_args(argv)
    landed = cp.load_point(args.landed)
    if abs(landed.net.f_lo - args.lo) > 1:
        raise SystemExit(f"kcheck: {args.landed} is at {landed.net.f_lo:g} Hz, not {args.lo:g}")
    rel = (args.ka / landed.cell_k[0], args.kc / landed.cell_k[1])
    taps = taps_copy(os.path.join(ROOT, "cells", "taps.spice"), os.path.join(args.workdir, "taps.spice"),
                     args.ka, args.kc)
    point = os.path.join(args.workdir, f"{args.corner}_lo{args.lo / 1e6:.0f}")
    netlist = [taps if os.path.basename(f) == "taps.spice" else f for f in sweep_netlist()]
    try:
        if not os.path.isfile(os.path.join(point, "blk_edges.raw")):
            bench = Bench([corner_header(args.corner, os.path.join(point, "header.sp"))], netlist, point,
                          args.lo, 15e6)
            measure_network(bench)
    except BlockError as e:
        print(f"kcheck: {e}", file=sys.stderr)
        return 1
    copy = cp.load_point(point)
    if copy.cell_k != (round(args.ka, 4), round(args.kc, 4)):
        raise SystemExit(f"kcheck: the copy's runs read ka, kc = {copy.cell_k}")
    approx = cp.fixed({"landed": landed.net}, rel)
    real = cp.fixed({"copy": copy.net}, (1.0, 1.0))
    ta, tr = approx.tables["landed"], real.tables["copy"]
    print(f"{args.corner} {args.lo / 1e6:.0f} MHz, ka = {args.ka:.4f}, kc = {args.kc:.4f} "
          f"(relative {rel[0]:.4f}, {rel[1]:.4f} on the landed {landed.cell_k})")
    print("| | HRR3 worst (dB) | HRR7 worst (dB) | per path HRR3 | per path HRR7 |")
    print("|---|---|---|---|---|")
    for name, t in (("relative factors on the landed six-port", ta), ("block runs of the taps copy", tr)):
        print(f"| {name} | {t[0].min():.2f} | {t[1].min():.2f} | {' '.join(f'{x:.1f}' for x in t[0])} | "
              f"{' '.join(f'{x:.1f}' for x in t[1])} |")
    print(f"difference (copy - relative): HRR3 {tr[0].min() - ta[0].min():+.2f} dB, "
          f"HRR7 {tr[1].min() - ta[1].min():+.2f} dB")
    # the residues themselves, and what relative pair on the landed six-port the copy matches
    r_a = cp.residues(cp.responses(landed.net, rel, landed.net.frontend.M))
    r_c = cp.residues(cp.responses(copy.net, (1.0, 1.0), copy.net.frontend.M))
    print(f"path-0 residues: relative {np.round(r_a[:, 0], 5)}, copy {np.round(r_c[:, 0], 5)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
