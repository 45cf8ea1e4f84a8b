# Shared fixtures

import pytest

from elkin import config, devices
from elkin.engine import Engine


# The session sweeps the bin edges and the mu widths only, a third of the main job's sizes
TEST_WIDTHS_UM = [0.42, 0.55, 0.65, 1, 2, 3, 4, 5, 7, 10]
TEST_LENGTHS_UM = [0.15, 0.18, 0.25, 0.5, 1]


@pytest.fixture(scope="session")
def device_setup(tmp_path_factory):
    """The tt setup with its build in a session folder, so the device sweeps run once per test session."""
    setup = config.load(root=tmp_path_factory.mktemp("devices"))
    setup.settings["devices"]["widths_um"] = list(TEST_WIDTHS_UM)
    setup.settings["devices"]["lengths_um"] = list(TEST_LENGTHS_UM)
    return setup


@pytest.fixture(scope="session")
def device_pool(device_setup):
    return Engine(jobs=2, build=device_setup.root, progress=False)


@pytest.fixture(scope="session")
def device_tables(device_setup, device_pool):
    """The folder of the swept device tables."""
    print("running the device sweeps")
    return devices.Sweep(device_setup).run(device_pool)


@pytest.fixture(scope="session")
def fit_params(device_setup, device_tables):
    """The device fits of the session's tables."""
    from elkin import fit
    print("fitting the device tables")
    return fit.fit_devices(device_setup, note="test session")
