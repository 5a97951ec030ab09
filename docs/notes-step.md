## The step bench (`step`)

The bench (`benches/step.py`) runs the model bench's block runs (model/measure.py, all six:
bias and pump, filter, ring, DTC, PFD and pump table, divider; the PFD table's run takes its
ref_d edge and fb driver from the DTC run, so none can be left out, and the ring and divider
runs are 40 s of about 150), then the linear loop for the band, the pump code (the gain step
emulated in Python) and the lock voltage of the integer channel P = 8 (5.0 GHz). The whole
transistor deck (analog/pll.sp's instances, cycles.py's top_body, operating point, short
run, snapshot and .ic lines) then starts from a preset state near lock; ref's edges come
100 ps later from the seventh on; the run is 0.20 µs (63 reference cycles). The model
(model/pll_model.sv, new plusargs for a preset start and a reference step) runs the same
channel, band, pump code and DTC code from the same state, and error_pct is the largest
|deck − model| per cycle over the 63 cycles, as a share of the step.

Choices:

- **Channel 5.0 GHz.** The lowest channel has the longest ring period. The deck runs at its
  2 ps largest step all the time (about 500 points a simulated ns at 5.0 GHz, as at 7.5 GHz),
  so the frequency buys nothing on this deck; it is kept because it is the lowest Kvco band
  at tt and ss. Pilot (20 ns of the step run at tt, `signoff sim … step --corner tt` with the
  run length cut for the pilot only): 45.0 s of analysis, 8,719 points for 17.3 ns, 2.60 s a
  simulated ns, load average about 7 on 8 cores.
- **Fixed logic levels, no accumulator co-simulation.** On an integer channel the
  accumulator holds p = P − 8 and the DTC code g (1 − r) = g in every cycle (r = 0), so p and
  the code are voltage sources here; g is rounded to a whole code, so that the code's error
  feedback stays at zero (a fractional g dithers the code by one LSB, 3 ps; tests/test_step.py
  shows both on the accumulator's equations). The deck then has no XSPICE device.
- **A larger largest step does not pay** (scratch, the pilot's 17.3 ns deck, tt): 3 ps gave
  5,845 points in 41.7 s, 4 ps 4,399 points in 36.4 s, against 8,719 in 45.0 s at 2 ps; the
  error before the step moved by 1.2 and 3.0 ps and its growth a cycle from 1.3 to 1.6 and
  2.1 ps (the ring's frequency moves with the step size). Kept: 2 ps.

Failures met while building it, each from a `signoff sim signoff/ruftxsynth.toml step --corner
tt` run:

- **The deck slowed through the run, 0.04 % at the start and about 0.1 % over 0.2 µs**
  (first full run, error_pct 16.45 %: the deck's error grew 1.3 ps a cycle before the step,
  and its vctrl ended 0.63 mV below its start while the model's moved 0.12 mV). Cause: the
  band capacitors' bottom plates behind open switches on ring nodes b and c start at 0 V from
  the operating point, under nodes at 0.25 V; in the running ring the off switch clamps each
  plate's low swing near 0 V, so the plates charge up towards their node's mean (0.025 →
  0.065 V over 5 ns of the short run, still moving) and the ring's load changes. The plates
  on node a, which the start kick holds at 0 V, start with no charge and stay settled. Fix:
  the preset puts every open-switch plate at its ring node's voltage (no charge). The short
  run's frequency error at the ring's lock voltage fell from +0.121 % to +0.051 %. The
  `cycles` bench's start has the same plates (its notes: the ring slows 0.2–0.9 % after a
  start); its file is not this bench's to change.
- **The preset's frequency error did not drop out.** The deck's free-running frequency from
  the short run (2–7 ns) is an average over the plates' drift, so the model started at that
  frequency grew no error before the step while the deck grew 1.3 ps a cycle. Fix: the model's
  preset vctrl is the one whose error grows over cycles 2–6 (before the step; cycle 1's ref_d
  edge is the DTC's first, from the operating point) as the deck's does, found by the secant
  on the model (a few runs of a few milliseconds); the deck's own vctrl, the model's ring at
  the deck's free-running frequency and the growth of both are printed.

- **ss: the deck sped up through the run** (run with the plates at their node's voltage:
  error_pct 18.01 %; before the step the deck's error went −0.07, −0.26, −0.50, −1.43, −2.85,
  −4.60 ps, faster each cycle, and after it the deck returned more slowly than the model and
  ended at −6.7 ps while the model ended within 1 ps). Cause: at 125 °C the off switches leak
  each open plate towards ground, so in a running ring the plates hold a charge of about
  51 mV (a scratch run of the ring alone, 150 ns at ss in band 3 at 0.351 V, 36.8 s: the plates
  of nodes a and b met at 0.112 V mean under nodes at 0.163 V after about 40 ns, from above and
  from below). Fix: a 60 ns run of the ring alone at the band and lock voltage (15 s at ss;
  none in a band with every switch closed) gives each open plate's charge, and the preset
  puts the plate that far below its node.
- **Tried, not kept: the ring-alone run started with no charge on the plates** (under their
  node's voltage at the deck's operating point). A plate gains charge only by leakage, which
  is slow, and loses it through the off switch's clamp, which is fast while the plate swings
  well below 0 V: in a scratch call of the bench's function at ss (band 3, 0.351 V) the
  plates of nodes a and b reached 51.3-51.7 mV, as from the operating point's start, but
  those of node c only 8.8 mV, still moving 33 mV over the last 10 ns. The kept run starts
  from the operating point (plates at 0 V under nodes at about vdd/3: a large charge that the
  clamp removes quickly; node a, held at 0 V by the start kick, starts with none). At tt it
  leaves the plates short of settled (node b's 62.9 mV moved 3.7 mV over the last 10 ns
  against 16-17 mV on a and c); the deck's error then grew 0.34 ps over the five cycles
  before the step, as with no charge at all (0.32 ps).
- **ss: no room for ref's first edge.** The DTC's first edge from the operating point took
  1013.6 ps at ss (747.6 ps at its code in steady state), and cycles.py's choice of fb's first
  edge stops at 0.95 ns (its bound for the MMD's sampling of p after fb), so ref's first edge
  would have come before the run's start (the bench stopped after 2.9 minutes). Fix: p is
  fixed in this deck, so fb's first edge moves to 0.12 ns after the DTC's first-edge delay
  where that is later (cycles.short_run_figures with its fb1_at).

### Runs and figures

Each run is `signoff sim signoff/ruftxsynth.toml step --corner X` of this branch, one ngspice
thread, while other helpers' runs loaded the 8-core machine (load average 7–9), so the
minutes (the whole bench from its log: block runs, ring alone, preset, step run, model) are
pessimistic. The bench's figures at commit c24871e are the last three rows; later commits
changed only the notes, the configuration's comment and the time at which the deck's vctrl is
printed beside the model's (0.3 ns after each ref_d edge, after the pump's pulse, not at the
edge), none of which moves a figure.

| run | corner | error_pct | deck / model peak (ps) | deck / model settling, ±10 ps (ns) | minutes | step run (s of analysis, points, s a simulated ns) |
|---|---|---|---|---|---|---|
| pilot: 87f1391's bench with the step run cut to 20 ns (not committed so), step after cycle 4 | tt | 5.324 (6 cycles) | 95.6 / 99.8 | – | 4.36 | 45.0, 8,719, 2.60 |
| first full run (plates from the operating point, model preset at the deck's free-running frequency; 87f1391) | tt | 16.454 | 95.6 / 99.8 | – / 128.0 | 12.72 | 563.6, 100,604, 2.82 |
| plates at their node, model preset from the growth before the step (e352cfc) | tt | 4.624 | 99.6 / 99.7 | 54.4 / 128.0 | 11.20 | 479.5, 100,604, 2.40 |
| the same (e9e0b9a) | ss | 18.008 | 106.8 / 106.4 | 115.2 / 73.6 | 10.62 | 446.3, 100,724, 2.23 |
| plates with the ring-alone charge (c24871e) | tt | 4.236 | 99.6 / 99.6 | 54.4 / 128.0 | 11.25 | 463.2, 100,604, 2.32 |
| the same | ss | 6.079 | 99.5 / 99.3 | 54.4 / 124.8 | 10.83 | 457.8, 100,724, 2.29 |
| the same | ff | 4.543 | 99.5 / 99.6 | 105.6 / 150.4 | 10.93 | 456.8, 100,584, 2.29 |

Channel at each corner (c24871e): tt band 6, icp 27, DTC code 134, Kvco 5.63 GHz/V, linear
loop 6.70 MHz / 62.6°; ss band 3, icp 24, code 87, 4.57 GHz/V, 9.81 MHz / 56.2°; ff band 15,
icp 32, code 223, 6.43 GHz/V, 22.2 MHz / 51.6°. Each needed the lock voltage moved once
(short run 1 off by +0.054 / +0.077 / −0.053 %). The largest difference falls in the tail
(cycles 51–58, 4–6 ps): the model overshoots by 2–5 ps more than the deck and returns more
slowly (tt +11.2 against +8.6 ps, ff +13.6 against +10.4 ps at 116 ns); up to the zero
crossing the two agree within 2 ps at every corner.

The three corners cost 33.0 core-minutes on this loaded machine; in CI, at the `cycles`
bench's 3.0 s a simulated ns of the clean-clone run, the step run alone would take about
10 minutes a corner, and with the model bench's block runs there (2.9–3.2 minutes) and the
preset (about 1 minute) the bench about 14: at the edge of its 14-minute aim, and about 42
of the sign-off run's 180 core-minutes for the three corners.

The model bench's use of model/pll_model.sv is unchanged: the old and the new model, built
with Verilator from commit 0147a95 and from this branch, printed identical MODEL lines on
the 24 parameter files of a clean-clone run's model bench (23 tt channels and ss int8),
without the new plusargs.
