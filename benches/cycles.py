#!/usr/bin/env python3
"""Command bench `cycles`: ten reference cycles of the whole transistor deck, started in lock.

Run by signoff once per corner, in $SIGNOFF_DIR, with $SIGNOFF_HEADER (models, .temp, the
corner's .params) and $SIGNOFF_NETLIST (every leaf block's netlist). The channel is
7.498 GHz (P = 11, fraction 0.9968, N = 23.9936), where the carry is 1 in all but one
cycle of 312; the run is placed across that one cycle, so that both ratios (22 and 24) and a
large step of the DTC code occur. Steps:

 1. the bias point: vbs and the pump's unit current iu (DC run of bias and pump);
 2. band search at vbs as blocks.py emulates it, on the ring's f(band) at vbs;
 3. the lock voltage: the kept band's f(vctrl) near vbs from the bench's own ring runs (ring,
    output buffer and divide-by-2, loaded as in the loop), vctrl where f equals the channel,
    and Kvco there;
 4. the pump code from the gain step emulated (blocks.gain_step on the clamp's levels from a
    DC run of bias, pump and filter, counted on the kept band's f(vctrl) through the ring runs),
    and the code for a 3.85 MHz crossover from the measured Kvco, iu and filter, both printed;
    then the band and code that the deck runs with: the logic's RTL (band search and the gain
    step) in the model's loop (model/rtl_model.py, calibrate) on the ring at vbs, the ring runs
    and the clamp's measured step a code; a band other than the emulation's is measured (step
    3) and the gain step run again on it;
 5. the DTC gain g = S / LSB from the DTC's codes 0 and 255;
 6. the accumulator (rtl/accum.sv through d_cosim) preset so that its third update after the
    start has c = 0: fb periods 1 and 2 are 24 oscillator periods, period 3 is 22, and the
    DTC code steps from near g to near 0 at the fourth reference edge;
 7. the deck: pdcp, lpf, vco, outbuf, div2 and mmd as analog/pll.sp has them, with a 0 V probe
    between the pump's output and the filter and ring node; its operating point with vctrl
    forced to the lock voltage and the MMD cut out (its dynamic nodes have no DC solution);
 8. a 7 ns short run with the pump cut off at the probe, from that operating point with the
    MMD's nodes and one ring node (the kick) held at 0 V for the initial solution (.ic without
    uic: under uic the nodes that only device capacitance holds lose their value, and the jump
    reaches the ring's fixed header bias, which keeps it for 0.3 us). It gives the DTC's delay
    at its first edge (code 0, from the operating point) and its second (the code the
    accumulator set), the free-running frequency of the whole deck at the lock voltage, and an
    fb edge; if the frequency is off the channel by more than 0.02 %, the lock voltage is
    moved once by the error over Kvco and the operating point and the short run are made again
    (printed as such);
 9. the ten-cycle run from the short run's state of the oscillator side (ring, buffer,
    dividers, filter) on a time point 0.85-0.95 ns before an fb edge, after the MMD has sampled
    p for that period, and the operating point's reference path and pump; the reference placed
    so that ref_d leads fb by about 30 ps at every edge, its first edge (which meets the
    synchroniser's reset code 0) by the DTC's first-edge delay;
10. the figures:
       count_errors  fb periods (between fb's rising edges) whose count of ck's rising edges is
                     not 2 (P + c), c being the accumulator's carry for that period, read from
                     p after the fb edge that starts it; printed only if both ratios occurred
       sign_errors   cycles whose net pump charge (the integral of the probe's current from
                     the middle of one cycle to the next, centred on the cycle's ref_d and fb
                     edges) has the wrong sign for that cycle's phase error (fb - ref_d at
                     vdd/2: ref_d leading must discharge vctrl); cycles whose error is within
                     +-DEAD_PS are not judged, and their count is printed
       overlap_ps    longest time UP and DN are both above vdd/2 over the ten cycles
       power_mw      supply power over the ten cycles
Figures are printed as `name = number`; a simulation that fails makes the script exit non-zero,
and a figure that the run does not reach is not printed.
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
sys.path.insert(0, ROOT)
import phase  # noqa: E402
import rawfile  # noqa: E402
from blocks import (FREF, TREF, FRAC_BITS, env, ngspice, figures, Corner, ring_table, ring_deck,  # noqa: E402
                    dtc_lsb, choose_band, clamp_levels, gain_step, K_CAL, W_CAL, bias_point,
                    rtl_calibration)

P_INT = 11
FRAC = round(0.9968 * 2 ** FRAC_BITS)
N_CYCLES = 10            # reference cycles judged
C0_UPDATE = 3            # the accumulator's update with c = 0, counted from the first fb edge
E_START_PS = 30.0        # phase error at the start: ref_d leads fb by this much
DEAD_PS = 1.0            # cycles with |error| within this are not judged on their sign
F_CROSS = 3.85e6         # loop crossover for the pump code
F_TOL = 2e-4             # whole deck's free-running error that moves the lock voltage once
T_RST = 30e-12           # the accumulator's reset is released here
T_PRE = 7e-9             # length of the short run with the pump cut off
FB1_AT = 0.85e-9         # the first fb edge of the ten-cycle run comes at least this long after
FB1_MAX = 0.95e-9        # its start, at most this long: the MMD samples p ~2.1 ns after fb_a
T_MAX_STEP = 2e-12       # largest step: at 3 ps the ss deck stopped on "timestep too small" 32.25 ns in (the design notes, ten cycles)
EF_W = 12                # fractional bits of the accumulator's DTC error feedback


class BenchError(Exception):
    """A measurement that cannot be made from what the run left."""


# ---------------------------------------------------------------- the accumulator, in Python

def accum_sequence(r0, frac, g_fix, n, e0=0):
    """What rtl/accum.sv computes at its first n updates from reset values r0 and e0:
    a list of (c, r, dtc) after each update (its equations, 8.8 fixed-point g)."""
    out = []
    r, e = r0, e0
    one = 1 << FRAC_BITS
    for _ in range(n):
        s = r + frac
        c = s >> FRAC_BITS
        r = s & (one - 1)
        x = (g_fix * (one - r)) >> (8 + FRAC_BITS - EF_W)
        y = x + e
        code = min(y >> EF_W, 255)
        e = y & ((1 << EF_W) - 1)
        out.append((c, r, code))
    return out


def preset_for_carry_change(frac, update):
    """r at reset such that updates 1 ... update-1 carry and update `update` does not: r falls
    by 2^20 - frac at each carrying update; the middle of the allowed interval."""
    step = (1 << FRAC_BITS) - frac
    return (update - 1) * step + step // 2


# ---------------------------------------------------------------- block runs of this bench

def spice_number(text):
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?", text.strip().lower())
    if not m:
        raise BenchError(f"not a SPICE number: {text!r}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15, None: 1.0}[m.group(2)]
    return float(m.group(1)) * scale


def filter_values(c):
    """Rz, C1, C2 at the corner: analog/lpf.sp's defaults times res_scale and cap_scale."""
    text = open(os.path.join(ROOT, "analog", "lpf.sp")).read()
    m = re.search(r"(?mi)^\.subckt\s+lpf\s+(.*)$", text)
    if not m:
        raise BenchError("analog/lpf.sp has no .subckt lpf line")
    params = dict(re.findall(r"(\w+)\s*=\s*(\S+)", m.group(1)))
    for k in ("rz", "c1", "c2"):
        if k not in params:
            raise BenchError(f"analog/lpf.sp gives no default for {k}")
    rs = float(env("SIGNOFF_RES_SCALE"))
    cs = float(env("SIGNOFF_CAP_SCALE"))
    return (spice_number(params["rz"]) * rs, spice_number(params["c1"]) * cs,
            spice_number(params["c2"]) * cs)


def ring_at(c, band, volts, name):
    """The ring's frequency in one band at each control voltage, loaded as in the loop (÷2,
    output buffer into 20 fF, wire loads on ck and ck2), over 30 periods after 10, each run
    from the operating point (the header bias must start settled)."""
    lines = []
    for j, v in enumerate(volts):
        lines += [f"alter vc dc = {v:.6f}",
                  "tran 1p 6n 0 2p",
                  f"meas tran ta when v(ck)={c.vdd / 2} rise=10",
                  f"meas tran tb when v(ck)={c.vdd / 2} rise=40",
                  "let fr = 30/(tb-ta)",
                  f'echo "f_{j} = $&fr"',
                  "destroy all"]
    body = ring_deck(lines, band_v=[c.vdd * (band >> i & 1) for i in range(4)], wires=True)
    f = c.run(name, body, 900)
    out = []
    for j, v in enumerate(volts):
        k = f"f_{j}"
        if k not in f or not f[k] > 0:
            sys.exit(f"cycles: the ring run gave no frequency in band {band} at {v:.3f} V")
        out.append(f[k])
    return np.array(out)


def lock_voltage(c, band, f_target, vbs):
    """vctrl where the band's f equals the channel, and Kvco = -df/dv there: a parabola
    through three points 80 mV apart, then a chord over +-10 mV about its root."""
    lo, hi = 0.2, c.vdd - 0.2
    v3 = np.array([vbs - 0.08, vbs, vbs + 0.08])
    f3 = ring_at(c, band, v3, "ring_coarse")
    a, b, cc = np.polyfit(v3, f3 - f_target, 2)
    roots = [r.real for r in np.roots([a, b, cc]) if abs(r.imag) < 1e-12 and lo - 0.1 <= r.real <= hi + 0.1]
    if not roots:
        sys.exit(f"cycles: band {band} does not reach {f_target / 1e9:.4f} GHz near vbs "
                 f"(f = {', '.join(f'{x / 1e9:.4f}' for x in f3)} GHz at {v3} V)")
    v_est = min(roots, key=lambda r: abs(r - vbs))
    v2 = np.array([v_est - 0.01, v_est + 0.01])
    f2 = ring_at(c, band, v2, "ring_fine")
    kvco = -(f2[1] - f2[0]) / (v2[1] - v2[0])
    if not kvco > 0:
        sys.exit(f"cycles: band {band} shows no gain at {v_est:.3f} V (f = {f2} Hz)")
    v_lock = v2[0] + (f2[0] - f_target) / kvco
    if not lo <= v_lock <= hi:
        sys.exit(f"cycles: the lock voltage {v_lock:.4f} V lies outside the control window "
                 f"{lo:.2f} ... {hi:.2f} V")
    return v_lock, kvco, (v3, f3, v2, f2)


def pump_code(kvco, iu, rz, c1, c2, n_total, f_cross=F_CROSS):
    """icp for |loop gain| = 1 at f_cross: Icp |Z| Kvco / (N w) = 1, Z = (Rz + 1/sC1) || 1/sC2."""
    w = 2 * math.pi * f_cross
    s = 1j * w
    z1 = rz + 1 / (s * c1)
    z = z1 / (1 + s * c2 * z1)
    icp_a = n_total * w / (abs(z) * kvco)
    return min(255, max(1, round(icp_a / iu))), icp_a, abs(z)


def build_cosim(c, g_fix, r_rst):
    d = os.path.join(c.dir, "cosim")
    os.makedirs(d, exist_ok=True)
    cmd = ["make", "-s", "-f", os.path.join(ROOT, "mk", "cosim.mk"), f"COSIM_DIR={d}",
           f"P={P_INT}", f"FRAC={FRAC}", f"G={g_fix}", f"R_RST={r_rst}", "E_RST=0"]
    r = subprocess.run(cmd, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if r.returncode != 0:
        sys.exit("cycles: building the accumulator model failed:\n" + r.stdout[-3000:])
    so = os.path.join(d, "accum.so")
    if not os.path.isfile(so):
        sys.exit(f"cycles: the accumulator build left no {so}")
    return so


# ---------------------------------------------------------------- the whole deck

def top_body(op=False, cut_pump=False):
    """analog/pll.sp's instances at the top level, with the probe between the pump's output
    (pdcp's vctrl port, here vcp) and the filter and ring node vctrl. op: the MMD cut out
    (fb held low). cut_pump: the probe replaced by 1 Tohm (the pump cannot move vctrl)."""
    text = open(os.path.join(ROOT, "analog", "pll.sp")).read()
    m = re.search(r"(?ims)^\.subckt\s+pll\b.*?\n(?!\+)(.*?)^\.ends", text)
    if not m:
        raise BenchError("analog/pll.sp has no .subckt pll ... .ends")
    body = re.sub(r"\n\+", " ", m.group(1))
    lines = [l for l in body.splitlines() if l.strip() and not l.lstrip().startswith("*")]
    out, n_pdcp, n_mmd = [], 0, 0
    for l in lines:
        l = re.sub(r"\bvss\b", "0", l)
        if re.match(r"(?i)xpdcp\s", l):
            toks = l.split()
            if toks.count("vctrl") != 1:
                raise BenchError("analog/pll.sp's Xpdcp line does not name vctrl once")
            l = " ".join("vcp" if t == "vctrl" else t for t in toks)
            n_pdcp += 1
        if re.match(r"(?i)xmmd\s", l):
            n_mmd += 1
            if op:
                l = "Rmmd_cut fb 0 1k"
        out.append(l)
    if n_pdcp != 1 or n_mmd != 1:
        raise BenchError(f"analog/pll.sp has {n_pdcp} Xpdcp and {n_mmd} Xmmd lines (one each expected)")
    out.append("Rprobe_cut vcp vctrl 1e12" if cut_pump else "Vprobe vcp vctrl 0")
    return "\n".join(out)


def link(c, cosim):
    """benches/accum_link.sp with its fields filled in, and its reset source replaced by one
    that starts high, falls at 5 ps and rises again at T_RST: the accumulator's reset is
    asynchronous on rst_n's falling edge, and a reset held low from the start gives no edge,
    so the registers would keep the simulator's initial zeros and not the preset."""
    text = open(os.path.join(ROOT, "benches", "accum_link.sp")).read()
    rst = (f"Vrstn rstn 0 pwl(0 {c.vdd} 5p {c.vdd} 15p 0 {T_RST:.4e} 0 "
           f"{T_RST + 20e-12:.4e} {c.vdd})")
    text, n = re.subn(r"(?m)^Vrstn\s.*$", rst, text)
    if n != 1:
        raise BenchError("benches/accum_link.sp has no single Vrstn line to replace")
    return text.replace("@COSIM@", cosim).replace("@VDD@", f"{c.vdd}")


def ref_source(c, rises):
    """ref as a PWL of 20 ps edges, one pulse (half a reference period high) per rising
    crossing time in rises (crossings at vdd/2); low before the first."""
    pts = [(0.0, 0.0)]
    for r in rises:
        pts += [(r - 10e-12, 0.0), (r + 10e-12, c.vdd),
                (r + TREF / 2 - 10e-12, c.vdd), (r + TREF / 2 + 10e-12, 0.0)]
    return "Vref ref 0 pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in pts) + ")"


def deck_body(c, band, icp, cosim, ref_line, op=False, cut_pump=False, v_force=None):
    bands = "\n".join(f"Vband{i} band{i} 0 {c.vdd * (band >> i & 1)}" for i in range(4))
    icps = "\n".join(f"Vicp{i} icp{i} 0 {c.vdd * (icp >> i & 1)}" for i in range(8))
    force = f"Vforce vctrl 0 {v_force:.6f}" if v_force is not None else ""
    return f"""
.include {ROOT}/analog/mmd.sp
.include {ROOT}/analog/pdcp.sp
Vdd vdd 0 {{vdd}}
{ref_line}
Cload clkout 0 20f
{bands}
{icps}
* released loop: the clamp and the gain step off
Vhold hold 0 0
Vkmid kmid 0 0
Vkstep kstep 0 0
{top_body(op=op, cut_pump=cut_pump)}
{force}
{link(c, cosim)}
* abstol 100 pA: the sources that drive only gates carry pA of gate leakage (the loop bench)
.options method=trap abstol=1e-10
"""


def operating_point(c, band, icp, cosim, v_lock):
    """Node voltages at the operating point with vctrl forced to the lock voltage and the MMD
    cut out (fb held low): a dict node -> volts, device-internal nodes left out."""
    op_raw = os.path.join(c.dir, "cycles_op.raw")
    body = deck_body(c, band, icp, cosim, "Vref ref 0 0", op=True, v_force=v_lock) + f"""
.control
set filetype=binary
op
write {op_raw} all
.endc
"""
    path = c.deck("cycles_op", body)
    ngspice(path, os.path.join(c.dir, "cycles_op.log"), 900)
    op = node_values(rawfile.read(op_raw), 0)
    if "vctrl" not in op:
        sys.exit("cycles: the operating point has no vctrl")
    return op


def node_values(data, i):
    """Node voltages at point i of a run."""
    out = {}
    for name, val in data.items():
        if not name.startswith("v(") or "#" in name:
            continue
        node = name[2:-1]
        if node == "0":
            continue
        out[node] = float(val[i])
    return out


# nodes of the oscillator side (ring, buffer, dividers, filter), which the ten-cycle run takes
# from the short run's state; the reference path, PFD and pump keep the operating point's
RING_SIDE = ("xvco.", "xbuf.", "xdiv2.", "xmmd.", "xlpf.")
RING_TOP = ("ck", "ck2", "clkout", "fb", "vctrl")


def is_ring_side(node):
    return node in RING_TOP or node.startswith(RING_SIDE)


def mmd_nodes(c):
    """The MMD's node names as ngspice names them in the deck (xmmd.*), from a 2 ps run of the
    MMD alone."""
    raw = os.path.join(c.dir, "mmd_nodes.raw")
    body = f"""
.include {ROOT}/analog/mmd.sp
Vdd vdd 0 {{vdd}}
Vck ck2 0 0
Vp0 p0 0 0
Vp1 p1 0 0
Vp2 p2 0 0
Xmmd ck2 fb p0 p1 p2 vdd 0 mmd
.control
set filetype=binary
tran 1p 2p 0 1p uic
write {raw} all
.endc
"""
    path = c.deck("mmd_nodes", body)
    ngspice(path, os.path.join(c.dir, "mmd_nodes.log"), 300)
    names = [n for n in node_values(rawfile.read(raw), 0) if n.startswith("xmmd.")]
    if not names:
        sys.exit("cycles: the MMD run named no xmmd nodes")
    return names


# nodes that a source, a bridge or the probe sets: an initial condition there would only fight
# it in the initial solution (on vcp, through the probe, that is a current spike at t = 0)
DRIVEN = ({"vdd", "ref", "rstn", "hold", "kmid", "kstep", "vcp"} | {f"p{i}" for i in range(3)}
          | {f"dtc{i}" for i in range(8)} | {f"band{i}" for i in range(4)} | {f"icp{i}" for i in range(8)})


def ic_lines(values):
    """.ic lines (held during the initial solution, which then solves every other node)."""
    items = [f"v({n})={v:.6g}" for n, v in sorted(values.items()) if n not in DRIVEN]
    return [".ic " + " ".join(items[i:i + 6]) for i in range(0, len(items), 6)]


def snapshot_state(op, pre, t_s):
    """The start of the ten-cycle run: the oscillator side as the short run left it at t_s
    (running, the MMD in a valid state), the rest at the operating point."""
    t = pre["time"]
    i = int(np.searchsorted(t, t_s))
    if abs(t[i] - t_s) > 1e-15:
        raise BenchError(f"the snapshot time {t_s} is not a time point of the short run")
    snap = node_values(pre, i)
    state = {n: v for n, v in op.items() if not is_ring_side(n)}
    state.update({n: v for n, v in snap.items() if is_ring_side(n)})
    missing = [n for n in RING_TOP if n not in state]
    if missing:
        raise BenchError(f"the short run left no {missing}")
    return state


SAVED = ["v(ref)", "v(ref_d)", "v(fb)", "v(ck)", "v(up)", "v(dn)", "v(vctrl)", "v(vcp)",
         "v(xvco.vbf)", "v(xlpf.nz)",
         "v(p0)", "v(p1)", "v(p2)"] + [f"v(dtc{i})" for i in range(8)]


def transient(c, name, band, icp, cosim, ics, ref_line, t_end, cut_pump, save_all=False):
    raw = os.path.join(c.dir, name + ".raw")
    probe = [] if cut_pump else ["i(vprobe)"]
    vecs = " ".join(SAVED + ["i(vdd)"] + probe)
    save = "" if save_all else f".save {vecs}"
    body = deck_body(c, band, icp, cosim, ref_line, cut_pump=cut_pump) + "\n".join(ics) + f"""
{save}
.control
set filetype=binary
tran 1p {t_end:.4e} 0 {T_MAX_STEP:.1e}
write {raw} {'all' if save_all else vecs}
rusage time totiter traniter tranpoints trancuts
.endc
"""
    path = c.deck(name, body)
    log = ngspice(path, os.path.join(c.dir, name + ".log"), 3600)
    m = re.search(r"(?m)^\s*Total analysis time \(seconds\) = ([0-9.]+)", log)
    return raw, (float(m.group(1)) if m else float("nan"))


def need(data, names):
    for n in names:
        if n not in data:
            raise BenchError(f"the run saved no {n}")
        if not np.all(np.isfinite(data[n])):
            raise BenchError(f"{n} holds non-finite values")


def short_run_figures(data, vdd, fb1_at=None):
    """From the short run (pump cut off): the DTC's delay at its first edge (code 0, from the
    operating point, where the bottom plates of the open bits sit at 0 V: the first edge comes
    up to ~230 ps late) and at its second (the code the accumulator set, from a steady ramp),
    the free-running oscillator frequency from 2 ns to the end, and the snapshot time t_s: fb1_at
    before an fb rising edge fb_b whose period began at an fb edge fb_a at least 0.3 ns into
    the run (the start's glitches before it), t_s at least 1.5 ns into the run (the ring
    settled) and fb_b at least 0.2 ns before the end. fb1_at is 0.85 ns, or more where the
    DTC's first-edge delay needs it, up to 0.95 ns: then t_s still lies after the MMD has
    sampled p for the period that ends at fb_b (8 ck2 periods after fb_a's launching edge,
    about 2.1 ns after fb_a at 7.5 GHz)."""
    need(data, ["time", "v(ref)", "v(ref_d)", "v(fb)", "v(ck)"] + [f"v(dtc{i})" for i in range(8)])
    t = data["time"]
    half = vdd / 2
    fb = phase.crossings(t, data["v(fb)"], half)
    rd = phase.crossings(t, data["v(ref_d)"], half)
    rf = phase.crossings(t, data["v(ref)"], half)
    ck = phase.crossings(t, data["v(ck)"], half)
    if len(rf) != 2 or len(rd) != 2:
        raise BenchError(f"the short run has {len(rf)} ref and {len(rd)} ref_d edges, not 2 each")
    # the first fb edge of the ten-cycle run: late enough that ref's first edge (through the
    # DTC's first-edge delay) comes after the start, early enough for the MMD's sampling of p
    if fb1_at is None:
        fb1_at = min(FB1_MAX, max(FB1_AT, rd[0] - rf[0] + E_START_PS * 1e-12 + 0.12e-9))
    code2 = sum((1 << i) for i in range(8) if np.interp(rd[1] - 10e-12, t, data[f"v(dtc{i})"]) > half)
    ckw = ck[ck >= 2e-9]
    if len(ckw) < 10:
        raise BenchError("fewer than 10 ck periods after 2 ns in the short run")
    f_free = (len(ckw) - 1) / (ckw[-1] - ckw[0])
    pair = None
    for a, b in zip(fb[:-1], fb[1:]):
        if a >= 0.3e-9 and b - fb1_at >= 1.5e-9 and b <= t[-1] - 0.2e-9:
            pair = (a, b)
            break
    if pair is None:
        raise BenchError(f"no fb period in the short run fits the start (fb edges at "
                         f"{np.round(fb * 1e9, 3).tolist()} ns)")
    a, b = pair
    n_ab = int(np.count_nonzero((ck > a) & (ck <= b)))
    # the snapshot on a time point of the run (no interpolation across a fast edge)
    i_s = int(np.searchsorted(t, b - fb1_at))
    return dict(t_fb=fb, d0=rd[0] - rf[0], d2=rd[1] - rf[1], code2=code2, f_free=f_free,
                fb_a=a, fb_b=b, n_ab=n_ab, i_s=i_s, t_s=float(t[i_s]), fb1=float(b - t[i_s]))


def measure(data, vdd, p_int, n_cycles=N_CYCLES, dead_ps=DEAD_PS):
    """The ten cycles' figures from the main run's waveforms; a dict of what was measured,
    with the per-cycle table and the reasons for what was not."""
    need(data, ["time", "v(ref_d)", "v(fb)", "v(ck)", "v(up)", "v(dn)", "i(vprobe)", "i(vdd)",
                "v(p0)", "v(p1)", "v(p2)"])
    t = data["time"]
    if len(t) < 100 or np.any(np.diff(t) < 0):
        raise BenchError("the run's time axis is short or not increasing")
    half = vdd / 2
    fb = phase.crossings(t, data["v(fb)"], half)
    rd = phase.crossings(t, data["v(ref_d)"], half)
    ck = phase.crossings(t, data["v(ck)"], half)
    out = {"not_measured": [], "cycles": []}
    if len(rd) < n_cycles:
        raise BenchError(f"only {len(rd)} ref_d edges in the run, {n_cycles} needed")
    # cycle k pairs ref_d's k-th rising edge with fb's nearest rising edge
    _, err = phase.errors(rd[:n_cycles], fb)
    j = np.clip(np.searchsorted(fb, rd[:n_cycles]), 1, max(1, len(fb) - 1))
    fbk = np.where(np.abs(fb[j - 1] - rd[:n_cycles]) <= np.abs(fb[j] - rd[:n_cycles]), fb[j - 1], fb[j])
    if len(np.unique(fbk)) != n_cycles:
        raise BenchError("two ref_d edges pair with one fb edge: the run is not near lock")
    centre = (rd[:n_cycles] + fbk) / 2
    # the first cycle's span may begin at the run's start (nothing moves before ref_d's edge)
    bounds = np.concatenate([[max(centre[0] - TREF / 2, t[0])], (centre[1:] + centre[:-1]) / 2,
                             [centre[-1] + TREF / 2]])
    if bounds[0] < t[0] or bounds[-1] > t[-1]:
        raise BenchError(f"the cycles' span {bounds[0] * 1e9:.3f} ... {bounds[-1] * 1e9:.3f} ns "
                         f"is not inside the run ({t[0] * 1e9:.3f} ... {t[-1] * 1e9:.3f} ns)")
    # cumulative integrals for the charge per cycle and the energy
    ip = data["i(vprobe)"]
    q_cum = np.concatenate([[0.0], np.cumsum((ip[1:] + ip[:-1]) / 2 * np.diff(t))])
    iv = data["i(vdd)"]
    e_cum = np.concatenate([[0.0], np.cumsum((iv[1:] + iv[:-1]) / 2 * np.diff(t))])
    q = np.diff(np.interp(bounds, t, q_cum))
    # sign: ref_d leading (err > 0) must discharge vctrl (charge out of the filter: q < 0)
    judged = np.abs(err) > dead_ps
    wrong = judged & (np.sign(q) != -np.sign(err))
    out["sign_errors"] = int(wrong.sum())
    out["sign_excluded"] = int((~judged).sum())
    # count: ck's rising edges in each fb period that starts at a cycle's fb edge
    pbits = [data[f"v(p{i})"] for i in range(3)]
    counts, expect, carries = [], [], []
    for k in range(n_cycles):
        i0 = int(np.searchsorted(fb, fbk[k]))
        if i0 + 1 >= len(fb):
            out["not_measured"].append(f"count: no fb edge after cycle {k + 1}'s")
            counts.append(None)
            expect.append(None)
            carries.append(None)
            continue
        a, b = fb[i0], fb[i0 + 1]
        n = int(np.count_nonzero((ck > a) & (ck <= b)))
        # p after the fb edge that starts the period (the accumulator's update at that edge)
        tp = min(a + 0.6e-9, (a + b) / 2)
        p = sum((1 << i) for i in range(3) if np.interp(tp, t, pbits[i]) > half)
        cbit = p + 8 - p_int
        counts.append(n)
        expect.append(2 * (p + 8))
        carries.append(cbit)
    done = [k for k in range(n_cycles) if counts[k] is not None]
    out["count_errors_all"] = sum(1 for k in done if counts[k] != expect[k])
    ratios = {expect[k] for k in done}
    if any(carries[k] not in (0, 1) for k in done):
        out["not_measured"].append("count: p is outside P + {0, 1} - 8 in some cycle")
    elif len(done) < n_cycles:
        pass  # the missing periods are named above
    elif len(ratios) < 2:
        out["not_measured"].append(f"count: only the ratio {sorted(ratios)} occurred, not both")
    else:
        out["count_errors"] = out["count_errors_all"]
    sel = (t >= bounds[0]) & (t <= bounds[-1])
    out["overlap_ps"] = phase.both_high(t[sel], data["v(up)"][sel], data["v(dn)"][sel], half) * 1e12
    e = np.diff(np.interp([bounds[0], bounds[-1]], t, e_cum))[0]
    out["power_mw"] = -e * vdd / (bounds[-1] - bounds[0]) * 1e3
    # the DTC's code at each ref_d edge (it changes only on ref's falling edges)
    codes = []
    if all(f"v(dtc{i})" in data for i in range(8)):
        for k in range(n_cycles):
            tk = rd[k] - 10e-12
            codes.append(sum((1 << i) for i in range(8) if np.interp(tk, t, data[f"v(dtc{i})"]) > half))
    else:
        codes = [None] * n_cycles
    for k in range(n_cycles):
        out["cycles"].append(dict(k=k + 1, t_ns=float(rd[k] * 1e9), err_ps=float(err[k]), dtc=codes[k],
                                  q_fc=float(q[k] * 1e15), judged=bool(judged[k]),
                                  wrong=bool(wrong[k]), n=counts[k], n_expect=expect[k],
                                  c=carries[k]))
    return out


def judge_file(path, vdd, p_int=P_INT):
    """measure() on a raw file; a missing or unreadable file raises BenchError."""
    try:
        data = rawfile.read(path)
    except (ValueError, OSError) as e:
        raise BenchError(f"cannot read {path}: {e}")
    return measure(data, vdd, p_int)


def main():
    c = Corner()
    os.makedirs(c.dir, exist_ok=True)
    n_total = 2 * (P_INT + FRAC / 2 ** FRAC_BITS)
    f_target = n_total * FREF
    print(f"cycles: corner {c.name}, channel N = {n_total:.6f}, target {f_target / 1e9:.4f} GHz")

    vbs, iu = bias_point(c)
    print(f"cycles: vbs = {vbs:.4f} V, iu = {iu * 1e6:.4f} uA")
    table = ring_table(c, [vbs])
    band, nb, kept = choose_band(table[:, 0], n_total)
    print(f"cycles: band search at vbs kept band {band}, neighbour {nb}; band {kept} chosen, "
          f"f(vbs) = {table[kept, 0] / 1e9:.4f} GHz ({(table[kept, 0] / f_target - 1) * 100:+.2f} %)")
    v_ring, kvco, (v3, f3, v2, f2) = lock_voltage(c, kept, f_target, vbs)
    print("cycles: ring runs in band %d: " % kept
          + ", ".join(f"{f / 1e9:.4f} GHz at {v:.4f} V" for v, f in zip(list(v3) + list(v2), list(f3) + list(f2))))
    print(f"cycles: lock voltage from the ring runs {v_ring:.4f} V, Kvco there {kvco / 1e9:.3f} GHz/V")
    rz, c1, c2 = filter_values(c)
    icp_x, icp_a, zmag = pump_code(kvco, iu, rz, c1, c2, n_total)
    # band search step 3, the gain step: the clamp's levels as the pump makes them (its own core
    # current at each code through Rcal), counted on the band's parabola through the ring runs
    _, v_ref, levels = clamp_levels(c, range(1, 256))
    f_par = np.poly1d(np.polyfit(v3, f3, 2))
    icp_e, dcount, _ = gain_step(f_par, v_ref, levels, n_total)
    print(f"cycles: gain step (Python emulation): icp = {icp_e}, dcount = {dcount} over {W_CAL} cycles "
          f"against K = {K_CAL} (vctrl {v_ref:.4f} -> {levels[max(icp_e, 1)]:.4f} V); the "
          f"{F_CROSS / 1e6:.2f} MHz crossover formula gives {icp_x} (Rz = {rz / 1e3:.2f} kohm, "
          f"C1 = {c1 * 1e12:.1f} pF, C2 = {c2 * 1e12:.2f} pF, |Z| = {zmag / 1e3:.3f} kohm, "
          f"Icp = {icp_a * 1e6:.2f} uA)")
    # the band and code the deck runs with: the logic's RTL (band search and the gain step) in
    # the model's loop, on these ring runs and the clamp's measured levels
    curves = {kept: (list(v3) + list(v2), list(f3) + list(f2))}
    locks = {kept: (v_ring, kvco)}

    def measure(b):
        v_b, k_b, (v3b, f3b, v2b, f2b) = lock_voltage(c, b, f_target, vbs)
        locks[b] = (v_b, k_b)
        return list(v3b) + list(v2b), list(f3b) + list(f2b)

    band_e = kept
    kept, icp, info, step = rtl_calibration(c, vbs, table[:, 0], curves, v_ref, levels, rz, c1, c2,
                                            P_INT, FRAC, measure)
    if kept != band_e:
        v_ring, kvco = locks[kept]
        print(f"cycles: lock voltage in band {kept} {v_ring:.4f} V, Kvco there {kvco / 1e9:.3f} GHz/V")
    print(f"cycles: the logic's RTL at release: {info} (clamp step {step * 1e3:.3f} mV a code); "
          f"the deck runs band {kept} at icp = {icp}")

    lsb, dly = dtc_lsb(c)
    s_step = 2.0 / f_target
    g = s_step / lsb
    g_fix = round(g * 256)
    if g >= 255:
        sys.exit(f"cycles: g = {g:.1f} codes exceeds the DTC's range at {c.name}")
    r_rst = preset_for_carry_change(FRAC, C0_UPDATE)
    seq = accum_sequence(r_rst, FRAC, g_fix, N_CYCLES + 1)
    code0 = accum_sequence((r_rst - FRAC) % (1 << FRAC_BITS), FRAC, g_fix, 1)[0][2]
    print(f"cycles: DTC LSB = {lsb * 1e12:.3f} ps, S = {s_step * 1e12:.1f} ps, g = {g:.3f} codes; "
          f"accumulator preset r = {r_rst}: c = {[s[0] for s in seq]}, "
          f"dtc = {[s[2] for s in seq]} after updates 1 ... {N_CYCLES + 1}")
    cosim = build_cosim(c, g_fix, r_rst)

    # operating point and the short run; the lock voltage moved once if the deck runs off
    v_lock = v_ring
    mmd = mmd_nodes(c)
    t_ref_pre = [0.3e-9, 3.5e-9]
    for attempt in (1, 2):
        op = operating_point(c, kept, icp, cosim, v_lock)
        start = dict(op)
        start.update({n: 0.0 for n in mmd})
        start.update({"xvco.a": 0.0, "fb": 0.0})
        ics = ic_lines(start)
        raw_pre, secs = transient(c, f"cycles_pre{attempt}", kept, icp, cosim, ics,
                                  ref_source(c, t_ref_pre), T_PRE, cut_pump=True, save_all=True)
        try:
            pre_data = rawfile.read(raw_pre)
            pre = short_run_figures(pre_data, c.vdd)
        except (BenchError, ValueError, OSError) as e:
            sys.exit(f"cycles: short run: {e}")
        err_f = pre["f_free"] / f_target - 1
        print(f"cycles: short run {attempt} (pump cut off, {secs:.1f} s of analysis): vctrl = {v_lock:.4f} V, "
              f"free-running {pre['f_free'] / 1e9:.4f} GHz ({err_f * 100:+.3f} %), fb edges at "
              f"{np.round(pre['t_fb'] * 1e9, 4).tolist()} ns, DTC delay {pre['d0'] * 1e12:.2f} ps at its first "
              f"edge (code 0) and {pre['d2'] * 1e12:.2f} ps at its second (code {pre['code2']})")
        if abs(err_f) <= F_TOL or attempt == 2:
            break
        v_lock += (pre["f_free"] - f_target) / kvco
        print(f"cycles: the whole deck runs off the channel; lock voltage moved to {v_lock:.4f} V "
              f"(the error over the ring runs' Kvco)")
    try:
        state = snapshot_state(op, pre_data, pre["t_s"])
    except BenchError as e:
        sys.exit(f"cycles: {e}")
    del pre_data
    print(f"cycles: the ten-cycle run starts from the short run's oscillator side at "
          f"{pre['t_s'] * 1e9:.4f} ns (its fb period {pre['fb_a'] * 1e9:.4f} ... {pre['fb_b'] * 1e9:.4f} ns, "
          f"{pre['n_ab']} ck periods) and the operating point's reference path and pump")

    fb1 = pre["fb1"]
    d0 = pre["d0"]
    r1 = fb1 - E_START_PS * 1e-12 - d0
    if r1 < 0.05e-9:
        sys.exit(f"cycles: the DTC's delay {d0 * 1e12:.1f} ps leaves no room for ref before the first fb edge")
    # edges 2 ...: in the phase that the steady code of update 0 (code0) would give edge 1,
    # its delay from the short run's second edge and the LSB
    d_code0 = pre["d2"] + (code0 - pre["code2"]) * lsb
    r_nom = fb1 - E_START_PS * 1e-12 - d_code0
    rises = [r1] + [r_nom + k * TREF for k in range(1, N_CYCLES + 1)]
    t_end = fb1 + N_CYCLES * TREF + 0.4e-9
    print(f"cycles: ref's first edge at {r1 * 1e9:.4f} ns (code 0), then every {TREF * 1e9:.1f} ns "
          f"from {rises[1] * 1e9:.4f} ns (code {code0}, {d_code0 * 1e12:.1f} ps, at edge 1 in steady state); "
          f"first fb edge expected at {fb1 * 1e9:.4f} ns; run to {t_end * 1e9:.2f} ns")
    raw, secs = transient(c, "cycles_tran", kept, icp, cosim, ic_lines(state), ref_source(c, rises),
                          t_end, cut_pump=False)
    print(f"cycles: ten-cycle run: {secs:.1f} s of analysis")
    try:
        out = judge_file(raw, c.vdd)
    except BenchError as e:
        sys.exit(f"cycles: {e}")
    c1 = out["cycles"][0]
    fb_first = c1["t_ns"] * 1e-9 + c1["err_ps"] * 1e-12
    print(f"cycles: first fb edge at {fb_first * 1e9:.4f} ns ({(fb_first - fb1) * 1e12:+.2f} ps from the "
          f"short run's)")
    for cy in out["cycles"]:
        print(f"cycles: cycle {cy['k']:2d} at {cy['t_ns']:8.4f} ns: error {cy['err_ps']:+8.2f} ps, "
              f"pump charge {cy['q_fc']:+8.3f} fC{'' if cy['judged'] else ' (within the dead band)'}"
              f"{' WRONG SIGN' if cy['wrong'] else ''}; DTC code {cy['dtc']}; fb period {cy['n']} "
              f"ck periods (c = {cy['c']}, expected {cy['n_expect']})")
    c_deck = [cy["c"] for cy in out["cycles"]]
    c_rtl = [x[0] for x in seq[:N_CYCLES]]
    if c_deck != c_rtl:
        print(f"cycles: the deck's carries {c_deck} differ from the accumulator's equations {c_rtl}")
    print(f"cycles: {out['sign_excluded']} of {N_CYCLES} cycles within +-{DEAD_PS:g} ps of zero "
          f"error, not judged on their sign")
    for why in out["not_measured"]:
        print(f"cycles: not measured: {why}")
    if "count_errors" in out:
        print(f"count_errors = {out['count_errors']}")
    else:
        print(f"cycles: no count_errors ({out['count_errors_all']} periods off over those counted)")
    print(f"sign_errors = {out['sign_errors']}")
    print(f"overlap_ps = {out['overlap_ps']:.3f}")
    print(f"power_mw = {out['power_mw']:.3f}")
    summary = dict(corner=c.name, band=kept, icp=icp, kvco=kvco, iu=iu, vbs=vbs, v_ring=v_ring,
                   v_lock=v_lock, g=g, r_rst=r_rst, fb1=fb1, d0=d0, rises=rises, **{
                       k: v for k, v in out.items()})
    with open(os.path.join(c.dir, "cycles_summary.json"), "w") as f:
        json.dump(summary, f, indent=1)


if __name__ == "__main__":
    main()
