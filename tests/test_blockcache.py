"""The block cache (benches/blockcache.py) on tiny decks of resistors and a source: the key moves
with a reached subcircuit's text and the kit's file, not with an unreached one's, the title or
comments; a second run is a hit with the same outputs, also from another folder; a truncated
entry is simulated again; two runs of one key at once simulate once; a deck that reads
outside the key is simulated and not cached."""
import multiprocessing
import os
import sys
import tempfile
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import blockcache  # noqa: E402
import blocks  # noqa: E402

failures = []


def check(ok, what):
    print(("ok   " if ok else "FAIL ") + what)
    if not ok:
        failures.append(what)


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(text)


CELLS = """* the cells of bench {bench}
.subckt half a b
R1 a b {{rval}}
.ends half
* quarter reaches half
.subckt quarter a b
Xh a m half
R2 m b
+ {{rval}}
.ends quarter
.subckt unused a b
R9 a b 5k
.ends unused
"""
HEADER = """* tt
.include {kit}
.param rval=1k
"""
KIT = """* a stand-in for the kit's model file
.model rmod r
"""
DECK = """* {bench} bench: tiny at tt
.include {dir}/header.spice
.include {dir}/cells.spice
V1 in 0 1
X1 in out quarter
R3 out 0 1k
.control
dc V1 0 1 0.5
let vo = v(out)[2]
echo "vout = $&vo"
set filetype=binary
write {dir}/tiny.raw v(out)
wrdata {dir}/tiny.txt v(out)
.endc
.end
"""


def make(d, kit, bench="model", cells=CELLS, deck=DECK):
    write(os.path.join(d, "header.spice"), HEADER.format(kit=kit))
    write(os.path.join(d, "cells.spice"), cells.format(bench=bench))
    write(os.path.join(d, "tiny.sp"), deck.format(bench=bench, dir=d))
    return os.path.join(d, "tiny.sp")


def outputs(d):
    return {n: open(os.path.join(d, n), "rb").read() for n in ("tiny.raw", "tiny.txt")}


def undated(files):
    """The outputs without the raw file's "Date:" line, the one line in which a fresh simulation
    of the same deck differs when it falls in another second."""
    return {n: b"".join(l for l in v.splitlines(True) if not l.startswith(b"Date: ")) for n, v in files.items()}


def cached_run(deck, counter):
    """One run through the cache; counter is a file that gets a line for each simulation."""
    d = os.path.dirname(deck)
    said = []

    def simulate():
        with open(counter, "a") as f:
            f.write("run\n")
        return blocks.ngspice(deck, os.path.join(d, "tiny.log"), 60)

    text = blockcache.run(deck, os.path.join(d, "tiny.log"), simulate, say=said.append)
    return text, said


def slow_run(deck, counter, out):
    d = os.path.dirname(deck)

    def simulate():
        with open(counter, "a") as f:
            f.write("run\n")
        time.sleep(1.5)
        return blocks.ngspice(deck, os.path.join(d, "tiny.log"), 60)

    text = blockcache.run(deck, os.path.join(d, "tiny.log"), simulate, say=lambda m: None)
    write(out, str(blocks.figures(text)))


def count(counter):
    return len(open(counter).read().split()) if os.path.exists(counter) else 0


with tempfile.TemporaryDirectory() as top:
    blockcache.CACHE_DIR = os.path.join(top, "blockcache")
    kit = os.path.join(top, "kit", "models.pm")
    write(kit, KIT)
    a = os.path.join(top, "model", "tt")
    deck = make(a, kit)
    key = blockcache.deck_key(deck)[0]

    # the key
    b = os.path.join(top, "step", "tt")
    check(blockcache.deck_key(make(b, kit, bench="step"))[0] == key,
          "another bench's folder, title and cells' comment line: the same key")
    c = os.path.join(top, "keys")
    check(blockcache.deck_key(make(c, kit, cells=CELLS.replace("R9 a b 5k", "R9 a b 2.5k")))[0] == key,
          "a subcircuit the deck does not reach changed: the same key")
    check(blockcache.deck_key(make(c, kit, cells=CELLS.replace("R1 a b {{rval}}", "R1 a b {{rval/2}}")))[0] != key,
          "a subcircuit reached through another changed: a new key")
    check(blockcache.deck_key(make(c, kit, cells=CELLS.replace("+ {{rval}}", "+ {{2*rval}}")))[0] != key,
          "a reached subcircuit's continuation line changed: a new key")
    check(blockcache.deck_key(make(c, kit, deck=DECK.replace("dc V1 0 1 0.5", "dc V1 0 1 0.25")))[0] != key,
          "the deck's own line changed: a new key")
    kit2 = os.path.join(top, "kit2", "models.pm")
    write(kit2, KIT.replace("rmod r", "rmod r tc1=0"))
    check(blockcache.deck_key(make(c, kit2))[0] != key, "the kit's model file changed: a new key")
    write(kit2, KIT)
    check(blockcache.deck_key(make(c, kit2))[0] == key, "the kit's file at another path, the same bytes: the same key")

    # a second run is a hit, with the same outputs and figures, also from another folder
    counter = os.path.join(top, "runs")
    t1, s1 = cached_run(deck, counter)
    o1 = outputs(a)
    check(count(counter) == 1 and any("kept in the block cache" in m for m in s1), "the first run is simulated and kept")
    for n in o1:
        os.remove(os.path.join(a, n))
    t2, s2 = cached_run(deck, counter)
    check(count(counter) == 1 and any("from the block cache" in m for m in s2), "the second run is a hit")
    check(outputs(a) == o1, "the hit writes the same output files")
    check(blocks.figures(t2) == blocks.figures(t1) and "vout" in blocks.figures(t1), "the hit gives the same figures")
    check(t2.split("\n", 1)[1] == t1, "the hit's log is the simulated log below one line that names the cache")
    t3, s3 = cached_run(b + "/tiny.sp", counter)
    o3 = outputs(b)
    check(count(counter) == 1 and o3 == o1, "the same deck from another bench's folder is a hit with the same outputs")
    log3 = t3.split("\n", 1)[1]
    check("step bench: tiny at tt" in log3 and "model bench" not in log3 and a not in log3 and b in log3,
          "the hit's log names this run's title and folder, not the first run's")

    # a truncated entry is simulated again, never trusted
    entry = blockcache.entry_dir(key)
    raw = os.path.join(entry, "out", "tiny.raw")
    with open(raw, "r+b") as f:
        f.truncate(os.path.getsize(raw) // 2)
    t4, s4 = cached_run(deck, counter)
    check(count(counter) == 2 and any("not whole" in m for m in s4), "a truncated entry is simulated again")
    check(undated(outputs(a)) == undated(o1) and blockcache._valid(entry, key)[0] is not None,
          "the rerun gives the same outputs and a whole entry")
    os.remove(os.path.join(entry, "manifest.json"))
    t5, s5 = cached_run(deck, counter)
    check(count(counter) == 3, "an entry with no manifest is simulated again")

    # two runs of one key at once: one simulates, the other waits and takes its entry
    d2 = os.path.join(top, "pair")
    decks = [make(os.path.join(d2, str(i)), kit, cells=CELLS.replace("R9 a b 5k", "R9 a b 7k"),
                  deck=DECK.replace("dc V1 0 1 0.5", "dc V1 0 1 0.125")) for i in range(2)]
    counter2 = os.path.join(top, "runs2")
    ctx = multiprocessing.get_context("fork")
    ps = [ctx.Process(target=slow_run, args=(dk, counter2, dk + ".fig")) for dk in decks]
    for p in ps:
        p.start()
    for p in ps:
        p.join(60)
    figs = [open(dk + ".fig").read() for dk in decks]
    check(all(p.exitcode == 0 for p in ps) and count(counter2) == 1 and figs[0] == figs[1],
          "two runs of one key at once simulate once")

    # a deck that reads what the key cannot hold is simulated, not cached
    e = os.path.join(top, "shell")
    deck_e = make(e, kit, deck=DECK.replace("set filetype=binary", "shell true"))
    counter3 = os.path.join(top, "runs3")
    cached_run(deck_e, counter3)
    _, s6 = cached_run(deck_e, counter3)
    check(count(counter3) == 2 and any("not cached" in m for m in s6), "a deck with a shell command is never cached")
    f = os.path.join(top, "relative")
    deck_f = make(f, kit, deck=DECK.replace("{dir}/header.spice", "header.spice"))
    try:
        blockcache.deck_key(deck_f)
        check(False, "a relative include is refused")
    except blockcache.Uncacheable:
        check(True, "a relative include is refused")

if failures:
    sys.exit(f"{len(failures)} failed: {failures}")
print("all passed")
