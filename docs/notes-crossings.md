## Crossings of the corners' conditions

The three corners pair slow devices with a hot, low supply and R and C high, fast devices with
a cold, high supply and R and C low. The specification's ranges allow every other pairing too.
Each block's shortest bench was run once at four crossings, judged against the same rows:

| crossing | devices | vdd | temp | R, C |
|---|---|---|---|---|
| x1 | ss | 0.665 V | −40 °C | +20 % |
| x2 | ff | 0.665 V | 125 °C | −20 % |
| x3 | ff | 0.735 V | −40 °C | +20 % |
| x4 | ss | 0.665 V | 125 °C | −20 % |

Benches: `ring` (vco, outbuf), `divider` (div2, div23), `pfd` (pfd, signflop, lockwin with the
pump, and its doubled-wire-load twin), `dtc` (and its twin), `cp` (cp, lpf, bias), `pfdfreq`
and `bias` (its start-up deck; no row reads it, so its figures are judged here by its own
`start_ok`). `make crossings` reproduces every run (outside CI). x1 and x2 are
`signoff sim … --corner ss --at temp=-40` and `--corner ff --at temp=125 --at vdd=0.665`; the
ring rows' own temperature sweep is then replaced by the crossing's temperature, so x1's ring
run is the same point as the ss corner's −40 °C run. x3 and x4 are corners of a configuration
that `make crossings` writes into build/ (it includes the project's): signoff refuses
`--at res_scale=… --at cap_scale=…` for a deck whose own text does not name the parameter
("the deck of bench ring never uses {cap_scale}"), and only `dtc` and the pump's bench name
them, though the cells of every bench but `divider` use them. At x3 and x4 the ring rows keep
their sweep over −40, 25 and 125 °C.

### Outcome

- Met at every crossing: the ring, divider, DTC range, pfd_no_overlap, pfd_gain_ratio,
  lock_window, pfd_freq_detect and divider_ptiming rows, and the bias's start-up.
- Mended here (cp, its bench): the pump's operating points at x1 and x2, the gain step at x1
  (1.075 %) and at x4 (1.67 %); now met at x1, x3, x4 and tt, ss, ff.
- Not met: x2's pump rows (the last x2 run voided by one failed operating point); clamp_mid
  reported as not measured wherever the offset is under 0.158 mV (needs `as_printed` in the
  project's configuration); sign_flop at x1 (15, for the sign flop's owner); pfd_monotonic
  everywhere (pending already; worst −0.208 at x3).

### Rows at each crossing

Worst value of each row over the run's points (x3 and x4: over the ring's three temperatures),
from each run's spec/table.md; ✗ misses the limit. The nominal corners' figures are those of
the last clean-clone sign-off run (of f03efc8) for comparison. The pump's rows at the
crossings are from the runs after its two fixes below (`cp2-*` folders; the bench's first
runs at x1 and x2 were voided, see below), and its tt, ss and ff columns are the reruns of the
same commit.

| row | limit | tt | ss | ff | x1 | x2 | x3 | x4 |
|---|---|---|---|---|---|---|---|---|
| range_low (GHz) | ≤ 5.0 | 2.958 | 1.84 | 4.748 | 1.467 | 3.908 | 3.616 | 2.472 |
| range_high (GHz) | ≥ 7.5 | 11.06 | 8.308 | 14.22 | 8.308 | 11.98 | 14.21 | 8.307 |
| band_overlap (%) | ≥ 10 | 47.37 | 28.37 | 62.77 | 54.57 | 59.64 | 44.88 | 52.11 |
| divider_fmax (GHz) | ≥ 7.5 | 15 | 15 | 15 | 15 | 15 | 15 | 15 |
| divider_ptiming | ≤ 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| pfd_no_overlap (ps) | ≤ 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| pfd_monotonic | ≥ 0.05 | −0.0067 ✗ | −0.0015 ✗ | 0.0094 ✗ | −0.0026 ✗ | 0.0285 ✗ | −0.2077 ✗ | 0.0017 ✗ |
| pfd_gain_ratio | ≥ 0.5 | 1.239 | 1.53 | 1.093 | 1.152 | 1.461 | 0.882 | 1.585 |
| sign_flop | ≤ 0 | 0 | 0 | 0 | **15 ✗** | 0 | 0 | 0 |
| lock_window (ps) | ≤ 20 | 13.52 | 18.65 | 9.66 | 14.77 | 11.97 | 9.51 | 18.92 |
| dtc_range (ps) | ≥ 400 | 761.2 | 1174 | 456.4 | 1203 | 494.6 | 683.3 | 784.9 |
| dtc_range_2x (ps, stretch) | ≥ 400 | 762.9 | 1177 | 457.2 | 1207 | 495.6 | 684.4 | 787.0 |
| pfd_monotonic_2x (stretch) | ≥ 0.05 | −0.0006 ✗ | 0.0029 ✗ | 0.0531 | 0.0033 ✗ | 0.752 | 0.0697 | 0.0105 ✗ |
| pfd_gain_ratio_2x (stretch) | ≥ 0.5 | 1.466 | 1.779 | 1.28 | 1.380 | 1.653 | 1.111 | 1.819 |
| pfd_freq_detect | ≤ 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| pump_window_lo (V) | ≥ 0 | 0.07 | 0.03 | 0.07 | 0.085 | (0.035) | 0.07 | 0.02 |
| pump_window_hi (V) | ≥ 0 | 0.065 | 0.055 | 0.065 | 0.08 | (0.05) | 0.075 | 0.045 |
| clamp_mid (mV) | ≤ 5 | 0.099 (a) | 0.518 | 0.053 (a) | 0.197 | (0.80) | 0.125 (a) | 0.037 (a) |
| gain_step_error (%) | ≤ 1 | 0.258 | 0.210 | 0.158 | 0.281 | (0.954) | 0.074 | 0.869 |
| rz_bypass_ron | ≤ 0.1 | 0.0551 | 0.0651 | 0.0448 | 0.0939 | (0.0583) | 0.0299 | 0.0977 |

The pump's tt, ss and ff columns are this branch's reruns (commit 3fdeeb1), not the sign-off
run's (which gave clamp_mid 0.62 / 0.89 / 0.44 mV and gain_step_error 0.43 / 0.465 / 0.25 %;
the windows and the bypass did not move). In brackets: x2's final run was voided (see below,
not met); the figures it printed before the failure are given for information only.
(a) signoff reports the row as not measured: a value under 0.158 mV against the 5 mV limit
"seems not to be printed in mV". The clamp's systematic offset now lies near zero at tt, ff,
x3 and x4, so the row needs `as_printed = ["clamp_err_abs_mv_mid"]` on the `cp` bench in
signoff/ruftxsynth.toml (not a file of this branch: for the lead). Until then CI's clamp_mid
fails at tt and ff on this branch.

Other figures that moved (not rows):

- `pfd.window_err_ps` (the widest phase error the lock window counts as in lock; the
  architecture asks 12–20 ps, known open at every corner): 3 / 1.99 / 1.01 / 3 ps at x1–x4
  (plain), 2 / 0.98 / 1.01 / 0.97 with doubled loads; nominal 2 / 3.01 / 1.01.
- `dtc.inl_ps` (architecture: ≤ 1 ps; no row): x1 1.71 ps (doubled loads 2.68), x2 0.31
  (1.03), x3 0.49 (1.22), x4 0.42 (1.87); nominal 0.72 / 0.68 / 0.73 ps at tt / ss / ff
  (plain, from the DTC's design notes).
- `bias`: iu 0.317 / 0.886 / 0.341 / 0.878 µA at x1–x4 (0.5 µA nominal at tt): at 125 °C
  with R −20 % it is 1.77 times nominal, 12 % under the bench's own 1 µA bound of `start_ok`;
  start_ok = 1 at every crossing (both supply ramps settle to the same iu within 2 %; start
  0.10–0.24 µs on the fast ramp, 3.5–4.0 µs into the 5 µs one).
- `pfdfreq`: the mean currents follow iu (±20–23 µA at x1 and x3, ±57–68 µA at x2 and x4,
  against ±33–44 µA nominal); the sign is right in every case.
- `ring`: x1's point is the ss corner's own −40 °C run (8.308 GHz fastest, as in the
  sign-off run); the slowest band's top moves most with the supply (x2: 3.91 GHz at 0.665 V
  against 4.75 at ff's 0.735 V) and the band caps (x3 3.62, x4 2.47 GHz). vco power at most
  2.49 mW (x3, −40 °C).

## Design failures met at the crossings

### The pump's bench lost its operating points at x1 and x2

- **Symptom.** At x1 and x2 the `cp` run was voided by ngspice errors, so all five of the
  pump's rows went unmeasured: "Transient op failed, timestep too small", trouble on an idle
  pump's `iu_u` or `xu.holdb`, NaN in every branch. x1: the code-128 compliance sweep stopped
  at vctrl = 0.31 V (its window then read 0.305 V at the top), the DAC sweep's first
  operating point failed, and the gain step's operating point at code 25 failed (the clamp
  read −332.5 mV from the stale vector). x2: the DAC sweep's first point and the transient's
  reference step failed.
- **Cause.** Operating points solved from scratch after an `alter` (the bench makes about 20):
  Newton's 100 iterations, dynamic and true gmin stepping, source stepping and then the
  pseudo-transient at its default 100 ns steps all failed. A scratch copy of the x2 deck
  (section 2 alone) failed the same way in 80 s; with `.options rshunt=1e12` x2 passed and
  x1's very first operating point failed (as rshunt moved the failures in the bench's earlier
  history).
- **Fix.** `.options itl1=1000` (more iterations a gmin step) and `optran 1 1 1 1n 2u 0`
  (pseudo-transient at 1 ns steps): each alone cured the scratch case; the bench has both.
  x1, x3, x4 and tt, ss, ff then ran clean (3.7–5.1 minutes; the windows and the bypass at tt, ss,
  ff the same as in the sign-off run).
- **Not met: x2 still fails once.** The final x2 run (after the buffer fix below) lost the
  DAC sweep at code 68 ("Transient op failed, timestep too small", trouble on `xu.d2`), so
  ngspice's error voids it and x2's pump rows stand unmeasured; the run before the buffer fix
  passed at x2 (all five rows met, 13.2 minutes, 44 pseudo-transients). A finer optran step
  or a DAC sweep that continues from the previous code's solution are the next tries (not
  made: time).
- **Open: the bench prints figures it did not measure when an analysis fails** (signoff
  voids such a run, so none passed): the window from a sweep that stopped (x1's 0.305 V),
  dac_min_step_lsb = 1e9 and dac_top_code_100mv = 0 from a DAC sweep that never ran, the DAC
  figures of x2's sweep cut at code 68, gain_step_err_max_pct over the codes that did run, and
  clamp_off_mv_25 = −332.5 mV from a stale vector. Each should be printed only when its
  analysis completed.

### The gain step fell 1.07 % short at x1

- **Symptom.** With the operating points found, x1 gave `gain_step_err_max_pct` = 1.075 %
  (code 60: −1.075 %; 25: +0.25 %, 40: +0.06 %) against the row's 1 % (`gain_step_error`),
  and the DAC check's step never passed 0.1 V (`dac_top_code_100mv` = 255, least step 0.0005
  LSB: the step flattened near 0.1 V).
- **Cause.** With the PFD idle (dn low) the gain step's current reaches vctrl from dump
  through the clamp switch Mcl (slvt, 32 fins), whose gate drive is only vdd − vctrl =
  0.24 V: cold ss slvt devices made it 1.5 kΩ, 44 mV at code 60 (scratch operating points
  at x1: dump 0.4664 V against vctrl 0.4224 V), and that drop comes off the PMOS source's
  headroom (its drain at 0.488 V against 0.451 V in the DC pump at the same vctrl), so it
  gave 1.5 % less current than the DN current the step is compared with.
- **Fix.** Mcl 64 fins: 17 mV at code 60, step error −0.09 % (scratch; 96 fins gave 10.5 mV,
  +0.11 %). The bench at x1: gain_step_err_max_pct 0.339 %, the DAC monotonic again (least
  step 0.906 LSB, steps within 0.1 V up to code 65). Off, Mcl sees only the buffer's offset
  (< 1 mV): the leakage inside the window moved from 0.098 to 0.149 nA at x1.
- **But it made x4 fail.** The drop had partly cancelled the clamp buffer's own error: at x4
  (ss devices, 125 °C, R −20 %) the step was 1.67 % long (codes 25 / 40 / 60: +1.40 /
  +1.64 / +1.67 %; 1.49 % with 32 fins, so x4 failed before the change too).

### The gain step 1.67 % long at x4: the clamp buffer's offset moved with the step current

- **Cause.** In the gain step the buffer's output bq also sinks the core current, which
  takes that current off Mbo and moves its gate bo; the offset at kq moves by the current over
  gm(Mbo) times the first stage's gain. Scratch operating points at x4: bo moved 18.6 mV at
  code 40 (gm(Mbo) about 1.1 mS at 275 µA), the offset from −1.89 to −0.91 mV, +0.61 /
  +0.98 / +1.48 mV at codes 25 / 40 / 60: 2.3 % of every step, against Rcal = 2.0 kΩ. The
  current term was −0.65 to −0.9 %.
- **Fix.** Mbo 384 fins (128) and Rbo 0.75 kΩ (1.5 kΩ) × res_scale: scratch at x4, ss and x1
  (the bench's own sums): 0.87 / 0.21 / 0.28 % worst; 192 fins gave 1.33 % at x4, 256 fins
  1.23 %, 256 with 1.0 kΩ 1.08 %, 384 with 1.0 kΩ 0.93 %. The bench then: x4 0.869 %, x1
  0.281, x3 0.074, tt 0.258, ss 0.210, ff 0.158 % (table above). The buffer draws about
  0.47 mA at tt, about 0.16 mW more than before (an estimate from vbs / Rbo, not measured);
  `cycles`' power row and the loop benches that include the pump (settle, cycles, model)
  were not rerun. The clamp transient at tt: settling 203 ns (216 before), ripple 1.99 mV
  (1.97), release move −0.049 mV (same). The offset at vbs now lies near zero at several
  points, which signoff takes for a missing prefix (note (a) above).
- **Moved against us: the off-leakage at hot corners.** leak_na (the pump's leakage inside
  its window, architecture ≤ 1 nA, no row) is 2.52 nA at ss (2.61 with Mcl 64 alone), 2.76
  at x4 (2.00 before the buffer change) and 4.28 at x2 (2.56 in the first x2 run, 2.82 with
  Mcl 64); 0.15–0.51 nA at tt, ff, x1, x3. Not analysed; the sign-off run did not print it
  in the README.

## Found at the crossings in blocks of other owners (reported, not mended here)

- **Sign flop at x1 (`signflop`): `sign_flop` = 15 (8 with doubled loads), 0 at every
  other crossing and corner.** `early` is right at every point of the sweep; `fired` stays
  low (nothing recorded) from +2 to +10 ps (7 points, UP pulses 14.8–24.9 ps wide at vdd/2)
  and from −2 to −12 ps (8 points, DN pulses up to 25.6 ps), and rises from ±12 ps (pulses of
  27 ps and more). In the loop LMS updates only in cycles where `fired` is high, so with ss
  devices at −40 °C it would starve once the residue falls under about 10 ps. Likely cause,
  not simulated: `fired` is NAND(a, b) of the integrating nodes, which a pulse must pull
  through the NAND's threshold, and with ss devices at −40 °C and 0.665 V the 3-fin slvt
  integrators discharge them too slowly for pulses under about 26 ps. A scratch copy of the
  x1 deck with a, b, fo and fl saved (build/scratch/sf_x1, six sweep points, about 2 minutes)
  was made and not run, for want of a free core.
- **PFD through zero (`pfd`; `pfd_monotonic` is on signoff/pending at every corner).** It is
  worst at x3 (ff devices, −40 °C, R and C +20 %): −0.208, where the charge at −2.02 ps is
  +0.0028 fC, the wrong sign (DN's pulse 9.6 ps wide steers 0.029 fC, yet vctrl gains), between
  −0.0043 fC at −2.94 ps and +0.00005 fC at −1.01 ps; the small-signal ratio there is −0.114.
  At x1 the dead zone spans −2 to +1 ps (0.00005 fC at −2 ps, 0.0011 fC at +1 ps; small-signal
  ratio 0.0055). With doubled loads x2 and x3 pass (0.752, 0.070).
- **Lock window (`lockwin`).** The error window is 1–3 ps at every crossing (x4: 3 ps with a
  widest counted pulse of 18.92 ps, 1.1 ps under the row's 20), as at the corners: known.
- **DTC (`dtc`).** The range holds everywhere (least 494.6 ps at x2, where ff devices at
  0.665 V and 125 °C have C −20 %). The INL is 1.71 ps at x1 (2.68 with doubled loads)
  against the architecture's 1 ps, which no row reads; the fractional spur's budget assumes it.

## Runs and minutes

Minutes a run from each run folder's log (`benches/run_minutes.py build/crossings/DIR`),
two runs at a time while other helpers loaded the machine (pessimistic). Folders under
build/crossings (not committed).

| run | ring | divider | pfd (2x) | dtc (2x) | cp | pfdfreq | bias | sum |
|---|---|---|---|---|---|---|---|---|
| x1 (first pass) | 1.24 | 2.60 | 5.36 (5.47) | 2.46 (2.38) | 11.54 voided | 4.01 | 0.02 | 35.1 |
| x2 (first pass) | 0.96 | 3.67 | 5.63 (4.99) | 2.45 (2.34) | 6.57 voided | 4.38 | 0.02 | 31.0 |
| x3 | 0.71 / 0.81 / 0.59 (−40 / 25 / 125 °C) | 2.45 | 4.88 (5.51) | 2.29 (2.00) | – | 3.75 | 0.03 | 23.0 |
| x4 | 1.16 / 1.24 / 0.94 | 2.19 | 5.96 (4.34) | 2.12 (2.39) | – | 2.80 | 0.02 | 23.2 |

| pump runs | x1 | x2 | x3 | x4 | tt | ss | ff | sum |
|---|---|---|---|---|---|---|---|---|
| after the operating-point fix and Mcl 64 (commit 2175c50) | 5.08 | 13.18 | 4.75 | 7.80 | 4.61 | 4.14 | 5.05 | 44.6 |
| after the buffer fix (commit 3fdeeb1) | 4.04 | 10.30 voided | 4.02 | 4.54 | 3.94 | 3.67 | 4.71 | 35.2 |

In all 192.1 core-minutes of benches, and about 10 more of scratch decks (operating points of
seconds each, four 1.3-minute DC reproducers, one 8.5-minute whole pump deck at x1 and one of
rshunt stopped after 2 minutes), against the 80 budgeted: the pump was run 16 times for its
two fixes, and `pfd`'s doubled-load twin adds 5 minutes a crossing. The first x3 and x4
attempts with `--at res_scale --at cap_scale` stopped at once (signoff's refusal, above).
The pump's bench costs 3.7–5.1 minutes at tt, ss, ff as before (the sign-off run: 4.1 / 3.8 /
4.8), and 10–13 at x2, where 40 operating points go through the pseudo-transient.
`make crossings` (not run as a whole: the runs above are its commands, split because of the
fixes) should cost about 120 core-minutes.
