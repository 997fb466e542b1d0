#!/usr/bin/env python3
"""Closed form on block runs against the whole-circuit transient, at typical.

1. The block runs of kabir.blocks on the schematic of kabir_fold_analog at tt give
   the switched network's parameters (kabir.closedform.Network).
2. The closed form gives cg_db, hrr3_db, hrr7_db and phase_err_deg, worst path, with
   the definitions of `kabir.post mixer` (kabir.measure).
3. The transistor figures come from the post of the latest
   `signoff sim signoff/kabir_fold.toml mixer --corner tt` (post.log or run.log under
   build/signoff/kabir_fold.sim.mixer/spec/mixer/tt/); that run is started if there is
   none (25-40 min), unless --mixer-log names a log or --no-mixer is given.
4. --record FILE writes a markdown record: what was run, the Network, and the
   table closed form against transistors.
5. --compensation: the extra A and C load factors that null HRR3/HRR7 on the
   measured network (kabir.closedform.compensation), as new kA, kC of the taps,
   given the current ones (the `.param ka= kc=` of cells/taps.spice, or --ka/--kc).

    python3 tools/crosscheck.py [--record docs/runs/crosscheck.md] [--compensation]
"""

from __future__ import annotations

import argparse
import dataclasses
import datetime
import math
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import numpy as np  # noqa: E402

from kabir import blocks  # noqa: E402
from kabir import closedform as cf  # noqa: E402
from kabir import measure  # noqa: E402

CELLS = ["bias", "lna", "taps", "phasegen", "npath_core"]
MIXER_DIR = "build/signoff/kabir_fold.sim.mixer/spec/mixer/tt"
FIGURES = ("cg_db", "hrr3_db", "hrr7_db", "phase_err_deg")
# The model lines signoff writes for the corner tt (build/signoff/*/spec/*/tt/run.sp).
TT_MODELS = (
    ("cornerMOSlv.lib", "mos_tt"),
    ("cornerMOShv.lib", "mos_tt"),
    ("cornerRES.lib", "res_typ"),
    ("cornerCAP.lib", "cap_typ"),
    ("cornerHBT.lib", "hbt_typ"),
    ("cornerDIO.lib", "dio_tt"),
)


class CrosscheckError(RuntimeError):
    pass


def tt_header(path: str) -> str:
    """Write the tt header (models, seed, temperature, vdd) as signoff writes it."""
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "models")
    lines = ["* corner tt, 1.2 V, 27 C (the model lines signoff uses)"]
    lines += [f".lib {kit}/{lib} {sect}" for lib, sect in TT_MODELS]
    lines += [f".include {kit}/sg13g2_bondpad.lib", ".option seed=1", ".temp 27", ".param vdd=1.2"]
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return path


def netlist_files():
    files = [os.path.join(ROOT, "cells", f"{c}.spice") for c in CELLS]
    files.append(os.path.join(ROOT, "cells", "kabir_fold_analog.spice"))
    missing = [f for f in files if not os.path.isfile(f)]
    if missing:
        raise CrosscheckError("missing cell netlists: " + ", ".join(os.path.relpath(f, ROOT) for f in missing))
    return files


def closed_form_figures(net: cf.Network) -> dict:
    """cg_db, hrr3_db, hrr7_db, phase_err_deg (worst path) as kabir.post mixer defines them,
    the source EMF being 1 V (the closed form's baseband is per volt of EMF)."""
    c = {n: cf.baseband(net, n) for n in (1, 3, 7)}
    cg, k_cg = measure.cg_db(c[1], 1.0)
    h3, k3 = measure.hrr_db(c[1], c[3])
    h7, k7 = measure.hrr_db(c[1], c[7])
    pe, kp = measure.phase_err_deg(c[1])
    return {"cg_db": cg, "hrr3_db": h3, "hrr7_db": h7, "phase_err_deg": pe,
            "worst_path_cg": k_cg, "worst_path_hrr3": k3, "worst_path_hrr7": k7, "worst_path_phase": kp}


_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_mixer_log(path: str) -> dict:
    """The post's `name = value` lines (the last of each name); the four figures must be there."""
    if not os.path.isfile(path):
        raise CrosscheckError(f"{path}: no such mixer log")
    vals = {}
    with open(path, errors="replace") as f:
        for line in f:
            m = _LINE.match(line)
            if m:
                try:
                    vals[m.group(1).lower()] = float(m.group(2))
                except ValueError:
                    continue
    missing = [k for k in FIGURES if k not in vals]
    if missing:
        raise CrosscheckError(f"{path}: no {', '.join(missing)} line (the mixer post did not print its figures)")
    bad = [k for k in FIGURES if not math.isfinite(vals[k])]
    if bad:
        raise CrosscheckError(f"{path}: {', '.join(bad)} not finite")
    return vals


def find_mixer_log():
    """post.log (the post's output) or run.log of the latest mixer run at tt, or None."""
    for name in ("post.log", "run.log"):
        p = os.path.join(ROOT, MIXER_DIR, name)
        if os.path.isfile(p):
            try:
                read_mixer_log(p)
                return p
            except CrosscheckError:
                continue
    return None


def run_mixer():
    t0 = time.monotonic()
    res = subprocess.run(["signoff", "sim", "signoff/kabir_fold.toml", "mixer", "--corner", "tt"], cwd=ROOT,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    took = time.monotonic() - t0
    log = find_mixer_log()
    if log is None:
        raise CrosscheckError(f"signoff sim mixer --corner tt left no figures (exit {res.returncode}):\n{res.stdout[-2000:]}")
    return log, took


def taps_k(path: str):
    """(kA, kC) from the `.param ka=... kc=...` line of the taps netlist, or None."""
    if not os.path.isfile(path):
        return None
    text = open(path).read()
    ka = re.search(r"(?im)^\s*\.param\b[^\n]*\bka\s*=\s*([0-9.eE+-]+)", text)
    kc = re.search(r"(?im)^\s*\.param\b[^\n]*\bkc\s*=\s*([0-9.eE+-]+)", text)
    if not (ka and kc):
        return None
    return float(ka.group(1)), float(kc.group(1))


def compensate(net: cf.Network, ka_now: float, kc_now: float):
    """Extra factors on the measured taps, the new kA, kC, and the closed form after."""
    k_a, k_c = cf.compensation(net)
    after = closed_form_figures(dataclasses.replace(net, k_a=k_a, k_c=k_c))
    # closedform.compensation searches 0.5..2 for each factor: a factor on a bound
    # means that no pair of real load factors nulls the residues.
    at_bound = any(abs(k - b) < 1e-6 for k in (k_a, k_c) for b in (0.5, 2.0))
    return {"extra_ka": k_a, "extra_kc": k_c, "ka_now": ka_now, "kc_now": kc_now,
            "ka_new": ka_now * k_a, "kc_new": kc_now * k_c, "after": after, "at_bound": at_bound}


# ---- the record ------------------------------------------------------------------


def _c(z: complex) -> str:
    return f"{abs(z):.4g} / {math.degrees(np.angle(z)):+.2f} deg"


def record_text(net, det, cf_fig, tr_fig, mixer_src, bench, comp=None) -> str:
    """The markdown record. cf_fig and comp are keyed by line model (kabir.blocks.LINE_MODELS)."""
    now = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    T = net.period
    models = list(cf_fig)
    L = []
    L.append("# Closed form on block runs against the whole-circuit transient, at typical\n")
    L.append(f"Date: {now}. Written by `python3 tools/crosscheck.py` (`make crosscheck`).\n")
    L.append("## What was run\n")
    L.append(f"- Block runs (`kabir/blocks.py`) of `kabir_fold_analog` on the schematic at tt (1.2 V, 27 C), "
             f"LO {net.f_lo / 1e6:g} MHz, IF {net.f_if / 1e6:g} MHz; ngspice run times: "
             + ", ".join(f"{k} {v:.1f} s" for k, v in bench.runtimes.items()) + ".")
    L.append("- Closed form (`kabir/closedform.py`) on the measured Network, once for each line model "
             "(`tone`: R_th and C_line at LO+IF; `split`: R_th at IF, C_line at "
             f"{blocks.HF_FACTOR} LO; see `kabir/blocks.py`): figures as `kabir.post mixer` defines them, "
             "worst path, per volt of source EMF.")
    L.append(f"- Transistors: {mixer_src}.\n")
    L.append("## Network (block runs of the schematic, tt)\n")
    for m in models:
        taps = det["taps_by_model"][m]
        nm = blocks.set_lines(dataclasses.replace(net), taps)
        L.append(f"Line model `{m}`: a = T_slot / (2 (R_th + R_on) C_hold) = {cf.a_factor(nm):.4f}\n")
        L.append("| tap | R_th (ohm) | C_line (fF) | output CM (V) | g(LO+IF) | g(3LO+IF) | g(7LO+IF) |")
        L.append("|---|---|---|---|---|---|---|")
        for t in cf.TAPS:
            tl = taps[t]
            L.append(f"| {t} | {tl.r_th:.1f} | {tl.c_line * 1e15:.1f} | {tl.cm:.4f} | {_c(tl.g[1])} | "
                     f"{_c(tl.g[3])} | {_c(tl.g[7])} |")
        L.append("")
        L.append(f"Ratios of g at LO+IF: B/A = {_c(taps['B'].g[1] / taps['A'].g[1])}, "
                 f"C/A = {_c(taps['C'].g[1] / taps['A'].g[1])}.\n")
    taps = det["taps_by_model"][models[0]]
    L.append("g: open-circuit Thevenin gain from the source EMF to the differential line, "
             "g = V_line (1 + j w R_th C_line), R_th and C_line per side. The measured open line "
             "voltage per EMF, V_line:\n")
    L.append("| tap | V_line(LO+IF) | V_line(3LO+IF) | V_line(7LO+IF) |")
    L.append("|---|---|---|---|")
    for t in cf.TAPS:
        tl = taps[t]
        L.append(f"| {t} | {_c(tl.v_line[1])} | {_c(tl.v_line[3])} | {_c(tl.v_line[7])} |")
    L.append("")
    L.append("Line admittance per side, as R (ohm), C (fF), against frequency (one line driven, the "
             "others open):\n")
    heads = [("IF", None)] + [(f"{n}LO+IF", n) for n in (1, 3, 7)] + [(f"{blocks.HF_FACTOR}LO", "hf")]
    L.append("| tap | " + " | ".join(h for h, _ in heads) + " |")
    L.append("|---|" + "---|" * len(heads))
    for t in cf.TAPS:
        tl = taps[t]
        cells = []
        for _, key in heads:
            if key is None:
                y, f = tl.y_if, net.f_if
            elif key == "hf":
                y, f = tl.y_hf, blocks.HF_FACTOR * net.f_lo
            else:
                y, f = tl.y[key], key * net.f_lo + net.f_if
            cells.append("-" if y is None else f"{1 / y.real:.1f}, {y.imag / (2 * math.pi * f) * 1e15:.1f}")
        L.append(f"| {t} | " + " | ".join(cells) + " |")
    L.append("")
    if "r_on" in det:
        r = det["r_on"]
        L.append(f"R_on (ohm), the sixty switches: mean {np.mean(r):.2f}, min {np.min(r):.2f}, max {np.max(r):.2f}.\n")
        L.append("| phase | Ap | An | Bp | Bn | Cp | Cn |")
        L.append("|---|---|---|---|---|---|---|")
        for s in range(cf.NPHASE):
            L.append(f"| {s} | " + " | ".join(f"{r[s, ti, side]:.2f}" for ti in range(3) for side in range(2)) + " |")
        L.append("")
    else:
        L.append(f"R_on: not measured; the Network's default {net.r_on} ohm.\n")
    if "c_hold_paths" in det:
        ch = det["c_hold_paths"]
        cg = det["c_gnd"]
        L.append("C_hold (pF) per path: " + ", ".join(f"{c * 1e12:.4f}" for c in ch)
                 + f"; the Network takes the mean {net.c_hold * 1e12:.4f} pF.")
        L.append("Pin capacitance to ground (pF; switch junctions and overlaps, wire, the 0.5 pF load): "
                 + ", ".join(f"{p} {c * 1e12:.4f}" for p, c in cg.items())
                 + f"; the Network takes the mean {net.c_load * 1e12:.4f} pF.\n")
    else:
        L.append("C_hold, C_load: not measured; the Network's defaults.\n")
    err = blocks.edge_errors(net)
    if err is not None:
        L.append("Gate edges (g0..g9 at vdd/2, relative to g0's rise, mean of the last "
                 f"{blocks.EDGE_PERIODS} LO periods), error from the ideal slot edge in ps "
                 f"(slot {T / cf.NPHASE * 1e12:.1f} ps):\n")
        L.append("| phase | " + " | ".join(str(s) for s in range(cf.NPHASE)) + " |")
        L.append("|---|" + "---|" * cf.NPHASE)
        L.append("| rise | " + " | ".join(f"{e * 1e12:+.2f}" for e in err[0]) + " |")
        L.append("| fall | " + " | ".join(f"{e * 1e12:+.2f}" for e in err[1]) + " |")
        L.append("")
    else:
        L.append("Edges: not measured; the Network takes ideal slots.\n")
    L.append("## Figures\n")
    head = "| figure | " + " | ".join(f"closed form, line model `{m}` (block runs of the schematic)" for m in models)
    head += " | transistors (whole-circuit schematic transient) | " + " | ".join(f"difference `{m}`" for m in models) + " |"
    L.append(head)
    L.append("|---|" + "---|" * (2 * len(models) + 1))
    for k in FIGURES:
        row = f"| {k} | " + " | ".join(f"{cf_fig[m][k]:.2f}" for m in models)
        if tr_fig is not None:
            row += f" | {tr_fig[k]:.2f} | " + " | ".join(f"{cf_fig[m][k] - tr_fig[k]:+.2f}" for m in models) + " |"
        else:
            row += " | not run | " + " | ".join("-" for _ in models) + " |"
        L.append(row)
    L.append("")
    for m in models:
        f = cf_fig[m]
        L.append(f"Worst paths (closed form, `{m}`): cg {f['worst_path_cg']}, hrr3 {f['worst_path_hrr3']}, "
                 f"hrr7 {f['worst_path_hrr7']}, phase {f['worst_path_phase']}.")
    if tr_fig is not None and all(f"worst_path_{x}" in tr_fig for x in ("cg", "hrr3", "hrr7", "phase")):
        L.append(f"Worst paths (transistors): cg {tr_fig['worst_path_cg']:.0f}, hrr3 {tr_fig['worst_path_hrr3']:.0f}, "
                 f"hrr7 {tr_fig['worst_path_hrr7']:.0f}, phase {tr_fig['worst_path_phase']:.0f}.")
    L.append("")
    if comp is not None:
        L.append("## Compensation on the measured taps\n")
        L.append("kabir.closedform.compensation on the measured Network: the extra load factors of taps A and C "
                 "(R_th and gain of the tap scale together) that null HRR3/HRR7, and the new kA, kC of "
                 "`cells/taps.spice` they give.\n")
        L.append("| line model | kA now | kC now | extra A | extra C | kA new | kC new | HRR3 after (dB) | HRR7 after (dB) | note |")
        L.append("|---|---|---|---|---|---|---|---|---|---|")
        for m, c in comp.items():
            a = c["after"]
            note = "on the search bound (0.5..2): no real pair nulls the residues" if c["at_bound"] else ""
            L.append(f"| `{m}` | {c['ka_now']:.4g} | {c['kc_now']:.4g} | {c['extra_ka']:.4f} | {c['extra_kc']:.4f} | "
                     f"{c['ka_new']:.4f} | {c['kc_new']:.4f} | {a['hrr3_db']:.2f} | {a['hrr7_db']:.2f} | {note} |")
        L.append("")
    return "\n".join(L)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="tools/crosscheck.py", description=__doc__.split("\n\n")[0])
    ap.add_argument("--record", help="write the markdown record here")
    ap.add_argument("--workdir", default=os.path.join(ROOT, "build", "crosscheck"), help="block-run folder")
    ap.add_argument("--mixer-log", help="log of a mixer run at tt holding the post's figures")
    ap.add_argument("--no-mixer", action="store_true", help="do not run the mixer if no log is found")
    ap.add_argument("--compensation", action="store_true", help="print the kA, kC that null HRR3/HRR7")
    ap.add_argument("--ka", type=float, help="current kA (default: cells/taps.spice)")
    ap.add_argument("--kc", type=float, help="current kC (default: cells/taps.spice)")
    ap.add_argument("--parts", default="taps,switches,hold,edges", help="block runs (taps always)")
    ap.add_argument("--line-model", default="split", choices=blocks.LINE_MODELS,
                    help="line model of the Network whose parameters are listed first")
    ap.add_argument("--lo", type=float, default=300e6)
    ap.add_argument("--if", dest="f_if", type=float, default=15e6)
    args = ap.parse_args(argv)
    try:
        cells = netlist_files()
        header = tt_header(os.path.join(args.workdir, "header_tt.sp"))
        bench = blocks.Bench([header], cells, args.workdir, args.lo, args.f_if, line_model=args.line_model)
        net, det = blocks.measure_network(bench, tuple(args.parts.split(",")))
        for name, value in blocks.figures(net, det):
            print(f"{name} = {value:.6g}")
        for name, sec in bench.runtimes.items():
            print(f"runtime_{name}_s = {sec:.1f}")
        nets = {m: blocks.set_lines(dataclasses.replace(net), det["taps_by_model"][m]) for m in blocks.LINE_MODELS}
        cf_fig = {m: closed_form_figures(nets[m]) for m in blocks.LINE_MODELS}
        for m in blocks.LINE_MODELS:
            for k in FIGURES:
                print(f"closedform_{m}_{k} = {cf_fig[m][k]:.4f}")
        tr_fig, mixer_src = None, "not run (no mixer log; --no-mixer)"
        log = args.mixer_log or find_mixer_log()
        if log is None and not args.no_mixer:
            print("no mixer run at tt found: running signoff sim mixer --corner tt (25-40 min)", file=sys.stderr)
            log, took = run_mixer()
            mixer_src = f"`signoff sim signoff/kabir_fold.toml mixer --corner tt` run now ({took / 60:.1f} min)"
        if log is not None:
            tr_fig = read_mixer_log(log)
            if not mixer_src.startswith("`signoff"):
                stamp = datetime.datetime.fromtimestamp(os.path.getmtime(log), datetime.timezone.utc)
                mixer_src = (f"`kabir.post mixer` figures of the mixer run at tt in `{os.path.relpath(log, ROOT)}` "
                             f"({stamp:%Y-%m-%d %H:%M UTC})")
            for k in FIGURES:
                print(f"transistor_{k} = {tr_fig[k]:.4f}")
                for m in blocks.LINE_MODELS:
                    print(f"difference_{m}_{k} = {cf_fig[m][k] - tr_fig[k]:.4f}")
        comp = None
        if args.compensation:
            now = taps_k(os.path.join(ROOT, "cells", "taps.spice"))
            ka = args.ka if args.ka is not None else (now[0] if now else None)
            kc = args.kc if args.kc is not None else (now[1] if now else None)
            if ka is None or kc is None:
                raise CrosscheckError("no .param ka= kc= in cells/taps.spice: give --ka and --kc")
            comp = {m: compensate(nets[m], ka, kc) for m in blocks.LINE_MODELS}
            for m, c in comp.items():
                for k in ("extra_ka", "extra_kc", "ka_now", "kc_now", "ka_new", "kc_new"):
                    print(f"{m}_{k} = {c[k]:.5f}")
                print(f"{m}_comp_hrr3_db = {c['after']['hrr3_db']:.4f}")
                print(f"{m}_comp_hrr7_db = {c['after']['hrr7_db']:.4f}")
                if c["at_bound"]:
                    print(f"compensation ({m} line model): the solve ended on its search bound (0.5..2): "
                          "no real A/C load factors null these residues", file=sys.stderr)
        if args.record:
            text = record_text(net, det, cf_fig, tr_fig, mixer_src, bench, comp)
            path = args.record if os.path.isabs(args.record) else os.path.join(ROOT, args.record)
            os.makedirs(os.path.dirname(path), exist_ok=True)
            with open(path, "w") as f:
                f.write(text if text.endswith("\n") else text + "\n")
            print(f"record written: {os.path.relpath(path, ROOT)}", file=sys.stderr)
    except (blocks.BlockError, CrosscheckError, ValueError) as e:
        print(f"crosscheck: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
