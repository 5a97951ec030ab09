## PFD bench (`pfd`): real neighbours, one transient

The bench now drives the PFD through the DTC at code 128 (ref with 20 ps edges) and fb through
two inverters sized as the MMD's output buffer, loads it with the pump at icp = 28 (the loop's
code at tt; clamp off, vctrl held at vdd/2), the sign flop and the lock window, and takes iu and
vbs from the bias cell. One transient walks the phase error from zero outward, one reference
cycle a point (31 points, 1 ps apart within ±6 ps, out to ±100 ps), after two short runs that
measure the DTC's and the fb buffer's delays; every figure uses the error measured at the PFD's
inputs (vdd/2 crossings). It prints `slope_ratio_p1`…`_m10` (gain from zero to ±1, 2, 5, 10 ps
over the same side's ±50 ps gain), `window_err_ps` with each side, and the rise times at the
PFD's inputs.

### Failures met while building it

- **Negative sweep points summed into one.** `compose errs values -100 -70 …` parsed the list
  as one expression (−416, then 0, 1, …). Fix: positive values, offset afterwards.
- **Vectors lost across runs.** A vector set after one `tran` is not seen after the next (each
  run makes a new plot). Fix: everything carried between runs is set before the first run and
  written by element.
- **The DTC's first edge is late.** From the operating point the first ref_d edge came 107 ps
  later than the next ones at tt (619 ps at code 128): the floating bottom plates settle in the
  first cycle; at ss the delay kept creeping for about five cycles (a calibration on the second
  cycle left the sweep's errors 0.5–0.8 ps off their targets, which the bench's own check
  refused). Fix: the second short run is six cycles long and reads its last; the sweep's
  errors then sit within 0.1 ps of their targets at tt, ss and ff.
- **"Timestep too small" on the held vctrl's branch** at fb's fall in the first short run (tt,
  and on vref's branch with doubled loads). Fix: abstol 100 pA, as in the loop bench.
- **A 2 ps largest step is too coarse for the charge.** The step control never binds on these
  devices (trtol 1 gave the very same time points; chgtol 1e-16 hardly more), so the step is
  the largest step everywhere. Against a 0.5 ps run at tt, the charge per cycle was off by
  0.0087 fC rms (up to 0.019 fC, about 1 ps of charge at icp = 28) at 2 ps, 0.0013 fC at 1 ps.
  At 5 ps the curve broke (least slope −0.89). A 10 ps step stopped the run at 80 ps
  ("timestep too small" on the DTC's xl). Kept: 1 ps.
- **One cycle a point is enough for the charge.** Two cycles a point (the first settling) moved
  the charge by at most 0.001 fC except where the measured error itself moved (the ±1, ±2 ps
  points on the curve's steps), at tt with a 2 ps step.
- **The lock window keeps state, so the order of the points matters.** Swept upward from
  −100 ps, lockwin flagged every DN pulse (it entered from flagged cycles) and no UP pulse up
  to +100 ps (it entered from clean cycles). Cause: after a flagged cycle wl is low, and when
  the transmission gate opens at fb's rise w shares its charge with wl (w fell to 0.39 V at tt
  before any pulse), so any pulse flags again; after a clean cycle the half keeper Nkw (on
  while outwin is low) holds w against the 1-fin rvt 40 nm discharge devices. Fix in the
  bench: the walk from zero outward (each point follows the smaller errors on its side, as an
  error growing from lock does). Finding for lockwin (not fixed here): walked from lock, it
  never flags, up to ±100 ps at tt, ss and ff, with and without doubled loads.

### Findings on the PFD with its real neighbours (for its redesign through zero)

- **A dead zone of about 1 ps.** Neither UP nor DN moves charge between about −1 and 0 ps
  at tt, ss and ff (tt: 0.0000 fC at −0.90 and +0.09 ps in the 0.5 ps run; the next points,
  +1.1 and −1.9 ps, carry 0.125 and −0.016 fC; ff: 0.0006 and 0.0010 fC at −1.01 and 0.00 ps),
  so the least slope between adjacent points is about zero (−0.015 / −0.009 / 0.021 at tt / ss
  / ff) and `pfd_monotonic` is missed at every corner, with doubled loads too. The old bench's ideal, equal
  18 ps edges put the PFD's zero between its ±1 ps points; with the DTC's and the buffer's
  edges (20–80 % rise 4.8 / 5.4 ps at tt, 8.3 / 7.9 at ss, 3.2 / 4.1 at ff) it sits about
  0.5 ps to the DN side and the ±1 ps points fall on either side of the dead zone.
- **The stretch and the gain near zero.** Gains from zero over the ±50 ps gain: at +1 ps
  3.5–8.1, at ±10 ps 1.10–1.79 (plain loads), 1.29–2.01 doubled. `pfd_gain_ratio` still holds
  (1.10–1.54 plain), but the loop budget's ±5 % is far off.
- **The lock window** (above): walked from lock it never flags, so `lock_window` is missed at
  every corner (window_ps 110.6–124.5, the widest pulse of the sweep) and window_err_ps is
  only bounded by the sweep's end (≥ 100 ps).
- **No overlap:** 0 ps everywhere; the highest level UP and DN reach together is 0.014–0.069 V
  plain, 0.181 V at ss with doubled loads (0.15 V below vdd/2).
- **The bench's ref_d route.** signoff refuses a deck that never names {wire_cap_dtc}, which
  the doubled-load rows set; the DTC cell uses it inside, but the deck must too. The bench puts
  {wire_cap_dtc} on ref_d as the route from the DTC to the PFD, one wire cap more on that net
  than pdcp carries (the two cells' port wires only).

### Runs and minutes

Each `signoff sim … pfd --corner C` runs the plain and the doubled loads side by side; minutes
are wall time of that pair on this machine while other helpers loaded it (load average 5–12
on 8 cores): pessimistic.

| run (commit 2091bb9) | wall, pair | analysis, each run |
|---|---|---|
| `signoff sim … pfd --corner tt` | 4.1 min | 4.07 / 4.06 min (plain / doubled) |
| `signoff sim … pfd --corner ss` | 4.3 min | 4.29 / 4.24 min |
| `signoff sim … pfd --corner ff` | 4.0 min | 3.95 / 4.02 min |

Six runs: about 25 core-minutes here (the old bench: 61 on CI's ngspice, 16–19 minutes a
corner). Each sweep run is about 139,000 time points at the 1 ps step, 35 reference cycles and
two short runs of 2 and 6 cycles. Earlier versions, for the record: 37 points and a two-cycle
calibration at a 2 ps step took 2.1 min at tt alone (73,500 points); at a 1 ps step 4.1 min
(tt), and 37 points with the six-cycle calibration 5.3 min for the tt pair. An estimate for
CI, not a run: the old bench stepped at least 47 × 6.85 ns at 1 ps, about 2.3 times this one's
time points, and took 16–19 minutes a corner there, so this one may take 7–8 minutes a corner
on CI's ngspice; hence `minutes = 15` as the guard.

### Figures that moved (plain loads; doubled in brackets)

Old: the run of commit 1d2e1c9 (ideal 18 ps ref_d and a 120 ps fb pulse, icp = 128, iu and vbs
ideal, 47 points of two cycles each from the operating point). New: the runs above.

| figure | old tt / ss / ff | new tt / ss / ff |
|---|---|---|
| overlap_ps | 0 / 0 / 0 | 0 / 0 / 0 (0 / 0 / 0) |
| least_slope_ratio | 0.260 / 0.170 / 0.733 (0.734 / 0.685 / 0.749) | −0.015 / −0.009 / 0.021 (−0.003 / −0.002 / 0.048) |
| gain_ratio | 1.499 / 1.629 / 1.428 (1.691 / 1.88 / 1.568) | 1.245 / 1.536 / 1.099 (1.471 / 1.781 / 1.291) |
| sign_errors | 0 / 0 / 0 | 0 / 0 / 0 (0 / 0 / 0) |
| window_ps | 9 / 15 / 0 | 113.4 / 117.9 / 110.6 (117.6 / 124.5 / 113.2) |
| window_err_ps | – | ≥ 100 on both sides at every corner and load (the sweep's end) |
| slope_ratio_p1 / _m1 | – | 5.96 / −0.015, 3.53 / −0.009, 8.11 / 0.022 |
| slope_ratio_p2 / _m2 | (3.1–3.6 within ±2 ps) | 4.94 / 0.78, 4.28 / 0.34, 4.93 / 0.82 |
| slope_ratio_p5 / _m5 | – | 2.69 / 1.34, 2.67 / 2.00, 2.62 / 1.02 |
| slope_ratio_p10 / _m10 | (1.4–1.6) | 1.77 / 1.24, 1.79 / 1.54, 1.77 / 1.10 |
| both_peak_max_v | – | 0.020 / 0.069 / 0.014 (0.033 / 0.181 / 0.019) |

The ±1 and ±2 ps ratios sit on the curve's steps and move by tenths with a tenth of a ps of
measured error (tt: slope_ratio_m2 0.50 with the point at −1.90 ps and zero at +0.10 ps in an
earlier run, 0.78 at −2.00 and −0.00 ps here).
