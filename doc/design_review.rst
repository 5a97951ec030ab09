Design review: findings and their state
=======================================

Every finding of the design review (the first reading of the plan, the review of the first
loop as built, the review of the revised plan, the review of the loop with its logic, model
and corners, and the review of the loop around the relay as built) and the five cases of the
second review of the plan, each with the case that fails, its severity, the fix (or the reason for none), the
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
     - fixed: ``settle`` locks on P = 11, fraction 0.618 and ``cycles`` holds count and sign across a carry change at tt, ss, ff; the model's ±1 LSB assertion fails at 0.0032 and 0.9968 from the DTC's INL (open, ``model-dtc-identity``)
   * - R2
     - lock from sign runs never declares lock with a static offset, or declares it falsely
     - high
     - a lock-window detector; lock after 64 clean cycles; loss on 16 in 64 or a count off by 2
     - ``lock_window`` row; the logic bench's constant-sign case
     - logic fixed: the logic bench's lock-rule cases (64 and 63 clean cycles, 16 in 64, constant sign) pass; the transistor lock window under repair, ``lock_window`` open
   * - R3
     - LMS fed by a separate arbiter rests in a dead band
     - medium
     - the sign is which of UP and DN fired (``signflop``)
     - ``sign_flop`` row; ``offset`` bench
     - fixed in circuit: ``sign_flop`` met at every corner; the offset bench is open (``bench-offset``)
   * - R4
     - gain calibration after band search overruns the 2 µs lock
     - high
     - the gain step is the last step of band search; relock reuses the stored entry
     - ``lock_time``, ``tran_lock``
     - fixed: the gain step ends band search in the logic; ``settle`` counts lock from band-search end; the datasheet's integration sequence gives power-up to lock without noise (135.5 / 136.2 / 135.2 µs at tt / ss / ff: the model's release in the clean-clone run of 37b10a8 plus the ``settle`` lock); ``lock_time`` open (the lock window)
   * - R5
     - Δcount of 7–20 counts gives ±5–30 % gain error
     - high
     - ≥ 4096-cycle windows, Δcount ≥ 100, 8-bit pump code
     - the logic's gain step; ``bw_low``, ``bw_high``
     - fixed: 4096-cycle counts, K = 167, Δcount 164–169 at tt, ss, ff (``cycles``, the gain-step runs)
   * - R6
     - C2 = C1/12 leaves < 55° of margin
     - high
     - C2 ≤ C1/20; crossover 3.85 MHz
     - ``phase_margin``, ``bw_*``
     - sized: C2 = C1/20, crossover 3.85 MHz; ``phase_margin`` measured 40–50° and open for the PFD's gain near zero (R20)
   * - R7
     - the PFD's small-signal gain sets the bandwidth, not its ±50 ps gain
     - medium
     - the model uses the measured charge(error) curve at the lock point
     - ``pfd`` bench slope ratios; ``bw_low``
     - measured: the ``pfd`` bench prints slope ratios at ±1, ±2, ±5, ±10 ps, and the model uses the measured table; open with R20
   * - R8
     - a comparison-only band search leaves the target a band step off
     - medium
     - the band and its neighbour counted over 512 cycles, the nearer kept; ≥ 30 % overlap
     - ``band_overlap``; the logic bench's band search; the model's band-edge channels
     - fixed: ``band_overlap`` met (28.4 % least, at ss 125 °C); the logic bench checks the nearer band; the model runs band-edge channels
   * - R9
     - a 1.5 ps DTC bow misses the fractional spur
     - medium
     - INL ≤ 1 ps; the code's fraction noise-shaped
     - ``dtc`` bench INL; ``frac_spur``
     - INL 0.68–0.73 ps at the plain loads (``dtc``); 1.2–1.9 ps doubled (open, ``dtc-inl-2x``); the code's fraction is shaped
   * - R10
     - the whole-deck run is too long for CI
     - high
     - split runs; faults aim at short benches
     - CI log's wall time and cost
     - fixed by R16 and R27: the whole deck runs in CI only as ``cycles`` and ``step`` (0.20 µs, 10.2 minutes a corner in the clean-clone run of e8c0aa2); the faults aim at block benches or the model: the PFD fault reruns the short ``pfdzero`` bench (1.8 core-minutes), the filter fault the model (9.9), in the clean-clone run of e8c0aa2
   * - R11
     - run lengths in minutes can't be trusted on a shared machine
     - low
     - timed pilots; runs sized by simulated time; limits by count
     - the design notes' pilots and each bench's minutes a corner
     - fixed: every run sized by simulated time or count; each bench's minutes a corner in the design notes
   * - R12
     - the pump may lose compliance at the window's ends at ss
     - high
     - the pump designed first; its window fixes the bands
     - ``pump_window_lo``, ``pump_window_hi``
     - fixed: ``pump_window_lo``, ``pump_window_hi`` met at tt, ss, ff
   * - R13
     - P = 12 with a fraction silently drops the carry
     - medium
     - the register block refuses it (error bit, nothing changed)
     - the logic bench's register-misuse case
     - fixed: the logic bench's register-misuse case (P = 12 with a fraction refused, error bit set, nothing changed)
   * - R14
     - the reference spur at the largest Kvco
     - high
     - ripple ≤ 2.5 mV at the largest Kvco
     - ``ref_spur`` (``refspur`` bench)
     - fixed: the ``refspur`` bench (transistor reference path and filter in lock at the largest measured Kvco on an integer channel, behavioural oscillator and divider) gives −124.2 / −89.7 / −114.9 dBc at tt / ss / ff (−127.2 / −99.6 / −134.0 with doubled loads) in the clean-clone run of 187148e; the ripple at fref is the pump's net charge while the loop still settles, not a mismatch spike (design notes, reference-spur bench)
   * - R15
     - g starts up to ±45 % off; LMS too slow for the lock budget
     - medium
     - gear-shifted μ
     - ``lock_time`` at ss and ff on fractional channels
     - gear-shifted μ built and checked in the logic bench; ``lock_time`` at ss and ff open (the lock window)
   * - R16
     - the whole deck cannot reach lock at every corner in CI
     - high
     - ``settle`` and ``cycles`` at every corner; ``loop`` a make target
     - ``tran_lock``, ``static_phase_error``, ``lock_cycles_count``, ``lock_cycles_sign``, ``power``
     - fixed: in the clean-clone run of f03efc8 (161.0 core-minutes, 1724 s on 8 cores) ``settle`` meets ``tran_lock`` (0.72 / 1.37 / 0.40 µs) and ``static_phase_error`` (2.2 / 0.5 / 0.6 ps) at tt / ss / ff, ending each run once its window is complete (11.2 / 19.4 / 8.2 minutes); ``cycles`` meets count, sign and power; both take band and code from the logic's RTL (see README, Results); ``loop`` is ``make lock-full``
   * - R17
     - block benches take 16–30 minutes a corner
     - high
     - search only what a row needs; fewer points away from zero
     - each bench's minutes a corner in the design notes
     - fixed: divider 2.3–2.5, pfdfreq 3.3–3.4, pfd 4.8–5.5, ring 0.5–1.2, dtc 2.0–2.1, cp 3.8–4.8 minutes a run in the clean-clone run of commit f03efc8 (design notes); a pfd deck with short steps only at the edges (2.1–2.5 minutes at tt and ss) stopped at ff and did not land
   * - R18
     - blocks driven by ideal sources with wrong edges and loads
     - medium
     - real previous stages, real next stages, bias from ``bias``
     - the ``pfd``, ``pfdfreq``, ``divider`` benches
     - fixed: ``pfd``, ``pfdfreq`` and ``divider`` drive and load their blocks through real stages with the bias cell; the moved figures are in the design notes (the PFD's dead zone and the lock window's fault came out of it)
   * - R19
     - the oscillator's fixed-header bias is a slow doublet inside the loop bandwidth
     - high
     - vbf from a low impedance
     - the oscillator-alone step run in the design notes; ``lock_time``
     - fixed: vbf from a 502 Ω divider (pole 110–250 MHz); the step run shows no slow part (design notes)
   * - R20
     - the PFD's stretch makes its gain near zero 1.4–3.6 × its ±50 ps gain
     - high
     - the model takes the measured charge(error) table; the PFD made linear through zero
     - ``bw_high``, ``phase_margin`` with the measured table; ``pfd`` slope ratios
     - open: three recorded attempts at a PFD linear through zero kept none (design notes, PFD through zero): without a full-swing stage a ±4 ps dead zone; with it a 10–18 ps stretch and the jump (jump_ps 2.78 / 0.64 / 5.62, linear_dev_max 3.6 / 2.9 / 3.8 at tt / ss / ff); sequential pulses remove the jump (0.39 ps) but carry 18–35 ps pulses on both sides; the loop-gain calibration with the PFD in it is not built (``pfd-stretch``, ``pfd-gain-cal``)
   * - R21
     - the lock window is an error window of ±0–2 ps and never declares lock
     - high
     - the window set on the phase error, 12–20 ps
     - ``pfd`` bench's window_err_ps; the logic bench's 2 ps case; ``lock_time``
     - open: the logic bench's 2 ps case never locks (met); ``lock_window`` is met, but the error window is ±1.9 / 2.8 / 1.0 ps; with the PFD's stretch a 12 ps error window would count pulses of 22–30 ps, so it and ``lock_window`` cannot both hold until the stretch is ≤ 8 ps (``lockwin-window``)
   * - R22
     - Kvco of 3.5–12.5 GHz/V puts the pump code at 25–32 (3–4 % a step)
     - medium
     - a finer pump LSB or a smaller Kvco per band
     - ``bw_*`` with code quantisation; ``ref_spur``
     - open: codes 25–36, 3–4 % a step (``vco-gain``, ``dac-step``); the reference spur does not need a finer LSB: ``ref_spur`` is met by over 50 dB (``refspur`` bench)
   * - R23
     - the gain step's ΔV from a separate copy of iu, and one-device DAC bits
     - high
     - the pump's own core current at the trial code through Rcal; SAR on the code
     - the ``cp`` bench's gain-step rows; ``offset`` bench
     - fixed in circuit for the DN side; open under mismatch: the ``offset`` bench over 20 delvtrand seeds finds the loop-gain error after the gain step 86.5 % worst at tt and 54 % at ss, from the UP source's mismatch, which the gain step does not see (``gain-step-up-side``, ``dac-mismatch``)
   * - R24
     - the bandwidth split had no PFD term; integer channels sit at the PFD's zero
     - high
     - PFD linear through zero; crossover 3.85 MHz; integer channels in the model
     - ``bw_low``, ``bw_high`` on integer and fractional channels
     - open: integer and fractional channels in the model, crossover 3.85 MHz; the PFD's gain near zero stays 1–2.8 × the pump's current after three attempts (``pfd-gain-cal``)
   * - R25
     - p and the DTC code one cycle late; neither run sees a wrap
     - high
     - constrained paths; ``settle`` at fraction 0.618; ``cycles`` across a carry change
     - ``lock_cycles_count``; ``static_phase_error``; ``flow_setup``
     - fixed in the runs: ``settle`` at 0.618 and ``cycles`` across a carry change at every corner; the flow constrains p within 0.9 ns after fb and the fb-to-ref-fall path within 0.9 ns; its judge, by hand on the routed result of commit cc10673, gave +0.332 / +0.620 ns for p and +1.204 / +1.379 ns for the DTC code at the slow / fast Liberty corners, setup +0.094 ns and hold +0.018 ns worst; the flow's run (39 minutes) is outside the sign-off run, so ``flow_setup`` is open (``ruftxsynth:spec:flow_setup``, ``accum-p-path``)
   * - R26
     - noise at the PFD makes the lock flag wait or loss of lock trip
     - high
     - window 12–20 ps; per-cycle error budgeted; seeded noise in the model
     - ``lock_time`` with noise; window_err_ps
     - built, open in its outcome: the jitter budget sizes the PFD-referred random error (σ 1.79 / 2.17 / 1.00 ps at tt / ss / ff) and the model's loop around the RTL carries it as a seeded per-cycle error; with it the lock flag rises on no channel at tt and on few at ss and ff, because the lock window's error window is ±1–3 ps (``lockwin-window``, ``ruftxsynth:spec:lock_time``)
   * - R27
     - the runs' budget did not close
     - high
     - deck ≤ 400 devices; ``cycles`` judges the sign of each cycle's charge; ≤ 180 core-minutes
     - CI's wall time and cost; ``lock_cycles_sign``
     - fixed in part: ``cycles`` judges the sign of each cycle's charge; the deck is 333 devices; the PFD fault moved to the short ``pfdzero`` bench; with every block run simulated by its own bench (the block cache is out, R38) the clean-clone run of bdf4f83 cost 207.8 core-minutes and 2044 s of ``signoff run`` on 8 cores, over the 180 in all and the 140 for today's benches (open, ``ci-cost``; 167.7–214.5 with the cache); ``settle`` at tt and ss 11.9 and 20.9 minutes against 10 (open, ``settle-time``: three recorded attempts, and the ss run's length is the loop's acquisition from half a band step); ``step`` 9.6–9.7 minutes a run; every bench's time-out at least three times its longest run (settle 80, step 50, model 20)
   * - R28
     - the filter settles through (Rz + Rcal)·C1 between gain-step trials and after them
     - high
     - a switch bypasses Rz while hold is high; counts wait for the clamp
     - the ``cp`` bench's settling; the logic bench's band-search timing; ``settle``
     - fixed: the Rz bypass (``rz_bypass_ron`` ≤ 0.065 of Rz) and the logic's settle waits; C1 within 1 mV in 167–617 ns after a kstep change (``cp`` bench)
   * - R29
     - near zero the PFD with the pump is a relay, so the loop's gain in lock is about twice the gain step's aim and a noise-free slope at the balance point is no bandwidth
     - high
     - the bandwidth rows read from the model's time-domain loop with its noise (a small reference phase modulation, lock-in, −3 dB); the linear loop with the PFD's effective gain over the error in lock, within 15 %
     - ``bw_low``, ``bw_high``, ``phase_margin`` from the model at tt, ss, ff; the model's reference-modulation runs (``signoff sim signoff/ruftxsynth.toml model --corner C`` at 8a141bd, tt, ss, ff with doubled-load twins; the same figures in the clean-clone run of ae02abd)
     - fixed in its reading, open in its outcome: ``bw_low``, ``bw_high`` and ``phase_margin`` read the loop in lock on the tracking codes with the noise where it enters (time domain on four channels a corner, the effective-gain loop on the rest, within −5.1 to +7.5 % of each other): 7.09–9.09 / 5.09–8.45 / 8.35–9.95 MHz, least margin 63.0 / 61.4 / 65.0° at tt / ss / ff (the clean-clone run of c2cac4f); ``bw_low`` and ``phase_margin`` met, ``bw_high`` missed (R31)
   * - R30
     - a tracking code computed from the gain step's code uses other DAC bits and is divided again at every relock
     - high
     - two calibrated codes a band (acquisition at K, tracking at the tracking target), both in the pump table; every entry into acquisition loads the one, every lock the other
     - the logic bench's loss-and-relock cases; ``cp`` at the tracking codes; ``offset`` at the tracking code
     - built in part (``two-codes``): the gain step runs its successive approximation at K = 167 and at K_t = 88 and writes both codes to the band's entry; every entry into acquisition loads the acquisition code, every lock the tracking code (the logic bench's three loss-and-relock cycles with auto_relock on, off and frozen, 33 cases passed, in the clean-clone run of c2cac4f); the ``cp`` bench's DAC sweep covers codes 10–110 at every corner, monotonic, with steps of 5.9–10.2 % at the tracking codes against 3 % (``dac-step``); the pump's finer unit current (tracking codes 12–17, not ≥ 34) and ``settle``'s switch at the flag are not built
   * - R31
     - the relay's factor spreads ±14 % over corners and noise, so no constant tracking target closes the bandwidth budget's worst product
     - high
     - a constant target for the nominal corners, the product kept open; a closed-loop calibration of the loop gain with the PFD in it, in the background after lock
     - the model's ``bw_*`` with the noise ±30 % and with the ``offset`` bench's PFD tables
     - open (``pfd-gain-cal``, ``kt-spread``, ``bw-budget-r31``): one K_t = 88, the least that keeps ``bw_low`` met; the relay factor 2.10–2.38 plain, 3.01–3.42 with doubled loads; the loop in lock reads 5.09–9.95 MHz over the corners, so ``bw_high`` misses (the clean-clone run of c2cac4f)
   * - R32
     - the model draws the budget's noise as white error at the PFD, though 99 % of its variance enters inside the loop
     - high
     - each source where it enters, seeded: the ring's as oscillator phase, the pump's and Rz's at vctrl, the rest at the PFD
     - the model's error autocorrelation and block-count histogram at each corner; ``bw_*`` and ``lock_time`` from those runs (model runs at 8a141bd, tt, ss, ff; the same figures in the clean-clone run of ae02abd)
     - built in the rows (``model-noise-entry`` open for the first RTL pass): the bandwidth's runs, the 104 acquisitions a corner and the lock pass that gives ``lock_us`` carry each source where it enters; in lock the error's autocorrelation at lag 1 is 0.79–0.86 on integer channels, 0.2–0.5 on the band-edge and fractional ones; the 10⁵-block histograms run outside CI (``python3 -m model.lockrule RUN/C OUT hist 72 100000``, 3.0–3.9 minutes a corner; design notes, the loop model)
   * - R33
     - a lock rule on one block of M in-window cycles flags lock in acquisition, and a loss threshold at 3σ of the count gives thousands of false losses a second
     - high
     - lock after two qualifying blocks in a row; L from a false-loss rate of at most one a day; M and L checked with doubled loads and over the ``offset`` bench's seeds
     - ≥ 100 seeded acquisitions a corner in the model; the locked block histogram over ≥ 10⁵ blocks; ``lock_time``
     - built, open in its outcome (``lock-rule-L``, ``lock-rule-M-2x``, ``lock-within-0.4us``, ``lock-acq-wrap``, ``pfd-window-bisect``): two qualifying blocks of M = 36 in a row declare lock, L = 0 (no L ≥ 1 keeps to one false loss a day at every corner: 236 / 43.5 / 7.1 a day at L = 1), loss on the fb count; the logic bench's M / M − 1 and L / L − 1 cases pass; ``lock_time`` 2.87 µs at tt, not printed at ss and ff where the flag rises between wraps on a channel near an integer (the clean-clone run of c2cac4f)
   * - R34
     - band search ends at vbs, up to half a band step from the lock point: the loop acquires from there, so ``settle`` locks at 1.37 µs at ss and ``lock_time`` reads 2.87 µs at tt
     - high
     - band search ends at the measured lock voltage (the preset) held with the Rz bypass closed, and the release restarts the divider and the accumulator in phase (R40–R42)
     - ``lock_time`` and ``tran_lock`` at tt, ss, ff; the model's acquisitions (entry into ±20 ps); ``settle``'s minutes a run
     - open, not built (``preset``, ``lock_time``, ``settle-time``)
   * - R35
     - on fractional channels near an integer the counting flag rises between wraps before 64 cycles within ±20 ps (ss and ff), so ``lock_time`` misses there
     - high
     - a coarse window at 20 ps of error that disqualifies a block; with the DTC's gain set before release (R43) it alone guarantees the 64 cycles
     - the model's assertion on every channel and ≥ 100 seeded acquisitions a corner; a logic-bench case with one cycle past the coarse window
     - open, not built (``lock-acq-wrap``, ``lock_time``: "flag before lock" at ss and ff in the clean-clone run of c2cac4f)
   * - R36
     - from −1 to 0 ps neither UP nor DN moves charge, so ``pfd_monotonic`` misses and some ``offset`` seeds have no lock point
     - high
     - an arbiter PFD: exactly one of UP or DN fires every cycle, so the charge steps across zero with no gap
     - ``pfd_monotonic`` and ``sign_flop`` at tt, ss, ff and with doubled loads; ``spe_mismatch`` over every seed
     - open, not built (``pfd_monotonic``, ``spe_mismatch``)
   * - R37
     - one K_t cannot hold the bandwidth: the gain step's secant is taken at vbs, away from the lock point, and the tracking codes 12–17 step 6–10 %
     - high
     - tracking codes ≥ 34 on a finer pump unit, the secant taken at the lock point (R34), and a background trim of the loop gain with the PFD in it
     - ``bw_low``, ``bw_high``, ``phase_margin`` at tt, ss, ff; the K_t spread the model prints; the trim's convergence
     - open, not built (``bw_high``, ``kt-spread``, ``dac-step``, ``pfd-gain-cal``)
   * - R38
     - the block cache hands one bench's ngspice block runs to later benches and to the faults' reruns, so a figure may come from a simulation its own bench never ran
     - high
     - the cache out: each figure from its own bench's simulation in that run; the cost cut by the design (R34)
     - no cache in the tree; the clean-clone log with every block run simulated; the cost within the budget
     - fixed: benches/blockcache.py removed; every block run is simulated by the bench that reads it, and the clean-clone run of bdf4f83 gave every row the value it had with the cache, at 207.8 core-minutes (the cost stays open, ``ci-cost``)
   * - R39
     - the logic's flow stands outside the sign-off run, so ``flow_setup``, ``flow_hold`` and ``flow_drc`` are not measured and the layout fault never runs in CI
     - high
     - the flow inside the run within its budget (for example synchronous resets behind the synchroniser: no tie cells); the kit cells' DRC markers named with their count, the layout's own at 0
     - ``flow_setup``, ``flow_hold`` in the clean-clone run; the layout fault caught in CI
     - open, not built (``flow_setup``, ``flow_hold``, ``flow_drc``)
   * - R40
     - a preset on kstep only raises vctrl, so at ss about 35 % of the range (6.69–7.14 GHz among it) would have no band
     - high
     - a settable clamp reference over the whole window (a monotonic voltage DAC); the preset is that reference, two-sided
     - the model's band search on channels every 10 MHz from 5.0 to 7.5 GHz at tt, ss, ff; each band's frequency at vbs from the ring bench
     - open, not built (``preset``)
   * - R41
     - a preset extrapolated from the gain step's secant leaves the ring 0.46–2.3 % fast, and a preset code on the pump DAC brings back its bits' mismatch
     - high
     - the preset measured by successive approximation on the reference until the 4096-cycle count meets the channel's target within 1; the gain step then runs from that base
     - the model's preset frequency error (≤ 0.5 %) on every channel and corner; ``offset``'s loop-gain error from a preset base
     - open, not built (``preset``)
   * - R42
     - restarting only the divider at release leaves the first comparison up to −550 ps off at ss (the DTC's delay at g's reset)
     - high
     - the release restarts the divider and the accumulator's first update on ref_d's edge
     - the first cycle's error at release in the model and ``settle`` at every corner
     - open, not built (``preset``)
   * - R43
     - waiting for LMS's last gear cannot fit 2 µs on the 1 MHz-spur channels (8.0–8.4 µs measured): g must move far from its reset
     - high
     - the DTC's gain set in the foreground before release to ±3 % (a modulus step paired with a DTC step, successive approximation on the sign flop); LMS starts in its last gear
     - the model's seeded acquisitions from power-up on P = 8…11 at 0.0032 and 0.9968: ``lock_us`` ≤ 2; a logic-bench case of the DTC gain step
     - open, not built (``dtc-gain-fg``, ``lock_time``)
   * - R44
     - without the cache today's benches cost 194–222 core-minutes and the flow 40–47 minutes on one thread, so the budget of 180 in all cannot hold
     - medium
     - today's benches ≤ 180 core-minutes, the flow and its fault ≤ 60, ≤ 60 minutes of wall time on 8 cores; benches that need the same block runs merged
     - the clean-clone log: the cost by ``run_minutes.py`` with the flow inside and no cache
     - open (``ci-cost``): 207.8 core-minutes without the cache in the clean-clone run of bdf4f83; the flow stays outside the run
   * - case 1
     - LMS on the 1 MHz spur channels can drive g the wrong way
     - high
     - the regressor is the residue through the loop's error transfer, multi-bit, zero-mean; g held in integer mode
     - the logic bench's LMS cases; ``frac_spur``
     - built: LMS's regressor is the residue through a model of the loop's error transfer; g held in integer and frozen modes; the logic bench's LMS rows met; ``frac_spur`` open
   * - case 2
     - a relock after temperature drift retries a band that can't reach the channel
     - high
     - a failed relock reruns band search and the gain step
     - the logic bench's drift case
     - fixed: a failed relock reruns band search and the gain step; the logic bench's drift case passes
   * - case 3
     - bands chosen at vbs_lo, not at the window's middle
     - high
     - the clamp's middle state (kmid) at vbs for band search and release
     - ``clamp_mid``
     - fixed: ``clamp_mid`` met at tt, ss, ff
   * - case 4
     - the model's channels test only five frequencies
     - medium
     - both ends of every band's selection range at each corner
     - the ``model`` bench's channel list
     - built: the model's channel list holds both ends of every band's selection range at each corner; at ss seven of them had ended band search in its error state, because the model wrote tol = 32 of 512 where the bands lie 16 % apart; with the register's reset of 64 every channel ends band search (the model's loop in the clean-clone run of f03efc8)
   * - case 5
     - the gain step relies on two copies of iu matching
     - high
     - the pump's own core current through Rcal
     - the ``cp`` bench's gain step; ``offset``
     - fixed: the gain step uses the pump's own core current; the UP side is not calibrated (``gain-step-up-side``)
