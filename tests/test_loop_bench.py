"""The loop bench's own arithmetic: band choice, pump code, edge timing and the overlap measure.
These guard the script that judges the whole transistor loop (benches/loop.py)."""
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import loop  # noqa: E402
import phase  # noqa: E402
import rawfile  # noqa: E402

failures = []


def check(cond, what):
    if not cond:
        failures.append(what)


n = 2 * 11.9968
target = n * loop.FREF
# 16 bands, each 6 % slower than the one before, band 0 at 1.4 x target
f_vbs = np.array([1.4 * target / 1.06 ** b for b in range(16)])
band, nb, kept = loop.choose_band(f_vbs, n)
best = int(np.argmin(np.abs(f_vbs - target)))
check(f_vbs[band] >= target > f_vbs[nb], f"binary search stops at the last band above target ({band})")
check(kept == best, f"the nearer of band and neighbour is kept ({kept} vs {best})")
# a target above every band keeps band 0
band, nb, kept = loop.choose_band(f_vbs * 0.5, n)
check(band == 0 and kept in (0, 1), "all bands slow: band 0")

# pump code: dcount from the counts at vbs_lo and vbs_hi, icp = round(K/dcount)
d, icp = loop.pump_code(target * 1.02, target * 0.98, n)
expect = math.floor(loop.W_CAL * 1.02 * target / n / loop.FREF) - math.floor(loop.W_CAL * 0.98 * target / n / loop.FREF)
check(d == expect and icp == min(255, round(loop.K_CAL / d)), f"pump code {d} {icp}")
d, icp = loop.pump_code(target, target, n)
check(d == 0 and icp == 0, "no gain gives no code")

# rising crossings interpolate linearly
t = np.linspace(0, 1e-9, 1001)
v = 0.7 * (np.sin(2 * np.pi * 5e9 * t) > 0)
v = np.convolve(v, np.ones(5) / 5, mode="same")
x = phase.crossings(t, v, 0.35)
check(len(x) == 5 and np.allclose(np.diff(x), 200e-12, atol=2e-12), f"crossings {x}")

# both-high: two pulses overlapping for 3 ps, and none
tt = np.arange(0, 100e-12, 0.5e-12)
a = ((tt > 10e-12) & (tt < 30e-12)) * 0.7
b = ((tt > 27e-12) & (tt < 50e-12)) * 0.7
check(abs(phase.both_high(tt, a, b, 0.35) - 2.5e-12) < 1e-12, "overlap of 3 ps pulses")
check(phase.both_high(tt, a, a * 0, 0.35) == 0.0, "no overlap")

# pairing and lock: fb 5 ps late for 100 cycles after 10 cycles 100 ps early
t_ref = np.arange(120) * 3.2e-9
t_fb = t_ref + np.where(np.arange(120) < 10, -100e-12, 5e-12)
te, e = phase.errors(t_ref, t_fb)
check(np.allclose(e[:10], -100) and np.allclose(e[10:], 5), "error sign: positive when ref_d leads")
lk = phase.lock(te, e)
check(lk["index"] == 10 + 63 and abs(lk["mean_ps"] - 5) < 1e-9 and lk["n"] == 120 - 74,
      f"lock after 64 clean cycles {lk}")
check(phase.lock(te, e * 10)["index"] is None, "no lock at 50 ps")

# the raw reader takes a hand-written file in ngspice's ascii raw form (tests/cases/tiny-raw.txt)
d = rawfile.read(os.path.join(ROOT, "tests", "cases", "tiny-raw.txt"))
check(set(d) >= {"time", "v(a)"} and len(d["time"]) == 3 and d["v(a)"][2] == 0.5, f"raw {d}")

if failures:
    print("\n".join("failed: " + f for f in failures))
    sys.exit(1)
print("loop bench arithmetic: all checks passed")
