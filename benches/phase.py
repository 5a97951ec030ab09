"""Phase error at the PFD inputs and the lock it defines, from saved waveforms.

Shared by the transistor loop bench (benches/loop.py) and the behavioural loop runner
(benches/behavioural/loop.py), so that both judge lock the same way:

  error_k  = t(fb rising) - t(ref_d rising), both at vdd/2, fb's edge the one nearest ref_d's;
             positive when ref_d leads (the PFD bench's sign);
  lock     = the end of the first run of LOCK_CYCLES consecutive cycles with |error| <= LOCK_PS
             (the specification's rows tran_lock and lock_time);
  window   = the WINDOW_CYCLES cycles after that run (or as many as a caller asks, so that a run
             that ends at a wall-clock look still judges a fixed count); spe = |mean error| over it.
"""
import numpy as np

LOCK_PS = 20.0
LOCK_CYCLES = 64
WINDOW_CYCLES = 256


def crossings(t, v, level, rising=True):
    """Times at which v crosses level (linear interpolation between points)."""
    s = v > level
    idx = np.nonzero((~s[:-1] & s[1:]) if rising else (s[:-1] & ~s[1:]))[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def both_high(t, a, b, level):
    """Longest time during which a and b are both above level."""
    both = (a > level) & (b > level)
    if not both.any():
        return 0.0
    d = np.diff(both.astype(np.int8))
    starts = list(np.nonzero(d == 1)[0] + 1)
    ends = list(np.nonzero(d == -1)[0] + 1)
    if both[0]:
        starts.insert(0, 0)
    if both[-1]:
        ends.append(len(t) - 1)
    return max(t[e] - t[s] for s, e in zip(starts, ends))


def errors(t_ref, t_fb):
    """Per reference edge: (its time, error in ps), fb's nearest edge paired with it."""
    if len(t_ref) == 0 or len(t_fb) == 0:
        return np.array([]), np.array([])
    j = np.clip(np.searchsorted(t_fb, t_ref), 1, max(1, len(t_fb) - 1))
    if len(t_fb) == 1:
        nearest = np.full_like(t_ref, t_fb[0])
    else:
        nearest = np.where(np.abs(t_fb[j - 1] - t_ref) <= np.abs(t_fb[j] - t_ref),
                           t_fb[j - 1], t_fb[j])
    return t_ref, (nearest - t_ref) * 1e12


def lock(t_err, err_ps, window=WINDOW_CYCLES):
    """The lock point and the window after it: a dict with index (of the run's last cycle, or
    None), t_lock, and over the window: n, mean_ps, rms_ps, peak_ps, pp_ps."""
    out = {"index": None}
    run = 0
    for i, e in enumerate(err_ps):
        run = run + 1 if abs(e) <= LOCK_PS else 0
        if run >= LOCK_CYCLES:
            out["index"] = i
            break
    if out["index"] is None:
        return out
    i = out["index"]
    out["t_lock"] = float(t_err[i])
    win = np.asarray(err_ps[i + 1:i + 1 + window])
    out["n"] = len(win)
    if len(win):
        out.update(mean_ps=float(win.mean()), rms_ps=float(win.std()),
                   peak_ps=float(np.abs(win).max()), pp_ps=float(win.max() - win.min()),
                   t_end=float(t_err[min(i + len(win), len(t_err) - 1)]))
    return out


def loop_run(data, vdd, t_rel, window=WINDOW_CYCLES):
    """A loop run's waveforms (time, v(ref_d), v(fb), v(up), v(dn)) judged after the release at
    t_rel: the per-cycle errors, the lock and the longest UP/DN overlap in s."""
    t = data["time"]
    half = vdd / 2
    rel = t >= t_rel
    t_ref = crossings(t, data["v(ref_d)"], half)
    t_fb = crossings(t, data["v(fb)"], half)
    t_err, err = errors(t_ref[t_ref > t_rel], t_fb[t_fb > t_rel])
    lk = lock(t_err, err, window)
    overlap = both_high(t[rel], data["v(up)"][rel], data["v(dn)"][rel], half)
    return t_err, err, lk, overlap


def print_lock(lk, t_rel, window_min, say):
    """Prints lock_us, and spe_ps when the window after lock holds at least window_min cycles
    (`name = number` lines); the window's statistics and what was not printed go through say.
    Returns the figures printed. A run that did not lock prints nothing: a row that reads it
    then fails as not measured."""
    out = {}
    if lk["index"] is None:
        return out
    out["lock_us"] = (lk["t_lock"] - t_rel) * 1e6
    print(f"lock_us = {out['lock_us']:.4f}")
    say(f"{lk['n']} cycles after lock: error mean {lk.get('mean_ps', float('nan')):+.3f} ps, "
        f"rms {lk.get('rms_ps', float('nan')):.3f} ps, peak {lk.get('peak_ps', float('nan')):.3f} ps")
    if lk["n"] < window_min:
        say(f"only {lk['n']} cycles after lock were simulated, fewer than the window's "
            f"{window_min}; no spe_ps")
    else:
        out["spe_ps"] = abs(lk["mean_ps"])
        print(f"spe_ps = {out['spe_ps']:.3f}")
    return out


def plot_lock(png, t_err, err_ps, t, vctrl, title, t0=0.0, t_lock=None):
    """Phase error per cycle and vctrl against time from release (a small PNG)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(7.0, 4.5), dpi=100, sharex=True)
    a1.plot((np.asarray(t_err) - t0) * 1e6, err_ps, ".", ms=2)
    for y in (LOCK_PS, -LOCK_PS):
        a1.axhline(y, color="grey", lw=0.6)
    a1.set_ylim(-300, 300)
    a1.set_ylabel("fb - ref_d (ps)")
    if t_lock is not None:
        a1.axvline((t_lock - t0) * 1e6, color="red", lw=0.8)
        title += f": lock at {(t_lock - t0) * 1e6:.3f} us"
    a1.set_title(title, fontsize=9)
    a2.plot((np.asarray(t) - t0) * 1e6, vctrl)
    a2.set_ylabel("vctrl (V)")
    a2.set_xlabel("time from release (us)")
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)
