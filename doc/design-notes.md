# Design notes: failures met, their causes and fixes

Each note names the run that showed the failure. "Scratch" runs were plain ngspice decks run
outside the sign-off configuration while designing; their decks are not kept.

## Oscillator (`vco`, `outbuf`)

- **Level restorer measured nothing.** Scratch runs with 2 fF coupling and 20 kΩ feedback gave
  no `ck` edges at the slow bands: the high-pass corner sat near 4 GHz. Fix: 10 fF and 50 kΩ
  (corner near 0.3 GHz).
- **Corner spread too wide with an ideal base capacitor.** With a 1 fF ideal capacitor per
  ring node the fastest band ran 2.34:1 faster at ff −40 °C than at ss 125 °C, and the bands
  could not cover the range: the ideal capacitor scales with cap_scale on top of the devices'
  ~2.3:1 current ratio. Fix: the ring devices' own capacitance is the base load (1.8:1).
- **Gap at the fast end at ss.** With 0.5 fF unit capacitors and a 1.19:1 band span, bands 0
  and 1 did not overlap at ss −40 and 125 °C: the first binary step (20 %) exceeded the span.
  Fix: a smaller unit (21 fF at the final device size) and a larger tuning share (span
  1.25–1.35:1).
- **Narrowed window failed with an lvt tuning header.** Over 0.25 … vdd−0.25 at ss −40 °C the
  top band reached only 7.29 GHz with 14 % overlap: the header sat in weak inversion over the
  upper half of the window. Fix: slvt, 49 fins (7.70 GHz, 27.8 %); overlap over the full window
  at ss 125 °C fell from 32.7 to 26.4 % with it.
- **Output buffer short of the rail.** A 16-fin last stage reached 0.617 V of 0.665 V at ss
  125 °C, band 0, 8.75 GHz (scratch). Fix: 24 fins (0.662 V).
- **Open: oscillator gain above its budget.** The ring bench's tuning points give 3.5–12.5
  GHz/V at the 7.5 GHz lock points against the architecture's 1–4 GHz/V. Cause: the corners
  force bands 0–15 to span about 3.4:1, and binary weights make the first step at ss about
  17 %, so each band must span 1.25–1.35:1 over a 0.27–0.30 V window. The calibration keeps
  the loop's bandwidth, but the reference spur (R14) and pump-code resolution suffer. Paths
  for the next attempt: a segmented top band bit or a fifth bit, or band-dependent trimming
  of the fixed header.

## Dividers (`div2`, `div23`, `mmd`)

- **Charge sharing in the TSPC first stage.** The first cut divided by 5.6, 4.3, 12.2, 13.3 and
  9.1 instead of 16…24 at tt, 7.5 GHz (scratch), and by 15.3 instead of 16 after a first fix:
  with the clock PMOS at the rail, charge stored in the PMOS stack and coupling from mo's
  NMOS lifted the first-stage output to 0.18–0.26 V while ckin was high, the slvt evaluate
  device partly discharged its node and runts appeared on c1. Fix: clock PMOS next to the
  output node, mo's NMOS at the foot of the stack, lvt evaluate devices.
- **slvt leakage at ss, 125 °C.** All-slvt cells divided N = 24 as 16 at 2 GHz input and as 8
  at 1 GHz (scratch): the last cell's dynamic nodes hold for up to 2 ns. Fix: lvt throughout
  (correct at 1 GHz, still 28 GHz at ss).
- **Unbuffered clock between cells.** Driving ckout straight from the dynamic q (26 devices)
  gave N = 8.4, 10.4, 15.0, 16.4 for p = 0…3 at tt (scratch); the cause was not analysed. Fix:
  the two-inverter buffer stays (30 devices a cell).
- **No operating point with the MMD in a deck.** gmin stepping, source stepping and the
  transient operating point all fail: the TSPC nodes that hold dynamically have no unique DC
  state. The divider bench starts with `uic`; the `loop` bench solves the operating point with
  the MMD cut out and starts the transient from it (see the loop notes).

## DTC (`dtc`)

- **Ramp cut short at ss.** ss is about 2.9× slower than ff, so the full-scale ramp
  (1.2–1.5 ns) did not fit inside ref's 1.6 ns high time (hand arithmetic from the measured
  current per fin). Fix: the ramp runs on g = ref OR (ref with a delayed fall).
- **Ramp node not fully recharged.** With 24, then 48 PMOS fins the ramp node was left 1 mV
  short at ss and the next edge moved by 3.8 ps (scratch step test: code 0, then two cycles
  of 255). Fix: unit capacitor 2.5 → 1.2 fF and 64 fins.
- **INL of 4.1 ps at ff and 8.4 ps at ss (a bow).** The threshold stage's delay followed the
  ramp's slope, which varied 10:1 over the codes, and its pull-up had two devices in series
  (scratch full-code runs). Fix: one 4-fin pull-up with the enable moved to a 3-fin
  pull-down, and a 70 fF fixed load: INL 0.73 / 0.72 / 0.68 ps at ff / tt / ss (`dtc` bench).
- **"Timestep too small" aborts hidden behind exit code 0.** Code sources switched at the same
  instant as each other or as ref's edges. Fix: bit k skewed by 2k ps in the bench.
- **ngspice crashed on a vector slice** `d[1,nc-1]` in the bench's control code. Fix:
  `d[1,$&nm1]`.
- **Open: INL with doubled wire loads** is 1.2–1.9 ps (`dtc` bench with wire_cap_dtc = 3e-16):
  each bit plate's wire capacitance is not scaled with its weight. Sizing against
  {wire_cap_dtc} would hide what the doubled-load row is there to show, so it stays open.
- **Code changes must avoid the ramp.** A code that changes while the ramp runs moves that
  one edge by up to −540 ps, and one that changes while the ramp node is high before ref
  rises delays the next edge by up to +233 ps (scratch toggling runs at tt); changes after
  ref_d has risen and before the ramp node recharges are exact. The accumulator's DTC code is
  therefore retimed into the reference domain (see the accumulator notes).

## PFD (`pfd`, `signflop`, `lockwin`): first attempt

- **Runts moving charge against a clean zero.** On a stand-in ideal pump, kill inverters
  that were too slow let both zero-error runts reach 0.43 V (5 ps of overlap); too fast gave a
  ±3 ps dead zone (scratch). Cause: the runt height is the kill delay over the output's rise
  time, and the pump ignores runts below its switch threshold. Fix: kill inverters sized for
  0.30–0.33 V runt peaks.
- **Runt height depends on load.** On the real pump the zero-error peak fell from 0.31 to
  0.11 V and a ±10 ps dead zone opened (first `pfd` bench run on `cp` at tt): the pump's
  steering gates are 16–24 fins. Fix: gating NOR and complement inverters scaled 3–4×, kill
  inverters retuned to 3 fins.
- **Open after the first attempt:** the pump's UP side hardly answered runts (R7
  small-signal ratio 0.24 at tt), `fired` missed pulses under 4–7 ps (6 sign errors at tt, 12
  at ss), the lock window was 8 ps at tt (floor 10), the zero-error runt reached 0.343 V with
  doubled wire load, and the ff transient's operating point failed on the PFD's floating
  dynamic nodes at −40 °C. A second attempt took these on (below).

## PFD: second attempt

- **The ff failure had another cause than the first attempt named.** The whole circuit went
  NaN and the PFD's node was only the first listed. Operating points of the blocks alone at
  ff, −40 °C (scratch) showed the PFD solving in all four static input states; signflop and
  lockwin failed on nodes tied only to drains of off devices (their gate-latched outputs
  with fb low). Fix: static or keeper storage there; the `pfd` bench then runs at ff.
- **A plain weak keeper froze lockwin** (`outwin` stuck at 1, scratch): the discharge node's
  1-fin path could not overpower a static keeper through the gate. Fix: a clocked keeper,
  active only while fb is low. Open: its middle node still floats with fb held high.
- **Amplifying the UP output turned the PFD bang-bang** (scratch): a runt held above the
  threshold became a full 15 ps pulse, charge jumping from 0.001 fC at +2 ps to 1.14 fC. Not
  kept.
- **The UP side is dead on small errors, and this is structural** (waveforms at tt, scratch):
  at +3 ps `up` peaks at 0.43 V and upb falls to 0, yet only 0.043 fC moves (0.24 expected).
  The pump's NMOS steering pair shares a source node about 0.33 V above ground behind a large
  current source; the vctrl switch driven by `up` conducts only above ~0.6 V, and otherwise the
  node slews at 64 µA into tens of fF. On the PMOS side the switch is driven by dnb, which
  swings fully on a runt, so the DN side answers runts and the UP side does not. With the pump
  of that time the `pfd` bench gave least_slope_ratio 0.011 / 0.093 / 0.017 at tt / ss / ff
  (row ≥ 0.05), 2–5 sign errors, a 4–10 ps window. No sizing inside a gated PFD fixes it; a
  third attempt designs the PFD's outputs and the pump's steering core together.

## Pump, filter, bias (`cp`, `lpf`, `bias`)

- **slvt steering switches leaked 4–7 nA** at the window top (ss DC sweeps, scratch): the off
  switch sees only 0.15–0.2 V of |Vgs|. Fix: lvt NMOS and rvt PMOS switches (0.79 nA at ss).
- **DAC current depended on the code** (+20 / +8 / −1.5 % at icp 40 / 128 / 250, `cp` bench at
  ss): off slvt bit switches leaked about 0.8 µA and the DAC drains sat at code-dependent
  voltages. Fix: rvt bit switches and a replica loop holding the DAC node at vctrl (0.5 %).
- **Hold did not stop the NMOS source** (vctrl clamped near 0.06 V, ss clamp run): the replica
  amplifier lost its input range with both replica devices off. Fix: hold switches the core's
  gates only, the DAC and loops keep running.
- **Weak clamp.** An lvt output switch had kΩ of on-resistance. Fix: slvt switch, stronger
  buffer.
- **Clamp buffer offset moved with the common mode** (+10 mV at vbs_lo, −0.3 mV at vbs_hi: an
  8.6 % error in ΔV at ss). Fix: a two-stage buffer (0.87 mV).
- **Slow pump recovery after hold:** with the reference off during hold, UP stayed 2 % low for
  210 ns after release (scratch at tt). Fix: switch only the core's gates (< 1 ns).
- **Bias at ff stopped ngspice** ("timestep too small" at 2.14 µs of a 5 µs ramp): the nodes
  carried only wire capacitance at the regenerative jump. Fix: 200 fF gate decoupling.
- **Bench traps:** a pulse of width 0 takes ngspice's default width (the 2 ps case read
  138 fC); a 2 ps transient that aborted left its `.meas` values from the previous run. Fix:
  1 ps edges, width w − 1 ps, 0.25 ps step.
- **Clamp settling is set by Rz·C1, not by the switch.** vctrl reaches its level in a few ns,
  but the filter's C1 follows through Rz in 0.6–1.2 µs (to 2 mV; `cp` bench). The gain step's
  counting windows must start after that settling; the review's "pull-in ~50 ns" concerns
  release, not the clamp.

## Whole loop (`loop` bench)

- **The ring ran 1.6–2× fast at the start of the first whole-deck runs.** The first loop bench
  started its ring measurement and the whole deck with `uic` from 0 V: the oscillator's
  fixed-header bias sits behind a ~0.3 µs RC (1 MΩ ∥ 458 kΩ, 1 pF) and the bias block takes
  ~150 ns to start, so the ring began with its header fully on, ran far faster than the ring
  bench's tuning curves (band 8 at 7.44 GHz against 4.39 GHz at vbs, tt) and drifted through
  the transient; band search then chose band 8 instead of band 2. Fix: the ring table is
  measured from the operating point (a ring node held low as the kick, as the ring bench does),
  and the whole deck starts (`uic`) from the operating point of the same deck with the MMD cut
  out (fb held low), so every slow bias node starts settled, as at the end of band search.
- **Whole-deck pilot (R11).** 50 ns after release (62 ns simulated, 2 ps maximum step, tt):
  31,266 time points, 113,384 iterations, 39 s of analysis on one core, with 302 devices.
  The loop run is sized from it: 1.6 µs after release, about 800,000 time points, about 17
  minutes a corner; the bench's own time-out (3 h) only guards against a hung process.
- **No lock at ss: the PFD's frequency detection fails when fb is fast.** At ss band search
  kept band 0, 4.9 % fast at vbs (the `loop` bench at ss, 2.84 µs). fb ran at 2.95–3.04 ns
  against the reference's 3.2 ns, yet UP was high 19.6 % of the time and DN 9.7 %, so vctrl
  walked down (faster) through the whole run and the error slipped cycles. At tt band search
  had left the ring 1.1 % slow, where the same fault pushes the right way, so tt locked. A
  scratch check of PFD + pump alone (vctrl held, ref_d 312.5 MHz at 50 % duty, fb a 1.07 ns
  pulse) gave UP dominant both with fb 5 % fast (−4.1 µA mean, the wrong sign) and 6 % slow
  (−7.7 µA, right), at tt and at ss. The `pfd` bench sweeps phase within one cycle only, so
  it could not see this; frequency detection needs a figure of its own in that bench.
  Cause, from the waveforms of that check at tt (fb 5 % fast): each state cell's output is
  NAND(input, x), so a state holds only while its input is high. fb set DN at 24.95 ns and DN
  fell at 26.07 ns, when fb fell, with no reference edge and no reset. Once fb leads by more
  than its 1.07 ns high time the DN state is lost, the next reference edge sets UP, and UP
  wins. Fix: a state that holds until reset (a true edge-triggered cell), and a
  frequency-detection figure in the `pfd` bench.

## PFD: third attempt, and the state hold

- **Pump steering cores tried and rejected** (scratch): weaker dump switches added ~2 fC of
  charge sharing per pulse on the common source node, which took over 100 ps to settle; slvt
  switches and replicas moved the per-pulse current from 64 to over 100 µA. `cp`'s core stays
  as it was: it needs about 0.5 V on a runt before it steers any charge.
- **Output stage sized by strength ratio.** A 1-fin first stage after the gating NOR filtered
  every runt (a ±3 ps dead zone, scratch); a 1-fin kill inverter let the zero-error runt follow
  the wire load (0.24 V at tt to 0.41 V doubled, 0.35 V at ff). Fix: a 2-fin kill inverter and
  a 1-lvt / 6-slvt first stage, which keeps zero-error runts out of the pump (both-high peak
  0.05–0.20 V at every corner and load) and turns a leading runt into a full-swing pulse from
  about ±1 ps. The pump then sees only full-swing pulses derived from the non-overlapping
  gated states, on matched paths, and delivers ~3·10⁻⁸ fC from each half at zero error.
- **Open: the pulse stretch.** A full-swing path has a least pulse width: every UP or DN pulse
  is |error| plus 10–22 ps (by corner and load), so the charge per cycle jumps by 0.35–0.5 fC
  between 0 and ±1 ps (`pfd` bench at tt: small-signal gain 1.5–3.8 × the ±50 ps gain). The
  rows hold, but the gain near zero is far from R7's and the bandwidth budget's ±5 %, and
  `lockwin`, which measures pulse width, flags nearly every cycle: its "window" of 4–20 ps of
  pulse is an error window of only ±0–2 ps. A fourth attempt must remove the stretch (or
  measure the error rather than the pulse in `lockwin`, which may need a ref_d port).
- **A MOS-capacitor lockwin** gave a 14–18 ps window alone but, in the circuit, never flagged
  DN and made UP depend on the previous cycle (scratch); not kept.
- **The state hold (frequency detection).** Added two devices a cell so that the state holds
  until the reset (see the loop note above): `pfdfreq` at tt then gave +34.5 / +36.4 µA with
  fb 5 / 10 % fast and −34.3 / −37.1 µA with it 5 / 10 % slow, against −6.4 / −5.5 / −7.9 /
  −10.9 µA before (two wrong signs). The `pfd` bench's rows held at tt with the hold in.
- **The hold, first driven from the kill inverter, brought the overlap back at ss and ff.**
  Its two gates loaded the kill inverter, whose delay sets the zero-error runt: the both-high
  peak reached 0.366 V at ss (6.75 ps of overlap) and 0.374 V at ff (0.75 ps), and at ff with
  doubled loads the charge curve broke (least slope −125, two sign errors) (`pfd` bench at ss
  and ff). Fix: the hold is driven by a 1-fin inverter of its own from the state node, so the
  kill path keeps its load: overlap 0 at tt, ss and ff with and without doubled loads, the
  both-high peak at least 114 mV below vdd/2, least slope 0.17–0.75, no sign errors, and
  `pfdfreq` right in all four cases at every corner (`signoff sim … pfd pfdfreq --corner
  tt,ss,ff`, 56-device PFD).

## Swap record: behavioural blocks to transistors, at tt

A swap runner (since removed: it predates the gain step) built the `loop` bench's deck with the behavioural stand-ins and
swapped in transistor leaves cumulatively (channel 7.498 GHz, 1.6 µs after release, 2 ps
largest step, before the PFD's third attempt). The loop locked after every swap (lock_us
0.80, 1.22, 1.24, 1.29, 1.31, 1.20 µs for none, vco + outbuf, + div2 + mmd, + dtc,
+ cp + bias + lpf, + pfd + signflop + lockwin). Two steps first stopped with "timestep too
small" at sampling instants of the behavioural sign flop and lock window; the cause of those
event collisions was not isolated.

## Run time of the whole deck, and why CI runs `settle` and `cycles`

- **The whole ~330-device deck costs 2.8 s of one core a simulated ns alone and about 3.9 s
  beside other runs** (a 50 ns pilot at tt, 3 ps largest step: 20,996 points, 4.0
  iterations a point). `perf` put 56 % of the time in the BSIM-CMG evaluation of the kit's
  OSDI model, 22 % in the libm calls it makes and 5 % in its Jacobian load.
- **What did not make it cheaper** (10 ns pieces of the deck): KLU 0–9 %; reltol 2e-3,
  vntol 1e-5 5–10 %; a 4 ps largest step gave as many points as 3 ps (with XSPICE devices in
  a deck ngspice forces trtol to 1); at 5–6 ps Newton failures fell back to backward Euler and
  the ring stopped; without d_cosim the same iterations a point.
- **So the whole deck from band-search end cannot run at every corner in CI**: 1.30 µs at tt
  took about 85 minutes, and a 1.30 µs run at ss had not locked. CI therefore runs the two
  runs of the architecture at every corner: `settle` (the transistor reference path,
  detector, pump and filter with a behavioural oscillator and divider) and `cycles` (ten
  cycles of the whole deck from lock). The whole-deck `loop` bench stays as `make lock-full`
  at tt; its last figures (1.30 µs at tt, 2 ps, before the gain step) are lock 1.128 µs.
- **abstol 100 pA.** A 0 V source that drives only gates carries pA of gate leakage; at ss
  with a 3 ps step the Newton test on its branch stopped the whole deck 23 ns after release.
  abstol = 1e-10 cured it (0.3 fC a 3.2 ns cycle, against ~12 fC a ps of phase error from the
  pump at icp = 25); the benches built since use it too.

## Cost of the sign-off run, each bench's minutes a corner

From the clean-clone run of `.ci/run` of commit f03efc8 (empty HOME, CI=true, 8 cores, eight
runs side by side): `signoff run` took 1724 s of wall time and 161.0 core-minutes over 48 runs
(`benches/run_minutes.py`, from the run logs, the faults' reruns included). Minutes a run,
tt / ss / ff (the `_2x` runs with doubled DTC and PFD wire loads beside them):

| bench | runs | minutes a run | sum |
|---|---|---|---|
| settle | 3 | 11.2 / 19.4 / 8.2 (ends once lock and 132 cycles are simulated) | 38.8 |
| pfd | 6 | 4.8 / 5.0 / 4.9 (2x: 5.0 / 5.5 / 5.3) | 30.6 |
| model | 6 | 3.6 / 3.3 / 3.6 (2x: 3.3 / 3.3 / 3.5) | 20.6 |
| cp | 3 | 4.1 / 3.8 / 4.8 | 12.6 |
| dtc | 6 | 2.1 / 2.1 / 2.0 (2x: 2.1 / 2.1 / 2.0) | 12.5 |
| cycles | 3 | 3.6 / 3.5 / 3.5 | 10.6 |
| pfdfreq | 3 | 3.3 / 3.4 / 3.3 | 10.0 |
| fault lpf_rz_half (the model's rerun) | 3 | 3.1 / 2.8 / 3.2 | 9.2 |
| ring | 9 | 0.8-0.9 / 1.0-1.2 / 0.5-0.6 (−40, 25, 125 °C) | 7.6 |
| divider | 3 | 2.3 / 2.4 / 2.5 | 7.2 |
| logic, and its two faults' reruns | 3 | 0.45 each | 1.4 |

The architecture's 180 core-minutes hold; its aim of 120 does not. On a 2-core machine the
same runs take about 81 minutes of wall time, the longest run (settle at ss) 19.4.

Earlier clean-clone runs, with `settle` running a fixed 2.0 us at every corner: 56f1aa6 took
1411 s and 157.9 core-minutes (settle 17.2 / 19.7 / 16.7), 4f29518 1513 s and 172.5 (settle
18.8 / 21.4 / 18.4), a9c7b56 1612 s and 186.3 (settle 19.3 / 22.6 / 19.9), 6587cfb 1558 s and
181.9 (settle 18.6 / 21.3 / 18.5): the same benches cost more as the runs went on, most likely
from the machine's load (not analysed). Against the first loop's clean-clone run (about 320
core-minutes: loop 83, pfd 61, pfdfreq 57, divider 52, ring 45, dtc 13, cp 12) the block
benches fell from about 240 to 81 core-minutes.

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
two side by side), on this machine with two runs side by side and other design runs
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

## Divider and frequency-detection benches (`divider`, `pfdfreq`)

Both benches now drive their blocks through real stages and load them as in the loop, and
each runs in about 2–3 minutes a corner against 28–29 (`divider`) and 19–30 (`pfdfreq`)
before. Minutes are wall time of `signoff sim … --corner C` on this 8-core machine with other
design runs beside them (load average 5–6), run two at a time, so they are pessimistic.

| bench | tt | ss | ff | before |
|---|---|---|---|---|
| divider | 2.2 | 2.2 | 2.5 | 28–29 |
| pfdfreq | 2.7 | 2.9 | 2.8 | 19–30 |

Figures of those runs (final decks):

| figure | tt | ss | ff |
|---|---|---|---|
| divider.fmax_ghz | 15 (cap: at least 15) | 15 | 15 |
| divider.ptiming_errors | 0 | 0 | 0 |
| divider.ptiming_latest_ns | 2.0 | 2.0 | 2.0 |
| divider.ptiming_margin_ns | 1.0 | 1.0 | 1.0 |
| divider.power_div2_uw_7g5 | 6.69 | 5.73 | 8.02 |
| divider.power_mmd_uw_7g5_n16 / _n24 | 11.59 / 11.23 | 10.25 / 9.96 | 13.85 / 13.43 |
| pfdfreq.i_fast5_ua / i_fast10_ua | +33.2 / +36.6 | +37.9 / +41.7 | +33.4 / +36.7 |
| pfdfreq.i_slow5_ua / i_slow10_ua | −35.0 / −37.9 | −40.1 / −43.6 | −35.2 / −38.1 |
| pfdfreq.wrong_sign_cases | 0 | 0 | 0 |

What moved: `divider_fmax` was 27.81 GHz at every corner (ideal 10 ps clock into div2, 1 fF
on fb, bisected up to 28 GHz); the search now stops at 15 GHz, twice the top of the range,
and every corner reaches it with the ring's output stage, outbuf on ck and the PFD, sign flop,
lock window and 1 fF on fb. The mmd's power now includes driving those loads (11.2–11.6 µW at
tt). `pfdfreq` moved by at most 1.2 µA at tt against the ideal-source deck (+34.5 / +36.4 /
−34.3 / −37.1 µA before). `ptiming_latest_ns` is 2.0 at every corner (200 ps scan).

How the time came down:

- **Divider: one 7.5 GHz run holds every case.** The p inputs come from a generator that
  counts fb's rising edges (the charge of the logic's 1 fF input inside a 15–85 % window) and
  indexes a cycle table; each bit is the table read at the count delayed by its write delay
  (matched lossless lines), and the delay can change from cycle to cycle. One 72 ns run at
  7.5 GHz covers every ratio twice (cycles 2–11), writes at 1 ns and skewed, and a scan of
  the write delay from 1.2 to 2.6 ns, where the old deck ran 35 fmax runs, 2 power runs and 6
  timing runs with XSPICE flops in the deck. The search above 7.5 GHz runs five cycles (each
  ratio once) at 15 GHz, bisecting three steps only if 15 GHz fails.
- **pfdfreq: one beat a case.** Each case's edge pattern repeats after 20 or 10 fb periods,
  so the mean over exactly one beat (60.8, 28.8, 67.2, 35.2 ns after 4 ns of start-up) is
  the whole mean; the old deck ran 240 ns a case at a 1 ps step. Step 2 ps: the 10 % slow case
  at tt gave −37.939 µA at both 2 ps and 1 ps (scratch run).
- Divider step 1/50 of an input period (at most 2.67 ps): a scratch run of the whole deck at
  ff with 1/100 gave the same fmax, ptiming figures and power within 0.4 %.

Failures met while building them:

- **A generator with a reset ramp moved the writes.** The first p generator timed each write
  with a ramp reset during fb's rising edge; trapezoidal integration overshot the fast reset
  to −0.5 V, so writes meant for 30 ps came 0.5–1.4 ns late, and the count, integrated at
  2.67 ps steps, gained only 0.95 an edge and slipped a cycle within ten (scratch runs at tt).
  The same deck gave fmax 11.25 GHz, a figure of the generator, not of the divider. Fix: the
  count settles on the nearest integer outside the edge window, and each write reads the count
  through a delay line instead of a ramp.
- **Lines that set breakpoints stopped runs.** With the delay lines' default breakpoint
  control a 15 GHz run stopped on "timestep too small" when a long line's corner arrived
  (scratch, tt); rel = abs = 1e3 on the lines cured it.
- **A kink where the count rests.** A table linear between whole counts puts a slope change
  at each integer, where the count sits between edges; the table is now flat within 0.2 of
  each integer (this alone did not cure the stop above).
- **Start-up glitches counted twice over.** At ss and ff fb glitches through vdd/2 in the
  first tens of ps (uic); ngspice's rise count and the generator's count disagreed at ff and
  every cycle was judged wrong there (the divider was right). Fix: edges are taken where the
  count passes k − 1/2, so the check and the table count the same edges.
- **Pulse sources in pfdfreq.** Its slow cases stopped on "timestep too small" at a pulse
  source's breakpoint (vq, vh branches named; a 1 MΩ load on the driven gates did not help;
  a 1.9 ps step instead of 2 ps passed). Fix: the two drives are B sources (no breakpoints).
- **The same change hurt the divider.** With rb from a B source the divider's time points no
  longer met ck's edges: at ff one run stopped on "timestep too small" and another judged a
  1 ns write late (ptiming_errors 1, latest 1.0 ns). rb stays a pulse source, whose
  breakpoints put time points on its corners.
- **compose with negative numbers.** `compose v values 1 1 -1 -1` made a two-element vector,
  so the sign check used the wrong sign for the 10 % fast case (wrong_sign_cases 1 with every
  current of the right sign). Fix: the wanted sign is computed from the case number.

Not done: the ring's restorer edge (10–90 % in 14.4 ps) driving the output-stage inverter
was measured at tt only (scratch run of the ring at about 7.85 GHz); the source keeps 18 ps at
every corner. The divider's true maximum above 15 GHz is not searched. The p-timing figures
have no row of their own.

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
are wall time of that pair on this machine while other design runs loaded it (load average 5–12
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

### Cost attempts: the `pfd` bench and the model's block runs (two trials, A and B, not landed and not kept)

#### The `pfd` bench: short steps only around the edges

- **Cause of the cost.** The BSIM-CMG devices give ngspice's step control no error estimate,
  so the old bench held a 1 ps largest step over all 35 reference cycles (139,326 time points
  at tt), although the PFD and the pump are idle outside about 0.3 ns of each cycle.
- **Attempt (passes at tt and ss, stops at ff).** A source of no load (Vstp) whose corners,
  written by the control block, are breakpoints 3 ps apart in windows around each cycle's edges: ref's rise (to 120 ps after),
  from 60 ps before the earlier of ref_d's and fb's rises to 180 ps after the later, ref's
  fall (150 ps after in trial A; 700 ps, over the DTC's return, in trial B) and q's fall
  (to 150 ps after), and in trial B the first 0.3 ns. After each breakpoint ngspice takes a
  tenth of the interval and doubles (0.3, 0.6, 1.2, 0.9 ps). Between the windows the step grows to 10 ps. The first calibration run, whose
  ref_d edges are not yet known, steps at 2 ps (trial A) or 1 ps (trial B) throughout. The
  three runs (two calibration runs and the sweep) share one loop in that deck.
- **Failure met, not fixed: the DTC's return at ff.** At ff (plain and doubled loads) every
  windowed variant stopped with "timestep too small" on xdtc.xl or xdtc.xlb (the DTC's Td
  node and its inverter) about 200 ps after a ref fall, in the DTC's return, while the first
  calibration run at a uniform 1 ps step passed (and the old deck passes at ff):
  - trial A (3 ps corners, 150 ps after ref's fall, first run at 2 ps): the first run
    stopped at 50-80 ps from the operating point;
  - first run at 1 ps, the first 0.3 ns in a window, the window after ref's fall 700 ps: the
    second calibration run stopped at 6.14 ns, inside the 3 ps window (ref fell at 5.94 ns);
  - the same with method=gear: stopped at 2.94 ns (plain) and 4.91 ns (doubled);
  - trap, corners 2 ps apart (trial B): both calibration runs passed; the sweep stopped
    at 12.54 ns (ref fell at 12.34 ns).
  So it is not the step between the windows: inside a window the steps that restart at a tenth
  of the interval after each breakpoint (backward Euler, then doubling) fail where uniform 1 ps
  steps pass. Not understood in the time given. The bench keeps the old
  deck; the windowed deck was not kept (trial A passes at tt and ss).
- **Failure met: an error-controlled step.** The old deck with `chgtol=1e-18` (so that the
  truncation error would bind) and a 10 ps largest step gave no figures at tt (the run ended
  after 5.6 s and every measure of the sweep failed; its log was not read further). Not pursued.

### Figures at tt, old deck (1 ps throughout) against the windowed deck

Runs: the old deck is commit 454a296 (`signoff sim signoff/ruftxsynth.toml pfd --corner tt`, run
from a copy of that commit); the windowed deck is trial A (windows without the ref-fall
extension and the first-0.3 ns window; those change only the steps after ref's fall and
before the first edge). Each `signoff sim ... pfd --corner C` runs the plain and the
doubled-load decks side by side.

| figure | old, plain | new, plain | old, 2x | new, 2x |
|---|---|---|---|---|
| overlap_ps | 0 | 0 | 0 | 0 |
| least_slope_ratio | -0.0067 | -0.0035 | -0.0006 | 0.0004 |
| gain_ratio | 1.2386 | 1.2567 | 1.4657 | 1.4565 |
| sign_errors | 0 | 0 | 0 | 0 |
| window_ps | 13.52 | 13.46 | 14.32 | 14.12 |
| window_err_ps | 2 | 2.01 | (not compared) | |
| slope_ratio_p1 / m1 | 4.623 / -0.007 | 4.493 / -0.004 | 6.360 / -0.0006 | 6.053 / 0.0004 |
| slope_ratio_p2 / m2 | 4.633 / 0.595 | 4.572 / 0.526 | 5.533 / 2.151 | 5.500 / 2.165 |
| slope_ratio_p5 / m5 | 2.608 / 1.315 | 2.618 / 1.345 | 2.958 / 1.828 | 2.951 / 1.804 |
| slope_ratio_p10 / m10 | 1.742 / 1.239 | 1.740 / 1.257 | 1.906 / 1.466 | 1.910 / 1.457 |
| ref_d_rise_ps / fb_rise_ps | 4.82 / 5.54 | 4.81 / 5.60 | 6.43 / 6.66 | 6.45 / 6.63 |
| dtc_delay_ps | 619.264 | 619.233 | 632.749 | 632.737 |
| err_offset_max_ps | 0.07 | 0.10 | 0.10 | 0.09 |
| time points | 139,326 | 55,156 | 139,329 | 55,953 |
| ngspice analysis time | 268.8 s | 127.1 s | 275.7 s | 151.6 s |

Charge per point (31 points, -100 to +100 ps), new minus old: plain 0.0020 fC rms, 0.0041 fC
at most (at -6 ps); doubled loads 0.0022 fC rms, 0.0074 fC at most (at +1 ps, the steep edge
of the dead zone, where 0.06 ps of edge time makes 0.007 fC). A few points, plain (fC, old /
new): -100 ps -1.68496 / -1.68279; -10 ps -0.22180 / -0.22485; -2 ps -0.02135 / -0.01894;
+1 ps 0.08800 / 0.08495; +2 ps 0.17419 / 0.17051; +10 ps 0.32901 / 0.32930; +100 ps 1.68546 /
1.68407. The pulses come out 0.05-0.09 ps narrower on the DN side. The charge resolution of
the old deck itself is 0.0013 fC rms (against a 0.5 ps step), so the ratios at +-1 and +-2 ps
resolve to about 0.05-0.1 (0.0013-0.002 fC over 1-2 ps of error over a 0.019 fC/ps gain);
slope_ratio_p1 at doubled loads moved by 0.3, more than that. The early flag at -1 ps (inside
the dead zone, not judged) flipped from 0 to 1.

### Other corners (windowed deck of trial A, no old run to compare)

| run | analysis time | time points | figures |
|---|---|---|---|
| ss plain | 138.8 s | 59,931 | overlap 0, least_slope -0.0029, gain_ratio 1.532, sign_errors 0, window_ps 18.62, window_err_ps 3, dtc_delay 936.4 ps, calibration_err 0.41 ps, err_offset_max 0.24 ps |
| ss 2x | 144.0 s | 59,894 | overlap 0, least_slope 0.0028, gain_ratio 1.778, sign_errors 0, window_ps 17.97, window_err_ps 0.96 |
| ff plain, 2x | - | - | stopped (timestep too small on xdtc.xl / xlb), see above |

Timings are pessimistic: other runs loaded the machine.

#### The model's block runs

- **Tried: the same windows in the PFD and pump table run** (model/measure.py): breakpoints
  5 ps apart around each cycle's edges (steps 0.5-2 ps, as the run's 2 ps largest step) and
  10 ps between. At tt the run stopped with "timestep too small" on xb.n2 (the bias cell) at
  12.08 ns; the doubled-load twin ran (19,858 rows against 32,777, 62 s against 71 s) but its
  loop figures moved (bw_min 18.16 -> 18.82 MHz, bw_max 24.46 -> 24.97 MHz, pm_min 38.17 ->
  37.42 deg, window_err_ps 0.476 -> 0.432). At a 2 ps largest step the run is already coarse,
  and 5 ps corners cost 0.8 points a ps inside the windows against 0.5 at the uniform 2 ps
  step: the saving is small. Not kept; model/measure.py is unchanged.
- Model at tt before (commit 454a296, `signoff sim signoff/ruftxsynth.toml model --corner
  tt`, 2.8 min wall for the plain run beside its doubled-load twin): block runs 148 s (ring 33,
  DTC 40, PFD and pump 71, divider 5); window_err_ps 1.94, bw_min_mhz 6.6987, bw_max_mhz
  17.359, pm_min_deg 48.955; doubled loads 0.476, 18.161, 24.458, 38.169.

## Gain step, the Rz bypass and their benches

Runs named "scratch" were plain ngspice decks outside the sign-off configuration (models and
corner parameters as signoff writes them); their decks are not kept. Bench minutes were taken
with `signoff sim ... --corner X` while other design runs loaded the machine (load average
7–8 on 8 cores): they are pessimistic.

### Gain step (`cp`, kstep)

- **The step's current must leave vctrl by one path whichever way the PFD steers it.** During
  band search the PFD keeps running, so the PMOS core's current goes to vctrl (dn = 1) or to
  dump (dn = 0). With Rcal between dump and the clamp, current steered to vctrl crosses the
  clamp switch Mcl (≈ 0.6 kΩ at ss) on its way and adds its drop, so the step would follow
  the DN duty (up to 6 % at 50 % duty by hand). Fix: Mcl ties dump to vctrl, Rcal runs from
  vctrl to kq, and the buffer is held at vbs at kq (its feedback is switched from dump to kq),
  so either path gives vctrl = vbs + I·Rcal. The `cp` bench's clamp transient drives DN high
  half of every 32 ns: the step then differs from the DC step (DN idle) by −0.05 % at tt.
- **The buffer's offset moved with the current it sinks.** With a 40-fin output device and a
  4 kΩ load (~85 µA) the step current halved Mbo's current, its gate moved 68 mV and the
  offset at kq moved 3.2 mV at ss, code 60: step errors of +1.1 % (tt) and +1.7…2.1 % (ss)
  against the DN current at the same vctrl (scratch DC runs). Longer first-stage loads (l =
  80 nm) changed nothing: the first stage's gain (~21) was not the limit. Fix: Rbo 1.5 kΩ and
  Mbo 128 fins (~230 µA at vbs, ~7× the step current): −0.2…+0.47 % at codes 25–60 at tt, ss
  and ff (scratch), about 0.1 mW more from the supply.
- **A comparison against a different iu looked like a 17 % error at ss.** The first scratch
  compared the step of a pump fed by the bias block (iu 11 % high at ss, 125 °C) with the DN
  current of a pump fed by an ideal 0.5 µA. The bench now feeds both from equal sources; in
  the loop the same iu feeds both, which is the point of the design.
- **The pump's current grows with vctrl** (the DAC's drains follow vctrl through loop P): the
  DN current at vbs + step is 0.6–1.4 % above its value at vbs for steps of 33–98 mV. The gain
  step measures the current at the step's level; the loop runs near vbs. This is part of the
  "pump current over the window" share of the bandwidth budget, not of the step's error, and
  the bench prints it (i_at_step_vs_vbs_pct_*).
- **A TG for Mcl made it worse.** A 32-fin PMOS beside Mcl removed the 16 mV drop at ss but
  raised the step error (the drop had partly cancelled the offset) and tt's operating point
  then converged to a wrong state (vctrl 0.61 V). Not kept.
- **ff operating points failed with every code at 0** ("timestep too small" on vbs): with no
  DAC current the pump's loops have no unique operating point at −40 °C. Benches and
  `clamp_levels` start from code 40.

### Rz bypass (`lpf`)

- **32 fins were 0.4–1.5 kΩ (with Rz in parallel) at ss** over 0.35–0.5 V (scratch): the
  NMOS's Vgs is only vdd − vctrl. Fix: 64 fins. The lpf has no vdd port, so a PMOS half (it
  would need hold's complement) is not possible there; near the window top the switch stays
  weak, which only slows C1 (the DC level never depends on it).
- Off, the filter's DC leakage is 0.02–0.14 nA at 0.2–0.5 V (scratch, tt/ss/ff), below the
  pump's 1 nA.

### DAC

- Nominal, the DAC is monotonic (least step 0.97 LSB, tt). Its step at codes 25–60 is 1/code:
  4.0 % at 25 against the 1.5 % budget. Only a finer LSB or a smaller oscillator gain moves
  that (the 8-bit range must also hold the lowest gain): not changed here.
- Mismatch (15 mV σ a device, weak-inversion mirrors, gm/I ≈ 30 /V) makes each bit's current
  about 45 % σ: at the 31 → 32 transition the step's σ is about 16 LSB by hand. Segmenting
  into repeated units within the deck's budget (~65 devices left) cannot make that monotonic;
  see the report. Not simulated with seeds here.

### Benches

- **A code sweep of the DC pumps took 190 s at tt**: each of the 255 points fell back to
  gmin stepping with the three normal-mode pumps on the swept code. Fix: the DAC is checked
  on the clamped pump's step, with its own code source, so the sweep moves only that pump.
- **Narrow pulses took 214 s** (five 3 ns transients at 0.25 ps with seven pumps in the deck).
  Fix: 0.5 ps and 2.2 ns; q at 2 ps moved from 0.111 to 0.105 fC, the 20–50 ps charges by
  under 1 %.
- **Operating points failed in the DAC sweep, differently by run** ("timestep too small",
  trouble reported on an idle pump's iu node): at ff at the sweep's first point (code 1, a
  fresh operating point with almost no DAC current); with `.options rshunt=1e12` ff passed and
  tt failed at code 14; itl2 = 400 did not help; with the clamp-transient pump holding from
  t = 0 (its vctrl otherwise has no DC path) ff passed and tt and ss failed at later codes and
  in the gain step's operating points. Kept: the transient pump as before, and the DAC swept
  in two runs that both start at code 40 (40 .. 255, 40 .. 1).
- ngspice control variables: `$v1-$v0` reads a variable named "v1-"; a vector made before an
  `op` is not visible after it (new plot). Both gave stale or missing figures in the first
  runs; the bench keeps values in `set` variables with spaces around operators.

## Settling bench (`settle`)

The bench is `benches/settle.py` with the behavioural oscillator and divider
`behavioural/vcodiv.sp`; its own tests are `tests/test_settle.py`. Each note names the run that
showed the failure. "Scratch" runs are the bench's own decks rerun by hand in its run folder
with one setting changed (largest step, integration method, length); they are not kept.
Timings were taken with other design runs on the same 8 cores (load average 8–12), so
they are pessimistic.

### What the bench runs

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

### Failures met, causes and fixes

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

### Runs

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

### Open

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

### The run ends once its judged window is complete

#### What changed
`settle` ran a fixed 2.0 us after release at every corner (18.5 / 21.3 / 18.5 minutes at
tt / ss / ff in the clean-clone run of 6587cfb), although its figures need only the lock point
and 128 cycles after it. The run now ends once the lock point and 128 + 4 cycles after it are
simulated, with 2.0 us after release as the bound (a loop that never locks still ends and
prints no lock_us or spe_ps). The first build (branch commit 10a1e09) paused the transient in
the deck and resumed it; the one that landed lets ngspice -b -r write each point to the raw
file as it goes, and every 20 s the bench reads the points so far, judges them with phase.py
(the same `loop_run` and `lock` as the final judge) and ends ngspice once the window is
complete. If the run ends before the bound without the whole window, the judge prints no
spe_ps and says that the run stopped early.

#### Design failure: a figure that hung on the machine's pace
Cause: the judge took spe_ps over every cycle simulated after lock (up to 256), and the
streamed run ends at a look every 20 s of wall time, so the window held 140 / 141 / 133 cycles
at tt / ss / ff in the clean-clone run of f03efc8 and other counts in that of fa6725f:
spe_ps 2.230 against 2.260 ps at tt, 0.487 against 0.498 at ss, from the same deck.
Fix: the window is the first 132 cycles after lock (phase.loop_run's window argument); both
runs' saved waveforms, judged again so, give 2.282 / 0.511 / 0.574 ps.

#### Design failure: a resume that stops the run
Cause: in the first build, after the first pause (`stop when v(xvd.ph) > 1437.2`, 0.19 us
after release) and `resume`, the ss run with the RTL's pump code 28 stopped 10 ns later on
"timestep too small" (200.097 ns). The same deck without the pause ran through 0.25 us, and the
pause with a bare `resume` and nothing else between failed at the same time, so the resume
itself is the cause (not found further; the step gate's XSPICE events are a suspect). The
branch's own runs had passed with code 25. Fix: no pause at all; the run is watched from
outside through the raw file that ngspice streams, and ended there.

#### Design failure in the first build: a pause on time moves the steps
Cause: ngspice makes `stop when time > t` a breakpoint. The transient puts a point on it and
restarts with short steps (2, 4, 8, 16 ps), so every step after a pause moves. In a 0.12 us run
of the tt deck paused at 40 and 81 ns, against the same run unpaused: 19558 points against
19536, and the per-cycle errors differed by up to 0.39 ps (rms 0.10 ps) during acquisition.
Fix: the pause is set on the stand-in's phase integral, `stop when v(xvd.ph) > cycles`, which
ngspice only checks at the accepted points. In a run of the tt deck to 60 ns (0.05 us after release) paused at 40.6 ns,
against the unpaused run: the same points to 0.4 fs over the first 55 ns, the per-cycle errors the same to
1.2e-5 ps (14 cycles, 4 after the pause). The watch turns the next pause's time into cycles at
the ring's mean frequency over the last 20 ns.

#### Why not a watcher inside the deck
Every event of an XSPICE gate or bridge is a time point of the analog solution (the analog step
is cut to the next event), and a watcher built from capacitors and behavioural sources takes
part in the truncation-error step control; either would move the steps at the judged edges.
Its count would also be a second lock definition beside phase.py's. Not built or run.

#### Runs of commit 10a1e09 (signoff sim, one corner each, minutes from run_minutes.py; 8 shared cores, lightly loaded; "was": the clean-clone run of 6587cfb)
| corner | minutes (was) | lock_us (was) | spe_ps (was) | overlap_ps | window cycles | run ended |
|---|---|---|---|---|---|---|
| tt | 11.09 (18.5) | 0.7215 (0.72) | 2.296 (1.78) | 0 | 132 | 1.1455 us |
| ss | 17.75 (21.3) | 1.4288 (1.43) | 3.026 (2.65) | 0 | 132 | 1.8528 us |
| ff | 8.33 (18.5) | 0.3950 (0.40) | 0.636 (0.82) | 0 | 132 | 0.8191 us |

37.2 core-minutes for the three against 58.3 in the last CI run. The three runs were made one
at a time on a lightly loaded machine, the CI figures on 8 loaded cores: under load all three
take longer, and ss (17.75 minutes here) keeps little margin to the 20 allowed a run. Its lock
at 1.43 us leaves 0.15 us (46 cycles) of the 2.0 us bound for a later lock before spe_ps is lost.

A first tt run with the pause on time (before the fix above): lock_us 0.7215, spe_ps 2.303,
overlap 0, 132 cycles.

#### spe_ps moves with the window's length
The mean error still drifts towards zero after lock: over the window's four quarters of
32-36 cycles it is -3.62, -2.35, -1.92, -1.41 ps at tt and -4.65, -3.20, -2.47, -1.92 ps at ss
(runs above). A window of 132 cycles therefore gives a larger spe_ps (2.296 ps at tt, 3.026 at
ss) than the longer window of the fixed 2.0 us run (1.78 ps over 256 cycles at tt, 2.65 over
about 178 at ss, last CI run). At ff the error has settled (-0.37, -0.74, -0.80, -0.64 ps) and
spe_ps is 0.636 against 0.82. Both are within the definition (at least 128
cycles after lock, at most 256) and far below the 8 ps limit. A full 256-cycle window would
cost lock + 0.82 us: WINDOW_SPARE = 128 in benches/settle.py, about 1.55 us at tt.

#### crossover_code
settle's own formula (icp iu Rz Kvco C1 / ((C1 + C2) N) = 2 pi 3.85 MHz) was the high-frequency
approximation of blocks.loop_gain_for_crossover (the open loop's exact unity crossing with
the filter's nominal values): 2.540e7 against 2.553e7 /s. The bench now uses
loop_gain_for_crossover, the gain the gain step aims at, divided by the corner's Rz; the figure is
only a log line (29 at tt, the gain step's code 29).

### Band and code from the logic's RTL (settle and cycles)

Both runs now take the band and pump code from the logic's RTL (band search and the gain step
in the model's loop, model/loop_rtl.sv, run to release by blocks.rtl_calibration) on the
bench's own ring runs (every band at vbs, the kept band's curve) and the clamp's measured step
a code; the Python emulation's choice is printed beside it. A band that the RTL keeps and the
bench had not swept is swept and the gain step run again.

- **A clamp step of 0.376 mV a code.** The first build fitted the clamp's level against the
  code over codes 1-255 and gave the RTL 0.376 mV a code at ss (1.86 in truth), so its gain
  step ran to code 128 (a cycles run at ss, 2026-12-22, which still met its rows at that
  code). Cause: past about code 60 the clamp bends into its ceiling (0.468 V at ss, reached
  by code 96). Fix: the slope over codes 8-40, where the gain step lands.
- **Where the RTL and the emulation part** (the clean-clone run of f03efc8): tt both band 2,
  code 29 against the emulation's 29 (settle) and 30 (cycles); ss settle band 1, code 28
  against the emulation's band 0 (+8.0 % off at vbs), code 25, and it locked in 1.37 us
  against 1.43 us; cycles at ss code 25 against 26; ff code 33 against 36 (cycles) and 33
  against 34 (settle). The RTL keeps the nearer band by its 512-cycle counts, the emulation
  by its own rule; the codes differ by the emulation's clamp levels per code against the
  model's straight step and its parabola of the ring against the model's cubic (not analysed
  further).

## Ten cycles of the whole deck (`cycles`)

The bench (`benches/cycles.py`) runs the whole transistor deck for ten reference cycles on
7.498 GHz (P = 11, fraction 0.9968), started in lock with ref_d leading fb by about 30 ps, the
accumulator preset so that its third update has c = 0 (fb periods of 24, 24, 22, 24 …
oscillator periods, the DTC code stepping from near g to near 0). Its deck is analog/pll.sp's
instances at the top level with a 0 V probe between the pump's output and the filter and ring
node. Before it: a DC run of bias and pump (vbs, iu), band search on the ring's f(band) at vbs
(blocks.py), two ring runs in the kept band for the lock voltage and Kvco, the DTC at codes 0
and 255, the pump code for a 3.85 MHz crossover from the measured Kvco, iu and the filter
(not the gain step's code: blocks.py has no gain-step function yet), the operating point with
vctrl forced and the MMD cut out, and a 7 ns short run with the pump cut off at the probe.

Failures met while building it, each from a `signoff sim … cycles --corner tt` run:

- **The preset was ignored: c = 0 came at the first update.** The reset source of
  `benches/accum_link.sp` starts low, and the accumulator's reset acts on rst_n's falling
  edge, so the registers kept Verilator's initial zeros and r started at 0, not at the
  preset. Fix in this bench's copy of the link: the reset starts high and falls at 5 ps. The
  `loop` bench has the same reset; it works there only because its reset values are zeros.
- **fb rose at 6 ps.** The MMD started from 0 V gives a glitch on fb at once, which would have
  paired with no reference edge. Fix: the ten-cycle run starts from the short run's state of
  the oscillator side (ring, buffer, dividers, filter) on one of its time points, 0.85–0.95 ns
  before an fb edge and after the MMD has sampled p for that period; the reference path and
  pump start from the operating point.
- **The DTC's first edge came about 220 ps late** (455 ps at code 0 against 236 ps from the
  static DTC run at tt): at the operating point the bottom plates of the open bits sit at
  0 V. Placing the reference from the static delays put cycle 2 at +296 ps. Fix: the short
  run has two reference edges; ref's first edge is placed by the first-edge delay and the
  rest by the second edge's delay at the code the accumulator set. First fb edge then within
  0.1 ps of the short run's.
- **The whole deck ran 1.1 % slow after a `uic` start** (7.413 GHz at the ring runs' lock
  voltage, which gives 7.498 GHz in the ring bench; in the ten-cycle run fb fell 30–37 ps
  further behind each cycle). With `uic`, nodes held only by device capacitance (the ring's
  virtual supply vr) lose their initial value in the first solution, and the jump couples
  through the fixed header's gate into vbf, which keeps it for its 0.31 µs time constant.
  Fix: `.ic` without `uic` (the listed nodes held for the initial solution, the rest solved).
  The whole deck then runs +0.14 % (tt), +0.13 % (ss) and +0.23 % (ff) faster than the ring
  runs say at their lock voltage, and one step over Kvco (+1.2, +1.7, +1.7 mV) puts the short
  run within 0.002 % of the channel.
- **A current spike of 2·10⁵ A through the probe at t = 0** (cycle 1's charge read
  +975 nC): an initial condition on the pump's side of the probe fought the probe in the
  initial solution. Fix: no initial condition on nodes that a source, a bridge or the probe
  sets.
- **At ss the DTC's first-edge delay (750 ps) left ref's first edge 69 ps after the start.**
  Fix: the first fb edge moves later where the delay needs it (at most 0.95 ns, still after the
  MMD's sampling of p).

Seen and not chased: with vctrl and vbf steady, the oscillator slows after a start by about
0.2 % (tt, 7.509 to 7.494 GHz between 1 and 7 ns of the short run) and 0.9 % (ss, band 0,
7.554 to 7.488 GHz), and keeps slowing in the ten-cycle run at ss. The likely cause, not
proven: the bottom plates of the band capacitors whose switches are open float, and their
mean voltage creeps (at ss, xvco.sb3 and xvco.sc3 from 0.01 to 0.09 V over the 7 ns, still
moving), which changes the ring's load. At tt the error stays at 27–33 ps over the ten cycles,
at ff it falls from 30 to 14 ps, at ss it grows from 30 to 67 ps against UP in every cycle;
the bench judges the sign of each cycle's charge, which was right in every cycle.

### Runs and figures

Each corner's run is `signoff sim signoff/ruftxsynth.toml cycles --corner X` of this branch
(commit 59d3035; the bench's `as_printed` and `minutes` lines came after, so the ss run
reported power_mw as "seems not to be printed in mW", a row that is judged at tt only), one
ngspice thread, with other design runs loading
the 8-core machine to a load average of about 10, so the times are pessimistic. Minutes are
the whole bench (every block run, both short runs, the ten cycles); "analysis" is the
ten-cycle transient alone (33.25–33.30 ns at a 3 ps largest step, 11,308 points at tt).

| corner | band | icp | vctrl (V) | Kvco (GHz/V) | g (codes) | error, cycles 1 … 10 (ps) | count_errors | sign_errors | overlap_ps | power_mw | minutes (wall / CPU) | analysis (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2 | 28 | 0.3383 | 8.72 | 89.4 | +29.8 … +32.1 (26.6 at the short cycle) | 0 | 0 | 0.000 | 1.232 | 2.8 / 2.3 | 81 |
| ss | 0 | 31 | 0.3848 | 5.82 | 58.0 | +29.9 rising to +66.8 | 0 | 0 | 0.000 | 0.807 | 2.6 / 2.1 | 76 |
| ff | 7 | 30 | 0.3549 | 9.67 | 149.0 | +29.8 falling to +14.5 | 0 | 0 | 0.000 | 1.984 | 2.7 / 2.6 | 75 |

In every corner the fb period after the third update was 22 ck periods and the others 24,
as the accumulator's carries give; the DTC code stepped from 88 / 57 / 148 (tt / ss / ff) to
0 at the fourth reference edge; no cycle fell within ±1 ps of zero error, so none was left out
of the sign test. Net pump charge per cycle: −0.59 to −0.69 fC (tt), −0.80 to −1.53 fC (ss),
−0.44 to −0.66 fC (ff). The three corners cost about 7 CPU-minutes in all.

The ss corner rerun at commit ed116c3 (with `as_printed`): the same figures, power_mw 0.807 judged
as met; 2.0 minutes wall and 2.0 CPU-minutes.

- **"Timestep too small" at ss after the gain step and the new lock window.** The clean-clone
  run of commit 56f1aa6 stopped the ss ten-cycle run 32.25 ns in (step 3.75e-24 s, ngspice
  naming the kstep source's branch), with the pump code from the gain step (26) and the
  repaired lock window in the deck. The same deck with itl4 = 100 stopped at the same point;
  with a 2.5 ps or a 2 ps largest step it ran through (80 and 104 s of analysis, scratch). Fix:
  a 2 ps largest step.

## Logic

Each design failure met while building the logic and its bench, with its cause and fix.

### LMS regressor: a first-order high-pass walked g the wrong way on slow fractions
On fractions 0.9968 and 0.0032 (the 1 MHz spur channels) g moved away from S/LSB (144 → 134
against 157 on P = 11). Cause: the loop's error transfer is second order (type II), so below
the crossover the PFD sees about the residue's second difference, a doublet at each wrap;
a one-pole high-pass gives the first difference, a constant during the ramp, whose product
with the sign is biased. Fix: the regressor is the residue through a small type-II model loop
(proportional 2^-a, integral 2^-(2a+2), a = 4 after reset), x = u - y.

### LMS gear shift counted cycles, not information
With the gear stepping every 128 fired cycles, the step reached its smallest size during
acquisition; g then crept (P = 9, f = 1/2: 164 against 198 after 30 µs). Fix: the gear counts
only cycles whose regressor is at least an eighth of the residue's range and whose error is
inside the lock window; a g far off keeps its errors outside the window and the step large.
After this, every fractional channel reaches g within 0.05 % in the bench.

### Relock through the clamp restarted acquisition on every loss
On P = 8, f = 0.9968 with g 30 % off (144 against 209) each residue wrap gave a 110 ps error,
16 flags in 64, a loss, a clamp for 256 cycles with LMS stopped, and a new acquisition: the
loop cycled through relock for over 60 µs. Fix: relock keeps the loop released with the
stored band and table entry (LMS goes on); no lock within 2 µs reruns band search. The
drift case (oscillator 15 % slower) still ends in a second band search one band faster.

### Still open: a fractional lock declared between wraps is lost at the next wrap
On P = 8, f = 0.9968 from g = 144 (S/LSB = 209) lock is declared 0.85 µs after band search,
between two wraps of the residue, and lost once at the next wrap before LMS has converged
(it relocks without band search). 64 clean cycles cannot see an error that comes once in 312
cycles. Tried: a lock rule that also asks for a clean wrap within the run: no flapping, but
lock then waits for LMS, 8.0 µs on P = 11, f = 0.9968 and 8.4 µs on P = 8, f = 0.9968 from
g = 144, against 2 µs; reverted to the architecture's rule. A remedy needs a starting g
nearer S/LSB (G written per channel and corner) or a faster regressor at the wraps. The
bench keeps the case as a listed miss (fraction_P8_0.9968).

### Bench: a real-to-integer conversion rounds
The bench wrote P = 12 with fraction round(0 · 2^20 + 0.5) = 1, which the register block
rightly refused (P = 12 with a fraction); the bench converts without the +0.5.

### Bench model: UP's proportional kick was lost
The model loaded the next divider count on fb's edge after applying the kick of an UP pulse
that ended on that edge, so UP pulses had no proportional path; with a leakage (UP every
cycle) the loop held a limit cycle of about 1400 cycles touching zero error, and the
constant-sign case saw no pulse in some cycles. Fix: the count is loaded first, the kick
then moves the next fb edge.

### Reset test: two artefacts of simulation
Icarus reported `$isunknown` true on a 63-bit concatenation whose parts were all known; the
test checks each output alone. Flops with an asynchronous reset stay unknown in simulation
when reset is low from time 0 with no edge; the test drives reset high, then low.

### Runs
`signoff sim signoff/ruftxsynth.toml logic --corner tt`: 27 cases, 0.45 to 0.7 minutes of wall time
(about 0.65 core-minutes: the Verilator build with two jobs, then one run of about 4 s
simulating 4.0 ms of loop time), line coverage 99.5 % of rtl/ (accum.sv, dtc_sync.sv and the
logic's own files; accum_cosim.sv is the ngspice wrapper and is not compiled here).

## Loop model

The `model` bench (benches/model.py) measures the blocks at its corner (model/measure.py),
runs the loop around the logic's RTL in Verilator where the RTL is present (model/loop_rtl.sv,
model/rtl_model.py), computes the linear loop on every channel with the band and pump code
that the logic chose (model/linear.py), and runs the loop alone with g ideal in Verilator
(model/pll_model.sv, model/timedomain.py). Figures below name the run that made them:
`signoff sim signoff/ruftxsynth.toml model --corner C --out build/m-C` at the commit given,
on the project's ngspice, with the logic's RTL at 76390b9 (before it was merged beside
the model), the wire-load-doubled run of the same
corner beside it and other design runs loading the machine (load average 8-12 on 8 cores): the
times are pessimistic; CI runs the same ngspice.

### Cost a corner

| run | simulated | seconds (tt, loaded) |
|---|---|---|
| bias and pump (DC: iu, vbs, pump current over the window) | op + 2 sweeps | 1 |
| filter (AC admittance at 1 kHz and 100 GHz) | 2 points | 0 |
| ring: 16 bands at vbs, then 4 more points in each band that band search keeps | 16 x 3.0 ns + ~20 x 2.6 ns | 29 |
| DTC: 9 codes through the whole reference-path stage | 10 cycles, 2 ps step | 31 |
| PFD and pump: 19 errors, one cycle each | 20 cycles, 2 ps step | 63 |
| divider: ck to fb at 7.5 GHz, stage by stage | 3 fb cycles | 5 |
| RTL loop: Verilator build, then 23 channels from reset through band search to lock | ~0.14 ms each | 11 |
| linear loop | Python | 2 |
| loop alone: Verilator build, 23 channels of 4200 cycles | | 5 |
| whole bench, wall time beside its wire-load-doubled twin | | tt 162, ss 172, ff 186 |

### Failures met, cause and fix

- **Ring run lost points (meas "out of interval").** The slowest bands at the top of the
  window run below 3 GHz, and 3.4 ns held too few edges. Fix: every band measured only at the
  window's middle (where band search counts, 3.0 ns, edges 2 to 5), and the whole curve only
  in the bands that band search keeps for some target from 5.0 to 7.5 GHz (2.6 ns, edges 3
  to 7), at 5 voltages. The ring's cost fell from ~105 s to ~30 s at tt.
- **PFD table shifted by 1.8 ps.** fb's edge is placed from the fb driver's delay, first
  measured with the DTC and PFD alone; with the pump, sign flop and lock window on the same
  nets it is 1.7 ps longer, so the realised errors sat 1.8 ps off the planned ones and the
  dense points missed zero. Fix: the DTC run uses the same whole stage as the PFD run; the
  realised errors now lie within 0.13 ps of the planned ones.
- **A 5 ps largest step falsifies the PFD table.** With 5 ps the charge at +0.8 ps fell from
  0.33 to 0.12 fC and at +4.7 ps moved by 10 %, and ngspice stopped on the DTC's ref_late node
  ("timestep too small"). The runs keep 2 ps. Against 1 ps (the pfd bench's step; the same
  table at tt, commit dcddbf2, model/measure.py's DTC and PFD runs alone at each step: 64 s at
  2 ps, 112 s at 1 ps)
  every point outside +-2 ps agrees within 1.5 %; at -2.0 ps the charge is -0.19 against
  -0.27 fC, on the DN side's jump. The PFD's small-signal gain over the pump's current then
  reads 1.86 / 2.42 (integer / fractional at 0.0032) at 2 ps against 2.07 / 2.53 at 1 ps: the
  bandwidths at 2 ps read up to about 10 % low. 2 ps stays, for the bench's time.
- **Divider delay by two frequencies.** Comparing fb with ck at 7.5 and 5.0 GHz to pick the
  period branch cost two runs (31 s). Fix: one run at 7.5 GHz, the delay summed stage by stage
  (ck -> ck2 -> c1 -> c2 -> fb), each stage's input edge the last before its output edge:
  79.6 ps at tt, equal to the two-frequency result (79.6 / 79.9 ps).
- **Pump sweep short of the window.** 10 mV steps from 0.20 V stopped at 0.46 V at ss
  (window top 0.465 V) and the input check refused it. Fix: 5 mV steps from 5 mV below to
  5 mV above the window.
- **Verilator "process that should've been resumed at an earlier time".** A pairing of ref_d
  and fb that came after fb's fall scheduled the sign flop's levels at a negative delay. Fix:
  levels set at once then.
- **A spur from an unlocked window.** The first spur figures (-103 to -205 dBc) came from
  channels whose lock flag had fallen and whose band search had started again (the ring then
  ran 1.9 % fast under the clamp). Fix: the spur is taken only from a window in which the lock
  flag stayed high and the clamp open; otherwise none.
- **The model's unreadable lines.** A garbled MODEL line raised a Python error instead of the
  bench's own failure (found by tests/test_model.py). Fix: every line parsed or a failure.
- **Band search in its error state at ss on 7 channels.** The model's loop wrote the
  calibration register with tol = 32 counts of 512 (6.25 %), not the register's reset of 64.
  At ss the bands at vbs lie 16 % apart at the fast end (band 1 6.691 GHz, band 2 5.789 GHz),
  so a channel between them (int10, 6.25 GHz: counts 548 and 474, 36 and 38 off) was refused
  as out of reach. A trace of the sequencer's counts in a scratch build of the loop showed it.
  Fix: the model writes tol = 64, the reset value that a user gets; all 21 channels at ss then
  end band search (scratch run of the loop on the block tables of the clean-clone run of
  6587cfb).
- **No spur where the lock flag drops.** The spur was taken only from a window in which the
  lock flag stayed high; with the lock window's error window of +-1-3 ps the flag drops on
  fractional channels, and with auto_relock on, band search reruns inside the window (tt: 6 of
  8 spur channels showed the clamp holding in it), so frac_spur was printed only at ff. The
  specification's row reads the spur after LMS converges, not the lock flag. Fix: the spur
  channels run 30 us after band-search end with auto_relock off (the loop left to itself, as a
  user may run it), and the spur is taken over the last 10 us once the clamp stayed open and g's
  mean over the window's two halves moved by less than 2 % (g wanders by about 1 % about its
  mean once converged at tt); the share of the window with the flag high is logged. The other
  channels keep auto_relock on.

### Findings on blocks and logic (for their owners)

- **Lock window with the MMD's fb.** In the PFD run fb is high 1.07 ns, as the MMD makes it
  (the pfd bench drives a 120 ps fb pulse). lockwin then never flags a cycle where UP fired, up
  to +50 ps, and flags DN-side cycles from -3 ps (window 2.0 ps at tt, 2.1 at ss); in a first
  run with two settling cycles it flagged nothing at all. Its half keeper restores w after the
  pulse, long before fb falls and the gate latches w. In the RTL loop the lock flag therefore
  rises 64 cycles after release whatever the error (20 of 23 channels at tt, errors of
  250-840 ps), and falls again in lock on DN-side errors past -2 ps (the fractional residue),
  so band search reruns. The model extends the table's end flags beyond +-50 ps.
- **PFD dead zone and jump.** At tt the charge is zero from -0.9 to +0.1 ps, 0.21 fC at
  +0.6 ps and 0.42 fC at +1.1 ps (5x the +-50 ps slope of 0.082 fC/ps), -0.19 fC at -2.0 ps.
  The +-50 ps slope itself is 1.21 x the pump's current (67.9 uA at code 128). Averaged over
  the fractional channels' DTC residue (1.25 ps rms) the small-signal gain is 2.4 x the
  pump's current; on integer channels, over the zero-charge interval widened by 0.5 ps on each
  side, 1.9 x.
- **Gain step.** The pump's current at code 128 is 67.9 uA against 128 iu = 65.2 uA (+4 %).
  With the logic's 4096-cycle counts and Rcal = Rz/2, K = 167 puts the crossover at 3.85 MHz
  with a PFD whose gain is the pump's current; the register's reset K = 105 gives 0.63 of
  that loop gain. The model writes K = 167.
- **Band choice.** The logic's binary search keeps a different band from the emulation in
  benches/blocks.py on the band-edge channels (tt: 7.016 GHz band 3 against 2, 6.342 GHz 4
  against 3, 5.784 GHz 5 against 4, 5.307 GHz 6 against 5).
- **Rz bypass off-resistance.** The filter run measures Rz = 4.976 kOhm at tt and 5.717 kOhm
  at ss against 5.0 and 6.0: the open bypass switch (slvt, 32 fins) is about 1 MOhm at tt and
  120 kOhm at 125 C, 4.7 % off Rz at ss.
- **DTC identity.** With g ideal, first-order noise shaping of the code already spans +-1 LSB;
  with the measured INL (0.55 ps at tt, 0.85 ps at ss) the error about its mean reaches
  3.1-3.4 ps at fractions 0.0032 and 0.9968 against an LSB of 2.98 ps (tt): the assertion
  fails there; at 1/2 it holds (2.4-2.9 ps).

### Figures

Runs of commit 2e549f2 (`signoff sim ... model --corner C --out build/m-C`, the logic's RTL
from h-logic 76390b9 as a trial), plain wire loads, and in brackets with the DTC's and PFD's
wire loads doubled. Rows: bw_low min 4.5, bw_high max 7.5, phase_margin min 55, lock_time max
2, frac_spur max -35.

| figure | tt | ss | ff |
|---|---|---|---|
| bw_min_mhz | 13.65 (20.22) | 7.81 (16.74) | 18.62 (24.94) |
| bw_max_mhz | 19.29 (25.88) | 17.65 (23.68) | 23.37 (30.08) |
| pm_min_deg | 45.9 (36.0) | 40.1 (29.6) | 50.3 (43.0) |
| lock_us | not printed | not printed | not printed |
| frac_spur_dbc | not printed (not printed) | not printed (not printed) | not printed (-43.15) |
| window_err_ps | 2.02 (1.99) | 2.14 (2.17) | 0.91 (2.95) |
| model_assertion_failures | 66 (77) | 49 (36) | 94 (97) |
| loop alone, slowest settle (64 cycles within +-20 ps), us | 0.944 | 1.357 | 0.589 |
| loop alone, worst 1 MHz spur with g ideal, dBc | -42.1 (-36.6) | -40.1 (-47.0) | -41.0 (-37.1) |
| DTC LSB / INL, ps | 2.98 / 0.55 (1.86) | 4.60 / 0.85 (1.07) | 1.79 / 0.60 (1.52) |
| channels: logic's band search in its error state | 0 | 7 | 0 |

Why the rows read as they do:

- bw_high and phase_margin fail at every corner through the PFD's gain near zero: averaged
  over the fractional channels' residue it is 2.4 x the pump's current at tt, and the integer
  channels' secant across the dead zone 1.9 x; with a PFD whose gain is the pump's current the
  same loop gives 6.1-6.7 MHz and 63 deg (tests/cases/model_blocks.json, by hand). ss's least
  bandwidth (int10, 7.8 MHz) is a channel where the logic's band search failed and the
  emulation's band lies 7 % off at vbs.
- lock_us is not printed: on 20 of 23 channels at tt (30 of 31 at ff) the lock flag rose 64
  cycles after release with errors of 70-840 ps, since the lock window never flags UP-side
  errors with the MMD's 1.07 ns fb; at ss band search ends in its error state on 7 channels
  (int10, p9+0.9968, p10+0.0032, both band-1 channels, band0@7.253, band2@6.223): the bands at
  vbs lie up to 7.5 % from these targets (15 % apart at the fast end) and the logic allows
  tol = 32 counts of 512 (6.25 %).
- frac_spur_dbc is printed only where every 1 MHz spur channel stayed locked through its
  10 us window; the lock flag falls again in lock on DN-side errors past about -2 ps, and
  band search reruns (tt: 1-5 times a channel). The loop alone with g ideal gives the spur
  that the DTC's INL leaves: -42.1 dBc at tt, -36.6 dBc with doubled wire loads.
- model_assertion_failures counts the lock flag rising early (above) and the DTC identity past
  +-1 LSB at 0.0032 and 0.9968 (two a channel in the loop-alone model: INL on top of
  first-order shaping; at ff on P = 12 also at 1/2, 1.85 ps against an LSB of 1.79 ps). No
  vctrl-window or P + c assertion failed (the counts are those two alone).

## Lock window (`lockwin`): the window from gate delays, reset every cycle

The lock-window detector flags a reference cycle whose UP or DN pulse is wider than its window.
Its figure is the pfd bench's `window_ps` (row `lock_window`: the widest pulse still counted in
lock, at most 20 ps) with `window_err_ps` (the widest phase error so counted).

### How it works (21 devices)

- **Window.** pb = NOR(up, dn) falls as soon as a pulse starts; pt = NOT pb rises through one
  weak PMOS fin and falls at once when the pulse ends. The set device Nset only pulls the flag
  node g down once pt has ramped past its threshold, so a pulse counts only if it outlasts
  the window. The window is a gate delay plus a ramp of one device into its load: it follows
  the PFD's own delays (and so its stretch) over the corners, longer at ss, shorter at ff.
- **Flag, every cycle afresh.** g is reset high by a weak PMOS while fb is low and set low by
  Nset. Nset (3 fins) outweighs the reset and g's weak half keeper, so an UP pulse that starts
  before fb rises (ref_d leading) is still counted: its pt ramps during fb low and the set
  holds past fb's rise, since the PFD ends UP a reset delay after fb rises.
- **Output.** A transmission gate passes gb (the output of g's inverter, a driven node) to
  outwin while fb is high; a clocked keeper holds outwin while fb is low. outwin is therefore
  one level from fb's fall to the next fb rise, and the latch never shares charge with g. The
  reset begins as fb falls but through a weak rvt device, so g moves only after the gate has
  closed.
- **Operating point.** At the bench's operating point (fb low) every node is driven: g by the
  reset, pb, pt, gb by gates, outwin and the keeper's inner nodes through the clocked keeper.

### Design failures met

- **The previous detector was bistable and blind to UP** (pfd bench at tt, ss, ff: window_ps
  110.6–124.5, every point counted). Cause: w was discharged by weak devices against a half
  keeper Nkw, so after a clean cycle no pulse could pull it down; after a flagged cycle, w
  shared charge with the latched wl when the gate opened, so any pulse flagged; and with fb
  high for 1.07 ns the keeper restored w before fb fell, so UP errors were never seen.
  Fix: the redesign above. The window is a ramp on a driven node (pt), not a fight on a
  dynamic node, and g is reset every cycle.
- **First redesign: the threshold depended on the previous cycle.** With a transmission gate
  from g itself to the output latch (the latch with an always-on weak keeper), a scratch deck
  that drives lockwin with set UP/DN widths (through an inverter sized as the PFD's output
  stage, loaded as up and dn are) at tt: after clean cycles UP flagged from 26.8 ps, after a
  flagged cycle already from 16.2 ps (DN 24.2 / 16.3 ps). Cause: when the gate opened the
  latched low level shared charge with g. Fix: the latch takes gb, a driven node, so g sees
  only gate loads.
- **Clocked-inverter latch with an always-on keeper flagged every cycle** (scratch deck, tt: o
  stuck at 0.18 V with fb high). Cause: the rvt l = 40 nm keeper outweighed the clocked
  inverter's two series PMOS fins. Fix: a clocked keeper (off while fb is high), no fight.
- **The clocked inverter left a node floating at the operating point** (the stack node between
  its fb-gated and gb-gated NMOS, both off with fb low and g clear). Fix: the transmission gate
  from gb, which has no stack node and saves two devices (23 to 21).
- **Reset against set.** With the reset and keeper as strong as lvt l = 20 nm fins and Nset at
  2 fins, UP pulses (which start before fb rises, while the reset is on) needed about 3 ps more
  width than DN pulses at ss (scratch deck: UP clean to 20.1 ps, flagged from 21.2; DN from
  18.8). Fix: reset and keeper rvt l = 40 nm, Nset 3 fins: UP flagged from 18.9, DN from 17.5.

### Scratch-deck thresholds (not a bench; build/, not committed)

Widths at vdd/2 of pulses from an inverter sized as the PFD's output stage; one pulse a cycle,
UP ending 13 ps after fb rises, DN starting at fb's rise; up and down the width list and back,
with clean cycles after flagged ones. The same width always gave the same decision.

| corner | UP clean to / flagged from (ps) | DN clean to / flagged from (ps) |
|---|---|---|
| tt | 13.8 / 15.1 | 10.7 / 13.7 |
| ss | 17.7 / 18.9 | 16.1 / 17.5 |
| ff | 9.3 / 12.0 | 8.9 / 11.9 |

Each scratch run took about 1 minute (58 reference cycles).

### pfd bench runs (commit 09973d5)

`signoff sim signoff/ruftxsynth.toml pfd --corner C`, each running the plain and the
doubled-wire-load decks side by side; analysis minutes of each run, wall minutes of the pair,
on this machine shared with other runs.

| corner | window_ps plain / doubled | window_err_ps plain (UP / DN) | window_err_ps doubled (UP / DN) | narrowest pulse flagged, plain / doubled | minutes (each run; pair) |
|---|---|---|---|---|---|
| tt | 13.52 / 14.32 | 2 (1.99 / 2) | 1 (1 / 1) | 13.08 (DN −3 ps) / 14.40 (DN −2 ps) | 4.8 / 4.5; 5.0 |
| ss | 18.65 / 18.14 | 3.01 (3.01 / 2.92) | 0.96 (0.96 / 0.92) | 17.90 (DN −3.9 ps) / 18.94 (DN −1.9 ps) | 4.5 / 4.6; 4.7 |
| ff | 9.66 / 7.28 | 1.01 (1 / 1.01) | 1.01 (UP none: +0.99 ps already flagged / 1.01) | 9.49 (DN −2 ps) / 11.70 (UP +1 ps) | 4.6 / 4.7; 4.9 |

`lock_window` holds at every corner and load (widest counted pulse 7.3–18.7 ps). Every point
of each sweep is decided by its own pulse: the outward walk flags from the first point past
the window on each side to the sweep's end, and no point inside is flagged.

#### Not met, and why

- **The error window is 1–3 ps, not the 12–20 ps that the lock detector needs.** The PFD's
  pulses carry a stretch of 10–22 ps (pulse width ≈ |error| + stretch), and the row caps the
  widest counted pulse at 20 ps; at ss with doubled loads a 1 ps error already gives an 18 ps pulse, so no
  window on pulse width can pass more than about 1 ps of error there. The window is sized at
  ss, the slowest corner (its threshold there lies between the widest counted pulse, 18.65 ps,
  and the narrowest flagged UP pulse, 20.11 ps, at the bench's 1 ps grid: about 1 ps of
  margin to 20 ps, within the grid's resolution); at tt and ff the same devices give a
  shorter window, as the PFD's stretch is shorter. A wider error window needs the stretch gone
  from the PFD, or an error measure with ref_d and fb as inputs instead of the pulse width.
- **Mismatch is not simulated.** The window is one device's ramp (Npt into pt) against Nset's
  threshold: 15 mV σ on those two devices moves it by an estimated fraction of a ps to a few
  ps; the offset bench over fixed seeds would show it.
- **Inner nodes of the clocked keeper.** At the bench's operating point (fb low) kp sits at
  about 0.03 V, joined to outwin only through a PMOS passing a low level; the ff (−40 °C)
  operating point converged. Placing the keeper's clocked devices at the rails would drive
  kp and kn firmly; not done (it would need the three corners rerun).

#### What the pfd bench does not test

- It never returns from a flagged cycle to a pulse inside the window: the walk runs from zero
  outward, and only zero-error cycles (no full pulse) separate the two sides. A point at
  ±2 ps after the ±100 ps point would show in the bench that a flagged cycle leaves the next
  one unbiased (the scratch deck above showed it).
- outwin is read only 100 ps before the next fb rise; a second read just after fb's fall
  would show that it holds its level over the whole interval the logic may sample.
