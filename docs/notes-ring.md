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
  gm = 5.9 mS at the operating point, γ = 1). The old divider gave 72 nV/√Hz below 0.5 MHz,
  falling as 1/f above it. Weighted by 1/f² above a 6 MHz loop bandwidth, as the loop sees
  it, the new divider's noise is about 0.7 of the old one's. This is an estimate by hand;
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
- **Steps.** The maximum step is the smaller of 1/50 of the period and 1 ps. The period is
  taken from the next faster point already measured, which is shorter. Each point runs
  about 21 periods from the operating point and takes periods 12 to 20.
- **Dropped figures.** The _w25 figures, the Kvco figures, band_7g5, power_mw_7g5 and
  monotonic_errors are gone: no row reads them. vco_power_max_mw (band 0 at 0.20 V, the
  largest header current) is printed in their place, as the vco's upper power bound.
  benches/plot_ring.py reruns a tt, 25 °C run's own deck with seven control voltages a band
  for the tuning curves.
- **Failure: "timestep too small" with div2 in the deck.** Steps of 2–7.6 ps stopped
  transients at random points. ngspice named xv.vbf, xv.vr or vb3#branch, but the fault
  followed div2: without it, 4 ps ran. These were met:
  - At tt, band 15, 0.50 V, 3 to 5 ps steps failed at the default abstol of 1 pA, and 4 ps
    passed at 100 pA.
  - The load gate pair's output net had no capacitance. At ff −40 °C, band 7, 0.20 V, a
    2 ps step failed and 1.95 ps passed. The net's wire capacitance cured that point, and
    the whole ff −40 °C run then passed at 2 ps.
  - tt −40 °C still stopped one transient at 2 ps (7.4 ns into it, vb3#branch).
  - Fix: abstol = 100 pA, the wire capacitance on the load's net, and a maximum step of
    1 ps, as the old bench's fixed 1 ps step had. A transient that stops is an ngspice
    error, and signoff voids the run, so it fails; it never passes.
- **Start-up drift and the periods measured.** At band 0, 0.20 V, tt, the frequency after
  the kick falls 0.5 % within ~5 ns: the floating band nodes and the restorer's bias
  settling. Over periods 4–8 it reads 0.5 % above its value after 8 ns, over periods 12–20
  0.27 % above (scratch, 1.8 ps and 0.5 ps steps agree within 0.03 %). div2's load makes
  alternate periods differ by ~0.6 ps, so the count of periods is even.

### Minutes a run and figures
