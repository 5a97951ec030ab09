"""The jitter budget's sources where they enter the time-domain loop (model/loop_rtl.sv), each
sized so that through the budget's own linear loop it gives the budget's share (model/jitter.py,
10 kHz-100 MHz, on the budget's channel).

The budget's loop at its channel: G(f) (model/jitter.py, loop_of), N, f_out = N fref, Kpd (A/rad),
  E(f) = |1 / (1 + G)|^2        the ring's phase to the output
  H(f) = |N G / (1 + G)|^2      a phase at the PFD's input (rad of the reference) to the output

Each source has a fixed shape in the model and one level; its output spectrum per unit level
(rad^2/Hz, single-sided) is

  ring, white FM   the phase (periods) walks by a normal draw of variance c dt each step:
                   S_in = 2 c / f^2 (rad^2/Hz; c in periods^2/s),   S_out = S_in E
  ring, flicker    the frequency carries x = sum_i x_i, each x_i a first-order process of
                   variance v and time constant tau_i (corners 1 / (2 pi tau_i) half a decade
                   apart, FL_CORNERS): S_df(f) = sum_i 4 v tau_i / (1 + (2 pi f tau_i)^2) (Hz^2/Hz),
                   S_in = S_df / f^2,   S_out = S_in E
  pump             a charge of sigma q added at vctrl each cycle (the pump's current noise over
                   its pulse, as the budget takes it: on its pulse's equivalent width every
                   cycle): S_i = 2 q^2 / Tref (A^2/Hz),   S_out = S_i H / Kpd^2
  Rz               its 4 k T Rz in series with it, held one analog step DT: sigma^2 = 2 k T Rz / DT
                   (the budget's own spectrum: not sized, physical)
  DTC, reference,  a time error of sigma t at the PFD's input each cycle:
  divider, PFD     S_t = 2 t^2 / fref (s^2/Hz),   S_out = (2 pi f_out)^2 H / N^2 S_t; the three
                   are one draw of their root sum of squares

  share(level)  = sqrt( integral_{10 kHz}^{100 MHz} S_out df ) / (2 pi f_out)
  level         = budget's share / share(unit level)    (squared for c and v)

The ring's white share has the budget's own shape, so its level is the ring's own; the other
shapes fold each source's flicker into the share. On another channel the ring's levels scale
with its frequency (the same timing walk), the pump's charge with the root of its code.
"""
import math

import numpy as np

from model import jitter
from model.jitter import F_OUT, K_B

FREF = 312.5e6
TREF = 1 / FREF
DT = 100e-12                              # loop_rtl.sv's analog step
FL_CORNERS = 10 ** np.arange(4.0, 8.0, 0.5)   # 10 kHz to 31.6 MHz, 8 processes


def _share(s_out, f_out):
    return math.sqrt(np.trapezoid(s_out, F_OUT)) / (2 * math.pi * f_out)


def unit_spectra(g, n, f_out, kpd):
    """{source: S_out(F_OUT) per unit level} on the budget's loop g."""
    gg = g(F_OUT)
    e = np.abs(1 / (1 + gg)) ** 2
    h = np.abs(n * gg / (1 + gg)) ** 2
    f = F_OUT
    tau = 1 / (2 * math.pi * FL_CORNERS)
    s_df = np.sum(4 * tau[:, None] / (1 + (2 * math.pi * f[None, :] * tau[:, None]) ** 2), axis=0)
    return {"ring_w": 2 / f ** 2 * e, "ring_fl": s_df / f ** 2 * e, "pump": 2 / TREF * h / kpd ** 2,
            "pfd": (2 * math.pi * f_out) ** 2 * h / n ** 2 * 2 / FREF}


def levels(blocks, row, b, temp_c):
    """The levels on the budget's channel row with its budget b (model/jitter.py, budget):
    a dict with the levels and, for the log, each source's share in the budget and through the
    loop at that level."""
    g, f_out, n, kpd, kvco, (rz, c1, c2) = jitter.loop_of(row, blocks)
    u = unit_spectra(g, n, f_out, kpd)
    j = b["jitter"]
    lv = {}
    lv["ring_w"] = (j["VCO thermal"] / _share(u["ring_w"], f_out)) ** 2          # periods^2/s
    lv["ring_fl_v"] = (j["VCO flicker"] / _share(u["ring_fl"], f_out)) ** 2      # Hz^2 a process
    lv["pump_q"] = j["pump"] / _share(u["pump"], f_out)                          # C
    parts = {k: j[k] for k in ("DTC", "reference", "divider+PFD")}
    pfd_share = math.sqrt(sum(v ** 2 for v in parts.values()))
    lv["pfd_s"] = pfd_share / _share(u["pfd"], f_out)                              # s
    lv["rz_v"] = math.sqrt(2 * K_B * (temp_c + 273.15) * rz / DT)                 # V
    lv["f_out"], lv["icp"], lv["channel"] = f_out, row["icp"], row["name"]
    check = {"VCO thermal": _share(u["ring_w"] * lv["ring_w"], f_out),
             "VCO flicker": _share(u["ring_fl"] * lv["ring_fl_v"], f_out),
             "pump": _share(u["pump"] * lv["pump_q"] ** 2, f_out),
             "DTC+reference+divider+PFD": _share(u["pfd"] * lv["pfd_s"] ** 2, f_out)}
    lv["budget"] = {**{k: j[k] for k in ("VCO thermal", "VCO flicker", "pump", "filter Rz")},
                    "DTC+reference+divider+PFD": pfd_share}
    lv["through_loop"] = check
    lv["parts"] = parts
    return lv


def entry_line(lv, f_ch, seed):
    """The entry dict that model/rtl_model.py writes for loop_rtl.sv on a channel at f_ch (Hz):
    loop_rtl.sv counts time in ps and phase in periods."""
    r = f_ch / lv["f_out"]
    return dict(ring_w=lv["ring_w"] * r * r * 1e-12,                 # periods^2 a ps
                flicker=[(1e12 / (2 * math.pi * fc), math.sqrt(lv["ring_fl_v"]) * r * 1e-12)
                         for fc in FL_CORNERS],                       # (tau ps, sigma periods a ps)
                pump_q=lv["pump_q"], pump_icp=float(lv["icp"]), rz_v=lv["rz_v"],
                pfd_ps=lv["pfd_s"] * 1e12, seed=seed)


def log_levels(lv, log=print):
    log(f"model: noise where it enters, sized on {lv['channel']}'s budget loop ({lv['f_out'] / 1e9:.4f} GHz, "
        f"icp {lv['icp']}): ring white FM {lv['ring_w']:.4g} periods^2/s (a phase walk), ring flicker FM "
        f"{len(FL_CORNERS)} first-order processes of {math.sqrt(lv['ring_fl_v']) / 1e3:.3f} kHz rms each "
        f"(corners {FL_CORNERS[0] / 1e3:.0f} kHz-{FL_CORNERS[-1] / 1e6:.1f} MHz), pump {lv['pump_q'] * 1e18:.3f} aC "
        f"a cycle at vctrl, Rz {lv['rz_v'] * 1e3:.3f} mV a {DT * 1e12:.0f} ps step (4kTRz), DTC+reference+"
        f"divider+PFD {lv['pfd_s'] * 1e12:.4f} ps a cycle at the PFD")
    for k, v in lv["budget"].items():
        t = lv["through_loop"].get(k)
        log(f"model: noise where it enters: {k:26s} budget {v * 1e12:6.3f} ps, through the budget's loop at "
            f"its level {'(physical, the budget spectrum)' if t is None else f'{t * 1e12:6.3f} ps'}")
