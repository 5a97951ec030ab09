# Design notes: the loop model

The `model` bench (benches/model.py) measures the blocks at its corner (model/measure.py),
computes the linear loop on every channel (model/linear.py) and runs the real-number
time-domain model in Verilator (model/pll_model.sv, model/timedomain.py). Figures below name
the run that made them: `signoff sim signoff/ruftxsynth.toml model --corner C` at the commit
given, on this session's ngspice, with the wire-load-doubled run of the same corner beside it
and other helpers loading the machine (load average 8-12 on 8 cores): the times are
pessimistic for this build and optimistic for CI's stock ngspice, which the loop bench's notes
found about twice as slow.

## Cost a corner

| run | simulated | minutes (tt, loaded) |
|---|---|---|
| bias and pump (DC: iu, vbs, pump current over the window) | op + 2 sweeps | 0.0 |
| ring: 16 bands at vbs, then 4 more points in each band that band search keeps | 16 x 3.0 ns + ~20 x 2.6 ns | 0.5 |
| DTC: 9 codes through the whole reference-path stage | 10 cycles, 2 ps step | 0.5 |
| PFD and pump: 19 errors, one cycle each | 20 cycles, 2 ps step | 1.05 |
| divider: ck to fb at 7.5 GHz, stage by stage | 3 fb cycles | 0.1 |
| linear loop, Verilator build and time-domain channels | Python, C++ | see below |

## Failures met, cause and fix

- **Ring run lost points (meas "out of interval").** The slowest bands at the top of the
  window run below 3 GHz, and 3.4 ns held too few edges. Fix: every band measured only at the
  window's middle (where band search counts, 3.0 ns, edges 2 to 5), and the whole curve only
  in the bands that band search keeps for some target from 5.0 to 7.5 GHz (2.6 ns, edges 3
  to 7). This also cut the ring's cost from ~105 s to ~30 s at tt.
- **PFD table shifted by 1.8 ps.** fb's edge is placed from the fb driver's delay, first
  measured with the DTC and PFD alone; with the pump, sign flop and lock window on the same
  nets it is 1.7 ps longer, so the realised errors sat 1.8 ps off the planned ones and the
  dense points missed zero. Fix: the DTC run uses the same whole stage as the PFD run; the
  realised errors now lie within 0.13 ps of the planned ones.
- **A 5 ps largest step falsifies the PFD table.** With 5 ps the charge at +0.8 ps fell from
  0.33 to 0.12 fC and at +4.7 ps moved by 10 %, and ngspice stopped on the DTC's ref_late node
  ("timestep too small"). The runs keep 2 ps (the pfd bench uses 1 ps; 2 ps against 1 ps is
  not compared yet).
- **Divider delay by two frequencies.** Comparing fb with ck at 7.5 and 5.0 GHz to pick the
  period branch cost two runs (31 s). Fix: one run at 7.5 GHz, the delay summed stage by stage
  (ck -> ck2 -> c1 -> c2 -> fb), each stage's input edge the last before its output edge, none
  longer than its input period: 79.6 ps at tt, equal to the two-frequency result.

## Findings on blocks (for their owners)

- **Lock window with the MMD's fb.** In the PFD run fb is high 1.07 ns, as the MMD makes it
  (the pfd bench drives a 120 ps fb pulse). lockwin then never flags a cycle where UP fired, up
  to +50 ps of error, and flags DN-side cycles from -3 ps; in the first run (two settling cycles
  at zero before the sweep) it flagged nothing at all. Its half keeper restores w after the
  pulse, long before fb falls and the gate latches w. The model's error window at tt is
  therefore 1.2-2.0 ps (DN side) and is not one window: the lock flag would come on the UP side
  whatever the error.
- **PFD dead zone and jump.** At tt the charge is zero from -0.9 to +0.1 ps, then 0.21 fC at
  +0.6 ps and 0.42 fC at +1.1 ps (5x the +-50 ps slope of 0.082 fC/ps), and -0.19 fC at -2.0 ps.
  The ±50 ps slope itself is 1.21 x the pump's current (67.9 uA at code 128).
- **Gain step.** The pump's current at code 128 is 67.9 uA against 128 iu = 65.2 uA (+4 %):
  the gain step calibrates with icp iu Rcal, so this ratio enters the loop gain uncorrected.
