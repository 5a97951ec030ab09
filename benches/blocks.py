"""The code of the block runs that the loop's command benches have in common: the corner's
environment, one ngspice run, and the measured blocks (the clamp's levels, the ring's
f(band, vctrl), the DTC's LSB), with the band search's arithmetic on them (counts, binary search
and neighbour, the gain step).
Each command bench (`loop`, `settle`, `cycles`, `model`, `step`, `refspur`) measures its own
blocks at its corner: every block run is simulated by the bench that reads it, in its own run
folder, and no result is shared with another bench, another run or a fault's rerun."""
import math
import os
import re
import subprocess
import sys

import numpy as np

FREF = 312.5e6
TREF = 1.0 / FREF
FRAC_BITS = 20
W_BINARY = 64
W_NEIGHBOUR = 512
# The gain step (band search step 3): W_CAL reference cycles a count; Rcal in analog/cp.sp is
# RCAL_OVER_RZ times Rz in analog/lpf.sp (both ideal, both scaled by res_scale).
W_CAL = 4096
CAL_TRIALS = 8
RCAL_OVER_RZ = 0.5
# The filter as analog/lpf.sp builds it (nominal values) and the crossover that gives a -3 dB
# bandwidth of 6.0 MHz (the architecture's bandwidth budget).
RZ = 5e3
C1 = 40e-12
C2 = 2e-12
CROSSOVER_HZ = 3.85e6


def loop_gain_for_crossover(fc=CROSSOVER_HZ, pfd_gain=1.0):
    """G = pfd_gain * icp*iu * Kvco * Rz / N (1/s, Kvco in Hz/V) such that the open loop
    L(s) = pfd_gain * icp*iu * Kvco * Z(s) / (s N), Z = (Rz + 1/sC1) || 1/sC2, crosses unity
    at fc. Returned without pfd_gain: the gain that the gain step must set."""
    s = 2j * math.pi * fc
    z = 1.0 / (1.0 / (RZ + 1.0 / (s * C1)) + s * C2)
    return 2 * math.pi * fc * RZ / abs(z) / pfd_gain


def k_for_crossover(fc=CROSSOVER_HZ, pfd_gain=1.0, w=W_CAL):
    """The count difference K that the gain step aims at. The step raises vctrl by
    icp*iu*Rcal, so dcount = w * Kvco * icp*iu * Rcal / (N * fref), and the loop gain
    icp*iu*Kvco*Rz/N becomes dcount * fref * Rz / (w * Rcal): K = G * w * (Rcal/Rz) / fref."""
    return loop_gain_for_crossover(fc, pfd_gain) * w * RCAL_OVER_RZ / FREF


# 167 at 3.85 MHz (G = 2.553e7 /s) with the PFD's small-signal gain taken as 1
K_CAL = round(k_for_crossover())
BENCH = os.path.splitext(os.path.basename(sys.argv[0]))[0] or "bench"


def env(name, default=None):
    v = os.environ.get(name, default)
    if v is None:
        sys.exit(f"{BENCH}: the environment variable {name} is not set; run this bench through signoff")
    return v


def ngspice(deck_path, log_path, timeout_s):
    """Run one ngspice deck; a non-zero exit, an error line or an abort fails the bench.
    The time-out is only a guard against a hung process; runs are sized by simulated time."""
    with open(log_path, "w") as log:
        try:
            r = subprocess.run(["ngspice", "-b", deck_path], stdout=log, stderr=subprocess.STDOUT,
                               timeout=timeout_s, cwd=os.path.dirname(deck_path))
        except subprocess.TimeoutExpired:
            sys.exit(f"{BENCH}: ngspice timed out on {deck_path} (see {log_path})")
    text = open(log_path, errors="replace").read()
    bad = [l for l in text.splitlines()
           if re.match(r"\s*(Error|ERROR|Fatal|.*simulation\(s\) aborted|.*doAnalyses: TRAN)", l)]
    if r.returncode != 0 or bad:
        sys.exit(f"{BENCH}: ngspice failed on {deck_path} (exit {r.returncode}): "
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
            f.write(f"* {BENCH} bench: {name} at {self.name}\n")
            f.write(f".include {self.header}\n.include {self.netlist}\n")
            f.write(body)
            f.write("\n.end\n")
        return path

    def run(self, name, body, timeout_s=900):
        """A block run that prints its figures."""
        path = self.deck(name, body)
        return figures(ngspice(path, os.path.join(self.dir, name + ".log"), timeout_s))


def clamp_levels(c, codes):
    """The clamp's levels as the loop makes them: a DC operating point of bias + cp + lpf (iu and
    vbs from the bias block, the PFD idle), hold = 1. Returns (vbs, v_ref, levels): the bias's
    vbs, vctrl with kstep = 0 (the reference count's level) and {code: vctrl} with kstep = 1 at
    each code (vbs + icp*iu*Rcal: the step raises vctrl)."""
    codes = sorted(set(int(k) for k in codes))
    if not codes or codes[0] < 1 or codes[-1] > 255:
        sys.exit(f"{BENCH}: clamp_levels takes codes 1..255, not {codes}")
    lo, hi = codes[0], codes[-1]
    # the code as one swept source, its bits from B-sources: a DC sweep carries each solution on
    # to the next code (255 separate operating points took ~70 s and restarted gmin stepping)
    bits = "\n".join(f"Bicp{i} icp{i} 0 v = {{vdd}} * (floor((v(code) + 0.5) / {2 ** i}) - "
                      f"2 * floor((v(code) + 0.5) / {2 ** (i + 1)}))" for i in range(8))
    body = f"""
Vdd vdd 0 {{vdd}}
Vhold hold 0 {{vdd}}
Vkstep kstep 0 0
* the first operating point at code 40: with no DAC current the pump's loops have no unique
* operating point (ff, -40 C failed there)
Vcode code 0 40
{bits}
xb iu vbs vdd 0 bias
xc 0 vdd 0 vdd icp0 icp1 icp2 icp3 icp4 icp5 icp6 icp7 iu hold vdd kstep vbs vctrl vdd 0 cp
xl vctrl hold 0 lpf
.control
set noaskquit
op
echo "vbs = $&v(vbs)"
echo "vctrl_ref = $&v(vctrl)"
alter vkstep dc = {c.vdd}
dc vcode {lo} {hi} 1
let vv = v(vctrl)
let cv = v(code)
let n = length(vv)
let j = 0
while j < n
  let kk = floor(cv[j] + 0.5)
  let x = vv[j]
  echo "vctrl_$&kk = $&x"
  let j = j + 1
end
.endc
"""
    f = c.run("clamp_levels", body, 900)
    for k in ["vbs", "vctrl_ref"] + [f"vctrl_{k}" for k in codes]:
        if k not in f:
            sys.exit(f"{BENCH}: the clamp run printed no {k}")
    return f["vbs"], f["vctrl_ref"], {k: f[f"vctrl_{k}"] for k in codes}



def ring_deck(lines, v0=0.35, band_v=(0, 0, 0, 0), wires=False, save=None):
    """The ring loaded as in the loop (÷2, output buffer into 20 fF; with wires, the wire loads
    on ck and ck2 as well), its control and band bits as sources (at v0 and band_v) that the
    control lines may alter, and one ring node held low at the operating point as the start-up
    kick; lines is the list of control lines to run. Given save (the vectors the lines read),
    only those are kept: the same steps and values, about a sixth less time."""
    bands = "\n".join(f"vb{i} band{i} 0 {band_v[i]}" for i in range(4))
    wire = "\nCw_ck ck 0 {wire_cap}\nCw_ck2 ck2 0 {wire_cap}" if wires else ""
    if save:
        wire += f"\n.save {save}"
    return f"""
Vdd vdd 0 {{vdd}}
vc vctrl 0 {v0}
{bands}
xv vctrl band0 band1 band2 band3 ck vdd 0 vco
xo ck clkout vdd 0 outbuf
Cl clkout 0 20f
xd ck ck2 vdd 0 div2{wire}
.ic v(xv.a)=0
.options method=trap
.control
set noaskquit
{chr(10).join(lines)}
.endc
"""


def bias_point(c, name="bias_op"):
    """vbs, and iu as the bias block sources it into the pump's diode: a DC run of bias and
    pump, the pump clamped as in band search."""
    body = f"""
Vdd vdd 0 {{vdd}}
xb iub vbs vdd 0 bias
Viu iub iu 0
xc 0 vdd 0 vdd 0 0 0 0 0 0 0 0 iu vdd vdd 0 vbs vctrl vdd 0 cp
Cf vctrl 0 40p
.control
op
echo "vbs = $&v(vbs)"
echo "iu = $&i(viu)"
.endc
"""
    f = c.run(name, body, 300)
    for k in ("vbs", "iu"):
        if k not in f:
            sys.exit(f"{BENCH}: the bias run printed no {k}")
    if not f["iu"] > 0:
        sys.exit(f"{BENCH}: the bias run gave iu = {f['iu']} A")
    return f["vbs"], f["iu"]


def ring_table(c, volts, bands=range(16), name="ring_char"):
    """f(band, v) in Hz for the given bands (rows of a 16-row table; rows not asked for are NaN)
    at each control voltage, the ring loaded as in the loop (÷2 and output buffer with 20 fF on
    clkout), each run from the operating point (the oscillator's header bias settles slowly, so
    it must start settled)."""
    bands = list(bands)
    lines = []
    for band in bands:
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
    body = ring_deck(lines)
    f = c.run(name, body, 1800)
    table = np.full((16, len(volts)), np.nan)
    for band in bands:
        for j in range(len(volts)):
            k = f"f_{band}_{j}"
            if k not in f or not f[k] > 0:
                sys.exit(f"{BENCH}: the ring run gave no frequency for band {band} at {volts[j]:.3f} V")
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
            sys.exit(f"{BENCH}: the DTC run at code {code} gave no delay")
        out[code] = f["delay"]
    return (out[255] - out[0]) / 255.0, out


def count(f_osc, n_total, w):
    """What the logic's counter holds: fb edges (the ring divided by N) in w reference cycles."""
    return math.floor(w * f_osc / n_total / FREF)


def choose_band(f_vbs, n_total):
    """Band search at vbs: four binary steps, MSB first, over W_BINARY cycles (higher code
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


def interp_cubic(xs, ys, x):
    """y(x) from the four table points nearest x, through a cubic (the ring's f(vctrl) bends:
    straight lines between points 20 mV apart were off by ~0.6 % of the step)."""
    xs = np.asarray(xs, float)
    ys = np.asarray(ys, float)
    if not xs[0] - 1e-9 <= x <= xs[-1] + 1e-9:
        sys.exit(f"{BENCH}: {x:.4f} V lies outside the ring table ({xs[0]:.4f} .. {xs[-1]:.4f} V)")
    idx = np.argsort(np.abs(xs - x))[:4]
    p = np.polyfit(xs[idx] - x, ys[idx], min(3, len(idx) - 1))
    return float(p[-1])


def gain_step(f_at, v_ref, levels, n_total, k=K_CAL, w=W_CAL):
    """Band search step 3: successive approximation on the pump code, MSB first, CAL_TRIALS
    trials. The reference count c0 is taken once with the clamp at v_ref (kstep = 0); each trial
    counts w cycles with kstep = 1 at code t, vctrl = levels[t]; dcount = c0 - count. A bit is
    kept when dcount * (2t - 1) <= 2 K t, that is when dcount scaled to code t - 1/2 is at most
    K, so the code ends at round(K / dcount-per-code) rather than below it.
    f_at(v) gives the oscillator's frequency at vctrl = v. Returns (code, dcount at that code,
    trials as [(t, vctrl, dcount, kept)])."""
    c0 = count(f_at(v_ref), n_total, w)
    code = 0
    trials = []
    for bit in range(CAL_TRIALS - 1, -1, -1):
        t = code | (1 << bit)
        d = c0 - count(f_at(levels[t]), n_total, w)
        kept = d * (2 * t - 1) <= 2 * k * t
        trials.append((t, levels[t], d, kept))
        if kept:
            code = t
    d_code = c0 - count(f_at(levels[code]), n_total, w) if code > 0 else 0
    return code, d_code, trials


def rtl_calibration(c, vbs, f_vbs, curves, v_ref, levels, rz, c1, c2, p_int, frac_word, measure):
    """The band and pump code as the logic's RTL chooses them (band search and the gain step in
    the model's loop, model/rtl_model.calibrate) on a bench's own runs: the ring's f at vbs in
    every band (f_vbs), curves {band: (volts, freqs)} of the bands measured further, and the
    clamp's levels {code: vctrl} against v_ref from clamp_levels. The clamp's step a code is the
    slope over codes 8-40, where the gain step lands (past about 60 it bends into its ceiling,
    0.47 V at ss). A band the RTL keeps that has no curve yet is measured with measure(band) ->
    (volts, freqs) and the gain step run again on it. Returns (band, icp, the RTL's release
    line, step in V a code); curves gains the bands measured here."""
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    from model import rtl_model
    codes = np.arange(8, 41)
    step = float(np.polyfit(codes, [levels[k] - v_ref for k in codes], 1)[0])
    for _ in range(2):
        band, icp, info = rtl_model.calibrate(c.dir, rtl_model.BandCurves(vbs, f_vbs, curves), c.vdd,
                                              vbs, step, rz, c1, c2, p_int, frac_word, K_CAL,
                                              name=BENCH)
        if band in curves:
            return band, icp, info, step
        print(f"{BENCH}: the logic's band search kept band {band}, which had no curve: measured, and "
              "the gain step run again")
        curves[band] = measure(band)
    sys.exit(f"{BENCH}: the logic's band search moved again, to band {band}")
