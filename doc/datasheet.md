# ruftxsynth datasheet

Fractional-N transmit clock, 5.0 to 7.5 GHz from 312.5 MHz, ASAP7 predictive FinFETs,
0.70 V ±5 %, −40 to 125 °C. Pre-layout: every figure below comes from schematic (transistor)
benches, from the model built on them, or from the logic's RTL bench, and each names its run.

## 1 Description

ruftxsynth synthesises a serial-link PHY's transmit clock from a 312.5 MHz reference: a
three-stage current-starved ring oscillator with a 4-bit capacitor band, a divide-by-2 and a
three-cell 2/3 multi-modulus divider (total ratio N = 16…24), a first-order accumulator for the
fraction (20 bits: steps of 2 · 312.5 MHz / 2^20, 596 Hz), and a digital-to-time converter
(DTC) in the reference path that cancels the accumulator's phase steps, its gain trained in the
background by LMS. Its
no-spike phase detector never asserts UP and DN together, so the pump's UP/DN mismatch injects
no spike at the reference rate. The loop measures its own gain while it searches for the band
(the gain step: the pump's own core current through a scaled copy of the filter's zero
resistor, counted at the divider's output) and loads the pump code that sets its bandwidth
regardless of the oscillator's gain. The IP is one analog macro (`pll`, hand-written SPICE, 338
FinFETs) and one synthesisable SystemVerilog block (`synth_logic`: sequencer, band search
with the gain step, accumulator, LMS, lock detection, register block), both on 0.70 V.

```
 ref 312.5 MHz ─► DTC ─ref_d─► PFD ─up/dn─► CP ─vctrl─┬─► VCO ─ck─► OUTBUF ─► clkout (20 fF)
                  ▲ dtc[7:0]   ▲    │ │        ▲ icp  │    ▲ band   │
                  │            fb   │ └► LOCKWIN ─outwin   LPF       DIV2 ─► MMD (3 × 2/3) ─► fb
                  │            │    └──► SIGNFLOP ─early, fired         p[2:0]
                  └──── synth_logic (clocks ref, fb; register interface) ◄──┘
 BIAS ─► iu, vbs to CP
```

fout = N · 312.5 MHz, N = 2 (P + f), P = 8…12 and f the 20-bit fraction (P + f ≤ 12).

## 2 Pins

The macro `pll` and the logic `synth_logic` connect to each other by the internal nets in the
second table; the chip sees the first table.

| pin | direction | domain | level, load | function |
|---|---|---|---|---|
| vdd | supply | – | 0.70 V ±5 % | every analog block (one rail in every bench); the logic on the chip's 0.70 V standard-cell rail |
| vss | ground | – | 0 V | |
| ref | in | reference | CMOS 0 to vdd; the benches drive 20 ps edges | 312.5 MHz reference; drives the DTC and the logic's ref_clk (the undelayed edge) |
| clkout | out | output clock | CMOS, drives 20 fF (the benches' load) | the synthesised clock, 5.0–7.5 GHz |
| rst_n | in | asynchronous, active low | CMOS | resets the logic; synchronised to ref and to fb inside |
| reg_we | in | ref, set up before ref's rise | CMOS | register write strobe, one reference cycle |
| reg_addr[4:0] | in | ref | CMOS | register address (section 5) |
| reg_wdata[31:0] | in | ref | CMOS | write data |
| reg_rdata[31:0] | out | combinational from reg_addr | CMOS | the register at reg_addr; a read has no side effect |
| lock | out | ref | CMOS | lock declared (STATUS[4]) |
| error | out | ref | CMOS | sticky: a refused register write or a calibration error (STATUS[6]) |
| vctrl | test | analog | high-impedance filter node, 0.20 to vdd − 0.20 V in operation | the oscillator's control voltage; any load or leakage on it moves the loop: probe only in test, through the chip's analog test mux |
| fb, ref_d, up, dn, early, fired, outwin | test | analog / CMOS | internal nets of minimum drive | brought out on the macro's ports for the benches; leave unconnected or buffer them in test |

Internal nets between `pll` and `synth_logic` (route them short and inside the IP's area):

| net | from → to | function |
|---|---|---|
| fb | pll → logic | divider output (312.5 MHz in lock, up to 800 MHz during band search, the logic's timing constraint); clocks the accumulator and the fb counter |
| p[2:0] (pll: p0…p2) | logic → pll | MMD ratio 8 + p; written within 0.9 ns after fb rises (a timing constraint for the flow) |
| dtc[7:0] (pll: dtc0…dtc7) | logic → pll | DTC code, retimed on ref's fall |
| band[3:0] (pll: band0…band3) | logic → pll | oscillator band (a higher code is a lower frequency) |
| icp[7:0] (pll: icp0…icp7) | logic → pll | pump code |
| hold, kmid, kstep | logic → pll | clamp vctrl (band search); clamp at vbs; gain step (vctrl = vbs + icp · iu · Rcal) |
| early, fired | pll → logic | sign flop: which of UP or DN moved more charge in the last cycle; whether either did |
| outwin | pll → logic | lock window: the last cycle's pulse was wider than the window |

## 3 Integration sequence

Times at the reset values of the registers, in reference cycles of 3.2 ns. The release time is
the model's RTL loop (the logic's RTL in Verilator around block models of the corner): release
at 134.8 µs after reset on every channel at tt, ss and ff (`model` bench, clean-clone run of
commit 37b10a8). The steps follow the sequencer's states (STATUS[3:0] in brackets).

| step | what the chip does | what the IP does | duration |
|---|---|---|---|
| 1 supplies | ramp vdd to 0.70 V ±5 %; hold rst_n low | the bias (beta multiplier with start-up) starts by itself | iu at 90 % 0.15 / 0.19 / 0.11 µs after a 20 ns ramp starts (tt / ss / ff), 3.7 / 3.5 / 4.0 µs on a 5 µs ramp (`bias` bench, runs below) |
| 2 reset | release rst_n once vdd is within its range | logic reset: band 8, pump code 64, every table entry 64 (acquisition) and 32 (tracking); vctrl clamped at vbs from reset on, so the ring and fb run | two edges of ref (and of fb) to release the synchronised resets |
| 3 bias wait (0) | write CTRL, CHAN and any other register now: a channel written here costs nothing | counts BIASW.bias_wait cycles | 1024 cycles, 3.28 µs (BIASW) |
| 4 hold (1) | – | vctrl clamped at vbs, Rz bypassed, settles | 2^settle_log = 256 cycles, 0.82 µs |
| 5 binary band search (2) | – | four bands tried MSB first, each counted over 64 cycles at vbs after 16 cycles of settling | 320 cycles, 1.02 µs |
| 6 band and neighbour (3) | – | the chosen band and its neighbour counted over 512 cycles each, the nearer kept; more than CAL.tol off is a calibration error (9) | 1056 cycles, 3.38 µs |
| 7 gain step (4) | – | the count at vbs, then eight trials of the pump code (successive approximation) for a drop of CAL.K counts over 4096 cycles, each after a 256-cycle settle: the acquisition code; then eight more trials against the same count at vbs for a drop of CALT.K_t counts: the tracking code; both go to the band's table entry | 17 × 4355 = 74035 cycles, 236.9 µs (logic bench, `signoff sim signoff/ruftxsynth.toml logic --out build/sim/logic1` of commit 4f28e48): eight counts, 34840 cycles (111.5 µs), longer than with one code |
| 8 band-search end (5) | – | vctrl back at vbs | 256 cycles, 0.82 µs |
| 9 release, acquire (6) | – | hold drops; the loop acquires at the acquisition code; LMS runs in fractional mode | release at 134.8 µs after reset in the model with one code (run above); with the second code's eight counts about 246.3 µs by the sum (134.8 + 111.5), not yet from a model run |
| 10 lock (7) | wait for `lock`, or poll STATUS | lock declared at the end of the second block of 64 cycles in a row that qualifies: at least LOCKR.M cycles with outwin low and an fb count of 64 ± 1; the pump code drops to the tracking code at once | 0.72 / 1.37 / 0.40 µs after release at tt / ss / ff with the rule before (64 cycles in a row with outwin low; `settle` bench, transistor reference path, detector, pump and filter with a behavioural ring and divider, 7.261 GHz, clean-clone run of 37b10a8), not yet rerun with the counting rule; 128 cycles (0.41 µs) at least |

**Power-up to lock**, at the reset values with the channel written during the bias wait: the
release at 134.8 µs after reset (model) and lock 0.72 / 1.37 / 0.40 µs after it (settle), about
135.5 / 136.2 / 135.2 µs at tt / ss / ff, plus the time the chip holds rst_n after the supply;
without noise in the loop (next paragraph). These are figures of the logic with one pump code and
the rule of 64 cycles in a row: the gain step's second pass (step 7) puts the release 111.5 µs
later, about 246.3 µs after reset by the sum, and the lock rule now counts (step 10); neither
the model nor `settle` has been rerun with them.

**Not met: lock with noise.** With the counting rule at its reset (M = 36, L = 0) and the
jitter budget's sources where they enter, the model's flag rose in 104 of 104 seeded
acquisitions a corner, 1.44 / 1.64 / 1.03 µs after release (median) at tt / ss / ff and 2.87 /
2.87 / 1.64 µs at most, 0.48–0.65 µs (median) after the error entered ±20 ps; over the channel
list `lock_time` reads 2.87 µs at tt (band4@5.789) against 2, and at ss and ff the flag rose on
a fractional channel near an integer (p10+0.0032, p11+0.0032, p9+0.0032) before 64 cycles
within ±20 ps, between the fraction's wraps while g still settles (`signoff sim signoff/ruftxsynth.toml model --corner C` on a scratch tree of commit e52284c with K_t = 88, as committed after it). The lock window's error
window (±1–3 ps) is about the per-cycle error's σ, so a block in lock holds 39–59 in-window
cycles of 64 on average. Until this is mended, `lock` is not a dependable ready signal on those
channels: wait 3 µs after STATUS reaches 6. L = 0 at reset: no L of 1 or more keeps to one
false loss of lock a day at every corner (the design notes, the loop model), so lock is lost on
the fb count alone unless LOCKR.L is written.

A channel change (an accepted CHAN write of another channel, or a CTRL write that changes the
fraction in use) reruns steps 4 to 10 from the clamp: 75943 cycles, 243.0 µs, from the clamp to the release
(logic bench, `signoff sim signoff/ruftxsynth.toml logic --out build/sim/logic1` of commit 4f28e48). A loss of lock (a block of 64 cycles in lock with fewer than LOCKR.L cycles
with outwin low, or an fb count over 1024 reference cycles off by more than 2) loads the
acquisition code of the band's table entry (LOOP's in calibration-frozen mode); with
CTRL.auto_relock set the loop relocks with the stored band and that entry (state 8), and no lock
within 625 cycles (2 µs) reruns band search and the gain step; without it the loop stays
released and acquires (state 6). Every declared lock loads the tracking code; neither code is
ever computed from the code in use. A calibration error (9) leaves vctrl clamped at vbs, sets
STATUS[7] and `error`, and waits for the next accepted CTRL or CHAN write.

**Temperature after band search.** The band and both pump codes hold only near the die
temperature at which band search ran: the oscillator's frequency at a given vctrl moves with
temperature, so a larger change after lock can move the lock point out of the control window
(vctrl 0.20 to vdd − 0.20 V) and lose lock. With CTRL.auto_relock set, the stored band then
fails to relock within 2 µs and band search and the gain step rerun (243 µs without a locked
clock, as above; the logic bench's case relock_after_drift, an oscillator that slows by 15 %
after lock, takes that path and locks again one band faster); without it the loop stays
released on a band that cannot reach the channel. A CHAN write that changes the channel
reruns band search at the temperature of the moment; one that writes the channel in use again
does not, since the sequencer starts band search on a change of channel. The temperature change that a held band tolerates is not
characterised: no run of the project moves the temperature after band search.

## 4 Modes

| mode (CTRL[1:0]) | accumulator | band search, gain step | LMS (DTC gain g) |
|---|---|---|---|
| 0 integer | fraction 0 (CHAN's fraction kept but not used) | on every channel change | held |
| 1 fractional (reset) | CHAN's fraction | on every channel change | runs from G after each band search, step 2^-mu_start halving down to 2^-mu_end |
| 2 calibration-frozen | CHAN's fraction | never: band and pump code are LOOP's, writable | held |

Changing modes is one CTRL write:

- integer ↔ fractional: reruns band search only if the fraction in use changes (a non-zero
  CHAN fraction);
- into calibration-frozen: stops a band search under way and releases the loop with the band
  and code as they stand; LOOP may then be written (band and icp take effect at once);
- out of calibration-frozen: band search runs only if the channel changed while frozen.

Writes that would misuse the loop are refused with nothing changed and `error` set (mode 3;
P outside 8…12; P = 12 with a fraction; LOOP outside calibration-frozen mode; mu_start above
mu_end; K = 0; an address not in the map).

## 5 Register map

This section repeats the document "Register map". The register block runs in the reference
domain (312.5 MHz). A write takes one reference cycle: `reg_we` high with `reg_addr` and
`reg_wdata` set up before ref's rising edge. `reg_rdata` shows the register at `reg_addr`
without a clock. Data are 32 bits; bits not listed read 0 and are ignored on a write.

| address | name | bits | access | reset | meaning |
|---|---|---|---|---|---|
| 0x00 | CTRL | [1:0] mode | rw | 1 | 0 integer (fraction not used, g held), 1 fractional (LMS runs), 2 calibration-frozen (no band search, gain step or LMS; band and both pump codes writable through LOOP), 3 refused |
| | | [2] auto_relock | rw | 1 | on loss of lock, relock with the stored band and table entry at its acquisition code; no lock within 2 µs reruns band search and the gain step |
| 0x01 | CHAN | [19:0] fraction | rw | 0 | fraction of the channel, f = value / 2^20 |
| | | [27:24] P | rw | 8 | integer part, 8…12; fout = 2 (P + f) · 312.5 MHz |
| 0x02 | LOOP | [3:0] band | r; w when frozen | 8 | oscillator band in use (a higher code is a lower frequency) |
| | | [15:8] acquisition code | r; w when frozen | 64 | acquisition code in effect: the band's table entry, loaded at each entry into acquisition; in calibration-frozen mode the value written, in use at once while acquiring |
| | | [23:16] tracking code | r; w when frozen | 32 | tracking code in effect, loaded with the acquisition code; in calibration-frozen mode the value written, in use at once in lock |
| | | [31:24] icp | r | 64 | pump code in use (the `icp` pins): the acquisition code while acquiring and relocking (states 6, 8), the tracking code in lock (7) |
| 0x03 | G | [15:0] g | rw | 0x9000 | DTC gain in codes per modulus step (S / LSB), 8.8 fixed point; LMS moves it in fractional mode; a write sets LMS's starting value |
| 0x04 | MU | [3:0] mu_start | rw | 0 | LMS step 2^-mu_start at release after band search |
| | | [7:4] mu_end | rw | 8 | smallest step 2^-mu_end |
| | | [11:8] gear_log | rw | 7 | the step halves after 2^gear_log informative cycles inside the lock window |
| | | [15:12] hp_shift | rw | 5 | LMS's model of the loop: proportional gain 2^-hp_shift a cycle, integral 2^-(2 hp_shift + 2) |
| 0x05 | CAL | [9:0] K | rw | 167 | gain-step target of the acquisition code: drop in fb count over 4096 cycles between vbs and vbs + icp·iu·Rcal; 167 sets a 3.85 MHz crossover with Rcal = Rz/2; 0 refused |
| | | [15:12] settle_log | rw | 8 | clamp settle wait 2^settle_log reference cycles, before each gain-step count and at band-search end |
| | | [23:16] tol | rw | 64 | the kept band's count over 512 cycles may be this far from 512; further is a calibration error (no band reaches the channel) |
| 0x06 | BIASW | [15:0] bias_wait | rw | 1024 | reference cycles from reset to the first clamp (bias start-up) |
| 0x07 | STATUS | [3:0] state | r | 0 | 0 bias wait, 1 hold (clamp settles at vbs), 2 binary band search, 3 band and neighbour, 4 gain step (both codes), 5 band-search end (vctrl back at vbs), 6 acquire, 7 locked, 8 relock with the stored entry, 9 calibration error |
| | | [4] lock | r | 0 | lock declared (the `lock` pin) |
| | | [5] loss | r, write 1 clears | 0 | sticky: lock was lost since last cleared |
| | | [6] error | r, write 1 clears | 0 | sticky: a refused write or a calibration error (the `error` pin) |
| | | [7] cal_error | r | 0 | band search stopped: no band reaches the channel, or the band's gain step found no gain (code 255 still short of K or K_t) or too much (code 0); vctrl stays clamped at vbs; cleared by the next accepted CTRL or CHAN write, which reruns band search |
| 0x08 | CALT | [9:0] K_t | rw | 88 | gain-step target of the tracking code, as CAL.K; 88 is the least that keeps the loop in lock at 4.5 MHz or more at tt, ss and ff (the model's time-domain bandwidths); 0 refused |
| 0x09 | LOCKR | [6:0] M | rw | 36 | a block of 64 cycles qualifies with at least M cycles with outwin low (and an fb count of 64 ± 1); lock after two qualifying blocks in a row |
| | | [14:8] L | rw | 0 | in lock, a block with fewer than L cycles with outwin low loses lock (0: none does; lock is lost on the fb count alone); M = 36 is the least with no two-block flag while the error exceeds 20 ps in the model's 104 seeded acquisitions a corner, L = 0 because no L of 1 or more keeps to one false loss a day (the design notes, the loop model); M = 0, M above 64 or L above M refused |
| 0x10–0x1F | TABLE[0…15] | [7:0] acquisition code | rw | 64 | pump-table entry of band 0…15: the gain step at K writes it for the band it calibrated; every entry into acquisition loads it (outside calibration-frozen mode) |
| | | [15:8] tracking code | rw | 32 | the gain step at K_t writes it with the acquisition code; loaded with it, and in use from each declared lock |

## 6 Characteristics

Corners: tt (0.70 V, 25 °C, R and C nominal), ss (0.665 V, 125 °C, R and C +20 %), ff (0.735 V,
−40 °C, R and C −20 %); every local net 0.15 fF; the oscillator's rows over −40, 25 and 125 °C
at each corner's devices and supply. Worst value at each corner over the row's temperatures and
points. Source of every figure: the clean-clone run of `.ci/run` of commit c2cac4f (its
`signoff` report), bench named in the last column. "Schematic" is a transistor bench; "model"
is the loop model built on that corner's block runs; ✗ marks a figure that misses its limit,
"–" a corner where the row is not measured, and "flag before lock" a corner where the model's
lock flag rose before the phase error had stayed within ±20 ps for 64 cycles, a miss (d).

| row | limit | tt | ss | ff | status | source |
|---|---|---|---|---|---|---|
| range_low | ≤ 5.0 GHz | 2.958 | 1.84 | 4.748 | met | ring: schematic |
| range_high | ≥ 7.5 GHz | 11.06 | 8.308 | 14.22 | met | ring: schematic |
| band_overlap | ≥ 10 % | 47.37 | 28.37 | 62.77 | met | ring: schematic |
| divider_fmax | ≥ 7.5 GHz | 15 | 15 | 15 | met | divider: schematic |
| pfd_no_overlap | ≤ 0 ps | 0 | 0 | 0 | met | pfd: schematic |
| pfd_monotonic | ≥ 0.05 | −0.001744 ✗ | −0.0005537 ✗ | 0.002296 ✗ | not met (a) | pfd: schematic |
| pfd_gain_ratio | ≥ 0.5 | 1.255 | 1.516 | 1.11 | met | pfd: schematic |
| sign_flop | ≤ 0 | 0 | 0 | 0 | met | pfd: schematic |
| lock_window | ≤ 20 ps | 13.48 | 18.59 | 9.6 | met | pfd: schematic |
| dtc_range | ≥ 400 ps | 753.9 | 1167 | 451 | met | dtc: schematic |
| dtc_inl | ≤ 1 ps | 0.3836 | 0.3781 | 0.3645 | met | dtc: schematic |
| ref_spur | ≤ −35 dBc | −124.2 | −89.75 | −114.9 | met | refspur: schematic (PFD, pump, filter at the largest measured Kvco) |
| static_phase_error | ≤ 8 ps | 2.242 | 0.511 | 0.535 | met | settle: schematic, behavioural ring and divider |
| spe_mismatch | ≤ 8 ps | – | – | – | not measured (b) | offset: schematic, 20 mismatch seeds |
| tran_lock | ≤ 2 µs | 0.7245 | 1.374 | 0.395 | met | settle: schematic, behavioural ring and divider |
| typical_lock | ≤ 2 µs | 0.7245 | – | – | met | settle: schematic, behavioural ring and divider |
| loop_no_overlap | ≤ 0 ps | 0 | 0 | 0 | met | settle: schematic, behavioural ring and divider |
| lock_cycles_count | ≤ 0 | 0 | 0 | 0 | met | cycles: schematic, whole loop |
| lock_cycles_sign | ≤ 0 | 0 | 0 | 0 | met | cycles: schematic, whole loop |
| power | ≤ 30 mW | 1.623 | – | – | met | cycles: schematic, whole loop, 7.498 GHz |
| step_agreement | ≤ 20 % | 4.07 | 4.763 | 4.463 | met | step: whole transistor loop against the model |
| bw_low | ≥ 4.5 MHz | 7.092 | 5.087 | 8.353 | met | model, the loop in lock on the tracking codes |
| bw_high | ≤ 7.5 MHz | 9.09 ✗ | 8.455 ✗ | 9.949 ✗ | not met (c) | model, the loop in lock on the tracking codes |
| phase_margin | ≥ 55 deg | 62.99 | 61.42 | 64.99 | met | model, the loop in lock on the tracking codes |
| lock_time | ≤ 2 µs | 2.87 ✗ | flag before lock ✗ | flag before lock ✗ | not met (d) | model |
| jitter | ≤ 5 ps rms | 1.634 | 2.175 | 0.8956 | met; an estimate | model (jitter budget, 10 kHz–100 MHz) |
| jitter_stretch | ≤ 4 ps rms | 1.634 | 2.175 | 0.8956 | met (stretch); an estimate | model |
| frac_spur | ≤ −35 dBc | −47.88 | −46.28 | −49.71 | met | model, after LMS |
| pump_window_lo, _hi | ≥ 0 V | 0.07, 0.065 | 0.03, 0.055 | 0.07, 0.065 | met | cp: schematic |
| clamp_mid | ≤ 5 mV | 0.6239 | 0.8859 | 0.4405 | met | cp: schematic |
| gain_step_error | ≤ 1 % | 0.43 | 0.465 | 0.2506 | met | cp: schematic |
| rz_bypass_ron | ≤ 0.1 | 0.05506 | 0.06511 | 0.04478 | met | cp: schematic |
| pfd_zero_overlap | ≤ 0 ps | 0 | 0 | 0 | met | pfdzero: schematic |
| pfd_freq_detect | ≤ 0 | 0 | 0 | 0 | met | pfdfreq: schematic |
| divider_ptiming | ≤ 0 | 0 | 0 | 0 | met | divider: schematic |
| logic_failures, logic_lock_rule, logic_lms | ≤ 0 | 0 | – | – | met | logic: RTL bench |
| logic_coverage | ≥ 90 % | 99.78 | – | – | met | logic: RTL bench |
| flow_setup, flow_hold, flow_drc | ≥ 0 ns, ≥ 0 ns, ≤ 0 | – | – | – | not measured (e) | the logic's flow (judged by hand: setup +0.0937 ns, hold +0.0176 ns, worst over the slow and fast Liberty corners; DRC not finished) |

Why a row is not met or not measured (each stands on the project's pending list):

- (a) The detector has a dead zone of about 1 ps just below zero error: its full-swing outputs
  stretch every pulse by 10.5–17.8 ps, and its charge steps across zero. Three recorded
  attempts at a detector linear through zero kept none.
- (b) Some seeds' detector and pump have no lock point inside the sweep (5 of 20 at tt, 1 at
  ss), and at ff the run stopped on seed 14's operating point. Over the seeds with a lock
  point: mean −1.12 / −1.38 ps, σ 0.46 / 0.69 ps at tt / ss.
- (c) Near zero the detector and pump act as a relay whose gain in lock is 2.10–2.38 times a
  linear detector's (3.0–3.4 with doubled loads); the loop tracks on a second pump code, set
  by the gain step at K_t = 88, the least constant that keeps bw_low met at every corner. One
  constant cannot hold the relay's spread over corners and channels, so the greatest
  bandwidth misses; the loop-gain calibration with the detector in it is not built.
- (d) With the counting lock rule (M = 36, L = 0) and the jitter budget's sources where they
  enter, the model's flag rises at 2.87 µs at tt at the latest; at ss and ff it rises on a
  fractional channel near an integer between the fraction's wraps, before 64 cycles within
  ±20 ps, so the model prints no time there and the row misses. The lock window's error
  window is ±1.95 / 2.89 / 1.05 ps at tt / ss / ff against a detector-referred per-cycle error
  σ of 1.69 / 2.25 / 0.96 ps.
- (e) The logic's OpenROAD flow is built but stands outside the sign-off run: `make finish` takes
  about 42 minutes on one thread (run flow-a of commit 24a5313). Its judge, run by hand on that
  result, gives setup slack +0.0937 / +0.3322 ns and hold +0.0633 / +0.0176 ns at the slow / fast
  Liberty corners with 5 % derates, and the detailed router leaves 0 violations. The platform's
  KLayout DRC deck does not finish on the block within a bounded run (deep mode: over 40 minutes;
  flat: over 20 minutes, 141 of 272 checks done). Those checks find 7,621 markers, 7,358 of them
  inside the kit's own TIEHI/TIELO, DFFASRHQNx1 and AO211x2 cells; 263 come from the layout.
  The deck's one complete run, on a layout not kept (run flow-a2: a smaller die, ABC's area
  script, which missed p's path by 0.165 ns), found 11,543 markers, most of the rest from via
  widths (V4.M5.AUX.2, V2.M3.AUX.2).
  LVS is not run: the flow's `make lvs` fails as installed.

The bandwidth rows read the loop in lock on the tracking codes with the jitter budget's
sources where they enter (the same run's `model` bench): the time-domain −3 dB point by a 1 ps
reference phase modulation at 14 tones and lock-in on four channels a corner, and the linear
loop on the detector's effective gain over the rest of the channel list, within −5.1 to +7.5 %
of the time-domain figure where both are read: 7.09–9.09 / 5.09–8.45 / 8.35–9.95 MHz at tt /
ss / ff. While it acquires, on the acquisition codes, the loop's noise-free secant is 7.08–17.27
/ 5.49–16.24 / 18.87–23.21 MHz.

Further figures of the same run, from the benches' logs:

| corner | Kvco at the lock point (refspur) | band, pump code | DTC | jitter, an estimate, and the detector-referred per-cycle σ (model) |
|---|---|---|---|---|
| tt | 8.65 GHz/V | band 2, code 31 (refspur); 29 (settle, cycles) | LSB 2.956 ps, S 266.7 ps at 7.498 GHz (cycles) | 1.63 ps rms, detector-referred σ 1.69 ps |
| ss | 6.37 GHz/V | band 1, code 27 (refspur) | range 1167 ps | 2.17 ps rms, σ 2.25 ps |
| ff | 9.62 GHz/V | band 7, code 36 (refspur) | range 451 ps | 0.90 ps rms, σ 0.96 ps |

### Wire-load margins

The DTC's and the detector's wire loads doubled (every local net 0.30 fF) stand where a drawn
layout would. Margin to the limit (positive: met), plain / doubled and the move; from the same
run (generated by the project's margins script):

| row | limit | tt plain / 2x (move) | ss plain / 2x (move) | ff plain / 2x (move) |
|---|---|---|---|---|
| dtc_range | ≥ 400 ps | +354 / +355 (+1.36) | +767 / +770 (+2.38) | +51 / +51.7 (+0.763) |
| pfd_monotonic | ≥ 0.05 | −0.0517 / −0.05 (+0.00171) | −0.0506 / −0.0415 (+0.00908) | −0.0477 / −0.06 (−0.0123) |
| pfd_gain_ratio | ≥ 0.5 | +0.755 / +0.967 (+0.212) | +1.02 / +1.26 (+0.248) | +0.61 / +0.775 (+0.165) |
| ref_spur | ≤ −35 dBc | +89.2 / +92.2 (+2.91) | +54.7 / +64.6 (+9.82) | +79.9 / +99 (+19) |
| bw_low | ≥ 4.5 MHz | +2.59 / +6 (+3.41) | +0.587 / +3.8 (+3.22) | +3.85 / +6.2 (+2.35) |
| bw_high | ≤ 7.5 MHz | −1.59 / −6.11 (−4.52) | −0.954 / −4.66 (−3.71) | −2.45 / −5.39 (−2.94) |
| phase_margin | ≥ 55 deg | +7.99 / +3.25 (−4.74) | +6.42 / −0.091 (−6.51) | +9.99 / +8.56 (−1.43) |
| lock_time | ≤ 2 µs | −0.87 / −1.08 (−0.205) | flag before lock / flag before lock | flag before lock / flag before lock |
| jitter | ≤ 5 ps | +3.37 / +3.86 (+0.492) | +2.83 / +3.49 (+0.663) | +4.1 / +4.17 (+0.0654) |
| frac_spur | ≤ −35 dBc | +12.9 / +15.4 (+2.52) | +11.3 / +10.6 (−0.645) | +14.7 / +12.7 (−2.05) |
| dtc_inl (project row) | ≤ 1 ps | +0.62 / +0.27 | +0.62 / +0.42 | +0.64 / +0.41 |

spe_mismatch is not measured with either load, as above. lock_time misses with both: at tt
2.87 µs plain and 3.08 µs doubled, against 2 µs; at ss and ff the model's lock flag rises
before the phase error has stayed within ±20 ps for 64 cycles with either load (d).

## 7 Power

| block | tt | ss | ff | conditions | source |
|---|---|---|---|---|---|
| whole macro (`pll`) | 1.623 mW | 1.128 mW | 2.507 mW | in lock at 7.498 GHz, clkout into 20 fF, ten reference cycles | schematic: `cycles` bench, clean-clone run of 37b10a8 |
| vco (with its header bias, 0.21 mW at tt) | ≤ 1.519 mW | ≤ 0.965 mW | ≤ 2.585 mW | upper bound: band 0 at vctrl 0.20 V (8.8–15 GHz), the largest header current | schematic: `ring` bench, same run (vco_power_max_mw) |
| div2 + mmd | 18.3 µW | 16.0 µW | 21.9 µW | ck at 7.5 GHz, N = 16 | schematic: `divider` bench, same run |
| dtc | 143.7 µW | 136.3 µW | 137.7 µW | ref at 312.5 MHz over the code sweep | schematic: `dtc` bench, same run |
| bias | 2.7 µW | 2.4 µW | 3.4 µW | 8 µs after the supply ramp | schematic: `bias` bench, `signoff sim signoff/ruftxsynth.toml bias --corner C` of commit 96f27f4 (the analog blocks as in 37b10a8) |
| outbuf's load | 74 µW | 66 µW | 81 µW | C·vdd²·f of 20 fF at 7.5 GHz; the buffer's own stages not included | estimate by hand |
| pfd, signflop, lockwin, cp, lpf | – | – | – | not measured alone; inside the whole macro's figure | – |
| logic (`synth_logic`) | – | 21.7 mW (slow Liberty) | 36.2 mW (fast Liberty) | vectorless: the flow's default switching activity with fb at its 1.25 ns band-search constraint, not an operating point; an upper estimate, not a measurement | the flow's run of commit cc10673 (ORFS asap7 on one thread, outside the sign-off run; its report read by hand) |

The whole macro's figure is the only measured sum; the vco row is an upper bound at a faster
point than the lock point, so the rows do not add up to it.

## 8 Area, for information

No analog layout is drawn. The analog blocks' area is an estimate from their devices, made by a
script that reads every leaf netlist, counts its FinFETs and fins, and draws each device in
fingers of at most 8 fins at the kit's fin pitch (27 nm, FIN.S.1) and gate pitch (54 nm,
GATE.S.1; every gate 20 nm long, GATE.W.1, so a 40 nm device is two gates in series), plus a
diffusion break each side and one fin pitch above and below, times 2 for wells, taps and local
routing (an assumption). The kit has no resistor or capacitor device, so the ideal capacitors
are given at an assumed 10 fF/µm² and the resistors only by their value. Generated output
(doc/area.md, from benches/area.py):

| block | in the loop | FinFETs | fins | device area (µm²) | capacitors (pF) | capacitor area (µm²) | resistors (count, kΩ in all) |
|---|---|---|---|---|---|---|---|
| vco | 1 | 24 | 8463 | 52.51 | 2.96 | 295.5 | 3, 52.33 |
| outbuf | 1 | 4 | 60 | 0.43 | 0 | 0.0 | – |
| div2 | 1 | 11 | 30 | 0.45 | 0 | 0.0 | – |
| div23 | 3 | 30 | 72 | 1.15 | 0 | 0.0 | – |
| pfd | 1 | 56 | 148 | 2.27 | 0 | 0.0 | – |
| signflop | 1 | 37 | 46 | 1.08 | 0 | 0.0 | – |
| lockwin | 1 | 21 | 26 | 0.61 | 0 | 0.0 | – |
| cp | 1 | 60 | 958 | 8.75 | 7 | 700.0 | 5, 130 |
| lpf | 1 | 1 | 64 | 0.29 | 42 | 4200.0 | 1, 5 |
| dtc | 1 | 27 | 2001 | 8.54 | 1.53 | 152.5 | – |
| bias | 1 | 7 | 33 | 0.50 | 0.4 | 40.0 | 4, 1530 |
| loop (pll) | | 338 | 12045 | 78.9 | 53.88 | 5388 | |

Analog area in all, estimated: about 5470 µm² (0.0055 mm²), 99 % of it capacitors, most of it
the filter's 40 pF C1; the resistors (1.7 MΩ in all, most of it in the bias) come on top.

The logic's area: 1316.76 µm² of standard cells (without tap and fill cells) in a 3048.68 µm² core, a 59.43 µm square die, 10,935 cells with the tree and the repair buffers: the flow's judge by hand on run flow-a of commit 24a5313 (ORFS asap7 on one thread, outside the sign-off run; the same result as commit cc10673; the flow's own report of the run gives a design area of 1335 µm², 44 %, counting cells the judge leaves out). Its figures stand beside the pending rows flow_setup, flow_hold and flow_drc: the flow's run is not yet inside the sign-off run, and its DRC has no figure (section 6, note e).

## 9 Plots

Each plot's title names the run that made it.

- Tuning curves at tt (25 °C), ss (125 °C) and ff (−40 °C): doc/plots/tuning_tt.png,
  tuning_ss.png, tuning_ff.png (the `ring` deck of the clean-clone run of 37b10a8 with seven
  control voltages a band).
- Lock from band-search end at tt, ss and ff: doc/plots/lock_settle.png (`settle` bench, same
  run). The whole transistor loop's lock at tt, doc/plots/lock_tt.png, is older: the `loop`
  bench at tt within the sign-off run of commit 1d2e1c9, before the gain step and the
  oscillator's bias repair (1.128 µs).
- Phase noise by source at tt on the least-bandwidth channel, an estimate:
  doc/plots/phase-noise.png (the `model` bench's jitter budget, same run).
- The logic's layout: doc/plots/logic-layout.png (routing metals M1 blue, M2 red, M3 green, M4
  orange, M5 purple, M6 teal, M7 brown; the cells' outlines and the die), from the routed GDS of
  run flow-a of commit 24a5313 by `make layout-plot` (flow/plot_layout.py, commit 314428d).

## 10 Not built

- **Two pump codes a band: the finer pump unit.** The logic calibrates and switches both codes,
  but the pump's unit current is not made finer, so the tracking codes are 12–17 (a code step
  of 6–8 %, against ≥ 34 and 3 %); the transistor `settle` bench runs on the acquisition code
  throughout and does not switch at the lock flag.
- **A lock rule that waits for LMS between wraps**, and a lock window on the error rather than
  on the pulse width (note d of section 6): not built.
- **Jitter under supply ripple** (the specification, Later): not built.
- The loop-gain calibration with the detector in it (for bw_high), the UP
  side of the pump in the gain step, and the pump DAC under mismatch are not built (section 6).
- The logic's flow inside the sign-off run, and a DRC figure of the routed block (note e of
  section 6).
