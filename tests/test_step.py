"""The step bench's own arithmetic (benches/step.py): the integer channel's logic as fixed
levels, ref's edges with the step, the comparison, the peak and the settling; garbled input
must fail, never give a figure."""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import cycles  # noqa: E402
import step  # noqa: E402
from blocks import TREF  # noqa: E402

failures = []


def check(cond, what):
    if not cond:
        failures.append(what)


# ---------------------------------------------------------------- the integer channel's logic
# the accumulator's equations with fraction 0 and a whole-code g: p and the code never move
for code in (1, 88, 144, 255):
    seq = cycles.accum_sequence(0, 0, code * 256, 50)
    check(all(s == (0, 0, code) for s in seq), f"fraction 0, g = {code}: {set(seq)}")
# g with a fractional part would dither the code: the bench rounds g to a whole code
seq = cycles.accum_sequence(0, 0, round(144.5 * 256), 8)
check({s[2] for s in seq} == {144, 145}, f"g = 144.5 dithers between 144 and 145: {seq}")


class FakeCorner:
    vdd = 0.7


lines = step.logic_lines(FakeCorner(), 9, 0b10010110).splitlines()
check([l.split()[:3] for l in lines[:3]] == [["Vp0", "p0", "0"], ["Vp1", "p1", "0"], ["Vp2", "p2", "0"]]
      and [float(l.split()[-1]) for l in lines[:3]] == [0.7, 0.0, 0.0], f"p = 1 for P = 9: {lines[:3]}")
bits = [float(l.split()[-1]) > 0 for l in lines[3:]]
check(bits == [bool(0b10010110 >> i & 1) for i in range(8)], f"DTC bits {lines[3:]}")

# ---------------------------------------------------------------- the open band plates
check(step.open_plates(15) == [], "band 15 has every switch closed")
check(step.open_plates(0b0110) == [(n, i) for n in "abc" for i in (0, 3)], f"band 6: {step.open_plates(6)}")
st = {f"xvco.{n}": v for n, v in zip("abc", (0.0, 0.25, 0.24))}
st.update({f"xvco.s{n}{i}": 0.0 for n in "abc" for i in range(4)})
got = step.settle_plates(st, 0b0110, {(n, i): 0.05 for n in "abc" for i in (0, 3)})
check(abs(got["xvco.sa0"] + 0.05) < 1e-12 and abs(got["xvco.sb3"] - 0.20) < 1e-12
      and abs(got["xvco.sc0"] - 0.19) < 1e-12, "open plates at their node less the charge")
check(got["xvco.sa1"] == 0.0 and got["xvco.sb2"] == 0.0, "closed plates untouched")

# ---------------------------------------------------------------- ref's edges
r = step.step_rises(0.9e-9, 0.0, 0.45e-9, 0.50e-9, 10, k_step=4, step=100e-12)
check(len(r) == 10, "ten edges")
check(abs(r[0] - 0.45e-9) < 1e-15, f"first edge by the first-edge delay: {r[0]}")
d = np.diff(r)
check(abs(d[0] - (TREF - 0.05e-9)) < 1e-15, f"edge 2 by the steady delay: {d[0]}")
check(np.allclose(d[1:3], TREF, rtol=0, atol=1e-16), f"edges 2-4 a period apart: {d[1:3]}")
check(abs(d[3] - (TREF + 100e-12)) < 1e-16, f"the step between edges 4 and 5: {d[3]}")
check(np.allclose(d[4:], TREF, rtol=0, atol=1e-16), f"after the step a period apart: {d[4:]}")

# ---------------------------------------------------------------- comparison
deck = np.array([0.0, 0.5, -99.0, -60.0, -20.0, 1.0])
model = np.array([0.0, 0.0, -100.0, -75.0, -22.0, 0.0])
pct, k = step.compare(deck, model)
check(abs(pct - 15.0) < 1e-9 and k == 3, f"largest difference 15 ps of 100 at cycle 4: {pct}, {k}")
try:
    step.compare(deck, model[:-1])
    failures.append("unequal lengths gave a figure")
except ValueError:
    pass
try:
    step.compare([], [])
    failures.append("no cycles gave a figure")
except ValueError:
    pass

# ---------------------------------------------------------------- peak and settling
e = np.concatenate([np.zeros(4), [-100.0, -70.0, -30.0, 12.0, 8.0], np.full(10, 2.0)])
peak, ks = step.peak_and_settle(e, k_step=4, settle_ps=10.0, n_min=8)
check(peak == 100.0 and ks == 4, f"peak 100 ps, settled 4 cycles after the step: {peak}, {ks}")
e_late = np.concatenate([np.zeros(4), [-100.0], np.full(5, 2.0), [-11.0], np.full(3, 1.0)])
check(step.peak_and_settle(e_late, k_step=4, settle_ps=10.0, n_min=8)[1] is None,
      "three cycles within the band at the run's end give no settling time")

if failures:
    print("\n".join(failures))
    sys.exit(1)
print("step bench arithmetic: all checks passed")
