"""The block cache: an ngspice block run kept by the content of everything it reads, so that a
later run of the same simulation (another bench, another bench's corner run, a fault's copy of
the project) takes its log and output files instead of simulating again.

The key is a SHA-256 over:
  - the deck's lines without its title line (which names the bench) and without comment
    lines, the run's folder written as a token (the folder is only where the outputs go);
  - every file the deck reaches through .include, inlined where it stands (the netlist, the
    header and the kit's model file the header includes): their lines outside .subckt blocks
    all count, and of the .subckt blocks only those that the deck reaches, by X instances from
    the lines outside any block and then from the reached blocks' own lines (a name that a
    block defines twice counts with every definition); a file named by .lib counts by its bytes
    and by those of every file it names in turn;
  - the ngspice program (its bytes, and those of every shared library ldd lists for it), the
    machine's architecture and CPU flags (libm picks its code by them);
  - every start-up file ngspice may read (spinit by the installation's and the environment's
    paths; .spiceinit in the run's folder, $SPICE_USERINIT_DIR and $HOME), by content, the
    project's root written as a token (it names only the source path, and every file a keyed
    deck reads is named by a whole path), and the bytes of every file they load (osdi,
    codemodel, source);
  - the environment variables that ngspice or its libraries read (SPICE*, NGSPICE*, OMP_*,
    GOMP_*, LD_LIBRARY_PATH, LD_PRELOAD, PDK*), and those that the deck names as $NAME.
A deck that reads anything else is not cached, and says why: a relative or missing include,
a control command that reads or writes files other than by write/wrdata into the run's folder
(source, load, shell, cd, hardcopy, snsave, ...), a redirection, a file= parameter, an output
outside the run's folder, or a random function with no seed set.

The value: the log (the title and run folder written as tokens) and every file the deck's
write and wrdata commands write. An entry is a folder written whole under a temporary name and
renamed into place; its manifest gives each file's size and SHA-256, and an entry that does
not match them, or has no manifest, is removed and simulated again, never trusted. Runs of the
same key wait on one lock (fcntl.flock) instead of simulating twice.

The cache lives in build/blockcache/ of the project root that holds this file, so a copy of
the project (signoff's fault runs copy build/ with the rest) uses its own copy of the cache."""
import fcntl
import hashlib
import json
import os
import platform
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CACHE_DIR = os.path.join(ROOT, "build", "blockcache")
FORMAT = "ruftxsynth block cache 1; ngspice -b DECK, cwd the deck's folder"
DIR_TOKEN = "@BLOCKCACHE_RUN_DIR@"
ROOT_TOKEN = "@BLOCKCACHE_PROJECT_ROOT@"
TITLE_TOKEN = "@BLOCKCACHE_TITLE@"
MAX_DEPTH = 32

# control commands that read or write files, or print what the machine or the clock gives
UNSAFE_COMMANDS = {"source", "load", "codemodel", "osdi", "pre_osdi", "pre_codemodel", "shell", "cd",
                   "rusage", "sysinfo", "getcwd", "snload", "snsave", "hardcopy", "gnuplot", "plot",
                   "asciiplot", "edit", "mrdump", "mdump", "wrs2p", "inventory", "wrnodev"}
OUTPUT_COMMANDS = {"write", "wrdata"}
# control lines whose '>' is a comparison, not a redirection
EXPRESSION_COMMANDS = {"if", "while", "dowhile", "let", "set", "repeat", "foreach", "else", "end",
                       "break", "continue", "label", "goto", "meas", "measure", "alter", "altermod"}
RANDOM = re.compile(r"\b(gauss|agauss|unif|aunif|sgauss|sunif|rnd|poisson|exponential|trnoise|trrandom|"
                    r"delvtrand|delvto_rand)\s*\(", re.I)
SEED = re.compile(r"^\s*(\.options?\b.*\bseed\s*=|set\s+rndseed\b)", re.I | re.M)
ENV_PREFIXES = ("SPICE", "NGSPICE", "OMP_", "GOMP_", "PDK")
ENV_NAMES = ("LD_LIBRARY_PATH", "LD_PRELOAD")


class Uncacheable(Exception):
    """The deck reads something the key cannot hold: it is simulated, not cached."""


# ---------------------------------------------------------------- digests

_digests = {}


def file_digest(path):
    """SHA-256 of a file's bytes, kept for the process by path, size, mtime and inode."""
    st = os.stat(path)
    tag = (os.path.realpath(path), st.st_size, st.st_mtime_ns, st.st_ino)
    if tag not in _digests:
        _digests[tag] = _sha(path)
    return _digests[tag]


def _read_text(path):
    with open(path, "rb") as f:
        return f.read().decode("utf-8", errors="surrogateescape")


def _ngspice_binary():
    exe = shutil.which("ngspice")
    if not exe:
        raise Uncacheable("no ngspice on PATH")
    return os.path.realpath(exe)


_program = {}


def program_fingerprint():
    """The ngspice program, its shared libraries, the machine: the same for every run of a
    process (PATH and LD_* are read once)."""
    exe = _ngspice_binary()
    if exe in _program:
        return _program[exe]
    parts = [("ngspice", exe, file_digest(exe))]
    try:
        ldd = subprocess.run(["ldd", exe], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as x:
        raise Uncacheable(f"ldd could not list ngspice's libraries ({x})")
    if ldd.returncode != 0:
        raise Uncacheable(f"ldd could not list ngspice's libraries (exit {ldd.returncode})")
    for line in ldd.stdout.splitlines():
        m = re.search(r"(/\S+)\s+\(0x", line)
        if m and os.path.exists(m.group(1)):
            parts.append(("library", m.group(1), file_digest(m.group(1))))
        elif "=>" in line and "not found" in line:
            raise Uncacheable(f"ngspice's library is missing: {line.strip()}")
    cpu = []
    try:
        for line in _read_text("/proc/cpuinfo").splitlines():
            if re.match(r"(flags|model name|vendor_id)\s*:", line):
                cpu.append(" ".join(line.split()))
                if len(cpu) == 3:
                    break
    except OSError:
        cpu.append("no /proc/cpuinfo")
    parts.append(("machine", platform.machine(), cpu))
    # spinit: where the installation keeps it, and where the environment may move it
    prefix = os.path.dirname(os.path.dirname(exe))
    spinits = [os.path.join(prefix, "share", "ngspice", "scripts", "spinit")]
    for var in ("SPICE_LIB_DIR", "SPICE_SCRIPTS"):
        if os.environ.get(var):
            spinits += [os.path.join(os.environ[var], "scripts", "spinit"),
                        os.path.join(os.environ[var], "spinit")]
    parts += [("spinit", p, _init_file(p)) for p in spinits]
    env = sorted((k, os.environ[k].replace(ROOT, ROOT_TOKEN)) for k in os.environ
                 if (k.startswith(ENV_PREFIXES) or k in ENV_NAMES) and k != "SPICE_USERINIT_DIR")
    parts.append(("environment", env))
    home = os.environ.get("HOME")
    parts.append(("home .spiceinit", _init_file(os.path.join(home, ".spiceinit")) if home else None))
    userinit = os.environ.get("SPICE_USERINIT_DIR")
    parts.append(("SPICE_USERINIT_DIR .spiceinit",
                  _init_file(os.path.join(userinit, ".spiceinit")) if userinit else None))
    _program[exe] = hashlib.sha256(json.dumps(parts).encode()).hexdigest()
    return _program[exe]


def _init_file(path):
    """A start-up file's text (the project root as a token) and the bytes of what it loads;
    None if there is none."""
    if not os.path.isfile(path):
        return None
    text = _read_text(path)
    loads = []
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() in ("osdi", "pre_osdi", "codemodel", "pre_codemodel", "source"):
            for w in words[1:]:
                p = os.path.expanduser(w.strip("'\""))
                if not os.path.isabs(p):
                    p = os.path.join(os.path.dirname(path), p)
                loads.append((w, file_digest(p) if os.path.isfile(p) else None))
    return [text.replace(ROOT, ROOT_TOKEN), loads]


# ---------------------------------------------------------------- the deck and what it reaches

def logical_lines(text):
    """Lines with ngspice's '+' continuations joined, comment and empty lines dropped."""
    out = []
    for raw in text.splitlines():
        s = raw.rstrip("\r")
        st = s.strip()
        if not st or st.startswith("*"):
            continue
        if st.startswith("+") and out:
            out[-1] += " " + st[1:].strip()
        else:
            out.append(st)
    return out


def _path_word(word, where):
    p = os.path.expanduser(word.strip("'\""))
    if not os.path.isabs(p):
        raise Uncacheable(f"{where} names the relative path {word}")
    if not os.path.isfile(p):
        raise Uncacheable(f"{where} names {word}, which is not a file")
    return p


def _lib_digest(path, seen, depth=0):
    """A .lib file by its bytes and those of every file it names, in turn."""
    if depth > MAX_DEPTH:
        raise Uncacheable(f"{path}: includes nested over {MAX_DEPTH} deep")
    out = [file_digest(path)]
    if path in seen:
        return out
    seen.add(path)
    for line in logical_lines(_read_text(path)):
        words = line.split()
        w0 = words[0].lower()
        if (w0 in (".include", ".inc") and len(words) >= 2) or (w0 == ".lib" and len(words) >= 3):
            p = words[1].strip("'\"")
            if not os.path.isabs(os.path.expanduser(p)):
                p = os.path.join(os.path.dirname(path), p)
            out.append(_lib_digest(_path_word(p, path), seen, depth + 1))
    return out


def _stream(path, text, depth, libs):
    """The lines ngspice reads for one file, with every .include inlined (marked) and every
    .lib named by its digest."""
    if depth > MAX_DEPTH:
        raise Uncacheable(f"{path}: includes nested over {MAX_DEPTH} deep")
    out = []
    for line in logical_lines(text):
        words = line.split()
        w0 = words[0].lower()
        if w0 in (".include", ".inc", ".incl"):
            if len(words) < 2:
                raise Uncacheable(f"{path}: an .include without a file")
            p = _path_word(words[1], path)
            out.append(f".include #{depth + 1}")
            out += _stream(p, _read_text(p), depth + 1, libs)
            out.append(f".include end #{depth + 1}")
        elif w0 == ".lib" and len(words) >= 3:
            p = _path_word(words[1], path)
            out.append(f".lib {_lib_digest(p, libs)} {' '.join(words[2:])}")
        else:
            out.append(line)
    return out


def _check_control(lines):
    """The output files of the control lines (relative to the run's folder); raises Uncacheable
    for a line that reads or writes anything else."""
    outputs, env_refs = [], set()
    inside = False
    for line in lines:
        low = line.lower()
        if low.startswith(".control"):
            inside = True
            continue
        if low.startswith(".endc"):
            inside = False
            continue
        if re.search(r"\bfile\s*=", low):
            raise Uncacheable(f"a line reads a file: {line[:60]}")
        if not inside:
            continue
        if line.startswith("!"):
            raise Uncacheable(f"a shell escape: {line[:60]}")
        words = line.split()
        w0 = words[0].lower()
        if w0 in UNSAFE_COMMANDS:
            raise Uncacheable(f"the control command {w0} reads or writes outside the key")
        for m in re.finditer(r"\$([A-Za-z_]\w*)", line):
            env_refs.add(m.group(1))
        if w0 not in EXPRESSION_COMMANDS and re.search(r">", re.sub(r"\"[^\"]*\"|'[^']*'", "", line)):
            raise Uncacheable(f"a redirection: {line[:60]}")
        if w0 in OUTPUT_COMMANDS:
            name = words[1] if len(words) > 1 else ("rawspice.raw" if w0 == "write" else None)
            if name is None:
                raise Uncacheable("wrdata without a file")
            p = name.strip("'\"")
            if p.startswith(DIR_TOKEN + "/"):
                rel = p[len(DIR_TOKEN) + 1:]
            elif not os.path.isabs(p) and "$" not in p:
                rel = p
            else:
                raise Uncacheable(f"{w0} writes {name}, outside the run's folder")
            rel = os.path.normpath(rel)
            if rel.startswith("..") or os.path.isabs(rel):
                raise Uncacheable(f"{w0} writes {name}, outside the run's folder")
            outputs.append(rel)
    return outputs, sorted(env_refs)


def _subckts(lines):
    """(lines outside any .subckt block, {name: [text of each definition]})."""
    top, defs, stack = [], {}, []
    for line in lines:
        words = line.split()
        w0 = words[0].lower()
        if w0 == ".subckt":
            if len(words) < 2:
                raise Uncacheable("a .subckt without a name")
            stack.append((words[1].lower(), []))
        if stack:
            for _, body in stack:
                body.append(line)
        else:
            top.append(line)
        if w0 == ".ends" and stack:
            name, body = stack.pop()
            defs.setdefault(name, []).append("\n".join(body))
    if stack:
        raise Uncacheable(f"the .subckt {stack[-1][0]} has no .ends")
    return top, defs


def _reached(lines, defs):
    """Names of the .subckt blocks reached by X lines, following the blocks' own X lines.
    Every word of an X line that names a block counts (more than ngspice takes, never less)."""
    seen, todo = set(), list(lines)
    while todo:
        line = todo.pop()
        if not line[:1].lower() == "x":
            continue
        for w in line.split()[1:]:
            name = w.lower()
            if name in defs and name not in seen:
                seen.add(name)
                for d in defs[name]:
                    todo += d.split("\n")[1:]
    return sorted(seen)


def _replace_dir(text, run_dir):
    return re.sub(re.escape(run_dir.rstrip("/")) + r"(?=[/\s\"']|$)", DIR_TOKEN, text, flags=re.M)


def deck_key(deck_path):
    """(key, outputs, described) for a deck that ngspice runs in its own folder; raises
    Uncacheable when the deck reads what the key cannot hold."""
    run_dir = os.path.dirname(os.path.abspath(deck_path))
    text = _read_text(deck_path)
    body = text.split("\n", 1)[1] if "\n" in text else ""
    lines = [_replace_dir(line, run_dir) for line in _stream(deck_path, body, 0, set())]
    outputs, env_refs = _check_control(lines)
    top, defs = _subckts(lines)
    names = _reached(top, defs)
    reached = [(n, defs[n]) for n in names]
    keyed = "\n".join(top) + "\n" + "\n".join("\n".join(d) for _, d in reached)
    if RANDOM.search(keyed) and not SEED.search(keyed):
        raise Uncacheable("a random function with no seed set")
    cwd_init = _init_file(os.path.join(run_dir, ".spiceinit"))
    parts = [FORMAT, program_fingerprint(), cwd_init, top, reached,
             [(k, os.environ.get(k)) for k in env_refs]]
    key = hashlib.sha256(json.dumps(parts).encode()).hexdigest()
    return key, outputs, names


# ---------------------------------------------------------------- entries

def _sha(path):
    """SHA-256 of a file's bytes, read now (an entry's files are checked afresh each time)."""
    h = hashlib.sha256()
    with open(path, "rb") as f:
        for block in iter(lambda: f.read(1 << 20), b""):
            h.update(block)
    return h.hexdigest()


def entry_dir(key, cache_dir=None):
    return os.path.join(cache_dir or CACHE_DIR, "entries", key[:2], key)


def _valid(entry, key):
    """The entry's manifest if every file it lists is there with its size and digest; else
    the reason it is not."""
    try:
        with open(os.path.join(entry, "manifest.json")) as f:
            man = json.load(f)
        if man.get("format") != FORMAT or man.get("key") != key:
            return None, "its manifest is of another key or format"
        for name, (size, digest) in man["files"].items():
            p = os.path.join(entry, name)
            if os.path.getsize(p) != size or _sha(p) != digest:
                return None, f"{name} does not match its manifest"
        if "log.txt" not in man["files"] or any(f"out/{o}" not in man["files"] for o in man["outputs"]):
            return None, "its manifest lacks a file"
        return man, None
    except (OSError, ValueError, KeyError, TypeError) as x:
        return None, f"it cannot be read whole ({type(x).__name__})"


def _remove(entry, cache_dir):
    trash = tempfile.mkdtemp(prefix="trash-", dir=os.path.join(cache_dir, "tmp"))
    try:
        os.rename(entry, os.path.join(trash, "entry"))
    except OSError:
        pass
    shutil.rmtree(trash, ignore_errors=True)


def _write(path, data):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "wb") as f:
        f.write(data)
        f.flush()
        os.fsync(f.fileno())


def _store(key, entry, cache_dir, log_text, run_dir, outputs, title, names):
    tmp = tempfile.mkdtemp(prefix=key[:12] + "-", dir=os.path.join(cache_dir, "tmp"))
    files = {}
    try:
        log = _replace_dir(log_text.replace(title, TITLE_TOKEN), run_dir).replace(ROOT, ROOT_TOKEN)
        _write(os.path.join(tmp, "log.txt"), log.encode("utf-8", errors="surrogateescape"))
        for rel in outputs:
            with open(os.path.join(run_dir, rel), "rb") as f:
                _write(os.path.join(tmp, "out", rel), f.read())
        for dirpath, _, fnames in os.walk(tmp):
            for fn in fnames:
                p = os.path.join(dirpath, fn)
                files[os.path.relpath(p, tmp)] = [os.path.getsize(p), _sha(p)]
        man = dict(format=FORMAT, key=key, title=title, outputs=outputs, files=files, subckts=names)
        _write(os.path.join(tmp, "manifest.json"), json.dumps(man, indent=1).encode())
        os.makedirs(os.path.dirname(entry), exist_ok=True)
        if os.path.exists(entry):
            _remove(entry, cache_dir)
        os.rename(tmp, entry)
    except OSError:
        shutil.rmtree(tmp, ignore_errors=True)
        raise


def _restore(man, entry, run_dir, title):
    for rel in man["outputs"]:
        dst = os.path.join(run_dir, rel)
        tmp = dst + ".blockcache-tmp"
        shutil.copyfile(os.path.join(entry, "out", rel), tmp)
        os.replace(tmp, dst)
    log = _read_text(os.path.join(entry, "log.txt"))
    return log.replace(TITLE_TOKEN, title).replace(DIR_TOKEN, run_dir.rstrip("/")).replace(ROOT_TOKEN, ROOT)


def run(deck_path, log_path, simulate, say=print, cache_dir=None):
    """The deck's log text, from the cache or from simulate() (which runs ngspice on the deck
    into log_path, judges the run and returns its log text, or exits). Outputs land where
    the deck writes them; log_path holds the log either way."""
    cache_dir = cache_dir or CACHE_DIR
    deck_path = os.path.abspath(deck_path)
    run_dir = os.path.dirname(deck_path)
    name = os.path.basename(deck_path)
    try:
        key, outputs, names = deck_key(deck_path)
    except Uncacheable as why:
        say(f"ngspice: {name} simulated, not cached: {why}")
        return simulate()
    try:
        for sub in ("tmp", "locks", "entries"):
            os.makedirs(os.path.join(cache_dir, sub), exist_ok=True)
        lock = open(os.path.join(cache_dir, "locks", key + ".lock"), "a")
    except OSError as x:
        say(f"ngspice: {name} simulated, not cached: the block cache in {cache_dir} is not writable ({x.strerror})")
        return simulate()
    with lock:
        try:
            fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            say(f"ngspice: {name} waits for another run of key {key[:16]}")
            fcntl.flock(lock, fcntl.LOCK_EX)
        title = _read_text(deck_path).split("\n", 1)[0].rstrip("\r")
        if len(title.strip()) < 2:
            say(f"ngspice: {name} simulated, not cached: its title line is empty")
            return simulate()
        entry = entry_dir(key, cache_dir)
        if os.path.exists(entry):
            man, why = _valid(entry, key)
            if man is not None:
                text = _restore(man, entry, run_dir, title)
                head = (f"* ngspice: {name} from the block cache, key {key[:16]}, simulated for "
                        f"'{man['title'].lstrip('* ')}'; that run's log follows\n")
                with open(log_path, "w", errors="surrogateescape") as f:
                    f.write(head + text)
                say(f"ngspice: {name} from the block cache, key {key[:16]}")
                return head + text
            say(f"ngspice: {name}: the block cache's entry {key[:16]} is not whole ({why}); simulated again")
            _remove(entry, cache_dir)
        text = simulate()
        missing = [o for o in outputs if not os.path.isfile(os.path.join(run_dir, o))]
        if missing:
            say(f"ngspice: {name} simulated, not cached: it wrote no {missing[0]}")
            return text
        _store(key, entry, cache_dir, text, run_dir, outputs, title, names)
        say(f"ngspice: {name} simulated, kept in the block cache, key {key[:16]}")
        return text
