"""The tracking target K_t and the counting lock rule's M and L from a `model` bench run's
folder (outside CI: the histogram's long runs cost minutes a corner). It reads the folder's
model_blocks.json, model_channels.json, jitter_budget.json and header.spice (the blocks that
the bench measured at the corner, the logic's channels, the jitter budget and the corner's
temperature), sizes the noise where it enters as the bench does (model/entry.py), and runs the
loop around the logic's RTL (model/loop_rtl.sv) on the channels the bench's bandwidth reads
(model/bandwidth.py, pick):

  kt       for each K_t given: the gain step run at K_t for both codes (the loop tracks with it from release), the
           quiet and the modulated run on each channel (model/bandwidth.py), the effective-gain
           linear loop over the whole list with each channel's tracking code (the gain step
           at K_t as model/linear.py emulates it; the RTL's own code on the channels run)
  hist     at one K_t (both codes the gain step's at K_t), one long run a channel (the blocks' file of loop_rtl.sv, no trace),
           auto_relock off, the first HIST_SKIP_US after release left out: the 64-cycle
           blocks' in-window counts, HIST_BLOCKS over the channels
  acq      the seeded acquisitions of model/acquire.py from the gain step's code at K (both
           codes: the judged blocks are the acquisition code's), judged for every M from 8 to 64

The false-loss rate at L (a block below L loses lock), in blocks of 64 reference cycles:
  rate(L) = P(count < L) fref / 64           blocks a second: 312.5 MHz / 64 = 4.8828e6
  one false loss a day:  P(count < L) <= 1 / (4.8828e6 * 86400) = 2.37e-12
P(count < L) is read from the histogram where it holds counts (>= HIST_MIN_TAIL blocks below
L), and beyond that from the beta-binomial distribution with the histogram's mean and variance
on each channel (64 cycles, each in window with probability p drawn from a beta distribution:
the cycles' correlation widens the count beyond a binomial's). The extrapolation is checked
against the histogram's own tail where both are read.

  python3 -m model.lockrule RUN_DIR OUT_DIR kt K1,K2,...
  python3 -m model.lockrule RUN_DIR OUT_DIR hist KT [BLOCKS]
  python3 -m model.lockrule RUN_DIR OUT_DIR hist-again KT      (the arithmetic on the saved blocks)
  python3 -m model.lockrule RUN_DIR OUT_DIR acq [K]
Each writes OUT_DIR/lockrule_<what>.json and logs to stdout.
"""
import json
import math
import os
import re
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
from model import rtl_model, linear, entry, bandwidth, acquire  # noqa: E402
from model.measure import ICP_TABLE  # noqa: E402

BLOCK = 64
BLOCKS_A_SECOND = bandwidth.FREF / BLOCK        # 4.8828e6
DAY_S = 86400.0
P_DAY = 1.0 / (BLOCKS_A_SECOND * DAY_S)          # 2.37e-12: one false loss a day
HIST_SKIP_US = 20.0                              # LMS converged (rtl_model: 20 us)
HIST_BLOCKS = 100000
HIST_MIN_TAIL = 10


def fail(msg):
    sys.exit(f"lockrule: {msg}")


def load_blocks(path):
    """The bench's model_blocks.json as model/measure.py returns it (numpy arrays)."""
    with open(path) as f:
        b = json.load(f)
    b["ring_v"] = np.array(b["ring_v"])
    b["ring_f"] = np.array([[np.nan if x is None else x for x in row] for row in b["ring_f"]])
    for k in ("v", "i_up", "i_dn"):
        b["bias"][k] = np.array(b["bias"][k])
    for k in ("codes", "delay", "inl"):
        b["dtc"][k] = np.array(b["dtc"][k])
    for k in ("err_ps", "q_fc", "outwin"):
        if k in b["pfd"]:
            b["pfd"][k] = np.array(b["pfd"][k])
    return b


def load(run_dir):
    """(blocks, rows, noise levels, temperature) of a model bench run's folder."""
    for f in ("model_blocks.json", "model_channels.json", "jitter_budget.json", "header.spice"):
        if not os.path.exists(os.path.join(run_dir, f)):
            fail(f"{run_dir} has no {f}: not a model bench run's folder")
    blocks = load_blocks(os.path.join(run_dir, "model_blocks.json"))
    with open(os.path.join(run_dir, "model_channels.json")) as f:
        rows = json.load(f)
    with open(os.path.join(run_dir, "jitter_budget.json")) as f:
        jb = json.load(f)
    m = re.search(r"^\.temp\s+(\S+)", open(os.path.join(run_dir, "header.spice")).read(), re.M)
    if not m:
        fail(f"no .temp in {run_dir}/header.spice")
    temp = float(m.group(1))
    rj = next((r for r in rows if r["name"] == jb["channel"]), None)
    if rj is None or rj["band"] != jb["band"] or rj["icp"] != jb["icp"]:
        # the budget on the Python emulation's band and code (the bench says so in its log)
        emu = linear.run(blocks, blocks["res_scale"], 1.0, log=lambda *a: None)
        rj = next((r for r in emu if r["name"] == jb["channel"]), None)
        if rj is None or rj["band"] != jb["band"] or rj["icp"] != jb["icp"]:
            fail(f"the budget's channel {jb['channel']} (band {jb['band']}, code {jb['icp']}) is not among the "
                 "run's channels nor the emulation's")
    lv = entry.levels(blocks, rj, {"jitter": {k: v * 1e-12 for k, v in jb["jitter_ps"].items()}}, temp)
    return blocks, rows, lv, temp


def tracking_rows(blocks, rows, kt):
    """The rows with each channel's code from the gain step at kt (model/linear.py's emulation
    of the logic's successive approximation, on the band the logic chose)."""
    ring = linear.Ring(blocks["ring_v"], blocks["ring_f"])
    bp = blocks["bias"]
    i_unit = float(np.interp(bp["vbs"], bp["v"], bp["i_dn"])) / ICP_TABLE
    out = []
    for r in rows:
        if "bw" not in r:
            continue
        code, _, _ = linear.gain_step(ring, r["band"], r["n"], bp["vbs"], i_unit, blocks["res_scale"], kt)
        out.append(dict(r, icp=code, icp_acq=r["icp"]))
    return out


def kt_figures(blocks, rows, lv, kts, work, log=print):
    out = {}
    rtl = {r["name"]: {"release_us": 1.0} for r in rows}
    for kt in kts:
        wd = work                                 # one build; the runs' files are overwritten
        rt = tracking_rows(blocks, rows, kt)
        res, _, chans = bandwidth.run(blocks, rt, rtl, lv, kt, wd, log=log, noise=True, kt_trk=kt)
        td = {n: dict(bw_td=r["bw_td"], bw_eff=r["bw_eff"], pm_eff=r["pm_eff"], peak_db=r["peak_db"],
                      icp=r["icp_lock"], rms=r["stats"]["rms"], share=r["stats"]["share"]) for n, r in res.items()}
        for n, r in res.items():
            # the RTL's own code at K_t on the channels run
            for x in rt:
                if x["name"] == n:
                    x["icp"] = r["icp_lock"]
        cf = bandwidth.corner_figures(blocks, rt, res, kt, log=log)
        every = cf["every"] if cf else []
        out[kt] = dict(td=td, every=[(n, b, p) for n, b, p in every],
                       codes={x["name"]: (x["icp_acq"], x["icp"]) for x in rt})
        bws = [v["bw_td"] for v in td.values() if v["bw_td"]] + [b for _, b, _ in every]
        log(f"lockrule: K_t = {kt}: time-domain -3 dB "
            + ", ".join(f"{n} {v['bw_td'] / 1e6:.2f}" if v["bw_td"] else f"{n} none" for n, v in td.items())
            + " MHz; effective-gain loop over the list "
            + (f"{min(b for _, b, _ in every) / 1e6:.2f}-{max(b for _, b, _ in every) / 1e6:.2f} MHz, least margin "
               f"{min(p for _, _, p in every):.1f} deg" if every else "none")
            + (f"; all {min(bws) / 1e6:.2f}-{max(bws) / 1e6:.2f} MHz" if bws else "")
            + "; tracking codes " + ", ".join(f"{n} {a}/{t}" for n, (a, t) in out[kt]["codes"].items()))
        sys.stdout.flush()
    return out


def hist_runs(blocks, rows, lv, kt, n_blocks, work, log=print):
    """{channel: [(count, largest, hold cycles, code min, code max, lock cycles)]}: one long run
    a channel of pick(rows) at kt, auto_relock off."""
    exe = rtl_model.build(work)
    ring = linear.Ring(blocks["ring_v"], blocks["ring_f"])
    chans, _ = bandwidth.pick(rows)
    per = int(math.ceil(n_blocks / len(chans)))
    run_us = int(math.ceil(HIST_SKIP_US + per * BLOCK / bandwidth.FREF * 1e6)) + 1
    skip = int(math.ceil(HIST_SKIP_US * 1e-6 * bandwidth.FREF / BLOCK))
    out = {}
    for row in chans:
        t0 = time.time()
        safe = re.sub(r"[^A-Za-z0-9_.]", "_", row["name"])
        seed = rtl_model.seed("hist:" + row["name"])
        ent = entry.entry_line(lv, row["n"] * bandwidth.FREF, seed)
        pfile = os.path.join(work, f"hist_{safe}.txt")
        bfile = os.path.join(work, f"hist_{safe}_blocks.txt")
        rtl_model.params(pfile, blocks, ring, linear, row["p"], round(row["frac"] * 2 ** 20), kt, run_us,
                         relock=False, entry=ent, kt_trk=kt)
        o = rtl_model.run_channel(rtl_model.build(work), pfile, None, timeout=7200, blocks=bfile)
        if o["release_us"] is None:
            fail(f"no release on {row['name']}")
        b = np.loadtxt(bfile, ndmin=2)[skip:skip + per]
        if len(b) < per:
            fail(f"{row['name']}: {len(b)} blocks, fewer than {per}")
        out[row["name"]] = b
        c = b[:, 0]
        log(f"lockrule: histogram run {row['name']}: {len(b)} blocks after {HIST_SKIP_US:.0f} us, {time.time() - t0:.0f} s; "
            f"count mean {c.mean():.2f} sd {c.std():.2f} least {int(c.min())}; largest error {b[:, 1].max():.1f} ps; "
            f"clamp held in {int(np.sum(b[:, 2] > 0))} blocks; code {int(b[:, 3].min())}-{int(b[:, 4].max())}; "
            f"assertion failures {int(o['assertion_failures'])}")
        sys.stdout.flush()
    return out


def betabinom_cdf_below(mean, var, n=BLOCK):
    """P(count < L) for L = 0..n+1 of the beta-binomial with this mean and variance (moments);
    a binomial when the variance is at or under the binomial's."""
    p = mean / n
    vb = n * p * (1 - p)
    k = np.arange(n + 1)
    lg = np.vectorize(math.lgamma)
    logc = lg(n + 1) - lg(k + 1) - lg(n - k + 1)
    if var <= vb * (1 + 1e-9) or p <= 0 or p >= 1:
        with np.errstate(divide="ignore"):
            logp = logc + k * np.log(max(p, 1e-300)) + (n - k) * np.log(max(1 - p, 1e-300))
    else:
        rho = (var / vb - 1) / (n - 1)          # var = n p (1-p) (1 + (n-1) rho)
        s = (1 - rho) / rho                      # alpha + beta
        a, b = p * s, (1 - p) * s
        logp = logc + lg(k + a) + lg(n - k + b) - lg(n + s) - (lg(a) + lg(b) - lg(s))
    pk = np.exp(logp - np.max(logp))
    pk /= pk.sum()
    return np.concatenate([[0.0], np.cumsum(pk)])   # index L: P(count < L)


def false_loss(hist, log=print):
    """{L: (rate a day, how read)} over L = 0..64 at one corner: the worst channel's. A false
    loss is a block below L whose largest error stayed within +-20 ps (the loop in lock by the
    model's own definition); a block with a larger error is a true excursion and is left out,
    its count logged."""
    res = {}
    for name, b in hist.items():
        out = int(np.sum(b[:, 1] > acquire.WIN_PS))
        if out:
            log(f"lockrule: {name}: {out} of {len(b)} blocks with an error over {acquire.WIN_PS:.0f} ps (not counted "
                f"as false losses; least count among them {int(b[b[:, 1] > acquire.WIN_PS, 0].min())})")
    for L in range(0, BLOCK + 1):
        worst, how = 0.0, ""
        for name, b in hist.items():
            b = b[b[:, 1] <= acquire.WIN_PS]
            c = b[:, 0].astype(int)
            emp_n = int(np.sum(c < L))
            fit = betabinom_cdf_below(c.mean(), c.var())[L]
            if emp_n >= HIST_MIN_TAIL:
                p, h = emp_n / len(c), "histogram"
            else:
                p, h = max(fit, emp_n / len(c)), "beta-binomial" + (f" (histogram {emp_n})" if emp_n else "")
            if p >= worst:
                worst, how = p, f"{name} {h}"
        res[L] = (worst * BLOCKS_A_SECOND * DAY_S, how)
    return res


def fit_check(hist, log=print):
    """The beta-binomial against the histogram where the histogram reaches, each channel."""
    for name, b in hist.items():
        c = b[:, 0].astype(int)
        f = betabinom_cdf_below(c.mean(), c.var())
        pts = []
        for L in range(1, BLOCK + 1):
            e = np.sum(c < L) / len(c)
            if 0 < e <= 1e-2:
                pts.append(f"{L}: {e:.1e}/{f[L]:.1e}")
        log(f"lockrule: {name}: P(count < L), histogram / beta-binomial, where the histogram reads 1e-2 and under: "
            + (", ".join(pts) if pts else "none"))


def main(argv):
    if len(argv) < 3:
        fail(__doc__)
    run_dir, out_dir, what = argv[0], os.path.abspath(argv[1]), argv[2]
    os.makedirs(out_dir, exist_ok=True)
    blocks, rows, lv, temp = load(run_dir)
    log = print
    log(f"lockrule: {run_dir} ({temp:g} C), {what} {' '.join(argv[3:])}")
    entry.log_levels(lv, log)
    t0 = time.time()
    if what == "kt":
        kts = [int(x) for x in argv[3].split(",")]
        res = kt_figures(blocks, rows, lv, kts, out_dir, log)
        with open(os.path.join(out_dir, "lockrule_kt.json"), "w") as f:
            json.dump(res, f, indent=1, default=float)
    elif what in ("hist", "hist-again"):
        kt = int(argv[3])
        n = int(argv[4]) if len(argv) > 4 else HIST_BLOCKS
        if what == "hist":
            h = hist_runs(blocks, rows, lv, kt, n, out_dir, log)
        else:                                   # the arithmetic again on the runs' saved blocks
            with open(os.path.join(out_dir, "lockrule_hist.json")) as f:
                h = {k: np.asarray(v) for k, v in json.load(f)["hist"].items()}
        allc = np.concatenate([b[:, 0] for b in h.values()]).astype(int)
        hh = np.bincount(allc, minlength=BLOCK + 1)
        log(f"lockrule: {len(allc)} blocks at K_t {kt}: count mean {allc.mean():.2f} sd {allc.std():.2f} least "
            f"{allc.min()}; histogram " + " ".join(f"{k}:{hh[k]}" for k in range(BLOCK + 1) if hh[k]))
        fit_check(h, log)
        fl = false_loss(h, log)
        ok = [L for L, (r, _) in fl.items() if r <= 1.0]
        for L in range(max(0, (max(ok) if ok else 0) - 3), min(BLOCK, (max(ok) if ok else 0) + 4) + 1):
            log(f"lockrule: L = {L:2d}: false losses {fl[L][0]:.3g} a day (worst: {fl[L][1]})")
        log(f"lockrule: the largest L with at most one false loss a day: {max(ok) if ok else 'none'}")
        with open(os.path.join(out_dir, "lockrule_hist.json"), "w") as f:
            json.dump(dict(kt=kt, hist={k: v.tolist() for k, v in h.items()},
                           false_loss={L: v for L, v in fl.items()}), f, default=float)
    elif what == "acq":
        kc = int(argv[3]) if len(argv) > 3 else linear.k_count()
        chans, _ = bandwidth.pick(rows)
        acq = acquire.run(blocks, chans, lv, kc, out_dir, log, kt_trk=kc)
        acquire.flag_report(acq, log)
        rep = acquire.report(acq, log, m_list=range(8, 65))
        with open(os.path.join(out_dir, "lockrule_acq.json"), "w") as f:
            json.dump(dict(k=kc, acq=[(a[0], a[1], np.asarray(a[2]).tolist(), np.asarray(a[3]).tolist(), a[4])
                                      for a in acq], m=rep), f, default=float)
    else:
        fail(f"unknown {what}: kt, hist or acq")
    log(f"lockrule: took {time.time() - t0:.0f} s")


if __name__ == "__main__":
    main(sys.argv[1:])
