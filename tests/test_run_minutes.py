"""The run-cost script: minutes from a run folder's logs; a missing folder or a missing log
must fail, never count as zero."""
import os
import subprocess
import sys
import tempfile
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "run_minutes.py")
failures = []


def run(top):
    return subprocess.run([sys.executable, SCRIPT, top], capture_output=True, text=True)


with tempfile.TemporaryDirectory() as d:
    good = os.path.join(d, "good", "spec", "ring", "tt")
    os.makedirs(good)
    with open(os.path.join(good, "run.log"), "w") as f:
        f.write("start\n")
    time.sleep(1.2)
    with open(os.path.join(good, "run.log"), "a") as f:
        f.write("end\n")
    r = run(os.path.join(d, "good"))
    if r.returncode != 0 or "core-minutes over 1 runs" not in r.stdout:
        failures.append(f"a good folder: exit {r.returncode}, {r.stdout!r} {r.stderr!r}")
    else:
        m = float(r.stdout.split("sign-off run cost:")[1].split()[0])
        if not 0.0 < m < 1.0:
            failures.append(f"a 1.2 s run counted as {m} minutes")
    # a fault's rerun counts too
    frun = os.path.join(d, "good", "faults", "lpf_rz_half", "run", "spec", "model", "tt")
    os.makedirs(frun)
    with open(os.path.join(frun, "command.log"), "w") as f:
        f.write("x\n")
    r = run(os.path.join(d, "good"))
    if r.returncode != 0 or "over 2 runs" not in r.stdout or "fault lpf_rz_half: model" not in r.stdout:
        failures.append(f"a fault's rerun was not counted: {r.stdout!r} {r.stderr!r}")
    # missing input: no such folder
    if run(os.path.join(d, "absent")).returncode == 0:
        failures.append("a missing folder passed")
    # garbled input: a run folder without its log
    bad = os.path.join(d, "bad", "spec", "pfd", "ss")
    os.makedirs(bad)
    if run(os.path.join(d, "bad")).returncode == 0:
        failures.append("a run folder with no log passed")

if failures:
    print("\n".join(failures))
    sys.exit(1)
print("run_minutes: all checks passed")
