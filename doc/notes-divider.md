## Divider and frequency-detection benches (`divider`, `pfdfreq`)

Both benches now drive their blocks through real stages and load them as in the loop, and
each runs in about 2–3 minutes a corner against 28–29 (`divider`) and 19–30 (`pfdfreq`)
before. Minutes are wall time of `signoff sim … --corner C` on this 8-core machine with other
helpers' runs beside them (load average 5–6), run two at a time, so they are pessimistic.

| bench | tt | ss | ff | before |
|---|---|---|---|---|
| divider | 2.2 | 2.2 | 2.5 | 28–29 |
| pfdfreq | 2.7 | 2.9 | 2.8 | 19–30 |

Figures of those runs (final decks):

| figure | tt | ss | ff |
|---|---|---|---|
| divider.fmax_ghz | 15 (cap: at least 15) | 15 | 15 |
| divider.ptiming_errors | 0 | 0 | 0 |
| divider.ptiming_latest_ns | 2.0 | 2.0 | 2.0 |
| divider.ptiming_margin_ns | 1.0 | 1.0 | 1.0 |
| divider.power_div2_uw_7g5 | 6.69 | 5.73 | 8.02 |
| divider.power_mmd_uw_7g5_n16 / _n24 | 11.59 / 11.23 | 10.25 / 9.96 | 13.85 / 13.43 |
| pfdfreq.i_fast5_ua / i_fast10_ua | +33.2 / +36.6 | +37.9 / +41.7 | +33.4 / +36.7 |
| pfdfreq.i_slow5_ua / i_slow10_ua | −35.0 / −37.9 | −40.1 / −43.6 | −35.2 / −38.1 |
| pfdfreq.wrong_sign_cases | 0 | 0 | 0 |

What moved: `divider_fmax` was 27.81 GHz at every corner (ideal 10 ps clock into div2, 1 fF
on fb, bisected up to 28 GHz); the search now stops at 15 GHz, twice the top of the range,
and every corner reaches it with the ring's output stage, outbuf on ck and the PFD, sign flop,
lock window and 1 fF on fb. The mmd's power now includes driving those loads (11.2–11.6 µW at
tt). `pfdfreq` moved by at most 1.2 µA at tt against the ideal-source deck (+34.5 / +36.4 /
−34.3 / −37.1 µA before). `ptiming_latest_ns` is 2.0 at every corner (200 ps scan).

How the time came down:

- **Divider: one 7.5 GHz run holds every case.** The p inputs come from a generator that
  counts fb's rising edges (the charge of the logic's 1 fF input inside a 15–85 % window) and
  indexes a cycle table; each bit is the table read at the count delayed by its write delay
  (matched lossless lines), and the delay can change from cycle to cycle. One 72 ns run at
  7.5 GHz covers every ratio twice (cycles 2–11), writes at 1 ns and skewed, and a scan of
  the write delay from 1.2 to 2.6 ns, where the old deck ran 35 fmax runs, 2 power runs and 6
  timing runs with XSPICE flops in the deck. The search above 7.5 GHz runs five cycles (each
  ratio once) at 15 GHz, bisecting three steps only if 15 GHz fails.
- **pfdfreq: one beat a case.** Each case's edge pattern repeats after 20 or 10 fb periods,
  so the mean over exactly one beat (60.8, 28.8, 67.2, 35.2 ns after 4 ns of start-up) is
  the whole mean; the old deck ran 240 ns a case at a 1 ps step. Step 2 ps: the 10 % slow case
  at tt gave −37.939 µA at both 2 ps and 1 ps (scratch run).
- Divider step 1/50 of an input period (at most 2.67 ps): a scratch run of the whole deck at
  ff with 1/100 gave the same fmax, ptiming figures and power within 0.4 %.

Failures met while building them:

- **A generator with a reset ramp moved the writes.** The first p generator timed each write
  with a ramp reset during fb's rising edge; trapezoidal integration overshot the fast reset
  to −0.5 V, so writes meant for 30 ps came 0.5–1.4 ns late, and the count, integrated at
  2.67 ps steps, gained only 0.95 an edge and slipped a cycle within ten (scratch runs at tt).
  The same deck gave fmax 11.25 GHz, a figure of the generator, not of the divider. Fix: the
  count settles on the nearest integer outside the edge window, and each write reads the count
  through a delay line instead of a ramp.
- **Lines that set breakpoints stopped runs.** With the delay lines' default breakpoint
  control a 15 GHz run stopped on "timestep too small" when a long line's corner arrived
  (scratch, tt); rel = abs = 1e3 on the lines cured it.
- **A kink where the count rests.** A table linear between whole counts puts a slope change
  at each integer, where the count sits between edges; the table is now flat within 0.2 of
  each integer (this alone did not cure the stop above).
- **Start-up glitches counted twice over.** At ss and ff fb glitches through vdd/2 in the
  first tens of ps (uic); ngspice's rise count and the generator's count disagreed at ff and
  every cycle was judged wrong there (the divider was right). Fix: edges are taken where the
  count passes k − 1/2, so the check and the table count the same edges.
- **Pulse sources in pfdfreq.** Its slow cases stopped on "timestep too small" at a pulse
  source's breakpoint (vq, vh branches named; a 1 MΩ load on the driven gates did not help;
  a 1.9 ps step instead of 2 ps passed). Fix: the two drives are B sources (no breakpoints).
- **The same change hurt the divider.** With rb from a B source the divider's time points no
  longer met ck's edges: at ff one run stopped on "timestep too small" and another judged a
  1 ns write late (ptiming_errors 1, latest 1.0 ns). rb stays a pulse source, whose
  breakpoints put time points on its corners.
- **compose with negative numbers.** `compose v values 1 1 -1 -1` made a two-element vector,
  so the sign check used the wrong sign for the 10 % fast case (wrong_sign_cases 1 with every
  current of the right sign). Fix: the wanted sign is computed from the case number.

Not done: the ring's restorer edge (10–90 % in 14.4 ps) driving the output-stage inverter
was measured at tt only (scratch run of the ring at about 7.85 GHz); the source keeps 18 ps at
every corner. The divider's true maximum above 15 GHz is not searched. The p-timing figures
have no row of their own.
