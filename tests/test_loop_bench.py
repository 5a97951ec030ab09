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

# gain step: the clamp's level rises by 1 mV a code, the ring loses 8 GHz/V; successive
# approximation ends at the code whose dcount is nearest K (rounded, not truncated)
v_ref = 0.35
levels = {k: v_ref + 1e-3 * k for k in range(1, 256)}
f_at = lambda v: target * 1.01 - 8e9 * (v - v_ref)
icp, d, trials = loop.gain_step(f_at, v_ref, levels, n)
c0 = loop.count(f_at(v_ref), n, loop.W_CAL)
dk = {k: c0 - loop.count(f_at(levels[k]), n, loop.W_CAL) for k in range(1, 256)}
best = min(range(1, 256), key=lambda k: (abs(dk[k] - loop.K_CAL), k))
check(len(trials) == 8 and [t[0] for t in trials][:2] == [128, 64], f"gain step trial order {trials}")
check(abs(icp - best) <= 1 and d == dk[icp], f"gain step code {icp} (nearest {best}), dcount {d}")
check(abs(dk[icp] - loop.K_CAL) <= abs(dk[icp - 1] - loop.K_CAL) + 1
      and abs(dk[icp] - loop.K_CAL) <= abs(dk[icp + 1] - loop.K_CAL) + 1, "gain step rounds to nearest")
# K follows the crossover: a 3.85 MHz crossover of the nominal filter with Rcal = Rz/2
check(150 <= loop.K_CAL <= 185 and loop.W_CAL >= 4096, f"K = {loop.K_CAL}, W = {loop.W_CAL}")
# the cubic reads a cubic exactly
xs = [0.30 + 0.015 * j for j in range(8)]
ys = [1 + 2 * x - 3 * x ** 3 for x in xs]
check(abs(loop.interp_cubic(xs, ys, 0.3333) - (1 + 2 * 0.3333 - 3 * 0.3333 ** 3)) < 1e-9, "cubic interpolation")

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

# a missing raw file and a garbled one (the header cut off, the values cut short) must fail
import tempfile  # noqa: E402
for name, text in (("missing", None), ("no header", "Values:\n0 0 1\n"),
                   ("cut short", open(os.path.join(ROOT, "tests", "cases", "tiny-raw.txt")).read()[:-40])):
    with tempfile.TemporaryDirectory() as d:
        path = os.path.join(d, "x.raw")
        if text is not None:
            with open(path, "w") as f:
                f.write(text)
        try:
            rawfile.read(path)
            failures.append(f"the raw reader took a {name} file")
        except (OSError, ValueError, StopIteration):
            pass

if failures:
    print("\n".join("failed: " + f for f in failures))
    sys.exit(1)
print("loop bench arithmetic: all checks passed")
