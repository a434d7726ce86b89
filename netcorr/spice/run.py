from __future__ import annotations

import concurrent.futures as cf
import functools
import hashlib
import json
import math
import multiprocessing as mp
import os
import re
import resource
import shutil
import stat
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..files import atomic_write
from .measure import MeasureError, parse_output
from .progress import Progress

TEMPLATES = Path(__file__).parent / "templates"


class SpiceError(RuntimeError):
    """A deck that could not be run or read; the message names the deck and its folder."""


@dataclass
class Deck:
    name: str                                     # unique, used as the file name
    text: str                                     # the deck; includes by absolute path or by copied name
    expect: dict[str, list[str]]                  # point -> measures it must print
    files: dict[str, Path] = field(default_factory=dict)   # copied name -> source file
    spiceinit: tuple[str, ...] = ()               # lines of the run folder's .spiceinit
    stop_times: tuple[float, ...] = ()            # transient stop times, for measure.end_remnant


def template(name: str) -> str:
    p = TEMPLATES / name
    if not p.is_file():
        raise SpiceError(f"no deck template {name} in {TEMPLATES}")
    return p.read_text()


def fill(text: str, **values) -> str:
    """Fill ``{{name}}`` fields of a template; a field left unfilled or unused is an error."""
    used = set()

    def sub(m):
        key = m.group(1)
        if key not in values:
            raise SpiceError(f"template field {{{{{key}}}}} has no value")
        used.add(key)
        return str(values[key])

    out = re.sub(r"\{\{(\w+)\}\}", sub, text)
    unused = set(values) - used
    if unused:
        raise SpiceError(f"template has no field for {', '.join(sorted(unused))}")
    return out


@functools.lru_cache(maxsize=None)
def ngspice_version(exe: str = "ngspice") -> str:
    path = shutil.which(exe)
    if not path:
        raise SpiceError(f"{exe} is not on PATH")
    out = subprocess.run([path, "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    m = re.search(r"ngspice-\S+", out.stdout + out.stderr)
    if out.returncode != 0 or not m:
        raise SpiceError(f"cannot read the version of {path}")
    return m.group(0)


@functools.lru_cache(maxsize=None)
def ngspice_identity(exe: str = "ngspice") -> str:
    """The version, and a digest of the program and of what it reads at start-up.

    The digest covers the executable, its whole ``-v`` text, the installation's
    ``spinit`` (next to the executable, ``../share/ngspice/scripts/spinit``) and every
    code model or OSDI file that spinit names.
    """
    version = ngspice_version(exe)
    path = Path(shutil.which(exe)).resolve()
    h = hashlib.sha256()
    h.update(subprocess.run([str(path), "-v"], capture_output=True, text=True,
                            stdin=subprocess.DEVNULL).stdout.encode())
    h.update(hashlib.sha256(path.read_bytes()).digest())
    spinit = path.parent.parent / "share" / "ngspice" / "scripts" / "spinit"
    if spinit.is_file():
        text = spinit.read_text(errors="replace")
        h.update(b"\0spinit\0" + text.encode())
        for line in text.splitlines():
            f = line.split()
            if len(f) == 2 and f[0] in ("codemodel", "osdi"):
                p = Path(f[1])
                h.update(b"\0" + f[1].encode() + b"\0")
                h.update(hashlib.sha256(p.read_bytes()).digest() if p.is_file() else b"missing")
    return f"{version} {h.hexdigest()}"


# .include FILE, .inc FILE, and .lib FILE SECTION (a one-word .lib line opens a section).
_INCLUDE = re.compile(r"^\s*\.(?:include|inc)\s+\"?([^\"\s]+)\"?|^\s*\.lib\s+\"?([^\"\s]+)\"?\s+\S+",
                      re.IGNORECASE)


# a file whose inode changed in the last two seconds is read again for every key: timestamps
# tick coarsely, so a rewrite of the same size within one tick keeps its stat signature
_SETTLED_NS = 2_000_000_000


def _signature(path: Path, what: str) -> tuple[int, int, int, int]:
    try:
        st = path.stat()
    except OSError:
        st = None
    if st is None or not stat.S_ISREG(st.st_mode):
        raise SpiceError(f"{what} is missing")
    return st.st_mtime_ns, st.st_size, st.st_ino, st.st_ctime_ns


def _memoised(function, path: Path, signature: tuple[int, int, int, int]):
    if time.time_ns() - signature[3] < _SETTLED_NS:
        return function.__wrapped__(path, signature)
    return function(path, signature)


@functools.lru_cache(maxsize=None)
def _included(path: Path, signature: tuple[int, int, int, int]) -> tuple[tuple[str, Path], ...]:
    """The files one file includes: (name as written, resolved path), in order."""
    out = []
    for line in path.read_text(errors="replace").splitlines():
        m = _INCLUDE.match(line)
        if m:
            name = m.group(1) or m.group(2)
            out.append((name, (Path(name) if os.path.isabs(name) else path.parent / name).resolve()))
    return tuple(out)


@functools.lru_cache(maxsize=None)
def _digest(path: Path, signature: tuple[int, int, int, int]) -> bytes:
    return hashlib.sha256(path.read_bytes()).digest()


def files_read(text: str, base: Path,
               copied: dict[str, Path]) -> list[tuple[str, Path, tuple[int, int, int, int]]]:
    """Every file ngspice reads for ``text``: (name as written, resolved source path, stat signature).

    Relative names in ``text`` must be copied files; included files are followed
    recursively (relative to the including file). A file's includes are read once a
    process for each stat signature (st_mtime_ns, st_size, st_ino, st_ctime_ns).
    """
    top = []
    for line in text.splitlines():
        m = _INCLUDE.match(line)
        if not m:
            continue
        name = m.group(1) or m.group(2)
        if name in copied:
            top.append((name, Path(copied[name]).resolve()))
        elif os.path.isabs(name):
            top.append((name, Path(name).resolve()))
        else:
            raise SpiceError(f"included file {name} is neither copied into the run folder nor absolute")

    seen: set[Path] = set()
    order: list[tuple[str, Path, tuple[int, int, int, int]]] = []

    def visit(included):
        for name, path in included:
            if path in seen:
                continue
            signature = _signature(path, f"included file {name} ({path})")
            seen.add(path)
            order.append((name, path, signature))
            visit(_memoised(_included, path, signature))

    visit(top)
    return order


def cache_key(deck: Deck, base: Path, exe: str = "ngspice") -> str:
    """SHA-256 of the ngspice identity, the deck, its .spiceinit and every file it reads or copies.

    A file reached only through another include still changes the key (design review L3).
    Each file is read and hashed once a process for each stat signature.
    """
    h = hashlib.sha256()
    h.update(ngspice_identity(exe).encode())
    h.update(b"\0deck\0" + deck.text.encode())
    h.update(b"\0spiceinit\0" + "\n".join(deck.spiceinit).encode())
    for name, path, signature in files_read(deck.text, base, deck.files):
        h.update(b"\0file\0" + name.encode() + b"\0")
        h.update(_memoised(_digest, path, signature))
    for name in sorted(deck.files):           # copied but not included: still read by the deck's author
        path = Path(deck.files[name]).resolve()
        signature = _signature(path, f"copied file {name} ({path})")
        h.update(b"\0copied\0" + name.encode() + b"\0")
        h.update(_memoised(_digest, path, signature))
    return h.hexdigest()


def cores() -> int:
    """The cores this process may run on: its CPU affinity, which taskset or a cpuset narrows."""
    return len(os.sched_getaffinity(0))


# worker side
_WORKER_DIR: Path | None = None


def _init_worker(runs: str, counter):
    global _WORKER_DIR
    with counter.get_lock():
        n = counter.value
        counter.value += 1
    _WORKER_DIR = Path(runs) / f"w{n}"
    _WORKER_DIR.mkdir(parents=True, exist_ok=True)


def run_deck(deck: Deck, exe: str = "ngspice", folder: Path | None = None) -> dict:
    """Run one deck in a folder (default: this worker's), with no cache; return its measures."""
    folder = Path(folder or _WORKER_DIR)
    folder.mkdir(parents=True, exist_ok=True)
    for name, src in deck.files.items():
        shutil.copyfile(src, folder / name)
    (folder / ".spiceinit").write_text("\n".join(deck.spiceinit) + "\n")
    sp = folder / f"{deck.name}.sp"
    sp.write_text(deck.text)
    env = dict(os.environ, HOME=str(folder), OMP_NUM_THREADS="1")
    proc = subprocess.run([exe, "-b", sp.name], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, env=env)
    (folder / f"{deck.name}.out").write_text(proc.stdout + "\n---- stderr ----\n" + proc.stderr)
    try:
        return parse_output(f"{deck.name} ({sp})", proc.stdout, proc.stderr, deck.expect, proc.returncode,
                            deck.stop_times)
    except MeasureError as e:
        raise SpiceError(str(e)) from None


def _run_timed(deck: Deck, exe: str = "ngspice", folder: Path | None = None) -> tuple[dict, float]:
    """run_deck, and the CPU seconds of its ngspice process.

    The caller must be single-threaded (a pool worker, or a runner with one job), since the
    children's usage is counted for the whole process.
    """
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    results = run_deck(deck, exe, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return results, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def _entry_fault(data, expect: dict[str, list[str]]) -> str | None:
    """What is wrong with a parsed cache entry for a deck that expects ``expect``, or None."""
    if not isinstance(data, dict) or not isinstance(data.get("results"), dict):
        return "it holds no results"
    results = data["results"]
    for point, names in expect.items():
        got = results.get(point)
        if not isinstance(got, dict):
            return f"it lacks point {point}"
        missing = [n for n in names if n not in got]
        if missing:
            return f"point {point} lacks {', '.join(missing)}"
        extra = [n for n in got if n not in names]
        if extra:
            return f"point {point} holds unexpected {', '.join(map(str, extra))}"
        for n in names:
            v = got[n]
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
                return f"measure {n} of point {point} is not a number"
    extra = [p for p in results if p not in expect]
    if extra:
        return f"it holds unexpected point {', '.join(map(str, extra))}"
    return None


def cached(entry: Path, deck: Deck) -> dict[str, dict[str, float]]:
    """The measures of ``deck`` in the cache entry ``entry``.

    An entry that cannot be read, is not JSON or does not hold exactly the measures the deck
    expects is an error naming the file: it is never run again silently.
    """
    try:
        data = json.loads(entry.read_text())
    except json.JSONDecodeError as e:
        fault = f"it is not JSON ({e.msg}: line {e.lineno} column {e.colno}), perhaps cut short"
    except (OSError, ValueError) as e:
        fault = f"it cannot be read ({e.__class__.__name__}: {e})".replace("\n", " ")
    else:
        fault = _entry_fault(data, deck.expect)
    if fault is None:
        return data["results"]
    raise SpiceError(f"garbled cache entry {entry} for deck {deck.name}: {fault}; "
                     "remove that file and the run makes it again")


class Runner:
    """Runs decks through the cache in build/cache and a local process pool, one worker a core.

    An entry is written atomically and only for a run whose every measure was found; one that
    cannot be read back is an error naming it (see ``cached``), before any deck is run.
    """

    def __init__(self, build: Path, jobs: int | None = None, exe: str = "ngspice", lane: str | None = None):
        self.build = Path(build)
        self.cache = self.build / "cache"
        self.runs = self.build / "runs" / lane if lane else self.build / "runs"
        if jobs is not None and (isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1):
            raise SpiceError(f"ngspice workers {jobs!r}: a whole number of 1 or more")
        self.jobs = jobs or cores()
        self.exe = exe
        self.started = 0          # ngspice processes this runner started
        self.hits = 0
        self.cpu_s = 0.0          # their CPU time
        self.progress_stream = None   # None: stderr

    def key(self, deck: Deck) -> str:
        return cache_key(deck, self.runs, self.exe)

    def run(self, decks: list[Deck], stage: str = "ngspice") -> list[dict[str, dict[str, float]]]:
        names = [d.name for d in decks]
        if len(set(names)) != len(names):
            raise SpiceError("two decks share a name")
        keys = [self.key(d) for d in decks]
        results: list[dict | None] = [None] * len(decks)
        todo = []
        for i, (d, k) in enumerate(zip(decks, keys)):
            entry = self.cache / f"{k}.json"
            if entry.is_file():
                results[i] = cached(entry, d)
                self.hits += 1
            else:
                todo.append(i)
        if not decks:
            return []
        progress = Progress(stage, len(decks), len(decks) - len(todo), self.progress_stream)
        try:
            self._run_todo(decks, keys, todo, results, progress)
        finally:
            progress.close()
        return results  # type: ignore[return-value]

    def _run_todo(self, decks, keys, todo, results, progress):
        if not todo:
            return
        ngspice_version(self.exe)
        self.runs.mkdir(parents=True, exist_ok=True)
        if self.jobs == 1:
            for i in todo:
                self.started += 1
                results[i], cpu = _run_timed(decks[i], self.exe, self.runs / "w0")
                self.cpu_s += cpu
                self._store(decks[i], keys[i], results[i])
                progress.advance()
        else:
            # forkserver, not fork: characterisation runs cells on threads, and a fork
            # from a threaded process can copy a lock that another thread holds
            ctx = mp.get_context("forkserver")
            counter = ctx.Value("i", 0)
            with cf.ProcessPoolExecutor(max_workers=min(self.jobs, len(todo)), mp_context=ctx,
                                        initializer=_init_worker,
                                        initargs=(str(self.runs), counter)) as pool:
                futs = {pool.submit(_run_timed, decks[i], self.exe): i for i in todo}
                self.started += len(futs)
                try:
                    for f in cf.as_completed(futs):
                        i = futs[f]
                        results[i], cpu = f.result()
                        self.cpu_s += cpu
                        self._store(decks[i], keys[i], results[i])
                        progress.advance()
                except BaseException:
                    for f in futs:
                        f.cancel()
                    raise


    def _store(self, deck: Deck, key: str, results: dict):
        atomic_write(self.cache / f"{key}.json",
                      json.dumps({"deck": deck.name, "results": results}, sort_keys=True))
