Design review: findings and their state
=======================================

Every finding of the design review (the first reading of the plan, the review of the first
loop as built and the review of the revised plan) and the five cases of the second review of
the plan, each with the case that fails, its severity, the fix (or the reason for none), the
test or run that covers it, and its state. Severity: *high* fails a binding row on some chip
or corner, *medium* eats a budget's margin, *low* costs time or clarity. A state names the run
that shows it; "open" items stand on ``signoff/pending`` under the key given.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 25 20 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - R1
     - fb is early by r·S on fractional channels; delaying ref by r·S doubles the error
     - high
     - the DTC delays ref by (1 − r)·S, dtc = g·(1 − r) from the carry's own update
     - ``tests/test_accum``; ``settle`` on P = 11, fraction 0.618; the model's DTC assertion
     - @R1@
   * - R2
     - lock from sign runs never declares lock with a static offset, or declares it falsely
     - high
     - a lock-window detector; lock after 64 clean cycles; loss on 16 in 64 or a count off by 2
     - ``lock_window`` row; the logic bench's constant-sign case
     - @R2@
   * - R3
     - LMS fed by a separate arbiter rests in a dead band
     - medium
     - the sign is which of UP and DN fired (``signflop``)
     - ``sign_flop`` row; ``offset`` bench
     - @R3@
   * - R4
     - gain calibration after band search overruns the 2 µs lock
     - high
     - the gain step is the last step of band search; relock reuses the stored entry
     - ``lock_time``, ``tran_lock``
     - @R4@
   * - R5
     - Δcount of 7–20 counts gives ±5–30 % gain error
     - high
     - ≥ 4096-cycle windows, Δcount ≥ 100, 8-bit pump code
     - the logic's gain step; ``bw_low``, ``bw_high``
     - @R5@
   * - R6
     - C2 = C1/12 leaves < 55° of margin
     - high
     - C2 ≤ C1/20; crossover 3.85 MHz
     - ``phase_margin``, ``bw_*``
     - @R6@
   * - R7
     - the PFD's small-signal gain sets the bandwidth, not its ±50 ps gain
     - medium
     - the model uses the measured charge(error) curve at the lock point
     - ``pfd`` bench slope ratios; ``bw_low``
     - @R7@
   * - R8
     - a comparison-only band search leaves the target a band step off
     - medium
     - the band and its neighbour counted over 512 cycles, the nearer kept; ≥ 30 % overlap
     - ``band_overlap``; the logic bench's band search; the model's band-edge channels
     - @R8@
   * - R9
     - a 1.5 ps DTC bow misses the fractional spur
     - medium
     - INL ≤ 1 ps; the code's fraction noise-shaped
     - ``dtc`` bench INL; ``frac_spur``
     - @R9@
   * - R10
     - the whole-deck run is too long for CI
     - high
     - split runs; faults aim at short benches
     - CI log's wall time and cost
     - @R10@
   * - R11
     - run lengths in minutes can't be trusted on a shared machine
     - low
     - timed pilots; runs sized by simulated time; limits by count
     - the design notes' pilots and each bench's minutes a corner
     - @R11@
   * - R12
     - the pump may lose compliance at the window's ends at ss
     - high
     - the pump designed first; its window fixes the bands
     - ``pump_window_lo``, ``pump_window_hi``
     - @R12@
   * - R13
     - P = 12 with a fraction silently drops the carry
     - medium
     - the register block refuses it (error bit, nothing changed)
     - the logic bench's register-misuse case
     - @R13@
   * - R14
     - the reference spur at the largest Kvco
     - high
     - ripple ≤ 2.5 mV at the largest Kvco
     - ``ref_spur`` (``refspur`` bench)
     - @R14@
   * - R15
     - g starts up to ±45 % off; LMS too slow for the lock budget
     - medium
     - gear-shifted μ
     - ``lock_time`` at ss and ff on fractional channels
     - @R15@
   * - R16
     - the whole deck cannot reach lock at every corner in CI
     - high
     - ``settle`` and ``cycles`` at every corner; ``loop`` a make target
     - ``tran_lock``, ``static_phase_error``, ``lock_cycles_count``, ``lock_cycles_sign``, ``power``
     - @R16@
   * - R17
     - block benches take 16–30 minutes a corner
     - high
     - search only what a row needs; fewer points away from zero
     - each bench's minutes a corner in the design notes
     - @R17@
   * - R18
     - blocks driven by ideal sources with wrong edges and loads
     - medium
     - real previous stages, real next stages, bias from ``bias``
     - the ``pfd``, ``pfdfreq``, ``divider`` benches
     - @R18@
   * - R19
     - the oscillator's fixed-header bias is a slow doublet inside the loop bandwidth
     - high
     - vbf from a low impedance
     - the oscillator-alone step run in the design notes; ``lock_time``
     - @R19@
   * - R20
     - the PFD's stretch makes its gain near zero 1.4–3.6 × its ±50 ps gain
     - high
     - the model takes the measured charge(error) table; the PFD made linear through zero
     - ``bw_high``, ``phase_margin`` with the measured table; ``pfd`` slope ratios
     - @R20@
   * - R21
     - the lock window is an error window of ±0–2 ps and never declares lock
     - high
     - the window set on the phase error, 12–20 ps
     - ``pfd`` bench's window_err_ps; the logic bench's 2 ps case; ``lock_time``
     - @R21@
   * - R22
     - Kvco of 3.5–12.5 GHz/V puts the pump code at 25–32 (3–4 % a step)
     - medium
     - a finer pump LSB or a smaller Kvco per band
     - ``bw_*`` with code quantisation; ``ref_spur``
     - @R22@
   * - R23
     - the gain step's ΔV from a separate copy of iu, and one-device DAC bits
     - high
     - the pump's own core current at the trial code through Rcal; SAR on the code
     - the ``cp`` bench's gain-step rows; ``offset`` bench
     - @R23@
   * - R24
     - the bandwidth split had no PFD term; integer channels sit at the PFD's zero
     - high
     - PFD linear through zero; crossover 3.85 MHz; integer channels in the model
     - ``bw_low``, ``bw_high`` on integer and fractional channels
     - @R24@
   * - R25
     - p and the DTC code one cycle late; neither run sees a wrap
     - high
     - constrained paths; ``settle`` at fraction 0.618; ``cycles`` across a carry change
     - ``lock_cycles_count``; ``static_phase_error``; ``flow_setup``
     - @R25@
   * - R26
     - noise at the PFD makes the lock flag wait or loss of lock trip
     - high
     - window 12–20 ps; per-cycle error budgeted; seeded noise in the model
     - ``lock_time`` with noise; window_err_ps
     - @R26@
   * - R27
     - the runs' budget did not close
     - high
     - deck ≤ 400 devices; ``cycles`` judges the sign of each cycle's charge; ≤ 180 core-minutes
     - CI's wall time and cost; ``lock_cycles_sign``
     - @R27@
   * - R28
     - the filter settles through (Rz + Rcal)·C1 between gain-step trials and after them
     - high
     - a switch bypasses Rz while hold is high; counts wait for the clamp
     - the ``cp`` bench's settling; the logic bench's band-search timing; ``settle``
     - @R28@
   * - case 1
     - LMS on the 1 MHz spur channels can drive g the wrong way
     - high
     - the regressor is the residue through the loop's error transfer, multi-bit, zero-mean; g held in integer mode
     - the logic bench's LMS cases; ``frac_spur``
     - @C1@
   * - case 2
     - a relock after temperature drift retries a band that can't reach the channel
     - high
     - a failed relock reruns band search and the gain step
     - the logic bench's drift case
     - @C2@
   * - case 3
     - bands chosen at vbs_lo, not at the window's middle
     - high
     - the clamp's middle state (kmid) at vbs for band search and release
     - ``clamp_mid``
     - @C3@
   * - case 4
     - the model's channels test only five frequencies
     - medium
     - both ends of every band's selection range at each corner
     - the ``model`` bench's channel list
     - @C4@
   * - case 5
     - the gain step relies on two copies of iu matching
     - high
     - the pump's own core current through Rcal
     - the ``cp`` bench's gain step; ``offset``
     - @C5@
