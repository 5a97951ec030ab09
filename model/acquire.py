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
"""
import os
import re

import numpy as np

from model import rtl_model, linear, entry, bandwidth

ACQ_US = 4
SEEDS = 26                    # a channel: 104 on the four channels read
BLOCK = 64
M_LIST = (8, 16, 24, 32, 40, 48, 56)
WIN_PS = 20.0


def blocks_of(tr):
    """(counts, largest |e| ps) of the trace's whole 64-cycle blocks."""
    nb = len(tr) // BLOCK
    e = np.abs(tr[:nb * BLOCK, 5]).reshape(nb, BLOCK)
    inwin = (tr[:nb * BLOCK, 7] == 0).reshape(nb, BLOCK)
    return inwin.sum(axis=1), e.max(axis=1)


def judge(counts, largest, m):
    """(one-block early, two-block early, two-block flag's block index or None) at threshold m."""
    q = counts >= m
    one = None
    for i in range(len(q)):
        if q[i]:
            one = largest[i] > WIN_PS
            break
    two, at = None, None
    for i in range(1, len(q)):
        if q[i - 1] and q[i]:
            two, at = largest[i] > WIN_PS, i
            break
    return one, two, at


def run(blocks, chans, lv, kt, workdir, log=print, noise=True):
    """chans: rows of model/linear.py; returns [(name, seed, counts, largest)]."""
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
            rtl_model.params(pfile, blocks, ring, linear, row["p"], fw, kt, ACQ_US, relock=False, entry=ent)
            o = rtl_model.run_channel(exe, pfile, tfile)
            if o["release_us"] is None:
                log(f"model: acquisition {row['name']} seed {s}: no release")
                continue
            c, lg = blocks_of(bandwidth.read_trace(tfile))
            out.append((row["name"], s, c, lg))
            os.remove(tfile)
    return out


def report(acq, log=print):
    if not acq:
        log("model: acquisitions: none ran")
        return None
    nb = min(len(c) for _, _, c, _ in acq)
    log(f"model: acquisitions: {len(acq)} seeded runs from band-search end with the gain step's code "
        f"({', '.join(dict.fromkeys(a[0] for a in acq))}), {nb} blocks of 64 each; block counts / largest "
        f"error of the first four blocks, first seed of each channel:")
    for name in dict.fromkeys(a[0] for a in acq):
        _, _, c, lg = next(a for a in acq if a[0] == name)
        log(f"model:   {name:14s} " + "  ".join(f"{int(c[i])}/{lg[i]:.0f}ps" for i in range(min(4, len(c)))))
    rows = []
    for m in M_LIST:
        j = [judge(np.asarray(c), np.asarray(lg), m) for _, _, c, lg in acq]
        one_e = sum(1 for o, _, _ in j if o)
        two_e = sum(1 for _, t, _ in j if t)
        none = sum(1 for _, _, a in j if a is None)
        at = [(a + 1) * BLOCK / bandwidth.FREF * 1e6 for _, _, a in j if a is not None]
        rows.append((m, one_e, two_e, none, at))
        by = {}
        for (name, _, _, _), (o, t, _) in zip(acq, j):
            if o or t:
                by.setdefault(name, [0, 0])
                by[name][0] += bool(o)
                by[name][1] += bool(t)
        log(f"model: acquisitions, M = {m:2d}: one-block rule early in {one_e} of {len(acq)}, two blocks in a row "
            f"early in {two_e}; no two qualifying blocks within {ACQ_US} us in {none}; the two-block flag at "
            + ("none" if not at else f"{np.median(at):.2f} us median, {max(at):.2f} us at most") + " after release"
            + ("" if not by else "; early (one block / two) on " + ", ".join(f"{k} {v[0]} / {v[1]}" for k, v in by.items())))
    return rows
