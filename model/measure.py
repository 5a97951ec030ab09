"""Block runs at one corner for the loop model: every parameter the model takes comes from here.

Each run goes through the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST (benches/blocks.py,
Corner), and each is short:

  bias_pump   DC: iu and vbs as the bias block makes them; the pump's UP and DN currents at
              the mid code over the control window (vctrl held by a source)
  ring        f(band, vctrl): 16 bands at the window's middle, then the bands that band search
              keeps for 5.0-7.5 GHz (for one channel: its band) at 5 control voltages across
              the window; a short transient from the operating point each, the ring loaded as
              in the loop
  dtc         one transient through the reference path at 9 codes: delay(code), LSB of the
              straight-line fit and INL; with the same deck, the fb driver's delay
  pfd         one transient of the PFD, sign flop, lock window and pump at the mid code, vctrl
              held at the window middle, ref_d from the DTC and fb from an inverter pair sized as
              the MMD's output: one reference cycle at each of 19 phase errors (dense within
              +-10 ps): charge(error), the lock window's flag, UP/DN overlap
  lpf         AC: Rz, C1, C2 of the filter from its admittance at 1 kHz and 100 GHz
  divider     div2 and the MMD at 7.5 GHz: delay from the ring's edge to fb, stage by stage

Figures that a run cannot give make the bench exit non-zero (a missing figure is never zero).
"""
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import phase  # noqa: E402
import rawfile  # noqa: E402
from blocks import FREF, TREF, BENCH, ngspice, choose_band, ring_deck  # noqa: E402

ICP_TABLE = 128            # pump code of the PFD and pump runs: the middle of the 8-bit code
DTC_CODES = (0, 32, 64, 96, 128, 160, 192, 224, 255)
DTC_MID = 128
# phase errors of the charge table (ps, ref_d leading positive): dense within +-10 ps
PFD_ERRORS_PS = (-50, -20, -10, -7, -5, -3, -2, -1, -0.5, 0, 0.5, 1, 2, 3, 5, 7, 10, 20, 50)
RING_POINTS = 5            # control voltages from 0.20 V to vdd - 0.20 V
# A ring transient stops RING_SPARE periods after its last measured edge would come, counted
# from RING_LEAD (the first edge comes within a period of the start), at the previous point's
# frequency over RING_SLOWER for each band or window step between them: neighbouring bands
# and points lie 5-12 % apart (tt), 1.35 leaves room for the corners' larger gains
RING_SPARE = 2
RING_LEAD = 0.2e-9
RING_SLOWER = 1.35
WINDOW_MARGIN = 0.20
T_EDGE = 20e-12            # reference source edges (the crystal buffer's)
T_MAX = 2e-12              # largest time step of the edge runs
FB_HIGH = 1.07e-9          # fb is high 4 ck2 periods at 7.5 GHz (the MMD)


def fail(msg):
    sys.exit(f"{BENCH}: {msg}")


def read_raw(path):
    """A run's waveforms; a missing or unreadable file fails the bench."""
    try:
        return rawfile.read(path)
    except (OSError, ValueError) as x:
        fail(f"cannot read {path}: {x}")


def window(vdd):
    return WINDOW_MARGIN, vdd - WINDOW_MARGIN


def code_bits(code):
    return [(code >> i) & 1 for i in range(8)]


def fb_driver():
    """fb through an inverter pair sized as the MMD's output buffer (analog/div23.sp)."""
    return """
Nfp1 fbq fbs vdd vdd pmos_lvt nfin=2 l=20n
Nfn1 fbq fbs 0 0 nmos_lvt nfin=2 l=20n
Nfp2 fb fbq vdd vdd pmos_lvt nfin=4 l=20n
Nfn2 fb fbq 0 0 nmos_lvt nfin=3 l=20n
Cw_fbq fbq 0 {wire_cap}
Cw_fb fb 0 {wire_cap_pfd}
"""


def pd_stage(c):
    """Bias, DTC, PFD, sign flop, lock window and pump as in the loop (analog/pdcp.sp), with
    vctrl held at the window middle and the pump at ICP_TABLE with its clamp open."""
    icp = "\n".join(f"Vicp{i} icp{i} 0 {c.vdd * b}" for i, b in enumerate(code_bits(ICP_TABLE)))
    return f"""
Vdd vdd 0 {{vdd}}
xb iu vbs vdd 0 bias
xdtc ref ref_d dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 vdd 0 dtc
xpfd ref_d fb up upb dn dnb vdd 0 pfd
xsf up dn fb early fired vdd 0 signflop
xlw up dn fb outwin vdd 0 lockwin
xcp up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 icp6 icp7 iu 0 0 0 vbs vctrl vdd 0 cp
{icp}
Vhold vctrl 0 {{vdd/2}}
Cw_upb upb 0 {{wire_cap}}
Cw_dnb dnb 0 {{wire_cap}}
Cw_iu iu 0 {{wire_cap}}
Cw_vbs vbs 0 {{wire_cap}}
{fb_driver()}
"""


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def edge_train(rises, high, vdd, tr=T_EDGE):
    pts = [(0.0, 0.0)]
    for t in rises:
        pts += [(t, 0.0), (t + tr, vdd), (t + tr + high, vdd), (t + 2 * tr + high, 0.0)]
    return pwl(pts)


def bias_pump(c):
    """iu, vbs and the pump's UP and DN current at ICP_TABLE over the window (DC)."""
    lo, hi = window(c.vdd)
    icp = "\n".join(f"Vicp{i} icp{i} 0 {c.vdd * b}" for i, b in enumerate(code_bits(ICP_TABLE)))
    raw_u = os.path.join(c.dir, "model_pump_up.raw")
    raw_d = os.path.join(c.dir, "model_pump_dn.raw")
    body = f"""
Vdd vdd 0 {{vdd}}
xb iub vbs vdd 0 bias
Viu iub iu 0
xcp up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 icp6 icp7 iu 0 0 0 vbs vctrl vdd 0 cp
{icp}
Vup up 0 {c.vdd}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {c.vdd}
Vhold vctrl 0 {{vdd/2}}
.options abstol=1e-13
.control
op
echo "iu = $&i(viu)"
echo "vbs = $&v(vbs)"
set filetype=binary
dc Vhold {lo - 0.005:.4f} {hi + 0.005:.4f} 0.005
write {raw_u} i(vhold)
alter Vup dc = 0
alter Vupb dc = {c.vdd}
alter Vdn dc = {c.vdd}
alter Vdnb dc = 0
dc Vhold {lo - 0.005:.4f} {hi + 0.005:.4f} 0.005
write {raw_d} i(vhold)
.endc
"""
    f = c.run("model_bias_pump", body, 600)
    for k in ("iu", "vbs"):
        if k not in f:
            fail(f"the bias and pump run printed no {k}")
    up, dn = read_raw(raw_u), read_raw(raw_d)
    v = up.get("v(v-sweep)")
    if v is None or "i(vhold)" not in up or "i(vhold)" not in dn or len(v) < 5:
        fail("the pump's DC sweeps wrote no current")
    i_up = np.abs(up["i(vhold)"])
    i_dn = np.abs(dn["i(vhold)"])
    return dict(iu=abs(f["iu"]), vbs=f["vbs"], v=v, i_up=i_up, i_dn=i_dn)


def ring(c, n_total=None):
    """f(band, vctrl) in Hz at RING_POINTS voltages over the window: every band at the window's
    middle (vbs, where band search counts), then the other points only in the bands that band
    search keeps for some target from 5.0 to 7.5 GHz (1 MHz apart), or, given n_total, only in
    the band it keeps for that one channel; the rest stay NaN."""
    lo, hi = window(c.vdd)
    volts = np.linspace(lo, hi, RING_POINTS)
    table = np.full((16, RING_POINTS), np.nan)
    mid = RING_POINTS // 2
    _ring_points(c, "model_ring", volts, [[(b, mid) for b in range(16)]], table, 3.0e-9, 2, 5)
    targets = np.arange(5.0e9, 7.5e9 + 0.5e6, 1e6) if n_total is None else [n_total * FREF]
    used = sorted({choose_band(table[:, mid], ft / FREF)[2] for ft in targets})
    # each band's first point (the window's bottom) is faster than its middle
    _ring_points(c, "model_ring_fine", volts,
                 [[(b, j) for j in range(RING_POINTS) if j != mid] for b in used], table, 2.6e-9, 3, 7,
                 f_first=[table[b, mid] for b in used])
    return volts, table


def _ring_points(c, name, volts, chains, table, t_run, r0, r1, f_first=None):
    """One ngspice run: a short transient from the operating point at each (band, point), the
    frequency from rising edge r0 to r1 of ck; the ring loaded as in the loop (div2, and the
    output buffer with 20 fF). Each chain of points (bands in order at one voltage, or one
    band up the window) runs in the order of falling frequency. A transient stops RING_SPARE
    periods after edge r1 would come (counted from RING_LEAD) at a frequency no higher than
    its own: the previous point's over RING_SLOWER for each band or voltage step between them;
    the chain's first point's f_first, or else it runs t_run, as every transient at most.
    Until it stops a shorter transient takes the same steps as the full one, so it gives the
    same frequency."""
    lines = []
    for n, chain in enumerate(chains):
        t_stop = t_run if f_first is None else min(t_run, RING_LEAD + (r1 + RING_SPARE) / f_first[n])
        lines.append(f"set t_stop = {t_stop:.4e}")
        for k, (band, j) in enumerate(chain):
            for i in range(4):
                lines.append(f"alter vb{i} dc = {c.vdd * (band >> i & 1)}")
            lines.append(f"alter vc dc = {volts[j]:.5f}")
            lines.append("tran 1p $t_stop 0.4n 2p")
            lines.append(f"meas tran ta when v(ck)={c.vdd / 2} rise={r0}")
            lines.append(f"meas tran tb when v(ck)={c.vdd / 2} rise={r1}")
            lines.append(f"let fr = {r1 - r0}/(tb-ta)")
            lines.append(f'echo "f_{band}_{j} = $&fr"')
            if k + 1 < len(chain):
                # the next point's stop, kept as a variable: the plot is destroyed
                steps = abs(chain[k + 1][0] - band) + abs(chain[k + 1][1] - j)
                lines.append(f"let ts = {RING_LEAD:.3e} + {(r1 + RING_SPARE) * RING_SLOWER ** steps:.4f}/fr")
                lines.append(f"if ts > {t_run:.4e}")
                lines.append(f"let ts = {t_run:.4e}")
                lines.append("end")
                lines.append("set t_stop = $&ts")
            lines.append("destroy all")
    body = ring_deck(lines, v0=c.vdd / 2, save="v(ck)")
    f = c.run(name, body, 1800)
    for chain in chains:
        for band, j in chain:
            k = f"f_{band}_{j}"
            if k not in f or not f[k] > 1e9:
                fail(f"the ring run gave no frequency for band {band} at {volts[j]:.3f} V")
            table[band, j] = f[k]


def _ref_rises(n, t0):
    return [t0 + k * TREF for k in range(n)]


def dtc(c):
    """delay(code) at DTC_CODES through the loop's reference path, the PFD as its load; the
    code changes 0.1 ns after ref falls, as the retimed code does. Also the fb driver's delay
    (source edge to fb at vdd/2), for placing fb in the PFD run: the same stage as that run's,
    since the fb net's load moves it by about 2 ps."""
    t0 = 0.5e-9
    n = len(DTC_CODES) + 1                     # the first cycle settles at the first code
    codes = [DTC_CODES[0]] + list(DTC_CODES)
    ref = edge_train(_ref_rises(n, t0), TREF / 2 - T_EDGE, c.vdd)
    srcs = []
    for i in range(8):
        pts = [(0.0, c.vdd * code_bits(codes[0])[i])]
        for k in range(1, n):
            tc = t0 + (k - 1) * TREF + TREF / 2 + 0.1e-9
            prev, new = code_bits(codes[k - 1])[i], code_bits(codes[k])[i]
            pts += [(tc, c.vdd * prev), (tc + T_EDGE, c.vdd * new)]
        srcs.append(f"Vd{i} dtc{i} 0 {pwl(pts)}")
    # fb 600 ps after ref, mid-scale of any corner's DTC: the PFD sees a fixed load
    fbs = edge_train([t + 0.6e-9 for t in _ref_rises(n, t0)], FB_HIGH, c.vdd)
    raw = os.path.join(c.dir, "model_dtc.raw")
    # the last cycle ends once its ref_d (at most TREF/2 after ref, else the run fails) and fb
    # have risen: a shorter run takes the same steps up to there
    t_end = t0 + (n - 1) * TREF + TREF / 2 + 0.1e-9
    body = pd_stage(c) + f"""
Vref ref 0 {ref}
{chr(10).join(srcs)}
Vfbs fbs 0 {fbs}
.options method=trap
.save v(ref) v(ref_d) v(fbs) v(fb)
.control
set filetype=binary
tran 1p {t_end:.4e} 0 {T_MAX:.1e}
write {raw} v(ref) v(ref_d) v(fbs) v(fb)
.endc
"""
    path = c.deck("model_dtc", body)
    ngspice(path, os.path.join(c.dir, "model_dtc.log"), 900)
    d = read_raw(raw)
    t = d["time"]
    half = c.vdd / 2
    tr = phase.crossings(t, d["v(ref)"], half)
    td = phase.crossings(t, d["v(ref_d)"], half)
    if len(tr) != n or len(td) != n:
        fail(f"the DTC run gave {len(tr)} reference and {len(td)} ref_d edges, not {n}")
    delay = (td - tr)[1:]
    if np.any(delay <= 0) or np.any(delay > TREF / 2):
        fail(f"the DTC run gave delays out of range: {delay * 1e12}")
    fs = phase.crossings(t, d["v(fbs)"], half)
    ff = phase.crossings(t, d["v(fb)"], half)
    if len(fs) != n or len(ff) != n:
        fail("the DTC run lost fb edges")
    fb_delay = float(np.mean((ff - fs)[1:]))
    codes = np.array(DTC_CODES, float)
    a, b = np.polyfit(codes, delay, 1)
    inl = delay - (a * codes + b)
    return dict(codes=codes, delay=delay, lsb=a, offset=b, inl=inl, fb_delay=fb_delay,
                span=delay[-1] - delay[0])


def pfd(c, dly):
    """charge(error) at ICP_TABLE, one reference cycle a point after one settling cycle at
    zero: the error is set by fb's source and measured at the PFD's inputs."""
    t0 = 0.5e-9
    errs = [0.0] + [e * 1e-12 for e in PFD_ERRORS_PS]
    n = len(errs)
    d_mid = float(np.interp(DTC_MID, dly["codes"], dly["delay"]))
    rises = _ref_rises(n, t0)
    # ref_d at t + d_mid; fb at vdd/2 at t + d_mid + err (fb later than ref_d: ref_d leads)
    fbs = edge_train([t + d_mid + e - dly["fb_delay"] for t, e in zip(rises, errs)], FB_HIGH, c.vdd)
    ref = edge_train(rises, TREF / 2 - T_EDGE, c.vdd)
    codes = "\n".join(f"Vd{i} dtc{i} 0 {c.vdd * b}" for i, b in enumerate(code_bits(DTC_MID)))
    raw = os.path.join(c.dir, "model_pfd.raw")
    t_end = t0 + n * TREF
    body = pd_stage(c) + f"""
Vref ref 0 {ref}
{codes}
Vfbs fbs 0 {fbs}
.options method=trap
.save v(ref_d) v(fb) v(up) v(dn) v(outwin) i(vhold)
.control
set filetype=binary
tran 1p {t_end:.4e} 0 {T_MAX:.1e}
write {raw} v(ref_d) v(fb) v(up) v(dn) v(outwin) i(vhold)
.endc
"""
    path = c.deck("model_pfd", body)
    ngspice(path, os.path.join(c.dir, "model_pfd.log"), 1200)
    d = read_raw(raw)
    t = d["time"]
    half = c.vdd / 2
    tr = phase.crossings(t, d["v(ref_d)"], half)
    tf = phase.crossings(t, d["v(fb)"], half)
    if len(tr) != n or len(tf) != n:
        fail(f"the PFD run gave {len(tr)} ref_d and {len(tf)} fb edges, not {n}")
    err = (tf - tr) * 1e12
    q = np.zeros(n)
    win = np.zeros(n, bool)
    i_hold = d["i(vhold)"]
    for k in range(n):
        a, b = tr[k] - 1.2e-9, tr[k] + TREF - 1.2e-9
        sel = (t >= a) & (t <= b)
        # the source holds vctrl: UP's charge leaves vctrl, so the source's current is negative
        q[k] = -np.trapezoid(i_hold[sel], t[sel]) * 1e15
        # outwin: latched at fb's fall, held until the next fb rise; read 0.1 ns before it
        tk = tf[k] + TREF - 0.1e-9
        win[k] = np.interp(tk, t, d["v(outwin)"]) > half
    overlap = phase.both_high(t, d["v(up)"], d["v(dn)"], half)
    keep = slice(1, n)
    e, qq, w = err[keep], q[keep], win[keep]
    order = np.argsort(e)
    return dict(err_ps=e[order], q_fc=qq[order], outwin=w[order], overlap_ps=overlap * 1e12,
                icp=ICP_TABLE)


def lock_window(tab):
    """The largest |error| the lock window counts as in lock: contiguous from the point nearest
    zero on each side with the flag low; the smaller side is the window."""
    e, w = tab["err_ps"], tab["outwin"]
    i0 = int(np.argmin(np.abs(e)))
    if w[i0]:
        return 0.0
    hi = 0.0
    for k in range(i0, len(e)):
        if w[k]:
            break
        hi = max(hi, e[k])
    lo = 0.0
    for k in range(i0, -1, -1):
        if w[k]:
            break
        lo = max(lo, -e[k])
    return min(hi, lo)


def divider(c):
    """Delay from the ring's rising edge (ck at vdd/2) to fb's rising edge at 7.5 GHz, P = 8
    (N = 16), uic from a reset state: the sum of the stage delays ck -> ck2 -> c1 -> c2 -> fb,
    each the time from its input's last rising edge, so that none is ambiguous by a period."""
    fin = 7.5e9
    tck = 1 / fin
    t_end = 3 * 16 * tck + 0.3e-9
    raw = os.path.join(c.dir, "model_div.raw")
    body = f"""
.include {ROOT}/analog/mmd.sp
Vdd vdd 0 {{vdd}}
Vcks cks 0 pulse(0 {{vdd}} 0.1n 15p 15p {tck / 2 - 15e-12:.4e} {tck:.4e})
* the ring's level restorer drives ck: an inverter of its size
Nip ck cks vdd vdd pmos_lvt nfin=8 l=20n
Nin ck cks 0 0 nmos_lvt nfin=6 l=20n
xo ck clkout vdd 0 outbuf
Cl clkout 0 20f
xd2 ck ck2 vdd 0 div2
xm ck2 fb 0 0 0 vdd 0 mmd
Cfb fb 0 1f
Cw_ck ck 0 {{wire_cap}}
Cw_ck2 ck2 0 {{wire_cap}}
.options method=trap
.save v(ck) v(ck2) v(xm.c1) v(xm.c2) v(fb)
.control
set filetype=binary
tran 1p {t_end:.4e} 0 {T_MAX:.1e} uic
write {raw} v(ck) v(ck2) v(xm.c1) v(xm.c2) v(fb)
.endc
"""
    path = c.deck("model_div", body)
    ngspice(path, os.path.join(c.dir, "model_div.log"), 900)
    d = read_raw(raw)
    t = d["time"]
    edges = [phase.crossings(t, d[k], c.vdd / 2) for k in ("v(ck)", "v(ck2)", "v(xm.c1)", "v(xm.c2)", "v(fb)")]
    tf = edges[-1]
    if len(tf) < 3:
        fail(f"the divider run gave {len(tf)} fb edges")
    per = np.diff(tf[-3:])
    if np.any(np.abs(per * fin - 16) > 0.25):
        fail(f"the divider at 7.5 GHz does not divide by 16: {per * fin}")
    total, t_out = 0.0, tf[-1]
    for stage in range(len(edges) - 1, 0, -1):
        prev = edges[stage - 1][edges[stage - 1] < t_out]
        if len(prev) == 0:
            fail("the divider run has no input edge before fb")
        total += t_out - prev[-1]
        t_out = prev[-1]
    return dict(d75=total)


def lpf(c):
    """Rz, C1, C2 of the filter as the netlist has them at the corner, from its admittance
    Y = j w C2 + j w C1 / (1 + j w Rz C1) (hold low): at 1 kHz Im Y / w = C1 + C2; at 100 GHz
    Re Y = 1 / Rz and Im Y / w = C2 (to 1e-5: w Rz C1 >> 1 there)."""
    lines = []
    for name, f in (("lo", 1e3), ("hi", 1e11)):
        lines += [f"ac lin 1 {f:g} {f:g}", "let y = 1 / v(vctrl)", "let yr = real(y)",
                  "let yi = imag(y)", f'echo "y_{name}_re = $&yr"', f'echo "y_{name}_im = $&yi"',
                  "destroy all"]
    body = f"""
xf vctrl hold 0 lpf
Vh hold 0 0
Iin 0 vctrl dc 0 ac 1
.options rshunt=1e15
.control
{chr(10).join(lines)}
.endc
"""
    f = c.run("model_lpf", body, 300)
    for k in ("y_lo_re", "y_lo_im", "y_hi_re", "y_hi_im"):
        if k not in f:
            fail(f"the filter run printed no {k}")
    w_lo, w_hi = 2 * math.pi * 1e3, 2 * math.pi * 1e11
    c_sum = f["y_lo_im"] / w_lo
    c2 = f["y_hi_im"] / w_hi
    rz = 1 / f["y_hi_re"] if f["y_hi_re"] > 0 else float("nan")
    if not (c_sum > c2 > 0 and rz > 0):
        fail(f"the filter run gave C1 + C2 = {c_sum}, C2 = {c2}, Rz = {rz}")
    return dict(rz=rz, c1=c_sum - c2, c2=c2)


def all_blocks(c, log=print, n_total=None):
    """Every block run the model needs, in order; returns one dict of parameters. Given
    n_total (one channel's N), the ring's curve only in the band that band search keeps for it.
    The DTC runs at all its codes even then: the PFD run places fb by its fb driver's delay,
    and the charge table moves with 0.01 ps of it (three codes moved the charge at -2 ps by 8 %)."""
    import time
    t = [time.time()]

    def lap(name):
        t.append(time.time())
        log(f"model: {name} run took {t[-1] - t[-2]:.0f} s")

    bp = bias_pump(c)
    lap("bias and pump")
    lp = lpf(c)
    log(f"model: filter Rz {lp['rz'] / 1e3:.3f} kOhm, C1 {lp['c1'] * 1e12:.3f} pF, C2 {lp['c2'] * 1e12:.4f} pF")
    log(f"model: iu = {bp['iu'] * 1e9:.1f} nA, vbs = {bp['vbs']:.4f} V; pump at code {ICP_TABLE}: "
        f"UP {np.interp(c.vdd / 2, bp['v'], bp['i_up']) * 1e6:.2f} uA, "
        f"DN {np.interp(c.vdd / 2, bp['v'], bp['i_dn']) * 1e6:.2f} uA at the window middle")
    volts, table = ring(c, n_total)
    lap("ring")
    dl = dtc(c)
    lap("DTC")
    log(f"model: DTC LSB {dl['lsb'] * 1e12:.3f} ps, span {dl['span'] * 1e12:.1f} ps, "
        f"INL {np.max(np.abs(dl['inl'])) * 1e12:.3f} ps; fb driver {dl['fb_delay'] * 1e12:.1f} ps")
    tab = pfd(c, dl)
    lap("PFD and pump")
    ew = lock_window(tab)
    edge = ew >= min(-tab["err_ps"][0], tab["err_ps"][-1])
    log(f"model: PFD and pump table at code {ICP_TABLE}, {len(tab['err_ps'])} points; "
        f"lock window +-{ew:.2f} ps of error{' (never flagged: at least the table' + chr(39) + 's end)' if edge else ''}; "
        f"UP/DN overlap {tab['overlap_ps']:.3f} ps")
    for e, q, w in zip(tab["err_ps"], tab["q_fc"], tab["outwin"]):
        log(f"model:   error {e:+8.3f} ps  charge {q:+9.4f} fC  outwin {int(w)}")
    dv = divider(c)
    lap("divider")
    log(f"model: divider delay {dv['d75'] * 1e12:.1f} ps from ck to fb at 7.5 GHz")
    return dict(vdd=c.vdd, corner=c.name, bias=bp, lpf=lp, ring_v=volts, ring_f=table, dtc=dl, pfd=tab,
                window_ps=ew, divider=dv)
