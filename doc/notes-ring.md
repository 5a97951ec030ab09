## Oscillator bias and the `ring` bench

### The slow tail after a vctrl step: the header's gate bias

- **Cause.** The fixed header Npf (138 fins) took its gate vbf from a 1 MΩ / 458 kΩ divider
  with 1 pF to vss: 314 kΩ, a pole at 0.5 MHz (0.31 µs). When vctrl moves, the virtual supply
  vr moves, and Npf's gate-drain capacitance and gate current pull vbf, which then settles
  with 0.31 µs. The ring's frequency moves about 30 GHz/V with vbf (scratch run below: 1.82 MHz
  for 0.06 mV), so a tenth of a millivolt on vbf is a few per cent of a 10 mV step: a doublet
  inside the loop bandwidth.
- **Fix.** vbf from a 1.6 kΩ / 732 Ω divider (the same 0.314 ratio, so the same temperature
  behaviour and the same band centres; res_scale still cancels), 502 Ω Thevenin, with 2 pF
  from vbf to vdd: the pole is near 160 MHz (110 MHz at ss with R and C +20 %). Its white
  noise is 2.9 nV/√Hz. Npf's own gate-referred thermal noise is about 1.7 nV/√Hz (4kT/gm,
  gm = 5.9 mS at the operating point with ring node a held low, γ = 1). The old divider
  gave 72 nV/√Hz below 0.5 MHz, falling as 1/f above it. Weighted by 1/f² above a 6 MHz
  loop bandwidth, as the loop sees it, the new divider's noise is about 0.7 of the old
  one's. This is an estimate by hand;
  the jitter budget is not built yet. The divider draws 0.30 mA (0.21 mW at tt). The
  capacitor goes to vdd so that Npf's Vgs holds above the pole.
- **Scratch step runs** (not committed; under build/): vco + outbuf (20 fF on clkout) + div2
  (ck2 into a 19-fin gate pair) at tt, 25 °C, band 2, vctrl 0.3456 → 0.3356 V at 150 ns,
  1.0 µs at a fixed 2 ps step. Frequency is ck's mean over an even number of cycles in 5 ns
  windows. Each run took 5.0 minutes of one core, with one other run beside it.

  | t (ns) | 140 | 151 | 200 | 300 | 500 | 700 | 990 |
  |---|---|---|---|---|---|---|---|
  | before (MHz) | 7417.10 | 7503.27 | 7503.45 | 7503.79 | 7504.27 | 7504.63 | 7505.09 |
  | after (MHz) | 7423.71 | 7509.83 | 7509.84 | 7509.87 | 7509.89 | 7509.88 | 7509.84 |

  - Before: a step of 86.2 MHz, then a creep of +1.82 MHz (2.1 % of the step) that was
    still going at 1 µs. Over the same time vbf fell 0.06 mV (219.961 → 219.902 mV).
  - After: a step of 86.1 MHz, then flat within ±0.06 MHz (0.07 % of the step) from 151 ns
    to 1 µs. vbf stayed at 219.7256 mV to 0.1 µV. The slow part is gone.
  - Both runs also drift −0.5 MHz over the first ~100 ns after the kick: the floating
    bottom plates of the off band capacitors and the restorer's bias settling from the
    operating point. It is a start-up effect, over before the step at 150 ns.
  - A first pair of runs with the step at 20 ns mixed that start-up drift into the step
    (before: +2.06 MHz by 1 µs; after: −0.6 MHz within 100 ns, then flat). The step was
    moved to 150 ns for that reason.
  - Kvco at band 2, 7.42–7.51 GHz, tt, 25 °C: 8.61 GHz/V (86.1 MHz for 10 mV).

### The `ring` bench made short

- **What it measures now.** Only the points the rows need: all 16 bands at the control
  window's two ends (0.20 V and vdd − 0.20 V), 32 transients. fmax_ghz, fmin_ghz and
  overlap_min_pct keep their meaning. The ring is loaded as in the loop: div2 on ck (ck2 into
  a gate pair the size of the first 2/3 cell's clock inputs) and outbuf into 20 fF. The old
  bench had 0.3 fF on ck in place of div2.
- **Steps.** The maximum step is the smaller of 1/50 of the period and 2 ps. The period is
  taken from the next faster point already measured, which is shorter. Each point runs
  about 21 periods from the operating point and takes periods 12 to 20. At tt and ss −40 °C,
  a 1 ps cap gave the same figures within 0.04 % (overlap within 0.04 points) at 1.6–1.8×
  the time.
- **Dropped figures.** The _w25 figures, the Kvco figures, band_7g5, power_mw_7g5 and
  monotonic_errors are gone: no row reads them. vco_power_max_mw (band 0 at 0.20 V, the
  largest header current) is printed in their place, as the vco's upper power bound.
  benches/plot_ring.py reruns a tt, 25 °C run's own deck with seven control voltages a band
  for the tuning curves.
- **Failure: "timestep too small".** Transients stopped at random points. ngspice named
  xv.vbf, xv.vr, vc#branch or vb3#branch, none of them the cause. Three causes were found:
  - **abstol.** At tt, band 15, 0.50 V, with div2 in the deck, steps of 3–5 ps failed at
    the default abstol of 1 pA (gate leakage is pA). 4 ps passed at 100 pA.
  - **A net with no capacitance.** The load gate pair's output net had none. At ff −40 °C,
    band 7, 0.20 V, a 2 ps step failed 15 ps after the kick, and 1.95 ps passed. With the
    net's wire capacitance the point passed, and so did the whole ff −40 °C run at 2 ps.
  - **tstop on the step grid.** At tt −40 °C the run still stopped one transient, at
    2 ps and again at 1 ps. Both times it stopped exactly at tstop. With every step at tmax,
    the time points sit at (k + 0.28)·tmax: the first steps double from tmax/100. The
    tstop that the deck computed fell on that grid, and after 3188 steps the sum of the
    steps lay 5·10⁻²³ s short of it. The last step, that small, cannot converge. A scratch
    run of that point (tt −40 °C, band 1, 0.50 V, 1 ps) failed at tstop = 3.18828 ns, and
    passed at 3.19 ns and at 3.188417 ns.
  - Fix: abstol = 100 pA, the wire capacitance on the load's net, and tstop placed 0.61 of
    a step off the grid. With the fixes, the tt −40 °C run passed at 1 ps and at 2 ps. A
    transient that stops is an ngspice error, and signoff voids the whole run, so a point
    that stops fails the rows; it never passes.
- **Start-up drift and the periods measured.** At band 0, 0.20 V, tt, the frequency after
  the kick falls 0.5 % within ~5 ns: the floating band nodes and the restorer's bias
  settling. Over periods 4–8 it reads 0.5 % above its value after 8 ns, over periods 12–20
  0.27 % above (scratch, 1.8 ps and 0.5 ps steps agree within 0.03 %). div2's load makes
  alternate periods differ by ~0.6 ps, so the count of periods is even.

### Minutes a run and figures

All runs `signoff sim signoff/ruftxsynth.toml ring --corner C --at temp=T` (with `--out` for
two side by side), on this machine with two of my runs side by side and other helpers' runs
loading it (load average 7–12 on 8 cores), so the times are pessimistic. Minutes are wall
time from the run's deck to its log; each run is one ngspice process on one core.

| corner, °C | minutes | fmax_ghz (≥ 7.5) | fmin_ghz (≤ 5.0) | overlap_min_pct (≥ 10) | vco_power_max_mw |
|---|---|---|---|---|---|
| tt −40 | 0.82 | 11.349 | 2.5488 | 65.12 | 1.592 |
| tt 25 | 0.80 | 11.060 | 2.6313 | 59.40 | 1.519 |
| tt 125 | 0.68 | 11.315 | 2.9583 | 47.37 | 1.496 |
| ss −40 | 1.18 | 8.3077 | 1.4672 | 54.57 | 0.979 |
| ss 25 | 1.08 | 8.309 | 1.5669 | 46.05 | 0.955 |
| ss 125 | 1.03 | 8.8078 | 1.8400 | 28.37 | 0.965 |
| ff −40 | 0.58 | 15.007 | 4.3875 | 74.27 | 2.585 |
| ff 25 | 0.57 | 14.332 | 4.4010 | 70.61 | 2.427 |
| ff 125 | 0.47 | 14.223 | 4.7482 | 62.77 | 2.342 |

- The nine runs took 7.2 minutes in all. The old bench (112 points at a fixed 1 ps step)
  took 3.2 minutes at tt 25 °C on this machine, and 5–7 minutes a temperature on CI's
  ngspice (45 core-minutes for the nine).
- Figures that moved, worst over temperature at each corner (old from the README's table,
  new from the runs above; tt / ss / ff):
  - range_low: 2.952 / 1.836 / 4.738 → 2.958 / 1.840 / 4.748 GHz. ff keeps 0.25 GHz of
    margin to 5.0.
  - range_high: 11.09 / 8.346 / 14.21 → 11.06 / 8.308 / 14.22 GHz.
  - band_overlap: 45.95 / 26.36 / 61.9 → 47.37 / 28.37 / 62.77 %.
  - Causes: div2's load on ck, periods 12–20 in place of 3–8, and vbf's small shift. The
    old 314 kΩ source let Npf's gate current pull vbf by a fraction of a millivolt: at tt
    25 °C, 219.99 mV then, 219.73 mV now.
- The overlap at ss 125 °C, 28.4 %, is below the architecture's 30 % design aim; the locked
  row's 10 % holds. It was 26.4 % before.
- vco power: at most 2.59 mW at the fastest point of any run (ff −40 °C, band 0, 0.20 V,
  15.0 GHz), so the 3 mW budget holds across the window. At tt 25 °C, band 0, 0.20 V, the
  old bench read 1.30 mW and this one 1.52 mW: the divider's 0.21 mW.
- The tuning curves (docs/plots/tuning_tt.png and .csv) were made from the tt 25 °C run's
  deck with nv = 7: 112 points, 2.7 minutes, outside CI.

### Kvco at the tt lock points (band 2, tt, 25 °C)

A scratch run of band 2 from 0.325 to 0.375 V in 5 mV steps, made as the bench measures
(kick, periods 12–20, 2 ps), took 10 s. Band search keeps band 2 for both channels: band 2
gives 7.397 GHz at vbs = 0.35 V, and band 1 gives 8.28 GHz.

| f (GHz) | vctrl (V) | Kvco (GHz/V) |
|---|---|---|
| 7.50 | 0.338 | 8.62 (0.335–0.340 V) |
| 7.25 | 0.368 | 7.81 (0.365–0.370 V) |

The step run's 8.61 GHz/V from 7.42 to 7.51 GHz agrees. The bench no longer prints Kvco
figures, so Kvco at ss and ff was not measured here.
