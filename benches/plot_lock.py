#!/usr/bin/env python3
"""Generator of the lock plots: phase error per cycle and vctrl against time from release.

loop: doc/plots/lock_tt.png, the whole transistor loop's lock at tt, from the loop_summary.json
that the `loop` bench (benches/loop.py) leaves in its run folder, e.g.
build/signoff/ruftxsynth.sim.loop/spec/loop/tt/loop_summary.json after
`signoff sim signoff/ruftxsynth.toml loop --corner tt` (make lock-full).

settle: doc/plots/lock_settle.png, the `settle` bench's lock at each corner given, from the
settle_summary.json files that it leaves in its run folders (spec/settle/<corner>/).

RUN_NAME names the run in the title (e.g. "clean-clone run of 37b10a8").

    python3 benches/plot_lock.py loop SUMMARY_JSON RUN_NAME [PNG]
    python3 benches/plot_lock.py settle RUN_NAME SUMMARY_JSON... [--png PNG]
"""
import json
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import phase  # noqa: E402


def loop(src, run_name, png):
    s = json.load(open(src))
    title = (f"transistor loop, {s['corner']}, 7.498 GHz, band {s['band']}, icp {s['icp']}, "
             f"{run_name}")
    phase.plot_lock(png, s["t_err"], s["err_ps"], s["t"], s["vctrl"], title, t0=s["t_rel"],
                    t_lock=s.get("t_lock"))
    print(f"plot_lock: wrote {png} from {src}")


def settle(run_name, srcs, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    runs = [json.load(open(p)) for p in srcs]
    fig, ax = plt.subplots(2, len(runs), figsize=(8.0, 4.6), dpi=100, sharex="col",
                           squeeze=False)
    for k, s in enumerate(runs):
        t0 = s["t_rel"]
        a1, a2 = ax[0][k], ax[1][k]
        a1.plot((np.asarray(s["t_err"]) - t0) * 1e6, s["err_ps"], ".", ms=1.5)
        for y in (phase.LOCK_PS, -phase.LOCK_PS):
            a1.axhline(y, color="grey", lw=0.6)
        a1.set_ylim(-300, 300)
        head = f"{s['corner']}, band {s['band']}, icp {s['icp']}"
        if s.get("lock_us") is not None:
            a1.axvline(s["lock_us"], color="red", lw=0.8)
            head += f"\nlock {s['lock_us']:.3f} us, spe {s.get('spe_ps', float('nan')):.2f} ps"
        a1.set_title(head, fontsize=8)
        a2.plot((np.asarray(s["t"]) - t0) * 1e6, s["vctrl"], lw=0.8)
        a2.set_xlabel("time from release (us)", fontsize=8)
        for a in (a1, a2):
            a.tick_params(labelsize=7)
            a.grid(True, lw=0.3)
    ax[0][0].set_ylabel("fb - ref_d (ps)", fontsize=8)
    ax[1][0].set_ylabel("vctrl (V)", fontsize=8)
    f = runs[0]["f_target"] / 1e9
    fig.suptitle(f"settle bench, {f:.3f} GHz from band-search end, {run_name}\n(transistor "
                 "reference path, PFD, pump, filter; behavioural ring and divider)", fontsize=8)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)
    print(f"plot_lock: wrote {png} from {', '.join(srcs)}")


if __name__ == "__main__":
    a = sys.argv[1:]
    if len(a) in (3, 4) and a[0] == "loop":
        loop(a[1], a[2], a[3] if len(a) == 4 else os.path.join(ROOT, "doc/plots/lock_tt.png"))
    elif len(a) >= 3 and a[0] == "settle":
        png = os.path.join(ROOT, "doc/plots/lock_settle.png")
        if "--png" in a:
            i = a.index("--png")
            png = a[i + 1]
            a = a[:i] + a[i + 2:]
        settle(a[1], a[2:], png)
    else:
        sys.exit(__doc__)
