"""A cell-level SPICE subcircuit as structural Verilog.

The sequencer that the benches simulate is a SPICE netlist of kit cells (Yosys, then
tools/netlist_spice.py; signoff hands it over in $SIGNOFF_NETLIST). The logic bench's
reset test (kabir.logic) and the stock flow (flow/run.py) take that same netlist, as
Verilog, so that what they judge is the circuit the other benches judge.

    subckt_verilog(text, top, pin_kind=..., outputs=..., origin=...)

Each instance X<name> NETS CELL becomes instance <name> of CELL, its nets connected to
CELL's pins in the order of CELL's own .subckt in the same text, by name in Verilog;
supply pins drop out, and the nets
on them are the supplies and leave the port list. A port is an output if it is in
`outputs`, or (without `outputs`) if it meets a cell pin of kind "output". Anything
but a cell instance in `top`, a cell without its .subckt, a pin count that differs
from it, a pin of no kind, a supply net on a signal pin, or a port that reaches no
cell pin (unless loose_ports) is a ValueError.
"""

from __future__ import annotations

import re

SUPPLY_PINS = ("VDD", "VSS")  # the kit cells' supply pins in SPICE (none in their Verilog)


def cards(text: str) -> list[list[str]]:
    """SPICE cards as word lists: comments dropped, '+' continuations joined."""
    out: list[list[str]] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise ValueError("netlist: a continuation line before any card")
            out[-1].extend(line[1:].split())
        else:
            out.append(line.split())
    return out


def vid(net: str) -> str:
    """A net name as a Verilog identifier (escaped where it is not a plain one)."""
    return net if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", net) else "\\" + net + " "


def _supply_by_name(cell: str, pin: str) -> str:
    return "power" if pin.upper() in SUPPLY_PINS else "signal"


def subckt_verilog(text: str, top: str, pin_kind=_supply_by_name, outputs=None, origin: str = "",
                   loose_ports: bool = False) -> str:
    """The subcircuit `top` as a structural Verilog module (module doc); loose_ports
    lets a port reach no cell pin (the caller checks the port list itself)."""
    subckts: dict[str, tuple[list[str], list[list[str]]]] = {}
    current = None
    for words in cards(text):
        key = words[0].lower()
        if key == ".subckt":
            if len(words) < 2:
                raise ValueError("netlist: .subckt without a name")
            current = words[1]
            subckts[current] = ([w for w in words[2:] if "=" not in w], [])
        elif key == ".ends":
            current = None
        elif current is not None:
            subckts[current][1].append(words)
    if top not in subckts:
        raise ValueError(f"netlist: no .subckt {top}")
    ports, body = subckts[top]
    if not body:
        raise ValueError(f"netlist: .subckt {top} is empty")
    instances, supplies, signals, driven = [], set(), set(), set()
    for words in body:
        if words[0][0] not in "xX":
            raise ValueError(f"netlist: {top} holds a device that is not a cell: {' '.join(words)}")
        nets = [w for w in words[1:] if "=" not in w]
        cell = nets.pop() if nets else ""
        if cell not in subckts:
            raise ValueError(f"netlist: cell {cell} has no .subckt (instance {words[0]})")
        pins = subckts[cell][0]
        if len(nets) != len(pins):
            raise ValueError(f"netlist: {words[0]} gives {len(nets)} nets to {cell}'s {len(pins)} pins")
        conn = []
        for pin, net in zip(pins, nets):
            kind = pin_kind(cell, pin)
            if kind is None:
                raise ValueError(f"netlist: pin {pin} of {cell} has no known kind")
            if kind == "power":
                supplies.add(net)
                continue
            if kind == "output":
                driven.add(net)
            signals.add(net)
            conn.append((pin, net))
        instances.append((words[0][1:] or words[0], cell, conn))  # the name without SPICE's X
    both = supplies & signals
    if both:
        raise ValueError(f"netlist: supply net(s) {sorted(both)} also reach signal pins")
    io = [p for p in ports if p not in supplies]
    loose = [p for p in io if p not in signals]
    if loose and not loose_ports:
        raise ValueError(f"netlist: port(s) {loose} of {top} reach no cell pin")
    outs = set(outputs) if outputs is not None else driven
    head = f"// {top}: written{' by ' + origin if origin else ''} from the simulated SPICE netlist, do not edit"
    out = [head, f"module {vid(top)} ({', '.join(vid(p) for p in io)});"]
    out += [f"  {'output' if p in outs else 'input'} {vid(p)};" for p in io]
    out += [f"  wire {vid(n)};" for n in sorted(signals - set(io))]
    for name, cell, conn in instances:
        pins = ", ".join(f".{pin}({vid(net)})" for pin, net in conn)
        out.append(f"  {cell} {vid(name)} ({pins});")
    out.append("endmodule")
    return "\n".join(out) + "\n"
