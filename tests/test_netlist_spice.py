"""tools/netlist_spice.py: kit port order, supplies, and the netlists it must refuse."""
import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import netlist_spice as ns  # noqa: E402

KIT = """* two cells in the kit's own port order
.subckt sg13g2_inv_1 Y A VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
XP Y A VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends
.subckt sg13g2_buf_1 X A VDD VSS
+ extra=1
XN X A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
"""


def design(ports, cells, netnames):
    return {"modules": {"top": {"attributes": {"top": 1}, "ports": ports, "cells": cells,
                                "netnames": netnames}}}


def write(tmp_path, d):
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT)
    j = tmp_path / "d.json"
    j.write_text(json.dumps(d))
    out = tmp_path / "out.spice"
    ns.write(str(j), str(out), str(kit))
    return out.read_text()


def inv_design():
    return design(
        {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3]}},
        {"u1": {"type": "sg13g2_inv_1", "connections": {"A": [2], "Y": [3]}}},
        {"a": {"bits": [2]}, "y": {"bits": [3]}})


def test_kit_port_order_and_supplies(tmp_path):
    text = write(tmp_path, inv_design())
    assert ".subckt top vdd vss a y" in text
    # kit order is Y A VDD VSS: output first, then input, then the supplies
    assert "Xu1 y a vdd vss sg13g2_inv_1" in text
    assert ".subckt sg13g2_inv_1 Y A VDD VSS" in text


def test_ports_sharing_a_net_are_refused(tmp_path):
    d = inv_design()
    d["modules"]["top"]["ports"]["z"] = {"direction": "output", "bits": [3]}
    with pytest.raises(ns.NetlistError, match="one net"):
        write(tmp_path, d)


def test_constant_pin_is_refused(tmp_path):
    d = inv_design()
    d["modules"]["top"]["cells"]["u1"]["connections"]["A"] = ["1"]
    with pytest.raises(ns.NetlistError, match="constant"):
        write(tmp_path, d)


def test_unknown_cell_is_refused(tmp_path):
    d = inv_design()
    d["modules"]["top"]["cells"]["u1"]["type"] = "sg13g2_nokit_1"
    with pytest.raises(ns.NetlistError, match="not in the kit"):
        write(tmp_path, d)


def test_missing_kit_file(tmp_path):
    j = tmp_path / "d.json"
    j.write_text(json.dumps(inv_design()))
    with pytest.raises(ns.NetlistError, match="not found"):
        ns.write(str(j), str(tmp_path / "o.spice"), str(tmp_path / "missing.spice"))


def test_garbled_json_fails_in_main(tmp_path, capsys):
    j = tmp_path / "d.json"
    j.write_text("{ not json")
    assert ns.main(["netlist_spice.py", str(j), str(tmp_path / "o.spice")]) == 1
    assert "netlist_spice:" in capsys.readouterr().err
