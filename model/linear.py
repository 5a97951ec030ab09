"""The loop's linear model at one corner, from the block runs (model/measure.py).

Per channel N = 2 (P + f):

  band search   four binary steps over W_BINARY cycles at vbs, then the band and its neighbour
                over W_NEIGHBOUR (benches/blocks.py, choose_band), on the measured f(band, vbs)
  gain step     vctrl clamped at vbs, then at vbs + I(k) Rcal, I(k) the pump's own PMOS core
                current at code k (k / ICP_TABLE of the DN current measured at vbs);
                successive approximation on the 8-bit code k, MSB first, for the largest k
                with   dcount(k) = count(f(vbs)) - count(f(vbs + I(k) Rcal)) <= K
                over W_CAL cycles. K is set so that the loop gain A = I(icp) Rz Kvco / N
                becomes A0 = K fref Rz / (W_CAL Rcal), A0 giving a crossover of FC_AIM
                with the nominal filter and a PFD whose gain is the pump's current.
  lock point    v_lock where f(band, v_lock) = N fref; Kvco = |df/dv| there
  PFD gain      sigma = d Qbar / dx at the balance point x0, where Qbar(x) = mean_k Q(x + d_k)
                is the measured charge(error) table averaged over the residual error d_k
                (the DTC's quantisation and INL on fractional channels; none on integer
                ones); x0 is the middle of the interval where |Qbar| <= Q_TOL, and the slope is
                the secant across that interval widened by H_EDGE on each side (a curve that is
                linear through zero gives its own slope)
  pump          sigma scales with the code and with the pump's current at v_lock:
                    sigma_ch = sigma (icp / ICP_TABLE) (I(v_lock) / I(vdd/2))
                    Kpd = sigma_ch / (2 pi)                         [A/rad]
  filter        Z(s) = (1 + s Rz C1) / (s (C1 + C2) (1 + s Rz C1 C2 / (C1 + C2))), with Rz,
                C1, C2 as measured at the corner
  open loop     G(s) = Kpd Z(s) (2 pi Kvco / s) (1 / N) exp(-s Td),  Td = Tref/2 + t_div
  closed loop   H(s) = N G / (1 + G); bandwidth: the highest f with |H / N| >= 1/sqrt(2);
                phase margin: 180 deg + arg G at |G| = 1
"""
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from blocks import FREF, TREF, FRAC_BITS, W_BINARY, W_NEIGHBOUR, count, choose_band  # noqa: E402
from model.measure import ICP_TABLE, window  # noqa: E402

# the filter's design values (analog/lpf.sp): they set the gain step's target A0 only; the loop
# takes Rz, C1, C2 as the filter run measures them at the corner
RZ, C1, C2 = 5e3, 40e-12, 2e-12
# the gain step: Rcal a scaled copy of Rz (Rz / 2, analog/cp.sp), W_CAL reference cycles a count
# (rtl/seq.sv)
RCAL = RZ / 2
W_CAL = 4096
FC_AIM = 3.85e6
# the PFD's balance point and slope (see above)
Q_TOL_SHARE = 0.01         # |Qbar| within 1 % of the +-10 ps charge counts as zero
H_EDGE = 0.5e-12
F_GRID = np.logspace(4, 9, 4000)


def z_filter(s, rz, c1, c2):
    return (1 + s * rz * c1) / (s * (c1 + c2) * (1 + s * rz * c1 * c2 / (c1 + c2)))


def design_loop_gain():
    """A0 = I(icp) Rz Kvco / N (1/s) that puts |G| = 1 at FC_AIM with the nominal filter and
    no delay: G(s) = A0 Z(s) / (Rz s)."""
    s = 2j * math.pi * FC_AIM
    return 1.0 / abs(z_filter(s, RZ, C1, C2) / (RZ * s))


def k_count():
    """The gain step's target dcount for A0 (rounded: the register holds an integer)."""
    return round(design_loop_gain() * W_CAL * RCAL / (RZ * FREF))


class Ring:
    """f(band, v) per band: a cubic in v fitted to the measured points of a band that band search
    keeps for some channel; a band measured only at the middle (vbs) is known there alone."""

    def __init__(self, volts, table):
        self.volts, self.table = volts, table
        self.mid = volts[len(volts) // 2]
        self.coef, err = [], 0.0
        for b in range(16):
            ok = np.isfinite(table[b])
            if ok.sum() >= 4:
                self.coef.append(np.polyfit(volts[ok], table[b, ok], 3))
                fit = np.polyval(self.coef[b], volts[ok])
                err = max(err, float(np.max(np.abs(fit / table[b, ok] - 1))))
            else:
                self.coef.append(None)
        self.fit_err = err

    def full(self, band):
        return self.coef[band] is not None

    def f(self, band, v):
        if self.coef[band] is None:
            if abs(v - self.mid) > 1e-9:
                fail(f"band {band} was measured at the window's middle only, not at {v:.3f} V")
            return float(self.table[band, len(self.volts) // 2])
        return float(np.polyval(self.coef[band], v))

    def slope(self, band, v):
        if self.coef[band] is None:
            fail(f"band {band} was measured at the window's middle only: no slope")
        return float(np.polyval(np.polyder(self.coef[band]), v))

    def lock_point(self, band, f_target, lo, hi):
        """v in [lo - 0.1, hi + 0.1] with f(band, v) = f_target, or None."""
        if self.coef[band] is None:
            return None
        c = np.array(self.coef[band], float)
        c[-1] -= f_target
        best = None
        for r in np.roots(c):
            if abs(r.imag) < 1e-9 and lo - 0.1 <= r.real <= hi + 0.1:
                if best is None or abs(r.real - (lo + hi) / 2) < abs(best - (lo + hi) / 2):
                    best = float(r.real)
        return best


def gain_step(ring, band, n_total, vbs, i_unit, res_scale, kc):
    """Successive approximation on the pump code, as the logic does it; i_unit is the pump's
    core current a code at vbs."""
    rcal = RCAL * res_scale
    c0 = count(ring.f(band, vbs), n_total, W_CAL)
    code = 0
    for bit in range(7, -1, -1):
        trial = code | (1 << bit)
        dc = c0 - count(ring.f(band, vbs + trial * i_unit * rcal), n_total, W_CAL)
        if dc <= kc:
            code = trial
    dc = c0 - count(ring.f(band, vbs + code * i_unit * rcal), n_total, W_CAL)
    return max(code, 1), dc, code * i_unit * rcal


class Pfd:
    """The measured charge(error) table: Q(e) in C for e in s, linear between points and
    extended by the end slopes."""

    def __init__(self, err_ps, q_fc):
        self.e = np.asarray(err_ps) * 1e-12
        self.q = np.asarray(q_fc) * 1e-15
        self.s_lo = (self.q[1] - self.q[0]) / (self.e[1] - self.e[0])
        self.s_hi = (self.q[-1] - self.q[-2]) / (self.e[-1] - self.e[-2])
        q10 = (abs(self.Q(10e-12)) + abs(self.Q(-10e-12))) / 2
        self.q_tol = Q_TOL_SHARE * q10

    def Q(self, x):
        x = np.asarray(x, float)
        y = np.interp(x, self.e, self.q)
        y = np.where(x < self.e[0], self.q[0] + (x - self.e[0]) * self.s_lo, y)
        return np.where(x > self.e[-1], self.q[-1] + (x - self.e[-1]) * self.s_hi, y)

    def slope50(self):
        return (self.Q(50e-12) - self.Q(-50e-12)) / 100e-12

    def effective(self, d):
        """(x0, sigma) of Qbar(x) = mean Q(x + d) (see the module's text)."""
        d = np.asarray(d, float) if d is not None and len(d) else np.zeros(1)
        xs = np.arange(-20e-12, 20e-12, 0.02e-12)
        qbar = np.array([np.mean(self.Q(x + d)) for x in xs])
        zero = np.nonzero(np.abs(qbar) <= self.q_tol)[0]
        if len(zero) == 0:
            i = int(np.argmin(np.abs(qbar)))
            lo = hi = xs[i]
        else:
            # the zero interval that holds the sign change
            i = zero[np.argmin(np.abs(qbar[zero]))]
            j = i
            while j > 0 and abs(qbar[j - 1]) <= self.q_tol:
                j -= 1
            k = i
            while k < len(xs) - 1 and abs(qbar[k + 1]) <= self.q_tol:
                k += 1
            lo, hi = xs[j], xs[k]
        a, b = lo - H_EDGE, hi + H_EDGE
        qa, qb = np.mean(self.Q(a + d)), np.mean(self.Q(b + d))
        return (lo + hi) / 2, (qb - qa) / (b - a)


def dtc_residual(p_int, frac_word, s_step, dtc, cycles=4096):
    """The error the PFD sees each cycle from the DTC with g ideal (S / LSB of the straight
    fit): the accumulator's r, the code g (1 - r) with its fraction noise-shaped (first order),
    and the measured delay(code) (its INL between the measured codes, linear)."""
    if frac_word == 0:
        return np.zeros(1)
    g = s_step / dtc["lsb"]
    acc, shaped = 0, 0.0
    out = np.zeros(cycles)
    for k in range(cycles):
        acc += frac_word
        acc &= (1 << FRAC_BITS) - 1
        r = acc / 2 ** FRAC_BITS
        y = g * (1 - r) + shaped
        code = min(255, max(0, math.floor(y)))
        shaped = y - code
        actual = np.interp(code, dtc["codes"], dtc["delay"]) - dtc["offset"]
        out[k] = actual - (1 - r) * s_step
    return out - out.mean()


def channels(ring, vbs, lo, hi):
    """The channel list: (name, P, fraction word). Integers 8..12; P 8..11 at 0.0032 and
    0.9968; and a fractional channel at both ends of every band's selection range from 5.0 to
    7.5 GHz (band search on the measured ring, 1 MHz apart)."""
    out = [(f"int{p}", p, 0) for p in range(8, 13)]
    for p in range(8, 12):
        for fr in (0.0032, 0.9968):
            out.append((f"p{p}+{fr}", p, round(fr * 2 ** FRAC_BITS)))
    f_vbs = [ring.f(b, ring.mid) for b in range(16)]
    targets = np.arange(5.000e9, 7.5e9 + 0.5e6, 1e6)
    kept = []
    for ft in targets:
        n = ft / FREF
        kept.append(choose_band(f_vbs, n)[2])
    kept = np.array(kept)
    for b in sorted(set(kept.tolist())):
        idx = np.nonzero(kept == b)[0]
        for i in (idx[0], idx[-1]):
            n_half = targets[i] / FREF / 2
            p = int(math.floor(n_half))
            fw = round((n_half - p) * 2 ** FRAC_BITS)
            if fw == 2 ** FRAC_BITS:
                p, fw = p + 1, 0
            if p == 12 and fw:
                continue
            out.append((f"band{b}@{targets[i] / 1e9:.3f}", p, fw))
    return out


def response(kpd, rz, c1, c2, kvco, n, td):
    """(bandwidth Hz, phase margin deg, crossover Hz) of the loop."""
    s = 2j * math.pi * F_GRID
    g = kpd * z_filter(s, rz, c1, c2) * (2 * math.pi * kvco / s) / n * np.exp(-s * td)
    h = g / (1 + g)
    mag = np.abs(h)
    above = np.nonzero(mag >= 1 / math.sqrt(2))[0]
    if len(above) == 0 or above[-1] == len(F_GRID) - 1:
        return None
    i = above[-1]
    # interpolate the crossing in log f
    m0, m1 = mag[i], mag[i + 1]
    t = (m0 - 1 / math.sqrt(2)) / (m0 - m1)
    bw = F_GRID[i] * (F_GRID[i + 1] / F_GRID[i]) ** t
    gm = np.abs(g)
    j = np.nonzero((gm[:-1] >= 1) & (gm[1:] < 1))[0]
    if len(j) == 0:
        return None
    j = j[-1]
    t = math.log(gm[j]) / math.log(gm[j] / gm[j + 1])
    fc = F_GRID[j] * (F_GRID[j + 1] / F_GRID[j]) ** t
    gc = kpd * z_filter(2j * math.pi * fc, rz, c1, c2) * (2 * math.pi * kvco / (2j * math.pi * fc)) / n \
        * np.exp(-2j * math.pi * fc * td)
    pm = 180.0 + math.degrees(np.angle(gc))
    return bw, pm, fc


def fail(msg):
    sys.exit(f"model: {msg}")


def check(blocks):
    """The block runs' figures as the model needs them; anything missing or garbled fails."""
    try:
        vdd = float(blocks["vdd"])
        bp, dl, tab = blocks["bias"], blocks["dtc"], blocks["pfd"]
        volts, table = np.asarray(blocks["ring_v"], float), np.asarray(blocks["ring_f"], float)
        iu, vbs = float(bp["iu"]), float(bp["vbs"])
        v, i_up, i_dn = (np.asarray(bp[k], float) for k in ("v", "i_up", "i_dn"))
        codes, delay = np.asarray(dl["codes"], float), np.asarray(dl["delay"], float)
        lsb, offset = float(dl["lsb"]), float(dl["offset"])
        e, q = np.asarray(tab["err_ps"], float), np.asarray(tab["q_fc"], float)
        t_div = float(blocks["divider"]["d75"])
        rz, c1, c2 = (float(blocks["lpf"][k]) for k in ("rz", "c1", "c2"))
    except (KeyError, TypeError, ValueError) as x:
        fail(f"a block figure is missing or unreadable: {x!r}")
    lo, hi = window(vdd)
    every = [vdd, iu, vbs, lsb, offset, t_div, rz, c1, c2, volts, v, i_up, i_dn, codes, delay, e, q]
    if not all(np.all(np.isfinite(x)) for x in every):
        fail("a block figure is not a number")
    if table.shape != (16, len(volts)) or len(volts) < 4 or np.any(np.diff(volts) <= 0):
        fail(f"the ring table is {table.shape} over {len(volts)} voltages")
    if not np.all(np.isfinite(table[:, len(volts) // 2])) or \
            not np.any(np.all(np.isfinite(table), axis=1)):
        fail("the ring table lacks a band's middle, or has no band measured in full")
    if abs(volts[len(volts) // 2] - vbs) > 2e-3:
        fail(f"the ring's middle point {volts[len(volts) // 2]:.4f} V is not vbs {vbs:.4f} V")
    for b in range(16):
        f = table[b][np.isfinite(table[b])]
        if np.any(f < 1e9) or np.any(np.diff(f) >= 0):
            fail(f"band {b} of the ring table is not a frequency falling with vctrl")
    if not (0 < iu < 1e-4 and lo <= vbs <= hi):
        fail(f"iu {iu} A or vbs {vbs} V out of range")
    if len(v) < 5 or v[0] > lo + 1e-6 or v[-1] < hi - 1e-6 or np.any(i_up <= 0) or np.any(i_dn <= 0):
        fail("the pump's current does not cover the window")
    if len(codes) < 5 or np.any(np.diff(codes) <= 0) or np.any(np.diff(delay) <= 0) or not lsb > 0:
        fail("the DTC's delay(code) is not rising with the code")
    if len(e) < 15 or np.any(np.diff(e) <= 0) or e[0] > -45 or e[-1] < 45:
        fail(f"the PFD table has {len(e)} points from {e[0] if len(e) else 'none'} ps: "
             "fewer than 15, unsorted, or not covering +-45 ps")
    if not (100 < rz < 1e6 and 0 < c2 < c1 < 1e-9):
        fail(f"the filter's Rz {rz}, C1 {c1}, C2 {c2} out of range")
    if not 0 <= t_div < TREF:
        fail(f"the divider's delay {t_div} s out of range")


def run(blocks, res_scale, cap_scale, log=print, choice=None, only=None):
    """Every channel at the corner (or those named in only): a list of dicts, one a channel.
    choice: {name: (band, icp)} as the logic's band search and gain step chose them (else the
    emulation here chooses)."""
    check(blocks)
    vdd = blocks["vdd"]
    lo, hi = window(vdd)
    bp = blocks["bias"]
    vbs, iu = bp["vbs"], bp["iu"]
    ring = Ring(blocks["ring_v"], blocks["ring_f"])
    pfd = Pfd(blocks["pfd"]["err_ps"], blocks["pfd"]["q_fc"])
    i_pump = (bp["i_up"] + bp["i_dn"]) / 2
    i_mid = float(np.interp(vdd / 2, bp["v"], i_pump))
    i_unit = float(np.interp(vbs, bp["v"], bp["i_dn"])) / ICP_TABLE
    kc = k_count()
    rz, c1, c2 = blocks["lpf"]["rz"], blocks["lpf"]["c1"], blocks["lpf"]["c2"]
    t_div = blocks["divider"]["d75"]
    td = TREF / 2 + t_div
    log(f"model: ring fitted by a cubic a band within {ring.fit_err * 100:.3f} %; "
        f"PFD slope at +-50 ps {pfd.slope50() * 1e3:.2f} fC/ps over {ICP_TABLE} codes "
        f"({pfd.slope50() / i_mid:.3f} of the pump's current); gain step K = {kc} over "
        f"{W_CAL} cycles, Rcal {RCAL * res_scale / 1e3:.2f} kOhm; Td = {td * 1e12:.0f} ps")
    out = []
    for name, p, fw in channels(ring, vbs, lo, hi):
        if only is not None and name not in only:
            continue
        n = 2 * (p + fw / 2 ** FRAC_BITS)
        ft = n * FREF
        band = choose_band([ring.f(b, ring.mid) for b in range(16)], n)[2]
        icp, dcount, dv = gain_step(ring, band, n, vbs, i_unit, res_scale, kc)
        if choice and name in choice:
            band, icp = choice[name]
            if not ring.full(band):
                fail(f"the logic chose band {band} on {name}, which the ring run measured at vbs only")
            dcount = None
            dv = icp * i_unit * RCAL * res_scale
        v_lock = ring.lock_point(band, ft, lo, hi)
        row = dict(name=name, p=p, frac=fw / 2 ** FRAC_BITS, n=n, f_ghz=ft / 1e9, band=band,
                   icp=icp, dcount=dcount, dv=dv, v_lock=v_lock)
        if v_lock is None or not lo <= v_lock <= hi:
            row["out_of_window"] = True
            out.append(row)
            log(f"model: {name:18s} N {n:8.4f} band {band:2d}: lock point "
                f"{'none' if v_lock is None else f'{v_lock:.3f} V'} outside the window "
                f"{lo:.2f}-{hi:.2f} V")
            continue
        kvco = abs(ring.slope(band, v_lock))
        d = dtc_residual(p, fw, 2 / ft, blocks["dtc"])
        x0, sigma = pfd.effective(d)
        i_lock = float(np.interp(v_lock, bp["v"], i_pump))
        sigma_ch = sigma * (icp / ICP_TABLE) * (i_lock / i_mid)
        kpd = sigma_ch / (2 * math.pi)
        r = response(kpd, rz, c1, c2, kvco, n, td)
        row.update(kvco=kvco, x0_ps=x0 * 1e12, pfd_ratio=sigma / pfd.slope50(),
                   resid_rms_ps=float(np.std(d)) * 1e12, i_ratio=i_lock / i_mid)
        if r is None:
            row["no_response"] = True
        else:
            row.update(bw=r[0], pm=r[1], fc=r[2])
        out.append(row)
        log(f"model: {name:18s} N {n:8.4f} band {band:2d} icp {icp:3d} dcount {'logic' if dcount is None else dcount:>5} "
            f"v_lock {v_lock:.3f} V Kvco {kvco / 1e9:6.2f} GHz/V resid {row['resid_rms_ps']:5.2f} ps "
            f"PFD x{row['pfd_ratio']:.2f} at {x0 * 1e12:+.2f} ps, dV {dv * 1e3:.0f} mV: "
            + ("no crossing" if r is None else
               f"bw {r[0] / 1e6:5.2f} MHz pm {r[1]:5.1f} deg fc {r[2] / 1e6:5.2f} MHz"))
    return out
