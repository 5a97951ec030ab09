#!/usr/bin/env python3
"""Minutes of each run in a sign-off run's folder, from its run logs (a deck's run.log, a
command bench's command.log): from the log's creation (the run's start) to its last write
(the run's end), for the sign-off's runs and each fault's rerun. Prints one line a run, the
minutes of each bench summed over its runs, and the sum over every run (the run's cost in
core-minutes: every run is one ngspice thread or one command).

    python3 benches/run_minutes.py [build/signoff/ruftxsynth]

A folder with no run log, or a log whose creation time the file system does not keep, is an
error: the cost is then unknown, never zero."""
import os
import sys
from collections import defaultdict


def birth(path):
    st = os.stat(path)
    b = getattr(st, "st_birthtime", None)
    if b is None:
        # Linux: statx through os.stat is not exposed before Python 3.12; ask stat(1)
        import subprocess
        out = subprocess.run(["stat", "-c", "%W", path], capture_output=True, text=True)
        if out.returncode != 0:
            raise OSError(f"stat failed on {path}: {out.stderr.strip()}")
        b = float(out.stdout.strip())
    if not b or b <= 0:
        raise OSError(f"the file system keeps no creation time for {path}")
    return b


def runs(top):
    """(bench, point, minutes) of every run: the sign-off's own under spec/, and each fault's
    rerun under faults/NAME/run/spec/ (its bench named 'fault NAME: BENCH')."""
    spec = os.path.join(top, "spec")
    if not os.path.isdir(spec):
        raise FileNotFoundError(f"no spec folder under {top}: no sign-off run there")
    out = spec_runs(spec, "")
    fdir = os.path.join(top, "faults")
    if os.path.isdir(fdir):
        for name in sorted(os.listdir(fdir)):
            fspec = os.path.join(fdir, name, "run", "spec")
            if os.path.isdir(fspec):
                out += spec_runs(fspec, f"fault {name}: ", empty_ok=True)
    return out


def spec_runs(spec, prefix, empty_ok=False):
    out = []
    for bench in sorted(os.listdir(spec)):
        bdir = os.path.join(spec, bench)
        if not os.path.isdir(bdir):
            continue
        for point in sorted(os.listdir(bdir)):
            logs = [os.path.join(bdir, point, n) for n in ("run.log", "command.log")]
            logs = [p for p in logs if os.path.isfile(p)]
            if not logs:
                raise FileNotFoundError(f"{os.path.join(bdir, point)} has no run.log or command.log: "
                                        "the run's time is unknown")
            log = logs[0]
            start = birth(log)
            end = os.stat(log).st_mtime
            out.append((prefix + bench, point, max(0.0, end - start) / 60.0))
    if not out and not empty_ok:
        raise FileNotFoundError(f"no run folders under {spec}")
    return out


def main():
    top = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/ruftxsynth"
    try:
        rs = runs(top)
    except OSError as e:
        print(f"run_minutes: {e}", file=sys.stderr)
        return 1
    per = defaultdict(float)
    for bench, point, m in rs:
        print(f"{bench:10s} {point:45s} {m:7.2f} min")
        per[bench] += m
    print("-- minutes a bench, summed over its runs --")
    for bench, m in sorted(per.items(), key=lambda kv: -kv[1]):
        n = sum(1 for r in rs if r[0] == bench)
        print(f"{bench:10s} {n:2d} runs {m:7.2f} min ({m / n:.2f} a run)")
    print(f"sign-off run cost: {sum(per.values()):.2f} core-minutes over {len(rs)} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
