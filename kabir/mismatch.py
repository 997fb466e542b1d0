"""The mismatch bench [R4]: one sample of the analog level, from block runs to the
closed form, as a signoff command bench (one run per corner and sample).

    python3 -m kabir.mismatch [--lo 300e6] [--if 15e6]

signoff sets SIGNOFF_HEADER (models, corner, `.option seed`: the sample),
SIGNOFF_NETLIST (the five analog leaves, npath_core as its extraction) and
SIGNOFF_DIR (the run folder). The block decks (benches/blk_taps.sp, blk_switches.sp,
blk_hold.sp, blk_edges.sp; see kabir.blocks) each instantiate kabir_fold_analog
once, with the leaves in the same order, so that the kit's per-instance mismatch
draws make seed i one chip in all four. The closed form (kabir.closedform, the
six-port front end solved by the conversion matrix) then gives each path's
baseband phasor per volt of source EMF at LO+IF, 3LO+IF and 7LO+IF, and this bench
prints, worst path:

    hrr3_db        20 log10 |c_k(LO+IF)| / |c_k(3LO+IF)|
    hrr7_db        the same at 7LO+IF
    cg_db          20 log10 |c_k(LO+IF)| (EMF to differential baseband)
    phase_err_deg  worst |arg(c_k / c_0) - 72k deg|
    model_hrr3_db  the real-number model's HRR3 on the same block runs (kabir.model:
                   its parameter file from them, its mixer bench with LO+IF and 3LO+IF)
    model_cg_db    the model's conversion gain

The closed form is linear: it is the mixer's small-signal response (design notes,
"The closed form is linear"). Exits 1, printing no figure, when a variable is
missing or a block run fails.

The per-sample transient [R4, R10] (~13 CPU-min a sample: run by `make
mismatch-tran`, not by the CI bench):

    python3 -m kabir.mismatch --tran --seeds 11[,3] [--corner tt] --cells CELLS.spice
                              [--workdir build/mismatch-tran] [--jobs 2] [--emf 0.02]
                              [--record FILE] [--reuse]

For each seed it writes the sample's header as signoff writes it (the kit's
`_mismatch` library sections, `.option seed=S`: sample S), takes the cells netlist
of a signoff mismatch run (its cells.spice, the same for every sample: the leaves,
npath_core as its merged extraction), and in one folder per seed runs, on that one
header and netlist, the block runs and the closed form (hrr3_db, hrr7_db, as the
bench prints them) and blk_tran with two tones back to back (LO+IF from the start,
3LO+IF from 180 ns; 350 ns), measured as kabir.post measures the mixer:

    tran_hrr3_db         20 log10 |X_k(LO+IF)| / |X_k(3LO+IF)|, worst path
    tran_cg_db           20 log10 |X_k(LO+IF)| / EMF, worst path
    tran_phase_err_deg   worst |arg(X_k / X_0) - 72k deg|
    tran_minus_cf_hrr3_db  tran_hrr3_db - hrr3_db

Seed S is one chip in every deck of its folder: each deck instantiates
kabir_fold_analog once, so the kit's per-instance draws fall in the same order
(tests/test_seed.py shows one device's drawn threshold shift equal in a block deck
and the transient deck). Exits 1 if any seed fails.
"""

from __future__ import annotations

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import measure as m
from . import post
from .blocks import (ANALOG, ROOT, LIMITS, PHASES, Bench, BlockError, _read, check_op, logged_times,
                     measure_network, read_corners, run_deck, signoff_bench)
from .closedform import baseband

TRAN_TONES = (1, 3)  # harmonic index of the transient's tones: LO+IF, then 3LO+IF
# blk_tran with two tones back to back: 3LO+IF from t3, the 7LO+IF step (t7) past the
# end. The phases run from ~9 ns, so the LO+IF window is ~109-176 ns and the 3LO+IF
# window 280-347 ns (100 ns settling and one IF period each, as kabir.post).
TRAN_PARAMS = {"t3": 180e-9, "t7": 1.0, "tstop": 350e-9}
TRAN_EMF = 0.02  # V peak, as the mixer bench


def sample_figures(c1, c3, c7) -> list[tuple[str, float]]:
    """Figures of one sample from the five paths' phasors at the three tones."""
    h3, k3 = m.hrr_db(c1, c3)
    h7, k7 = m.hrr_db(c1, c7)
    cg, kc = m.cg_db(c1, 1.0)
    pe, kp = m.phase_err_deg(c1)
    return [("hrr3_db", h3), ("hrr7_db", h7), ("cg_db", cg), ("phase_err_deg", pe),
            ("worst_path_hrr3", k3), ("worst_path_hrr7", k7), ("worst_path_cg", kc), ("worst_path_phase", kp)]


def model_figures(bench: Bench, net, det) -> list[tuple[str, float]]:
    """The real-number model on this sample's block runs (kabir.model: parameter file in
    the run folder, the model's mixer bench with the tones LO+IF and 3LO+IF; the enable
    path is not measured here, so the front end starts at once, which no figure of this
    bench sees): model_hrr3_db, its worst path, and model_cg_db."""
    from . import model

    figs, _ = model.model_sample(bench, net, det, (0.0, 0.0), tones=(1, 3),
                                 source=f"mismatch sample in {bench.workdir}")
    return [("model_hrr3_db", figs["hrr3_db"]), ("model_cg_db", figs["cg_db"]),
            ("model_worst_path_hrr3", figs["worst_path_hrr3"])]


def sample_header(corner: str, seed: int, path: str, limits: str = LIMITS) -> str:
    """Write the header of mismatch sample `seed` at a locked corner, in the form signoff
    writes its header.spice (the kit's `_mismatch` library sections, `.option seed`)."""
    text = sample_header_text(corner, seed, limits)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w") as f:
        f.write(text)
    return path


def sample_header_text(corner: str, seed: int, limits: str = LIMITS) -> str:
    """The text of sample_header."""
    corners = read_corners(limits)
    if corner not in corners:
        raise BlockError(f"corner {corner!r} is not one of {', '.join(corners)}")
    if int(seed) != seed or seed < 1:
        raise BlockError(f"a sample's seed is a positive integer, got {seed!r}")
    c = corners[corner]
    proc = c["process"]
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "models")
    lines = [
        f"* {corner} sample {int(seed)}",
        f".lib {kit}/cornerMOSlv.lib mos_{proc}_mismatch",
        f".lib {kit}/cornerMOShv.lib mos_{proc}_mismatch",
        f".lib {kit}/cornerRES.lib res_{c.get('res', 'typ')}_mismatch",
        f".lib {kit}/cornerCAP.lib cap_{c.get('cap', 'typ')}_mismatch",
        f".lib {kit}/cornerHBT.lib hbt_{c.get('hbt', 'typ')}_mismatch",
        f".lib {kit}/cornerDIO.lib dio_{proc if proc in ('tt', 'ss', 'ff') else 'tt'}",
        f".include {kit}/sg13g2_bondpad.lib",
        f".option seed={int(seed)}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def tran_figures(vecs: dict, f_lo: float, f_if: float, emf: float = TRAN_EMF) -> list[tuple[str, float]]:
    """Figures of the two-tone transient (blk_tran run with TRAN_PARAMS): the windows of
    kabir.post.tone_windows (as the mixer bench's) for the tones of TRAN_TONES.
    Raises post.PostError if a vector is missing, the phases do not run at f_lo, or a
    window leaves the data or holds another tone."""
    if not (f_lo > 0 and 0 < f_if < f_lo / 2):
        raise post.PostError(f"need f_lo > 0 and 0 < f_if < f_lo/2, got {f_lo:g}, {f_if:g}")
    X, _ = post.tone_windows(vecs, f_lo, f_if, TRAN_TONES)
    h3, k3 = m.hrr_db(X[1], X[3])
    cg, kc = m.cg_db(X[1], emf)
    pe, kp = m.phase_err_deg(X[1])
    return [("tran_hrr3_db", h3), ("tran_cg_db", cg), ("tran_phase_err_deg", pe),
            ("tran_worst_path_hrr3", k3), ("tran_worst_path_cg", kc), ("tran_worst_path_phase", kp)]


def run_tran2(bench: Bench, emf: float = TRAN_EMF) -> list[tuple[str, float]]:
    """Run blk_tran with the two tones (TRAN_PARAMS) in bench.workdir; its operating
    point checked (every phase low), then tran_figures."""
    p = {"flo": float(bench.f_lo), "fif": float(bench.f_if), "emf": float(emf)}
    p.update(TRAN_PARAMS)
    run_deck(bench, "blk_tran", p)
    check_op(_read(bench, "blk_tran_op.raw"), PHASES, "transient op")
    try:
        return tran_figures(_read(bench, "blk_tran.raw"), bench.f_lo, bench.f_if, emf)
    except post.PostError as e:
        raise BlockError(f"transient in {bench.workdir}: {e}") from None


_QUANTITY = re.compile(r"^@[\w.#]+\[\w+\]$")


def device_quantity(bench: Bench, deck: str, quantity: str, params: dict | None = None) -> float:
    """One device quantity (`@device[param]`, e.g. a drawn delvto) of deck
    benches/`deck`.sp in bench's header and netlist, from the deck's operating point
    alone (oponly=1: the deck writes its op file and stops). Seconds, not minutes."""
    q = quantity.strip().lower()
    if not _QUANTITY.match(q):
        raise BlockError(f"{quantity!r} is not a device quantity of the form @device[param]")
    p = dict(params or {})
    p["oponly"] = 1
    out = run_deck(bench, deck, p, control=[f"print {q}"])
    if os.path.exists(os.path.join(bench.workdir, f"{deck}.raw")):
        raise BlockError(f"{deck}: wrote {deck}.raw with oponly=1 (the deck ran past its operating point)")
    log = os.path.join(bench.workdir, f"{deck}.log")
    found = re.findall(r"^\s*" + re.escape(q) + r"\s*=\s*(\S+)\s*$", out, re.M | re.I)
    if len(found) != 1:
        raise BlockError(f"{deck} op: {q} printed {len(found)} times, not once (see {log})")
    try:
        return float(found[0])
    except ValueError:
        raise BlockError(f"{deck} op: {q} = {found[0]!r} is not a number (see {log})") from None


def bench_main(args) -> int:
    """The CI bench: one sample from signoff's variables."""
    try:
        bench = signoff_bench(args.lo, args.f_if)
        net, det = measure_network(bench)
        figures = sample_figures(*(baseband(net, n) for n in (1, 3, 7)))
        figures += model_figures(bench, net, det)
    except (BlockError, ValueError, OSError) as e:
        print(f"kabir.mismatch: error: {e}", file=sys.stderr)
        return 1
    for name, value in figures:
        if not np.isfinite(value):
            print(f"kabir.mismatch: error: {name} is not finite ({value})", file=sys.stderr)
            return 1
    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


def parse_seeds(text: str) -> list[int]:
    """'11' or '11,3' -> [11, 3]; BlockError on anything else."""
    try:
        seeds = [int(x) for x in text.split(",")]
    except ValueError:
        raise BlockError(f"seeds {text!r}: give positive integers separated by commas") from None
    if not seeds or any(x < 1 for x in seeds) or len(set(seeds)) != len(seeds):
        raise BlockError(f"seeds {text!r}: give distinct positive integers separated by commas")
    return seeds


def tran_sample(corner: str, seed: int, cells: str, workdir: str, f_lo: float, f_if: float,
                reuse: bool = False, emf: float = TRAN_EMF) -> dict:
    """Block runs, closed form and the two-tone transient of one sample, in one folder
    on one header and netlist. Returns {name: value} and the CPU seconds per deck.
    reuse=True reads the finished runs in the folder instead (its header must be this
    sample's)."""
    path = os.path.join(workdir, "header.spice")
    if reuse:
        if not os.path.isfile(path) or open(path).read() != sample_header_text(corner, seed):
            raise BlockError(f"{workdir}: no finished runs of {corner} sample {seed} to reuse")
        header = path
    else:
        header = sample_header(corner, seed, path)
    bench = Bench([header], [cells, ANALOG], workdir, f_lo, f_if)
    net, det = measure_network(bench, rerun=not reuse)
    out = dict(sample_figures(*(baseband(net, n) for n in (1, 3, 7))))
    out.update(dict(model_figures(bench, net, det)))
    if reuse:
        check_op(_read(bench, "blk_tran_op.raw"), PHASES, "transient op")
        try:
            out.update(dict(tran_figures(_read(bench, "blk_tran.raw"), f_lo, f_if, emf)))
        except post.PostError as e:
            raise BlockError(f"transient in {workdir}: {e}") from None
        for deck in ("blk_taps", "blk_switches", "blk_hold", "blk_edges", "blk_tran"):
            times = logged_times(workdir, deck)
            if times is None:
                raise BlockError(f"{workdir}: no run time logged for {deck}")
            bench.cputimes[deck] = times[1]
    else:
        out.update(dict(run_tran2(bench, emf)))
    out["tran_minus_cf_hrr3_db"] = out["tran_hrr3_db"] - out["hrr3_db"]
    out["tran_minus_model_hrr3_db"] = out["tran_hrr3_db"] - out["model_hrr3_db"]
    for name, value in out.items():
        if not np.isfinite(value):
            raise BlockError(f"seed {seed}: {name} is not finite ({value})")
    out["cpu_s"] = dict(bench.cputimes)
    return out


def record_text(corner: str, cells: str, workdir: str, results: dict, errors: dict, emf: float = TRAN_EMF) -> str:
    """The markdown record of a `--tran` run (docs/runs/mismatch-tran.md)."""
    import datetime

    rel = lambda p: os.path.relpath(os.path.abspath(p), ROOT)  # noqa: E731
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [
        f"# Per-sample transient of the mismatch bench, {corner}",
        "",
        f"Date: {when}. Written by `python3 -m kabir.mismatch --tran` (`make mismatch-tran`).",
        "",
        "## What was run",
        "",
        f"- Netlist: `{rel(cells)}` (the cells of a signoff mismatch run: the leaves in instance order, "
        "npath_core as its merged extraction) and `cells/kabir_fold_analog.spice`.",
        f"- Header: per seed, as signoff writes a sample's header (the kit's `_mismatch` sections, "
        f"`.option seed=S`), corner {corner}; `{rel(workdir)}/{corner}_seed<S>/header.spice`.",
        "- In that one folder per seed, on that one header and netlist: the block runs (blk_taps, "
        "blk_switches, blk_hold, blk_edges), the closed form and the real-number model on them, which "
        "give hrr3_db, hrr7_db and model_hrr3_db as the `mismatch` bench prints them; then blk_tran with two tones back to back (LO+IF from the "
        "start, 3LO+IF from 180 ns, 350 ns, from its checked operating point), LO 300 MHz, IF 15 MHz, "
        f"EMF {emf * 1e3:g} mV peak, which gives tran_hrr3_db (one IF period 100 ns after the "
        "phases start or the tone steps, bin 1, worst path).",
        "",
        "## Results",
        "",
        "| seed | hrr3_db (closed form) | hrr7_db (closed form) | model_hrr3_db | tran_hrr3_db | tran - closed form (dB) "
        "| tran - model (dB) | worst path (cf, model, tran) | tran_cg_db | CPU-min (blocks, tran) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for seed, r in results.items():
        cpu = r["cpu_s"]
        blk = sum(v for k, v in cpu.items() if k != "blk_tran") / 60
        lines.append(
            f"| {seed} | {r['hrr3_db']:.2f} | {r['hrr7_db']:.2f} | {r['model_hrr3_db']:.2f} | {r['tran_hrr3_db']:.2f} | "
            f"{r['tran_minus_cf_hrr3_db']:+.2f} | {r['tran_minus_model_hrr3_db']:+.2f} | "
            f"{r['worst_path_hrr3']}, {r['model_worst_path_hrr3']}, {r['tran_worst_path_hrr3']} | "
            f"{r['tran_cg_db']:.2f} | {blk:.1f}, {cpu.get('blk_tran', float('nan')) / 60:.1f} |"
        )
    for seed, e in errors.items():
        lines.append(f"| {seed} | failed: {e} | | | | | | | | |")
    return "\n".join(lines) + "\n"


def tran_main(args) -> int:
    """The per-sample transient: block runs, closed form and two-tone transient per seed."""
    try:
        seeds = parse_seeds(args.seeds or "")
        if not args.cells:
            raise BlockError("give --cells: the cells.spice of a signoff mismatch run")
        if not os.path.isfile(args.cells):
            raise BlockError(f"{args.cells}: no such file (run `signoff sim ... mismatch` first)")
        if args.corner not in read_corners():
            raise BlockError(f"corner {args.corner!r} is not a locked corner")
        if args.jobs < 1:
            raise BlockError(f"--jobs must be at least 1, got {args.jobs}")
    except BlockError as e:
        print(f"kabir.mismatch: error: {e}", file=sys.stderr)
        return 1
    results, errors = {}, {}

    def one(seed):
        wd = os.path.join(args.workdir, f"{args.corner}_seed{seed}")
        try:
            return seed, tran_sample(args.corner, seed, args.cells, wd, args.lo, args.f_if, args.reuse,
                                     args.emf), None
        except (BlockError, ValueError, OSError) as e:
            return seed, None, str(e)

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for seed, r, err in pool.map(one, seeds):
            if err is not None:
                errors[seed] = err
                print(f"kabir.mismatch: error: seed {seed}: {err}", file=sys.stderr)
                continue
            results[seed] = r
            for name in ("hrr3_db", "hrr7_db", "model_hrr3_db", "tran_hrr3_db", "tran_minus_cf_hrr3_db",
                         "tran_minus_model_hrr3_db", "tran_cg_db",
                         "tran_phase_err_deg", "worst_path_hrr3", "tran_worst_path_hrr3"):
                v = r[name]
                print(f"seed{seed}_{name} = {v}" if isinstance(v, int) else f"seed{seed}_{name} = {v:.4f}")
            print(f"seed{seed}_cpu_min = {sum(r['cpu_s'].values()) / 60:.2f}")
            sys.stdout.flush()
    if args.record:
        path = args.record if os.path.isabs(args.record) else os.path.join(ROOT, args.record)
        with open(path, "w") as f:
            f.write(record_text(args.corner, args.cells, args.workdir, results, errors, args.emf))
        cols = ("hrr3_db", "hrr7_db", "model_hrr3_db", "tran_hrr3_db", "tran_minus_model_hrr3_db")
        with open(os.path.splitext(path)[0] + ".csv", "w") as f:
            f.write("# generated by kabir.mismatch --tran (make mismatch-tran) with the record beside it\n")
            f.write("seed," + ",".join(cols) + "\n")
            for seed, r in results.items():
                f.write(f"{seed}," + ",".join(f"{r[c]:.6g}" for c in cols) + "\n")
    return 1 if errors else 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m kabir.mismatch", description=__doc__.split("\n\n")[0])
    ap.add_argument("--lo", type=float, default=300e6, help="LO frequency, Hz")
    ap.add_argument("--if", dest="f_if", type=float, default=15e6, help="IF, Hz")
    ap.add_argument("--tran", action="store_true", help="the per-sample transient (not the CI bench)")
    ap.add_argument("--seeds", help="--tran: comma list of samples (seeds)")
    ap.add_argument("--corner", default="tt", help="--tran: locked corner")
    ap.add_argument("--cells", help="--tran: cells.spice of a signoff mismatch run")
    ap.add_argument("--workdir", default=os.path.join(ROOT, "build", "mismatch-tran"), help="--tran: run folder")
    ap.add_argument("--jobs", type=int, default=1, help="--tran: samples run at a time (one ngspice each)")
    ap.add_argument("--record", help="--tran: write the markdown record here")
    ap.add_argument("--emf", type=float, default=TRAN_EMF, help="--tran: RF EMF, V peak (the interface's -30 dBm: 0.02)")
    ap.add_argument("--reuse", action="store_true", help="--tran: read the finished runs in the folders, run nothing")
    args = ap.parse_args(argv)
    if args.tran:
        return tran_main(args)
    return bench_main(args)


if __name__ == "__main__":
    sys.exit(main())
