# Design notes: the jitter budget and the model's seeded noise

The jitter budget (`model/jitter.py`) is an estimate: the ring's impulse sensitivity from one
transient with charge kicks, every noise source's spectrum from ngspice's `.noise`, each source
through its transfer in the linear loop of `model/linear.py`, integrated 10 kHz-100 MHz. The
`model` bench prints it as `jitter_ps` and the random per-cycle error at the PFD that it implies
as `pfd_noise_ps`; the RTL loop's runs (`model/loop_rtl.sv`) add a seeded Gaussian draw of that
sigma to each cycle's PFD error. Figures below are from `signoff sim signoff/ruftxsynth.toml
model --corner X` runs of this branch on a machine loaded by other helpers' runs (timing is
pessimistic).

## How it is built

- **BSIM-CMG through OSDI gives noise in ngspice 45.** A scratch `.noise` of one 10-fin nmos_lvt
  gave 194 nV/rtHz at 1 kHz and 5.4 nV/rtHz at 1 GHz into 1 kOhm, with per-device vectors
  `onoise_<device>`, `..._id` (channel), `..._1overf` (flicker). The kit's model cards set no
  noise parameter, so the model's default flicker coefficients stand (flicker corner of the
  138-fin header about 3 MHz at tt). The bench's spinit uses SPARSE, not KLU, so `.noise` runs.
- **Impulse sensitivity.** 40 kicks of 1 fC (a 2 ps triangle), 10 on each of the ring nodes a,
  b, c and the virtual supply vr, 3 periods apart, at phases spread over the cycle. A ring node
  carries about 250 fF (896-fin devices and the band capacitors), so a kick moves it by about
  4 mV of a 0.4 V swing: linear. h_n(x) = 2 pi dt / (T DQ) in rad/C from the lasting edge
  advance dt; the nodes' h joined linearly round the cycle.
- **Noise sources at the cycle's bias points.** 12 instants of the ring's period; each ring and
  header transistor copied from the netlist's vco subcircuit with its terminals held at those
  voltages (the fixed header's gate through its own divider, so Rb1 and Rb2 count), its drain
  current read by a 0 V source and summed through 1-ohm CCVSs into one output: one `.noise`
  run gives every device's thermal and flicker current at every bias point. A device between
  nodes d and s acts through h_d - h_s. Thermal: sum < h_eff^2 S_th >; flicker:
  sum < h_eff sqrt(S_fl) >^2 (Hajimiri and Lee's Gamma_rms and Gamma_dc, cyclostationary).
- **The loop's other sources.** Pump: its current noise (bias included) with UP on and with DN
  on at the lock point and the channel's code, reaching vctrl only for the pulse's equivalent
  width (5.7-8.4 ps a cycle: the PFD's stretch): white times d, flicker times d^2. Filter: Rz's
  4kTR. DTC: the ramp device's noise over its run and the restore's kT/C (the whole delay at
  the middle code taken as the ramp: an upper bound) plus five gate edges. Divider and PFD: 16
  gate edges, each the edge-rate estimate of a 3/4-fin inverter (its on device's noise with the
  output held at vdd/2, over its transition on its own and an equal gate's capacitance).
  Reference: -150 dBc/Hz flat at 312.5 MHz, an assumption (the specification gives none).
  At tt (int8) a gate edge comes to 25 fs rms of white noise on a 0.67 fF load and the DTC's
  ramp to 536 fs rms (619 ps at 113 uA; its kT/C alone 254 fs), which with the ramp's flicker
  makes the DTC's 0.22 ps at the output (scratch run of the budget on that run's blocks).
- **Channel.** The runs are made at the lock point of the least-bandwidth channel (the ring's
  noise is the largest source, and the gain step holds Icp Kvco, so the filter's and pump's
  share hardly moves with Kvco); the arithmetic is done on every channel that locks within
  20 mV of it in the same band, and the worst is taken.
- **The seeded per-cycle error.** `loop_rtl.sv` adds sigma * N(0, 1) to each cycle's error
  (charge, sign flop and lock window all see it), xorshift64* and Box-Muller from a seed made
  from the channel's name; the run logs the rms of its draws (1.749 and 1.763 ps for a sigma
  of 1.757 ps at tt in a scratch run of two channels). The loop alone (`pll_model.sv`) stays
  without noise and says so.

## Failures met

- **A single kicked transient cannot separate the kick from the ring's drift.** In a scratch run
  of one kick at tt (band 2, 0.338 V) the ring's period still crept by 0.2 ps over 10 ns after
  start-up, and the fitted step of one 0.5 fC kick read 0.20, 0.03, 0.07 or 0.06 ps with a
  drift polynomial of degree 3, 5, 7 or 9; a second run without the kick gave 0.065 ps. Also the
  divide-by-2 load alternates the ring's period by +-0.23 ps. Fix: the kicked ring and an
  unkicked twin in the same transient (same time steps); the edge difference holds steady
  between kicks within 4-8 fs (at a 1 ps step) against steps of tens to hundreds of fs.
- **The worst channel by largest Kvco was a fractional channel.** At ss the largest-Kvco
  channel (band1@7.257) has the PFD's doubled gain near zero and 16 MHz of bandwidth, and gave
  1.40 ps while int10 in the same band (7.7 MHz) gives 1.95 ps (scratch run on the same blocks).
  Fix: the runs at the least-bandwidth channel, the arithmetic on its neighbours.
- **At ff the logic chose another band than the emulation** on the least-bandwidth channel
  (band7@7.156: band 8 against 7), so no channel with the logic's codes locked near the runs'
  lock point and the bench exited. Fix: the budget then stays on the runs' channel with the
  emulation's band and code, and says so.
- **With noise, the lock flag does not rise.** The lock window's error window is +-1.94 /
  2.82 / 1.05 ps at tt / ss / ff against a per-cycle sigma of 1.79 / 2.17 / 1.00 ps: at tt no
  channel raises the flag within its run, at ss 6 of 21 and at ff 8 of 31 do (with doubled
  wire loads, windows of +-0.48 / 0.79 / 0.04 ps, none), so `lock_us` is printed at no corner.
  Cause: the lock window (pending item lockwin-window), not the noise, which is inside the
  architecture's 3 ps; with a 12 ps window a 2.2 ps sigma alone flags about 3e-8 of cycles.
- **With noise, the spur's window caught LMS still moving.** With the per-cycle error on, the
  sign that LMS reads is noisy, and g still moved in the window: on p11+0.9968 at ss, g's rms
  over 2 us stretches fell 1.8, 1.2, 0.5, 0.4, 0.1 codes from 20 to 30 us after release, so
  the 20-30 us window read a floor of -33.7 dBc (0.5 MHz bin -26.6 dBc) and the spur row
  failed at ss by a few dB that moved with the seed's realisation (-39.6 in one run, -33.7 in
  the next, with sigma 2.183 and 2.174 ps); at ss with doubled wire loads the floor read -18.4
  to -20.4 dBc (g rms 4.4 codes, 0.5 MHz bin -9.6 dBc). The window's means still differed by
  less than 2 %, so the convergence test passed. Fix: the spur channels run 50 us after
  release and the window is 40-50 us; scratch RTL runs on the same blocks then gave a worst
  spur of -44.3 (ss), -40.0 (ss, doubled loads) and -46.1 dBc (tt), floors -47 to -58 dBc.
  The spur's figure is the larger of the tone's bin and the rms of the bins 0.4-0.9 MHz
  either side (100 kHz bins): a tone below that floor cannot be told apart in one 10 us
  window, and noise never makes the figure read below it.
- **No matplotlib on the machine.** `pip install matplotlib` (the project's plot scripts import
  it) made `benches/plot_noise.py` run.

## Runs and figures

`signoff sim signoff/ruftxsynth.toml model --corner X` at commit f362248 (each corner's plain
and wire-load-doubled runs side by side, other helpers' runs loading the machine: pessimistic).
Minutes a run from benches/run_minutes.py; the budget's own two runs (ring with kicks, noise)
took 18.7-24.6 s of them.

| corner | minutes (plain / 2x) | jitter_ps (plain / 2x) | pfd_noise_ps | frac_spur_dbc | lock_us |
|---|---|---|---|---|---|
| tt | 4.09 / 4.23 | 1.683 / 1.174 | 1.792 / 1.327 | -44.6 / -41.8 | none: no channel flags lock (0 of 23) |
| ss | 3.82 / 3.82 | 1.938 / 1.561 | 2.174 / 1.848 | -44.3 / -40.0 | none: 6 of 21 flag lock (integer channels) / 0 of 21 |
| ff | 4.26 / 4.32 | 0.901 / 0.839 | 0.996 / 0.941 | -45.4 / -39.1 | none: 8 of 31 / 0 of 31 |

The split (ps rms, 10 kHz-100 MHz) on the least-bandwidth channel:

| corner, channel | VCO thermal | VCO flicker | pump | filter Rz | DTC | reference | divider+PFD | rss |
|---|---|---|---|---|---|---|---|---|
| tt, int8 (5.0 GHz, 6.70 MHz) | 1.108 | 0.389 | 0.656 | 0.984 | 0.216 | 0.068 | 0.024 | 1.683 |
| ss, int10 (6.25 GHz, 7.72 MHz) | 1.680 | 0.376 | 0.393 | 0.704 | 0.367 | 0.071 | 0.040 | 1.938 |
| ff, band7@7.156 (18.7 MHz) | 0.564 | 0.155 | 0.421 | 0.506 | 0.155 | 0.111 | 0.025 | 0.901 |

At ff the logic chose band 8 where the emulation chose band 7 on band7@7.156, so the budget
there is on the emulation's band and code (said so in the log). The architecture's split (VCO
2, pump and filter 1.5, DTC and reference 1.5, divider and PFD 1 ps) holds at every corner;
the free-running ring reads -87.7 / -82.8 / -86.5 dBc/Hz at 1 MHz (tt / ss / ff).
doc/plots/phase-noise.png is from the tt run of this table (`python3 benches/plot_noise.py
build/signoff/ruftxsynth.sim.model/spec/model/tt/jitter_budget.json`).

Earlier runs of this branch, for the record: commit 66976e1 at tt (budget on int12, the
largest Kvco: 1.645 ps, pfd 1.757 ps, 4.65 minutes a run, spur window 20-30 us: -36.2 dBc);
c3b5435 at ss and ff (jitter 1.938 / 0.901 ps as above; spur with the 20-30 us window -33.7 /
-44.5 dBc, -20.4 / -33.5 dBc with doubled loads: the failure above).
