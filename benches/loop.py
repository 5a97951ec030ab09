#!/usr/bin/env python3
"""Command bench `loop`: the whole transistor loop at one corner.

Run by signoff once per corner, in $SIGNOFF_DIR, with $SIGNOFF_HEADER (models, .temp, the
corner's .params) and $SIGNOFF_NETLIST (every leaf block's netlist). It does what the chip does
between power-up and lock, then judges the lock:

 1. measures the clamp's levels as the loop makes them (a DC run of bias + cp + lpf with hold:
    vctrl with kstep = 0, and with kstep = 1 at every code) and the oscillator f(band, vctrl) on
    the corner's transistors at the clamp's level;
 2. chooses the band as band search does (the logic's band search): four binary steps, MSB first, over W = 64 reference cycles, then the chosen band and
    its neighbour counted over 512 cycles, keeping the one nearer the target count;
 3. chooses the pump code as step 3 of band search does, the gain step: the kept band's
    f(vctrl) measured from the clamp's level up to the highest step, and a successive
    approximation on the code (8 trials of W_CAL cycles, the count with the step against the
    count at the clamp's level, for dcount = K);
 4. takes the DTC gain g = S / LSB from the DTC's measured range (S = 2 Tvco);
 5. builds the accumulator (rtl/accum.sv through d_cosim) for the channel, writes the whole
    deck (analog/pll.sp over every leaf), holds vctrl clamped at vbs while the supply and bias
    settle, releases it at t_rel (band-search end) and runs the transient;
 6. reads the phase error at the PFD inputs each reference cycle and prints
       lock_us     time from release until the error has stayed within +-20 ps for 64 cycles
       spe_ps      |mean error| over the window that follows: every cycle after lock to the
                   end of the run, at most 256, and printed only if there are at least 128
       overlap_ps  longest time UP and DN are both above vdd/2, release to end
       power_mw    supply power over the cycles after lock (at least 16, at most 256)
Figures are printed as `name = number`; a simulation that fails makes the script exit non-zero.
A lock or a window that the run's length does not reach prints no figure, so its row fails as
not measured.
"""
import json
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import phase  # noqa: E402
import rawfile  # noqa: E402
from blocks import (FREF, TREF, FRAC_BITS, W_BINARY, W_NEIGHBOUR, W_CAL, RCAL_OVER_RZ,  # noqa: E402,F401
                    K_CAL, env, ngspice, figures, Corner, clamp_levels, ring_table, dtc_lsb,
                    count, choose_band, interp_cubic, gain_step)

# The channel of the first transistor proof: N = 2 * 11.9968, 7.498 GHz.
P_INT = 11
FRAC = round(0.9968 * 2 ** FRAC_BITS)
# Band search, as the logic runs it. The gain step's K (benches/blocks.py)
# makes the loop gain icp*iu*Rz*Kvco/N equal to K*fref*Rz/(W_CAL*Rcal), a 3.85 MHz crossover.
# The kept band's f(vctrl) for the gain step: points CAL_GRID_V apart from the clamp's level up
# to the highest step, read through a cubic.
CAL_GRID_V = 0.015
T_REL = 12e-9          # clamp released here: band-search end
# Simulated time after release, a fixed count sized by CI's 120 minutes. CI's ngspice (the
# stock build) took 2.8 s of one core a simulated ns in a 50 ns pilot of the whole deck alone,
# but 3.9 s over a whole run beside the block benches: 1.30 us at ss took 84 minutes, and tt's
# 1.30 us passed the bench's 90-minute limit (a clean-clone run of commit 3a01194; the design
# notes). The loop's runs start only after the block benches' (20-30 minutes in), so CI's 120
# minutes hold one whole run: at tt, the corner of typical_lock and power. At ss and ff the
# bench runs SIM_US_OTHER, which covers the acquisition (loop_no_overlap) but not the lock; their
# tran_lock and every static_phase_error stay on signoff/pending with the longer run's figures.
# LOOP_SIM_US sets one length for every corner (a pilot, or the full run while designing).
SIM_US = 1.30
SIM_US_OTHER = 0.30
WINDOW_MIN = 128       # fewest window cycles for spe_ps (the window holds up to 256)
POWER_MIN = 16         # fewest cycles after lock for power_mw (an average over whole cycles)
# Largest time step: ~44 steps a cycle at 7.5 GHz. The step is set by the error control at
# 3-4 ps (4 ps gave as many points: trtol is forced to 1 with XSPICE devices in the deck); at
# 5-6 ps Newton failures fall back to backward Euler and the ring's oscillation dies.
T_MAX_STEP = 3e-12


def main():
    c = Corner()
    os.makedirs(c.dir, exist_ok=True)
    n_total = 2 * (P_INT + FRAC / 2 ** FRAC_BITS)
    f_target = n_total * FREF
    print(f"loop: corner {c.name}, channel N = {n_total:.6f}, target {f_target / 1e9:.4f} GHz")

    vbs, v_ref, levels = clamp_levels(c, range(1, 256))
    print(f"loop: vbs = {vbs:.4f} V, clamp (kstep = 0) at {v_ref:.4f} V; with kstep = 1: "
          + ", ".join(f"icp {k}: {levels[k]:.4f} V" for k in (16, 32, 64, 128)))
    table = ring_table(c, [v_ref])
    for b in range(16):
        print(f"loop: band {b:2d}: f(clamp) = {table[b, 0] / 1e9:.4f} GHz")

    band, nb, kept = choose_band(table[:, 0], n_total)
    v_top = max(levels.values())
    grid = v_ref + CAL_GRID_V * np.arange(int(math.ceil((v_top - v_ref) / CAL_GRID_V)) + 1)
    curve = ring_table(c, list(grid), bands=[kept], name="ring_cal")[kept]
    icp, dcount, trials = gain_step(lambda v: interp_cubic(grid, curve, v), v_ref, levels, n_total)
    for t, v, d, kept_bit in trials:
        print(f"loop: gain step trial icp = {t:3d}: vctrl = {v:.4f} V, dcount = {d:5d} "
              f"({'kept' if kept_bit else 'dropped'})")
    if icp <= 0 or dcount <= 0:
        sys.exit(f"loop: the gain step found no code on band {kept} (dcount {dcount})")
    kvco = (curve[0] - curve[1]) / CAL_GRID_V
    print(f"loop: binary search kept band {band}, neighbour {nb}; band {kept} chosen, "
          f"f(clamp) = {table[kept, 0] / 1e9:.4f} GHz ({(table[kept, 0] / f_target - 1) * 100:+.2f} %)")
    print(f"loop: gain step: icp = {icp}, dcount = {dcount} over {W_CAL} cycles (K = {K_CAL}), "
          f"step {(levels[icp] - v_ref) * 1e3:.1f} mV; Kvco at the clamp = {kvco / 1e9:.3f} GHz/V")

    lsb, dly = dtc_lsb(c)
    s_step = 2.0 / f_target
    g = s_step / lsb
    g_fix = round(g * 256)
    print(f"loop: DTC delay(0) = {dly[0] * 1e12:.1f} ps, range = {(dly[255] - dly[0]) * 1e12:.1f} ps, "
          f"LSB = {lsb * 1e12:.3f} ps; S = {s_step * 1e12:.1f} ps, g = {g:.3f} codes")
    if g >= 255:
        sys.exit(f"loop: g = {g:.1f} codes exceeds the DTC's range at {c.name}")

    cosim = build_cosim(c, g_fix)
    t_end = T_REL + float(os.environ.get("LOOP_SIM_US", SIM_US if c.name == "tt" else SIM_US_OTHER)) * 1e-6
    ics = start_state(c, kept, icp, cosim)
    deck = whole_deck(c, band=kept, icp=icp, cosim=cosim, t_end=t_end, ics=ics)
    raw = os.path.join(c.dir, "loop.raw")
    print(f"loop: whole deck {deck}, {(t_end - T_REL) * 1e6:.2f} us after release")
    ngspice(deck, os.path.join(c.dir, "loop_tran.log"), 3 * 3600)
    judge(c, raw, dict(band=kept, icp=icp, g=g, kvco=kvco, dcount=dcount, vbs=vbs, v_ref=v_ref,
                       f_target=f_target))


def build_cosim(c, g_fix):
    d = os.path.join(c.dir, "cosim")
    os.makedirs(d, exist_ok=True)
    cmd = ["make", "-s", "-f", os.path.join(ROOT, "mk", "cosim.mk"), f"COSIM_DIR={d}",
           f"P={P_INT}", f"FRAC={FRAC}", f"G={g_fix}"]
    r = subprocess.run(cmd, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if r.returncode != 0:
        sys.exit("loop: building the accumulator model failed:\n" + r.stdout[-3000:])
    so = [f for f in os.listdir(d) if f.endswith(".so")]
    if not so:
        sys.exit(f"loop: the accumulator build left no shared object in {d}")
    return os.path.join(d, so[0])


def loop_body(c, band, icp, cosim, pll_file):
    """The whole loop: pll over every leaf, the reference, the static band and pump codes, the
    clamp released at T_REL and the accumulator link."""
    vdd = c.vdd
    bands = "\n".join(f"Vband{i} band{i} 0 {vdd * (band >> i & 1)}" for i in range(4))
    icps = "\n".join(f"Vicp{i} icp{i} 0 {vdd * (icp >> i & 1)}" for i in range(8))
    rel = f"pwl(0 {{vdd}} {T_REL:.4e} {{vdd}} {T_REL + 20e-12:.4e} 0)"
    return f"""
.include {ROOT}/analog/mmd.sp
.include {ROOT}/analog/pdcp.sp
.include {pll_file}
Vdd vdd 0 {{vdd}}
* reference: 312.5 MHz, 20 ps edges; its first edge after release at T_REL + 1 ns
Vref ref 0 pulse(0 {{vdd}} {T_REL + 1e-9 - 3 * TREF:.4e} 20p 20p {TREF / 2 - 20e-12:.4e} {TREF:.4e})
Cload clkout 0 20f
{bands}
{icps}
* band search ends at T_REL: the clamp (hold, kmid) holds vctrl at vbs until then
Vhold hold 0 {rel}
Vkmid kmid 0 {rel}
Vkstep kstep 0 0
xpll ref clkout fb ref_d up dn vctrl early fired outwin p0 p1 p2
+ dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 band0 band1 band2 band3
+ icp0 icp1 icp2 icp3 icp4 icp5 icp6 icp7 hold kmid kstep vdd 0 pll
{digital_link(c, cosim)}
* abstol 100 pA (default 1 pA): the sources that drive only gates (kstep, the band and pump
* codes) carry pA of gate leakage, and at ss, 125 C the Newton test on one such branch current
* failed at a reference edge ("timestep too small", on the step source's branch, 3 ps step). 100 pA for a
* 3.2 ns cycle is 0.3 fC, against ~12 fC a ps of phase error from the pump at icp = 25.
.options method=trap abstol=1e-10
"""


def start_state(c, band, icp, cosim):
    """Node voltages to start the transient from. The divider's TSPC nodes hold dynamically and
    have no unique DC solution (analog/mmd.sp), so the whole deck's operating point does not
    converge; it is solved with the MMD cut out (fb held low), and the transient then starts
    (uic) from those voltages, the MMD's nodes from 0 V and one ring node low as the kick. Every
    slow bias node (the oscillator's header bias, the bias block, the pump's loops, the filter)
    so starts settled, as it is at the end of band search."""
    pll = open(os.path.join(ROOT, "analog", "pll.sp")).read()
    cut = re.sub(r"(?m)^Xmmd .*$", "Rmmd_cut fb vss 1k", pll)
    if cut == pll:
        sys.exit("loop: analog/pll.sp has no Xmmd line to cut for the operating point")
    pll_op = os.path.join(c.dir, "pll_op.sp")
    with open(pll_op, "w") as f:
        f.write("* analog/pll.sp with the MMD cut out, for the operating point (benches/loop.py)\n")
        f.write(cut)
    op_raw = os.path.join(c.dir, "loop_op.raw")
    body = loop_body(c, band, icp, cosim, pll_op) + f"""
.control
set filetype=binary
op
write {op_raw} all
.endc
"""
    path = c.deck("loop_op", body)
    ngspice(path, os.path.join(c.dir, "loop_op.log"), 600)
    op = rawfile.read(op_raw)
    ics = []
    for name, val in op.items():
        if not name.startswith("v(") or "#" in name:
            continue
        node = name[2:-1]
        if node.startswith("xpll.xmmd.") or node in ("xpll.xvco.a", "0"):
            continue
        ics.append(f"v({node})={float(val[0]):.6g}")
    ics.append("v(xpll.xvco.a)=0")
    return ics


def whole_deck(c, band, icp, cosim, t_end, ics):
    lines = [".ic " + " ".join(ics[i:i + 6]) for i in range(0, len(ics), 6)]
    body = loop_body(c, band, icp, cosim, os.path.join(ROOT, "analog", "pll.sp")) + "\n".join(lines) + f"""
.save v(ref_d) v(fb) v(up) v(dn) v(vctrl) i(Vdd)
.control
set filetype=binary
tran 1p {t_end:.4e} 0 {T_MAX_STEP:.1e} uic
write {os.path.join(c.dir, 'loop.raw')} v(ref_d) v(fb) v(up) v(dn) v(vctrl) i(Vdd)
rusage time totiter traniter tranpoints trancuts
.endc
"""
    return c.deck("loop_tran", body)


def digital_link(c, cosim):
    """fb into the accumulator (d_cosim), p[2:0] and dtc[7:0] back out (see mk/cosim.mk)."""
    path = os.path.join(ROOT, "benches", "accum_link.sp")
    text = open(path).read()
    return (text.replace("@COSIM@", cosim).replace("@TREL@", f"{T_REL:.4e}")
            .replace("@VDD@", f"{c.vdd}"))


def judge(c, raw, info):
    data = rawfile.read(raw)
    t = data["time"]
    t_err, err, lk, overlap = phase.loop_run(data, c.vdd, T_REL)
    dec = max(1, len(t) // 4000)
    summary = dict(info, corner=c.name, t_rel=T_REL, t_err=t_err.tolist(), err_ps=err.tolist(),
                   t=t[::dec].tolist(), vctrl=data["v(vctrl)"][::dec].tolist(),
                   overlap_ps=overlap * 1e12, locked=lk["index"] is not None)
    print(f"overlap_ps = {overlap * 1e12:.3f}")
    if lk["index"] is None:
        t_sim = (t[-1] - T_REL) * 1e6
        # no lock_us line: a row that reads it then fails as not measured, however short the run
        print(f"loop: NOT LOCKED within the {t_sim:.3f} us simulated; no lock_us, spe_ps or power_mw")
    else:
        summary.update(phase.print_lock(lk, T_REL, WINDOW_MIN, lambda m: print("loop: " + m)),
                       t_lock=lk["t_lock"], window_cycles=lk["n"])
        if lk["n"] >= POWER_MIN:
            sel = (t >= lk["t_lock"]) & (t <= lk["t_end"])
            power = -np.trapezoid(data["i(vdd)"][sel], t[sel]) / (lk["t_end"] - lk["t_lock"]) * c.vdd
            print(f"power_mw = {power * 1e3:.3f}")
            summary.update(power_mw=power * 1e3)
    with open(os.path.join(c.dir, "loop_summary.json"), "w") as f:
        json.dump(summary, f)


if __name__ == "__main__":
    main()
