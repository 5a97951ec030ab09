"""The run-cost script: minutes from a run folder's logs; a run that signoff stopped at its
time-out counts to its time-out; a missing folder, a missing log or a folder with no word of
which runs were stopped must fail, never count as zero."""
import json
import os
import subprocess
import sys
import tempfile
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "run_minutes.py")
failures = []


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)


def cost(out):
    return float(out.split("sign-off run cost:")[1].split()[0])


def report(top, texts):
    with open(os.path.join(top, "report.json"), "w") as f:
        json.dump({"checks": {"spec": {"items": [{"name": "x", "text": t} for t in texts]}}}, f)


with tempfile.TemporaryDirectory() as d:
    top = os.path.join(d, "good")
    good = os.path.join(top, "spec", "ring", "tt")
    os.makedirs(good)
    with open(os.path.join(good, "run.log"), "w") as f:
        f.write("start\n")
    time.sleep(1.2)
    with open(os.path.join(good, "run.log"), "a") as f:
        f.write("end\n")
    report(top, [])
    r = run(top)
    if r.returncode != 0 or "core-minutes over 1 runs" not in r.stdout:
        failures.append(f"a good folder: exit {r.returncode}, {r.stdout!r} {r.stderr!r}")
    elif not 0.0 < cost(r.stdout) < 1.0:
        failures.append(f"a 1.2 s run counted as {cost(r.stdout)} minutes")
    # a fault's rerun counts too
    frun = os.path.join(top, "faults", "lpf_rz_half", "run", "spec", "model", "tt")
    os.makedirs(frun)
    with open(os.path.join(frun, "command.log"), "w") as f:
        f.write("x\n")
    r = run(top)
    if r.returncode != 0 or "over 2 runs" not in r.stdout or "fault lpf_rz_half: model" not in r.stdout:
        failures.append(f"a fault's rerun was not counted: {r.stdout!r} {r.stderr!r}")
    # runs that signoff stopped at their time-out (a command bench's and a fault's rerun of a
    # deck), whose logs were last written at their start: each counts to its time-out
    hung = os.path.join(top, "spec", "settle", "ss")
    os.makedirs(hung)
    with open(os.path.join(hung, "command.log"), "w") as f:
        f.write("settle: started\n")
    fhung = os.path.join(top, "faults", "pfd_gate_rst", "run", "spec", "pfd", "ff")
    os.makedirs(fhung)
    with open(os.path.join(fhung, "run.log"), "w") as f:
        f.write("ngspice\n")
    report(top, [
        "1 of 3 runs gave no value: at ss, the command of bench settle had not finished after 30 "
        "minutes (patience = 3 triples every time-out); see build/signoff/ruftxsynth/spec/settle/ss/command.log",
        "at ff, ngspice had not finished after 15 minutes (patience = 3 triples every time-out); "
        "see build/signoff/ruftxsynth/faults/pfd_gate_rst/run/spec/pfd/ff/run.log"])
    r = run(top)
    if r.returncode != 0:
        failures.append(f"stopped runs: exit {r.returncode}, {r.stderr!r}")
    else:
        st = [ln for ln in r.stdout.splitlines() if ln.startswith("settle ") and " ss " in ln]
        fp = [ln for ln in r.stdout.splitlines() if ln.startswith("fault pfd_gate_rst: pfd")]
        if not st or "30.00 min" not in st[0] or "time-out" not in st[0]:
            failures.append(f"a command run stopped at 30 minutes was not counted so: {st}")
        if not fp or "15.00 min" not in fp[0] or "time-out" not in fp[0]:
            failures.append(f"a fault's deck stopped at 15 minutes was not counted so: {fp}")
        if not 45.0 < cost(r.stdout) < 46.0:
            failures.append(f"the cost with two stopped runs is {cost(r.stdout)}, not 45 minutes and a bit")
        if "runs stopped at their time-out: 2" not in r.stdout:
            failures.append("the count of stopped runs is not printed")
    # the same sentences from signoff sim's printed output (no report.json)
    os.remove(os.path.join(top, "report.json"))
    if run(top).returncode == 0:
        failures.append("a folder with no report.json and no --log passed")
    log = os.path.join(d, "sim.log")
    with open(log, "w") as f:
        f.write("settle ss: the command of bench settle had not finished after 30 minutes "
                "(patience = 3 triples every time-out); see build/x/spec/settle/ss/command.log\n")
    r = run(top, "--log", log)
    st = [ln for ln in r.stdout.splitlines() if ln.startswith("settle ") and " ss " in ln]
    if r.returncode != 0 or not st or "30.00 min" not in st[0]:
        failures.append(f"--log: the stopped run was not counted to its time-out: {r.stdout!r} {r.stderr!r}")
    # missing input: no such folder
    if run(os.path.join(d, "absent")).returncode == 0:
        failures.append("a missing folder passed")
    # garbled input: a run folder without its log
    bad = os.path.join(d, "bad", "spec", "pfd", "ss")
    os.makedirs(bad)
    report(os.path.join(d, "bad"), [])
    if run(os.path.join(d, "bad")).returncode == 0:
        failures.append("a run folder with no log passed")

if failures:
    print("\n".join(failures))
    sys.exit(1)
print("run_minutes: all checks passed")
