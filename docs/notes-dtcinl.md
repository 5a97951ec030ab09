# Design notes: the DTC's INL with doubled wire loads, and the cost of the model's block runs

Runs named "scratch" are benches/dtc.sp (or a short deck of its sources) on a copy of the DTC
cell, with the models, corner parameters and start-up file as signoff writes them, run by hand
on ngspice; their decks are under build/ and not kept. In the scratch copies the DTC's wire
capacitors were split into three groups with their own parameters: the bottom plates (b0..b7),
the ramp nets (xl, xlb, mg, gb, g, n1) and the rest (n2, n3, ref_d, the ports and the bench's
load on ref_d, which follow wire_cap_dtc). Each residual after the straight-line fit was split
by least squares into a term in the number of bits set (after its own straight-line fit) and a
quadratic bow; "bits term" is the first in ps a bit, "bow" the second's value at the ends.
All timings were taken on 8 cores loaded by other helpers' runs (load average 6-9): they are
pessimistic, and the before/after timings of one corner differ by load as much as by the change.

## DTC (`dtc`): INL with doubled wire loads

### Cause

The first cut (commit 0147a95) gave INL 0.72 / 0.68 / 0.73 ps at tt / ss / ff and 1.86 / 1.20 /
1.50 ps with doubled wire loads (`signoff sim signoff/ruftxsynth.toml dtc --corner C`).
Doubling one group at a time (scratch, tt):

| doubled | INL, ps | bits term, ps/bit | bow, ps | DNL max, LSB |
|---|---|---|---|---|
| none | 0.720 | +0.014 | -1.17 | 0.04 |
| bottom plates b0..b7 | 1.498 | -0.323 | -1.15 | 0.65 |
| ramp nets | 0.720 | +0.011 | -1.15 | 0.04 |
| n2, n3, ref_d, ports, load | 1.161 | +0.023 | -1.75 | 0.03 |
| all (first cut, signoff sim) | 1.856 | | | 0.67 |

Two causes, neither in the ramp:

- **The bottom plates' wire is not proportional to the bit's weight.** An open bit's floating
  plate adds its wire (in series with the bit's capacitor) to the ramp node, whatever the
  bit's weight; Cwc in each capacitor cancels it at the plain load only. The doubled wire
  takes about 0.13 fF (by hand) off every bit that is set, so the delay falls by the number of
  bits set (about 3 such steps after the fit; the largest code step is 0.67 LSB off at tt and
  0.95 LSB at ff, at 127 -> 128, where the capacitors are smallest).
- **The threshold stage B lags behind n1 by a time that grows as the root of n1's ramp time
  and B's load.** That is the bow of the plain loads (concave), and the doubled n2 and n3
  wires raise it by half.

### Attempts

Scratch runs, INL in ps; "2x" doubled wire loads. The fix is at the end.

| # | change from the first cut | tt | tt 2x | ss | ss 2x | ff 2x | note |
|---|---|---|---|---|---|---|---|
| 1 | B 2x (Nbp2 8, Nbn1 2, Nbn2 6) | | 1.458 | | | | bow -0.98; the bits term stays |
| 2 | B 4x | | 1.217 | | | | bow -0.51; bits term -0.33 ps/bit |
| 3 | capacitors, Cfix, stage A and its drivers 4x; B 4x; switches unchanged | 5.26 | 5.21 | | | | failed: a 3.8 ps bend even at plain loads, from the switches' on-resistance times 4x capacitors lagging each set bit's plate (attempt 4 bears it out). Switch fins must scale with the capacitors |
| 4 | as 3 with switches 4x (lvt) | 0.274 | 0.577 | 1.973 | 1.919 | 0.514 | ff plain 0.293. Failed at ss: +2 ps at code 0, the LSB rising 1.5 % from low to high codes |
| 5 | as 4, switches 8x (lvt) | | 0.844 | | | | bow -1.14: the bow grows with the switch fins |
| 6 | as 4, B 6x | | 0.526 | | | | |
| 7 | as 4 with B 1x | | | 0.825 | | | the ss bend grows with B's strength: B 2x 1.568 (tt 2x 0.894), B 4x 1.973; B 4x at the first cut's capacitors 1.744 |
| 8 | as 4, switches rvt 8x | | 0.892 | 0.328 | | | the ss bend is gone |
| 9 | as 4, switches rvt 4x | | 0.533 | 1.325 | | | the ss bend is back: not the switches' leakage alone (rvt 4x leaks less than rvt 8x); not understood in the time given |
| 10 | as 4, switches rvt 6x | | 0.806 | 0.328 | | | |
| 11 | as 8 with B 6x | | 0.746 | | | | |
| 12 | as 10 with B 6x | | 0.642 | 0.450 | | | kept, with C's NMOS at 1 fin (below) |

So the ss bend depends on the switches' type and size and on B's strength (the first cut's
concave B lag hid part of it), and the tt bow grows with the switches' fins. rvt at 6 fins a
unit with B 6x sits between the two.

A bigger unit capacitor scales the plates' part down (0.09-0.11 ps a bit with 4.8 fF, from
0.32) without a device more; a switched dummy net beside each plate, or unit-element upper
bits, would cancel it but add 24 or more devices to every deck with the DTC. Setting Cwc from
{wire_cap_dtc} would hide what the doubled-load rows show, so Cwc stays 0.15 fF.

### Fix

analog/dtc.sp: unit capacitor 1.2 -> 4.8 fF, Cfix 70 -> 280 fF, the ramp device 3 -> 12 fins,
the restore device 64 -> 256, the g inverter 16/8 -> 64/32, the gb NOR 3/3/4/1 -> 12/12/16/4 and
the ref_late inverter 1/1 -> 2/2 fins, so that n1's slope, the restore and the ramp's start are
those of the first cut; the switches rvt with 6 fins a unit (6 ... 768); B 4/1/3 -> 24/6/18
fins; C's NMOS 2 -> 1 fin (next section). Still 27 devices. Power 0.136-0.144 mW (0.036-0.038
before), within 1 mW. The top code's delay at ss (delay0 + range) is 1.51 ns, inside ref's
high time as before (1.52 ns).

`signoff sim signoff/ruftxsynth.toml dtc --corner C -j 2 --out build/dtc2-C` on the kept cell
(plain / doubled wire loads; minutes from benches/run_minutes.py):

| corner | inl_ps | range_ps | dnl_max_lsb | power_uw | delay0_ps | minutes a run |
|---|---|---|---|---|---|---|
| tt | 0.392 / 0.775 | 753.9 / 755.3 | 0.019 / 0.182 | 143.6 / 144.1 | 232.7 / 239.6 | 2.02 / 2.01 |
| ss | 0.383 / 0.590 | 1167.3 / 1169.7 | 0.039 / 0.134 | 136.3 / 136.9 | 344.8 / 354.9 | 2.00 / 1.96 |
| ff | 0.365 / 0.629 | 451.0 / 451.7 | 0.074 / 0.242 | 137.6 / 138.0 | 149.7 / 154.3 | 1.93 / 1.92 |

Before (first cut, same command): INL tt 0.720 / 1.856 (2.18 / 2.13 min), ss 0.682 / 1.202
(2.72 / 2.76 min), ff 0.731 / 1.505 (2.44 / 2.53 min); range 761.3 / 1174.0 / 456.5 ps plain.
No code-change test was rerun on the new sizes (the first cut's toggling runs are in its
design notes): the cell's header says so.

The rows dtc_inl (max 1 ps) and dtc_inl_2x (stretch, doubled loads) now judge the bench's
inl_ps; they add no run.

### Design failure: the mended DTC moved the PFD's charge table

With C's NMOS at the first cut's 2 fins (attempt 12; `signoff sim ... dtc`, -j 1: INL tt
0.390 / 0.642, ss 0.450 / 0.512, ff 0.347 / 0.553, range 750.7 / 1159.3 / 449.3 ps) the model
bench (`signoff sim signoff/ruftxsynth.toml model --corner C -j 1`, both loads, model/measure.py
of this branch) moved far:

| figure | tt before | tt 2-fin C | ss before | ss 2-fin C |
|---|---|---|---|---|
| window_err_ps | 1.940 | 0.978 | 2.821 | 2.896 |
| bw_min_mhz | 6.6987 | 11.909 | 7.7186 | 3.7588 (bw_low fails) |
| bw_max_mhz | 17.359 | 17.178 | 16.3614 | 16.258 |
| pm_min_deg | 48.955 | 49.232 | 43.788 | 43.984 |
| lock_us | - | - | 7.1072 | 11.933 |
| frac_spur_dbc | -45.071 | -35.296 | -45.775 | -40.981 |
| model_assertion_failures | 46 | 29 | 42 | 29 |

Doubled loads, 2-fin C: tt 0.466, 17.877, 23.817, 39.12, -, -42.76, 46; ss 0.879, 10.05,
22.334, 33.154, -, -40.325, 15 (same order).

Cause: B's n2 edge is faster, so ref_d rose faster (20-80 %: 4.3 ps against 4.7 ps in the
model's PFD run at tt), and the PFD's charge near zero follows ref_d's edge: at ss the DN side
at -2.1 ps fell from -0.216 to -0.033 fC, so the integer channels' PFD gain at the PFD's zero
fell from 1.45 to 0.73 times the pump's current and their bandwidth halved (int10 3.76 MHz).
The DTC's own delay and INL were fine; the PFD's dead zone (pfd-stretch, lockwin-window on the
pending list) is what is that sensitive. Fix: C's NMOS 1 fin, so that n3 and ref_d fall and
rise at about the first cut's rate. Scratch runs of model/measure.py's DTC and PFD runs on the
model runs' netlists with the cell swapped: lock window +-1.95 ps at tt (1.94 first cut),
+-2.89 at ss (2.82); charge at -2.0 ps -0.111 fC at tt (-0.094), at -2.1 ps -0.149 fC at ss
(-0.216). The model bench on the kept cell, `signoff sim signoff/ruftxsynth.toml model --corner C -j 2 --out
build/model2-C` (this branch, plain / doubled loads; 2.72 / 2.69 min at tt, 2.60 / 2.60 at ss);
the first cut's doubled-load runs from the copy of 0147a95 (`--at wire_cap_dtc=3e-16 --at
wire_cap_pfd=3e-16`, its plain runs in the last section):

| figure | tt first cut | tt kept | tt 2x first cut | tt 2x kept | ss first cut | ss kept | ss 2x first cut | ss 2x kept |
|---|---|---|---|---|---|---|---|---|
| window_err_ps | 1.940 | 1.952 | 0.476 | 0.971 | 2.821 | 2.894 | 0.793 | 0.878 |
| bw_min_mhz | 6.6987 | 7.0843 | 18.161 | 18.45 | 7.7186 | 5.4927 | 15.657 | 15.518 |
| bw_max_mhz | 17.359 | 17.271 | 24.458 | 24.639 | 16.3614 | 16.242 | 22.371 | 22.405 |
| pm_min_deg | 48.955 | 49.089 | 38.169 | 37.902 | 43.788 | 44.015 | 33.092 | 33.036 |
| lock_us | - | - | - | - | 7.1072 | 6.4032 | - | - |
| frac_spur_dbc | -45.071 | -44.838 | -41.769 | -45.599 | -45.775 | -46.145 | -37.407 | - |
| model_assertion_failures | 46 | 51 | 57 | 51 | 42 | 32 | 24 | 19 |
| DTC LSB / INL (9 codes), ps | 2.983 / 0.554 | 2.956 / 0.316 | | | 4.599 / 0.851 | 4.576 / 0.331 | | |

At ff (`--out build/model2-ff`, 2.56 / 2.55 min), kept cell against the first cut's plain run:
window_err_ps 1.045 (1.046), bw_min_mhz 18.869 (18.9744), bw_max_mhz 23.214 (22.8709),
pm_min_deg 50.509 (50.867), lock_us 3.216 (3.7248), frac_spur_dbc -50.087 (-45.766),
model_assertion_failures 62 (64); doubled loads 0.508, 24.764, 28.762, 44.484, -, -43.4, 62
(first cut's doubled-load run: 0.039, 25.184, 32.694, 40.065, -, -37.962, 67).

The integer channels' PFD gain at the PFD's zero is 0.98 times the pump's current at tt (0.93
first cut) and 1.04 at ss (1.45 first cut): ss's least bandwidth (int10) falls from 7.72 to
5.49 MHz, still above bw_low's 4.5. At ss with doubled loads frac_spur_dbc is not printed any more (-37.4 dBc in the first
cut): on p10+0.0032 LMS had not converged (g's mean moved from 67.76 to 69.47 over the window's
halves). The loop alone with g ideal (where the DTC's INL sets the 1 MHz spur) gives -48.7 to -49.6 dBc
on the eight spur channels at tt (first cut -42.2 to -43.8) and -46.3 to -50.6 at ss (first cut
-40.1 to -44.0).

The `pfd` bench, whose ref_d comes from the DTC (`signoff sim signoff/ruftxsynth.toml pfd
--corner tt -j 2 --out build/pfd-tt` on the kept cell, 4.25 / 4.25 min), against the first
cut's figures in its design notes (commit 454a296, the same deck; plain / doubled):
least_slope_ratio -0.0063 / 0.0002 (-0.0067 / -0.0006), gain_ratio 1.245 / 1.475 (1.239 /
1.466), window_ps 13.42 / 13.78 (13.52 / 14.32), window_err_ps 2.01 / 1 (2 / -), sign_errors 0 /
0, overlap 0 / 0, slope_ratio_p1 4.14 / 5.12 (4.62 / 6.36), slope_ratio_m2 0.80 / 2.31 (0.595 /
2.15), ref_d_rise_ps 4.95 / 6.75 (4.82 / 6.43), dtc_delay_ps 610.3 / 617.4 (619.3 / 632.7). The
ratios at +-1 and +-2 ps move by tenths with a tenth of a ps of edge, as those notes say; no
row changes its verdict at tt. At ss (`--out build/pfd-ss`, 4.26 / 4.22 min): least_slope_ratio
0.0004 / 0.0125, gain_ratio 1.520 / 1.767, window_ps 18.56 / 17.57, window_err_ps 2.99 / 0.98,
sign_errors 0 / 0, overlap 0 / 0, ref_d_rise_ps 8.25 / 11.02 (the first cut's windowed-deck
trial at ss in the design notes: -0.0029 / 0.0028, 1.532 / 1.778, 18.62 / 17.97, 3 / 0.96; a
different deck, so only roughly comparable). ff was not run.

Not run on the kept cell: the pfd bench at ff, and the benches
that carry the transistor DTC in a loop (settle, cycles, and the new refspur, offset and step);
their figures may move as the pfd bench's and the model's did. No code-change (toggling) run
was repeated.

## The model's block runs (model/measure.py)

### What was cut

- **Ring runs stop once the measured edges are in.** Every transient ran 3.0 ns (the 16
  bands at the window's middle) or 2.6 ns (the 4 other points of each band that band search
  keeps), long enough for the slowest point. The points run in the same order as before,
  in which the frequency falls (band 0 to 15; each band up the window); each transient now
  stops 2 periods after its last measured edge would come at the previous point's frequency
  over 1.35 for each step between them (neighbours lie at most 1.17 apart at ss, 1.13 at tt,
  1.12 at ff), the first of each band's chain at its middle's frequency (which is lower),
  never after 3.0 or 2.6 ns. Up to its end a shorter transient takes the same steps, so the
  frequencies are the same to the last digit. Simulated ring time: tt 100.0 -> 77.8 ns, ss
  89.6 -> 74.6, ff 141.6 -> 101.4 (-22 / -17 / -28 %).
- **The DTC run ends after the last cycle's edges** (ref_d at most half a period after ref,
  which the run already requires, and fb): 16,553 -> 15,800 time points (-4.5 %).

The functions' names, arguments and returned keys are unchanged.

### Figures before and after

Runs: `signoff sim signoff/ruftxsynth.toml model --corner C -j 1 --at wire_cap_dtc=1.5e-16
--at wire_cap_pfd=1.5e-16` (plain loads only) from a copy of commit 0147a95 (before) and the
same copy with this model/measure.py (after), both with the first cut's DTC. At tt, ss and ff
the block figures (model_blocks.json) are bit-identical before and after, and so is the whole
bench log apart from the run times: window_err_ps 1.940 / 2.821 / 1.046, bw_min_mhz 6.6987 /
7.7186 / 18.9744, bw_max_mhz 17.359 / 16.3614 / 22.8709, pm_min_deg 48.955 / 43.788 / 50.867,
lock_us - / 7.1072 / 3.7248, frac_spur_dbc -45.071 / -45.775 / -45.766,
model_assertion_failures 46 / 42 / 64 at tt / ss / ff. No figure moved.

A first version ran the ring points from the slowest up (so that the previous point's
frequency is a lower bound without a margin): its frequencies differed by up to 2.7e-6
(probably as each transient's operating point starts from the previous one's solution), which moved the
channels at band edges by 1 MHz and the RTL loop's lock times by microseconds (lock_us is that
sensitive); the bench's printed figures did not move at tt. Not kept: the order is the old one.

| corner | minutes before | minutes after | block runs, s, before -> after (ring, DTC, PFD and pump) |
|---|---|---|---|
| tt | 3.70 | 3.15 | 200 -> 167 (64 -> 30, 47 -> 35, 82 -> 95) |
| ss | 3.04 | 3.17 | 151 -> 166 (31 -> 31, 38 -> 54, 74 -> 75) |
| ff | 4.03 | 3.73 | 208 -> 189 (55 -> 50, 51 -> 45, 95 -> 88) |

The wall times move with the machine's load more than with the change (ss's DTC run took
longer after, with fewer points). By the simulated time and the ring deck's size (a fifth of the
PFD run's devices), the cut is about 8-12 s of the ~150 s of block runs a corner on a lightly
loaded machine (5-8 %): about 2 core-minutes over the ~12 runs a sign-off makes.

### Not cut, and why

- **The PFD and pump run (about half the block runs' time)**: 20 reference cycles at a 2 ps
  largest step. Coarser steps away from the edges stopped on "timestep too small" (earlier
  trials, the first cut's design notes: at ff in the DTC's ref_late node; in the model run at tt in
  the bias cell), a 5 ps step falsifies the table, and every error point is a cycle the table
  needs. A shorter last cycle saves under 1 %.
- **The DTC run's stage**: the fb driver's delay must be measured with the pump, sign flop and
  lock window on the same nets (1.7 ps otherwise, the first cut's design notes) and is a mean
  over the nine codes (fb meets the PFD before or after ref_d as the code moves), so a cheaper
  stage or a short run at one code would move the PFD run's points off their planned errors
  (not tried); the whole stage runs all ten cycles.
- **Fewer ring points**: the cubic fit over 5 points; 4 would make it an interpolation and
  move Kvco at the lock points.
