## PFD through zero (`pfd`), and the lock window on the error (`lockwin`)

Goal: the PFD with the pump linear through zero (charge per cycle within ±10 % of the ±50 ps
slope at every error outside ±1 ps, no jump across zero over 1 ps of charge, pulse stretch
≤ 8 ps, no overlap, monotonic ≥ 0.05, no sign errors, gain ratio ≥ 0.5, at tt, ss and ff with
plain and doubled wire loads), then the lock window set on the phase error (12–20 ps at every
corner, the widest pulse counted in lock ≤ 20 ps). Outcome: three attempts at the linearity,
recorded below, none kept; `analog/pfd.sp` and `analog/lockwin.sp` are as they were. The
lock window on the error was not built (reason below). The `pfd` bench prints three figures
more (jump_ps, linear_dev_max, stretch_ps), and a circuit fault on the PFD is planted.

### How the attempts were measured

Scratch decks under build/ (not committed), run with ngspice directly on the corner's models
and the worktree's cells, one thread each:

- the `pfd` bench itself with a shorter error list (15 points: 0, ±1, ±2, ±3, ±5, ±10, ±20,
  ±50 ps), plain wire loads, one corner;
- a short deck ("fast deck"): ref_d and fb each from an ideal 15 ps edge through two inverters
  sized as the MMD's fb buffer, the same loads as the bench (pump at icp = 28 with vctrl held,
  sign flop, lock window, bias), one 3.2 ns cycle a point, 22 points from −46 to +54 ps, a
  1 ps largest step; every node of interest saved, and each edge read at vdd/2 from the
  waveform. Its errors sit about 2 ps off their targets (ref_d and fb are loaded differently);
  the figures use the measured errors.

The charge per cycle of the 1 ps step carries about 0.0013–0.002 fC of noise (the design
notes, PFD bench: against a 0.5 ps step); over the ±1 and ±2 ps points that is 0.05–0.1 of
the slope ratio, so the ±10 % test near zero is at the resolution of the bench's step there.

Reference, the PFD as it stands (third attempt of the design notes), `pfd` bench, tt, plain,
15 points: charge 0.0001 fC at −1 ps and +0.088 fC at +1 ps, +0.174 fC at +2 ps; jump about
2.8 ps of charge across ±1 ps; slope ratios p1 / p2 / p5 / p10 = 4.63 / 4.64 / 2.61 / 1.74,
m1 / m2 / m5 / m10 = −0.007 / 0.60 / 1.31 / 1.24; pulse width 11.4 ps at +1 ps, 13.5 ps at
+2 ps (stretch 10–13 ps); least slope −0.0068 (3.6 min).

### Attempt 1: no threshold stage; each pulse ended by the gating (not kept)

- **Idea.** The stretch comes from the full-swing path: stage 1 (1 PMOS fin against 6 slvt
  NMOS fins) turns a runt into a full pulse that only the reset ends (Nn4u, Nn4d), a reset
  NOR and two inverters after the set path. Take stage 1 back to a balanced inverter (2 / 2
  fins) and drop the reset's pull-downs, so that each pulse ends where its gating NOR ends it
  (the other side's state through its kill inverter): width about |error| + one kill delay,
  and both zero-error runts alike.
- **Runs.** Fast deck at tt (1.2 min); the `pfd` bench at tt, 15 points (3.5 min).
- **Figures.** The gated runts at zero error peak at 0.50 V (nu) and 0.37 V (nd); after the
  balanced stages `up` peaks at 0.17 V at +2 ps and 0.36 V at +3 ps of measured error, and
  the pump moves 0.0001–0.0002 fC; at +4 ps (`up` 0.50 V) 0.005 fC, at +7 ps 0.18 fC. A dead
  zone of about ±4 ps: least slope −0.0038, gain_ratio 0.81, 4 sign errors, slope ratios
  p1 / p2 / p5 / p10 = 0.002 / −0.001 / 0.41 / 1.38, m10 0.81, no overlap, stretch about 9 ps
  (59 ps wide at +50 ps).
- **Why not kept.** The pump's UP half steers nothing until `up` passes about 0.5 V (its NMOS
  pair sits on a source node about 0.33 V up, the design notes, PFD second attempt), and with
  UP and DN never both above vdd/2 the zero-error runts cannot reach that level on both
  sides at once. "Both zero-error runts move equal small charge" needs runts above vdd/2 on
  `up` (overlap) or a pump drive that amplifies them (a threshold stage again, now inside
  the pump). Cause of the failure: runts below the pump's steering level; no fix inside a
  gated PFD.

### Attempt 2: sequential pulses, the UP state delayed behind DN (not kept)

- **Idea.** Linearity through zero by construction: a three-state core gives UP = error⁺ + S
  and DN = error⁻ + S, where S is the common part (from the later edge to the reset); their
  difference is the error exactly and continuous through zero, every pulse at least S wide,
  so no runts near zero. The overlap (the common S, at the same time) is removed by time
  instead of by gating: UP is its state delayed by D > S through an inverter chain, so UP's
  pulse follows DN's, and each side is gated by the other's raw pulse for errors beyond
  D − S. Devices: the kill inverters and threshold stages out, a delay line of 10 inverters
  (1 fin, l = 40 nm) in, 74 devices.
- **Runs.** Fast deck at tt (1.8 min).
- **Figures.** Continuous, no jump. Widths at vdd/2 at zero error: UP 35 ps, DN 34 ps (S is
  the whole set–reset–clear loop: the reset 18 ps after the later state, the states clear
  10 ps later). D about 93 ps; the overlap begins near +48 ps. The slope near zero is 1.2–1.3
  times the slope at 14–32 ps (0.019–0.020 against 0.0153 fC/ps): through the 10-stage line
  UP's width grows 15.3 ps for 14 ps of error (the slow stages do not settle within a 30 ps
  pulse, so the line's width transfer is 1.13, not 1). The reset itself comes 0.6 ps later at
  zero error than far from it (both states set at once in the NOR's series pull-up), but
  both pulses end at that reset and this cancels in the net.
- **Why not kept.** The delay line's width transfer, S far over the 8 ps that the lock
  window needs, and the overlap's onset inside ±50 ps.

### Attempt 3: sequential pulses ended by a common marker, delayed alike (not kept)

- **Idea.** As attempt 2, but each pulse is "state and not both-set": DN = NOR(qbd, ex),
  UP = NOR(qbud, exd), where ex is the reset NOR's output rs0 through two inverters and qbud,
  exd are UP's state and ex each through a 12-stage delay line (1 fin, l = 40 nm). Only
  edges pass the lines (each line's input was still for nanoseconds before the edge), so a
  line's delay does not depend on the pulse width; both pulses end at the same marker, so
  the reset's 0.6–0.8 ps later arrival at zero error should cancel in the net, and S is
  shortened to the marker's delay. 102 devices.
- **Runs.** Fast deck at tt twice (f3: 3.0 min; f4, sharper marker and stages: 2.4 min), at ss
  once (f4: 4.1 min); the `pfd` bench (all 31 points) at tt on f4, plain (7.2 min, with
  load 8–12 on 8 cores).
- **Figures (secant from zero over the same side's ±50 ps secant).** f3, tt: −1 ps 1.17,
  −3 ps 1.17, −6 ps 1.14, −11 ps 1.08, +1 ps 0.97, +3 ps 1.13, +6 ps 1.09, +14 ps 1.05; widths
  at zero UP 26, DN 23 ps. f4, tt: −3 ps 1.21, +2 ps 1.16, +3 ps 1.21, +6 ps 1.11, +14 ps 1.06;
  widths 19 / 18 ps. f4, ss: 1.12–1.24 from −10 to +10 ps; widths 26 / 24 ps. The `pfd`
  bench on f4 at tt: least_slope_ratio 0.89 (row ≥ 0.05 met), gain_ratio 1.09, jump_ps 0.39
  (≤ 1 met), slope ratios p1 / p2 / p5 / p10 = 1.28 / 1.22 / 1.18 / 1.10 and m1 / m2 / m5 / m10
  = 1.12 / 1.14 / 1.14 / 1.09 (linear_dev_max 0.22), stretch_ps 19.5; and failed: overlap
  15.75 ps at +100 ps (the other-side gating of attempt 2 was left out of this deck, D − S is
  about 76 ps at tt), 14 sign errors (early = 1 at every point: both integrators of the sign
  flop run to the rail on pulses of 18 ps and more, so it no longer sees which moved more),
  window_ps 0 (the lock window flags every point, zero included: every pulse is over its
  ~14 ps window). The pump moves 0.267 fC on UP's 19.5 ps pulse and 0.168 fC on DN's 18 ps
  at zero error (0.0137 against 0.0093 fC/ps: the halves do not deliver alike on short
  pulses), a lock-point offset of about 6 ps of error.
- **Cause of the residual +9 to +28 %.** The marker arrives 0.8 ps later at zero error
  (rs0, the NOR of the two states, rises slower when both inputs fall together) and that
  shift reaches the two pulse ends differently: 1.05 ps at DN's end, 0.20 ps at UP's end
  (through the line and UP's output stages it shrinks: ex 0.86, exd 0.61, nu 0.46, up 0.20 ps;
  on DN's path it grows: nd 0.89, dn 1.05 ps, tt). The net therefore gains about 0.85 ps of
  charge over the first 4 ps of error on either side. The pulse ends would need paths that
  pass a shift of the marker alike (the same stages and loads after one node), or a marker
  without that shift.
- **Why not kept.** Besides the residual: S of 18–26 ps (lock_window needs the widest pulse
  counted in lock ≤ 20 ps, so S ≤ 8 with a 12 ps error window), the sign flop and the lock
  window would both need a new design for two pulses each cycle, the overlap gating beyond
  D − S must be added, and 46 more devices (the whole deck then near 380 of about 400).

### What the three attempts show

- A jump across zero can be removed by construction: sequential pulses (attempt 3) gave
  jump_ps 0.39 and least slope 0.89 at tt, where the present PFD gives 2.8 ps and −0.0068.
  Linearity within ±10 % near zero was not reached (+9 to +28 % at tt, +12 to +24 % at ss
  within ±10 ps); its cause is known (above).
- Within the limits as written, linearity through zero and the lock window pull against each
  other. A pulse whose charge grows with its width at the pump's full current must be full
  swing, which at the ports needs more width than the 8 ps that `lock_window` (≤ 20 ps)
  leaves beside a 12 ps error window: every PFD tried has its least full pulse at 11–19 ps
  at tt (the present one: 11.4 ps at +1 ps). A gated PFD without a full-swing stage has a
  dead zone (attempt 1); one with it has the jump (the present one); a sequential one has
  pulses of S at zero error on both sides (attempts 2, 3). So the alternative stands:
  calibrate the loop gain with the PFD in it, or take the sequential PFD with a review of
  `lock_window` against the error window.
- The present PFD is kept: it meets the rows it met before (overlap 0, sign errors 0,
  gain_ratio, lock_window) and misses pfd_monotonic as before.

### Lock window on the error: not built

With the present PFD every pulse is |error| + 10–17 ps at tt, ss and with doubled loads; a
window of 12 ps of error then counts pulses of 22–29 ps, so `lock_window` (≤ 20 ps) would be
missed at every corner, and a met row is not to be weakened. With the stretch left,
the error window cannot exceed 20 ps less the stretch (3–10 ps). `lockwin.sp` and `pdcp.sp`
are unchanged; no deck's lockwin instance moved.

### Bench: three figures more

The `pfd` bench prints jump_ps (the charge between the −1 and +1 ps points beyond the mean
±50 ps gain, in ps of error: positive a jump, negative a dead zone), linear_dev_max (the worst
|secant from zero over the same side's ±50 ps secant − 1| over the points from 2 to 50 ps on
either side) and stretch_ps (the widest pulse less its |error| over the points where a pulse
passed vdd/2), beside the slope ratios it printed. Nothing else in the bench changed.

### Fault: the UP gating NOR on the reset (tests/faults/pfd-gate-rst.patch)

The UP gating NOR takes rst where it should take qd (a slip between the reset and the kill):
UP then runs until the reset while DN is up, both above vdd/2 for about the reset delay each
cycle on the DN-leading side. Entry in signoff/ruftxsynth.toml, fails = "spec:pfd_no_overlap".
Shown on a scratch copy of the worktree with the patch applied (`signoff sim
signoff/ruftxsynth.toml pfd --corner tt`, 4.9 minutes a run): pfd_no_overlap missed, 15 ps
(19.1 ps with doubled loads); sign_flop missed too (14 points); pfd_monotonic met there
(0.378), gain_ratio 0.918, window_ps 0. Its rerun in the sign-off is the `pfd` bench at three
corners, about 15 core-minutes.

### Cost of the `pfd` bench: two trials, not kept

The bench costs 4.9–5.2 minutes a run (139,000 time points at the 1 ps largest step; BSIM-CMG
gives the step control no error estimate, so the step is the largest step everywhere). Two
trials to take it under 2.5 minutes a corner, in scratch copies of the bench:

- **Trial A: short steps only in windows, the DTC replaced by its output stages.** Windows of
  breakpoints 3 ps apart (as the earlier trial A of the design notes) around each cycle's
  input edges and pulses (from 40 ps before the earlier edge to 260 ps after the later), fb's
  fall (1.04–1.25 ns after q's rise), ref's fall (−30 to +130 ps) and the first 0.3 ns; a
  10 ps largest step elsewhere. ref_d from two stages sized as the DTC's stages C and D,
  driven by an ideal 10 ps edge; the first short run at a uniform 1 ps step, the second cut
  to three cycles (no DTC to settle).
  At tt, plain: 2.1 minutes against 4.7 for the same deck at a uniform 1 ps step (both
  under load 8–12), and the charge per point of the two differs by 0.0009 fC rms, 0.0020 fC
  at most over the 31 points, within the 1 ps step's own resolution. But ref_d's edge is
  3.3 ps (20–80 %) against 4.8 ps from the DTC, and the curve near zero moves with it: at tt
  slope_ratio_p1 6.80 against 4.62, slope_ratio_m2 0.005 against 0.59, charge at +1 ps
  0.128 against 0.088 fC, at ±10 ps 1.5–2 % off. That loses the bench's accuracy where its
  figures matter; not kept.
- **Trial B: the same windows with the DTC kept.** At ff both loads stopped with "timestep
  too small" on xdtc.xlb or xdtc.xl, 200–230 ps after a fall of ref, in the DTC's return
  (ref_late's slow fall): with the breakpoint windows and a 10 ps step over the return (plain:
  at 73.3 ns in the sweep; doubled: at 6.16 ns in the second short run), and again with the
  return itself inside a window whose step was held near 1 ps by the truncation-error control
  (a capacitor driven by a 7 ps sine while the window is open, no breakpoints inside: at
  2.94 ns, both loads). A uniform 1 ps step passes there. Cause not found in the time given;
  the same failure as the earlier trials of the design notes, now with the step near 1 ps
  and no breakpoint inside the window. Neither a 1 pS shunt on every node (rshunt = 1e12)
  nor the default abstol (1 pA for the bench's 100 pA) moved the stop (same times, ff). The
  DTC alone at ff (ref a pulse, code 128, 1 fF on ref_d) passes at a 2, 5 and 10 ps largest
  step, so the stop needs the bench around it. With method=gear and the truncation-error
  windows the ff runs pass (both loads), but they save nothing: 234 s of analysis against
  258 s for the uniform trap deck at ff (plain), and the charge per point moves by
  0.0034 fC rms, 0.010 fC at most (at +2 ps), the measured errors by up to 0.09 ps. Not
  kept; the bench keeps its uniform 1 ps step (4.3–6.1 minutes a run here, under load).

### Runs of the `pfd` bench on the kept PFD, with the three new figures

`signoff sim signoff/ruftxsynth.toml pfd --corner C` from this worktree, each running the plain
and the doubled-wire-load decks side by side; minutes of each run from benches/run_minutes.py,
on 8 cores loaded by other runs (load average 8–12): pessimistic. The PFD, pump, sign flop and
lock window are those of the design notes' last runs, so the old figures stand and only the
new ones are news. tt and ff were run twice: the first runs counted the ±1 ps points into
linear_dev_max when their measured error came out at 1.01 ps; the bench now takes its points
by target (2 to 50 ps), and the figures below are from the second runs at tt and ff and the
only run at ss (the same points in both versions there).

| figure (plain / doubled) | tt | ss | ff |
|---|---|---|---|
| overlap_ps | 0 / 0 | 0 / 0 | 0 / 0 |
| least_slope_ratio (row ≥ 0.05) | −0.0067 / −0.0006 | −0.0015 / 0.0029 | 0.0094 / 0.0531 |
| gain_ratio | 1.239 / 1.466 | 1.530 / 1.779 | 1.093 / 1.280 |
| sign_errors | 0 / 0 | 0 / 0 | 0 / 0 |
| window_ps (row ≤ 20) | 13.52 / 14.32 | 18.65 / 18.14 | 9.66 / 7.28 |
| window_err_ps | 2 / 1 | 3.01 / 0.96 | 1.01 / 1.01 |
| jump_ps | 2.78 / 4.51 | 0.64 / 3.26 | 5.62 / 6.94 |
| linear_dev_max | 3.63 / 4.53 | 2.88 / 4.28 | 3.81 / 4.53 |
| stretch_ps | 13.27 / 17.5 | 17.8 / 24.4 | 10.52 / 13.1 |
| slope_ratio_p1 / m1, plain (doubled) | 4.62 / −0.007 (6.36 / −0.0006) | 2.38 / −0.0015 (4.95 / 0.0029) | 7.34 / 0.010 (8.63 / 0.056) |
| slope_ratio_p2 / m2, plain (doubled) | 4.63 / 0.59 (5.53 / 2.15) | 3.88 / 0.18 (5.28 / 3.88) | 4.81 / 0.77 (5.53 / 1.48) |
| slope_ratio_p10 / m10, plain (doubled) | 1.74 / 1.24 (1.91 / 1.47) | 1.76 / 1.53 (1.98 / 1.78) | 1.75 / 1.09 (1.84 / 1.28) |
| minutes, each run (second run at tt, ff) | 6.02 / 6.10 | 5.94 / 5.90 | 4.31 / 4.39 |

The first runs at tt and ff took 5.12 / 5.15 and 5.23 / 5.39 minutes a run, with the same
figures but linear_dev_max 5.36 (tt doubled), 6.34 / 7.63 (ff).

At ss the step sits between +1 and +2 ps (slope_ratio_p1 2.38, p2 3.88), so jump_ps, read on
the ±1 ps points, is only 0.64 there; linear_dev_max (2.88) shows it.

Other runs: `signoff sim … pfdfreq --corner tt` (4.51 minutes): wrong_sign_cases 0; with fb 5 /
10 % fast +33.2 / +36.6 µA, slow −35.2 / −38.2 µA. The fault (above) at tt from a scratch copy
of the worktree with the patch applied: 4.9 minutes a run.
