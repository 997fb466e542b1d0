"""CI time table: what each bench of a `signoff run` cost, from its run folders.

    python3 tools/ci_time.py build/signoff/kabir_fold [build/signoff/npath_core ...]

Each run folder (OUT/spec/BENCH/CORNER[...]) holds the deck signoff wrote at the
run's start and the log ngspice (and the bench's post) wrote at its end, run.log, or
for a command bench its command.log: a run's wall time is the span of its files'
modification times. Prints a Markdown table:
bench, runs, minutes per run (least, most), minutes summed over its runs, and the
whole span of the configuration's runs. Fails (exit 1) on a folder with no runs.
"""

from __future__ import annotations

import os
import sys


def run_spans(out: str) -> dict[str, list[tuple[str, float, float]]]:
    """{bench: [(run, start, end)]} for every run folder under OUT/spec."""
    spec = os.path.join(out, "spec")
    if not os.path.isdir(spec):
        raise FileNotFoundError(f"{spec}: no spec folder (was `signoff run` made here?)")
    benches: dict[str, list[tuple[str, float, float]]] = {}
    for bench in sorted(os.listdir(spec)):
        bdir = os.path.join(spec, bench)
        if not os.path.isdir(bdir):
            continue
        for root, _dirs, files in os.walk(bdir):
            if "run.log" not in files and "command.log" not in files:
                continue
            times = [os.path.getmtime(os.path.join(root, f)) for f in files]
            benches.setdefault(bench, []).append((os.path.relpath(root, bdir), min(times), max(times)))
    if not benches:
        raise ValueError(f"{spec}: no run folder with a run.log or command.log")
    return benches


def table(out: str) -> str:
    benches = run_spans(out)
    rows = ["| bench | runs | minutes per run (least, most) | minutes, all runs | |",
            "|---|---|---|---|---|"]
    first = min(s for runs in benches.values() for _, s, _ in runs)
    last = max(e for runs in benches.values() for _, _, e in runs)
    for bench, runs in sorted(benches.items(), key=lambda kv: -sum(e - s for _, s, e in kv[1])):
        mins = [(e - s) / 60 for _, s, e in runs]
        rows.append(f"| {bench} | {len(runs)} | {min(mins):.1f}, {max(mins):.1f} | {sum(mins):.1f} | |")
    total = sum((e - s) / 60 for runs in benches.values() for _, s, e in runs)
    rows.append(f"| all | {sum(len(r) for r in benches.values())} | | {total:.1f} | "
                f"span {(last - first) / 60:.1f} min |")
    return "\n".join(rows)


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python3 tools/ci_time.py OUT [OUT ...]", file=sys.stderr)
        return 2
    try:
        for out in argv:
            print(f"### {out}\n\n{table(out)}\n")
    except (OSError, ValueError) as e:
        print(f"ci_time: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
