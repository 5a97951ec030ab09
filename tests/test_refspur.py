"""The reference-spur bench's own arithmetic (benches/refspur.py), without ngspice: the
harmonic fit that gives the ripple at fref, the reference source's edges, and band search run
only at the bands it looks at."""
import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import refspur  # noqa: E402
from blocks import FREF, TREF, choose_band  # noqa: E402

failures = []


def check(cond, what):
    if not cond:
        failures.append(what)


# harmonic fit: known amplitudes at fref, 2 fref, 3 fref on uneven points, under a ramp, a
# slow exponential and a tone at fref / 2, come back within 1 % (the exponential's share)
rng = np.random.default_rng(1)
t0 = 40e-9
t1 = t0 + refspur.WINDOW_CYCLES * TREF
t = np.sort(np.concatenate([np.linspace(0, t1 + 1e-9, 20000), rng.uniform(0, t1, 20000)]))
amps = (5e-6, 2e-6, 1e-6)
v = 0.35 + 2e3 * t + 20e-6 * np.exp(-t / 200e-9) + 3e-6 * np.sin(math.pi * FREF * t + 0.3)
for k, a in enumerate(amps, 1):
    v += a * np.cos(2 * math.pi * k * FREF * t + 0.7 * k)
got, slope, resid = refspur.spur_fit(t, v, t0, t1)
for k, (a, g) in enumerate(zip(amps, got), 1):
    check(abs(g - a) < 0.01 * amps[0], f"harmonic {k}: {g:.4e} against {a:.4e}")
check(abs(slope - 2e3) < 0.2e3, f"the line's slope {slope:.1f} V/s against about 2e3")
# no ripple: the fit gives (near) nothing
flat = refspur.spur_fit(t, 0.35 + 1e3 * t, t0, t1)[0]
check(max(flat) < 1e-12, f"a straight line reads as ripple: {flat}")
# too few points in the window fail
try:
    refspur.spur_fit(np.linspace(0, t1, 50), np.zeros(50), t0, t1)
    check(False, "a window of a few points does not fail")
except ValueError:
    pass

# the reference source: rising crossings (vdd / 2) at the times asked for, high half a period
rises = [1e-9 - 140e-12] + [1e-9 + k * TREF for k in range(1, 5)]
text = refspur.ref_source(0.7, rises)
nums = [float(x) for x in re.findall(r"[-+0-9.eE]+", text.split("pwl(", 1)[1].replace("\n+", " "))]
tt, vv = np.array(nums[0::2]), np.array(nums[1::2])
check(np.all(np.diff(tt) > 0), "the PWL's times rise")
up = [tt[i] + (0.35 - vv[i]) * (tt[i + 1] - tt[i]) / (vv[i + 1] - vv[i])
      for i in range(len(tt) - 1) if vv[i] < 0.35 <= vv[i + 1]]
check(np.allclose(up, rises, atol=1e-15), f"rising crossings {up} against {rises}")


# band search only at the bands it looks at: the same bands as choose_band on the whole table
class FakeCorner:
    name = "fake"


table = 9.5e9 * 0.9 ** np.arange(16)          # 16 bands at vbs, slower with the code
runs = []


def fake_points(c, pts, name):
    runs.append([b for b, _, _ in pts])
    for b, _, f_min in pts:
        check(f_min <= table[b], f"band {b}: least frequency {f_min:.3e} above the band's {table[b]:.3e}")
    return np.array([table[b] for b, _, _ in pts]), np.full(len(pts), 0.4)


refspur.ring_points = fake_points
targets = [2 * p for p in refspur.P_INTS]
kept, f_vbs = refspur.band_search(FakeCorner(), 0.35, targets)
for n in targets:
    check(kept[n] == choose_band(table, n)[2], f"N = {n}: band {kept[n]} against {choose_band(table, n)[2]}")
looked = sorted(b for r in runs for b in r)
check(len(looked) == len(set(looked)), f"a band run twice: {runs}")
check(len(looked) < 16, f"every band run: {runs}")

if failures:
    print("\n".join("failed: " + f for f in failures))
    sys.exit(1)
print("refspur bench arithmetic: all checks passed")
