"""Block runs that the loop's command benches share: the corner's environment, one ngspice run,
and the measured blocks (bias levels, the ring's f(band, vctrl), the DTC's LSB), with the
band search's arithmetic on them (counts, binary search and neighbour, the pump code).
Each command bench (`loop`, `settle`, `cycles`, `model`) measures its own blocks at its
corner: signoff's benches share no results."""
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
W_CAL = 8192
RCAL_OVER_RZ = 48.0
LOOP_GAIN_HZ = 2 * math.pi * 3.7e6 * 1.05
K_CAL = LOOP_GAIN_HZ * W_CAL * RCAL_OVER_RZ / FREF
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
        path = self.deck(name, body)
        return figures(ngspice(path, os.path.join(self.dir, name + ".log"), timeout_s))


def bias_levels(c):
    """vbs, vbs_lo, vbs_hi as the bias block makes them, loaded by the pump (DC)."""
    body = f"""
Vdd vdd 0 {{vdd}}
xb iu vbs vdd 0 bias
xc 0 vdd 0 vdd 0 0 0 0 0 0 0 0 iu vdd vdd 0 vbs vctrl vdd 0 cp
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
            sys.exit(f"{BENCH}: the bias run printed no {k}")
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


