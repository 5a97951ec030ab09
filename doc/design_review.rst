Second review of the plan: cases that held
==========================================

A second review of the plan and the specification raised five cases, found by reading
alone; nothing had been simulated for them. Each case below was checked against the plan as
it stood and against what is built now. All five hold for the plan. Their state is given
with the run or the open item that covers each. The project's findings R1–R15 from the first
review are tracked in ``docs/review.md``.

1. LMS can drive the DTC gain the wrong way on the 1 MHz spur channels
-----------------------------------------------------------------------

At fraction 0.0032 the residue is a 1 MHz sawtooth, slower than the loop's 3.7 MHz
crossover, so the loop tracks most of it. The phase error that the PFD sees is therefore
the residue passed through the loop's error transfer, not the residue itself. Its sign
agrees with sign(½ − r) for only about the first 25 cycles after each wrap, and is reversed
for most of the rest. With a few ps of noise, the sign-sign products over one period can sum
against the true gradient, so g moves away from S/LSB. The spur budget needs g within 0.3 %.
In integer mode r is constant, so any offset in the sign walks g to a limit.

*Rule adopted for the LMS block:* the regressor is the residue filtered through a model of
the loop's error transfer: multi-bit and zero-mean, not sign(½ − r). g is held in integer
mode. Convergence is to be shown with PFD-referred noise from each corner's starting g.

*State:* not built yet. LMS does not exist; the loop bench sets g from the DTC's measured
range. Listed as ``case-lms-regressor`` and ``logic-lms`` on the pending list.

2. Automatic relock after temperature drift returns to a band that cannot reach the channel
---------------------------------------------------------------------------------------------

A loop locked at −40 °C may lie up to 35 % of a band's span from the window's middle. Heated
to 125 °C on the same channel, the ring drifts, and the margin of about 0.6–2.4 % of 7.5 GHz
can run out. The plan's relock reuses the stored band and pump entry, and only a channel
change reruns band search. A loop that lost lock through drift would retry the same band for
ever. No row changes temperature after lock.

*Rule adopted for the sequencer:* a relock with the stored entry that does not lock within
2 µs reruns the whole band search and the gain step. The logic bench gets the case: lock,
then a drift the stored band cannot follow, then a relock in another band.

*State:* not built yet: the sequencer does not exist. Listed as ``case-relock-band`` and
``logic-sequencer``.

3. Bands were chosen at vbs_lo, not at the window's middle
-----------------------------------------------------------

The plan's clamp offered only vbs_lo (kcal = 0) and vbs_hi (kcal = 1), so band-search steps 1
and 2 could not run at vbs. At ss the window's middle is 0.333 V. With ΔV of about 120 mV,
vbs_lo is 0.27 V, and half a band step below that can put the lock point at 0.18 V. That is
outside the window, where the pump's current is not held, and away from where the gain was
measured.

*Fixed:* the pump (``analog/cp.sp``) has a third clamp state. While hold = 1, kmid = 1 ties
vctrl to vbs, and kmid = 0 selects vbs_lo or vbs_hi by kcal. Band-search steps 1 and 2 and
the release run at vbs. The loop bench chooses the band from the ring's frequency at vbs and
holds the clamp at vbs (kmid = 1) until release. The ``cp`` bench measures the clamped error
at vbs; the project's row ``clamp_mid`` keeps it within 5 mV at every corner.

4. The model's channel list tests only five output frequencies
---------------------------------------------------------------

The plan's channels (integers 8…12, and 8…11 with fractions 0.0032 and 0.9968) all fall
within 2 MHz of 5.0, 5.625, 6.25, 6.875 or 7.5 GHz. At each corner they exercise at most five
of the sixteen bands, each at one control voltage. Row 2 asks for bandwidth and phase margin
with each band's table current. A channel that uses an untested band, or locks half a band
step from the band-search voltage, can exceed 7.5 MHz of bandwidth while the rows pass. The
worst lock time can be missed in the same way.

*Rule adopted for the model bench:* at each corner, add fractional channels at both ends of
the frequency range over which band search selects each band used from 5.0 to 7.5 GHz.

*State:* not built yet: the model does not exist. Listed as ``case-model-channels`` and
``model``.

5. The bandwidth calibration relies on two copies of iu matching
-----------------------------------------------------------------

The loop gain is free of iu only if the current through Rcal is the pump's own unit current.
In the plan they are separate mirror outputs. With 15 mV of threshold mismatch at about 10/V
of gm/I, two single devices differ by about 21 % at one sigma. That error passes straight
into icp and the bandwidth, and the budget has no term for it.

*State:* still open. ``analog/bias.sp`` makes ΔV from a separate copy of iu through Rcal, so
the case still holds. A route that fits the pump as built: its replica loop already carries
exactly the DAC current, so a fixed unit from it could be steered through Rcal inside the
clamp. Mismatch is not simulated yet; the offset bench is not built. Listed as
``case-iu-match``.
