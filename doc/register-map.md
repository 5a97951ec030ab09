# Register map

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
