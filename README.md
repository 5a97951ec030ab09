# ruftxsynth

A fractional-N transmit clock for a serial-link PHY on ASAP7 predictive FinFETs: 5.0 to
7.5 GHz from a 312.5 MHz reference, 0.70 V ±5 %, −40 to 125 °C, pre-layout. A ring loop's
gain spreads severalfold over corners; this loop measures its own gain during band search
(the gain step: the pump's own core current at a trial code through Rcal, a scaled copy of
the filter's Rz) and calibrates two pump codes a band, one to acquire with and a lower one
to track with once lock is declared, since near zero its PFD and pump act as a relay whose
gain in lock is about twice their linear gain. Its no-spike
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
| `benches/` | plain ngspice decks (`ring`, `divider`, `pfd`, `pfd_zero`, `pfd_freq`, `dtc`, `cp_compliance`, `bias_startup`) and command benches (`settle`, `cycles`, `model`, `logic`, `loop`) |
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
- **The logic's layout:** `make flow` — the logic (`rtl/`, top `synth_logic`) through the stock
  ORFS asap7 flow in `$FLOW_HOME` on one thread (`flow/config.mk`, `flow/constraint.sdc`),
  the judge (`flow/judge.tcl`) at the slow and fast Liberty corners with 5 % derates, and the
  platform's KLayout DRC deck (a flat-mode copy on one thread, bounded to 45 minutes) on the
  final GDS: the `flow` bench, every output in its run folder (`build/sim/flow`). LVS is not
  run: the flow's `make lvs` fails as installed. `make layout-plot` then draws
  `doc/plots/logic-layout.png` from that run's GDS (FLOW_RUN and RUN_NAME pick another run and
  its title). It needs OpenROAD, Yosys and KLayout on PATH, `$FLOW_HOME` and `$PDK_ROOT`. The
  bench and its layout fault stand in `signoff/flow.toml`, outside `make test`'s sign-off run:
  `make finish` took 42 minutes on one thread (run flow-a of commit 24a5313) and the DRC deck
  does not finish on the block within its bound (the design notes, the logic's flow), over the
  10 minutes a run, so flow_setup, flow_hold and flow_drc are on the pending list.
- **Tests:** `make test` — the project's own tests (`tests/run.sh`), the pending list, then the
  whole `signoff run signoff/ruftxsynth.toml`, its wall time and its cost in core-minutes
  (`benches/run_minutes.py`, from the run logs). `.ci/run` installs what is missing and calls
  it.

## Register map

The register block runs in the reference domain (312.5 MHz); a write takes one reference cycle,
and a write that would misuse the loop is refused (nothing changes, the sticky error bit and the
`error` pin are set). The full map, with every field's reset and the refused writes, is in the
datasheet (its section Register map): CTRL (mode, auto_relock), CHAN (P,
fraction), LOOP (band, the acquisition and tracking codes, written in calibration-frozen mode;
the code in use), G (the DTC gain), MU (LMS's steps and its model loop), CAL (the gain step's K
= 167 for the acquisition code), BIASW, STATUS, CALT (K_t = 88 for the tracking code), LOCKR
(the lock rule's M = 36 and L = 0) and the pump table (both codes of each band).

## Results

From the clean-clone run of .ci/run of commit bdf4f83. Worst value at each corner over the row's temperatures and points.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| range_low | ≤ 5.0 GHz | 2.958 | 1.84 | 4.748 | met |
| range_high | ≥ 7.5 GHz | 11.06 | 8.308 | 14.22 | met |
| band_overlap | ≥ 10 % | 47.37 | 28.37 | 62.77 | met |
| divider_fmax | ≥ 7.5 GHz | 15 | 15 | 15 | met |
| pfd_no_overlap | ≤ 0 ps | 0 | 0 | 0 | met |
| pfd_monotonic | ≥ 0.05 | -0.001744 ✗ | -0.0005537 ✗ | 0.002296 ✗ | not met (signoff/pending) |
| pfd_gain_ratio | ≥ 0.5 | 1.255 | 1.516 | 1.11 | met |
| sign_flop | ≤ 0 | 0 | 0 | 0 | met |
| lock_window | ≤ 20 ps | 13.48 | 18.59 | 9.6 | met |
| dtc_range | ≥ 400 ps | 753.9 | 1167 | 451 | met |
| ref_spur | ≤ -35 dBc | -124.2 | -89.75 | -114.9 | met |
| spe_mismatch | ≤ 8 ps | – | – | – | not measured (signoff/pending) |
| tran_lock | ≤ 2 us | 0.7245 | 1.374 | 0.395 | met |
| typical_lock | ≤ 2 us | 0.7245 | – | – | met |
| static_phase_error | ≤ 8 ps | 2.242 | 0.511 | 0.535 | met |
| loop_no_overlap | ≤ 0 ps | 0 | 0 | 0 | met |
| lock_cycles_count | ≤ 0 | 0 | 0 | 0 | met |
| lock_cycles_sign | ≤ 0 | 0 | 0 | 0 | met |
| step_agreement | ≤ 20 % | 4.07 | 4.763 | 4.463 | met |
| power | ≤ 30 mW | 1.623 | – | – | met |
| bw_low | ≥ 4.5 MHz | 7.092 | 5.087 | 8.353 | met |
| bw_high | ≤ 7.5 MHz | 9.09 ✗ | 8.454 ✗ | 9.949 ✗ | not met (signoff/pending) |
| phase_margin | ≥ 55 deg | 62.99 | 61.42 | 64.99 | met |
| lock_time | ≤ 2 us | 2.87 ✗ | flag before lock ✗ | flag before lock ✗ | not met (signoff/pending) |
| jitter | ≤ 5 ps | 1.634 | 2.175 | 0.8956 | met |
| jitter_stretch | ≤ 4 ps | 1.634 | 2.175 | 0.8956 | met (stretch) |
| frac_spur | ≤ -35 dBc | -47.88 | -46.28 | -49.71 | met |
| logic_failures | ≤ 0 | 0 | – | – | met |
| logic_coverage | ≥ 90 % | 99.78 | – | – | met |
| flow_setup | ≥ 0 ns | – | – | – | not measured (signoff/pending) |
| flow_hold | ≥ 0 ns | – | – | – | not measured (signoff/pending) |
| flow_drc | ≤ 0 | – | – | – | not measured (signoff/pending) |
| dtc_range_2x | ≥ 400 ps | 755.3 | 1170 | 451.7 | met (stretch) |
| pfd_monotonic_2x | ≥ 0.05 | -3.354e-05 ✗ | 0.008523 ✗ | -0.00997 ✗ | not met (stretch) |
| pfd_gain_ratio_2x | ≥ 0.5 | 1.467 | 1.764 | 1.275 | met (stretch) |
| ref_spur_2x | ≤ -35 dBc | -127.2 | -99.57 | -134 | met (stretch) |
| spe_mismatch_2x | ≤ 8 ps | – | 3.377 | – | not measured (stretch) |
| bw_low_2x | ≥ 4.5 MHz | 10.5 | 8.304 | 10.7 | met (stretch) |
| bw_high_2x | ≤ 7.5 MHz | 13.61 ✗ | 12.16 ✗ | 12.89 ✗ | not met (stretch) |
| phase_margin_2x | ≥ 55 deg | 58.25 | 54.91 ✗ | 63.56 | not met (stretch) |
| lock_time_2x | ≤ 2 us | 3.075 ✗ | flag before lock ✗ | flag before lock ✗ | not met (stretch) |
| jitter_2x | ≤ 5 ps | 1.142 | 1.511 | 0.8302 | met (stretch) |
| frac_spur_2x | ≤ -35 dBc | -50.39 | -45.64 | -47.66 | met (stretch) |
| dtc_inl | ≤ 1 ps | 0.3836 | 0.3781 | 0.3645 | met |
| dtc_inl_2x | ≤ 1 ps | 0.7263 | 0.5821 | 0.5854 | met (stretch) |
| pump_window_lo | ≥ 0 V | 0.07 | 0.03 | 0.07 | met |
| pump_window_hi | ≥ 0 V | 0.065 | 0.055 | 0.065 | met |
| clamp_mid | ≤ 5 mV | 0.6239 | 0.8859 | 0.4405 | met |
| gain_step_error | ≤ 1 % | 0.43 | 0.465 | 0.2506 | met |
| rz_bypass_ron | ≤ 0.1 | 0.05506 | 0.06511 | 0.04478 | met |
| pfd_zero_overlap | ≤ 0 ps | 0 | 0 | 0 | met |
| pfd_freq_detect | ≤ 0 | 0 | 0 | 0 | met |
| logic_lock_rule | ≤ 0 | 0 | – | – | met |
| logic_lms | ≤ 0 | 0 | – | – | met |
| divider_ptiming | ≤ 0 | 0 | 0 | 0 | met |

The table is generated by `benches/results_table.py` from that run's folder; "–" is a corner
where the row was not measured, ✗ a value that misses its limit. signoff's `spec/values.csv`
holds no value for a row that any corner left unmeasured; for such a row the generator reads
each point's own log (`benches/run_values.py`): the figure where the bench printed it, or the
bench's word for why it printed none. "flag before lock" is the model bench's: the lock flag
rose on some channel before the phase error had stayed within ±20 ps for 64 cycles, so the
time to the flag is not the time the row reads, and the row misses there. Every row that is
missed or not measured stands on `signoff/pending` with its reason and best figure. Every
value that signoff recorded is the same as in the clean-clone run of c2cac4f, which the
datasheet and `signoff/pending` quote; the rows read from the logs (lock_time, lock_time_2x,
spe_mismatch_2x at ss) were shown as "–" from that run. Against the clean-clone run of ae02abd
only the model's rows and the logic's coverage moved (the two pump codes and the counting lock
rule, below). Further figures of the run of bdf4f83, from the benches' logs (the same as in
that of c2cac4f):

| corner | settle: lock_us, spe_ps | cycles: power | refspur: band, icp, Kvco, spur | step: error, peaks deck / model | model: jitter (estimate), PFD noise σ, lock window's error window |
|---|---|---|---|---|---|
| tt | 0.7245 µs, 2.242 ps | 1.623 mW | band 2, 31, 8.65 GHz/V, −124.2 dBc | 4.07 %, 100.5 / 100.5 ps | 1.63 ps, 1.69 ps, ±1.95 ps |
| ss | 1.3744 µs, 0.511 ps | 1.128 mW | band 1, 27, 6.37 GHz/V, −89.7 dBc | 4.76 %, 100.4 / 100.3 ps | 2.17 ps, 2.25 ps, ±2.89 ps |
| ff | 0.3950 µs, 0.535 ps | 2.507 mW | band 7, 36, 9.62 GHz/V, −114.9 dBc | 4.46 %, 101.0 / 101.3 ps | 0.90 ps, 0.96 ps, ±1.05 ps |

- **The loop in lock on two pump codes (R29–R33).** The gain step calibrates an acquisition
  code (K = 167: codes 24–34) and a tracking code (K_t = 88: codes 12–17) for each band; the
  loop acquires on the first and tracks on the second from the lock flag. `bw_low`, `bw_high`
  and `phase_margin` read the loop in lock on the tracking codes with the jitter budget's
  sources where they enter (the time-domain −3 dB point by a 1 ps reference modulation on four
  channels a corner, the effective-gain loop on the rest): 7.09–9.09 / 5.09–8.45 / 8.35–9.95
  MHz and at least 63.0 / 61.4 / 65.0° at tt / ss / ff. K_t = 88 is the least that keeps
  `bw_low` met; one constant cannot hold 4.5–7.5 MHz at every corner (the relay's spread,
  `kt-spread`, `bw-budget-r31`), so `bw_high` misses until the closed-loop gain calibration
  (R31, `pfd-gain-cal`). Before the two codes the rows read 7.08–17.27 / 5.49–16.24 /
  18.87–23.21 MHz and 49.1 / 44.0 / 50.5°.
- **Lock with noise.** The lock flag counts (M = 36 in-window cycles of 64 in two blocks in a
  row, L = 0): `lock_time` reads 2.87 µs at tt against 2, and at ss and ff the flag rises
  between fractional wraps on a channel near an integer before 64 cycles within ±20 ps, so the
  model prints no `lock_us` there and the row misses ("flag before lock"); with doubled wire
  loads 3.08 µs at tt and the same at ss and ff (`lock_time`, `lock-acq-wrap`,
  `lockwin-window`).
- **Mismatch (`offset`, 20 fixed delvtrand seeds, σ = 15 mV):** spe_ps is printed only when
  every seed's PFD and pump have a lock point. At tt 5 seeds (4 with doubled loads) have none
  inside the sweep, at ss 1 (0 doubled: spe_ps 3.38 ps), and at ff the run stopped on seed
  14's operating point; so `spe_mismatch` is not measured. Over the seeds with a lock point:
  mean −1.12 / −1.38 ps, σ 0.46 / 0.69 ps at tt / ss. The loop-gain error after the gain step
  is 86.5 % worst at tt and 54.2 % at ss, from the pump's UP side, which the gain step does not
  see (`gain-step-up-side`).
- **The PFD through zero:** three recorded attempts kept none (design notes, PFD through
  zero); `pfd_monotonic` stays missed, and the loop is designed around the relay (above).

Wire-load margins (the specification's doubled-load rows beside their plain twins):

Generated by benches/margins.py from the clean-clone run of .ci/run of commit bdf4f83. Margin to the limit (positive: met), plain wire loads / every DTC and PFD wire load doubled, and the move.

| row | limit | tt plain / 2x (move) | ss plain / 2x (move) | ff plain / 2x (move) |
|---|---|---|---|---|
| dtc_range | ≥ 400 ps | +354 / +355 (+1.36) | +767 / +770 (+2.38) | +51 / +51.7 (+0.763) |
| pfd_monotonic | ≥ 0.05 | -0.0517 / -0.05 (+0.00171) | -0.0506 / -0.0415 (+0.00908) | -0.0477 / -0.06 (-0.0123) |
| pfd_gain_ratio | ≥ 0.5 | +0.755 / +0.967 (+0.212) | +1.02 / +1.26 (+0.248) | +0.61 / +0.775 (+0.165) |
| ref_spur | ≤ -35 dBc | +89.2 / +92.2 (+2.91) | +54.7 / +64.6 (+9.82) | +79.9 / +99 (+19) |
| spe_mismatch | ≤ 8 ps | – / – (–) | – / +4.62 (–) | – / – (–) |
| bw_low | ≥ 4.5 MHz | +2.59 / +6 (+3.41) | +0.587 / +3.8 (+3.22) | +3.85 / +6.2 (+2.35) |
| bw_high | ≤ 7.5 MHz | -1.59 / -6.11 (-4.52) | -0.954 / -4.66 (-3.71) | -2.45 / -5.39 (-2.94) |
| phase_margin | ≥ 55 deg | +7.99 / +3.25 (-4.74) | +6.42 / -0.091 (-6.51) | +9.99 / +8.56 (-1.43) |
| lock_time | ≤ 2 us | -0.87 / -1.08 (-0.205) | flag before lock / flag before lock (–) | flag before lock / flag before lock (–) |
| jitter | ≤ 5 ps | +3.37 / +3.86 (+0.492) | +2.83 / +3.49 (+0.663) | +4.1 / +4.17 (+0.0654) |
| frac_spur | ≤ -35 dBc | +12.9 / +15.4 (+2.52) | +11.3 / +10.6 (-0.645) | +14.7 / +12.7 (-2.05) |

Rows with "–" were not measured at some corner, and "flag before lock" is the model bench's
word for a lock flag before 64 cycles within ±20 ps, a miss (above). The DTC's INL, a project
row, is 0.38 / 0.38 / 0.36 ps plain and 0.73 / 0.58 / 0.59 ps doubled against 1 ps.

Cost of the clean-clone run of bdf4f83, the first without the block cache
(`benches/run_minutes.py`, which counts a run stopped at its time-out to its time-out): 207.8
core-minutes over 69 runs, 2044 s of `signoff run` on 8 cores (1470 s of spec runs and 573 s
of the faults' reruns; 2122 s for the whole `.ci/run`), with nothing else on the machine:
settle 42.2 (11.9 / 20.9 / 9.3 minutes at tt / ss / ff; the longest run), step 28.8 (9.6–9.7 a
run), model 27.4 (4.2–4.8 a run), offset 23.4, the filter fault's rerun of the model 14.2, pfd
12.8, cycles 10.7, refspur 10.6, ring 8.7, divider 6.4, pfdfreq 6.2, cp 5.7, dtc 5.2, pfdzero
2.0 and the PFD fault's rerun of it 1.8, logic and its two faults 1.8. Every block run is now
simulated by the bench that reads it; every value is the same as with the cache. With the
cache (each block run once per sign-off run, the step bench and the filter fault's rerun
taking the model's), the clean-clone runs of the same benches cost 167.7 (c2cac4f), 168.7
(774f5a0), 180.6 (3d5bbf4), 204.9 (633ea6f) and 214.5 (590e0df) core-minutes, every bench
slower or faster by about the same share from run to run on the same machine with nothing
else running: the machine's pace moves the cost by a fifth or more. So the run misses the
architecture's 180 in all and its 140 for today's benches, and `settle` at tt and ss misses its
10 minutes a run (`step` 9.6–9.7 here, 11.2–11.7 in the run of 590e0df): `ci-cost` and
`settle-time` on `signoff/pending`. Every bench's time-out is at least three times its longest
run in the run of bdf4f83 (settle 80, step 50, model 20). The logic's
flow is not in this run (`signoff/flow.toml`, 42 minutes a run before its DRC). The whole-deck
`loop` bench (`make lock-full`) was not rerun after the gain step and the oscillator's bias
repair; its last run (tt, 2 ps step, before them) locked in 1.128 µs.

## Plots

Each plot's title names the run that made it; `make plots` remakes them from a sign-off run's
folder (PLOTS_FROM, PLOTS_RUN).

- `doc/plots/tuning_tt.png`, `tuning_ss.png`, `tuning_ff.png`: the ring's tuning curves at tt
  25 °C, ss 125 °C and ff −40 °C (generator `benches/plot_ring.py`, which reruns a `ring` run's
  deck with seven control voltages a band; from the clean-clone run of 37b10a8; data
  `doc/plots/tuning_*.csv`, generated, as their first lines say).
- `doc/plots/lock_settle.png`: lock from band-search end at tt, ss and ff, the `settle` bench
  (generator `benches/plot_lock.py settle`, from the settle_summary.json of the clean-clone run
  of 37b10a8).
- `doc/plots/lock_tt.png`: the whole transistor loop's lock at tt (generator
  `benches/plot_lock.py loop`, from the `loop` bench at tt within the sign-off run of commit
  1d2e1c9, before the gain step and the oscillator's bias repair; its title predates the run
  name; `make lock-full` remakes its data).
- `doc/plots/phase-noise.png`: phase noise by source on the least-bandwidth channel at tt, an
  estimate (generator `benches/plot_noise.py`, from the `model` bench's `jitter_budget.json` of
  the clean-clone run of 37b10a8).
- `doc/plots/logic-layout.png`: the logic's routed layout (generator `flow/plot_layout.py` by
  `make layout-plot`, from the GDS of run flow-a of commit 24a5313, outside the sign-off run).

## Design documents

The specification, the architecture and the design review are the project's inputs.
`doc/design-notes.md` keeps each design failure met, with its cause and fix, and each bench's
minutes a corner; `doc/design_review.rst` is the table of every review finding and case with
the run that covers it and its state.
`doc/datasheet.md` is the datasheet for a chip team integrating the IP.
