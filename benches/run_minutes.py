#!/usr/bin/env python3
"""Minutes of each run in a sign-off run's folder, for the sign-off's runs and each fault's
rerun, and their sum (the run's cost in core-minutes: every run is one ngspice thread or one
command).

A run that finished is counted from its log's creation (a deck's run.log, a command bench's
command.log: the run's start) to the log's last write (its end). A run that signoff stopped at
its time-out wrote nothing at the moment it was stopped, so it is counted from its start to
its time-out, the minutes that signoff's sentence "... had not finished after N minutes ...;
see PATH" gives for it, and its line says so. Those sentences are read from the folder's
report.json (`signoff run`) or, for a folder of `signoff sim`, which writes no report, from
signoff's printed output given with --log.

    python3 benches/run_minutes.py [build/signoff/ruftxsynth] [--log SIGNOFF_OUTPUT]

A folder with no run log, a log whose creation time the file system does not keep, or a
folder with neither a report.json nor a --log is an error: the cost, or which runs were
stopped, is then unknown, never zero."""
import os
import re
import sys
from collections import defaultdict

# signoff's sentence for a run stopped at its time-out, with the path of the run's log
STOPPED = re.compile(r"had not finished after ([0-9.]+) minutes[^;]*; see (\S+?\.log)\b")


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


def run_key(path):
    """The part of a run log's path from its spec/ or faults/ folder on, which names the run
    within any sign-off folder."""
    parts = path.replace(os.sep, "/").split("/")
    for i, p in enumerate(parts):
        if p == "faults" and i + 2 < len(parts) and parts[i + 2] == "run":
            return "/".join(parts[i:])
    for i in range(len(parts) - 1, -1, -1):
        if parts[i] == "spec":
            return "/".join(parts[i:])
    return None


def stopped_runs(texts):
    """{run key: time-out in minutes} from signoff's sentences in the given texts."""
    out = {}
    for text in texts:
        for m in STOPPED.finditer(text):
            key = run_key(m.group(2))
            if key is not None:
                out[key] = float(m.group(1))
    return out


def runs(top, stopped):
    """(bench, point, minutes, stopped) of every run: the sign-off's own under spec/, and each
    fault's rerun under faults/NAME/run/spec/ (its bench named 'fault NAME: BENCH')."""
    spec = os.path.join(top, "spec")
    if not os.path.isdir(spec):
        raise FileNotFoundError(f"no spec folder under {top}: no sign-off run there")
    out = spec_runs(top, spec, "", stopped)
    fdir = os.path.join(top, "faults")
    if os.path.isdir(fdir):
        for name in sorted(os.listdir(fdir)):
            fspec = os.path.join(fdir, name, "run", "spec")
            if os.path.isdir(fspec):
                out += spec_runs(top, fspec, f"fault {name}: ", stopped, empty_ok=True)
    return out


def spec_runs(top, spec, prefix, stopped, empty_ok=False):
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
            key = run_key(os.path.relpath(log, top))
            if key in stopped:
                out.append((prefix + bench, point, stopped[key], True))
            else:
                end = os.stat(log).st_mtime
                out.append((prefix + bench, point, max(0.0, end - start) / 60.0, False))
    if not out and not empty_ok:
        raise FileNotFoundError(f"no run folders under {spec}")
    return out


def main(argv):
    args = list(argv)
    logs = []
    while "--log" in args:
        i = args.index("--log")
        if i + 1 >= len(args):
            print("run_minutes: --log needs a file", file=sys.stderr)
            return 2
        logs.append(args[i + 1])
        del args[i:i + 2]
    top = args[0] if args else "build/signoff/ruftxsynth"
    try:
        texts = []
        report = os.path.join(top, "report.json")
        if os.path.isfile(report):
            with open(report) as f:
                texts.append(f.read())
        for p in logs:
            with open(p) as f:
                texts.append(f.read())
        if not texts:
            raise FileNotFoundError(f"{top} has no report.json and no --log was given: which runs "
                                    "signoff stopped at their time-out is unknown")
        stopped = stopped_runs(texts)
        rs = runs(top, stopped)
    except OSError as e:
        print(f"run_minutes: {e}", file=sys.stderr)
        return 1
    per = defaultdict(float)
    for bench, point, m, cut in rs:
        note = "  (stopped at its time-out; counted to it)" if cut else ""
        print(f"{bench:10s} {point:45s} {m:7.2f} min{note}")
        per[bench] += m
    print("-- minutes a bench, summed over its runs --")
    for bench, m in sorted(per.items(), key=lambda kv: -kv[1]):
        n = sum(1 for r in rs if r[0] == bench)
        print(f"{bench:10s} {n:2d} runs {m:7.2f} min ({m / n:.2f} a run)")
    n_cut = sum(1 for r in rs if r[3])
    if n_cut:
        print(f"runs stopped at their time-out: {n_cut}, each counted to its time-out")
    longest = max(rs, key=lambda r: r[2])
    print(f"longest run: {longest[0]} {longest[1]} {longest[2]:.2f} min")
    print(f"sign-off run cost: {sum(per.values()):.2f} core-minutes over {len(rs)} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
