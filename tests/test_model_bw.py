"""The bandwidth read from the time-domain loop (model/bandwidth.py) on a hand-made corner
(tests/cases/model_blocks.json, whose PFD is linear: 0.064 fC/ps at the table's code): the
loop around the logic's RTL in Verilator without noise, a quiet and a modulated run on int10.

  - a linear charge table: the time-domain -3 dB point and the effective-gain linear loop both
    give the closed-form loop's bandwidth within 5 %
  - the pump doubled (the table's charge twice): the time-domain bandwidth moves by the closed
    form's ratio within 5 %
  - a garbled table, a garbled trace or a trace without modulation fails (exit non-zero)
The closed form is written here from the equations, not taken from model/linear.py:
  G(s) = Kpd Z(s) 2 pi Kvco / (s N) exp(-s Td), Td the divider's delay (the charge is an impulse
  at the pairing: no Tref/2, which the rows' linear loop adds),  Z(s) = (1 + s Rz C1) / (s (C1 + C2) (1 + s Rz C1 C2 / (C1 + C2)))
  bw: the highest f with |G / (1 + G)| >= 1/sqrt 2 (bisection above the peak)."""
import copy
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tests"))
from model import linear, rtl_model, bandwidth  # noqa: E402
import model_case  # noqa: E402

from model_case import failures, check, exits  # noqa: E402
quiet = lambda *a, **k: None  # noqa: E731


def blocks():
    b = model_case.load_blocks()
    b["res_scale"] = 1.0
    return b


def closed_form(b, row, scale=1.0):
    slope = (b["pfd"]["q_fc"][-1] - b["pfd"]["q_fc"][0]) * 1e-15 / 100e-12      # C/s at code 128
    bp = b["bias"]
    i_p = (bp["i_up"] + bp["i_dn"]) / 2
    ratio = np.interp(row["v_lock"], bp["v"], i_p) / np.interp(b["vdd"] / 2, bp["v"], i_p)
    kpd = scale * slope * row["icp"] / 128 * ratio / (2 * math.pi)
    rz, c1, c2 = b["lpf"]["rz"], b["lpf"]["c1"], b["lpf"]["c2"]
    td = b["divider"]["d75"]

    def h(f):
        s = 2j * math.pi * f
        z = (1 + s * rz * c1) / (s * (c1 + c2) * (1 + s * rz * c1 * c2 / (c1 + c2)))
        g = kpd * z * 2 * math.pi * row["kvco"] / (s * row["n"]) * np.exp(-s * td)
        return abs(g / (1 + g))
    fs = np.logspace(5, 9, 4000)
    peak = fs[int(np.argmax([h(f) for f in fs]))]
    lo, hi = peak, 1e9
    for _ in range(80):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if h(mid) >= 1 / math.sqrt(2) else (lo, mid)
    return lo


tmp = os.path.join(ROOT, "build", "test_model_bw")
os.makedirs(tmp, exist_ok=True)
b = blocks()
kc = linear.k_count()
rtl = rtl_model.run(b, [("int10", 10, 0)], kc, tmp, log=quiet)
check(rtl["int10"]["release_us"] is not None, "int10: band search released")
rows = linear.run(b, 1.0, 1.0, log=quiet, only=["int10"],
                  choice={"int10": (rtl["int10"]["band"], rtl["int10"]["icp"])})
row = rows[0]
cf = closed_form(b, row)
res, _, _ = bandwidth.run(b, rows, rtl, None, kc, tmp, log=quiet, noise=False, only=["int10"], kt_trk=kc)
r = res["int10"]
check(r["bw_td"] is not None and abs(r["bw_td"] / cf - 1) < 0.05,
      f"linear table: time-domain bandwidth {r['bw_td']} against the closed form {cf}")
check(r["bw_eff"] is not None and abs(r["bw_eff"] / cf - 1) < 0.05,
      f"linear table: effective-gain loop {r['bw_eff']} against the closed form {cf}")
check(abs(r["ratio_eff"] - 1) < 0.02, f"linear table: effective gain x{r['ratio_eff']} of its slope")

b2 = blocks()
b2["pfd"]["q_fc"] = b2["pfd"]["q_fc"] * 2
res2, _, _ = bandwidth.run(b2, rows, rtl, None, kc, os.path.join(tmp), log=quiet, noise=False, only=["int10"],
                           kt_trk=kc)
want = closed_form(b, row, 2.0) / cf
got = res2["int10"]["bw_td"] / r["bw_td"] if res2["int10"]["bw_td"] else None
check(got is not None and abs(got / want - 1) < 0.05, f"doubled pump: bandwidth x{got} against the closed form's x{want}")

# the gear shift: the loop acquires with the code at K and tracks with the code at K_t = K / 2
rtl3 = rtl_model.run(b, [("int10", 10, 0)], kc, tmp, log=quiet, run_us=10, tag="gear", kt_trk=kc // 2)
res3, _, _ = bandwidth.run(b, rows, rtl, None, kc, tmp, log=quiet, noise=False, only=["int10"], kt_trk=kc // 2)
r3 = res3["int10"]
check(r3["icp_release"] == row["icp"], f"gear: code at release {r3['icp_release']}, the acquisition code {row['icp']}")
check(rtl3["int10"]["icp_t"] is not None and abs(rtl3["int10"]["icp_t"] / row["icp"] - 0.5) < 0.1,
      f"gear: tracking code {rtl3['int10']['icp_t']} at K/2 against the acquisition code {row['icp']}")
check(r3["icp_lock"] == rtl3["int10"]["icp_t"] and r3["code_changes"] == 0,
      f"gear: code in lock {r3['icp_lock']}, tracking code {rtl3['int10']['icp_t']}")
check(r3["bw_td"] is not None and r3["bw_td"] < 0.75 * r["bw_td"],
      f"gear: bandwidth at K_t = K/2 {r3['bw_td']} against {r['bw_td']} at K")

for what, edit in [("unsorted", lambda t: t.update(err_ps=t["err_ps"][::-1])),
                   ("a NaN", lambda t: t["q_fc"].__setitem__(4, np.nan)),
                   ("short", lambda t: t.update(err_ps=t["err_ps"][:8], q_fc=t["q_fc"][:8])),
                   ("charge falling", lambda t: t["q_fc"].__setitem__(slice(11, 14), -t["q_fc"][11:14]))]:
    g = blocks()
    edit(g["pfd"])
    exits(lambda: bandwidth.effective(g, row, np.zeros(100)), f"garbled table ({what})")
bad = os.path.join(tmp, "bad_trace.txt")
with open(bad, "w") as f:
    f.write("1 2 3\n" * 200)
exits(lambda: bandwidth.read_trace(bad), "a trace of three columns")
exits(lambda: bandwidth.lockin(np.ones(400), np.zeros(400), 5e6), "a lock-in without modulation")
# the lock-in on a known response, and the -3 dB reader on known magnitudes
k = np.arange(6000)
m = np.sin(2 * math.pi * 5e6 / 312.5e6 * k)
y = 0.6 * np.sin(2 * math.pi * 5e6 / 312.5e6 * k - 0.7) + 0.01 * np.random.default_rng(3).normal(size=len(k))
h, se = bandwidth.lockin(y, m, 5e6)
check(abs(abs(h) - 0.6) < 0.01 and abs(np.angle(h) + 0.7) < 0.02 and se < 0.01, f"lock-in {h} +- {se}")
e3, pk = bandwidth.minus3db([1e6, 2e6, 4e6, 8e6], [1.0, 1.1, 0.8, 0.5])
want3 = 10 ** (math.log10(4e6) + (20 * math.log10(0.8) + 3.0103) /
               (20 * math.log10(0.8) - 20 * math.log10(0.5)) * math.log10(2))
check(e3 is not None and abs(e3 / want3 - 1) < 1e-9 and abs(pk - 20 * math.log10(1.1)) < 1e-9, f"-3 dB reader {e3}, {pk}")

if failures:
    print("\n".join(failures))
    sys.exit(1)
print(f"the bandwidth's reading: all checks passed (int10: time domain {r['bw_td'] / 1e6:.3f} MHz, "
      f"effective {r['bw_eff'] / 1e6:.3f}, closed form {cf / 1e6:.3f}; doubled pump x{got:.3f} against x{want:.3f})")
