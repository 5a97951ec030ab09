# ruftxsynth

A fractional-N transmit clock for a serial-link PHY on ASAP7 predictive FinFETs: 5.0 to
7.5 GHz from a 312.5 MHz reference, 0.70 V ±5 %, −40 to 125 °C, pre-layout. A ring loop's
gain spreads severalfold over corners; this loop measures its own oscillator gain during band
search and loads a pump current that keeps its bandwidth and damping. Its no-spike PFD never
asserts UP and DN together, so pump mismatch injects no spike at the reference rate. A DTC in
the reference path cancels the fractional divider's phase steps.

This is a first cut: every analog block is a transistor circuit, and the whole transistor
loop locks at the typical corner on the fractional channel 7.498 GHz. The sequencer, band
search, LMS, lock detection and register block, the loop model, and several benches are not
built yet; `signoff/pending` lists everything not met or not built, and CI prints it.

## Block diagram

```
 ref 312.5 MHz ─► DTC ─ref_d─► PFD ─up/upb, dn/dnb─► CP ─vctrl─┬─► VCO ─ck─► OUTBUF ─► clkout (20 fF)
                  ▲ dtc[7:0]   ▲      │ │               ▲ icp[7:0]│    ▲ band[3:0] │
                  │            fb     │ └► LOCKWIN ─outwin  │ hold, kmid, kcal   ▼
                  │            │      └──► SIGNFLOP ─early,fired │ LPF (Rz C1 ∥ C2)  DIV2 ─ck2─► MMD (3×DIV23) ─► fb
                  └──────── accumulator (SystemVerilog; clocked by fb, DTC code retimed on ref) ◄─┘ p[2:0]
 BIAS ─► iu (pump unit current); vbs, vbs_lo, vbs_hi (band-search clamp levels) to CP
```

N = 2·(P + c) = 16…24; fout = N·312.5 MHz. Higher vctrl lowers the frequency, so UP
discharges vctrl. The DTC delays ref by (1 − r)·S, S = 2 oscillator periods, so the
fractional divider's early fb edges meet a reference edge moved by the same amount.

| where | what |
|---|---|
| `analog/` | one leaf block a file (`vco`, `outbuf`, `div2`, `div23`, `pfd`, `signflop`, `lockwin`, `cp`, `lpf`, `dtc`, `bias`), and the levels above, `mmd.sp` and `pll.sp` |
| `behavioural/` | stand-ins with the same names and ports, for the behavioural loop |
| `rtl/` | the accumulator (`accum.sv`), the DTC code's retiming into the reference domain (`dtc_sync.sv`), the d_cosim wrapper |
| `benches/` | plain ngspice decks (`ring`, `divider`, `pfd`, `dtc`, `cp`, `bias`), the `loop` command bench (`loop.py`) and the behavioural loop |
| `signoff/` | the locked limits, the project's configuration, the pending list |
| `docs/` | design notes (failures, causes, fixes), the review table R1–R15, plots |
| `doc/design_review.rst` | the cases of the second review of the plan and their state |

## Commands

The tools the project needs: ngspice 45 (with XSPICE d_cosim and OpenVAF's BSIM-CMG), Verilator,
Python 3 with NumPy, GNU make, the ASAP7 kit under `$PDK_ROOT`, and **`signoff`**, the
sign-off command of this machine, which judges every row of the specification. Its last line
is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything
that failed is on `signoff/pending`.

- **Main job:** `make` — the whole transistor loop at the typical corner (`signoff sim
  signoff/ruftxsynth.toml loop --corner tt`): band search and the pump code from the measured
  ring, release at band-search end, the lock, static phase error, UP/DN overlap and power
  (about 65–85 minutes on one core: 1.30 µs of a ~330-device transistor deck at a 3 ps
  largest step, at 2.8 s of the stock ngspice a simulated ns in a 50 ns pilot at tt alone and
  3.9 s in the clean-clone run of commit 3a01194; at ss and ff the bench runs
  only 0.30 µs unless `LOOP_SIM_US` is set; with `LOOP_SIM_US=2.84` set, `make` or
  `signoff sim signoff/ruftxsynth.toml loop --corner ss` runs the longer transient that
  reaches the ss lock and the 128-cycle window after it, in over two hours).
- **Tests:** `make test` — the project's own tests (`tests/run.sh`), the pending list, then the
  whole `signoff run signoff/ruftxsynth.toml` with its wall time (39 minutes on 8 cores with
  the faster ngspice build of earlier design sessions; on the stock build that CI runs, the
  block benches took 20–30 minutes before the loop's runs started in the clean-clone run of
  commit 3a01194, and a 1.30 µs whole-deck run took 84 minutes at ss there). `.ci/run` installs what is missing and calls it.

## Results


CI's `loop` bench runs 1.30 µs at tt and 0.30 µs at ss and ff, sized by CI's 120 minutes on
the stock ngspice (design notes, section on CI's time). The loop figures below come from the
longer 2.84 µs run at a 2 ps step with the faster ngspice build of an earlier session. CI's
own figures stand in its log.

From the whole sign-off run of commit 1d2e1c9 (signoff run signoff/ruftxsynth.toml, 2026-12-21, SIGNOFF OPEN, 2314 s on 8 cores). Worst value at each corner over the row's temperatures and points.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| range_low | ≤ 5.0 GHz | 2.952 | 1.836 | 4.738 | met |
| range_high | ≥ 7.5 GHz | 11.09 | 8.346 | 14.21 | met |
| band_overlap | ≥ 10 % | 45.95 | 26.36 | 61.9 | met |
| divider_fmax | ≥ 7.5 GHz | 27.81 | 27.81 | 27.81 | met |
| pfd_no_overlap | ≤ 0 ps | 0 | 0 | 0 | met |
| pfd_monotonic | ≥ 0.05 | 0.2598 | 0.1701 | 0.7329 | met |
| pfd_gain_ratio | ≥ 0.5 | 1.499 | 1.629 | 1.428 | met |
| sign_flop | ≤ 0 | 0 | 0 | 0 | met |
| lock_window | ≤ 20 ps | 9 | 15 | 0 | met |
| dtc_range | ≥ 400 ps | 761.2 | 1174 | 456.4 | met |
| ref_spur | ≤ -35 dBc | – | – | – | not measured: the refspur bench (PFD, pump and filter in lock with the largest oscillator gain) is not built yet |
| spe_mismatch | ≤ 8 ps | – | – | – | not measured: the offset bench (lock point over 20 fixed delvtrand seeds) is not built yet |
| tran_lock | ≤ 2 us | 1.128 | 1.576 | 0.923 | met |
| typical_lock | ≤ 2 us | 1.128 | – | – | met |
| static_phase_error | ≤ 8 ps | 4.001 | 4.126 | 2.219 | met |
| loop_no_overlap | ≤ 0 ps | 0 | 0 | 0 | met |
| step_agreement | ≤ 20 % | – | – | – | not measured: the step bench and the loop model it compares with are not built yet |
| power | ≤ 30 mW | 1.239 | – | – | met |
| bw_low | ≥ 4.5 MHz | – | – | – | not measured: the loop model (model bench) is not built yet |
| bw_high | ≤ 7.5 MHz | – | – | – | not measured: the loop model (model bench) is not built yet |
| phase_margin | ≥ 55 deg | – | – | – | not measured: the loop model (model bench) is not built yet |
| lock_time | ≤ 2 us | – | – | – | not measured: the loop model with the sequencer, band search and LMS is not built yet |
| jitter | ≤ 5 ps | – | – | – | not measured: the jitter budget (.noise and impulse sensitivity) is not built yet |
| jitter_stretch | ≤ 4 ps | – | – | – | not measured (stretch) |
| frac_spur | ≤ -35 dBc | – | – | – | not measured: the loop model with LMS calibration is not built yet |
| logic_failures | ≤ 0 | – | – | – | not measured: the logic's bench is not built yet; only the accumulator exists |
| logic_coverage | ≥ 90 % | – | – | – | not measured: the logic's bench is not built yet; only the accumulator exists |
| flow_setup | ≥ 0 ns | – | – | – | not measured: the logic's OpenROAD flow is not built yet |
| flow_hold | ≥ 0 ns | – | – | – | not measured: the logic's OpenROAD flow is not built yet |
| flow_drc | ≤ 0 | – | – | – | not measured: the logic's OpenROAD flow is not built yet |
| dtc_range_2x | ≥ 400 ps | 762.9 | 1177 | 457.2 | met (stretch) |
| pfd_monotonic_2x | ≥ 0.05 | 0.7341 | 0.6849 | 0.7491 | met (stretch) |
| pfd_gain_ratio_2x | ≥ 0.5 | 1.691 | 1.88 | 1.568 | met (stretch) |
| ref_spur_2x | ≤ -35 dBc | – | – | – | not measured (stretch) |
| spe_mismatch_2x | ≤ 8 ps | – | – | – | not measured (stretch) |
| bw_low_2x | ≥ 4.5 MHz | – | – | – | not measured (stretch) |
| bw_high_2x | ≤ 7.5 MHz | – | – | – | not measured (stretch) |
| phase_margin_2x | ≥ 55 deg | – | – | – | not measured (stretch) |
| lock_time_2x | ≤ 2 us | – | – | – | not measured (stretch) |
| jitter_2x | ≤ 5 ps | – | – | – | not measured (stretch) |
| frac_spur_2x | ≤ -35 dBc | – | – | – | not measured (stretch) |
| pump_window_lo | ≥ 0 V | 0.07 | 0.03 | 0.07 | met |
| pump_window_hi | ≥ 0 V | 0.065 | 0.055 | 0.065 | met |
| clamp_mid | ≤ 5 mV | 1.002 | 1.716 | 0.6923 | met |
| pfd_freq_detect | ≤ 0 | 0 | 0 | 0 | met |

The table is generated by `benches/results_table.py` from that run's `spec/values.csv`; "–"
is a corner where the row was not measured. Every row whose bench exists is met at every
corner; every row not measured stands on `signoff/pending` with its reason, and so do the
project's own open items (below). Further figures of that run, from the `loop` bench's log:

| corner | band kept (f at vbs) | Kvco of the band | icp | g (codes) | lock_us | window error mean / rms / peak (ps) | power |
|---|---|---|---|---|---|---|---|
| tt | 2 (7.418 GHz, −1.06 %) | 8.31 GHz/V | 28 | 89.39 | 1.128 | −4.00 / 2.54 / 11.5 | 1.24 mW |
| ss | 0 (7.866 GHz, +4.91 %) | 6.76 GHz/V | 25 | 57.98 | 1.576 | −4.13 / 2.60 / 11.9 | 0.81 mW |
| ff | 7 (7.391 GHz, −1.43 %) | 9.17 GHz/V | 32 | 149.0 | 0.923 | −2.22 / 1.53 / 6.78 | 1.99 mW |

Not met, though no locked row reads them yet (all on `signoff/pending`): the oscillator's gain
is 2–3 × the architecture's 1–4 GHz/V, so icp falls to 25–32 codes (3–4 % a step against the
1 % budget); every PFD pulse carries a 10–22 ps stretch, so the PFD's gain near zero is
1.4–1.6 × its ±50 ps gain at ±10 ps and 3.1–3.6 × within ±2 ps (up to 5.2 × with doubled
wire loads; R7 asks ≈ 1), and
`lockwin` flags nearly every cycle; the DTC's INL with doubled wire loads is 1.2–1.9 ps (R9:
1 ps). The lock transient shows a slow tail after a −30 ps overshoot, which the loop model
(not built yet) must explain. The gain-step clamp settles through Rz·C1 in 0.5–1.2 µs, which
band search's counting windows must wait out.


## Control window and pump compliance (R12)

The pump was designed first. The `cp` bench measures, at each corner, the vctrl range over
which UP and DN each stay within ±10 % of their mid-window value and match within ±3 %, at
icp = 40, 128 and 250:

| corner | measured window (V) | over 0.20 … vdd − 0.20 V: worst UP/DN mismatch | worst current deviation | leakage |
|---|---|---|---|---|
| tt (0.70 V, 25 °C) | 0.13 … 0.565 | 0.20 % | 4.98 % | 0.08 nA |
| ss (0.665 V, 125 °C) | 0.17 … 0.52 | 0.99 % | 4.73 % | 0.79 nA |
| ff (0.735 V, −40 °C) | 0.13 … 0.60 | 0.11 % | 5.89 % | 0.14 nA |

(The `cp` bench within the same sign-off run; the project's rows `pump_window_lo` and
`pump_window_hi` hold the margins.)

The planned window, 0.20 V to vdd − 0.20 V, lies inside the measured one at every corner, so
it stands, and the ring's bands were sized to it.

## Plots

- `docs/plots/tuning_tt.png`: the ring's tuning curves at tt, 25 °C (generator
  `benches/plot_ring.py`, data `docs/plots/tuning_tt.csv` from a `ring` bench run at tt,
  25 °C of the same `analog/vco.sp`).
- `docs/plots/lock_tt.png`: the whole transistor loop's lock at tt (generator
  `benches/plot_lock.py`, data from the `loop` bench at tt within the sign-off run of
  commit 1d2e1c9 named above).

## Design documents

The specification, the architecture and the design review of the plan are the project's
inputs. `docs/design-notes.md` keeps each design failure met, with its cause and fix, and the
whole-deck pilot (R11). `docs/review.md` maps R1–R15 to the runs that cover them.
