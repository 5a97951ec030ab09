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

`benches/behavioural/swap.py` builds the `loop` bench's deck with the behavioural stand-ins
and swaps in transistor leaves cumulatively (channel 7.498 GHz, 1.6 µs after release, 2 ps
maximum step, before the PFD's third attempt). The loop locked after every swap:

| step | transistor leaves added | band | icp | g (codes) | lock_us | spe_ps (window cycles) |
|---|---|---|---|---|---|---|
| 0 | none | 4 | 112 | 156.9 | 0.798 | 1.43 (250) |
| 1 | vco + outbuf | 2 | 29 | 156.9 | 1.220 | 6.13 (118) |
| 2 | + div2 + mmd | 2 | 29 | 156.9 | 1.243 | 6.89 (111) |
| 3 | + dtc | 2 | 29 | 89.39 | 1.288 | 6.21 (97) |
| 4 | + cp + bias + lpf | 2 | 28 | 89.39 | 1.310 | 8.10 (90) |
| 5 | + pfd + signflop + lockwin | 2 | 28 | 89.39 | 1.198 | 8.05 (125) |

The spe figures are not settled (windows of 90–250 cycles, the mean still shrinking); the
transistor ring starts ~1.4 % slow at vbs and the loop recovers from its overshoot slowly.

- **Steps 3 and 4 first stopped with "timestep too small", not a loss of lock.** One stop
  fell on the ideal reference pulse's corner 13 ps after an fb edge (moving the pulse 5 ps
  removed it); the later ones 18–27 ps after an fb falling edge, where the behavioural
  signflop and lockwin sample. Fix in the swap deck only: those two as transistors from
  step 3 on, and for step 3 a reference without corners (same crossing times; step 2 gave the
  same lock with either). The cause of the event collisions was not isolated.
- **The clean-clone CI run timed out in the `loop` bench.** This machine's `ngspice` is a
  wrapper: with FARM_NGSPICE=1, as in the design sessions, it runs a faster build, and CI runs
  the stock one. The clean-clone run, made with a stripped environment (so on the stock
  build), ran the tt and ss transients for more than 56 CPU-minutes (33 with the faster build)
  and signoff stopped them at the bench's 60-minute limit. Fix: the limit is now 110 minutes.
  A full run on the stock build was not repeated before the session ended.
- **The stock build is 3.3 times slower.** The same 50 ns pilot deck took 128 s of analysis
  on the stock build against 39 s on the faster one (31,266 time points each), so the 2.84 µs
  transient would take ~110 minutes a corner under CI. The loop bench's largest step was
  raised from 2 to 3 ps (about 44 points a cycle at 7.5 GHz) to fit, with no full run at 3 ps
  made before the session ended; the README's loop figures are from the 2 ps run they name.
  A 50 ns pilot at 3 ps (`LOOP_SIM_US=0.05 signoff sim … loop --corner tt`, faster build)
  took 20,996 time points and 21 s of analysis (2 ps: 31,266 and 39 s), and its first 15
  cycles' phase error followed the 2 ps run's within 5–9 ps during acquisition (−609 … +403 ps
  against −613 … +394 ps). Estimated stock-build transient at 3 ps: ~73 minutes a corner.
  KLU (`.options klu`) would be faster but refused the deck's `.ic` on nodes that have no
  matrix element ("KLU mode cannot create a new element"); left for the next session.

## CI's time: the whole deck on the stock ngspice

- **The hand-in of commit 9f24bdf failed in CI: the `loop` bench ran into its 110-minute
  limit.** CI's sign-off run took 7073 s and ended SIGNOFF FAIL on the spec group (CI's log).
  In this session `ngspice` on PATH is itself the stock build, as in CI (the FARM_NGSPICE
  switch that the previous sessions saw is gone). A 50 ns pilot of the whole deck at tt, 3 ps
  (`LOOP_SIM_US=0.05 signoff sim … loop --corner tt`) took 140 s of analysis: 20,996 time
  points, 84,358 iterations, so 6.7 ms and 4.0 iterations a point, or 2.8 s of one core a
  simulated ns. The 2.84 µs run needed about 133 minutes, so the estimate of ~73 minutes
  in the note above was wrong by the whole ratio of the two builds.
- **Where the time goes** (`perf record` on a 3 ns piece of the same deck): 56 % in the
  BSIM-CMG evaluation of the kit's OSDI model, 22 % in libm's pow, log and exp that it calls,
  5 % in its Jacobian load; the matrix solution and XSPICE are a few per cent. The cost is
  the evaluation of the deck's ~330 devices at every iteration.
- **Tried on a 10 ns piece of the deck (scratch decks, each one core):**
  - KLU: 0–9 % faster. Its refusal of `.ic` came from nodes that only a voltage source or an
    XSPICE bridge drives (rstn has no element on its diagonal); dropping those `.ic` entries
    let it run.
  - reltol 2e-3, vntol 1e-5, abstol 1e-10: 5–10 % fewer iterations.
  - A 4 ps largest step: as many points as 3 ps. The error control holds the step there:
    ngspice forces trtol to 1 once the deck has XSPICE devices. With `set xtrtol=7`, 4 ps
    took 25 % fewer points, but fb's edges moved by 5 ps within 10 ns.
  - 5 and 6 ps: the ring stopped oscillating after two fb edges. Newton failures cut the step
    and fall back to backward Euler, which damps the ring.
  - Without the accumulator's d_cosim (static p and DTC codes): the same iterations a point.
  None of these is worth the accuracy it costs; the deck stays at 3 ps with default tolerances.
- **Fix: the run's length is a count sized by CI's time.** The transient runs a fixed
  length after release; spe_ps is taken over the cycles after lock (at least 128, at most
  256), and power_mw over at least 16 of them.
  - First try, 1.70 µs (commit 6dced8d, a clean-clone run of `.ci/run` with an empty HOME): tt's
    transient was still running after 97 minutes, and signoff stopped it at the bench's
    100-minute limit with nothing written; ss's and ff's, still running after 97 and 90
    minutes, were ended with the run. With the block benches beside them the deck took more
    than 3.4 s of a core a simulated ns, not 2.8.
  - The loop's runs also start late. signoff queues a run for each row in the order of the
    locked rows, so the ring, divider, pfd and dtc runs go first. The last loop corner started
    25 minutes into the sign-off run. That run's block benches took, a corner on CI's
    ngspice: ring 5–7 minutes a temperature, divider 28–29, pfd 16–19 (the same with doubled
    wire loads), dtc 3–4, cp 6–8, pfdfreq about 30 (against the architecture's 10).
  - CI's limit is 120 minutes for the whole of `.ci/run`, and a run past it does not land.
    Second try, 1.30 µs (commit 3a01194): about 78 minutes a corner, so the sign-off run
    takes about 100.
  - That second try (a clean-clone run of `.ci/run` with an empty HOME) failed too. ss ran
    its 1.30 µs in 84 minutes and had not locked (overlap 0 ps). tt's transient passed the
    bench's 90-minute limit and was stopped with nothing written. ff's transient started 30
    minutes into the run, behind the pfd runs. Over the whole run the deck took about 3.9 s a
    simulated ns, against the 50 ns pilot's 2.8 s alone.
  - Third setting (not run in full before the hand-in): the whole 1.30 µs only at tt, the
    corner of typical_lock and power, and 0.30 µs at ss and ff, which covers the acquisition
    and loop_no_overlap but not the lock. The bench's limit is 100 minutes.
  - tran_lock (ss, ff) and static_phase_error stay on signoff/pending, with the 2 ps run's
    figures as the best so far.
  - The architecture's 40 minutes a corner and 75 minutes for the sign-off run are not met;
    this is the pending row ci-time. What would meet them: a faster acquisition and settling
    (at ss the kept band is 4.9 % off at vbs, and every corner shows a slow tail after the
    overshoot), fewer devices in the deck, shorter block benches, or a faster simulator. A
    later session's machine may have 2 cores, not 8 (the workplace's limits), and then the
    three corners could not run side by side at all.
- **The oscillator alone drifts slowly after a vctrl step** (scratch: vco, outbuf and div2
  at tt, band 2, vctrl 0.3456 → 0.3356 V at 20 ns, 0.8 µs). The frequency stepped from
  7.4587 to 7.5009 GHz within 40 ns, then crept on to 7.5022 GHz with a time constant of a
  few hundred ns: a slow part of about 3 % of the step.
  - vbf and the virtual supply vr stayed flat to 0.1 mV, and the kit's model has no
    self-heating (shmod = 0), so the cause is not found yet.
  - The part is too small to explain the lock transient's slow tail alone; the tail stays
    open for the loop model.
- **At ss the 3 ps deck stopped with "timestep too small" 23 ns after release.** The first
  clean-clone run of commit 6fbd672 stopped the ss transient at 35.4 ns, on a reference
  rising edge, with ngspice naming node vkcal#branch. That branch is a 0 V source that drives
  only gates, and it carries pA of gate leakage against the default abstol of 1 pA. The 2 ps
  runs had passed.
  - The same deck cut at 40 ns (scratch) stopped at the same point.
  - It passed with abstol = 1e-10, with a 2.5 ps step, and with a 2 ps step.
  - Fix: abstol = 100 pA in the whole deck. For a 3.2 ns cycle that is 0.3 fC, against
    ~12 fC a ps of phase error from the pump at icp = 25.
- **The same run stopped block benches at signoff's default limit of 30 minutes.** Two runs
  hit it: divider at ss, and pfdfreq at tt, ss and ff. Both take 28–30 minutes a corner on
  the stock ngspice. Fix: the benches' own limits (divider 50, pfd 40, pfdfreq 50 minutes);
  not yet run in full.
