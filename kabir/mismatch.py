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

The closed form is linear: it is the mixer's small-signal response (design notes,
"The closed form is linear"). Exits 1, printing no figure, when a variable is
missing or a block run fails.
"""

from __future__ import annotations

import argparse
import os
import sys

import numpy as np

from . import measure as m
from .blocks import ROOT, Bench, BlockError, measure_network
from .closedform import baseband

ANALOG = os.path.join(ROOT, "cells", "kabir_fold_analog.spice")


def sample_figures(c1, c3, c7) -> list[tuple[str, float]]:
    """Figures of one sample from the five paths' phasors at the three tones."""
    h3, k3 = m.hrr_db(c1, c3)
    h7, k7 = m.hrr_db(c1, c7)
    cg, kc = m.cg_db(c1, 1.0)
    pe, kp = m.phase_err_deg(c1)
    return [("hrr3_db", h3), ("hrr7_db", h7), ("cg_db", cg), ("phase_err_deg", pe),
            ("worst_path_hrr3", k3), ("worst_path_hrr7", k7), ("worst_path_cg", kc), ("worst_path_phase", kp)]


def _env(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise BlockError(f"{name} is not set: run this bench through signoff")
    return value


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m kabir.mismatch", description=__doc__.split("\n\n")[0])
    ap.add_argument("--lo", type=float, default=300e6, help="LO frequency, Hz")
    ap.add_argument("--if", dest="f_if", type=float, default=15e6, help="IF, Hz")
    args = ap.parse_args(argv)
    try:
        header = _env("SIGNOFF_HEADER")
        netlist = _env("SIGNOFF_NETLIST")
        workdir = _env("SIGNOFF_DIR")
        for f in (header, netlist, ANALOG):
            if not os.path.isfile(f):
                raise BlockError(f"{f}: no such file")
        bench = Bench([header], [netlist, ANALOG], workdir, args.lo, args.f_if)
        net, _ = measure_network(bench)
        figures = sample_figures(*(baseband(net, n) for n in (1, 3, 7)))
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


if __name__ == "__main__":
    sys.exit(main())
