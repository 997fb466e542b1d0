"""kabir.logic: the counts from the logic bench's and the reset test's output
(tests/cases/logic_*), errors on missing, garbled or unfinished output, seq's gate
netlist as Verilog (tests/cases/logic_seq.spice), and the command's exit with no figure
when a run is missing or fails (stand-in scripts, no simulator)."""

import os
import stat

import pytest

from conftest import CASES
from kabir import logic
from kabir.logic import LogicError, netlist_verilog, parse_logic, parse_reset


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


# ---- the logic bench's output ----------------------------------------------

def test_pass():
    assert parse_logic(case("logic_pass.txt")) == (0, 37733)


def test_three_failures():
    assert parse_logic(case("logic_fail3.txt")) == (3, 37733)


def test_missing_closing_line_is_an_error():
    with pytest.raises(LogicError, match="did not finish"):
        parse_logic(case("logic_unfinished.txt"))


def test_garbled_count_is_an_error():
    with pytest.raises(LogicError, match="not a count"):
        parse_logic(case("logic_garbled.txt"))


@pytest.mark.parametrize("text, match", [
    ("checks = 10\n", "no 'failures"),
    ("failures = -1\nchecks = 10\n", "not a count"),
    ("failures = 1.5\nchecks = 10\n", "not a count"),
    ("failures = 0\nchecks = \n", "not a count"),
    ("failures = 0\nchecks = 0\n", "checked nothing"),
    ("failures = 11\nchecks = 10\n", "exceeds"),
    ("checks = 10\nfailures = 0\n", "comes before"),
    ("failures = 0\nfailures = 0\nchecks = 10\n", "printed twice"),
    ("", "no 'failures"),
])
def test_bad_logic_output(text, match):
    with pytest.raises(LogicError, match=match):
        parse_logic(text)


def test_names_are_whole_words():
    # "total_failures = 0" is not the count, and the count is read, not the first number
    assert parse_logic("total_failures = 9\nfailures = 2\nchecks = 40\n") == (2, 40)
    assert parse_logic("failures = 40\nchecks = 41\n") == (40, 41)


# ---- the reset test's output -----------------------------------------------

def test_reset_pass():
    assert parse_reset(case("logic_reset_pass.txt")) == (0, 120)


def test_reset_two_unknown():
    assert parse_reset(case("logic_reset_2.txt")) == (2, 120)


def test_reset_unfinished_is_an_error():
    with pytest.raises(LogicError, match="did not finish"):
        parse_reset(case("logic_reset_unfinished.txt"))


def test_outputs_not_swapped():
    # each parser wants its own bench's lines
    with pytest.raises(LogicError, match="no 'unknown_outputs"):
        parse_reset(case("logic_pass.txt"))
    with pytest.raises(LogicError, match="no 'failures"):
        parse_logic(case("logic_reset_pass.txt"))


# ---- the gate netlist as Verilog --------------------------------------------

def test_netlist_verilog_known_instances():
    v = netlist_verilog(case("logic_seq.spice"))
    assert v.count(" sg13g2_") == 31
    # pins by the cell's .subckt order, supplies dropped
    assert ("sg13g2_dfrbpq_1 _auto_ff_cc_337_slice_155 (.Q(en_meta), .CLK(clk50), .D(en), .RESET_B(rst_n));"
            in v)
    assert "sg13g2_lgcp_1 u_icg (.GCLK(clk_g), .CLK(clk50), .GATE(gate_on));" in v
    assert "sg13g2_inv_1 _abc_412_auto_blifparse_cc_397_parse_blif_415 (.Y(ring_load), .A(ring_load_n));" in v
    assert "module seq (clk50, rst_n, en, bias_en, ring_load, clk_en, ready);" in v
    assert "input rst_n;" in v and "output ready;" in v
    assert "vdd" not in v and "VDD" not in v


CELL = ".subckt sg13g2_inv_1 Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n"
PORTS = ".subckt seq vdd vss clk50 rst_n en bias_en ring_load clk_en ready\n"


def test_netlist_pin_order_follows_the_cell():
    # the same instance, on a cell whose .subckt lists A before Y
    swapped = CELL.replace("Y A VDD VSS", "A Y VDD VSS")
    text = swapped + PORTS + "X1 n1 ready vdd vss sg13g2_inv_1\n+ \n.ends\n"
    assert "(.A(n1), .Y(ready))" in netlist_verilog(text)
    text = CELL + PORTS + "X1 n1 ready vdd vss sg13g2_inv_1\n.ends\n"
    assert "(.Y(n1), .A(ready))" in netlist_verilog(text)


def test_netlist_escapes_odd_names():
    text = CELL + PORTS + "X1 a.b[0] ready vdd vss sg13g2_inv_1\n.ends\n"
    assert "\\a.b[0] " in netlist_verilog(text)


@pytest.mark.parametrize("text, match", [
    (CELL, "no .subckt seq"),
    (CELL + PORTS + ".ends\n", "empty"),
    (CELL + PORTS + "XM1 ready en vss vss sg13_lv_nmos w=1u l=0.13u\n.ends\n", "no .subckt"),
    (CELL + PORTS + "M1 ready en vss vss sg13_lv_nmos w=1u l=0.13u\n.ends\n", "not a cell"),
    (CELL + PORTS + "X1 ready en vdd sg13g2_inv_1\n.ends\n", "3 nets to sg13g2_inv_1's 4 pins"),
    (CELL + PORTS + "X1 ready vdd vdd vss sg13g2_inv_1\n.ends\n", "supply net"),
    (CELL + PORTS.replace(" ready\n", "\n") + "X1 clk_en en vdd vss sg13g2_inv_1\n.ends\n", "signal ports"),
    (CELL + PORTS.replace(" ready\n", " ready extra\n") + "X1 ready en vdd vss sg13g2_inv_1\n.ends\n",
     "signal ports"),
])
def test_bad_netlist(text, match):
    with pytest.raises(LogicError, match=match):
        netlist_verilog(text)


# ---- the command: no figure unless both runs finish ------------------------

def script(path, text, rc=0):
    """An executable stand-in that prints text and exits with rc."""
    path.write_text("#!/bin/sh\ncat <<'EOF'\n" + text + "EOF\nexit %d\n" % rc)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


@pytest.fixture
def fake(tmp_path, monkeypatch):
    """fake(logic_text, logic_rc, reset_text, reset_rc, compile_rc=0): stand-ins for
    the logic bench, Icarus' compile and its run, on the committed seq netlist."""

    def _fake(logic_text, logic_rc, reset_text, reset_rc, compile_rc=0):
        bindir = tmp_path / "bin"
        bindir.mkdir(exist_ok=True)
        monkeypatch.setattr(logic, "LOGIC_BIN", script(tmp_path / "Vlogic_tb", logic_text, logic_rc))
        script(bindir / "iverilog", "", compile_rc)
        script(bindir / "vvp", reset_text, reset_rc)
        monkeypatch.setenv("PATH", str(bindir) + os.pathsep + os.environ["PATH"])
        monkeypatch.setenv("SIGNOFF_NETLIST", os.path.join(CASES, "logic_seq.spice"))
        return str(tmp_path / "run")

    return _fake


def test_command_prints_both_counts(fake, capsys):
    work = fake(case("logic_fail3.txt"), 0, case("logic_reset_2.txt"), 0)
    assert logic.main(["--workdir", work]) == 0
    out = capsys.readouterr().out
    assert "failures = 3\n" in out and "unknown_outputs = 2\n" in out
    # the reset test's netlist is the one signoff gives
    with open(os.path.join(work, "seq_netlist.v")) as f:
        assert f.read() == netlist_verilog(case("logic_seq.spice"))


PASS_L, PASS_R = "failures = 0\nchecks = 10\n", "unknown_outputs = 0\nsamples = 8\n"


@pytest.mark.parametrize("logic_text, logic_rc, reset_text, reset_rc, compile_rc", [
    (PASS_L, 1, PASS_R, 0, 0),  # the logic bench crashes
    (PASS_L, 0, PASS_R, 1, 0),  # the reset test crashes
    (PASS_L, 0, PASS_R, 0, 1),  # the netlist does not compile
    ("failures = 0\n", 0, PASS_R, 0, 0),  # did not finish
    (PASS_L, 0, "unknown_outputs = 0\n", 0, 0),  # did not finish
    ("failures = zero\nchecks = 10\n", 0, PASS_R, 0, 0),  # garbled
])
def test_command_fails_with_no_figure(fake, capsys, logic_text, logic_rc, reset_text, reset_rc, compile_rc):
    work = fake(logic_text, logic_rc, reset_text, reset_rc, compile_rc)
    assert logic.main(["--workdir", work]) == 1
    cap = capsys.readouterr()
    assert "=" not in cap.out
    assert "kabir.logic: error" in cap.err


def test_command_missing_binary(fake, tmp_path, monkeypatch, capsys):
    work = fake(PASS_L, 0, PASS_R, 0)
    monkeypatch.setattr(logic, "LOGIC_BIN", str(tmp_path / "absent"))
    assert logic.main(["--workdir", work]) == 1
    cap = capsys.readouterr()
    assert "=" not in cap.out
    assert "missing" in cap.err


def test_command_missing_netlist(fake, tmp_path, monkeypatch, capsys):
    work = fake(PASS_L, 0, PASS_R, 0)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    assert logic.main(["--workdir", work]) == 1
    cap = capsys.readouterr()
    assert "=" not in cap.out
    assert "missing" in cap.err
