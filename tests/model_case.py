"""The model's measured blocks of tests/cases/model_blocks.json, as model/measure.py returns them."""
import json
import os

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load_blocks():
    with open(os.path.join(ROOT, "tests", "cases", "model_blocks.json")) as f:
        b = json.load(f)
    b["ring_v"] = np.array(b["ring_v"])
    b["ring_f"] = np.array([[np.nan if x is None else x for x in row] for row in b["ring_f"]])
    for k in ("v", "i_up", "i_dn"):
        b["bias"][k] = np.array(b["bias"][k])
    for k in ("codes", "delay", "inl"):
        b["dtc"][k] = np.array(b["dtc"][k])
    for k in ("err_ps", "q_fc", "outwin"):
        if k in b["pfd"]:
            b["pfd"][k] = np.array(b["pfd"][k])
    return b


failures = []


def check(cond, what):
    if not cond:
        failures.append(what)


def exits(fn, what):
    """fn must stop with a clear error (a non-zero exit)."""
    try:
        fn()
    except SystemExit as x:
        check(x.code not in (None, 0), f"{what}: exit code {x.code}")
        return
    failures.append(f"{what}: did not fail")
