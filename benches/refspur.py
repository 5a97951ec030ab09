#!/usr/bin/env python3
"""Command bench `refspur`: the reference spur of the PFD, pump and filter in lock, at the
oscillator's largest measured gain, at one corner.

Run by signoff once a corner in $SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST (every
leaf block). Steps:

 1. the bias point: vbs, and iu as the bias block sources it into the pump (DC);
 2. band search at vbs (blocks.choose_band: four binary steps, then the neighbour) for each
    integer channel, N = 16, 18, 20, 22, 24 (5.0 ... 7.5 GHz), the ring run at vbs only in the
    bands the searches look at, one ngspice run a round;
 3. each kept band at vbs -+ PARA_DV: a parabola through those and vbs, each channel's lock
    voltage on it and the parabola's slope there; then, at the channels whose slope comes
    within CANDIDATE of the largest, the chord over the lock voltage -+ CHORD_DV: the lock
    voltage and Kvco. The ring is loaded as in the loop (÷2, output buffer into 20 fF), each
    point a short transient from the operating point. The channel with the largest chord Kvco
    (its lock voltage inside the control window) is the one the bench runs;
 4. the pump code the loop uses on that band: the gain step (successive approximation on the
    code, the fb count with the clamp at vbs against the count with the pump's own core
    current at the trial code through Rcal), emulated in Python (blocks.gain_step) on the
    clamp's levels from a DC run of bias, pump and filter and on the band's parabola. The
    emulation and not the logic's RTL (blocks.rtl_calibration): the RTL needs a Verilator
    build each run and the band's curve over the window, and both make the same successive
    approximation on the same counts (the settling bench prints both: within 0-3 codes, a few
    per cent of pump current and so of ripple);
 5. the DTC at the code the logic sets on an integer channel (r = 0: dtc = g = S / LSB, S =
    2 / fout), its LSB from codes 0 and 255 (blocks.dtc_lsb) and its delay at that code at its
    first three edges from the operating point;
 6. the transient: transistor pdcp (DTC at that fixed code, PFD, sign flop, lock window, pump,
    bias) and lpf, with the behavioural oscillator and divider (behavioural/vcodiv.sp) that
    makes fb from the phase integral of f(vctrl), f fitted about the lock voltage (the chord's
    slope, the parabola's curvature); the clamp off, vctrl and C1 at the lock voltage at the
    operating point; fb's first edge on ref_d's steady edge and the reference's first edge
    early by the DTC's first-edge excess, so that the run starts near zero error;
    SETTLE_CYCLES reference cycles for the lock's own steady state (the PFD's lock point,
    leakage), then WINDOW_CYCLES cycles of window;
 7. vctrl's components at fref, 2 fref and 3 fref over the window: a least-squares fit of a
    straight line and the three harmonics on the simulator's points (weighted by the time
    each point stands for), so that slow settling left in the window is not taken for ripple;
    the spur by narrow-band FM, beta = Kvco A / fref and a sideband of beta / 2:
       spur_dbc        20 log10(Kvco A1 / (2 fref))
       ripple_mv       A1 in mV
       kvco_ghz_per_v  the gain it is turned into a spur by
       band, icp       the band and pump code run
       spur2_dbc, spur3_dbc, ripple2_mv, ripple3_mv   the same at 2 fref and 3 fref, for
                       information (sideband Kvco Ak / (2 k fref))
    and, in the log, the phase error each cycle, the UP and DN pulses in the window and the
    pump's net charge into the filter over it.
A figure that the run does not reach is not printed, so its row fails as not measured; a
simulation or a measurement that fails makes the script exit non-zero. A loop that is not
locked in the window (an error beyond LOCK_PS) prints no figure.
"""
import json
import math
import os
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import phase  # noqa: E402
import rawfile  # noqa: E402
from blocks import (FREF, TREF, Corner, ngspice, ring_deck, dtc_lsb,  # noqa: E402
                    choose_band, clamp_levels, gain_step, K_CAL, W_CAL, bias_point)
from settle import step_gate, filter_values, T_MAX_STEP  # noqa: E402

BENCH = "refspur"
P_INTS = (8, 9, 10, 11, 12)   # integer channels: N = 2 P, 5.0 ... 7.5 GHz
PARA_DV = 0.08                # parabola points either side of vbs
CHORD_DV = 0.01               # Kvco is the chord over the lock voltage -+ this
WINDOW_LO = 0.20              # the control window: 0.20 V ... vdd - 0.20 V
# each ring point: a transient from the operating point, frequency from ck's rising edge
# RING_R0 to RING_R1 as blocks.ring_table measures (the start-up drift of the floating band
# nodes is the same at both ends of a chord); each run as long as edge RING_R1 needs at the
# least frequency the point can have: a band at vbs no slower than the next slower band
# measured (or RING_F_FLOOR, below any band's at vbs: ring bench, ss, 1.47 GHz at the
# window's top), a parabola point F_MARGIN of the band at vbs, a chord point F_MARGIN of the
# channel; RING_T at most (as blocks.ring_table)
RING_T = 6e-9
RING_R0, RING_R1 = 3, 8
RING_F_FLOOR = 1.6e9
F_MARGIN = 0.7                # least frequency of a parabola or chord point, as a share
CANDIDATE = 0.9               # channels whose parabola slope is within this of the largest get a chord
T_REF0 = 1e-9                 # first reference edge
SETTLE_CYCLES = 12            # cycles before the window: the lock's own steady state
WINDOW_CYCLES = 20            # cycles of window (even: an alternation at fref / 2 drops out)
LOCK_PS = 20.0                # |phase error| in the window above this: not locked, no figure
TD_FB = 70e-12                # stand-in's ck-to-q delay: a constant phase the loop absorbs
FB_BUF = 10e-12               # fb's two inverters after q (about 10 ps at tt)
TR_Q = 10e-12                 # stand-in's q edge (10-90 %) into its real fb buffer (tt's
                              # measured 10 ps; fb's own edge is its inverters')


def say(msg):
    print(f"{BENCH}: {msg}", flush=True)


def fail(msg):
    sys.exit(f"{BENCH}: {msg}")


def ring_points(c, points, name):
    """f and the mean of the ring's supply node vr at each (band, vctrl, f_min), the ring loaded
    as in the loop, one transient each from the operating point, in one ngspice run; each
    transient long enough for edge RING_R1 at f_min, the least frequency the point can have."""
    lines = []
    for j, (band, v, f_min) in enumerate(points):
        t_run = min(RING_T, (RING_R1 + 1.5) / f_min + 0.3e-9)
        lines += [f"alter vb{i} dc = {c.vdd * (band >> i & 1)}" for i in range(4)]
        lines += [f"alter vc dc = {v:.6f}",
                  f"tran 1p {t_run:.4e} 0 2p",
                  f"meas tran ta when v(ck)={c.vdd / 2} rise={RING_R0}",
                  f"meas tran tb when v(ck)={c.vdd / 2} rise={RING_R1}",
                  "meas tran vra avg v(xv.vr) from=ta to=tb",
                  f"let fr = {RING_R1 - RING_R0}/(tb-ta)",
                  f'echo "f_{j} = $&fr"',
                  f'echo "vr_{j} = $&vra"',
                  "destroy all"]
    f = c.run(name, ring_deck(lines), 1800)
    fr, vr = [], []
    for j, (band, v, _) in enumerate(points):
        if not f.get(f"f_{j}", 0) > 1e8 or not f.get(f"vr_{j}", 0) > 0:
            fail(f"the ring run {name} gave no frequency or supply level for band {band} at {v:.4f} V")
        fr.append(f[f"f_{j}"])
        vr.append(f[f"vr_{j}"])
    return np.array(fr), np.array(vr)


def band_search(c, vbs, targets):
    """Band search at vbs (blocks.choose_band) for each target ratio, with the ring run only at
    the bands the searches look at, measured as blocks.ring_table measures them: one ngspice
    run a round of the binary search. Returns ({ratio: kept band}, the 16-row f at vbs with NaN at the bands not run)."""
    f_vbs = np.full(16, np.nan)

    class Probe:
        def __init__(self):
            self.missing = set()

        def __getitem__(self, b):
            if np.isnan(f_vbs[b]):
                self.missing.add(int(b))
                raise LookupError(b)
            return f_vbs[b]

    for rnd in range(1, 17):
        probe, kept = Probe(), {}
        for n in targets:
            try:
                kept[n] = choose_band(probe, n)[2]
            except LookupError:
                pass
        if not probe.missing:
            return kept, f_vbs
        # each band no slower than the nearest slower band measured (a higher code is slower)
        pts = []
        for b in sorted(probe.missing):
            slower = [f_vbs[k] for k in range(b + 1, 16) if not np.isnan(f_vbs[k])]
            pts.append((b, vbs, slower[0] if slower else RING_F_FLOOR))
        fr, _ = ring_points(c, pts, f"refspur_ring_vbs{rnd}")
        for (b, _, _), x in zip(pts, fr):
            f_vbs[b] = x
    fail("band search did not end")


def lock_points(c, vbs, f_vbs, kept):
    """Each integer channel's kept band (kept: {N: band}), its lock voltage and gain: a list of
    dicts (p, n, f, band, v_est and kvco_para from the parabola, para; v_lock, kvco and the
    ring's supply level vr from the chord where it was run)."""
    chans = []
    for p in P_INTS:
        n = 2 * p
        chans.append(dict(p=p, n=n, f=n * FREF, band=kept[n]))
    bands = sorted({ch["band"] for ch in chans})
    pts = [(b, vbs + d, F_MARGIN * f_vbs[b]) for b in bands for d in (-PARA_DV, PARA_DV)]
    f2, _ = ring_points(c, pts, "refspur_ring_para")
    para = {}
    for i, b in enumerate(bands):
        f3 = [f2[2 * i], f_vbs[b], f2[2 * i + 1]]
        para[b] = np.polyfit(np.array([-PARA_DV, 0.0, PARA_DV]), f3, 2)
        say(f"band {b} at {vbs - PARA_DV:.4f} / {vbs:.4f} / {vbs + PARA_DV:.4f} V: "
            + " / ".join(f"{x / 1e9:.4f}" for x in f3) + " GHz")
    for ch in chans:
        a2, a1, a0 = para[ch["band"]]
        roots = [r.real + vbs for r in np.roots([a2, a1, a0 - ch["f"]]) if abs(r.imag) < 1e-12]
        roots = [r for r in roots if 0.0 < r < c.vdd]
        if not roots:
            fail(f"band {ch['band']} does not reach {ch['f'] / 1e9:.4f} GHz between 0 V and vdd")
        ch["v_est"] = min(roots, key=lambda r: abs(r - vbs))
        u = ch["v_est"] - vbs
        ch["kvco_para"] = -(a1 + 2 * a2 * u)
        ch["para"] = para[ch["band"]]
    # the chord at the channels whose parabola gain comes within CANDIDATE of the largest (the
    # parabola's slope reads a few per cent low against the chord: 8.37 against 8.65 GHz/V at
    # tt, band 2), so that the largest is measured by its chord
    k_max = max(ch["kvco_para"] for ch in chans)
    cands = [ch for ch in chans if ch["kvco_para"] >= CANDIDATE * k_max]
    pts = [(ch["band"], ch["v_est"] + d, F_MARGIN * ch["f"]) for ch in cands for d in (-CHORD_DV, CHORD_DV)]
    f2, vr2 = ring_points(c, pts, "refspur_ring_chord")
    for i, ch in enumerate(cands):
        fa, fb = f2[2 * i], f2[2 * i + 1]
        kvco = -(fb - fa) / (2 * CHORD_DV)
        if not kvco > 0:
            fail(f"band {ch['band']} shows no tuning gain at {ch['v_est']:.4f} V")
        ch["kvco"] = kvco
        ch["v_lock"] = ch["v_est"] - CHORD_DV + (fa - ch["f"]) / kvco
        ch["vr"] = 0.5 * (vr2[2 * i] + vr2[2 * i + 1])
    return chans


def dtc_edges(c, code):
    """The DTC's delay (ref to ref_d, rising, at vdd/2) at a fixed code, at its first three
    edges from the operating point: the first is later than the rest (the off bits' bottom
    plates start at 0 V and dip below ground on the first ramp), so the deck moves the
    reference's first edge earlier by the difference. ref_d loaded as blocks.dtc_lsb loads it."""
    srcs = "\n".join(f"vd{i} d{i} 0 {c.vdd * (code >> i & 1)}" for i in range(8))
    meas = "\n".join(f"meas tran dl{k} trig v(ref) val={c.vdd / 2} rise={k} targ v(ref_d) val={c.vdd / 2} rise={k}"
                     f"\necho \"delay_{k} = $&dl{k}\"" for k in (1, 2, 3))
    body = f"""
Vdd vdd 0 {{vdd}}
vr ref 0 pulse(0 {{vdd}} 200p 20p 20p 1.58n 3.2n)
{srcs}
xd ref ref_d d0 d1 d2 d3 d4 d5 d6 d7 vdd 0 dtc
Cl ref_d 0 0.5f
.control
tran 1p 8n
{meas}
.endc
"""
    f = c.run("refspur_dtc_edges", body, 300)
    d = [f.get(f"delay_{k}") for k in (1, 2, 3)]
    if not all(x is not None and x > 0 for x in d):
        fail(f"the DTC run at code {code} gave no delay at its first three edges")
    return d


def spur_fit(t, v, t0, t1, harmonics=3):
    """Least-squares fit of a + b t + sum_k (ck cos + sk sin)(2 pi k fref t) to v over [t0, t1],
    each point weighted by the time it stands for (trapezoid); returns the amplitudes at
    k fref, k = 1 ... harmonics, the line's slope and the rms of what the fit leaves."""
    sel = (t >= t0) & (t <= t1)
    ts, vs = t[sel], v[sel]
    if len(ts) < 20 * WINDOW_CYCLES:
        raise ValueError(f"{len(ts)} points in the window: too few for its harmonics")
    w = np.zeros_like(ts)
    dt = np.diff(ts)
    w[:-1] += dt / 2
    w[1:] += dt / 2
    x = (ts - t0) / (t1 - t0)
    cols = [np.ones_like(ts), x]
    for k in range(1, harmonics + 1):
        ph = 2 * np.pi * k * FREF * (ts - t0)
        cols += [np.cos(ph), np.sin(ph)]
    a = np.stack(cols, axis=1)
    sw = np.sqrt(w)
    coef, *_ = np.linalg.lstsq(a * sw[:, None], vs * sw, rcond=None)
    amps = [math.hypot(coef[2 * k], coef[2 * k + 1]) for k in range(1, harmonics + 1)]
    resid = vs - a @ coef
    return amps, coef[1] / (t1 - t0), math.sqrt(float(np.sum(w * resid ** 2) / np.sum(w)))


def pulses(t, v, vdd, t0, t1):
    """Count and widths (at vdd/2) of the pulses of v that start within [t0, t1)."""
    r = phase.crossings(t, v, vdd / 2, rising=True)
    f = phase.crossings(t, v, vdd / 2, rising=False)
    widths = []
    for tr in r[(r >= t0) & (r < t1)]:
        nxt = f[f > tr]
        if len(nxt):
            widths.append(nxt[0] - tr)
    return np.array(widths)


def main():
    c = Corner()
    os.makedirs(c.dir, exist_ok=True)
    t_start = time.time()
    vbs, iu = bias_point(c, "refspur_bias")
    say(f"corner {c.name}: vbs = {vbs:.4f} V, iu = {iu * 1e6:.4f} uA")

    kept, f_vbs = band_search(c, vbs, [2 * p for p in P_INTS])
    say("ring at vbs, the bands band search looks at: "
        + ", ".join(f"{b}: {f_vbs[b] / 1e9:.4f}" for b in range(16) if not np.isnan(f_vbs[b])) + " GHz")
    chans = lock_points(c, vbs, f_vbs, kept)
    lo, hi = WINDOW_LO, c.vdd - WINDOW_LO
    for ch in chans:
        v = ch.get("v_lock", ch["v_est"])
        where = "" if lo <= v <= hi else " (OUTSIDE the control window)"
        chord = f", chord {ch['kvco'] / 1e9:.3f} GHz/V" if "kvco" in ch else ""
        say(f"N = {ch['n']} ({ch['f'] / 1e9:.4f} GHz): band {ch['band']} ({f_vbs[ch['band']] / 1e9:.4f} GHz "
            f"at vbs), lock at {v:.4f} V{where}, Kvco parabola {ch['kvco_para'] / 1e9:.3f}{chord}")
    inside = [ch for ch in chans if "kvco" in ch and lo <= ch["v_lock"] <= hi]
    if not inside:
        fail("no channel of the largest gains locks inside the control window")
    ch = max(inside, key=lambda x: x["kvco"])
    band, n_tot, f_t, v_lock, kvco = ch["band"], ch["n"], ch["f"], ch["v_lock"], ch["kvco"]
    say(f"largest Kvco: band {band} on N = {n_tot} ({f_t / 1e9:.4f} GHz), {kvco / 1e9:.3f} GHz/V "
        f"at {v_lock:.4f} V")

    # the pump code: the gain step on this band (clamp at vbs, the code's step through Rcal)
    a2, a1, a0 = ch["para"]

    def f_at(v):
        u = v - vbs
        return float(a0 + u * (a1 + u * a2))

    _, v_ref, levels = clamp_levels(c, range(1, 256))
    icp, dcount, trials = gain_step(f_at, v_ref, levels, n_tot)
    if not 1 <= icp <= 255:
        fail(f"the gain step ended at code {icp}")
    say(f"gain step (emulated): icp = {icp} ({icp * iu * 1e6:.2f} uA), dcount = {dcount} over {W_CAL} "
        f"cycles against K = {K_CAL}; trials " + ", ".join(f"{t}:{d}{'+' if k else '-'}" for t, _, d, k in trials))

    lsb, _ = dtc_lsb(c)
    g = (2.0 / f_t) / lsb
    code = min(255, round(g * 256) >> 8)
    d1, d_code, d3 = dtc_edges(c, code)
    say(f"DTC: LSB {lsb * 1e12:.3f} ps, g = {g:.3f}, fixed code {code}: delay {d1 * 1e12:.1f} ps at its "
        f"first edge from the operating point, then {d_code * 1e12:.1f} and {d3 * 1e12:.1f} ps")

    rz, c1, c2 = filter_values(c)
    n_cyc = SETTLE_CYCLES + WINDOW_CYCLES
    t_win0 = T_REF0 + SETTLE_CYCLES * TREF
    t_win1 = t_win0 + WINDOW_CYCLES * TREF
    t_end = t_win1 + 0.05 * TREF
    # fb's first edge on ref_d's steady edge (less its buffer), the reference's first edge
    # early by the DTC's first-edge excess, so that ref_d's first edge meets it too
    x0 = f_t * (T_REF0 + d_code - TD_FB - FB_BUF)
    rises = [T_REF0 - (d1 - d_code)] + [T_REF0 + k * TREF for k in range(1, n_cyc + 1)]
    raw = os.path.join(c.dir, "refspur_tran.raw")
    deck = spur_deck(c, band, icp, code, ch, x0, rises, t_end, raw)
    say(f"deck {deck}: {n_cyc} reference cycles ({SETTLE_CYCLES} settling, {WINDOW_CYCLES} window), "
        f"{t_end * 1e9:.1f} ns; filter Rz {rz / 1e3:.2f} kOhm, C1 {c1 * 1e12:.1f} pF, C2 {c2 * 1e12:.2f} pF")
    t_tran = time.time()
    ngspice(deck, os.path.join(c.dir, "refspur_tran.log"), 3600)
    say(f"wall time: block runs {t_tran - t_start:.1f} s, transient {time.time() - t_tran:.1f} s")

    data = rawfile.read(raw)
    for k in ("time", "v(vctrl)", "v(xlpf.nz)", "v(ref_d)", "v(fb)", "v(up)", "v(dn)"):
        if k not in data:
            fail(f"{raw} holds no {k}")
    t = data["time"]
    if t[-1] < t_win1:
        fail(f"the run ended at {t[-1] * 1e9:.3f} ns, before the window's end {t_win1 * 1e9:.3f} ns")
    half = c.vdd / 2
    t_ref = phase.crossings(t, data["v(ref_d)"], half)
    t_fb = phase.crossings(t, data["v(fb)"], half)
    t_err, err = phase.errors(t_ref, t_fb)
    if len(err) < n_cyc - 1:
        fail(f"{len(err)} ref_d edges in a run of {n_cyc} cycles")
    say("phase error (fb - ref_d, ps) each cycle: " + " ".join(f"{e:+.2f}" for e in err))
    in_win = (t_err >= t_win0) & (t_err < t_win1)
    ew = err[in_win]
    if len(ew) < WINDOW_CYCLES - 1:
        fail(f"{len(ew)} reference edges in the window of {WINDOW_CYCLES} cycles")
    overlap = phase.both_high(t, data["v(up)"], data["v(dn)"], half)
    w_up = pulses(t, data["v(up)"], c.vdd, t_win0, t_win1)
    w_dn = pulses(t, data["v(dn)"], c.vdd, t_win0, t_win1)
    say(f"window: error mean {ew.mean():+.3f} ps, from {ew.min():+.3f} to {ew.max():+.3f} ps; "
        f"{len(w_up)} UP pulses ({', '.join(f'{x * 1e12:.1f}' for x in w_up[:8])} ps), "
        f"{len(w_dn)} DN pulses ({', '.join(f'{x * 1e12:.1f}' for x in w_dn[:8])} ps); "
        f"UP/DN overlap over the run {overlap * 1e12:.3f} ps")
    if np.max(np.abs(ew)) > LOCK_PS:
        fail(f"not locked in the window: |error| up to {np.max(np.abs(ew)):.2f} ps (> {LOCK_PS} ps); "
             "no figure")

    vc = data["v(vctrl)"]
    amps, slope, resid = spur_fit(t, vc, t_win0, t_win1)
    sel = (t >= t_win0) & (t <= t_win1)
    say(f"vctrl over the window: mean {vc[sel].mean():.5f} V (lock voltage {v_lock:.5f} V), "
        f"peak to peak {(vc[sel].max() - vc[sel].min()) * 1e3:.4f} mV, slope {slope * 1e3 / 1e6:+.4f} mV/us, "
        f"rms left by the fit {resid * 1e6:.3f} uV")
    # the pump's net charge into the filter over the window (C2 at vctrl, C1 at its node nz),
    # and the ripple at fref that the same charge, spread evenly over the cycles, makes through
    # the filter's impedance there (a charge q each cycle: 2 q fref |Z(fref)|)
    w = 2 * math.pi * FREF
    z1 = rz + 1 / (1j * w * c1)
    zf = abs(z1 / (1 + 1j * w * c2 * z1))
    nz = data["v(xlpf.nz)"]
    dq = (c2 * (np.interp(t_win1, t, vc) - np.interp(t_win0, t, vc))
          + c1 * (np.interp(t_win1, t, nz) - np.interp(t_win0, t, nz)))
    q_cyc = dq / WINDOW_CYCLES
    say(f"net charge into the filter over the window {dq * 1e15:+.4f} fC, {q_cyc * 1e18:+.2f} aC a cycle "
        f"({q_cyc / (icp * iu) * 1e12:+.3f} ps of the pump's current): spread evenly it would make "
        f"{2 * abs(q_cyc) * FREF * zf * 1e6:.3f} uV at fref through |Z(fref)| = {zf:.1f} Ohm")
    budget = 10e-3 * 1e9 / kvco
    say(f"budget: ripple at fref <= 10 mV (1 GHz/V) / Kvco = {budget * 1e3:.3f} mV")
    spurs = [20 * math.log10(kvco * a / (2 * k * FREF)) if a > 0 else -math.inf
             for k, a in enumerate(amps, 1)]
    print(f"band = {band}")
    print(f"icp = {icp}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"ripple_mv = {amps[0] * 1e3:.6g}")
    print(f"ripple2_mv = {amps[1] * 1e3:.6g}")
    print(f"ripple3_mv = {amps[2] * 1e3:.6g}")
    if not all(math.isfinite(s) for s in spurs):
        fail("a harmonic's amplitude is exactly zero: no spur figure")
    print(f"spur_dbc = {spurs[0]:.3f}")
    print(f"spur2_dbc = {spurs[1]:.3f}")
    print(f"spur3_dbc = {spurs[2]:.3f}")
    with open(os.path.join(c.dir, "refspur_summary.json"), "w") as f:
        json.dump(dict(corner=c.name, vbs=vbs, iu=iu, channels=[{k: v for k, v in x.items() if k != "para"}
                                                                  for x in chans],
                       band=band, n=n_tot, v_lock=v_lock, kvco=kvco, icp=icp, dtc_code=code,
                       rz=rz, c1=c1, c2=c2, err_ps=err.tolist(), t_err=t_err.tolist(),
                       amps_v=amps, spur_dbc=spurs, slope_v_per_s=slope, resid_v=resid,
                       up_widths=w_up.tolist(), dn_widths=w_dn.tolist()), f)


def ref_source(vdd, rises):
    """ref as a PWL of 20 ps edges, high half a reference period from each rising crossing."""
    pts = ["0 0"]
    for r in rises:
        pts += [f"{r - 10e-12:.6e} 0", f"{r + 10e-12:.6e} {vdd:g}",
                f"{r + TREF / 2 - 10e-12:.6e} {vdd:g}", f"{r + TREF / 2 + 10e-12:.6e} 0"]
    return "Vref ref 0 pwl(" + "\n+ ".join(" ".join(pts[i:i + 4]) for i in range(0, len(pts), 4)) + ")"


def spur_deck(c, band, icp, code, ch, x0, rises, t_end, raw):
    """The reference path, pump and filter in lock: pdcp and lpf on the corner's transistors,
    the stand-in oscillator and divider fitted about the lock voltage."""
    vdd = c.vdd
    v_lock, kvco, f_t = ch["v_lock"], ch["kvco"], ch["f"]
    # f(v) about the lock voltage: the chord's slope, the parabola's curvature, f(v_lock) = fout
    a2 = float(ch["para"][0])
    vlo, vhi = v_lock - 0.1, v_lock + 0.1

    def f(v):
        u = v - v_lock
        return f_t - kvco * u + a2 * u * u

    params = dict(c0=f_t, c1=-kvco, c2=a2, c3=0.0, c4=0.0, vm=v_lock, vlo=vlo, vhi=vhi,
                  f_lo=f(vlo), f_hi=f(vhi), s_lo=-kvco - 0.2 * a2, s_hi=-kvco + 0.2 * a2)
    ptxt = " ".join(f"{k}={v:.12g}" for k, v in params.items())
    p = ch["p"] - 8
    pbits = "\n".join(f"Vp{i} p{i} 0 {vdd * (p >> i & 1)}" for i in range(3))
    icps = "\n".join(f"Vicp{i} icp{i} 0 {vdd * (icp >> i & 1)}" for i in range(8))
    dtcs = "\n".join(f"Vdtc{i} dtc{i} 0 {vdd * (code >> i & 1)}" for i in range(8))
    saved = "v(ref_d) v(fb) v(up) v(dn) v(vctrl) v(xlpf.nz)"
    body = f"""
.include {ROOT}/analog/pdcp.sp
.include {ROOT}/behavioural/vcodiv.sp
Vdd vdd 0 {{vdd}}
* reference: 312.5 MHz, 20 ps edges, from {T_REF0 * 1e9:.1f} ns; its first edge early by the
* DTC's first-edge excess
{ref_source(vdd, rises)}
* the band's table code and the DTC's integer-channel code g, fixed
{icps}
{dtcs}
* in lock: the clamp and the gain step off
Vhold hold 0 0
Vkmid kmid 0 0
Vkstep kstep 0 0
Xpdcp ref ref_d fb up dn vctrl early fired outwin dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7
+ icp0 icp1 icp2 icp3 icp4 icp5 icp6 icp7 hold kmid kstep vdd 0 pdcp
Xlpf vctrl hold 0 lpf
* the divider's ratio 2 (8 + p), p = P - 8 (an integer channel: the carry is 0)
{pbits}
Xvd vctrl p0 p1 p2 fb vdd 0 vcodiv {ptxt}
+ vr={ch['vr']:.6g} td={TD_FB:.4g} tr={TR_Q:.4g}
{step_gate(vdd)}
* vctrl and C1 at the lock voltage at the operating point (released at the start); the
* stand-in's phase and edge counts so that fb's first edge meets ref_d's; the sign flop's
* comparator held decided (as benches/settle.py does: a balance no chip holds)
.ic v(vctrl)={v_lock:.6f} v(xlpf.nz)={v_lock:.6f}
.ic v(xvd.ph)=0 v(xvd.x)={x0:.9g} v(xvd.y)={x0:.9g}
.ic v(xpdcp.xsign.so1)=0 v(xpdcp.xsign.so2)={{vdd}}
* the PFD's two cells held clear (idle) at the operating point: at ff, -40 C their state-hold
* loops found a balanced solution at mid-rail (qbu = qbd = 0.35 V), which holds the step
* gate's toggle loop on and stops the operating point
.ic v(xpdcp.xpfd.qbu)={{vdd}} v(xpdcp.xpfd.qbd)={{vdd}}
* abstol 100 pA: the sources that drive only gates carry pA of gate leakage
.options method=trap abstol=1e-10
.save {saved}
.control
set filetype=binary
tran 1p {t_end:.4e} 0 {T_MAX_STEP:.1e}
write {raw} {saved}
.endc
"""
    return c.deck("refspur_tran", body)


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as e:
        fail(str(e))
