#!/usr/bin/env python3
"""Generator of doc/plots/lock_tt.png: the whole transistor loop's lock transient at tt.

Data: loop_summary.json, which the `loop` bench (benches/loop.py) leaves in its run folder,
e.g. build/signoff/ruftxsynth.sim.loop/spec/loop/tt/loop_summary.json after
`signoff sim signoff/ruftxsynth.toml loop --corner tt`. The plot's title names the corner,
band, pump code and lock time of that run.

    python3 benches/plot_lock.py [SUMMARY_JSON] [PNG]
"""
import json
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import phase  # noqa: E402

src = sys.argv[1] if len(sys.argv) > 1 else os.path.join(
    ROOT, "build/signoff/ruftxsynth.sim.loop/spec/loop/tt/loop_summary.json")
png = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "doc/plots/lock_tt.png")
if not os.path.exists(src):
    sys.exit(f"plot_lock: no {src}; run the loop bench at tt first")
s = json.load(open(src))
title = (f"transistor loop, {s['corner']}, 7.498 GHz, band {s['band']}, icp {s['icp']}")
phase.plot_lock(png, s["t_err"], s["err_ps"], s["t"], s["vctrl"], title, t0=s["t_rel"],
                t_lock=s.get("t_lock"))
print(f"plot_lock: wrote {png} from {src}")
