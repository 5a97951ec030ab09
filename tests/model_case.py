"""The model's measured blocks of tests/cases/model_blocks.json, as model/measure.py returns them."""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import lockrule  # noqa: E402


def load_blocks():
    return lockrule.load_blocks(os.path.join(ROOT, "tests", "cases", "model_blocks.json"))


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
