#!/usr/bin/env python3
"""Command bench `model`: the loop model at one corner, from block runs at that corner.

Run by signoff once per corner, in $SIGNOFF_DIR, with $SIGNOFF_HEADER and $SIGNOFF_NETLIST.

 1. Block runs (model/measure.py): iu, vbs and the pump's current over the window; the
    filter's Rz, C1, C2; f(band, vctrl) of the ring; the DTC's delay(code) and INL; the PFD
    and pump's charge(error) table with the lock window's flag; the divider's delay.
 2. The jitter budget (model/jitter.py), an ESTIMATE: the ring's impulse sensitivity from
    one transient with 40 small charge kicks and its devices' noise from .noise at 12 bias
    points of its cycle, the pump's, the filter's, the DTC's, the divider's and the
    reference's noise, each through its transfer in the linear loop. The runs are at the lock
    point of the channel with the least bandwidth; the arithmetic is done on every channel
    of that band that locks within 20 mV of it, and the worst is taken (pfd_noise_ps on the emulation's bands and codes, before
    the RTL runs; jitter_ps on the logic's).
 3. Where the logic's RTL is present (rtl/synth_logic.sv), the loop around it in Verilator
    (model/loop_rtl.sv, model/rtl_model.py) on every channel, from reset through band search
    and the gain step to lock and, on the 1 MHz spur channels, 50 us of LMS after it. Each
    cycle's PFD error carries a Gaussian draw of the budget's pfd_noise_ps from a fixed seed
    per channel, so that lock and loss of lock are judged with noise.
 4. The linear loop (model/linear.py) on every channel of the architecture's list, with the
    band and pump code that the logic chose (else band search and the gain step emulated in
    Python, said so): the -3 dB bandwidth of the closed-loop phase transfer and the margin.
 5. The loop alone with g ideal (model/pll_model.sv in Verilator, model/timedomain.py), without
    noise: the time each channel takes to stay within +-20 ps for 64 cycles, the spur with g
    ideal and the DTC identity, in its log.
 6. The loop in lock (R29, R30, R32): the jitter budget's sources where they enter the RTL
    loop, each sized to its share through the budget's loop (model/entry.py); the logic writes
    both pump codes at release (the gain step at K and at K_t) and tracks with the second from
    its counting lock flag (K_t, M, L and LMS's model loop from model/rtl_model.py). On the
    channels of least and greatest linear-loop gain, one integer and one 1 MHz spur channel, a
    quiet and a reference-modulated run on the same seeds (model/bandwidth.py): the time-domain
    -3 dB point and peak with the code in lock, the linear loop on the PFD's effective gain
    beside it (and over the rest of the list with each channel's tracking code), the error's
    rms and autocorrelation in lock, the in-window share, the 64-cycle block counts, the relay
    factor and K_t for 6.0 MHz; 26 seeded acquisitions on each of those channels, each 64-cycle
    block's in-window count and largest error judged for M, and the logic's own flag with the
    assertion; and a lock pass over every channel with those sources for lock_us. Without a
    budget they run without noise and say so.
Prints, as `name = number`:
    bw_min_mhz                least bandwidth in lock on the tracking codes (step 6): the
                              time-domain -3 dB point on the channels run, the effective-gain
                              loop on the others (the noise-free secant of step 4 on the
                              acquisition codes is logged beside it)
    bw_max_mhz                greatest bandwidth in lock, read as bw_min_mhz
    pm_min_deg                least phase margin of the effective-gain loop in lock (step 6)
    lock_us                   band-search end to the counting lock flag, slowest channel, in
                              the lock pass (10 us after release): only when every channel
                              locked within it and no flag rose before 64 cycles within
                              +-20 ps (else the flag is not what the row reads)
    frac_spur_dbc             largest 1 MHz spur over the channels at fractions 0.0032 and
                              0.9968, over the last 10 us of 50 us after band-search end: only
                              when LMS had converged on each (the lock flag is not required);
                              the larger of the tone's bin and the floor beside it
    window_err_ps             the largest |error| the lock window counts as in lock
    model_assertion_failures  assertions that failed in the time-domain models, all channels
                              and runs (the acquisitions and the lock pass included)
    jitter_ps                 the jitter budget's ESTIMATE of the random jitter, 10 kHz-100 MHz,
                              the least-bandwidth channel's (the per-source split in the log)
    pfd_noise_ps              the budget's random per-cycle error at the PFD (sigma), which the
                              first RTL pass carries
Nothing is printed for lock_us and frac_spur_dbc without the RTL. A channel whose lock point
falls outside the control window has no loop to judge: then no bandwidth or margin, nor a jitter
budget, is printed at all. A failed simulation or build, or a missing or unreadable figure,
exits non-zero.
"""
import json
import os
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LOCK_RUN_US = 10        # the lock pass: the flag comes 1-4 us after release
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
from blocks import Corner, env  # noqa: E402
from model import measure, linear, timedomain, rtl_model, jitter, entry, bandwidth, acquire  # noqa: E402


def figures_from(rows):
    """(bw_min, bw_max, pm_min) over the channels, or the reason there are none."""
    out = [r for r in rows if r.get("out_of_window")]
    if out:
        return None, f"{len(out)} channel(s) lock outside the control window: " + \
            ", ".join(r["name"] for r in out)
    bad = [r for r in rows if "bw" not in r]
    if bad:
        return None, "no bandwidth or crossover on " + ", ".join(r["name"] for r in bad)
    if not rows:
        return None, "no channel"
    bw = [r["bw"] for r in rows]
    pm = [r["pm"] for r in rows]
    return (min(bw), max(bw), min(pm)), None


def main():
    c = Corner()
    res_scale = float(env("SIGNOFF_RES_SCALE"))
    cap_scale = float(env("SIGNOFF_CAP_SCALE"))
    os.makedirs(c.dir, exist_ok=True)
    t0 = time.time()
    print(f"model: corner {c.name}, vdd {c.vdd} V, R x{res_scale}, C x{cap_scale}")
    blocks = measure.all_blocks(c)
    blocks["res_scale"] = res_scale
    with open(os.path.join(c.dir, "model_blocks.json"), "w") as f:
        json.dump(blocks, f, indent=1, default=lambda x: x.tolist() if hasattr(x, "tolist") else float(x))
    t1 = time.time()
    print(f"model: block runs took {t1 - t0:.0f} s")
    sys.stdout.flush()
    print(f"window_err_ps = {blocks['window_ps']:.3f}")
    rows = linear.run(blocks, res_scale, cap_scale, log=lambda *a: None)
    rtl = {}
    t_rtl = 0.0
    sims, sigma_ps, lv = None, None, None
    early_figs, why = figures_from(rows)
    if early_figs is None:
        print(f"model: NO jitter budget: {why}")
    else:
        sims = jitter.simulate(c, rows)
        _, (rs, bs), _ = jitter.worst_in_band(blocks, sims, rows)
        sigma_ps = bs["pfd_sigma"] * 1e12
        print(f"model: jitter: the largest random per-cycle error at the PFD near the runs' lock point on "
              f"{rs['name']} (bands and codes of the Python emulation of band search)")
        print(f"pfd_noise_ps = {sigma_ps:.4f}")
        t_j = time.time()
        print(f"model: jitter budget's runs took {t_j - t1:.1f} s")
        t1 = t_j
    if not rtl_model.available():
        print(f"model: band search and the gain step: the Python emulation in model/linear.py (the "
              f"logic's RTL, synth_logic.sv, is not in {rtl_model.rtl_dir()})")
        rows = linear.run(blocks, res_scale, cap_scale)
    else:
        if "MODEL_RTL_DIR" in os.environ:
            print(f"model: TRIAL: the logic's RTL is taken from {rtl_model.rtl_dir()}, not from this tree")
        print("model: band search, the gain step, LMS and lock detection: the logic's RTL in Verilator "
              "(model/loop_rtl.sv)")
        chans = [(r["name"], r["p"], round(r["frac"] * 2 ** 20)) for r in rows if "bw" in r]
        if sigma_ps is None:
            print("model: the RTL loop runs WITHOUT noise (no jitter budget)")
        else:
            print(f"model: the RTL loop carries noise: each cycle's PFD error has a Gaussian draw of "
                  f"sigma {sigma_ps:.3f} ps added (the jitter budget's random per-cycle error at the PFD), "
                  f"from a fixed seed per channel")
        rtl = rtl_model.run(blocks, chans, linear.k_count(), c.dir, sigma_ps=sigma_ps or 0.0)
        t_rtl = time.time() - t1
        print(f"model: RTL loop took {t_rtl:.1f} s (build and {len(rtl)} channels)")
        norel = [k for k, v in rtl.items() if v["release_us"] is None]
        if norel:
            print(f"model: the logic's band search ended in an error on {', '.join(norel)}: the linear "
                  "loop takes the emulation's band and code there")
        rows = linear.run(blocks, res_scale, cap_scale,
                          choice={k: (v["band"], v["icp"]) for k, v in rtl.items() if v["release_us"] is not None})
    figs, why = figures_from(rows)
    if figs is None:
        print(f"model: NO bandwidth or phase margin printed: {why}")
    else:
        bw_min, bw_max, pm_min = figs
        worst = min(rows, key=lambda r: r["bw"])
        best = max(rows, key=lambda r: r["bw"])
        pmw = min(rows, key=lambda r: r["pm"])
        print(f"model: the noise-free secant on the acquisition codes: least bandwidth {bw_min / 1e6:.3f} MHz on "
              f"{worst['name']}, greatest {bw_max / 1e6:.3f} MHz on {best['name']}, least margin {pm_min:.1f} deg "
              f"on {pmw['name']} (the loop while it acquires; the rows read the loop in lock, below)")
    if sims is not None and figs is not None:
        w = jitter.worst_channel(rows)
        first = sims["row"]
        if w["band"] != first["band"] or abs(w["v_lock"] - first["v_lock"]) > jitter.V_NEAR:
            print(f"model: with the logic's codes the least bandwidth is on {w['name']} (band {w['band']}, "
                  f"{w['bw'] / 1e6:.2f} MHz), away from the budget's runs at {first['name']} (band {first['band']})")
        near = jitter.band_channels(sims, rows)
        if near:
            (rj, _), _, span = jitter.worst_in_band(blocks, sims, rows)
            jb = jitter.report(c, blocks, sims, rj)
            print(f"model: jitter: the worst of the {len(near)} channel(s) locking within {span * 1e3:.1f} mV of the "
                  f"runs' lock point ({first['name']}, band {first['band']}), with the logic's codes")
        else:
            rj = first
            jb = jitter.report(c, blocks, sims, rj)
            print(f"model: jitter: no channel locks near the runs' lock point with the logic's codes: the budget "
                  f"on {first['name']} with the Python emulation's band {first['band']} and code {first['icp']}")
        print(f"jitter_ps = {jb['total'] * 1e12:.4f}")
        print(f"model: jitter_ps is an ESTIMATE (the budget above), on {rj['name']}, not a simulation of noise "
              "in the loop")
        lv = entry.levels(blocks, rj, jb, float(env("SIGNOFF_TEMP")))
        entry.log_levels(lv)
    t2 = time.time()
    print(f"model: linear loop and the budget's arithmetic took {t2 - t1 - t_rtl:.1f} s")
    sys.stdout.flush()
    bw_res = None
    acq_fails = 0
    if rtl and figs is not None:
        # R29, R30, R32: the bandwidth in lock, on the tracking codes, read with the noise where it enters
        tb = time.time()
        rows_t = [dict(r, icp=rtl[r["name"]]["icp_t"], icp_acq=r["icp"]) if rtl.get(r["name"], {}).get("icp_t")
                  else dict(r, icp_acq=r["icp"]) for r in rows]
        print("model: the pump codes a channel, acquisition / tracking (the gain step at K = "
              f"{linear.k_count()} and K_t = {rtl_model.KT_TRACK}): "
              + ", ".join(f"{r['name']} {r['icp_acq']}/{r['icp']}" for r in rows_t if "bw" in r))
        bw_res, _, bw_chans = bandwidth.run(blocks, rows_t, rtl, lv, linear.k_count(), c.dir, noise=lv is not None)
        cf = bandwidth.corner_figures(blocks, rows_t, bw_res, rtl_model.KT_TRACK)
        tf, twhy = bandwidth.row_figures(rows_t, bw_res, cf)
        if tf is None:
            print(f"model: NO bw_min_mhz, bw_max_mhz or pm_min_deg: {twhy}")
        else:
            print(f"model: with the tracking codes (the time-domain -3 dB point on {', '.join(bw_res)}, the "
                  f"effective-gain loop on the other channels): least bandwidth {tf['bw_min'] / 1e6:.3f} MHz on "
                  f"{tf['bw_min_on']}, greatest {tf['bw_max'] / 1e6:.3f} MHz on {tf['bw_max_on']}, least margin "
                  f"{tf['pm_min']:.1f} deg on {tf['pm_min_on']} (bw_min_mhz, bw_max_mhz and pm_min_deg read these)")
            print(f"bw_min_mhz = {tf['bw_min'] / 1e6:.4f}")
            print(f"bw_max_mhz = {tf['bw_max'] / 1e6:.4f}")
            print(f"pm_min_deg = {tf['pm_min']:.3f}")
        print(f"model: the bandwidth's runs (noise where it enters, reference modulation) took {time.time() - tb:.1f} s")
        ta = time.time()
        acq = acquire.run(blocks, [r for r in bw_chans if r["name"] in bw_res], lv, linear.k_count(), c.dir,
                          noise=lv is not None)
        rep = acquire.report(acq)
        acq_fails = acquire.flag_report(acq)
        print(f"model: the seeded acquisitions took {time.time() - ta:.1f} s")
        sys.stdout.flush()
        t2 = time.time()
    elif not rtl:
        print("model: no logic in the time domain: no bandwidth by reference modulation, no bw_min_mhz, "
              "bw_max_mhz or pm_min_deg (they read the time-domain loop with the tracking codes)")
    else:
        print("model: no bw_min_mhz, bw_max_mhz or pm_min_deg: no channel's loop to read")
    print("model: the loop alone (g ideal, no logic) in model/pll_model.sv, WITHOUT noise:")
    td = timedomain.run(blocks, rows, res_scale, cap_scale, c.dir)
    settle = [(v["settle_us"], k) for k, v in td.items()]
    never = [k for s, k in settle if s is None]
    if never:
        print(f"model: time domain: {len(never)} channel(s) never settle within 3.2 us: {', '.join(never)}")
    elif settle:
        s, k = max(settle)
        print(f"model: time domain: the slowest channel settles (64 cycles within +-20 ps, not the "
              f"logic's flag) at {s:.3f} us, on {k}")
    fails = sum(int(v["assertion_failures"]) for v in td.values())
    t3 = time.time()
    print(f"model: loop-alone model took {t3 - t2:.1f} s (build and {len(td)} channels)")
    sys.stdout.flush()
    if not rtl:
        print("model: no logic in the time domain: lock_us and frac_spur_dbc are not printed")
    else:
        fails += sum(int(v["assertion_failures"]) for v in rtl.values()) + acq_fails
        if lv is not None:
            # lock_time with the noise where it enters: a second pass over every channel
            tl = time.time()
            chans = [(r["name"], r["p"], round(r["frac"] * 2 ** 20)) for r in rows if r["name"] in rtl]
            print(f"model: the lock pass: every channel from reset to {LOCK_RUN_US} us after release with the jitter "
                  f"budget's sources where they enter, auto_relock on, K_t {rtl_model.KT_TRACK}, M {rtl_model.LOCK_M}, "
                  f"L {rtl_model.LOCK_L}")
            lockp = rtl_model.run(blocks, chans, linear.k_count(), c.dir, lv=lv, run_us=LOCK_RUN_US, tag="lock")
            fails += sum(int(v["assertion_failures"]) for v in lockp.values())
            print(f"model: the lock pass took {time.time() - tl:.1f} s")
        else:
            print("model: lock_us from the RTL loop with the white per-cycle error (no budget's sources)")
            lockp = rtl
        lock = {k: v["lock_us"] for k, v in lockp.items()}
        early = [k for k, v in lockp.items() if any("lock flag after only" in a for a in v["asserts"])]
        never = [k for k, v in lock.items() if v is None]
        norel = [k for k, v in lockp.items() if v["release_us"] is None]
        if norel:
            print(f"model: band search did not end on {', '.join(norel)}: no lock_us")
        elif early:
            print(f"model: the lock flag rose before 64 cycles within +-20 ps on {len(early)} channel(s) "
                  f"({', '.join(early)}): no lock_us (the flag does not mean what the row reads)")
        elif never:
            print(f"model: no lock flag within the run ({LOCK_RUN_US if lockp is not rtl else rtl_model.RUN_US} us "
                  f"after band-search end) on {len(never)} channel(s): {', '.join(never)}: no lock_us")
        else:
            k = max(lock, key=lambda x: lock[x])
            print(f"model: slowest lock on {k} (the counting rule's flag, M {rtl_model.LOCK_M}, two blocks in a row)")
            print(f"lock_us = {lock[k]:.4f}")
        spur = {k: v.get("spur_dbc") for k, v in rtl.items() if v.get("spur_channel")}
        if spur and all(v is not None for v in spur.values()):
            k = max(spur, key=lambda x: spur[x])
            print(f"model: largest 1 MHz spur on {k}, over the last 10 us of {rtl_model.SPUR_RUN_US} us "
                  f"after band-search end: the larger of the tone's bin ({rtl[k]['spur_tone_dbc']:.1f} dBc) and the "
                  f"floor beside it ({rtl[k]['spur_floor_dbc']:.1f} dBc, 100 kHz bins; a tone under it cannot be told apart)")
            print(f"frac_spur_dbc = {spur[k]:.3f}")
        elif not spur:
            print("model: no 1 MHz spur channel in the list: no frac_spur_dbc")
        else:
            why = [f"{k} ({rtl[k].get('spur_why')})" for k, v in spur.items() if v is None]
            print(f"model: no spur on {', '.join(why)}: no frac_spur_dbc")
    print(f"model_assertion_failures = {fails}")
    for r in rows:
        if r["name"] in td:
            r["time_domain"] = {k: v for k, v in td[r["name"]].items() if k != "trace"}
        if r["name"] in rtl:
            r["rtl_loop"] = rtl[r["name"]]
        if bw_res and r["name"] in bw_res:
            r["bandwidth"] = {k: v for k, v in bw_res[r["name"]].items() if k not in ("err", "row")}
    with open(os.path.join(c.dir, "model_channels.json"), "w") as f:
        json.dump(rows, f, indent=1, default=float)


if __name__ == "__main__":
    main()
