#!/usr/bin/env python3
"""The swap record of the whole loop: behavioural stand-ins replaced by transistor leaves, one
group a step, the loop closed and judged after each step (typical corner).

Each step keeps the groups of the steps before it swapped (cumulative):
  step 0: none: every leaf behavioural (behavioural/*.sp), the reference of this record
  step 1: vco + outbuf
  step 2: + div2 + mmd (analog/mmd.sp over analog/div23.sp)
  step 3: + dtc
  step 4: + cp + bias + lpf
  step 5: + pfd + signflop + lockwin (every leaf transistors: the deck of the `loop` bench)

A step's deck is the `loop` bench's (benches/loop.py, whose functions this runner imports):
analog/pll.sp over the step's mix of leaves, the accumulator co-simulated for the fractional
channel N = 2 x 11.9968 (7.498 GHz), vctrl clamped at vbs by the pump's hold until the
band-search end T_REL and then released, the transient started (uic) from the operating point
solved with the MMD cut out (loop.start_state). The settings follow the blocks in the deck:
  band, icp  with the transistor vco: band search on the ring table as the `loop` bench does it
             (loop.bias_levels, ring_table, choose_band, pump_code), with the deck's own bias
             and pump; with the behavioural vco: band 4, icp 112 (benches/behavioural/loop.sp);
  g = S/LSB  with the transistor DTC: its LSB measured (loop.dtc_lsb); with the behavioural
             DTC: its own LSB, 1.7 ps.
Lock is judged by benches/phase.py through loop.judge (the same rule for every step). Each
step runs in its own folder under the work folder (outside the source tree), with a copy of
the leaf files it used, and leaves result.json there; the runner writes the table results.md
in the work folder.

The reference is the loop bench's pulse; --smooth-ref replaces it by a source with the same
vdd/2 crossings and no breakpoints (see smooth_reference: an XSPICE event of the behavioural
PFD landing on a pulse breakpoint stops ngspice). --with adds leaves swapped at every step:
with the transistor DTC ahead of the behavioural PFD, the behavioural signflop and lockwin
stopped ngspice about 20 ps after an fb falling edge (their sample and clear), at tt, so
steps 3 and 4 of the record run with --with signflop,lockwin (those two drive nothing in the
loop: their outputs go to the logic, which this deck does not model).

Usage: python3 benches/behavioural/swap.py [--steps 0,1,2,3,4,5] [--jobs 3]
           [--work /tmp/work-swap] [--sim-us 1.6] [--max-step 2e-12] [--smooth-ref]
           [--with signflop,lockwin]
       python3 benches/behavioural/swap.py --steps ... --rejudge    (judge finished runs again)
       python3 benches/behavioural/swap.py --steps ... --table-only [--also DIR]
Each ngspice run is single-threaded; --jobs steps run at once.
"""
import argparse
import datetime
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import loop  # noqa: E402  (benches/loop.py: the `loop` bench's deck, start state and judge)


KIT = "/opt/pdk/asap7/models"
VDD = 0.7
PARAMS = ("vdd=0.7 res_scale=1 cap_scale=1 wire_cap=1.5e-16 wire_cap_dtc=1.5e-16 "
          "wire_cap_pfd=1.5e-16 vt_sigma=0.015")
LEAVES = ["vco", "outbuf", "div2", "mmd", "dtc", "cp", "bias", "lpf", "pfd", "signflop", "lockwin"]
GROUPS = [
    [],
    ["vco", "outbuf"],
    ["div2", "mmd"],
    ["dtc"],
    ["cp", "bias", "lpf"],
    ["pfd", "signflop", "lockwin"],
]
# the behavioural stand-ins' own settings (benches/behavioural/loop.sp and loop.py)
BEH_BAND, BEH_ICP = 4, 112
BEH_LSB = 1.7e-12


EXTRA = []   # leaves swapped at every step besides the groups (--with)


def swapped(step):
    out = list(EXTRA)
    for g in GROUPS[:step + 1]:
        out += [x for x in g if x not in out]
    return out


def swapped_groups(step):
    return [x for g in GROUPS[:step + 1] for x in g]


def files_for(step):
    """The leaf files of a step, in include order: (source path, name in the run folder)."""
    sw = set(swapped(step))
    out = []
    for leaf in LEAVES:
        if leaf == "mmd" and "mmd" in sw:
            out += [("analog/div23.sp", "div23.sp"), ("analog/mmd.sp", "mmd.sp")]
        elif leaf in sw:
            out.append((f"analog/{leaf}.sp", f"{leaf}.sp"))
        else:
            out.append((f"behavioural/{leaf}.sp", f"{leaf}.sp"))
    return out


class StepCorner(loop.Corner):
    """loop.Corner for one swap step: the typical corner, its header and the step's leaves."""

    def __init__(self, run, step, smooth_ref=False):
        self.smooth_ref = smooth_ref
        self.dir = run
        self.name = "tt"
        self.vdd = VDD
        self.step = step
        src = os.path.join(run, "src")
        os.makedirs(src, exist_ok=True)
        self.sources = {}
        incl = []
        for rel, name in files_for(step):
            dst = os.path.join(src, name)
            shutil.copyfile(os.path.join(ROOT, rel), dst)
            self.sources[rel] = hashlib.sha1(open(dst, "rb").read()).hexdigest()[:12]
            if name != "mmd.sp":          # the mmd level is included by loop_body (below)
                incl.append(f".include {dst}")
        self.mmd_file = os.path.join(src, "mmd.sp")
        self.header = os.path.join(run, "header.spice")
        with open(self.header, "w") as f:
            f.write(f"* swap step {step}: typical corner\n.include {KIT}/ngspice/7nm_TT.pm\n"
                    f".temp 25\n.param {PARAMS}\n")
        self.netlist = os.path.join(run, "leaves.spice")
        with open(self.netlist, "w") as f:
            f.write(f"* swap step {step}: the leaves (copies of the files listed in result.json)\n")
            f.write("\n".join(incl) + "\n")
        with open(os.path.join(run, ".spiceinit"), "w") as f:
            f.write("set num_threads=1\nset ng_nomodcheck\n"
                    f"osdi {KIT}/osdi/bsimcmg.osdi\nset sourcepath = ( {ROOT} )\n")


# loop.loop_body includes the transistor mmd level (analog/mmd.sp) by itself; a swap step
# includes its own mmd (the behavioural one-block stand-in, or the copy of analog/mmd.sp).
_loop_body = loop.loop_body


def _step_loop_body(c, band, icp, cosim, pll_file):
    body = _loop_body(c, band, icp, cosim, pll_file)
    line = f".include {loop.ROOT}/analog/mmd.sp\n"
    if line not in body:
        sys.exit("swap: loop.loop_body no longer includes analog/mmd.sp as expected")
    if not isinstance(c, StepCorner):
        return body
    body = body.replace(line, f".include {c.mmd_file}\n")
    if c.smooth_ref:
        body = smooth_reference(body)
    return body


def smooth_reference(body):
    """The reference as a smooth source with the same vdd/2 crossings as the loop bench's pulse
    (rising 10 ps after the pulse's delay, falling half a period later, edges about 20 ps) and
    no breakpoints. A pulse breakpoint that an XSPICE event lands on within femtoseconds stops
    ngspice (time step too small, 2.5e-24 s): seen at tt with the transistor DTC ahead of the
    behavioural PFD (steps 3 and 4), at any maximum step."""
    m = re.search(r"^Vref ref 0 pulse\(0 \{vdd\} (\S+) 20p 20p \S+ (\S+)\)$", body, re.M)
    if not m:
        sys.exit("swap: the loop body's reference pulse was not found")
    t0, tref = float(m.group(1)) + 10e-12, float(m.group(2))
    # tanh(100 sin): the swing from 2 % to 98 % takes 4/100 rad, 20 ps at 312.5 MHz; the
    # reference starts a quarter period before its first edge, where sin = -1 (level 0)
    line = (f"Bref ref 0 V = {{vdd}}*0.5*(1 + tanh(100*sin(2*pi*(time - {t0:.5e})/{tref:.5e})))"
            f"*u(time - {t0 - tref / 4:.5e})")
    return body[:m.start()] + line + body[m.end():]


loop.loop_body = _step_loop_body


def run_step(step, run, sim_us, smooth_ref=False):
    if (run + os.sep).startswith(ROOT + os.sep):
        sys.exit("swap: the run folder must lie outside the source tree")
    if os.path.isdir(run):
        shutil.rmtree(run)
    os.makedirs(run)
    t0 = time.time()
    c = StepCorner(run, step, smooth_ref)
    sw = set(swapped(step))
    n_total = 2 * (loop.P_INT + loop.FRAC / 2 ** loop.FRAC_BITS)
    f_target = n_total * loop.FREF
    print(f"swap step {step}: transistor leaves {sorted(sw) or 'none'}; channel N = {n_total:.6f}")
    info = dict(step=step, swapped=swapped(step), sources=c.sources, run=run)

    # band and pump code, as the blocks in the deck need them
    if "vco" in sw:
        vbs, vlo, vhi = loop.bias_levels(c)
        table = loop.ring_table(c, [vbs, vlo, vhi])
        band, nb, kept = loop.choose_band(table[:, 0], n_total)
        dcount, icp = loop.pump_code(table[kept, 1], table[kept, 2], n_total)
        if dcount <= 0:
            sys.exit(f"swap: band {kept} shows no gain between vbs_lo and vbs_hi")
        kvco = (table[kept, 1] - table[kept, 2]) / (vhi - vlo)
        info.update(band=kept, icp=icp, kvco_ghz_v=kvco / 1e9, f_vbs_ghz=table[kept, 0] / 1e9,
                    vbs=vbs, vbs_lo=vlo, vbs_hi=vhi, dcount=dcount, band_from="band search")
        print(f"swap: vbs = {vbs:.4f} V ({vlo:.4f} / {vhi:.4f}); band {kept} "
              f"f(vbs) = {table[kept, 0] / 1e9:.4f} GHz, Kvco = {kvco / 1e9:.3f} GHz/V, "
              f"dcount = {dcount}, icp = {icp}")
    else:
        info.update(band=BEH_BAND, icp=BEH_ICP, kvco_ghz_v=2.0, band_from="behavioural vco")
    # DTC gain g = S / LSB
    if "dtc" in sw:
        lsb, dly = loop.dtc_lsb(c)
        info.update(dtc_delay0_ps=dly[0] * 1e12, dtc_range_ps=(dly[255] - dly[0]) * 1e12)
    else:
        lsb = BEH_LSB
    g = (2.0 / f_target) / lsb
    g_fix = round(g * 256)
    info.update(lsb_ps=lsb * 1e12, g=g, g_fix=g_fix)
    print(f"swap: DTC LSB = {lsb * 1e12:.3f} ps, g = {g:.3f} codes ({g_fix}/256)")
    if g >= 255:
        sys.exit(f"swap: g = {g:.1f} codes exceeds the DTC's range")

    cosim = loop.build_cosim(c, g_fix)
    t_end = loop.T_REL + sim_us * 1e-6
    ics = loop.start_state(c, info["band"], info["icp"], cosim)
    if "vco" not in sw:
        # the kick is for the ring's node a; the behavioural vco starts from its phase (.ic)
        ics = [x for x in ics if not x.startswith("v(xpll.xvco.a)=")]
    deck = loop.whole_deck(c, band=info["band"], icp=info["icp"], cosim=cosim, t_end=t_end,
                           ics=ics)
    info.update(sim_us=sim_us, max_step_ps=loop.T_MAX_STEP * 1e12,
                reference="smooth (tanh of sin)" if smooth_ref else "pulse")
    with open(os.path.join(run, "settings.json"), "w") as f:
        json.dump(info, f, indent=1)
    t1 = time.time()
    loop.ngspice(deck, os.path.join(run, "loop_tran.log"), 3 * 3600)
    info["tran_s"] = round(time.time() - t1, 1)
    return finish(run, info, t0)


def finish(run, info, t0=None):
    """Judge a step's transient (loop.judge, benches/phase.py) and write its result.json."""
    text = open(os.path.join(run, "loop_tran.log"), errors="replace").read()
    m = re.search(r"Total analysis time \(seconds\) = ([0-9.]+)", text)
    if m:
        info["ngspice_analysis_s"] = float(m.group(1))
    c = argparse.Namespace(dir=run, name="tt", vdd=VDD)
    g = info["g"]
    loop.judge(c, os.path.join(run, "loop.raw"), dict(band=info["band"], icp=info["icp"], g=g))
    summ = json.load(open(os.path.join(run, "loop_summary.json")))
    info.update(locked=summ["locked"], overlap_ps=summ["overlap_ps"],
                wall_s=round(time.time() - t0, 1) if t0 else None)
    if summ["locked"]:
        info.update(lock_us=summ["lock_us"], spe_ps=summ["spe_ps"])
        errs = [e for t, e in zip(summ["t_err"], summ["err_ps"]) if t > summ["t_lock"]]
        info["window_cycles"] = min(len(errs), 256)
    else:
        tail = summ["err_ps"][-128:]
        info.update(tail_min_ps=min(tail), tail_max_ps=max(tail),
                    vctrl_end=summ["vctrl"][-1])
    # the raw waveforms stay in the run folder (never in the project)
    with open(os.path.join(run, "result.json"), "w") as f:
        json.dump(info, f, indent=1)
    print(f"swap step {info['step']}: {'locked' if info['locked'] else 'NOT locked'}")
    return info


def tail_mean(run, span=0.1e-6):
    """Mean phase error over the last span of the run (ps): how far the lock has settled."""
    summ = json.load(open(os.path.join(run, "loop_summary.json")))
    t, e = summ["t_err"], summ["err_ps"]
    sel = [x for tt, x in zip(t, e) if tt > t[-1] - span]
    return sum(sel) / len(sel)


def row(s, run):
    p = os.path.join(run, "result.json")
    added = " + ".join(GROUPS[s]) or "none (all behavioural)"
    if os.path.exists(p):
        extra = [x for x in json.load(open(p))["swapped"] if x not in swapped_groups(s)]
        added += f" (and {' + '.join(extra)} throughout)" if extra else ""
    if not os.path.exists(p):
        return f"| {s} | {added} | | | | | did not finish | | | | {run} |", None
    r = json.load(open(p))
    ref = r.get("reference", "pulse")
    lock = f"{r['lock_us']:.4f}" if r["locked"] else f"not locked in {r['sim_us']} us"
    spe = (f"{r['spe_ps']:.3f} ({r['window_cycles']} cycles)" if r["locked"] else "-")
    note = None
    if not r["locked"]:
        note = (f"step {s} ({run}): last 128 cycles' error {r['tail_min_ps']:.1f} ... "
                f"{r['tail_max_ps']:.1f} ps, vctrl at end {r['vctrl_end']:.3f} V")
    return (f"| {s} | {added} | {r['band']} | {r['icp']} | {r['g']:.3f} | {ref} | {lock} | {spe} | "
            f"{tail_mean(run):+.2f} | {r['overlap_ps']:.3f} | {run} |"), note


def table(work, steps, also=()):
    rows = ["| step | transistor leaves added | band | icp | g (codes) | reference | lock_us "
            "| spe_ps (window) | mean e, last 0.1 us (ps) | overlap_ps | run folder |",
            "|---|---|---|---|---|---|---|---|---|---|---|"]
    notes = []
    for s in steps:
        line, note = row(s, os.path.join(work, f"step{s}"))
        rows.append(line)
        notes += [note] if note else []
    for d in also:
        for s in range(len(GROUPS)):
            run = os.path.join(os.path.abspath(d), f"step{s}")
            if os.path.exists(os.path.join(run, "result.json")):
                line, note = row(s, run)
                rows.append(line)
                notes += [note] if note else []
    head = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "-C", ROOT, "status", "--porcelain", "analog", "behavioural",
                            "benches", "rtl"], capture_output=True, text=True).stdout.rstrip()
    text = ("# Swap record: behavioural stand-ins to transistor leaves (tt, N = 2 x 11.9968)\n\n"
            f"Written by benches/behavioural/swap.py on {datetime.date.today()}, tree at {head}"
            f"{' with local changes:' + chr(10) + chr(10) + '    ' + dirty.replace(chr(10), chr(10) + '    ') if dirty else ''}\n\n"
            "Lock: |error| <= 20 ps for 64 cycles (benches/phase.py), lock_us from the release "
            "at the band-search end; spe over the up to 256 cycles after that the run holds; "
            "each step's leaf files are copied (with their hashes in result.json) in its run "
            "folder.\n\n" + "\n".join(rows) + "\n")
    if notes:
        text += "\n" + "\n".join(f"- {n}" for n in notes) + "\n"
    path = os.path.join(work, "results.md")
    with open(path, "w") as f:
        f.write(text)
    print(text)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--steps", default="0,1,2,3,4,5")
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--work", default="/tmp/work-swap")
    ap.add_argument("--sim-us", type=float, default=1.6,
                    help="transient length after the release, us")
    ap.add_argument("--max-step", type=float, default=loop.T_MAX_STEP,
                    help="largest transient step, s (the loop bench's by default)")
    ap.add_argument("--smooth-ref", action="store_true",
                    help="a smooth reference with the pulse's crossings (no breakpoints)")
    ap.add_argument("--with", dest="with_leaves", default="",
                    help="leaves swapped at every step besides the groups, e.g. signflop,lockwin")
    ap.add_argument("--one", type=int, help=argparse.SUPPRESS)
    ap.add_argument("--table-only", action="store_true", help="only rewrite results.md")
    ap.add_argument("--also", action="append", default=[],
                    help="another work folder whose finished steps join the table")
    ap.add_argument("--rejudge", action="store_true",
                    help="judge the steps' finished transients again (no simulation)")
    args = ap.parse_args()
    work = os.path.abspath(args.work)
    steps = [int(s) for s in args.steps.split(",")]
    loop.T_MAX_STEP = args.max_step
    EXTRA[:] = [x for x in args.with_leaves.split(",") if x]
    if any(x not in LEAVES for x in EXTRA):
        sys.exit(f"swap: --with takes leaves of {LEAVES}")
    if args.one is not None:
        run_step(args.one, os.path.join(work, f"step{args.one}"), args.sim_us, args.smooth_ref)
        return
    if args.rejudge:
        for s in steps:
            run = os.path.join(work, f"step{s}")
            finish(run, json.load(open(os.path.join(run, "settings.json"))))
    elif not args.table_only:
        os.makedirs(work, exist_ok=True)
        pending, active, failed = list(steps), {}, []
        while pending or active:
            while pending and len(active) < args.jobs:
                s = pending.pop(0)
                log = open(os.path.join(work, f"step{s}.log"), "w")
                active[s] = subprocess.Popen(
                    [sys.executable, os.path.abspath(__file__), "--one", str(s), "--work", work,
                     "--sim-us", str(args.sim_us), "--max-step", str(args.max_step)]
                    + (["--smooth-ref"] if args.smooth_ref else [])
                    + (["--with", args.with_leaves] if args.with_leaves else []), stdout=log, stderr=subprocess.STDOUT)
                print(f"swap: step {s} started (log {log.name})", flush=True)
            time.sleep(5)
            for s, p in list(active.items()):
                if p.poll() is not None:
                    print(f"swap: step {s} ended, exit {p.returncode}", flush=True)
                    if p.returncode:
                        failed.append(s)
                    del active[s]
    table(work, sorted(steps), args.also)


if __name__ == "__main__":
    main()
