# Design notes: the loop model

The `model` bench (benches/model.py) measures the blocks at its corner (model/measure.py),
runs the loop around the logic's RTL in Verilator where the RTL is present (model/loop_rtl.sv,
model/rtl_model.py), computes the linear loop on every channel with the band and pump code
that the logic chose (model/linear.py), and runs the loop alone with g ideal in Verilator
(model/pll_model.sv, model/timedomain.py). Figures below name the run that made them:
`signoff sim signoff/ruftxsynth.toml model --corner C --out build/m-C` at the commit given,
on this session's ngspice, with the logic's RTL taken as a trial from branch h-logic at
76390b9 (MODEL_RTL_DIR; it is not merged in this tree), the wire-load-doubled run of the same
corner beside it and other helpers loading the machine (load average 8-12 on 8 cores): the
times are pessimistic for this build, and CI's stock ngspice was found about twice as slow
by the loop bench's notes.

## Cost a corner

| run | simulated | seconds (tt, loaded) |
|---|---|---|
| bias and pump (DC: iu, vbs, pump current over the window) | op + 2 sweeps | 1 |
| filter (AC admittance at 1 kHz and 100 GHz) | 2 points | 0 |
| ring: 16 bands at vbs, then 4 more points in each band that band search keeps | 16 x 3.0 ns + ~20 x 2.6 ns | 29 |
| DTC: 9 codes through the whole reference-path stage | 10 cycles, 2 ps step | 31 |
| PFD and pump: 19 errors, one cycle each | 20 cycles, 2 ps step | 63 |
| divider: ck to fb at 7.5 GHz, stage by stage | 3 fb cycles | 5 |
| RTL loop: Verilator build, then 23 channels from reset through band search to lock | ~0.14 ms each | 11 |
| linear loop | Python | 2 |
| loop alone: Verilator build, 23 channels of 4200 cycles | | 5 |
| whole bench, wall time beside its wire-load-doubled twin | | tt 162, ss 172, ff 186 |

## Failures met, cause and fix

- **Ring run lost points (meas "out of interval").** The slowest bands at the top of the
  window run below 3 GHz, and 3.4 ns held too few edges. Fix: every band measured only at the
  window's middle (where band search counts, 3.0 ns, edges 2 to 5), and the whole curve only
  in the bands that band search keeps for some target from 5.0 to 7.5 GHz (2.6 ns, edges 3
  to 7), at 5 voltages. The ring's cost fell from ~105 s to ~30 s at tt.
- **PFD table shifted by 1.8 ps.** fb's edge is placed from the fb driver's delay, first
  measured with the DTC and PFD alone; with the pump, sign flop and lock window on the same
  nets it is 1.7 ps longer, so the realised errors sat 1.8 ps off the planned ones and the
  dense points missed zero. Fix: the DTC run uses the same whole stage as the PFD run; the
  realised errors now lie within 0.13 ps of the planned ones.
- **A 5 ps largest step falsifies the PFD table.** With 5 ps the charge at +0.8 ps fell from
  0.33 to 0.12 fC and at +4.7 ps moved by 10 %, and ngspice stopped on the DTC's ref_late node
  ("timestep too small"). The runs keep 2 ps. Against 1 ps (the pfd bench's step; the same
  table at tt, commit dcddbf2, model/measure.py's DTC and PFD runs alone at each step: 64 s at
  2 ps, 112 s at 1 ps)
  every point outside +-2 ps agrees within 1.5 %; at -2.0 ps the charge is -0.19 against
  -0.27 fC, on the DN side's jump. The PFD's small-signal gain over the pump's current then
  reads 1.86 / 2.42 (integer / fractional at 0.0032) at 2 ps against 2.07 / 2.53 at 1 ps: the
  bandwidths at 2 ps read up to about 10 % low. 2 ps stays, for the bench's time.
- **Divider delay by two frequencies.** Comparing fb with ck at 7.5 and 5.0 GHz to pick the
  period branch cost two runs (31 s). Fix: one run at 7.5 GHz, the delay summed stage by stage
  (ck -> ck2 -> c1 -> c2 -> fb), each stage's input edge the last before its output edge:
  79.6 ps at tt, equal to the two-frequency result (79.6 / 79.9 ps).
- **Pump sweep short of the window.** 10 mV steps from 0.20 V stopped at 0.46 V at ss
  (window top 0.465 V) and the input check refused it. Fix: 5 mV steps from 5 mV below to
  5 mV above the window.
- **Verilator "process that should've been resumed at an earlier time".** A pairing of ref_d
  and fb that came after fb's fall scheduled the sign flop's levels at a negative delay. Fix:
  levels set at once then.
- **A spur from an unlocked window.** The first spur figures (-103 to -205 dBc) came from
  channels whose lock flag had fallen and whose band search had started again (the ring then
  ran 1.9 % fast under the clamp). Fix: the spur is taken only from a window in which the lock
  flag stayed high and the clamp open; otherwise none.
- **The model's unreadable lines.** A garbled MODEL line raised a Python error instead of the
  bench's own failure (found by tests/test_model.py). Fix: every line parsed or a failure.

## Findings on blocks and logic (for their owners)

- **Lock window with the MMD's fb.** In the PFD run fb is high 1.07 ns, as the MMD makes it
  (the pfd bench drives a 120 ps fb pulse). lockwin then never flags a cycle where UP fired, up
  to +50 ps, and flags DN-side cycles from -3 ps (window 2.0 ps at tt, 2.1 at ss); in a first
  run with two settling cycles it flagged nothing at all. Its half keeper restores w after the
  pulse, long before fb falls and the gate latches w. In the RTL loop the lock flag therefore
  rises 64 cycles after release whatever the error (20 of 23 channels at tt, errors of
  250-840 ps), and falls again in lock on DN-side errors past -2 ps (the fractional residue),
  so band search reruns. The model extends the table's end flags beyond +-50 ps.
- **PFD dead zone and jump.** At tt the charge is zero from -0.9 to +0.1 ps, 0.21 fC at
  +0.6 ps and 0.42 fC at +1.1 ps (5x the +-50 ps slope of 0.082 fC/ps), -0.19 fC at -2.0 ps.
  The +-50 ps slope itself is 1.21 x the pump's current (67.9 uA at code 128). Averaged over
  the fractional channels' DTC residue (1.25 ps rms) the small-signal gain is 2.4 x the
  pump's current; on integer channels, over the zero-charge interval widened by 0.5 ps on each
  side, 1.9 x.
- **Gain step.** The pump's current at code 128 is 67.9 uA against 128 iu = 65.2 uA (+4 %).
  With the logic's 4096-cycle counts and Rcal = Rz/2, K = 167 puts the crossover at 3.85 MHz
  with a PFD whose gain is the pump's current; the register's reset K = 105 gives 0.63 of
  that loop gain. The model writes K = 167.
- **Band choice.** The logic's binary search keeps a different band from the emulation in
  benches/blocks.py on the band-edge channels (tt: 7.016 GHz band 3 against 2, 6.342 GHz 4
  against 3, 5.784 GHz 5 against 4, 5.307 GHz 6 against 5).
- **Rz bypass off-resistance.** The filter run measures Rz = 4.976 kOhm at tt and 5.717 kOhm
  at ss against 5.0 and 6.0: the open bypass switch (slvt, 32 fins) is about 1 MOhm at tt and
  120 kOhm at 125 C, 4.7 % off Rz at ss.
- **DTC identity.** With g ideal, first-order noise shaping of the code already spans +-1 LSB;
  with the measured INL (0.55 ps at tt, 0.85 ps at ss) the error about its mean reaches
  3.1-3.4 ps at fractions 0.0032 and 0.9968 against an LSB of 2.98 ps (tt): the assertion
  fails there; at 1/2 it holds (2.4-2.9 ps).

## Figures

Runs of commit 2e549f2 (`signoff sim ... model --corner C --out build/m-C`, the logic's RTL
from h-logic 76390b9 as a trial), plain wire loads, and in brackets with the DTC's and PFD's
wire loads doubled. Rows: bw_low min 4.5, bw_high max 7.5, phase_margin min 55, lock_time max
2, frac_spur max -35.

| figure | tt | ss | ff |
|---|---|---|---|
| bw_min_mhz | 13.65 (20.22) | 7.81 (16.74) | 18.62 (24.94) |
| bw_max_mhz | 19.29 (25.88) | 17.65 (23.68) | 23.37 (30.08) |
| pm_min_deg | 45.9 (36.0) | 40.1 (29.6) | 50.3 (43.0) |
| lock_us | not printed | not printed | not printed |
| frac_spur_dbc | not printed (not printed) | not printed (not printed) | not printed (-43.15) |
| window_err_ps | 2.02 (1.99) | 2.14 (2.17) | 0.91 (2.95) |
| model_assertion_failures | 66 (77) | 49 (36) | 94 (97) |
| loop alone, slowest settle (64 cycles within +-20 ps), us | 0.944 | 1.357 | 0.589 |
| loop alone, worst 1 MHz spur with g ideal, dBc | -42.1 (-36.6) | -40.1 (-47.0) | -41.0 (-37.1) |
| DTC LSB / INL, ps | 2.98 / 0.55 (1.86) | 4.60 / 0.85 (1.07) | 1.79 / 0.60 (1.52) |
| channels: logic's band search in its error state | 0 | 7 | 0 |

Why the rows read as they do:

- bw_high and phase_margin fail at every corner through the PFD's gain near zero: averaged
  over the fractional channels' residue it is 2.4 x the pump's current at tt, and the integer
  channels' secant across the dead zone 1.9 x; with a PFD whose gain is the pump's current the
  same loop gives 6.1-6.7 MHz and 63 deg (tests/cases/model_blocks.json, by hand). ss's least
  bandwidth (int10, 7.8 MHz) is a channel where the logic's band search failed and the
  emulation's band lies 7 % off at vbs.
- lock_us is not printed: on 20 of 23 channels at tt (30 of 31 at ff) the lock flag rose 64
  cycles after release with errors of 70-840 ps, since the lock window never flags UP-side
  errors with the MMD's 1.07 ns fb; at ss band search ends in its error state on 7 channels
  (int10, p9+0.9968, p10+0.0032, both band-1 channels, band0@7.253, band2@6.223): the bands at
  vbs lie up to 7.5 % from these targets (15 % apart at the fast end) and the logic allows
  tol = 32 counts of 512 (6.25 %).
- frac_spur_dbc is printed only where every 1 MHz spur channel stayed locked through its
  10 us window; the lock flag falls again in lock on DN-side errors past about -2 ps, and
  band search reruns (tt: 1-5 times a channel). The loop alone with g ideal gives the spur
  that the DTC's INL leaves: -42.1 dBc at tt, -36.6 dBc with doubled wire loads.
- model_assertion_failures counts the lock flag rising early (above) and the DTC identity past
  +-1 LSB at 0.0032 and 0.9968 (two a channel in the loop-alone model: INL on top of
  first-order shaping; at ff on P = 12 also at 1/2, 1.85 ps against an LSB of 1.79 ps). No
  vctrl-window or P + c assertion failed (the counts are those two alone).
