"""The flow bench's checks that can't run must fail: no FLOW_HOME or PDK_ROOT, a missing
report, a detailed-routing log with no violation count, a DRC report that is not KLayout's, a
DRC deck whose flat copy can't be made (and the copy changes only the mode and threads)."""
import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import flow  # noqa: E402

failures = []


def expect_exit(what, fn, *args):
    try:
        fn(*args)
    except SystemExit as e:
        if not str(e.code).startswith("flow: "):
            failures.append(f"{what}: exit without a message ({e.code!r})")
        return
    failures.append(f"{what}: returned instead of failing")


for var in ("FLOW_HOME", "PDK_ROOT"):
    env = dict(os.environ)
    env[var] = ""
    p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "flow.py")], env=env,
                       capture_output=True, text=True)
    if p.returncode == 0 or var not in p.stderr:
        failures.append(f"empty {var}: exit {p.returncode}, stderr {p.stderr.strip()!r}")

with tempfile.TemporaryDirectory() as d:
    expect_exit("no routing log", flow.drt_violations, d)
    with open(os.path.join(d, "5_2_route.log"), "w") as f:
        f.write("[INFO DRT-0194] Start detail routing.\n")
    expect_exit("routing log without a count", flow.drt_violations, d)
    with open(os.path.join(d, "5_2_route.log"), "a") as f:
        f.write("[INFO DRT-0199]   Number of violations = 12.\n"
                "[INFO DRT-0199]   Number of violations = 0.\n")
    if flow.drt_violations(d) != 0:
        failures.append("the routing log's last count is not the one read")
    expect_exit("no KLayout report", flow.klayout_violations, d)
    with open(os.path.join(d, "6_drc.lyrdb"), "w") as f:
        f.write("DRC not supported on this platform\n")
    expect_exit("a report that is not KLayout's", flow.klayout_violations, d)
    with open(os.path.join(d, "6_drc.lyrdb"), "w") as f:
        f.write("<report-database><items><item>a</item><item>b</item></items></report-database>")
    if flow.klayout_violations(d) != 2:
        failures.append("KLayout's items are not counted")

with tempfile.TemporaryDirectory() as d:
    deck = os.path.join(d, "deck.lydrc")
    with open(deck, "w", newline="") as f:
        f.write("tiles(1000.um)\r\ndeep\r\nthreads(8)\r\nm1 = input(19, 0)\r\n")
    flow.flat_deck(deck, os.path.join(d, "flat.lydrc"))
    got = open(os.path.join(d, "flat.lydrc"), newline="").read()
    if got != "tiles(1000.um)\r\nflat\r\nthreads(1)\r\nm1 = input(19, 0)\r\n":
        failures.append(f"the flat copy of a deck is {got!r}")
    with open(deck, "w") as f:
        f.write("threads(8)\nm1 = input(19, 0)\n")
    expect_exit("a deck with no deep line", flow.flat_deck, deck, os.path.join(d, "flat.lydrc"))

expect_exit("a figure printed twice", flow.one, "x = 1\nx = 2\n", "x", "test")
expect_exit("a figure not printed", flow.one, "y = 1\n", "x", "test")

for f in failures:
    print("FAIL", f)
print(f"{0 if failures else 1} passed, {1 if failures else 0} failed")
sys.exit(1 if failures else 0)
