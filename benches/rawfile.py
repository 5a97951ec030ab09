"""Reads an ngspice raw file (binary or ascii, real data) into a dict of NumPy arrays; with
partial, a binary file that a running ngspice -b -r is still writing (its header's point count
not yet filled in): the points written so far, a last incomplete one left out (an ascii file is
read whole either way)."""
import numpy as np


def read(path, partial=False):
    with open(path, "rb") as f:
        blob = f.read()
    names, npts, nvars, binary, pos = [], None, None, None, 0
    lines = iter(blob.split(b"\n"))
    for raw in lines:
        pos += len(raw) + 1
        line = raw.decode("latin-1").strip()
        if line.startswith("No. Variables:"):
            nvars = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise ValueError(f"{path}: complex data is not read here")
        elif line.startswith("Variables:"):
            if nvars is None:
                raise ValueError(f"{path}: variables listed before their number")
            for _ in range(nvars):
                parts = next(lines, None)
                fields = parts.decode("latin-1").split() if parts is not None else []
                if len(fields) < 2:
                    raise ValueError(f"{path}: the header's list of variables is cut short")
                pos += len(parts) + 1
                names.append(fields[1].lower())
        elif line.startswith("Binary:"):
            binary = True
            break
        elif line.startswith("Values:"):
            binary = False
            break
    if nvars is None or npts is None or binary is None:
        raise ValueError(f"{path}: not an ngspice raw file")
    if partial and binary:
        npts = (len(blob) - pos) // (8 * nvars)
    elif npts == 0:
        raise ValueError(f"{path}: no points (a run still writing it, or one that stopped at once)")
    if binary:
        if len(blob) - pos < 8 * npts * nvars:
            raise ValueError(f"{path}: {len(blob) - pos} bytes of data for {npts} points of {nvars} variables")
        data = np.frombuffer(blob, dtype="<f8", count=npts * nvars, offset=pos)
        data = data.reshape(npts, nvars)
    else:
        vals = blob[pos:].decode("latin-1").split()
        nums = [float(v) for i, v in enumerate(vals) if i % (nvars + 1) != 0]
        data = np.array(nums).reshape(npts, nvars)
    if len(data) != npts:
        raise ValueError(f"{path}: {len(data)} of {npts} points")
    return {n: data[:, i].copy() for i, n in enumerate(names)}
