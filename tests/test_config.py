# Kit, corner and device limits

import dataclasses
import re
import tomllib
from pathlib import Path

import pytest

from elkin import config, devices
from elkin.config import ConfigError

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def setup():
    return config.load()


def with_options(setup, options):
    settings = dict(setup.settings, spice=dict(setup.settings["spice"], options=options))
    return dataclasses.replace(setup, settings=settings)


def test_default_setup(setup, tmp_path):
    print(f"{setup.kit} {setup.corner}")
    assert setup.kit == "sky130"
    assert (setup.corner.name, setup.corner.vdd, setup.corner.temp) == ("tt", 1.8, 25.0)
    rooted = config.load(root=tmp_path)
    assert rooted.build == tmp_path / "sky130" / "tt"


def test_unknown_kit():
    with pytest.raises(ConfigError, match="nokit"):
        config.load("nokit")


def test_unknown_corner():
    with pytest.raises(ConfigError, match="nocorner"):
        config.load(corner="nocorner")


@pytest.mark.parametrize("width", [0.41, 0.419, 0.4199])
def test_width_below_limit(setup, width):
    with pytest.raises(ConfigError, match=f"nmos width {width:g} um is below 0.42 um"):
        devices.check_width(width, setup.settings, "nmos")


@pytest.mark.parametrize("width", [0.42, 0.421, 0.65])
def test_width_at_limit(setup, width):
    devices.check_width(width, setup.settings, "nmos")


def test_gmin_read_from_options(setup):
    signoff = tomllib.loads((ROOT / "signoff" / "elkin.toml").read_text())
    quoted = re.search(r"gmin=(\S+)", signoff["spice"]["options"])[1]
    print(f"characterisation gmin {setup.gmin:g}, signoff gmin {quoted}")
    assert setup.gmin == float(quoted)
    assert with_options(setup, "reltol=1e-4 GMIN=2e-13 method=gear").gmin == 2e-13


@pytest.mark.parametrize("options", ["reltol=1e-4 method=gear klu", "", "gmindc=1e-12"])
def test_options_without_gmin(setup, options):
    with pytest.raises(ConfigError, match="must set gmin"):
        with_options(setup, options).gmin
