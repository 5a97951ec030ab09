## Mismatch bench (`offset`)

The bench is `benches/offset.py`, with its own test `tests/test_offset.py` (no ngspice). It
reads the rows `spe_mismatch` and `spe_mismatch_2x` (offset.spe_ps) and gives the loop-gain
error after the gain step under mismatch, a number for the model's bandwidth budget.
"Scratch" runs are the bench's own decks rerun by hand in a folder under /tmp with one
setting changed; they are not kept. Every timing below was taken while other design runs
loaded the 8 cores (load average 8-11): pessimistic.

### What the bench runs

- **Mismatch.** ASAP7 has no mismatch models. Each of the 20 fixed seeds (1 to 20) draws one
  delvtrand a transistor from N(0, vt_sigma) with numpy's default_rng(seed), in netlist
  order, over copies of pfd, signflop, lockwin, cp, bias and the PFD's input drivers (190
  transistors a seed); the nominal copy has none. BSIM-CMG through OSDI takes delvtrand as an
  instance parameter: by hand, +15 mV on an nmos_lvt (nfin 2, vgs = vdd/2, tt) moved its
  threshold from 0.2873 to 0.2723 V and its current from 13.20 to 15.75 uA.
- **Drivers.** The devices and wires of the DTC that drive n3 and ref_d (its two output
  inverters) and of the 2/3 cell that drive qb and ckout (the MMD's output buffer, ckout as fb),
  taken from the cells' netlists, driven by ideal 20 ps (n2) and 15 ps (q) edges. The whole
  DTC was not used: its ramp, return and first-edge settling cost steps and stopped windowed
  runs at ff (the pfd bench's cost trials).
- **Lock point.** One transient a rig: drivers, PFD, sign flop, lock window, pump at code 28
  (clamp open) and bias, vctrl held at vdd/2 (vbs, where band search leaves the loop, standing
  in for the channel's lock voltage). Two cycles measure the rig's drivers' delays, then nine
  cycles step the error at its PFD inputs over -5 ... +3 ps, 1 ps apart, zero first. The cycle
  is compressed to 1.2 ns and n2 and q are high for 150 ps; a cycle's charge is the integral of
  the held source's current plus the idle current over the rest of a 3.2 ns period. Steps:
  breakpoints 3 ps apart from 15 ps before the earlier source edge to 60 ps after the later
  PFD edge, 10 ps apart to 290 ps, at most 20 ps between. The lock point is the middle of the
  dead zone: between the last crossing of -q_tol and the first of +q_tol, q_tol = 0.25 ps of
  the nominal curve's smaller outer slope.
- **Gain step's ratio.** One operating point a seed of seven pumps (iu from nominal bias
  cells): at codes 25 and 60 the loop's UP and DN currents (vctrl held at vdd/2) and the gain
  step's rise of vctrl (hold, kstep high) above the clamp's reference level (kstep low). The
  loop gain after the gain step goes as (UP + DN) / 2 over the step; a seed's error is its
  ratio over the nominal's, minus 1, at the same code. A point whose step lies outside
  0.8 x the nominal's step at 25 ... 1.25 x that at 60, or is clipped (DN over step more than
  10 % off the nominal's), is one where the gain step would pick another code: it is counted
  and left out of gain_err_*, and its UP/DN part, (1 + UP/DN) / 2 over the nominal's, is kept
  in gain_err_updn_*.

### Failures met, causes and fixes

- **"Timestep too small" in a quiet stretch with a 10 ps largest step** (80 ps into the
  drivers' delay run, on the DTC stage's n3, nothing switching; scratch). 20 ps passed with
  trap and with gear, 10 ps failed with trap. Not understood; kept 20 ps between windows.
- **Windows that ended before the PFD settled.** From the operating point the first cycle's
  reset ran on past the window's end and the run stopped at 329 ps (rst). Fix: a window over
  the first 0.1 ns and a longer tail after each cycle's edges.
- **The sign flop's fired latch resolving slowly while fb is high.** With n2 and q high for
  0.8 ns, a zero-error cycle leaves fired's latch (fo, fl, flb) at mid-level for the whole
  high time, transparent through its gate; stepped at 20 ps, the six-rig run stopped at 335 ps
  (trap and gear alike, 20 and 25 ps). Fix: n2 and q high for 150 ps (the PFD has reset and
  the pulses have ended well before), so that both latches close and resolve inside the
  window of short steps.
- **Cost of the 1 ps step.** One rig, 22 cycles of 1.6 ns: 35,569 time points at a uniform
  1 ps step (61 s), 7,426 with windows of 2.5 ps corners over the edges and 8 ps after (17 s),
  charges within 0.002 fC and errors within 0.03 ps of the 1 ps run. 5 ps corners put the
  measured errors up to 0.14 ps off (the crossing interpolated over ~2 ps steps) and the +0.4 ps
  point's charge 0.025 fC off: not kept.
- **DC operating points of many pumps in one deck.** 60 pumps (six seeds, ten each) took
  108 s; the same with .nodeset from the nominal solution and ideal iu sources never converged
  (stopped by hand after 10-20 minutes); a code sweep of loop-mode pumps fell back to gmin
  stepping at every code and stopped at code 52 (bias n1); a gain-step code sweep after
  switching kstep stopped at its first point with six pumps; ideal iu current sources into the
  pump's diode failed a seed's operating point ("trouble with node iu0") where a bias cell
  passed. Fix: one small deck a seed, one operating point, every pump's iu from a nominal bias
  cell, no sweeps (codes 25 and 60 only).
- **A deck of many rigs has no operating point at ff.** 21 rigs (and ten) failed gmin and
  source stepping at ff, -40 C, with or without .nodeset from the nominal rig's solution and
  rshunt = 1e12; the nominal rig alone passed. Fix: one rig a transient (the cost is about the
  same: the shared deck stepped every rig at every rig's edges).
- **Sparse against KLU.** Three cycles of 21 rigs in one deck: 219 s with Sparse 1.3, 142 s
  with KLU (same 1,266 points). Kept KLU. One rig a deck then cost 2.4 ms a time point against
  4.2 ms a rig in the shared deck (tt, loaded): the separate runs are also the cheaper.
- **Breakpoints 10 ps apart over the falling edges stopped ff runs** ("timestep too small" on
  the DTC stage's n3 as n2 fell: seed 4 at 9.88 ns, the nominal rig with doubled loads at
  7.48 ns). As in the pfd bench's windowed trials, the steps that restart at a tenth of the
  spacing after each breakpoint fail there at ff. Fix: 3 ps apart from 20 ps before the fall
  to 60 ps after it (seed 4 at ff passed in a scratch run; 3,899 time points for its nine
  cycles against 2,991).
- **Operating points at ff that pass or fail by chance.** Seed 13's rig alone (UP 4 uA
  against DN 44 uA at code 25, tt) failed gmin and source stepping at ff; rshunt = 1e12 passed
  it in 2.7 s (1e10 and gminsteps = 100 did not). With rshunt, seed 3 failed; holding the sign
  flop's comparator decided by .ic (with fb low its inputs are equal, a balance no chip holds,
  as settle.py found) passed it; with both, seeds 4, 5 and 17 failed and passed without
  rshunt. Fix: the aids are tried in turn (.ic and rshunt, .ic, rshunt, none), each failure
  printed in the log; seed 5's gain deck at ff likewise passes with rshunt. rshunt puts 0.7 pA
  on a node, against idle currents of 30-60 pA at the held vctrl.
- **Placing the errors with the nominal's delays.** At ss seed 1's drivers shifted its sweep
  by about +1.9 ps (measured -3.1 ... +4.9 ps for -5 ... +3), so its dead zone's DN edge fell
  outside and it had no lock point. Fix: each rig's own delays place its errors; the drivers'
  skew is printed.
- **q_tol from a seed's own outer slope** failed on the seeds whose DN side moves charge the
  wrong way (slope -0.0007 fC/ps). Fix: one q_tol from the nominal curve.
- **A seed's step clipped inside the table's range.** Seed 10 at tt, code 60: DN 67 uA
  should give a 169 mV step; the clamp gave 91.7 mV, inside the range test, and read as an
  86 % error of the step. Fix: a step more than 10 % off the DN current is counted as clipped.

### Findings (for the PFD's and the pump's owners)

- **No lock point for some seeds.** At tt seeds 7, 9 and 20 (plain and doubled loads) move
  positive charge (UP's sense) at every negative error down to -5.5 ps (seed 7: +0.036 fC at
  -5.5 ps), so the charge never crosses zero inside the sweep: such a loop is pushed further
  from lock on the DN side. At code 25 seed 7's pump gives UP 7.4 uA against DN 2.5 uA, seed 20
  UP 23.3 against DN 8.4; seed 9's DN side moves almost nothing. So `spe_mismatch` is not
  measured (the bench prints no spe_ps) until the PFD and the pump lock on every seed.
- **The rest sit near the dead zone's middle, about 1.3 ps to the DN side.** tt: mean
  -1.33 ps, sigma 0.66 ps over the 17 seeds that lock (nominal -1.10); doubled loads -1.00 /
  0.66 (nominal -0.63). The dead zone is 2.0-2.5 ps wide in this rig (about 1 ps in the pfd
  bench with the whole DTC), up to 4.6 ps on seed 18. |mean| + 3 sigma over those 17 would be
  about 3.3 ps at tt against 8 (not a figure: three seeds are left out).
- **Leakage** is negligible: the largest idle current over a period is 0.01-0.02 ps of the
  nominal pulse current.
- **The pump's UP/DN match under mismatch sets the loop gain after the gain step.** The gain
  step itself follows the DN current within 0.1 % where its step is in range (DN over step,
  seed against nominal), as designed; but the loop also pumps with UP, whose current the
  1:8 replica and loop N set in weak inversion: at code 25 UP/DN runs from 0.09 (seed 13) to
  2.9 (seed 7) at tt, and the DAC's current from 0.2 to 6 times the nominal. The loop-gain
  error after the gain step: tt worst +86.5 %, sigma 45 % (UP/DN part worst 101 %); ss worst
  54 %, sigma 30 %. The architecture's budget is +-5 % at 3 sigma. Segmenting or larger devices
  do not help under a 15 mV sigma a device whatever its size; the UP side needs calibrating
  (a gain step on UP as well, or a UP/DN balance loop in strong inversion), and the DAC's
  spread (up to 9 times at code 25) pushes many seeds' gain-step codes below 25, where its
  step is coarser still.

### Runs and minutes

| run | commit | minutes (plain / doubled, side by side) | figures (plain; doubled) |
|---|---|---|---|
| `signoff sim ... offset --corner tt` | 385f51c less its clipping test (21 rigs in one deck, nominal delays) | about 6 / 6 | seeds_without_lock_point 3 (s7, s9, s20); 3; spe_locked_mean_ps -1.334; -0.998; spe_locked_sigma_ps 0.659; 0.657; spe_nominal_ps -1.101; -0.632; leak_ps_max 0.012; 0.019; gain_err_max_pct 86.5 (one clipped point in it); gain_err_updn_max_pct 101.3 |
| `signoff sim ... offset --corner ss` | 385f51c | 3.87 / 3.90 | seeds_without_lock_point 2 (s1 from its drivers' skew, s19); 1 (s19); spe_locked_mean_ps -1.498; -1.241; spe_locked_sigma_ps 0.663; 0.793; spe_nominal_ps -1.541; -1.430; leak_ps_max 0.005; 0.007; gain_err_max_pct 54.2; 54.2; gain_err_sigma_pct 29.6; gain_err_updn_max_pct 65.4; gain_err_dn_max_pct 4.74; points out of range 20, clipped 4 |
