"""benches/area.py on a small leaf: devices, fins, footprints, capacitors and resistors."""
import importlib.util
import math
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("area", ROOT / "benches/area.py")
area = importlib.util.module_from_spec(spec)
spec.loader.exec_module(area)

LEAF = """* leaf: a case for the area estimate
.subckt leaf a b vdd vss c1=40p
N1 a b vss vss nmos_lvt nfin=4 l=20n  $ one finger of 4
N2 a b vdd vdd pmos_lvt nfin=20 l=40n  $ three fingers of 7, two gates in series
Cw_a a vss {wire_cap}
C1 a vss {c1*cap_scale}
C2 b vss {(2*4.8f+0.15f)*cap_scale}
R1 a b {1.5k*res_scale}
.ends leaf
"""

with tempfile.TemporaryDirectory() as d:
    (Path(d) / "analog").mkdir()
    (Path(d) / "analog/leaf.sp").write_text(LEAF)
    area.ROOT = Path(d)
    dev, fins, a_dev, caps, res = area.block("leaf")

fp, gp = 27e-9, 54e-9
want = ((1 * 1 + 2) * gp * (4 + 2) * fp + (3 * 2 + 2) * gp * (7 + 2) * fp) * area.OVERHEAD
fails = []
if (dev, fins) != (2, 24):
    fails.append(f"devices, fins {dev}, {fins}: want 2, 24")
if not math.isclose(a_dev, want, rel_tol=1e-9):
    fails.append(f"device area {a_dev}: want {want}")
if len(caps) != 2 or not math.isclose(sum(caps), 40e-12 + 9.75e-15, rel_tol=1e-9):
    fails.append(f"capacitors {caps}: want 40 pF and 9.75 fF, the wire capacitance left out")
if len(res) != 1 or not math.isclose(res[0], 1500.0):
    fails.append(f"resistors {res}: want 1.5 kOhm")
for f in fails:
    print(f)
sys.exit(1 if fails else 0)
