"""The loop around the logic's RTL (model/loop_rtl.sv) in Verilator: band search, the gain step,
LMS and lock detection as built, on the block models measured at the corner.

Per channel it gives the time from band-search end (hold falls) to the lock flag (none when the
flag does not rise within RUN_US of release, SPUR_RUN_US on the spur channels), and on the
channels whose fractional spur falls at 1 MHz (fractions 0.0032 and 0.9968) the spur once LMS
has converged: the spur's window is the run's last SPUR_WINDOW cycles, whether the lock flag is high or not (the flag is the lock
window's, whose error window is narrower than the residue on some channels: how often it is
high in the window is logged). Every channel runs with auto_relock on (the register's reset):
the counting lock rule (R33) keeps the flag in lock, and a window in which the clamp held gives
no spur.

Each channel also logs both pump codes (the gain step's at K and at K_t, from the release line)
and the code in use after the lock flag rose (the gear shift). A second pass, with the jitter
budget's sources where they enter (lv) in place of the white per-cycle error, gives the lock
flag's time that lock_time reads.

  delta_k = phi_k - N k            the ring's phase at reference edge k, in periods, against
                                   the channel's ideal ramp (N = 2 (P + fraction))
  A       = 2 |sum w_k delta_k exp(-j 2 pi fs k / fref)| / sum w_k    (Hann window w, detrended)
            over the last SPUR_WINDOW cycles, all with the clamp open, and LMS converged: g
            over the window's two halves differs by less than G_SETTLED (else no spur)
  spur    = 20 log10(2 pi A / 2)   dBc: a phase tone of peak 2 pi A radians puts A pi in each
                                   sideband
  floor   the same sum at SPUR_FLOOR_BINS bins either side of the tone (100 kHz a bin, clear
          of the Hann window's main lobe), rms, in dBc

With noise (each cycle's PFD error carries a seeded Gaussian draw of the jitter budget's sigma,
model/loop_rtl.sv) the tone's bin holds the tone and the noise that falls in it: on average
A^2 reads as A_tone^2 + floor^2, but one window's reading scatters about that by as much as the
floor. A tone below the floor cannot be told from it in this window, so the spur figure is
the larger of the tone's bin and the floor beside it (what a spectrum analyser with a 100 kHz
resolution shows): noise never makes the figure read lower than the floor, and a floor above
the limit fails the row rather than hiding a tone. Both are logged.

The RTL comes from rtl/ (every rtl/*.sv but the co-simulation wrappers); MODEL_RTL_DIR names
another folder while the logic is not merged (a trial, said so in the log).
"""
import glob
import math
import os
import re
import subprocess
import sys
import zlib

import numpy as np

from model import verilate

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SRC = os.path.join(ROOT, "model", "loop_rtl.sv")
RUN_US = 30             # every channel runs this long after release; LMS converges in 20 us
SPUR_RUN_US = 50        # the spur channels: with the per-cycle noise LMS's last gear still moves g
                        # by 1-2 codes rms 20-25 us after release at ss (its sign is noisy), so
                        # the window starts 40 us after release
SPUR_WINDOW = 3125      # reference cycles of the spur's window (10 us), the run's last
SPUR_FLOOR_BINS = (4, 5, 6, 7, 8, 9)
G_SETTLED = 0.02        # the means of g over the window's two halves differ by less than this
                        # share (g wanders by about 1 % about its mean once LMS has converged)
FREF = 312.5e6
# The tracking target and the counting lock rule (R30, R33), written to CALT and LOCKR; chosen
# from model/lockrule.py's runs on the blocks of the clean-clone run of 35f57ae (the design
# notes, the loop model's two codes and lock rule)
KT_TRACK = 88           # the least K_t whose loop in lock keeps bw_low met at tt, ss and ff: ss's least
                        # 5.09 MHz at 88, 4.10 at 72; the K_t sweep read ss's least flat from 72 to 84
                        # (the tracking codes' steps)
LOCK_M = 36             # the least M with no two-block flag while the error exceeds 20 ps (plain loads)
LOCK_L = 0              # no L >= 1 keeps to one false loss a day at every corner (the histograms)
LMS_HP_SHIFT = 5        # LMS's model loop (MU hp_shift) at the tracking loop's crossover: with the
                        # reset's 4 g settles 3 % off on the 0.9968 channels at the tracking code


def fail(msg):
    sys.exit(f"model: {msg}")


def rtl_dir():
    return os.environ.get("MODEL_RTL_DIR", os.path.join(ROOT, "rtl"))


def available():
    return os.path.exists(os.path.join(rtl_dir(), "synth_logic.sv"))


_BUILT = {}


def build(workdir):
    """The loop's binary in workdir, built once a run."""
    if workdir in _BUILT and os.path.exists(_BUILT[workdir]):
        return _BUILT[workdir]
    _BUILT[workdir] = _build(workdir)
    return _BUILT[workdir]


def _build(workdir):
    files = sorted(f for f in glob.glob(os.path.join(rtl_dir(), "*.sv")) if not f.endswith("_cosim.sv"))
    return verilate.build(workdir, "loop_rtl", [SRC] + files, "the RTL loop", timing=True)


def ring_coefs(ring):
    """A cubic for every band: its own where measured in full, else the nearest measured band's
    scaled to this band's frequency at vbs (bands differ by capacitance: f scales)."""
    full = [b for b in range(16) if ring.full(b)]
    out, scaled = [], []
    for b in range(16):
        if ring.full(b):
            out.append(np.array(ring.coef[b], float))
        else:
            m = min(full, key=lambda x: abs(x - b))
            out.append(np.array(ring.coef[m], float) * ring.f(b, ring.mid) / ring.f(m, ring.mid))
            scaled.append(b)
    return out, scaled


def params(path, blocks, ring, lin, p_int, frac_word, kt, after_us, relock, sigma_ps=0.0, seed=1,
           entry=None, tones=None, kt_trk=KT_TRACK, lock_m=LOCK_M, lock_l=LOCK_L, hp_sh=LMS_HP_SHIFT):
    """The parameter file of loop_rtl.sv. kt: the gain step's target K (the acquisition code);
    kt_trk: K_t (the tracking code); lock_m, lock_l: the lock rule's M and L. sigma_ps: the
    white per-cycle error at the PFD (the rows' runs); entry: the budget's sources where they
    enter (model/entry.py, entry_line), none by default; tones: (peak ps, [(f Hz, first cycle,
    end cycle after release)]), none by default."""
    if not (0 < kt < 1024 and 0 < kt_trk < 1024 and 0 < lock_m <= 64 and 0 <= lock_l <= lock_m):
        fail(f"K {kt}, K_t {kt_trk}, M {lock_m}, L {lock_l}: out of the registers' range")
    bp, dl, tab, lp = blocks["bias"], blocks["dtc"], blocks["pfd"], blocks["lpf"]
    lo, hi = lin.window(blocks["vdd"])
    coefs, _ = ring_coefs(ring)
    i_unit = float(np.interp(bp["vbs"], bp["v"], bp["i_dn"])) / lin.ICP_TABLE
    lines = [" ".join(f"{x:.9e}" for x in c) for c in coefs]
    lines.append(f"{len(tab['err_ps'])}")
    lines += [f"{e:.6f} {q * 1e-15:.9e} {int(w)}" for e, q, w in zip(tab["err_ps"], tab["q_fc"], tab["outwin"])]
    lines.append(" ".join(f"{x:.9e}" for x in (1.0, lp["rz"], lp["c1"], lp["c2"], lo, hi, bp["vbs"], i_unit,
                                                 lin.RCAL * blocks["res_scale"],
                                                 blocks["divider"]["d75"] * 1e12, tab["overlap_ps"])))
    lines.append(f"{len(dl['codes'])}")
    lines += [f"{c:.6f} {d * 1e12:.6f}" for c, d in zip(dl["codes"], dl["delay"])]
    lines.append(f"{p_int} {frac_word} {kt} {after_us} {lin.ICP_TABLE} {int(relock)} {kt_trk} {lock_m} {lock_l} {hp_sh}")
    lines.append(f"{sigma_ps:.6f} {int(seed)}")
    if entry is None:
        lines.append("0 0 1 0 0 1 0")
    else:
        fl = entry["flicker"]
        lines.append(f"{entry['ring_w']:.9e} {entry['pump_q']:.9e} {entry['pump_icp']:.6f} {entry['rz_v']:.9e} "
                     f"{entry['pfd_ps']:.9e} {int(entry['seed'])} {len(fl)}")
        lines += [f"{tau:.9e} {sd:.9e}" for tau, sd in fl]
    if tones is None:
        lines.append("0 0")
    else:
        peak, ts = tones
        lines.append(f"{peak:.6f} {len(ts)}")
        lines += [f"{f:.9e} {int(k0)} {int(k1)}" for f, k0, k1 in ts]
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def spur_dbc(trace, p_int, frac_word):
    """The 1 MHz spur from the ring's phase trace (see the module's text): (dBc or None, why,
    the share of the window's cycles with the lock flag high)."""
    fr = frac_word / 2 ** 20
    fs = min(fr, 1 - fr) * FREF
    if trace.ndim != 2 or trace.shape[1] < 5 or len(trace) < SPUR_WINDOW + 10:
        return None, f"a trace of {len(trace)} cycles, fewer than the window's {SPUR_WINDOW}", None
    t, phi = trace[-SPUR_WINDOW:, 0], trace[-SPUR_WINDOW:, 1]
    g, lock, hold = trace[-SPUR_WINDOW:, 2], trace[-SPUR_WINDOW:, 3], trace[-SPUR_WINDOW:, 4]
    locked = float(np.mean(lock == 1))
    if np.any(hold != 0):
        return None, "the clamp held in the window", locked
    g1, g2 = g[:len(g) // 2].mean(), g[len(g) // 2:].mean()
    if abs(g2 - g1) > G_SETTLED * abs(g2):
        return None, (f"LMS had not converged: g's mean moved from {g1:.2f} to {g2:.2f} over the "
                      "window's halves"), locked
    k = np.round((t - t[0]) / 3200.0)
    if np.any(np.diff(k) != 1):
        return None, "the trace skips cycles", locked
    delta = phi - 2 * (p_int + fr) * k
    a, b = np.polyfit(k, delta, 1)
    delta = delta - (a * k + b)
    w = np.hanning(len(k))
    amp = 2 * abs(np.sum(w * delta * np.exp(-2j * math.pi * fs / FREF * k))) / np.sum(w)
    return 20 * math.log10(max(2 * math.pi * amp / 2, 1e-12)), None, locked


def _bin(delta, k, f):
    w = np.hanning(len(k))
    return 2 * abs(np.sum(w * delta * np.exp(-2j * math.pi * f / FREF * k))) / np.sum(w)


def spur_floor_dbc(trace, p_int, frac_word):
    """The noise floor beside the spur (see the module's text), dBc, or None without a window."""
    fr = frac_word / 2 ** 20
    fs = min(fr, 1 - fr) * FREF
    if trace.ndim != 2 or trace.shape[1] < 5 or len(trace) < SPUR_WINDOW + 10:
        return None
    phi = trace[-SPUR_WINDOW:, 1]
    k = np.arange(SPUR_WINDOW, dtype=float)
    delta = phi - 2 * (p_int + fr) * k
    a, b = np.polyfit(k, delta, 1)
    delta = delta - (a * k + b)
    df = FREF / SPUR_WINDOW
    amps = [_bin(delta, k, fs + sgn * m * df) for m in SPUR_FLOOR_BINS for sgn in (-1, 1)]
    amp = math.sqrt(np.mean(np.square(amps)))
    return 20 * math.log10(max(2 * math.pi * amp / 2, 1e-12))


def seed(name):
    """The per-cycle error's fixed seed for a channel, from its name (never 0)."""
    return (zlib.crc32(name.encode()) & 0x7FFFFFFF) | 1


def run_channel(exe, pfile, tfile, timeout=600, blocks=None):
    """One run of the loop; blocks: a file for the 64-cycle block lines instead of the trace."""
    arg = f"+trace={tfile}" if blocks is None else f"+blocks={blocks}"
    try:
        r = subprocess.run([exe, f"+params={pfile}", arg], stdout=subprocess.PIPE,
                           stderr=subprocess.STDOUT, text=True, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as x:
        fail(f"the RTL loop did not run on {pfile}: {x}")
    text = r.stdout
    if r.returncode != 0 or "MODEL-ERROR" in text:
        fail(f"the RTL loop failed on {pfile}: {text[-1500:]}")
    out = {"asserts": [l for l in text.splitlines() if l.startswith("MODEL-ASSERT")]}
    for line in text.splitlines():
        m = re.match(r"MODEL (\S+) (\S+)(.*)$", line)
        if m:
            try:
                out[m.group(1)] = None if m.group(2) == "none" else float(m.group(2))
            except ValueError:
                fail(f"the RTL loop printed an unreadable line on {pfile}: {line!r}")
            if m.group(1) == "release_us":
                out["release_info"] = m.group(3).strip()
    for k in ("release_us", "lock_us", "assertion_failures", "g_final", "lock_drops"):
        if k not in out:
            fail(f"the RTL loop printed no {k} on {pfile}")
    return out


class BandCurves:
    """The ring as a bench measures it for band search: every band's f at vbs, and a few bands'
    f(v) at some control voltages (a polynomial of degree up to three through them); the shape
    that ring_coefs reads (full, coef, f, mid)."""

    def __init__(self, vbs, f_vbs, curves):
        self.mid, self.f_vbs = vbs, np.asarray(f_vbs, float)
        self.coef = [None] * 16
        for b, (v, f) in curves.items():
            v, f = np.asarray(v, float), np.asarray(f, float)
            if len(v) < 2:
                fail(f"band {b}: {len(v)} point(s) are no curve")
            c = np.polyfit(v, f, min(3, len(v) - 1))
            self.coef[b] = np.concatenate([np.zeros(4 - len(c)), c])

    def full(self, band):
        return self.coef[band] is not None

    def f(self, band, v):
        if self.coef[band] is None:
            if abs(v - self.mid) > 1e-9:
                fail(f"band {band} was measured at vbs only, not at {v:.3f} V")
            return float(self.f_vbs[band])
        return float(np.polyval(self.coef[band], v))


def calibrate(workdir, ring, vdd, vbs, step_per_code, rz, c1, c2, p_int, frac_word, kt, name="cal"):
    """Band search and the gain step as the logic's RTL runs them, alone: the loop of
    model/loop_rtl.sv from reset to band-search end, on the ring f(band, v) given (a
    linear.Ring: bands measured at vbs only take the nearest fully measured band's curve,
    scaled; a linear.Ring or a BandCurves) and the clamp's gain-step level vbs + code * step_per_code (V). The run stops at
    release, so the PFD, pump and DTC tables it reads are stand-ins that nothing uses before
    it (the PFD idles while the clamp holds). Returns (band, icp, release line); band search
    ending in its error state exits."""
    from model import linear as lin
    exe = build(workdir)
    rcal = lin.RCAL
    i128 = step_per_code * lin.ICP_TABLE / rcal          # the pump's current at the table's code
    stand_in = dict(
        vdd=vdd, res_scale=1.0,
        bias=dict(vbs=vbs, v=np.array([vbs - 0.1, vbs + 0.1]), i_dn=np.array([i128, i128])),
        dtc=dict(codes=np.array([0.0, 255.0]), delay=np.array([400e-12, 1160e-12])),
        pfd=dict(err_ps=np.array([-50.0, -10.0, 10.0, 50.0]), q_fc=np.array([-4.0, -0.8, 0.8, 4.0]),
                 outwin=np.array([1, 1, 1, 1]), overlap_ps=0.0),
        lpf=dict(rz=rz, c1=c1, c2=c2), divider=dict(d75=80e-12))
    pfile = os.path.join(workdir, f"{name}_rtl_params.txt")
    tfile = os.path.join(workdir, f"{name}_rtl_phase.txt")
    params(pfile, stand_in, ring, lin, p_int, frac_word, kt, 0, relock=True)
    out = run_channel(exe, pfile, tfile)
    if out["release_us"] is None:
        fail(f"the logic's band search ended without a release: {out.get('release_info', '')}")
    m = re.search(r"band (\d+) icp (\d+)", out.get("release_info", ""))
    if not m:
        fail("the RTL loop gave no band and code at release")
    return int(m.group(1)), int(m.group(2)), out["release_info"]


def run(blocks, channels, kt, workdir, log=print, sigma_ps=0.0, lv=None, run_us=None, tag="rtl", kt_trk=KT_TRACK,
        lock_m=LOCK_M):
    """channels: (name, P, fraction word); returns {name: result}. sigma_ps: the per-cycle
    error at the PFD (0: none), drawn from seed(name) on each channel; lv: the budget's sources
    where they enter (model/entry.py's levels) instead, from seed(tag:name), and then no spur
    (the lock pass: every channel run_us after release). auto_relock is on everywhere (the
    register's reset; the counting rule keeps the flag in lock)."""
    from model import entry as ent_mod
    from model import linear as lin
    exe = build(workdir)
    ring = lin.Ring(blocks["ring_v"], blocks["ring_f"])
    _, scaled = ring_coefs(ring)
    if scaled:
        log(f"model: RTL loop: bands {scaled} measured at vbs only take the nearest measured band's curve, scaled")
    res = {}
    for name, p_int, fw in channels:
        safe = re.sub(r"[^A-Za-z0-9_.]", "_", name)
        pfile = os.path.join(workdir, f"model_{tag}_{safe}.txt")
        tfile = os.path.join(workdir, f"model_{tag}_{safe}_phase.txt")
        spur_ch = fw in (3355, 1045221) and lv is None
        length = run_us if run_us is not None else (SPUR_RUN_US if spur_ch else RUN_US)
        if lv is None:
            params(pfile, blocks, ring, lin, p_int, fw, kt, length, relock=True, sigma_ps=sigma_ps, seed=seed(name),
                   kt_trk=kt_trk, lock_m=lock_m)
        else:
            f_ch = 2 * (p_int + fw / 2 ** 20) * FREF
            params(pfile, blocks, ring, lin, p_int, fw, kt, length, relock=True,
                   entry=ent_mod.entry_line(lv, f_ch, seed(f"{tag}:{name}")), kt_trk=kt_trk, lock_m=lock_m)
        out = run_channel(exe, pfile, tfile)
        out["spur_channel"] = spur_ch
        m = re.search(r"band (\d+) icp (\d+)", out.get("release_info", ""))
        if not m:
            fail(f"the RTL loop gave no band and code on {name}")
        out["band"], out["icp"] = int(m.group(1)), int(m.group(2))
        mt = re.search(r"icp_t (\d+)", out.get("release_info", ""))
        out["icp_t"] = int(mt.group(1)) if mt else None
        if spur_ch:
            out["spur_dbc"], out["spur_why"], out["spur_locked"] = None, "no release", None
            if out["release_us"] is not None:
                if not os.path.exists(tfile):
                    fail(f"the RTL loop wrote no trace on {name}")
                tr = np.loadtxt(tfile, ndmin=2)
                out["spur_dbc"], out["spur_why"], out["spur_locked"] = spur_dbc(tr, p_int, fw)
                out["spur_floor_dbc"] = spur_floor_dbc(tr, p_int, fw)
                out["spur_tone_dbc"] = out["spur_dbc"]
                if out["spur_dbc"] is not None:
                    out["spur_dbc"] = max(out["spur_dbc"], out["spur_floor_dbc"])
        res[name] = out
        if os.path.exists(tfile):
            tr = np.loadtxt(tfile, ndmin=2)
            if tr.ndim == 2 and tr.shape[1] >= 10 and np.any(tr[:, 3] == 1):
                k = int(np.argmax(tr[:, 3] == 1))           # the first cycle with the flag high
                out["icp_lock"] = int(tr[min(k + 1, len(tr) - 1), 9])
            if lv is not None:
                os.remove(tfile)
        lk = f"none within {length} us" if out["lock_us"] is None else \
            "%.3f us after" % out["lock_us"]
        if out["release_us"] is None:
            log(f"model: RTL loop {name:18s} NO RELEASE within 1 ms: band search ended in "
                f"{out.get('release_info', '')} (state 9 is its error state)")
            continue
        log(f"model: RTL loop {name:18s} release at {out['release_us']:.1f} us ({out.get('release_info', '')}: "
            f"acquisition code {out['icp']}, tracking code {out['icp_t']}), lock {lk}"
            + (f" (code in use after it {out['icp_lock']})" if out.get("icp_lock") is not None else "") + ", "
            f"g {out['g_final']:.2f}, lock flag fell {int(out['lock_drops'])} times after"
            + (f", spur {out['spur_dbc']:.1f} dBc (the tone's bin {out['spur_tone_dbc']:.1f}, the floor beside it "
               f"{out['spur_floor_dbc']:.1f}; lock flag high in {100 * out['spur_locked']:.0f} % of its window)"
               if out.get("spur_dbc") is not None else "")
            + (f", no spur: {out['spur_why']}" if spur_ch and out.get("spur_dbc") is None else "")
            + (f"; noise {out['noise_rms_ps']:.3f} ps rms over its draws" if out.get("noise_rms_ps") else "; no noise")
            + f"; assertion failures {int(out['assertion_failures'])}"
            + (f": {out['asserts'][0]}" if out["asserts"] else ""))
    return res
