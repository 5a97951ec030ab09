# Design notes: the logic

Each design failure met while building the logic and its bench, with its cause and fix.

## LMS regressor: a first-order high-pass walked g the wrong way on slow fractions
On fractions 0.9968 and 0.0032 (the 1 MHz spur channels) g moved away from S/LSB (144 → 134
against 157 on P = 11). Cause: the loop's error transfer is second order (type II), so below
the crossover the PFD sees about the residue's second difference, a doublet at each wrap;
a one-pole high-pass gives the first difference, a constant during the ramp, whose product
with the sign is biased. Fix: the regressor is the residue through a small type-II model loop
(proportional 2^-a, integral 2^-(2a+2), a = 4 after reset), x = u - y.

## LMS gear shift counted cycles, not information
With the gear stepping every 128 fired cycles, the step reached its smallest size during
acquisition; g then crept (P = 9, f = 1/2: 164 against 198 after 30 µs). Fix: the gear counts
only cycles whose regressor is at least an eighth of the residue's range and whose error is
inside the lock window; a g far off keeps its errors outside the window and the step large.
After this, every fractional channel reaches g within 0.05 % in the bench.

## Relock through the clamp restarted acquisition on every loss
On P = 8, f = 0.9968 with g 30 % off (144 against 209) each residue wrap gave a 110 ps error,
16 flags in 64, a loss, a clamp for 256 cycles with LMS stopped, and a new acquisition: the
loop cycled through relock for over 60 µs. Fix: relock keeps the loop released with the
stored band and table entry (LMS goes on); no lock within 2 µs reruns band search. The
drift case (oscillator 15 % slower) still ends in a second band search one band faster.

## Still open: a fractional lock declared between wraps is lost at the next wrap
On P = 8, f = 0.9968 from g = 144 (S/LSB = 209) lock is declared 0.85 µs after band search,
between two wraps of the residue, and lost once at the next wrap before LMS has converged
(it relocks without band search). 64 clean cycles cannot see an error that comes once in 312
cycles. Tried: a lock rule that also asks for a clean wrap within the run: no flapping, but
lock then waits for LMS, 8.0 µs on P = 11, f = 0.9968 and 8.4 µs on P = 8, f = 0.9968 from
g = 144, against 2 µs; reverted to the architecture's rule. A remedy needs a starting g
nearer S/LSB (G written per channel and corner) or a faster regressor at the wraps. The
bench keeps the case as a listed miss (fraction_P8_0.9968).

## Bench: a real-to-integer conversion rounds
The bench wrote P = 12 with fraction round(0 · 2^20 + 0.5) = 1, which the register block
rightly refused (P = 12 with a fraction); the bench converts without the +0.5.

## Bench model: UP's proportional kick was lost
The model loaded the next divider count on fb's edge after applying the kick of an UP pulse
that ended on that edge, so UP pulses had no proportional path; with a leakage (UP every
cycle) the loop held a limit cycle of about 1400 cycles touching zero error, and the
constant-sign case saw no pulse in some cycles. Fix: the count is loaded first, the kick
then moves the next fb edge.

## Reset test: two artefacts of simulation
Icarus reported `$isunknown` true on a 63-bit concatenation whose parts were all known; the
test checks each output alone. Flops with an asynchronous reset stay unknown in simulation
when reset is low from time 0 with no edge; the test drives reset high, then low.

## Runs
`signoff sim signoff/ruftxsynth.toml logic --corner tt`: 27 cases, 0.45 to 0.7 minutes of wall time
(about 0.65 core-minutes: the Verilator build with two jobs, then one run of about 4 s
simulating 4.0 ms of loop time), line coverage 99.5 % of rtl/ (accum.sv, dtc_sync.sv and the
logic's own files; accum_cosim.sv is the ngspice wrapper and is not compiled here).
