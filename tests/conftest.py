# Shared fixtures

import pytest

from elkin import config, devices
from elkin.engine import Engine


@pytest.fixture(scope="session")
def device_setup(tmp_path_factory):
    """The tt setup with its build in a session folder, so the device sweeps run once per test session."""
    return config.load(root=tmp_path_factory.mktemp("devices"))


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
