# Review table: findings R1–R15 and what covers them

The design review of the plan found R1–R15 (the design review, table of findings). This is the
project's own table: for each finding, the test or run that shows it fixed, and its status now.
"Covered" means the named run exists in the project and was run as stated in the README's
results; "open" means the covering run is not built yet (its key on `signoff/pending` is given).

| id | finding, short | covered by | status |
|---|---|---|---|
| R1 | DTC polarity: fb early by r·S, so ref is delayed by (1 − r)·S | `rtl/accum.sv` computes dtc = g·(1 − r) from the same update as the carry, noise-shaped; `tests/test_accum` checks the code against that formula; the `loop` bench locks the transistor loop on the fractional channel N = 2·11.9968 (7.498 GHz) with the DTC in the path | covered for the transistor lock: the `loop` bench locked on 7.498 GHz at tt, ss and ff in its 2.84 µs run of commit 1d2e1c9; CI's run is 1.30 µs at tt and 0.30 µs at ss and ff (README, Results); the model assertion and `frac_spur` wait for the model (`model`) |
| R2 | lock detection on a lock-window detector, not on sign runs | `lockwin` transistor block; `pfd.window_ps` row | block built; its pulse window (4 ps at tt) meets the row, but with the PFD's pulse stretch it is an error window of only ±0–2 ps, so it flags almost every cycle: open (`lockwin-window`); the logic's lock detector and its constant-sign case are open (`logic-lock-detect`) |
| R3 | LMS sign from which of UP/DN fired, offset ≤ 0.5 ps | `signflop` transistor block; `sign_flop` row | block built: the `pfd` bench counts 0 sign errors at tt with the third-cut PFD; the offset bench and the model are open (`bench-offset`, `model`) |
| R4 | gain calibration inside band search, not after it | the `loop` bench counts lock from band-search end, with the pump code chosen by the gain step before release | emulated in the bench's Python; the logic is open (`logic-band-search`) |
| R5 | Δcount ≥ 100 at the lowest-gain band; ΔV symmetric about vbs; icp 8 bits | the `loop` bench prints dcount over 8192 cycles and the chosen icp (8 bits) | printed by the loop bench at each corner; the model's per-corner print is open (`model`) |
| R6 | C2 ≤ C1/20, crossover ≈ 3.7 MHz for 6 MHz −3 dB | `analog/lpf.sp` (C2 = C1/20) and the calibration constant in `benches/loop.py` (crossover 3.7 MHz) | sized: C2 = C1/20 (2 pF, 40 pF, Rz 5 kΩ) and the pump code set for a 3.7 MHz crossover from the measured gain; `phase_margin` and `bw_*`, which show it, wait for the model (`model`) |
| R7 | PFD small-signal gain at ±2–10 ps ≥ 0.9 × gain at ±50 ps | the `pfd` bench prints `small_signal_ratio` beside `gain_ratio` | printed by the pfd bench: 1.4–1.6 at ±10 ps and 3.1–3.6 within ±2 ps at tt/ss/ff with the third-cut PFD, i.e. the gain near zero is too HIGH (the pulse stretch): open (`pfd-stretch`) |
| R8 | band search keeps the nearer of the band and its neighbour; ≥ 30 % overlap | `benches/loop.py` `choose_band` (tested in `tests/test_loop_bench.py`); `band_overlap` row from the ring bench | covered in the bench; the logic is open (`logic-band-search`) |
| R9 | DTC INL ≤ 1 ps; the DTC code's fraction noise-shaped | the `dtc` bench prints `inl_ps`; `rtl/accum.sv` shapes the fraction (first order) | INL 0.68–0.73 ps at the plain loads (`dtc` bench, tt/ss/ff), 1.2–1.9 ps with doubled wire loads (open, `dtc-inl-2x`); the code's fraction is shaped; `frac_spur` waits for the model |
| R10 | whole deck split into `loop` and `step`; faults aim at block benches | `loop` bench exists; `step` is open (`bench-step`); no fault yet (`faults`) | partly covered: the `loop` bench runs at every corner and the CI log shows the sign-off run's wall time; the run's length (1.30 µs at tt, 0.30 µs at ss and ff) is sized by CI's 120 minutes on the stock ngspice, whose time is over the architecture's 40 minutes a corner (`ci-time`); `step` and the faults are open |
| R11 | time a pilot of the whole deck; budget runs by time points | the pilots are recorded in the design notes (the whole-deck pilot, and the stock-build pilot in the section on CI's time); the loop run is sized by simulated time (1.30 µs) and a fixed maximum step (3 ps) | covered; the time budget itself is not met (`ci-time`) |
| R12 | design the pump first; its compliance at ss fixes the window | the `cp` bench (`benches/cp_compliance.sp`) measures the window at ss; README records it beside the window | covered: the measured window contains 0.20 … vdd − 0.20 V at tt, ss and ff (README, Control window), held by the project's rows `pump_window_lo` and `pump_window_hi` |
| R13 | P = 12 with a fraction refused by the register block | the accumulator forces c = 0 at P = 12; the register block's refusal is open | open (`logic-registers`) |
| R14 | reference-spur ripple ≤ 2.5 mV at the largest Kvco | `ref_spur` row | open (`bench-refspur`) |
| R15 | gear-shifted μ so that g settles inside the lock budget | `lock_time` at ss and ff on fractional channels | open (`logic-lms`, `model`) |
