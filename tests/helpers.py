# Shared test helpers

import json
import re
from pathlib import Path

from elkin import config, engine

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "tests" / "cases" / "decks"


def render(template, **context):
    """A deck of tests/cases/decks, rendered as the product renders its own."""
    return engine.render(template, folder=DECKS, **context)


def device_widths(path, settings):
    """Widths in um of the NMOS and PMOS devices of a netlist, by model name."""
    kinds = {settings["kit"]["nmos"].lower(): "n", settings["kit"]["pmos"].lower(): "p"}
    widths = {"n": [], "p": []}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith(("X", "M")):
            continue
        kind = kinds.get(words[5].lower())
        match = re.search(r"\bw\s*=\s*([\d.eE+-]+)", line, re.I)
        assert kind and match, f"{path.name}: cannot read the device line {line!r}"
        widths[kind].append(float(match[1]))
    return widths


def fitted_setup(root, params):
    """A tt setup on its own build root, holding the given device fit as its params.json."""
    setup = config.load(root=root)
    folder = setup.build / "fit"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "params.json").write_text(json.dumps(params, indent=1))
    return setup


def statements(text):
    """Logical SPICE lines, with continuations joined and comment lines dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined
