"""The model bench's own measurement code: with a garbled or a missing input it must fail (exit
non-zero), never print a figure; with a clean hand-made input it must give the loop that the
equations give by hand. No simulator runs here: the block runs' readers are fed stand-in
corners whose runs return hand-written figures (tests/cases/model_blocks.json)."""
import copy
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
from model import measure, linear  # noqa: E402
import model_case  # noqa: E402

from model_case import failures, check, exits  # noqa: E402


def blocks():
    return model_case.load_blocks()


quiet = lambda *a, **k: None  # noqa: E731

# ---- a clean input: every channel judged, the figures those of the equations
rows = linear.run(blocks(), 1.0, 1.0, log=quiet)
check(all("bw" in r and "pm" in r for r in rows), "clean input: every channel has bw and pm")
# the case's PFD is linear (slope = the pump's current at the table code): the integer channel's
# loop gain is then A0 up to the code's rounding, so the crossover sits near FC_AIM
r = next(r for r in rows if r["name"] == "int10")
check(abs(r["pfd_ratio"] - 1) < 0.02, f"linear PFD: ratio {r['pfd_ratio']}")
a = (r["icp"] * blocks()["bias"]["i_up"][0] / 128) * linear.RZ * r["kvco"] / r["n"]
check(abs(r["fc"] / (a / (2 * math.pi)) - 1) < 0.25, f"crossover {r['fc']} against A/2pi {a / 2 / math.pi}")
check(50 < r["pm"] < 70, f"phase margin {r['pm']}")
check(1.3 < r["bw"] / r["fc"] < 2.0, f"bw/fc {r['bw'] / r['fc']}")
# the closed loop of the equations, by hand at one frequency
s = 2j * math.pi * 1e6
z = linear.z_filter(s, 5e3, 40e-12, 2e-12)
check(abs(z - (1 + s * 5e3 * 40e-12) / (s * 42e-12 * (1 + s * 5e3 * 40e-12 * 2e-12 / 42e-12))) < 1e-6 * abs(z),
      "filter impedance")

# ---- one channel alone (the step bench): the same row as in the whole list, and no other
one = linear.run(blocks(), 1.0, 1.0, log=quiet, only=["int10"])
check([x["name"] for x in one] == ["int10"] and one[0]["bw"] == r["bw"] and one[0]["pm"] == r["pm"],
      f"only int10: {[x['name'] for x in one]}")

# ---- garbled inputs: each must fail
for what, edit in [
    ("PFD table unsorted", lambda b: b["pfd"].update(err_ps=b["pfd"]["err_ps"][::-1])),
    ("PFD table too short", lambda b: b["pfd"].update(err_ps=b["pfd"]["err_ps"][:8], q_fc=b["pfd"]["q_fc"][:8])),
    ("PFD charge NaN", lambda b: b["pfd"]["q_fc"].__setitem__(3, np.nan)),
    ("ring rising with vctrl", lambda b: b["ring_f"].__setitem__((4, slice(None)), b["ring_f"][4, ::-1])),
    ("ring middle missing", lambda b: b["ring_f"].__setitem__((9, 3), np.nan)),
    ("iu negative", lambda b: b["bias"].update(iu=-5e-7)),
    ("DTC delay falling", lambda b: b["dtc"].update(delay=b["dtc"]["delay"][::-1])),
    ("divider delay missing", lambda b: b.pop("divider")),
    ("filter missing", lambda b: b.pop("lpf")),
    ("filter C2 above C1", lambda b: b["lpf"].update(c2=50e-12)),
    ("pump sweep missing", lambda b: b["bias"].pop("i_dn")),
    ("vbs off the ring's middle", lambda b: b["bias"].update(vbs=0.30)),
]:
    b = blocks()
    edit(b)
    exits(lambda: linear.run(b, 1.0, 1.0, log=quiet), what)


# ---- the block runs' readers, fed by a stand-in corner
class FakeCorner:
    def __init__(self, figures, d):
        self.figures, self.dir, self.vdd, self.name = figures, d, 0.7, "tt"

    def run(self, name, body, timeout_s=0):
        return dict(self.figures)

    def deck(self, name, body):
        return os.path.join(self.dir, name + ".sp")


tmp = os.path.join(ROOT, "build", "test_model")
os.makedirs(tmp, exist_ok=True)
# a ring run that lost one point (the measure failed, so nothing was echoed)
mid = measure.RING_POINTS // 2
good = {f"f_{b}_{mid}": 9e9 / (1 + 0.12 * b) for b in range(16)}
missing = dict(good)
missing.pop(f"f_7_{mid}")
exits(lambda: measure.ring(FakeCorner(missing, tmp)), "ring run with a point missing")
garbled = dict(good)
garbled[f"f_3_{mid}"] = 0.0
exits(lambda: measure.ring(FakeCorner(garbled, tmp)), "ring run with a zero frequency")
# one channel's ring run: the curve only in the band that band search keeps for it
every = {f"f_{b}_{j}": 9e9 / (1 + 0.12 * b) * (1 - 0.05 * (j - mid)) for b in range(16)
         for j in range(measure.RING_POINTS)}
_, tab16 = measure.ring(FakeCorner(every, tmp), 16)
kept = measure.choose_band(tab16[:, mid], 16)[2]
full = [b for b in range(16) if np.all(np.isfinite(tab16[b]))]
check(full == [kept] and np.all(np.isfinite(tab16[:, mid])), f"N = 16: curves in bands {full}, kept {kept}")
_, tab_all = measure.ring(FakeCorner(every, tmp))
check(len([b for b in range(16) if np.all(np.isfinite(tab_all[b]))]) > 1, "the model's ring run: several bands")
# the bias run printed nothing, or the pump sweep wrote no file
exits(lambda: measure.bias_pump(FakeCorner({}, tmp)), "bias run without iu")
for f in ("model_pump_up.raw", "model_pump_dn.raw"):
    p = os.path.join(tmp, f)
    if os.path.exists(p):
        os.remove(p)
exits(lambda: measure.bias_pump(FakeCorner({"iu": 5e-7, "vbs": 0.35}, tmp)), "pump sweep without its raw file")
# a raw file that is not one
with open(os.path.join(tmp, "model_pump_up.raw"), "w") as f:
    f.write("garbage\n")
with open(os.path.join(tmp, "model_pump_dn.raw"), "w") as f:
    f.write("garbage\n")
exits(lambda: measure.bias_pump(FakeCorner({"iu": 5e-7, "vbs": 0.35}, tmp)), "pump sweep with a garbled raw file")

# the lock window: contiguous from zero, the smaller side
tab = dict(err_ps=np.array([-10, -3, -1, 0, 1, 3, 10.0]), outwin=np.array([1, 1, 0, 0, 0, 0, 1], bool))
check(measure.lock_window(tab) == 1.0, f"lock window {measure.lock_window(tab)}")
tab["outwin"][3] = True
check(measure.lock_window(tab) == 0.0, "a flag at zero gives no window")

# ---- the RTL loop's readers: the spur of a known tone, and garbled or missing output
from model import rtl_model, timedomain  # noqa: E402
k = np.arange(4000)
fw = 3355
amp = 1e-3                       # periods, peak
phi = 2 * (10 + fw / 2 ** 20) * k + amp * np.sin(2 * math.pi * (fw / 2 ** 20) * k + 0.3)
trace = np.column_stack([1600.0 + 3200.0 * k, phi, np.full(len(k), 106.0), np.ones(len(k)), np.zeros(len(k))])
sp, why, locked = rtl_model.spur_dbc(trace, 10, fw)
check(sp is not None and abs(sp - 20 * math.log10(math.pi * amp)) < 0.2 and locked == 1.0,
      f"spur of a known tone: {sp} ({why}), lock share {locked}")
check(rtl_model.spur_dbc(trace[:100], 10, fw)[0] is None, "a short trace gives no spur")
held = trace.copy()
held[-10, 4] = 1
check(rtl_model.spur_dbc(held, 10, fw)[0] is None, "a window with the clamp holding gives no spur")
drift = trace.copy()
drift[:, 2] = np.linspace(90.0, 110.0, len(k))
check(rtl_model.spur_dbc(drift, 10, fw)[0] is None, "a window in which g still moves gives no spur")
unlocked = trace.copy()
unlocked[-1000:, 3] = 0
sp2, _, locked2 = rtl_model.spur_dbc(unlocked, 10, fw)
check(sp2 is not None and abs(sp2 - sp) < 1e-9 and abs(locked2 - (1 - 1000 / rtl_model.SPUR_WINDOW)) < 1e-9,
      f"the lock flag's share is counted, and does not gate the spur: {sp2}, {locked2}")
check(rtl_model.spur_dbc(np.zeros((10,)), 10, fw)[0] is None, "a garbled (one-column) trace gives no spur")
# the floor beside the spur: far under a clean tone; on white phase noise of sigma periods a
# cycle, the Hann-windowed bin's rms 2 sigma sqrt(sum w^2) / sum w
fl = rtl_model.spur_floor_dbc(trace, 10, fw)
check(fl is not None and fl < sp - 40, f"a clean tone's floor {fl} against {sp}")
rng = np.random.default_rng(7)
sig = 1e-3
noisy = trace.copy()
noisy[:, 1] = 2 * (10 + fw / 2 ** 20) * k + rng.normal(0, sig, len(k))
w = np.hanning(rtl_model.SPUR_WINDOW)
want = 20 * math.log10(math.pi * 2 * sig * math.sqrt(np.sum(w ** 2)) / np.sum(w))
fn = rtl_model.spur_floor_dbc(noisy, 10, fw)
check(fn is not None and abs(fn - want) < 2.0, f"white noise's floor {fn} against {want:.1f} dBc")
fake = os.path.join(tmp, "fake_model.sh")
for name, text in [("garbled", "echo 'MODEL release_us twelve'"), ("missing", "echo 'MODEL lock_us 0.5'; echo 'MODEL release_us 1 band 3 icp 4'"),
                   ("error", "echo 'MODEL-ERROR cannot open'; exit 0"), ("crash", "exit 3")]:
    with open(fake, "w") as f:
        f.write("#!/bin/sh\n" + text + "\n")
    os.chmod(fake, 0o755)
    exits(lambda: rtl_model.run_channel(fake, "p", "t"), f"RTL loop output {name}")
    exits(lambda: timedomain.run_channel(fake, "p"), f"loop-alone model output {name}")

# ---- the jitter budget's arithmetic (model/jitter.py) on hand-made sensitivities and noise
from model import jitter  # noqa: E402
fgrid = np.logspace(3, 10.5, 76)
s0, s1 = 1e-22, 4e-20                   # A^2/Hz: white, and flicker at 1 MHz
h0 = 2e13                               # rad/C
nb = jitter.BIAS_POINTS
xs = list(np.arange(40) / 40)
ring = dict(f0=7e9, x_bias=(np.arange(nb) / nb).tolist(),
            isf={"vr": dict(x=xs, h=[h0] * 40), "a": dict(x=xs, h=[h0 * math.cos(2 * math.pi * x) for x in xs])})
nz = dict(f=fgrid, devs=[("Nhead", "vr", "g", "vdd", "vdd", ""), ("Nring", "a", "g", "vss", "vss", "")],
          psd={})
for j in range(nb):
    for dev, d, sn in (("Nhead", "vr", "vdd"), ("Nring", "a", "vss")):
        nz["psd"][("ring", dev, d, sn, j)] = (np.full(len(fgrid), s0), s1 * 1e6 / fgrid)
fo = np.array([1e4, 1e6, 1e8])
th, fl, per = jitter.vco_free(ring, nz, fo)
w2 = (2 * math.pi * fo) ** 2
# the header: h constant, so Gamma_rms = Gamma_dc = h0; the ring device: h0 cos x, rms h0/sqrt 2, dc 0
check(np.allclose(th, (h0 ** 2 + h0 ** 2 / 2) * s0 / w2, rtol=1e-3), f"thermal upconversion {th}")
check(np.allclose(fl, h0 ** 2 * s1 * 1e6 / fo / w2, rtol=1e-2), f"flicker upconversion (Gamma_dc) {fl}")
check(abs(per["Nring"][0] / (h0 / math.sqrt(2)) - 1) < 0.02 and per["Nring"][1] < 1e-3 * h0,
      f"the ring device's rms and dc sensitivity {per['Nring']}")
# the loop the budget takes is the linear model's: |G| = 1 at its crossover
r = next(r for r in rows if r["name"] == "int10")
g, f_out, n_, kpd, kvco, _ = jitter.loop_of(r, blocks())
check(abs(abs(g(r["fc"])) - 1) < 0.01, f"|G| at the linear model's crossover {abs(g(r['fc']))}")
check(abs(f_out - r["n"] * 312.5e6) < 1, "the output frequency")
check(jitter.worst_channel(rows)["bw"] == min(x["bw"] for x in rows), "the worst channel has the least bandwidth")

# ---- the linear loop on the PFD's effective gain (model/bandwidth.py), against the closed form
# written here: G(s) = Kpd Z(s) 2 pi Kvco / (s N) exp(-s t_div), H = G / (1 + G), -3 dB by bisection
from model import bandwidth  # noqa: E402
r = next(x for x in rows if x["name"] == "int10")
bb = blocks()


def closed_bw(b, row, scale):
    e, q = b["pfd"]["err_ps"], b["pfd"]["q_fc"]
    slope = (q[-1] - q[0]) * 1e-15 / ((e[-1] - e[0]) * 1e-12)
    bp = b["bias"]
    i_p = (bp["i_up"] + bp["i_dn"]) / 2
    kpd = scale * slope * row["icp"] / 128 * np.interp(row["v_lock"], bp["v"], i_p) / \
        np.interp(b["vdd"] / 2, bp["v"], i_p) / (2 * math.pi)
    rz, c1, c2 = b["lpf"]["rz"], b["lpf"]["c1"], b["lpf"]["c2"]

    def h(f):
        s_ = 2j * math.pi * f
        z_ = (1 + s_ * rz * c1) / (s_ * (c1 + c2) * (1 + s_ * rz * c1 * c2 / (c1 + c2)))
        g_ = kpd * z_ * 2 * math.pi * row["kvco"] / (s_ * row["n"]) * np.exp(-s_ * b["divider"]["d75"])
        return abs(g_ / (1 + g_))
    fs = np.logspace(5, 9, 2000)
    lo = fs[int(np.argmax([h(f) for f in fs]))]
    hi = 1e9
    for _ in range(80):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if h(mid) >= 1 / math.sqrt(2) else (lo, mid)
    return lo


noise = np.random.default_rng(11).normal(0, 1.5, 2000)
e1 = bandwidth.effective(bb, r, noise)
c1_ = closed_bw(bb, r, 1.0)
check(e1 is not None and abs(e1[0] / c1_ - 1) < 0.05, f"effective gain, linear table: {e1} against {c1_}")
e2 = bandwidth.effective(bb, r, noise, icp=2 * r["icp"])
check(e2 is not None and abs((e2[0] / e1[0]) / (closed_bw(bb, r, 2.0) / c1_) - 1) < 0.05,
      f"effective gain, doubled pump: x{e2[0] / e1[0]} against the closed form's x{closed_bw(bb, r, 2.0) / c1_}")
for what, edit in [("unsorted", lambda t: t.update(err_ps=t["err_ps"][::-1])),
                   ("NaN", lambda t: t["q_fc"].__setitem__(4, np.nan)),
                   ("too short", lambda t: t.update(err_ps=t["err_ps"][:8], q_fc=t["q_fc"][:8])),
                   ("falling", lambda t: t["q_fc"].__setitem__(slice(11, 14), -t["q_fc"][11:14]))]:
    g_ = blocks()
    edit(g_["pfd"])
    exits(lambda: bandwidth.effective(g_, r, noise), f"effective gain on a garbled table ({what})")
exits(lambda: bandwidth.effective(bb, r, np.full(100, np.nan)), "effective gain over errors that are not numbers")

# ---- the lock rule's arithmetic (model/acquire.py, model/lockrule.py) and the rows' reading in
# lock (model/bandwidth.py, row_figures), on hand-made inputs
from model import acquire, lockrule  # noqa: E402
e = np.zeros(640)
e[:100] = 50.0
e[300] = -25.0
check(acquire.entry_cycle(e) == 301, f"entry into +-20 ps: {acquire.entry_cycle(e)}, not 301")
check(acquire.entry_cycle(np.r_[np.zeros(10), 30.0]) is None, "an error outside +-20 ps at the run's end: no entry")
cnt = np.array([10, 50, 50, 60, 60])
big = np.array([90.0, 30.0, 10.0, 5.0, 5.0])
one, two, at, lag = acquire.judge(cnt, big, 45, k_entry=150)
check(bool(one) and two is not None and not two and at == 2 and abs(lag - (192 - 150) / 312.5) < 1e-9,
      f"judge: one {one}, two {two}, at {at}, lag {lag}")
check(acquire.judge(cnt, big, 61)[2] is None, "judge: no qualifying pair at M = 61")
bb0 = lockrule.betabinom_cdf_below(48.0, 64 * 0.75 * 0.25)            # a binomial's variance
p_lt = sum(math.comb(64, k) * 0.75 ** k * 0.25 ** (64 - k) for k in range(40))
check(abs(bb0[40] / p_lt - 1) < 1e-6, f"binomial limit: P(count < 40) {bb0[40]} against {p_lt}")
bb1 = lockrule.betabinom_cdf_below(48.0, 64.0)                        # overdispersed
kk = np.arange(65)
pk = np.diff(bb1)
mean1, var1 = float(np.sum(kk * pk)), float(np.sum((kk - 48.0) ** 2 * pk))
check(abs(mean1 - 48) < 1e-6 and abs(var1 - 64) < 1e-6 and bb1[30] > bb0[30],
      f"beta-binomial: mean {mean1}, variance {var1}, its tail {bb1[30]} over the binomial's {bb0[30]}")
check(abs(lockrule.P_DAY * 312.5e6 / 64 * 86400 - 1) < 1e-12, "one false loss a day in blocks of 64 at 312.5 MHz")
rws = [dict(name="a", bw=1, icp=10), dict(name="b", bw=1, icp=12), dict(name="c", bw=1, icp=11)]
res_ = {"a": dict(icp_lock=10, bw_td=5e6, pm_eff=60.0), "b": dict(icp_lock=30, bw_td=9e6, pm_eff=58.0)}
cf_ = dict(every=[("a", 6e6, 65.0), ("b", 7e6, 64.0), ("c", 4.9e6, 66.0)])
tf_, _ = bandwidth.row_figures(rws, res_, cf_)
check(tf_["bw_min"] == 4.9e6 and tf_["bw_max"] == 7e6 and tf_["pm_min"] == 58.0 and tf_["bw_min_on"].startswith("c"),
      f"the rows' reading: the time domain only where the loop tracked with its tracking code: {tf_}")
check(bandwidth.row_figures(rws, res_, dict(every=[("a", 6e6, 65.0)]))[0] is None,
      "the rows' reading: a channel without a loop gives no figure")

if failures:
    print("\n".join(failures))
    sys.exit(1)
print("model's measurement code: all checks passed")
