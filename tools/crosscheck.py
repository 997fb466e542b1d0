#!/usr/bin/env python3
"""Closed form on block runs against transistor transients.

Default (`make crosscheck`): the block runs (kabir.blocks: benches/blk_*.sp) of
kabir_fold_analog at tt give the switched network with the front end as a measured
six-port (kabir.closedform.FrontEnd); the closed form (conversion matrix) gives cg_db,
hrr3_db, hrr7_db, phase_err_deg as `kabir.post mixer` defines them; the transistor
figures come from the post of the latest `signoff sim signoff/kabir_fold.toml mixer
--corner tt` (or --mixer-log). --record writes docs/runs/crosscheck.md.

--perturb (`make perturb`) [R10]: the planted-perturbation cross-checks. The project's
cells and benches are copied into build/cf/snap (one snapshot, so that every run below
sees the same cells), then into build/cf/<case>/ for the nominal case and each
tests/cases/perturb_*.patch (applied with `patch -p1` to its copy). For each case: the
block runs and the closed form of the copy, against a transient of the same copy
(benches/blk_tran.sp: the analog level, sequencer-free bench controls, LO+IF, 3LO+IF,
7LO+IF in turn, gear, reltol 1e-3, KLU, 50 ps step cap), at tt. The ngspice runs go two
at a time. Pass: |HRR3| and |HRR7| closed form minus transient within 1 dB. A miss is
listed with its figures and the command exits 1. --reuse keeps existing copies and
finished runs. --record writes docs/runs/perturb.md.

    python3 tools/crosscheck.py [--record docs/runs/crosscheck.md] [--compensation]
    python3 tools/crosscheck.py --perturb [--reuse] [--record docs/runs/perturb.md]
"""

from __future__ import annotations

import argparse
import concurrent.futures
import dataclasses
import datetime
import glob
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import numpy as np  # noqa: E402

from kabir import blocks  # noqa: E402
from kabir import closedform as cf  # noqa: E402
from kabir import measure  # noqa: E402

MIXER_DIR = "build/signoff/kabir_fold.sim.mixer/spec/mixer/tt"
FIGURES = ("cg_db", "hrr3_db", "hrr7_db", "phase_err_deg")
CF_DIR = os.path.join(ROOT, "build", "cf")
PATCHES = ("tap_gain", "edge", "switch_w", "tap_load")  # tests/cases/perturb_<name>.patch; tap_load: informative
TOL_DB = 1.0  # HRR3, HRR7: closed form within 1 dB of the transient
EMF = 0.02  # V peak: the transient's tones (-30 dBm available)


class CrosscheckError(RuntimeError):
    pass


def tt_header(path: str) -> str:
    """Write the tt header (models, seed, temperature, vdd) as signoff writes it."""
    return blocks.corner_header("tt", path)


def netlist_files(cells_dir: str | None = None):
    try:
        return blocks.cell_files(cells_dir or os.path.join(ROOT, "cells"))
    except blocks.BlockError as e:
        raise CrosscheckError(str(e)) from None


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
    """(kA, kC) from the `.param ka=... kc=...` line of the taps netlist, or None
    (kabir.compensate.cell_factors reads it)."""
    from kabir.compensate import CompensateError, cell_factors

    try:
        return cell_factors(path)
    except CompensateError:
        return None


def compensate(net: cf.Network, ka_now: float, kc_now: float):
    """Extra factors on the measured taps, the new kA, kC, and the closed form after."""
    k_a, k_c = cf.compensation(net)
    after = closed_form_figures(dataclasses.replace(net, k_a=k_a, k_c=k_c))
    at_bound = any(abs(k - b) < 1e-6 for k in (k_a, k_c) for b in (0.5, 2.0))
    return {"extra_ka": k_a, "extra_kc": k_c, "ka_now": ka_now, "kc_now": kc_now,
            "ka_new": ka_now * k_a, "kc_new": kc_now * k_c, "after": after, "at_bound": at_bound}


# ---- the record of the block runs ---------------------------------------------------


def _c(z: complex) -> str:
    return f"{abs(z):.4g} / {math.degrees(np.angle(z)):+.2f} deg"


def network_text(net: cf.Network, det: dict) -> list:
    """Markdown lines: the measured Network (six-port summary, switches, hold, edges)."""
    T = net.period
    L = []
    fe = net.frontend
    L.append(f"Six-port: Y at the sidebands f_if + m f_lo, |m| <= {fe.M}; a = T_slot / (2 (R_th + R_on) C_hold) = "
             f"{cf.a_factor(net):.4f} (R_th at IF).\n")
    L.append("| tap | output CM (V) | V_line(LO+IF) | V_line(3LO+IF) | V_line(7LO+IF) |")
    L.append("|---|---|---|---|---|")
    for ti, t in enumerate(cf.TAPS):
        d = {n: fe.voc[n][2 * ti] - fe.voc[n][2 * ti + 1] for n in (1, 3, 7)}
        L.append(f"| {t} | {det['taps'][t].cm:.4f} | {_c(d[1])} | {_c(d[3])} | {_c(d[7])} |")
    L.append("")
    L.append("V_line: open-circuit differential line voltage per volt of source EMF. Self admittance of each "
             "tap's p line, as R (ohm) // C (fF):\n")
    labels = list(det["taps"]["A"].rc)
    L.append("| tap | " + " | ".join(labels) + " |")
    L.append("|---|" + "---|" * len(labels))
    for t in cf.TAPS:
        L.append(f"| {t} | " + " | ".join(f"{r:.1f} // {c * 1e15:.1f}" for r, c in det["taps"][t].rc.values()) + " |")
    y1 = fe.y_at(1)
    cpl = max(abs(y1[i, j]) / math.sqrt(abs(y1[i, i] * y1[j, j])) for i in range(6) for j in range(6) if i // 2 != j // 2)
    L.append(f"\nLargest coupling between lines of different taps at LO+IF, |Y_ij| / sqrt(|Y_ii Y_jj|): {cpl:.4f}.\n")
    if "r_on" in det:
        r = det["r_on"]
        L.append(f"R_on (ohm), the sixty switches: mean {np.mean(r):.3f}, min {np.min(r):.3f}, max {np.max(r):.3f}.\n")
    if "c_hold_paths" in det:
        L.append("C_hold (pF) per path: " + ", ".join(f"{c * 1e12:.4f}" for c in det["c_hold_paths"])
                 + f"; mean {net.c_hold * 1e12:.4f} pF; pin to ground (mean) {net.c_load * 1e12:.4f} pF.\n")
    err = blocks.edge_errors(net)
    if err is not None:
        L.append(f"Gate edges (g0..g9 at vdd/2, relative to g0's rise), error from the ideal slot edge in ps "
                 f"(slot {T / cf.NPHASE * 1e12:.1f} ps):\n")
        L.append("| phase | " + " | ".join(str(s) for s in range(cf.NPHASE)) + " |")
        L.append("|---|" + "---|" * cf.NPHASE)
        L.append("| rise | " + " | ".join(f"{e * 1e12:+.2f}" for e in err[0]) + " |")
        L.append("| fall | " + " | ".join(f"{e * 1e12:+.2f}" for e in err[1]) + " |")
        L.append("")
    return L


def record_text(net, det, cf_fig, tr_fig, mixer_src, bench, comp=None) -> str:
    """The markdown record of the default cross-check (closed form against the mixer run)."""
    now = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    L = ["# Closed form on block runs against the whole-circuit transient, at typical\n",
         f"Date: {now}. Written by `python3 tools/crosscheck.py` (`make crosscheck`).\n", "## What was run\n"]
    L.append(f"- Block runs (`benches/blk_*.sp` through `kabir/blocks.py`) of `kabir_fold_analog` at tt, "
             f"LO {net.f_lo / 1e6:g} MHz, IF {net.f_if / 1e6:g} MHz; ngspice wall / CPU: "
             + ", ".join(f"{k} {bench.runtimes[k]:.1f} / {bench.cputimes[k]:.1f} s" for k in bench.runtimes) + ".")
    L.append("- Closed form (`kabir/closedform.py`, conversion matrix on the measured six-port): figures as "
             "`kabir.post mixer` defines them, worst path, per volt of source EMF.")
    L.append(f"- Transistors: {mixer_src}.\n")
    L.append("## Network (block runs, tt)\n")
    L += network_text(net, det)
    L.append("## Figures\n")
    L.append("| figure | closed form | transistors | difference |")
    L.append("|---|---|---|---|")
    for k in FIGURES:
        if tr_fig is not None:
            L.append(f"| {k} | {cf_fig[k]:.2f} | {tr_fig[k]:.2f} | {cf_fig[k] - tr_fig[k]:+.2f} |")
        else:
            L.append(f"| {k} | {cf_fig[k]:.2f} | not run | - |")
    L.append("")
    if comp is not None:
        L.append("## Compensation on the measured taps\n")
        L.append("| kA now | kC now | extra A | extra C | kA new | kC new | HRR3 after (dB) | HRR7 after (dB) |")
        L.append("|---|---|---|---|---|---|---|---|")
        a = comp["after"]
        L.append(f"| {comp['ka_now']:.4g} | {comp['kc_now']:.4g} | {comp['extra_ka']:.4f} | {comp['extra_kc']:.4f} | "
                 f"{comp['ka_new']:.4f} | {comp['kc_new']:.4f} | {a['hrr3_db']:.2f} | {a['hrr7_db']:.2f} |")
        L.append("")
    return "\n".join(L)


# ---- planted perturbations ----------------------------------------------------------


def _sha1(path: str) -> str:
    with open(path, "rb") as f:
        return hashlib.sha1(f.read()).hexdigest()


def snapshot(dest: str = os.path.join(CF_DIR, "snap")) -> dict:
    """Copy the project's cells and benches into `dest`; {cell file: sha1}."""
    if os.path.isdir(dest):
        shutil.rmtree(dest)
    os.makedirs(dest)
    for sub in ("cells", "benches"):
        shutil.copytree(os.path.join(ROOT, sub), os.path.join(dest, sub))
    return {os.path.basename(p): _sha1(p) for p in sorted(glob.glob(os.path.join(dest, "cells", "*.spice")))}


def make_case(name: str, snap: str, patch: str | None, base: str = CF_DIR) -> str:
    """build/cf/<name> (under `base`): a copy of the snapshot, with `patch` applied by `patch -p1`."""
    d = os.path.join(base, name)
    if os.path.isdir(d):
        shutil.rmtree(d)
    os.makedirs(d)
    for sub in ("cells", "benches"):
        shutil.copytree(os.path.join(snap, sub), os.path.join(d, sub))
    if patch is not None:
        if not os.path.isfile(patch):
            raise CrosscheckError(f"{patch}: no such patch")
        with open(patch) as f:
            res = subprocess.run(["patch", "-p1", "--forward", "--batch"], cwd=d, stdin=f, stdout=subprocess.PIPE,
                                 stderr=subprocess.STDOUT, text=True)
        if res.returncode != 0:
            raise CrosscheckError(f"patch {os.path.relpath(patch, ROOT)} did not apply to {d}:\n{res.stdout}")
    return d


def patch_summary(patch: str) -> str:
    """The patch's description: its text before the diff, as one line."""
    head = []
    for line in open(patch):
        if line.startswith(("--- ", "diff ")):
            break
        if line.strip():
            head.append(line.strip())
    return " ".join(head)


def _bench(case_dir: str, sub: str, header: str, lo: float, f_if: float) -> blocks.Bench:
    return blocks.Bench([header], blocks.cell_files(os.path.join(case_dir, "cells")), os.path.join(case_dir, sub),
                        lo, f_if, benches=os.path.join(case_dir, "benches"))


def tran_residues(folder: str, f_lo: float, f_if: float) -> dict:
    """{n: X_k(n f_lo + f_if) / X_k(f_lo + f_if)} per path (n = 3, 7) of a finished
    blk_tran run, by the windows and bins of kabir.post mixer."""
    from kabir import post
    from kabir.raw import read_raw

    try:
        vecs = read_raw(os.path.join(folder, "blk_tran.raw"))
        t = post.vector(vecs, "time")
        tone = post.vector(vecs, "tone")
        vk = post.paths(vecs)
        t_ph = post.phase_start(vecs, f_lo)
        X = {}
        for n in (1, 3, 7):
            t0 = max(post.tone_start(t, tone, n), t_ph) + post.SETTLE
            X[n] = np.array([measure.tone_bin(t, v, t0, 1 / f_if, 1) for v in vk])
    except (post.PostError, ValueError, OSError) as e:
        raise CrosscheckError(f"transient in {folder}: {e}") from None
    return {n: X[n] / X[1] for n in (3, 7)}


def cf_residues(net: cf.Network) -> dict:
    c1 = cf.baseband(net, 1)
    return {n: cf.baseband(net, n) / c1 for n in (3, 7)}


def _tran_done(folder: str) -> bool:
    log = os.path.join(folder, "blk_tran.log")
    raw = os.path.join(folder, "blk_tran.raw")
    if not (os.path.isfile(log) and os.path.isfile(raw)):
        return False
    text = open(log, errors="replace").read()
    return not any(blocks._ERROR.search(ln) for ln in text.splitlines())


def run_perturb(args) -> int:
    cases = ["nominal"] + list(PATCHES)
    patches = {c: os.path.join(ROOT, "tests", "cases", f"perturb_{c}.patch") for c in PATCHES}
    snap = os.path.join(CF_DIR, "snap")
    if args.reuse and os.path.isdir(snap):
        sums = {os.path.basename(p): _sha1(p) for p in sorted(glob.glob(os.path.join(snap, "cells", "*.spice")))}
    else:
        sums = snapshot(snap)
    dirs = {}
    for c in cases:
        d = os.path.join(CF_DIR, c)
        dirs[c] = d if (args.reuse and os.path.isdir(os.path.join(d, "cells"))) else make_case(c, snap, patches.get(c))
    header = tt_header(os.path.join(CF_DIR, "header_tt.sp"))
    results = {c: {} for c in cases}
    errors = {}

    tran_dir = "run_tran" if args.emf == EMF else f"run_tran_emf{args.emf * 1e3:g}mV"

    def tran_job(c):
        b = _bench(dirs[c], tran_dir, header, args.lo, args.f_if)
        if args.reuse and _tran_done(b.workdir):
            results[c]["tran"] = blocks.tran_figures(b.workdir, args.lo, args.f_if, args.emf)
            results[c]["tr_res"] = tran_residues(b.workdir, args.lo, args.f_if)
            t = blocks.logged_times(b.workdir, "blk_tran")
            results[c]["tran_time"] = t if t is not None else "reused"
            return
        results[c]["tran"] = blocks.run_tran(b, args.emf)
        results[c]["tran_time"] = (b.runtimes["blk_tran"], b.cputimes["blk_tran"])
        results[c]["tr_res"] = tran_residues(b.workdir, args.lo, args.f_if)

    def block_job(c):
        b = _bench(dirs[c], "blocks", header, args.lo, args.f_if)
        net = None
        if args.reuse:  # the block runs already in the copy's folder, if complete
            try:
                net, det = blocks.measure_network(b, rerun=False)
                for k in ("blk_taps", "blk_switches", "blk_hold", "blk_edges"):
                    t = blocks.logged_times(b.workdir, k)
                    if t is not None:
                        b.runtimes[k], b.cputimes[k] = t
            except blocks.BlockError:
                net = None
        if net is None:
            net, det = blocks.measure_network(b)
        results[c]["net"], results[c]["det"] = net, det
        results[c]["cf"] = closed_form_figures(net)
        results[c]["cf_res"] = cf_residues(net)
        results[c]["block_time"] = dict((k, (b.runtimes[k], b.cputimes[k])) for k in b.runtimes)

    jobs = [(tran_job, c) for c in cases] + [(block_job, c) for c in cases]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:  # at most two ngspice at a time
        futs = {pool.submit(fn, c): (fn.__name__, c) for fn, c in jobs}
        for fut in concurrent.futures.as_completed(futs):
            what, c = futs[fut]
            try:
                fut.result()
                print(f"{c}: {what} done", file=sys.stderr)
            except (blocks.BlockError, CrosscheckError, ValueError) as e:
                errors[(c, what)] = str(e)
                print(f"{c}: {what} failed: {e}", file=sys.stderr)
    nom = results["nominal"]
    for c in cases[1:]:
        r = results[c]
        if all(k in x for x in (r, nom) for k in ("tr_res", "cf_res")):
            r["alone"] = {}
            for n in (3, 7):
                for src in ("cf_res", "tr_res"):
                    d = np.abs(r[src][n] - nom[src][n])
                    r["alone"][(src, n)] = (float(np.min(-20 * np.log10(d))), int(np.argmax(d)))
                print(f"{c}_alone_hrr{n}_closedform_db = {r['alone'][('cf_res', n)][0]:.4f}")
                print(f"{c}_alone_hrr{n}_transient_db = {r['alone'][('tr_res', n)][0]:.4f}")
    miss = False
    for c in cases:
        r = results[c]
        for k in ("hrr3_db", "hrr7_db", "cg_db", "phase_err_deg"):
            a = r.get("cf", {}).get(k)
            b = r.get("tran", {}).get(k)
            print(f"{c}_closedform_{k} = {a:.4f}" if a is not None else f"{c}_closedform_{k} = not run")
            print(f"{c}_transient_{k} = {b:.4f}" if b is not None else f"{c}_transient_{k} = not run")
        ok = "cf" in r and "tran" in r and all(abs(r["cf"][k] - r["tran"][k]) <= TOL_DB for k in ("hrr3_db", "hrr7_db"))
        r["pass"] = ok
        miss |= not ok
    if args.record:
        text = perturb_record(cases, dirs, patches, sums, results, errors, args)
        path = args.record if os.path.isabs(args.record) else os.path.join(ROOT, args.record)
        with open(path, "w") as f:
            f.write(text)
        print(f"record written: {os.path.relpath(path, ROOT)}", file=sys.stderr)
    return 1 if (miss or errors) else 0


def perturb_record(cases, dirs, patches, sums, results, errors, args) -> str:
    now = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, stdout=subprocess.PIPE,
                                stderr=subprocess.DEVNULL, text=True).stdout.strip() or "unknown"
    except OSError:
        commit = "unknown"
    L = ["# Planted-perturbation cross-checks: closed form on block runs against the transient\n",
         f"Date: {now}. Written by `python3 tools/crosscheck.py --perturb` (`make perturb`), tree at {commit}.\n",
         "## What was run\n",
         f"- Cells: the project's `cells/` copied once into `build/cf/snap` (sha1 below), then into "
         f"`build/cf/<case>/`; each perturbation is a patch in `tests/cases/` applied there with `patch -p1`, "
         "never to the project.",
         "- Block runs (`benches/blk_taps.sp`, `blk_switches.sp`, `blk_hold.sp`, `blk_edges.sp` through "
         "`kabir/blocks.py`) of each copy at tt; the closed form (`kabir/closedform.py`: conversion matrix on the "
         f"measured six-port, |m| <= {cf.CM_SIDEBANDS}).",
         "- Transient of the same copy (`benches/blk_tran.sp`): `kabir_fold_analog` at tt, bench controls "
         "(bias_en, ring_load, clk_en through 50 ohm, 200 ps edges) from a checked operating point, LO 300 MHz, "
         f"IF 15 MHz, EMF {args.emf * 1e3:g} mV, LO+IF then 3LO+IF then 7LO+IF, `method=gear reltol=1e-3 klu`, 50 ps step cap; "
         "figures by `kabir.post mixer` (kabir.measure).",
         f"- Pass: HRR3 and HRR7 of the closed form within {TOL_DB:g} dB of the transient's.\n",
         "Cells run (sha1 of `build/cf/snap/cells/*`):\n"]
    for k, v in sums.items():
        L.append(f"- `{k}` {v}")
    L.append("")
    L.append("| case | perturbation |")
    L.append("|---|---|")
    L.append("| nominal | none |")
    for c in cases[1:]:
        L.append(f"| {c} | `tests/cases/perturb_{c}.patch`: {patch_summary(patches[c])} |")
    L.append("\n## Figures (dB; worst path)\n")
    L.append("| case | HRR3 closed form | HRR3 transient | diff | HRR7 closed form | HRR7 transient | diff | "
             "cg closed form | cg transient | verdict |")
    L.append("|---|---|---|---|---|---|---|---|---|---|")
    for c in cases:
        r = results[c]
        a, b = r.get("cf"), r.get("tran")

        def f(d, k):
            return f"{d[k]:.2f}" if d else "not run"

        def df(k):
            return f"{a[k] - b[k]:+.2f}" if (a and b) else "-"

        verdict = "pass" if r.get("pass") else "MISS"
        L.append(f"| {c} | {f(a, 'hrr3_db')} | {f(b, 'hrr3_db')} | {df('hrr3_db')} | {f(a, 'hrr7_db')} | "
                 f"{f(b, 'hrr7_db')} | {df('hrr7_db')} | {f(a, 'cg_db')} | {f(b, 'cg_db')} | {verdict} |")
    L.append("")
    for c in cases:
        r = results[c]
        if "cf" in r and "tran" in r:
            L.append(f"Worst paths, {c}: closed form hrr3 {r['cf']['worst_path_hrr3']}, hrr7 {r['cf']['worst_path_hrr7']}; "
                     f"transient hrr3 {int(r['tran']['worst_path_hrr3'])}, hrr7 {int(r['tran']['worst_path_hrr7'])}.")
    L.append("")
    L.append("## The perturbation alone\n")
    L.append("The residue X(nLO+IF)/X(LO+IF) of each path, perturbed minus nominal (the same windows and time "
             "origin in both runs), as a rejection: HRRn of the perturbation alone = -20 log10 |r_pert - r_nom|, "
             "worst path. It takes out the nominal residue, which the closed form and the transient do not share "
             "(see the nominal row).\n")
    L.append("| case | HRR3 alone, closed form | HRR3 alone, transient | diff | HRR7 alone, closed form | "
             "HRR7 alone, transient | diff |")
    L.append("|---|---|---|---|---|---|---|")
    for c in cases[1:]:
        a = results[c].get("alone")
        if not a:
            L.append(f"| {c} | not run | | | | | |")
            continue
        row = f"| {c} |"
        for n in (3, 7):
            x, kx = a[("cf_res", n)]
            y, ky = a[("tr_res", n)]
            row += f" {x:.2f} (path {kx}) | {y:.2f} (path {ky}) | {x - y:+.2f} |"
        L.append(row)
    L.append("")
    if errors:
        L.append("## Runs that failed\n")
        for (c, what), e in errors.items():
            L.append(f"- {c}, {what}: {e}")
        L.append("")
    L.append("## Run times (ngspice wall / CPU, s)\n")
    for c in cases:
        r = results[c]
        bt = r.get("block_time", {})
        tt_ = r.get("tran_time")
        parts = [f"{k} {w:.0f} / {u:.0f}" for k, (w, u) in bt.items()]
        if isinstance(tt_, tuple):
            parts.append(f"blk_tran {tt_[0]:.0f} / {tt_[1]:.0f}")
        elif tt_:
            parts.append("blk_tran reused from an earlier run in the same copy")
        L.append(f"- {c}: " + (", ".join(parts) if parts else "not run"))
    L.append("")
    for c in cases:
        r = results[c]
        if "net" in r:
            L.append(f"## Network of `{c}`\n")
            L += network_text(r["net"], r["det"])
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="tools/crosscheck.py", description=__doc__.split("\n\n")[0])
    ap.add_argument("--record", help="write the markdown record here")
    ap.add_argument("--perturb", action="store_true", help="the planted-perturbation cross-checks (build/cf/)")
    ap.add_argument("--reuse", action="store_true", help="--perturb: keep existing copies and finished transients")
    ap.add_argument("--emf", type=float, default=EMF, help="--perturb: the transient's EMF, V peak (0.02: -30 dBm)")
    ap.add_argument("--workdir", default=os.path.join(ROOT, "build", "crosscheck"), help="block-run folder")
    ap.add_argument("--mixer-log", help="log of a mixer run at tt holding the post's figures")
    ap.add_argument("--no-mixer", action="store_true", help="do not run the mixer if no log is found")
    ap.add_argument("--compensation", action="store_true", help="print the kA, kC that null HRR3/HRR7")
    ap.add_argument("--ka", type=float, help="current kA (default: cells/taps.spice)")
    ap.add_argument("--kc", type=float, help="current kC (default: cells/taps.spice)")
    ap.add_argument("--parts", default="taps,switches,hold,edges", help="block runs (taps always)")
    ap.add_argument("--lo", type=float, default=300e6)
    ap.add_argument("--if", dest="f_if", type=float, default=15e6)
    args = ap.parse_args(argv)
    try:
        if args.perturb:
            return run_perturb(args)
        header = tt_header(os.path.join(args.workdir, "header_tt.sp"))
        bench = blocks.Bench([header], netlist_files(), args.workdir, args.lo, args.f_if)
        net, det = blocks.measure_network(bench, tuple(args.parts.split(",")))
        for name, value in blocks.figures(net, det):
            print(f"{name} = {value:.6g}")
        cf_fig = closed_form_figures(net)
        for k in FIGURES:
            print(f"closedform_{k} = {cf_fig[k]:.4f}")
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
                print(f"difference_{k} = {cf_fig[k] - tr_fig[k]:.4f}")
        comp = None
        if args.compensation:
            now = taps_k(os.path.join(ROOT, "cells", "taps.spice"))
            ka = args.ka if args.ka is not None else (now[0] if now else None)
            kc = args.kc if args.kc is not None else (now[1] if now else None)
            if ka is None or kc is None:
                raise CrosscheckError("no .param ka= kc= in cells/taps.spice: give --ka and --kc")
            comp = compensate(net, ka, kc)
            for k in ("extra_ka", "extra_kc", "ka_now", "kc_now", "ka_new", "kc_new"):
                print(f"{k} = {comp[k]:.5f}")
            print(f"comp_hrr3_db = {comp['after']['hrr3_db']:.4f}")
            print(f"comp_hrr7_db = {comp['after']['hrr7_db']:.4f}")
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
