import os
import re
import subprocess
import sys
import time

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))


def run(target, work):
    cmd = ["make", "-s", "-f", os.path.join(ROOT, "mk", "logic.mk"), target, f"LOGIC_DIR={work}"]
    p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    if p.returncode != 0:
        sys.stdout.write(p.stdout[-4000:])
        sys.stderr.write(p.stderr[-4000:])
        sys.exit(f"logic: make {target} failed (exit {p.returncode})")


def figure(text, name, what):
    m = re.findall(rf"^{name} = (\d+)\s*$", text, re.M)
    if len(m) != 1:
        sys.exit(f"logic: {what} printed no single '{name} = N' line")
    return int(m[0])


def rtl_coverage(info):
    """Lines hit over lines instrumented, for the files under rtl/ only."""
    hit = total = 0
    files = []
    cur = None
    with open(info) as f:
        for line in f:
            line = line.strip()
            if line.startswith("SF:"):
                path = os.path.realpath(line[3:])
                cur = path if path.startswith(os.path.join(ROOT, "rtl") + os.sep) else None
                if cur:
                    files.append(cur)
            elif line.startswith("DA:") and cur:
                count = int(line[3:].split(",")[1])
                total += 1
                hit += count > 0
            elif line == "end_of_record":
                cur = None
    return hit, total, files


def main():
    """The closed-loop Verilator bench of rtl/ with line coverage, and the reset test in Icarus
    (mk/logic.mk). Prints failures (the bench's failed checks plus the reset test's) and
    line_coverage_pct over the RTL in rtl/ that the bench compiles. Exits non-zero when a build
    or a run fails or a figure is missing: a figure is printed only when it was measured."""
    work = os.path.join(os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build")), "logic")
    os.makedirs(work, exist_ok=True)
    t0 = time.time()
    run("logic-bench", work)
    run("logic-reset", work)
    log = open(os.path.join(work, "run.log")).read()
    reset_log = open(os.path.join(work, "reset.log")).read()
    for line in log.splitlines():
        if line.startswith("case ") or line.startswith("  ") or line.startswith("missed"):
            print(line)
    bench_fail = figure(log, "failures", "the closed-loop bench")
    cases = figure(log, "cases", "the closed-loop bench")
    lock_rule_fail = figure(log, "lock_rule_failures", "the closed-loop bench")
    lms_fail = figure(log, "lms_failures", "the closed-loop bench")
    reset_fail = figure(reset_log, "reset_failures", "the reset test")
    for line in reset_log.splitlines():
        if line.startswith("FAIL"):
            print("reset test:", line)
    hit, total, files = rtl_coverage(os.path.join(work, "coverage.info"))
    if total == 0:
        sys.exit("logic: the coverage data holds no line of rtl/")
    print("covered files: " + " ".join(os.path.relpath(f, ROOT) for f in sorted(files)))
    print(f"lines covered: {hit} of {total}")
    print(f"cases = {cases}")
    print(f"reset_failures = {reset_fail}")
    print(f"lock_rule_failures = {lock_rule_fail}")
    print(f"lms_failures = {lms_fail}")
    print(f"failures = {bench_fail + reset_fail}")
    print(f"line_coverage_pct = {100.0 * hit / total:.2f}")
    print(f"bench wall time: {(time.time() - t0) / 60.0:.2f} minutes")


if __name__ == "__main__":
    main()
