"""Block runs of the analog level that parameterise the closed form [R4, R10, R21].

Plain ngspice decks under benches/, each instantiating `kabir_fold_analog` once, in
the bench the whole-circuit decks use (trims tied for code 1000, 0.5 pF on every
baseband pin, RF from a 50 ohm source through 100 pF, controls through 50 ohm), so
that with mismatch seed i is the same chip in every deck. A block is reached through
the analog level's ports, or where that is impossible through an internal net by its
hierarchical name (`xana.ap`, `xana.xcore.g0`).

blk_taps.sp      the front end as a six-port seen from ap, an, bp, bn, cp, cn, clock
                 gate closed: open-circuit line voltages per volt of EMF at the tones
                 n f_lo + f_if (n = 1..7) and the 6 x 6 impedance at every sideband
                 f_if + m f_lo, |m| <= msb (one line driven at a time; Y = Z^-1,
                 Y(-f) = conj Y(f)): a kabir.closedform.FrontEnd.
blk_switches.sp  R_on of the sixty switches (one phase's gate net driven at a time,
                 1 A at 1 kHz into the six hold pins it connects).
blk_hold.sp      hold capacitors and pin capacitances to ground at f_if.
blk_edges.sp     g0..g9 crossings of vdd/2 with the phases running, from a checked
                 operating point (bias on, ring loaded, clock gate closed, clk5 low);
                 one LO period measured after one to settle (16.7 ns at 300 MHz).
blk_tran.sp      the transient of the analog level with the three tones in turn (the
                 transistor side of the cross-checks), measured by kabir.post mixer;
                 with two (LO+IF, 3LO+IF) the mismatch bench's per-sample transient
                 (kabir.mismatch --tran).

Python runs a deck by writing a short wrapper into the work folder: the corner header
(models, temperature, `.param vdd`), the cell netlists, the deck itself, then `.param`
lines that override the deck's defaults (LO, IF, highest sideband, hold-pin level).
Model and corner lines come from header files (the mismatch bench passes
$SIGNOFF_HEADER; `corner_header` writes them from the locked corner list), the cells
from netlist files ($SIGNOFF_NETLIST); ngspice finds its start-up file through
SPICE_USERINIT_DIR (signoff's, or one written here).

    python3 -m kabir.blocks --header H.sp --netlist CELLS.spice [...] [--workdir D]
    python3 -m kabir.blocks --corner ss_cold [--cells DIR] [--workdir D]

prints the measured parameters as `name = value` lines, and the run time (wall and
CPU) of each deck.
"""

from __future__ import annotations

import argparse
import glob
import math
import os
import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass, field

import numpy as np

from .closedform import CM_SIDEBANDS, LINES, NPATH, NPHASE, SWITCH_MAP, TAPS, FrontEnd, Network
from .measure import crossings, edge_offset
from .raw import RawError, read_raw

__all__ = [
    "BlockError",
    "Bench",
    "CORNERS",
    "read_corners",
    "corner_header",
    "cell_files",
    "run_deck",
    "parse_taps",
    "parse_switches",
    "parse_hold",
    "parse_edges",
    "check_op",
    "switch_pins",
    "run_taps",
    "run_switches",
    "run_hold",
    "run_edges",
    "run_tran",
    "measure_network",
    "figures",
    "main",
]

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
LIMITS = os.path.join(ROOT, "signoff", "kabir_fold.limits.toml")
CELLS = ("bias", "lna", "taps", "phasegen", "npath_core")  # the leaves, in instance order
ANALOG = os.path.join(ROOT, "cells", "kabir_fold_analog.spice")  # the level above the leaves
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
TONES = tuple(range(1, 8))  # n of the tones n f_lo + f_if in the taps run
R_ON_FREQ = 1e3  # Hz: hold capacitors open, switch resistances real
LOW_FRAC = 0.1  # a gate or phase net below this fraction of vdd counts as low
EDGE_PERIODS = 1  # LO periods measured for the edge times, after one to settle (blk_edges)


class BlockError(RuntimeError):
    """A block run that did not run, or whose output cannot be measured."""


# ---- corners and cells ------------------------------------------------------------


def read_corners(path: str = LIMITS) -> dict:
    """{name: {process, vdd, temp, res, cap, hbt}} from the locked limits file."""
    import tomllib

    if not os.path.isfile(path):
        raise BlockError(f"{path}: no such limits file")
    with open(path, "rb") as f:
        data = tomllib.load(f)
    out = {}
    for c in data.get("corner", []):
        if "name" not in c or "process" not in c or "vdd" not in c or "temp" not in c:
            raise BlockError(f"{path}: corner entry {c!r} lacks name, process, vdd or temp")
        out[c["name"]] = c
    if not out:
        raise BlockError(f"{path}: no [[corner]] entries")
    return out


def corner_header(corner: str, path: str, seed: int = 1, limits: str = LIMITS) -> str:
    """Write the model lines of a locked corner (as signoff writes them) to `path`."""
    corners = read_corners(limits)
    if corner not in corners:
        raise BlockError(f"corner {corner!r} is not one of {', '.join(corners)}")
    c = corners[corner]
    proc = c["process"]
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "models")
    lines = [f"* corner {corner}: process {proc}, vdd {c['vdd']} V, {c['temp']} C (the model lines signoff uses)"]
    lines += [
        f".lib {kit}/cornerMOSlv.lib mos_{proc}",
        f".lib {kit}/cornerMOShv.lib mos_{proc}",
        f".lib {kit}/cornerRES.lib res_{c.get('res', 'typ')}",
        f".lib {kit}/cornerCAP.lib cap_{c.get('cap', 'typ')}",
        f".lib {kit}/cornerHBT.lib hbt_{c.get('hbt', 'typ')}",
        f".lib {kit}/cornerDIO.lib dio_{proc if proc in ('tt', 'ss', 'ff') else 'tt'}",
        f".include {kit}/sg13g2_bondpad.lib",
        f".option seed={int(seed)}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return path


def cell_files(cells_dir: str) -> list:
    """The leaves in instance order, then the analog level, from a cells folder."""
    files = [os.path.join(cells_dir, f"{c}.spice") for c in CELLS]
    files.append(os.path.join(cells_dir, "kabir_fold_analog.spice"))
    missing = [f for f in files if not os.path.isfile(f)]
    if missing:
        raise BlockError("missing cell netlists: " + ", ".join(missing))
    return files


# ---- the bench around the analog level ----------------------------------------


@dataclass
class Bench:
    """Where and how the block decks run.

    header: files with the model, corner, temperature and `.param vdd` lines.
    netlist: files defining kabir_fold_analog and its leaves.
    benches: the folder holding the blk_*.sp decks.
    msb: the highest sideband of the six-port (|m| <= msb).
    """

    header: list
    netlist: list
    workdir: str
    f_lo: float = 300e6
    f_if: float = 15e6
    ngspice: str = "ngspice"
    benches: str = BENCHES
    msb: int = CM_SIDEBANDS
    runtimes: dict = field(default_factory=dict)
    cputimes: dict = field(default_factory=dict)

    def __post_init__(self):
        if not self.header:
            raise BlockError("no header file given (model and corner lines)")
        if not self.netlist:
            raise BlockError("no netlist file given (the analog level and its cells)")
        for path in list(self.header) + list(self.netlist):
            if not os.path.isfile(path):
                raise BlockError(f"{path}: no such file")
        if not (self.f_lo > 0 and 0 < self.f_if < self.f_lo / 2):
            raise BlockError(f"need f_lo > 0 and 0 < f_if < f_lo/2, got {self.f_lo:g}, {self.f_if:g}")
        if int(self.msb) != self.msb or self.msb < max(TONES):
            raise BlockError(f"the highest sideband must be an integer >= {max(TONES)}, got {self.msb!r}")


TAP_NODES = {tap: (f"xana.{tap.lower()}p", f"xana.{tap.lower()}n") for tap in TAPS}
LINE_NODES = [f"xana.{x}" for x in LINES]
GATES = [f"xana.xcore.g{s}" for s in range(NPHASE)]
PHASES = [f"xana.ph{s}" for s in range(NPHASE)]
PINS = [f"bb{k}{side}" for k in range(NPATH) for side in "pn"]

def signoff_bench(f_lo: float, f_if: float, msb: int = CM_SIDEBANDS) -> Bench:
    """The Bench of a signoff command bench (mismatch, model, noise): signoff's header
    ($SIGNOFF_HEADER: models, corner, seed), its cells ($SIGNOFF_NETLIST) and the analog
    level above them, in the run folder ($SIGNOFF_DIR). BlockError if one is unset or
    missing."""
    paths = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(name)
        if not value:
            raise BlockError(f"{name} is not set: run this bench through signoff")
        paths[name] = value
    for f in (paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"], ANALOG):
        if not os.path.isfile(f):
            raise BlockError(f"{f}: no such file")
    return Bench([paths["SIGNOFF_HEADER"]], [paths["SIGNOFF_NETLIST"], ANALOG], paths["SIGNOFF_DIR"], f_lo, f_if,
                 msb=msb)


# ---- running a deck ------------------------------------------------------------

_ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|Unable to find definition|unknown subckt|Unable to open|"
    r"^Undefined parameter|^(?!\s*Warning:).*singular matrix|Too (few|many) parameters for subcircuit|"
    r"could not be found|can't find",
    re.I | re.M,
)

SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]


def _environment(workdir: str) -> dict:
    """ngspice's start-up file: signoff's if SPICE_USERINIT_DIR is set, else one here
    that loads the kit's compiled device models."""
    env = dict(os.environ)
    if env.get("SPICE_USERINIT_DIR"):
        return env
    root = env.get("PDK_ROOT", "/opt/pdk")
    osdi = sorted(glob.glob(os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi", "*.osdi")))
    folder = os.path.join(os.path.abspath(workdir), "spiceinit")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("\n".join(SPICEINIT + [f"osdi {p}" for p in osdi]) + "\n")
    env["SPICE_USERINIT_DIR"] = folder
    return env


def wrapper_text(bench: Bench, name: str, params: dict, control=()) -> str:
    """The run deck: header, cells, the bench deck benches/`name`.sp, parameter overrides,
    and `control` lines in a .control block of their own after the deck's."""
    deck = os.path.join(bench.benches, f"{name}.sp")
    if not os.path.isfile(deck):
        raise BlockError(f"{deck}: no such bench deck")
    inc = [f'.include "{os.path.abspath(p)}"' for p in list(bench.header) + list(bench.netlist)]
    inc.append(f'.include "{os.path.abspath(deck)}"')
    over = [f".param {k}={v:.12g}" if isinstance(v, float) else f".param {k}={v}" for k, v in params.items()]
    extra = [".control", *control, ".endc"] if control else []
    return "\n".join([f"* {name}: run by kabir.blocks (corner header, cells, bench deck, parameters)"] + inc + over
                     + extra + [".end"]) + "\n"


def run_deck(bench: Bench, name: str, params: dict | None = None, control=()) -> str:
    """Run benches/`name`.sp through its wrapper (with `control` lines, see wrapper_text)
    in the work folder; return the log text.
    Raises BlockError on a non-zero exit or an error line in the log. Wall and CPU time
    go to bench.runtimes and bench.cputimes."""
    os.makedirs(bench.workdir, exist_ok=True)
    run = os.path.join(bench.workdir, f"{name}.sp")
    log = os.path.join(bench.workdir, f"{name}.log")
    with open(run, "w") as f:
        f.write(wrapper_text(bench, name, params or {}, control))
    for old in glob.glob(os.path.join(bench.workdir, f"{name}*.raw")):
        os.remove(old)
    t0 = time.monotonic()
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    res = subprocess.run(
        [bench.ngspice, "-b", f"{name}.sp"],
        cwd=bench.workdir,
        env=_environment(bench.workdir),
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
    )
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    bench.runtimes[name] = time.monotonic() - t0
    bench.cputimes[name] = (r1.ru_utime - r0.ru_utime) + (r1.ru_stime - r0.ru_stime)
    with open(log, "w") as f:
        f.write(res.stdout)
        f.write(f"\n* kabir.blocks: wall {bench.runtimes[name]:.1f} s, cpu {bench.cputimes[name]:.1f} s\n")
    bad = [ln.strip() for ln in res.stdout.splitlines() if _ERROR.search(ln)]
    if res.returncode != 0 or bad:
        what = "; ".join(bad[:3]) if bad else f"exit code {res.returncode}"
        raise BlockError(f"block run {name} failed: {what} (see {log})")
    return res.stdout


def logged_times(folder: str, name: str):
    """(wall, CPU) seconds that run_deck appended to `name`.log, or None."""
    log = os.path.join(folder, f"{name}.log")
    if not os.path.isfile(log):
        return None
    m = re.findall(r"^\* kabir\.blocks: wall ([0-9.]+) s, cpu ([0-9.]+) s$", open(log, errors="replace").read(), re.M)
    return (float(m[-1][0]), float(m[-1][1])) if m else None


def check_op(op: dict, nets, what: str) -> float:
    """Every net in `nets` low (below LOW_FRAC vdd) at the operating point; returns vdd."""
    vdd = float(np.real(_vec(op, "vdd", what)[0]))
    if not vdd > 0:
        raise BlockError(f"{what}: supply {vdd:g} V is not positive")
    for name in nets:
        v = float(np.real(_vec(op, name, what)[0]))
        if not (math.isfinite(v) and v <= LOW_FRAC * vdd):
            raise BlockError(f"{what}: {name} at {v:.3f} V with the clock gate closed (not low)")
    return vdd


def _read(bench_or_dir, fname: str) -> dict:
    folder = bench_or_dir.workdir if isinstance(bench_or_dir, Bench) else bench_or_dir
    try:
        return read_raw(os.path.join(folder, fname))
    except RawError as e:
        raise BlockError(f"block run output: {e}") from None


def _vec(vecs: dict, name: str, what: str) -> np.ndarray:
    for key in (name.lower(), f"v({name.lower()})"):
        if key in vecs:
            return np.asarray(vecs[key])
    raise BlockError(f"{what}: missing vector {name!r}")


def _at(vecs: dict, name: str, freq: float, what: str) -> complex:
    """The complex value of vector `name` at frequency `freq` (must be a swept point)."""
    f = np.real(_vec(vecs, "frequency", what))
    i = int(np.argmin(np.abs(f - freq)))
    if abs(f[i] - freq) > 1e-6 * freq:
        raise BlockError(f"{what}: no point at {freq:.6g} Hz (nearest {f[i]:.6g} Hz)")
    return complex(_vec(vecs, name, what)[i])


# ---- the front end: six-port ------------------------------------------------------


@dataclass
class TapSummary:
    """What the record lists of one tap (per-side self values of its p line)."""

    cm: float  # V, mean output common mode of the pair
    cm_pn: tuple  # V, p and n line
    rc: dict  # label -> (R ohm, C F) of Y_pp at IF, LO+IF, 7LO+IF, top sideband


def _z_columns(zruns: dict, freqs, what: str) -> np.ndarray:
    """Z[f, i, j] = v(line i) for 1 A into line j, at each frequency of `freqs`."""
    Z = np.zeros((len(freqs), 6, 6), dtype=complex)
    for j, lj in enumerate(LINES):
        if lj not in zruns:
            raise BlockError(f"{what}: no run with line {lj} driven")
        vec = zruns[lj]
        f = np.real(_vec(vec, "frequency", f"{what} {lj}"))
        if f.size != len(freqs) or np.any(np.abs(f - freqs) > 1e-6 * np.maximum(freqs, 1.0)):
            raise BlockError(f"{what} {lj}: frequencies {f[:3]}... are not the sidebands {freqs[:3]}...")
        for i, node in enumerate(LINE_NODES):
            Z[:, i, j] = _vec(vec, node, f"{what} {lj}")
    return Z


def parse_taps(op: dict, emf: dict, zpos: dict, zneg: dict, f_lo: float, f_if: float, msb: int,
               tones=TONES):
    """(FrontEnd, {tap: TapSummary}) from the taps deck's outputs: op, the EMF run over
    the tones, and per driven line the runs at f_if + m f_lo (m = 0..msb) and at
    m f_lo - f_if (m = 1..msb).

    Checks: every gate net low (clock gate closed); each tap's p line in phase with
    lp - ln at f_lo + f_if; Z invertible at every sideband and Y with a positive
    conductance on every line at IF (in FrontEnd)."""
    vdd = check_op(op, GATES, "taps op")
    fpos = f_if + np.arange(msb + 1) * f_lo
    fneg = np.arange(1, msb + 1) * f_lo - f_if
    Zp = _z_columns(zpos, fpos, "taps run (upper sidebands)")
    Zn = _z_columns(zneg, fneg, "taps run (lower sidebands)")
    y = np.zeros((2 * msb + 1, 6, 6), dtype=complex)
    for m, Z in list(enumerate(Zp)) + [(-(i + 1), np.conj(Z)) for i, Z in enumerate(Zn)]:
        try:
            y[m + msb] = np.linalg.inv(Z)
        except np.linalg.LinAlgError:
            raise BlockError(f"taps run: line impedance matrix singular at sideband {m}") from None
        if not np.all(np.isfinite(y[m + msb])):
            raise BlockError(f"taps run: line admittance not finite at sideband {m}")
    voc = {}
    for n in tones:
        f = n * f_lo + f_if
        voc[n] = np.array([_at(emf, node, f, "taps EMF run") for node in LINE_NODES])
    f1 = tones[0] * f_lo + f_if
    v_in = _at(emf, "xana.lp", f1, "taps EMF run") - _at(emf, "xana.ln", f1, "taps EMF run")
    for ti, tap in enumerate(TAPS):
        d = voc[tones[0]][2 * ti] - voc[tones[0]][2 * ti + 1]
        rel = d / v_in if v_in != 0 else 0j
        if not rel.real > 0:
            raise BlockError(
                f"tap {tap}: line voltage at {f1:.6g} Hz is at {math.degrees(np.angle(rel)):.0f} deg from lp - ln "
                "(x p must be in phase with lp): the line is inverted or absent"
            )
    try:
        fe = FrontEnd(f_lo, f_if, y, voc)
    except ValueError as e:
        raise BlockError(f"taps run: {e}") from None
    summ = {}
    marks = (("IF", 0), ("LO+IF", 1), ("7LO+IF", 7), (f"{msb}LO+IF", msb))
    for ti, tap in enumerate(TAPS):
        i = 2 * ti
        rc = {}
        for label, m in marks:
            yy = fe.y_at(m)[i, i]
            rc[label] = (1.0 / yy.real, yy.imag / (2 * math.pi * (f_if + m * f_lo)))
        cmp_ = float(np.real(_vec(op, TAP_NODES[tap][0], "taps op")[0]))
        cmn = float(np.real(_vec(op, TAP_NODES[tap][1], "taps op")[0]))
        if not (0 < cmp_ < vdd and 0 < cmn < vdd):
            raise BlockError(f"tap {tap}: output common modes {cmp_:.3f}, {cmn:.3f} V are not inside the supply")
        summ[tap] = TapSummary(cm=(cmp_ + cmn) / 2, cm_pn=(cmp_, cmn), rc=rc)
    return fe, summ


def run_taps(bench: Bench, rerun: bool = True):
    if rerun:
        run_deck(bench, "blk_taps", {"flo": float(bench.f_lo), "fif": float(bench.f_if), "msb": int(bench.msb)})
    return parse_taps(
        _read(bench, "blk_taps_op.raw"),
        _read(bench, "blk_taps_emf.raw"),
        {x: _read(bench, f"blk_taps_z{x}_pos.raw") for x in LINES},
        {x: _read(bench, f"blk_taps_z{x}_neg.raw") for x in LINES},
        bench.f_lo,
        bench.f_if,
        int(bench.msb),
    )


# ---- switches ------------------------------------------------------------------

def switch_pins(switch_map=SWITCH_MAP):
    """[(phase s, tap, side 'p'/'n', line node, hold pin)] for the sixty switches, from
    the switch map: straight ('+') ap -> bbkp, an -> bbkn; crossed ('-') ap -> bbkn, an -> bbkp."""
    out = []
    for s in range(NPHASE):
        for tap in TAPS:
            entry = switch_map[tap][s]
            m = re.fullmatch(r"p([0-4])([+-])", entry)
            if not m:
                raise BlockError(f"bad switch map entry {entry!r}")
            k, sign = int(m.group(1)), m.group(2)
            for side in "pn":
                pin_side = side if sign == "+" else ("n" if side == "p" else "p")
                out.append((s, tap, side, TAP_NODES[tap][0 if side == "p" else 1], f"bb{k}{pin_side}"))
    return out



def parse_switches(phase_runs: dict) -> np.ndarray:
    """R_on [phase s][tap A/B/C][side p/n] (10 x 3 x 2, ohm) from {s: vectors of the
    phase-s run}: R_on = Re(v(pin) - v(line)) for 1 A into the pin."""
    r = np.zeros((NPHASE, len(TAPS), 2))
    for s, ti, side, line, pin in ((s, TAPS.index(t), side, ln, pin) for s, t, side, ln, pin in switch_pins()):
        if s not in phase_runs:
            raise BlockError(f"switches: no run for phase {s}")
        what = f"switches phase {s}"
        v = _vec(phase_runs[s], pin, what)[0] - _vec(phase_runs[s], line, what)[0]
        val = float(np.real(v))
        if not (val > 0 and math.isfinite(val)):
            raise BlockError(f"{what}: switch {line} -> {pin} has resistance {val:.4g} ohm (not on)")
        if abs(np.imag(v)) > 0.05 * val:
            raise BlockError(f"{what}: switch {line} -> {pin} is not resistive at {R_ON_FREQ:g} Hz ({complex(v):.4g} ohm)")
        r[s, ti, 0 if side == "p" else 1] = val
    return r



# ---- hold capacitors ------------------------------------------------------------


def parse_hold(run_p: dict, run_n: dict, f: float):
    """(C_hold per path [5], C_gnd per pin {pin: F}) from the two hold runs at frequency f.

    The current a source delivers into its pin is -i(source). Run p drives the p pins
    with 1 V: C_hold,k = -Im(I_kn)/w and C_gnd,kp = Im(I_kp)/w - C_hold,k; run n alike.
    C_hold is the mean of the two runs' values.
    """
    w = 2 * math.pi * f
    ch = np.zeros(NPATH)
    cg = {}
    for k in range(NPATH):
        est = []
        for side, other, run in (("p", "n", run_p), ("n", "p", run_n)):
            what = f"hold run {side}"
            i_drv = -complex(_vec(run, f"i(vh_bb{k}{side})", what)[0])
            i_oth = -complex(_vec(run, f"i(vh_bb{k}{other})", what)[0])
            c_h = -i_oth.imag / w
            est.append(c_h)
            cg[f"bb{k}{side}"] = i_drv.imag / w - c_h
        if not all(c > 0 for c in est):
            raise BlockError(f"hold: path {k} has a non-positive hold capacitance ({est[0]:.4g}, {est[1]:.4g} F)")
        ch[k] = 0.5 * (est[0] + est[1])
    for pin, c in cg.items():
        if not c > 0:
            raise BlockError(f"hold: pin {pin} has a non-positive capacitance to ground ({c:.4g} F)")
    return ch, cg


# ---- edges ---------------------------------------------------------------------


def parse_edges(t, gates, vdd: float, f_lo: float, periods: int = EDGE_PERIODS):
    """(rise[10], fall[10]) in s, relative to g0's rise, from the gate waveforms.

    The last `periods` whole LO periods (g0 rise to g0 rise) are used. In each, the
    crossing of vdd/2 of phase s nearest its ideal place (rise s T/10, fall (s+1) T/10
    after g0's rise) is taken, and must lie within half a slot of it; the offsets are
    averaged over the periods. Raises BlockError if g0 does not run at f_lo (1 %).
    """
    t = np.asarray(t, dtype=float)
    if len(gates) != NPHASE:
        raise BlockError(f"edges: need {NPHASE} gate waveforms, got {len(gates)}")
    gates = [np.real(np.asarray(g, dtype=complex if np.iscomplexobj(g) else float)) for g in gates]
    for s, g in enumerate(gates):
        if g.shape != t.shape:
            raise BlockError(f"edges: g{s} has {g.size} points, time has {t.size}")
    if not vdd > 0:
        raise BlockError(f"edges: supply {vdd:g} V is not positive")
    T = 1.0 / f_lo
    level = vdd / 2
    r0 = crossings(t, gates[0], level, True)
    if r0.size < periods + 1:
        raise BlockError(f"edges: g0 rises {r0.size} times; need {periods + 1} (the phases do not run)")
    starts = r0[-(periods + 1):]
    per = np.diff(starts)
    if np.any(np.abs(per / T - 1) > 0.01):
        raise BlockError(f"edges: g0 periods {per * 1e9} ns do not match 1/LO = {T * 1e9:.4f} ns within 1%")
    rise = np.zeros(NPHASE)
    fall = np.zeros(NPHASE)
    for s in range(NPHASE):
        for kind, rising, nominal, acc in (("rise", True, s * T / NPHASE, rise), ("fall", False, (s + 1) * T / NPHASE, fall)):
            tc = crossings(t, gates[s], level, rising)
            offs = []
            for t0 in starts[:-1]:
                if tc.size == 0:
                    raise BlockError(f"edges: g{s} has no {kind} crossing of vdd/2")
                try:
                    offs.append(edge_offset(tc, t0, nominal, T / (2 * NPHASE)))
                except ValueError as e:
                    raise BlockError(f"edges: g{s} {kind} after g0's rise: {e}, half a slot "
                                     "(phases missing or out of order)") from None
            acc[s] = float(np.mean(offs))
    return rise, fall


def run_switches(bench: Bench, rerun: bool = True) -> np.ndarray:
    if rerun:
        run_deck(bench, "blk_switches", {"rfreq": float(R_ON_FREQ)})
    return parse_switches({s: _read(bench, f"blk_switches_ph{s}.raw") for s in range(NPHASE)})


def run_hold(bench: Bench, vcm: float, rerun: bool = True):
    if not (0 < vcm < 2.0):
        raise BlockError(f"tap common mode {vcm!r} V is not a usable hold-pin level")
    if rerun:
        run_deck(bench, "blk_hold", {"fif": float(bench.f_if), "vcm": float(vcm)})
    check_op(_read(bench, "blk_hold_op.raw"), GATES, "hold op")
    return parse_hold(_read(bench, "blk_hold_p.raw"), _read(bench, "blk_hold_n.raw"), bench.f_if)


def run_edges(bench: Bench, rerun: bool = True):
    """Edge times (rise[10], fall[10]) from blk_edges, after checking its operating point
    (every phase and gate net low: ring loaded, clock gate closed)."""
    if rerun:
        run_deck(bench, "blk_edges", {"flo": float(bench.f_lo), "periods": EDGE_PERIODS})
    check_op(_read(bench, "blk_edges_op.raw"), PHASES + GATES, "edges op")
    vecs = _read(bench, "blk_edges.raw")
    t = np.real(_vec(vecs, "time", "edges run"))
    vdd = float(np.median(np.real(_vec(vecs, "vdd", "edges run"))))
    gates = [_vec(vecs, g, "edges run") for g in GATES]
    return parse_edges(t, gates, vdd, bench.f_lo)


def run_tran(bench: Bench, emf: float = 0.02, params: dict | None = None) -> dict:
    """The analog level's transient with the three tones (blk_tran): the figures of
    kabir.post mixer ({name: value}), after checking its operating point."""
    p = {"flo": float(bench.f_lo), "fif": float(bench.f_if), "emf": float(emf)}
    p.update(params or {})
    run_deck(bench, "blk_tran", p)
    return tran_figures(bench.workdir, bench.f_lo, bench.f_if, emf)


def tran_figures(folder: str, f_lo: float, f_if: float, emf: float = 0.02) -> dict:
    """kabir.post mixer figures of a finished blk_tran run in `folder` (op checked)."""
    from . import post

    check_op(_read(folder, "blk_tran_op.raw"), PHASES, "transient op")
    vecs = _read(folder, "blk_tran.raw")
    try:
        return dict(post.mixer(vecs, f_lo, f_if, emf, enable=False))
    except (post.PostError, ValueError) as e:
        raise BlockError(f"transient in {folder}: {e}") from None


# ---- the Network ---------------------------------------------------------------


def measure_network(bench: Bench, parts=("taps", "switches", "hold", "edges"), rerun: bool = True):
    """Run the block decks and return (Network, details).

    The Network carries the measured six-port (net.frontend), so that
    kabir.closedform.baseband solves it by the conversion matrix. details: taps
    {tap: TapSummary}, r_on (10 x 3 x 2), c_hold_paths [5], c_gnd {pin: F}, edges
    (rise, fall), runtimes and cputimes {deck: s}. A part left out of `parts` keeps the
    Network's default (switches, hold, edges); the taps are always run. rerun=False
    reads the raw files of an earlier run in the work folder instead.
    """
    net = Network(f_lo=bench.f_lo, f_if=bench.f_if)
    det = {"runtimes": bench.runtimes, "cputimes": bench.cputimes}
    fe, summ = run_taps(bench, rerun)
    det["taps"] = summ
    net.frontend = fe
    # for a_factor and the record: the lines' own resistance (IF) and capacitance (top sideband)
    net.r_th = {t: summ[t].rc["IF"][0] for t in TAPS}
    net.c_line = {t: summ[t].rc[f"{bench.msb}LO+IF"][1] for t in TAPS}
    if "switches" in parts:
        r = run_switches(bench, rerun)
        det["r_on"] = r
        net.r_on = r
    if "hold" in parts:
        vcm = float(np.mean([summ[t].cm for t in TAPS]))
        ch, cg = run_hold(bench, vcm, rerun)
        det["c_hold_paths"] = ch
        det["c_gnd"] = cg
        net.c_hold = float(np.mean(ch))
        net.c_load = float(np.mean(list(cg.values())))
    if "edges" in parts:
        rise, fall = run_edges(bench, rerun)
        det["edges"] = (rise, fall)
        net.edges = (rise, fall)
    return net, det


def edge_errors(net: Network):
    """(rise, fall) errors from the ideal slots, s: rise s T/10, fall (s+1) T/10."""
    if net.edges is None:
        return None
    T = net.period
    s = np.arange(NPHASE)
    rise, fall = (np.asarray(e, dtype=float) for e in net.edges)
    return rise - s * T / NPHASE, fall - (s + 1) * T / NPHASE


def figures(net: Network, det: dict | None = None):
    """[(name, value)] of the measured parameters, SI units in the names."""
    out = [("f_lo_hz", net.f_lo), ("f_if_hz", net.f_if)]
    fe = net.frontend
    if fe is not None:
        out.append(("sidebands", fe.M))
        for ti, t in enumerate(TAPS):
            x = t.lower()
            for n in sorted(fe.voc):
                d = fe.voc[n][2 * ti] - fe.voc[n][2 * ti + 1]
                out.append((f"v_{x}{n}_mag", abs(d)))
                out.append((f"v_{x}{n}_deg", math.degrees(np.angle(d))))
    if det and "taps" in det:
        for t in TAPS:
            s = det["taps"][t]
            out.append((f"cm_{t.lower()}_v", s.cm))
            for label, (r, c) in s.rc.items():
                key = label.lower().replace("+", "_")
                out.append((f"y_{t.lower()}p_{key}_r_ohm", r))
                out.append((f"y_{t.lower()}p_{key}_c_ff", c * 1e15))
    r = net.switch_r()
    out += [("r_on_mean_ohm", float(np.mean(r))), ("r_on_min_ohm", float(np.min(r))), ("r_on_max_ohm", float(np.max(r)))]
    out += [("c_hold_pf", net.c_hold * 1e12), ("c_load_pf", net.c_load * 1e12)]
    err = edge_errors(net)
    if err is not None:
        for kind, e in zip(("rise", "fall"), err):
            for s in range(NPHASE):
                out.append((f"edge_{kind}{s}_err_ps", e[s] * 1e12))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m kabir.blocks", description=__doc__.split("\n\n")[0])
    ap.add_argument("--header", action="append", help="model/corner header file (repeatable)")
    ap.add_argument("--netlist", action="append", help="cell netlist file (repeatable)")
    ap.add_argument("--corner", help="write the header of this locked corner instead of --header")
    ap.add_argument("--cells", default=os.path.join(ROOT, "cells"), help="cells folder when no --netlist")
    ap.add_argument("--benches", default=BENCHES, help="folder of the blk_*.sp decks")
    ap.add_argument("--workdir", default=os.path.join("build", "blocks"), help="folder for decks, logs and raw files")
    ap.add_argument("--lo", type=float, default=300e6, help="LO frequency, Hz")
    ap.add_argument("--if", dest="f_if", type=float, default=15e6, help="IF, Hz")
    ap.add_argument("--msb", type=int, default=CM_SIDEBANDS, help="highest sideband of the six-port")
    ap.add_argument("--parts", default="taps,switches,hold,edges", help="block runs to do (taps always)")
    ap.add_argument("--closed-form", action="store_true", help="also print the closed form's figures")
    ap.add_argument("--corners", help="comma list of locked corners (or 'all'): every block run at each, in "
                    "WORKDIR/<corner>; exit 1 unless all finish [R21]")
    args = ap.parse_args(argv)
    if args.corners:
        return corners_main(args)
    try:
        if args.corner:
            header = [corner_header(args.corner, os.path.join(args.workdir, f"header_{args.corner}.sp"))]
        elif args.header:
            header = args.header
        else:
            raise BlockError("give --header or --corner")
        netlist = args.netlist or cell_files(args.cells)
        bench = Bench(header, netlist, args.workdir, args.lo, args.f_if, benches=args.benches, msb=args.msb)
        net, det = measure_network(bench, tuple(args.parts.split(",")))
        for name, value in figures(net, det):
            print(f"{name} = {value:.6g}")
        if args.closed_form:
            from . import closedform as cf

            c1 = cf.baseband(net, 1)
            for n in (3, 7):
                h = 20 * np.log10(np.abs(c1)) - 20 * np.log10(np.abs(cf.baseband(net, n)))
                print(f"closedform_hrr{n}_db = {float(np.min(h)):.4f}")
    except (BlockError, ValueError) as e:
        print(f"kabir.blocks: error: {e}", file=sys.stderr)
        return 1
    for name in bench.runtimes:
        print(f"runtime_{name}_s = {bench.runtimes[name]:.1f}")
        print(f"cputime_{name}_s = {bench.cputimes[name]:.1f}")
    return 0


def corners_main(args) -> int:
    """Every block run at each corner: one line per corner (finished or the error), the
    wall and CPU time of each deck, and the closed form's HRR3/HRR7 there."""
    from . import closedform as cf

    names = list(read_corners()) if args.corners == "all" else args.corners.split(",")
    netlist = args.netlist or cell_files(args.cells)
    failed = []
    for c in names:
        wd = os.path.join(args.workdir, c)
        try:
            header = [corner_header(c, os.path.join(wd, f"header_{c}.sp"))]
            bench = Bench(header, netlist, wd, args.lo, args.f_if, benches=args.benches, msb=args.msb)
            net, det = measure_network(bench, tuple(args.parts.split(",")))
            c1 = cf.baseband(net, 1)
            h = [float(np.min(20 * np.log10(np.abs(c1) / np.abs(cf.baseband(net, n))))) for n in (3, 7)]
            print(f"{c}: finished; closed form hrr3 {h[0]:.2f} dB, hrr7 {h[1]:.2f} dB")
            print(f"{c}_closedform_hrr3_db = {h[0]:.4f}")
            print(f"{c}_closedform_hrr7_db = {h[1]:.4f}")
        except (BlockError, ValueError) as e:
            failed.append(c)
            print(f"{c}: FAILED: {e}")
            bench = None
        if bench is not None:
            for name in bench.runtimes:
                print(f"{c}_runtime_{name}_s = {bench.runtimes[name]:.1f}")
                print(f"{c}_cputime_{name}_s = {bench.cputimes[name]:.1f}")
            print(f"{c}_cputime_total_s = {sum(bench.cputimes.values()):.1f}")
        sys.stdout.flush()
    if failed:
        print(f"kabir.blocks: block runs failed at {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
