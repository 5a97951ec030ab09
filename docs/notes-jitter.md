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
  2.82 / 1.05 ps at tt / ss / ff against a per-cycle sigma of 1.76 / 2.18 / 1.00 ps: at tt
  no channel raises the flag within 30 us, so `lock_us` is not printed. Cause: the lock
  window (pending item lockwin-window), not the noise, which is inside the architecture's 3 ps.
- **With noise, LMS hunts at half the spur's frequency.** On the 1 MHz spur channels the
  noise-driven sign makes g wander (std 1.0 code in the last 10 us at tt on p11+0.9968, 4.4
  codes at ss with doubled wire loads on p9+0.9968, where the output phase carries -9.6 dBc in
  the 0.5 MHz bin; -28 dBc there without noise). The spur's estimate now reports the larger of
  the tone's bin and the rms of the bins 0.4-0.9 MHz either side (100 kHz bins): a tone below
  that floor cannot be told apart in one 10 us window, and noise never makes the figure read
  below it. frac_spur_2x fails at ss and ff on that floor.
- **No matplotlib on the machine.** `pip install matplotlib` (the project's plot scripts import
  it) made `benches/plot_noise.py` run.

## Runs and figures

(filled below from the runs of this branch)
