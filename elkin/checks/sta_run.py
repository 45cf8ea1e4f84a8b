# OpenSTA runs of the benches

import math
import os
import re
import shutil
from pathlib import Path

from elkin.checks.mapping_bench import run_tool, shown
from elkin.checks.tables_bench import BenchError
from elkin.engine import ROOT

TCL = ROOT / "tcl"
VALUE = re.compile(r"^([A-Za-z_][A-Za-z0-9_.]*) = (\S+)\s*$")


def run_sta(script, folder, name, variables):
    """Run a Tcl script of tcl/ in FOLDER with ELKIN_* variables set; any Error or Warning line fails."""
    sta = shutil.which("sta")
    if sta is None:
        raise BenchError("sta not found on PATH; the bench needs OpenSTA")
    script = Path(script)
    if not script.is_file():
        raise BenchError(f"OpenSTA script {shown(script)} does not exist")
    environment = dict(os.environ)
    for key, value in variables.items():
        environment[f"ELKIN_{key.upper()}"] = str(value)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = run_tool([sta, "-no_init", "-no_splash", "-exit", str(script.resolve())], folder, name, environment)

    # OpenSTA exits 0 after a warning, which here means a pin, a port or an annotation was not found
    for line in text.splitlines():
        if re.match(r"\s*(Error|Warning)\b", line):
            raise BenchError(f"sta {script.name}: {line.strip()} (log {shown(folder / (name + '.log'))})")
    return text


def read_values(text, names, where, source="the OpenSTA output"):
    """The named 'name = value' lines of a run, each exactly once and finite."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line.strip())
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise BenchError(f"{where}: {match[1]} is printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise BenchError(f"{where}: {match[1]} = {match[2]} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{where}: {match[1]} = {match[2]} is not finite")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{where}: no {', '.join(missing)} in {source}")
    return found
