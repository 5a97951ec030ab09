# Design notes: the gain step, the Rz bypass and their benches

Runs named "scratch" were plain ngspice decks outside the sign-off configuration (models and
corner parameters as signoff writes them); their decks are not kept. Bench minutes were taken
with `signoff sim ... --corner X` while the other helpers loaded the machine (load average
7–8 on 8 cores): they are pessimistic.

## Gain step (`cp`, kstep)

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

## Rz bypass (`lpf`)

- **32 fins were 0.4–1.5 kΩ (with Rz in parallel) at ss** over 0.35–0.5 V (scratch): the
  NMOS's Vgs is only vdd − vctrl. Fix: 64 fins. The lpf has no vdd port, so a PMOS half (it
  would need hold's complement) is not possible there; near the window top the switch stays
  weak, which only slows C1 (the DC level never depends on it).
- Off, the filter's DC leakage is 0.02–0.14 nA at 0.2–0.5 V (scratch, tt/ss/ff), below the
  pump's 1 nA.

## DAC

- Nominal, the DAC is monotonic (least step 0.97 LSB, tt). Its step at codes 25–60 is 1/code:
  4.0 % at 25 against the 1.5 % budget. Only a finer LSB or a smaller oscillator gain moves
  that (the 8-bit range must also hold the lowest gain): not changed here.
- Mismatch (15 mV σ a device, weak-inversion mirrors, gm/I ≈ 30 /V) makes each bit's current
  about 45 % σ: at the 31 → 32 transition the step's σ is about 16 LSB by hand. Segmenting
  into repeated units within the deck's budget (~65 devices left) cannot make that monotonic;
  see the report. Not simulated with seeds here.

## Benches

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
