"""The cycles bench's own measurement code (benches/cycles.py): the accumulator preset, the pump
code, the whole deck's top, and the count, sign, overlap and power measures on made-up
waveforms; a garbled, a cut-off or a missing input must fail, never give a figure."""
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import cycles  # noqa: E402

failures = []


def check(cond, what):
    if not cond:
        failures.append(what)


def raises(fn, what):
    try:
        fn()
    except cycles.BenchError:
        return
    failures.append(f"{what}: no BenchError")


# ---------------------------------------------------------------- accumulator preset
r0 = cycles.preset_for_carry_change(cycles.FRAC, 3)
seq = cycles.accum_sequence(r0, cycles.FRAC, round(89.4 * 256), 6)
check([s[0] for s in seq] == [1, 1, 0, 1, 1, 1], f"carries from the preset {[s[0] for s in seq]}")
check(seq[1][2] > 80 and seq[2][2] <= 1, f"the DTC code steps from near g to near 0 {[s[2] for s in seq]}")
check(cycles.accum_sequence(0, cycles.FRAC, 256 * 89, 1)[0][0] == 0, "r = 0 gives c = 0 at once")

# ---------------------------------------------------------------- pump code
icp, icp_a, z = cycles.pump_code(8.7e9, 0.5e-6, 5e3, 40e-12, 2e-12, 23.9936)
w = 2 * math.pi * cycles.F_CROSS
check(abs(icp_a * z * 8.7e9 / (23.9936 * w) - 1) < 1e-9, "loop gain 1 at the crossover")
check(icp == round(icp_a / 0.5e-6) and 20 < icp < 40, f"pump code {icp}")
check(4.5e3 < z < 5e3, f"|Z| at the crossover {z}")
check(abs(cycles.spice_number("40p") - 40e-12) < 1e-24 and cycles.spice_number("1meg") == 1e6,
      "SPICE numbers")
raises(lambda: cycles.spice_number("4x0"), "a garbled SPICE number")

# ---------------------------------------------------------------- the deck's top
top = cycles.top_body()
check("Vprobe vcp vctrl 0" in top and " vcp " in top.split("Vprobe")[0], "probe between pump and filter")
check("Rmmd_cut" in cycles.top_body(op=True) and "Rprobe_cut" in cycles.top_body(cut_pump=True),
      "operating-point and short-run variants")
check(" vss" not in top, "vss tied to ground at the top")

# ---------------------------------------------------------------- made-up ten-cycle waveforms
VDD = 0.7
T = cycles.TREF
DT = 1e-12


def waves(err_ps=30.0, carries=None, flip=None, extra_ck=None, dead=None):
    """ref_d every T from 1 ns; fb err_ps after it (ref_d leads); UP from ref_d to fb draws
    14 uA out of the filter; ck divides each fb period into 2 (11 + c) periods; p after each
    fb edge gives the next period's carry."""
    carries = carries or [1, 1, 0, 1, 1, 1, 1, 1, 1, 1, 1]
    n = 11
    t = np.arange(0, 1e-9 + n * T + 1e-9, DT)
    rd = 1e-9 + np.arange(n) * T
    e = np.full(n, err_ps * 1e-12)
    if dead is not None:
        e[dead] = 0.3e-12
    fb = [rd[0] + e[0]]
    for k in range(1, n + 1):
        fb.append(fb[-1] + T + (0 if carries[k - 1] else -2 * T / 24))
    fb = np.array(fb)
    rd_t = rd.copy()
    for k in range(1, n):
        rd_t[k] = fb[k] - e[k]
    v = {"time": t}
    sq = lambda starts, width: sum(((t >= s) & (t < s + width)).astype(float) for s in starts) * VDD
    v["v(ref_d)"] = sq(rd_t, 1e-9)
    v["v(fb)"] = sq(fb, 1e-9)
    ck = []
    for k in range(n):
        m = 2 * (11 + carries[k])
        ck += list(fb[k] + (np.arange(m) + 0.5) * (fb[k + 1] - fb[k]) / m)
    if extra_ck is not None:
        ck.append(fb[extra_ck] + 3e-12)
    v["v(ck)"] = sq(sorted(ck), 20e-12)
    up = np.zeros_like(t)
    ip = np.zeros_like(t)
    for k in range(n):
        a, b = sorted((rd_t[k], fb[k]))
        on = (t >= a) & (t < b)
        up[on] = VDD
        ip[on] = -14e-6 * (1 if flip != k else -1) * np.sign(e[k] if e[k] else 1)
    v["v(up)"] = up
    v["v(dn)"] = np.zeros_like(t)
    v["i(vprobe)"] = ip
    v["i(vdd)"] = np.full_like(t, -2e-3)
    pv = np.zeros((3, len(t)))
    for k in range(n):
        p = 3 + carries[k]
        sel = t >= fb[k] + 0.2e-9
        for i in range(3):
            pv[i][sel] = VDD * (p >> i & 1)
    for i in range(3):
        v[f"v(p{i})"] = pv[i]
    return v


out = cycles.measure(waves(), VDD, 11)
check(out.get("count_errors") == 0, f"count errors on a clean run {out.get('count_errors')}")
check(out["sign_errors"] == 0 and out["sign_excluded"] == 0, f"sign errors on a clean run {out}")
check(abs(out["power_mw"] - 1.4) < 1e-6, f"power {out['power_mw']}")
check(out["overlap_ps"] == 0.0, "no overlap")
check([c["c"] for c in out["cycles"]] == [1, 1, 0, 1, 1, 1, 1, 1, 1, 1], "carries read from p")
check(all(abs(c["err_ps"] - 30) < 1.5 for c in out["cycles"]), "errors of 30 ps")
check(all(c["q_fc"] < 0 for c in out["cycles"]), "UP takes charge out of the filter")
out = cycles.measure(waves(flip=4), VDD, 11)
check(out["sign_errors"] == 1 and out["cycles"][4]["wrong"], "one flipped cycle is one sign error")
out = cycles.measure(waves(err_ps=-30, flip=2), VDD, 11)
check(out["sign_errors"] == 1, "fb leading: DN expected, one wrong")
out = cycles.measure(waves(extra_ck=5), VDD, 11)
check(out.get("count_errors") == 1, f"an extra ck edge is one count error {out.get('count_errors')}")
out = cycles.measure(waves(carries=[1] * 11), VDD, 11)
check("count_errors" not in out and out["not_measured"], "no count_errors unless both ratios occur")
out = cycles.measure(waves(dead=[6]), VDD, 11)
check(out["sign_excluded"] == 1 and not out["cycles"][6]["judged"], "a cycle in the dead band is left out")

# ---------------------------------------------------------------- missing and garbled inputs
v = waves()
del v["i(vprobe)"]
raises(lambda: cycles.measure(v, VDD, 11), "no probe current")
v = waves()
v["v(fb)"] = v["v(fb)"].copy()
v["v(fb)"][5000] = np.nan
raises(lambda: cycles.measure(v, VDD, 11), "a NaN in fb")
v = {k: x[: len(x) // 3] for k, x in waves().items()}
raises(lambda: cycles.measure(v, VDD, 11), "a run cut off after three cycles")
raises(lambda: cycles.judge_file(os.path.join(ROOT, "tests", "cases", "cycles-garbled-raw.txt"), VDD),
       "a garbled raw file")
raises(lambda: cycles.judge_file(os.path.join(ROOT, "tests", "cases", "no-such-run.raw"), VDD),
       "a missing raw file")
raises(lambda: cycles.short_run_figures({"time": np.arange(10.0)}, VDD), "a short run with no vectors")

if failures:
    print("\n".join("failed: " + f for f in failures))
    sys.exit(1)
print("cycles bench measures: all checks passed")
