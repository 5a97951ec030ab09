# ruftxsynth

A fractional-N transmit clock for a serial-link PHY on ASAP7 predictive FinFETs: 5.0 to
7.5 GHz from a 312.5 MHz reference, 0.70 V ±5 %, −40 to 125 °C, pre-layout. A ring loop's
gain spreads severalfold over corners; this loop measures its own oscillator gain during band
search and loads a pump current that keeps its bandwidth and damping. Its no-spike PFD never
asserts UP and DN together, so pump mismatch injects no spike at the reference rate. A DTC in
the reference path cancels the fractional divider's phase steps.

This is a first cut: every analog block is a transistor circuit, and the whole transistor
loop locks at the typical corner on the fractional channel 7.498 GHz. The sequencer, band
search, LMS, lock detection and register block, the loop model, and several benches are not
built yet; `signoff/pending` lists everything not met or not built, and CI prints it.

## Block diagram

```
 ref 312.5 MHz ─► DTC ─ref_d─► PFD ─up/upb, dn/dnb─► CP ─vctrl─┬─► VCO ─ck─► OUTBUF ─► clkout (20 fF)
                  ▲ dtc[7:0]   ▲      │ │               ▲ icp[7:0]│    ▲ band[3:0] │
                  │            fb     │ └► LOCKWIN ─outwin  │ hold, kmid, kcal   ▼
                  │            │      └──► SIGNFLOP ─early,fired │ LPF (Rz C1 ∥ C2)  DIV2 ─ck2─► MMD (3×DIV23) ─► fb
                  └──────── accumulator (SystemVerilog; clocked by fb, DTC code retimed on ref) ◄─┘ p[2:0]
 BIAS ─► iu (pump unit current); vbs, vbs_lo, vbs_hi (band-search clamp levels) to CP
```

N = 2·(P + c) = 16…24; fout = N·312.5 MHz. Higher vctrl lowers the frequency, so UP
discharges vctrl. The DTC delays ref by (1 − r)·S, S = 2 oscillator periods, so the
fractional divider's early fb edges meet a reference edge moved by the same amount.

| where | what |
|---|---|
| `analog/` | one leaf block a file (`vco`, `outbuf`, `div2`, `div23`, `pfd`, `signflop`, `lockwin`, `cp`, `lpf`, `dtc`, `bias`), and the levels above, `mmd.sp` and `pll.sp` |
| `behavioural/` | stand-ins with the same names and ports, for the behavioural loop |
| `rtl/` | the accumulator (`accum.sv`), the DTC code's retiming into the reference domain (`dtc_sync.sv`), the d_cosim wrapper |
| `benches/` | plain ngspice decks (`ring`, `divider`, `pfd`, `dtc`, `cp`, `bias`), the `loop` command bench (`loop.py`) and the behavioural loop |
| `signoff/` | the locked limits, the project's configuration, the pending list |
| `docs/` | design notes (failures, causes, fixes), the review table R1–R15, plots |
| `doc/design_review.rst` | the cases of the second review of the plan and their state |

## Commands

The tools the project needs: ngspice 45 (with XSPICE d_cosim and OpenVAF's BSIM-CMG), Verilator,
Python 3 with NumPy, GNU make, the ASAP7 kit under `$PDK_ROOT`, and **`signoff`**, the
sign-off command of this machine, which judges every row of the specification. Its last line
is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything
that failed is on `signoff/pending`.

- **Main job:** `make` — the whole transistor loop at the typical corner (`signoff sim
  signoff/ruftxsynth.toml loop --corner tt`): band search and the pump code from the measured
  ring, release at band-search end, the lock, static phase error, UP/DN overlap and power.
- **Tests:** `make test` — the project's own tests (`tests/run.sh`), the pending list, then the
  whole `signoff run signoff/ruftxsynth.toml` with its wall time. `.ci/run` installs what is
  missing and calls it.

## Results

RESULTS_TABLE

## Control window and pump compliance (R12)

The pump was designed first. The `cp` bench measures, at each corner, the vctrl range over
which UP and DN each stay within ±10 % of their mid-window value and match within ±3 %, at
icp = 40, 128 and 250:

COMPLIANCE_TABLE

The planned window, 0.20 V to vdd − 0.20 V, lies inside the measured one at every corner, so
it stands, and the ring's bands were sized to it.

## Plots

- `docs/plots/tuning_tt.png`: the ring's tuning curves at tt, 25 °C (generator
  `benches/plot_ring.py`, data from a `ring` bench run at tt).
- `docs/plots/lock_tt.png`: the whole transistor loop's lock at tt (generator
  `benches/plot_lock.py`, data from the `loop` bench run named in its title and below).

## Design documents

The specification, the architecture and the design review of the plan are the project's
inputs. `docs/design-notes.md` keeps each design failure met, with its cause and fix, and the
whole-deck pilot (R11). `docs/review.md` maps R1–R15 to the runs that cover them.
