# Kit and corner settings

import dataclasses
import hashlib
import os
import re
import tomllib
from pathlib import Path

from .engine import BUILD, ROOT

CONFIG = ROOT / "config"


class ConfigError(ValueError):
    """A kit, corner or setting that cannot be used."""


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float


@dataclasses.dataclass
class Setup:
    kit: str
    settings: dict
    corner: Corner
    path: Path
    root: Path = BUILD

    @property
    def models(self):
        return existing(self.settings["kit"]["models"], "model library")

    @property
    def liberty_header(self):
        return existing(self.settings["kit"]["liberty_header"], "kit Liberty")

    @property
    def build(self):
        return Path(self.root) / self.kit / self.corner.name

    @property
    def options(self):
        return self.settings["spice"]["options"]

    @property
    def gmin(self):
        match = re.search(r"(?:^|\s)gmin\s*=\s*(\S+)", self.options, re.I)
        if match:
            try:
                return float(match[1])
            except ValueError:
                raise ConfigError(f"{self.path.name}: [spice] gmin={match[1]} is not a number") from None
        raise ConfigError(f"{self.path.name}: [spice] options must set gmin, because leakage is quoted at it")

    def digest(self):
        return hashlib.sha256(self.path.read_bytes()).hexdigest()[:12]


def existing(text, what):
    path = Path(os.path.expandvars(text))
    if "$" in str(path):
        raise ConfigError(f"{what} path {text} names an unset variable")
    if not path.is_file():
        raise ConfigError(f"{what} {path} does not exist")
    return path


def load(kit="sky130", corner="tt", root=BUILD):
    path = CONFIG / f"{kit}.toml"
    if not path.is_file():
        known = ", ".join(sorted(item.stem for item in CONFIG.glob("*.toml")))
        raise ConfigError(f"unknown kit {kit!r}: no config/{kit}.toml (known: {known})")
    settings = tomllib.loads(path.read_text())
    rows = {row["name"]: row for row in settings.get("corner", [])}
    if corner not in rows:
        raise ConfigError(f"kit {kit} has no corner {corner!r} (known: {', '.join(rows)})")
    row = rows[corner]
    return Setup(kit, settings, Corner(row["name"], row["section"], float(row["vdd"]), float(row["temp"])), path,
                 Path(root))
