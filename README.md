# ruftxsynth

A fractional-N transmit clock for a serial-link PHY on ASAP7 predictive FinFETs: 5.0 to
7.5 GHz from a 312.5 MHz reference, 0.70 V ±5 %, −40 to 125 °C, pre-layout. A ring loop's
gain spreads severalfold over corners; this loop measures its own gain during band search
(the gain step: the pump's own core current at a trial code through Rcal, a scaled copy of
the filter's Rz) and loads the pump code that keeps its bandwidth and damping. Its no-spike
PFD never asserts UP and DN together, so pump mismatch injects no spike at the reference
rate. A DTC in the reference path cancels the fractional divider's phase steps, its gain
trained by LMS.

Every analog block is a transistor circuit; the logic (sequencer, band search with the gain
step, accumulator, LMS, lock detection, register block) is synthesisable SystemVerilog; the
model wraps that logic in real-number block models measured at each corner. What is not met
or not built yet stands on `signoff/pending`, and CI prints it.

## Block diagram

```
 ref 312.5 MHz ─► DTC ─ref_d─► PFD ─up/upb, dn/dnb─► CP ─vctrl─┬─► VCO ─ck─► OUTBUF ─► clkout (20 fF)
                  ▲ dtc[7:0]   ▲      │ │               ▲ icp[7:0]│    ▲ band[3:0] │
                  │            fb     │ └► LOCKWIN ─outwin  │ hold,kmid,kstep       ▼
                  │            │      └──► SIGNFLOP ─early,fired │ LPF (Rz C1 ∥ C2, Rz    DIV2 ─ck2─► MMD (3×DIV23) ─► fb
                  └──────── LOGIC (SystemVerilog; clocks ref, fb) ◄──┘   bypassed on hold)  p[2:0]
 BIAS ─► iu (pump unit current), vbs (window middle) to CP
```

N = 2·(P + c) = 16…24; fout = N·312.5 MHz. Higher vctrl lowers the frequency, so UP
discharges vctrl. The DTC delays ref by (1 − r)·S, S = 2 oscillator periods.

| where | what |
|---|---|
| `analog/` | one leaf block a file (`vco`, `outbuf`, `div2`, `div23`, `pfd`, `signflop`, `lockwin`, `cp`, `lpf`, `dtc`, `bias`) and the levels above: `mmd.sp`, `pdcp.sp` (reference path, detector, pump, bias), `pll.sp` (the whole loop) |
| `rtl/` | the logic, one module a file; top `synth_logic.sv` |
| `model/` | the block measurements at a corner, the linear loop (Python), the real-number loop around the RTL (Verilator) |
| `behavioural/` | stand-ins with the leaves' names and ports; `vcodiv.sp`, the oscillator and divider from the phase integral for `settle` |
| `benches/` | plain ngspice decks (`ring`, `divider`, `pfd`, `pfd_freq`, `dtc`, `cp_compliance`, `bias_startup`) and command benches (`settle`, `cycles`, `model`, `logic`, `loop`) |
| `signoff/` | the locked limits, the project's configuration, the pending list |
| `tests/` | the project's own tests (`tests/run.sh`), the logic's bench sources, planted faults |
| `doc/` | design notes (each failure, its cause and fix, each bench's minutes a corner), the review table, the register map, plots |

## Commands

The tools the project needs: ngspice 45 (with XSPICE d_cosim and the kit's OSDI BSIM-CMG),
Verilator 5 (with `--timing` and `verilator_coverage`), Icarus Verilog, Python 3 with NumPy,
GNU make, the ASAP7 kit under `$PDK_ROOT`, and **`signoff`**, the sign-off command of this
machine, which judges every row of the specification. Its last line is the verdict, and only
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on
`signoff/pending`.

- **Main job:** `make` — the loop at the typical corner: the `settle` run (from band-search
  end to lock and a 128-cycle window, transistor reference path, detector, pump and filter
  with a behavioural oscillator and divider fitted to the corner's ring) and the `cycles` run
  (ten reference cycles of the whole transistor deck from lock across a carry change).
  `make lock-full` runs the whole transistor deck from band-search end at tt (`loop`, over an
  hour on one core, outside CI). `make crossings` runs each block's shortest bench at the four
  crossings of the corners' conditions (outside CI, about 120 core-minutes).
- **Tests:** `make test` — the project's own tests (`tests/run.sh`), the pending list, then the
  whole `signoff run signoff/ruftxsynth.toml`, its wall time and its cost in core-minutes
  (`benches/run_minutes.py`, from the run logs). `.ci/run` installs what is missing and calls
  it.

## Register map

The register block runs in the reference domain (312.5 MHz). A write takes one reference
cycle: `reg_we` high with `reg_addr` and `reg_wdata` set up before ref's rising edge.
`reg_rdata` shows the register at `reg_addr` without a clock (a read has no side effect).
Data are 32 bits; bits not listed read 0 and are ignored on a write.

A write that would misuse the loop is **refused**: nothing changes, and the sticky error bit
(STATUS[6], the `error` pin) is set. Refused are: mode 3; P outside 8…12; P = 12 with a
non-zero fraction (the carry would pass 12); a LOOP write outside calibration-frozen mode;
mu_start above mu_end; K = 0; any address not in the table.

| address | name | bits | access | reset | meaning |
|---|---|---|---|---|---|
| 0x00 | CTRL | [1:0] mode | rw | 1 | 0 integer (fraction not used, g held), 1 fractional (LMS runs), 2 calibration-frozen (no band search, gain step or LMS; band and icp writable), 3 refused |
| | | [2] auto_relock | rw | 1 | on loss of lock, relock with the stored band and table entry; no lock within 2 µs reruns band search and the gain step |
| 0x01 | CHAN | [19:0] fraction | rw | 0 | fraction of the channel, f = value / 2^20 |
| | | [27:24] P | rw | 8 | integer part, 8…12; fout = 2 (P + f) · 312.5 MHz |
| 0x02 | LOOP | [3:0] band | r; w when frozen | 8 | oscillator band in use (a higher code is a lower frequency) |
| | | [15:8] icp | r; w when frozen | 64 | pump code in use |
| 0x03 | G | [15:0] g | rw | 0x9000 | DTC gain in codes per modulus step (S / LSB), 8.8 fixed point; LMS moves it in fractional mode; a write sets LMS's starting value |
| 0x04 | MU | [3:0] mu_start | rw | 0 | LMS step 2^-mu_start at release after band search |
| | | [7:4] mu_end | rw | 8 | smallest step 2^-mu_end |
| | | [11:8] gear_log | rw | 7 | the step halves after 2^gear_log informative cycles inside the lock window |
| | | [15:12] hp_shift | rw | 4 | LMS's model of the loop: proportional gain 2^-hp_shift a cycle, integral 2^-(2 hp_shift + 2) |
| 0x05 | CAL | [9:0] K | rw | 167 | gain-step target: drop in fb count over 4096 cycles between vbs and vbs + icp·iu·Rcal; 167 sets a 3.85 MHz crossover with Rcal = Rz/2 |
| | | [15:12] settle_log | rw | 8 | clamp settle wait 2^settle_log reference cycles, before each gain-step count and at band-search end |
| | | [23:16] tol | rw | 64 | the kept band's count over 512 cycles may be this far from 512; further is a calibration error (no band reaches the channel) |
| 0x06 | BIASW | [15:0] bias_wait | rw | 1024 | reference cycles from reset to the first clamp (bias start-up) |
| 0x07 | STATUS | [3:0] state | r | 0 | 0 bias wait, 1 hold (clamp settles at vbs), 2 binary band search, 3 band and neighbour, 4 gain step, 5 band-search end (vctrl back at vbs), 6 acquire, 7 locked, 8 relock with the stored entry, 9 calibration error |
| | | [4] lock | r | 0 | lock declared (the `lock` pin) |
| | | [5] loss | r, write 1 clears | 0 | sticky: lock was lost since last cleared |
| | | [6] error | r, write 1 clears | 0 | sticky: a refused write or a calibration error (the `error` pin) |
| | | [7] cal_error | r | 0 | band search stopped: no band reaches the channel, or the band's gain step found no gain (code 255 still short of K) or too much (code 0); vctrl stays clamped at vbs; cleared by the next accepted CTRL or CHAN write, which reruns band search |
| 0x10–0x1F | TABLE[0…15] | [7:0] | rw | 64 | pump-table entry of band 0…15; the gain step writes the entry of the band it calibrated; relock loads the entry of the band in use |

A channel change (an accepted CHAN write, or a CTRL write between integer and fractional mode
that changes the fraction in use) reruns band search from the clamp, except in
calibration-frozen mode, which keeps the band and code and runs band search only when it is
left for another mode after the channel changed. Entering calibration-frozen mode during
band search stops it and releases the loop with the band and code as they stand.

## Results

From the clean-clone run of .ci/run of commit f03efc8 (signoff run signoff/ruftxsynth.toml, 2026-12-22, SIGNOFF OPEN, 1724 s on 8 cores, 161.0 core-minutes over 48 runs with the faults' reruns). Worst value at each corner over the row's temperatures and points.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| range_low | ≤ 5.0 GHz | 2.958 | 1.84 | 4.748 | met |
| range_high | ≥ 7.5 GHz | 11.06 | 8.308 | 14.22 | met |
| band_overlap | ≥ 10 % | 47.37 | 28.37 | 62.77 | met |
| divider_fmax | ≥ 7.5 GHz | 15 | 15 | 15 | met |
| pfd_no_overlap | ≤ 0 ps | 0 | 0 | 0 | met |
| pfd_monotonic | ≥ 0.05 | -0.006708 ✗ | -0.001499 ✗ | 0.009363 ✗ | unmet (signoff/pending) |
| pfd_gain_ratio | ≥ 0.5 | 1.239 | 1.53 | 1.093 | met |
| sign_flop | ≤ 0 | 0 | 0 | 0 | met |
| lock_window | ≤ 20 ps | 13.52 | 18.65 | 9.66 | met |
| dtc_range | ≥ 400 ps | 761.2 | 1174 | 456.4 | met |
| ref_spur | ≤ -35 dBc | – | – | – | not measured (signoff/pending) |
| spe_mismatch | ≤ 8 ps | – | – | – | not measured (signoff/pending) |
| tran_lock | ≤ 2 us | 0.7215 | 1.371 | 0.3981 | met |
| typical_lock | ≤ 2 us | 0.7215 | – | – | met |
| static_phase_error | ≤ 8 ps | 2.23 | 0.487 | 0.562 | met |
| loop_no_overlap | ≤ 0 ps | 0 | 0 | 0 | met |
| lock_cycles_count | ≤ 0 | 0 | 0 | 0 | met |
| lock_cycles_sign | ≤ 0 | 0 | 0 | 0 | met |
| step_agreement | ≤ 20 % | – | – | – | not measured (signoff/pending) |
| power | ≤ 30 mW | 1.576 | – | – | met |
| bw_low | ≥ 4.5 MHz | 6.699 | 7.719 | 18.97 | met |
| bw_high | ≤ 7.5 MHz | 17.36 ✗ | 16.36 ✗ | 22.87 ✗ | unmet (signoff/pending) |
| phase_margin | ≥ 55 deg | 48.95 ✗ | 43.79 ✗ | 50.87 ✗ | unmet (signoff/pending) |
| lock_time | ≤ 2 us | – | – | – | not measured (signoff/pending) |
| jitter | ≤ 5 ps | – | – | – | not measured (signoff/pending) |
| jitter_stretch | ≤ 4 ps | – | – | – | not measured (stretch) |
| frac_spur | ≤ -35 dBc | -45.07 | -45.77 | -45.77 | met |
| logic_failures | ≤ 0 | 0 | – | – | met |
| logic_coverage | ≥ 90 % | 99.49 | – | – | met |
| flow_setup | ≥ 0 ns | – | – | – | not measured (signoff/pending) |
| flow_hold | ≥ 0 ns | – | – | – | not measured (signoff/pending) |
| flow_drc | ≤ 0 | – | – | – | not measured (signoff/pending) |
| dtc_range_2x | ≥ 400 ps | 762.9 | 1177 | 457.2 | met (stretch) |
| pfd_monotonic_2x | ≥ 0.05 | -0.0005995 ✗ | 0.002866 ✗ | 0.05311 | unmet (stretch) |
| pfd_gain_ratio_2x | ≥ 0.5 | 1.466 | 1.779 | 1.28 | met (stretch) |
| ref_spur_2x | ≤ -35 dBc | – | – | – | not measured (stretch) |
| spe_mismatch_2x | ≤ 8 ps | – | – | – | not measured (stretch) |
| bw_low_2x | ≥ 4.5 MHz | 18.16 | 15.66 | 25.18 | met (stretch) |
| bw_high_2x | ≤ 7.5 MHz | 24.46 ✗ | 22.37 ✗ | 32.69 ✗ | unmet (stretch) |
| phase_margin_2x | ≥ 55 deg | 38.17 ✗ | 33.09 ✗ | 40.06 ✗ | unmet (stretch) |
| lock_time_2x | ≤ 2 us | – | – | – | not measured (stretch) |
| jitter_2x | ≤ 5 ps | – | – | – | not measured (stretch) |
| frac_spur_2x | ≤ -35 dBc | -41.77 | -37.41 | -37.96 | met (stretch) |
| pump_window_lo | ≥ 0 V | 0.07 | 0.03 | 0.07 | met |
| pump_window_hi | ≥ 0 V | 0.065 | 0.055 | 0.065 | met |
| clamp_mid | ≤ 5 mV | 0.6239 | 0.8859 | 0.4405 | met |
| gain_step_error | ≤ 1 % | 0.43 | 0.465 | 0.2506 | met |
| rz_bypass_ron | ≤ 0.1 | 0.05506 | 0.06511 | 0.04478 | met |
| pfd_freq_detect | ≤ 0 | 0 | 0 | 0 | met |
| logic_lock_rule | ≤ 0 | 0 | – | – | met |
| logic_lms | ≤ 0 | 0 | – | – | met |
| divider_ptiming | ≤ 0 | 0 | 0 | 0 | met |

The table is generated by `benches/results_table.py` from that run's `spec/values.csv`; "–" is
a corner where the row was not measured, ✗ a value that misses its limit. The model printed
lock_us = 7.11 µs at ss and 3.72 µs at ff and none at tt; signoff records no value for a row
that a corner left unmeasured, so the row shows "–". Every row that is missed or not measured
stands on `signoff/pending` with its reason and best figure. Further figures of the same run,
from the benches' logs (band and pump code from the logic's RTL in the model's loop, on each
bench's own ring runs):

| corner | settle: band, icp, lock_us, spe_ps | cycles: band, icp, vctrl at lock (Kvco), power |
|---|---|---|
| tt | band 2, icp 29, 0.7215 µs, 2.230 ps | band 2, icp 29, 0.338 V (8.70 GHz/V), 1.576 mW |
| ss | band 1 (the emulation's band 0 lies +8.0 % off at vbs), icp 28, 1.3711 µs, 0.487 ps | band 0, icp 25, 0.386 V (5.78 GHz/V), 1.082 mW |
| ff | band 7, icp 33, 0.3981 µs, 0.562 ps | band 7, icp 33, 0.354 V (9.64 GHz/V), 2.457 mW |

In that run spe_ps was the mean over every cycle simulated after lock up to 256, and the run
ends at a look every 20 s of wall time, so the count (140, 141 and 133 cycles at tt, ss and
ff) hung on the machine's pace: a second clean-clone run (of fa6725f, the same code; SIGNOFF
OPEN, 1474 s, 134.9 core-minutes) gave 2.260 / 0.498 / 0.574 ps. The bench now takes the first
132 cycles after lock, a fixed count; judged so, the saved waveforms of both runs give the same
2.282 / 0.511 / 0.574 ps (a re-judging of those files, not a new simulation; no whole sign-off
run was made with this judge).

Cost of the run (`benches/run_minutes.py`): settle 38.8 (11.2 / 19.4 / 8.2 minutes at tt / ss /
ff), pfd 30.6, model 20.6, cp 12.6, dtc 12.5, cycles 10.6, pfdfreq 10.0, the circuit fault's
rerun of the model 9.2, ring 7.6, divider 7.2, logic and its two faults 1.4 core-minutes (each
bench's minutes a corner in the design notes). The whole-deck `loop` bench (`make lock-full`)
was not rerun after the gain step and the oscillator's bias repair; its last run (tt, 2 ps
step, before them) locked in 1.128 µs.

## Plots

- `doc/plots/tuning_tt.png`: the ring's tuning curves at tt, 25 °C (generator
  `benches/plot_ring.py`, from a `ring` run's deck at tt, 25 °C with seven control voltages a
  band; data `doc/plots/tuning_tt.csv`).
- `doc/plots/lock_tt.png`: the whole transistor loop's lock at tt (generator
  `benches/plot_lock.py`, from a `loop` run before the gain step and the oscillator's bias
  repair; `make lock-full` remakes its data).
- `doc/plots/phase-noise.png`: phase noise by source on the least-bandwidth channel at tt, an
  estimate (generator `benches/plot_noise.py`, from the `model` bench's `jitter_budget.json`
  of a `signoff sim … model --corner tt` run of commit f362248).

## Design documents

The specification, the architecture and the design review are the project's inputs.
`doc/design-notes.md` keeps each design failure met, with its cause and fix, and each bench's
minutes a corner; `doc/design_review.rst` is the table of every review finding and case with
the run that covers it and its state; `doc/register-map.md` is the register map above.
