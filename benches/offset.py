#!/usr/bin/env python3
"""Command bench `offset`: the lock point and the gain step's ratio under mismatch, at one corner.

ASAP7 has no mismatch models, so the bench draws its own: every transistor of the cells in the
lock point's path gets an instance threshold offset delvtrand from N(0, vt_sigma)
(numpy.random.default_rng(seed), one draw a device in netlist order), over the fixed SEEDS
(1 to 20). BSIM-CMG through OSDI takes delvtrand as an instance parameter: +15 mV moved an
nmos_lvt's threshold by 15 mV and its current by 19 % at vdd/2 in a check by hand. Run by
signoff once a corner in $SIGNOFF_DIR, with $SIGNOFF_HEADER (models, .temp, the corner's
.params), $SIGNOFF_NETLIST (the leaf cells) and SIGNOFF_VT_SIGMA. Steps:

 1. per seed, a copy of each cell (pfd, signflop, lockwin, cp, bias, and the drivers of
    the PFD's inputs) named <cell>_<tag>, every transistor with its delvtrand; the nominal copy
    (tag nom) has none. The drivers are the devices of the cells that drive the PFD's inputs in
    the loop: the DTC's output stage (its two inverters from n2 to ref_d) and the MMD's output
    buffer (the last 2/3 cell's two inverters from q to fb), with their wire loads.
 2. the lock point, one transient a rig (nominal and each seed; a deck of many rigs found no
    operating point at ff, -40 C). Each rig is
    the drivers, PFD, sign flop, lock window, pump at ICP_LOCK with its clamp open and bias, as
    analog/pdcp.sp wires them, with vctrl held by a source at vdd/2: vbs, the window's middle,
    where band search leaves the loop, standing in for the channel's own lock voltage. n2 and q
    are ideal 20 ps and 15 ps edges; a short run of a cycle and the next rising edges first
    measures the rig's drivers' delays, then one cycle a point steps the error at its PFD inputs
    over ERRORS_PS (zero first, from the operating point). The cycle is compressed to T_CYCLE, and n2 and q
    are high for T_HIGH only (the PFD has reset and the pulses have ended long before), so
    that the latches of the sign flop and the lock window resolve inside the cycle's window
    of short steps; each cycle's charge is the integral of the source's current over the
    cycle, plus the idle current at its end over the rest of a reference period, so that
    leakage counts as in a 3.2 ns cycle. Time steps: at most T_MAX_STEP, and breakpoints (a
    source with no load) at the spacings of RISE_WIN round each cycle's rising and falling
    edges; a run that stops inside its transient is run again with the safe steps of STEPS.
    A rig's lock point is where its charge(error) crosses zero, the error measured at the PFD's
    inputs (fb's rise minus ref_d's at vdd/2, ref_d leading positive). The PFD may have a dead
    zone (no charge over an interval), so the crossing is the middle of the interval between
    the error where the charge last sits at or below -q_tol and where it first reaches +q_tol,
    each interpolated between the measured points; q_tol is Q_TOL_PS times the nominal curve's
    smaller outer slope (its pulse current as the PFD passes it), one charge for every seed. A
    curve that does not cross inside the sweep, or crosses back, has no lock point; if a seed has
    none, spe_ps is not printed (its row fails as not measured) and the seeds without one are
    counted.
 3. the gain step's ratio, one DC operating point a tag: at each code of GAIN_CODES the pump in
    the loop (clamp open, vctrl held at vdd/2) with UP on and with DN on, and in the gain step
    (hold and kstep high, vctrl free) its step above the clamp's reference level (kstep low),
    vctrl(code) - v_ref = I_core * Rcal; iu from a nominal bias cell for every pump (the same
    iu feeds the loop and the gain step, so it divides out). The loop's gain goes as the pulse
    current (the mean of UP and DN) and the gain step sets it by the step, so the loop gain
    after the gain step goes as their ratio; a seed's gain error is its ratio over the
    nominal's at the same code, minus 1. Where a seed's step at a code lies outside the steps
    that the table's codes give the nominal pump (STEP_RANGE of them), or is clipped (it falls
    short of the DN current through Rcal by more than STEP_CLIP against the nominal's ratio:
    the clamp's buffer runs out of range), the gain step would pick another code for that seed:
    the point is counted and left out of gain_err_*, while its UP/DN part, (1 + UP/DN) / 2 over
    the nominal's, is kept in gain_err_updn_*.
Figures (`name = number`):
   spe_ps                 |mean| + 3 sigma of the seeds' lock points (the row spe_mismatch),
                          only when every seed has one
   spe_mean_ps            mean of the seeds' lock points (with spe_ps)
   spe_sigma_ps           their standard deviation, ddof 1 (with spe_ps)
   spe_locked_mean_ps, spe_locked_sigma_ps  the same over the seeds that have a lock point,
                          printed instead when some have none (information)
   seeds_without_lock_point  seeds whose charge does not cross zero once inside the sweep
   skew_mean_ps, skew_sigma_ps  the drivers' path skew (fb's path delay less ref_d's, against
                          the nominal's) over the seeds
   spe_inputs_ps          |mean| + 3 sigma of the lock points referred to the drivers' inputs
                          (lock point less skew), with spe_ps (information)
   spe_nominal_ps         the nominal rig's lock point
   leak_ps_max            the largest idle current over the seeds, as ps of its pulse current
                          over a reference period (the leakage share of the static phase error)
   gain_err_max_pct       the largest |gain error| over the seeds' points in range
   gain_err_sigma_pct     the largest standard deviation over seeds of the gain error at a code
   gain_err_updn_max_pct  the largest |UP/DN part| over every seed and code
   gain_err_updn_sigma_pct its largest standard deviation at a code
   gain_err_dn_max_pct    the DN current alone over the step (the half the gain step uses)
   gain_points_out_of_range  points whose step lies outside the table's range or is clipped
   gain_points_clipped    of those, the clipped ones
   seeds                  the number of seeds
A simulation that fails makes the script exit non-zero, and a figure it cannot reach is not
printed.
"""
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import phase  # noqa: E402
import rawfile  # noqa: E402
from blocks import TREF, Corner, env  # noqa: E402

BENCH = "offset"
SEEDS = tuple(range(1, 21))    # fixed; seed k draws with numpy.random.default_rng(k)
CELLS = ("pfd", "signflop", "lockwin", "cp", "bias")   # drawn in this order, then the drivers
ICP_LOCK = 28                   # the pump code of the lock point: the loop's code at tt
GAIN_CODES = (25, 60)           # the pump table's codes at its ends (the gain step lands in 25-60)
GAIN_CODE_START = 40            # DC sweeps start here (a fresh operating point at low codes fails at ff)
STEP_RANGE = (0.8, 1.25)        # a seed's step is in range within these shares of the nominal's at 25 and 60
STEP_CLIP = 0.10                # a step off the DN current (over the nominal's ratio) by more is clipped
# Errors of the sweep (ps, ref_d leading positive): dense where the PFD's zero may move.
ERRORS_PS = (-5.0, -4.0, -3.0, -2.0, -1.0, 0.0, 1.0, 2.0, 3.0)
T_CYCLE = 1.2e-9                # compressed cycle (a reference period is 3.2 ns)
T_FIRST = 0.1e-9                # first q edge
T_HIGH = 0.15e-9                # n2 and q high time: the PFD has reset, and the pulses have ended, well before
T_EDGE_REF = 20e-12             # n2's edges (the DTC's threshold stage)
T_EDGE_Q = 15e-12               # q's edges (the last 2/3 cell)
T_MAX_STEP = 40e-12             # largest step between edges (20 ps in the safe steps below)
T_CORNER = 3e-12                # breakpoint interval over the first T_FIRST (from the operating point)
T_DELAYS = 60e-12               # the delay run ends this long after its second cycle's rising edges
# windows (start before the earlier source edge, end after the later edge at the PFD, corner
# spacing): fine over the edges and the pulses, coarser over the PFD's reset and precharge,
# and 5 ps over the falling edges, after which the sign flop's and the lock window's latches
# resolve (no charge moves there; the falls need short steps only so that the DTC stage's n3
# does not stop the run: 10 ps, and 8 ps with nothing after, stopped runs at ff)
RISE_WIN = ((-15e-12, 60e-12, 3e-12), (60e-12, T_HIGH - 20e-12, 10e-12),
            (T_HIGH - 20e-12, T_HIGH + 60e-12, 5e-12))
# the safe steps, taken again when a run with the ones above stops in its transient: 3 ps over
# the falls and 10 ps after them, at most 20 ps (the same charges within 0.2 aC where both pass)
RISE_WIN_SAFE = ((-15e-12, 60e-12, 3e-12), (60e-12, T_HIGH - 20e-12, 10e-12),
                 (T_HIGH - 20e-12, T_HIGH + 60e-12, 3e-12), (T_HIGH + 60e-12, T_HIGH + 140e-12, 10e-12))
STEPS = ((RISE_WIN, T_MAX_STEP), (RISE_WIN_SAFE, 20e-12))
FALL_WIN = ()
# aids to the operating point, tried in turn until ngspice passes (at ff, -40 C, seeds 3, 4 and
# 13 each failed gmin and source stepping under one set and passed under another)
OP_AIDS = (("ic", "rshunt"), ("ic",), ("rshunt",), ())
GAIN_AIDS = ((), ("rshunt",))   # the same for the gain decks (seed 5 at ff)
Q_TOL_PS = 0.25                 # the dead zone's threshold, ps of pump current
QUIET = 0.25e-9                 # the idle current is read over the last QUIET of a cycle's window


def say(msg):
    print(f"{BENCH}: {msg}", flush=True)


def fail(msg):
    sys.exit(f"{BENCH}: {msg}")


# ---------------------------------------------------------------- netlists

def subckt_lines(text, name):
    """The body of .subckt name (continuations joined, comments and blank lines dropped) and its
    header line."""
    text = re.sub(r"\n\+", " ", text)
    m = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\b(.*?)$(.*?)^\.ends\b", text)
    if not m:
        fail(f"the netlist has no .subckt {name}")
    body = []
    for line in m.group(2).splitlines():
        line = " ".join(re.sub(r"\s\$.*$", "", line).split())
        if line and not line.startswith("*"):
            body.append(line)
    return m.group(1).strip(), body


def is_transistor(line):
    toks = line.split()
    return toks[0][0] in "Nn" and len(toks) >= 6 and re.fullmatch(r"[np]mos_\w+", toks[5].lower())


def with_offset(line, dvt):
    return f"{line} delvtrand={dvt:.6e}"


def driver_lines(text):
    """The PFD's input drivers from the cells: the DTC's devices and wires that drive n3 and
    ref_d (input n2), the 2/3 cell's that drive qb and ckout (input q; ckout is fb). Checked to be
    two inverter pairs each."""
    out = []
    for cell, nets, rename in (("dtc", ("n3", "ref_d"), {}), ("div23", ("qb", "ckout"), {"ckout": "fb"})):
        _, body = subckt_lines(text, cell)
        devs = [l for l in body if is_transistor(l) and l.split()[1] in nets]
        caps = [l for l in body if l[0] in "Cc" and l.split()[1] in nets]
        if len(devs) != 4 or len(caps) != 2:
            fail(f"the {cell} cell's drivers of {nets} are {len(devs)} devices and {len(caps)} wires, "
                 "not two inverters and their wires")
        for l in devs + caps:
            toks = l.split()
            toks[0] = f"{toks[0]}_{cell}"
            for i in range(1, 5 if l[0] in "Nn" else 3):
                toks[i] = rename.get(toks[i], toks[i])
            out.append(" ".join(toks))
    return out


def seeded_library(text, tag, rng, sigma):
    """Copies of CELLS and of the drivers named <cell>_<tag>; with rng, every transistor gets
    delvtrand drawn from N(0, sigma). Returns (text, number of transistors given an offset)."""
    out, n = [], 0
    for cell in CELLS:
        head, body = subckt_lines(text, cell)
        out.append(f".subckt {cell}_{tag} {head}")
        for line in body:
            if rng is not None and is_transistor(line):
                line = with_offset(line, rng.normal(0.0, sigma))
                n += 1
            out.append(line)
        out.append(".ends")
    out.append(f".subckt drv_{tag} n2 q ref_d fb vdd vss")
    for line in driver_lines(text):
        if rng is not None and is_transistor(line):
            line = with_offset(line, rng.normal(0.0, sigma))
            n += 1
        out.append(line)
    out.append(".ends")
    return "\n".join(out) + "\n", n


def code_bits(code):
    return [(code >> i) & 1 for i in range(8)]


def rig(tag):
    """One lock-point rig: the drivers, PFD, sign flop, lock window, pump at ICP_LOCK (clamp
    open) and bias, as analog/pdcp.sp wires them; ports n2, q, vctrl, vdd."""
    icp = " ".join("vdd" if b else "0" for b in code_bits(ICP_LOCK))
    return f"""
.subckt rig_{tag} n2 q vctrl vdd
Xdrv n2 q ref_d fb vdd 0 drv_{tag}
* the route from the DTC's output stage to the PFD, and fb's from the MMD into the PFD's side
Cw_ref_d ref_d 0 {{wire_cap_dtc}}
Cw_fb fb 0 {{wire_cap_pfd}}
Xpfd ref_d fb up upb dn dnb vdd 0 pfd_{tag}
Xsf up dn fb early fired vdd 0 signflop_{tag}
Xlw up dn fb outwin vdd 0 lockwin_{tag}
Xcp up upb dn dnb {icp} iu 0 0 0 vbs vctrl vdd 0 cp_{tag}
Xb iu vbs vdd 0 bias_{tag}
Cw_upb upb 0 {{wire_cap}}
Cw_dnb dnb 0 {{wire_cap}}
Cw_iu iu 0 {{wire_cap}}
Cw_vbs vbs 0 {{wire_cap}}
.ends
"""


# ---------------------------------------------------------------- sources

def pwl(points):
    pts = " ".join(f"{t:.6e} {v:.6g}" for t, v in points)
    return f"pwl({pts})"


def pulses(rises, high, tr, vdd):
    """A pulse train whose rising edges cross vdd/2 at rises, high for `high`."""
    pts = [(0.0, 0.0)]
    for t in rises:
        pts += [(t - tr / 2, 0.0), (t + tr / 2, vdd), (t + high - tr / 2, vdd), (t + high + tr / 2, 0.0)]
    return pwl(pts)


def corners(windows, t_end):
    """A source of no load with corners at the given spacing inside each window (a, b, dt):
    breakpoints, which ngspice meets with short steps. Overlapping windows take the finer."""
    grid = []
    for a, b, dt in windows:
        grid += list(np.arange(a, b, dt))
    grid = np.sort(np.array(grid))
    keep, last = [], -1.0
    for t in grid:
        if 0 < t < t_end and t - last >= 1e-12:
            keep.append(t)
            last = t
    pts = [(0.0, 0.0)] + [(t, i % 2) for i, t in enumerate(keep, 1)] + [(t_end, 0.0)]
    return pwl(pts)


# ---------------------------------------------------------------- the lock point

def cycle_times(errors_ps, d_ref, d_fb):
    """q's rising edges (vdd/2) and a rig's n2's, so that its ref_d leads its fb by each error,
    given its drivers' delays."""
    tq = T_FIRST + T_CYCLE * np.arange(len(errors_ps))
    tn = tq + d_fb - d_ref - np.asarray(errors_ps) * 1e-12
    return tq, tn


def lock_deck(c, tags, errors_ps, d_ref, d_fb, raw, t_end, aids, steps=STEPS[0]):
    """Every rig with its own n2 source (its error placed with its own drivers' delays, dicts
    by tag) and q shared; the windows of short steps cover every rig's edges."""
    high = T_HIGH
    tq = cycle_times(errors_ps, 0.0, 0.0)[0]
    tn = {t: cycle_times(errors_ps, d_ref[t], d_fb[t])[1] for t in tags}
    d_max = max(max(d_ref.values()), max(d_fb.values()))
    wins = [(0.0, T_FIRST, T_CORNER)]
    for k, a in enumerate(tq):
        lo = min([a] + [tn[t][k] for t in tags])
        hi = max([a] + [tn[t][k] for t in tags]) + d_max
        wins += [(lo + t0, hi + t1, dt) for t0, t1, dt in steps[0]]
        wins += [(lo + high + t0, hi + high + t1, dt) for t0, t1, dt in FALL_WIN]
    rigs = "\n".join(f"Vn2_{t} n2_{t} 0 {pulses(tn[t], high, T_EDGE_REF, c.vdd)}\n"
                     f"Xr_{t} n2_{t} q vc_{t} vdd rig_{t}\nVh_{t} vc_{t} 0 {{vdd/2}}" for t in tags)
    saves = " ".join(f"v(xr_{t}.ref_d) v(xr_{t}.fb) i(vh_{t})" for t in tags)
    ics = "\n".join(f".ic v(xr_{t}.xsf.so1)=0 v(xr_{t}.xsf.so2)={{vdd}}" for t in tags)
    return f"""
.include offset_lib.sp
{''.join(rig(t) for t in tags)}
Vdd vdd 0 {{vdd}}
Vq q 0 {pulses(tq, high, T_EDGE_Q, c.vdd)}
Vstp stp 0 {corners(wins, t_end) if wins else 0}
{rigs}
* abstol 100 pA: the held vctrl's branch stopped the pfd bench with "timestep too small";
* KLU: 142 s against Sparse's 219 s for three cycles of 21 rigs in one deck;
* the operating point's aids (OP_AIDS): rshunt 1 Tohm; the sign flop's comparator held decided
* (with fb low its inputs are equal, a balance no chip holds; settle.py)
{ics if "ic" in aids else ""}
.options method=trap abstol=1e-10 klu{" rshunt=1e12" if "rshunt" in aids else ""}
.save {saves}
.control
set filetype=binary
tran 0.5p {t_end:.6e} 0 {steps[1]:.2e}
write {raw} {saves}
rusage time traniter tranpoints
.endc
"""


def read_raw(path):
    try:
        return rawfile.read(path)
    except (OSError, ValueError) as x:
        fail(f"cannot read {path}: {x}")


def try_ngspice(path, log_path, timeout_s):
    """One ngspice run, judged as blocks.ngspice judges it; returns (log text, None) or
    (log text, the reason it failed)."""
    with open(log_path, "w") as log:
        try:
            r = subprocess.run(["ngspice", "-b", path], stdout=log, stderr=subprocess.STDOUT,
                               timeout=timeout_s, cwd=os.path.dirname(path))
        except subprocess.TimeoutExpired:
            fail(f"ngspice timed out on {path} (see {log_path})")
    text = open(log_path, errors="replace").read()
    bad = [l for l in text.splitlines()
           if re.match(r"\s*(Error|ERROR|Fatal|.*simulation\(s\) aborted|.*doAnalyses: TRAN)", l)]
    if r.returncode != 0 or bad:
        return text, f"exit {r.returncode}: {bad[:3]}"
    return text, None


def run_lock(c, name, tags, errors_ps, d_ref, d_fb, t_end=None):
    """The run with the first of OP_AIDS under which ngspice passes; each failure is printed,
    and the bench fails when none passes. It ends a quarter cycle before the next cycle's edges,
    or at t_end."""
    raw = os.path.join(c.dir, name + ".raw")
    if t_end is None:
        t_end = T_FIRST + T_CYCLE * (len(errors_ps) - 0.25)
    # each aid with the steps of STEPS in turn: a stop inside the transient (not at the operating
    # point) is run again with the same aid and the safe steps, so that the same operating point
    # gives the figures
    tries = [(aids, k) for aids in OP_AIDS for k in range(len(STEPS))]
    i = 0
    while i < len(tries):
        aids, k = tries[i]
        path = c.deck(name, lock_deck(c, tags, errors_ps, d_ref, d_fb, raw, t_end, aids, STEPS[k]))
        log, why = try_ngspice(path, os.path.join(c.dir, name + ".log"), 3600)
        if why is None:
            break
        # the failed attempt's log is kept apart; its lines are not echoed (signoff reads
        # an error line in a command's output as the run's failure)
        os.replace(os.path.join(c.dir, name + ".log"), os.path.join(c.dir, f"{name}.try{i}.log"))
        in_tran = re.search(r"Timestep too small; time =", log) is not None
        nxt = i + 1 if in_tran else next((j for j in range(i + 1, len(tries)) if tries[j][0] != aids), len(tries))
        say(f"{name}: ngspice did not pass with {' and '.join(aids) or 'no aid'}"
            f"{' and the safe steps' if k else ''} (see {name}.try{i}.log, "
            f"{'a stop in the transient' if in_tran else 'no operating point'})"
            + ("; run again" if nxt < len(tries) else ""))
        i = nxt
    else:
        fail(f"{name}: ngspice failed with every aid of {OP_AIDS} (see {path[:-3]}.log)")
    m = re.search(r"Transient timepoints\s*=\s*(\d+)", log)
    m2 = re.search(r"Total analysis time \(seconds\)\s*=\s*([0-9.]+)", log)
    say(f"{name}: {len(tags)} rigs, {len(errors_ps)} cycles, "
        f"{m.group(1) if m else '?'} time points, {m2.group(1) if m2 else '?'} s")
    return read_raw(raw)


def edges(d, tag, n, vdd):
    t = d["time"]
    tr = phase.crossings(t, d[f"v(xr_{tag}.ref_d)"], vdd / 2)
    tf = phase.crossings(t, d[f"v(xr_{tag}.fb)"], vdd / 2)
    if len(tr) != n or len(tf) != n:
        fail(f"rig {tag}: {len(tr)} ref_d and {len(tf)} fb edges, not {n}")
    return tr, tf


def delays(c, tags):
    """Every rig's drivers' delays (n2 to ref_d, q to fb, at vdd/2), from a run of two cycles
    with n2 and q together that ends T_DELAYS after the second cycle's rising edges; the second
    is read (the first, from the operating point, was up to 0.22 ps off in the skew at ff).
    Two dicts by tag."""
    errs = (0.0, 0.0)
    zero = {t: 0.0 for t in tags}
    d = run_lock(c, f"offset_delays_{'_'.join(tags)}", tags, errs, zero, zero,
                 T_FIRST + T_CYCLE * (len(errs) - 1) + T_DELAYS)
    tq, tn = cycle_times(errs, 0.0, 0.0)
    d_ref, d_fb = {}, {}
    for t in tags:
        tr, tf = edges(d, t, len(errs), c.vdd)
        d_ref[t], d_fb[t] = float(tr[-1] - tn[-1]), float(tf[-1] - tq[-1])
    return d_ref, d_fb


def cycle_charges(d, tag, tq, vdd):
    """Per cycle: the error at the PFD's inputs (ps), the charge pulled out of vctrl (fC; UP's
    sense, positive when ref_d leads) over a reference period, and the idle current (A)."""
    t = d["time"]
    tr, tf = edges(d, tag, len(tq), vdd)
    err = (tf - tr) * 1e12
    i = -d[f"i(vh_{tag})"]
    q = np.zeros(len(tq))
    idle = np.zeros(len(tq))
    for k, t0 in enumerate(tq):
        a, b = t0 - 0.25 * T_CYCLE, t0 + 0.75 * T_CYCLE
        sel = (t >= a) & (t <= b)
        quiet = (t >= b - QUIET) & (t <= b)
        if sel.sum() < 10 or quiet.sum() < 2:
            fail(f"rig {tag}: cycle {k} has too few time points")
        idle[k] = np.trapezoid(i[quiet], t[quiet]) / (t[quiet][-1] - t[quiet][0])
        q[k] = (np.trapezoid(i[sel], t[sel]) + idle[k] * (TREF - (t[sel][-1] - t[sel][0]))) * 1e15
    return err, q, idle


def lock_point(err, q, q_tol):
    """The error where the charge crosses zero: the middle between the last crossing of -q_tol
    (from below) and the first of +q_tol, each interpolated; None if the sweep does not hold
    both or they come in the wrong order (a curve that crosses back)."""
    o = np.argsort(err)
    e, qq = err[o], q[o]
    neg = np.nonzero(qq <= -q_tol)[0]
    pos = np.nonzero(qq >= q_tol)[0]
    if len(neg) == 0 or len(pos) == 0:
        return None
    i_n, i_p = neg[-1], pos[0]
    if i_n >= i_p or i_n + 1 >= len(e) or i_p == 0:
        return None
    if np.any(qq[i_p:] < -q_tol) or np.any(qq[:i_n + 1] > q_tol):
        return None
    ea = e[i_n] + (-q_tol - qq[i_n]) * (e[i_n + 1] - e[i_n]) / (qq[i_n + 1] - qq[i_n])
    eb = e[i_p - 1] + (q_tol - qq[i_p - 1]) * (e[i_p] - e[i_p - 1]) / (qq[i_p] - qq[i_p - 1])
    return 0.5 * (ea + eb)


# ---------------------------------------------------------------- the gain step's ratio

def icp_bits(code):
    return " ".join("vdd" if b else "0" for b in code_bits(code))


def gain_deck(tag, aids=()):
    """Ten pumps of one tag, each fed iu by a nominal bias cell (the same iu feeds the loop and
    the gain step, so it divides out; a bias cell, not an ideal source, as the operating point
    then converges): at each code of GAIN_CODES the pump in the loop (clamp open, vctrl held at
    vdd/2) with UP on and with DN on, and the pump in the gain step (hold and kstep high, vctrl
    free); and the clamp's reference level (kstep low; the core is off, so the code does not
    matter)."""
    parts = []
    for k in GAIN_CODES:
        for side, pins in (("up", "vdd 0 0 vdd"), ("dn", "0 vdd vdd 0")):
            n = f"{side}{k}"
            parts.append(f"Xb_{n} iu_{n} vb_{n} vdd 0 bias_nom\n"
                         f"X_{n} {pins} {icp_bits(k)} iu_{n} 0 0 0 vbs vc_{n} vdd 0 cp_{tag}\n"
                         f"Vl_{n} vc_{n} 0 {{vdd/2}}")
        parts.append(f"Xb_st{k} iu_st{k} vb_st{k} vdd 0 bias_nom\n"
                     f"X_st{k} 0 vdd 0 vdd {icp_bits(k)} iu_st{k} vdd vdd vdd vbs vc_st{k} vdd 0 cp_{tag}")
    k0 = GAIN_CODES[0]
    parts.append(f"Xb_ref iu_ref vb_ref vdd 0 bias_nom\n"
                 f"X_ref 0 vdd 0 vdd {icp_bits(k0)} iu_ref vdd vdd 0 vbs vc_ref vdd 0 cp_{tag}")
    echo = [f'echo "v_ref = $&v(vc_ref)"']
    for k in GAIN_CODES:
        echo += [f'echo "i_up{k} = $&i(vl_up{k})"', f'echo "i_dn{k} = $&i(vl_dn{k})"',
                 f'echo "v_st{k} = $&v(vc_st{k})"']
    return f"""
.include offset_lib.sp
Vdd vdd 0 {{vdd}}
Vbs vbs 0 {{vdd/2}}
{chr(10).join(parts)}
.options abstol=1e-13{" rshunt=1e12" if "rshunt" in aids else ""}
.control
op
{chr(10).join(echo)}
.endc
"""


def gain_point(c, tag):
    """{code: (i_up, i_dn, step)} of one tag from one operating point."""
    name = f"offset_gain_{tag}"
    for i, aids in enumerate(GAIN_AIDS):
        path = c.deck(name, gain_deck(tag, aids))
        text, why = try_ngspice(path, os.path.join(c.dir, name + ".log"), 600)
        if why is None:
            break
        # the failed attempt's log is kept apart; its lines are not echoed (signoff reads
        # an error line in a command's output as the run's failure)
        os.replace(os.path.join(c.dir, name + ".log"), os.path.join(c.dir, f"{name}.try{i}.log"))
        say(f"{name}: ngspice did not pass with {' and '.join(aids) or 'no aid'} (see {name}.try{i}.log)"
            + ("; run again with the next aid" if i + 1 < len(GAIN_AIDS) else ""))
    else:
        fail(f"{name}: ngspice failed with every aid of {GAIN_AIDS} (see {path[:-3]}.log)")
    f = {m.group(1): float(m.group(2)) for m in
         re.finditer(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)}
    out = {}
    for k in GAIN_CODES:
        keys = ("v_ref", f"i_up{k}", f"i_dn{k}", f"v_st{k}")
        if any(x not in f for x in keys):
            fail(f"the gain run of {tag} printed no {[x for x in keys if x not in f]}")
        out[k] = (abs(f[f"i_up{k}"]), abs(f[f"i_dn{k}"]), f[f"v_st{k}"] - f["v_ref"])
    return out


def gain_errors(c, tags):
    """Per seed and table code: the loop gain after the gain step over the nominal's, minus 1.
    The loop's gain goes as the pulse current (the mean of UP and DN), and the gain step sets
    it by the step (the pump's core current through Rcal), so the loop gain after the gain step
    goes as their ratio. A seed whose step at a code lies outside the steps that the table's
    codes give the nominal pump (STEP_RANGE of them) would have the gain step pick another code
    there: that point is left out of the ratio and counted. The UP/DN part, (1 + UP/DN) / 2 over
    the nominal's, is taken at every point. Returns dicts by seed of lists by code: error (None
    out of range), UP/DN part, DN alone over the step (None out of range)."""
    nom = gain_point(c, "nom")
    lo = STEP_RANGE[0] * min(v[2] for v in nom.values())
    hi = STEP_RANGE[1] * max(v[2] for v in nom.values())
    say("nom: " + ", ".join(f"code {k}: UP {u * 1e6:.3f} uA, DN {d * 1e6:.3f} uA, step {st * 1e3:.2f} mV"
                            for k, (u, d, st) in nom.items()))
    r = {k: (0.5 * (u + d) / st, d / st, u / d) for k, (u, d, st) in nom.items()}
    err, updn, dn, clipped = {}, {}, {}, 0
    for t in tags:
        if t == "nom":
            continue
        g = gain_point(c, t)
        err[t], updn[t], dn[t], notes = [], [], [], []
        for k, (u, d, st) in g.items():
            e_dn = d / st / r[k][1] - 1
            if not lo <= st <= hi:
                ok, why = False, "step out of the table's range"
            elif abs(e_dn) > STEP_CLIP:
                ok, why = False, f"step clipped (DN over step {e_dn * 100:+.1f} %)"
                clipped += 1
            else:
                ok, why = True, ""
            err[t].append(0.5 * (u + d) / st / r[k][0] - 1 if ok else None)
            dn[t].append(e_dn if ok else None)
            updn[t].append((1 + u / d) / (1 + r[k][2]) - 1)
            notes.append(f"gain {err[t][-1] * 100:+.2f} %" if ok else why)
        say(f"{t}: " + ", ".join(
            f"code {k}: UP {u * 1e6:.3f} uA, DN {d * 1e6:.3f} uA, step {st * 1e3:.2f} mV, {n}"
            for (k, (u, d, st)), n in zip(g.items(), notes)))
    return err, updn, dn, clipped


# ---------------------------------------------------------------- main

def main():
    c = Corner()
    os.makedirs(c.dir, exist_ok=True)
    sigma = float(env("SIGNOFF_VT_SIGMA"))
    if not sigma > 0:
        fail(f"vt_sigma is {sigma}: no mismatch to draw")
    text = open(c.netlist).read()
    tags = ["nom"] + [f"s{k}" for k in SEEDS]
    lib, counts = [], []
    for t in tags:
        rng = None if t == "nom" else np.random.default_rng(int(t[1:]))
        s, n = seeded_library(text, t, rng, sigma)
        lib.append(s)
        counts.append(n)
    with open(os.path.join(c.dir, "offset_lib.sp"), "w") as fh:
        fh.write("".join(lib))
    say(f"corner {c.name}: vt_sigma {sigma * 1e3:.2f} mV, seeds {', '.join(map(str, SEEDS))}; "
        f"{counts[1]} transistors a seed given delvtrand")

    # ---- the lock point
    # one rig a run: a deck of many rigs found no operating point at ff (-40 C), where each rig
    # alone finds one
    d_ref, d_fb, curves = {}, {}, {}
    errs = (0.0,) + tuple(e for e in ERRORS_PS if e != 0.0)   # zero first, from the operating point
    tq = cycle_times(errs, 0.0, 0.0)[0]
    for t in tags:
        dr, df = delays(c, [t])
        d_ref[t], d_fb[t] = dr[t], df[t]
        d = run_lock(c, f"offset_lock_{t}", [t], errs, d_ref, d_fb)
        curves[t] = cycle_charges(d, t, tq, c.vdd)
    say(f"nominal drivers: n2 to ref_d {d_ref['nom'] * 1e12:.2f} ps, q to fb {d_fb['nom'] * 1e12:.2f} ps")
    # a seed's path skew: its fb path's delay less its ref_d path's, against the nominal's
    skew = {t: ((d_fb[t] - d_ref[t]) - (d_fb["nom"] - d_ref["nom"])) * 1e12 for t in tags}
    say("driver path skew (ps): " + ", ".join(f"{t} {skew[t]:+.3f}" for t in tags if t != "nom"))
    # the threshold of the dead zone: Q_TOL_PS of the nominal curve's smaller outer slope (its
    # pulse current as the PFD passes it, fC/ps), one charge for every seed
    err, q, _ = curves["nom"]
    o = np.argsort(err)
    g_nom = min((q[o][-1] - q[o][-2]) / (err[o][-1] - err[o][-2]), (q[o][1] - q[o][0]) / (err[o][1] - err[o][0]))
    if not g_nom > 0:
        fail(f"the nominal charge does not grow with the error at the sweep's ends ({g_nom:.4g} fC/ps)")
    q_tol = Q_TOL_PS * g_nom
    lock, leak = {}, {}
    for t in tags:
        err, q, idle = curves[t]
        o = np.argsort(err)
        lock[t] = lock_point(err, q, q_tol)
        say(f"{t}: " + " ".join(f"{e:+.2f}:{x:+.4f}" for e, x in zip(err[o], q[o])) + " fC; lock point " +
            ("none in the sweep" if lock[t] is None else f"{lock[t]:+.3f} ps"))
        # idle current over a reference period, as ps of the nominal pulse current
        leak[t] = float(np.max(np.abs(idle))) * TREF / (g_nom * 1e-3) * 1e12
    if lock["nom"] is None:
        fail("the nominal rig has no lock point in the sweep")
    seeds = [t for t in tags if t != "nom"]
    locked = [t for t in seeds if lock[t] is not None]
    lp = np.array([lock[t] for t in locked])
    say(f"q_tol {q_tol * 1e3:.2f} aC; lock points (ps): " + ", ".join(
        f"{t} {'none' if lock[t] is None else f'{lock[t]:+.3f}'}" for t in seeds))

    # ---- the gain step
    gerr, gupdn, gdn, n_clip = gain_errors(c, tags)
    ge = np.array([[np.nan if x is None else x for x in gerr[t]] for t in seeds]) * 100
    ge_dn = np.array([[np.nan if x is None else x for x in gdn[t]] for t in seeds]) * 100
    gu = np.array([gupdn[t] for t in seeds]) * 100
    n_out = int(np.isnan(ge).sum())
    if n_out == ge.size:
        fail("no seed's step lies in the table's range at any code: no gain error")

    if len(locked) == len(seeds):
        mean, sd = float(lp.mean()), float(lp.std(ddof=1))
        print(f"spe_ps = {abs(mean) + 3 * sd:.4f}")
        print(f"spe_mean_ps = {mean:.4f}")
        print(f"spe_sigma_ps = {sd:.4f}")
    else:
        print(f"{BENCH}: {len(seeds) - len(locked)} of {len(seeds)} seeds have no lock point in the sweep "
              f"({min(ERRORS_PS):+.0f} .. {max(ERRORS_PS):+.0f} ps): spe_ps is not measured")
        if len(locked) > 1:
            print(f"spe_locked_mean_ps = {float(lp.mean()):.4f}")
            print(f"spe_locked_sigma_ps = {float(lp.std(ddof=1)):.4f}")
    print(f"seeds_without_lock_point = {len(seeds) - len(locked)}")
    sk = np.array([skew[t] for t in seeds])
    print(f"skew_mean_ps = {float(sk.mean()):.4f}")
    print(f"skew_sigma_ps = {float(sk.std(ddof=1)):.4f}")
    if len(locked) == len(seeds):
        # the lock point referred to the drivers' inputs (the DTC's n2 and the MMD's q)
        lp_in = lp - np.array([skew[t] for t in locked])
        print(f"spe_inputs_ps = {abs(float(lp_in.mean())) + 3 * float(lp_in.std(ddof=1)):.4f}")
    print(f"spe_nominal_ps = {lock['nom']:.4f}")
    print(f"leak_ps_max = {max(leak[t] for t in seeds):.4f}")
    print(f"gain_err_max_pct = {np.nanmax(np.abs(ge)):.4f}")
    print(f"gain_err_sigma_pct = {np.nanmax(np.nanstd(ge, axis=0, ddof=1)):.4f}")
    print(f"gain_err_updn_max_pct = {np.abs(gu).max():.4f}")
    print(f"gain_err_updn_sigma_pct = {gu.std(axis=0, ddof=1).max():.4f}")
    print(f"gain_err_dn_max_pct = {np.nanmax(np.abs(ge_dn)):.4f}")
    print(f"gain_points_out_of_range = {n_out}")
    print(f"gain_points_clipped = {n_clip}")
    print(f"seeds = {len(seeds)}")


if __name__ == "__main__":
    main()
