"""The values of one sign-off run, by row and corner, for the README's and the datasheet's
tables (benches/results_table.py and benches/margins.py read them here).

signoff's spec/values.csv holds a row's values only when every point of the row gave one: a
row whose bench printed its figure at one corner and not at another has no value in it at any
corner. For such a row (one without mismatch samples) the point's own log is read instead, the
run folder's spec/BENCH/POINT/command.log (or run.log for a deck), where POINT is signoff's
name of the point ("tt", "tt wire_cap_dtc=3e-16 wire_cap_pfd=3e-16") with every character
other than letters, digits, '_', '.', '+' and '-' made '_':

- every line 'NAME = number' of the row's figure is a value there, as signoff reads it;
- a log with no such line but with one of the benches' sentences in WORDS gives that word in
  place of a value (a miss: the bench printed no figure because what the row reads did not
  happen as the row means it);
- a log with neither leaves the corner unmeasured ("–").

A row's point whose folder is missing while its bench's folder exists is an error: the point's
name was not found, and the table would show "not measured" for a run that did measure it.
"""
import csv
import itertools
import math
import os
import re

CORNERS = ("tt", "ss", "ff")

# A bench's sentence for a figure it leaves out, and the word that the tables print for it.
WORDS = {
    # benches/model.py, when a channel's lock flag rose before 64 cycles within +-20 ps
    "the lock flag rose before 64 cycles within +-20 ps": "flag before lock",
}


def from_csv(run):
    """row -> corner -> [values] from the run's spec/values.csv."""
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(path):
        raise FileNotFoundError(f"no {path}: not a sign-off run's folder")
    out = {}
    with open(path) as f:
        for r in csv.DictReader(f):
            corner = r["where"].split()[0]
            out.setdefault(r["row"], {}).setdefault(corner, []).append(float(r["value"]))
    return out


def point_folders(spec, corner):
    """signoff's folder names of the row's points at a corner: one for each combination of its
    `at` values, the names in lower case and sorted, as signoff names a point."""
    at = {n.lower(): v if isinstance(v, list) else [v] for n, v in sorted(spec.get("at", {}).items())}
    names, lists = list(at), list(at.values())
    out = []
    for combo in itertools.product(*lists):
        where = " ".join([corner, *(f"{n}={v}" for n, v in zip(names, combo))])
        out.append(re.sub(r"[^\w.+-]", "_", where))
    return out


def from_log(path, quantity):
    """([values], word or None) that one point's log gives for a figure."""
    with open(path, errors="replace") as f:
        text = f.read()
    line = re.compile(rf"^\s*{re.escape(quantity)}\s*=\s*(\S+)\s*$", re.I | re.M)
    values = []
    for m in line.finditer(text):
        try:
            v = float(m.group(1))
        except ValueError:
            v = math.nan
        if not math.isfinite(v):
            raise ValueError(f"{path}: '{m.group(0).strip()}' is not one finite number")
        values.append(v)
    if values:
        return values, None
    for sentence, word in WORDS.items():
        if sentence in text:
            return [], word
    return [], None


def from_logs(run, spec):
    """corner -> [values] or a word, for a row with no value in spec/values.csv."""
    if spec.get("samples") or "." not in spec.get("figure", ""):
        return {}
    bench, quantity = spec["figure"].split(".", 1)
    bdir = os.path.join(run, "spec", bench)
    if not os.path.isdir(bdir):
        return {}
    out = {}
    for corner in spec.get("corners", CORNERS):
        values, words = [], []
        for point in point_folders(spec, corner):
            pdir = os.path.join(bdir, point)
            if not os.path.isdir(pdir):
                raise FileNotFoundError(f"{pdir}: no such run folder for row {spec['name']} "
                                        f"(the folders of bench {bench}: {', '.join(sorted(os.listdir(bdir)))})")
            logs = [os.path.join(pdir, n) for n in ("command.log", "run.log")
                    if os.path.isfile(os.path.join(pdir, n))]
            if not logs:
                raise FileNotFoundError(f"{pdir} has no command.log or run.log")
            v, w = from_log(logs[0], quantity)
            values += v
            if w:
                words.append(w)
        if words:
            out[corner] = words[0]
        elif values:
            out[corner] = values
    return out


def values(run, specs):
    """row -> corner -> [values] or a word (str), for every row in specs (the spec entries)."""
    out = from_csv(run)
    for s in specs:
        if s["name"] not in out:
            found = from_logs(run, s)
            if found:
                out[s["name"]] = found
    return out
