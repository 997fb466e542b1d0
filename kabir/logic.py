"""The sequencer's logic bench: two logic simulations and their counts.

    python3 -m kabir.logic [--workdir DIR]     the `logic` bench (signoff command bench)

Works in the run folder ($SIGNOFF_DIR, else --workdir) and builds nothing that
`make setup` builds:

- the logic bench: build/logic/obj/Vlogic_tb (`make logic`, part of `make setup`),
  model/logic_tb.sv, the self-checking bench of the sequencer (rtl/seq.sv) and the
  phase generator's logic inside the real-number model (Verilator), on the parameter
  file tests/cases/model_tt.params (block runs at tt, LO 300 MHz). It prints
  "failures = N", then "checks = M" as its closing line.
- the reset test: model/seq_reset_tb.sv on the gate netlist of seq that signoff
  judges ($SIGNOFF_NETLIST, else build/seq/seq.spice from `make seq`): its seq
  subcircuit, a netlist of kit cells, is written as structural Verilog
  (seq_netlist.v, `netlist_verilog`), compiled with the kit's cell Verilog by
  Icarus (iverilog -g2012 -gno-specify) in the run folder and run by vvp. It prints
  "unknown_outputs = N", then "samples = M".

Prints the figures `failures` and `unknown_outputs`. Each bench stops itself by a
cycle count. A missing binary or netlist, a netlist that is not seq as kit cells, a
compile or run that exits non-zero, or an output without its count, without its
closing line (a run that did not finish), with a garbled number, or with no checks or
samples gives an error and exit 1, and no figure is printed.
"""

from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys

from .cellnet import subckt_verilog

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LOGIC_BIN = os.path.join(ROOT, "build", "logic", "obj", "Vlogic_tb")
RESET_TB = os.path.join(ROOT, "model", "seq_reset_tb.sv")
SEQ_NETLIST = os.path.join(ROOT, "build", "seq", "seq.spice")
PARAMS = os.path.join(ROOT, "tests", "cases", "model_tt.params")
TOP = "seq"
INPUTS = ("clk50", "rst_n", "en")
OUTPUTS = ("bias_en", "ring_load", "clk_en", "ready")

_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


class LogicError(RuntimeError):
    """A logic run that did not run or finish, or whose output cannot be read."""


def parse_counts(text: str, count: str, closing: str, source: str) -> tuple[int, int]:
    """(count, closing) from the lines "COUNT = N" and, after it, "CLOSING = M".

    Each must appear once, as a whole non-negative integer; M > 0 (the run checked
    something) and N <= M (each count is one of the closing line's checks or samples).
    """
    found: dict[str, tuple[int, str]] = {}
    for i, line in enumerate(text.splitlines()):
        m = _LINE.match(line)
        if not m or m.group(1) not in (count, closing):
            continue
        name, value = m.group(1), m.group(2)
        if name in found:
            raise LogicError(f"{source}: '{name}' printed twice (lines {found[name][0] + 1} and {i + 1})")
        found[name] = (i, value)
    if count not in found:
        raise LogicError(f"{source}: no '{count} = N' line")
    if closing not in found:
        raise LogicError(f"{source}: no closing line '{closing} = M': the run did not finish")
    if found[closing][0] < found[count][0]:
        raise LogicError(f"{source}: the closing line '{closing} = M' comes before '{count} = N'")
    values = {}
    for name in (count, closing):
        value = found[name][1]
        if not re.fullmatch(r"\d+", value):
            raise LogicError(f"{source}: '{name} = {value}' is not a count")
        values[name] = int(value)
    if values[closing] == 0:
        raise LogicError(f"{source}: '{closing} = 0': the run checked nothing")
    if values[count] > values[closing]:
        raise LogicError(f"{source}: {count} = {values[count]} exceeds {closing} = {values[closing]}")
    return values[count], values[closing]


def parse_logic(text: str, source: str = "logic_tb") -> tuple[int, int]:
    """(failures, checks) from the logic bench's output."""
    return parse_counts(text, "failures", "checks", source)


def parse_reset(text: str, source: str = "seq_reset_tb") -> tuple[int, int]:
    """(unknown_outputs, samples) from the reset test's output."""
    return parse_counts(text, "unknown_outputs", "samples", source)


def netlist_verilog(text: str, top: str = TOP) -> str:
    """The subcircuit `top` of a SPICE netlist of kit cells as a structural Verilog module
    (kabir.cellnet.subckt_verilog: pins by each cell's own .subckt order, supply pins
    VDD and VSS dropped); its signal ports must be seq's inputs and outputs."""
    try:
        verilog = subckt_verilog(text, top, outputs=OUTPUTS, origin="kabir.logic", loose_ports=True)
    except ValueError as e:
        raise LogicError(str(e)) from None
    module = next(ln for ln in verilog.splitlines() if ln.startswith("module "))
    io = [p.strip() for p in module[module.index("(") + 1:module.rindex(")")].split(",")]
    if sorted(io) != sorted(INPUTS + OUTPUTS):
        raise LogicError(f"netlist: {top}'s signal ports are {' '.join(io)}, not {' '.join(INPUTS + OUTPUTS)}")
    return verilog


def run(cmd: list[str], workdir: str, log: str) -> str:
    """Run cmd in workdir; its output (stdout and stderr) goes to workdir/log and is returned."""
    p = subprocess.run(cmd, cwd=workdir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(workdir, log), "w") as f:
        f.write(p.stdout)
    if p.returncode != 0:
        tail = "\n".join(p.stdout.splitlines()[-10:])
        raise LogicError(f"{os.path.basename(cmd[0])} exited with {p.returncode} (see {log}):\n{tail}")
    return p.stdout


def kit_verilog() -> list[str]:
    """The kit's standard-cell Verilog (cells and their primitives)."""
    d = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    files = [os.path.join(d, f) for f in ("sg13g2_stdcell.v", "sg13g2_udp.v")]
    for f in files:
        if not os.path.isfile(f):
            raise LogicError(f"{f} is missing (the kit's cell Verilog)")
    return files


def bench(workdir: str, netlist: str) -> dict[str, int]:
    """Both runs in workdir: {"failures", "checks", "unknown_outputs", "samples"}."""
    for path, what in ((LOGIC_BIN, "make logic"), (RESET_TB, "the reset test"),
                       (PARAMS, "a committed test case"), (netlist, "make seq")):
        if not os.path.isfile(path):
            raise LogicError(f"{path} is missing ({what})")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} (Icarus Verilog) is not on the PATH")
    with open(netlist) as f:
        verilog = netlist_verilog(f.read())
    netlist_v = os.path.join(workdir, "seq_netlist.v")
    with open(netlist_v, "w") as f:
        f.write(verilog)

    vvp = os.path.join(workdir, "seq_reset.vvp")
    run(["iverilog", "-g2012", "-gno-specify", "-s", "seq_reset_tb", "-o", vvp, RESET_TB, netlist_v]
        + kit_verilog(), workdir, "iverilog.log")

    out = run([LOGIC_BIN, f"+kabir_fold_params={PARAMS}"], workdir, "logic_tb.log")
    failures, checks = parse_logic(out)
    out = run(["vvp", "-n", vvp], workdir, "seq_reset_tb.log")
    unknown, samples = parse_reset(out)
    return {"failures": failures, "checks": checks, "unknown_outputs": unknown, "samples": samples}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m kabir.logic", description=__doc__.split("\n\n")[0])
    ap.add_argument("--workdir", help="run folder (default: $SIGNOFF_DIR, else build/logic/run)")
    args = ap.parse_args(argv)
    workdir = os.path.abspath(args.workdir or os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic", "run"))
    os.makedirs(workdir, exist_ok=True)
    try:
        r = bench(workdir, os.environ.get("SIGNOFF_NETLIST") or SEQ_NETLIST)
    except LogicError as e:
        print(f"kabir.logic: error: {e}", file=sys.stderr)
        return 1
    print(f"# logic_tb: {r['checks']} checks; seq_reset_tb: {r['samples']} output samples")
    print(f"failures = {r['failures']}")
    print(f"unknown_outputs = {r['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
