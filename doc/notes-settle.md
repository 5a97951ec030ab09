# Design notes: the settling bench (`settle`)

The bench is `benches/settle.py` with the behavioural oscillator and divider
`behavioural/vcodiv.sp`; its own tests are `tests/test_settle.py`. Each note names the run that
showed the failure. "Scratch" runs are the bench's own decks rerun by hand in its run folder
with one setting changed (largest step, integration method, length); they are not kept.
Timings were taken with the other helpers' runs on the same 8 cores (load average 8–12), so
they are pessimistic.

## What the bench runs

At its corner, in order: the bias point (vbs, and iu as the bias block sources it into the
pump); the ring at all 16 bands at vbs and band search emulated on it (blocks.choose_band);
the kept band at 9 control voltages from 0.15 V to vdd − 0.15 V, with the ring's supply node;
a quartic fit f(vctrl) with straight continuations past the sweep; the pump code for a
3.85 MHz crossover from the measured Kvco at vbs, iu and the corner's Rz (the gain step in
logic is not built, so this stands in for it and says so); the DTC's LSB (blocks.dtc_lsb) and
g = S / LSB; div2 and the 2/3 chain at the channel's frequency for the delay from ck rising to
the last cell's q rising and that edge's rise time; the accumulator (d_cosim) for P = 11,
fraction 0.618 (N = 23.236, 7.2613 GHz); then the settling transient: transistor `pdcp`
(DTC, PFD, sign flop, lock window, pump, bias) and `lpf`, the stand-in, the clamp held at vbs
from the operating point and released at 10 ns, the first reference edge at 11 ns and the
stand-in's first fb edge a quarter reference period from ref_d's, on the side that the
band's frequency error then drives it further. The block runs take about 1 minute.

## Failures met, causes and fixes

- **The run stopped before its first edge (balanced comparator).** At the operating point fb
  is low, so the sign flop's StrongARM evaluates with its inputs a and b exactly equal; the
  transient left that balance by an oscillation from point to point that grew until
  "timestep too small" at 0.61 ns (scratch, tt, 40 ps largest step). Fix: the comparator's
  outputs are held decided at the operating point (.ic so1 = 0, so2 = vdd), a balance no
  chip holds.
- **An ideal switch in the track-and-hold stopped the run.** ngspice's `sw` jumping from
  1 TΩ to 20 Ω with 16 cycles across it at the first fb edge: "timestep too small" at
  10.42 ns (scratch, tt). Fix: each switch is a smooth conductance (tanh of the state).
- **`pwr` keeps the sign.** A guard written with pwr(z, 2) gave exp(+z²) for negative z and
  1e99 on a node. Fix: products (z·z, and the polynomial in Horner form).
- **No step control from the transistors.** With the BSIM-CMG devices (OSDI) ngspice's step
  grows by doubling across an inverter's edge (3, 6, 13, 26 ps across a 20 ps output edge in
  a scratch deck of four inverters, 40 ps largest step) and across a latch that a slow input
  tips over, until Newton fails: the first settling decks stopped at fb's first falling edge
  (11.47 ns), at the DTC's restore (12.99 ns) and at the sign flop's `fired` latch during a
  long DN pulse (10.51 ns), at largest steps of 10–40 ps; the stand-in's q edge, an ideal
  source into the inverters' gates, was crossed in one 28 ps step and fb's edges carried
  errors of up to 10 ps. Bumps on capacitors that should have made the error control
  shorten the step before an edge did not (the step control reacts only after the bump's
  peak), and neither did Gear integration. Fix: a step gate. An XSPICE loop toggles every
  6 ps (10 ps in the end, below) while the gate is high and each toggle reaches the analog
  side through a dac bridge as a breakpoint, which ngspice meets with a short step and one
  or two that fill the interval. The gate is high around each of the stand-in's edges
  (foreseen from the phase integral), from the DTC's threshold stage starting to rise until
  ref_d is up, and while any of the fast nodes that a slow one tips over (PFD states and
  reset, sign flop comparator and latches, lock window latch, the DTC's output stage, fb and
  its buffer) lies between 5 % and 95 % of vdd. With the gate the stand-in alone at a fixed
  vctrl gives fb periods within ±0.1 ps of 22 / f (scratch, tt, 6 ps interval), and the same
  started at a count of 15,000 cycles (beyond the 2 µs run's 14,600) held x at exactly
  15,020 + 22 k and gave periods within ±0.09 ps of 22 / f: the large node values carry no
  rounding into the edges (q crossed vdd/2 within 8·10⁻⁵ cycles of its count).
  The largest step between gated stretches is 20 ps: at 40 ps a latch still stopped the run
  at 36.8 ns (tt).

- **Slow lock at ss: half a band step of frequency error.** At ss band search keeps band 0,
  7.9 % fast at vbs (its neighbour is further off), and the channel needs vctrl = 0.432 V,
  100 mV from vbs, where Kvco has fallen from 6.80 to 4.55 GHz/V: the loop crosses over at
  about two thirds of the 3.85 MHz the pump code was set for, and fb slips cycles for the
  first ~0.3 µs. Lock at 1.43 µs, inside the 2 µs row; the run's length is sized by it.
- **Cost.** With the first gate (every node a slow one drives, including the slow ones, 6 ps
  interval) the runs cost 0.38–0.49 s of a core a simulated ns (about 600 points a reference
  cycle, 3 iterations a point). Leaving the slow-by-design nodes out of the gate (the DTC's
  restore path, the sign flop's and lock window's clock buffers) and a 10 ps interval cut
  a 0.31 µs piece at ss from 152 to 98 s (scratch; 53,589 and 37,119 points), and the phase
  error at every edge moved by at most 0.72 ps (of errors up to 1.9 ns in acquisition). A
  30 ps largest step instead (with the slow nodes left out) took 114 s and bought nothing.
  In the full run at tt, though, both cuts failed: without the DTC's restore path in the gate
  a restore was stepped across and the run stopped at 131 ns ("timestep too small"; commit
  95b1b56), and with it back but a 10 ps interval a PFD reset was crossed in 4–5 ps steps
  and the run stopped at 43.5 ns (scratch). Kept: the 6 ps interval and every node of the
  first gate but the sign flop's and lock window's clock buffers (0.31 µs at ss: 128 s,
  42,122 points, edges within 0.45 ps of the first gate's). The bench stays above the
  10-minute aim (14.6 minutes at tt, 17.4 at ss, whole bench); what would cut it: a shorter
  length at the corners that lock early (tt locks at 0.72 µs, ff at 0.39 µs), or fewer
  gated nodes once each is shown not to stop the run.

## Runs

Minutes are wall time of one core with the machine loaded as above; "transient" is the
settling run alone, the block runs add about 1 minute.

| run | corner | simulated after release | transient | figures |
|---|---|---|---|---|
| scratch: the deck of bbb9690 (first gate, 6 ps interval, 20 ps largest step) | tt | 1.30 µs | 8.3 min (498 s), 199,076 points | lock_us 0.7215, spe_ps 1.977 (177 cycles; rms 1.42, peak 6.2 ps), overlap_ps 0.000; band 2 (+1.77 % at vbs), Kvco 8.18 GHz/V at vbs, icp 28, g 92.30 |
| `signoff sim … settle --corner ss,ff -j 2`, bbb9690, SETTLE_SIM_US=1.6 | ss | 1.60 µs | 13.1 min (789 s), 305,363 points | lock_us 1.4288, overlap_ps 0.000; only 53 cycles after lock, so no spe_ps (mean −4.16 ps over them); band 0 (+7.91 % at vbs), Kvco 6.80 GHz/V at vbs and 4.55 at the lock point, icp 25, g 59.87 |
| same | ff | 1.60 µs | 10.4 min (626 s), 239,113 points | lock_us 0.3854, spe_ps 0.842 (256 cycles; rms 0.98, peak 3.2 ps), overlap_ps 0.000; band 7 (+1.36 % at vbs), Kvco 8.80 GHz/V at vbs, icp 33, g 153.90 |
| `signoff sim … settle --corner tt,ss -j 2`, commit 8ea38e6 (final gate) | tt | 2.00 µs | 13.5 min (807 s), 301,263 points; whole bench 14.6 min | lock_us 0.7215, spe_ps 1.738 (256 cycles; rms 1.42, peak 6.2 ps), overlap_ps 0.000; band 2, icp 28, g 92.30 |
| same | ss | 2.00 µs | 16.3 min (980 s), 373,539 points; whole bench 17.4 min | lock_us 1.4288, spe_ps 2.679 (178 cycles; rms 2.16, peak 8.0 ps), overlap_ps 0.000; band 0, icp 25, g 59.87 |
| `signoff sim … settle --corner ff`, commit 8ea38e6 | ff | 2.00 µs | 12.2 min (731 s), 293,193 points; whole bench 13.2 min | lock_us 0.3854, spe_ps 0.845 (256 cycles; rms 0.97, peak 3.2 ps), overlap_ps 0.000; band 7, icp 33, g 153.90 |

Block figures of the final runs (the same at each corner in every run above):

| corner | vbs | iu | band (f at vbs) | Kvco at vbs / at lock | lock vctrl | fit residual | Rz | icp | DTC LSB, range | g | divider delay, q rise |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.3500 V | 0.509 µA | 2 (7.3895 GHz, +1.77 %) | 8.18 / 7.68 GHz/V | 0.3661 V | 6.5 MHz | 5.0 kΩ | 28 | 2.984 ps, 760.9 ps | 92.30 | 68.9 ps, 10.0 ps |
| ss | 0.3325 V | 0.580 µA | 0 (7.8357 GHz, +7.91 %) | 6.80 / 4.55 GHz/V | 0.4319 V | 2.2 MHz | 6.0 kΩ | 25 | 4.600 ps, 1173.1 ps | 59.87 | 90.9 ps, 14.3 ps |
| ff | 0.3675 V | 0.509 µA | 7 (7.3600 GHz, +1.36 %) | 8.80 / 8.34 GHz/V | 0.3790 V | 14.1 MHz | 4.0 kΩ | 33 | 1.790 ps, 456.4 ps | 153.90 | 54.2 ps, 8.0 ps |

## Open

- The pump code is the crossover code above (3.85 MHz from the measured Kvco at vbs, iu and
  Rz, the PFD's gain taken as 1), not the gain step's: the gain step in logic is not built.
  Switch `crossover_code` for it once the shared block runs carry it.
- The bench costs 13–17 minutes a corner (whole bench, loaded machine), above the 10-minute
  aim, within the 20-minute limit; about 45 core-minutes for the three corners.
- The stand-in's f(vctrl) is static: the ring's fixed-header bias and its supply node are
  taken settled (no doublet, no slow drift), and the header load sits at the supply level
  measured at vbs.
- At ff the quartic misses the ring by up to 14 MHz (0.2 %), where the band flattens over
  the upper half of the sweep; at the sweep points either side of the lock point (0.3675 and
  0.4219 V) it is 0.3 and 14 MHz off, so Kvco there may be a few per cent off the ring's.
  A finer sweep or a spline would tighten it.
- No lock plot: matplotlib is not installed here; the run leaves `settle_summary.json`
  (phase error per cycle and vctrl) in its folder.
