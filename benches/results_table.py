#!/usr/bin/env python3
"""Generator of the README's results table, from one `signoff run` (or `signoff sim`).

Reads the run's values (benches/run_values.py: spec/values.csv, and for a row that signoff
left without a value because some corner printed none, each point's log), the rows' limits
from the configuration (the locked limits file and the project's own rows), and
signoff/pending. For each row it prints the worst value at each corner (over its temperatures
and other `at` points), or the bench's word where it printed a reason in place of the figure,
the limit, and whether the row was met, not met or not measured (and whether signoff/pending
lists it, where its reason stands). Stretch rows are marked.

    python3 benches/results_table.py RUN_FOLDER "name of the run" > table.md
"""
import os
import sys
import tomllib

import run_values

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def rows():
    out = []
    for path in ("signoff/ruftxsynth.limits.toml", "signoff/ruftxsynth.toml"):
        with open(os.path.join(ROOT, path), "rb") as f:
            out += tomllib.load(f).get("spec", [])
    return out


def pending():
    out = {}
    for line in open(os.path.join(ROOT, "signoff", "pending")):
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.strip().partition(" ")
            out[key] = reason.strip()
    return out


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    run, label = sys.argv[1], sys.argv[2]
    specs = rows()
    try:
        values = run_values.values(run, specs)
    except (OSError, ValueError) as e:
        sys.exit(f"results_table: {e}")
    pend = pending()
    print(f"From {label}. Worst value at each corner over the row's temperatures and points.\n")
    print("| row | limit | tt | ss | ff | status |")
    print("|---|---|---|---|---|---|")
    for s in specs:
        name = s["name"]
        lo, hi = s.get("min"), s.get("max")
        unit = s.get("unit", "")
        limit = " ".join(p for p in (f"≥ {lo}" if lo is not None else "",
                                      f"≤ {hi}" if hi is not None else "") if p) + f" {unit}"
        cells, missed, unmeasured = [], False, False
        for corner in run_values.CORNERS:
            vs = values.get(name, {}).get(corner)
            if not vs:
                cells.append("–")
                unmeasured |= corner in s.get("corners", run_values.CORNERS)
                continue
            if isinstance(vs, str):
                # the bench's word for a figure that it left out because the row's event failed
                missed = True
                cells.append(f"{vs} ✗")
                continue
            worst = min(vs) if lo is not None else max(vs)
            ok = (lo is None or worst >= lo) and (hi is None or worst <= hi)
            missed |= not ok
            cells.append(f"{worst:.4g}" + ("" if ok else " ✗"))
        reason = pend.get(f"ruftxsynth:spec:{name}")
        if missed:
            status = "not met" + (" (signoff/pending)" if reason else "")
        elif unmeasured:
            status = "not measured" + (" (signoff/pending)" if reason else "")
        else:
            status = "met"
        if s.get("stretch"):
            status += " (stretch)"
        print(f"| {name} | {limit.strip()} | " + " | ".join(cells) + f" | {status} |")


if __name__ == "__main__":
    main()
