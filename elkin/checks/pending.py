# Pending list rule

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

CONFIG_NAME = "elkin"

# A miss of these can never be pending, so a row under them fails CI
ACCURACY_CHECKS = ("arcs", "reference")
ACCURACY_SPEC_PREFIXES = (
    "ring_", "stage", "stack", "energy", "hidden", "sta_power", "paths", "tables", "kit_power",
)

# signoff compares a pin's rise plus fall energy only within a factor, from the DC operating point.
# Where that start cannot serve the design's energy, which follows a full toggle, one named item may
# stand as a tool row; its timing items and any wildcard stay accuracy rows.
TOOL_ENERGY_ITEM = re.compile(r"[A-Za-z0-9_]+/[A-Za-z0-9_]+/energy/[A-Za-z0-9_]+")
TOOL_REASON = "tool:"

BRIEF_KEY = re.compile(r"brief:[A-Za-z0-9_.-]+")
CHECK_KEY = re.compile(r"(?P<name>[A-Za-z0-9_.*-]+):(?P<check>[A-Za-z0-9_*]+)(?::(?P<item>\S+))?")


class PendingError(ValueError):
    """A pending list that cannot be read as rows."""


@dataclass(frozen=True)
class Row:
    line: int
    key: str
    reason: str

    @property
    def brief(self):
        return self.key.startswith("brief:")


def glob_matches(pattern, name):
    """Whole-name match where only * is special, as in signoff's keys."""
    regex = ".*".join(re.escape(part) for part in pattern.split("*"))
    return re.fullmatch(regex, name) is not None


def may_start_with(pattern, prefix):
    """True when some name that the pattern matches begins with prefix."""
    head, star, _ = pattern.partition("*")
    if not star:
        return pattern.startswith(prefix)
    return head.startswith(prefix) or prefix.startswith(head)


def parse(text):
    rows, problems, seen = [], [], {}
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.rstrip()

        # skip blanks and comments
        if not line.strip() or line.lstrip().startswith("#"):
            continue

        # split key from reason
        if line[0].isspace():
            problems.append(f"line {number}: '{line.strip()}' is indented, and a row must start with its key")
            continue
        parts = line.split(None, 1)
        key = parts[0]
        reason = parts[1].strip() if len(parts) > 1 else ""
        if not reason:
            problems.append(f"line {number}: {key} has no reason")
            continue

        # check the key form
        if key.startswith("brief:"):
            if not BRIEF_KEY.fullmatch(key):
                problems.append(f"line {number}: {key} is not brief:NAME")
                continue
        elif not CHECK_KEY.fullmatch(key):
            problems.append(f"line {number}: {key} is not brief:NAME, NAME:CHECK or NAME:CHECK:ITEM")
            continue

        # refuse a second row under one key, because signoff keeps only the last reason
        if key in seen:
            problems.append(f"line {number}: {key} is listed again (first on line {seen[key]})")
            continue
        seen[key] = number

        rows.append(Row(number, key, reason))
    return rows, problems


def is_accuracy(key, config_name=CONFIG_NAME, reason=""):
    if key.startswith("brief:"):
        return False
    match = CHECK_KEY.fullmatch(key)
    if not match:
        raise PendingError(f"{key} is not NAME:CHECK or NAME:CHECK:ITEM")
    name, check, item = match.group("name", "check", "item")

    # match the configuration or one of its variants
    if not (glob_matches(name, config_name) or may_start_with(name, config_name + "-")):
        return False

    if check == "arcs" and item and TOOL_ENERGY_ITEM.fullmatch(item) and reason.startswith(TOOL_REASON):
        return False
    if any(glob_matches(check, accuracy) for accuracy in ACCURACY_CHECKS):
        return True
    if not glob_matches(check, "spec"):
        return False
    if item is None:
        return True
    return any(may_start_with(item, prefix) for prefix in ACCURACY_SPEC_PREFIXES)


def accuracy_rows(text, config_name=CONFIG_NAME):
    """Keys of the rows that hold an accuracy figure, in file order."""
    rows, problems = parse(text)
    if problems:
        raise PendingError("; ".join(problems))
    return [row.key for row in rows if is_accuracy(row.key, config_name, row.reason)]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m elkin.checks.pending",
        description="Print the pending list and fail on an accuracy row or a garbled line.",
    )
    parser.add_argument("path", type=Path, help="the pending list, signoff/pending")
    parser.add_argument("--name", default=CONFIG_NAME, help="sign-off configuration name (default %(default)s)")
    args = parser.parse_args(argv)

    # read the list
    try:
        text = args.path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        print(f"pending: FAIL, cannot read {args.path}: {error}", file=sys.stderr)
        return 1
    rows, problems = parse(text)

    # print every row
    width = max((len(row.key) for row in rows), default=0)
    for row in rows:
        print(f"{row.key:<{width}}  {row.reason}")

    # name each accuracy row
    for row in rows:
        if is_accuracy(row.key, args.name, row.reason):
            problems.append(
                f"line {row.line}: {row.key} is an accuracy row and can never stand on the pending list; "
                "meet the bound or leave the part out of the library"
            )

    if problems:
        sys.stdout.flush()
        for problem in problems:
            print(f"pending: FAIL {args.path}, {problem}", file=sys.stderr)
        print(f"pending: FAIL, {len(problems)} problem(s) in {args.path}", file=sys.stderr)
        return 1

    briefs = sum(row.brief for row in rows)
    print(f"pending: {len(rows)} rows in {args.path}, {briefs} parts not built yet, "
          f"{len(rows) - briefs} open items, no accuracy row")
    return 0


if __name__ == "__main__":
    sys.exit(main())
