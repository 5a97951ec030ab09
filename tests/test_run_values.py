"""The README's and the datasheet's tables from a run folder (benches/results_table.py and
benches/margins.py through benches/run_values.py), on the hand-written run folder
tests/cases/run-tables:

  - a row that signoff left without a value (lock_time: printed at tt only) shows the tt value
    from the point's log and the bench's word where the flag rose before lock, as a miss
  - the doubled-load twin reads its own points' folders; a log with neither the figure nor a
    known sentence leaves the corner unmeasured
  - a row in spec/values.csv reads as before
  - a missing point folder, a point folder without a log, a figure that is not one finite
    number, or a folder that is no run's fails (exit non-zero), never "not measured"."""
import os
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "run-tables")
TABLE = os.path.join(ROOT, "benches", "results_table.py")
MARGINS = os.path.join(ROOT, "benches", "margins.py")
W = "wire_cap_dtc_3e-16_wire_cap_pfd_3e-16"
failures = []


def run(script, folder):
    return subprocess.run([sys.executable, script, folder, "case"], capture_output=True, text=True)


def line(out, name):
    got = [ln for ln in out.splitlines() if ln.startswith(f"| {name} |")]
    return got[0] if len(got) == 1 else f"{len(got)} lines for {name}"


def expect(what, got, want):
    if got != want:
        failures.append(f"{what}:\n  got  {got}\n  want {want}")


r = run(TABLE, CASE)
if r.returncode != 0:
    failures.append(f"results_table on the case: exit {r.returncode}: {r.stderr}")
else:
    expect("lock_time", line(r.stdout, "lock_time"),
           "| lock_time | ≤ 2 us | 2.87 ✗ | flag before lock ✗ | flag before lock ✗ | not met (signoff/pending) |")
    expect("lock_time_2x", line(r.stdout, "lock_time_2x"),
           "| lock_time_2x | ≤ 2 us | 3.08 ✗ | flag before lock ✗ | – | not met (stretch) |")
    expect("jitter", line(r.stdout, "jitter"), "| jitter | ≤ 5 ps | 1.634 | 2.175 | 0.8956 | met |")
    expect("range_low (no bench folder)", line(r.stdout, "range_low"),
           "| range_low | ≤ 5.0 GHz | – | – | – | not measured |")

r = run(MARGINS, CASE)
if r.returncode != 0:
    failures.append(f"margins on the case: exit {r.returncode}: {r.stderr}")
else:
    expect("lock_time margins", line(r.stdout, "lock_time"),
           "| lock_time | ≤ 2 us | -0.87 / -1.08 (-0.21) | flag before lock / flag before lock (–) "
           "| flag before lock / – (–) |")
    expect("jitter margins", line(r.stdout, "jitter"),
           "| jitter | ≤ 5 ps | +3.37 / +3.86 (+0.492) | +2.83 / +3.49 (+0.664) | +4.1 / +4.17 (+0.0654) |")


def broken(change, what):
    with tempfile.TemporaryDirectory() as d:
        folder = os.path.join(d, "run")
        shutil.copytree(CASE, folder)
        change(folder)
        for script in (TABLE, MARGINS):
            r = run(script, folder)
            if r.returncode == 0:
                failures.append(f"{os.path.basename(script)} passed {what}")


def drop_point(folder):
    shutil.rmtree(os.path.join(folder, "spec", "model", "ss_" + W))


def drop_log(folder):
    os.remove(os.path.join(folder, "spec", "model", "tt", "command.log"))


def garble(folder):
    path = os.path.join(folder, "spec", "model", "tt", "command.log")
    text = open(path).read().replace("lock_us = 2.8700", "lock_us = 2.87.00")
    open(path, "w").write(text)


def nan(folder):
    path = os.path.join(folder, "spec", "model", "tt", "command.log")
    text = open(path).read().replace("lock_us = 2.8700", "lock_us = nan")
    open(path, "w").write(text)


def no_csv(folder):
    os.remove(os.path.join(folder, "spec", "values.csv"))


broken(drop_point, "a missing point folder")
broken(drop_log, "a point folder without a log")
broken(garble, "a figure that is not a number")
broken(nan, "a figure that is not finite")
broken(no_csv, "a folder without spec/values.csv")

for f in failures:
    print("FAIL", f)
print(f"run_values: {len(failures)} failures")
sys.exit(1 if failures else 0)
