import contextlib
import io
import math
import os
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import settle  # noqa: E402
import rawfile  # noqa: E402

failures = []


def check(cond, what):
    if not cond:
        failures.append(what)


def raises(fn, *args):
    try:
        with contextlib.redirect_stdout(io.StringIO()):
            fn(*args)
    except (ValueError, OSError):
        return True
    return False


# tuning fit: a quartic is fitted exactly, with its derivative and straight continuations
v = np.linspace(0.15, 0.55, 9)
f = 7.3e9 - 8e9 * (v - 0.35) + 3e9 * (v - 0.35) ** 2 + 2e10 * (v - 0.35) ** 3
fit = settle.fit_tuning(v, f)
check(fit["resid_max"] < 1.0, f"exact cubic fitted ({fit['resid_max']} Hz)")
check(abs(fit["df"](0.35) + 8e9) < 1e3, f"slope at the middle {fit['df'](0.35)}")
check(abs(fit["params"]["f_lo"] - f[0]) < 1.0 and abs(fit["params"]["s_hi"] - fit["df"](0.55)) < 1.0,
      "continuation values at the ends")
check(abs(settle.lock_voltage(fit, 7.3e9, v) - 0.35) < 1e-9, "lock voltage by bisection")
check(raises(settle.fit_tuning, v[:4], f[:4]), "too few points for the fit")
check(raises(settle.fit_tuning, v, np.where(v > 0.4, np.nan, f)), "a missing ring figure fails the fit")

# pump code: icp iu Rz Kvco / N = the loop gain that puts the crossover at 3.85 MHz
icp = settle.crossover_code(8e9, 0.5e-6, 5e3, 23.236)
s_x = 2j * math.pi * 3.85e6
z_x = 1 / (1 / (5e3 + 1 / (s_x * 40e-12)) + s_x * 2e-12)
expect = 2 * math.pi * 3.85e6 * 5e3 / abs(z_x) * 23.236 / (0.5e-6 * 5e3 * 8e9)
check(icp == round(expect), f"crossover code {icp} against {expect:.2f}")
check(settle.spice_number("5k") == 5e3 and settle.spice_number("40p") == 40e-12, "SPICE numbers")

# step gate: every listed node's band, the stand-in's edge windows and the DTC's timed edge are
# terms of the gate, with the toggle loop behind it
gate = settle.step_gate(0.7)
bgate = gate[gate.index("Bgate"):gate.index("agate_a")]
check(all(f"u(v({n}) - 0.0350)*u(0.6650 - v({n}))" in bgate for n in settle.GATE_NODES), "every gate node is a term")
check("v(xvd.zr)" in bgate and "v(xvd.zf)" in bgate and "u(v(xpdcp.xdtc.n2) - 0.08)" in bgate,
      "edge windows and the DTC's edge")
check(f"d_nand rise_delay={settle.GATE_TOGGLE:.3e}" in gate and "dac_bridge" in gate, "toggle loop")

# chain delay: four stages, each launched by the last rising edge of the one before
t = np.linspace(0, 10e-9, 100001)


def square(t0, period):
    ph = ((t - t0) / period) % 1.0
    return np.where((t >= t0) & (ph < 0.5), 0.7, 0.0)


stages = [square(0.0, 0.2e-9), square(30e-12, 0.4e-9), square(60e-12, 0.8e-9),
          square(100e-12, 1.6e-9), square(150e-12, 3.2e-9)]
td, tr = settle.chain_delay(t, stages, 0.7, t_after=5e-9)
check(abs(td - 150e-12) < 0.5e-12, f"chain delay {td}")
check(raises(settle.chain_delay, t, stages, 0.7, 20e-9), "no edge after t_after fails")

# judge: a hand-made run that locks, one that does not, a missing, a garbled and an empty file
tref = 312.5e6
T = 1 / tref


def write_raw(path, tt, cols):
    names = ["time"] + list(cols)
    with open(path, "w") as fh:
        fh.write("Title: test\nDate: none\nPlotname: Transient Analysis\nFlags: real\n")
        fh.write(f"No. Variables: {len(names)}\nNo. Points: {len(tt)}\nVariables:\n")
        for i, n in enumerate(names):
            fh.write(f"\t{i}\t{n}\t{'time' if i == 0 else 'voltage'}\n")
        fh.write("Values:\n")
        for k in range(len(tt)):
            fh.write(f" {k}\t{tt[k]:.15e}\n")
            for n in cols:
                fh.write(f"\t{cols[n][k]:.15e}\n")


def pulses(edges, width, tt):
    """0.7 V pulses with 1 ps linear edges, exact at any time axis that holds their corners."""
    out = np.zeros_like(tt)
    for e in edges:
        out = np.maximum(out, 0.7 * np.clip(np.minimum((tt - e) / 1e-12 + 0.5, (e + width - tt) / 1e-12 + 0.5), 0, 1))
    return out


def axis(t_end, *edge_sets):
    """A coarse time axis with each edge's corners added."""
    pts = [np.arange(0, t_end, 50e-12)]
    for edges in edge_sets:
        for w in (-0.5e-12, 0.5e-12):
            pts.append(np.asarray(edges) + w)
    return np.unique(np.concatenate(pts))


n_cyc = 260
e_ref = settle.T_REL + 1e-9 + np.arange(n_cyc) * T
err = np.where(np.arange(n_cyc) < 20, 100e-12, 3e-12)   # fb late 100 ps for 20 cycles, then 3 ps
e_fb = e_ref + err
tt = axis(settle.T_REL + (n_cyc + 2) * T, e_ref, e_ref + 1e-9, e_fb, e_fb + 1e-9, e_ref + 40e-12,
          e_ref + 30e-12, e_ref + 60e-12, e_ref + 80e-12, e_ref + 100e-12, e_ref + 1.1e-9)
cols = {"v(ref_d)": pulses(e_ref, 1e-9, tt), "v(fb)": pulses(e_fb, 1e-9, tt),
        "v(up)": pulses(e_ref, 40e-12, tt), "v(dn)": pulses(e_ref + 60e-12, 20e-12, tt),
        "v(vctrl)": np.full_like(tt, 0.35), "v(xvd.ph)": 7.26e9 * tt}
with tempfile.TemporaryDirectory() as d:
    good = os.path.join(d, "good.raw")
    write_raw(good, tt, cols)
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        out = settle.judge(good, 0.7, {}, os.path.join(d, "s.json"))
    text = buf.getvalue()
    lock_expect = (e_ref[20 + 63] - settle.T_REL) * 1e6
    check("lock_us" in out and abs(out["lock_us"] - lock_expect) < 1e-3, f"lock time {out} against {lock_expect}")
    check("spe_ps" in out and abs(out["spe_ps"] - 3.0) < 0.2, f"static phase error {out}")
    check(out["overlap_ps"] == 0.0 and "overlap_ps = 0.000" in text, f"no overlap {out}")
    # never locked: no lock_us or spe_ps printed
    cols_nl = dict(cols, **{"v(fb)": pulses(e_ref + 100e-12, 1e-9, tt)})   # on the axis: e_ref + 100 ps
    nolock = os.path.join(d, "nolock.raw")
    write_raw(nolock, tt, cols_nl)
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        out = settle.judge(nolock, 0.7, {})
    check("lock_us" not in out and "lock_us =" not in buf.getvalue() and "spe_ps =" not in buf.getvalue(),
          f"no lock, no figure {out}")
    # UP and DN both high for 10 ps
    ovl = os.path.join(d, "overlap.raw")
    write_raw(ovl, tt, dict(cols, **{"v(dn)": pulses(e_ref + 30e-12, 20e-12, tt)}))
    with contextlib.redirect_stdout(io.StringIO()):
        out = settle.judge(ovl, 0.7, {})
    check(abs(out["overlap_ps"] - 10.0) < 0.1, f"overlap of 10 ps {out}")
    # the look at the points so far: the window complete ends the run; before lock, or with a
    # lock whose window is not all there, it goes on
    t_lock = e_ref[20 + 63]
    done, seen = settle.watch(rawfile.read(good), 1.0, 0.7)
    check(done, f"window complete: end ({seen})")
    cut = tt <= t_lock + 50 * T
    short = os.path.join(d, "short.raw")
    write_raw(short, tt[cut], {k: c[cut] for k, c in cols.items()})
    done, seen = settle.watch(rawfile.read(short), 1.0, 0.7)
    check(not done and "lock at" in seen, f"after lock, window not complete: goes on ({seen})")
    done, seen = settle.watch(rawfile.read(nolock), 1.0, 0.7)
    check(not done and "no lock" in seen, f"no lock: goes on ({seen})")
    early = {k: c[:1] for k, c in rawfile.read(good).items()}
    done, seen = settle.watch(early, 1.0, 0.7)
    check(not done, f"one point: goes on ({seen})")
    # a binary file cut inside a point, as a running ngspice leaves it: the whole points read
    binr = os.path.join(d, "part.raw")
    names = ["time"] + list(cols)
    with open(binr, "wb") as fh:
        fh.write(("Title: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: %d\n"
                  "No. Points: 0       \nVariables:\n" % len(names)).encode())
        for k, n in enumerate(names):
            fh.write(f"\t{k}\t{n}\tvoltage\n".encode())
        fh.write(b"Binary:\n")
        arr = np.column_stack([tt] + [cols[k] for k in cols]).astype("<f8")
        fh.write(arr[:100].tobytes() + arr[100].tobytes()[:13])
    part = rawfile.read(binr, partial=True)
    check(len(part["time"]) == 100 and part["time"][-1] == tt[99], f"partial read: {len(part['time'])} points")
    check(raises(rawfile.read, binr), "the same file read whole fails (its header counts no points)")
    # a run that stopped before its window was complete: lock_us, no spe_ps, and it says so
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        out = settle.judge(short, 0.7, {}, t_end=1.0)
    check("lock_us" in out and "spe_ps" not in out and "spe_ps =" not in buf.getvalue()
          and "STOPPED EARLY" in buf.getvalue(), f"stopped early: no spe_ps, said so {out}")
    # missing file
    check(raises(settle.judge, os.path.join(d, "absent.raw"), 0.7, {}), "a missing file fails")
    # garbled file: header cut short, then the points truncated, then noise
    text = open(good).read()
    garbled = os.path.join(d, "garbled.raw")
    with open(garbled, "w") as fh:
        fh.write(text[:200])
    check(raises(settle.judge, garbled, 0.7, {}), "a header cut short fails")
    with open(garbled, "w") as fh:
        fh.write(text[: len(text) // 2])
    check(raises(settle.judge, garbled, 0.7, {}), "a file cut in half fails")
    with open(garbled, "wb") as fh:
        fh.write(os.urandom(4096))
    check(raises(settle.judge, garbled, 0.7, {}), "noise fails")
    # a file without fb
    nofb = os.path.join(d, "nofb.raw")
    write_raw(nofb, tt, {k: c for k, c in cols.items() if k != "v(fb)"})
    check(raises(settle.judge, nofb, 0.7, {}), "a run without fb fails")

if failures:
    print("\n".join("failed: " + f for f in failures))
    sys.exit(1)
print("settle bench arithmetic: all checks passed")
