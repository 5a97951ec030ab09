import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
JUDGE = os.path.join(ROOT, "flow", "judge.tcl")
NICK = "ruftxsynth_logic"


def fail(msg):
    sys.exit(f"flow: {msg}")


def need_env(name):
    value = os.environ.get(name, "")
    if not value or not os.path.isdir(value):
        fail(f"${name} is not set to a folder ({value!r})")
    return value


def make(flow_home, work, targets, log_name, extra=()):
    """ORFS's own Makefile, run from the run folder with every output under WORK_HOME=work."""
    cmd = ["make", "-f", os.path.join(flow_home, "Makefile"), f"FLOW_HOME={flow_home}",
           f"DESIGN_CONFIG={CONFIG}", f"FLOW_SRC={ROOT}", f"WORK_HOME={work}", "NUM_CORES=1",
           *extra, *targets]
    log = os.path.join(work, log_name)
    t0 = time.time()
    with open(log, "w") as f:
        p = subprocess.run(cmd, cwd=work, stdout=f, stderr=subprocess.STDOUT, text=True)
    print(f"make {' '.join(targets)}: {time.time() - t0:.0f} s (exit {p.returncode})")
    if p.returncode != 0:
        with open(log) as f:
            sys.stdout.write("".join(f.readlines()[-40:]))
        fail(f"make {' '.join(targets)} failed (exit {p.returncode}); log {log}")
    with open(log) as f:
        return f.read()


def one(text, name, what):
    m = re.findall(rf"^{re.escape(name)} = (-?[0-9.]+)\s*$", text, re.M)
    if len(m) != 1:
        fail(f"{what} printed no single '{name} = X' line")
    return float(m[0])


def drt_violations(log_dir):
    """The detailed router's final violation count: the last 'Number of violations' of its log."""
    path = os.path.join(log_dir, "5_2_route.log")
    if not os.path.isfile(path):
        fail(f"no detailed-routing log {path}")
    m = re.findall(r"Number of violations = (\d+)", open(path).read())
    if not m:
        fail(f"the detailed-routing log {path} gives no violation count")
    return int(m[-1])


DRC_MINUTES = 45  # the bounded DRC run: flat, 19.8 min on a 42 um die (run flow-a2); past 20 on the 59 um die


def flat_deck(deck, out):
    """A run-time copy of the platform's KLayout deck in flat mode on one thread. As installed it
    runs in deep (hierarchical) mode, where the latch-up rule ACTIVE.LUP.1 (active sized by 30 um
    and back) spans the whole 59 um block, so every cell's context interacts with every other:
    it ran past 40 minutes. The rules are left as they are; flat mode reports each violation of
    each placed cell, not once a cell."""
    text = open(deck, newline="").read()
    lines = text.split("\n")
    deep = [i for i, l in enumerate(lines) if l.strip() == "deep"]
    threads = [i for i, l in enumerate(lines) if re.fullmatch(r"threads\(\d+\)", l.strip())]
    if len(deep) != 1 or len(threads) != 1:
        fail(f"{deck}: expected one 'deep' and one 'threads(N)' line, found {len(deep)} and "
             f"{len(threads)}; the flat copy can't be made")
    for i, new in ((deep[0], "flat"), (threads[0], "threads(1)")):
        lines[i] = new + ("\r" if lines[i].endswith("\r") else "")
    with open(out, "w", newline="") as f:
        f.write("\n".join(lines))
    return out


def klayout_drc(flow_home, work, results, reports, logs):
    """The platform's DRC deck (flat copy) on the final GDS, one run bounded by DRC_MINUTES."""
    deck = os.path.join(flow_home, "platforms", "asap7", "drc", "asap7.lydrc")
    if not os.path.isfile(deck):
        fail(f"no DRC deck {deck}")
    gds = os.path.join(results, "6_final.gds")
    if not os.path.isfile(gds):
        fail(f"no final GDS {gds}")
    copy = flat_deck(deck, os.path.join(work, "asap7_flat.lydrc"))
    report = os.path.join(reports, "6_drc.lyrdb")
    log = os.path.join(logs, "6_drc.log")
    t0 = time.time()
    with open(log, "w") as f:
        try:
            p = subprocess.run(["klayout", "-b", "-rd", f"in_gds={gds}", "-rd", f"report_file={report}",
                                "-r", copy], cwd=work, stdout=f, stderr=subprocess.STDOUT,
                               timeout=DRC_MINUTES * 60)
        except subprocess.TimeoutExpired:
            fail(f"KLayout's DRC did not finish within {DRC_MINUTES} minutes; log {log}")
    print(f"klayout drc (flat copy of the platform's deck): {time.time() - t0:.0f} s (exit {p.returncode})")
    if p.returncode != 0:
        fail(f"KLayout's DRC failed (exit {p.returncode}); log {log}")


def klayout_violations(reports):
    """Items in KLayout's report of the platform's DRC deck, run on the final GDS."""
    path = os.path.join(reports, "6_drc.lyrdb")
    if not os.path.isfile(path):
        fail(f"no KLayout DRC report {path}")
    text = open(path).read()
    if "<report-database>" not in text:
        fail(f"{path} is not a KLayout report database ({text[:80]!r})")
    return text.count("<item>")


def main():
    """The logic through the stock ORFS asap7 flow (synthesis to routing, fill, final GDS), the
    platform's KLayout DRC deck (a flat-mode copy, one bounded run) on the GDS, and the judge (flow/judge.tcl) on the routed block at the slow and fast Liberty
    corners with 5 % derates. Prints setup_slack_ns and hold_slack_ns (worst over both corners),
    drc_errors (the detailed router's final count plus KLayout's), and the two R25 paths' slack."""
    flow_home = need_env("FLOW_HOME")
    need_env("PDK_ROOT")
    for tool in ("openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    work = os.path.join(os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build")), "flow")
    if os.path.exists(work):
        shutil.rmtree(work)
    os.makedirs(work)
    logs = os.path.join(work, "logs", "asap7", NICK, "base")
    reports = os.path.join(work, "reports", "asap7", NICK, "base")
    results = os.path.join(work, "results", "asap7", NICK, "base")
    t0 = time.time()
    make(flow_home, work, ["finish"], "flow.log")
    # The judge before the DRC: its figures stand in the log even when the DRC fails
    out = make(flow_home, work, ["run"], "judge.log",
               (f"RUN_SCRIPT={JUDGE}", "RUN_LOG_NAME_STEM=7_judge"))
    if "judge: done" not in out:
        fail("the judge did not finish (judge.log)")
    for line in out.splitlines():
        if re.match(r"^(Startpoint|Endpoint|Path Group|Path Type|Corner|.*slack \()", line):
            print("  " + line.strip())
    fig = {}
    for corner in ("slow", "fast"):
        for key in ("setup_slack", "hold_slack", "p_path_slack", "dtc_path_slack"):
            name = f"{key}_{corner}_ns"
            fig[name] = one(out, name, "the judge")
            print(f"{name} = {fig[name]:.4f}")
    klayout_drc(flow_home, work, results, reports, logs)
    cells = int(one(out, "cells", "the judge"))
    std_area = one(out, "std_cell_area_um2", "the judge")
    core_area = one(out, "core_area_um2", "the judge")
    drt = drt_violations(logs)
    kl = klayout_violations(reports)
    print(f"cells = {cells}")
    print(f"std_cell_area_um2 = {std_area:.2f}")
    print(f"core_area_um2 = {core_area:.2f}")
    print(f"drt_violations = {drt}")
    print(f"klayout_drc_violations = {kl}")
    print("lvs: not run; the flow's `make lvs` fails as installed")
    print(f"p_path_slack_ns = {min(fig['p_path_slack_slow_ns'], fig['p_path_slack_fast_ns']):.4f}")
    print(f"dtc_path_slack_ns = {min(fig['dtc_path_slack_slow_ns'], fig['dtc_path_slack_fast_ns']):.4f}")
    print(f"setup_slack_ns = {min(fig['setup_slack_slow_ns'], fig['setup_slack_fast_ns']):.4f}")
    print(f"hold_slack_ns = {min(fig['hold_slack_slow_ns'], fig['hold_slack_fast_ns']):.4f}")
    print(f"drc_errors = {drt + kl}")
    print(f"flow minutes = {(time.time() - t0) / 60:.1f}")


if __name__ == "__main__":
    main()
