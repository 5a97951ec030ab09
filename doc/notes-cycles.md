## Ten cycles of the whole deck (`cycles`)

The bench (`benches/cycles.py`) runs the whole transistor deck for ten reference cycles on
7.498 GHz (P = 11, fraction 0.9968), started in lock with ref_d leading fb by about 30 ps, the
accumulator preset so that its third update has c = 0 (fb periods of 24, 24, 22, 24 …
oscillator periods, the DTC code stepping from near g to near 0). Its deck is analog/pll.sp's
instances at the top level with a 0 V probe between the pump's output and the filter and ring
node. Before it: a DC run of bias and pump (vbs, iu), band search on the ring's f(band) at vbs
(blocks.py), two ring runs in the kept band for the lock voltage and Kvco, the DTC at codes 0
and 255, the pump code for a 3.85 MHz crossover from the measured Kvco, iu and the filter
(not the gain step's code: blocks.py has no gain-step function yet), the operating point with
vctrl forced and the MMD cut out, and a 7 ns short run with the pump cut off at the probe.

Failures met while building it, each from a `signoff sim … cycles --corner tt` run:

- **The preset was ignored: c = 0 came at the first update.** The reset source of
  `benches/accum_link.sp` starts low, and the accumulator's reset acts on rst_n's falling
  edge, so the registers kept Verilator's initial zeros and r started at 0, not at the
  preset. Fix in this bench's copy of the link: the reset starts high and falls at 5 ps. The
  `loop` bench has the same reset; it works there only because its reset values are zeros.
- **fb rose at 6 ps.** The MMD started from 0 V gives a glitch on fb at once, which would have
  paired with no reference edge. Fix: the ten-cycle run starts from the short run's state of
  the oscillator side (ring, buffer, dividers, filter) on one of its time points, 0.85–0.95 ns
  before an fb edge and after the MMD has sampled p for that period; the reference path and
  pump start from the operating point.
- **The DTC's first edge came about 220 ps late** (455 ps at code 0 against 236 ps from the
  static DTC run at tt): at the operating point the bottom plates of the open bits sit at
  0 V. Placing the reference from the static delays put cycle 2 at +296 ps. Fix: the short
  run has two reference edges; ref's first edge is placed by the first-edge delay and the
  rest by the second edge's delay at the code the accumulator set. First fb edge then within
  0.1 ps of the short run's.
- **The whole deck ran 1.1 % slow after a `uic` start** (7.413 GHz at the ring runs' lock
  voltage, which gives 7.498 GHz in the ring bench; in the ten-cycle run fb fell 30–37 ps
  further behind each cycle). With `uic`, nodes held only by device capacitance (the ring's
  virtual supply vr) lose their initial value in the first solution, and the jump couples
  through the fixed header's gate into vbf, which keeps it for its 0.31 µs time constant.
  Fix: `.ic` without `uic` (the listed nodes held for the initial solution, the rest solved).
  The whole deck then runs +0.14 % (tt), +0.13 % (ss) and +0.23 % (ff) faster than the ring
  runs say at their lock voltage, and one step over Kvco (+1.2, +1.7, +1.7 mV) puts the short
  run within 0.002 % of the channel.
- **A current spike of 2·10⁵ A through the probe at t = 0** (cycle 1's charge read
  +975 nC): an initial condition on the pump's side of the probe fought the probe in the
  initial solution. Fix: no initial condition on nodes that a source, a bridge or the probe
  sets.
- **At ss the DTC's first-edge delay (750 ps) left ref's first edge 69 ps after the start.**
  Fix: the first fb edge moves later where the delay needs it (at most 0.95 ns, still after the
  MMD's sampling of p).

Seen and not chased: with vctrl and vbf steady, the oscillator slows after a start by about
0.2 % (tt, 7.509 to 7.494 GHz between 1 and 7 ns of the short run) and 0.9 % (ss, band 0,
7.554 to 7.488 GHz), and keeps slowing in the ten-cycle run at ss. The likely cause, not
proven: the bottom plates of the band capacitors whose switches are open float, and their
mean voltage creeps (at ss, xvco.sb3 and xvco.sc3 from 0.01 to 0.09 V over the 7 ns, still
moving), which changes the ring's load. At tt the error stays at 27–33 ps over the ten cycles,
at ff it falls from 30 to 14 ps, at ss it grows from 30 to 67 ps against UP in every cycle;
the bench judges the sign of each cycle's charge, which was right in every cycle.

### Runs and figures

Each corner's run is `signoff sim signoff/ruftxsynth.toml cycles --corner X` of this branch
(commit 59d3035; the bench's `as_printed` and `minutes` lines came after, so the ss run
reported power_mw as "seems not to be printed in mW", a row that is judged at tt only), one
ngspice thread, with other helpers' runs loading
the 8-core machine to a load average of about 10, so the times are pessimistic. Minutes are
the whole bench (every block run, both short runs, the ten cycles); "analysis" is the
ten-cycle transient alone (33.25–33.30 ns at a 3 ps largest step, 11,308 points at tt).

| corner | band | icp | vctrl (V) | Kvco (GHz/V) | g (codes) | error, cycles 1 … 10 (ps) | count_errors | sign_errors | overlap_ps | power_mw | minutes (wall / CPU) | analysis (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2 | 28 | 0.3383 | 8.72 | 89.4 | +29.8 … +32.1 (26.6 at the short cycle) | 0 | 0 | 0.000 | 1.232 | 2.8 / 2.3 | 81 |
| ss | 0 | 31 | 0.3848 | 5.82 | 58.0 | +29.9 rising to +66.8 | 0 | 0 | 0.000 | 0.807 | 2.6 / 2.1 | 76 |
| ff | 7 | 30 | 0.3549 | 9.67 | 149.0 | +29.8 falling to +14.5 | 0 | 0 | 0.000 | 1.984 | 2.7 / 2.6 | 75 |

In every corner the fb period after the third update was 22 ck periods and the others 24,
as the accumulator's carries give; the DTC code stepped from 88 / 57 / 148 (tt / ss / ff) to
0 at the fourth reference edge; no cycle fell within ±1 ps of zero error, so none was left out
of the sign test. Net pump charge per cycle: −0.59 to −0.69 fC (tt), −0.80 to −1.53 fC (ss),
−0.44 to −0.66 fC (ff). The three corners cost about 7 CPU-minutes in all.

The ss corner rerun at commit ed116c3 (with `as_printed`): the same figures, power_mw 0.807 judged
as met; 2.0 minutes wall and 2.0 CPU-minutes.
