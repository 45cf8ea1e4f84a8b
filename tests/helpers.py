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


def patched_module(folder, source, patch, name):
    """A copy of one elkin module with a fault patch applied, imported as elkin.NAME."""
    import importlib.util
    import shutil
    import subprocess

    relative = Path(source).relative_to(ROOT)
    copy = Path(folder) / relative
    copy.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(source, copy)
    for option in (["--dry-run"], []):
        result = subprocess.run(["patch", "-p1", "--forward", *option, "-i", str(patch)], cwd=folder,
                                capture_output=True, text=True)
        print(f"patch {' '.join(option) or 'applied'}: {result.stdout.strip()} {result.stderr.strip()}")
        assert result.returncode == 0, result.stdout + result.stderr
    assert copy.read_text() != Path(source).read_text()

    # Name the copy inside the package, so its relative imports find the other modules
    spec = importlib.util.spec_from_file_location(f"elkin.{name}", copy)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
