"""The datasheet's plots (docs/plots/*.png) from recorded runs.

    python3 tools/plots.py band     --csv docs/runs/model-band.csv
    python3 tools/plots.py mismatch --csv docs/runs/model-mismatch.csv [--tran docs/runs/mismatch-tran.csv]
    python3 tools/plots.py levels   --csv docs/runs/levels.csv
    python3 tools/plots.py enable   --raw RUN/mixer.raw --label "..."
    python3 tools/plots.py phases   --raw RUN/phasegen.raw --label "..."
    python3 tools/plots.py flow     [--png build/flow/main/reports/ihp-sg13g2/seq/base/final_all.webp.png]

band: HRR3 and HRR7 against LO at each corner, and conversion gain against LO (the
model, each point from its own block runs). mismatch: HRR3 per sample, closed form and
model on the same block runs, and the per-sample transient where it was run. levels:
HRR3, HRR7 (worst path) and conversion gain against the input level (the whole mixer on
transistors, `make levels`). enable:
the five differential basebands through an enable (a transistor mixer run's raw file,
up to its first tone's change).
phases: the ten switch gates over one LO period (a phasegen run's raw file). flow: the
stock flow's own picture of the routed sequencer (`make flow`), scaled to
flow/seq/layout.png. Each plot
names its source in its title or caption line. Exits 1 with a message on a missing or
garbled input.
"""

from __future__ import annotations

import argparse
import csv
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

OUT = os.path.join(ROOT, "docs", "plots")
CORNER_ORDER = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


class PlotError(Exception):
    pass


def _plt():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def read_csv(path: str) -> list[dict]:
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    with open(path) as f:
        rows = [r for r in csv.DictReader(ln for ln in f if not ln.startswith("#"))]
    if not rows:
        raise PlotError(f"{path}: no rows")
    return rows


def _num(row, key, path):
    try:
        return float(row[key])
    except (KeyError, TypeError, ValueError):
        raise PlotError(f"{path}: row {row!r} has no number under {key!r}") from None


def band(args) -> list[str]:
    rows = [r for r in read_csv(args.csv) if r.get("status") == "ok"]
    if not rows:
        raise PlotError(f"{args.csv}: no finished point")
    plt = _plt()
    corners = [c for c in CORNER_ORDER if any(r["corner"] == c for r in rows)]
    fig, axs = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    for ax, key, title in ((axs[0], "hrr3_db", "HRR3"), (axs[1], "hrr7_db", "HRR7")):
        for c in corners:
            pts = sorted((_num(r, "lo_hz", args.csv) / 1e6, _num(r, key, args.csv)) for r in rows if r["corner"] == c)
            ax.plot(*zip(*pts), marker="o", ms=3, label=c)
        ax.axhline(35, color="k", lw=0.8, ls="--")
        ax.set_title(f"{title}, worst path (model)")
        ax.set_xlabel("LO (MHz)")
        ax.grid(alpha=0.3)
    axs[0].set_ylabel("dB")
    axs[1].legend(fontsize=7)
    fig.text(0.01, 0.01, f"source: {os.path.relpath(args.csv, ROOT)} (make model-band)", fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    out1 = os.path.join(OUT, "model_band_hrr.png")
    fig.savefig(out1, dpi=90)
    plt.close(fig)
    fig, ax = plt.subplots(figsize=(4.6, 3.4))
    for c in corners:
        pts = sorted((_num(r, "lo_hz", args.csv) / 1e6, _num(r, "cg_db", args.csv)) for r in rows if r["corner"] == c)
        ax.plot(*zip(*pts), marker="o", ms=3, label=c)
    ax.axhline(10, color="k", lw=0.8, ls="--")
    ax.set_title("Conversion gain, worst path (model)")
    ax.set_xlabel("LO (MHz)")
    ax.set_ylabel("dB")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.text(0.01, 0.01, f"source: {os.path.relpath(args.csv, ROOT)}", fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    out2 = os.path.join(OUT, "model_band_cg.png")
    fig.savefig(out2, dpi=90)
    plt.close(fig)
    return [out1, out2]


def levels(args) -> list[str]:
    rows = read_csv(args.csv)
    plt = _plt()
    fig, axs = plt.subplots(1, 2, figsize=(8, 3.4))
    for corner, mk in (("tt", "o"), ("ss_hot", "s")):
        pts = {}
        for r in rows:
            if r["corner"] == corner:
                lvl = _num(r, "level_dbm", args.csv)
                pts.setdefault(lvl, []).append(r)
        if not pts:
            continue
        lv = sorted(pts)
        for key, name, ls in (("hrr3_db", "HRR3", "-"), ("hrr7_db", "HRR7", ":")):
            worst = [min(_num(r, key, args.csv) for r in pts[x]) for x in lv]
            axs[0].plot(lv, worst, marker=mk, ms=4, ls=ls, label=f"{name}, {corner}")
        axs[1].plot(lv, [min(_num(r, "cg_db", args.csv) for r in pts[x]) for x in lv], marker=mk, ms=4, label=corner)
    axs[0].axhline(35, color="k", lw=0.8, ls="--")
    axs[0].set_title("HRR, worst path (transistors)")
    axs[1].axhline(10, color="k", lw=0.8, ls="--")
    axs[1].set_title("Conversion gain, worst path (transistors)")
    for ax in axs:
        ax.set_xlabel("input level, available (dBm)")
        ax.set_ylabel("dB")
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7)
    fig.text(0.01, 0.01, f"source: {os.path.relpath(args.csv, ROOT)} (make levels; LO 300 MHz, extracted core)",
             fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    out = os.path.join(OUT, "levels.png")
    fig.savefig(out, dpi=90)
    plt.close(fig)
    return [out]


def mismatch(args) -> list[str]:
    rows = [r for r in read_csv(args.csv) if r.get("status") == "ok"]
    if not rows:
        raise PlotError(f"{args.csv}: no finished sample")
    plt = _plt()
    seeds = np.array([int(_num(r, "seed", args.csv)) for r in rows])
    model = np.array([_num(r, "hrr3_db", args.csv) for r in rows])
    cf = np.array([_num(r, "cf_hrr3_db", args.csv) for r in rows])
    fig, ax = plt.subplots(figsize=(7, 3.4))
    ax.plot(seeds, cf, "o", ms=4, mfc="none", label="closed form (block runs)")
    ax.plot(seeds, model, "x", ms=5, label="model (same block runs)")
    if args.tran:
        tr = [r for r in read_csv(args.tran)]
        ts = [int(_num(r, "seed", args.tran)) for r in tr]
        tv = [_num(r, "tran_hrr3_db", args.tran) for r in tr]
        ax.plot(ts, tv, "s", ms=6, mfc="none", color="k", label="transistor transient, -30 dBm")
    ax.axhline(30, color="k", lw=0.8, ls="--")
    ax.set_xlabel("mismatch sample (seed)")
    ax.set_ylabel("HRR3, worst path (dB)")
    ax.set_title("HRR3 per mismatch sample at tt, LO 300 MHz")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    src = os.path.relpath(args.csv, ROOT) + (f", {os.path.relpath(args.tran, ROOT)}" if args.tran else "")
    fig.text(0.01, 0.01, f"source: {src}", fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    out = os.path.join(OUT, "mismatch_hrr3.png")
    fig.savefig(out, dpi=90)
    plt.close(fig)
    return [out]


def _raw(path: str) -> dict:
    from kabir.raw import RawError, read_raw

    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such raw file")
    try:
        return read_raw(path)
    except RawError as e:
        raise PlotError(f"{path}: {e}") from None


def _v(vecs, name, path):
    for k in (name, f"v({name})"):
        if k in vecs:
            return np.real(np.asarray(vecs[k]))
    raise PlotError(f"{path}: no vector {name!r}")


def enable(args) -> list[str]:
    vecs = _raw(args.raw)
    if "tone" in vecs or "v(tone)" in vecs:
        tone = _v(vecs, "tone", args.raw)
        off = np.nonzero(np.abs(tone - tone[0]) > 0.5)[0]
        if off.size:
            vecs = {k: np.asarray(v)[: off[0]] for k, v in vecs.items()}
    t = _v(vecs, "time", args.raw) * 1e9
    plt = _plt()
    fig, axs = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True, gridspec_kw={"height_ratios": [1, 3]})
    axs[0].plot(t, _v(vecs, "en", args.raw), color="k", lw=0.8)
    axs[0].set_ylabel("en (V)")
    for k in range(5):
        d = _v(vecs, f"bb{k}p", args.raw) - _v(vecs, f"bb{k}n", args.raw)
        axs[1].plot(t, d * 1e3, lw=0.7, label=f"path {k}")
    axs[1].set_ylabel("bb p - n (mV)")
    axs[1].set_xlabel("time (ns)")
    axs[1].legend(fontsize=7, ncol=5)
    axs[1].grid(alpha=0.3)
    axs[0].set_title(f"The five basebands through an enable ({args.label})", fontsize=9)
    fig.text(0.01, 0.01, f"source: {args.raw}", fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    out = os.path.join(OUT, "enable_basebands.png")
    fig.savefig(out, dpi=90)
    plt.close(fig)
    return [out]


def phases(args) -> list[str]:
    vecs = _raw(args.raw)
    t = _v(vecs, "time", args.raw)
    f = float(np.median(_v(vecs, "fref", args.raw))) * 1e9
    T = 5.0 / f  # one LO period
    t0 = t[-1] - 1.5 * T
    sel = t >= t0
    plt = _plt()
    fig, ax = plt.subplots(figsize=(7, 3.6))
    for s in range(10):
        ax.plot((t[sel] - t0) * 1e12, _v(vecs, f"xcore.g{s}", args.raw)[sel] + 1.5 * s, lw=0.8)
    ax.set_yticks([1.5 * s + 0.6 for s in range(10)], [f"g{s}" for s in range(10)])
    ax.set_xlabel("time (ps)")
    ax.set_title(f"Switch gates g0..g9 at clk5 {f / 1e9:.2f} GHz ({args.label})", fontsize=9)
    ax.grid(alpha=0.3, axis="x")
    fig.text(0.01, 0.01, f"source: {args.raw}", fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    out = os.path.join(OUT, "phases.png")
    fig.savefig(out, dpi=90)
    plt.close(fig)
    return [out]


def flow(args) -> list[str]:
    if not os.path.isfile(args.png):
        raise PlotError(f"{args.png}: no such picture (run `make flow`)")
    plt = _plt()
    img = plt.imread(args.png)
    fig = plt.figure(figsize=(4.5, 4.5 * img.shape[0] / img.shape[1]))
    ax = fig.add_axes((0, 0, 1, 1))
    ax.imshow(img)
    ax.axis("off")
    out = os.path.join(ROOT, "flow", "seq", "layout.png")
    fig.savefig(out, dpi=90)
    plt.close(fig)
    return [out]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 tools/plots.py", description=__doc__.split("\n\n")[0])
    sub = ap.add_subparsers(dest="what", required=True)
    b = sub.add_parser("band")
    b.add_argument("--csv", default=os.path.join(ROOT, "docs", "runs", "model-band.csv"))
    mm = sub.add_parser("mismatch")
    mm.add_argument("--csv", default=os.path.join(ROOT, "docs", "runs", "model-mismatch.csv"))
    mm.add_argument("--tran", help="the per-sample transient's csv (make mismatch-tran)")
    lv = sub.add_parser("levels")
    lv.add_argument("--csv", default=os.path.join(ROOT, "docs", "runs", "levels.csv"))
    e = sub.add_parser("enable")
    e.add_argument("--raw", required=True)
    e.add_argument("--label", required=True, help="the run, for the title")
    p = sub.add_parser("phases")
    p.add_argument("--raw", required=True)
    p.add_argument("--label", required=True, help="the run, for the title")
    fl = sub.add_parser("flow")
    fl.add_argument("--png", default=os.path.join(ROOT, "build", "flow", "main", "reports", "ihp-sg13g2", "seq", "base",
                                                  "final_all.webp.png"))
    args = ap.parse_args(argv)
    os.makedirs(OUT, exist_ok=True)
    try:
        outs = {"band": band, "mismatch": mismatch, "levels": levels, "enable": enable, "phases": phases, "flow": flow}[args.what](args)
    except PlotError as e:
        print(f"plots: error: {e}", file=sys.stderr)
        return 1
    for o in outs:
        print(f"wrote {os.path.relpath(o, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
