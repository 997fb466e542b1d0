"""Block runs of the analog level that parameterise the closed form [R4].

Four short ngspice decks, each instantiating `kabir_fold_analog` once, in the
bench the whole-circuit decks use (trims tied for code 1000, 0.5 pF on every
baseband pin, RF from a 50 ohm source through 100 pF), so that with mismatch
seed i is the same chip in every deck. A block is reached through the analog
level's ports, or where that is impossible through an internal net by its
hierarchical name (`xana.ap`, `xana.xcore.g0`).

taps      .op and .ac, clock gate closed (every phase low: the lines see their
          off-switch load). Run 1: EMF 1 V at n f_lo + f_if, n = 1..7; V_line(f) =
          v(xp) - v(xn) per tap. Runs 2-4: a current of 1 A into xp and out of xn
          of one tap, EMF 0, over the tones and at f_if and HF_FACTOR f_lo; the
          per-side line admittance of the differential mode,
              Y(f) = 2 / (v(xp) - v(xn)).
          The closed form drives each side through R_th into C_line from +-g/2,
          so its open line voltage is g / (1 + j w R_th C_line); the Thevenin gain
          it takes is
              g(f) = V_line(f) (1 + j w R_th C_line)
          (the line pole counted once), with R_th and C_line by the line model:
              tone   R_th = 1/Re Y, C_line = Im Y / w at f_lo + f_if;
              split  R_th = 1/Re Y at f_if, C_line = Im Y / w at HF_FACTOR f_lo.
switches  the ten gate nets forced by bench sources (xana.xcore.g<s>), phase s at
          vdd and the rest at 0, one .op and one .ac at 1 kHz per phase with 1 A
          into each of the six hold pins that phase s connects. At 1 kHz the hold
          capacitors are open (53 Mohm) and a pin's only path is its on switch, so
              R_on = Re(v(pin) - v(line)) / 1 A
          for each of the sixty switches, at the tap common mode with the gate at
          its driven level.
hold      clock gate closed, every baseband pin driven by a source at the tap
          common mode; .ac at f_if with 1 V on the five p pins (run 1) and on the
          five n pins (run 2). With I the current the sources deliver,
              C_hold,k = -Im(I_kn / V_kp) / w (run 1; and p <-> n in run 2),
              C_gnd,kp = Im(I_kp / V_kp) / w - C_hold,k,
          the floating hold capacitor and each pin's capacitance to ground (switch
          junctions and overlaps, wire, the 0.5 pF load).
edges     .tran of the analog level: clk5 at 5 f_lo from 50 ohm with 40 ps edges,
          bias_en high, ring_load pulsed, clk_en raised. Rising and falling
          crossings of vdd/2 of g0..g9 in the last whole LO periods, each taken
          relative to g0's rise in its period and averaged: the Network's edges.

Line models. A tap line is not one R and one C: each signal device's Cgd feeds
the line back to its own gate, which the coupling capacitor ties to lp/ln, and
lp/ln are shared by the three taps. Seen from one line with the others open this
adds a capacitance that falls with frequency (from ~1 pF at 1 MHz to the line's
own ~0.17 pF at 10 GHz), larger on tap B (13 signal units) than on A and C (8
signal units; the gates of their bias-only units are at AC ground); in operation
the same path also couples the lines to one another through lp/ln, which the
closed form's three independent lines cannot hold. `tone` is the architecture's
reading (one R and one C that fit each line at LO+IF); `split` takes the line's
own resistance (at IF) and its own capacitance (far above the slot rate, where
the feedback has died out). tools/crosscheck.py reports the closed form with both
against the whole-circuit transient; the bench's line model (default tone) is the
one the returned Network takes.

The decks are Python templates here rather than files under benches/: each is
generated for its LO and IF (tone list, stop time), the hold deck takes the tap
common mode that the taps deck measured, and the switch deck's per-phase source
settings come from the switch map that the closed form uses, so that the decks
and the model cannot disagree on which switch is which. Every deck is written
into the work folder beside its log and raw files.

Model and corner lines come from header files, the cells from netlist files
(the mismatch bench passes $SIGNOFF_HEADER and $SIGNOFF_NETLIST); ngspice finds
its start-up file through SPICE_USERINIT_DIR (signoff's, or one written here).

    python3 -m kabir.blocks --header H.sp --netlist CELLS.spice [...] [--workdir D]

prints the measured parameters as `name = value` lines.
"""

from __future__ import annotations

import argparse
import glob
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field

import numpy as np

from .closedform import NPATH, NPHASE, SWITCH_MAP, TAPS, Network
from .raw import RawError, read_raw

__all__ = [
    "BlockError",
    "LINE_MODELS",
    "line_rc",
    "thevenin_gain",
    "set_lines",
    "Bench",
    "TapLine",
    "thevenin",
    "taps_deck",
    "switches_deck",
    "hold_deck",
    "edges_deck",
    "parse_taps",
    "parse_switches",
    "parse_hold",
    "parse_edges",
    "switch_pins",
    "run_taps",
    "run_switches",
    "run_hold",
    "run_edges",
    "measure_network",
    "main",
]

TONES = tuple(range(1, 8))  # n of the tones n f_lo + f_if in the taps deck
HF_FACTOR = 100  # the split line model takes C_line at HF_FACTOR * f_lo
# How a tap line's R_th and C_line are read from its admittance Y(f):
#  "split": R_th = 1/Re Y at IF, C_line = Im Y / omega at HF_FACTOR x LO. The lines
#     are not one R and one C: each signal device's Cgd ties its line to its gate,
#     which lp/ln couple to the other taps, so B's line shows 0.93 pF at IF, 0.30 pF
#     at 315 MHz and 0.17 pF at 30 GHz. Against a transient of the analog level with
#     ideal phases (HRR3 43.9, HRR7 51.7 dB) this gave 44.6 / 57.0 dB (design notes).
#  "tone": both at LO+IF, as first planned: 28.5 / 36.5 dB against the same run.
LINE_MODELS = ("tone", "split")
R_ON_FREQ = 1e3  # Hz: hold capacitors open, switch resistances real
LOW_FRAC = 0.1  # a gate net below this fraction of vdd counts as low
EDGE_PERIODS = 2  # LO periods averaged for the edge times


class BlockError(RuntimeError):
    """A block run that did not run, or whose output cannot be measured."""


# ---- the bench around the analog level ----------------------------------------


@dataclass
class Bench:
    """Where and how the block decks run.

    header: files with the model, corner, temperature and `.param vdd` lines.
    netlist: files defining kabir_fold_analog and its leaves.
    """

    header: list
    netlist: list
    workdir: str
    f_lo: float = 300e6
    f_if: float = 15e6
    ngspice: str = "ngspice"
    line_model: str = "split"  # see LINE_MODELS: "tone" left HRR 15 dB low against a transient
    runtimes: dict = field(default_factory=dict)

    def __post_init__(self):
        if not self.header:
            raise BlockError("no header file given (model and corner lines)")
        if not self.netlist:
            raise BlockError("no netlist file given (the analog level and its cells)")
        for path in list(self.header) + list(self.netlist):
            if not os.path.isfile(path):
                raise BlockError(f"{path}: no such file")
        if self.line_model not in LINE_MODELS:
            raise BlockError(f"line model {self.line_model!r} is not one of {', '.join(LINE_MODELS)}")
        if not (self.f_lo > 0 and 0 < self.f_if < self.f_lo / 2):
            raise BlockError(f"need f_lo > 0 and 0 < f_if < f_lo/2, got {self.f_lo:g}, {self.f_if:g}")


TAP_NODES = {tap: (f"xana.{tap.lower()}p", f"xana.{tap.lower()}n") for tap in TAPS}
GATES = [f"xana.xcore.g{s}" for s in range(NPHASE)]
PINS = [f"bb{k}{side}" for k in range(NPATH) for side in "pn"]


def _bench_text(bench: Bench, title: str, clk5: str, ring_load: str, clk_en: str) -> str:
    """The deck's head: includes, supply, controls, RF source, the analog level, loads."""
    inc = "\n".join(f'.include "{os.path.abspath(p)}"' for p in list(bench.header) + list(bench.netlist))
    loads = "\n".join(f"Cl_{p} {p} 0 0.5p" for p in PINS)
    return f"""* {title}
{inc}
.param flo={bench.f_lo:.12g} fif={bench.f_if:.12g}
Vdd vdd 0 {{vdd}}
Vben bias_en 0 {{vdd}}
Vrl ring_load 0 {ring_load}
Vce clk_en 0 {clk_en}
Vclk5 clk5_s 0 {clk5}
Rclk5 clk5_s clk5 50
* RF: 50 ohm source through a 100 pF board DC block
Vemf emf 0 dc 0 ac 0
Rsrc emf rfs 50
Cblk rfs rf_in 100p
* trim code 1000 on all four trims (MSB first)
Vhi thi 0 {{vdd}}
xana vdd 0 rf_in clk5 bias_en ring_load clk_en
+ thi 0 0 0 thi 0 0 0 thi 0 0 0 thi 0 0 0
+ bb0p bb0n bb1p bb1n bb2p bb2n bb3p bb3n bb4p bb4n kabir_fold_analog
* next stage: 0.5 pF from each baseband pin to ground
{loads}
"""


def _static_bench(bench: Bench, title: str) -> str:
    """Clock gate closed: clk5 low, ring loaded, clk_en low, bias on."""
    return _bench_text(bench, title, clk5="dc 0", ring_load="dc {vdd}", clk_en="dc 0")


def _tone_sweep(bench: Bench) -> str:
    """.ac over n f_lo + f_if, n = 1..7 (seven linear points)."""
    lo = TONES[0] * bench.f_lo + bench.f_if
    hi = TONES[-1] * bench.f_lo + bench.f_if
    return f"ac lin {len(TONES)} {lo:.12g} {hi:.12g}"


def taps_deck(bench: Bench) -> str:
    """Taps: operating point, line voltage per EMF, and each line pair's admittance."""
    inj = []
    for tap, (p, n) in TAP_NODES.items():
        t = tap.lower()
        inj.append(f"Iinj{t}p 0 {p} dc 0 ac 0")  # 1 A into the p line
        inj.append(f"Iinj{t}n {n} 0 dc 0 ac 0")  # 1 A out of the n line
    lines = [v for pair in TAP_NODES.values() for v in pair]
    vl = " ".join(f"v({x})" for x in lines)
    gates = " ".join(f"v({g})" for g in GATES)
    ctl = [
        "set num_threads=1",
        "op",
        f"write taps_op.raw v(vdd) {vl} v(xana.lp) v(xana.ln) {gates}",
        "alter vemf acmag=1",
        _tone_sweep(bench),
        f"write taps_emf.raw {vl} v(xana.lp) v(xana.ln) v(rf_in)",
        "alter vemf acmag=0",
    ]
    for tap, (p, n) in TAP_NODES.items():
        t = tap.lower()
        ctl += [
            f"alter iinj{t}p acmag=1",
            f"alter iinj{t}n acmag=1",
            _tone_sweep(bench),
            f"write taps_inj_{t}.raw v({p}) v({n})",
            f"ac lin 1 {bench.f_if:.12g} {bench.f_if:.12g}",
            f"write taps_inj_{t}_if.raw v({p}) v({n})",
            f"ac lin 1 {HF_FACTOR * bench.f_lo:.12g} {HF_FACTOR * bench.f_lo:.12g}",
            f"write taps_inj_{t}_hf.raw v({p}) v({n})",
            f"alter iinj{t}p acmag=0",
            f"alter iinj{t}n acmag=0",
        ]
    return (
        _static_bench(bench, "block run taps: line voltage per EMF and line admittance, clock gate closed")
        + "* bench current sources on the tap lines (internal nets), off unless altered\n"
        + "\n".join(inj)
        + "\n.control\n"
        + "\n".join(ctl)
        + "\n.endc\n.end\n"
    )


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


def switches_deck(bench: Bench) -> str:
    """Switches: one phase's gate net at vdd, the others at 0; 1 A into its six hold pins."""
    sw = switch_pins()
    src = [f"Vg{s} {g} 0 dc 0" for s, g in enumerate(GATES)]
    src += [f"Ir_{p} 0 {p} dc 0 ac 0" for p in PINS]
    lines = " ".join(f"v({x})" for pair in TAP_NODES.values() for x in pair)
    pins = " ".join(f"v({p})" for p in PINS)
    ctl = ["set num_threads=1", "op", "let vddv = v(vdd)", "set vddval = $&vddv"]
    for s in range(NPHASE):
        on = [pin for (ph, _, _, _, pin) in sw if ph == s]
        ctl.append(f"alter vg{s} dc = $vddval")
        ctl += [f"alter ir_{p} acmag=1" for p in on]
        ctl.append(f"ac lin 1 {R_ON_FREQ:g} {R_ON_FREQ:g}")
        ctl.append(f"write switches_ph{s}.raw {lines} {pins}")
        ctl += [f"alter ir_{p} acmag=0" for p in on]
        ctl.append(f"alter vg{s} dc = 0")
    return (
        _static_bench(bench, "block run switches: R_on of the sixty switches, one phase's gates driven at a time")
        + "* bench sources on the ten switch gate nets (internal), and 1 A AC into the hold pins\n"
        + "\n".join(src)
        + "\n.control\n"
        + "\n".join(ctl)
        + "\n.endc\n.end\n"
    )


def hold_deck(bench: Bench, vcm: float) -> str:
    """Hold capacitors: every baseband pin driven at the tap common mode; 1 V AC on
    the p pins, then on the n pins, at f_if."""
    if not (0 < vcm < 2.0):
        raise BlockError(f"tap common mode {vcm!r} V is not a usable hold-pin level")
    src = [f"Vh_{p} {p} 0 dc {vcm:.6g} ac 0" for p in PINS]
    gates = " ".join(f"v({g})" for g in GATES)
    cur = " ".join(f"i(vh_{p})" for p in PINS)
    ctl = ["set num_threads=1", "op", f"write hold_op.raw v(vdd) {gates}"]
    for side in "pn":
        ctl += [f"alter vh_bb{k}{side} acmag=1" for k in range(NPATH)]
        ctl.append(f"ac lin 1 {bench.f_if:.12g} {bench.f_if:.12g}")
        ctl.append(f"write hold_{side}.raw {cur}")
        ctl += [f"alter vh_bb{k}{side} acmag=0" for k in range(NPATH)]
    return (
        _static_bench(bench, "block run hold: hold capacitors and pin capacitance to ground, clock gate closed")
        + "* bench sources on the baseband pins at the tap common mode\n"
        + "\n".join(src)
        + "\n.control\n"
        + "\n".join(ctl)
        + "\n.endc\n.end\n"
    )


def edges_timing(bench: Bench):
    """(ring_load release, clk_en rise, stop time) of the edges deck, s."""
    t_clk = 1.0 / (5 * bench.f_lo)
    t_rl = 2 * t_clk  # ring_load held over two clk5 periods
    t_en = 3 * t_clk
    # clk_en synchroniser and gate: phases run within ~4 clk5 periods; then
    # EDGE_PERIODS + 2 LO periods, the first of which is not used.
    t_stop = t_en + 8 * t_clk + (EDGE_PERIODS + 2) / bench.f_lo
    return t_rl, t_en, t_stop


def edges_deck(bench: Bench, max_step: float = 10e-12) -> str:
    """Edges: the analog level running; g0..g9 saved."""
    t_rl, t_en, t_stop = edges_timing(bench)
    clk5 = "PULSE(0 {vdd} 0.1n 40p 40p {0.5/(5*flo)-40p} {1/(5*flo)})"
    rl = f"PWL(0 {{vdd}} {t_rl:.6g} {{vdd}} {t_rl + 40e-12:.6g} 0)"
    en = f"PWL(0 0 {t_en:.6g} 0 {t_en + 40e-12:.6g} {{vdd}})"
    gates = " ".join(f"v({g})" for g in GATES)
    ctl = [
        "set num_threads=1",
        f"save v(vdd) {gates}",
        f"tran {max_step:.6g} {t_stop:.6g} 0 {max_step:.6g}",
        f"write edges.raw v(vdd) {gates}",
    ]
    return (
        _bench_text(bench, "block run edges: g0..g9 with the phases running", clk5=clk5, ring_load=rl, clk_en=en)
        + ".options method=gear reltol=1e-4\n"
        + ".control\n"
        + "\n".join(ctl)
        + "\n.endc\n.end\n"
    )


# ---- running a deck ------------------------------------------------------------

_ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|Unable to find definition|unknown subckt|Unable to open|"
    r"^Undefined parameter|singular matrix|Too (few|many) parameters for subcircuit",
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
    folder = os.path.join(workdir, "spiceinit")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("\n".join(SPICEINIT + [f"osdi {p}" for p in osdi]) + "\n")
    env["SPICE_USERINIT_DIR"] = folder
    return env


def run_deck(bench: Bench, name: str, text: str) -> str:
    """Write deck `name`.sp in the work folder, run ngspice on it, return its log text.
    Raises BlockError on a non-zero exit or an error line in the log."""
    os.makedirs(bench.workdir, exist_ok=True)
    deck = os.path.join(bench.workdir, f"{name}.sp")
    log = os.path.join(bench.workdir, f"{name}.log")
    with open(deck, "w") as f:
        f.write(text)
    for old in glob.glob(os.path.join(bench.workdir, f"{name}*.raw")):
        os.remove(old)
    t0 = time.monotonic()
    res = subprocess.run(
        [bench.ngspice, "-b", f"{name}.sp"],
        cwd=bench.workdir,
        env=_environment(bench.workdir),
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
    )
    bench.runtimes[name] = time.monotonic() - t0
    with open(log, "w") as f:
        f.write(res.stdout)
    bad = [ln.strip() for ln in res.stdout.splitlines() if _ERROR.search(ln)]
    if res.returncode != 0 or bad:
        what = "; ".join(bad[:3]) if bad else f"exit code {res.returncode}"
        raise BlockError(f"block run {name} failed: {what} (see {log})")
    return res.stdout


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


# ---- taps ----------------------------------------------------------------------


@dataclass
class TapLine:
    """One tap's line as the closed form takes it (per-side values of the differential mode)."""

    r_th: float  # ohm
    c_line: float  # F
    g: dict  # n -> complex Thevenin gain (EMF -> open differential line voltage)
    v_line: dict  # n -> complex measured line voltage per EMF
    y: dict  # n -> complex per-side admittance
    cm: float  # V, mean output common mode of the pair
    cm_pn: tuple = (0.0, 0.0)  # V, p and n line
    y_if: complex | None = None  # per-side admittance at f_if
    y_hf: complex | None = None  # per-side admittance at HF_FACTOR * f_lo
    model: str = "tone"  # how r_th and c_line were taken (LINE_MODELS)


def thevenin(v_line: dict, y: dict, f_lo: float, f_if: float, ref: int = 1):
    """(g, R_th, C_line) from the line voltage per EMF and the per-side admittance.

    R_th = 1/Re Y and C_line = Im Y / w at the reference tone ref f_lo + f_if;
    g(n) = V_line(n) (1 + j w_n R_th C_line) at every tone n of v_line.
    """
    r_th, c_line = line_rc(y, None, None, f_lo, f_if, "tone", ref)
    return thevenin_gain(v_line, r_th, c_line, f_lo, f_if), r_th, c_line


def line_rc(y: dict, y_if, y_hf, f_lo: float, f_if: float, model: str = "tone", ref: int = 1):
    """(R_th, C_line) of one line by the line model:

    tone:  R_th = 1/Re Y, C_line = Im Y / w at ref f_lo + f_if (one R and one C that
           fit the line at the wanted tone);
    split: R_th = 1/Re Y at f_if and C_line = Im Y / w at HF_FACTOR f_lo: the line's
           own resistance, and its own capacitance above the band where the gate
           coupling feeds the line back through Cgd (see the module notes).
    """
    if model == "tone":
        if ref not in y:
            raise BlockError(f"no line admittance at tone {ref}")
        yr, yc, wc = complex(y[ref]), complex(y[ref]), 2 * math.pi * (ref * f_lo + f_if)
    elif model == "split":
        if y_if is None or y_hf is None:
            raise BlockError("the split line model needs the admittance at f_if and at HF_FACTOR f_lo")
        yr, yc, wc = complex(y_if), complex(y_hf), 2 * math.pi * HF_FACTOR * f_lo
    else:
        raise BlockError(f"line model {model!r} is not one of {', '.join(LINE_MODELS)}")
    if not yr.real > 0:
        raise BlockError(f"line admittance {yr:.4g} S has no positive real part: no output resistance")
    c_line = yc.imag / wc
    if not c_line > 0:
        raise BlockError(f"line capacitance {c_line:.4g} F is not positive")
    return 1.0 / yr.real, c_line


def thevenin_gain(v_line: dict, r_th: float, c_line: float, f_lo: float, f_if: float) -> dict:
    """g(n) = V_line(n) (1 + j w_n R_th C_line): the open line voltage of the closed
    form's line (source g/2 per side through R_th into C_line) equals the measured one."""
    return {n: complex(v) * (1 + 1j * 2 * math.pi * (n * f_lo + f_if) * r_th * c_line) for n, v in v_line.items()}


def parse_taps(op: dict, emf: dict, inj: dict, f_lo: float, f_if: float, tones=TONES,
               inj_if: dict | None = None, inj_hf: dict | None = None, model: str = "tone") -> dict:
    """{tap: TapLine} from the taps deck's outputs (op, EMF run, {tap: injection run
    over the tones}, and for the split line model {tap: run at f_if}, {tap: run at
    HF_FACTOR f_lo}).

    Checks: every gate net low (the clock gate closed); each line in phase with
    lp - ln at f_lo + f_if (ap follows lp); a positive line resistance and capacitance.
    """
    vdd = float(np.real(_vec(op, "vdd", "taps op")[0]))
    if not vdd > 0:
        raise BlockError(f"taps op: supply {vdd:g} V is not positive")
    for s, gname in enumerate(GATES):
        v = float(np.real(_vec(op, gname, "taps op")[0]))
        if v > LOW_FRAC * vdd:
            raise BlockError(f"taps op: gate net g{s} at {v:.3f} V with the clock gate closed (not low)")
    f1 = tones[0] * f_lo + f_if
    v_in = _at(emf, "xana.lp", f1, "taps EMF run") - _at(emf, "xana.ln", f1, "taps EMF run")
    out = {}
    for tap, (pn, nn) in TAP_NODES.items():
        if tap not in inj:
            raise BlockError(f"taps: no injection run for tap {tap}")
        v_line = {n: _at(emf, pn, n * f_lo + f_if, "taps EMF run") - _at(emf, nn, n * f_lo + f_if, "taps EMF run")
                  for n in tones}
        y = {}
        for n in tones:
            f = n * f_lo + f_if
            dv = _at(inj[tap], pn, f, f"taps injection run {tap}") - _at(inj[tap], nn, f, f"taps injection run {tap}")
            if dv == 0:
                raise BlockError(f"taps injection run {tap}: no line voltage at {f:.6g} Hz")
            y[n] = 2.0 / dv
        rel = v_line[tones[0]] / v_in if v_in != 0 else 0j
        if not rel.real > 0:
            raise BlockError(
                f"tap {tap}: line voltage at {f1:.6g} Hz is at {math.degrees(np.angle(rel)):.0f} deg from lp - ln "
                "(x p must be in phase with lp): the line is inverted or absent"
            )
        y_if = y_hf = None
        for runs, freq, key in ((inj_if, f_if, "if"), (inj_hf, HF_FACTOR * f_lo, "hf")):
            if runs is None:
                continue
            if tap not in runs:
                raise BlockError(f"taps: no injection run at {freq:.6g} Hz for tap {tap}")
            what = f"taps injection run {tap} at {freq:.6g} Hz"
            dv = _at(runs[tap], pn, freq, what) - _at(runs[tap], nn, freq, what)
            if dv == 0:
                raise BlockError(f"{what}: no line voltage")
            if key == "if":
                y_if = 2.0 / dv
            else:
                y_hf = 2.0 / dv
        r_th, c_line = line_rc(y, y_if, y_hf, f_lo, f_if, model, ref=tones[0])
        g = thevenin_gain(v_line, r_th, c_line, f_lo, f_if)
        cmp_ = float(np.real(_vec(op, pn, "taps op")[0]))
        cmn = float(np.real(_vec(op, nn, "taps op")[0]))
        out[tap] = TapLine(r_th=r_th, c_line=c_line, g=g, v_line=v_line, y=y, cm=(cmp_ + cmn) / 2, cm_pn=(cmp_, cmn),
                           y_if=y_if, y_hf=y_hf, model=model)
    return out


def run_taps(bench: Bench, models=None) -> dict:
    """Run the taps deck; {tap: TapLine} by the bench's line model, or with `models`
    (a list of line models) {model: {tap: TapLine}} from the one run."""
    run_deck(bench, "taps", taps_deck(bench))
    args = (
        _read(bench, "taps_op.raw"),
        _read(bench, "taps_emf.raw"),
        {tap: _read(bench, f"taps_inj_{tap.lower()}.raw") for tap in TAPS},
        bench.f_lo,
        bench.f_if,
        TONES,
        {tap: _read(bench, f"taps_inj_{tap.lower()}_if.raw") for tap in TAPS},
        {tap: _read(bench, f"taps_inj_{tap.lower()}_hf.raw") for tap in TAPS},
    )
    if models is None:
        return parse_taps(*args, model=bench.line_model)
    return {m: parse_taps(*args, model=m) for m in models}


# ---- switches ------------------------------------------------------------------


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


def run_switches(bench: Bench) -> np.ndarray:
    run_deck(bench, "switches", switches_deck(bench))
    return parse_switches({s: _read(bench, f"switches_ph{s}.raw") for s in range(NPHASE)})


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


def run_hold(bench: Bench, vcm: float):
    run_deck(bench, "hold", hold_deck(bench, vcm))
    op = _read(bench, "hold_op.raw")
    vdd = float(np.real(_vec(op, "vdd", "hold op")[0]))
    for s, gname in enumerate(GATES):
        v = float(np.real(_vec(op, gname, "hold op")[0]))
        if v > LOW_FRAC * vdd:
            raise BlockError(f"hold op: gate net g{s} at {v:.3f} V with the clock gate closed (not low)")
    return parse_hold(_read(bench, "hold_p.raw"), _read(bench, "hold_n.raw"), bench.f_if)


# ---- edges ---------------------------------------------------------------------


def _cross(t, v, level, rising):
    s = v - level
    if rising:
        idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * (-s[idx]) / (s[idx + 1] - s[idx])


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
    r0 = _cross(t, gates[0], level, True)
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
            tc = _cross(t, gates[s], level, rising)
            offs = []
            for t0 in starts[:-1]:
                if tc.size == 0:
                    raise BlockError(f"edges: g{s} has no {kind} crossing of vdd/2")
                d = tc - t0
                j = int(np.argmin(np.abs(d - nominal)))
                if abs(d[j] - nominal) > T / (2 * NPHASE):
                    raise BlockError(
                        f"edges: g{s} {kind} at {d[j] * 1e12:.1f} ps after g0's rise, not within half a slot of "
                        f"{nominal * 1e12:.1f} ps (phases missing or out of order)"
                    )
                offs.append(d[j])
            acc[s] = float(np.mean(offs))
    return rise, fall


def run_edges(bench: Bench, max_step: float = 10e-12):
    run_deck(bench, "edges", edges_deck(bench, max_step))
    vecs = _read(bench, "edges.raw")
    t = np.real(_vec(vecs, "time", "edges run"))
    vdd = float(np.median(np.real(_vec(vecs, "vdd", "edges run"))))
    gates = [_vec(vecs, g, "edges run") for g in GATES]
    return parse_edges(t, gates, vdd, bench.f_lo)


# ---- the Network ---------------------------------------------------------------


def set_lines(net: Network, taps: dict) -> Network:
    """Put the measured lines ({tap: TapLine}) into net: R_th, C_line, g per tone."""
    net.r_th = {t: taps[t].r_th for t in TAPS}
    net.c_line = {t: taps[t].c_line for t in TAPS}
    net.g = {t: dict(taps[t].g) for t in TAPS}
    return net


def measure_network(bench: Bench, parts=("taps", "switches", "hold", "edges")):
    """Run the block decks and return (Network, details).

    details: taps {tap: TapLine} (the bench's line model), taps_by_model {model: {tap:
    TapLine}} (every line model, from the one taps run), r_on (10 x 3 x 2), c_hold_paths [5], c_gnd {pin: F},
    edges (rise, fall) or None, runtimes {deck: s}. A part left out of `parts` keeps
    the Network's default (switches, hold, edges) - the taps are always run.
    """
    net = Network(f_lo=bench.f_lo, f_if=bench.f_if)
    det = {"runtimes": bench.runtimes}
    by_model = run_taps(bench, LINE_MODELS)
    det["taps_by_model"] = by_model
    taps = by_model[bench.line_model]
    det["taps"] = taps
    set_lines(net, taps)
    if "switches" in parts:
        r = run_switches(bench)
        det["r_on"] = r
        net.r_on = r
    if "hold" in parts:
        vcm = float(np.mean([taps[t].cm for t in TAPS]))
        ch, cg = run_hold(bench, vcm)
        det["c_hold_paths"] = ch
        det["c_gnd"] = cg
        net.c_hold = float(np.mean(ch))
        net.c_load = float(np.mean(list(cg.values())))
    if "edges" in parts:
        rise, fall = run_edges(bench)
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
    for t in TAPS:
        out.append((f"r_th_{t.lower()}_ohm", net.r_th[t]))
        out.append((f"c_line_{t.lower()}_ff", net.c_line[t] * 1e15))
        for n, g in sorted(net.g[t].items()):
            out.append((f"g_{t.lower()}{n}_mag", abs(g)))
            out.append((f"g_{t.lower()}{n}_deg", math.degrees(np.angle(g))))
    r = net.switch_r()
    out += [("r_on_mean_ohm", float(np.mean(r))), ("r_on_min_ohm", float(np.min(r))), ("r_on_max_ohm", float(np.max(r)))]
    out += [("c_hold_pf", net.c_hold * 1e12), ("c_load_pf", net.c_load * 1e12)]
    err = edge_errors(net)
    if err is not None:
        for kind, e in zip(("rise", "fall"), err):
            for s in range(NPHASE):
                out.append((f"edge_{kind}{s}_err_ps", e[s] * 1e12))
    if det and "taps" in det:
        for t in TAPS:
            out.append((f"cm_{t.lower()}_v", det["taps"][t].cm))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m kabir.blocks", description=__doc__.split("\n\n")[0])
    ap.add_argument("--header", action="append", required=True, help="model/corner header file (repeatable)")
    ap.add_argument("--netlist", action="append", required=True, help="cell netlist file (repeatable)")
    ap.add_argument("--workdir", default="build/blocks", help="folder for decks, logs and raw files")
    ap.add_argument("--lo", type=float, default=300e6, help="LO frequency, Hz")
    ap.add_argument("--if", dest="f_if", type=float, default=15e6, help="IF, Hz")
    ap.add_argument("--parts", default="taps,switches,hold,edges", help="block runs to do (taps always)")
    ap.add_argument("--line-model", default="split", choices=LINE_MODELS, help="how R_th and C_line are taken")
    args = ap.parse_args(argv)
    try:
        bench = Bench(args.header, args.netlist, args.workdir, args.lo, args.f_if, line_model=args.line_model)
        net, det = measure_network(bench, tuple(args.parts.split(",")))
    except BlockError as e:
        print(f"kabir.blocks: error: {e}", file=sys.stderr)
        return 1
    for name, value in figures(net, det):
        print(f"{name} = {value:.6g}")
    for name, sec in bench.runtimes.items():
        print(f"runtime_{name}_s = {sec:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
