# Settling bench: the run ends once its judged window is complete

## What changed
`settle` ran a fixed 2.0 us after release at every corner (18.5 / 21.3 / 18.5 minutes at
tt / ss / ff in the last CI run), although its figures need only the lock point and 128 cycles
after it. The transient now pauses every 64 reference cycles (0.2 us) until lock and then half
a cycle past the 128 + 4 cycles after lock; at each pause the deck's control block writes the
saved waveforms and runs `settle.py --watch` on them, which judges them with phase.py (the same
`loop_run` and `lock` as the final judge) and names the next pause or ends the run. 2.0 us after
release stays the bound, so a loop that never locks still ends and prints no lock_us or spe_ps.
If the run ends before the bound without the whole window, the judge prints no spe_ps and says
that the run stopped early; a watch that fails (an unreadable file) prints a pause that is never
reached, so the run goes on to its bound, and says FAILED in the transient's log and the bench's
output.

## Design failure: a pause on time moves the steps
Cause: ngspice makes `stop when time > t` a breakpoint. The transient puts a point on it and
restarts with short steps (2, 4, 8, 16 ps), so every step after a pause moves. In a 0.12 us run
of the tt deck paused at 40 and 81 ns, against the same run unpaused: 19558 points against
19536, and the per-cycle errors differed by up to 0.39 ps (rms 0.10 ps) during acquisition.
Fix: the pause is set on the stand-in's phase integral, `stop when v(xvd.ph) > cycles`, which
ngspice only checks at the accepted points. In a run of the tt deck to 60 ns (0.05 us after release) paused at 40.6 ns,
against the unpaused run: the same points to 0.4 fs over the first 55 ns, the per-cycle errors the same to
1.2e-5 ps (14 cycles, 4 after the pause). The watch turns the next pause's time into cycles at
the ring's mean frequency over the last 20 ns.

## Why not a watcher inside the deck
Every event of an XSPICE gate or bridge is a time point of the analog solution (the analog step
is cut to the next event), and a watcher built from capacitors and behavioural sources takes
part in the truncation-error step control; either would move the steps at the judged edges.
Its count would also be a second lock definition beside phase.py's. Not built or run.

## Runs (signoff sim, one corner each, minutes from run_minutes.py; 8 shared cores, lightly loaded)
| corner | minutes (was) | lock_us (was) | spe_ps (was) | overlap_ps | window cycles | run ended |
|---|---|---|---|---|---|---|
| tt | 11.09 (18.5) | 0.7215 (0.72) | 2.296 (1.78) | 0 | 132 | 1.1455 us |
| ss | 17.75 (21.3) | 1.4288 (1.43) | 3.026 (2.65) | 0 | 132 | 1.8528 us |
| ff | 8.33 (18.5) | 0.3950 (0.40) | 0.636 (0.82) | 0 | 132 | 0.8191 us |

37.2 core-minutes for the three against 58.3 in the last CI run. The three runs were made one
at a time on a lightly loaded machine, the CI figures on 8 loaded cores: under load all three
take longer, and ss (17.75 minutes here) keeps little margin to the 20 allowed a run. Its lock
at 1.43 us leaves 0.15 us (46 cycles) of the 2.0 us bound for a later lock before spe_ps is lost.

A first tt run with the pause on time (before the fix above): lock_us 0.7215, spe_ps 2.303,
overlap 0, 132 cycles.

## spe_ps moves with the window's length
The mean error still drifts towards zero after lock: over the window's four quarters of
32-36 cycles it is -3.62, -2.35, -1.92, -1.41 ps at tt and -4.65, -3.20, -2.47, -1.92 ps at ss
(runs above). A window of 132 cycles therefore gives a larger spe_ps (2.296 ps at tt, 3.026 at
ss) than the longer window of the fixed 2.0 us run (1.78 ps over 256 cycles at tt, 2.65 over
about 178 at ss, last CI run). At ff the error has settled (-0.37, -0.74, -0.80, -0.64 ps) and
spe_ps is 0.636 against 0.82. Both are within the definition (at least 128
cycles after lock, at most 256) and far below the 8 ps limit. A full 256-cycle window would
cost lock + 0.82 us: WINDOW_SPARE = 128 in benches/settle.py, about 1.55 us at tt.

## crossover_code
settle's own formula (icp iu Rz Kvco C1 / ((C1 + C2) N) = 2 pi 3.85 MHz) was the high-frequency
approximation of blocks.loop_gain_for_crossover (the open loop's exact unity crossing with
the filter's nominal values): 2.540e7 against 2.553e7 /s. The bench now uses
loop_gain_for_crossover, the gain the gain step aims at, divided by the corner's Rz; the figure is
only a log line (29 at tt, the gain step's code 29).
