# ngspice engine

import base64
import dataclasses
import gzip
import hashlib
import json
import math
import os
import queue
import re
import shutil
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import jinja2
from tqdm import tqdm

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "decks"
BUILD = ROOT / "build"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER}|[-+]?nan|[-+]?inf)\s*$", re.I)
INCLUDE = re.compile(r"^[ \t]*\.(include|inc|lib)[ \t]+(\S+)([ \t]+\S+)?", re.I | re.M)
ERROR = re.compile(r"\berror\b|\bignored\b|not a valid", re.I)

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
    point_expected: tuple = ()
    points: int = 0
    transients: int = 0
    # Data files the deck writes with wrdata, each with the number of rows it must hold
    files: dict = dataclasses.field(default_factory=dict)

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
    for card, name, section in INCLUDE.findall(text):
        # A one-word .lib opens a section of the library itself
        if card.lower() == "lib" and not section:
            continue
        name = name.strip("\"'")
        path = expand(name)
        if not path.is_absolute():
            path = (folder or ROOT) / path
        path = path.resolve()
        if path in seen:
            continue
        if not path.is_file():
            raise SimulationError(f"included file {name} does not exist")
        seen.append(path)
        included_files(path.read_text(errors="replace"), path.parent, seen)
    return seen


def file_hash(path):
    status = path.stat()
    stamp = (path, status.st_mtime_ns, status.st_ctime_ns, status.st_size, status.st_ino)
    if stamp not in _FILE_HASHES:
        _FILE_HASHES[stamp] = hashlib.sha256(path.read_bytes()).hexdigest()
    return _FILE_HASHES[stamp]


def deck_key(deck):
    digest = hashlib.sha256()
    digest.update(deck.encode())
    for path in included_files(deck):
        digest.update(str(path).encode())
        digest.update(file_hash(path).encode())
    digest.update(version_line().encode())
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


def check(run, log, returncode):
    """Raise unless the run exited cleanly and printed every figure, finite."""
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if returncode != 0:
        cause = "\n".join(dict.fromkeys(errors[:4] + tail(log, 8).splitlines()))
        raise SimulationError(f"{run.name}: ngspice exited with status {returncode}\n{cause}")
    if errors:
        raise SimulationError(f"{run.name}: ngspice reported an error: {errors[0]}")
    values, points = parse(log)
    for name in run.expected:
        if name not in values:
            raise SimulationError(f"{run.name}: measurement {name} is missing")
        if not math.isfinite(values[name]):
            raise SimulationError(f"{run.name}: measurement {name} is not finite ({values[name]})")
    for index in range(run.points):
        if index not in points:
            raise SimulationError(f"{run.name}: point {index} printed nothing")
        for name in run.point_expected:
            value = points[index].get(name)
            if value is None:
                raise SimulationError(f"{run.name}: measurement {name} of point {index} is missing")
            if not math.isfinite(value):
                raise SimulationError(f"{run.name}: measurement {name} of point {index} is not finite ({value})")
    return {"values": values, "points": {str(index): points[index] for index in range(run.points)}}


def read_data(run, folder):
    """Text of every data file a run must write, checked for its header, row count and finite values."""
    found = {}
    for name, rows in run.files.items():
        path = folder / name
        if not path.is_file():
            raise SimulationError(f"{run.name}: data file {name} was not written")
        text = path.read_text(errors="replace")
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
        found[name] = text
    return found


def pack(text):
    return base64.b64encode(gzip.compress(text.encode(), mtime=0)).decode()


def unpack(blob):
    return gzip.decompress(base64.b64decode(blob)).decode()


def tail(text, lines=12):
    return "\n".join(text.splitlines()[-lines:])


class Engine:
    """A pool of workers, one run folder and one ngspice each, over a deck-hash cache."""

    def __init__(self, jobs=None, build=BUILD, progress=True):
        self.jobs = max(1, int(jobs or os.cpu_count() or 1))
        self.cache = Path(build) / "cache"
        self.runs = Path(build) / "runs"
        self.failed = Path(build) / "failed"
        self.progress = progress
        self.simulated = 0
        self.transients = 0
        self.cached = 0

    def lookup(self, run):
        path = self.cache / f"{run.key()}.json"
        if path.is_file():
            found = json.loads(path.read_text())
            if "files" in found:
                found["files"] = {name: unpack(blob) for name, blob in found["files"].items()}
            return found
        return None

    def execute(self, run, folder):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "deck.sp").write_text(run.deck)
        for name in run.files:
            (folder / name).unlink(missing_ok=True)
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        with open(folder / "run.log", "w") as log:
            result = subprocess.run([ngspice(), "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, env=environment)
        text = (folder / "run.log").read_text(errors="replace")
        try:
            found = check(run, text, result.returncode)
            if run.files:
                found["files"] = read_data(run, folder)
            return found
        except SimulationError as error:
            kept = self.failed / run.key()[:16]
            kept.mkdir(parents=True, exist_ok=True)
            shutil.copy(folder / "deck.sp", kept / "deck.sp")
            shutil.copy(folder / "run.log", kept / "run.log")
            raise SimulationError(f"{error}\n(deck and log kept in {kept.relative_to(ROOT) if kept.is_relative_to(ROOT) else kept})") from None

    def store(self, run, result):
        self.cache.mkdir(parents=True, exist_ok=True)
        path = self.cache / f"{run.key()}.json"
        temporary = path.with_suffix(f".{os.getpid()}.{threading.get_ident()}.tmp")
        stored = dict(result)
        if "files" in stored:
            stored["files"] = {name: pack(text) for name, text in stored["files"].items()}
        temporary.write_text(json.dumps({"name": run.name, **stored}))
        temporary.replace(path)

    def run_all(self, runs, label="ngspice"):
        """Results in the order of runs; the first failure raises once every worker has stopped."""
        results = [None] * len(runs)
        todo = []
        for index, run in enumerate(runs):
            found = self.lookup(run)
            if found is None:
                todo.append(index)
            else:
                results[index] = found
                self.cached += 1
        if not todo:
            return results

        folders = queue.Queue()
        for worker in range(min(self.jobs, len(todo))):
            folders.put(self.runs / f"w{worker:02d}")

        def work(index):
            folder = folders.get()
            try:
                result = self.execute(runs[index], folder)
            finally:
                folders.put(folder)
            self.store(runs[index], result)
            return index, result

        failures = []
        bar = tqdm(total=len(todo), desc=label, unit="deck", disable=not self.progress, leave=True)
        with ThreadPoolExecutor(max_workers=min(self.jobs, len(todo))) as pool:
            futures = [pool.submit(work, index) for index in todo]
            for future in as_completed(futures):
                try:
                    index, result = future.result()
                except SimulationError as error:
                    failures.append(error)
                else:
                    results[index] = result
                    self.simulated += 1
                    self.transients += runs[index].transients
                bar.update(1)
        bar.close()
        if failures:
            raise failures[0]
        return results
