# CI projection from ngspice counts

import argparse
import json
import math
import sys
import tomllib
from pathlib import Path

# Read the kit file with tomllib here rather than through elkin.config, because that imports the engine,
# whose ledger hook would leave a file of this process in the folder being read.
ROOT = Path(__file__).resolve().parent.parent.parent
CONFIG = ROOT / "config" / "sky130.toml"
FOLDER = ROOT / "build" / "counts"

PARTS = ("main", "tests", "signoff")
FIELDS = ("points", "iterations", "transient_iterations", "accepted", "rejected")
SUMMED = ("sessions", "iterations", "accepted", "rejected")
CONSTANTS = ("cores", "limit_minutes", "cpu_per_iteration_s", "load_cpu_per_session_s", "overhead_minutes")
MAY_BE_ZERO = ("overhead_minutes",)


class ProjectionError(ValueError):
    """A ledger or budget that cannot be read."""


def is_whole(value):
    return isinstance(value, int) and not isinstance(value, bool) and value >= 0


def read_ledger(path):
    """One ledger file as its part, sessions and counts by kind."""
    path = Path(path)

    # parse the file
    try:
        entry = json.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError) as error:
        raise ProjectionError(f"{path}: cannot be read ({error})") from None
    except json.JSONDecodeError as error:
        raise ProjectionError(f"{path}: is not JSON ({error})") from None
    if not isinstance(entry, dict):
        raise ProjectionError(f"{path}: is not a JSON object")

    # check the part and sessions
    for key in ("part", "sessions", "counts"):
        if key not in entry:
            raise ProjectionError(f"{path}: has no \"{key}\"")
    part = entry["part"]
    if not isinstance(part, str) or not part.strip():
        raise ProjectionError(f"{path}: part {part!r} is not a name")
    if not is_whole(entry["sessions"]):
        raise ProjectionError(f"{path}: sessions {entry['sessions']!r} is not a whole number of zero or more")

    # check every count of every kind
    counts = entry["counts"]
    if not isinstance(counts, dict):
        raise ProjectionError(f"{path}: counts {counts!r} is not an object")
    for kind, values in counts.items():
        if not isinstance(values, dict):
            raise ProjectionError(f"{path}: the {kind} entry {values!r} is not an object")
        for field in FIELDS:
            if field not in values:
                raise ProjectionError(f"{path}: the {kind} entry lacks \"{field}\"")
        for field, value in values.items():
            if not is_whole(value):
                raise ProjectionError(
                    f"{path}: count {kind}.{field} = {value!r} is not a whole number of zero or more")

    return {"part": part, "sessions": entry["sessions"], "counts": counts}


def read_folder(folder):
    """Every ledger in the folder, failing when a required part left no file."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ProjectionError(f"{folder}: no such ledger folder")
    ledgers = [read_ledger(path) for path in sorted(folder.glob("*.json"))]
    found = {ledger["part"] for ledger in ledgers}
    missing = [part for part in PARTS if part not in found]
    if missing:
        raise ProjectionError(f"{folder}: no ledger file of part {', '.join(missing)}")
    return ledgers


def add_up(ledgers):
    """Files, sessions, iterations, accepted and rejected points by part, with their sum under "all"."""
    parts = {part: dict.fromkeys(("files", *SUMMED), 0) for part in PARTS}
    for ledger in ledgers:
        into = parts.setdefault(ledger["part"], dict.fromkeys(("files", *SUMMED), 0))
        into["files"] += 1
        into["sessions"] += ledger["sessions"]
        for values in ledger["counts"].values():
            for name in ("iterations", "accepted", "rejected"):
                into[name] += values[name]
    parts["all"] = {name: sum(values[name] for values in parts.values()) for name in ("files", *SUMMED)}
    return parts


def load_budget(path=CONFIG):
    """The [budget] constants, each a positive number (overhead_minutes may be zero)."""
    path = Path(path)
    try:
        settings = tomllib.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ProjectionError(f"{path}: cannot be read ({error})") from None
    table = settings.get("budget")
    if not isinstance(table, dict):
        raise ProjectionError(f"{path}: has no [budget] table")

    budget = {}
    for key in CONSTANTS:
        if key not in table:
            raise ProjectionError(f"{path}: [budget] has no {key}")
        value = table[key]
        number = isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
        if not number or value < 0 or (value == 0 and key not in MAY_BE_ZERO):
            allowed = "zero or more" if key in MAY_BE_ZERO else "a positive number"
            raise ProjectionError(f"{path}: [budget] {key} = {value!r} is not {allowed}")
        budget[key] = float(value)
    return budget


def cpu_seconds(sums, budget):
    return sums["iterations"] * budget["cpu_per_iteration_s"] + sums["sessions"] * budget["load_cpu_per_session_s"]


def project(sums, budget):
    """Minutes of the run on the budget's cores."""
    return cpu_seconds(sums, budget) / budget["cores"] / 60 + budget["overhead_minutes"]


def within(minutes, budget):
    # Judge the figure as printed, so a float error in the last place cannot fail a projection of exactly the limit
    return round(minutes, 2) <= budget["limit_minutes"]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m elkin.checks.projection",
        description="Project the run's minutes on the budget's cores from its ngspice counts.",
    )
    parser.add_argument("folder", nargs="?", type=Path, default=FOLDER,
                        help="the ledger folder (default build/counts)")
    parser.add_argument("--config", type=Path, default=CONFIG, help="kit file with the [budget] table")
    args = parser.parse_args(argv)

    # read the budget and the ledgers
    try:
        budget = load_budget(args.config)
        ledgers = read_folder(args.folder)
    except ProjectionError as error:
        sys.stdout.flush()
        print(f"projection: FAIL, {error}", file=sys.stderr)
        return 1
    print(f"read {len(ledgers)} ledger files from {args.folder}")
    print("budget: " + ", ".join(f"{key} = {budget[key]:g}" for key in CONSTANTS))

    # print each part, then the sum
    sums = add_up(ledgers)
    width = max(len(part) for part in sums)
    for part, values in sums.items():
        print(f"{part:<{width}}  {values['files']:>4} files  {values['sessions']:>6} sessions  "
              f"{values['iterations']:>12,} iterations  {values['accepted']:>11,} accepted  "
              f"{values['rejected']:>9,} rejected  {cpu_seconds(values, budget):>9.1f} s projected CPU")

    # project the run and judge it
    minutes = project(sums["all"], budget)
    limit = budget["limit_minutes"]
    print(f"ci_projection_minutes = {minutes:.2f}")
    if within(minutes, budget):
        print(f"projection {minutes:.2f} min, within {limit:g} min")
        return 0
    print(f"projection {minutes:.2f} min, past {limit:g} min")
    return 1


if __name__ == "__main__":
    sys.exit(main())
