"""tools/merge_fingers.py on small netlists with known merges (tests/cases/merge_*)."""
import os
import subprocess
import sys

import pytest

from tools.merge_fingers import NetlistError, merge

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
TOOL = os.path.join(os.path.dirname(CASES), "..", "tools", "merge_fingers.py")


def devices(text):
    out = {}
    for line in text.splitlines():
        f = line.split()
        if f and f[0].startswith("X") and "=" in line and ("nmos" in line or "pmos" in line):
            out[f[0]] = (f[1:5], {k: float(v) for k, v in (p.split("=") for p in f[6:])})
    return out


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def test_fingers_merge_with_sums_per_net():
    text, (n_in, n_out) = merge(case("merge_fingers.spice"))
    assert (n_in, n_out) == (8, 4)
    d = devices(text)
    nets, p = d["X0"]
    assert nets == ["a", "g1", "b", "vss"]
    assert p["w"] == pytest.approx(2.5e-6) and p["ng"] == 1 and p["m"] == 4
    assert p["l"] == pytest.approx(0.13e-6)
    # drain a: X0 ad 0.85 + X1 as 0.85 + X2 ad 0.475 + X3 as 0.475 (swapped fingers count
    # by net), over m = 4
    assert p["ad"] == pytest.approx(2.65e-12 / 4) and p["as"] == pytest.approx(1.9e-12 / 4)
    assert p["pd"] == pytest.approx(17.12e-6 / 4) and p["ps"] == pytest.approx(11.52e-6 / 4)
    assert p["pre_layout"] == 0


def test_swapped_pmos_pair_and_unequal_sums_in_both_orders():
    d = devices(merge(case("merge_fingers.spice"))[0])
    nets, p = d["X4"]
    assert nets == ["vdd", "g2", "a", "vdd"]
    assert p["w"] == pytest.approx(2e-6) and p["m"] == 2
    # drain vdd: X4 ad 0.38 + X5 as 0.38; source a: X4 as 0.68 + X5 ad 0.68; over m = 2
    assert p["ad"] == pytest.approx(0.38e-12) and p["as"] == pytest.approx(0.68e-12)
    assert p["pd"] == pytest.approx(2.38e-6) and p["ps"] == pytest.approx(4.68e-6)


def test_other_gate_and_other_finger_width_stay_apart():
    text = merge(case("merge_fingers.spice"))[0]
    d = devices(text)
    assert set(d) == {"X0", "X4", "X6", "X7"}
    assert d["X6"][0] == ["a", "g2", "b", "vss"] and d["X6"][1]["w"] == pytest.approx(1e-6)
    assert d["X7"][1]["w"] == pytest.approx(1.5e-6) and d["X7"][1]["m"] == 1
    assert "X8 a b cap_cmim w=28.9u l=28.9u" in text
    assert "Cw0 a vss 1.5e-15" in text and text.rstrip().endswith(".ends core")


@pytest.mark.parametrize("name, says", [
    ("merge_fingers_truncated.spice", "no .ends"),
    ("merge_fingers_garbled.spice", "not a number"),
])
def test_garbled_netlists_are_refused(name, says):
    with pytest.raises(NetlistError, match=says):
        merge(case(name), name)


def test_command_fails_on_a_missing_or_garbled_file(tmp_path):
    out = tmp_path / "out.spice"
    for src in (str(tmp_path / "missing.spice"), os.path.join(CASES, "merge_fingers_garbled.spice")):
        r = subprocess.run([sys.executable, TOOL, src, str(out)], capture_output=True, text=True)
        assert r.returncode == 1 and "error" in r.stderr
        assert not out.exists()
    r = subprocess.run([sys.executable, TOOL, os.path.join(CASES, "merge_fingers.spice"), str(out)],
                       capture_output=True, text=True)
    assert r.returncode == 0 and "8 MOS -> 4" in r.stdout and out.exists()
