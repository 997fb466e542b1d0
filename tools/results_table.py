"""Results table of a `signoff run` (or `signoff sim`) for the README and datasheet.

    python3 tools/results_table.py build/signoff/kabir_fold/spec/values.csv [ROW ...]

Reads signoff's values.csv (row, where, value, unit, netlist) and prints a Markdown
table: one line per row, one column per corner, each cell the row's values at that
corner ("a / b" where the row runs at more than one point there, in signoff's
order), with the netlist (schematic, extracted) of the row's runs. Rows are given
in the order asked, or in the file's order. Fails (exit 1) on a missing or garbled
file, or on an asked row that the file does not hold.
"""

from __future__ import annotations

import csv
import sys

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
FIELDS = ["row", "where", "value", "unit", "netlist"]


def read_values(path: str) -> dict[str, dict]:
    """{row: {"unit": u, "netlist": set, corner: [values as printed]}} in file order."""
    rows: dict[str, dict] = {}
    with open(path, newline="") as f:
        reader = csv.reader(f)
        head = next(reader, None)
        if head != FIELDS:
            raise ValueError(f"{path}: header {head!r} is not {FIELDS!r}")
        for n, rec in enumerate(reader, start=2):
            if len(rec) != len(FIELDS):
                raise ValueError(f"{path}:{n}: {len(rec)} fields, expected {len(FIELDS)}")
            row, where, value, unit, netlist = rec
            corner = where.split()[0] if where else ""
            if corner not in CORNERS:
                raise ValueError(f"{path}:{n}: unknown corner in {where!r}")
            float(value)  # a garbled number fails here
            entry = rows.setdefault(row, {"unit": unit, "netlist": set()})
            entry.setdefault(corner, []).append(value)
            entry["netlist"].add(netlist)
    if not rows:
        raise ValueError(f"{path}: no values")
    return rows


def table(rows: dict[str, dict], order=None) -> str:
    order = list(order) if order else list(rows)
    missing = [r for r in order if r not in rows]
    if missing:
        raise ValueError("rows not in the file: " + ", ".join(missing))
    out = ["| row | unit | " + " | ".join(CORNERS) + " | netlist |",
           "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for r in order:
        e = rows[r]
        cells = [" / ".join(e.get(c, [])) or "-" for c in CORNERS]
        out.append(f"| {r} | {e['unit']} | " + " | ".join(cells) + f" | {', '.join(sorted(e['netlist']))} |")
    return "\n".join(out)


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python3 tools/results_table.py VALUES.csv [ROW ...]", file=sys.stderr)
        return 2
    try:
        print(table(read_values(argv[0]), argv[1:]))
    except (OSError, ValueError) as e:
        print(f"results_table: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
