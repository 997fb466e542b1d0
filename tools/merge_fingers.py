"""Merge the parallel fingers of an extracted netlist into one instance each.

    python3 tools/merge_fingers.py IN.spice OUT.spice

Magic gives each finger of a MOS as its own instance (a 4-finger switch comes out as four
`sg13_lv_nmos w=2.5u`). Fingers are parallel when they have the same model, gate, bulk, w,
l, ng and other parameters, and the same two channel nets (drain and source may be swapped:
the kit's PSP devices are symmetric). Each such group of k becomes one instance with m=k
and as/ad/ps/pd the group's per-net sums divided by k (a finger whose drain is the merged
device's source adds its ad to as). With capacitance-only extraction the fingers share
their nets, so the merge is exact: m copies of one finger with the mean junction areas
and perimeters carry the same channel and the same junction charge (linear in area and
perimeter) as the k fingers. Summing into w and ng instead is not exact: PSP takes the
junction perimeters of an NF-finger device differently, and a drain node of a 4-finger
switch lost 23% of its capacitance that way (design notes). The kit scales a mismatch
draw by 1/sqrt(m l w), so one merged instance has the whole device's threshold sigma.

Everything else (capacitors, cap_cmim, comments, .subckt/.ends) is kept in order; a
merged device takes the place of its first finger. A missing, empty or garbled netlist
is refused with a message and exit status 1.
"""
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)
SUMMED = ("as", "ad", "ps", "pd")


class NetlistError(Exception):
    pass


def value(text, where):
    m = NUM.match(text.strip())
    if not m:
        raise NetlistError(f"{where}: '{text}' is not a number")
    return float(m.group(1)) * SUFFIX.get((m.group(2) or "").lower(), 1.0)


def join_lines(text, path):
    lines = []
    for n, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{n}: continuation line with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:].strip())
        else:
            lines.append((n, raw.rstrip()))
    return lines


def parse_mos(line, where):
    """(name, [d, g, s, b], model, {param: value}) of a MOS instance line, else None."""
    fields = line.split()
    models = [i for i, f in enumerate(fields) if f.lower() in MOS_MODELS]
    if not fields[0].lower().startswith("x") or not models:
        return None
    i = models[0]
    if i != 5:
        raise NetlistError(f"{where}: a MOS needs four nets (d g s b) before its model")
    params = {}
    for f in fields[i + 1:]:
        if "=" not in f:
            raise NetlistError(f"{where}: '{f}' is not a name=value parameter")
        k, v = f.split("=", 1)
        params[k.lower()] = value(v, where)
    for k in ("w", "l"):
        if k not in params:
            raise NetlistError(f"{where}: MOS without {k}")
    params.setdefault("ng", 1.0)
    if params.get("m", 1.0) != 1.0:
        raise NetlistError(f"{where}: m={params['m']} is not merged (fingers are expected as m=1)")
    params.pop("m", None)
    return fields[0], fields[1:5], fields[i].lower(), params


def merge(text, path="netlist"):
    """The merged netlist text and (devices in, devices out)."""
    lines = join_lines(text, path)
    if not any(l.lower().startswith(".subckt") for _, l in lines):
        raise NetlistError(f"{path}: no .subckt line")
    if not any(l.lower().startswith(".ends") for _, l in lines):
        raise NetlistError(f"{path}: no .ends line (truncated?)")
    groups, order, out = {}, [], []
    n_in = 0
    for n, line in lines:
        mos = parse_mos(line, f"{path}:{n}") if line and line[0] in "xX" else None
        if mos is None:
            out.append(line)
            continue
        n_in += 1
        name, (d, g, s, b), model, p = mos
        rest = tuple(sorted((k, v) for k, v in p.items() if k not in SUMMED))
        key = (model, g, b, frozenset((d, s)), rest)
        if key not in groups:
            groups[key] = {"name": name, "d": d, "s": s, "model": model, "g": g, "b": b,
                           "rest": rest, "k": 0, **{k: 0.0 for k in SUMMED}}
            order.append(key)
            out.append(key)
        m = groups[key]
        same = d == m["d"]
        m["k"] += 1
        m["ad"] += p.get("ad" if same else "as", 0.0)
        m["as"] += p.get("as" if same else "ad", 0.0)
        m["pd"] += p.get("pd" if same else "ps", 0.0)
        m["ps"] += p.get("ps" if same else "pd", 0.0)
    if n_in == 0:
        raise NetlistError(f"{path}: no MOS instance found")
    text_out = []
    for item in out:
        if isinstance(item, str):
            text_out.append(item)
            continue
        m = groups[item]
        rest = dict(m["rest"])
        params = [f"w={rest.pop('w'):.9g}", f"l={rest.pop('l'):.9g}", f"ng={int(rest.pop('ng'))}",
                  f"m={m['k']}"]
        params += [f"{k}={m[k] / m['k']:.9g}" for k in ("ad", "as", "pd", "ps")]
        params += [f"{k}={v:.9g}" for k, v in rest.items()]
        text_out.append(f"{m['name']} {m['d']} {m['g']} {m['s']} {m['b']} {m['model']} " + " ".join(params))
    return "\n".join(text_out) + "\n", (n_in, len(order))


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py IN.spice OUT.spice", file=sys.stderr)
        return 2
    src, dst = argv[1], argv[2]
    try:
        with open(src) as f:
            text = f.read()
        if not text.strip():
            raise NetlistError(f"{src}: empty file")
        merged, (n_in, n_out) = merge(text, src)
    except (OSError, NetlistError) as e:
        print(f"merge_fingers: error: {e}", file=sys.stderr)
        return 1
    with open(dst, "w") as f:
        f.write(f"* {dst}: {src} with parallel fingers merged ({n_in} MOS in, {n_out} out)\n")
        f.write(merged)
    print(f"merge_fingers: {n_in} MOS -> {n_out} ({dst})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
