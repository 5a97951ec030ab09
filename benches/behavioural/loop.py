#!/usr/bin/env python3
"""Run the behavioural whole loop (benches/behavioural/loop.sp) and read its phase error.

Steps:
  1. build the accumulator for the channel (mk/cosim.mk) into the run folder as accum.so:
     P = 11, FRAC = round(0.9968 * 2^20), G = S / LSB of the behavioural DTC in 8.8 fixed
     point (S = 2 Tvco at the channel's frequency); with --dtc-held, G = 0, so the DTC code
     stays at 0 and only the divider carries the fraction;
  2. run ngspice on the deck in the run folder (project root on the source path);
  3. from the saved waveforms: the phase error at the PFD inputs each reference cycle,
     e_k = t(fb rising) - t(ref_d rising), as benches/phase.py defines it (ref_d leading > 0).

Prints, as `name = number` lines:
  lock_us    time at which the first run of 64 consecutive cycles with |e| <= 20 ps ended,
             from the release at t = 0 (no line if it never locks);
  spe_ps     |mean e| over the 256 cycles after that run;
  pe_max_ps, pe_pp_ps, pe_rms_ps   over the same window;
  overlap_ps longest time up and dn were both above vdd/2, from release to the end;
  and, for a run that does not lock, the error's peak-to-peak over its last 512 cycles.

Usage: python3 benches/behavioural/loop.py [--run-dir DIR] [--dtc-held] [--dtc-lag 1]
                                           [--tstop 2u] [--tstep 2p] [--plot PNG]
                                           [--params "vdd=0.665 res_scale=1.2 ..."]
"""

import argparse
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import phase  # noqa: E402
import rawfile  # noqa: E402

FREF = 312.5e6          # reference, Hz
P_INT = 11              # channel N = 2 (11 + 0.9968)
FRAC = round(0.9968 * 2**20)
LSB = 1.7e-12           # behavioural DTC step (behavioural/dtc.sp, lsb)
VDD = 0.7               # typical corner (--params may set another vdd)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run-dir", default="/tmp/ruftxsynth-behavioural/loop")
    ap.add_argument("--dtc-held", action="store_true",
                    help="build with G = 0: the DTC code stays constant")
    ap.add_argument("--tstop", default="2u", help="transient length (ngspice number)")
    ap.add_argument("--tstep", default="2p", help="largest time step (ngspice number)")
    ap.add_argument("--dtc-lag", type=int, default=0, choices=(0, 1),
                    help="build with DTC_LAG (1: DTC code one fb cycle late, for an MMD "
                         "that applies p one cycle later; wrong for this one)")
    ap.add_argument("--plot", help="write the lock transient to this PNG")
    ap.add_argument("--params", help="corner parameters to prepend instead of the deck's "
                    "typical block, e.g. \"vdd=0.665 res_scale=1.2 cap_scale=1.2 "
                    "wire_cap=1.5e-16 wire_cap_dtc=1.5e-16 wire_cap_pfd=1.5e-16\"")
    ap.add_argument("--timeout", type=int, default=1200)
    args = ap.parse_args()

    run = os.path.abspath(args.run_dir)
    if (run + os.sep).startswith(ROOT + os.sep):
        sys.exit("loop.py: the run folder must lie outside the source tree")
    os.makedirs(run, exist_ok=True)

    fout = 2 * (P_INT + FRAC / 2**20) * FREF
    s_step = 2.0 / fout                      # one modulus step, 2 Tvco
    g_ideal = s_step / LSB                   # codes per modulus step
    g_fixed = 0 if args.dtc_held else round(g_ideal * 256)
    print(f"channel: N = {2 * (P_INT + FRAC / 2**20):.6f}, fout = {fout / 1e9:.6f} GHz, "
          f"S = {s_step * 1e12:.3f} ps, g = {g_fixed / 256:.4f} codes "
          f"(ideal {g_ideal:.4f}){' [DTC held]' if args.dtc_held else ''}"
          f"{' [DTC_LAG = 1]' if args.dtc_lag else ''}")

    # 1. the accumulator model for this channel
    subprocess.run(["make", "-s", "-f", os.path.join(ROOT, "mk", "cosim.mk"),
                    f"COSIM_DIR={run}", f"P={P_INT}", f"FRAC={FRAC}", f"G={g_fixed}",
                    f"DTC_LAG={args.dtc_lag}"], check=True, cwd=ROOT)

    # 2. the deck, run in the run folder
    with open(os.path.join(run, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\n"
                f"set sourcepath = ( {ROOT} )\n")
    with open(os.path.join(ROOT, "benches", "behavioural", "loop.sp")) as f:
        deck = f.read()
    deck, n = re.subn(r"^tran 2p 2u$", f"tran {args.tstep} {args.tstop}", deck, flags=re.M)
    if n != 1:
        sys.exit("loop.py: the deck's tran line was not found")
    if args.params:
        # prepend the given corner parameters and drop the deck's own block
        deck, n = re.subn(r"^\* ---- corner parameters: begin.*?^\* ---- corner parameters: end\n",
                          "", deck, flags=re.M | re.S)
        if n != 1:
            sys.exit("loop.py: the deck's corner-parameter block was not found")
        deck = deck.split("\n", 1)[0] + "\n" + f".param {args.params}\n" + deck.split("\n", 1)[1]
    deck_path = os.path.join(run, "loop.sp")
    with open(deck_path, "w") as f:
        f.write(deck)
    log_path = os.path.join(run, "loop.log")
    raw_path = os.path.join(run, "loop.raw")
    if os.path.exists(raw_path):
        os.remove(raw_path)
    with open(log_path, "w") as log:
        proc = subprocess.run(["timeout", str(args.timeout), "ngspice", "-b", "loop.sp"],
                              cwd=run, stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as f:
        log_text = f.read()
    bad = [l for l in log_text.splitlines()
           if re.search(r"error|abort|timestep too small|cannot open", l, re.I)]
    if proc.returncode != 0 or bad or not os.path.exists(raw_path):
        print("\n".join(bad[:10]))
        sys.exit(f"loop.py: ngspice failed (code {proc.returncode}); see {log_path}")

    # 3. phase error each reference cycle (benches/phase.py: positive when ref_d leads)
    w = rawfile.read(raw_path)
    t = w["time"]
    vdd = VDD
    if args.params:
        m = re.search(r"\bvdd\s*=\s*([0-9.eE+-]+)", args.params)
        if m:
            vdd = float(m.group(1))
    th = vdd / 2
    t_err, err_ps = phase.errors(phase.crossings(t, w["v(ref_d)"], th),
                                 phase.crossings(t, w["v(fb)"], th))
    if len(err_ps) < 2:
        sys.exit("loop.py: too few edges")
    overlap_ps = phase.both_high(t, w["v(up)"], w["v(dn)"], th) * 1e12
    with open(os.path.join(run, "phase_error.csv"), "w") as f:
        f.write("# generated by benches/behavioural/loop.py: ref_d edge time (s), "
                "phase error fb - ref_d (ps)\n")
        for tr, e in zip(t_err, err_ps):
            f.write(f"{tr:.6e},{e:.3f}\n")
    lk = phase.lock(t_err, err_ps)
    print(f"cycles = {len(err_ps)}")
    print(f"overlap_ps = {overlap_ps:.3f}")
    print(f"sim_end_us = {t[-1] * 1e6:.4f}")
    if lk["index"] is not None:
        print(f"lock_us = {lk['t_lock'] * 1e6:.4f}")
        if lk["n"] < phase.WINDOW_CYCLES:
            print(f"# spe window short: {lk['n']} of {phase.WINDOW_CYCLES} cycles simulated")
        if lk["n"]:
            print(f"spe_ps = {abs(lk['mean_ps']):.3f}")
            print(f"pe_mean_ps = {lk['mean_ps']:.3f}")
            print(f"pe_max_ps = {lk['peak_ps']:.3f}")
            print(f"pe_pp_ps = {lk['pp_ps']:.3f}")
            print(f"pe_rms_ps = {lk['rms_ps']:.3f}")
            print(f"window_cycles = {lk['n']}")
    else:
        print("# never within +-20 ps for 64 consecutive cycles")
        tail = err_ps[-512:]
        print(f"tail_pp_ps = {tail.max() - tail.min():.3f}")
        print(f"tail_max_ps = {np.abs(tail).max():.3f}")
        print(f"tail_mean_ps = {tail.mean():.3f}")
        print(f"s_ps = {s_step * 1e12:.3f}")
    if args.plot:
        title = "behavioural loop, 7.498 GHz, tt" + (", DTC held" if args.dtc_held else "")
        step = max(1, len(t) // 20000)
        phase.plot_lock(args.plot, t_err, err_ps, t[::step], w["v(vctrl)"][::step], title,
                        t_lock=lk.get("t_lock"))
        print(f"# plot written to {args.plot}")


if __name__ == "__main__":
    main()
