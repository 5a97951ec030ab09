"""The jitter budget at one corner: an ESTIMATE of the random jitter 10 kHz - 100 MHz, from the
ring's impulse sensitivity and the devices' noise as ngspice's .noise gives it (BSIM-CMG through
OSDI gives thermal and flicker noise there), each source through its transfer in the linear loop
(model/linear.py) at one channel's lock point. It is not a simulation of the jittering loop.

Channel: the runs are made at the lock point of the channel with the least bandwidth at the
corner (ties: the largest Kvco). The ring's noise is the largest source and the loop removes it
only inside its bandwidth, while the gain step holds Icp Kvco, so that the filter's and the
pump's share hardly moves with Kvco; an integer channel has about half a fractional one's
bandwidth (the PFD's gain near zero). The arithmetic is then done on every channel of that band
whose lock point lies within V_NEAR of the runs', each with its own loop, and the worst is taken.

Ring (analog/vco.sp at that channel's band, vctrl held at its lock point), one transient of two
copies side by side, one kicked and one not, so that the run's slow start drifts out:

  kicks     KICKS_PER_NODE charge kicks of DQ on each node n of a, b, c and vr (40 in all),
            SPACING periods apart, at phases spread over the cycle. DQ = 1 fC moves a ring node
            by about 4 mV of its 0.4 V swing (its capacitance is about 250 fF): linear
  ISF       h_n(x) = dphi / DQ = 2 pi dt / (T DQ)   rad/C, dt the kicked copy's lasting edge
            advance; Gamma_n(x) = q_max h_n(x) in Hajimiri and Lee's terms
  sources   .noise at BIAS_POINTS instants x_j of the cycle: each ring and header device with
            its terminals held at their voltages then (the header's gate through its own
            divider), its drain current noise S_i(x_j, f) = S_th(x_j) + S_fl(x_j, f); a
            device between nodes d and s acts through h_eff = h_d - h_s (h = 0 on the rails)
  thermal   S_phi(f) = sum_dev < h_eff(x)^2 S_th(x) >_x / w^2        (Gamma_rms, cyclostationary)
  flicker   S_phi(f) = sum_dev < h_eff(x) sqrt(S_fl(x, f)) >_x^2 / w^2   (Gamma_dc)
            w = 2 pi f, single-sided PSDs; L(f) = S_phi / 2

Loop (G(s) of model/linear.py: Kpd Z(s) (2 pi Kvco / s) / N exp(-s Td); H = N G / (1 + G)):

  VCO           S_vco(f) |1 / (1 + G)|^2
  pump          (d S_th,cp + d^2 S_fl,cp(f)) / Kpd^2 |H|^2: the pump's current noise (bias
                included) with UP on and with DN on at the lock point and the channel's code,
                reaching vctrl only for the pulse's equivalent width d Tref
  filter Rz     4 k T Rz |Z_C2 / (Rz + Z_C1 + Z_C2)|^2 (2 pi Kvco / w)^2 |1 / (1 + G)|^2
  DTC           the ramp's current noise over its run: sigma_t^2 = S_th t_r / (2 I^2) +
                k T C / I^2 (the restore's kT/C), flicker S_t(f) = S_fl(f) (t_r / I)^2, and
                its gates; (2 pi f_out)^2 |H / N|^2 S_t(f), S_t = 2 sigma_t^2 / fref (white,
                one edge a reference cycle)
  reference     REF_FLOOR_DBC at 312.5 MHz, flat: an assumption (no noise is given for the
                reference the IP takes in): 2 L_ref |H|^2
  divider, PFD  their gate edges as the edge-rate estimate of one gate (below), N_GATES of them
                in the fb path and the PFD; through (2 pi f_out)^2 |H / N|^2
  gate edge     an inverter of GATE_FINS, its on device's drain noise with the output at vdd/2:
                sigma_t^2 = S_th t_tr / (2 I^2), S_t,fl(f) = S_fl(f) (t_tr / I)^2,
                t_tr = C_L (vdd / 2) / I, C_L = its own drain and an equal gate's input
                (.op capacitances) and one wire

  jitter     = sqrt( integral_{10 kHz}^{100 MHz} sum S_phi,out df ) / (2 pi f_out)
  pfd sigma  = sqrt( integral_{10 kHz}^{fref/2} S_e df ): the random part of each cycle's error
               at the PFD, S_e = S_phi,out / (2 pi f_out)^2 for the loop's own sources (VCO,
               pump, Rz), S_t |1 / (1 + G)|^2 for those at its inputs (DTC, reference, divider)

Left out, and said so: the band switches' channel noise (behind their capacitors, far below the
ring devices'), the level restorer and the output buffer (not in the loop), the lock window and
sign flop (they only read), the pump's UP/DN mismatch and leakage (deterministic).
"""
import json
import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import phase  # noqa: E402
import rawfile  # noqa: E402
from blocks import FREF, TREF, BENCH, env  # noqa: E402
from model import linear  # noqa: E402
from model.measure import ICP_TABLE, code_bits  # noqa: E402

K_B = 1.380649e-23
F_LO, F_HI = 1e4, 1e8                      # the jitter's integral
F_OUT = np.logspace(math.log10(F_LO), math.log10(F_HI), 401)
F_PFD = np.logspace(math.log10(F_LO), math.log10(FREF / 2), 401)
NODES = ("a", "b", "c", "vr")
KICKS_PER_NODE = 10
DQ = 1e-15                                 # C a kick
KICK_HALF = 1e-12                          # a triangle 2 ps wide
SPACING = 3                                # ring periods from kick to kick
T_SETTLE = 1.5e-9                          # the ring's start before the first kick
STEPS_PER_PERIOD = 100                     # the largest step a period / this (T/150: jitter_ps
MAX_STEP = 2e-12                           # moved by 0.04 % at tt), and 2 ps at most
BIAS_POINTS = 12
V_NEAR = 0.02                              # V: channels whose lock point shares the runs
REF_FLOOR_DBC = -150.0                     # assumed: a buffered crystal's floor at 312.5 MHz
GATE_FINS = (3, 4)                         # n, p: the fb driver's last stage (model/measure.py)
# timed gate edges a cycle: the fb path (div2's three clocked stages, two in each of the three
# 2/3 cells, the two-inverter fb driver) and the PFD (input stage, gating NOR, three inverters);
# the DTC's own gates (ramp window NOR and inverter, B, C, D) count with the DTC
N_GATES = dict(divider=11, pfd=5, dtc=5)


def fail(msg):
    sys.exit(f"{BENCH}: jitter budget: {msg}")


# ---------------------------------------------------------------- the netlist's own devices
def subckt(netlist, name):
    """The element lines of one subcircuit, comments and '$' remarks stripped, '+' joined."""
    text = open(netlist).read()
    m = re.search(rf"^\.subckt\s+{name}\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        fail(f"no subcircuit {name} in {netlist}")
    lines = []
    for raw in m.group(1).splitlines()[1:]:
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def ring_elements(netlist):
    """(devices, divider): the vco's transistors with a drain or source on a ring node or on
    vr, as (name, d, g, s, b, rest); and the R and C lines between vdd, vss and vbf."""
    devs, div = [], []
    for line in subckt(netlist, "vco"):
        tok = line.split()
        if tok[0][0] in "Nn" and len(tok) >= 6 and ({tok[1], tok[3]} & set(NODES)):
            devs.append((tok[0], tok[1], tok[2], tok[3], tok[4], " ".join(tok[5:])))
        elif tok[0][0] in "RrCc" and len(tok) >= 4 and {tok[1], tok[2]} <= {"vdd", "vss", "vbf"}:
            div.append((tok[0], tok[1], tok[2], " ".join(tok[3:])))
    if len(devs) < 8 or not div:
        fail(f"the vco's ring and header devices were not found ({len(devs)} devices, {len(div)} divider parts)")
    return devs, div


def dtc_ramp_device(netlist):
    for line in subckt(netlist, "dtc"):
        tok = line.split()
        if tok[0] == "Nan":
            return " ".join(tok[5:])
    fail("the DTC's ramp device Nan was not found")


# ---------------------------------------------------------------- the worst channel
def worst_channel(rows):
    ok = [r for r in rows if "bw" in r and "kvco" in r]
    if not ok:
        fail("no channel with a loop to take")
    bmin = min(r["bw"] for r in ok)
    tie = [r for r in ok if r["bw"] <= bmin * (1 + 1e-6)]
    return max(tie, key=lambda r: r["kvco"])


# ---------------------------------------------------------------- the ring's kicks
def kick_times(f0):
    """[(node, t)]: node n takes kicks at cycle phases (i + n/4) / KICKS_PER_NODE."""
    t0 = 1 / f0
    out = []
    for k in range(len(NODES) * KICKS_PER_NODE):
        node, i = k % len(NODES), k // len(NODES)
        frac = (i + node / len(NODES)) / KICKS_PER_NODE
        out.append((NODES[node], T_SETTLE + SPACING * k * t0 + frac * t0))
    return out


def ring_run(c, band, v_lock, f0):
    kicks = kick_times(f0)
    t_end = kicks[-1][1] + (SPACING + 1) / f0
    step = min(MAX_STEP, 1 / f0 / STEPS_PER_PERIOD)
    src = []
    for n in NODES:
        pts = [(0.0, 0.0)]
        for node, t in kicks:
            if node == n:
                pts += [(t - KICK_HALF, 0.0), (t, DQ / KICK_HALF), (t + KICK_HALF, 0.0)]
        src.append(f"Ik_{n} 0 xv.{n} pwl(" + " ".join(f"{t:.6e} {i:.6g}" for t, i in pts) + ")")
    bits = "\n".join(f"vb{i} band{i} 0 {c.vdd * (band >> i & 1)}" for i in range(4))
    raw = os.path.join(c.dir, "jitter_ring.raw")
    keep = " ".join(f"v(x{r}.{n})" for r in "vw" for n in NODES) + " v(xw.vbf)"
    body = f"""
Vdd vdd 0 {{vdd}}
vc vctrl 0 {v_lock:.5f}
{bits}
* the kicked ring and its twin, each loaded as in the loop (div2, output buffer into 20 fF)
xv vctrl band0 band1 band2 band3 ck vdd 0 vco
xo ck clkout vdd 0 outbuf
Cl clkout 0 20f
xd ck ck2 vdd 0 div2
xw vctrl band0 band1 band2 band3 wck vdd 0 vco
xwo wck wclkout vdd 0 outbuf
Cwl wclkout 0 20f
xwd wck wck2 vdd 0 div2
{chr(10).join(src)}
.ic v(xv.a)=0 v(xw.a)=0
.options method=trap
.save {keep}
.control
set noaskquit
set filetype=binary
tran {step:.3e} {t_end:.4e} 0 {step:.3e}
write {raw} {keep}
.endc
"""
    c.run("jitter_ring", body, 900)
    try:
        d = rawfile.read(raw)
    except (OSError, ValueError) as x:
        fail(f"cannot read {raw}: {x}")
    t = d["time"]
    ek = phase.crossings(t, d["v(xv.a)"] - d["v(xv.b)"], 0.0)
    er = phase.crossings(t, d["v(xw.a)"] - d["v(xw.b)"], 0.0)
    ek, er = ek[ek > T_SETTLE / 2], er[er > T_SETTLE / 2]
    if len(er) < SPACING * len(kicks) or abs(len(ek) - len(er)) > 1:
        fail(f"the ring run gave {len(ek)} and {len(er)} edges")
    m = min(len(ek), len(er))
    ek, er = ek[:m], er[:m]
    per = float(np.mean(np.diff(er[len(er) // 4:])))
    adv = er - ek                              # the kicked copy's lead, s
    x, h, node, spread = [], [], [], []
    before = adv[(er > T_SETTLE / 2) & (er < kicks[0][1] - KICK_HALF)]
    if len(before) < 2 or np.max(np.abs(before)) > 1e-15:
        fail("the two rings differ before the first kick")
    prev = 0.0
    for k, (n, tk) in enumerate(kicks):
        t_next = kicks[k + 1][1] - KICK_HALF if k + 1 < len(kicks) else er[-1] + 1e-15
        sel = (er >= tk + 1.5 * per) & (er < t_next)
        if not np.any(sel):
            fail(f"no settled edge after kick {k}")
        now = float(np.mean(adv[sel]))
        spread.append(float(np.ptp(adv[sel])) if np.sum(sel) > 1 else 0.0)
        last = er[er < tk]
        x.append(((tk - last[-1]) / per) % 1.0)
        h.append(2 * math.pi * (now - prev) / per / DQ)
        node.append(n)
        prev = now
    # the cycle's bias points: the reference ring over its last full period
    e0 = er[-3]
    tj = e0 + per * np.arange(BIAS_POINTS) / BIAS_POINTS
    bias = {n: np.interp(tj, t, d[f"v(xw.{n})"]).tolist() for n in NODES}
    bias["vbf"] = np.interp(tj, t, d["v(xw.vbf)"]).tolist()
    isf = {n: dict(x=[x[i] for i in range(len(x)) if node[i] == n],
                   h=[h[i] for i in range(len(x)) if node[i] == n]) for n in NODES}
    return dict(f0=1 / per, isf=isf, bias=bias, x_bias=(np.arange(BIAS_POINTS) / BIAS_POINTS).tolist(),
                edge_spread_fs=max(spread) * 1e15, dq=DQ)


def h_at(isf, node, x):
    """h_n(x), rad/C: the kicks' samples joined linearly round the cycle; 0 on the rails."""
    if node not in isf:
        return np.zeros_like(np.asarray(x, float))
    xs, hs = np.asarray(isf[node]["x"]), np.asarray(isf[node]["h"])
    o = np.argsort(xs)
    return np.interp(x, xs[o], hs[o], period=1.0)


# ---------------------------------------------------------------- the noise deck
def noise_run(c, ring, v_lock, icp, netlist):
    """One .noise over every source, each in a circuit of its own whose noise current a 0 V
    source reads and a 1-ohm CCVS adds to the output chain: the output's contributions, device
    by device, are the sources' current noise (A^2/Hz)."""
    devs, div = ring_elements(netlist)
    held = {"vdd": "vdd", "vss": "0", "vctrl": "vctrl"}
    lines, chain, groups = [], [], {}

    def out(vm, key, members):
        chain.append(vm)
        groups[key] = members

    for j in range(BIAS_POINTS):
        for n in NODES:
            lines.append(f"V{n}_{j} {n}_{j} 0 {ring['bias'][n][j]:.6f}")
        for name, d, g, s, b, rest in devs:
            nm = lambda x: held.get(x, f"{x}_{j}")  # noqa: E731
            dn = f"dd_{name}_{j}"
            inst = f"{name}_{j}"
            lines.append(f"{inst} {dn} {nm(g)} {nm(s)} {nm(b)} {rest}")
            lines.append(f"Vm_{inst} {dn} {nm(d)} 0")
            members = [inst]
            if g == "vbf":
                for rn, a, bb, val in div:
                    lines.append(f"{rn}_{j} {nm(a)} {nm(bb)} {val}")
                    if rn[0] in "Rr":
                        members.append(f"{rn}_{j}")
            out(f"Vm_{inst}", ("ring", name, d, s, j), members)
    # the pump at the lock point and the channel's code, with UP on and with DN on
    bits = " ".join("vdd" if b else "0" for b in code_bits(icp))
    for side, ports in (("u", "vdd 0 0 vdd"), ("d", "0 vdd vdd 0")):
        lines += [f"xb{side} iu{side} vbs{side} vdd 0 bias",
                  f"xcp{side} {ports} {bits} iu{side} 0 0 0 vbs{side} vc{side} vdd 0 cp",
                  f"Vm_cp{side} vc{side} vctrl 0"]
        out(f"Vm_cp{side}", ("pump", side), [f"xb{side}.", f"xcp{side}."])
    # the DTC's ramp device mid-ramp, and one gate edge each way (output at vdd/2)
    lines += [f"Nramp dramp vdd 0 0 {dtc_ramp_device(netlist)}", "Vm_ramp dramp mid 0",
              f"Ngn dgn vdd 0 0 nmos_lvt nfin={GATE_FINS[0]} l=20n", "Vm_gn dgn mid 0",
              f"Ngp dgp 0 vdd vdd pmos_lvt nfin={GATE_FINS[1]} l=20n", "Vm_gp dgp mid 0"]
    out("Vm_ramp", ("ramp",), ["nramp"])
    out("Vm_gn", ("gate", "n"), ["ngn"])
    out("Vm_gp", ("gate", "p"), ["ngp"])
    prev = "0"
    for i, vm in enumerate(chain):
        lines.append(f"Hs{i} s{i} {prev} {vm} 1")
        prev = f"s{i}"
    raw = os.path.join(c.dir, "jitter_noise.raw")
    body = f"""
Vdd vdd 0 {{vdd}}
Vctrl vctrl 0 {v_lock:.5f}
Vmid mid 0 {{vdd/2}}
Vnin nin 0 dc 0 ac 1
Rnin nin 0 1k
{chr(10).join(lines)}
.options rshunt=1e12
.control
set noaskquit
op
echo "i_ramp = $&i(vm_ramp)"
echo "i_gn = $&i(vm_gn)"
echo "i_gp = $&i(vm_gp)"
echo "c_gn = $&@ngn[cgg]"
echo "c_gp = $&@ngp[cgg]"
echo "d_gn = $&@ngn[cdd]"
echo "d_gp = $&@ngp[cdd]"
noise v({prev}) vnin dec 10 1e3 2e10 1
setplot noise1
set filetype=binary
write {raw} all
.endc
"""
    fig = c.run("jitter_noise", body, 600)
    for k in ("i_ramp", "i_gn", "i_gp", "c_gn", "c_gp", "d_gn", "d_gp"):
        if k not in fig:
            fail(f"the noise run printed no {k}")
    try:
        d = rawfile.read(raw)
    except (OSError, ValueError) as x:
        fail(f"cannot read {raw}: {x}")
    f = d.get("frequency")
    if f is None or len(f) < 20:
        fail("the noise run wrote no spectrum")
    devnames = [k[len("onoise_"):-len("_1overf")] for k in d if k.startswith("onoise_") and k.endswith("_1overf")]
    if not devnames:
        fail("the noise run wrote no device contributions")
    psd = {}
    for key, members in groups.items():
        tot, fl = np.zeros(len(f)), np.zeros(len(f))
        hit = 0
        for dn in devnames:
            if any(dn == m.lower() or (m.endswith(".") and m.lower() in dn) for m in members):
                tot += d[f"onoise_{dn}"] ** 2
                fl += d[f"onoise_{dn}_1overf"] ** 2
                hit += 1
        if not hit or not np.all(np.isfinite(tot)) or np.any(tot <= 0):
            fail(f"no noise, or noise that is not a number, from {key}")
        psd[key] = (np.maximum(tot - fl, 0.0), fl)
    return dict(f=np.asarray(f), psd=psd, op=fig, devs=devs)


# ---------------------------------------------------------------- the budget's arithmetic
def loop_of(row, blocks):
    """(G(s) at s = j 2 pi f: a function, f_out, N, Kpd, Kvco, filter) of the channel's loop,
    as model/linear.py builds it."""
    pfd = linear.Pfd(blocks["pfd"]["err_ps"], blocks["pfd"]["q_fc"])
    sigma = row["pfd_ratio"] * pfd.slope50()
    kpd = sigma * (row["icp"] / ICP_TABLE) * row["i_ratio"] / (2 * math.pi)
    rz, c1, c2 = (blocks["lpf"][k] for k in ("rz", "c1", "c2"))
    td = TREF / 2 + blocks["divider"]["d75"]
    kvco, n = row["kvco"], row["n"]

    def g(f):
        s = 2j * math.pi * np.asarray(f, float)
        return kpd * linear.z_filter(s, rz, c1, c2) * (2 * math.pi * kvco / s) / n * np.exp(-s * td)
    return g, n * FREF, n, kpd, kvco, (rz, c1, c2)


def vco_free(ring, nz, f):
    """The free-running ring's S_phi(f), (thermal, flicker), rad^2/Hz, at offsets f."""
    x = np.asarray(ring["x_bias"])
    fn = np.asarray(nz["f"])
    w2 = (2 * math.pi * np.asarray(f)) ** 2
    th, fl = np.zeros(len(f)), np.zeros(len(f))
    per = {}
    for name, d, g, s, b, rest in nz["devs"]:
        heff = h_at(ring["isf"], d, x) - h_at(ring["isf"], s, x)
        sth = np.array([np.interp(ring["f0"], fn, nz["psd"][("ring", name, d, s, j)][0])
                        for j in range(BIAS_POINTS)])
        sfl = np.array([np.exp(np.interp(np.log(f), np.log(fn), np.log(np.maximum(
            nz["psd"][("ring", name, d, s, j)][1], 1e-60)))) for j in range(BIAS_POINTS)])
        a = np.mean(heff ** 2 * sth) / w2
        b_ = np.mean(heff[:, None] * np.sqrt(sfl), axis=0) ** 2 / w2
        th += a
        fl += b_
        per[name] = (float(np.sqrt(np.mean(heff ** 2))), float(abs(np.mean(heff))))
    return th, fl, per


def gate_edge(nz, vdd, wire):
    """Per gate edge: (sigma_t^2 white, S_t,fl(f) function) of the edge-rate estimate."""
    op, fn = nz["op"], nz["f"]
    c_l = op["c_gn"] + op["c_gp"] + op["d_gn"] + op["d_gp"] + wire
    var, fls = [], []
    for side in ("n", "p"):
        i_on = abs(op[f"i_g{side}"])
        t_tr = c_l * vdd / 2 / i_on
        wth, wfl = nz["psd"][("gate", side)]
        s_th = float(np.interp(1e9, fn, wth))
        var.append(s_th * t_tr / (2 * i_on ** 2))
        fls.append((wfl, (t_tr / i_on) ** 2))
    def s_fl(f):
        return np.mean([np.exp(np.interp(np.log(f), np.log(fn), np.log(np.maximum(w, 1e-60)))) * k
                        for w, k in fls], axis=0)
    return float(np.mean(var)), s_fl, c_l


def dtc_edge(nz, blocks, vdd):
    """The ramp: (sigma_t^2, S_t,fl(f) function, t_r, I). The ramp's run is taken as the DTC's
    whole delay at the middle code (an upper bound: the gates' delay is part of it)."""
    op, fn = nz["op"], nz["f"]
    i_r = abs(op["i_ramp"])
    t_r = float(np.interp(128, blocks["dtc"]["codes"], blocks["dtc"]["delay"]))
    wth, wfl = nz["psd"][("ramp",)]
    s_th = float(np.interp(1e9, fn, wth))
    c_ramp = i_r * t_r / (vdd / 2)
    temp = float(env("SIGNOFF_TEMP", "25")) + 273.15
    var = s_th * t_r / (2 * i_r ** 2) + K_B * temp * c_ramp / i_r ** 2

    def s_fl(f):
        return np.exp(np.interp(np.log(f), np.log(fn), np.log(np.maximum(wfl, 1e-60)))) * (t_r / i_r) ** 2
    return var, s_fl, t_r, i_r


def pulse_width(blocks, row):
    """The pump's on time a cycle in lock: the charge at the PFD's balance point +-2 ps over
    the pump's current at the table's code (the pulse stretch sets it)."""
    pfd = linear.Pfd(blocks["pfd"]["err_ps"], blocks["pfd"]["q_fc"])
    x0 = row.get("x0_ps", 0.0) * 1e-12
    q = (abs(float(pfd.Q(x0 + 2e-12))) + abs(float(pfd.Q(x0 - 2e-12)))) / 2
    bp = blocks["bias"]
    i128 = float(np.interp(blocks["vdd"] / 2, bp["v"], (np.asarray(bp["i_up"]) + np.asarray(bp["i_dn"])) / 2))
    return q / i128


def budget(blocks, ring, nz, row, temp_c):
    """Every source's output S_phi(f) on F_OUT, the integrals, and the PFD's random error."""
    g, f_out, n, kpd, kvco, (rz, c1, c2) = loop_of(row, blocks)
    kt = K_B * (temp_c + 273.15)
    vdd = blocks["vdd"]
    fn = nz["f"]

    def spectra(f):
        f = np.asarray(f, float)
        gg = g(f)
        e = np.abs(1 / (1 + gg)) ** 2                 # error transfer
        hh = np.abs(n * gg / (1 + gg)) ** 2           # reference phase to output phase
        w = 2 * math.pi * f
        th, fl, _ = vco_free(ring, nz, f)
        out = {"VCO thermal": (th * e, "own"), "VCO flicker": (fl * e, "own")}
        d = pulse_width(blocks, row) / TREF
        cp = 0.0
        for side in ("u", "d"):
            wth, wfl = nz["psd"][("pump", side)]
            sfl = np.exp(np.interp(np.log(f), np.log(fn), np.log(np.maximum(wfl, 1e-60))))
            cp = cp + 0.5 * (d * float(np.interp(1e6, fn, wth)) + d * d * sfl)
        out["pump"] = (cp / kpd ** 2 * hh, "own")
        s = 1j * w
        zc1, zc2 = 1 / (s * c1), 1 / (s * c2)
        vrz = 4 * kt * rz * np.abs(zc2 / (rz + zc1 + zc2)) ** 2
        out["filter Rz"] = (vrz * (2 * math.pi * kvco / w) ** 2 * e, "own")
        to_out = (2 * math.pi * f_out) ** 2 * hh / n ** 2
        var_r, fl_r, _, _ = dtc_edge(nz, blocks, vdd)
        var_g, fl_g, _ = gate_edge(nz, vdd, float(env("SIGNOFF_WIRE_CAP", "1.5e-16")))
        st_dtc = 2 * (var_r + N_GATES["dtc"] * var_g) / FREF + fl_r(f) + N_GATES["dtc"] * fl_g(f)
        out["DTC"] = (st_dtc * to_out, st_dtc)
        st_ref = 2 * 10 ** (REF_FLOOR_DBC / 10) / (2 * math.pi * FREF) ** 2 * np.ones(len(f))
        out["reference"] = (st_ref * to_out, st_ref)
        ng = N_GATES["divider"] + N_GATES["pfd"]
        st_div = ng * (2 * var_g / FREF + fl_g(f))
        out["divider+PFD"] = (st_div * to_out, st_div)
        return out, e, f_out

    spec, _, _ = spectra(F_OUT)
    jit = {k: math.sqrt(np.trapezoid(v[0], F_OUT)) / (2 * math.pi * f_out) for k, v in spec.items()}
    total = math.sqrt(sum(j ** 2 for j in jit.values()))
    sp2, e2, _ = spectra(F_PFD)
    se = np.zeros(len(F_PFD))
    for k, (s_out, s_in) in sp2.items():
        se += s_out / (2 * math.pi * f_out) ** 2 if isinstance(s_in, str) else s_in * e2
    pfd_sigma = math.sqrt(np.trapezoid(se, F_PFD))
    th, fl, per = vco_free(ring, nz, F_OUT)
    return dict(f=F_OUT, spectra={k: v[0] for k, v in spec.items()}, vco_free=th + fl, jitter=jit,
                total=total, pfd_sigma=pfd_sigma, f_out=f_out, heff=per,
                pulse_ps=pulse_width(blocks, row) * 1e12)


def dbc(s_phi):
    return 10 * np.log10(np.maximum(np.asarray(s_phi) / 2, 1e-300))


def simulate(c, rows, log=print):
    """The budget's two runs at the corner, on the worst channel of rows: the ring with its kicks
    and the noise run. Returns {row, ring, noise}."""
    row = worst_channel(rows)
    netlist = env("SIGNOFF_NETLIST")
    log(f"model: jitter budget (an ESTIMATE): runs at {row['name']}'s lock point, the least bandwidth "
        f"({row['bw'] / 1e6:.2f} MHz; Kvco {row['kvco'] / 1e9:.2f} GHz/V), band {row['band']}, "
        f"v_lock {row['v_lock']:.3f} V, icp {row['icp']}")
    ring = ring_run(c, row["band"], row["v_lock"], row["f_ghz"] * 1e9)
    log(f"model: jitter: ring run at {ring['f0'] / 1e9:.4f} GHz, {len(NODES) * KICKS_PER_NODE} kicks of "
        f"{DQ * 1e15:.1f} fC; settled edges agree within {ring['edge_spread_fs']:.1f} fs between kicks")
    xx = np.linspace(0, 1, 400, endpoint=False)
    for n in NODES:
        hx = h_at(ring["isf"], n, xx)
        log(f"model: jitter: ISF h_{n}: rms {np.sqrt(np.mean(hx ** 2)) * 1e-15:.4f} rad/fC, "
            f"dc {np.mean(hx) * 1e-15:+.4f} rad/fC, peak {np.max(np.abs(ring['isf'][n]['h'])) * 1e-15:.4f} rad/fC")
    nz = noise_run(c, ring, row["v_lock"], row["icp"], netlist)
    return dict(row=row, ring=ring, noise=nz)


def band_channels(sims, rows):
    """The channels in the runs' band whose lock point lies within V_NEAR of the runs'."""
    b, v = sims["row"]["band"], sims["row"]["v_lock"]
    return [r for r in rows if r.get("band") == b and "bw" in r and "kvco" in r
            and abs(r["v_lock"] - v) <= V_NEAR]


def worst_in_band(blocks, sims, rows):
    """(row, budget) of the channel near the runs with the largest jitter, the same for the PFD's
    random error, and the span of their lock points about the runs' (V)."""
    temp_c = float(env("SIGNOFF_TEMP"))
    cands = band_channels(sims, rows) or [sims["row"]]
    out = [(r, budget(blocks, sims["ring"], sims["noise"], r, temp_c)) for r in cands]
    span = max(abs(r["v_lock"] - sims["row"]["v_lock"]) for r in cands)
    return max(out, key=lambda x: x[1]["total"]), max(out, key=lambda x: x[1]["pfd_sigma"]), span


def report(c, blocks, sims, row, log=print):
    """The budget on row's loop from the runs in sims (same band and lock point); logs every
    source, writes jitter_budget.json in the run folder, returns the budget's dict."""
    ring, nz = sims["ring"], sims["noise"]
    temp_c = float(env("SIGNOFF_TEMP"))
    b = budget(blocks, ring, nz, row, temp_c)
    log(f"model: jitter ESTIMATE on {row['name']} (band {row['band']}, icp {row['icp']}, bw {row['bw'] / 1e6:.2f} MHz, "
        f"{b['f_out'] / 1e9:.4f} GHz), each source through its transfer, 10 kHz-100 MHz:")
    for k, v in b["jitter"].items():
        log(f"model: jitter:   {k:12s} {v * 1e12:6.3f} ps rms")
    log(f"model: jitter:   {'rss':12s} {b['total'] * 1e12:6.3f} ps rms; random per-cycle error at the PFD "
        f"{b['pfd_sigma'] * 1e12:.3f} ps (10 kHz-{FREF / 2e6:.0f} MHz)")
    log(f"model: jitter: pump on {b['pulse_ps']:.1f} ps a cycle; reference floor {REF_FLOOR_DBC:.0f} dBc/Hz "
        "assumed (no noise is given for the reference input)")
    vg, _, c_l = gate_edge(nz, blocks["vdd"], float(env("SIGNOFF_WIRE_CAP", "1.5e-16")))
    vr, _, t_r, i_r = dtc_edge(nz, blocks, blocks["vdd"])
    log(f"model: jitter: white edge noise: a gate edge {math.sqrt(vg) * 1e15:.1f} fs rms ({c_l * 1e15:.2f} fF "
        f"load), the DTC's ramp {math.sqrt(vr) * 1e15:.1f} fs rms ({t_r * 1e12:.0f} ps at {i_r * 1e6:.0f} uA)")
    i1 = int(np.argmin(np.abs(F_OUT - 1e6)))
    log(f"model: jitter: free-running ring at 1 MHz {dbc(b['vco_free'][i1]):.1f} dBc/Hz; "
        f"closed loop at 1 MHz {dbc(sum(v[i1] for v in b['spectra'].values())):.1f} dBc/Hz")
    with open(os.path.join(c.dir, "jitter_budget.json"), "w") as f:
        json.dump(dict(corner=c.name, channel=row["name"], f_out=b["f_out"], band=row["band"],
                       icp=row["icp"], kvco=row["kvco"], bw=row["bw"], f=b["f"].tolist(),
                       l_dbc={k: dbc(v).tolist() for k, v in b["spectra"].items()},
                       free_dbc=dbc(b["vco_free"]).tolist(),
                       jitter_ps={k: v * 1e12 for k, v in b["jitter"].items()},
                       total_ps=b["total"] * 1e12, pfd_sigma_ps=b["pfd_sigma"] * 1e12,
                       isf=ring["isf"], dq=DQ, ref_floor_dbc=REF_FLOOR_DBC), f, indent=1)
    return b
