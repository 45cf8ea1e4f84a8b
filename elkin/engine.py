# ngspice engine

import base64
import dataclasses
import fcntl
import gzip
import hashlib
import heapq
import itertools
import json
import math
import os
import re
import shutil
import subprocess
import threading
import time
import zlib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import jinja2

from . import counts as ngcounts

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "decks"
BUILD = ROOT / "build"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER}|[-+]?nan|[-+]?inf)\s*$", re.I)
INCLUDE = re.compile(r"^[ \t]*\.(include|inc|lib)[ \t]+(\S+)([ \t]+\S+)?", re.I | re.M)
ERROR = re.compile(r"\berror\b|\bignored\b|not a valid", re.I)

# Each session's CPU before its control block, which is the loading of the kit's models and the deck.
# ngspice's own "Netlist loading time" is wall time (its rusage prints elapsed seconds), so under
# load it can exceed the session's whole CPU; the script reads the CPU from /proc instead.
LOAD_CPU = "elkin_load_cpu"
LOAD_CPU_LINE = re.compile(rf"^{LOAD_CPU} (\S+) (\d+) (\d+) (\d+)$")
LOAD_CPU_SCRIPT = """\
# Written by ELKIN's engine: prints the CPU ticks (user, system) that the calling ngspice has used so far
pid=$PPID
name=$(cat /proc/$pid/comm) || exit 1
while [ "$name" = sh ] || [ "$name" = dash ] || [ "$name" = bash ]; do
    pid=$(cut -d' ' -f4 /proc/$pid/stat) || exit 1
    name=$(cat /proc/$pid/comm) || exit 1
done
set -- $(cut -d' ' -f14,15 /proc/$pid/stat)
echo "%s $name $1 $2 $(getconf CLK_TCK)"
""" % LOAD_CPU
LOAD_CPU_FILE = "elkin_load_cpu.sh"

# Every deck echoes this word, its key and its name first, so a log can be matched to its deck
IDENTITY = "elkin_deck"
IDENTITY_LINE = re.compile(rf"^\s*{IDENTITY}\s+(\S+)\s+(\S+)\s*$")

# Cache keys see the project root as this token, so a copy of the project in another folder
# finds the same entries
ROOT_TOKEN = "$ELKIN_ROOT"

# Start-up file for every run folder, so an empty HOME behaves like any other
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class SimulationError(RuntimeError):
    """A run that did not give every expected figure."""


@dataclasses.dataclass
class Run:
    """One ngspice session: a rendered deck and the figures it must print."""

    name: str
    deck: str
    expected: tuple = ()
    # Figures every point must print, or one tuple per point
    point_expected: tuple = ()
    points: int = 0
    transients: int = 0
    # Data files the deck writes with wrdata, each with the number of rows it must hold
    files: dict = dataclasses.field(default_factory=dict)
    # What each point is, for messages about it
    point_names: tuple = ()
    # Kind of work the session's counts are booked under, and of each point where they differ
    kind: str = "other"
    point_kinds: tuple = ()

    def expected_at(self, index):
        if self.point_expected and isinstance(self.point_expected[0], (tuple, list)):
            return tuple(self.point_expected[index])
        return tuple(self.point_expected)

    def point_name(self, index):
        return f"point {index}" + (f" ({self.point_names[index]})" if index < len(self.point_names) else "")

    def key(self):
        try:
            return deck_key(self.deck)
        except SimulationError as error:
            raise SimulationError(f"{self.name}: {error}") from None


def environment(folder=DECKS):
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(folder)), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


def render(template, folder=DECKS, **context):
    return environment(folder).get_template(template).render(**context)


def ngspice():
    path = shutil.which("ngspice")
    if not path:
        raise SimulationError("ngspice is not on PATH; install it before running ELKIN")
    return path


_VERSION = {}


def version_line():
    program = ngspice()
    if program not in _VERSION:
        result = subprocess.run([program, "--version"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
        lines = [line.strip("* ").strip() for line in result.stdout.splitlines() if "ngspice-" in line]
        if result.returncode != 0 or not lines:
            raise SimulationError(f"{program} --version gave no version line")
        _VERSION[program] = lines[0]
    return _VERSION[program]


def expand(path):
    return Path(os.path.expandvars(path))


_FILE_HASHES = {}


def included_files(text, folder=None, seen=None):
    """Every file a deck includes, followed down through the model library."""
    seen = [] if seen is None else seen
    known = set(seen)
    pending = list(reversed(includes_of(text, folder)))
    while pending:
        path, name = pending.pop()
        if path in known:
            continue
        if not path.is_file():
            raise SimulationError(f"included file {name} does not exist")
        seen.append(path)
        known.add(path)
        pending.extend(reversed(file_includes(path)))
    return seen


def includes_of(text, folder):
    """Resolved paths and written names of the include and library cards of a text."""
    found = []
    for card, name, section in INCLUDE.findall(text):
        # A one-word .lib opens a section of the library itself
        if card.lower() == "lib" and not section:
            continue
        name = name.strip("\"'")
        path = expand(name)
        if not path.is_absolute():
            path = (folder or ROOT) / path
        found.append((path.resolve(), name))
    return found


_FILE_INCLUDES = {}


def file_includes(path):
    """The include cards of a file, read again only when its size or times change."""
    status = path.stat()
    stamp = (path, status.st_mtime_ns, status.st_ctime_ns, status.st_size, status.st_ino)
    if stamp not in _FILE_INCLUDES:
        _FILE_INCLUDES[stamp] = includes_of(path.read_text(errors="replace"), path.parent)
    return _FILE_INCLUDES[stamp]


def file_hash(path):
    status = path.stat()
    stamp = (path, status.st_mtime_ns, status.st_ctime_ns, status.st_size, status.st_ino)
    if stamp not in _FILE_HASHES:
        _FILE_HASHES[stamp] = hashlib.sha256(path.read_bytes()).hexdigest()
    return _FILE_HASHES[stamp]


def portable(text):
    """Text with the project root replaced by a fixed token."""
    return text.replace(str(ROOT), ROOT_TOKEN)


def portable_name(path):
    path = Path(path)
    return f"{ROOT_TOKEN}/{path.relative_to(ROOT)}" if path.is_relative_to(ROOT) else str(path)


def deck_key(deck):
    """Hash of the deck, every included file's name and content, and the ngspice version."""
    digest = hashlib.sha256()
    digest.update(portable(deck).encode())
    for path in included_files(deck):
        digest.update(portable_name(path).encode())
        digest.update(file_hash(path).encode())
    digest.update(version_line().encode())

    # The lines the engine adds to every deck as run
    digest.update(ngcounts.stamp(".control\nreset\nquit\n.endc\n").encode())
    return digest.hexdigest()


def parse(text):
    """Printed figures, grouped under the most recent 'point = N' line."""
    values, points, current = {}, {}, None
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, value = match[1].lower(), float(match[2])
        if name == "point":
            current = int(value)
            points.setdefault(current, {})
        elif current is None:
            values[name] = value
        else:
            points[current][name] = value
    return values, points


def check(run, log, returncode, key=None):
    """Raise unless the run exited cleanly and printed every figure, finite, and nothing its deck lacks.

    With the run's key, the log must also carry the identity its deck echoes.
    """
    lines = log.splitlines()
    identities = [match.groups() for match in map(IDENTITY_LINE.match, lines) if match]
    own = (key[:16], label(run.name)) if key else None

    # Refuse another deck's output ahead of its errors
    if own:
        for found in identities:
            if found != own:
                raise SimulationError(f"{run.name}: the log holds the output of deck {found[1]} (key {found[0]}), "
                                      f"not of this deck {own[1]} (key {own[0]})")

    errors = [line.strip() for line in lines if ERROR.search(line) and not IDENTITY_LINE.match(line)]
    if returncode != 0:
        cause = "\n".join(dict.fromkeys(errors[:4] + tail(log, 8).splitlines()))
        raise SimulationError(f"{run.name}: ngspice exited with status {returncode}\n{cause}")
    if errors:
        raise SimulationError(f"{run.name}: ngspice reported an error{where(run, log, errors[0])}: {errors[0]}")
    if own and not identities:
        raise SimulationError(f"{run.name}: ngspice printed no deck identity, so this log cannot be matched to "
                              f"deck {own[1]} (key {own[0]})")
    return figures(run, *parse(log))


def figures(run, values, points):
    """The result of printed figures: every expected one finite, no point or name the deck does not have."""
    for name in run.expected:
        if name not in values:
            raise SimulationError(f"{run.name}: measurement {name} is missing")
        if not math.isfinite(values[name]):
            raise SimulationError(f"{run.name}: measurement {name} is not finite ({values[name]})")
    for index in range(run.points):
        if index not in points:
            raise SimulationError(f"{run.name}: {run.point_name(index)} printed nothing")
        for name in run.expected_at(index):
            value = points[index].get(name)
            if value is None:
                raise SimulationError(f"{run.name}: measurement {name} of {run.point_name(index)} is missing")
            if not math.isfinite(value):
                raise SimulationError(f"{run.name}: measurement {name} of {run.point_name(index)} is not finite "
                                      f"({value})")

    # Refuse points and names the deck does not have
    extra = sorted(index for index in points if not 0 <= index < run.points)
    if extra:
        raise SimulationError(f"{run.name}: the output holds point {extra[0]}, but the deck has {run.points} points")
    words = deck_words(run.deck)
    printed = set(values).union(*points.values())
    unknown = sorted(name for name in printed if name not in words)
    if unknown:
        raise SimulationError(f"{run.name}: the output holds measurements that its deck does not name: "
                              f"{', '.join(unknown)}")
    return {"values": values, "points": {str(index): points[index] for index in range(run.points)}}


def deck_words(deck):
    """Every word of a deck in lower case, with and without the dots inside it."""
    text = deck.lower()
    return set(re.findall(r"\w+", text)) | set(re.findall(r"[\w.]+", text))


def label(name):
    """A run name as one word that ngspice echoes unchanged."""
    return re.sub(r"[^A-Za-z0-9_.+-]+", "_", name) or "_"


def where(run, log, error):
    """ ' at point N (what it is)' for the point whose output holds the error line, or nothing."""
    current = None
    for line in log.splitlines():
        match = LINE.match(line)
        if match and match[1].lower() == "point":
            current = int(float(match[2]))
        if line.strip() == error:
            return "" if current is None else f" at {run.point_name(current)}"
    return ""


def read_data(run, folder):
    """Text of every data file a run must write, checked for its header, row count and finite values."""
    found = {}
    for name, rows in run.files.items():
        path = folder / name
        if not path.is_file():
            raise SimulationError(f"{run.name}: data file {name} was not written")
        found[name] = check_data(run, name, path.read_text(errors="replace"), rows)
    return found


def check_data(run, name, text, rows):
    """The text of a data file, checked for its header, row count and finite values."""
    lines = text.splitlines()
    if not lines:
        raise SimulationError(f"{run.name}: data file {name} is empty")
    columns = len(lines[0].split())
    body = [line for line in lines[1:] if line.strip()]
    if len(body) != rows:
        raise SimulationError(f"{run.name}: data file {name} holds {len(body)} rows, not {rows}")
    for number, line in enumerate(body, start=2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SimulationError(f"{run.name}: data file {name} line {number} is not numeric") from None
        if len(values) != columns or not all(math.isfinite(value) for value in values):
            raise SimulationError(f"{run.name}: data file {name} line {number} is short or not finite")
    return text


def cached(run, text):
    """The result held in a cache entry's text, checked as a fresh run's output is."""
    try:
        entry = json.loads(text)
    except ValueError as error:
        raise SimulationError(f"it is not JSON ({error})") from None
    if not isinstance(entry, dict):
        raise SimulationError("it is not a JSON object")
    values, points = entry.get("values"), entry.get("points")
    if not isinstance(values, dict):
        raise SimulationError("it holds no values")
    if not isinstance(points, dict):
        raise SimulationError("it holds no points")

    # Turn the stored points back into the form parse gives
    numbered = {}
    for index, found in points.items():
        if not (isinstance(index, str) and index.isdigit() and isinstance(found, dict)):
            raise SimulationError(f"its point {index!r} is garbled")
        numbered[int(index)] = found
    for name, value in itertools.chain(values.items(), *(found.items() for found in numbered.values())):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SimulationError(f"its figure {name} is not a number ({value!r})")
    result = figures(run, values, numbered)
    try:
        result["counts"] = ngcounts.checked(entry.get("counts"), run.points)
    except ngcounts.CountError as error:
        raise SimulationError(str(error)) from None

    # Unpack and check every data file the deck writes
    files = entry.get("files", {})
    if not isinstance(files, dict):
        raise SimulationError("its data files are garbled")
    extra = sorted(set(files) - set(run.files))
    if extra:
        raise SimulationError(f"it holds data files that its deck does not write: {', '.join(extra)}")
    if run.files:
        result["files"] = {}
        for name, rows in run.files.items():
            if name not in files:
                raise SimulationError(f"it holds no data file {name}")
            try:
                data = unpack(files[name])
            except (ValueError, TypeError, OSError, EOFError, zlib.error) as error:
                raise SimulationError(f"its data file {name} does not unpack ({error})") from None
            result["files"][name] = check_data(run, name, data, rows)
    return result


def pack(text):
    return base64.b64encode(gzip.compress(text.encode(), mtime=0)).decode()


def unpack(blob):
    return gzip.decompress(base64.b64decode(blob)).decode()


def tail(text, lines=12):
    return "\n".join(text.splitlines()[-lines:])


def shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


class Engine:
    """A pool of workers, one run folder and one ngspice each, over a deck-hash cache.

    Run lists handed in from several threads at once share the same workers, so no more than
    jobs sessions run at any time and no two share a folder. The folders are claimed on first use
    with a lock file beside each, held until the process ends, so other processes skip them.
    The cache is BUILD/cache unless another folder is given, which several builds may share.
    """

    def __init__(self, jobs=None, build=BUILD, progress=True, cache_only=False, log=None, cache=None):
        self.jobs = max(1, int(jobs or os.cpu_count() or 1))
        self.cache = Path(cache) if cache else Path(build) / "cache"
        self.runs = Path(build) / "runs"
        self.failed = Path(build) / "failed"
        self.progress = progress
        self.cache_only = cache_only
        self.log = log or (lambda line: print(line, flush=True))
        self.simulated = 0
        self.transients = 0
        self.cached = 0
        self.load_cpu = 0.0
        self.session_cpu = 0.0
        # ngspice's counts of the simulated sessions, by kind of work
        self.counts = {}
        # Sessions and transients simulated at each priority
        self.by_priority = {}
        self.started = time.time()
        self.stopped = False
        self._lock = threading.Lock()
        self.folders = []
        self._locks = {}
        self._free = []
        self._waiting = []
        self._tickets = itertools.count()
        self._turn = threading.Condition()

    def claim(self):
        """Lock the first jobs run folders that no other Engine holds, skipping held ones."""
        self.runs.mkdir(parents=True, exist_ok=True)
        held = []
        number = 0
        while len(self.folders) < self.jobs:
            folder = self.runs / f"w{number:02d}"
            number += 1
            # Skip a folder whose lock another Engine holds
            lock = open(folder.with_name(f"{folder.name}.lock"), "a+")
            try:
                fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                lock.seek(0)
                owner = lock.read().strip() or "not yet written"
                lock.close()
                mine = ", this process" if owner == str(os.getpid()) else ""
                held.append(f"{folder.name} (pid {owner}{mine})")
                continue

            # Name this process as the holder
            lock.seek(0)
            lock.truncate()
            lock.write(f"{os.getpid()}\n")
            lock.flush()
            self._locks[folder] = lock
            self.folders.append(folder)

        if held:
            self.log(f"{shown(self.runs)}: {', '.join(held)} held by running processes, so this run uses "
                     f"{', '.join(folder.name for folder in self.folders)}")
        self._free = list(reversed(self.folders))

    def acquire(self, priority):
        """A free run folder, handed to the lowest priority number first and then in order of asking."""
        with self._turn:
            if not self.folders:
                self.claim()
            ticket = (priority, next(self._tickets))
            heapq.heappush(self._waiting, ticket)
            while not (self._free and self._waiting[0] == ticket):
                self._turn.wait()
            heapq.heappop(self._waiting)
            folder = self._free.pop()
            self._turn.notify_all()
            return folder

    def release(self, folder):
        with self._turn:
            self._free.append(folder)
            self._turn.notify_all()

    def holds(self, runs):
        """True when the cache has an entry for every run, read or checked only once it is used."""
        return all((self.cache / f"{run.key()}.json").is_file() for run in runs)

    def lookup(self, run):
        """The cached result of a run, or None; an entry that fails its checks is set aside."""
        path = self.cache / f"{run.key()}.json"
        if not path.is_file():
            return None
        try:
            return cached(run, path.read_text())
        except (SimulationError, ValueError, OSError) as error:
            cause = str(error).removeprefix(f"{run.name}: ")
        if self.cache_only:
            raise SimulationError(f"{run.name}: cache entry {shown(path)} cannot be used ({cause}), and this run "
                                  f"may not simulate (--cache-only)")

        # Leave a missing file alone, because another process may have moved it first
        bad = path.with_name(f"{path.name}.bad")
        try:
            path.replace(bad)
        except FileNotFoundError:
            pass
        self.log(f"{run.name}: cache entry {shown(path)} cannot be used ({cause}); moved to {bad.name}, "
                 f"simulating the deck again")
        return None

    def execute(self, run, folder):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / LOAD_CPU_FILE).write_text(LOAD_CPU_SCRIPT)
        (folder / "deck.sp").write_text(timed(run.deck, run))
        for name in run.files:
            (folder / name).unlink(missing_ok=True)
        environment = dict(os.environ, OMP_NUM_THREADS="1")

        # Hand ngspice the folder's lock too, so a session that outlives a killed parent still holds it
        with open(folder / "run.log", "w") as log:
            process = subprocess.Popen([ngspice(), "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                       stdin=subprocess.DEVNULL, env=environment,
                                       pass_fds=(self._locks[folder].fileno(),))
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        text = (folder / "run.log").read_text(errors="replace")
        cpu = usage.ru_utime + usage.ru_stime
        with self._lock:
            self.session_cpu += cpu
        try:
            found = check(run, text, process.returncode, run.key())
            found["counts"] = booked(run, text)
            loaded = load_cpu(run, text)
            with self._lock:
                self.load_cpu += loaded
            if run.files:
                found["files"] = read_data(run, folder)
            return found, cpu, loaded
        except SimulationError as error:
            kept = self.failed / run.key()[:16]
            kept.mkdir(parents=True, exist_ok=True)
            shutil.copy(folder / "deck.sp", kept / "deck.sp")
            shutil.copy(folder / "run.log", kept / "run.log")
            raise SimulationError(f"{error}\n(deck and log kept in {shown(kept)})") from None

    def store(self, run, result):
        self.cache.mkdir(parents=True, exist_ok=True)
        path = self.cache / f"{run.key()}.json"
        temporary = path.with_suffix(f".{os.getpid()}.{threading.get_ident()}.tmp")
        stored = dict(result)
        if "files" in stored:
            stored["files"] = {name: pack(text) for name, text in stored["files"].items()}
        temporary.write_text(json.dumps({"name": run.name, **stored}))
        temporary.replace(path)

    def run_all(self, runs, label="ngspice", priority=0):
        """Results in the order of runs; the first failure raises once every worker has stopped.

        Sessions of a lower priority number take the next free worker first, so a short stage
        is not held behind a long background characterisation.
        """
        results = [None] * len(runs)
        todo = []
        for index, run in enumerate(runs):
            found = self.lookup(run)
            if found is None:
                todo.append(index)
            else:
                results[index] = found
                with self._lock:
                    self.cached += 1
        if not todo:
            return results
        if self.cache_only:
            missed = runs[todo[0]]
            raise SimulationError(f"{missed.name}: not in the cache (key {missed.key()[:16]}), and this run may not "
                                  f"simulate (--cache-only); {len(todo)} of {len(runs)} {label} decks are missing")

        def work(index):
            folder = self.acquire(priority)
            try:
                if self.stopped:
                    raise SimulationError(f"{runs[index].name}: not run, because another stage failed")
                began = time.time()
                result, cpu, loaded = self.execute(runs[index], folder)
            finally:
                self.release(folder)
            self.store(runs[index], result)
            return index, result, time.time() - began, cpu, loaded

        failures = []
        total = sum(runs[index].transients for index in todo)
        if self.progress:
            self.log(f"{label}: {len(todo)} decks to simulate ({total} transients), {len(runs) - len(todo)} cached")
        done = 0
        with ThreadPoolExecutor(max_workers=min(self.jobs, len(todo))) as pool:
            futures = [pool.submit(work, index) for index in todo]
            for future in as_completed(futures):
                try:
                    index, result, seconds, cpu, loaded = future.result()
                except SimulationError as error:
                    failures.append(error)
                    continue
                results[index] = result
                done += 1
                by = ngcounts.by_kind(result["counts"], runs[index].kind, runs[index].point_kinds)
                ngcounts.record(by, cpu, loaded)
                with self._lock:
                    ngcounts.merge(self.counts, by)
                    self.simulated += 1
                    self.transients += runs[index].transients
                    counts = self.by_priority.setdefault(priority, [0, 0])
                    counts[0] += 1
                    counts[1] += runs[index].transients
                if self.progress:
                    self.log(f"{label}: {done}/{len(todo)} done, {runs[index].name} in {seconds:.0f} s")
        if failures:
            raise failures[0]
        return results

    def stop(self):
        """Refuse every session not yet started, so a failed stage ends the job without waiting for the rest."""
        self.stopped = True

    def summary(self):
        """Sessions, transients and CPU of this process and its ngspice runs so far."""
        own = time.process_time()
        total = own + self.session_cpu
        share = 100 * self.load_cpu / total if total > 0 else 0.0
        summed = ngcounts.totals(self.counts)
        return (f"{self.simulated} sessions ({self.transients} transients), {self.cached} from the cache, "
                f"{summed.get('iterations', 0)} Newton iterations, {summed.get('accepted', 0)} accepted and "
                f"{summed.get('rejected', 0)} rejected time points, model loading {self.load_cpu:.0f} s of {total:.0f} s CPU ({share:.1f} %), "
                f"{time.time() - self.started:.0f} s wall, --jobs {self.jobs}")


def booked(run, log):
    """The session's counts booked to it and its points, or an error that names the deck."""
    try:
        return ngcounts.book(log, run.points)
    except ngcounts.CountError as error:
        raise SimulationError(f"{run.name}: {error}") from None


def load_cpu(run, log):
    """The CPU seconds that the session spent before its control block, from the line the load script printed."""
    printed = [line.strip() for line in log.splitlines() if line.startswith(LOAD_CPU)]
    if len(printed) != 1:
        raise SimulationError(f"{run.name}: ngspice printed {len(printed)} '{LOAD_CPU}' lines where one was expected")
    found = LOAD_CPU_LINE.match(printed[0])
    if not found:
        raise SimulationError(f"{run.name}: garbled '{LOAD_CPU}' line: {printed[0]}")
    name, user, system, ticks = found.groups()
    if "ngspice" not in name:
        raise SimulationError(f"{run.name}: the load script read the CPU of '{name}', not of ngspice")
    if int(ticks) <= 0:
        raise SimulationError(f"{run.name}: the load script printed {ticks} clock ticks a second")
    return (int(user) + int(system)) / int(ticks)


def timed(deck, run=None):
    """The deck as run, with its model load CPU printed first in the control block.

    Given its run, the deck then echoes its identity: the marker, 16 digits of its key and its name.
    """
    lines = f"shell sh {LOAD_CPU_FILE}"
    if run is not None:
        lines += f"\necho {IDENTITY} {run.key()[:16]} {label(run.name)}"
    stamped, count = re.subn(r"^(\.control[ \t]*)$", lambda match: f"{match[1]}\n{lines}", deck, count=1,
                             flags=re.M | re.I)
    if run is not None and not count:
        raise SimulationError(f"{run.name}: the deck has no .control block to echo its identity from")
    return ngcounts.stamp(stamped)
