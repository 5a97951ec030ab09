#!/usr/bin/env python3
"""Generator of doc/plots/phase-noise.png: the closed loop's output phase noise by source, an
ESTIMATE from the jitter budget (model/jitter.py), with the free-running ring beside it.

Data: jitter_budget.json, which the `model` bench leaves in its run folder, e.g.
build/signoff/ruftxsynth.sim.model/spec/model/tt/jitter_budget.json after
`signoff sim signoff/ruftxsynth.toml model --corner tt`. The title names the run (RUN_NAME, e.g.
"clean-clone run of 37b10a8"), the corner, channel, band and pump code of that run and its
integrated jitter.

    python3 benches/plot_noise.py BUDGET_JSON RUN_NAME [PNG]
"""
import json
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if len(sys.argv) < 3:
    sys.exit(__doc__)
src, run_name = sys.argv[1], sys.argv[2]
png = sys.argv[3] if len(sys.argv) > 3 else os.path.join(ROOT, "doc/plots/phase-noise.png")
if not os.path.exists(src):
    sys.exit(f"plot_noise: no {src}; run the model bench at tt first")
b = json.load(open(src))

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

f = np.asarray(b["f"])
fig, ax = plt.subplots(figsize=(8.0, 4.5), dpi=100)
total = np.zeros(len(f))
for name, l in b["l_dbc"].items():
    l = np.asarray(l)
    total += 10 ** (l / 10)
    ax.semilogx(f, l, lw=1.2, label=f"{name} ({b['jitter_ps'][name]:.2f} ps)")
ax.semilogx(f, 10 * np.log10(total), "k", lw=2.0, label=f"sum ({b['total_ps']:.2f} ps rms)")
ax.semilogx(f, b["free_dbc"], "k:", lw=1.0, label="ring free-running")
ax.set_xlim(f[0], f[-1])
top = max(np.max(b["free_dbc"]), np.max(10 * np.log10(total)))
ax.set_ylim(top - 105, top + 5)
ax.set_xlabel("offset from the carrier (Hz)")
ax.set_ylabel("L(f) (dBc/Hz)")
ax.set_title(f"phase noise by source, an estimate: {b['corner']}, {b['channel']} "
             f"({b['f_out'] / 1e9:.3f} GHz, band {b['band']}, icp {b['icp']})\n"
             f"model bench's jitter budget of the {run_name}", fontsize=9)
ax.grid(True, which="both", lw=0.3)
ax.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
fig.tight_layout()
fig.savefig(png)
print(f"plot_noise: wrote {png} from {src}")
