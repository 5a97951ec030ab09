## Reference-spur bench (`refspur`)

The bench is `benches/refspur.py` (its own tests: `tests/test_refspur.py`, no ngspice). It
reads rows `ref_spur` and `ref_spur_2x` (`refspur.spur_dbc` ≤ −35 dBc). Timings were taken
with other design runs on the same 8 cores (load average 8–10), two runs of this bench side by
side, so they are pessimistic.

### What the bench runs

At its corner, in order:

- the bias point (vbs, iu);
- band search at vbs, as `blocks.choose_band` makes it, for the five integer channels
  N = 16 … 24 (5.0 … 7.5 GHz). The ring runs only at the bands the searches look at, one
  ngspice run for each round of the binary search (8 of 16 bands at tt, 6 at ss, 10 at ff);
- each kept band at vbs ∓ 80 mV: a parabola through those points and vbs gives each channel's
  lock voltage and the parabola's slope there. At the channels whose slope is within 10 % of
  the largest, the chord over the lock voltage ∓ 10 mV gives the lock voltage and Kvco. Each
  point is a short transient of the ring, loaded as in the loop, from the operating point.
  It runs only as long as the eighth edge needs at the lowest frequency the point can have;
- the channel with the largest chord Kvco. Its pump code comes from the gain step, emulated
  by `blocks.gain_step` on the clamp's measured levels and the band's parabola. The bench
  does not use the logic's RTL (`blocks.rtl_calibration`): that needs a Verilator build each
  run. Both make the same successive approximation, and the settling bench shows them within
  0–3 codes;
- the DTC at the integer-channel code, g = S / LSB (r = 0), with its delay at that code at its
  first three edges from the operating point;
- 32 reference cycles (103.6 ns) of transistor `pdcp` and `lpf`, with the behavioural
  oscillator and divider `vcodiv`. The oscillator is fitted about the lock voltage (the chord's
  slope, the parabola's curvature). vctrl and C1 start at the lock voltage and fb's first edge
  on ref_d's. The first 12 cycles settle; vctrl's components at fref, 2 fref and 3 fref come
  from the last 20: a weighted least-squares fit of a line plus the three harmonics on the
  simulator's own points. The spur is 20 log10(Kvco A / (2 fref)).

### Design failures met, causes and fixes

- **The first cycle's 131 ps DN pulse.** In the first build the run started with a −131 ps
  error at tt. The DN pulse that followed pushed the error to +17 ps, and it had not settled
  after 30 cycles. In that run (`signoff sim … refspur --corner tt`, 16 + 32 cycles) the
  window still held the tail: 5.8 µV at fref, −81.9 dBc. Cause: the DTC's first edge from
  the operating point is late by 142 / 305 / 51 ps at tt / ss / ff (644.6 against 502.8 ps
  at tt, code 89). At the operating point the off bits' bottom plates sit at 0 V and dip
  below ground on the first ramp, as the DTC's header describes. Fix: the deck measures the
  delay at its code at the first three edges and moves the reference's first edge earlier by
  the excess. The run now starts within +1.6 / +4.9 / −0.9 ps (tt / ss / ff), and the tt
  figure became −116.9 dBc.
- **The operating point failed at ff.** ngspice reported "Too many iteration passes in
  event-driven circuits", then "Too many iterations without convergence" at the step gate's
  node gate_o. Cause: at ff, −40 °C the PFD's two cells found a balanced DC solution at
  mid-rail (qbu = qbd = 0.35 V, qu = qd = 0.353 V). That held the step gate high at the
  operating point, and its XSPICE toggle loop oscillated there. The cause was found with a
  scratch copy of the deck (under build/, not kept): with the gate's output tied low the
  operating point converged and showed those nodes. Fix: `.ic` holds both cells clear (idle)
  at the operating point, as the settling bench holds the sign flop's comparator decided.
  For the PFD: any deck that starts it from an operating point at ff must hold its cells. A
  transient resolves the balance, so a chip is not affected.
- **The DTC edge run was too short.** At 7 ns it had no third ref_d edge, and ngspice's
  failed measure stopped the bench. It now runs 8 ns.
- **Cost.** The first build took 3.4 minutes at tt: the ring at all 16 bands, 15 parabola and
  10 chord points at 6 ns each (85 s), and 48 cycles (105 s). The ring runs now take
  25–57 s and the transient 68–101 s.

### Runs of commit 8f7b98d

`signoff sim signoff/ruftxsynth.toml refspur --corner tt,ss,ff -j 2` (six runs, two at a time,
load average 8–10). Minutes come from `benches/run_minutes.py`.

Kvco at each integer channel's lock point (GHz/V; parabola slope, with the chord where it
was run):

| corner | 5.0 GHz | 5.625 | 6.25 | 6.875 | 7.5 |
|---|---|---|---|---|---|
| tt, 25 °C | b6 0.366 V 5.41 | b5 0.334 V 6.54 | b4 0.319 V 7.43 | b3 0.322 V 8.06 / 8.23 | **b2 0.337 V 8.39 / 8.65** |
| ss, 125 °C | b3 0.351 V 4.44 | b2 0.363 V 4.81 | b1 0.415 V 4.75 | **b1 0.302 V 6.29 / 6.37** | b0 0.391 V 5.76 / 5.63 |
| ff, −40 °C | b15 0.359 V 6.25 | b12 0.369 V 6.75 | b10 0.363 V 7.57 | b8 0.374 V 7.98 | **b7 0.352 V 9.25 / 9.62** |

The runs (wire loads doubled: wire_cap_dtc = wire_cap_pfd = 0.3 fF):

| run | band, channel | Kvco | icp | DTC code | error in window | pulses in window | net charge a cycle | A1 | spur_dbc | 2 fref, 3 fref | minutes (rings + tran) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2, 7.5 GHz | 8.652 | 31 | 89 | −1.59 ps (−2.02 … −1.08) | 10 DN, 0.1–8.8 ps | −0.001 ps | 0.104 µV | **−116.87** | −124.5, −129.5 | 2.15 (30 s + 98 s) |
| ss | 1, 6.875 GHz | 6.372 | 27 | 63 | −2.39 ps (−3.13 … −1.96) | 20 DN, 13.7–15.2 ps | +1.893 ps | 3.958 µV | **−87.88** | −97.0, −104.8 | 2.08 (25 s + 99 s) |
| ff | 7, 7.5 GHz | 9.623 | 36 | 149 | −0.88 ps (−1.02 … −0.75) | none | −0.010 ps | 0.002 µV | **−149.63** | −162.1, −159.9 | 2.10 (57 s + 68 s) |
| tt, doubled | 2, 7.5 GHz | 8.652 | 31 | 89 | −1.59 ps (−1.73 … −1.50) | 20 DN, 10.3–12.4 ps | +0.468 ps | 1.245 µV | **−95.28** | −105.0, −110.7 | 2.27 (48 s + 86 s) |
| ss, doubled | 1, 6.875 GHz | 6.372 | 27 | 63 | −1.17 ps (−2.36 … −0.88) | 6 DN, 2.5–18.8 ps | +0.758 ps | 1.502 µV | **−96.30** | −105.0, −112.9 | 2.34 (38 s + 101 s) |
| ff, doubled | 7, 7.5 GHz | 9.623 | 36 | 148 | −0.72 ps (−0.80 … −0.67) | none | −0.010 ps | 0.007 µV | **−139.30** | −144.1, −148.7 | 1.97 (49 s + 69 s) |

The same bench after a clean-up of names (commit 974f172), at tt with both loads, on a less
loaded machine: the same figures to the last digit, 1.40 minutes a run (35 s of block runs and
47–49 s of transient). The cost of a run therefore moves with the load, from 1.4 to 2.3
minutes.

"Net charge a cycle" is the pump's charge into C1 and C2 over the window, divided by the
cycles, in ps of the pump's current. The ripple allowed by the budget, 10 mV·(1 GHz/V)/Kvco,
is 1.16 / 1.57 / 1.04 mV at tt / ss / ff. The six runs took 12.9 core-minutes, 2.15 a run.

### What the figures say

- UP and DN never overlap (0 ps in every run), and UP never fired in a window. The loop
  settles on the DN side of the PFD's dead zone, 0.7–2.4 ps early. The fref component is the
  pump's net charge each cycle through |Z(fref)| = 212–317 Ω. At ss, 2 q fref |Z| from the
  net charge gives 3.93 µV against the fitted 3.96 µV. It is not a mismatch spike: with this
  PFD there is none to make.
- Every window is still settling. At ss the error moves from −3.1 to −2.0 ps, and DN fires
  every cycle, +1.9 ps of current net. In the loop's steady state the net charge is only the
  leakage, so these figures bound the steady-state spur from above. A scratch run of the same
  bench at ss checked this: the same code with 100 window cycles in place of 20, in
  build/scratch/ss_long (not kept), 2.7 minutes of transient. Its 20-cycle windows give:

  | cycles | 12–32 (the bench's) | 22–42 | 32–52 | 42–62 | 52–72 | 62–82 | 72–92 | 82–102 | 92–112 |
  |---|---|---|---|---|---|---|---|---|---|
  | A1 (µV) | 3.958 | 0.336 | 1.105 | 1.382 | 1.110 | 1.416 | 1.043 | 0.376 | 0.552 |
  | spur (dBc) | −87.88 | −109.30 | −98.97 | −97.02 | −98.93 | −96.81 | −99.47 | −108.32 | −104.99 |
  | net charge a cycle (ps) | +1.89 | +0.16 | +0.52 | +0.66 | +0.53 | +0.67 | +0.50 | +0.15 | +0.25 |

  From cycle 45 the error stays at −2.4 ps (−2.5 … −2.1) and DN fires every cycle, 14–15 ps
  wide at vdd/2, while the net charge falls towards the leakage's. The bench's early window
  is the worst of them.
- The ff figures (2–7 nV, no pulse in the window) are at the run's resolution. The fit leaves
  0.15–0.23 µV rms of other content in the window. A spur_dbc below about −120 dBc means
  only that the pump moved no charge in the window.
- The margin is 53 dB at the worst run (ss, −87.9 dBc). The pump's code resolution does not
  stand in the way, so no finer LSB is needed for this row.

### Not covered

- Only the integer channels at each corner's own temperature. Fractional channels are not
  run: there the PFD fires every cycle over the DTC's residue, which the fractional-spur
  row covers. Lock points at band edges, where the architecture gives Kvco up to 12.5 GHz/V,
  are not run either. The spur scales as 20 log10 Kvco: 12.5 against 9.6 GHz/V is +2.3 dB.
- The oscillator stand-in is static, as in the settling bench: no header-bias dynamics. The
  tuning header loads vctrl with its DC drain, so its coupling of the ring's supply ripple
  (at fvco, not at fref) is not modelled.
- The gain step and band search are the Python emulations, not the RTL (above). On the
  settling bench's fractional channel at ss, the RTL's band search kept band 1 where the
  emulation kept band 0. This bench does not follow such a difference.
