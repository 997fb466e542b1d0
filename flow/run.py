#!/usr/bin/env python3
"""seq through the kit's stock OpenROAD flow, then timed at the slow and fast corners.

Run from the project root: python3 flow/run.py

1. Writes the gate netlist of seq that the project simulates ($SIGNOFF_NETLIST under
   signoff, else build/seq/seq.spice from `make seq`) as structural Verilog, and runs
   ORFS on it (make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/seq/config.mk,
   SYNTH_NETLIST_FILES) with every output under build/flow/ (build/flow/main, or a
   folder of its own for each signoff run), after removing that folder's previous
   results of seq. The layout is thus of the circuit that is judged.
2. Reads the detailed route's DRC report (5_route_drc.rpt) and checks its count
   against the route log's last "Number of violations".
3. Times the routed block (6_final.odb with the flow's 6_final.spef) with flow/sta.tcl,
   one openroad session per corner, each with that corner's kit Liberty alone and
   the 5% derate, early and late.

Prints drc_violations, setup_slack_ns and hold_slack_ns (the worse of slow and fast),
and the per-corner slacks. Exits non-zero, printing no figure, if the flow fails or a
report, log line or slack is missing or unreadable.
"""
import math
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from kabir.cellnet import subckt_verilog  # noqa: E402  (the project's own package)

CONFIG = "flow/seq/config.mk"
NETLIST = "build/seq/seq.spice"          # the [[cell]] schematic of seq (make seq)
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
SDC = "flow/seq/constraint.sdc"
STA_TCL = "flow/sta.tcl"
FLOW_ROOT = "build/flow"
PLATFORM, DESIGN, VARIANT = "ihp-sg13g2", "seq", "base"
KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
# worst_slack returns 1e30 when no path reaches a check: a slack beyond this is none.
SLACK_LIMIT_NS = 1e3


class FlowError(Exception):
    """The flow, or a report or log it wrote, cannot give a figure."""


def work_home(signoff_dir):
    """The run's own ORFS WORK_HOME under build/flow/: build/flow/main outside signoff,
    else one named after signoff's run folder, so that two runs (a fault's and the
    main one) never share results."""
    if not signoff_dir:
        return os.path.join(FLOW_ROOT, "main")
    rel = os.path.relpath(os.path.abspath(signoff_dir), os.path.abspath("build/signoff"))
    return os.path.join(FLOW_ROOT, re.sub(r"[^A-Za-z0-9]+", "_", rel).strip("_") or "signoff")


WORK_HOME = work_home(os.environ.get("SIGNOFF_DIR"))


def stage_dir(kind):
    return os.path.join(WORK_HOME, kind, PLATFORM, DESIGN, VARIANT)


def read(path, what):
    try:
        with open(path, encoding="utf-8", errors="replace") as f:
            return f.read()
    except OSError as e:
        raise FlowError(f"{what} {path} cannot be read: {e.strerror}") from None


# ---- parsing (tests/test_flow.py) -------------------------------------------

def parse_lef_pins(text):
    """{cell: {pin: 'input' | 'output' | 'power'}} from a standard-cell LEF."""
    cells, cell, pin, pins = {}, None, None, {}
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "MACRO" and len(words) > 1:
            cell, pins = words[1], {}
        elif cell and words[0] == "PIN" and len(words) > 1:
            pin = words[1]
        elif cell and pin and words[0] == "DIRECTION" and len(words) > 1:
            pins[pin] = {"INPUT": "input", "OUTPUT": "output"}.get(words[1], words[1].lower())
        elif cell and pin and words[0] == "USE" and len(words) > 1 and words[1] in ("POWER", "GROUND"):
            pins[pin] = "power"
        elif words[0] == "END" and len(words) > 1:
            if pin and words[1] == pin:
                pin = None
            elif cell and words[1] == cell:
                cells[cell], cell = pins, None
    if not cells:
        raise FlowError("the cell LEF defines no MACRO")
    return cells


def spice_to_verilog(text, top, pins):
    """The top subcircuit of a cell-level SPICE netlist as structural Verilog
    (kabir.cellnet.subckt_verilog): each instance's nets follow its cell's .subckt pin
    order; the LEF's pin directions make a top port an output (it meets a cell output)
    or an input; supply pins drop out. A cell without a LEF view or a pin the LEF
    lacks is an error too."""

    def kind(cell, pin):
        if cell not in pins:
            raise FlowError(f"netlist: cell {cell} has no LEF view")
        k = pins[cell].get(pin)
        if k is None:
            raise FlowError(f"netlist: pin {pin} of {cell} is not in the LEF")
        return k

    try:
        return subckt_verilog(text, top, pin_kind=kind, origin="flow/run.py")
    except ValueError as e:
        raise FlowError(str(e)) from None


_DRC_LINES = (
    re.compile(r"violation type: \S.*"),
    re.compile(r"\s+srcs:.*"),
    re.compile(r"\s+comment:.*"),
    re.compile(r"\s+bbox = \(\s*[-\d.]+,\s*[-\d.]+\s*\) - \(\s*[-\d.]+,\s*[-\d.]+\s*\) on Layer \S+"),
)


def parse_drc_report(text):
    """Violations in a detailed-route DRC report: one 'violation type:' line each.

    A clean route leaves the report empty. Any line of another shape is an error."""
    count = 0
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if not any(p.fullmatch(line) for p in _DRC_LINES):
            raise FlowError(f"DRC report line {n} is not a violation entry: {line!r}")
        if line.startswith("violation type:"):
            count += 1
    return count


_ROUTE_DONE = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.")
_ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")


def parse_route_log(text):
    """The last iteration's violation count in the detailed route's log."""
    if not _ROUTE_DONE.search(text):
        raise FlowError("route log has no 'Complete detail routing' line")
    counts = [m.group(1) for line in text.splitlines() if (m := _ROUTE_COUNT.search(line))]
    if not counts:
        raise FlowError("route log has no 'Number of violations' line")
    if not counts[-1].isdigit():
        raise FlowError(f"route log's violation count is not a number: {counts[-1]!r}")
    return int(counts[-1])


def drc_violations(report_text, log_text):
    """The report's count, which must agree with the route log's last count."""
    in_report, in_log = parse_drc_report(report_text), parse_route_log(log_text)
    if in_report != in_log:
        raise FlowError(f"DRC report lists {in_report} violations, route log says {in_log}")
    return in_report


def _block(lines, name):
    try:
        begin = lines.index(f"flow_sta begin {name}")
        end = lines.index(f"flow_sta end {name}")
    except ValueError:
        raise FlowError(f"timing output has no complete {name} block") from None
    if end < begin:
        raise FlowError(f"timing output's {name} block is garbled")
    return [l for l in lines[begin + 1:end] if l.strip()]


def _number(lines, name):
    pattern = re.compile(rf"flow_sta {name} = (.*)")
    found = [m.group(1).strip() for l in lines if (m := pattern.fullmatch(l))]
    if len(found) != 1:
        raise FlowError(f"timing output has {len(found)} '{name}' lines, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"{name} is not a number: {found[0]!r}") from None
    if not math.isfinite(value) or abs(value) >= SLACK_LIMIT_NS:
        raise FlowError(f"{name} = {found[0]}: no timed path (or not a slack)")
    return value


def parse_sta(text, corner):
    """{'setup': ns, 'hold': ns} from flow/sta.tcl's output at one corner.

    Fails on an error line, another corner, a check_setup warning (an unclocked or
    unconstrained path), a slew, load or fanout past the Liberty's limit, a net the
    SPEF left unannotated, or a slack that is missing, repeated or not a finite number."""
    lines = [l.rstrip() for l in text.splitlines()]
    errors = [l for l in lines if l.startswith("flow_sta error") or l.startswith("[ERROR")]
    if errors:
        raise FlowError(f"{corner}: {errors[0]}")
    corners = [l.split("=", 1)[1].strip() for l in lines if l.startswith("flow_sta corner =")]
    if corners != [corner]:
        raise FlowError(f"timing output is for corner(s) {corners}, expected {corner}")
    warnings = _block(lines, "check_setup")
    if warnings:
        raise FlowError(f"{corner}: check_setup: {warnings[0].strip()}")
    violators = _block(lines, "electrical")
    if violators:
        raise FlowError(f"{corner}: slew, load or fanout past the Liberty's limit: {violators[0].strip()}")
    annotation = _block(lines, "annotation")
    for kind in ("unannotated", "partially unannotated"):
        found = [m.group(1) for l in annotation
                 if (m := re.fullmatch(rf"Found (\d+) {kind} drivers\.", l.strip()))]
        if len(found) != 1:
            raise FlowError(f"{corner}: no count of {kind} drivers in the SPEF report")
        if int(found[0]):
            raise FlowError(f"{corner}: {found[0]} {kind} drivers: the SPEF does not cover the layout")
    return {"setup": _number(lines, "setup_slack_ns"), "hold": _number(lines, "hold_slack_ns")}


def worst(per_corner):
    """The worse (smaller) setup and hold slack over the slow and fast corners."""
    missing = [c for c in CORNERS if c not in per_corner]
    if missing:
        raise FlowError(f"no timing at corner(s) {', '.join(missing)}")
    return {kind: min(per_corner[c][kind] for c in CORNERS) for kind in ("setup", "hold")}


def figure_lines(drc, per_corner):
    """The bench's figures: the three judged ones first, then each corner's slacks."""
    w = worst(per_corner)
    lines = [f"drc_violations = {drc}",
             f"setup_slack_ns = {w['setup']:.4f}",
             f"hold_slack_ns = {w['hold']:.4f}"]
    for c in CORNERS:
        lines += [f"setup_slack_{c}_ns = {per_corner[c]['setup']:.4f}",
                  f"hold_slack_{c}_ns = {per_corner[c]['hold']:.4f}"]
    return lines


# ---- running ---------------------------------------------------------------

# A make that calls this script (`make -j2 check`) exports its job flags and jobserver
# in these; the flow's Makefile, run under them, starts its stages in parallel and
# stops on a stage file that no rule has made yet. The flow is a make of its own.
PARENT_MAKE_VARS = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")


def flow_env(environ):
    """The environment for the flow's make: the caller's, less a parent make's flags."""
    return {k: v for k, v in environ.items() if k not in PARENT_MAKE_VARS}


def run_flow(flow_home, pdk_root):
    for kind in ("results", "logs", "reports", "objects"):
        shutil.rmtree(stage_dir(kind), ignore_errors=True)
    os.makedirs(WORK_HOME, exist_ok=True)
    source = os.environ.get("SIGNOFF_NETLIST") or NETLIST
    pins = parse_lef_pins(read(os.path.join(pdk_root, KIT_LEF), "cell LEF"))
    verilog = os.path.join(WORK_HOME, f"{DESIGN}_netlist.v")
    with open(verilog, "w") as f:
        f.write(spice_to_verilog(read(source, "netlist"), DESIGN, pins))
    log = os.path.join(WORK_HOME, "make.log")
    cmd = ["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={CONFIG}",
           f"WORK_HOME={WORK_HOME}", f"SYNTH_NETLIST_FILES={verilog}", "NUM_CORES=1"]
    with open(log, "w") as out:
        rc = subprocess.call(cmd, stdout=out, stderr=subprocess.STDOUT,
                             env=flow_env(os.environ))
    if rc != 0:
        tail = read(log, "flow log").splitlines()[-15:]
        raise FlowError(f"the flow failed (make exit {rc}; {log}):\n  " + "\n  ".join(tail))


def openroad_exe(flow_home):
    exe = os.environ.get("OPENROAD_EXE") or os.path.join(
        flow_home, "..", "tools", "install", "OpenROAD", "bin", "openroad")
    return exe if os.access(exe, os.X_OK) else (shutil.which("openroad") or "openroad")


def time_corner(flow_home, pdk_root, corner, out_dir):
    results = stage_dir("results")
    env = dict(os.environ,
               FLOW_CORNER=corner,
               FLOW_LIB=os.path.join(pdk_root, KIT_LIB, CORNERS[corner]),
               FLOW_ODB=os.path.join(results, "6_final.odb"),
               FLOW_SPEF=os.path.join(results, "6_final.spef"),
               FLOW_SDC=SDC)
    for name in ("FLOW_LIB", "FLOW_ODB", "FLOW_SPEF", "FLOW_SDC"):
        if not os.path.isfile(env[name]):
            raise FlowError(f"{corner}: {env[name]} is missing")
    proc = subprocess.run([openroad_exe(flow_home), "-exit", "-no_init", "-threads", "1", STA_TCL],
                          env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(out_dir, f"sta_{corner}.log"), "w") as f:
        f.write(proc.stdout)
    if proc.returncode != 0:
        raise FlowError(f"{corner}: openroad exited {proc.returncode} "
                        f"({os.path.join(out_dir, f'sta_{corner}.log')})")
    return parse_sta(proc.stdout, corner)


def main():
    flow_home, pdk_root = os.environ.get("FLOW_HOME"), os.environ.get("PDK_ROOT")
    if not flow_home or not pdk_root:
        raise FlowError("FLOW_HOME and PDK_ROOT must be set")
    if not os.path.isfile(CONFIG):
        raise FlowError(f"{CONFIG} not found: run from the project root")
    out_dir = os.environ.get("SIGNOFF_DIR") or WORK_HOME
    os.makedirs(out_dir, exist_ok=True)

    wall, cpu = time.time(), os.times()
    run_flow(flow_home, pdk_root)
    drc = drc_violations(read(os.path.join(stage_dir("reports"), "5_route_drc.rpt"), "DRC report"),
                         read(os.path.join(stage_dir("logs"), "5_2_route.log"), "route log"))
    per_corner = {c: time_corner(flow_home, pdk_root, c, out_dir) for c in CORNERS}
    lines = figure_lines(drc, per_corner)
    end = os.times()
    cpu_s = (end.children_user + end.children_system) - (cpu.children_user + cpu.children_system)

    print("\n".join(lines))
    print(f"flow run: {time.time() - wall:.0f} s wall, {cpu_s:.0f} s CPU", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as e:
        print(f"flow: {e}", file=sys.stderr)
        sys.exit(1)
