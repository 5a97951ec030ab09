"""Builds a model's Verilator binary in the run's folder; a failed or missing build exits."""
import os
import subprocess
import sys


def build(workdir, top, sources, what, timing=False, timeout=900):
    """verilator --binary of `top` from `sources` into workdir/<top>_obj; returns the binary."""
    obj = os.path.join(workdir, f"{top}_obj")
    cmd = (["verilator", "--binary"] + (["--timing"] if timing else []) +
           ["-j", "2", "-O2", "-Wno-fatal", "--top-module", top] + list(sources) + ["-Mdir", obj])
    try:
        r = subprocess.run(cmd, cwd=workdir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                           text=True, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as x:
        sys.exit(f"model: the Verilator build of {what} did not run: {x}")
    exe = os.path.join(obj, f"V{top}")
    if r.returncode != 0 or not os.path.exists(exe):
        sys.exit(f"model: the Verilator build of {what} failed:\n" + r.stdout[-3000:])
    return exe
