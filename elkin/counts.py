# ngspice's own counts

import atexit
import json
import os
import re
import threading
import time
from pathlib import Path

# A deck asks ngspice for its counts with this command, after an echo of the marker. The counts add up
# over every analysis since the last reset, which zeroes them, so the engine prints a reading before
# each reset, echoes the reset marker, and books each reading less the previous one of the same circuit.
MARKER = "elkin_counts"
RESET_MARKER = "elkin_reset"
COMMAND = "rusage totiter traniter accept rejected"
FIELDS = (("iterations", "Total iterations"), ("transient_iterations", "Transient iterations"),
          ("accepted", "Accepted timepoints"), ("rejected", "Rejected timepoints"))
NAMES = tuple(name for name, _ in FIELDS)
COUNT_LINE = re.compile(r"^\s*([A-Za-z][A-Za-z ]*?)\s*=\s*(\S+)\s*$")
POINT_LINE = re.compile(r"^\s*point\s*=\s*(\d+)\s*$", re.I)

# Folder and part name of the ledger that every process which simulates writes when it ends
LEDGER_ENV = "ELKIN_COUNTS_DIR"
PART_ENV = "ELKIN_COUNTS_PART"


class CountError(RuntimeError):
    """A reading of ngspice's counts that is missing or garbled."""


def reading_lines():
    """The control-block lines that print one reading."""
    return f"echo {MARKER}\n{COMMAND}"


def stamp(deck):
    """The deck with a reading before each reset and at the end of its control block.

    The end is the first quit of the block, or its .endc where it has none.
    """
    lines = deck.splitlines(keepends=True)
    out = []
    inside = ended = False
    for line in lines:
        word = line.strip().lower()
        if word == ".control":
            inside = True
        elif inside and word == "reset":
            out.append(f"{reading_lines()}\necho {RESET_MARKER}\n")
        elif inside and not ended and word in ("quit", ".endc"):
            out.append(f"{reading_lines()}\n")
            ended = True
        if word == ".endc":
            inside = False
        out.append(line)
    return "".join(out)


def readings(log):
    """Every reading in a log as (line number, counts), with the points and resets around them.

    Gives a list of events: ("point", N), ("reset", None) and ("counts", [four integers]).
    """
    events = []
    lines = log.splitlines()
    number = 0
    while number < len(lines):
        line = lines[number].strip()
        number += 1
        if line == RESET_MARKER:
            events.append(("reset", None))
            continue
        point = POINT_LINE.match(line)
        if point:
            events.append(("point", int(point[1])))
            continue
        if line != MARKER:
            continue

        # The four count lines follow in order, blank lines aside
        values = []
        for name, text in FIELDS:
            while number < len(lines) and not lines[number].strip():
                number += 1
            found = COUNT_LINE.match(lines[number]) if number < len(lines) else None
            if not found or found[1] != text:
                shown = lines[number].strip() if number < len(lines) else "the end of the log"
                raise CountError(f"count '{text}' is missing from a reading (found {shown!r})")
            if not re.fullmatch(r"\d+", found[2]):
                raise CountError(f"count '{text}' is not a whole number of zero or more ({found[2]!r})")
            values.append(int(found[2]))
            number += 1

        # A count line after the four is a repeat, not a new reading
        while number < len(lines) and not lines[number].strip():
            number += 1
        if number < len(lines):
            extra = COUNT_LINE.match(lines[number])
            if extra and extra[1] in dict(FIELDS).values():
                raise CountError(f"count '{extra[1]}' is repeated in a reading")
        events.append(("counts", values))
    return events


def book(log, points=0):
    """Counts booked to the session and to each point: every reading less the previous one of its circuit.

    A circuit runs from one reset to the next, and its counts go to the point that was current when it
    began, or to the session before the first point. A log without a reading fails.
    """
    session = [0] * len(FIELDS)
    booked = {}
    previous = [0] * len(FIELDS)
    current = owner = None
    seen = 0
    for kind, value in readings(log):
        if kind == "point":
            current = value
        elif kind == "reset":
            previous = [0] * len(FIELDS)
            owner = current
        else:
            seen += 1
            delta = [now - before for now, before in zip(value, previous)]
            if any(step < 0 for step in delta):
                raise CountError(f"counts fell between two readings of one circuit ({previous} then {value})")
            previous = value
            target = session if owner is None else booked.setdefault(owner, [0] * len(FIELDS))
            for index, step in enumerate(delta):
                target[index] += step
    if not seen:
        raise CountError(f"ngspice printed no '{MARKER}' reading")
    extra = sorted(index for index in booked if not 0 <= index < points)
    if extra:
        raise CountError(f"counts are booked to point {extra[0]}, but the deck has {points} points")
    return {"session": session, "points": {str(index): booked[index] for index in sorted(booked)}}


def checked(counts, points=0):
    """Counts as stored in a cache entry, refused unless each is four whole numbers of zero or more."""
    if not isinstance(counts, dict) or not isinstance(counts.get("session"), list) \
            or not isinstance(counts.get("points"), dict):
        raise CountError("its counts are missing or garbled")
    for where, values in [("session", counts["session"]), *counts["points"].items()]:
        if not (isinstance(values, list) and len(values) == len(FIELDS)
                and all(isinstance(value, int) and not isinstance(value, bool) and value >= 0 for value in values)):
            raise CountError(f"its counts of {where} are garbled ({values!r})")
        if where != "session" and not (where.isdigit() and int(where) < points):
            raise CountError(f"its counts name point {where!r}, but the deck has {points} points")
    return counts


def by_kind(counts, kind, point_kinds=()):
    """Counts of one run summed by the kind of each point, the session's under the run's own kind."""
    found = {}

    def add(name, values, points):
        total = found.setdefault(name, {"points": 0, **{field: 0 for field in NAMES}})
        total["points"] += points
        for field, value in zip(NAMES, values):
            total[field] += value

    add(kind, counts["session"], 0)
    for index, values in counts["points"].items():
        index = int(index)
        add(point_kinds[index] if index < len(point_kinds) else kind, values, 1)
    return found


def merge(total, more):
    """Add counts by kind into a running total."""
    for kind, values in more.items():
        into = total.setdefault(kind, {field: 0 for field in values})
        for field, value in values.items():
            into[field] = into.get(field, 0) + value
    return total


def totals(by):
    """The sum over every kind."""
    found = {}
    for values in by.values():
        for field, value in values.items():
            found[field] = found.get(field, 0) + value
    return found


def figures():
    """This process's sessions and counts as figure lines, for a bench's log under signoff."""
    with _GUARD:
        summed = totals(_PROCESS["counts"])
        sessions = _PROCESS["sessions"]
    return [f"ngspice_sessions = {sessions}", *(f"ngspice_{name} = {summed.get(name, 0)}" for name in NAMES)]


# Counts of every session this process simulated, written to the ledger when it ends
_PROCESS = {"sessions": 0, "counts": {}, "cpu_s": 0.0, "load_cpu_s": 0.0}
_GUARD = threading.Lock()


def record(by, cpu=0.0, load=0.0):
    """Add one simulated session: its counts by kind, its CPU and the share of it spent loading."""
    with _GUARD:
        _PROCESS["sessions"] += 1
        _PROCESS["cpu_s"] += cpu
        _PROCESS["load_cpu_s"] += load
        merge(_PROCESS["counts"], by)


def write_ledger(folder=None, part=None):
    """Write this process's counts into the ledger folder, one file a process."""
    folder = Path(folder or os.environ.get(LEDGER_ENV, ""))
    if not str(folder):
        return None
    folder.mkdir(parents=True, exist_ok=True)
    part = part or os.environ.get(PART_ENV, "unnamed")
    with _GUARD:
        entry = {"part": part, "pid": os.getpid(), "sessions": _PROCESS["sessions"], "cpu_s": _PROCESS["cpu_s"],
                 "load_cpu_s": _PROCESS["load_cpu_s"], "counts": _PROCESS["counts"], "written": time.time()}
    path = folder / f"{part}-{os.getpid()}.json"
    path.write_text(json.dumps(entry))
    return path


# Every process run under a ledger leaves its file, a process that simulated nothing too
if os.environ.get(LEDGER_ENV):
    atexit.register(write_ledger)
