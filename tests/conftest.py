# Shared fixtures

import contextlib
import fcntl
import os

import pytest

from elkin import config, devices, engine
from elkin.engine import Engine


# Compare by relative tolerance unless a test gives an absolute one, because figures in seconds,
# farads and coulombs lie below pytest.approx's own default absolute tolerance of 1e-12, which
# would pass them whatever their value
_approx = pytest.approx


def approx(expected, rel=1e-6, abs=1e-30, nan_ok=False):
    return _approx(expected, rel=rel, abs=abs, nan_ok=nan_ok)


pytest.approx = approx

# The session sweeps the bin edges and the mu widths only, a third of the main job's sizes
TEST_WIDTHS_UM = [0.42, 0.55, 0.65, 1, 2, 3, 4, 5, 7, 10]
TEST_LENGTHS_UM = [0.15, 0.18, 0.25, 0.5, 1]

# Session simulations go to the project's own cache, so a deck the main job ran is read back
CACHE = engine.BUILD / "cache"


@contextlib.contextmanager
def one_worker_at_a_time(tmp_path_factory, name):
    """Hold a lock that every xdist worker of this run shares, and nothing when pytest runs alone."""
    if not os.environ.get("PYTEST_XDIST_WORKER"):
        yield
        return
    path = tmp_path_factory.getbasetemp().parent / f"{name}.lock"
    with open(path, "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        yield


@pytest.fixture(scope="session")
def device_setup(tmp_path_factory):
    """The tt setup with its build in a session folder, so the device sweeps run once per test session."""
    setup = config.load(root=tmp_path_factory.mktemp("devices"))
    setup.settings["devices"]["widths_um"] = list(TEST_WIDTHS_UM)
    setup.settings["devices"]["lengths_um"] = list(TEST_LENGTHS_UM)
    return setup


@pytest.fixture(scope="session")
def device_pool(device_setup):
    return Engine(jobs=2, build=device_setup.root, cache=CACHE, progress=False)


@pytest.fixture(scope="session")
def device_tables(tmp_path_factory, device_setup, device_pool):
    """The folder of the swept device tables."""
    sweep = devices.Sweep(device_setup)
    wanted = sweep.sizes()

    # Take the session's sizes from the main job's decks that hold them, when the cache has them all
    main = [deck for deck in devices.Sweep(config.load(root=device_setup.root)).decks()
            if any((device["model"], device["w"], device["l"]) in wanted for device in deck[1])]
    if device_pool.holds([run for run, _, _ in main]):
        print(f"reading the session's sizes from {len(main)} device sweeps of the main job in {CACHE}")
        return sweep.run(device_pool, decks=main)

    # Let one worker sweep while the others wait, so they read its sessions from the cache
    with one_worker_at_a_time(tmp_path_factory, "device_sweeps"):
        print("running the device sweeps")
        return sweep.run(device_pool)


@pytest.fixture(scope="session")
def fit_params(device_setup, device_tables):
    """The device fits of the session's tables."""
    from elkin import fit
    print("fitting the device tables")
    return fit.fit_devices(device_setup, note="test session")
