#!/usr/bin/env python3
"""Command bench `step`: the loop's response to a 100 ps reference phase step, on the whole
transistor deck and in the model, both started from one preset state near lock.

Run by signoff once per corner, in $SIGNOFF_DIR, with $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
The channel is the integer channel P = 8 (N = 16, 5.0 GHz): the lowest frequency, so the
ring's period is the longest and the deck's time points the fewest. Steps:

 1. the block runs of the model bench (model/measure.py: bias and pump, filter, ring, DTC, PFD
    and pump table, divider; the PFD table's run takes its edges from the DTC's), with the
    ring's curve measured only in the band that band search keeps for this channel, then the
    linear loop (model/linear.py) on this channel alone for its band, pump code (band search
    and the gain step emulated in Python) and lock voltage on the ring's cubic;
 2. the deck: analog/pll.sp's instances at the top level (benches/cycles.py, top_body), with
    the logic of an integer channel: the accumulator holds p = P - 8 and the DTC code
    g (1 - r) = g with r = 0 in every cycle, so both are fixed levels here (the code g is
    S / LSB rounded to a whole code, so that its error feedback stays at zero);
 3. its operating point with vctrl forced to the lock voltage and the MMD cut out, and a 7 ns
    short run with the pump cut off (cycles.py's preset: the oscillator side's state on a time
    point before an fb edge, the DTC's first-edge delay, the free-running frequency), with the
    band capacitors' bottom plates behind open switches started with the charge they hold in a
    running ring (from a 60 ns run of the ring alone at the band and lock voltage, 20 ns in a
    band with no open band capacitor, whose frequency over its last 10 ns first moves the lock
    voltage by its error over the ring's Kvco); if the deck runs off the channel by more than F_TOL, the lock voltage moves once
    more by the deck's error and both runs are made again;
 4. the step run from that state: ref's edges placed so that ref_d and fb coincide at the
    first edge (the first edge by the DTC's first-edge delay), every edge from K_STEP on
    STEP_PS later; T_RUN of simulated time; the phase error at the PFD each cycle
    (benches/phase.py: fb - ref_d at vdd/2, ref_d leading positive) is the response;
 5. the model (model/pll_model.sv through model/timedomain.py) on the same channel, band,
    pump code and DTC code, started from the same state: the first cycle's phase error as the
    deck's, C1's voltage above C2's as the deck's, and C2's voltage such that the model's error
    grows over the cycles before the step (2 to K_STEP) as the deck's does, so that the
    preset's own phase and frequency error are the same in both and drop out of the
    comparison (the search starts from the model's ring at the deck's free-running frequency);
    the same step at the same cycle, as many cycles;
 6. the comparison over every cycle of the run.
Prints, as `name = number`:
    error_pct        largest |deck - model| over the run's cycles, as a share of the step (%)
    deck_peak_ps     largest |error| after the step, deck (for information)
    model_peak_ps    the same, model
    deck_settle_ns   from the step to the last cycle with |error| over SETTLE_PS, deck; only
                     when the run holds SETTLE_CYCLES cycles within it after that
    model_settle_ns  the same, model
A failed simulation or build, or a run that leaves a figure unmeasurable, exits non-zero or
leaves the figure unprinted (then the row fails as not measured).
"""
import json
import os
import re
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
import cycles  # noqa: E402
import phase  # noqa: E402
import rawfile  # noqa: E402
from blocks import TREF, Corner, env, ngspice, ring_deck  # noqa: E402
from model import linear, measure, timedomain  # noqa: E402

P_STEP = 8               # integer channel N = 16, 5.0 GHz
STEP_PS = 100.0          # the reference phase step
K_STEP = 6               # ref's edges from the seventh (index 6) on come STEP_PS later
T_RUN = 0.20e-6          # simulated time of the step run
E_START_PS = 0.0         # phase error aimed at the first cycle
FB1_ROOM = 0.12e-9       # ref's first edge at least this long after the step run's start
T_PLATES = 60e-9         # the ring alone, for the open band capacitors' charge (settled by ~40 ns at ss)
PLATE_AVG = 2e-9         # ... averaged over its last 2 ns
PLATE_CHECK = 10e-9      # ... and compared with the same 10 ns earlier (printed); the ring's frequency over it
T_RING_F = 20e-9         # the ring alone in a band with no open band capacitor: its frequency only
T_PRE = 7e-9             # the short run with the pump cut off (as cycles.py)
F_TOL = 2e-4             # the deck's free-running error that moves the lock voltage once
T_MAX_STEP = 3e-12       # largest step of the deck's runs (2.5 ps against 2 ps moved error_pct by 0.05 at tt)
PRESET_TOL_PS = 0.02     # the model's pre-step growth matched to the deck's within this
SETTLE_PS = 10.0         # settled: |error| within a tenth of the step
SETTLE_CYCLES = 8        # ... for at least this many cycles before the run ends
VCTRL_AFTER = 0.3e-9     # the deck's vctrl is printed this long after each ref_d edge
SAVED = ["v(ref)", "v(ref_d)", "v(fb)", "v(up)", "v(dn)", "v(vctrl)", "v(xlpf.nz)"]


def fail(msg):
    sys.exit(f"step: {msg}")


# ---------------------------------------------------------------- the deck

def logic_lines(c, p_int, code):
    """The integer channel's logic as fixed levels: p = P - 8 to the MMD, the DTC code."""
    p = p_int - 8
    lines = [f"Vp{i} p{i} 0 {c.vdd * (p >> i & 1)}" for i in range(3)]
    lines += [f"Vdtc{i} dtc{i} 0 {c.vdd * (code >> i & 1)}" for i in range(8)]
    return "\n".join(lines)


def deck_body(c, band, icp, code, ref_line, op=False, cut_pump=False, v_force=None):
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
{cycles.top_body(op=op, cut_pump=cut_pump)}
{force}
* the integer channel's logic: p and the DTC code held
{logic_lines(c, P_STEP, code)}
* abstol 100 pA: the sources that drive only gates carry pA of gate leakage
.options method=trap abstol=1e-10
"""


def operating_point(c, band, icp, code, v_lock):
    raw = os.path.join(c.dir, "step_op.raw")
    body = deck_body(c, band, icp, code, "Vref ref 0 0", op=True, v_force=v_lock) + f"""
.control
set filetype=binary
op
write {raw} all
.endc
"""
    path = c.deck("step_op", body)
    ngspice(path, os.path.join(c.dir, "step_op.log"), 900)
    op = cycles.node_values(rawfile.read(raw), 0)
    if "vctrl" not in op:
        fail("the operating point has no vctrl")
    return op


def transient(c, name, band, icp, code, ics, ref_line, t_end, cut_pump, save_all=False):
    """One run of the deck; returns (raw file, seconds of analysis, time points)."""
    raw = os.path.join(c.dir, name + ".raw")
    vecs = " ".join(SAVED)
    save = "" if save_all else f".save {vecs}"
    body = deck_body(c, band, icp, code, ref_line, cut_pump=cut_pump) + "\n".join(ics) + f"""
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
    n = re.search(r"(?m)^\s*Transient timepoints = ([0-9]+)", log)
    return raw, (float(m.group(1)) if m else float("nan")), (int(n.group(1)) if n else -1)


def open_plates(band):
    """(ring node, bit) of each band capacitor whose switch is open in this band."""
    return [(node, i) for node in "abc" for i in range(4) if not band >> i & 1]


def plate_charge(c, band, v_lock):
    """The voltage across each open band capacitor (its ring node's mean less its bottom
    plate's) in a running ring: the ring alone (blocks.ring_deck, loaded as in the loop) at the
    band and the lock voltage for T_PLATES, the mean over its last PLATE_AVG. The off switch
    clamps the plate's low swing and leaks it towards ground, so the plate settles with a
    charge that grows with temperature (at ss about 50 mV, within about 40 ns). Returns
    ({(node, bit): volts}, the largest change over the last PLATE_CHECK, in volts, the ring's
    frequency over the last PLATE_CHECK in Hz); in a band with every switch closed no charge,
    from a run of T_RING_F."""
    plates = open_plates(band)
    t_run = T_PLATES if plates else T_RING_F
    raw = os.path.join(c.dir, "step_plates.raw")
    vecs = " ".join([f"v(xv.{n})" for n in "abc"] + [f"v(xv.s{n}{i})" for n, i in plates])
    lines = [f"tran 1p {t_run:.3e} 0 {T_MAX_STEP:.1e}", f"write {raw} {vecs}"]
    body = ring_deck(lines, v0=v_lock, band_v=[c.vdd * (band >> i & 1) for i in range(4)], wires=True,
                     save=vecs)
    path = c.deck("step_plates", body)
    ngspice(path, os.path.join(c.dir, "step_plates.log"), 900)
    try:
        data = rawfile.read(raw)
    except (ValueError, OSError) as x:
        fail(f"cannot read {raw}: {x}")
    t = data["time"]
    if t[-1] < t_run * 0.999:
        fail(f"the ring run for the band plates ended at {t[-1] * 1e9:.2f} ns")

    def mean(v, a, b):
        sel = (t >= a) & (t <= b)
        return float(np.trapezoid(v[sel], t[sel]) / (t[sel][-1] - t[sel][0]))

    out, moved = {}, 0.0
    for n, i in plates:
        node, plate = data[f"v(xv.{n})"], data[f"v(xv.s{n}{i})"]
        late = mean(node, T_PLATES - PLATE_AVG, T_PLATES) - mean(plate, T_PLATES - PLATE_AVG, T_PLATES)
        early = (mean(node, T_PLATES - PLATE_CHECK - PLATE_AVG, T_PLATES - PLATE_CHECK)
                 - mean(plate, T_PLATES - PLATE_CHECK - PLATE_AVG, T_PLATES - PLATE_CHECK))
        out[(n, i)] = late
        moved = max(moved, abs(late - early))
    a = data["v(xv.a)"]
    x = phase.crossings(t, a, mean(a, t_run - PLATE_CHECK, t_run))
    x = x[x >= t_run - PLATE_CHECK]
    if len(x) < 10:
        fail(f"the ring-alone run has {len(x)} edges in its last {PLATE_CHECK * 1e9:.0f} ns")
    return out, moved, (len(x) - 1) / (x[-1] - x[0])


def settle_plates(start, band, charge):
    """The band capacitors' bottom plates behind open switches at their ring node's voltage
    less the charge they hold in a running ring (plate_charge): the operating point leaves
    them at 0 V under nodes at about vdd/3, and from there they would charge for tens of ns
    and move the ring's frequency through the run."""
    out = dict(start)
    for node, i in open_plates(band):
        plate = f"xvco.s{node}{i}"
        if plate not in out or f"xvco.{node}" not in out:
            fail(f"the start state has no {plate} or xvco.{node}")
        out[plate] = out[f"xvco.{node}"] - charge[(node, i)]
    return out


def step_rises(fb1, e0, d0, d_code, n_cycles, k_step=K_STEP, step=STEP_PS * 1e-12):
    """ref's rising edges: the first placed by the DTC's first-edge delay d0, the rest by its
    steady delay d_code, so that ref_d's edges fall every TREF with fb's first edge e0 after
    the first; from edge k_step on each comes `step` later."""
    r1 = fb1 - e0 - d0
    r_nom = fb1 - e0 - d_code
    return [r1] + [r_nom + k * TREF + (step if k >= k_step else 0.0) for k in range(1, n_cycles)]


def deck_errors(path, vdd, n_cycles):
    """Per cycle: ref_d's edge time and the error fb - ref_d (ps), fb's nearest edge."""
    try:
        data = rawfile.read(path)
    except (ValueError, OSError) as x:
        fail(f"cannot read {path}: {x}")
    for k in ("time", "v(ref_d)", "v(fb)", "v(vctrl)"):
        if k not in data or not np.all(np.isfinite(data[k])):
            fail(f"the step run saved no finite {k}")
    t = data["time"]
    half = vdd / 2
    rd = phase.crossings(t, data["v(ref_d)"], half)
    fb = phase.crossings(t, data["v(fb)"], half)
    if len(rd) < n_cycles:
        fail(f"the step run has {len(rd)} ref_d edges, {n_cycles} expected")
    t_rd, err = phase.errors(rd[:n_cycles], fb)
    j = np.searchsorted(fb, rd[:n_cycles])
    j = np.clip(j, 1, len(fb) - 1)
    near = np.where(np.abs(fb[j - 1] - rd[:n_cycles]) <= np.abs(fb[j] - rd[:n_cycles]), fb[j - 1], fb[j])
    if len(np.unique(near)) != n_cycles:
        fail("two ref_d edges pair with one fb edge: the deck is not near lock")
    # vctrl after the cycle's pump pulse (the model prints it after the cycle's charge)
    vctrl = np.interp(t_rd + VCTRL_AFTER, t, data["v(vctrl)"])
    return t_rd, err, vctrl, data


# ---------------------------------------------------------------- the comparison

def pre_step_drift(err_ps, k_step=K_STEP):
    """The error's growth from cycle 2 to the last cycle before the step (ps): the preset's
    frequency error (cycle 1's ref_d edge is the DTC's first, from the operating point)."""
    return float(err_ps[k_step - 1] - err_ps[1])


def preset_frequency(run, v0, target, tol_ps=PRESET_TOL_PS, dv=1e-3, tries=8):
    """The model's preset vctrl whose error grows over the cycles before the step as the deck's
    does: the secant from v0 (the model's ring at the deck's free-running frequency) on
    run(v) -> growth in ps. Returns (v, growth)."""
    va, da = v0, run(v0)
    if abs(da - target) <= tol_ps:
        return va, da
    vb, db = v0 + dv, run(v0 + dv)
    for _ in range(tries):
        if abs(db - target) <= tol_ps:
            return vb, db
        if db == da:
            break
        va, da, vb = vb, db, vb + (target - db) * (vb - va) / (db - da)
        db = run(vb)
    if abs(db - target) <= tol_ps:
        return vb, db
    fail(f"no model preset gives the deck's growth of {target:+.3f} ps before the step "
         f"(last {db:+.3f} ps at {vb:.5f} V)")


def compare(e_deck, e_model, step_ps=STEP_PS):
    """Largest |deck - model| over the cycles, as a share of the step (%), and its cycle."""
    e_deck, e_model = np.asarray(e_deck, float), np.asarray(e_model, float)
    if len(e_deck) != len(e_model) or len(e_deck) == 0:
        raise ValueError(f"{len(e_deck)} deck cycles against {len(e_model)} model cycles")
    d = np.abs(e_deck - e_model)
    k = int(np.argmax(d))
    return float(d[k] / step_ps * 100), k


def peak_and_settle(err_ps, k_step=K_STEP, settle_ps=SETTLE_PS, n_min=SETTLE_CYCLES):
    """Largest |error| from the step on, and the cycles from the step to the last cycle outside
    +-settle_ps (None when fewer than n_min cycles within it end the run)."""
    e = np.asarray(err_ps[k_step:], float)
    peak = float(np.max(np.abs(e)))
    out = np.nonzero(np.abs(e) > settle_ps)[0]
    last = int(out[-1]) if len(out) else -1
    if len(e) - 1 - last < n_min:
        return peak, None
    return peak, last + 1


# ---------------------------------------------------------------- the bench

def main():
    c = Corner()
    res_scale = float(env("SIGNOFF_RES_SCALE"))
    cap_scale = float(env("SIGNOFF_CAP_SCALE"))
    os.makedirs(c.dir, exist_ok=True)
    t0 = time.time()
    print(f"step: corner {c.name}, vdd {c.vdd} V, R x{res_scale}, C x{cap_scale}; channel P = {P_STEP} "
          f"(N = {2 * P_STEP}, {2 * P_STEP * 312.5e6 / 1e9:.4f} GHz)")
    blocks = measure.all_blocks(c, log=lambda m: print(m.replace("model:", "step:", 1)), n_total=2 * P_STEP)
    t1 = time.time()
    print(f"step: block runs took {t1 - t0:.0f} s")
    with open(os.path.join(c.dir, "step_blocks.json"), "w") as f:
        json.dump(blocks, f, indent=1, default=lambda x: x.tolist() if hasattr(x, "tolist") else float(x))
    rows = linear.run(blocks, res_scale, cap_scale, log=lambda *a: None, only=[f"int{P_STEP}"])
    row = next((r for r in rows if r["name"] == f"int{P_STEP}"), None)
    if row is None or "bw" not in row:
        fail(f"the linear loop gives no loop on int{P_STEP}: {row}")
    band, icp, v_lock, kvco = row["band"], row["icp"], row["v_lock"], row["kvco"]
    print(f"step: int{P_STEP}: band {band}, icp {icp} (gain step emulated), lock voltage {v_lock:.4f} V on "
          f"the ring's cubic, Kvco {kvco / 1e9:.3f} GHz/V; linear loop bw {row['bw'] / 1e6:.2f} MHz, "
          f"pm {row['pm']:.1f} deg")
    lsb = blocks["dtc"]["lsb"]
    f_target = 2 * P_STEP * 312.5e6
    g = (2.0 / f_target) / lsb
    code = int(round(g))
    if not 0 <= code <= 255:
        fail(f"the DTC code g = {g:.2f} lies outside 0 ... 255")
    print(f"step: DTC LSB {lsb * 1e12:.3f} ps, g = S / LSB = {g:.2f}: code {code} in every cycle")

    # ---- preset: operating point and the short run, the lock voltage moved once if needed
    mmd = cycles.mmd_nodes(c)
    charge, moved, f_alone = plate_charge(c, band, v_lock)
    if charge:
        print(f"step: open band capacitors in a running ring (ring alone, {T_PLATES * 1e9:.0f} ns): "
              + ", ".join(f"s{n}{i} {v * 1e3:.1f}" for (n, i), v in sorted(charge.items()))
              + f" mV across; the largest change over the last {PLATE_CHECK * 1e9:.0f} ns {moved * 1e3:.2f} mV")
    else:
        print(f"step: band {band} has no open band capacitor (ring alone, {T_RING_F * 1e9:.0f} ns)")
    # the ring alone runs within about 0.005 % of the whole deck (tt, ss): its frequency sets the
    # lock voltage, so that the first short run is on the channel
    err_a = f_alone / f_target - 1
    v_lock += (f_alone - f_target) / kvco
    print(f"step: the ring alone at the lock voltage runs at {f_alone / 1e9:.5f} GHz ({err_a * 100:+.4f} %) "
          f"over its last {PLATE_CHECK * 1e9:.0f} ns: lock voltage moved to {v_lock:.4f} V")
    for attempt in (1, 2):
        op = operating_point(c, band, icp, code, v_lock)
        start = dict(op)
        start.update({n: 0.0 for n in mmd})
        start.update({"xvco.a": 0.0, "fb": 0.0})
        start = settle_plates(start, band, charge)
        raw_pre, secs, pts = transient(c, f"step_pre{attempt}", band, icp, code, cycles.ic_lines(start),
                                       cycles.ref_source(c, [0.3e-9, 3.5e-9]), T_PRE, cut_pump=True,
                                       save_all=True)
        try:
            pre_data = rawfile.read(raw_pre)
            pre = cycles.short_run_figures(pre_data, c.vdd)
            # p is fixed here, so fb's first edge may come later than cycles.py's 0.95 ns (its
            # bound for the MMD's sampling of p): at ss the DTC's first edge takes about 1 ns
            need = pre["d0"] + E_START_PS * 1e-12 + FB1_ROOM
            if pre["fb1"] < need:
                pre = cycles.short_run_figures(pre_data, c.vdd, fb1_at=need)
        except (cycles.BenchError, ValueError, OSError) as x:
            fail(f"short run: {x}")
        err_f = pre["f_free"] / f_target - 1
        print(f"step: short run {attempt} (pump cut off, {secs:.1f} s, {pts} points): vctrl {v_lock:.4f} V, "
              f"free-running {pre['f_free'] / 1e9:.4f} GHz ({err_f * 100:+.3f} %), DTC delay "
              f"{pre['d0'] * 1e12:.2f} ps at its first edge, {pre['d2'] * 1e12:.2f} ps at its second "
              f"(code {pre['code2']})")
        if pre["code2"] != code:
            fail(f"the DTC's code read {pre['code2']} in the short run, not {code}")
        if abs(err_f) <= F_TOL or attempt == 2:
            break
        v_lock += (pre["f_free"] - f_target) / kvco
        print(f"step: the deck runs off the channel; lock voltage moved to {v_lock:.4f} V")
    try:
        state = cycles.snapshot_state(op, pre_data, pre["t_s"])
    except cycles.BenchError as x:
        fail(str(x))
    del pre_data
    if "xlpf.nz" not in state:
        fail("the preset state has no C1 node (xlpf.nz)")
    fb1, d0, d_code = pre["fb1"], pre["d0"], pre["d2"]
    n_cycles = int((T_RUN - fb1) / TREF) + 1
    rises = step_rises(fb1, E_START_PS * 1e-12, d0, d_code, n_cycles)
    if rises[0] < 0.05e-9:
        fail(f"the DTC's first-edge delay {d0 * 1e12:.1f} ps leaves no room for ref's first edge")
    t_end = fb1 + (n_cycles - 1) * TREF + 0.4e-9
    print(f"step: the step run starts from the short run's oscillator side at {pre['t_s'] * 1e9:.4f} ns "
          f"(vctrl {state['vctrl']:.5f} V, C1 {state['xlpf.nz']:.5f} V); {n_cycles} cycles, ref {STEP_PS:g} ps "
          f"later from cycle {K_STEP + 1}; run to {t_end * 1e9:.2f} ns")
    raw, secs, pts = transient(c, "step_tran", band, icp, code, cycles.ic_lines(state),
                               cycles.ref_source(c, rises), t_end, cut_pump=False)
    print(f"step: step run: {secs:.1f} s of analysis, {pts} time points "
          f"({secs / (t_end * 1e9):.2f} s a simulated ns)")
    t_rd, e_deck, v_deck, _ = deck_errors(raw, c.vdd, n_cycles)

    # ---- the model from the same state: C2's and C1's voltages as the deck's, referred to the
    # model's ring by the deck's own frequency at the start, and the first cycle's error
    ring = linear.Ring(blocks["ring_v"], blocks["ring_f"])
    lo, hi = measure.window(c.vdd)
    v_free = ring.lock_point(band, pre["f_free"], lo, hi)
    if v_free is None:
        fail(f"the model's ring in band {band} does not reach {pre['f_free'] / 1e9:.4f} GHz")
    dv1 = state["xlpf.nz"] - state["vctrl"]
    exe = timedomain.build(c.dir)
    pfile = os.path.join(c.dir, "step_model.txt")
    timedomain.params(pfile, blocks, ring, row, res_scale, cap_scale, linear, cycles=n_cycles, g=float(code))
    runs = {}

    def model_run(v):
        plus = [f"+preset_vctrl={v:.9e}", f"+preset_v1={v + dv1:.9e}", f"+preset_e={e_deck[0] * 1e-12:.9e}",
                f"+step_k={K_STEP}", f"+step_s={STEP_PS * 1e-12:.9e}", "+trace_every=1"]
        out = timedomain.run_channel(exe, pfile, plus)
        tr = np.array(out["trace"])
        if tr.ndim != 2 or tr.shape != (n_cycles, 3):
            fail(f"the model traced {tr.shape[0] if tr.ndim == 2 else 0} cycles, not {n_cycles}")
        runs[v] = (tr, out)
        return pre_step_drift(tr[:, 1])

    target = pre_step_drift(e_deck)
    v_model, d_model = preset_frequency(model_run, v_free, target)
    tr, out = runs[v_model]
    e_model = tr[:, 1]
    print(f"step: model preset: vctrl {v_model:.5f} V, C1 {v_model + dv1:.5f} V, first error {e_deck[0]:+.2f} ps; "
          f"the error's growth over cycles 2-{K_STEP} (before the step) {d_model:+.3f} ps against the deck's "
          f"{target:+.3f} ps (the model's ring at the deck's free-running {pre['f_free'] / 1e9:.4f} GHz: vctrl "
          f"{v_free:.5f} V, growth {pre_step_drift(runs[v_free][0][:, 1]):+.3f} ps; the deck's vctrl "
          f"{state['vctrl']:.5f} V)")
    if out["asserts"]:
        print(f"step: model assertions: {out['asserts'][:3]}")

    # ---- the comparison
    pct, k_worst = compare(e_deck, e_model)
    for k in range(n_cycles):
        print(f"step: cycle {k + 1:3d} at {t_rd[k] * 1e9:8.3f} ns: deck {e_deck[k]:+8.2f} ps, model "
              f"{e_model[k]:+8.2f} ps, difference {e_deck[k] - e_model[k]:+7.2f} ps; vctrl deck "
              f"{v_deck[k]:.5f} V, model {tr[k, 2]:.5f} V")
    print(f"step: largest difference at cycle {k_worst + 1}")
    print(f"error_pct = {pct:.3f}")
    figs = {}
    for who, e in (("deck", e_deck), ("model", e_model)):
        peak, ks = peak_and_settle(e)
        print(f"{who}_peak_ps = {peak:.3f}")
        figs[f"{who}_peak_ps"] = peak
        if ks is None:
            print(f"step: the {who} does not stay within +-{SETTLE_PS:g} ps for {SETTLE_CYCLES} cycles "
                  "before the run ends: no settling time")
        else:
            print(f"{who}_settle_ns = {ks * TREF * 1e9:.3f}")
            figs[f"{who}_settle_ns"] = ks * TREF * 1e9
    print(f"step: bench took {(time.time() - t0) / 60:.2f} minutes")
    with open(os.path.join(c.dir, "step_summary.json"), "w") as f:
        json.dump(dict(corner=c.name, band=band, icp=icp, code=code, v_lock=v_lock, v_model=v_model,
                       f_free=pre["f_free"], error_pct=pct, e_deck=e_deck.tolist(), e_model=e_model.tolist(),
                       seconds_analysis=secs, points=pts, **figs), f, indent=1)


if __name__ == "__main__":
    main()
