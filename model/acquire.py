"""Seeded acquisitions for the counting lock rule (R33): the loop around the logic's RTL
(model/loop_rtl.sv) from reset through band search and the gain step, then ACQ_US from
band-search end with the budget's sources where they enter (model/entry.py), SEEDS seeds on each
channel the bandwidth reads (model/bandwidth.py, pick). The gain step's code is the one the
acquisition starts from (the logic holds one code today).

Per acquisition, each 64-cycle block from release (the trace's rows, one a reference edge):
  count    cycles whose lock-window flag (the measured table's, at that cycle's error) is low
  largest  max |e| over the block, e the PFD's error as the PFD sees it
For a threshold M (M_LIST):
  one block   the first block with count >= M; early when its largest error is over 20 ps
  two blocks  the first two blocks in a row with count >= M; early when the second one's
              largest error is over 20 ps (the flag would rise at its end); the flag's time is
              that block's end
  entry       the cycle from which |e| stays within 20 ps to the run's end; lag = the
              two-block flag's time less the entry's, within LAG_US at every corner (the
              budget's "two blocks of at least M come within 0.4 us of lock")
"""
import os
import re

import numpy as np

from model import rtl_model, linear, entry, bandwidth

ACQ_US = 4
SEEDS = 26                    # a channel: 104 on the four channels read
BLOCK = 64
M_LIST = (8, 16, 24, 28, 32, 36, 40, 44, 48, 52, 56)
WIN_PS = 20.0
LAG_US = 0.4                  # lock within this of the error entering +-20 ps (the budget's row)


def entry_cycle(e_ps):
    """The cycle after release from which |e| stays within WIN_PS to the run's end (the error
    entering +-20 ps), or None when the last cycle is outside."""
    out = np.nonzero(np.abs(e_ps) > WIN_PS)[0]
    if len(out) == 0:
        return 0
    return None if out[-1] == len(e_ps) - 1 else int(out[-1]) + 1


def judge(counts, largest, m, k_entry=None):
    """(one-block early, two-block early, two-block flag's block index or None, the flag's lag
    after the error entered +-20 ps in us or None) at threshold m. The flag is taken at the end
    of the second qualifying block (the RTL's flag comes a few cycles later: its pipeline)."""
    q = counts >= m
    one = None
    for i in range(len(q)):
        if q[i]:
            one = largest[i] > WIN_PS
            break
    two, at, lag = None, None, None
    for i in range(1, len(q)):
        if q[i - 1] and q[i]:
            two, at = largest[i] > WIN_PS, i
            break
    if at is not None and k_entry is not None:
        lag = ((at + 1) * BLOCK - k_entry) / bandwidth.FREF * 1e6
    return one, two, at, lag


def run(blocks, chans, lv, kt, workdir, log=print, noise=True, kt_trk=None):
    """chans: rows of model/linear.py; returns [(name, seed, counts, largest, entry cycle, the RTL
    flag's first cycle or None, its early-flag assertions, all its assertions, the code in use
    after the flag, the code at release)], cycles counted from release."""
    exe = rtl_model.build(workdir)
    ring = linear.Ring(blocks["ring_v"], blocks["ring_f"])
    out = []
    for row in chans:
        fw = round(row["frac"] * 2 ** 20)
        safe = re.sub(r"[^A-Za-z0-9_.]", "_", row["name"])
        for s in range(SEEDS):
            seed = rtl_model.seed(f"acq:{row['name']}:{s}")
            ent = entry.entry_line(lv, row["n"] * bandwidth.FREF, seed) if noise else None
            pfile = os.path.join(workdir, f"model_acq_{safe}_{s}.txt")
            tfile = os.path.join(workdir, f"model_acq_{safe}_{s}_phase.txt")
            rtl_model.params(pfile, blocks, ring, linear, row["p"], fw, kt, ACQ_US, relock=False, entry=ent,
                             **({} if kt_trk is None else dict(kt_trk=kt_trk)))
            o = rtl_model.run_channel(exe, pfile, tfile)
            if o["release_us"] is None:
                log(f"model: acquisition {row['name']} seed {s}: no release")
                continue
            tr = bandwidth.read_trace(tfile)
            c, lg = bandwidth.block_counts(tr)
            flag = int(np.argmax(tr[:, 3] == 1)) if np.any(tr[:, 3] == 1) else None
            early = sum(1 for a in o["asserts"] if "lock flag after only" in a)
            out.append((row["name"], s, c, lg, entry_cycle(tr[:, 5]), flag, early, int(o["assertion_failures"]),
                        int(tr[flag + 1, 9]) if flag is not None and flag + 1 < len(tr) else None, int(tr[0, 9])))
            os.remove(tfile)
    return out


def report(acq, log=print, m_list=M_LIST):
    """The log's lines and, for each M of m_list, (M, one-block early, two-block early, no two
    qualifying blocks, [flag times after release, us], [lags after the error entered +-20 ps,
    us], runs whose error never stayed within +-20 ps to the run's end)."""
    if not acq:
        log("model: acquisitions: none ran")
        return None
    nb = min(len(a[2]) for a in acq)
    acq = [a[:5] for a in acq]
    log(f"model: acquisitions: {len(acq)} seeded runs from band-search end with the gain step's code "
        f"({', '.join(dict.fromkeys(a[0] for a in acq))}), {nb} blocks of 64 each; block counts / largest "
        f"error of the first four blocks, first seed of each channel:")
    for name in dict.fromkeys(a[0] for a in acq):
        _, _, c, lg, _ = next(a for a in acq if a[0] == name)
        log(f"model:   {name:14s} " + "  ".join(f"{int(c[i])}/{lg[i]:.0f}ps" for i in range(min(4, len(c)))))
    ent = [k for *_, k in acq if k is not None]
    unset = sum(1 for *_, k in acq if k is None)
    log(f"model: acquisitions: the error enters +-{WIN_PS:.0f} ps for good at "
        + ("none" if not ent else f"{np.median(ent) / bandwidth.FREF * 1e6:.2f} us median, "
           f"{max(ent) / bandwidth.FREF * 1e6:.2f} us at most")
        + f" after release; it never stays within it to the run's end in {unset} of {len(acq)}")
    rows = []
    for m in m_list:
        j = [judge(np.asarray(c), np.asarray(lg), m, k) for _, _, c, lg, k in acq]
        one_e = sum(1 for o, _, _, _ in j if o)
        two_e = sum(1 for _, t, _, _ in j if t)
        none = sum(1 for _, _, a, _ in j if a is None)
        at = [(a + 1) * BLOCK / bandwidth.FREF * 1e6 for _, _, a, _ in j if a is not None]
        lags = [g for *_, g in j if g is not None]
        late = sum(1 for g in lags if g > LAG_US)
        rows.append(dict(m=m, one_early=one_e, two_early=two_e, none=none, at=at, lags=lags, late=late,
                         unset=unset, n=len(acq)))
        by = {}
        for a, (o, t, _, _) in zip(acq, j):
            if o or t:
                by.setdefault(a[0], [0, 0])
                by[a[0]][0] += bool(o)
                by[a[0]][1] += bool(t)
        log(f"model: acquisitions, M = {m:2d}: one-block rule early in {one_e} of {len(acq)}, two blocks in a row "
            f"early in {two_e}; no two qualifying blocks within {ACQ_US} us in {none}; the two-block flag at "
            + ("none" if not at else f"{np.median(at):.2f} us median, {max(at):.2f} us at most") + " after release, "
            + ("" if not lags else f"{np.median(lags):+.2f} us median, {max(lags):+.2f} at most after the error entered "
               f"+-{WIN_PS:.0f} ps ({late} later than {LAG_US} us)")
            + ("" if not by else "; early (one block / two) on " + ", ".join(f"{k} {v[0]} / {v[1]}" for k, v in by.items())))
    return rows


def flag_report(acq, log=print):
    """The logic's own flag in the acquisitions (the counting rule at the registers' M and L
    that model/loop_rtl.sv writes): when it rose, its lag after the error entered +-20 ps, the
    gear shift (the code after the flag against the code at release), and the model's
    assertion that the flag rises only after 64 cycles within +-20 ps. Returns the
    acquisitions' assertion failures (all kinds)."""
    if not acq:
        return 0
    fl = [a for a in acq if a[5] is not None]
    at = [a[5] / bandwidth.FREF * 1e6 for a in fl]
    lags = [(a[5] - a[4]) / bandwidth.FREF * 1e6 for a in fl if a[4] is not None]
    shifted = sum(1 for a in fl if a[8] is not None and a[8] != a[9])
    early = sum(a[6] for a in acq)
    fails = sum(a[7] for a in acq)
    log(f"model: acquisitions, the logic's flag (M {rtl_model.LOCK_M}, L {rtl_model.LOCK_L}): rose in {len(fl)} of "
        f"{len(acq)} within {ACQ_US} us, "
        + ("" if not at else f"at {np.median(at):.2f} us median, {max(at):.2f} us at most after release, ")
        + ("" if not lags else f"{np.median(lags):+.2f} us median, {max(lags):+.2f} at most after the error entered "
           f"+-{WIN_PS:.0f} ps ({sum(1 for g in lags if g > LAG_US)} later than {LAG_US} us), ")
        + f"the code changed at the flag in {shifted} of {len(fl)} (acquisition to tracking code); the flag before 64 "
        f"cycles within +-{WIN_PS:.0f} ps (assertion) in {early} of {len(acq)} runs; assertion failures of all kinds {fails}")
    return fails
