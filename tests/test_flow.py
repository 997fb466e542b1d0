"""flow/run.py's parsing: DRC counts from the detailed route's report and log, slacks
from flow/sta.tcl's output at each corner, the worse of slow and fast, and errors on
missing, garbled or incomplete input (tests/cases/flow_*). The flow itself is not run."""

import importlib.util
import os

import pytest

from conftest import CASES

_spec = importlib.util.spec_from_file_location(
    "flow_run", os.path.join(os.path.dirname(CASES), "..", "flow", "run.py"))
run = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(run)
FlowError = run.FlowError


def case(name):
    return run.read(os.path.join(CASES, name), "test case")


def sta(name, corner):
    return run.parse_sta(case(name), corner)


# ---- DRC -------------------------------------------------------------------

def test_drc_report_counts_violations():
    assert run.parse_drc_report(case("flow_drc_3.rpt")) == 3
    assert run.parse_drc_report("") == 0


def test_route_log_takes_the_last_iteration():
    # iterations report 25, 2, then 0 (or 3): the last count, not the first or largest
    assert run.parse_route_log(case("flow_route_0.log")) == 0
    assert run.parse_route_log(case("flow_route_3.log")) == 3


def test_drc_violations_agree_or_fail():
    assert run.drc_violations("", case("flow_route_0.log")) == 0
    assert run.drc_violations(case("flow_drc_3.rpt"), case("flow_route_3.log")) == 3
    with pytest.raises(FlowError, match="lists 3 violations, route log says 0"):
        run.drc_violations(case("flow_drc_3.rpt"), case("flow_route_0.log"))
    with pytest.raises(FlowError, match="lists 0 violations, route log says 3"):
        run.drc_violations("", case("flow_route_3.log"))


def test_drc_garbled_or_unfinished_fails():
    with pytest.raises(FlowError, match="line 6 is not a violation entry"):
        run.parse_drc_report(case("flow_drc_truncated.rpt"))
    with pytest.raises(FlowError, match="Complete detail routing"):
        run.parse_route_log(case("flow_route_unfinished.log"))
    with pytest.raises(FlowError, match="not a number"):
        run.parse_route_log(case("flow_route_garbled.log"))
    with pytest.raises(FlowError, match="no 'Number of violations'"):
        run.parse_route_log("[INFO DRT-0198] Complete detail routing.\n")


def test_missing_report_fails():
    with pytest.raises(FlowError, match="DRC report .*5_route_drc.rpt cannot be read"):
        run.read(os.path.join(CASES, "no_such_dir", "5_route_drc.rpt"), "DRC report")


# ---- slacks ----------------------------------------------------------------

def test_sta_known_slacks():
    assert sta("flow_sta_slow.txt", "slow") == pytest.approx(
        {"setup": 4.153411510059898, "hold": 0.37118570379093435}, abs=1e-12)
    assert sta("flow_sta_fast.txt", "fast") == pytest.approx(
        {"setup": 4.648472849328631, "hold": 0.12370177454722606}, abs=1e-12)
    # negative slacks keep their sign
    assert sta("flow_sta_fast_miss.txt", "fast") == {"setup": -0.25, "hold": -0.042}


@pytest.mark.parametrize("slow, fast, setup, hold", [
    # setup worst at slow, hold worst at fast
    ("flow_sta_slow.txt", "flow_sta_fast.txt", 4.153411510059898, 0.12370177454722606),
    # both worst at slow, negative
    ("flow_sta_slow_miss.txt", "flow_sta_fast.txt", -0.8, -0.015),
    # both worst at fast, negative
    ("flow_sta_slow.txt", "flow_sta_fast_miss.txt", -0.25, -0.042),
])
def test_worst_of_slow_and_fast_in_both_orders(slow, fast, setup, hold):
    s, f = sta(slow, "slow"), sta(fast, "fast")
    for per_corner in ({"slow": s, "fast": f}, {"fast": f, "slow": s}):
        assert run.worst(per_corner) == {"setup": setup, "hold": hold}


def test_figure_lines():
    per_corner = {"fast": sta("flow_sta_fast_miss.txt", "fast"),
                  "slow": sta("flow_sta_slow.txt", "slow")}
    assert run.figure_lines(0, per_corner) == [
        "drc_violations = 0",
        "setup_slack_ns = -0.2500",
        "hold_slack_ns = -0.0420",
        "setup_slack_slow_ns = 4.1534",
        "hold_slack_slow_ns = 0.3712",
        "setup_slack_fast_ns = -0.2500",
        "hold_slack_fast_ns = -0.0420",
    ]


def test_a_missing_corner_fails():
    with pytest.raises(FlowError, match="no timing at corner.*fast"):
        run.worst({"slow": sta("flow_sta_slow.txt", "slow")})


@pytest.mark.parametrize("name, corner, message", [
    ("flow_sta_garbled.txt", "slow", "setup_slack_ns is not a number: '4.15.3'"),
    ("flow_sta_no_hold.txt", "slow", "0 'hold_slack_ns' lines"),
    ("flow_sta_no_path.txt", "fast", "no timed path"),
    ("flow_sta_slow.txt", "fast", r"corner\(s\) \['slow'\], expected fast"),
    ("flow_sta_unconstrained.txt", "slow", "unconstrained endpoint"),
    ("flow_sta_unannotated.txt", "slow", "4 unannotated drivers"),
    ("flow_sta_slew.txt", "slow", "past the Liberty's limit"),
])
def test_sta_bad_output_fails(name, corner, message):
    with pytest.raises(FlowError, match=message):
        sta(name, corner)


def test_sta_error_and_truncated_output_fail():
    text = case("flow_sta_slow.txt")
    with pytest.raises(FlowError, match="FLOW_SPEF is unset"):
        run.parse_sta("flow_sta error: FLOW_SPEF is unset or names no readable file\n", "slow")
    cut = text[:text.index("flow_sta end check_setup")]
    with pytest.raises(FlowError, match="no complete check_setup block"):
        run.parse_sta(cut, "slow")
    twice = text + "flow_sta setup_slack_ns = 9.0\n"
    with pytest.raises(FlowError, match="2 'setup_slack_ns' lines"):
        run.parse_sta(twice, "slow")


# ---- the simulated netlist as the flow's input -----------------------------

def cells():
    return run.parse_lef_pins(case("flow_cells.lef"))


def test_lef_pins():
    assert cells() == {
        "inv": {"A": "input", "Y": "output", "VDD": "power", "VSS": "power"},
        "dff": {"CLK": "input", "D": "input", "Q": "output", "VDD": "power", "VSS": "power"},
    }
    with pytest.raises(FlowError, match="no MACRO"):
        run.parse_lef_pins("VERSION 5.8 ;\n")


def test_spice_to_verilog_known_netlist():
    # pins follow each cell's .subckt order (Q CLK D, not the LEF's), a continued
    # line is joined, supplies drop out, q is an output that is also read inside
    assert run.spice_to_verilog(case("flow_netlist.spice"), "top", cells()) == case("flow_netlist.v")


@pytest.mark.parametrize("edit, message", [
    (("Xu_out qn q vdd vss inv", "Xu_out qn q vdd vss nand"), "cell nand has no .subckt"),
    (("Xu_out qn q vdd vss inv", "Xu_out qn vdd vss inv"), "gives 3 nets to inv's 4 pins"),
    (("Xu_out qn q vdd vss inv", "R1 qn q 1k"), "not a cell"),
    (("Xu_out qn q vdd vss inv", "Xu_out qn q vdd q inv"), r"supply net\(s\) \['q'\]"),
    ((".subckt top vdd vss clk d q qn", ".subckt top vdd vss clk d q qn spare"), r"\['spare'\] of top reach no cell"),
    ((".subckt top", ".subckt other"), "no .subckt top"),
])
def test_spice_to_verilog_bad_netlist_fails(edit, message):
    text = case("flow_netlist.spice")
    assert edit[0] in text
    with pytest.raises(FlowError, match=message):
        run.spice_to_verilog(text.replace(edit[0], edit[1]), "top", cells())


def test_each_signoff_run_has_its_own_work_home():
    main = run.work_home(None)
    a = run.work_home("build/signoff/kabir_fold/spec/flow/tt")
    b = run.work_home(os.path.abspath("build/signoff/kabir_fold/faults/fault_logic/flow/tt"))
    assert main == os.path.join("build", "flow", "main")
    assert a == os.path.join("build", "flow", "kabir_fold_spec_flow_tt")
    assert len({main, a, b}) == 3 and all(p.startswith("build/flow/") for p in (a, b))


# ---- the flow's make: a make of its own ------------------------------------

def test_flow_make_gets_no_parent_make_flags(tmp_path, monkeypatch):
    # Under `make -j2 check` the caller's MAKEFLAGS carries -j2 and a jobserver; the
    # flow's make, given them, ran its stages in parallel and stopped on a missing
    # 2_1_floorplan.sdc. A stand-in make records what it got and fails, so that the
    # failure's message is checked as well.
    kit_lef = tmp_path / "pdk" / run.KIT_LEF
    kit_lef.parent.mkdir(parents=True)
    kit_lef.write_text(case("flow_cells.lef"))
    netlist = tmp_path / "seq.spice"
    netlist.write_text(case("flow_netlist.spice").replace("top", run.DESIGN))
    bindir = tmp_path / "bin"
    bindir.mkdir()
    seen = tmp_path / "seen.txt"
    (bindir / "make").write_text(
        "#!/bin/sh\n"
        f"echo \"MAKEFLAGS=${{MAKEFLAGS-unset}} MAKELEVEL=${{MAKELEVEL-unset}} KEEP=$KEEP\" > {seen}\n"
        "echo 'stand-in make: stopped'\nexit 2\n")
    (bindir / "make").chmod(0o755)
    monkeypatch.setenv("PATH", str(bindir) + os.pathsep + os.environ["PATH"])
    monkeypatch.setenv("MAKEFLAGS", " -j2 --jobserver-auth=fifo:/tmp/GMfifo1")
    monkeypatch.setenv("MAKELEVEL", "1")
    monkeypatch.setenv("KEEP", "kept")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setattr(run, "WORK_HOME", str(tmp_path / "work"))
    with pytest.raises(FlowError, match=r"make exit 2.*\n.*stand-in make: stopped"):
        run.run_flow("/nonexistent-flow", str(tmp_path / "pdk"))
    assert seen.read_text().split() == ["MAKEFLAGS=unset", "MAKELEVEL=unset", "KEEP=kept"]
    assert os.environ["MAKEFLAGS"].startswith(" -j2")  # the caller's own is untouched
