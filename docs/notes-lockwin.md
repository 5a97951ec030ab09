# lockwin: design notes

The lock-window detector flags a reference cycle whose UP or DN pulse is wider than its window.
Its figure is the pfd bench's `window_ps` (row `lock_window`: the widest pulse still counted in
lock, at most 20 ps) with `window_err_ps` (the widest phase error so counted).

## How it works (21 devices)

- **Window.** pb = NOR(up, dn) falls as soon as a pulse starts; pt = NOT pb rises through one
  weak PMOS fin and falls at once when the pulse ends. The set device Nset only pulls the flag
  node g down once pt has ramped past its threshold, so a pulse counts only if it outlasts
  the window. The window is a gate delay plus a ramp of one device into its load: it follows
  the PFD's own delays (and so its stretch) over the corners, longer at ss, shorter at ff.
- **Flag, every cycle afresh.** g is reset high by a weak PMOS while fb is low and set low by
  Nset. Nset (3 fins) outweighs the reset and g's weak half keeper, so an UP pulse that starts
  before fb rises (ref_d leading) is still counted: its pt ramps during fb low and the set
  holds past fb's rise, since the PFD ends UP a reset delay after fb rises.
- **Output.** A transmission gate passes gb (the output of g's inverter, a driven node) to
  outwin while fb is high; a clocked keeper holds outwin while fb is low. outwin is therefore
  one level from fb's fall to the next fb rise, and the latch never shares charge with g. The
  reset begins as fb falls but through a weak rvt device, so g moves only after the gate has
  closed.
- **Operating point.** At the bench's operating point (fb low) every node is driven: g by the
  reset, pb, pt, gb by gates, outwin and the keeper's inner nodes through the clocked keeper.

## Design failures met

- **The previous detector was bistable and blind to UP** (pfd bench at tt, ss, ff: window_ps
  110.6–124.5, every point counted). Cause: w was discharged by weak devices against a half
  keeper Nkw, so after a clean cycle no pulse could pull it down; after a flagged cycle, w
  shared charge with the latched wl when the gate opened, so any pulse flagged; and with fb
  high for 1.07 ns the keeper restored w before fb fell, so UP errors were never seen.
  Fix: the redesign above. The window is a ramp on a driven node (pt), not a fight on a
  dynamic node, and g is reset every cycle.
- **First redesign: the threshold depended on the previous cycle.** With a transmission gate
  from g itself to the output latch (the latch with an always-on weak keeper), a scratch deck
  that drives lockwin with set UP/DN widths (through an inverter sized as the PFD's output
  stage, loaded as up and dn are) at tt: after clean cycles UP flagged from 26.8 ps, after a
  flagged cycle already from 16.2 ps (DN 24.2 / 16.3 ps). Cause: when the gate opened the
  latched low level shared charge with g. Fix: the latch takes gb, a driven node, so g sees
  only gate loads.
- **Clocked-inverter latch with an always-on keeper flagged every cycle** (scratch deck, tt: o
  stuck at 0.18 V with fb high). Cause: the rvt l = 40 nm keeper outweighed the clocked
  inverter's two series PMOS fins. Fix: a clocked keeper (off while fb is high), no fight.
- **The clocked inverter left a node floating at the operating point** (the stack node between
  its fb-gated and gb-gated NMOS, both off with fb low and g clear). Fix: the transmission gate
  from gb, which has no stack node and saves two devices (23 to 21).
- **Reset against set.** With the reset and keeper as strong as lvt l = 20 nm fins and Nset at
  2 fins, UP pulses (which start before fb rises, while the reset is on) needed about 3 ps more
  width than DN pulses at ss (scratch deck: UP clean to 20.1 ps, flagged from 21.2; DN from
  18.8). Fix: reset and keeper rvt l = 40 nm, Nset 3 fins: UP flagged from 18.9, DN from 17.5.

## Scratch-deck thresholds (not a bench; build/, not committed)

Widths at vdd/2 of pulses from an inverter sized as the PFD's output stage; one pulse a cycle,
UP ending 13 ps after fb rises, DN starting at fb's rise; up and down the width list and back,
with clean cycles after flagged ones. The same width always gave the same decision.

| corner | UP clean to / flagged from (ps) | DN clean to / flagged from (ps) |
|---|---|---|
| tt | 13.8 / 15.1 | 10.7 / 13.7 |
| ss | 17.7 / 18.9 | 16.1 / 17.5 |
| ff | 9.3 / 12.0 | 8.9 / 11.9 |

Each scratch run took about 1 minute (58 reference cycles).

## pfd bench runs (commit 09973d5)

`signoff sim signoff/ruftxsynth.toml pfd --corner C`, each running the plain and the
doubled-wire-load decks side by side; analysis minutes of each run, wall minutes of the pair,
on this machine shared with other runs.

| corner | window_ps plain / doubled | window_err_ps plain (UP / DN) | window_err_ps doubled (UP / DN) | narrowest pulse flagged, plain / doubled | minutes (each run; pair) |
|---|---|---|---|---|---|
| tt | 13.52 / 14.32 | 2 (1.99 / 2) | 1 (1 / 1) | 13.08 (DN −3 ps) / 14.40 (DN −2 ps) | 4.8 / 4.5; 5.0 |
| ss | 18.65 / 18.14 | 3.01 (3.01 / 2.92) | 0.96 (0.96 / 0.92) | 17.90 (DN −3.9 ps) / 18.94 (DN −1.9 ps) | 4.5 / 4.6; 4.7 |
| ff | 9.66 / 7.28 | 1.01 (1 / 1.01) | 1.01 (UP none: +0.99 ps already flagged / 1.01) | 9.49 (DN −2 ps) / 11.70 (UP +1 ps) | 4.6 / 4.7; 4.9 |

`lock_window` holds at every corner and load (widest counted pulse 7.3–18.7 ps). Every point
of each sweep is decided by its own pulse: the outward walk flags from the first point past
the window on each side to the sweep's end, and no point inside is flagged.

### Not met, and why

- **The error window is 1–3 ps, not the 12–20 ps that the lock detector needs.** The PFD's
  pulses carry a stretch of 10–22 ps (pulse width ≈ |error| + stretch), and the row caps the
  widest counted pulse at 20 ps; at ss with doubled loads a 1 ps error already gives an 18 ps pulse, so no
  window on pulse width can pass more than about 1 ps of error there. The window is sized at
  ss, the slowest corner (its threshold there lies between the widest counted pulse, 18.65 ps,
  and the narrowest flagged UP pulse, 20.11 ps, at the bench's 1 ps grid: about 1 ps of
  margin to 20 ps, within the grid's resolution); at tt and ff the same devices give a
  shorter window, as the PFD's stretch is shorter. A wider error window needs the stretch gone
  from the PFD, or an error measure with ref_d and fb as inputs instead of the pulse width.
- **Mismatch is not simulated.** The window is one device's ramp (Npt into pt) against Nset's
  threshold: 15 mV σ on those two devices moves it by an estimated fraction of a ps to a few
  ps; the offset bench over fixed seeds would show it.
- **Inner nodes of the clocked keeper.** At the bench's operating point (fb low) kp sits at
  about 0.03 V, joined to outwin only through a PMOS passing a low level; the ff (−40 °C)
  operating point converged. Placing the keeper's clocked devices at the rails would drive
  kp and kn firmly; not done (it would need the three corners rerun).

### What the pfd bench does not test

- It never returns from a flagged cycle to a pulse inside the window: the walk runs from zero
  outward, and only zero-error cycles (no full pulse) separate the two sides. A point at
  ±2 ps after the ±100 ps point would show in the bench that a flagged cycle leaves the next
  one unbiased (the scratch deck above showed it).
- outwin is read only 100 ps before the next fb rise; a second read just after fb's fall
  would show that it holds its level over the whole interval the logic may sample.
