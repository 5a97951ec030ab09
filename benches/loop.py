#!/usr/bin/env python3
"""Command bench `loop`: the whole transistor loop at one corner.

Run by signoff once per corner, in $SIGNOFF_DIR, with $SIGNOFF_HEADER (models, .temp, the
corner's .params) and $SIGNOFF_NETLIST (every leaf block's netlist). It does what the chip does
between power-up and lock, then judges the lock:

 1. measures the oscillator f(band, vctrl) on the corner's transistors, at the band-search
    voltage vbs and at vbs_lo / vbs_hi, as the bias block makes them (a DC run of bias + cp);
 2. chooses the band as band search does (the architecture, section Logic, band search;
    R8): four binary steps, MSB first, over W = 64 reference cycles, then the chosen band and
    its neighbour counted over 512 cycles, keeping the one nearer the target count;
 3. chooses the pump code as step 3 of band search does (R5): the kept band counted with
    vctrl at vbs_lo and at vbs_hi over WCAL cycles, icp = round(K / dcount);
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

FREF = 312.5e6
TREF = 1.0 / FREF
FRAC_BITS = 20
# The channel of the first transistor proof: N = 2 * 11.9968, 7.498 GHz (R1).
P_INT = 11
FRAC = round(0.9968 * 2 ** FRAC_BITS)
# Band search (the architecture, section Logic, band search).
W_BINARY = 64
W_NEIGHBOUR = 512
W_CAL = 8192
# Gain-calibration constant: loop gain icp*iu*Rz*Kvco/N becomes K*fref*Rz/(W_CAL*Rcal); K is
# chosen for a crossover near 3.7 MHz (R6) with Rcal/Rz = RCAL_OVER_RZ (analog/bias.sp).
RCAL_OVER_RZ = 48.0
LOOP_GAIN_HZ = 2 * math.pi * 3.7e6 * 1.05   # icp*iu*Rz*Kvco/N at the target crossover
K_CAL = LOOP_GAIN_HZ * W_CAL * RCAL_OVER_RZ / FREF
T_REL = 12e-9          # clamp released here: band-search end
# Simulated time after release, a fixed count sized by CI's 120 minutes (R11). CI's ngspice (the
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


def env(name, default=None):
    v = os.environ.get(name, default)
    if v is None:
        sys.exit(f"loop: the environment variable {name} is not set; run this bench through signoff")
    return v


def ngspice(deck_path, log_path, timeout_s):
    """Run one ngspice deck; a non-zero exit, an error line or an abort fails the bench.
    The time-out is only a guard against a hung process; runs are sized by simulated time."""
    with open(log_path, "w") as log:
        try:
            r = subprocess.run(["ngspice", "-b", deck_path], stdout=log, stderr=subprocess.STDOUT,
                               timeout=timeout_s, cwd=os.path.dirname(deck_path))
        except subprocess.TimeoutExpired:
            sys.exit(f"loop: ngspice timed out on {deck_path} (see {log_path})")
    text = open(log_path, errors="replace").read()
    bad = [l for l in text.splitlines()
           if re.match(r"\s*(Error|ERROR|Fatal|.*simulation\(s\) aborted|.*doAnalyses: TRAN)", l)]
    if r.returncode != 0 or bad:
        sys.exit(f"loop: ngspice failed on {deck_path} (exit {r.returncode}): "
                 f"{bad[:3]} (see {log_path})")
    return text


def figures(text):
    out = {}
    for m in re.finditer(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        out[m.group(1)] = float(m.group(2))
    return out


class Corner:
    def __init__(self):
        self.dir = env("SIGNOFF_DIR")
        self.header = env("SIGNOFF_HEADER")
        self.netlist = env("SIGNOFF_NETLIST")
        self.name = env("SIGNOFF_CORNER")
        self.vdd = float(env("SIGNOFF_VDD"))

    def deck(self, name, body):
        path = os.path.join(self.dir, name + ".sp")
        with open(path, "w") as f:
            f.write(f"* loop bench: {name} at {self.name}\n")
            f.write(f".include {self.header}\n.include {self.netlist}\n")
            f.write(body)
            f.write("\n.end\n")
        return path

    def run(self, name, body, timeout_s=900):
        path = self.deck(name, body)
        return figures(ngspice(path, os.path.join(self.dir, name + ".log"), timeout_s))


def bias_levels(c):
    """vbs, vbs_lo, vbs_hi as the bias block makes them, loaded by the pump (DC)."""
    body = f"""
Vdd vdd 0 {{vdd}}
xb iu vbs vbs_lo vbs_hi vdd 0 bias
xc 0 vdd 0 vdd 0 0 0 0 0 0 0 0 iu vdd vdd 0 vbs vbs_lo vbs_hi vctrl vdd 0 cp
Cf vctrl 0 40p
.control
op
echo "vbs = $&v(vbs)"
echo "vbs_lo = $&v(vbs_lo)"
echo "vbs_hi = $&v(vbs_hi)"
echo "vctrl_hold = $&v(vctrl)"
.endc
"""
    f = c.run("bias_op", body, 300)
    for k in ("vbs", "vbs_lo", "vbs_hi"):
        if k not in f:
            sys.exit(f"loop: the bias run printed no {k}")
    return f["vbs"], f["vbs_lo"], f["vbs_hi"]


def ring_table(c, volts):
    """f(band, v) in Hz for the 16 bands at each control voltage, the ring loaded as in the loop
    (÷2 and output buffer with 20 fF on clkout), each run from the operating point (the
    oscillator's header bias settles slowly, so it must start settled)."""
    lines = []
    for band in range(16):
        for j, v in enumerate(volts):
            lines.append(f"alter vb0 dc = {c.vdd * (band >> 0 & 1)}")
            lines.append(f"alter vb1 dc = {c.vdd * (band >> 1 & 1)}")
            lines.append(f"alter vb2 dc = {c.vdd * (band >> 2 & 1)}")
            lines.append(f"alter vb3 dc = {c.vdd * (band >> 3 & 1)}")
            lines.append(f"alter vc dc = {v}")
            lines.append("tran 1p 6n 0.6n 2p")
            lines.append(f"meas tran ta when v(ck)={c.vdd / 2} rise=3")
            lines.append(f"meas tran tb when v(ck)={c.vdd / 2} rise=8")
            lines.append("let fr = 5/(tb-ta)")
            lines.append(f'echo "f_{band}_{j} = $&fr"')
            lines.append("destroy all")
    body = f"""
Vdd vdd 0 {{vdd}}
vc vctrl 0 0.35
vb0 band0 0 0
vb1 band1 0 0
vb2 band2 0 0
vb3 band3 0 0
xv vctrl band0 band1 band2 band3 ck vdd 0 vco
xo ck clkout vdd 0 outbuf
Cl clkout 0 20f
xd ck ck2 vdd 0 div2
* start-up kick: one ring node held low at the operating point, then released
.ic v(xv.a)=0
.options method=trap
.control
set noaskquit
{chr(10).join(lines)}
.endc
"""
    f = c.run("ring_char", body, 1800)
    table = np.zeros((16, len(volts)))
    for band in range(16):
        for j in range(len(volts)):
            k = f"f_{band}_{j}"
            if k not in f or not f[k] > 0:
                sys.exit(f"loop: the ring run gave no frequency for band {band} at {volts[j]:.3f} V")
            table[band, j] = f[k]
    return table


def dtc_lsb(c):
    """The DTC's LSB from its delay at codes 0 and 255 (rising edges of ref to ref_d)."""
    out = {}
    for code in (0, 255):
        srcs = "\n".join(f"vd{i} d{i} 0 {c.vdd * (code >> i & 1)}" for i in range(8))
        body = f"""
Vdd vdd 0 {{vdd}}
vr ref 0 pulse(0 {{vdd}} 200p 20p 20p 1.58n 3.2n)
{srcs}
xd ref ref_d d0 d1 d2 d3 d4 d5 d6 d7 vdd 0 dtc
Cl ref_d 0 0.5f
.control
tran 1p 7n
meas tran dl trig v(ref) val={c.vdd / 2} rise=2 targ v(ref_d) val={c.vdd / 2} rise=2
echo "delay = $&dl"
.endc
"""
        f = c.run(f"dtc_code{code}", body, 300)
        if "delay" not in f:
            sys.exit(f"loop: the DTC run at code {code} gave no delay")
        out[code] = f["delay"]
    return (out[255] - out[0]) / 255.0, out


def count(f_osc, n_total, w):
    """What the logic's counter holds: fb edges (the ring divided by N) in w reference cycles."""
    return math.floor(w * f_osc / n_total / FREF)


def choose_band(f_vbs, n_total):
    """Band search at vbs (R8): four binary steps, MSB first, over W_BINARY cycles (higher code
    = lower frequency, so a bit is kept while the count is still at or above W), then the kept
    band and its slower neighbour counted over W_NEIGHBOUR cycles, the nearer count kept."""
    band = 0
    for bit in (3, 2, 1, 0):
        trial = band | (1 << bit)
        if count(f_vbs[trial], n_total, W_BINARY) >= W_BINARY:
            band = trial
    nb = band + 1 if band < 15 else band - 1
    kept = min((band, nb), key=lambda b: (abs(count(f_vbs[b], n_total, W_NEIGHBOUR) - W_NEIGHBOUR), b))
    return band, nb, kept


def pump_code(f_lo, f_hi, n_total):
    """Band search step 3 (R5): the kept band counted at vbs_lo and vbs_hi over W_CAL cycles;
    icp = round(K / dcount), within the 8-bit code."""
    dcount = count(f_lo, n_total, W_CAL) - count(f_hi, n_total, W_CAL)
    if dcount <= 0:
        return dcount, 0
    return dcount, min(255, max(1, round(K_CAL / dcount)))


def main():
    c = Corner()
    os.makedirs(c.dir, exist_ok=True)
    n_total = 2 * (P_INT + FRAC / 2 ** FRAC_BITS)
    f_target = n_total * FREF
    print(f"loop: corner {c.name}, channel N = {n_total:.6f}, target {f_target / 1e9:.4f} GHz")

    vbs, vlo, vhi = bias_levels(c)
    print(f"loop: vbs = {vbs:.4f} V, vbs_lo = {vlo:.4f} V, vbs_hi = {vhi:.4f} V")
    table = ring_table(c, [vbs, vlo, vhi])
    for b in range(16):
        print(f"loop: band {b:2d}: f(vbs) = {table[b, 0] / 1e9:.4f} GHz, "
              f"Kvco = {(table[b, 1] - table[b, 2]) / (vhi - vlo) / 1e9:.3f} GHz/V")

    band, nb, kept = choose_band(table[:, 0], n_total)
    dcount, icp = pump_code(table[kept, 1], table[kept, 2], n_total)
    if dcount <= 0:
        sys.exit(f"loop: band {kept} shows no gain between vbs_lo and vbs_hi (dcount {dcount})")
    kvco = (table[kept, 1] - table[kept, 2]) / (vhi - vlo)
    print(f"loop: binary search kept band {band}, neighbour {nb}; band {kept} chosen, "
          f"f(vbs) = {table[kept, 0] / 1e9:.4f} GHz ({(table[kept, 0] / f_target - 1) * 100:+.2f} %)")
    print(f"loop: dcount = {dcount} over {W_CAL} cycles, icp = {icp}, Kvco = {kvco / 1e9:.3f} GHz/V")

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
    judge(c, raw, dict(band=kept, icp=icp, g=g, kvco=kvco, dcount=dcount, vbs=vbs, f_target=f_target))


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
    half = c.vdd / 2
    rel = t >= T_REL
    t_ref = phase.crossings(t, data["v(ref_d)"], half)
    t_fb = phase.crossings(t, data["v(fb)"], half)
    t_err, err = phase.errors(t_ref[t_ref > T_REL], t_fb[t_fb > T_REL])
    lk = phase.lock(t_err, err)
    overlap = phase.both_high(t[rel], data["v(up)"][rel], data["v(dn)"][rel], half)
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
        lock_us = (lk["t_lock"] - T_REL) * 1e6
        print(f"lock_us = {lock_us:.4f}")
        summary.update(lock_us=lock_us, t_lock=lk["t_lock"], window_cycles=lk["n"])
        if lk["n"] >= POWER_MIN:
            sel = (t >= lk["t_lock"]) & (t <= lk["t_end"])
            power = -np.trapezoid(data["i(vdd)"][sel], t[sel]) / (lk["t_end"] - lk["t_lock"]) * c.vdd
            print(f"power_mw = {power * 1e3:.3f}")
            summary.update(power_mw=power * 1e3)
        print(f"loop: {lk['n']} cycles after lock: error mean {lk.get('mean_ps', float('nan')):+.3f} ps, "
              f"rms {lk.get('rms_ps', float('nan')):.3f} ps, peak {lk.get('peak_ps', float('nan')):.3f} ps")
        if lk["n"] < WINDOW_MIN:
            print(f"loop: only {lk['n']} cycles after lock were simulated, fewer than the window's "
                  f"{WINDOW_MIN}; no spe_ps")
        else:
            print(f"spe_ps = {abs(lk['mean_ps']):.3f}")
            summary.update(spe_ps=abs(lk["mean_ps"]))
    with open(os.path.join(c.dir, "loop_summary.json"), "w") as f:
        json.dump(summary, f)


if __name__ == "__main__":
    main()
