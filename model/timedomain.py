"""The loop alone (model/pll_model.sv) in Verilator: built once a run, then run on each channel
from band-search end, with the parameters that the block runs measured at the corner and the
band and pump code of the linear loop's row (model/linear.py).

No logic runs here (the loop around the logic's RTL is model/loop_rtl.sv): g is set to its
ideal value S / LSB, and the settle time it prints is the model's own (64 cycles within
+-20 ps from band-search end), not the logic's lock flag. It gives the spur that the DTC's
INL leaves with g ideal, and checks the DTC identity. It runs without noise.
"""
import os
import re
import subprocess
import sys

import numpy as np

from model import verilate

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SRC = os.path.join(ROOT, "model", "pll_model.sv")
CYCLES = 4200            # 13.4 us from band-search end: 3.2 us to settle, then the spur's 10 us


def fail(msg):
    sys.exit(f"model: {msg}")


def build(workdir):
    return verilate.build(workdir, "pll_model", [SRC], "the model", timeout=600)


def params(path, blocks, ring, row, res_scale, cap_scale, lin, cycles=CYCLES, g=None):
    """The parameter file that pll_model.sv reads (its read_params); g (codes per modulus
    step) is S / LSB unless given, cycles the run's length in reference cycles."""
    bp, dl, tab = blocks["bias"], blocks["dtc"], blocks["pfd"]
    lo, hi = lin.window(blocks["vdd"])
    coef = ring.coef[row["band"]]
    i_pump = (bp["i_up"] + bp["i_dn"]) / 2
    i_mid = float(np.interp(blocks["vdd"] / 2, bp["v"], i_pump))
    pscale = (row["icp"] / lin.ICP_TABLE) * float(np.interp(row["v_lock"], bp["v"], i_pump)) / i_mid
    s_step = 2 / (row["n"] * lin.FREF)
    if g is None:
        g = s_step / dl["lsb"]
    lines = [" ".join(f"{x:.9e}" for x in coef), f"{len(tab['err_ps'])}"]
    lines += [f"{e * 1e-12:.9e} {q * 1e-15:.9e}" for e, q in zip(tab["err_ps"], tab["q_fc"])]
    lp = blocks["lpf"]
    lines.append(" ".join(f"{x:.9e}" for x in (pscale, lp["rz"], lp["c1"], lp["c2"], lo, hi, bp["vbs"])))
    lines.append(f"{len(dl['codes'])}")
    lines += [f"{c:.9e} {d:.9e}" for c, d in zip(dl["codes"], dl["delay"])]
    lines.append(" ".join(f"{x:.9e}" for x in (g, dl["lsb"], blocks["divider"]["d75"],
                                                 blocks["window_ps"] * 1e-12, tab["overlap_ps"])))
    lines.append(f"{row['p']} {round(row['frac'] * 2 ** 20)} {cycles}")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def run_channel(exe, pfile, plusargs=()):
    """One run of the model; plusargs as pll_model.sv reads them (a preset start, a step)."""
    try:
        r = subprocess.run([exe, f"+params={pfile}"] + list(plusargs), stdout=subprocess.PIPE,
                           stderr=subprocess.STDOUT, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as x:
        fail(f"the model did not run on {pfile}: {x}")
    text = r.stdout
    if r.returncode != 0 or "MODEL-ERROR" in text:
        fail(f"the model failed on {pfile}: {text[-1000:]}")
    out = {"trace": []}
    for line in text.splitlines():
        m = re.match(r"MODEL (\S+) (.*)$", line)
        if not m:
            continue
        key, val = m.group(1), m.group(2)
        if key == "trace":
            try:
                out["trace"].append([float(x) for x in val.split()])
            except ValueError:
                fail(f"the model printed an unreadable trace line on {pfile}: {line!r}")
        elif val.strip() == "none":
            out[key] = None
        else:
            try:
                out[key] = float(val)
            except ValueError:
                fail(f"the model printed an unreadable line on {pfile}: {line!r}")
    out["asserts"] = [l for l in text.splitlines() if l.startswith("MODEL-ASSERT")]
    for k in ("assertion_failures", "settle_us", "dtc_identity_0.5_ps"):
        if k not in out:
            fail(f"the model printed no {k} on {pfile}")
    return out


def run(blocks, rows, res_scale, cap_scale, workdir, log=print):
    """Every channel whose lock point lies in the window; returns {name: result}."""
    from model import linear as lin
    exe = build(workdir)
    ring = lin.Ring(blocks["ring_v"], blocks["ring_f"])
    res = {}
    for row in rows:
        if "bw" not in row:
            continue
        pfile = os.path.join(workdir, f"model_td_{re.sub(r'[^A-Za-z0-9_.]', '_', row['name'])}.txt")
        params(pfile, blocks, ring, row, res_scale, cap_scale, lin)
        out = run_channel(exe, pfile)
        res[row["name"]] = out
        st = out["settle_us"]
        log(f"model: time domain {row['name']:18s} settles (64 cycles within +-20 ps) "
            f"{'never in 3.2 us' if st is None else f'at {st:.3f} us'}; "
            f"rms after {out.get('settled_rms_ps', float('nan')):.2f} ps; cycles outside the "
            f"lock window {int(out['cycles_outside_window'])}; DTC identity "
            f"{out['dtc_identity_0.0032_ps']:.2f} / {out['dtc_identity_0.5_ps']:.2f} / "
            f"{out['dtc_identity_0.9968_ps']:.2f} ps"
            + (f"; spur {out['spur_ideal_g_dbc']:.1f} dBc" if out.get("spur_ideal_g_dbc") is not None else "")
            + f"; assertion failures {int(out['assertion_failures'])}"
            + (f": {out['asserts'][0]}" if out["asserts"] else ""))
    return res
