"""The offset bench's own code (benches/offset.py) on made-up inputs, without ngspice: the lock
point of charge curves with and without a dead zone, the per-seed cell copies and their draws,
the drivers taken from the cells, and the breakpoint source; a curve without a single crossing
must give no lock point, never a number."""
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import offset  # noqa: E402

failures = []


def check(cond, what):
    if not cond:
        failures.append(what)


# ---------------------------------------------------------------- lock point
e = np.arange(-5.0, 4.01, 1.0)
# straight through +0.4 ps
q = 0.02 * (e - 0.4)
lp = offset.lock_point(e, q, 0.005)
check(lp is not None and abs(lp - 0.4) < 1e-9, f"linear curve: lock point {lp}, not 0.4")
# dead zone from -2.3 to +0.1 with a jump on the UP side: the middle, within the grid's reach
e2 = np.arange(-5.0, 4.01, 0.25)
q2 = np.where(e2 > 0.1, 0.1 + 0.02 * (e2 - 0.1), np.where(e2 < -2.3, 0.03 * (e2 + 2.3), 0.0))
lp = offset.lock_point(e2, q2, 0.003)
check(lp is not None and abs(lp - (-1.1)) < 0.15, f"dead zone: lock point {lp}, not about -1.1")
# the order of the points does not matter
perm = np.random.default_rng(3).permutation(len(e2))
lp2 = offset.lock_point(e2[perm], q2[perm], 0.003)
check(lp2 is not None and abs(lp2 - lp) < 1e-12, "dead zone, shuffled points: another lock point")
# a leakage that fills the dead zone with DN charge moves the lock point to the UP side's edge
q3 = q2 - 0.004
lp = offset.lock_point(e2, q3, 0.003)
check(lp is not None and -0.1 < lp < 0.35, f"dead zone with leakage: lock point {lp}, not at the UP edge")
# no crossing inside the sweep, and a curve that crosses back: no lock point
check(offset.lock_point(e, 0.02 * (e + 9), 0.005) is None, "all positive: a lock point")
check(offset.lock_point(e, -0.02 * (e + 9), 0.005) is None, "all negative: a lock point")
q4 = 0.02 * (e - 0.4)
q4[-1] = -0.05
check(offset.lock_point(e, q4, 0.005) is None, "a curve that crosses back: a lock point")

# ---------------------------------------------------------------- cell copies
NET = """* made-up leaf cells
.subckt pfd a b up upb dn dnb vdd vss
Npa x a vdd vdd pmos_lvt nfin=1 l=20n $ comment
Nna x a vss vss nmos_lvt nfin=2
+ l=20n
Cw_x x vss {wire_cap_pfd}
.ends
.subckt signflop up dn fb early fired vdd vss
Nn1 early up vss vss nmos_lvt nfin=1 l=20n
.ends
.subckt lockwin up dn fb outwin vdd vss
Nn1 outwin up vss vss nmos_lvt nfin=1 l=20n
.ends
.subckt cp up upb dn dnb vctrl vdd vss
Nm1 vctrl up vss vss nmos_lvt nfin=4 l=40n
Rcal vctrl kq 2.5k
.ends
.subckt lpf vctrl hold vss rz=5k c1=40p c2=2p
Rz vctrl nz {rz}
Nbyp vctrl hold nz vss nmos_slvt nfin=64 l=20n
.ends
.subckt bias iu vbs vdd vss
Nmp3 iu n2 vdd vdd pmos_lvt nfin=2 l=40n
.ends
.subckt dtc ref ref_d d0 vdd vss
Nbp2 n2 n1 vdd vdd pmos_lvt nfin=4 l=20n
Ncp n3 n2 vdd vdd pmos_lvt nfin=1 l=20n
Ncn n3 n2 vss vss nmos_lvt nfin=2 l=20n
Ndp ref_d n3 vdd vdd pmos_lvt nfin=4 l=20n
Ndn ref_d n3 vss vss nmos_lvt nfin=2 l=20n
Cw_ref_d ref_d vss {wire_cap_dtc}
Cw_n3 n3 vss {wire_cap_dtc}
Cw_n2 n2 vss {wire_cap_dtc}
.ends
.subckt div23 ckin ckout modin modout p vdd vss
Nfp6 q b1 vdd vdd pmos_lvt nfin=3 l=20n
Nbp1 qb q vdd vdd pmos_lvt nfin=2 l=20n
Nbn1 qb q vss vss nmos_lvt nfin=2 l=20n
Nbp2 ckout qb vdd vdd pmos_lvt nfin=4 l=20n
Nbn2 ckout qb vss vss nmos_lvt nfin=3 l=20n
Cw_ckout ckout vss {wire_cap}
Cw_qb qb vss {wire_cap}
.ends
"""
text, n = offset.seeded_library(NET, "s7", np.random.default_rng(7), 0.015)
check(n == 6 + 8, f"seed copy: {n} transistors given an offset, not 14 (6 in the cells, 8 drivers)")
check(len(re.findall(r"delvtrand=", text)) == 14, "seed copy: not every transistor carries delvtrand")
check(not re.search(r"(?m)^[RC].*delvtrand", text), "seed copy: a resistor or capacitor got delvtrand")
for cell in offset.CELLS + ("drv",):
    check(re.search(rf"(?m)^\.subckt {cell}_s7 ", text) is not None, f"seed copy: no {cell}_s7")
check("$ comment" not in text, "seed copy: an inline comment was kept after the offset")
check("Nna x a vss vss nmos_lvt nfin=2 l=20n delvtrand=" in text, "seed copy: a continuation line was not joined")
again, _ = offset.seeded_library(NET, "s7", np.random.default_rng(7), 0.015)
check(again == text, "seed copy: the same seed drew other offsets")
other, _ = offset.seeded_library(NET, "s8", np.random.default_rng(8), 0.015)
check(re.findall(r"delvtrand=(\S+)", other) != re.findall(r"delvtrand=(\S+)", text),
      "seed copy: two seeds drew the same offsets")
nom, n0 = offset.seeded_library(NET, "nom", None, 0.015)
check(n0 == 0 and "delvtrand" not in nom, "nominal copy: carries offsets")
drv = offset.driver_lines(NET)
check(len(drv) == 12, f"drivers: {len(drv)} lines, not 8 devices and 4 wires")
check(any(l.startswith("Nbp2_div23 fb qb ") for l in drv), "drivers: the 2/3 cell's ckout is not renamed fb")
check(not any(l.startswith(("Nbp2_dtc", "Nfp6")) for l in drv), "drivers: a device that drives neither input")
draws = [float(x) for x in re.findall(r"delvtrand=(\S+)", "".join(
    offset.seeded_library(NET, f"s{k}", np.random.default_rng(k), 0.015)[0] for k in range(1, 101)))]
sd = float(np.std(draws))
check(0.0135 < sd < 0.0165, f"draws: {len(draws)} draws, standard deviation {sd * 1e3:.2f} mV, not 1400 with 15 mV")

# ---------------------------------------------------------------- breakpoints
src = offset.corners([(1e-10, 1.3e-10, 5e-12), (1.2e-10, 1.4e-10, 2e-12)], 1e-9)
ts = [float(x) for x in src[4:-1].split()[0::2]]
check(all(b > a for a, b in zip(ts, ts[1:])), "corners: times not increasing")
check(ts[-1] == 1e-9 and ts[0] == 0.0, "corners: the source does not span the run")
# windows past the run's end (the delay run ends after its second rising edges): cut at the end
src = offset.corners([(1e-10, 1.3e-10, 5e-12)], 1.17e-10)
ts = [float(x) for x in src[4:-1].split()[0::2]]
check(all(b > a for a, b in zip(ts, ts[1:])) and ts[-1] == 1.17e-10,
      "corners: a window past the run's end put a corner after it")
# the fast steps come first, the safe ones (the finer falls) after them
check(len(offset.STEPS) == 2 and offset.STEPS[0][0] == offset.RISE_WIN
      and min(w[2] for w in offset.STEPS[1][0]) <= min(w[2] for w in offset.STEPS[0][0])
      and offset.STEPS[1][1] <= offset.STEPS[0][1], "steps: the safe steps are not the finer ones")

if failures:
    print("\n".join(failures))
    sys.exit(1)
print("offset: all checks passed")
