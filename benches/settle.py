#!/usr/bin/env python3
import json
import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import phase  # noqa: E402
import rawfile  # noqa: E402
from blocks import (FREF, TREF, FRAC_BITS, Corner, ngspice, ring_table, dtc_lsb,  # noqa: E402
                    choose_band, clamp_levels, gain_step, K_CAL, W_CAL, ring_deck, bias_point,
                    loop_gain_for_crossover, rtl_calibration)

# The channel: near 7.25 GHz, with a fraction that carries often and moves the DTC code over
# its whole range every few cycles (0.618: N = 23.236, 7.2613 GHz).
P_INT = 11
FRAC = round(0.618 * 2 ** FRAC_BITS)
# The kept band is measured at these control voltages: the window 0.20 ... vdd - 0.20 V and
# 50 mV beyond each end.
SWEEP_MARGIN = 0.15
SWEEP_POINTS = 9
T_REL = 10e-9          # clamp released here: band-search end
T_REF0 = T_REL + 1e-9  # first reference edge (none before: the PFD starts idle)
# fb's first edge: a quarter reference period from ref_d's, on the side the band's own
# frequency error then drives it further (a fast ring starts early).
PHASE0 = TREF / 4
# The run ends once the lock point and WINDOW_MIN + WINDOW_SPARE cycles after it have been
# simulated, and at SIM_US after release at the latest (a loop that never locks): the slowest
# lock seen, 1.43 us at ss, plus the 128-cycle window (0.41 us) and 50 cycles to spare.
# SETTLE_SIM_US overrides the bound for a pilot.
#   How the end is found: ngspice -b -r writes each accepted point to the raw file as it goes;
# every POLL_S the bench reads the points so far, judges them with the same code as the final
# judge (phase.loop_run, phase.lock) and ends ngspice once the window is complete. The run's
# steps are those of an uninterrupted run. Pausing the transient in the deck (`stop when`, then
# `resume`) was tried and dropped: after a resume the ss run stopped 10 ns later on "timestep
# too small", where the same deck unpaused runs on (the design notes, settling bench).
# A watcher inside the deck was not used: every event of an XSPICE gate or bridge is a time
# point of the analog solution, and a capacitor's state takes part in the step control, so
# either would move the steps at the judged edges; and its count would be a second lock
# definition beside phase.py's.
SIM_US = 2.0
WINDOW_MIN = 128       # fewest window cycles for spe_ps (the window is its first 132 cycles)
WINDOW_SPARE = 4       # cycles simulated beyond the window's 128
POLL_S = 20            # seconds of wall time between looks at the points so far (about 10
                       # reference cycles of the run at tt): the run's end is judged on its
                       # points, so the look's pace bears only on the cycles simulated past it
# Largest time step, between edges (step_gate forces short steps at them). vctrl moves
# smoothly there and the stand-in's phase integral is exact to the trapezoidal rule; its
# track-and-hold settles in 20 ps, no shorter than this (no trapezoidal ringing). At 40 ps
# a latch tipped over by a slow input between two gated stretches stopped the run at tt.
T_MAX_STEP = 20e-12
GATE_TOGGLE = 6e-12    # breakpoint interval while the step gate is high (step_gate)
BENCH = "settle"


def say(msg):
    print(f"{BENCH}: {msg}", flush=True)


def fail(msg):
    sys.exit(f"{BENCH}: {msg}")


def main():
    c = Corner()
    os.makedirs(c.dir, exist_ok=True)
    n_total = 2 * (P_INT + FRAC / 2 ** FRAC_BITS)
    f_target = n_total * FREF
    say(f"corner {c.name}, channel P = {P_INT}, fraction {FRAC}/2^{FRAC_BITS}, "
        f"N = {n_total:.6f}, target {f_target / 1e9:.4f} GHz")

    vbs, iu = bias_point(c, "settle_bias")
    say(f"vbs = {vbs:.4f} V, iu = {iu * 1e6:.4f} uA")

    f_vbs = ring_table(c, [vbs])[:, 0]
    band, nb, kept = choose_band(f_vbs, n_total)
    say(f"band search at vbs: binary kept band {band}, neighbour {nb}; band {kept} chosen, "
        f"f(vbs) = {f_vbs[kept] / 1e9:.4f} GHz ({(f_vbs[kept] / f_target - 1) * 100:+.2f} %)")

    volts = np.linspace(SWEEP_MARGIN, c.vdd - SWEEP_MARGIN, SWEEP_POINTS)
    f_sw, vr_sw = ring_sweep(c, kept, volts)
    fit = fit_tuning(volts, f_sw)
    for v, f, vr in zip(volts, f_sw, vr_sw):
        say(f"band {kept} at {v:.4f} V: {f / 1e9:.4f} GHz (fit {fit['f'](v) / 1e9:.4f}), vr = {vr:.4f} V")
    say(f"fit: largest residual {fit['resid_max'] / 1e6:.2f} MHz")
    kvco, v_lock, vr = band_point(kept, fit, volts, vr_sw, vbs, f_target)

    rz, c1, c2 = filter_values(c)
    # band search step 3, the gain step: the clamp's levels as the pump makes them at this
    # corner (its own core current at each code through Rcal), counted on the fitted band
    _, v_ref, levels = clamp_levels(c, range(1, 256))
    icp_e, dcount, trials = gain_step(fit["f"], v_ref, levels, n_total)
    say(f"gain step (Python emulation): icp = {icp_e}, dcount = {dcount} over {W_CAL} cycles against "
        f"K = {K_CAL} (vctrl {v_ref:.4f} -> {levels[max(icp_e, 1)]:.4f} V); the loop gain the step "
        f"aims at gives {crossover_code(kvco, iu, rz, n_total)} with Kvco at vbs")
    # the band and code the run takes: the logic's RTL (band search and the gain step) in the
    # model's loop, on this bench's ring runs and the clamp's measured levels
    sweeps = {kept: (f_sw, vr_sw, fit)}

    def measure(b):
        f_b, vr_b = ring_sweep(c, b, volts)
        sweeps[b] = (f_b, vr_b, fit_tuning(volts, f_b))
        return volts, f_b

    band_e = kept
    kept, icp, info, step = rtl_calibration(c, vbs, f_vbs, {kept: (volts, f_sw)}, v_ref, levels,
                                            rz, c1, c2, P_INT, FRAC, measure)
    say(f"the logic's RTL at release: {info} (clamp step {step * 1e3:.3f} mV a code); the run takes "
        f"band {kept} at icp = {icp}")
    if kept != band_e:
        f_sw, vr_sw, fit = sweeps[kept]
        kvco, v_lock, vr = band_point(kept, fit, volts, vr_sw, vbs, f_target)

    lsb, dly = dtc_lsb(c)
    s_step = 2.0 / f_target
    g = s_step / lsb
    say(f"DTC delay(0) = {dly[0] * 1e12:.1f} ps, range = {(dly[255] - dly[0]) * 1e12:.1f} ps, "
        f"LSB = {lsb * 1e12:.3f} ps; S = {s_step * 1e12:.1f} ps, g = {g:.3f} codes")
    if not 0 < g < 255:
        fail(f"g = {g:.1f} codes lies outside the DTC's range at {c.name}")

    td, tr = divider_delay(c, f_target)
    say(f"divider: ck rising to the last cell's q rising {td * 1e12:.2f} ps, q's rise (10-90 %) "
        f"{tr * 1e12:.2f} ps")

    cosim = build_cosim(c, round(g * 256))
    sim_us = float(os.environ.get("SETTLE_SIM_US", SIM_US))
    t_end = T_REL + sim_us * 1e-6
    # fb's first edge: a quarter period from ref_d's first (code 0 until the first ref fall)
    sign = -1.0 if f_vbs[kept] > f_target else 1.0
    t_fb1 = T_REF0 + dly[0] + sign * PHASE0
    x0 = fit["f"](vbs) * (t_fb1 - td)
    deck = settle_deck(c, icp=icp, cosim=cosim, fit=fit, vr=vr, td=td, tr=tr, x0=x0, t_end=t_end,
                       f0=fit["f"](vbs))
    raw = os.path.join(c.dir, "settle.raw")
    say(f"deck {deck}: until {WINDOW_MIN} + {WINDOW_SPARE} cycles after lock, at most "
        f"{sim_us:.3f} us after release, largest step {T_MAX_STEP * 1e12:.0f} ps")
    t0 = time.time()
    log, looks, ended = run_streamed(deck, raw, os.path.join(c.dir, "settle_tran.log"), t_end, c.vdd, 3600)
    say(f"transient: {time.time() - t0:.1f} s of wall time, {len(looks)} looks at the points so far; "
        + ("ended here once the window was complete" if ended else "ran to its bound") + f"; {rusage(log)}")
    for what in looks[-3:]:
        say(f"look: {what}")
    judge(raw, c.vdd, dict(corner=c.name, band=kept, icp=icp, g=g, kvco=kvco, iu=iu, vbs=vbs,
                           v_lock=v_lock, td=td, tr=tr, f_target=f_target, looks=len(looks)),
          os.path.join(c.dir, "settle_summary.json"), t_end=t_end)


def band_point(band, fit, volts, vr_sw, vbs, f_target):
    """The run's band: its gain at vbs, the channel's lock voltage and the ring's supply."""
    kvco = -fit["df"](vbs)
    if not kvco > 0:
        fail(f"band {band} shows no tuning gain at vbs (Kvco {kvco / 1e9:.3f} GHz/V)")
    v_lock = lock_voltage(fit, f_target, volts)
    vr = float(np.interp(vbs, volts, vr_sw))
    say(f"band {band}: Kvco = {kvco / 1e9:.3f} GHz/V at vbs; the channel needs vctrl = {v_lock:.4f} V "
        f"(Kvco there {-fit['df'](v_lock) / 1e9:.3f} GHz/V); ring supply {vr:.4f} V")
    return kvco, v_lock, vr


def ring_sweep(c, band, volts):
    """The ring at one band: f(vctrl) and the mean of its supply node vr at each voltage, loaded
    as in the loop (÷2, output buffer with 20 fF), each run from the operating point."""
    lines = [f"alter vb{i} dc = {c.vdd * (band >> i & 1)}" for i in range(4)]
    for j, v in enumerate(volts):
        lines += [f"alter vc dc = {v}",
                  "tran 1p 6n 0.6n 2p",
                  f"meas tran ta when v(ck)={c.vdd / 2} rise=3",
                  f"meas tran tb when v(ck)={c.vdd / 2} rise=8",
                  "meas tran vra avg v(xv.vr) from=3n to=6n",
                  "let fr = 5/(tb-ta)",
                  f'echo "f_{j} = $&fr"',
                  f'echo "vr_{j} = $&vra"',
                  "destroy all"]
    body = ring_deck(lines)
    f = c.run("settle_ring", body, 1800)
    fr, vr = [], []
    for j, v in enumerate(volts):
        if not f.get(f"f_{j}", 0) > 0 or not f.get(f"vr_{j}", 0) > 0:
            fail(f"the ring run gave no frequency or supply level for band {band} at {v:.3f} V")
        fr.append(f[f"f_{j}"])
        vr.append(f[f"vr_{j}"])
    return np.array(fr), np.array(vr)


def fit_tuning(volts, freqs, degree=4):
    """A polynomial f(v) about the sweep's middle, with its derivative, the stand-in's
    coefficients (c0 ... c4 in Hz, vm) and its straight continuations past the sweep."""
    volts, freqs = np.asarray(volts, float), np.asarray(freqs, float)
    if len(volts) < degree + 2 or not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise ValueError("the tuning fit needs more finite, positive points than its degree + 1")
    vm = float(volts.mean())
    coef = np.polynomial.polynomial.polyfit(volts - vm, freqs, degree)
    dcoef = np.polynomial.polynomial.polyder(coef)

    def f(v):
        return float(np.polynomial.polynomial.polyval(v - vm, coef))

    def df(v):
        return float(np.polynomial.polynomial.polyval(v - vm, dcoef))

    resid = freqs - np.polynomial.polynomial.polyval(volts - vm, coef)
    vlo, vhi = float(volts.min()), float(volts.max())
    c = list(coef) + [0.0] * (5 - len(coef))
    return dict(f=f, df=df, vm=vm, vlo=vlo, vhi=vhi, coef=c, resid_max=float(np.abs(resid).max()),
                params=dict(c0=c[0], c1=c[1], c2=c[2], c3=c[3], c4=c[4], vm=vm, vlo=vlo, vhi=vhi,
                            f_lo=f(vlo), f_hi=f(vhi), s_lo=df(vlo), s_hi=df(vhi)))


def lock_voltage(fit, f_target, volts):
    """The control voltage at which the fitted ring runs at the target (bisection over the
    sweep); outside the sweep the channel cannot lock in this band."""
    lo, hi = float(min(volts)), float(max(volts))
    g_lo, g_hi = fit["f"](lo) - f_target, fit["f"](hi) - f_target
    if g_lo * g_hi > 0:
        fail(f"the kept band does not reach {f_target / 1e9:.4f} GHz between {lo:.3f} and {hi:.3f} V")
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if (fit["f"](mid) - f_target) * g_lo > 0:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def filter_values(c):
    """Rz, C1, C2 of the filter at this corner: the lpf cell's own values, scaled."""
    text = open(os.path.join(ROOT, "analog", "lpf.sp")).read()
    m = re.search(r"(?m)^\.subckt\s+lpf\b(.*)$", text)
    vals = dict(re.findall(r"(\w+)=([0-9.]+[a-z]*)", m.group(1) if m else ""))
    if not {"rz", "c1", "c2"} <= set(vals):
        fail("analog/lpf.sp's .subckt line gives no rz, c1 and c2")
    rs = float(os.environ.get("SIGNOFF_RES_SCALE", "nan"))
    cs = float(os.environ.get("SIGNOFF_CAP_SCALE", "nan"))
    if not (rs > 0 and cs > 0):
        fail("SIGNOFF_RES_SCALE or SIGNOFF_CAP_SCALE is not set")
    return spice_number(vals["rz"]) * rs, spice_number(vals["c1"]) * cs, spice_number(vals["c2"]) * cs


def spice_number(s):
    m = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk]?)", s.lower())
    if not m:
        raise ValueError(f"not a SPICE number: {s}")
    scale = dict(f=1e-15, p=1e-12, n=1e-9, u=1e-6, m=1e-3, k=1e3, meg=1e6)
    return float(m.group(1)) * scale.get(m.group(2), 1.0)


def crossover_code(kvco, iu, rz, n_total):
    """Pump code that gives the loop gain icp iu Kvco Rz / N that the gain step aims at
    (blocks.loop_gain_for_crossover: the open loop crosses unity at the architecture's 3.85 MHz
    with the filter's nominal values, the PFD's gain taken as 1), Rz the corner's."""
    icp = loop_gain_for_crossover() * n_total / (iu * rz * kvco)
    return min(255, max(1, round(icp)))


def divider_delay(c, f_ck):
    """div2 and the 2/3 chain at the channel's frequency, ratio 22 (p = 3), clocked through
    an inverter sized as the ring's output stage and loaded as in the loop: the delay from ck
    rising to the last cell's q rising (each stage's edge traced back to the input edge that
    launched it) and that q edge's 10-90 % rise time."""
    t_ck = 1.0 / f_ck
    body = f"""
.include {ROOT}/analog/mmd.sp
Vdd vdd 0 {{vdd}}
Vin ckin 0 pulse({{vdd}} 0 100p 15p 15p {t_ck / 2 - 15e-12:.4e} {t_ck:.4e})
* ck through an inverter sized as the ring's output stage (its Nr2: 6 fins each)
Nip ck ckin vdd vdd pmos_lvt nfin=6 l=20n
Nin ck ckin 0 0 nmos_lvt nfin=6 l=20n
xo ck clkout vdd 0 outbuf
Cl clkout 0 20f
xd ck ck2 vdd 0 div2
xm ck2 fb p0 p1 p2 vdd 0 mmd
Vp0 p0 0 {{vdd}}
Vp1 p1 0 {{vdd}}
Vp2 p2 0 0
Cfb fb 0 2f
.options method=trap
.save v(ck) v(ck2) v(xm.c1) v(xm.c2) v(xm.x3.q)
.control
set filetype=binary
tran 1p 11n 0 2p uic
write {os.path.join(c.dir, 'settle_div.raw')} v(ck) v(ck2) v(xm.c1) v(xm.c2) v(xm.x3.q)
.endc
"""
    path = c.deck("settle_div", body)
    ngspice(path, os.path.join(c.dir, "settle_div.log"), 900)
    d = rawfile.read(os.path.join(c.dir, "settle_div.raw"))
    return chain_delay(d["time"], [d["v(ck)"], d["v(ck2)"], d["v(xm.c1)"], d["v(xm.c2)"],
                                   d["v(xm.x3.q)"]], c.vdd, t_after=5e-9)


def chain_delay(t, stages, vdd, t_after):
    """Delay through a ripple chain: the last stage's last rising edge after t_after, traced
    back stage by stage to the latest rising edge of the stage before it; and that last edge's
    10-90 % rise time."""
    half = vdd / 2
    t_out = phase.crossings(t, stages[-1], half)
    t_out = t_out[t_out > t_after]
    if len(t_out) == 0:
        raise ValueError(f"the chain's last stage has no rising edge after {t_after * 1e9:.1f} ns")
    edge = t_out[-1]
    t_last = edge
    for v in reversed(stages[:-1]):
        ts = phase.crossings(t, v, half)
        ts = ts[ts < edge]
        if len(ts) == 0:
            raise ValueError("a stage of the chain has no rising edge before the next stage's")
        edge = ts[-1]
    t10 = phase.crossings(t, stages[-1], 0.1 * vdd)
    t90 = phase.crossings(t, stages[-1], 0.9 * vdd)
    t10, t90 = t10[t10 <= t_last], t90[t90 >= t_last]
    if len(t10) == 0 or len(t90) == 0:
        raise ValueError("the chain's last edge does not swing from 10 % to 90 % of vdd")
    return t_last - edge, t90[0] - t10[-1]


def build_cosim(c, g_fix):
    d = os.path.join(c.dir, "cosim")
    os.makedirs(d, exist_ok=True)
    cmd = ["make", "-s", "-f", os.path.join(ROOT, "mk", "cosim.mk"), f"COSIM_DIR={d}",
           f"P={P_INT}", f"FRAC={FRAC}", f"G={g_fix}"]
    r = subprocess.run(cmd, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    so = os.path.join(d, "accum.so")
    if r.returncode != 0 or not os.path.isfile(so):
        fail("building the accumulator model failed:\n" + r.stdout[-3000:])
    return so


def settle_deck(c, icp, cosim, fit, vr, td, tr, x0, t_end, f0):
    vdd = c.vdd
    icps = "\n".join(f"Vicp{i} icp{i} 0 {vdd * (icp >> i & 1)}" for i in range(8))
    rel = f"pwl(0 {{vdd}} {T_REL:.4e} {{vdd}} {T_REL + 20e-12:.4e} 0)"
    p = fit["params"]
    params = " ".join(f"{k}={v:.12g}" for k, v in p.items())
    link = (open(os.path.join(ROOT, "benches", "accum_link.sp")).read()
            .replace("@COSIM@", cosim).replace("@TREL@", f"{T_REL:.4e}").replace("@VDD@", f"{vdd}"))
    saved = "v(ref_d) v(fb) v(up) v(dn) v(vctrl) v(gate) v(xvd.ph)"
    body = f"""
.include {ROOT}/analog/pdcp.sp
.include {ROOT}/behavioural/vcodiv.sp
Vdd vdd 0 {{vdd}}
* reference: 312.5 MHz, 20 ps edges, the first 1 ns after release
Vref ref 0 pulse(0 {{vdd}} {T_REF0:.4e} 20p 20p {TREF / 2 - 20e-12:.4e} {TREF:.4e})
{icps}
* band search ends at T_REL: the clamp (hold, kmid) holds vctrl at vbs until then
Vhold hold 0 {rel}
Vkmid kmid 0 {rel}
Vkstep kstep 0 0
Xpdcp ref ref_d fb up dn vctrl early fired outwin dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7
+ icp0 icp1 icp2 icp3 icp4 icp5 icp6 icp7 hold kmid kstep vdd 0 pdcp
Xlpf vctrl hold 0 lpf
Xvd vctrl p0 p1 p2 fb vdd 0 vcodiv {params}
+ vr={vr:.6g} td={td:.6g} tr={tr:.6g}
{link}
{step_gate(vdd)}
* the stand-in's phase and edge counts at the start; everything else from the operating point,
* where the sign flop's comparator is held decided: with fb low its inputs a and b are equal,
* a balance no chip holds, and at the bench's largest step the trapezoidal rule makes that
* balance ring until the run stops
.ic v(xvd.ph)=0 v(xvd.x)={x0:.9g} v(xvd.y)={x0:.9g}
.ic v(xpdcp.xsign.so1)=0 v(xpdcp.xsign.so2)={{vdd}}
* abstol 100 pA: the sources that drive only gates carry pA of gate leakage (as in the loop bench);
* acct prints the run's points, iterations and times at its end (no bearing on the steps)
.options method=trap abstol=1e-10 acct
.save {saved}
* ngspice -b -r streams the points to the raw file as it goes; settle.py ends the run once the
* window after lock is there (run_streamed), at t_end at the latest
.tran 1p {t_end:.4e} 0 {T_MAX_STEP:.1e}
"""
    return c.deck("settle_tran", body)


# Nodes whose swing between the rails opens the step gate: the timed edges and every fast node
# that a slow one tips over (a latch, a comparator, the PFD's states, the DTC's window gate at
# its restore). The sign flop's and lock window's clock buffers, slow by design, are left
# out: with them out the points fell by a fifth and no edge moved by more than 0.5 ps over
# the first 0.3 us at ss; with the DTC's restore path out as well the run stopped at a
# restore (131 ns at tt).
GATE_NODES = ["ref_d", "up", "dn", "early", "fired", "outwin", "xpdcp.xdtc.n3",
              "xpdcp.xdtc.g", "xpdcp.xdtc.gb", "xpdcp.xdtc.xlb",
              "xpdcp.xpfd.qbu", "xpdcp.xpfd.qbd", "xpdcp.xpfd.rst", "xpdcp.xpfd.nu", "xpdcp.xpfd.nd",
              "xpdcp.xsign.so1", "xpdcp.xsign.so2", "xpdcp.xsign.eb", "xpdcp.xsign.fl", "xpdcp.xsign.flb",
              "xpdcp.xwin.g", "xpdcp.xwin.gb", "xvd.qb", "fb"]


def step_gate(vdd):
    """Short time steps where something switches, long ones between. The BSIM-CMG devices give
    ngspice's step control no error estimate (an edge is crossed in steps that double each
    time, and a latch that a slow input tips over is stepped across at tens of ps until Newton
    fails), so the step is forced: while the gate is high a digital loop toggles every
    GATE_TOGGLE and each toggle, through a dac bridge, is a breakpoint, which ngspice meets
    with a short step and then one or two that fill the interval (at most about 4 ps; at a
    10 ps interval a PFD reset was stepped across at 4-5 ps and the run stopped at tt).
    Elsewhere the step grows to T_MAX_STEP. The gate is high
      - from 0.45 cycles before each rising edge of the stand-in's q to 0.25 after, and 0.3
        either side of each falling edge (its edges are a function of the phase integral, so
        they are foreseen; at the largest step the gate is seen before the edge);
      - while the DTC's threshold stage has begun to rise and ref_d is not yet up (its ramp
        crosses the threshold there: the timed edge);
      - while any node of GATE_NODES lies between 5 % and 95 % of vdd."""
    lo, hi = 0.05 * vdd, 0.95 * vdd
    terms = [f"u(v({n}) - {lo:.4f})*u({hi:.4f} - v({n}))" for n in GATE_NODES]
    lines = ["+ + " + " + ".join(terms[i:i + 2]) for i in range(0, len(terms), 2)]
    return f"""* step gate (benches/settle.py, step_gate): the sum of the conditions, above 0.5 when any holds
Bgate gate 0 V = u(v(xvd.zr) + 0.45)*u(0.25 - v(xvd.zr))*(1 - v(xvd.m)) + u(0.3 - abs(v(xvd.zf)))
+ + u(v(xpdcp.xdtc.n2) - 0.08)*u({0.95 * vdd:.4f} - v(ref_d))
{chr(10).join(lines)}
agate_a [gate] [gate_d] gate_adc
.model gate_adc adc_bridge in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12
agate_o [gate_d gate_o] gate_o gate_nand
.model gate_nand d_nand rise_delay={GATE_TOGGLE:.3e} fall_delay={GATE_TOGGLE:.3e}
agate_b [gate_o] [gate_v] gate_dac
.model gate_dac dac_bridge out_low=0 out_high=1 t_rise=1e-12 t_fall=1e-12
Rgate gate_v 0 1k
"""


def rusage(log):
    """ngspice's account of the transient (.options acct), printed when the run reaches its
    bound; a run ended at a look prints none."""
    keys = ("Transient analysis time", "Transient load time", "Transient timepoints",
            "Rejected timepoints", "Transient iterations")
    out = []
    for k in keys:
        m = re.search(rf"^{k}(?: \(seconds\))?\s*=\s*([0-9.eE+-]+)", log, re.M)
        if m:
            out.append(f"{k.lower()} {m.group(1)}")
    return ", ".join(out) if out else "no rusage in the log (a run ended at a look prints none)"


def watch(data, t_end, vdd):
    """The run so far (the points written), judged as judge() does: (True, what was seen) once
    the lock point and WINDOW_MIN + WINDOW_SPARE cycles after it are there, else (False, ...)."""
    t = data["time"]
    if len(t) < 2:
        return False, "fewer than two points yet"
    at = f"at {(float(t[-1]) - T_REL) * 1e6:.4f} us"
    if float(t[-1]) <= T_REL:
        return False, f"{at}: before release"
    _, _, lk, _ = phase.loop_run(data, vdd, T_REL)
    if lk["index"] is None:
        return False, f"{at}: no lock yet"
    seen = f"{at}: lock at {(lk['t_lock'] - T_REL) * 1e6:.4f} us, {lk['n']} cycles after it"
    return lk["n"] >= WINDOW_MIN + WINDOW_SPARE, seen


def run_streamed(deck, raw, log_path, t_end, vdd, timeout_s):
    """ngspice -b -r RAW DECK, which writes each point to RAW as it goes; every POLL_S the
    points so far are judged (watch) and the run is ended once its window is complete. Returns
    (the log's text, a list of what each look saw, whether the run was ended here). An error
    line in the log, a non-zero exit of a run that ended by itself, or the time-out fails."""
    if os.path.exists(raw):
        os.remove(raw)
    seen, ended = [], False
    t0 = time.time()
    with open(log_path, "w") as log:
        proc = subprocess.Popen(["ngspice", "-b", "-r", raw, deck], stdout=log, stderr=subprocess.STDOUT,
                                cwd=os.path.dirname(deck))
        while proc.poll() is None:
            time.sleep(POLL_S)
            if time.time() - t0 > timeout_s:
                proc.kill()
                proc.wait()
                fail(f"ngspice timed out on {deck} (see {log_path})")
            try:
                done, what = watch(rawfile.read(raw, partial=True), t_end, vdd)
            except (OSError, ValueError, KeyError) as e:
                done, what = False, f"nothing to judge yet ({type(e).__name__}: {e})"
            seen.append(what)
            if done and proc.poll() is None:
                proc.terminate()
                try:
                    proc.wait(timeout=60)
                except subprocess.TimeoutExpired:
                    proc.kill()
                    proc.wait()
                ended = True
    text = open(log_path, errors="replace").read()
    bad = [l for l in text.splitlines()
           if re.match(r"\s*(Error|ERROR|Fatal|.*simulation\(s\) aborted|.*doAnalyses: TRAN)", l)]
    if bad or (not ended and proc.returncode != 0):
        fail(f"ngspice failed on {deck} (exit {proc.returncode}): {bad[:3]} (see {log_path})")
    return text, seen, ended


def judge(raw, vdd, info, summary_path=None, t_end=None):
    """Reads the run's waveforms and prints the figures. A missing or unreadable file, or one
    without the waveforms, raises: the bench then exits non-zero. With t_end (the run's bound),
    a run that ended before it without the whole window says that it stopped early. The file
    may be one whose run was ended while writing (rawfile's partial read)."""
    data = rawfile.read(raw, partial=True)
    for k in ("time", "v(ref_d)", "v(fb)", "v(up)", "v(dn)", "v(vctrl)"):
        if k not in data:
            raise ValueError(f"{raw} holds no {k}")
    t = data["time"]
    if len(t) < 2 or not np.all(np.isfinite(t)) or np.any(np.diff(t) < 0):
        raise ValueError(f"{raw}: its time axis is not a simulation's")
    # the window is the first WINDOW_MIN + WINDOW_SPARE cycles after lock, however many more the
    # run simulated before the look that ended it (a count, not the look's wall-clock pace)
    t_err, err, lk, overlap = phase.loop_run(data, vdd, T_REL, window=WINDOW_MIN + WINDOW_SPARE)
    if len(err) == 0:
        raise ValueError(f"{raw}: no ref_d or fb edge after release")
    out = dict(overlap_ps=overlap * 1e12)
    print(f"overlap_ps = {overlap * 1e12:.3f}")
    t_sim = (t[-1] - T_REL) * 1e6
    n_rel = int(np.sum(t > T_REL))
    say(f"{len(t)} points, {n_rel} after release: {n_rel / max(t_sim * 1e-6 / TREF, 1e-9):.0f} a "
        f"reference cycle over the {t_sim:.4f} us simulated")
    early = t_end is not None and t[-1] < t_end - 1e-12
    if lk["index"] is None:
        say(f"NOT LOCKED within the {t_sim:.3f} us simulated; no lock_us or spe_ps")
        if early:
            say(f"the run STOPPED EARLY, {t_sim:.4f} us after release, before its bound of "
                f"{(t_end - T_REL) * 1e6:.3f} us")
    else:
        out.update(phase.print_lock(lk, T_REL, WINDOW_MIN, say), window_cycles=lk["n"])
        if "spe_ps" in out:
            out.update(rms_ps=lk["rms_ps"], peak_ps=lk["peak_ps"])
        elif early:
            say(f"the run STOPPED EARLY, {t_sim:.4f} us after release, before its bound of "
                f"{(t_end - T_REL) * 1e6:.3f} us, with {lk['n']} cycles after lock")
        if t_end is not None:
            say(f"run ended {t_sim:.4f} us after release ({(t_end - T_REL) * 1e6:.3f} us the bound), "
                f"{lk['n']} cycles after lock")
    if summary_path:
        dec = max(1, len(t) // 4000)
        summary = dict(info, **out, t_rel=T_REL, sim_us=t_sim, t_err=t_err.tolist(),
                       err_ps=err.tolist(), t=t[::dec].tolist(), vctrl=data["v(vctrl)"][::dec].tolist())
        with open(summary_path, "w") as f:
            json.dump(summary, f)
    return out


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as e:
        fail(str(e))
