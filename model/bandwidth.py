"""The bandwidth read from the time-domain loop with the noise where it enters (R29, R32), and
the linear loop on the PFD's effective gain beside it.

Runs (model/loop_rtl.sv around the logic's RTL, model/rtl_model.py), on each channel taken:
  quiet   the budget's sources where they enter (model/entry.py), one seed a channel, no
          modulation, SETTLE_US + the tones' time after band-search end
  mod     the same seed, and from SETTLE_US on the reference's edges moved by
          m_k = MOD_PS sin(2 pi f_i k Tref), one tone f_i (TONES_HZ) after the other, each for
          DISCARD_CYCLES and then the integer number of its periods nearest LOCKIN_US
Each source has its own generator, drawn alike in both runs, so the difference of the two
runs' ring phases is the loop's response to the modulation alone, through the relay as the
noise dithers it (common random numbers): the noise's own phase drops out of the reading.

  y_k   = -(phi_mod,k - phi_quiet,k) Tref / N          output time shift, ps (phi in periods)
  H_i   = sum_k w_k y_k exp(-j 2 pi f_i k Tref) / sum_k w_k m_k exp(-j 2 pi f_i k Tref)
          over the tone's lock-in window, w a Hann window; its error from the spread of the
          same sum over the window's four quarters (sd / 2)
  bw    the highest f where |H| falls through 1 / sqrt 2 (linear in dB over log f between
        tones); peak = the largest 20 log10 |H|

In lock (the quiet run from LOCK_FROM_US to SETTLE_US after release): the PFD's error e_k as
the PFD sees it (noise included), its rms and autocorrelation at lags 1-8, the share of cycles
the lock window counts in window, and the 64-cycle blocks' in-window counts.

The linear loop on the effective gain (model/linear.py's loop with another Kpd):
  Qbar(x) = mean_k Q(x + e_k - mean e),  x0 where Qbar = 0, sigma_eff = dQbar/dx there
            (the secant over x0 +- 0.5 ps, linear.H_EDGE; on the measured errors: the DTC
            residue, the noise and the loop's own wander as they are in lock)
  Kpd_eff = sigma_eff (icp / ICP_TABLE) (I(v_lock) / I(vdd / 2)) / (2 pi)
  Td      = the divider's delay alone: the pump's charge leaves at the pairing, one impulse a
            cycle, and the time-domain loop's |H| follows the loop without the rows' Tref/2
            within 0.1 dB up to 10 MHz on a linear table (tests/test_model_bw.py), while the
            rows' Td = Tref/2 + t_div reads its -3 dB point 6 % higher there
On the channels not run in the time domain, e_k is the DTC residue with g ideal
(linear.dtc_residual) plus a normal draw of the corner's noise part sigma_n (the runs' error
variance less their residue's, the mean over the runs), from a fixed seed.
"""
import math
import os
import re

import numpy as np

from model import rtl_model, linear, entry
from model.measure import ICP_TABLE

FREF = 312.5e6
TREF_PS = 3200.0
MOD_PS = 1.0
TONES_HZ = (1.5e6, 2.5e6, 3.5e6, 4.5e6, 5.5e6, 6.5e6, 7.5e6, 9.5e6, 11.5e6, 13.5e6, 16.5e6, 20.5e6,
            27.5e6, 39.5e6)     # half a MHz off the 1 MHz spur's harmonics
LOCK_FROM_US = 10.0
SETTLE_US = 20.0
DISCARD_CYCLES = 320            # 1 us for the tone's start to die away
LOCKIN_US = 12.0               # +-1-2 % on |H| near the -3 dB point at tt (the quarters' spread)
BLOCK = 64
NOISE_SEED = 20260401
AGREE = 0.15


def fail(msg):
    rtl_model.fail(msg)


def schedule():
    """[(f Hz, first cycle, end cycle)] after release, and the run's length in us."""
    k = int(round(SETTLE_US * 1e-6 * FREF))
    out = []
    for f in TONES_HZ:
        per = FREF / f
        n = max(1, round(LOCKIN_US * 1e-6 * f))
        k1 = k + DISCARD_CYCLES + int(round(n * per))
        out.append((f, k, k1))
        k = k1
    return out, int(math.ceil(k / FREF * 1e6)) + 1


def read_trace(path):
    if not os.path.exists(path):
        fail(f"the RTL loop wrote no trace {path}")
    tr = np.loadtxt(path, ndmin=2)
    if tr.ndim != 2 or tr.shape[1] < 10 or len(tr) < 100:
        fail(f"the trace {path} is {tr.shape}, not the loop's ten columns")
    return tr


def lockin(y, m, f):
    """(H, its standard error) of y against m at f, Hann-windowed, over the whole of y."""
    def one(yy, mm):
        k = np.arange(len(yy), dtype=float)
        w = np.hanning(len(yy))
        z = np.exp(-2j * math.pi * f / FREF * k)
        den = np.sum(w * mm * z)
        if abs(den) == 0:
            fail(f"no modulation at {f / 1e6:.2f} MHz in the trace")
        return np.sum(w * (yy - np.mean(yy)) * z) / den
    h = one(y, m)
    q = len(y) // 4
    parts = [one(y[i * q:(i + 1) * q], m[i * q:(i + 1) * q]) for i in range(4)]
    return h, float(np.std(np.abs(parts)) / 2)


def minus3db(freqs, mags):
    """(f at -3 dB or None, peak dB): the highest crossing of 1/sqrt 2 from above."""
    if np.any(np.asarray(mags) <= 0):
        fail("a tone's response reads zero: the trace's phase does not resolve it")
    db = 20 * np.log10(np.asarray(mags))
    lf = np.log10(np.asarray(freqs))
    edge = None
    for i in range(len(db) - 1):
        if db[i] >= -3.0103 > db[i + 1]:
            t = (db[i] + 3.0103) / (db[i] - db[i + 1])
            edge = 10 ** (lf[i] + t * (lf[i + 1] - lf[i]))
    return edge, float(np.max(db))


def block_counts(tr):
    """(in-window counts, largest |e| ps) of the trace's whole 64-cycle blocks from its first row:
    a cycle is in window when the lock window's flag (the measured table's, at that cycle's
    error) is low; e is the PFD's error as the PFD sees it. One helper for the lock statistics
    and the acquisitions (model/acquire.py)."""
    nb = len(tr) // BLOCK
    e = np.abs(tr[:nb * BLOCK, 5]).reshape(nb, BLOCK)
    inwin = (tr[:nb * BLOCK, 7] == 0).reshape(nb, BLOCK)
    return inwin.sum(axis=1), e.max(axis=1)


def lock_stats(tr, k0, k1):
    """In lock (trace rows k0..k1 after release): the error's mean and rms (ps), its
    autocorrelation at lags 1-8, the in-window share and the 64-cycle blocks' in-window counts."""
    seg = tr[k0:k1]
    npair = seg[:, 6]
    skips = int(np.sum(np.diff(npair) != 1))
    e = seg[:, 5]
    d = e - e.mean()
    var = float(np.mean(d * d))
    rho = [float(np.mean(d[:-L] * d[L:]) / var) if var > 0 else float("nan") for L in range(1, 9)]
    inwin = seg[:, 7] == 0
    counts, _ = block_counts(seg)
    return dict(mean=float(e.mean()), rms=math.sqrt(var), rho=rho, share=float(inwin.mean()),
                counts=counts.tolist(), skips=skips, err=d)


def effective_gain(blocks, d_ps):
    """(x0 s, sigma_eff C/s) at the table's code: Qbar(x) = mean Q(x + d) over the deviations
    d_ps (ps); x0 where Qbar = 0 (bisection: Qbar does not fall), sigma_eff its secant over
    x0 +- linear.H_EDGE."""
    check_table(blocks["pfd"])
    d_ps = np.asarray(d_ps, float)
    if len(d_ps) < 64 or not np.all(np.isfinite(d_ps)):
        fail(f"the error in lock has {len(d_ps)} samples or one that is not a number")
    pfd = linear.Pfd(blocks["pfd"]["err_ps"], blocks["pfd"]["q_fc"])
    d = d_ps * 1e-12
    qbar = lambda x: float(np.mean(pfd.Q(x + d)))  # noqa: E731
    lo, hi = -50e-12, 50e-12
    if not qbar(lo) < 0 < qbar(hi):
        fail("the averaged charge does not change sign within +-50 ps")
    for _ in range(50):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if qbar(mid) < 0 else (lo, mid)
    x0 = (lo + hi) / 2
    h = linear.H_EDGE
    return x0, (qbar(x0 + h) - qbar(x0 - h)) / (2 * h)


def loop_at(blocks, row, sigma, icp=None):
    """(bw, pm, fc) of the linear loop with the PFD's gain sigma (C/s at the table's code)."""
    bp = blocks["bias"]
    i_pump = (np.asarray(bp["i_up"]) + np.asarray(bp["i_dn"])) / 2
    i_mid = float(np.interp(blocks["vdd"] / 2, bp["v"], i_pump))
    i_lock = float(np.interp(row["v_lock"], bp["v"], i_pump))
    kpd = sigma * ((row["icp"] if icp is None else icp) / ICP_TABLE) * (i_lock / i_mid) / (2 * math.pi)
    rz, c1, c2 = (blocks["lpf"][k] for k in ("rz", "c1", "c2"))
    td = blocks["divider"]["d75"]             # the time-domain loop's delay (see above)
    return linear.response(kpd, rz, c1, c2, row["kvco"], row["n"], td)


def effective(blocks, row, d_ps, icp=None):
    """(bw, pm, fc, x0 ps, sigma_eff / slope50) of the linear loop on the effective gain over the
    error deviations d_ps (ps) at the channel's lock point (row of model/linear.py), or None."""
    x0, sigma = effective_gain(blocks, d_ps)
    r = loop_at(blocks, row, sigma, icp)
    if r is None:
        return None
    pfd = linear.Pfd(blocks["pfd"]["err_ps"], blocks["pfd"]["q_fc"])
    return r[0], r[1], r[2], x0 * 1e12, sigma / pfd.slope50()


def check_table(tab):
    """The charge table as the effective gain needs it: numbers, sorted errors over +-45 ps,
    a charge that changes sign and nowhere falls with the error by more than 5 % of its +-10 ps
    charge (the measured tables dip by less near zero); else the bench fails."""
    try:
        e, q = np.asarray(tab["err_ps"], float), np.asarray(tab["q_fc"], float)
    except (KeyError, TypeError, ValueError) as x:
        fail(f"the PFD table is unreadable: {x!r}")
    if len(e) != len(q) or len(e) < 15 or not (np.all(np.isfinite(e)) and np.all(np.isfinite(q))):
        fail(f"the PFD table has {len(e)} errors and {len(q)} charges, or one that is not a number")
    if np.any(np.diff(e) <= 0) or e[0] > -45 or e[-1] < 45:
        fail("the PFD table's errors are unsorted or do not cover +-45 ps")
    q10 = (abs(np.interp(10, e, q)) + abs(np.interp(-10, e, q))) / 2
    if np.any(np.diff(q) < -0.05 * q10) or not q[0] < 0 < q[-1]:
        fail("the PFD table's charge falls with the error by more than 5 % of its +-10 ps charge, or does "
             "not change sign")


def linear_pfd(blocks, row):
    """The bandwidth with a linear PFD whose gain is the table's +-50 ps slope."""
    pfd = linear.Pfd(blocks["pfd"]["err_ps"], blocks["pfd"]["q_fc"])
    bp = blocks["bias"]
    i_pump = (np.asarray(bp["i_up"]) + np.asarray(bp["i_dn"])) / 2
    i_mid = float(np.interp(blocks["vdd"] / 2, bp["v"], i_pump))
    kpd = pfd.slope50() * (row["icp"] / ICP_TABLE) * row["i_ratio"] / (2 * math.pi)
    rz, c1, c2 = (blocks["lpf"][k] for k in ("rz", "c1", "c2"))
    td = blocks["divider"]["d75"]             # the time-domain loop's delay (see above)
    r = linear.response(kpd, rz, c1, c2, row["kvco"], row["n"], td)
    return None if r is None else r[0]


def gain_for(blocks, row, d_ps, target):
    """The pump-code scale s (a real number) that puts the effective-gain loop's -3 dB point at
    target Hz, the error deviations (and so the effective gain a unit of current) held:
    bisection in log s."""
    _, sigma = effective_gain(blocks, d_ps)
    lo, hi = 0.05, 20.0
    for _ in range(40):
        mid = math.sqrt(lo * hi)
        r = loop_at(blocks, row, sigma, icp=row["icp"] * mid)
        if r is None or r[0] > target:
            hi = mid
        else:
            lo = mid
    return math.sqrt(lo * hi)


def synthetic_errors(blocks, row, sigma_n_ps, seed=NOISE_SEED):
    """The DTC residue with g ideal plus a normal draw of sigma_n (ps), 4096 cycles."""
    d = linear.dtc_residual(row["p"], round(row["frac"] * 2 ** 20), 2 / (row["n"] * FREF), blocks["dtc"])
    d = np.resize(np.asarray(d) * 1e12, 4096)
    return d + np.random.default_rng(seed).normal(0.0, sigma_n_ps, 4096)


def pick(rows):
    """The channels to read: the least and greatest linear-loop gain (the rows' least and
    greatest bandwidth), one integer channel and one 1 MHz spur channel besides them."""
    ok = [r for r in rows if "bw" in r]
    lo = min(ok, key=lambda r: r["bw"])
    hi = max(ok, key=lambda r: r["bw"])
    names = [lo["name"], hi["name"]]
    for cand in ("int10", "int12", "int8", "int9", "int11"):
        if cand not in names and any(r["name"] == cand for r in ok):
            names.append(cand)
            break
    for cand in ("p10+0.0032", "p9+0.9968", "p11+0.0032", "p8+0.0032"):
        if cand not in names and any(r["name"] == cand for r in ok):
            names.append(cand)
            break
    return [next(r for r in ok if r["name"] == n) for n in names], (lo["name"], hi["name"])


def run(blocks, rows, rtl, lv, kt, workdir, log=print, noise=True, only=None, kt_trk=None):
    """The reading on the channels of pick(rows) (or those named in only) that the logic
    released; returns ({name: result}, the bounding channels' names, the channels' rows).
    noise=False runs without
    the sources (said so)."""
    exe = rtl_model.build(workdir)
    ring = linear.Ring(blocks["ring_v"], blocks["ring_f"])
    tones, after_us = schedule()
    k_lock0 = int(round(LOCK_FROM_US * 1e-6 * FREF))
    k_lock1 = int(round(SETTLE_US * 1e-6 * FREF))
    if only is None:
        chans, bounds = pick(rows)
    else:
        chans, bounds = [r for r in rows if r["name"] in only and "bw" in r], ("", "")
        if not chans:
            fail(f"no channel with a loop among {only}")
    log(f"model: bandwidth by reference phase modulation, {MOD_PS:.1f} ps peak at {len(TONES_HZ)} tones "
        f"{TONES_HZ[0] / 1e6:g}-{TONES_HZ[-1] / 1e6:g} MHz, {LOCKIN_US:.0f} us of lock-in each after "
        f"{DISCARD_CYCLES} cycles, from {SETTLE_US:.0f} us after release; a quiet and a modulated run a channel "
        f"with the same seeds, on {', '.join(r['name'] for r in chans)} (least and greatest linear-loop gain: "
        f"{bounds[0]}, {bounds[1]}), "
        + ("WITH the jitter budget's sources where they enter" if noise else
           "WITHOUT noise (no jitter budget): a relay without noise has no small-signal gain to read"))
    out = {}
    for row in chans:
        name = row["name"]
        if rtl.get(name, {}).get("release_us") is None:
            log(f"model: bandwidth: {name} has no release in the RTL loop: not read")
            continue
        fw = round(row["frac"] * 2 ** 20)
        seed = rtl_model.seed("entry:" + name)
        ent = entry.entry_line(lv, row["n"] * FREF, seed) if noise else None
        safe = re.sub(r"[^A-Za-z0-9_.]", "_", name)
        tr = {}
        for kind, tn in (("quiet", None), ("mod", (MOD_PS, tones))):
            pfile = os.path.join(workdir, f"model_bw_{safe}_{kind}.txt")
            tfile = os.path.join(workdir, f"model_bw_{safe}_{kind}_phase.txt")
            rtl_model.params(pfile, blocks, ring, linear, row["p"], fw, kt, after_us,
                             relock=False, entry=ent, tones=tn,
                             **({} if kt_trk is None else dict(kt_trk=kt_trk)))
            o = rtl_model.run_channel(exe, pfile, tfile)
            if o["release_us"] is None:
                fail(f"the bandwidth run {kind} on {name} had no release")
            if int(o["assertion_failures"]):
                log(f"model: bandwidth: {name} {kind}: {int(o['assertion_failures'])} assertion failure(s): "
                    f"{o['asserts'][0] if o['asserts'] else ''}")
            tr[kind] = read_trace(tfile)
            tr[kind + "_out"] = o
        q, m = tr["quiet"], tr["mod"]
        n_rows = min(len(q), len(m))
        if n_rows < tones[-1][2]:
            fail(f"the bandwidth runs on {name} wrote {n_rows} cycles, fewer than the tones' {tones[-1][2]}")
        if np.any(q[:n_rows, 0] != m[:n_rows, 0]):
            fail(f"the bandwidth runs on {name} do not share their reference edges")
        st = lock_stats(q, k_lock0, k_lock1)
        y = -(m[:n_rows, 1] - q[:n_rows, 1]) * TREF_PS / row["n"]
        mm = m[:n_rows, 8]
        hs, ses = [], []
        for f, k0, k1 in tones:
            h, se = lockin(y[k0 + DISCARD_CYCLES:k1], mm[k0 + DISCARD_CYCLES:k1], f)
            hs.append(h)
            ses.append(se)
        mags = np.abs(hs)
        bw_td, peak = minus3db(TONES_HZ, mags)
        # the -3 dB point's spread from the tones' errors beside it (+-1 sd on both tones)
        spread = None
        if bw_td is not None:
            i = max(j for j in range(len(mags) - 1) if 20 * math.log10(mags[j]) >= -3.0103)
            lo_, hi_ = mags.copy(), mags.copy()
            lo_[i:i + 2] -= np.array(ses[i:i + 2])
            hi_[i:i + 2] += np.array(ses[i:i + 2])
            a, b = minus3db(TONES_HZ, lo_)[0], minus3db(TONES_HZ, hi_)[0]
            if a is not None and b is not None:
                spread = (abs(b - a) / 2) / bw_td
        # the pump code in use in lock (the tracking code once the flag has risen, else the
        # acquisition code the gain step loaded at release)
        codes = q[k_lock0:k_lock1, 9].astype(int)
        icp_lock = int(np.bincount(codes).argmax())
        icp_rel = int(q[0, 9])
        row = dict(row, icp=icp_lock)
        eff = effective(blocks, row, st["err"])
        lin50 = linear_pfd(blocks, row)
        res = dict(name=name, bw_td=bw_td, peak_db=peak, spread=spread, mags=mags.tolist(), se=ses,
                   stats={k: v for k, v in st.items() if k != "err"}, err=st["err"], row=row,
                   bw_eff=None if eff is None else eff[0], pm_eff=None if eff is None else eff[1],
                   x0_eff=None if eff is None else eff[3], ratio_eff=None if eff is None else eff[4],
                   bw_lin50=lin50, bw_secant=row["bw"], icp_release=icp_rel, icp_lock=icp_lock,
                   code_changes=int(np.sum(np.diff(codes) != 0)))
        out[name] = res
        log(f"model: bandwidth {name:14s} (N {row['n']:.4f}, band {row['band']}, code {icp_rel} at release, "
            f"{icp_lock} in lock{'' if res['code_changes'] == 0 else ', changing %d times in lock' % res['code_changes']}): |H| "
            + " ".join(f"{f / 1e6:g}:{20 * math.log10(x):+.2f}" if x > 0 else f"{f / 1e6:g}:none"
                       for f, x in zip(TONES_HZ, mags)) + " dB")
        log(f"model: bandwidth {name:14s} time domain -3 dB "
            + ("none in the tones" if bw_td is None else f"{bw_td / 1e6:.3f} MHz"
               + ("" if spread is None else f" (+-{100 * spread:.1f} % from the tones' lock-in spread)"))
            + f", peak {peak:+.2f} dB; linear loop on the effective gain "
            + ("none" if eff is None else f"{eff[0] / 1e6:.3f} MHz, pm {eff[1]:.1f} deg "
               f"(x{eff[4]:.2f} of the +-50 ps slope, balance at {eff[3]:+.2f} ps)")
            + f"; secant (the rows') {row['bw'] / 1e6:.3f} MHz; linear PFD at the +-50 ps slope "
            + ("none" if lin50 is None else f"{lin50 / 1e6:.3f} MHz"))
        log(f"model: in lock on {name:14s} ({LOCK_FROM_US:.0f}-{SETTLE_US:.0f} us after release, quiet run): "
            f"PFD error mean {st['mean']:+.3f} ps, rms {st['rms']:.3f} ps, autocorrelation lags 1-8 "
            + " ".join(f"{r:+.2f}" for r in st["rho"])
            + f"; in-window share {st['share']:.3f}; 64-cycle blocks' in-window count mean "
            f"{np.mean(st['counts']):.1f}, sd {np.std(st['counts']):.1f} over {len(st['counts'])} blocks"
            + (f"; {st['skips']} pairing skips" if st["skips"] else ""))
    return out, bounds, chans


def row_figures(rows, res, cf):
    """The rows' reading in lock (R29, R30): the time-domain -3 dB point on the channels run
    where the loop tracked with the channel's tracking code (rows' icp), else the effective-gain
    loop there; the effective-gain loop (residue and the corner's noise part) on every other
    channel; the margin from the effective-gain loop (on the measured errors on the channels
    run). Returns (dict(bw_min, bw_min_on, bw_max, bw_max_on, pm_min, pm_min_on), None) or
    (None, why)."""
    if not cf or not cf.get("every"):
        return None, "no effective-gain loop over the list"
    every = {n: (b, p) for n, b, p in cf["every"]}
    codes = {r["name"]: r["icp"] for r in rows if "bw" in r}
    bw, pm = {}, {}
    for n, (b, p) in every.items():
        bw[n], pm[n] = (b, "effective-gain loop"), p
    for n, r in res.items():
        if r["icp_lock"] == codes.get(n) and r["bw_td"] is not None:
            bw[n] = (r["bw_td"], "time domain")
        if r["pm_eff"] is not None:
            pm[n] = r["pm_eff"]
    missing = [r["name"] for r in rows if "bw" in r and r["name"] not in bw]
    if missing:
        return None, "no loop on " + ", ".join(missing)
    lo = min(bw, key=lambda n: bw[n][0])
    hi = max(bw, key=lambda n: bw[n][0])
    pw = min(pm, key=lambda n: pm[n])
    return dict(bw_min=bw[lo][0], bw_min_on=f"{lo} ({bw[lo][1]})", bw_max=bw[hi][0], bw_max_on=f"{hi} ({bw[hi][1]})",
                pm_min=pm[pw], pm_min_on=pw), None


def corner_figures(blocks, rows, res, kc, log=print):
    """The corner's figures from the channels read: the agreement, the relay factor, K_t for
    6.0 MHz over the list with the noise part +-30 %, and the effective-gain loop on every
    channel of the list."""
    got = [r for r in res.values() if r["bw_td"] is not None and r["bw_eff"] is not None]
    for r in got:
        dev = r["bw_eff"] / r["bw_td"] - 1
        r["agree"] = dev
        log(f"model: bandwidth {r['name']:14s} linear (effective gain) against time domain: {100 * dev:+.1f} % "
            + ("(within 15 %)" if abs(dev) <= AGREE else "(DISAGREE: more than 15 %)")
            + (f"; relay factor (time domain over linear PFD) {r['bw_td'] / r['bw_lin50']:.2f}"
               if r["bw_lin50"] else ""))
    if res:
        rms = [r["stats"]["rms"] for r in res.values()]
        rho = np.array([r["stats"]["rho"] for r in res.values()])
        share = [r["stats"]["share"] for r in res.values()]
        counts = np.concatenate([r["stats"]["counts"] for r in res.values()]).astype(int)
        log(f"model: in lock at this corner ({len(res)} channels, the noise where it enters): PFD error rms "
            f"{min(rms):.3f}-{max(rms):.3f} ps; autocorrelation at lags 1-8, mean over the channels "
            + " ".join(f"{x:+.2f}" for x in rho.mean(axis=0))
            + f"; in-window share {min(share):.3f}-{max(share):.3f} (the lock window's present error window)")
        hist = np.bincount(counts, minlength=BLOCK + 1)
        nz = np.nonzero(hist)[0]
        log(f"model: 64-cycle blocks' in-window counts over {len(counts)} locked blocks (NOT the 1e5 that the "
            f"lock rule's false-loss rate needs): mean {counts.mean():.1f}, sd {counts.std():.1f}, least "
            f"{counts.min()}; histogram " + " ".join(f"{k}:{hist[k]}" for k in range(nz[0], nz[-1] + 1) if hist[k]))
    # the noise part of the error: the runs' variance less their DTC residue's
    parts = []
    for r in res.values():
        row = r["row"]
        d = linear.dtc_residual(row["p"], round(row["frac"] * 2 ** 20), 2 / (row["n"] * FREF), blocks["dtc"])
        parts.append(max(0.0, r["stats"]["rms"] ** 2 - float(np.var(np.asarray(d) * 1e12))))
    if not parts:
        log("model: bandwidth: no channel read: no effective-gain loop over the list")
        return None
    sigma_n = math.sqrt(np.mean(parts))
    log(f"model: the error's noise part in lock (the runs' variance less the DTC residue's): {sigma_n:.3f} ps rms")
    every = []
    for row in rows:
        if "bw" not in row:
            continue
        e = effective(blocks, row, synthetic_errors(blocks, row, sigma_n))
        if e is not None:
            every.append((row["name"], e[0], e[1]))
    if every:
        lo = min(every, key=lambda x: x[1])
        hi = max(every, key=lambda x: x[1])
        pm = min(every, key=lambda x: x[2])
        log(f"model: linear loop on the effective gain over the list ({len(every)} channels, residue + noise part): "
            f"bw {lo[1] / 1e6:.3f} MHz ({lo[0]}) to {hi[1] / 1e6:.3f} MHz ({hi[0]}), least margin {pm[2]:.1f} deg "
            f"({pm[0]}): the rows' reading on the channels not run in the time domain")
    kts = []
    codes = {x["name"]: x["icp"] for x in rows if "bw" in x}
    for r in res.values():
        row = r["row"]                  # its icp: the code in use in lock
        for share in (0.7, 1.0, 1.3):
            d = synthetic_errors(blocks, row, sigma_n * share)
            s = gain_for(blocks, row, d, 6.0e6)
            # the code that puts it at 6.0 MHz, over the code the gain step gives at kc
            kts.append((r["name"], share, kc * s * row["icp"] / codes.get(r["name"], row["icp"])))
    if kts:
        log("model: K_t for a 6.0 MHz effective bandwidth (the gain step's count scaled with the code that "
            "puts the effective-gain loop there; noise part x0.7 / x1 / x1.3): "
            + "; ".join(f"{n} " + " / ".join(f"{k:.0f}" for nn, _, k in kts if nn == n)
                        for n in dict.fromkeys(x[0] for x in kts)))
        vals = [k for _, _, k in kts]
        mid = [k for _, s, k in kts if s == 1.0]
        log(f"model: K_t spread at this corner: {min(vals):.0f}-{max(vals):.0f} (noise x1: {min(mid):.0f}-{max(mid):.0f}; "
            f"the codes in the list from the gain step at {kc})")
    return dict(sigma_n=sigma_n, every=every, kts=kts)
